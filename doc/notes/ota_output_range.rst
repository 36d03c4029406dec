OTA output range at the slow, cold corner
=========================================

The ``ota`` bench (``benches/ota.sp``) sweeps the inverting input of ft_ota around vcm, with
each input driven through 1 kOhm, ft_bias's schematic as the bias and Ci and the comparator
as the load. It takes the output range as the outputs between which the small-signal gain
stays at 60 dB or more, the gain that keeps the OTA's own INL near 0.2 LSB. The plan asks for
0.45 to 1.30 V at ss_cold. With ft_ota drawn, ``signoff run signoff/ft_ota.toml`` gives
1.2986 V at the top of the range, 1.4 mV short, on the extracted layout. The schematic gives
1.3007 V (``signoff sim signoff/ft_ota.toml ota --corner ss_cold --schematic``).

Cause
  The top of the range is set by the output cascode M6 and the folding source M4 running out
  of headroom, and the schematic leaves only 0.7 mV of margin there. The extraction then
  splits the 16-finger tail M0 into 16 single-finger devices, which the kit's model gives
  2.5 % less current at the same bias than one device with nf = 16. The cascode branches
  carry the difference. With the 16 tail devices replaced by one nf = 16 device in the
  extracted netlist, the top of the range returns to 1.3014 V (a copy of the ss_cold deck
  that ``signoff sim`` wrote for the run above).

Attempts
  1. The layout as drawn: the tail in four units of four 2.5 um fingers, as the bias diode's
     fingers, and the input pair in 7.5 um fingers for its two common-centroid rows:
     1.2986 V.
  2. Input-pair fingers of 5, 10 or 15 um in place of 7.5 um, with the same 60 um a side:
     1.2963 to 1.2986 V (the same deck with the pair replaced in the extracted netlist). The
     7.5 um fingers are kept.
  3. ft_bias taken from its own layout as well, which splits its 2.5 um fingers as the tail
     does: 1.2994 V (``signoff sim`` of a copy of ``signoff/ft_ota.toml`` that also lists
     ft_bias with its layout).

Fix
  No layout choice moves the figure, because it is set by sizes and bias. M5 and M6 are now
  20 um (two 10 um fingers) in place of 16 um, which lowers their overdrive and leaves the
  folding node more headroom. ``signoff run signoff/ft_ota.toml`` on the extracted layout then
  gives 1.309 V at the top of the range and 71.4 dB at ss_cold, and SIGNOFF PASS. Copies of
  commit 9c40279 with ft_ota drawn and both widths gave a phase margin of 74.7 deg at ff_hot
  and 85.5 deg at ss_cold against 74.4 and 84.8 deg with 16 um (``signoff sim`` of the
  ``stability`` bench, extracted layout).
