Substrate tie and capacitor ratio of ft_caparray
================================================

ft_caparray places 35 cap_mim_m3_1 units from the kit's generator in a 5 by 7 plan, with Ch in
the middle, a Cs unit on either side of it, Ci in the rows above and below, and a ring of
dummies. The first drawing had no substrate tap and ran the Ci bottom plates to out on metal 4
straps in the row channels, 0.77 um from the Ci top plates.

Cause
  With no tap, Magic extracted an untied substrate node with 4.05 fF on sum and 0.94 fF on cso,
  held only by the bench's ground. The out straps, and the bottom-plate columns that faced their
  neighbours' top plates across each column gap, gave 3.33 fF of out to sum wiring per Ci unit
  against 2.87 fF of csi to cso wiring per Cs unit. With the nominal 50.0 fF unit, Cs/Ci was
  0.85% low.

Fix
  A p-tap ring on avss surrounds the dummy ring and is joined to the corner dummies through
  metal 3. An avss grid on metal 4 fills every column gap and row channel, 0.4 um from the
  units, so that no top plate sees another unit's bottom plate or a strap of another net. The
  Ci bottom plates drop through via2 to a metal 2 strap under each Ci row, joined under the
  west dummy column, so out runs under the plates and beside no top plate. Cs, Ch and Ci take
  their bottom plates down the same way. The Ci top-plate strap of each row runs past the
  bottom-plate column of its last unit, so that every active unit has its own column under its
  top-plate strap once. cso and cho leave east on metal 5, on the south and north halves of
  the middle row.

The table gives the wiring capacitance of the extracted layout, from ``signoff extract
signoff/ft_frontend.toml ft_caparray`` (build/extracted/ft_caparray.spice). The first drawing's
substrate is counted with avss, which the bench grounds as well. The ratio error takes the
nominal 50.0 fF unit.

.. list-table::
   :header-rows: 1

   * - Wiring
     - First drawing
     - Now
   * - sum to the untied substrate
     - 4.05 fF
     - none
   * - cso to the untied substrate
     - 0.94 fF
     - none
   * - sum to avss and substrate
     - 10.94 fF
     - 23.89 fF
   * - cso to avss and substrate
     - 4.61 fF
     - 7.06 fF
   * - out to sum (the Ci top plates)
     - 33.29 fF
     - 28.37 fF
   * - csi to cso
     - 5.75 fF
     - 5.56 fF
   * - out to sum per Ci unit, against csi to cso per Cs unit
     - 3.33 against 2.87 fF
     - 2.84 against 2.78 fF
   * - Cs/Ci against 0.2
     - -0.85%
     - -0.11%
   * - out to avss and substrate
     - 27.77 fF
     - 37.73 fF
   * - cso to cho
     - 1.54 fF
     - 3.82 fF
   * - Area, from ``signoff run signoff/ft_frontend.toml``
     - 1710 um2
     - 1924 um2

The grid adds capacitance to avss on sum, cso and out. On sum it lowers the feedback factor of
the integrator a little. The metal 5 straps of cso and cho each cross the other's top plate,
which raises their coupling from 1.54 to 3.82 fF.

The plan in the script is the only source of the wiring. The script counts the units of each
kind in it and stops with an error unless there are 2 Cs, 1 Ch, 10 Ci and 22 dummies, the
ring holds only dummies, Ci shares no row with Cs or Ch, and Cs and Ch share one row. After
placing each unit, it compares the generator's metal 3 plate, capacitor, top plate and
bottom-plate column with the boxes it records and stops when any differs by more than 1 nm.
