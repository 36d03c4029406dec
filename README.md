# fluxtally

fluxtally is an 8-bit first-order incremental ADC hard macro on SKY130 for a microcontroller's
housekeeping channel. It converts 0 to 1.0 V in one conversion of 256 cycles at 4 MHz (64 us),
from 1.62 to 1.98 V and from -40 to 125 C, and it has a power-down state with a defined
wake-up. The analog core is built in 1.8 V devices and cap_mim_m3_1 capacitors. A SystemVerilog
controller sequences wake-up, conversions and data-ready.

## How it works

In phase 1 the sampling capacitor Cs takes vin through a capacitor-boosted bootstrapped switch
with constant Vgs, while its output plate sits on vcm. In phase 2 its input plate goes to vref
when the last decision was 1 and to avss when it was 0, and its output plate goes to the
summing node of a folded-cascode OTA with the integrating capacitor Ci. The integrator output
therefore moves by (Cs/Ci)(vin - d vref) every cycle. A StrongARM comparator compares it with
vcm at the end of phase 2. Cycle 0 of every conversion resets Ci, forces the decision to 0 and
subtracts half a reference step through Ch = Cs/2. The code is the number of ones among the 256
decisions, clipped to 255, so an ideal circuit gives the first transition at 0.5 LSB.

```
            +-------------------------------- ft_core ---------------------------------+
 vin --1k-->| ft_bootstrap --> csi [ft_caparray: Cs 2, Ch 1, Ci 10 units] cso --> sum   |
 vref ----->| ft_refswitch (low-Vt gates, Ci reset T-switch)            |        |      |
 vcm ------>|                                               ft_ota <----+--------+ out  |
 ibias ---->| ft_bias (series switch, park switches)          |                          |
            |                          ft_comparator <-- out, vcm                      |
            |                          ft_phases: phi1/phi2, early phases, d and first  |
            +---------------^--------------^---------------^--------------|-----------+
                         pd_n           first          clk_core          cmp
                 sky130_fd_sc_hd buffers on dvdd between core and controller
                            +------------- ft_controller -------------+
 clk, rst_n, en ----------->| synchroniser, wake-up and cycle counters, |---> code[7:0], drdy
                            | decision counter, code register, drdy    |
                            +------------------------------------------+
```

## Ports

| Port | Direction | Description |
|---|---|---|
| avdd, avss | supply | analog supply, 1.62 to 1.98 V |
| dvdd, dvss | supply | controller supply, at the same voltage as avdd |
| vin | input | 0 to 1.0 V, driven through 1 kOhm; must be steady from the start of cycle 0 |
| vref | input | 1.0 V reference |
| vcm | input | 0.9 V common mode |
| ibias | input | 5 uA from a PMOS mirror on avdd; opened by a series switch in power-down |
| clk | input | 4 MHz, 50% duty cycle |
| rst_n | input | asynchronous reset, active low |
| en | input | 1 powers up and converts continuously, 0 powers down at once, also with the clock stopped |
| code[7:0] | output | last complete conversion, held until the next one and through power-down |
| drdy | output | high for one clock cycle after every completed conversion |

After en rises, the enable is synchronised in two clock cycles, the core wakes for 20 cycles,
and conversions then run back to back. drdy rises at the falling clock edge in cycle 0 of the
next conversion, where the 256th decision is sampled. en low clears drdy and any conversion in
progress at once, without a clock, so a drdy pulse can be cut short by power-down and a cut
conversion never raises drdy. When you switch the input to another channel, discard the code of
the next drdy or restart through en: the next conversion's cycle 0 has already sampled the old
channel by the time drdy rises.

## Results

Every figure below comes from one `bash .ci/run` on a fresh clone of commit 0a4155c, which
runs `signoff run` on each configuration in `signoff/`, except where a row names its own run.
Every leaf but ft_phases is drawn in Magic (`layout/`) and simulated from its extracted netlist
(capacitance only). ft_phases is the xschem netlist with its estimated wire loads, the
sky130_fd_sc_hd cells are transistors, and the controller runs in d_cosim. The View column says
which: "extracted" where every block of the bench is drawn, "extracted, fixture schematic"
where a block's own configuration includes the other leaves' schematics as its fixture, and
"schematic + drawn" where ft_phases takes part. "Worst" is the figure nearest its limit over
the corners and inputs the row names; tt is 1.8 V and 27 C, ss_cold 1.62 V and -40 C, ff_hot
1.98 V and 125 C.

| Row | Limit | Worst | Where | View | Status |
|---|---|---|---|---|---|
| conversion_typical: code minus ideal code, first conversion after wake-up | within +/-2 LSB | +1 LSB at 5 mV and 990 mV (codes 2 and 254), 0 at 500 mV | tt | schematic + drawn | met |
| conversion_corners: the same at 500 mV | within +/-2 LSB | 0 LSB | all three corners | schematic + drawn | met |
| supply_current: avdd current over one conversion | at most 150 uA | 48.3 uA | tt, 500 mV | schematic + drawn | met |
| wakeup: en to the first conversion that starts with the bias and OTA settled | at most 10 us | 5.40 us | ss_cold | schematic + drawn | met |
| powerdown_current: avdd current in power-down, clock running | at most 1 uA | 8.6 nA | ff_hot | schematic + drawn | met |
| settling (ft_frontend): sampled input error 100 ns into phase 1 | at most 1 mV | 0.050 mV | ff_hot, 0 V | extracted, fixture schematic | met |
| offset_error: 30 mismatch samples a corner | within +/-2 LSB | -0.96 LSB | ff_hot, sample 13 | schematic + drawn | met |
| gain_error: 30 mismatch samples a corner | within +/-2 LSB | +0.048 LSB | ff_hot, sample 10 | schematic + drawn | met |
| stability: OTA phase margin, hold, integrate and reset | at least 60 deg | 71.4 deg | ff_hot | schematic + drawn | met |
| dnl: largest DNL of the 108816-sample histogram | at most 0.5 LSB | 0.007 LSB | ff_hot | model | met |
| missing_codes: codes 1 to 254 without a hit | none | 0 | every corner | model | met |
| inl: largest INL, end-point fit | at most 1 LSB | 0.014 LSB | ff_hot | model | met |
| inl_stretch | at most 0.5 LSB | 0.014 LSB | ff_hot | model | met (stretch) |
| model_agreement: model code minus transistor code at 500 mV, from the conversion_corners run | within +/-1 LSB | 0 LSB (128 against 128) | every corner | model and schematic + drawn | met |
| logic_bench, logic_reset: failed checks and unknown outputs of the controller bench | 0 | 0 and 0 | Icarus | RTL with the model | met |
| flow_routing, flow_setup, flow_hold: routed controller, 5% derate | 0, at least 0 ns | 0, 70.5 ns, 0.24 ns | ss_n40C_1v60, ff_100C_1v95 | routed controller | met |
| inl_static (own row, design review W2): static INL of the front end at nine inputs, end-point fit | at most 1 LSB | 0.038 LSB | ff_hot | schematic + drawn | met |
| model_static_error (own row, W2): model against the static transfer at six inputs outside the fit | at most 0.1 LSB | 0.026 LSB | ff_hot | model and schematic + drawn | met |
| refswitch_on_resistance (own row, O1) | at most 100 kOhm | 60.8 kOhm | ss_cold | extracted | met |
| refswitch_leakage (own row, L4) | at most 0.4 nA | 0.056 nA | ff_hot | extracted | met |
| phase_gap (own row) | at least 3 ns | 4.48 ns | ff_hot | schematic + drawn loads | met |
| phase_gap_cold (own row, from the crossings) | at least 3 ns | 3.35 ns | ff_hot at -40 C | schematic + drawn loads | met |
| phase_width (own row) | at least 110 ns | 111.0 ns | ss_cold | schematic + drawn loads | met |
| phase_decode (own row) | 0 errors | 0 | every corner | schematic + drawn loads | met |
| first_timing (own row, R1): first at ft_phases before phi1 rises | at least 0 ns | 6.63 ns | ff_hot | schematic + drawn, routed controller | met |
| bootstrap_stress (own row, O2 and W1) | at most 1.98 V | 1.804 V (MGD, vin = 0) | ff_hot | extracted | met |
| bootstrap_stress_cold (own row, W1) | at most 1.98 V | 1.876 V (MHP, vin = 0) | ff_hot at -40 C | extracted | met |
| ota_gain (ft_ota) | at least 66 dB | 72.8 dB | ss_cold | extracted, fixture schematic | met |
| ota_output_low, ota_output_high (ft_ota): range with at least 60 dB of gain | 0.45 V or lower, 1.30 V or higher | 0.309 V, 1.319 V | ss_cold | extracted, fixture schematic | met |
| comparator_decision, comparator_time (ft_comparator): 1 mV inputs | 0 errors, at most 3 ns | 0, 2.45 ns | ss_cold | extracted, fixture schematic | met |
| bias_current (ft_bias, W10): tail and folding currents against 16 uA | within +/-10 % | -6.4 % | ss_cold | extracted, fixture schematic | met |
| bias_switch_drop (ft_bias, W10): ibias series switch, 30 mismatch samples | at most 50 mV | 20.6 mV | ss_cold | extracted, fixture schematic | met |

The linearity rows run the model at each corner with parameters fitted in the same run to that
corner's block runs. `make histogram` records the same histogram with ideal and with the
largest allowed vref and vcm sources in `doc/histogram.rst`, and `make accuracy` records how
much of the statics and of the codes near transitions is the simulator's in
`doc/accuracy.rst`. The datasheet gives the mean and sigma of the offset and gain errors at
each corner and the source limits of vref and vcm. With vref and vcm at those limits the INL
on transistors exceeds 1 LSB at ss_cold (failing, datasheet section "Reference and common-mode
sources"), so the linearity figures hold with a stiff reference.

The drawn blocks pass KLayout's DRC deck and Magic's full rules with no error, and LVS matches
all six (areas of 1858 um2 for ft_bootstrap, 573 for ft_refswitch, 1924 for ft_caparray, 9239
for ft_ota, 2287 for ft_comparator and 1954 for ft_bias). Four of the five planted faults are
caught: ota_zero_lost (C1 of the OTA wired straight to its output, in its schematic and its
layout script) fails the stability row, cs_top_on_sum (a Cs top plate strapped to the summing
node in the layout script) fails LVS, model_fit_no_injection (the fit leaving the switches'
injected charge out of the model) fails row model_static_error, and drdy_after_cut (power-down
forgetting a pending completion) fails row logic_bench. s1e_late (the output-plate switch of Cs
opening with the input switch) is no longer caught: the bootstrapped switch now turns off
1.3 to 4.7 ns after phi1, so bottom-plate sampling holds even with the slip (design note
"Planted fault s1e_late after the bootstrap rails"). It stays in `signoff/pending` as a miss,
and a circuit fault that moves the model is still to be found. Every row of
`signoff/fluxtally.toml` is met, and the main configuration ends SIGNOFF OPEN because of that
fault. The configurations of the drawn blocks end
SIGNOFF PASS. The crossings of the specification's ranges are recorded in `doc/crossings.rst`
for the blocks as they were then.

### Simulation cost

`make simcost` at commit ff181c6 printed the CPU time of each bench at tt from the analysis
time in its ngspice log (the transfer bench without mismatch, one run of each input where a
row names several). The phases bench also ran at tt with temp = -40, which the row
phase_gap_cold names. The refswitch bench runs a DC sweep, for which its log reports an
analysis time of 0.0 s:

```
folder                 bench        runs  longest run s  all runs s
fluxtally.conversion   conversion      3          380.0      1082.6
fluxtally.phases       phases          2            8.7        17.1
fluxtally.powerdown    powerdown       1           52.0        52.0
fluxtally.refswitch    refswitch       1            0.0         0.0
fluxtally.sampling     sampling        3            7.5        21.8
fluxtally.stability    stability       1            3.1         3.1
fluxtally.transfer     transfer        1           15.5        15.5
fluxtally.wakeup       wakeup          1          154.7       154.7
ft_frontend.sampling   sampling        3            5.6        16.3
total CPU time of the analyses: 1363 s (22.7 min)
```

A whole-circuit conversion takes 6.3 CPU minutes and a transfer sample 15.5 CPU seconds run
alone, within the 7 minutes and 20 seconds of the budget. Drawing the OTA, comparator and bias
raised both, because ngspice simulates every extracted finger as a device: with the first
drawing of the OTA a transfer sample took 24.5 s, and with its wider fingers it takes about
18 s in the same configuration (design note "OTA fingers and simulation time"). The linearity
bench adds the front-end statics at reltol 5e-5, about 100 to 140 CPU seconds a corner. The
conversion bench also gives the model's code for its own input, fitted to a block run that
stops after the three inputs that the fit needs, so row model_agreement needs no conversion of
its own.

In `.ci/run`, with every configuration and the tests side by side on 8 cores, the same
analyses take longer: the CI run of commit 94e07f9 gave 7 to 9 CPU minutes a conversion and
about 23 CPU seconds a transfer sample. The CI run of commit 0a4155c, with the redrawn
ft_bootstrap, took 1410 s of wall time and 134 CPU minutes (132.1 user and 1.7 system, as
`times` printed it), over the 120 CPU minutes of the budget. The excess is written down in
`signoff/pending` as ci_time. On a 2-core machine that would be about 70 minutes of wall time,
an estimate from the CPU time that was not run there.

### What the conversion waveforms show

The conversion bench writes the phases, the bootstrapped gate, the integrator output and the
decision into `conversion.raw`, and `benches/waveforms.py` reads them for the first conversion
after wake-up (`python3 benches/waveforms.py RAW`; its figures are printed with each
conversion run). In the run of commit 1feff15, when only ft_bootstrap, ft_refswitch and
ft_caparray were drawn, at tt for 5 mV, 500 mV and 990 mV and at ss_cold and ff_hot for
500 mV, schematic with the drawn blocks extracted:

- Phases: phase 1 (phi1, s1e) and phase 2 (s2e, sh2e) never overlap. The smallest gap
  between them is 4.6 ns at ff_hot, 5.3 ns at tt and 8.0 ns at ss_cold.
- Bootstrapped gate: while s1e samples, the gate sits above the input by 1.48 to 1.61 V at tt
  (avdd 1.8 V), 1.40 to 1.43 V at ss_cold (1.62 V) and 1.63 to 1.68 V at ff_hot (1.98 V),
  that is vin + 0.82 to 0.89 avdd. The extracted gate and top-plate wiring take the rest.
- Integrator: the levels held at each falling clock edge lie between 0.708 V (5 mV input) and
  1.101 V (990 mV input) at tt, so at 990 mV the top level is 1 mV above the plan's 0.70 to
  1.10 V. At the start of each phase 2 the output kicks for under a nanosecond, to 0.694 V and
  1.119 V at the two ends at tt, and recovers within the phase.
- Comparator: at each of the 256 falling clock edges of the conversion, where the controller
  samples cmp, cmp is below 20 % or above 80 % of dvdd; none is undecided.

`doc/plots/conversion_tt.png` shows the first two cycles of the conversion and the whole
integrator trace at tt, 500 mV, and `doc/plots/wakeup_ss_cold.png` the bias and OTA waking at
ss_cold (`make plots`, at commit c334457, schematic with the drawn blocks extracted).
`doc/plots/ft_bootstrap_layout.png`, `ft_refswitch_layout.png` and `ft_caparray_layout.png`
show the drawn blocks (`make layout-plots`, from the GDS that `make layout` writes).

## Using it

You need the tools of this machine's `chip` image on PATH: xschem, ngspice with d_cosim and
Icarus Verilog (ivlng), iverilog and vvp, Verilator, Magic, KLayout, OpenROAD with Yosys and
OpenSTA and the OpenROAD flow scripts at `$FLOW_HOME`, flock, python3 with numpy and
matplotlib, and `signoff`, the project's sign-off command. The kit is read from `$PDK_ROOT`
(sky130A). The model runs in Verilator for the histogram (11 to 17 CPU seconds for 108816
conversions) and in Icarus for the controller's logic bench.

Run one conversion of the whole circuit at the typical corner (builds the netlists, the
layouts and the controller first):

    make conversion

Run the tests (the measurement code, the logic bench's runner, and one run of the logic bench):

    make test

Run the controller's logic bench alone. It compiles the controller with the real-number model and
the self-checking testbench in Icarus, and prints the failed checks and the unknown outputs:

    signoff sim signoff/fluxtally.toml logic --corner tt

`make signoff` runs every row of `signoff/fluxtally.toml` at every corner. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, with its reason and best figure. `bash .ci/run` builds everything from
source, runs every sign-off configuration in `signoff/` and the tests side by side, and prints
its wall and CPU time.

`make histogram` runs the model's histogram test at every corner, records the figures with
the commit in `doc/histogram.rst`, also when a corner fails, and draws
`doc/plots/linearity.png`. The datasheet, `doc/datasheet.rst`, includes both.

`make accuracy` runs the statics at half their tolerance and whole conversions at reltol 1e-4
and next to the model's transitions, and records them in `doc/accuracy.rst` (about 90 CPU
minutes; `make accuracy CORES=2` takes fewer cores). `make sources` records the model's INL
over a grid of vref and vcm source resistances and decoupling in `doc/sources.rst`.

`make layout` writes the GDS of the drawn blocks into `build/layout/` from the Magic scripts,
and `make layout-plots` draws them. `make simcost`, `make crossings`, `make histogram`,
`make accuracy`, `make sources` and `make plots` are recorded runs outside CI.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, and the scripts that write the capacitor array and the phase generator |
| `layout/` | Magic Tcl scripts of ft_bootstrap, ft_refswitch, ft_caparray, ft_ota, ft_comparator and ft_bias, their drawing helpers, and the PNG drawer |
| `spice/` | `ft_core` and `fluxtally`, hand-written SPICE |
| `rtl/` | `ft_controller` and its d_cosim wrapper |
| `model/` | the real-number model `ft_model`, its code-record testbench, its block decks, the parameter fit and statics, the linearity and conversion benches, and the histogram, source and accuracy records |
| `flow/` | the controller's OpenROAD flow configuration, constraints and script |
| `benches/` | ngspice testbenches, the front-end fixture, the controller's logic testbench and its runner, the first_timing bench, the histogram analysis, and the measurement code their post scripts use |
| `tests/` | pytest tests of the measurement, fit, histogram, flow and runner code and of the model, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the main sign-off configuration, one for each drawn block or group of blocks, the locked limits and the pending list |
| `crossings/` | the configuration of the crossing runs |
| `doc/` | datasheet, histogram, source and accuracy records, design review table, crossing results, notes on design failures, and `plots/` |
