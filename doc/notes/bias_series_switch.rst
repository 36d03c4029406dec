Overdrive of the ibias series switch
====================================

The series switch XM1 of ft_bias passes the 5 uA of ibias into the input diode while pd_n is
high and opens the pin in power-down. In the first cut it was a standard-Vt nfet_01v8 of
2/0.5 um, and design review W10 found it with about 0.1 V of overdrive at ss_cold. A run of
the new ``bias`` bench at ss_cold (``signoff sim signoff/ft_bias.toml bias --corner ss_cold
--schematic``, with the device's operating point printed from a copy of that deck) confirmed
it: Vgs = 0.912 V and Vth = 0.855 V, so 57 mV of overdrive, with the switch in saturation and
110 mV across it.

Cause
  The source of the switch sits on vbn, 0.707 V at ss_cold, and its gate only reaches dvdd,
  1.62 V there. Body effect then lifts the threshold of the standard-Vt device close to the
  gate drive. The wake-up row could not see this, because it compares the bias with a copy of
  the same circuit.

Fix
  XM1 is an nfet_01v8_lvt of the same 2/0.5 um. At ss_cold its threshold is 0.713 V, which
  leaves 0.20 V of overdrive, and the switch sits deep in triode with 18 mV across it. The
  length stays at 0.5 um, because in power-down the switch is the one off device between the
  bench mirror on avdd and the parked vbn. A wider standard-Vt device was not taken: at
  8/0.5 um it still had only 75 mV of overdrive.

  With the low-Vt switch, schematic:

  .. list-table::
     :header-rows: 1

     * - Figure
       - Before
       - After
       - Run
     * - powerdown_current at ff_hot
       - 6.2 nA
       - 6.4 nA
       - ``signoff sim signoff/fluxtally.toml powerdown --corner ff_hot``
     * - wakeup at ss_cold
       - 5.40 us
       - 5.40 us
       - ``signoff sim signoff/fluxtally.toml wakeup --corner ss_cold``

  The rows ``bias_current`` and ``bias_switch_drop`` of ``signoff/ft_bias.toml`` now hold the
  currents into the OTA and the drop across the switch, on the extracted layout.
