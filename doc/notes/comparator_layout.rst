Comparator decisions on the drawn layout
========================================

The ``comparator`` bench decides a 1 mV input, alternating in sign, at four clock edges. The
first-cut schematic, with its estimated wire loads removed, decides all four right at every
corner, in 0.853 ns at tt and 1.34 ns at ss_cold. The drawn comparator failed twice on the way to the
same figures: first in its decisions, then in its decision time.

Decisions
---------

The first layout placed all 42 devices of ft_comparator in two rows, the latch row mirrored
about its axis, with every net on one horizontal metal 2 track. Extracted, it decided outn
low at every edge, so two of the four decisions were wrong, at 1 mV and at 10 mV alike
(``signoff sim signoff/ft_comparator.toml comparator --corner tt --at overdrive=0.01``).

Cause
  The two nets of each pair had different neighbours on their tracks. The extraction gave
  2.1 fF from inp to outn against 0.36 fF from inp to outp, 3.1 fF from ckg to outp against
  1.4 fF to outn, and 1.9 fF from ckg to x2 against 0.7 fF to x1. The clock edge then kicks the
  two sides unequally, which is a systematic offset of well over 10 mV.

Fix
  Nets of a pair share one track where each stays on its own side of the axis (outn and outp,
  x1 and x2 in the latch row). Where they cross, they take two neighbouring tracks with an
  avss track of the same width on either side (x1 and x2 in the input row, outn and outp
  above the latch row, inp and inn). Each net's bus gets the mirror image of its partner's
  extent, and the drop or gate rise of the nearer net runs on to its partner's track, so that
  both are equally long. Right of the axis the body contacts sit on the right side of their
  guard rings, every metal 3 link that meets one net of a pair has a mirror image on the
  other, and the tail bus spans its whole row, so that the outer x1 drops cross it as the
  inner x2 drops do. The total capacitance of outn and outp, of x1 and x2, and of inp and inn
  then agree within 0.02 fF. The extracted comparator decides 0.2 mV right at tt, ss_cold and
  ff_hot (``--at overdrive=0.0002``). Before the last two measures, equal drops and the full
  tail bus, it decided 0.2 mV wrong at all three, with 0.16 fF more on x2 than on x1.

Decision time
-------------

The plan budgets 3 ns at ss_cold for a 1 mV decision. The drawn wiring adds about 10 fF to
outn, outp, x1, x2, set and reset, where the schematic estimated 1 to 3 fF, and the decision
time rose past the budget. Three attempts, each ``signoff sim signoff/ft_comparator.toml
comparator`` at the named corner on the extracted layout, slowest of the four decisions (the
last row is ``signoff run signoff/ft_comparator.toml``):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Wiring on outn
     - tt
     - ss_cold
     - ff_hot
   * - Two rows, pairs shielded
     - 15.5 fF
     - 2.048 ns
     - 3.589 ns
     - 1.440 ns
   * - Input pair, latch, and logic in three rows
     - 9.9 fF
     - 1.910 ns
     - 3.446 ns
     - 1.338 ns
   * - Three rows, latch and set/reset pull-ups widened
     - 10.7 fF
     - 1.519 ns
     - 2.445 ns
     - 1.134 ns

Cause
  At ss_cold the 0.6 um regeneration PMOS M5 and M6 barely turn on with outn or outp half way
  down, so the output that should return high stays near 0.9 V for over a nanosecond while the
  other falls slowly. The 0.6 um pull-ups MB1 and MB5 of the set and reset gates then charge
  about 10 fF of wiring.

Fix
  The latch has a row of its own between the input row and the logic row, which shortens
  the crossing outn and outp buses. M3 and M4 went from 1 to 2 um, M5 and M6 and the pull-ups
  MB1 and MB5 from 0.6 to 1.5 um. The input pair, the kickback devices and the precharge
  devices are unchanged.
