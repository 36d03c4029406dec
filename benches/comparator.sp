ft_comparator decision time at 1 mV
.param vdd=1.8 dvdd=1.8
.param overdrive=1m

* Supplies and inputs: inn on vcm, inp 1 mV above and below it in turn. Each input sees 1 kOhm
* and about 0.5 pF of MIM, as the OTA output and the vcm line do, so that the kickback of the
* latch settles alike on both.
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 1k
xcvcm vcm 0 sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1
vin_source inp_source 0 pwl(0 {0.9 - overdrive} 490n {0.9 - overdrive} 500n {0.9 + overdrive}
+ 990n {0.9 + overdrive} 1000n {0.9 - overdrive} 1490n {0.9 - overdrive} 1500n {0.9 + overdrive}
+ 1990n {0.9 + overdrive} 2000n {0.9 - overdrive})
rin inp_source inp 1k
xcin inp 0 sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1

* clock and power-down through standard-cell buffers
vclk_source clk_source 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)
rclk clk_source clk_drive 200
xclk clk_drive 0 0 avdd avdd clk sky130_fd_sc_hd__buf_2
vpd pd_source 0 {vdd}
rpd pd_source pd_n 1k

* comparator loaded by a standard-cell input, as the phase generator's latch loads it
xdut avdd 0 inp vcm clk pd_n dec ft_comparator
xload dec 0 0 avdd avdd dec_load sky130_fd_sc_hd__buf_2

* The node tolerance is held at 1e-5, which is 9 uV at the 0.9 V inputs. With the default of
* 1e-3 the regeneration is taken in steps of about 50 ps, and their error outweighs a 1 mV input.
.option reltol=1e-5

.control
set num_threads=1
save v(clk) v(dec) v(inp) v(avdd)
tran 0.2n 2.35u
let half_vdd = 0.5 * v(avdd)[0]

* A failed measure keeps its last value, so every one starts at -1 and is checked.
let dec1_v = -1
let dec2_v = -1
let dec3_v = -1
let dec4_v = -1
let t_clk1 = -1
let t_clk2 = -1
let t_clk3 = -1
let t_clk4 = -1
let t_dec1 = -1
let t_dec2 = -1
let t_dec3 = -1
let t_dec4 = -1

* The decision at 250 ns presets the latch. Read the next four 20 ns after their clock edges,
* 1 when inp is above inn.
meas tran dec1_v find v(dec) at=770n
meas tran dec2_v find v(dec) at=1270n
meas tran dec3_v find v(dec) at=1770n
meas tran dec4_v find v(dec) at=2270n
if dec1_v = -1 or dec2_v = -1 or dec3_v = -1 or dec4_v = -1
  echo "error: decision measure failed, no figures"
  quit 1
end
let decision_errors = 0
if dec1_v < half_vdd
  let decision_errors = decision_errors + 1
end
if dec2_v > half_vdd
  let decision_errors = decision_errors + 1
end
if dec3_v < half_vdd
  let decision_errors = decision_errors + 1
end
if dec4_v > half_vdd
  let decision_errors = decision_errors + 1
end

* clock edge to output, slowest of the four decisions
meas tran t_clk1 when v(clk)=$&half_vdd rise=2
meas tran t_clk2 when v(clk)=$&half_vdd rise=3
meas tran t_clk3 when v(clk)=$&half_vdd rise=4
meas tran t_clk4 when v(clk)=$&half_vdd rise=5
meas tran t_dec1 when v(dec)=$&half_vdd rise=1 from=700n
meas tran t_dec2 when v(dec)=$&half_vdd fall=1 from=1200n
meas tran t_dec3 when v(dec)=$&half_vdd rise=1 from=1700n
meas tran t_dec4 when v(dec)=$&half_vdd fall=1 from=2200n
if t_clk1 = -1 or t_clk2 = -1 or t_clk3 = -1 or t_clk4 = -1
  echo "error: clock edge not found, no figures"
  quit 1
end
if t_dec1 = -1 or t_dec2 = -1 or t_dec3 = -1 or t_dec4 = -1
  echo "error: a decision edge was not found, no figures"
  quit 1
end
let decide1_ns = 1e9 * (t_dec1 - t_clk1)
let decide2_ns = 1e9 * (t_dec2 - t_clk2)
let decide3_ns = 1e9 * (t_dec3 - t_clk3)
let decide4_ns = 1e9 * (t_dec4 - t_clk4)
let decide_ns = decide1_ns
if decide2_ns > decide_ns
  let decide_ns = decide2_ns
end
if decide3_ns > decide_ns
  let decide_ns = decide3_ns
end
if decide4_ns > decide_ns
  let decide_ns = decide4_ns
end
echo "decision_errors = $&decision_errors"
echo "decide1_ns = $&decide1_ns"
echo "decide2_ns = $&decide2_ns"
echo "decide3_ns = $&decide3_ns"
echo "decide4_ns = $&decide4_ns"
echo "decide_ns = $&decide_ns"
rusage time
.endc
.end
