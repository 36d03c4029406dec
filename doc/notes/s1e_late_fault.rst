Planted fault s1e_late after the bootstrap rails
================================================

The planted fault s1e_late makes the NAND of s1e in ft_phases take phi1 in place of a1, so
the output-plate switch of Cs opens with the input switch instead of before it. With the first
bootstrapped switch the gate fell in 0.1 to 0.2 ns as phi1 fell, both plates let go together,
and the sample took the input switch's signal-dependent charge: row inl gave 1.73 LSB at tt.

Cause
  ft_bootstrap now drives its gates from local rails inside the supplies (design note
  "Bootstrap terminal stress at the turn-off edge"). Its gate falls below 0.3 V only 1.3 ns
  after phi1 at ff_hot and 4.7 ns at ss_cold. An s1e that opens with phi1 therefore still
  opens first, and bottom-plate sampling holds. In the CI run of commit 0a4155c the patched
  copy gave an INL of 0.014 LSB at most and a static INL of 0.036 LSB, so no row failed.

Status
  The fault stays in the configuration and is listed in ``signoff/pending`` as not caught.
  The design is not changed to catch it. A slip that moves the model on the present circuit
  is still to be found.
