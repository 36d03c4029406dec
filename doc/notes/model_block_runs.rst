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
