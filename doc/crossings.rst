Crossings
=========

The locked corners pair slow devices with cold and a low supply, and fast devices with hot and
a high supply. The crossings below take the stability, refswitch, bootstrap, comparator,
phases, sampling, transfer, wakeup and powerdown benches to the other ends that the
specification's ranges allow. The OTA's gain and output-range bench and the bias bench of
ft_bias do not run there. The crossings run once, outside CI, as ``make crossings``, which is
``signoff run crossings/crossings.toml``. Every figure on this page comes from that run at
commit 1feff15, on the schematics of ft_bias, ft_ota, ft_comparator and ft_phases with the
drawn ft_bootstrap, ft_refswitch and ft_caparray extracted. The transfer bench runs without
mismatch here, so its offset and gain are the nominal ones. The two comparator rows are the
exception. They come from a later ``signoff sim crossings/crossings.toml comparator`` run, made
after the comparator bench was given its own tolerance (design note "Comparator decisions at
1 mV").

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - avdd, dvdd
     - Temperature
     - Resistors and capacitors
   * - ss_cold_1v62
     - ss
     - 1.62 V, 1.62 V
     - -40 C
     - high
   * - ff_hot_1v62
     - ff
     - 1.62 V, 1.62 V
     - 125 C
     - low
   * - ss_hot_1v62
     - ss
     - 1.62 V, 1.62 V
     - 125 C
     - high
   * - ff_cold_1v98
     - ff
     - 1.98 V, 1.98 V
     - -40 C
     - low
   * - ss_cold_lowrc
     - ss
     - 1.62 V, 1.62 V
     - -40 C
     - low
   * - ff_hot_highrc
     - ff
     - 1.98 V, 1.98 V
     - 125 C
     - high
   * - ff_hot_split (power-down only)
     - ff
     - 1.98 V, 1.62 V
     - 125 C
     - low

Results
-------

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - Limit
     - Worst
     - Where
     - Result
   * - stability (stability)
     - at least 60 deg
     - 73.3 deg
     - ff_hot_1v62
     - met
   * - refswitch_on_resistance (refswitch)
     - at most 100 kOhm
     - 60.8 kOhm
     - ss_cold_1v62
     - met
   * - refswitch_leakage (refswitch)
     - at most 0.4 nA
     - 0.057 nA
     - ff_hot_1v62
     - met
   * - bootstrap_stress (bootstrap)
     - at most 1.98 V
     - 2.044 V
     - ff_cold_1v98, also 2.042 V at ff_hot_highrc
     - missed in that run (see below)
   * - comparator_decision (comparator)
     - 0 wrong decisions at 1 mV
     - 0
     - every crossing
     - met
   * - comparator_time (comparator)
     - at most 3 ns
     - 1.418 ns
     - ss_cold_lowrc, also 1.416 ns at ss_cold_1v62
     - met
   * - phase_gap (phases)
     - at least 3 ns
     - 3.32 ns
     - ff_cold_1v98
     - met after the fix below
   * - phase_width (phases)
     - at least 110 ns
     - 111.1 ns
     - ss_cold_1v62 and ss_cold_lowrc
     - met
   * - phase_decode (phases)
     - 0 errors
     - 0
     - every crossing
     - met
   * - settling (sampling)
     - at most 1 mV
     - 0.075 mV
     - ff_hot_highrc, 0 V
     - met
   * - offset_error (transfer)
     - within +/-2 LSB
     - -0.38 LSB
     - ss_cold_lowrc
     - met
   * - gain_error (transfer)
     - within +/-2 LSB
     - +0.08 LSB
     - ss_hot_1v62
     - met
   * - wakeup (wakeup)
     - at most 10 us
     - 5.40 us
     - every crossing
     - met
   * - powerdown_current (powerdown)
     - at most 1 uA
     - 6.2 nA
     - ff_hot_highrc and ff_hot_split alike
     - met

Misses and what was done
------------------------

- The phase gap was 2.90 ns at ff_cold_1v98 in the first run, at commit f866206. The delay
  stage of ft_phases was lengthened, and the case is kept in CI as the row phase_gap_cold of
  ``signoff/fluxtally.toml``, at ff_hot with temp = -40 (design note "Phase gap at the fast,
  cold, high-supply crossing").
- The bootstrap stress exceeded the highest supply at ff_cold_1v98 and ff_hot_highrc, as it
  did at ff_hot, before ft_bootstrap drove its gates from local rails. The fast, cold,
  high-supply case is now the row bootstrap_stress_cold of ``signoff/fluxtally.toml``, met in
  CI. ff_hot_highrc has not been run again (design note "Bootstrap terminal stress at the
  turn-off edge").
- In the run at commit 1feff15 every comparator decision at 1 mV was wrong at ff_hot_highrc, as
  at tt and ff_hot. The cause was the simulator's default tolerance, about 0.9 mV at the
  inputs. With the bench at reltol = 1e-5 every decision is right at every crossing (design
  note "Comparator decisions at 1 mV").
- At 1.62 V and 125 C the OTA's output range with 60 dB of gain ends below 1.30 V with fast and
  with slow devices (failing), while the integrator swing of conversions from 5 to 990 mV stays
  inside it. This case comes from a transistor-level run outside the project's testbenches,
  not from ``make crossings``, which has no OTA range bench. The row ota_output_high holds
  ss_cold alone, and the case is listed in ``signoff/pending``.
- With avdd at 1.98 V and dvdd at 1.62 V in power-down (design review L5) the avdd current is
  6.22 nA, the same as with both supplies at 1.98 V, so no receiving gate is left half on.
