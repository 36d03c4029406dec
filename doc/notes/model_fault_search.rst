Finding a fault that moves the model
====================================

The model-moving fault was first sought in the OTA and its bias, where a gain that falls
below about 46 dB was expected to push INL past 1 LSB. Each slip below was run as the OTA's
DC sweep at tt (some also at ss_cold) through ``model/ota_curve.spice``, and the model then
converted the 108816-sample histogram record with the tt parameters and that curve:

.. list-table::
   :header-rows: 1

   * - Slip
     - OTA gain near vcm
     - INL (LSB)
   * - none
     - 74 dB
     - 0.009
   * - NMOS and PMOS cascode gates tied to the rails (no cascodes)
     - 54 dB
     - 0.029
   * - vbpc triode device of ft_bias at L = 0.15 um instead of 1.5 um
     - 36 dB
     - 0.22
   * - the same device at W = 100 um, L = 0.15 um
     - 25 dB
     - 0.74
   * - PMOS cascode gates on vbn, or on vbp
     - 62 dB
     - 0.014

Cause
  In a first-order incremental loop a leak that is linear in vout - vcm moves the gain, not
  the linearity, because the integrator's mean level follows vin linearly. With the model's
  charge balance INL reaches 1 LSB only near 23 dB of OTA gain (a pure gain of 15 gave 1.03
  LSB), or when the OTA output clips inside the integrator's 0.70 to 1.10 V range. The long
  devices of ft_ota keep 54 dB even without its cascodes, and no single bias slip tried
  clipped the output inside that range.

Fix
  The planted fault ``s1e_late`` breaks bottom-plate sampling instead: the NAND that ends s1e
  takes phi1 on both inputs in place of a1, so Cs's output plate opens with the input switch
  and the bootstrapped switch's channel charge lands on Cs with a share that follows vin. The
  model's fit sees it as injection against vin (curvature 6.9 mV/V^2 in place of 0.02 mV/V^2
  at tt), and ``signoff sim signoff/fluxtally.toml linearity --corner tt`` on a patched copy
  gave INL 2.2 LSB and DNL 0.036 LSB, so row inl fails (with the front-end steps at the default
  reltol, before the change below).

First CI run with the fault
  With the front-end steps at reltol 1e-4, the fitted injection of the faulted circuit came to
  -3.9 mV a cycle at tt and -5.1 mV at ff_hot, an offset of about -5 and -6.5 LSB. The top of
  the 512 mV (131 LSB) sine then stayed below the last transition, code 255 got no hit at those
  two corners, and the linearity bench stopped without a figure, which counts as no catch. The
  record's amplitude is now 548 mV (140 LSB), which keeps both end codes hit for offsets of up
  to about 12 LSB. The fault then gave INL 1.83 LSB at tt, 0.63 LSB at ss_cold and 2.04 LSB at
  ff_hot, and the clean model 0.011, 0.006 and 0.030 LSB (the model image run on the parameter
  files of that CI run and of the agreement runs at commit ed17f4e).
  With the front-end deck at reltol 2e-4 (design note "Block runs of the model"), ``signoff
  sim`` runs of the linearity bench on a patched copy at commit e2b0599 gave INL 1.73 LSB at tt
  and 2.07 LSB at ff_hot.
