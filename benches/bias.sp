ft_bias currents into the OTA
.param vdd=1.8 dvdd=1.8

* The OTA is the fixture that ft_bias drives in the core.
.include $ROOT/build/netlist/ft_ota.spice

* supplies and common mode
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvcm vcm 0 0.9

* Bias mirror as in the stimulus. The reference branch has a supply of its own, so that avdd
* carries only the mirrored 5 uA.
vbias_supply bias_supply 0 {vdd}
ibias_ref mirror_gate 0 5u
xmirror_ref mirror_gate mirror_gate bias_supply bias_supply sky130_fd_pr__pfet_01v8
+ l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xmirror_out ibias_mirror mirror_gate avdd avdd sky130_fd_pr__pfet_01v8
+ l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
vibias ibias_mirror ibias 0

* power-down released at 1 us, as the controller's buffer drives pd_n
vpd pd_source 0 pwl(0 0 1u 0 1.002u {dvdd})
rpd pd_source pd_n 1k

* bias driving the OTA, which follows vcm into about the integrator's load
xdut avdd 0 ibias pd_n vbn vbnc vbp vbpc ft_bias
xota avdd 0 vcm out out vbn vbnc vbp vbpc pd_n ft_ota
xcload out 0 sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1

.control
set num_threads=1
save i(vibias) v(ibias) v(vbn) @m.xota.xm0.msky130_fd_pr__nfet_01v8[id] @m.xota.xm3.msky130_fd_pr__pfet_01v8[id]
+ @m.xota.xm4.msky130_fd_pr__pfet_01v8[id]
tran 20n 9u
let ok = time[length(time) - 1] gt 8.99u
if ok < 0.5
  echo "error: transient failed or stopped early, no figures"
  quit 1
end

* Nominal currents of the tt design. The tail is 40 um against the 12.5 um of the input diode
* at 5 uA, and each folding source is 8 times the 2 uA replica M3, which the 2 uA sink M5 sets
* at 2 of the 5 input fingers.
let ibias_nominal_ua = 5
let tail_nominal_ua = 16
let fold_nominal_ua = 16

* currents averaged over the last microsecond, 7 us after the release
let tail = @m.xota.xm0.msky130_fd_pr__nfet_01v8[id]
let fold1 = @m.xota.xm3.msky130_fd_pr__pfet_01v8[id]
let fold2 = @m.xota.xm4.msky130_fd_pr__pfet_01v8[id]
let switch_drop = v(ibias) - v(vbn)
let ibias_a = -1
let tail_a = -1
let fold1_a = -1
let fold2_a = -1
let switch_drop_v = -1
meas tran ibias_a avg i(vibias) from=8u to=9u
meas tran tail_a avg tail from=8u to=9u
meas tran fold1_a avg fold1 from=8u to=9u
meas tran fold2_a avg fold2 from=8u to=9u
meas tran switch_drop_v avg switch_drop from=8u to=9u
if ibias_a = -1 or tail_a = -1 or fold1_a = -1 or fold2_a = -1 or switch_drop_v = -1
  echo "error: current measure failed, no figures"
  quit 1
end
let ibias_ua = 1e6 * ibias_a
let tail_ua = 1e6 * tail_a
let fold1_ua = 1e6 * fold1_a
let fold2_ua = 1e6 * fold2_a
echo "ibias_ua = $&ibias_ua"
echo "tail_ua = $&tail_ua"
echo "fold1_ua = $&fold1_ua"
echo "fold2_ua = $&fold2_ua"

* drop across the series switch, which stays far below its saturation voltage while it passes
* the whole of ibias
let switch_drop_mv = 1000 * switch_drop_v
echo "switch_drop_mv = $&switch_drop_mv"

* the current furthest from its nominal, signed
let ibias_error_pct = 100 * (ibias_ua / ibias_nominal_ua - 1)
let tail_error_pct = 100 * (tail_ua / tail_nominal_ua - 1)
let fold1_error_pct = 100 * (fold1_ua / fold_nominal_ua - 1)
let fold2_error_pct = 100 * (fold2_ua / fold_nominal_ua - 1)
let current_error_pct = tail_error_pct
if abs(fold1_error_pct) > abs(current_error_pct)
  let current_error_pct = fold1_error_pct
end
if abs(fold2_error_pct) > abs(current_error_pct)
  let current_error_pct = fold2_error_pct
end
echo "ibias_error_pct = $&ibias_error_pct"
echo "tail_error_pct = $&tail_error_pct"
echo "fold1_error_pct = $&fold1_error_pct"
echo "fold2_error_pct = $&fold2_error_pct"
echo "current_error_pct = $&current_error_pct"
rusage time
.endc
.end
