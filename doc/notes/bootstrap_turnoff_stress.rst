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

Gates inside the supplies
-------------------------

The flying capacitor gave the boosted pairs their margin, but every device whose gate was a
phase input still faced the opposite supply, and at 1.98 V the full swing alone is the row's
limit. ft_bootstrap now drives those gates from a small island of logic that runs between two
local rails inside the supplies, so that no terminal pair of any device spans avdd, edges
included.

Cause
  The waveforms come from ngspice runs of the ``bootstrap`` decks that ``signoff sim
  signoff/fluxtally.toml bootstrap --corner ff_hot`` wrote for commit a4bcb47 (extracted),
  rerun with a 10 ps step and every node of the vin = 0 case saved.

  - phi1 passes avdd as it starts to fall. The delay stage of ft_phases, whose NMOS is 15 um
    long, throws its own output (phi1_slow) about 1 V past both supplies when a1 switches,
    through the channel charge of that long device: -0.97 and 3.09 V at ff_hot with
    temp = -40, also in ft_phases itself (ngspice run of the new ``bootstrap`` deck at that
    corner with phi1_slow saved). As phi1_slow swings back through the phi1 driver, the driver's
    gate-drain overlap lifts phi1 13 to 17 mV above avdd before its NMOS pulls it down.
  - phi1_b passes avdd by up to 17 mV at turn-on and avss by up to 18 mV at turn-off, the
    Miller step of the 2.5/5 um phi1_b inverter as phi1 moves.
  - bot dips 45 to 52 mV below avss at vin = 0 twice a cycle. At turn-on, top gives its charge
    to the gate while bot floats between MBG letting go and MBI conducting. At turn-off, the
    gate falls in 0.1 to 0.2 ns and pulls bot down through MBI before MBG holds it. xg dips
    116 to 144 mV at the same edge through MXG and MXP.

  MBG and MGD therefore saw phi1_b's overshoot against avss, MXA saw phi1 against the dipping
  bot, and MFC saw phi1_b's undershoot against avdd. None of it depends on sizes within
  reach. A slower or stronger phase driver can only bring these pairs down to avdd itself,
  which leaves no margin.

Circuit
  The island takes phi1 alone and makes three signals between rail_high and rail_low:

  .. list-table::
     :header-rows: 1

     * - Signal
       - Logic
       - Drives
     * - hold
       - not phi1
       - MFC, and the start inverter
     * - start
       - not hold
       - MXA, and the ground inverter
     * - ground
       - not start
       - MBG and MGD

  At turn-on MFC starts to recharge CF, then MXA pulls xg onto bot while MBG still holds bot,
  and only then do MBG and MGD let go. At turn-off the order reverses, so MXA is off before
  MGD discharges the gate and MBG grounds bot. The island's own inputs see phi1 against
  rail_high and rail_low only, and every gate that it drives swings between the rails.

  rail_high is the drop of a 0.42/5 um PMOS in triode (MRH) from avdd, and rail_low that of a
  0.42/5 um NMOS (MRL) to avss, both carrying a bleed set by two 0.42/6 um PMOS (MRB from
  rail_high, MRA from avdd). The drops follow the bleed current, which is largest at ff, so
  the rails sit 0.23 and 0.22 V inside the supplies at ff_hot and 0.15 and 0.07 V at
  ss_cold. CH and CL (200 fF each) hold them through the edges. MFC now recharges CF from
  rail_high, so CB stays below rail_high and no pair of the boosted nodes reaches avdd. MGP's
  gate moves from ft to rail_high. MXA is a standard-Vt device at half width, because start
  reaches rail_high and a slower xg edge kicks bot less.

Power-down and wake-up
  pd_n now drives MRS, which opens both bleeds in power-down. The rails go to the supplies,
  hold rises to avdd, MFC stays off and the boosted nodes only leak down, as before. In
  power-down the pairs of the island can reach avdd itself, but never pass it, because no
  edge moves. MRA keeps rail_low up when MFC draws the charge of an empty CF from rail_high
  after wake-up. With one bleed through both rails, rail_low fell to avss in the first cycles.

Bench
  Each of the four switches of the ``bootstrap`` bench now has its own instance of
  ft_phases, from the xschem netlist, with clk through sky130_fd_sc_hd__clkbuf_4 and pd_n,
  first and dec through the controller's buffers, as in the ``phases`` bench. first and dec
  stay at 0, so that sgnd takes vs to avss in every phase 2 through a switch of its size in
  ft_refswitch. The copy of the phase drivers is gone, and vs no longer falls as soon as
  phi1_b rises. The bench also prints ``rail_high_drop_v`` and ``rail_low_v``, the rails just
  before the eighth sampling phase.

Candidates
  Each is an ngspice run of the ``bootstrap`` decks that ``signoff sim`` wrote at ff_hot and
  at ff_hot with temp = -40, with the candidate's schematic netlist in place of
  ft_bootstrap's and the new bench.

  1. The island with MFC still recharging CF from avdd: at least 1.948 and 1.965 V, on MFT's
     gate to source at vin = 0. CF sat on avdd when the gate fell to avss. Not kept.
  2. MFC recharging CF from rail_high, with one bleed through both rails: 1.942 and 1.963 V
     on MRH and MHN. After the start, CF and CB drew rail_high down, the bleed stopped and
     rail_low fell to avss. Not kept.
  3. A second bleed from avdd for rail_low, and ground from start rather than a NAND of phi1
     and start, whose output lifted start 0.2 V above rail_high through the overlap of the
     NAND's start devices (1.961 V). Kept.

  The order of the local edges came from earlier runs of the same kind on the old bench.
  When MBG let go before MXA pulled xg down, the charge of xg lifted the floating bot by
  0.3 V and put 2.21 V across MXP. When MGD let go first, the same edge pulled the floating
  gate 0.12 V below avss (2.05 V). ground therefore follows start, and MBG and MGD hold their
  nodes until xg has fallen.

Results
  The table gives the ``bootstrap`` bench on the extracted layout, from ``signoff sim
  signoff/fluxtally.toml bootstrap --corner CORNER``, which runs the cold crossing with
  ff_hot. The last column is the design before this change, from the table above.

  .. list-table::
     :header-rows: 1

     * - Figure
       - ff_hot
       - ff_hot, -40 C
       - tt
       - ss_cold
       - Before, ff_hot and -40 C
     * - terminal_max_v
       - 1.804 V (MGD gate to drain, vin = 0)
       - 1.876 V (MHP gate to drain, vin = 0)
       - 1.709 V
       - 1.626 V
       - 2.012 and 2.022 V
     * - inner_max_v
       - 1.804 V (MGD gate to drain)
       - 1.866 V (MRH gate to source)
       - 1.709 V
       - 1.626 V
       - 1.920 and 1.946 V
     * - phase_overshoot_mv
       - 18.8 mV
       - 17.3 mV
       - 13.8 mV
       - 57.5 mV
       - 13.2 and 15.6 mV, from the copy of the drivers
     * - cb_drop_v
       - 0.426 V
       - 0.361 V
       - 0.347 V
       - 0.305 V
       - 0.167 and 0.182 V
     * - rail_high_drop_v
       - 0.231 V
       - 0.192 V
       - 0.182 V
       - 0.151 V
       -
     * - rail_low_v
       - 0.215 V
       - 0.126 V
       - 0.126 V
       - 0.069 V
       -
     * - boost_ratio (vin = 1.0 V)
       - 0.664
       - 0.715
       - 0.714
       - 0.732
       - 0.760 and 0.784
     * - ron_max_ohm
       - 1610
       - 892
       - 1687
       - 2516
       - 1272 and 756
     * - settle_max_mv
       - 0.039
       - 0.0005
       - 0.0004
       - 0.0001
       - 0.059 and 0.0008

  The gate now falls through three local inverters and MGD, so it is slower to open. It
  drops below 0.3 V 1.3 ns after phi1 falls at ff_hot, 1.4 ns at ff_hot with temp = -40 and
  4.7 ns at ss_cold, and sgnd closes 3.7 ns, 2.4 ns and 4.0 ns later (ngspice runs of the
  same decks with the gate, phi1 and sgnd of the vin = 1.0 V case saved).

  Both rows hold with 176 and 104 mV to spare. The price is the boost: CB now sits a rail drop
  and a refill drop below avdd, so the gate gets 0.07 to 0.10 avdd less and the on-resistance
  at ss_cold rises from 1.5 to 2.5 kOhm, still about 0.25 ns with the 100 fF plate. The
  bleeds draw 2.1 uA at tt and 3.0 uA at ff_hot while awake.

  The other rows on the extracted layout:

  .. list-table::
     :header-rows: 1

     * - Row and run
       - Now
       - Before
     * - settling, ``signoff run signoff/ft_frontend.toml`` (SIGNOFF PASS)
       - 0.050 mV at ff_hot, vin = 0; 0.001 mV at ss_cold
       - 0.079 mV at ff_hot, vin = 0; 0.0008 mV at ss_cold
     * - settling, ``signoff sim signoff/fluxtally.toml sampling --corner ss_cold``
       - 0.0010 mV
       - 0.0008 mV
     * - powerdown_current, ``signoff sim signoff/fluxtally.toml powerdown --corner ff_hot``
       - 8.61 nA
       - 6.38 nA
     * - offset and gain, ``signoff sim signoff/fluxtally.toml transfer --corner tt --samples 0``
       - -0.285 and -0.012 LSB
       - -0.293 and +0.037 LSB

  The "before" figures of the transfer bench come from the same run with the netlist and
  layout of commit a4bcb47 in a copy of the configuration, because the bench has changed
  since the table above.

Layout
  The row now holds all 22 devices. The four long rail devices come first, with CH and CL
  under them, then the island's inverters, then MFC, the shared well of MFT, MTG and MXP, and
  the rest of the switch in their old order, with CF and CB under them. Two PMOS with wells
  of their own stand 1.3 um apart for the n-well spacing. hold, start and ground meet on
  short stretches of the first lower track and rise to buses of their own above the row, and
  phi1_b keeps its pin with nothing on it. The block is 78.6 by 23.6 um (1858 um2 against
  585 um2), mostly the rail devices and their two capacitors. It passes both DRC decks and
  LVS (26 devices) in ``signoff run signoff/ft_frontend.toml``.

Status
  Both rows hold on the extracted layout, at 1.804 V (ff_hot) and 1.876 V (ff_hot with
  temp = -40), so they no longer belong in ``signoff/pending``. The cost is the boost, 3 uA
  of bleed at ff_hot and three times the area. Taking CB straight to rail_high through MFT,
  in place of CF and MFC, would win back the refill drop of about 0.1 avdd and most of CF's
  area, but it needs MRH turned off in power-down, so that CB does not charge to avdd there.
  That has not been simulated.
