Design review
=============

The plan was reviewed before design work by reading and arithmetic only. Each finding below
has the failing case, its severity, the fix taken or the reason for none, and the run or test
that covers it. A later review of the plan added cases R1 to R4, a review of the landed first
cut added V1 to V4, a review of the layout, model and CI plan added P1 to P5, a review of the
signed-off converter added W1 to W12, a review of the plan for the drawn core added Q1 to
Q5, and a transistor-level check of the documents added S1. Figures named in the last column
come from the runs listed in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - O1
     - high
     - Standard-Vt transmission gates at 0.9 V and 1.0 V with avdd at 1.62 V and -40 C barely
       conduct, which costs about 8 LSB at 500 mV.
     - The switches at vcm, at the summing node, across Ci and at vref are low-Vt transmission
       gates in ft_refswitch.
     - ``refswitch`` bench (on-resistance at ss_cold, 0.9 V and 1.0 V) and row
       conversion_corners at ss_cold.
   * - O2
     - medium
     - The bootstrapped gate reaches vin + avdd (2.98 V at ff_hot) against the grounded body.
     - Every terminal pair is meant to stay within the highest supply, and the gate is high
       against the body only while the channel is inverted, as in the usual bootstrapped switch.
       The gate discharge device was halved to soften the turn-off edge.
     - Own row bootstrap_stress (``bootstrap`` bench: largest Vgs, Vgd and Vds of every device at
       ff_hot, vin = 1.0 V). Unmet at the turn-off edge, 2.037 V with the drawn block
       extracted, and pending; design note "Bootstrap terminal stress at the turn-off edge".
   * - O3
     - medium
     - Sampling cmp on the rising edge leaves only the phase-generator and comparator delays as
       hold margin, which the flow's timing analysis does not see.
     - The controller samples the latched decision on the falling clock edge.
     - Rows logic_bench and logic_reset (``logic`` bench in Icarus), whose code checks run with
       cmp moving 1 ns after the rising edge and 5 ns before the falling edge, and the
       conversion rows.
   * - O4, L2
     - medium
     - drdy pulses only when the code changes, so code 0 or a steady input never raises it.
     - drdy pulses after every completed conversion.
     - Row logic_bench: repeated codes 0, 128 and 255 each raise drdy for one clock period.
   * - L1
     - high
     - The bench's 5 uA keeps flowing into the parked ibias pin, five times the power-down limit.
     - A series switch in ft_bias opens ibias in power-down. The benches feed ibias from a PMOS
       mirror on avdd, which the power-down row counts.
     - Row powerdown_current at every corner.
   * - L3
     - medium
     - A wake-up figure taken from the controller's count reads 5.75 us even if the bias never
       starts, and benches that start with en high never see a real wake-up.
     - The conversion, wake-up and power-down benches start in power-down with the clock running
       and raise en. The wake-up figure counts only a conversion that starts after the bias
       current is within 1 % and the OTA reset level and bias lines within 1 mV.
     - Row wakeup; the conversion rows read the first code after wake-up.
   * - L4
     - high
     - Leakage of the Ci reset switch follows the sign of vout - vcm, and each nA at ff_hot
       costs +0.64 LSB of offset and -1.28 LSB of gain.
     - T-switch with its middle node on vcm. The transfer bench measures the steps at the levels
       where a conversion near each end holds the integrator.
     - ``refswitch`` bench (summing-node leakage at ff_hot), rows offset_error and gain_error
       at ff_hot. The model takes the OTA's input error against its output from a DC sweep at
       each corner, so its leak follows vout - vcm with the OTA's own sign dependence, and the
       front-end steps that set its injection include the switch leakage at the levels they
       visit (rows dnl, inl and model_agreement at every corner).
   * - L5
     - medium
     - With avdd at 1.98 V and dvdd at 1.62 V, a 1.62 V logic high on an avdd gate leaves its
       PMOS partly on in power-down.
     - Every wire into ft_core is at 0 V in power-down (pd_n, first and the gated clock).
     - Row logic_bench checks the three wires in power-down. Crossing ff_hot_split of
       ``make crossings`` runs the power-down bench at avdd 1.98 V and dvdd 1.62 V
       (``doc/crossings.rst``).
   * - L6
     - low
     - en falling in cycle 0, before the 256th decision is sampled, loads a short code.
     - Such a conversion is discarded and raises no drdy.
     - Row logic_bench: en falls in cycle 0 before the falling edge and in cycle 255 after it.
   * - B1
     - high
     - The folding-node pole with 16 uA leaves 49 to 56 deg of phase margin in hold and reset.
     - About 8 uA per branch and roughly 0.3 pF of MIM capacitance at the OTA output.
     - Row stability, hold, integrate and reset configurations at every corner.
   * - B2
     - medium
     - A 30 um2 input pair with the kit's matching leaves the OTA offset sigma well above 1 mV.
     - Input pair of at least 60 um2, folding PMOS of at least 200 um2 and mirror devices of at
       least 40 um2.
     - Rows offset_error and gain_error, 30 mismatch samples at each corner.
   * - B3
     - medium
     - CI time of the checks and faults exceeds 30 minutes on 8 cores with a fault on a
       30-sample row.
     - Conversion runs under 7 CPU minutes and transfer samples under 20 CPU seconds (V4),
       faults on the stability, linearity and logic rows and on LVS only.
     - ``make simcost`` and the wall and CPU time that ``.ci/run`` prints. The histogram runs
       in Verilator, 11 to 17 CPU seconds at each corner (``make histogram``).
   * - R1
     - medium
     - A controller that changes first on the falling edge races the phase generator's first
       latch, which can reset Ci late in cycle 255 and lose the half step in cycle 0.
     - first is a register on the rising clock edge, and only cmp is sampled on the falling
       edge. first must reach ft_phases before phi1 rises.
     - Row logic_bench checks that first changes only at a rising edge. Own row
       first_timing at every corner: the routed controller's clock-to-first and
       clock-to-clk_core delays from OpenSTA drive ft_phases and its loads in ngspice.
   * - R2
     - medium
     - A channel change after drdy reaches the next conversion's samples, because the 256th
       decision is taken in the next cycle 0, after phase 1 has sampled the old channel.
     - vin must be steady from the start of cycle 0. After a channel change, discard the next
       code or restart through en.
     - Row logic_bench: a change from full scale to 0 V 1.1 us after drdy gives code 5, and the
       code after it is 0.
   * - R3
     - medium
     - The settling row asks for the extracted layout, but the only configuration is of kind
       models, which extracts nothing.
     - ft_bootstrap, ft_refswitch and ft_caparray are drawn by Magic scripts in ``layout/``.
       ``signoff/ft_frontend.toml`` (kind analog) lists the three, and every row of
       ``signoff/fluxtally.toml`` simulates their extracted netlists.
     - Row settling in ``signoff/ft_frontend.toml`` at every corner, extracted, with DRC and
       LVS of the three blocks.
   * - R4
     - medium
     - drdy high when en falls with the clock stopped stays high through sleep and marks the old
       code as new after wake-up.
     - drdy and any pending completion clear asynchronously while en is low, and code is kept.
       Power-down can therefore shorten the drdy pulse.
     - Row logic_bench stops the clock while drdy is high.
   * - V1
     - medium
     - The stability bench loaded the OTA with its own copies of the switches and unit
       capacitors and a bare NMOS for the comparator, so a resize or the extracted wiring of
       ft_refswitch, ft_caparray or ft_comparator never reached the phase-margin row.
     - The bench instantiates ft_caparray, ft_refswitch with its controls tied to the hold,
       integrate and reset states, and ft_comparator in each configuration.
     - Row stability at every corner, with the drawn blocks extracted.
   * - V2
     - low
     - Seven xschem runs under ``make -j8`` failed to create their temporary folder and
       competed for one TCP port, so a real failure would hide in the noise.
     - The netlist rule takes its turn through ``flock`` on one lock file.
     - Build log of ``.ci/run``.
   * - V3
     - low
     - Seven schematic scripts each carried a copy of one writer class, and five wrote
       irregular cells.
     - ft_bias, ft_ota, ft_comparator, ft_bootstrap and ft_refswitch are xschem sources with
       their size comments. Scripts remain for the capacitor array and the phase generator,
       with the writer in ``xschem/schematic.py``.
     - ``duplicates`` over the tree.
   * - V4
     - high
     - A whole-circuit conversion cost about 27 CPU minutes and ft_phases held a third of the
       transistors.
     - ft_phases with fewer devices, ``xtrtol=7`` against the trtol of 1 that ngspice forces
       with XSPICE devices (design note "Time steps of the whole-circuit benches"), and
       wake-up, transfer and sampling benches that start from an awake operating point or stop
       once their figure is known.
     - ``make simcost`` and the CI wall and CPU time in the README.
   * - P1
     - high
     - A kind-analog configuration listing the four blocks that stay schematic fails its
       settling row for good, because a bench using a listed cell without a layout is judged
       only on the schematic.
     - ``signoff/ft_frontend.toml`` lists only the three drawn blocks. The sampling deck
       includes the xschem netlists of ft_bias, ft_ota, ft_comparator and ft_phases as its
       fixture and keeps settle_error_mv in as_printed.
     - Row settling in ``signoff/ft_frontend.toml``, extracted, at every corner.
   * - P2
     - high
     - At 10 CPU minutes a conversion and 30 s a transfer sample, CI comes to about 159 CPU
       minutes, and the locked row order leaves long runs at the tail.
     - The cost reductions of V4. The configurations and the tests run side by side in
       ``.ci/run`` once the build is done. Row model_agreement reads the model's code from the
       conversion bench's own run, whose deck starts in power-down and stops 1 us after the
       first drdy (5 CPU minutes at tt).
     - ``make simcost``, and the wall and CPU time that ``.ci/run`` prints. With every row built
       the benches add up to about 90 CPU minutes, an estimate from the cost of each bench.
   * - P3
     - medium
     - Once a block is drawn, a planted slip in its schematic alone reaches no simulation.
     - fault ota_zero_lost patches both the schematic and the layout script of ft_ota, fault
       s1e_late patches ft_phases, which stays schematic, and fault cs_top_on_sum patches the
       layout script of ft_caparray. No single slip in the
       OTA or its bias found in ``signoff sim`` runs moved the model's INL past 0.8 LSB (design
       note "Finding a fault that moves the model"), so the model-moving fault breaks
       bottom-plate sampling instead.
     - Faults in CI. s1e_late gave INL 1.73 LSB at tt and 2.07 LSB at ff_hot (row inl) at
       commit e2b0599, but since ft_bootstrap turns off 1.3 to 4.7 ns after phi1 it is no
       longer caught and stands in ``signoff/pending`` (design note "Planted fault s1e_late
       after the bootstrap rails"). model_fit_no_injection fails row model_static_error.
   * - P4
     - medium
     - A histogram sine of 128 LSB misses code 255 when offset and gain sit at their limits.
     - Amplitude of 548 mV (140 LSB) around 0.5 V, 1009 periods over 108816 samples, each value
       held from the start of its conversion's cycle 0. The extra overdrive past 131 LSB keeps
       both end codes hit for offsets of up to about 12 LSB (design note "Finding a fault that
       moves the model").
     - Rows dnl, missing_codes and inl at every corner. ``tests/test_histogram.py``: offset and
       gain of 2 LSB together still hit codes 0 and 255, a record without hits at either end
       fails, and the resolution of 0.100 LSB at 128 LSB and 0.008 LSB for the coherent record.
   * - P5
     - medium
     - A crossing that misses a row cannot be kept with ``at`` when it is a resistor and
       capacitor corner, and a new corner in ``signoff/fluxtally.toml`` would run every row
       there.
     - The crossings run in ``crossings/crossings.toml``, a configuration of kind models with
       its own corners and rows on short benches, outside CI. dvdd follows avdd except in the
       split-supply case.
     - ``make crossings``, recorded in ``doc/crossings.rst``.
   * - W1
     - high
     - The boost capacitor of ft_bootstrap held the whole supply, so MTG, MXP and MCH sat at
       avdd every cycle: 2.037 V at ff_hot and 2.044 V at ff_hot with temp = -40.
     - A flying capacitor refills the boost capacitor from a local rail, and every gate that
       swings between the supplies is driven from local inverters between two rails held about
       0.2 V inside avdd and avss, so no terminal pair holds the whole supply, edges included
       (design note "Bootstrap terminal stress at the turn-off edge").
     - Rows bootstrap_stress and bootstrap_stress_cold at vin 0, 0.5 and 1.0 V: 1.804 and
       1.876 V. Settling at every corner.
   * - W2
     - high
     - Linearity was known only from the model, whose injection bends as a parabola through
       three fit inputs, and the agreement row checks a fit input.
     - The linearity bench's block run is the front end's forced-decision steps at nine inputs
       from 0 to 1.0 V at reltol 5e-5. The model is fitted on 0.125, 0.5 and 0.875 V and
       checked at the other six.
     - Rows inl_static (1 LSB) and model_static_error (0.1 LSB) at every corner; fault
       model_fit_no_injection.
   * - W3
     - medium
     - The conversion decks run at the default reltol, which decides residues within about
       1 mV wrongly, so a code near a transition may come from the simulator.
     - ``make accuracy``: the conversion bench's inputs at reltol 1e-4 against the CI
       tolerance, and conversions 0.1 LSB either side of four of the model's transitions.
     - ``doc/accuracy.rst``, recorded with its commit.
   * - W4
     - medium
     - The worst offset of 90 samples, -1.34 LSB at ff_hot, is about 2.2 sigma.
     - Offset cancellation is left to a later mode. The datasheet gives the mean and sigma of
       the offset and gain errors at each corner.
     - Rows offset_error and gain_error; ``benches/transfer_stats.py`` on their samples.
   * - W5
     - high
     - The wiring between ft_bootstrap, ft_refswitch, ft_caparray and the OTA is neither drawn
       nor modelled.
     - Not built yet: the assembled core is drawn in the next stage. ft_core already has the
       decision ports of Q1.
     - Not built yet.
   * - W6
     - medium
     - Inside ft_refswitch, cso coupled 0.081 fF to s1e against 0.035 fF to s1e_b, and 0.056
       against 0.037 fF to s2e and s2e_b.
     - Each transmission gate is mirrored, the PMOS gate contact is widened over its own source
       and drain, the s1e pair shares one track, and an avss strip on metal 2 separates the gate
       buses from the tracks. Every pair on cso and sum agrees within 1.1 aF.
     - Extraction of ft_refswitch (design note "Clock pairs on cso and sum in ft_refswitch");
       offset_error.
   * - W7
     - medium
     - ft_caparray had no substrate tap, which left an untied substrate node with 4 fF on sum,
       and its out straps beside eight Ci top plates made Cs/Ci 0.9% low.
     - A p-tap ring on avss, an avss grid on metal 4 in every column gap and row channel, and
       out on metal 2 under the Ci rows. Cs/Ci is 0.11% low in the extracted layout.
     - LVS and extraction of ft_caparray (design note "Substrate tie and capacitor ratio of
       ft_caparray").
   * - W8
     - low
     - ft_bootstrap routed xg 18.5 um on two tracks, split its gate bus and gave its PMOS
       separate wells.
     - MXA and MXG beside MTG and MXP, one gate bus, and one n-well with one n-tap ring for the
       devices on top.
     - ``bootstrap`` bench and LVS of ft_bootstrap.
   * - W9
     - medium
     - vref and vcm loading was unspecified, and the reference droop builds with the decision
       density over many cycles.
     - The model takes the source resistance and decoupling of vref and vcm. The datasheet
       states 50 kOhm with 10 pF on vref and 100 kOhm with 10 pF on vcm.
     - ``make sources`` (``doc/sources.rst``) and ``make histogram`` with the stated sources
       (``doc/histogram.rst``).
   * - W10
     - medium
     - ft_bias's series switch kept about 57 mV of overdrive at ss_cold, and no row held the
       bias current itself.
     - A low-Vt series switch (0.20 V of overdrive at ss_cold), with its leakage in the
       power-down row at ff_hot.
     - Rows bias_current and bias_switch_drop in ``signoff/ft_bias.toml``; powerdown_current.
   * - W11
     - low
     - A parameter missing from the model's file kept its ideal default, the fit's test built
       its levels from the model's own equation, a comment called vin and vref voltages against
       vcm, and the histogram's resolution at 140 LSB was not given.
     - A parameter file must give every parameter and the whole curve once. The fit is tested
       on levels recorded from a transistor run (``tests/cases/block_runs_tt.log``). The
       comment says what is absolute, and the datasheet gives 0.105 LSB.
     - ``tests/test_model.py``, ``tests/test_model_fit.py``.
   * - W12
     - low
     - ft_caparray.tcl hard-coded the generator's geometry and wired by row and column number.
     - The straps follow from the plan, and the script stops when the unit counts, the plan's
       shape or the generator's boxes differ from what it expects.
     - ``make layout``; LVS of ft_caparray.
   * - Q1
     - high
     - Forced-decision benches used a hand-wired copy of the leaves, so the drawn core's wiring
       would never reach the offset, gain or model rows.
     - ft_core has dec_out and dec_in, joined by one strap in ``spice/fluxtally.spice``.
       ``benches/frontend.spice`` is a thin wrapper around ft_core that drives dec_in.
     - transfer, sampling, wakeup and the model's block runs instantiate ft_core.
   * - Q2
     - high
     - An ft_phases of standard cells would leak past the power-down budget at ff_hot.
     - Not built yet: ft_phases is drawn transistor by transistor in the next stage.
     - Not built yet.
   * - Q3
     - high
     - In the off phase MTG, MXP and MCH each held exactly avdd.
     - As W1: a bounded drop on the boost capacitor, and local rails for the switching gates.
     - Rows bootstrap_stress and bootstrap_stress_cold; settling at every corner.
   * - Q4
     - high
     - CI had 29 CPU minutes of headroom before the statics and the new configurations.
     - ``make simcost`` and the CPU time of ``.ci/run`` are recorded in the README.
     - CI wall and CPU time in the README.
   * - Q5
     - medium
     - model_static_error at 0.1 LSB would measure the simulator at reltol 2e-4, and a few
       forced cycles never build the reference droop.
     - The statics and the fit come from one run at reltol 5e-5, recorded against 2.5e-5 in
       ``doc/accuracy.rst``. The reference's source R and C are model parameters.
     - ``doc/accuracy.rst``; ``doc/histogram.rst``.
   * - S1
     - medium
     - The vref and vcm limits, set on the model, which omits the input plate's parasitic
       charge, give more than 1 LSB of INL on transistors at ss_cold.
     - Linearity stated for a stiff reference, the limits as failing.
     - Datasheet.
