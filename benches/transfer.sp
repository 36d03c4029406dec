fluxtally transfer
.param vdd=1.8 dvdd=1.8 vref=1.0
.param vlow={0.5 * vref / 256} vhigh={254.5 * vref / 256}
.include $ROOT/benches/stimulus.spice
.include $ROOT/spice/ft_core.spice
.include $ROOT/benches/frontend.spice

xstim avdd dvdd vin_unused vref vcm ibias clk rst_n en ft_stimulus vref={vref}
xfe avdd 0 vin vref vcm ibias pd_n first clk dec ft_frontend
xdrive dvdd pd_n first dec pd_pwl first_pwl dec_pwl ft_frontend_drive

* Timeline in 250 ns cycles: the core starts awake from its operating point and resets Ci in
* cycles 0 to 3, of which cycle 3 is cycle 0 of the low-input run, with forced decisions 0 0 1 0.
* Cycle 8 is cycle 0 of the high-input run, with forced decisions 1 1 0 1. Decisions change in
* the phase 2 before use.
vin_source vin_pwl 0 pwl(0 {vlow} 1940n {vlow} 1942n {vhigh})
rvin vin_pwl vin 1k
vpd pd_pwl 0 {dvdd}
vfirst first_pwl 0 pwl(0 {dvdd} 1002n {dvdd} 1004n 0 2002n 0 2004n {dvdd} 2252n {dvdd} 2254n 0)
vdec dec_pwl 0 pwl(0 0 1440n 0 1442n {dvdd} 1690n {dvdd} 1692n 0 2190n 0 2192n {dvdd}
+ 2690n {dvdd} 2692n 0 2940n 0 2942n {dvdd})

.control
set num_threads=1
* The steps are read to 0.1 mV, which the default reltol does not hold at 0.9 V.
option reltol=3e-4
save v(xfe.xcore.out) v(dvdd) v(avdd)
tran 5n 3.1u
let half_dvdd = 0.5 * v(dvdd)[0]
let half_vdd = 0.5 * v(avdd)[0]

* integrator output in phase 1 of cycles 3 to 12
meas tran m3 find v(xfe.xcore.out) at=820n
meas tran m4 find v(xfe.xcore.out) at=1070n
meas tran m6 find v(xfe.xcore.out) at=1570n
meas tran m7 find v(xfe.xcore.out) at=1820n
meas tran m8 find v(xfe.xcore.out) at=2070n
meas tran m9 find v(xfe.xcore.out) at=2320n
meas tran m11 find v(xfe.xcore.out) at=2820n
meas tran m12 find v(xfe.xcore.out) at=3070n

* steps and levels after cycle 0, against the comparator threshold at vcm
let low_v0_v = m4 - 0.9
let low_s0_v = (m6 - m4) / 2
let low_s1_v = m7 - m6
let high_v0_v = m9 - 0.9
let high_s1_v = (m11 - m9) / 2
let high_s0_v = m12 - m11
let reset_level_v = m3
echo "reset_level_v = $&reset_level_v"
echo "low_v0_v = $&low_v0_v"
echo "low_s0_v = $&low_s0_v"
echo "low_s1_v = $&low_s1_v"
echo "high_v0_v = $&high_v0_v"
echo "high_s0_v = $&high_s0_v"
echo "high_s1_v = $&high_s1_v"
rusage time
.endc
.end
