Simulation time over the CI budget
==================================

The plan allows one whole-circuit conversion 4 CPU minutes and the transfer bench 20 CPU
seconds a sample (design review B3). On the schematic at tt, with ``method=gear`` and one
thread, the first 12 us of the conversion bench (power-down, wake-up and 20 conversion cycles)
took 217 s, so the 72.5 us bench takes about 20 CPU minutes. A transfer sample took 70 to 80 s
at ss_cold and ff_hot. Both figures come from ``signoff sim`` runs with seven simulations
sharing the eight cores. The whole ``signoff run signoff/fluxtally.toml -j 8`` took 2218 s
(37 minutes) at commit 49a94d1, before the build and the tests that CI adds.

Cause
  The run takes about 800 time points a clock cycle, at about 4 Newton iterations each: every
  phase edge, the comparator's regeneration and each bridge event between ngspice and the
  controller force short steps. About 700 kit transistors are evaluated at each iteration,
  of which 224 are in ft_phases (its non-overlap delay chains) and about 100 in the
  standard-cell buffers. ``reltol=2e-3`` saved only a quarter of the time and was not kept.

Fix
  Three changes, each checked at tt against the figures before it:

  - ngspice had lowered trtol to 1 for every run with the controller's bridges in it. The
    configurations set ``xtrtol=7`` (design note "Time steps of the whole-circuit benches"),
    which halved the conversion, wake-up and power-down runs.
  - ft_phases was rebuilt with 108 transistors in place of 224: one long-channel stage a phase
    sets the gap and the early lead, and only s1e and s2e keep pass-gate matched complements.
    A conversion at tt with the forced trtol took 1155 s before and 519 s after
    (``signoff sim signoff/fluxtally.toml conversion --corner tt --at vin=0.5``, schematic),
    both with code 128.
  - The wake-up bench takes its final values from a front end that is awake from its
    operating point and stops at the first conversion, at 8.2 us in place of 71.7 us. The
    transfer and sampling benches start awake and reset Ci for four cycles instead of waking
    for twenty. The transfer figures at tt and ff_hot moved by 0.012 LSB at most
    (offset -0.359 against -0.360 LSB at tt, nominal run, schematic).

  ``make simcost`` prints the CPU time of every bench at tt, and the README quotes it with
  the CI time.

Result
  ``bash .ci/run`` on a fresh clone of commit 7cf6450 on 8 cores took 447 s of wall time and
  57 CPU minutes, against 2184 s before. ci_time has left ``signoff/pending``.
