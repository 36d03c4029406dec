ft_bootstrap device stress, on-resistance and settling

.param vdd=1.8
.options method=gear

* supplies
vavdd avdd 0 {vdd}
vavss avss 0 0
vpd pd_d 0 {vdd}
rpd pd_d pd_n 200

* clock buffer made of kit devices
.subckt bench_inv in out vp vn
xn out in vn vn sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xp out in vp vp sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
.ends

* 4 MHz clock, phi1 high for about 123 ns of every 250 ns
vclk clk_d 0 pulse(0 {vdd} 20n 2n 2n 123n 250n)
rclk clk_d clk 300
xi1 clk clk_b avdd avss bench_inv
xi2 clk_b phi1 avdd avss bench_inv
xi3 phi1 phi1_b avdd avss bench_inv

* stress and settling instance: vin = 1.0 V through 1 kOhm, and the plate
* pulled to avss while phi1 = 0 by a switch of the size used in ft_refswitch
vin vin_d 0 1.0
rin vin_d vin 1k
xdut avdd avss vin vs phi1 phi1_b pd_n ft_bootstrap
xcs1 cso vs sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
xcs2 cso vs sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
vcm cm 0 0.9
rcm cm cso 200
xgnd vs phi1_b avss avss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* on-resistance instances: the input held at 0, 0.5 and 1.0 V, the plate
* 5 mV above it through an ammeter
vr0 r0in 0 0
vt0 r0s r0in 5m
xr0 avdd avss r0in r0s phi1 phi1_b pd_n ft_bootstrap
vr5 r5in 0 0.5
vt5 r5s r5in 5m
xr5 avdd avss r5in r5s phi1 phi1_b pd_n ft_bootstrap
vr10 r10in 0 1.0
vt10 r10s r10in 5m
xr10 avdd avss r10in r10s phi1 phi1_b pd_n ft_bootstrap

.control
set num_threads=1
let ok = 0
tran 0.1n 1020n
let ok = time[length(time) - 1] gt 1019n
if ok < 0.5
  echo "error: transient failed or stopped early, no figures"
  quit 1
end

* sweep every device of xdut for its largest |Vgs|, |Vgd| and |Vds|
set names = ( msw mch mbg mbi mtg mxp mxa mxb mgp mgd )
set dn = ( vin xdut.top xdut.bot xdut.bot xdut.gate xdut.xg xdut.xg xdut.xm xdut.gate xdut.gm )
set gn = ( xdut.gate xdut.gate phi1_b xdut.gate xdut.xg xdut.gate phi1 pd_n avdd phi1_b )
set sn = ( vs avdd avss vin xdut.top xdut.top xdut.xm xdut.bot xdut.gm avss )
let vgs_max = 0
let vgd_max = 0
let vds_max = 0
set vgs_dev = none
set vgd_dev = none
set vds_dev = none
let k = 1
foreach name $names
  set i = "$&k"
  let gs = vecmax(abs(v($gn[$i]) - v($sn[$i])))
  let gd = vecmax(abs(v($gn[$i]) - v($dn[$i])))
  let ds = vecmax(abs(v($dn[$i]) - v($sn[$i])))
  if gs > vgs_max
    let vgs_max = gs
    set vgs_dev = $name
  end
  if gd > vgd_max
    let vgd_max = gd
    set vgd_dev = $name
  end
  if ds > vds_max
    let vds_max = ds
    set vds_dev = $name
  end
  let k = k + 1
end
echo "* worst devices: vgs $vgs_dev, vgd $vgd_dev, vds $vds_dev"
echo "vgs_max_v = $&vgs_max"
echo "vgd_max_v = $&vgd_max"
echo "vds_max_v = $&vds_max"
* the largest of the three, for the stress row
let terminal_max = vgs_max
if vgd_max > terminal_max
  let terminal_max = vgd_max
end
if vds_max > terminal_max
  let terminal_max = vds_max
end
echo "terminal_max_v = $&terminal_max"

* read settling and boost 100 ns into the fourth sampling phase
let half = v(avdd)[0] / 2
let t_rise = -1
meas tran t_rise when v(phi1)=$&half rise=4
if t_rise < 700n
  echo "error: phi1 edge not found, no figures"
  quit 1
end
let t_on = t_rise + 100n
let vsample = -1
let vboost = -1
meas tran vsample find v(vs) at=$&t_on
meas tran vboost find v(xdut.gate) at=$&t_on
if vsample < 0 or vboost < 0
  echo "error: settling measure failed, no figures"
  quit 1
end
let settle_mv = abs(vsample - 1.0) * 1000
let boost_ratio = (vboost - vsample) / v(avdd)[0]
echo "settle_1v0_mv = $&settle_mv"
echo "boost_ratio = $&boost_ratio"

* read the on-resistance at the same instant
let ir0 = -1
let ir5 = -1
let ir10 = -1
meas tran ir0 find i(vt0) at=$&t_on
meas tran ir5 find i(vt5) at=$&t_on
meas tran ir10 find i(vt10) at=$&t_on
if ir0 = -1 or ir5 = -1 or ir10 = -1
  echo "error: on-resistance measure failed, no figures"
  quit 1
end
let ron0 = 0.005 / abs(ir0)
let ron5 = 0.005 / abs(ir5)
let ron10 = 0.005 / abs(ir10)
let ron_max = ron0
if ron5 > ron_max
  let ron_max = ron5
end
if ron10 > ron_max
  let ron_max = ron10
end
echo "ron_0v0_ohm = $&ron0"
echo "ron_0v5_ohm = $&ron5"
echo "ron_1v0_ohm = $&ron10"
echo "ron_max_ohm = $&ron_max"
rusage time
.endc
.end
