OTA fingers and simulation time
===============================

Magic extracts every gate finger of ft_ota as a device of its own, and ngspice evaluates each
of them at every iteration. The first drawing of ft_ota (commit a05dd73) extracted to 77
transistors, 10 of them dummies, against the 18 of the schematic. The layout now draws the
matched devices with few, wide fingers and extracts to 51 transistors, 8 of them dummies. Every
device keeps its total width and length, and the schematic's nf follows the layout.

Cause
  The tail M0 was drawn as 16 fingers of 2.5 um, the input pair as four two-finger units of
  7.5 um a side, M3 and M4 as four two-finger units of 10 um a side, and M5 to M8 with two
  fingers each. The transfer and conversion benches simulate the extracted ft_ota, so every
  one of these fingers costs time at each iteration.

Change
  The placement and the matching stay as in the first drawing. The input pair keeps its
  common-centroid rows (ABBA and BAAB) inside its own guard ring, and M9 and M10 their ABBA
  row, each with a dummy at both row ends. M3 and M4 now share one row with a dummy at each
  end. A p-tap strip over the mirror row keeps the 16 um cascodes M7 and M8 within 15 um of a
  tap (LU.2).

  .. list-table::
     :header-rows: 1

     * - Device
       - Before
       - Now
     * - M1, M2
       - 8 fingers of 7.5 um each
       - 4 fingers of 15 um each
     * - M0
       - 16 fingers of 2.5 um
       - 12 fingers of 3.33 um
     * - M3, M4
       - 8 fingers of 10 um each, two rows with 4 dummies
       - 4 fingers of 20 um each, one row (ABBAABBA) with 2 dummies
     * - M5, M6
       - 2 fingers of 10 um each
       - 1 finger of 20 um each
     * - M7, M8
       - 2 fingers of 8 um each
       - 1 finger of 16 um each

Tail finger width
  The kit's nfet_01v8 model is binned by finger width (2 to 3, 3 to 5, 5 to 7 and 7 to 100 um
  at L = 4 um), and ft_bias's diode M2 has 2.5 um fingers. In a DC operating point of the tail
  mirror alone (five 2.5 um diode fingers at 5 uA, 40 um of tail with its drain at 0.3 V,
  kit models at tt, ss and ff), tail fingers of 8 um or more carried 8 to 26 % more than
  16 uA, 10 fingers of 4 um 4 to 8 % more, and 12 fingers of 3.33 um 1.3 to 2.8 % more. The
  tail therefore keeps 12 fingers. ft_bias is unchanged, because no finger width other than
  2.5 um divides both the diode's 12.5 um and the tail's 40 um.

  The folding sources move too. M3 and M4 now have 20 um fingers against the 10 um of their
  replica M3 in ft_bias, which takes their current about 3 % lower. With the tail higher, the
  cascode branches carry about 12 % less current at ss_cold than before (``bias`` bench, OTA
  schematic), which costs 3 to 4 deg of phase margin and widens the output range.

Figures
  Before is the layout of commit a05dd73, now is this one, both simulated as extracted layout
  with every other block as configured. The rows come from ``signoff run
  signoff/ft_ota.toml`` and ``signoff run signoff/ft_bias.toml``, the others from ``signoff
  sim signoff/fluxtally.toml BENCH --corner CORNER``.

  .. list-table::
     :header-rows: 1

     * - Figure
       - Before
       - Now
     * - transistors in build/extracted/ft_ota.spice
       - 77
       - 51
     * - transfer, analysis time at tt (``--samples 0``)
       - 19.1 to 31.7 s
       - 17.3 to 22.4 s
     * - transfer, offset and gain error at tt
       - -0.293, +0.037 LSB
       - -0.293, +0.037 LSB
     * - conversion at tt, vin = 0.5 V, analysis time
       - 424 s, 484 s
       - 397 s, 459 s
     * - conversion at tt, vin = 0.5 V, code and avdd current
       - 128, 47.3 uA
       - 128, 46.3 uA
     * - stability, phase margin at ff_hot and tt
       - 74.6, 76.4 deg
       - 71.4, 72.6 deg
     * - ota_gain, worst (ss_cold)
       - 71.4 dB
       - 72.8 dB
     * - ota_output_low, ota_output_high at ss_cold
       - 0.313, 1.309 V
       - 0.309, 1.319 V
     * - bias_current, worst of tail and folding sources
       - -3.4 % (ss_cold)
       - -6.4 % (ss_cold)

  The analysis time depends on the load of the machine. The transfer times are five runs of
  each deck that ``signoff sim`` wrote, started one after the other and alternating, at the
  same 26,200 iterations. The same deck with the schematic's ft_ota in place of the extracted
  one took 15.3 s. The two conversion times of each layout come from two pairs of runs,
  before and now side by side.

  The planted fault ota_zero_lost still fails the stability row. Patched, the extracted
  ft_ota gives 55.4 deg at ff_hot (``signoff sim signoff/fluxtally.toml stability --corner
  ff_hot``), against 71.4 deg without the patch.
