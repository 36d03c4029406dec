Comparator decisions at 1 mV
============================

The plan budgets the comparator to decide a 1 mV input within 3 ns at ss_cold. The
``comparator`` bench (``benches/comparator.sp``) alternates inp 1 mV above and below vcm, each
input behind 1 kOhm and 0.5 pF of MIM, and reads the decision of four clock edges after a
preset. In ``signoff sim`` runs of the deck at the locked corners and in
``make crossings`` (schematic) it decided every edge right at ss_cold in 1.27 ns, but at
tt, ff_hot and the crossing of fast devices with high resistors and capacitors (1.98 V,
125 C) each of the four decisions repeated the previous one. At 2 mV and more every
decision was right at tt, in 0.81 ns.

Cause
  The latch keeps a memory of its last decision of between 1 and 2 mV at tt. Not yet located:
  the precharge of x1 and x2 and of the outputs completes within the 250 ns low clock, and
  both inputs see the same source impedance, so the kickback settles alike.

Effect
  In the first-order loop a comparator error of a few millivolts only moves the integrator
  residue, which the 0.2 V reference step of each cycle absorbs: the conversion rows meet
  their limits at every corner (README results).

First bench
  The first version of the bench drove inp through 1 kOhm and 10 fF with inn on an ideal
  source. The kickback then pulled inp by tens of millivolts in every decision and the latch
  gave the same decision for +/-20 mV. Both inputs now see the same impedance, as they do in
  the core, where inp is the OTA output with its 0.9 pF load.

Status
  Open, and listed in ``signoff/pending`` as comparator_1mv. The bench runs in
  ``make crossings`` with its own rows comparator_decision and comparator_time, and its
  figures are recorded in ``doc/crossings.rst``.
