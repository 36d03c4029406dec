* front end steps with forced decisions, for the model

* Three runs of six cycles from cycle 3, 9 and 15, at vin 0.1, 0.5 and 0.9 V. Each starts with
* cycle 0 (Ci reset and half step) and forces the decisions 0 0 0 1, 0 1 1 0 and 1 1 1 0 in
* its next four cycles. The level after each transfer is read in the following phase 1.
* Decisions and vin change in the phase 2 before use.
.param vref=1.0
.include $ROOT/benches/stimulus.spice
.include $ROOT/benches/frontend.spice

xstim avdd dvdd vin_unused vref vcm ibias clk rst_n en ft_stimulus vref={vref}
xfe avdd 0 vin vref vcm ibias pd_n first clk dec ft_frontend
xdrive dvdd pd_n first dec pd_pwl first_pwl dec_pwl ft_frontend_drive

vin_source vin_pwl 0 pwl(0 0.1 2190n 0.1 2192n 0.5 3690n 0.5 3692n 0.9)
rvin vin_pwl vin 1k
vpd pd_pwl 0 {dvdd}
vfirst first_pwl 0 pwl(0 {dvdd} 1002n {dvdd} 1004n 0 2252n 0 2254n {dvdd} 2502n {dvdd} 2504n 0
+ 3752n 0 3754n {dvdd} 4002n {dvdd} 4004n 0)
vdec dec_pwl 0 pwl(0 0 1690n 0 1692n {dvdd} 1940n {dvdd} 1942n 0 2690n 0 2692n {dvdd}
+ 3190n {dvdd} 3192n 0 3940n 0 3942n {dvdd} 4690n {dvdd} 4692n 0)

.control
set num_threads=1
set xtrtol=7
* The steps are read to 0.1 mV, which the default reltol does not hold at 0.9 V.
option reltol=2e-4
save v(xfe.out)
tran 5n 5.1u
let cycle = 3
while cycle <= 20
  let sample_time = 250n * cycle + 70n
  let level = -1
  meas tran level find v(xfe.out) at=$&sample_time
  echo "phase1_level $&cycle $&level"
  let cycle = cycle + 1
end
rusage time
.endc
.end
