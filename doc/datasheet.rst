fluxtally datasheet
===================

fluxtally is an 8-bit first-order incremental ADC hard macro on SKY130 for a microcontroller's
housekeeping channel. It converts 0 to 1.0 V in one conversion of 256 cycles of a 4 MHz clock
(64 us, 15.625 kS/s) from 1.62 to 1.98 V and from -40 to 125 C. It has a power-down state that
draws nanoamps and wakes within 5.4 us. The analog core uses 1.8 V devices and cap_mim_m3_1
capacitors, and a SystemVerilog controller on sky130_fd_sc_hd sequences wake-up, conversions
and data-ready.

You drive the input through up to 1 kOhm, supply a 1.0 V reference, a 0.9 V common mode and a
5 uA bias current, and read an 8-bit code each time drdy pulses.

Operation
---------

In phase 1 (clock high) the sampling capacitor Cs takes vin through a bootstrapped switch with
constant Vgs, while its other plate sits on vcm. In phase 2 (clock low) the input plate goes to
vref when the last decision was 1 and to avss when it was 0, and the other plate goes to the
summing node of a folded-cascode OTA with the integrating capacitor Ci. The integrator output
therefore moves by (Cs/Ci)(vin - d vref) every cycle, and a StrongARM comparator compares it
with vcm at the end of phase 2. Cycle 0 of every conversion resets Ci and subtracts half a
reference step. The code is the number of ones among the 256 decisions, clipped to 255, so the
ideal transfer is ``code = round(256 vin / vref)`` with 1 LSB = 3.906 mV and the first
transition at 0.5 LSB. Because vin and vref are sampled by the same Cs, the capacitor ratio does
not enter the conversion gain.

::

                +---------------------------- ft_core -----------------------------+
     vin --1k-->| ft_bootstrap --> Cs, Ch, Ci (ft_caparray) --> ft_ota --> out      |
     vref ----->| ft_refswitch (reference, vcm, summing-node and Ci reset switches) |
     vcm ------>| ft_comparator (out against vcm)   ft_phases (phase generator)    |
     ibias ---->| ft_bias (series switch and park switches for power-down)          |
                +-------^-------------^--------------^---------------|-------------+
                      pd_n          first         clk_core          cmp
                +--------------------- ft_controller ------------------------------+
  clk, rst_n, en -->| enable synchroniser, wake-up and cycle counters,              |--> code[7:0]
                    | decision counter, code register, data-ready                  |--> drdy
                    +---------------------------------------------------------------+

Every leaf but the phase generator is drawn in Magic. The capacitors sit in a 7 by 5
common-centroid array with a ring of dummy units inside a p-tap ring, the OTA's input pair in
two common-centroid rows with end dummies and a guard ring, and the comparator's two halves
mirrored about one axis.

.. image:: plots/ft_caparray_layout.png
.. image:: plots/ft_bootstrap_layout.png
.. image:: plots/ft_refswitch_layout.png
.. image:: plots/ft_ota_layout.png
.. image:: plots/ft_comparator_layout.png
.. image:: plots/ft_bias_layout.png

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - avdd, avss
     - supply
     - analog supply, 1.62 to 1.98 V
   * - dvdd, dvss
     - supply
     - controller supply, at the same voltage as avdd
   * - vin
     - input
     - 0 to 1.0 V, through at most 1 kOhm; must be steady from the start of cycle 0
   * - vref
     - input
     - 1.0 V reference
   * - vcm
     - input
     - 0.9 V common mode
   * - ibias
     - input
     - 5 uA into the macro from a PMOS mirror on avdd
   * - clk
     - input
     - 4 MHz, 50% duty cycle
   * - rst_n
     - input
     - asynchronous reset, active low
   * - en
     - input
     - 1 wakes the macro and converts continuously, 0 powers it down at once, without a clock
   * - code[7:0]
     - output
     - last complete conversion, held until the next one and through power-down
   * - drdy
     - output
     - high for one clock cycle after every completed conversion

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - avdd and dvdd (equal)
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 125 C
   * - vref
     - 1.0 V, source resistance at most 50 kOhm with at least 10 pF of decoupling. The
       linearity figures hold with a stiff source. At this limit, with vcm at its own, the INL
       exceeds 1 LSB at ss_cold (failing, see `Reference and common-mode sources`_).
   * - vcm
     - 0.9 V, source resistance at most 100 kOhm with at least 10 pF of decoupling. The
       linearity figures hold with a stiff source.
   * - ibias
     - 5 uA, from a PMOS mirror on avdd
   * - clk
     - 4 MHz, 50% duty cycle
   * - vin
     - 0 to 1.0 V, source resistance up to 1 kOhm

Electrical characteristics
--------------------------

The corners are tt (1.8 V, 27 C), ss_cold (slow devices, 1.62 V, -40 C, high resistors and
capacitors) and ff_hot (fast devices, 1.98 V, 125 C, low resistors and capacitors). "Worst" is
the figure nearest its limit over the corners and inputs that the row names. The View column
says where each figure comes from: the real-number model, or the extracted layout of the drawn
blocks (capacitance only). "Extracted" means that every block of the bench is drawn, and
"schematic + drawn" that ft_phases, the one leaf still schematic (with its estimated wire
loads), takes part with every other leaf extracted. The Run column names the run that made
the figure (see `Runs`_).

.. list-table::
   :header-rows: 1
   :widths: 28 12 16 12 16 16

   * - Parameter
     - Limit
     - Worst
     - Corner
     - View
     - Run
   * - Resolution
     - 8 bits
     - 8 bits
     -
     -
     -
   * - Code error at 5, 500 and 990 mV
     - +/-2 LSB
     - +1 LSB (5 and 990 mV, codes 2 and 254), 0 at 500 mV
     - tt
     - schematic + drawn
     - A
   * - Code error at 500 mV
     - +/-2 LSB
     - 0 LSB
     - every corner
     - schematic + drawn
     - A
   * - Offset error, 30 mismatch samples
     - +/-2 LSB
     - -0.96 LSB
     - ff_hot
     - schematic + drawn
     - A
   * - Gain error, 30 mismatch samples
     - +/-2 LSB
     - +0.048 LSB
     - ff_hot
     - schematic + drawn
     - A
   * - DNL
     - 0.5 LSB
     - 0.008 LSB
     - ff_hot
     - model
     - C
   * - INL, end-point fit
     - 1 LSB (0.5 LSB stretch)
     - 0.035 LSB
     - ff_hot
     - model
     - C
   * - Missing codes
     - none
     - none
     - every corner
     - model
     - C
   * - Static INL of the front end, nine inputs, end-point fit
     - 1 LSB
     - 0.038 LSB
     - ff_hot
     - schematic + drawn
     - A
   * - Model against the static transfer, six inputs outside the fit
     - 0.1 LSB
     - 0.026 LSB
     - ff_hot
     - model and schematic + drawn
     - A
   * - Model code minus transistor code at 500 mV
     - +/-1 LSB
     - 0 LSB (128 against 128)
     - every corner
     - model and schematic + drawn
     - A
   * - Analog supply current, converting at 500 mV
     - 150 uA
     - 48.3 uA
     - tt
     - schematic + drawn
     - A
   * - Analog supply current in power-down, clock running
     - 1 uA
     - 8.6 nA
     - ff_hot
     - schematic + drawn
     - A
   * - Wake-up, en to the first valid conversion start
     - 10 us
     - 5.40 us
     - ss_cold
     - schematic + drawn
     - A
   * - Sampled input error 100 ns into phase 1
     - 1 mV
     - 0.050 mV
     - ff_hot, 0 V
     - extracted, fixture schematic
     - B
   * - OTA phase margin (hold, integrate, reset)
     - 60 deg min
     - 71.4 deg
     - ff_hot
     - schematic + drawn
     - A
   * - OTA DC gain
     - 66 dB min
     - 72.8 dB
     - ss_cold
     - extracted, fixture schematic
     - B
   * - OTA output range (gain at least 60 dB)
     - 0.45 to 1.30 V
     - 0.309 to 1.319 V
     - ss_cold, failing at 1.62 V and 125 C (below)
     - extracted, fixture schematic
     - B
   * - Comparator: wrong decisions at 1 mV, decision time
     - 0, 3 ns max
     - 0, 2.45 ns
     - ss_cold
     - extracted, fixture schematic
     - B
   * - Bias currents into the OTA against 16 uA
     - +/-10 %
     - -6.4 %
     - ss_cold
     - extracted, fixture schematic
     - B
   * - Drop across the ibias series switch, 30 mismatch samples
     - 50 mV max
     - 20.6 mV
     - ss_cold
     - extracted, fixture schematic
     - B
   * - Input-referred noise of one conversion (estimate)
     -
     - 31 uV rms (0.008 LSB)
     - ff_hot
     - schematic, with the first three drawn blocks extracted
     - D
   * - Controller: failed checks and unknown outputs
     - 0
     - 0 and 0
     -
     - RTL in Icarus
     - A
   * - Controller: routing violations, setup and hold slack
     - 0, 0 ns min, 0 ns min
     - 0, 70.5 ns, 0.24 ns
     - ss_n40C_1v60 and ff_100C_1v95 Liberty, 5% derate
     - routed controller
     - A
   * - first reaches ft_phases before phi1 rises
     - 0 ns min
     - 6.63 ns
     - ff_hot
     - schematic + drawn, routed controller
     - A
   * - Largest terminal voltage of the bootstrapped switch
     - 1.98 V
     - 1.804 V
     - ff_hot, vin = 0
     - extracted
     - A
   * - The same at -40 C
     - 1.98 V
     - 1.876 V
     - ff_hot at -40 C, vin = 0
     - extracted
     - A

At 1.62 V and 125 C the OTA's output range with 60 dB of gain ends below 1.30 V with fast and
with slow devices (failing), while the integrator swing of conversions from 5 to 990 mV stays
inside it. This case comes from a transistor-level run outside the project's testbenches. The
row is held at ss_cold alone, and the crossing runs have no OTA range bench ("Crossings",
section "Misses and what was done").

The noise is an estimate from .noise, because ngspice has no periodic noise analysis. It adds
the integrated output noise of the OTA in unity feedback to kT/C of Cs (100 fF, sampled twice a
cycle) and divides the noise of one cycle by 16, the square root of the 256 cycles over which a
conversion averages it.

Every figure of the model comes from parameters fitted at that corner by the same bench: the
OTA's input error against its output from a DC sweep, and the integrator gain, half-step gain,
reset level and injected step against vin from a front-end transient with forced decisions
at nine inputs from 0 to 1.0 V, at reltol 5e-5. The model is fitted on 0.125, 0.5 and 0.875 V.
The static transfer s0/(s0 - s1) of the integrator steps at all nine inputs gives the
transistor-level static INL, and the model's own steps from the same levels at the six other
inputs give its error against the transistors. The comparator threshold is taken at vcm,
because a threshold error of 1 mV moves the code by only 0.005 LSB in this loop.

Offset and gain over mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table gives the mean and the sample standard deviation of the offset and gain errors over
the 30 mismatch samples of each corner (``benches/transfer_stats.py`` on the transfer runs of
run A). The worst offset lies about 1.6 sigma from the mean of its corner, and a bound of
4.5 sigma reaches about -2.2 LSB at ff_hot. Offset cancellation is not part of this macro.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset mean
     - Offset sigma
     - Gain mean
     - Gain sigma
   * - tt
     - -0.323 LSB
     - 0.382 LSB
     - -0.004 LSB
     - 0.019 LSB
   * - ss_cold
     - -0.247 LSB
     - 0.373 LSB
     - +0.019 LSB
     - 0.009 LSB
   * - ff_hot
     - -0.305 LSB
     - 0.423 LSB
     - -0.012 LSB
     - 0.025 LSB

Reference and common-mode sources
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every cycle with a decision of 1 draws the charge Cs (vref - vin) from vref, so a resistive
vref sags with the decision density and bows the transfer. The model takes the source
resistance and the decoupling of vref and vcm as parameters. ``make sources`` runs its
histogram at tt with one source at a time made real and records the result in
``doc/sources.rst``. The INL grows by about 0.014 LSB per kOhm on vref and hardly depends on
the decoupling from 10 pF to 1 nF, and vcm, whose charge averages out over a conversion, moves
nothing up to 100 kOhm. With both sources at their limits the model gives 0.75 to 0.78 LSB of
INL at the three corners (``make histogram``, second table below).

The linearity figures hold with a stiff reference. With vref at 50 kOhm and vcm at 100 kOhm,
each with 10 pF, the INL on transistors exceeds 1 LSB at ss_cold (failing). Each cycle also
draws from vref the charge of the input plate's parasitic capacitance (the junctions of the
reference, ground and input switches, and wiring), which the model leaves out, so the model's
figures understate the droop. The failing case comes from a transistor-level run of the whole
macro outside the project's testbenches, none of which drives vref or vcm through more than
1 kOhm, so no figure of this datasheet measures the source limits on transistors.

Linearity
~~~~~~~~~

The histogram test converts a sine of 548 mV amplitude (140 LSB) around 0.5 V, with 1009
periods over 108816 samples, each held from the start of its conversion's cycle 0. The
overdrive leaves hits in codes 0 and 255 for an offset of up to about 12 LSB, so the test still
measures a converter whose offset is out of its own limit. The coherent record of the
noiseless model resolves DNL to 0.008 LSB. A record of random-phase samples at this amplitude
would resolve 0.105 LSB at 90% confidence, slightly more than the 0.1 LSB at exactly 128 LSB. ``make histogram`` runs it at every
corner and records the figures with the commit:

.. include:: histogram.rst

.. image:: plots/linearity.png

Timing
------

.. list-table::
   :header-rows: 1

   * - Event
     - Time
   * - en rises
     - t = 0
   * - enable synchronised, bias and OTA start to wake (first high)
     - within 2 clock cycles
   * - first conversion starts (cycle 0), with the bias and OTA settled
     - 20 clock cycles later (5.40 us from en in the wake-up run at ss_cold)
   * - the 256th decision is sampled, code loads and drdy rises
     - falling clock edge of cycle 0 of the next conversion
   * - drdy falls
     - one clock cycle later
   * - next code
     - every 256 cycles (64 us)

The conversions run back to back. The code changes only at the falling clock edge where drdy
rises, so you can read it on the rising edge of drdy or at any time until the next drdy.

.. image:: plots/conversion_tt.png

The plot shows the phases and the bootstrapped gate over the first cycles of a conversion at tt
with vin = 0.5 V, and the integrator output over the whole conversion.

.. image:: plots/wakeup_ss_cold.png

The plot shows the bias voltages, the bias current and the OTA output (held at its reset level)
once per cycle from en rising at ss_cold, and the start of the first conversion.

Power-down
----------

When en falls, the macro powers down at once, also with the clock stopped. The bias current
is opened by a series switch, every analog node is parked, and every wire from the controller
into the core is held at 0 V, so an avdd above dvdd leaves no gate half on. drdy and any
conversion in progress clear at once. A conversion cut by power-down never raises drdy, and
code keeps the last complete conversion through power-down. When en rises again the macro
wakes as described under `Timing`_.

Changing the channel
--------------------

vin must be steady from the start of cycle 0 of a conversion. By the time drdy rises, the next
conversion has already sampled its cycle 0. When you switch vin to another channel after drdy,
discard the code of the next drdy, or restart the macro through en.

Instantiating and supplying the macro
-------------------------------------

The macro is the SPICE subcircuit ``fluxtally`` in ``spice/fluxtally.spice``:

::

   xadc avdd avss dvdd dvss vin vref vcm ibias clk rst_n en
   + code7 code6 code5 code4 code3 code2 code1 code0 drdy fluxtally

It includes ``ft_core`` (``spice/ft_core.spice``) and the netlists of the leaf cells, and in
ngspice its controller runs as compiled RTL through d_cosim under Icarus Verilog. For a
system simulation without transistors, instantiate ``ft_model`` (``model/ft_model.sv``) with
``ft_controller`` (``rtl/ft_controller.sv``) as ``model/ft_histogram_tb.sv`` does, and pass a
corner's fitted parameters with ``+parameters=FILE``.

Supply avdd and dvdd from the same rail voltage. Feed ibias from a PMOS mirror on avdd, as the
testbenches do (``benches/stimulus.spice``); in power-down the macro opens it. Drive vref and
vcm from stiff sources, because each cycle draws from vref the charge of Cs and of the input
plate's parasitic capacitance (see `Reference and common-mode sources`_). Drive clk with a 50%
duty cycle: each phase must be at least 110 ns wide.

Simulator accuracy
------------------

The whole-circuit conversions run at ngspice's default reltol of 1e-3 and the statics at
5e-5. ``make accuracy`` checks both and records the result with its commit in
``doc/accuracy.rst``: the static figures move by at most 0.002 LSB at half the tolerance, the
conversion bench's three inputs give the same codes at reltol 1e-4, and conversions 0.1 LSB
either side of four of the model's transitions give the model's codes. The conversion decks
therefore stay at the default tolerance, which also keeps them within their CPU budget (a
conversion at reltol 1e-4 took 9.8 to 14.1 CPU minutes against about 5.3 at the default in
that run).

Runs
----

A
  ``signoff run signoff/fluxtally.toml`` inside ``bash .ci/run`` on a fresh clone of commit
  0a4155c (transistor benches with every leaf but ft_phases extracted, the controller's
  bench and flow, and the model's benches).
B
  ``signoff run`` of ``signoff/ft_frontend.toml``, ``ft_ota.toml``, ``ft_comparator.toml`` and
  ``ft_bias.toml`` in the same ``.ci/run`` (each block extracted, the other leaves of its bench
  schematic).
C
  ``make histogram``, recorded in the table above with its commit.
D
  ``signoff sim signoff/fluxtally.toml noise --corner CORNER`` for each corner at commit
  5a593fa, before the OTA, comparator and bias were drawn. The bench has no row, so run A does
  not run it.

Known limitations
-----------------

- The bootstrapped switch keeps its gates between two local rails inside the supplies, which
  costs boost: its on-resistance reaches about 2.5 kOhm at ss_cold, and the rails draw 2 to
  3 uA while the macro is awake.
- Inside ft_phases, the long-channel delay stage throws phi1_slow about 1 V past both supplies
  at each of its edges (3.09 V at ff_hot with -40 C, design note "Bootstrap terminal stress at
  the turn-off edge"), which puts more than the supply on the gate of the phi1 driver. No row
  covers ft_phases' own devices yet.
- ft_phases is still a schematic with estimated wire loads, and the wiring between the leaves
  inside ft_core is not drawn yet.
