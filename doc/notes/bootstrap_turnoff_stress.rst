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

Margin by design
----------------

Design review W1 and Q3 traced the excess to the topology: the boost capacitor held exactly
avdd, so in the off phase MTG, MXP and MCH each held the full supply before any edge rang, and
no resize or clamp could give margin. ft_bootstrap now charges CB from a flying capacitor
instead of straight from avdd.

Circuit
  While phi1_b is low, MFC recharges CF (300 fF, to avss) to avdd. While the gate is low, MFT
  joins CF to the top plate, and CB (185 fF) takes back from CF the charge that it gave the
  gate side in the last sampling phase. CB therefore settles a fixed fraction below avdd, set
  by CF against that charge, and no device holds the full supply across the boosted nodes. MCH
  is gone. MGP's gate moves from avdd to ft, so its gate to source stays off the full supply
  while gm sits on avss. MXG, driven by the gate, holds xg on bot until the gate has fallen,
  which keeps xg from being dragged below avss when phi1 falls first. MBI is low-Vt, so that
  bot is tied to vin sooner at turn-on, while the rising gate drags the floating bot down. MFT
  is high-Vt because at vin = 0 the boosted gate sits 0.2 to 0.3 V below ft. MXB is gone: in
  power-down, MFC (L = 0.5 um) alone keeps avdd off the boosted nodes, which keep their level
  below avdd and only leak down, and pd_n stays a pin of the block with nothing on it. In the
  6 us of power-down at the end of the ``powerdown`` bench at ff_hot, top fell from 1.76 to
  1.75 V (ngspice run of its deck with top measured). From the bench's operating point, CB
  comes within 3 mV of its level in six cycles at tt, ss_cold and ff_hot (ngspice runs of the
  ``bootstrap`` decks with CB measured before each sampling phase), well inside the 20 cycles
  of wake-up.

Bench
  The ``bootstrap`` bench now drives three switches, at vin = 0, 0.5 and 1.0 V, each from its
  own copy of the last stages of ft_phases (the slow inverter, the phi1 and phi1_b drivers at
  their sizes, and their other loads), over eight clock cycles from the operating point. It
  prints ``terminal_max_v`` over every pair of every device, with the device, pair and vin
  that gave it, and two figures that separate its causes: ``inner_max_v``, the largest pair
  without phi1, phi1_b or pd_n on one side, and ``phase_overshoot_mv``, how far the phase
  inputs go past avss and avdd. ``cb_drop_v`` is how far CB sits below avdd just before the
  eighth sampling phase.

Attempts at the circuit
  These are ngspice runs of the decks that ``signoff sim`` wrote for the ``bootstrap`` bench at
  ff_hot, with a candidate schematic netlist in place of ft_bootstrap's.

  1. A PMOS cascode between MTG and the gate, with its gate on bot, and MCH and MXP driven
     from the node between them. The node was meant to sit one threshold above avss in the off
     phase, but at ff_hot the cascode's subthreshold current drains it to 5 mV within the
     phase, so MTG again holds top against avss: 2.12 V. Not kept.
  2. The flying capacitor in place of MCH. The pairs across the boosted nodes fell to 1.92 V,
     but xg, released by MXA as phi1 falls, was dragged below avss by the falling gate: 2.057 V
     on MTG's gate to source at vin = 0. Not kept.
  3. The flying capacitor with MXG, MGP's gate on ft, MGD at 0.42 um and a low-Vt MBI: the
     circuit described above. Kept.

  Two further changes were tried on attempt 3's extracted netlist and dropped. An NMOS from
  bot to vin on phi1 removes bot's dip at turn-on, but at vin = 1.0 V it lifts top above the
  gate, MFT returns CB's charge to CF, and at ss_cold the switch no longer turned on. A PMOS on
  phi1_b in place of MXA, tried on the schematic, pulled xg down too slowly: CB emptied through
  MXP before the gate rose, and the switch did not turn on at tt, ss_cold and ff_hot at -40 C.

Results
  The table gives the ``bootstrap`` bench on the extracted layout, from ``signoff sim
  signoff/fluxtally.toml bootstrap --corner CORNER`` and, for the cold crossing, ``--corner
  ff_hot --at temp=-40``. The last column is the design before this change on the same bench,
  from ngspice runs of the ff_hot decks with its extracted netlist in place.

  .. list-table::
     :header-rows: 1

     * - Figure
       - ff_hot
       - ff_hot, -40 C
       - tt
       - ss_cold
       - Before, ff_hot and -40 C
     * - terminal_max_v
       - 2.012 V (MBG gate to drain, vin = 0)
       - 2.022 V (MXA gate to source, vin = 0)
       - 1.856 V
       - 1.745 V
       - 2.011 and 2.022 V
     * - inner_max_v
       - 1.920 V (MGP gate to source)
       - 1.946 V (MGP gate to source)
       - 1.772 V
       - 1.611 V
       - 2.002 and 2.022 V (MCH)
     * - phase_overshoot_mv
       - 13.2 mV
       - 15.6 mV
       - 13.4 mV
       - 33.1 mV
       - 13.2 and 15.6 mV
     * - cb_drop_v
       - 0.167 V
       - 0.182 V
       - 0.157 V
       - 0.123 V
       - none
     * - boost_ratio (vin = 1.0 V)
       - 0.760
       - 0.784
       - 0.795
       - 0.819
       - 0.816 and 0.841
     * - ron_max_ohm
       - 1272
       - 756
       - 1273
       - 1524
       - 1148 and 690

  On the schematic (``--schematic``), CB sits 0.080 V below avdd at tt and 0.113 V at ff_hot,
  and the boost ratio is 0.902 and 0.856. The layout adds about 7 fF on top, besides 9 fF to
  bot, and 7 fF on the gate (``signoff extract``). CF must refill that charge too, so the drop
  grows and the boost falls more than it did when avdd recharged CB directly.

  The other rows on the extracted layout:

  .. list-table::
     :header-rows: 1

     * - Row and run
       - Now
       - Before
     * - settling, ``signoff run signoff/ft_frontend.toml`` (SIGNOFF PASS)
       - 0.079 mV at ff_hot, vin = 0; 0.0008 mV at ss_cold
       - 0.075 mV at ff_hot, vin = 0
     * - settling, ``signoff sim signoff/fluxtally.toml sampling --corner ss_cold``
       - 0.0008 mV
       -
     * - powerdown_current, ``signoff sim signoff/fluxtally.toml powerdown --corner ff_hot``
       - 6.38 nA
       - 6.2 nA
     * - offset and gain, ``signoff sim signoff/fluxtally.toml transfer --corner tt --samples 0``
       - -0.291 and +0.039 LSB
       - -0.294 and +0.041 LSB

  The "before" offset and gain come from the same run with the previous schematic netlist and
  layout in a copy of the configuration.

Layout
  MFT, MTG and MXP share one n-well on top with one n-tap ring, MXA and MXG sit right beside
  MXP, and MTG takes xg from its lower poly pad, so xg runs 7.8 um on one track instead of
  18.5 um on two. The gate has one bus above the row, reached from the drains of MGP and MTG
  through short links. MFC has its own well on avdd, and each NMOS keeps its p-tap ring on
  avss. CF and CB lie side by side under the tracks. The block is 26.6 by 22.0 um (585 um2
  against 496 um2), and it passes both DRC decks and LVS in ``signoff run
  signoff/ft_frontend.toml``.

Status
  The pairs that the switch makes itself now keep 34 mV (ff_hot at -40 C) and 60 mV (ff_hot)
  below 1.98 V. ``terminal_max_v`` still misses by 32 and 42 mV, on MBG and MXA, whose gates are
  phase inputs and whose other side is bot. Two things add up there. The phase lines go past the
  rails at their own driver's edges (13 to 16 mV on the bench; in the ``phases`` bench at
  ff_hot, ngspice run of its deck with the peaks measured, ft_phases itself takes phi1 to 1.9995
  V and phi1_b to 1.9873 V and -8.6 mV). And at vin = 0, bot dips up to 46 mV below avss at
  turn-on, while MBG lets go of it and the rising gate pulls it down before MBI ties it to vin
  (ngspice run of the same ff_hot deck). A narrower MBG injects less charge as it turns off but
  holds bot less firmly at turn-off: at 0.6 and 0.42 um the figure rose to 2.034 and 2.050 V
  (the same runs with only MBG changed in the extracted netlist). A device whose gate is a phase
  input and whose source is on the opposite rail holds the full supply in any design, so a row
  on every pair, at the supply itself, can only pass with phase inputs that never overshoot and
  nodes that never dip. The ``bootstrap_stress`` row stays pending with these figures.
