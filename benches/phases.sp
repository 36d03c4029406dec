ft_phases edges and decode
.param vdd=1.8 dvdd=1.8
.include $ROOT/benches/frontend.spice

* supplies and analog levels
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvref vref 0 1.0
vvcm vcm 0 0.9
vvin vin_source 0 0.5
rvin vin_source vin 1k

* clock through a standard-cell buffer
vclk_source clk_source 0 pulse(0 {dvdd} 0 1n 1n 124n 250n)
rclk clk_source clk_drive 200
xclk_buf clk_drive 0 0 dvdd dvdd clk sky130_fd_sc_hd__clkbuf_4

* Timeline in 250 ns cycles: power-down in cycle 0, pd_n and first rise with the clock at the
* start of cycle 1, first falls at the start of cycle 3 and is high again in cycle 6. Each
* decision changes in the phase 2 before the cycle that latches it, so a latch that does not
* hold shows up in that phase 2. Power-down returns in the middle of phase 1 of cycle 8.
* Decisions of cycles 1 to 7: 1 0 1 0 1 1 0.
vpd pd_pwl 0 pwl(0 0 250n 0 251n {dvdd} 2060n {dvdd} 2061n 0)
vfirst first_pwl 0 pwl(0 0 250n 0 251n {dvdd} 750n {dvdd} 751n 0 1500n 0 1501n {dvdd} 1750n {dvdd} 1751n 0)
vdec dec_pwl 0 pwl(0 0 190n 0 191n {dvdd} 440n {dvdd} 441n 0 690n 0 691n {dvdd} 940n {dvdd} 941n 0
+ 1190n 0 1191n {dvdd} 1690n {dvdd} 1691n 0)
xdrive dvdd pd_n first dec pd_pwl first_pwl dec_pwl ft_frontend_drive

* device under test
xdut avdd 0 clk first dec pd_n phi1 phi1_b s1e s1e_b s2e s2e_b sh2e sh2e_b
+ sref sref_b sgnd shg shr shr_b srst srst_b clkc cmp ft_phases

* Its loads: the bootstrapped switch, the plate switches on the capacitor array and the
* integrator, the comparator clock and the controller's input buffer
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
save i(vavdd) v(avdd) v(phi1) v(phi1_b) v(s1e) v(s1e_b) v(s2e) v(s2e_b) v(sh2e) v(sh2e_b) v(sref) v(sref_b)
+ v(sgnd) v(shg) v(shr) v(shr_b) v(srst) v(srst_b) v(clkc) v(cmp)
tran 2n 2.25u
let vdd_v = v(avdd)[0]
let half = 0.5 * vdd_v

* conduction of each switch control, where either device of a gate conducts
let on_phi1 = 0.5 * (v(phi1) + vdd_v - v(phi1_b) + abs(v(phi1) - vdd_v + v(phi1_b)))
let on_s1e = 0.5 * (v(s1e) + vdd_v - v(s1e_b) + abs(v(s1e) - vdd_v + v(s1e_b)))
let on_srst = 0.5 * (v(srst) + vdd_v - v(srst_b) + abs(v(srst) - vdd_v + v(srst_b)))
let on_s2e = 0.5 * (v(s2e) + vdd_v - v(s2e_b) + abs(v(s2e) - vdd_v + v(s2e_b)))
let on_sh2e = 0.5 * (v(sh2e) + vdd_v - v(sh2e_b) + abs(v(sh2e) - vdd_v + v(sh2e_b)))
let on_sref = 0.5 * (v(sref) + vdd_v - v(sref_b) + abs(v(sref) - vdd_v + v(sref_b)))
let on_shr = 0.5 * (v(shr) + vdd_v - v(shr_b) + abs(v(shr) - vdd_v + v(shr_b)))

* any phase 1 and any phase 2 control on
let early1 = 0.5 * (on_s1e + on_srst + abs(on_s1e - on_srst))
let phase1 = 0.5 * (early1 + on_phi1 + abs(early1 - on_phi1))
let phase1 = 0.5 * (phase1 + v(shg) + abs(phase1 - v(shg)))
let early2 = 0.5 * (on_s2e + on_sh2e + abs(on_s2e - on_sh2e))
let late2 = 0.5 * (on_sref + v(sgnd) + abs(on_sref - v(sgnd)))
let late2 = 0.5 * (late2 + on_shr + abs(late2 - on_shr))
let phase2 = 0.5 * (early2 + late2 + abs(early2 - late2))

* The first device of a late gate to turn off starts its opening, so take the lower side.
let off_phi1 = 0.5 * (v(phi1) + vdd_v - v(phi1_b) - abs(v(phi1) - vdd_v + v(phi1_b)))
let off_sref = 0.5 * (v(sref) + vdd_v - v(sref_b) - abs(v(sref) - vdd_v + v(sref_b)))
let off_shr = 0.5 * (v(shr) + vdd_v - v(shr_b) - abs(v(shr) - vdd_v + v(shr_b)))
let plate2 = 0.5 * (off_sref + v(sgnd) + abs(off_sref - v(sgnd)))

* gaps, widths, early leads and skews over cycles 2 to 7
compose first_pattern values 0 1 1 0 0 0 1 0
compose dec_pattern values 0 1 0 1 0 1 1 0
let gap12_min = 1
let gap21_min = 1
let width_late_min = 1
let width_early_min = 1
let lead1_min = 1
let lead2_min = 1
let skew_max = 0
let cycle = 2
while cycle < 8
  let start = 250n * cycle

  * A failed measure keeps its last value, so start every edge at a time that makes any
  * difference taken from it negative, or any skew huge.
  let t1r = 1
  let t1f = 1
  let t2f = 1
  let phi1_r = 1
  let s1e_r = 1
  let s2e_r = 1
  let p2_r = 1
  let e1_f = 1
  let e2_f = 1
  let t2r = -1
  let t1n = -1
  let phi1_f = -1
  let s1e_f = -1
  let s2e_f = -1
  let p2_f = -1
  let o1_f = -1
  let shr_f = -1
  meas tran t1r when phase1=$&half rise=1 from=$&start
  meas tran t1f when phase1=$&half fall=1 from=t1r
  meas tran t2r when phase2=$&half rise=1 from=t1f
  meas tran t2f when phase2=$&half fall=1 from=t2r
  meas tran t1n when phase1=$&half rise=1 from=t2f
  let gap12_min = min(gap12_min, t2r - t1f)
  let gap21_min = min(gap21_min, t1n - t2f)

  meas tran phi1_r when v(phi1)=$&half rise=1 from=$&start
  meas tran phi1_f when v(phi1)=$&half fall=1 from=phi1_r
  meas tran s1e_r when v(s1e)=$&half rise=1 from=$&start
  meas tran s1e_f when v(s1e)=$&half fall=1 from=s1e_r
  meas tran e1_f when early1=$&half fall=1 from=s1e_r
  meas tran o1_f when off_phi1=$&half fall=1 from=s1e_r
  meas tran s2e_r when v(s2e)=$&half rise=1 from=t1f
  meas tran s2e_f when v(s2e)=$&half fall=1 from=s2e_r
  meas tran e2_f when early2=$&half fall=1 from=s2e_r
  meas tran p2_r when plate2=$&half rise=1 from=t1f
  meas tran p2_f when plate2=$&half fall=1 from=p2_r
  let width_late_min = min(width_late_min, min(phi1_f - phi1_r, p2_f - p2_r))
  let width_early_min = min(width_early_min, min(s1e_f - s1e_r, s2e_f - s2e_r))
  let lead1_min = min(lead1_min, o1_f - e1_f)
  let lead2_min = min(lead2_min, p2_f - e2_f)

  * the half-step reference switch opens after the early phase in cycle 0 only
  let F = first_pattern[cycle]
  let D = dec_pattern[cycle]
  if F > 0.5
    meas tran shr_f when off_shr=$&half fall=1 from=s2e_r
    let lead2_min = min(lead2_min, shr_f - e2_f)
  end

  * skew of every complementary pair that switches in this cycle
  set pairs1 = ( phi1 s1e )
  set pairs2 = ( s2e )
  if F > 0.5
    set pairs1 = ( $pairs1 srst )
    set pairs2 = ( $pairs2 sh2e shr )
  end
  if D > 0.5
    if F < 0.5
      set pairs2 = ( $pairs2 sref )
    end
  end
  let t1_from = start - 5n
  let t1_to = start + 100n
  let t2_from = start + 120n
  let t2_to = start + 230n
  foreach pair $pairs1
    let x_r = -1
    let x_f = -1
    let xb_f = 1
    let xb_r = 1
    meas tran x_r when v($pair)=$&half rise=1 from=$&t1_from
    meas tran xb_f when v($pair[0]_b)=$&half fall=1 from=$&t1_from
    meas tran x_f when v($pair)=$&half fall=1 from=$&t1_to
    meas tran xb_r when v($pair[0]_b)=$&half rise=1 from=$&t1_to
    let skew_max = max(skew_max, max(abs(x_r - xb_f), abs(x_f - xb_r)))
  end
  foreach pair $pairs2
    let x_r = -1
    let x_f = -1
    let xb_f = 1
    let xb_r = 1
    meas tran x_r when v($pair)=$&half rise=1 from=$&t2_from
    meas tran xb_f when v($pair[0]_b)=$&half fall=1 from=$&t2_from
    meas tran x_f when v($pair)=$&half fall=1 from=$&t2_to
    meas tran xb_r when v($pair[0]_b)=$&half rise=1 from=$&t2_to
    let skew_max = max(skew_max, max(abs(x_r - xb_f), abs(x_f - xb_r)))
  end
  let cycle = cycle + 1
end

* Decode check at the middle of each phase of cycles 1 to 7 and in power-down. Each name in a
* list must be high, or low, at the given time.
let decode_errors = 0
let cycle = 1
while cycle < 8
  let F = first_pattern[cycle]
  let D = dec_pattern[cycle]
  let t_phase1 = 250n * cycle + 90n
  let t_phase2 = 250n * cycle + 215n

  set high = ( phi1 s1e shg clkc s2e_b sh2e_b sref_b shr_b )
  set low = ( phi1_b s1e_b s2e sh2e sref sgnd shr )
  if F > 0.5
    set high = ( $high srst )
    set low = ( $low srst_b )
  else
    set high = ( $high srst_b )
    set low = ( $low srst )
  end
  if D > 0.5
    set high = ( $high cmp )
  else
    set low = ( $low cmp )
  end
  foreach name $high
    meas tran level find v($name) at=$&t_phase1
    if level < half
      let decode_errors = decode_errors + 1
      echo "decode: $name low in phase 1 of cycle $&cycle"
    end
  end
  foreach name $low
    meas tran level find v($name) at=$&t_phase1
    if level > half
      let decode_errors = decode_errors + 1
      echo "decode: $name high in phase 1 of cycle $&cycle"
    end
  end

  set high = ( phi1_b s1e_b srst_b s2e )
  set low = ( phi1 s1e srst shg clkc s2e_b )
  if F > 0.5
    set high = ( $high sh2e shr sgnd sref_b )
    set low = ( $low sh2e_b shr_b sref )
  else
    set high = ( $high sh2e_b shr_b )
    set low = ( $low sh2e shr )
    if D > 0.5
      set high = ( $high sref )
      set low = ( $low sref_b sgnd )
    else
      set high = ( $high sref_b sgnd )
      set low = ( $low sref )
    end
  end
  if D > 0.5
    set high = ( $high cmp )
  else
    set low = ( $low cmp )
  end
  foreach name $high
    meas tran level find v($name) at=$&t_phase2
    if level < half
      let decode_errors = decode_errors + 1
      echo "decode: $name low in phase 2 of cycle $&cycle"
    end
  end
  foreach name $low
    meas tran level find v($name) at=$&t_phase2
    if level > half
      let decode_errors = decode_errors + 1
      echo "decode: $name high in phase 2 of cycle $&cycle"
    end
  end
  let cycle = cycle + 1
end

* parked states before wake-up and after power-down
foreach when 200n 2240n
  foreach name phi1_b s1e_b s2e_b sh2e_b sref_b shr_b srst_b sgnd shg
    meas tran level find v($name) at=$when
    if level < half
      let decode_errors = decode_errors + 1
      echo "decode: $name low in power-down at $when"
    end
  end
  foreach name phi1 s1e s2e sh2e sref shr srst clkc cmp
    meas tran level find v($name) at=$when
    if level > half
      let decode_errors = decode_errors + 1
      echo "decode: $name high in power-down at $when"
    end
  end
end

* avdd current of the block and its loads, running and in power-down
meas tran i_run avg i(vavdd) from=500n to=2000n
meas tran i_down avg i(vavdd) from=2150n to=2250n
let iavdd_run_ua = -1e6 * i_run
let iavdd_down_na = -1e9 * i_down

let gap12_min_ns = 1e9 * gap12_min
let gap21_min_ns = 1e9 * gap21_min
let gap_min_ns = min(gap12_min_ns, gap21_min_ns)
let width_late_min_ns = 1e9 * width_late_min
let width_early_min_ns = 1e9 * width_early_min
let width_min_ns = min(width_late_min_ns, width_early_min_ns)
let lead1_min_ns = 1e9 * lead1_min
let lead2_min_ns = 1e9 * lead2_min
let early_lead_min_ns = min(lead1_min_ns, lead2_min_ns)
let skew_max_ns = 1e9 * skew_max
echo "gap_min_ns = $&gap_min_ns"
echo "gap12_min_ns = $&gap12_min_ns"
echo "gap21_min_ns = $&gap21_min_ns"
echo "width_min_ns = $&width_min_ns"
echo "width_late_min_ns = $&width_late_min_ns"
echo "width_early_min_ns = $&width_early_min_ns"
echo "early_lead_min_ns = $&early_lead_min_ns"
echo "lead1_min_ns = $&lead1_min_ns"
echo "lead2_min_ns = $&lead2_min_ns"
echo "skew_max_ns = $&skew_max_ns"
echo "decode_errors = $&decode_errors"
echo "iavdd_run_ua = $&iavdd_run_ua"
echo "iavdd_down_na = $&iavdd_down_na"
rusage time tranpoints traniter
.endc
.end
