Simulator accuracy
==================

The statics and the whole conversions depend on ngspice's node tolerance. The runs
below were made by ``make accuracy`` at commit 0d3f564, with the drawn blocks
extracted and the others schematic. They are recorded here and are not a CI gate.

Statics
-------

Row inl_static and row model_static_error at the linearity bench's reltol of
5e-05 and at half of it.

.. list-table::
   :header-rows: 1

   * - Corner
     - inl_static at 5e-05
     - inl_static at 2.5e-05
     - model_static_error at 5e-05
     - model_static_error at 2.5e-05
   * - tt
     - 0.0158 LSB
     - 0.0154 LSB
     - 0.0032 LSB
     - 0.0040 LSB
   * - ss_cold
     - 0.0121 LSB
     - 0.0116 LSB
     - 0.0067 LSB
     - 0.0080 LSB
   * - ff_hot
     - 0.0573 LSB
     - 0.0563 LSB
     - 0.0265 LSB
     - 0.0261 LSB

Codes near the model's transitions
----------------------------------

Whole conversions at tt, at the conversion bench's tolerance, 0.1 LSB below and
above four transitions of the model fitted at tt.

.. list-table::
   :header-rows: 1

   * - Input (V)
     - Model code
     - Transistor code
     - Difference
   * - 0.074702
     - 19
     - 19
     - +0
   * - 0.075483
     - 20
     - 20
     - +0
   * - 0.348176
     - 89
     - 89
     - +0
   * - 0.348957
     - 90
     - 90
     - +0
   * - 0.621622
     - 159
     - 159
     - +0
   * - 0.622403
     - 160
     - 160
     - +0
   * - 0.895040
     - 229
     - 229
     - +0
   * - 0.895821
     - 230
     - 230
     - +0

Conversion bench inputs
-----------------------

Whole conversions at tt at the conversion bench's tolerance and at reltol 0.0001.

.. list-table::
   :header-rows: 1

   * - Input (V)
     - Code, bench tolerance
     - Code, reltol 0.0001
     - Difference
   * - 0.005
     - 2
     - 2
     - +0
   * - 0.5
     - 128
     - 128
     - +0
   * - 0.99
     - 254
     - 254
     - +0
