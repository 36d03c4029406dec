fluxtally wakeup
.param vdd=1.8 dvdd=1.8 vin=0.5 vref=1.0
.include $ROOT/spice/ft_core.spice
.include $ROOT/spice/fluxtally.spice
.include $ROOT/benches/stimulus.spice
.include $ROOT/benches/frontend.spice

xdut avdd 0 dvdd 0 vin vref vcm ibias clk rst_n en
+ code7 code6 code5 code4 code3 code2 code1 code0 drdy fluxtally
xstim avdd dvdd vin vref vcm ibias clk rst_n en ft_stimulus vin={vin} vref={vref} ten=2.1u

* Reference front end with supplies of its own, awake from its operating point and held in the
* reset of cycle 0, so that its levels are the final values of the wake-up. The bench can then
* stop at the first conversion instead of waiting 64 us for the second one.
xref_stim avdd_ref dvdd_ref vin_ref vref_ref vcm_ref ibias_ref clk_ref rst_ref en_ref ft_stimulus
+ vin={vin} vref={vref} ten=2.1u
xref avdd_ref 0 vin_ref vref_ref vcm_ref ibias_ref pd_ref first_ref clk_ref dec_ref ft_frontend
xref_drive dvdd_ref pd_ref first_ref dec_ref level_high level_high 0 ft_frontend_drive
vlevel_high level_high 0 {dvdd}

.control
set num_threads=1
save v(xdut.core_first) v(xdut.xcore.out) v(xdut.xcore.vbp) v(xdut.xcore.vbn) i(v.xstim.vibias) v(dvdd) v(avdd)
save v(xref.xcore.out) v(xref.xcore.vbp) v(xref.xcore.vbn) i(v.xref_stim.vibias)
tran 10n 8.2u
let half_dvdd = 0.5 * v(dvdd)[0]
let half_vdd = 0.5 * v(avdd)[0]

* conversion starts from the controller's first
meas tran t_first_rise when v(xdut.core_first)=$&half_dvdd rise=1
meas tran t_first_fall when v(xdut.core_first)=$&half_dvdd fall=1
let t_en_us = 2.1
let t_start1_us = 1e6 * (t_first_fall - 250n)

* The controller runs conversions back to back, so the next one starts 256 cycles later.
let t_start2_us = t_start1_us + 256 * 0.25
echo "t_en_us = $&t_en_us"
echo "t_start1_us = $&t_start1_us"
echo "t_start2_us = $&t_start2_us"

* Sample the reset level and the bias at the end of phase 1 of every wake-up cycle.
let cycle = 0
* first is high for the 20 wake-up cycles and cycle 0 of the first conversion
let cycles = floor((t_first_fall - t_first_rise) / 250n + 0.5)
while cycle < cycles
  let t_sample = t_first_rise + cycle * 250n + 110n
  let t_from = t_first_rise + cycle * 250n
  let t_to = t_from + 250n
  meas tran out_v find v(xdut.xcore.out) at=$&t_sample
  meas tran vbp_v find v(xdut.xcore.vbp) at=$&t_sample
  meas tran vbn_v find v(xdut.xcore.vbn) at=$&t_sample
  meas tran ibias_a avg i(v.xstim.vibias) from=$&t_from to=$&t_to
  let ibias_ua = 1e6 * ibias_a
  let t_us = 1e6 * t_sample
  echo "wake_sample $&t_us $&out_v $&ibias_ua $&vbp_v $&vbn_v"
  let cycle = cycle + 1
end

* final values from the reference in the same cycle as the last wake-up sample
let t_from = t_first_fall - 250n
let t_sample = t_from + 110n
let t_to = t_first_fall
meas tran final_out_v find v(xref.xcore.out) at=$&t_sample
meas tran final_vbp_v find v(xref.xcore.vbp) at=$&t_sample
meas tran final_vbn_v find v(xref.xcore.vbn) at=$&t_sample
meas tran final_ibias_a avg i(v.xref_stim.vibias) from=$&t_from to=$&t_to
let final_ibias_ua = 1e6 * final_ibias_a
echo "final_out_v = $&final_out_v"
echo "final_vbp_v = $&final_vbp_v"
echo "final_vbn_v = $&final_vbn_v"
echo "final_ibias_ua = $&final_ibias_ua"
rusage time
.endc
.end
