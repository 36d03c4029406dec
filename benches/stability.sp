OTA loop stability in the hold, integrate and reset configurations
.param vdd=1.8

* Bias, OTA, capacitor array, switches and comparator of one configuration. The Tian probe
* (vinj, iinj) sits between the OTA output o and the loop node out. The switch controls are
* static levels on avdd or avss, in the port order of ft_refswitch.
* The 1 GOhm resistor across Ci stands for the charge left by the last reset: it only sets the
* operating point and acts below 1 kHz, far under the crossover.
.subckt bench_loop avdd avss vcm vref pd_n sum out
+ s1e s1e_b s2e s2e_b sh2e sh2e_b sref sref_b sgnd shg shr shr_b srst srst_b
iref nr avss 5u
xmr nr nr avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xmo ibias nr avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xbias avdd avss ibias pd_n vbn vbnc vbp vbpc ft_bias
xota avdd avss vcm sum o vbn vbnc vbp vbpc pd_n ft_ota
vinj o out dc 0 ac 0
iinj avss o dc 0 ac 0
rdc sum out 1g
xcaps csi cso chi cho sum out avss ft_caparray
xswitch avdd avss vref vcm sum out csi cso chi cho
+ s1e s1e_b s2e s2e_b sh2e sh2e_b sref sref_b sgnd shg shr shr_b srst srst_b ft_refswitch
xcomp avdd avss out vcm avss pd_n dec ft_comparator

.ends

* Supplies and references
vdd avdd 0 {vdd}
vss avss 0 0
vcm vcm 0 0.9
vref vref 0 1.0
vpd pd_src 0 {vdd}
rpd pd_src pd_n 1k

* Hold: phase 1 outside cycle 0, output plates on vcm, input plates on avss, Ci open
xhold avdd avss vcm vref pd_n sum_h out_h avdd avss avss avdd avss avdd avss avdd avdd avdd avss avdd avss avdd
+ bench_loop

* Integrate: phase 2 of cycle 0, Cs and Ch on the summing node with their input plates on vref
xint avdd avss vcm vref pd_n sum_i out_i  avss avdd avdd avss avdd avss avdd avss avss avss avdd avss avss avdd
+ bench_loop

* Reset: phase 1 of cycle 0, T-switch closed, Ci shorted, beta = 1
xrst avdd avss vcm vref pd_n sum_r out_r  avdd avss avss avdd avss avdd avss avdd avdd avdd avss avdd avdd avss
+ bench_loop

.control
set num_threads=1
save all

* Run the voltage and the current injection
alter @v.xhold.vinj[acmag]=1
alter @v.xint.vinj[acmag]=1
alter @v.xrst.vinj[acmag]=1
ac dec 50 1 10g
alter @v.xhold.vinj[acmag]=0
alter @v.xint.vinj[acmag]=0
alter @v.xrst.vinj[acmag]=0
alter @i.xhold.iinj[acmag]=1
alter @i.xint.iinj[acmag]=1
alter @i.xrst.iinj[acmag]=1
ac dec 50 1 10g

* Form the loop gain of each configuration (Tian)
let freq = real(ac2.frequency)
let a1 = ac1.v(xhold.o)
let b1 = ac1.i(v.xhold.vinj)
let a2 = ac2.v(xhold.o)
let b2 = ac2.i(v.xhold.vinj)
let t_hold = -1/(1-1/(2*(b1*a2-a1*b2)+a1+b2))
let a1 = ac1.v(xint.o)
let b1 = ac1.i(v.xint.vinj)
let a2 = ac2.v(xint.o)
let b2 = ac2.i(v.xint.vinj)
let t_integrate = -1/(1-1/(2*(b1*a2-a1*b2)+a1+b2))
let a1 = ac1.v(xrst.o)
let b1 = ac1.i(v.xrst.vinj)
let a2 = ac2.v(xrst.o)
let b2 = ac2.i(v.xrst.vinj)
let t_reset = -1/(1-1/(2*(b1*a2-a1*b2)+a1+b2))

* Find every downward unity-gain crossing and keep the worst margin
let pm_worst = 999
let ugf_worst = 1e30
foreach config hold integrate reset
  let tdb = db(t_{$config})
  let tph = 180/pi*cph(t_{$config})
  let tph = tph - 360*floor((tph[0]+180)/360)
  let n = length(tdb)
  let k = 1
  let pm = 999
  let ugf = 1e30
  let found = 0
  while k < n
    if tdb[k-1] >= 0
      if tdb[k] < 0
        let frac = tdb[k-1]/(tdb[k-1]-tdb[k])
        let phc = tph[k-1]+frac*(tph[k]-tph[k-1])
        let fc = freq[k-1]*(freq[k]/freq[k-1])^frac
        if 180+phc < pm
          let pm = 180+phc
        end
        if fc < ugf
          let ugf = fc
        end
        let found = 1
      end
    end
    let k = k+1
  end
  if found = 0
    let pm = -999
    let ugf = 0
  end
  if tdb[0] < 0
    let pm = -999
    let ugf = 0
  end
  let ugf_config = ugf/1e6
  echo "pm_{$config}_deg = $&pm"
  echo "ugf_{$config}_mhz = $&ugf_config"
  if pm < pm_worst
    let pm_worst = pm
  end
  if ugf < ugf_worst
    let ugf_worst = ugf
  end
end
let ugf_mhz = ugf_worst/1e6
let gdc = db(t_hold)
let dc_gain = gdc[0]
if pm_worst = -999
  let dc_gain = -999
end
echo "phase_margin_deg = $&pm_worst"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $&dc_gain"
rusage time
.endc
.end
