Comparator decisions at 1 mV
============================

The plan budgets the comparator to decide a 1 mV input within 3 ns at ss_cold. The
``comparator`` bench (``benches/comparator.sp``) alternates inp 1 mV above and below vcm, each
input behind 1 kOhm and 0.5 pF of MIM, and reads the decision of four clock edges after a
preset. In its first runs, at ngspice's default tolerance, it decided every edge right at
ss_cold in 1.27 ns, but at tt, ff_hot and the crossing of fast devices with high resistors and
capacitors (1.98 V, 125 C) all four decisions were wrong. At 2 mV and more every decision was
right at tt, in 0.81 ns. Because the input alternates, the wrong decisions were first read as
the latch repeating its previous decision. In fact each one came out opposite to its input, and
they did so again when the sequence was started from the other sign.

Cause
  The error lies in the simulation, not in the latch. The decks run at the default relative
  tolerance reltol = 1e-3, which is about 0.9 mV at the 0.9 V inputs, as large as the signal.
  At tt ngspice then takes only 16 time points in the nanosecond after the clock edge, and
  crosses the regeneration in steps of about 50 ps. In one of them outn - outp went from -11 mV
  to +110 mV, against the sign of the input. With reltol = 1e-5 the same nanosecond takes 126
  points and the latch decides right. The figures settle from reltol = 1e-4 on, and a maximum
  step of 20 ps at the default tolerance gives the same decisions, so they belong to the
  circuit.

  The latch keeps no memory that these runs can see. At reltol = 1e-6 it decided every edge
  right with 20 uV at tt and ss_cold, and with 0.1 mV at ff_hot.

Effect
  In the first-order loop a comparator error of a few millivolts only moves the integrator
  residue, which the 0.2 V reference step of each cycle absorbs: the conversion rows meet
  their limits at every corner (README results). The whole-circuit benches keep the default
  tolerance, so their decisions on a residue within about 2 mV of vcm are likely set by the
  step error in the same way. The loop absorbs those like any other comparator error.

First bench
  The first version of the bench drove inp through 1 kOhm and 10 fF with inn on an ideal
  source. The kickback then pulled inp by tens of millivolts in every decision and the latch
  gave the same decision for +/-20 mV. Both inputs now see the same impedance, as they do in
  the core, where inp is the OTA output with its 0.9 pF load.

Status
  Closed, with the bench's own tolerance and no change to ft_comparator. The probing runs below
  are ngspice runs of the deck that ``signoff sim`` wrote for each corner, with only the named
  option, step or overdrive changed in the copy. The locked corners were run through a
  configuration that holds the locked corners and this bench, because neither project
  configuration holds both.

  1. Probing at the default tolerance. Saving every node, or setting ``.option bypass=0``,
     left the four wrong decisions at tt. An overdrive of 0.2 and 0.5 mV gave four wrong
     decisions at tt, ff_hot and the fast high-RC crossing, as 1 mV did. A maximum step of
     20 ps (``tran 0.2n 2.35u 0 0.02n``) gave none at tt, in 0.901 ns, but took 27 s of
     analysis instead of 2.7 s.
  2. Tolerance sweep at 1 mV. The decision times, all four edges right, were:

     .. list-table::
        :header-rows: 1

        * - reltol
          - tt
          - ss_cold
          - ff_hot
          - ff_hot_highrc
        * - 1e-3 (default)
          - 4 wrong
          - 1.23 ns
          - 4 wrong
          - 4 wrong
        * - 1e-4
          - 0.900 ns
          - 1.405 ns
          - 0.670 ns
          - 0.670 ns
        * - 1e-5
          - 0.905 ns
          - 1.414 ns
          - 0.674 ns
          - 0.673 ns
        * - 1e-6
          - 0.906 ns
          - 1.418 ns
          - 0.675 ns
          - 0.675 ns

     With reltol = 1e-5 and 20 ps steps together, tt and ss_cold gave 0.904 and 1.417 ns. At
     1e-5 and 1e-6 every decision was also right with 0.2 mV at all four corners. With 50 and
     20 uV at ff_hot the four read decisions were right, but the preset decision came out high,
     so the bench found no rising edge.
  3. The bench sets ``.option reltol=1e-5``, which costs about a second of analysis per corner.
     ``signoff sim`` of the committed deck gave no wrong decision at any corner, with a slowest
     decision of 0.903 ns at tt, 1.416 ns at ss_cold and 0.674 ns at ff_hot (locked corners),
     and 1.418 ns at ss_cold_lowrc and 0.673 ns at ff_hot_highrc
     (``signoff sim crossings/crossings.toml comparator``). The ``stability`` bench at tt
     (``signoff sim signoff/fluxtally.toml stability --corner tt``) gave 78.8 deg, the
     ``transfer`` bench at tt (``--samples 0``) gave an offset of -0.40 LSB and a gain error of
     +0.002 LSB, and the ``conversion`` bench at ff_hot with vin = 0.5 V
     (``--corner ff_hot --at vin=0.5``) gave code 128 and 49.5 uA, with none of its 256
     decisions left undecided.
