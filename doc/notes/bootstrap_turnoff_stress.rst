Bootstrap terminal stress at the turn-off edge
==============================================

Design review O2 keeps every terminal pair of ft_bootstrap within the highest supply, 1.98 V at
ff_hot. The ``bootstrap`` bench (vin = 1.0 V through 1 kOhm, ``signoff sim`` at ff_hot,
schematic) gave 1.996 V, on MTG's gate to source, for about 0.1 ns as phi1 falls.

Cause
  The switch gate falls from vin + avdd to avss in a fraction of a nanosecond. Through the
  gate-drain overlap of MTG and the gate of MXP it pulls xg 0.2 V below avss while the top plate
  is still at 1.77 V. The gate itself also rings about 10 mV below avss, which puts MCH's gate
  to source just above avdd.

Attempts
  1. MGD at half width (0.5 um) slows the gate discharge: 1.986 V in the committed schematic
     (``signoff sim signoff/fluxtally.toml bootstrap``, run of the same commit). Kept: the
     sample has already been taken by s1e, and settling and on-resistance did not change.
  2. MBG at 0.5 um, or MXA at 0.5 or 2.0 um, on the first-cut netlist: 2.034, 2.016 and
     2.081 V. Not kept.
  3. MGD at 0.5 um together with MGP at 0.5 um, MCH at 1.0 or 2.0 um, or MXP at 0.84 um:
     1.989 to 2.021 V. Not kept.

  Attempts 2 and 3, and the 1.989 V first seen for attempt 1, are ngspice runs of the ff_hot
  deck that ``signoff sim`` wrote for the first-cut commit, with only the named widths changed
  in its copy of the schematic netlist.

Status
  The ``bootstrap_stress`` row stays open in ``signoff/pending`` with its best figure. What is
  left is the gate's ringing below avss, which a row set at the supply itself leaves no room
  for; a slower phi1_b edge at the gate driver, or a clamp on the gate, are the next things to
  try.

Extracted layout
  With ft_bootstrap drawn and extracted, and ft_phases rebuilt with 108 transistors, the
  ``signoff run signoff/fluxtally.toml`` of the drawn front end gives 2.037 V at ff_hot. The
  layout adds about 6 fF on the gate and 17 fF on top (``signoff extract``), which also lowers
  the boost to vin + 0.85 avdd at tt. The row stays pending with this figure.
