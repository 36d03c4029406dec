Clock pairs on cso and sum in ft_refswitch
==========================================

When a transmission gate opens, each of its two clock lines couples charge into the node it
leaves. The two edges cancel only where the node couples equally to both lines of the pair,
so ft_refswitch must give cso and sum the same coupling to s1e and s1e_b, to s2e and s2e_b,
to sh2e and sh2e_b and to srst and srst_b. Its first drawing did not: cso coupled 81.2 aF to
s1e and 35.3 aF to s1e_b, which the schematic does not have.

The table gives the coupling in the extracted layout, from ``signoff extract
signoff/ft_frontend.toml ft_refswitch`` (build/extracted/ft_refswitch.spice), before and after
the fix. Each pair now agrees within 1.1 aF.

.. list-table::
   :header-rows: 1

   * - Node
     - Pair
     - First drawing (aF)
     - Now (aF)
   * - cso
     - s1e / s1e_b
     - 81.2 / 35.3
     - 58.7 / 58.5
   * - cso
     - s2e / s2e_b
     - 55.8 / 37.4
     - 55.8 / 56.4
   * - cso
     - sh2e / sh2e_b
     - 2.4 / 3.5
     - 0 / 0
   * - sum
     - s2e / s2e_b
     - 53.6 / 34.1
     - 53.5 / 52.7
   * - sum
     - sh2e / sh2e_b
     - 39.1 / 22.3
     - 40.6 / 41.7
   * - sum
     - srst / srst_b
     - 59.6 / 55.4
     - 55.7 / 55.7

Cause
  Two effects add up. The NMOS of each pair is 2.4 times as wide as its PMOS, so its gate
  runs beside the source and drain contacts over a longer length. Extracted alone, the
  2.0/0.15 um NMOS couples 53 aF to each of its contacts and the 0.84/0.35 um PMOS 34 aF. The
  metal 2 gate buses above the row and the source and drain tracks below it also face each
  other across the row, well inside the 8 um side halo of Magic's extraction. The s1e bus
  crossed S1P on its way to SH1N, over the cso track, which gave s1e about 20 aF more.

Fix
  Each transmission gate is mirrored, its NMOS and PMOS facing each other across the node
  they share. The PMOS gate contact is widened on metal 1 over its own source and drain
  contacts (a half width of 0.36 um on SH2P, 0.38 um on S2P and SRAP, 0.42 um on S1P,
  against the generator's 0.145 um), which adds the coupling that its narrower gate lacks.
  The s1e and s1e_b buses share one track and run out from the S1 gate to either side, and an
  avss strip on metal 2 runs between the row and the gate buses, tied to the avss track at
  the left end. The cell grew from 51.05 to 51.80 um in width. Adjacent PMOS (S1P and SH1P)
  share one well.

Three attempts led there, each read from the same extraction:

.. list-table::
   :header-rows: 1

   * - Attempt
     - cso to s1e / s1e_b (aF)
     - sum to srst / srst_b (aF)
   * - Mirrored gates, widened PMOS contacts, s1e pair on one track
     - 84.6 / 57.1
     - 59.7 / 55.5
   * - The same with the avss strip under the gate buses
     - 58.7 / 54.4
     - 55.7 / 36.8
   * - Contacts of S1P and SRAP widened further
     - 58.7 / 58.5
     - 55.7 / 55.7

The first attempt moved the s1e bus to the other side of S1 but left it over the cso track,
so s1e kept its extra 26 aF. The shield removed that and also the help that srst_b had drawn
from its bus, which the widened SRAP contact then replaced.

Converter offset and gain
-------------------------

The transfer bench reads offset and gain from forced-decision steps, with the drawn blocks
extracted and ft_ota and ft_phases schematic (``signoff sim signoff/fluxtally.toml transfer
--corner CORNER --samples 0``, no mismatch). The first column
has both cells as first drawn, the second this ft_refswitch with the first ft_caparray (a copy
of signoff/fluxtally.toml with that layout), and the last both cells as now drawn, with the
repairs of ft_caparray in the note "Substrate tie and capacitor ratio of ft_caparray".

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - First drawing
     - ft_refswitch repaired
     - Both repaired
   * - offset_lsb
     - tt
     - -0.308
     - -0.187
     - -0.294
   * - offset_lsb
     - ff_hot
     - -0.333
     - -0.193
     - -0.322
   * - gain_lsb
     - tt
     - +0.030
     - +0.022
     - +0.041
   * - gain_lsb
     - ff_hot
     - +0.097
     - +0.092
     - +0.113

Most of the offset that the repair of ft_refswitch removed came back with the new ft_caparray.
Its cso and cho straps each cross the other's top plate, which raised their coupling from 1.54
to 3.82 fF, and the offset is sensitive to the wiring of cho. Two variants of ft_caparray, each
run at tt through a copy of signoff/fluxtally.toml that names its layout, show this. Without the
avss grid the offset was -0.324 LSB, so the grid is not the cause. With cho taken north into
the row channel beside the Ci top plates it was -0.635 LSB, and that variant was dropped.
