* front end statics with forced decisions, for the model

* Nine runs of six cycles from cycle 3, at vin 0 to 1.0 V in steps of 0.125 V, the three inputs
* that the model is fitted on first, so that a fit alone can stop at 5.1 us. Each starts with
* cycle 0 (Ci reset and half step), forces four decisions in the cycles after it, and ends with
* one cycle that brings the integrator back towards vcm before the next reset. The decisions
* follow an ideal loop from the ideal start, with the fourth flipped where all four agree, so
* that every run has a step of each sign within the integrator's normal range. The level after
* each transfer is read in the following phase 1. Decisions and vin change in the phase 2
* before use.
.param vref=1.0
.include $ROOT/benches/stimulus.spice
.include $ROOT/spice/ft_core.spice
.include $ROOT/benches/frontend.spice

xstim avdd dvdd vin_unused vref vcm ibias clk rst_n en ft_stimulus vref={vref}
xfe avdd 0 vin vref vcm ibias pd_n first clk dec ft_frontend
xdrive dvdd pd_n first dec pd_pwl first_pwl dec_pwl ft_frontend_drive

vin_source vin_pwl 0 pwl(0 0.125 2190n 0.125 2192n 0.5 3690n 0.5 3692n 0.875 5190n 0.875
+ 5192n 0.0 6690n 0.0 6692n 0.25 8190n 0.25 8192n 0.375 9690n 0.375 9692n 0.625 11190n 0.625
+ 11192n 0.75 12690n 0.75 12692n 1.0)
rvin vin_pwl vin 1k
vpd pd_pwl 0 {dvdd}
vfirst first_pwl 0 pwl(0 {dvdd} 1002n {dvdd} 1004n 0
+ 2252n 0 2254n {dvdd} 2502n {dvdd} 2504n 0 3752n 0 3754n {dvdd} 4002n {dvdd} 4004n 0
+ 5252n 0 5254n {dvdd} 5502n {dvdd} 5504n 0 6752n 0 6754n {dvdd} 7002n {dvdd} 7004n 0
+ 8252n 0 8254n {dvdd} 8502n {dvdd} 8504n 0 9752n 0 9754n {dvdd} 10002n {dvdd} 10004n 0
+ 11252n 0 11254n {dvdd} 11502n {dvdd} 11504n 0 12752n 0 12754n {dvdd} 13002n {dvdd} 13004n 0)
vdec dec_pwl 0 pwl(0 0 1690n 0 1692n {dvdd} 1940n {dvdd} 1942n 0
+ 2690n 0 2692n {dvdd} 2940n {dvdd} 2942n 0 3190n 0 3192n {dvdd} 3440n {dvdd} 3442n 0
+ 3940n 0 3942n {dvdd} 4690n {dvdd} 4692n 0 4940n 0 4942n {dvdd} 5440n {dvdd} 5442n 0
+ 6190n 0 6192n {dvdd} 6440n {dvdd} 6442n 0 7440n 0 7442n {dvdd} 7690n {dvdd} 7692n 0
+ 8690n 0 8692n {dvdd} 8940n {dvdd} 8942n 0 9440n 0 9442n {dvdd} 10190n {dvdd} 10192n 0
+ 10440n 0 10442n {dvdd} 10690n {dvdd} 10692n 0 10940n 0 10942n {dvdd} 11690n {dvdd} 11692n 0
+ 11940n 0 11942n {dvdd} 13690n {dvdd} 13692n 0 13940n 0 13942n {dvdd})

.control
set num_threads=1
set xtrtol=7
* One LSB of the static transfer is 0.78 mV of step, and the default reltol moves a 0.9 V
* node by up to 0.9 mV. doc/accuracy.rst records this run against one at half the tolerance.
option reltol=5e-5
save v(xfe.xcore.out)
tran 5n 14.1u
let cycle = 3
while cycle <= 56
  let sample_time = 250n * cycle + 70n
  let level = -1
  meas tran level find v(xfe.xcore.out) at=$&sample_time
  echo "phase1_level $&cycle $&level"
  let cycle = cycle + 1
end
rusage time
.endc
.end
