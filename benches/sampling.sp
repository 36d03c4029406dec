fluxtally sampling
.param vdd=1.8 dvdd=1.8 vin=0.5 vref=1.0
.include $ROOT/benches/stimulus.spice
.include $ROOT/spice/ft_core.spice
.include $ROOT/benches/frontend.spice

* The leaves that stay schematic, for the front-end configuration, where only the drawn blocks
* are listed cells. The models configuration replaces these copies with its own.
.include $ROOT/build/netlist/ft_bias.spice
.include $ROOT/build/netlist/ft_ota.spice
.include $ROOT/build/netlist/ft_comparator.spice
.include $ROOT/build/netlist/ft_phases.spice

xstim avdd dvdd vin vref vcm ibias clk rst_n en ft_stimulus vin={vin} vref={vref}
xfe avdd 0 vin vref vcm ibias pd_n first clk dec ft_frontend
xdrive dvdd pd_n first dec pd_pwl first_pwl dec_pwl ft_frontend_drive

* The core starts awake from its operating point and resets Ci in cycles 0 to 3, of which cycle
* 3 is cycle 0 of a conversion. The input plate then sits on vref in phase 2 of cycle 4 and on
* avss in phase 2 of cycle 5, so the samples of cycles 5 and 6 start from either plate state.
vpd pd_pwl 0 {dvdd}
vfirst first_pwl 0 pwl(0 {dvdd} 1002n {dvdd} 1004n 0)
vdec dec_pwl 0 pwl(0 0 940n 0 942n {dvdd} 1190n {dvdd} 1192n 0)

.control
set num_threads=1
save v(xfe.xcore.csi) v(xfe.xcore.phi1) v(xstim.vin_source) v(dvdd) v(avdd)
tran 2n 1.63u
let half_dvdd = 0.5 * v(dvdd)[0]
let half_vdd = 0.5 * v(avdd)[0]

* sample error 100 ns after phase 1 opens
meas tran t_after_vref when v(xfe.xcore.phi1)=$&half_vdd rise=1 from=1250n
meas tran t_after_gnd when v(xfe.xcore.phi1)=$&half_vdd rise=1 from=1500n
let t1 = t_after_vref + 100n
let t2 = t_after_gnd + 100n
meas tran vs_after_vref find v(xfe.xcore.csi) at=$&t1
meas tran vs_after_gnd find v(xfe.xcore.csi) at=$&t2
meas tran vsource find v(xstim.vin_source) at=$&t1
let error_vref_mv = 1000 * (vs_after_vref - vsource)
let error_gnd_mv = 1000 * (vs_after_gnd - vsource)
let settle_error_mv = abs(error_vref_mv)
if abs(error_gnd_mv) > settle_error_mv
  let settle_error_mv = abs(error_gnd_mv)
end
echo "error_after_vref_mv = $&error_vref_mv"
echo "error_after_gnd_mv = $&error_gnd_mv"
echo "settle_error_mv = $&settle_error_mv"
rusage time
.endc
.end
