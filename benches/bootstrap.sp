ft_bootstrap terminal stress, boost and on-resistance
.param vdd=1.8 dvdd=1.8
.options method=gear
.include $ROOT/benches/frontend.spice
.include $ROOT/build/netlist/ft_phases.spice

* supplies
vavdd avdd 0 {vdd}
vavss avss 0 0
vdvdd dvdd 0 {dvdd}

* 4 MHz clock through a standard-cell buffer, as the core receives it
vclk_source clk_source 0 pulse(0 {dvdd} 0 1n 1n 124n 250n)
rclk clk_source clk_drive 200
xclk_buf clk_drive 0 0 dvdd dvdd clk sky130_fd_sc_hd__clkbuf_4

* pd_n, first and the decision through the controller's buffers: awake, no first cycle, and
* decisions of 0, so that sgnd takes the input plate to avss in every phase 2
vpd pd_pwl 0 {dvdd}
vfirst first_pwl 0 0
vdec dec_pwl 0 0
xdrive dvdd pd_n first dec pd_pwl first_pwl dec_pwl ft_frontend_drive

* One switch with its own phase generator, vin through 1 kOhm, the two Cs units on vs with
* their far plate on vcm, and vs taken to avss in phase 2 by the sgnd switch of ft_refswitch
* at its size. The supplies pass through ammeters so that every terminal of the switch has a
* name inside the case. The other outputs of ft_phases keep their own wire loads.
.subckt bench_case clk first dec avdd_in avss_in pd_in level=0
vdd_probe avdd_in avdd 0
vss_probe avss_in avss 0
vpd_probe pd_in pd_n 0
xphases avdd avss clk first dec pd_n phi1 phi1_b s1e s1e_b s2e s2e_b sh2e sh2e_b
+ sref sref_b sgnd shg shr shr_b srst srst_b clkc cmp ft_phases
vsource vin_d avss {level}
rin vin_d vin 1k
xdut avdd avss vin vs phi1 phi1_b pd_n ft_bootstrap
xcs1 cso vs sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
xcs2 cso vs sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
vcm cm avss 0.9
rcm cm cso 200
xgnd vs sgnd avss avss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
.ends

* stress, boost and settling at vin = 0, 0.5 and 1.0 V
x0 clk first dec avdd avss pd_n bench_case level=0
x5 clk first dec avdd avss pd_n bench_case level=0.5
x10 clk first dec avdd avss pd_n bench_case level=1.0

* on-resistance instances on a phase generator of their own: the input held at 0, 0.5 and
* 1.0 V, the plate 5 mV above it through an ammeter
xphases_ron avdd avss clk first dec pd_n phi1 phi1_b ron_s1e ron_s1e_b ron_s2e ron_s2e_b
+ ron_sh2e ron_sh2e_b ron_sref ron_sref_b ron_sgnd ron_shg ron_shr ron_shr_b ron_srst
+ ron_srst_b ron_clkc ron_cmp ft_phases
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
set names = ( msw mfc mft mbi mbg mtg mxp mxa mxg mgp mgd mhp mhn msp msn mrh mrl mrb mrs mra mdp mdn )
set drains = ( vin xdut.ft xdut.top xdut.bot xdut.bot xdut.gate xdut.xg xdut.xg xdut.xg xdut.gate xdut.gm xdut.hold xdut.hold xdut.start xdut.start xdut.rail_high xdut.rail_low xdut.bleed xdut.bleed xdut.bleed xdut.ground xdut.ground )
set gates = ( xdut.gate xdut.hold xdut.gate xdut.gate xdut.ground xdut.xg xdut.gate xdut.start xdut.gate xdut.rail_high xdut.ground phi1 phi1 xdut.hold xdut.hold xdut.rail_low xdut.rail_high xdut.rail_low pd_n xdut.rail_low xdut.start xdut.start )
set sources = ( vs xdut.rail_high xdut.ft vin avss xdut.top xdut.top xdut.bot xdut.bot xdut.gm avss xdut.rail_high xdut.rail_low xdut.rail_high xdut.rail_low avdd avss xdut.rail_high xdut.rail_low avdd xdut.rail_high xdut.rail_low )
set inputs = ( phi1 phi1_b pd_n )
set cases = ( x0 x5 x10 )
set levels = ( 0.0 0.5 1.0 )
if $#drains ne $#names or $#gates ne $#names or $#sources ne $#names
  echo "error: device lists differ in length, no figures"
  quit 1
end

* Sweep every pair of every device in the three cases, from the start-up on. Pairs with a
* phase input or pd_n on one side are also kept apart, because the line's own overshoot
* adds to them.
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
let rail_drop = 10
let rail_low = 10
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
  let vhigh = -1
  let vlow = -1
  meas tran vsample find v({$case}.vs) at=$&t_on
  meas tran vboost find v({$case}.xdut.gate) at=$&t_on
  meas tran vtop find v({$case}.xdut.top) at=$&t_off
  meas tran vbot find v({$case}.xdut.bot) at=$&t_off
  meas tran vhigh find v({$case}.xdut.rail_high) at=$&t_off
  meas tran vlow find v({$case}.xdut.rail_low) at=$&t_off
  if vsample < -0.5 or vboost < 0 or vtop < 0 or vbot < -0.5 or vhigh < 0 or vlow < 0
    echo "error: sample, gate, capacitor or rails of $case not read, no figures"
    quit 1
  end
  if v(avdd)[0] - vhigh < rail_drop
    let rail_drop = v(avdd)[0] - vhigh
  end
  if vlow < rail_low
    let rail_low = vlow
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
echo "rail_high_drop_v = $&rail_drop"
echo "rail_low_v = $&rail_low"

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
