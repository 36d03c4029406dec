* ft_ota input error against output, for the model

* The OTA drives its own inverting input through a swept source in the feedback path, so the
* output goes to vcm + vshift + e and the input error e = sum - vcm is read directly, including
* the offset and the gain at each output level.
vavdd avdd 0 {vdd}
vvcm vcm 0 0.9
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
xota avdd 0 vcm sum out vbn vbnc vbp vbpc pd_n ft_ota
vshift out sum 0

.control
set num_threads=1
option reltol=1e-6 vntol=1e-9 abstol=1e-15
dc vshift -0.5 0.5 0.025
let x = v(out) - 0.9
let e = v(sum) - 0.9
let index = 0
while index < length(x)
  let x_point = x[index]
  let e_point = e[index]
  echo "curve $&x_point $&e_point"
  let index = index + 1
end
.endc
.end
