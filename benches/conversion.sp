fluxtally conversion
.param vdd=1.8 dvdd=1.8 vin=0.5 vref=1.0
.include $ROOT/spice/ft_core.spice
.include $ROOT/spice/fluxtally.spice
.include $ROOT/benches/stimulus.spice

xdut avdd 0 dvdd 0 vin vref vcm ibias clk rst_n en
+ code7 code6 code5 code4 code3 code2 code1 code0 drdy fluxtally
xstim avdd dvdd vin vref vcm ibias clk rst_n en ft_stimulus vin={vin} vref={vref} ten=2u

.control
set num_threads=1
save v(vref) v(xstim.vin_source) v(drdy) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) i(v.xstim.vavdd) v(dvdd) v(avdd)
* waveforms that post.py reads from conversion.raw: phases, bootstrapped gate, integrator, decision
save v(xdut.core_first) v(xdut.core_clk) v(xdut.core_cmp) v(xdut.xcore.phi1) v(xdut.xcore.s1e) v(xdut.xcore.s2e) v(xdut.xcore.sh2e) v(xdut.xcore.xboot.gate) v(xdut.xcore.csi) v(xdut.xcore.out)
tran 10n 72.5u
write conversion.raw
let half_dvdd = 0.5 * v(dvdd)[0]
let half_vdd = 0.5 * v(avdd)[0]

* first code after wake-up
meas tran t_drdy when v(drdy)=$&half_dvdd rise=1
if t_drdy > 0
  let t_read = t_drdy + 100n
  meas tran bit0_v find v(code0) at=$&t_read
  meas tran bit1_v find v(code1) at=$&t_read
  meas tran bit2_v find v(code2) at=$&t_read
  meas tran bit3_v find v(code3) at=$&t_read
  meas tran bit4_v find v(code4) at=$&t_read
  meas tran bit5_v find v(code5) at=$&t_read
  meas tran bit6_v find v(code6) at=$&t_read
  meas tran bit7_v find v(code7) at=$&t_read

  * average avdd current over the conversion that ended at drdy
  let t_start = t_drdy - 64u
  meas tran iavdd avg i(v.xstim.vavdd) from=$&t_start to=$&t_drdy
  let iavdd_ua = -1e6 * iavdd
  let t_drdy_us = 1e6 * t_drdy
  let dvdd_v = v(dvdd)[0]
  let vin_v = v(xstim.vin_source)[0]
  let vref_v = v(vref)[0]
  echo "dvdd_v = $&dvdd_v"
  echo "vin_v = $&vin_v"
  echo "vref_v = $&vref_v"
  echo "t_drdy_us = $&t_drdy_us"
  echo "bit0_v = $&bit0_v"
  echo "bit1_v = $&bit1_v"
  echo "bit2_v = $&bit2_v"
  echo "bit3_v = $&bit3_v"
  echo "bit4_v = $&bit4_v"
  echo "bit5_v = $&bit5_v"
  echo "bit6_v = $&bit6_v"
  echo "bit7_v = $&bit7_v"
  echo "iavdd_ua = $&iavdd_ua"
else
  echo "no drdy within the run"
end
rusage time
.endc
.end
