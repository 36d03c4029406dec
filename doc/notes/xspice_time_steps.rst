Time steps of the whole-circuit benches
=======================================

The conversion bench took about 800 time points a clock cycle, where the front-end benches
with the same leaves took under 300. Saving every time point of the first 8 us showed that
the difference lies in the few nanoseconds after each clock edge, where the whole-circuit run
stepped at 10 to 30 ps and the front end at about 150 ps. Removing the controller's d_cosim
instance and then every bridge but one adc_bridge on a static net left the whole-circuit
density unchanged, while removing all XSPICE instances brought it down to the front end's.

Cause
  ngspice lowers the truncation-error tolerance trtol from 7 to 1 as soon as the circuit
  holds any XSPICE 'A' device, and ignores a larger trtol in ``.options``. Its control
  variable ``xtrtol`` sets the value used instead.

Fix
  Both sign-off configurations set ``xtrtol=7`` in their ``[spice]`` init, the value every
  bench without XSPICE devices already runs with. The benches without XSPICE devices do not
  change. At tt, 500 mV, the conversion bench gave code 128 and 47.24 uA with the forced
  trtol of 1 and code 128 and 47.21 uA with xtrtol = 7 (schematic runs of the same netlists
  through ``signoff sim``), so supply_current moved by 0.03 uA against a margin of 103 uA.
  The run took 19.7 minutes before and 9.7 minutes after, beside other runs on the machine.
  The wake-up and power-down benches were compared in the same way.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - trtol 1
     - xtrtol 7
     - Limit
   * - conversion code at 500 mV
     - 128
     - 128
     - 128 +/- 2
   * - supply_current
     - 47.24 uA
     - 47.21 uA
     - 150 uA
   * - wakeup
     - 5.402 us
     - 5.402 us
     - 10 us
   * - powerdown_current
     - 0.564 nA
     - 0.562 nA
     - 1 uA
   * - analysis time of wake-up and power-down, from the logs
     - 388 s, 145 s
     - 189 s, 72 s
     -

  The wake-up bench's intermediate figure settled_us, the time after en at which the bias and
  the OTA had settled, moved from 2.26 to 2.01 us, one clock cycle, which leaves the row's
  figure unchanged because the first conversion starts 5.4 us after en.
