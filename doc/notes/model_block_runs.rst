Block runs of the model
=======================

The first runs of the model's command benches at tt failed three times before the fit and
the agreement run gave figures.

Integrator levels read at the wrong times
  The front-end deck read the integrator output at ``at=$&time`` after ``let time = ...``.
  ``time`` is the scale vector of the transient, so the assignment replaced it and every
  ``meas`` read a level from elsewhere in the run: the levels alternated between 1.575 V and
  0.820 V. The variable is now ``sample_time``, and the levels at tt run from 0.704 V to
  1.102 V as the forced decisions predict.

Measure output taken for data lines
  The deck echoed ``level CYCLE VALUE`` while ``meas`` itself prints ``level = VALUE``, and the
  parser took both. The deck now echoes ``phase1_level``, and ``model/fit.py`` fails on a
  garbled line or a missing cycle, and on a level outside 0.2 to 1.7 V, which also catches
  the -1 V that the deck sets before each measure in case it fails.

Controller image not found in the agreement run
  The conversion deck reaches the controller through ``$ROOT/build/cosim/ft_controller`` in
  ``spice/fluxtally.spice``. A command bench includes the deck itself, so signoff does not
  fill in ``$ROOT``, and ngspice lowercased the unexpanded path and stopped with "Unable to
  open input file". ``model/bench.py`` now inlines the project's includes with the root
  filled in and copies the controller image into the run folder, as signoff does for plain
  decks.

Steps read through the simulator's tolerance
  With ngspice's default reltol of 1e-3, a voltage near 0.9 V may carry up to 0.9 mV of error,
  and the integrator levels of the front-end deck at tt differed from a run at 1e-5 by up to
  0.27 mV. The fitted injection moved by 0.1 mV a cycle (0.13 LSB of offset) and the half-step
  gain by 0.25 mV. At 1e-4 the levels agree with 1e-5 within 0.02 mV. The transfer bench reads
  the same kind of steps. At ff_hot without mismatch its offset was -0.45 LSB at the default
  reltol, -0.20 LSB at 1e-5, -0.23 LSB at 1e-4, -0.24 LSB at 2e-4 and -0.27 LSB at 3e-4, and a
  sample took 20, 15 and 13 CPU seconds at 1e-4, 2e-4 and 3e-4 (plain ngspice runs of the deck
  that ``signoff sim`` wrote). The first whole CI run with the model benches took 123 CPU
  minutes against the budget of 120, so the tolerances were set as loose as the figures allow:
  the transfer bench runs at 3e-4 (within 0.07 LSB of 1e-5) and the front-end deck of the model
  at 2e-4. The sampling bench reads the plate against the source and gave 0.075 mV at the
  default reltol and 0.073 mV at 1e-5, so it keeps the default.
