ft_bootstrap terminal stress, boost and on-resistance

.param vdd=1.8
.options method=gear

* supplies
vavdd avdd 0 {vdd}
vavss avss 0 0
vpd pd_d 0 {vdd}
rpd pd_d pd_n 200

* 4 MHz clock, phi1 high for about 123 ns of every 250 ns
vclk clk_d 0 pulse(0 {vdd} 20n 2n 2n 123n 250n)
rclk clk_d clk 300

* phi1 and phi1_b from a copy of the last stages of ft_phases: the slow inverter, the
* phi1 and phi1_b drivers, and the other gates and wiring that each line drives there
.subckt bench_phases clk phi1 phi1_b vp vn
xn1 a1_n clk vn vn sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xp1 a1_n clk vp vp sky130_fd_pr__pfet_01v8 L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xn2 a1 a1_n vn vn sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0
xp2 a1 a1_n vp vp sky130_fd_pr__pfet_01v8 L=0.25 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097 sa=0 sb=0 sd=0
xn3 phi1_slow a1 vn vn sky130_fd_pr__nfet_01v8 L=15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xp3 phi1_slow a1 vp vp sky130_fd_pr__pfet_01v8 L=1.2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xn4 phi1 phi1_slow vn vn sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0
xp4 phi1 phi1_slow vp vp sky130_fd_pr__pfet_01v8 L=0.25 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097 sa=0 sb=0 sd=0
xn5 phi1_b phi1 vn vn sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0
xp5 phi1_b phi1 vp vp sky130_fd_pr__pfet_01v8 L=0.25 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
xa1 a1 vn sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
xphi1 phi1 vn sky130_fd_pr__cap_mim_m3_1 W=1.8 L=1.8 MF=1 m=1
xphi1_b phi1_b vn sky130_fd_pr__cap_mim_m3_1 W=1.9 L=1.9 MF=1 m=1
.ends

* One switch with its own phase driver, vin through 1 kOhm, the two Cs units on vs with
* their far plate on vcm, and vs pulled to avss while phi1 = 0 by a switch of the size
* used in ft_refswitch. The supplies pass through ammeters so that every terminal of
* the switch has a name inside the case.
.subckt bench_case clk avdd_in avss_in pd_in level=0
vdd_probe avdd_in avdd 0
vss_probe avss_in avss 0
vpd_probe pd_in pd_n 0
xdrive clk phi1 phi1_b avdd avss bench_phases
vsource vin_d avss {level}
rin vin_d vin 1k
xdut avdd avss vin vs phi1 phi1_b pd_n ft_bootstrap
xcs1 cso vs sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
xcs2 cso vs sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
vcm cm avss 0.9
rcm cm cso 200
xgnd vs phi1_b avss avss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
.ends

* stress, boost and settling at vin = 0, 0.5 and 1.0 V
x0 clk avdd avss pd_n bench_case level=0
x5 clk avdd avss pd_n bench_case level=0.5
x10 clk avdd avss pd_n bench_case level=1.0

* on-resistance instances: the input held at 0, 0.5 and 1.0 V, the plate
* 5 mV above it through an ammeter
xdrive_ron clk phi1 phi1_b avdd avss bench_phases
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
tran 0.1n 2020n
let ok = time[length(time) - 1] gt 2019n
if ok < 0.5
  echo "error: transient failed or stopped early, no figures"
  quit 1
end

* Every device of ft_bootstrap with its drain, gate and source. Nodes are named inside
* a case, so xdut.top is the top plate and vin the input pin of that case's switch.
set names = ( msw mfc mft mbi mbg mtg mxp mxa mxg mgp mgd )
set drains = ( vin xdut.ft xdut.top xdut.bot xdut.bot xdut.gate xdut.xg xdut.xg xdut.xg xdut.gate xdut.gm )
set gates = ( xdut.gate phi1_b xdut.gate xdut.gate phi1_b xdut.xg xdut.gate phi1 xdut.gate xdut.ft phi1_b )
set sources = ( vs avdd xdut.ft vin avss xdut.top xdut.top xdut.bot xdut.bot xdut.gm avss )
set inputs = ( phi1 phi1_b pd_n )
set cases = ( x0 x5 x10 )
set levels = ( 0.0 0.5 1.0 )

* Sweep every pair of every device in the three cases, from the start-up on. Pairs with a
* phase input on one side are also kept apart: they hold the full supply in any design,
* and the line's own overshoot adds to them.
let worst = 0
let inner = 0
set worst_device = none
set worst_pair = none
set worst_vin = none
set inner_device = none
set inner_pair = none
let c = 1
foreach case $cases
  set ci = "$&c"
  let k = 1
  foreach name $names
    set ki = "$&k"
    set dn = {$case}.{$drains[$ki]}
    set gn = {$case}.{$gates[$ki]}
    set sn = {$case}.{$sources[$ki]}
    let d_in = 0
    let g_in = 0
    let s_in = 0
    foreach input $inputs
      strcmp same $drains[$ki] $input
      if $same = 0
        let d_in = 1
      end
      strcmp same $gates[$ki] $input
      if $same = 0
        let g_in = 1
      end
      strcmp same $sources[$ki] $input
      if $same = 0
        let s_in = 1
      end
    end
    let gs = vecmax(abs(v($gn) - v($sn)))
    let gd = vecmax(abs(v($gn) - v($dn)))
    let ds = vecmax(abs(v($dn) - v($sn)))
    if gs > worst
      let worst = gs
      set worst_device = $name
      set worst_pair = vgs
      set worst_vin = $levels[$ci]
    end
    if gd > worst
      let worst = gd
      set worst_device = $name
      set worst_pair = vgd
      set worst_vin = $levels[$ci]
    end
    if ds > worst
      let worst = ds
      set worst_device = $name
      set worst_pair = vds
      set worst_vin = $levels[$ci]
    end
    if g_in + s_in = 0 and gs > inner
      let inner = gs
      set inner_device = $name
      set inner_pair = vgs
    end
    if g_in + d_in = 0 and gd > inner
      let inner = gd
      set inner_device = $name
      set inner_pair = vgd
    end
    if d_in + s_in = 0 and ds > inner
      let inner = ds
      set inner_device = $name
      set inner_pair = vds
    end
    let k = k + 1
  end
  let c = c + 1
end
if worst < 0.5 or inner < 0.5
  echo "error: device sweep found no voltages, no figures"
  quit 1
end
echo "* worst pair: $worst_pair of $worst_device at vin = $worst_vin V"
echo "* worst pair without a phase input: $inner_pair of $inner_device"
echo "terminal_max_v = $&worst"
echo "inner_max_v = $&inner"

* how far the phase inputs go past the rails
let overshoot = 0
foreach case $cases
  foreach input phi1 phi1_b
    let above = vecmax(v({$case}.{$input}) - v(avdd))
    let below = -vecmin(v({$case}.{$input}))
    if above > overshoot
      let overshoot = above
    end
    if below > overshoot
      let overshoot = below
    end
  end
end
let overshoot_mv = 1000 * overshoot
echo "phase_overshoot_mv = $&overshoot_mv"

* read the sample and the boosted gate 100 ns into the eighth sampling phase, and how far
* the boost capacitor sits below avdd just before it
let half = v(avdd)[0] / 2
let boost_ratio = 10
let settle_max = 0
let cb_drop = 10
let c = 1
foreach case $cases
  set ci = "$&c"
  let t_rise = -1
  meas tran t_rise when v({$case}.phi1)=$&half rise=8
  if t_rise < 1700n
    echo "error: phi1 edge of $case not found, no figures"
    quit 1
  end
  let t_on = t_rise + 100n
  let t_off = t_rise - 1n
  let vsample = -1
  let vboost = -1
  let vtop = -1
  let vbot = -1
  meas tran vsample find v({$case}.vs) at=$&t_on
  meas tran vboost find v({$case}.xdut.gate) at=$&t_on
  meas tran vtop find v({$case}.xdut.top) at=$&t_off
  meas tran vbot find v({$case}.xdut.bot) at=$&t_off
  if vsample < -0.5 or vboost < 0 or vtop < 0 or vbot < -0.5
    echo "error: sample, gate or capacitor of $case not read, no figures"
    quit 1
  end
  let drop = v(avdd)[0] - vtop + vbot
  if drop < cb_drop
    let cb_drop = drop
  end
  let level = $levels[$ci]
  let settle = abs(vsample - level) * 1000
  let ratio = (vboost - vsample) / v(avdd)[0]
  echo "* vin = $levels[$ci] V: sample error $&settle mV, boost $&ratio avdd"
  if settle > settle_max
    let settle_max = settle
  end
  if ratio < boost_ratio
    let boost_ratio = ratio
  end
  let c = c + 1
end
echo "settle_max_mv = $&settle_max"
echo "boost_ratio = $&boost_ratio"
echo "cb_drop_v = $&cb_drop"

* read the on-resistance at the same instant
let t_rise = -1
meas tran t_rise when v(phi1)=$&half rise=8
if t_rise < 1700n
  echo "error: phi1 edge of the on-resistance instances not found, no figures"
  quit 1
end
let t_on = t_rise + 100n
let ir0 = 1
let ir5 = 1
let ir10 = 1
meas tran ir0 find i(vt0) at=$&t_on
meas tran ir5 find i(vt5) at=$&t_on
meas tran ir10 find i(vt10) at=$&t_on
if ir0 > 0 or ir5 > 0 or ir10 > 0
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
