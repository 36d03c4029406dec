Phase gap at the fast, cold, high-supply crossing
=================================================

The first ``make crossings`` run after ft_phases was rebuilt with 108 transistors gave a gap
of 2.90 ns between phase 1 and phase 2 at ff, 1.98 V and -40 C, against the 3 ns that the plan
asks for. At the locked corners the smallest gap was 3.80 ns, at ff_hot.

Cause
  The gap is set by one long-channel NMOS a phase. Its delay falls with temperature at the
  fast corner, as mobility rises, so the fast cold case is shorter than ff_hot.

Fix
  The delay NMOS went from L = 13 um to 15 um. The gap is then 3.32 ns at ff, 1.98 V, -40 C
  and 4.35 ns at ff_hot, while the narrowest phase at ss_cold shrinks from 112.6 to 111.1 ns
  against its 110 ns row (``signoff sim`` of the phases bench, schematic with the drawn loads
  extracted). The case is kept as the row phase_gap_cold, at ff_hot with temp = -40.
