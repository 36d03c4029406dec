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

ft_bootstrap, ft_refswitch and ft_caparray are drawn in Magic. The capacitors sit in a 7 by 5
common-centroid array with a ring of dummy units.

.. image:: plots/ft_caparray_layout.png
.. image:: plots/ft_bootstrap_layout.png
.. image:: plots/ft_refswitch_layout.png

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
     - 1.0 V
   * - vcm
     - 0.9 V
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
says where each figure comes from: the real-number model, the schematic (ft_bias, ft_ota,
ft_comparator and ft_phases with their estimated wire loads), or the extracted layout of the
three drawn blocks (capacitance only). "Schematic + drawn" means both in one simulation. The
Run column names the run that made the figure (see `Runs`_).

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
     - +1 LSB (5 and 990 mV)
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
     - -1.34 LSB
     - ff_hot
     - schematic + drawn
     - G
   * - Gain error, 30 mismatch samples
     - +/-2 LSB
     - +0.12 LSB
     - tt
     - schematic + drawn
     - G
   * - DNL
     - 0.5 LSB
     - 0.008 LSB
     - tt
     - model
     - C
   * - INL, end-point fit
     - 1 LSB (0.5 LSB stretch)
     - 0.034 LSB
     - ff_hot
     - model
     - C
   * - Missing codes
     - none
     - none
     - every corner
     - model
     - C
   * - Model code minus transistor code at 500 mV
     - +/-1 LSB
     - 0 LSB (128 against 128)
     - every corner
     - model and schematic + drawn
     - D
   * - Analog supply current, converting at 500 mV
     - 150 uA
     - 46.6 uA
     - tt
     - schematic + drawn
     - A
   * - Analog supply current in power-down, clock running
     - 1 uA
     - 6.2 nA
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
     - 0.075 mV
     - ff_hot, 0 V
     - extracted
     - B
   * - OTA phase margin (hold, integrate, reset)
     - 60 deg min
     - 77.1 deg
     - ff_hot
     - schematic + drawn
     - A
   * - Input-referred noise of one conversion (estimate)
     -
     - 31 uV rms (0.008 LSB)
     - ff_hot
     - schematic
     - E
   * - Controller: failed checks and unknown outputs
     - 0
     - 0 and 0
     -
     - RTL in Icarus
     - F
   * - Controller: routing violations, setup and hold slack
     - 0, 0 ns min, 0 ns min
     - 0, 70.5 ns, 0.24 ns
     - ss_n40C_1v60 and ff_100C_1v95 Liberty, 5% derate
     - routed controller
     - F
   * - first reaches ft_phases before phi1 rises
     - 0 ns min
     - 6.48 ns
     - ff_hot
     - schematic + drawn, routed controller
     - F
   * - Largest terminal voltage of the bootstrapped switch
     - 1.98 V
     - 2.037 V (not met)
     - ff_hot, vin = 1.0 V
     - extracted
     - A

The noise is an estimate from .noise, because ngspice has no periodic noise analysis. It adds
the integrated output noise of the OTA in unity feedback to kT/C of Cs (100 fF, sampled twice a
cycle) and divides the noise of one cycle by 16, the square root of the 256 cycles over which a
conversion averages it.

Every figure of the model comes from parameters fitted at that corner by the same bench: the
OTA's input error against its output from a DC sweep, and the integrator gain, half-step gain,
reset level and injected step against vin from a front-end transient with forced decisions
at 0.1, 0.5 and 0.9 V. The comparator threshold is taken at vcm, because a threshold error of
1 mV moves the code by only 0.005 LSB in this loop.

Linearity
~~~~~~~~~

The histogram test converts a sine of 548 mV amplitude (140 LSB) around 0.5 V, with 1009
periods over 108816 samples, each held from the start of its conversion's cycle 0. The
overdrive leaves hits in codes 0 and 255 for an offset of up to about 12 LSB, so the test still
measures a converter whose offset is out of its own limit. The coherent record of the
noiseless model resolves DNL to 0.008 LSB. ``make histogram`` runs it at every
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
vcm from low-impedance sources, because each cycle draws the charge of Cs from vref. Drive clk
with a 50% duty cycle: each phase must be at least 110 ns wide.

Runs
----

A
  ``signoff run signoff/fluxtally.toml`` at commit 1feff15 (transistor benches, with
  ft_bootstrap, ft_refswitch and ft_caparray extracted).
B
  ``signoff run signoff/ft_frontend.toml`` at commit 1feff15 (settling, all three drawn blocks
  extracted).
C
  ``make histogram``, recorded in the table above with its commit.
D
  ``signoff sim signoff/fluxtally.toml agreement --corner CORNER`` for each corner at commit
  e2b0599.
E
  ``signoff sim signoff/fluxtally.toml noise --corner CORNER`` for each corner at commit
  5a593fa.
F
  ``signoff sim signoff/fluxtally.toml logic``, ``flow`` and ``first_timing`` (at ss_cold and
  ff_hot) at commit 5a593fa, with the flow on two threads; on one thread it gave the same
  slack.
G
  ``signoff sim signoff/fluxtally.toml transfer --corner CORNER`` for each corner, 30 mismatch
  samples each, at commit e2b0599, with the transfer bench at reltol 3e-4.

Known limitations
-----------------

- The bootstrapped switch's largest terminal voltage reaches 2.037 V at ff_hot with vin = 1.0 V,
  57 mV over the highest supply, for a few nanoseconds while its gate rings below avss at
  turn-off. It stays pending in ``signoff/pending`` after three recorded attempts.
