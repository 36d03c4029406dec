ft_ota open-loop gain and output range
.param vdd=1.8 dvdd=1.8

* ft_bias drives the OTA and the comparator loads it, as in the core
.include $ROOT/build/netlist/ft_bias.spice
.include $ROOT/build/netlist/ft_comparator.spice

* supplies and the common mode
vavdd avdd 0 {vdd}
vvcm vcm 0 0.9

* bias mirror as in the stimulus, with its reference branch on a supply of its own
vbias_supply bias_supply 0 {vdd}
ibias_ref mirror_gate 0 5u
xmirror_ref mirror_gate mirror_gate bias_supply bias_supply sky130_fd_pr__pfet_01v8
+ l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xmirror_out ibias mirror_gate avdd avdd sky130_fd_pr__pfet_01v8
+ l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1

* power-down released, comparator clock held low, each through 1 kOhm
vpd pd_source 0 {dvdd}
rpd pd_source pd_n 1k
vclk clk_source 0 0
rclk clk_source clk 1k

* inputs through 1 kOhm: inp on vcm, inn swept about it
rinp vcm inp 1k
vsweep sweep 0 0.9
rinn sweep sum 1k

* OTA loaded by Ci (ten array units) and the comparator input
xbias avdd 0 ibias pd_n vbn vbnc vbp vbpc ft_bias
xdut avdd 0 inp sum out vbn vbnc vbp vbpc pd_n ft_ota
xci sum out sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=10
xcomp avdd 0 out vcm clk pd_n dec ft_comparator

* The gain is read as the slope between sweep points 4 uV apart, where the output moves by
* a few millivolts, so the node tolerance is held at 1e-5. At 5e-6, or with 1 uV steps, the
* figures at ss_cold moved by under 0.1 mV and 0.001 dB.
.options reltol=1e-5

.control
set num_threads=1
save v(out)

* Find the input that puts the output near vcm. ngspice falls back to gmin stepping at
* almost every point of a DC sweep of this circuit, about 20 ms a point, so both sweeps
* together keep to about 500 points.
dc vsweep 0.85 0.95 1m
let crossing = -1
meas dc crossing when v(out)=0.9 fall=1
if crossing < 0
  echo "error: output never crosses 0.9 V, no figures"
  quit 1
end

* Sweep 0.8 mV either side of it in 4 uV steps. Variables, unlike vectors, outlive the plot.
let start = crossing - 0.8m
let stop = crossing + 0.8m
set start = "$&start"
set stop = "$&stop"
set step = 4u
dc vsweep $start $stop $step
let vout = v(out)
let gain_db = db(abs(deriv(v(out))))
let n = length(vout)
if n < 400
  echo "error: fine sweep stopped early, no figures"
  quit 1
end

* gain where the output crosses vcm
let mid = -1
let k = 1
while k < n
  if vout[k - 1] >= 0.9
    if vout[k] < 0.9
      let mid = k
      break
    end
  end
  let k = k + 1
end
if mid < 0
  echo "error: output does not cross vcm in the fine sweep, no figures"
  quit 1
end
let gain_at_vcm = gain_db[mid]
let frac = (vout[mid - 1] - 0.9) / (vout[mid - 1] - vout[mid])
let offset_mv = 1000 * ($start + (mid - 1 + frac) * $step - 0.9)
echo "gain_db = $&gain_at_vcm"
echo "input_offset_mv = $&offset_mv"

* The output range is where the small-signal gain stays at 60 dB or more, walking out from
* vcm and interpolating at each edge. A walk that reaches the end of the sweep has found no
* edge.
let floor_db = 60
let k = mid
while k > 0
  if gain_db[k] < floor_db
    break
  end
  let k = k - 1
end
if k = 0
  echo "error: gain still above the floor at the sweep start, no figures"
  quit 1
end
let frac = (gain_db[k + 1] - floor_db) / (gain_db[k + 1] - gain_db[k])
let out_high_v = vout[k + 1] + frac * (vout[k] - vout[k + 1])
let k = mid
while k < n - 1
  if gain_db[k] < floor_db
    break
  end
  let k = k + 1
end
if k = n - 1
  echo "error: gain still above the floor at the sweep end, no figures"
  quit 1
end
let frac = (gain_db[k - 1] - floor_db) / (gain_db[k - 1] - gain_db[k])
let out_low_v = vout[k - 1] + frac * (vout[k] - vout[k - 1])
echo "out_high_v = $&out_high_v"
echo "out_low_v = $&out_low_v"
rusage time
.endc
.end
