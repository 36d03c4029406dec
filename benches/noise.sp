fluxtally noise estimate
.param vdd=1.8 dvdd=1.8

* ngspice has no periodic noise analysis, so the sampled noise is estimated from .noise of the
* OTA in unity feedback (its state while Ci is reset and close to it while Cs is on the summing
* node) and from kT/C of Cs, which is sampled twice every cycle.
vavdd avdd 0 {vdd}
vvcm vcm_source 0 dc 0.9 ac 1
rvcm vcm_source vcm 1k
vpd pd_source 0 {vdd}
rpd pd_source pd_n 1k

* bias mirror
vbias_supply bias_supply 0 {vdd}
ibias_ref mirror_gate 0 5u
xmirror_ref mirror_gate mirror_gate bias_supply bias_supply sky130_fd_pr__pfet_01v8
+ l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xmirror_out ibias mirror_gate avdd avdd sky130_fd_pr__pfet_01v8
+ l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1

xbias avdd 0 ibias pd_n vbn vbnc vbp vbpc ft_bias
xota avdd 0 vcm out out vbn vbnc vbp vbpc pd_n ft_ota
xcomp avdd 0 out vcm 0 pd_n dec ft_comparator

* kT/C of the 100 fF Cs at the corner's temperature, in volts
bktc ktc 0 v = sqrt(1.380649e-23 * (temper + 273.15) / 100f)
rktc ktc 0 1meg

.control
set num_threads=1
option klu=0
noise v(out) vvcm dec 20 1 1g
op
let ota_noise_uv = 1e6 * noise2.onoise_total
let ktc_uv = 1e6 * v(ktc)
let sample_noise_uv = sqrt(ota_noise_uv^2 + 2 * ktc_uv^2)
let conversion_noise_uv = sample_noise_uv / 16
echo "ota_noise_uv = $&ota_noise_uv"
echo "ktc_uv = $&ktc_uv"
echo "sample_noise_uv = $&sample_noise_uv"
echo "conversion_noise_uv = $&conversion_noise_uv"
.endc
.end
