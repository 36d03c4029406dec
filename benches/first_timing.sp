first against phi1 with the routed controller's edges
.param vdd=1.8 dvdd=1.8
.include $ROOT/benches/frontend.spice

* Controller edges from the clock source, 50% point and whole ramp. benches/first_timing.py
* replaces this line with the routed controller's edges at the corner.
.param first_rise=2n first_fall=2n first_rise_ramp=0.1n first_fall_ramp=0.1n core_rise=1n core_ramp=0.15n

* supplies and analog levels
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvref vref 0 1.0
vvcm vcm 0 0.9
vvin vin_source 0 0.5
rvin vin_source vin 1k

* Timeline in 250 ns cycles: power-down in cycle 0, pd_n rises at the start of cycle 1, clk_core
* runs from cycle 2, first rises with the clock at the start of cycle 3 and falls at the start of
* cycle 4. The decision stays 0.
vclk_core clk_core_source 0 pulse(0 {dvdd} {500n + core_rise - core_ramp / 2} {core_ramp} {core_ramp}
+ {125n - core_ramp} 250n)
rclk_core clk_core_source clk_core_drive 200
xbuf_core_clk clk_core_drive 0 0 dvdd dvdd clk sky130_fd_sc_hd__buf_4
vpd pd_pwl 0 pwl(0 0 250n 0 251n {dvdd})
vfirst first_pwl 0 pwl(0 0
+ {750n + first_rise - first_rise_ramp / 2} 0 {750n + first_rise + first_rise_ramp / 2} {dvdd}
+ {1000n + first_fall - first_fall_ramp / 2} {dvdd} {1000n + first_fall + first_fall_ramp / 2} 0)
vdec dec_pwl 0 0
xdrive dvdd pd_n first dec pd_pwl first_pwl dec_pwl ft_frontend_drive

* device under test
xdut avdd 0 clk first dec pd_n phi1 phi1_b s1e s1e_b s2e s2e_b sh2e sh2e_b
+ sref sref_b sgnd shg shr shr_b srst srst_b clkc cmp ft_phases

* Its loads, as in the phase generator's bench
xboot avdd 0 vin csi phi1 phi1_b pd_n ft_bootstrap
xswitch avdd 0 vref vcm sum out csi cso chi cho
+ s1e s1e_b s2e s2e_b sh2e sh2e_b sref sref_b sgnd shg shr shr_b srst srst_b ft_refswitch
xcaps csi cso chi cho sum out 0 ft_caparray
xbias avdd 0 ibias pd_n vbn vbnc vbp vbpc ft_bias
xota avdd 0 vcm sum out vbn vbnc vbp vbpc pd_n ft_ota
iref mirror_gate 0 5u
xmirror_ref mirror_gate mirror_gate avdd avdd sky130_fd_pr__pfet_01v8
+ l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xmirror_out ibias mirror_gate avdd avdd sky130_fd_pr__pfet_01v8
+ l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xcomp avdd 0 out vcm clkc pd_n comparator_dec ft_comparator
xcmp_buf cmp 0 0 dvdd dvdd cmp_buf sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(avdd) v(dvdd) v(first) v(phi1)
tran 1n 1050n
let half = 0.5 * v(avdd)[0]
let dhalf = 0.5 * v(dvdd)[0]

* A failed measure keeps its last value, so start each time where the margin comes out hugely negative.
let first_rise_at = 1
let first_fall_at = 1
let phi1_after_rise = -1
let phi1_after_fall = -1
meas tran first_rise_at when v(first)=$&dhalf rise=1 from=740n
meas tran phi1_after_rise when v(phi1)=$&half rise=1 from=740n
meas tran first_fall_at when v(first)=$&dhalf fall=1 from=990n
meas tran phi1_after_fall when v(phi1)=$&half rise=1 from=990n

* times from the clock edge that moves first, to keep echo's digits for the sub-ns part
let first_rise_at_ns = 1e9 * first_rise_at - 750
let phi1_after_rise_ns = 1e9 * phi1_after_rise - 750
let first_fall_at_ns = 1e9 * first_fall_at - 1000
let phi1_after_fall_ns = 1e9 * phi1_after_fall - 1000
echo "first_rise_at_ns = $&first_rise_at_ns"
echo "phi1_after_rise_ns = $&phi1_after_rise_ns"
echo "first_fall_at_ns = $&first_fall_at_ns"
echo "phi1_after_fall_ns = $&phi1_after_fall_ns"
rusage time
.endc
.end
