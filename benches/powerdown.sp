fluxtally powerdown
.param vdd=1.8 dvdd=1.8 vin=0.5 vref=1.0
.include $ROOT/spice/ft_core.spice
.include $ROOT/spice/fluxtally.spice
.include $ROOT/benches/stimulus.spice

* en rises at 2.1 us and falls at 10.1 us, inside the first conversion; the clock keeps running.
xdut avdd 0 dvdd 0 vin vref vcm ibias clk rst_n en
+ code7 code6 code5 code4 code3 code2 code1 code0 drdy fluxtally
xstim avdd dvdd vin vref vcm ibias clk rst_n en_unused ft_stimulus vin={vin} vref={vref}
ven en_source 0 pwl(0 0 2.1u 0 2.102u {dvdd} 10.1u {dvdd} 10.102u 0)
ren en_source en 1k

.control
set num_threads=1
save i(v.xstim.vavdd) v(xdut.core_pd_n) v(dvdd) v(avdd)
tran 10n 16u
let half_dvdd = 0.5 * v(dvdd)[0]
let half_vdd = 0.5 * v(avdd)[0]

* power-down current before wake-up and after power-down
meas tran before avg i(v.xstim.vavdd) from=0.5u to=2.0u
meas tran after avg i(v.xstim.vavdd) from=12u to=16u
meas tran running avg i(v.xstim.vavdd) from=8u to=10u
let before_ua = -1e6 * before
let after_ua = -1e6 * after
let running_ua = -1e6 * running
let iavdd_ua = before_ua
if after_ua > before_ua
  let iavdd_ua = after_ua
end
echo "before_ua = $&before_ua"
echo "after_ua = $&after_ua"
echo "running_ua = $&running_ua"
echo "iavdd_ua = $&iavdd_ua"
rusage time
.endc
.end
