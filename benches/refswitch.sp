ft_refswitch on-resistance and summing-node leakage

.param vdd=1.8

* supplies and bench levels
vavdd avdd 0 {vdd}
vavss avss 0 0
vflag flag 0 1
vlevel level 0 0.9
vcm cm 0 0.9
vref ref 0 1.0
vmid plate 0 0.5

* control levels through 200 ohm
vhi hi_d 0 {vdd}
rhi hi_d hi 200
vlo lo_d 0 0
rlo lo_d lo 200

* Each on-resistance instance turns on one path. Its test pin is driven
* 5 mV above the level through its own ammeter, and every other analog pin
* sits on the level, so no other switch carries current.
*                  avdd avss vref  vcm   sum   out   csi   cso   chi   cho   s1e s1e_b s2e s2e_b sh2e sh2e_b sref sref_b sgnd shg shr shr_b srst srst_b
vt1 t1 level 5m
x1 avdd avss level level level level level t1    level level hi  lo    lo  hi    lo   hi     lo   hi     lo   lo  lo  hi    lo   hi ft_refswitch
vt2 t2 level 5m
x2 avdd avss level level level level level level level t2    hi  lo    lo  hi    lo   hi     lo   hi     lo   lo  lo  hi    lo   hi ft_refswitch
vt3 t3 level 5m
x3 avdd avss level level level level level t3    level level lo  hi    hi  lo    lo   hi     lo   hi     lo   lo  lo  hi    lo   hi ft_refswitch
vt4 t4 level 5m
x4 avdd avss level level level level level level level t4    lo  hi    lo  hi    hi   lo     lo   hi     lo   lo  lo  hi    lo   hi ft_refswitch
vt5 t5 level 5m
x5 avdd avss level level level level t5    level level level lo  hi    lo  hi    lo   hi     hi   lo     lo   lo  lo  hi    lo   hi ft_refswitch
vt6 t6 level 5m
x6 avdd avss level level level level level level t6    level lo  hi    lo  hi    lo   hi     lo   hi     lo   lo  hi  lo    lo   hi ft_refswitch
vt7 t7 level 5m
x7 avdd avss level level level t7    level level level level lo  hi    lo  hi    lo   hi     lo   hi     lo   lo  lo  hi    hi   lo ft_refswitch

* grounded switches at 0 V
vt8 t8 avss 5m
x8 avdd avss avss  avss  avss  avss  t8    avss  avss  avss  lo  hi    lo  hi    lo   hi     lo   hi     hi   lo  lo  hi    lo   hi ft_refswitch
vt9 t9 avss 5m
x9 avdd avss avss  avss  avss  avss  avss  avss  t9    avss  lo  hi    lo  hi    lo   hi     lo   hi     lo   hi  lo  hi    lo   hi ft_refswitch

* Leakage instances hold every control off, sum on 0.9 V through an ammeter
* as the OTA would, cso and cho on vcm, and out at either end of its range.
vout_lo olo 0 0.70
vleak_lo sumlo cm 0
x10 avdd avss ref cm sumlo olo plate cm plate cm lo hi lo hi lo hi lo hi lo lo lo hi lo hi ft_refswitch
vout_hi ohi 0 1.10
vleak_hi sumhi cm 0
x11 avdd avss ref cm sumhi ohi plate cm plate cm lo hi lo hi lo hi lo hi lo lo lo hi lo hi ft_refswitch

* Power-down instance: sgnd, shg and srst_b high, every other control off,
* cso and cho left floating. The vref ammeter reads what the reference must
* supply through the off SREF and SHR gates into csi and chi on avss.
vpd_ref refpd ref 0
x12 avdd avss refpd cm cm cm pdcsi pdcso pdchi pdcho lo hi lo hi lo hi lo hi hi hi lo hi lo hi ft_refswitch

.control
set num_threads=1
let ok = 0
dc vlevel 0.9 1.0 0.1
let ok = v(flag)[0]
if ok < 0.5
  echo "error: operating point failed, no figures"
  quit 1
end

* convert test currents to kOhm, index 0 is at 0.9 V and index 1 at 1.0 V
let r1 = 0.005 / abs(i(vt1)) / 1000
let r2 = 0.005 / abs(i(vt2)) / 1000
let r3 = 0.005 / abs(i(vt3)) / 1000
let r4 = 0.005 / abs(i(vt4)) / 1000
let r5 = 0.005 / abs(i(vt5)) / 1000
let r6 = 0.005 / abs(i(vt6)) / 1000
let r7 = 0.005 / abs(i(vt7)) / 1000
let r8 = 0.005 / abs(i(vt8)) / 1000
let r9 = 0.005 / abs(i(vt9)) / 1000

* positive leakage flows from the switches into sum
let leak_lo = i(vleak_lo) * 1e9
let leak_hi = i(vleak_hi) * 1e9

* name the figures
let ron_cso_vcm_0v9_kohm = r1[0]
let ron_cso_vcm_1v0_kohm = r1[1]
let ron_cho_vcm_0v9_kohm = r2[0]
let ron_cho_vcm_1v0_kohm = r2[1]
let ron_cso_sum_0v9_kohm = r3[0]
let ron_cso_sum_1v0_kohm = r3[1]
let ron_cho_sum_0v9_kohm = r4[0]
let ron_cho_sum_1v0_kohm = r4[1]
let ron_csi_vref_0v9_kohm = r5[0]
let ron_csi_vref_1v0_kohm = r5[1]
let ron_chi_vref_0v9_kohm = r6[0]
let ron_chi_vref_1v0_kohm = r6[1]
let ron_reset_0v9_kohm = r7[0]
let ron_reset_1v0_kohm = r7[1]
let ron_csi_avss_0v0_kohm = r8[0]
let ron_chi_avss_0v0_kohm = r9[0]

echo "ron_cso_vcm_0v9_kohm = $&ron_cso_vcm_0v9_kohm"
echo "ron_cso_vcm_1v0_kohm = $&ron_cso_vcm_1v0_kohm"
echo "ron_cho_vcm_0v9_kohm = $&ron_cho_vcm_0v9_kohm"
echo "ron_cho_vcm_1v0_kohm = $&ron_cho_vcm_1v0_kohm"
echo "ron_cso_sum_0v9_kohm = $&ron_cso_sum_0v9_kohm"
echo "ron_cso_sum_1v0_kohm = $&ron_cso_sum_1v0_kohm"
echo "ron_cho_sum_0v9_kohm = $&ron_cho_sum_0v9_kohm"
echo "ron_cho_sum_1v0_kohm = $&ron_cho_sum_1v0_kohm"
echo "ron_csi_vref_0v9_kohm = $&ron_csi_vref_0v9_kohm"
echo "ron_csi_vref_1v0_kohm = $&ron_csi_vref_1v0_kohm"
echo "ron_chi_vref_0v9_kohm = $&ron_chi_vref_0v9_kohm"
echo "ron_chi_vref_1v0_kohm = $&ron_chi_vref_1v0_kohm"
echo "ron_reset_0v9_kohm = $&ron_reset_0v9_kohm"
echo "ron_reset_1v0_kohm = $&ron_reset_1v0_kohm"
echo "ron_csi_avss_0v0_kohm = $&ron_csi_avss_0v0_kohm"
echo "ron_chi_avss_0v0_kohm = $&ron_chi_avss_0v0_kohm"

* take the worst path at the levels where it is used
let used = vector(8)
let used[0] = ron_cso_vcm_0v9_kohm
let used[1] = ron_cho_vcm_0v9_kohm
let used[2] = ron_cso_sum_0v9_kohm
let used[3] = ron_cho_sum_0v9_kohm
let used[4] = ron_csi_vref_0v9_kohm
let used[5] = ron_csi_vref_1v0_kohm
let used[6] = ron_chi_vref_0v9_kohm
let used[7] = ron_chi_vref_1v0_kohm
let worst = vecmax(used)
if ron_reset_0v9_kohm > worst
  let worst = ron_reset_0v9_kohm
end
echo "ron_max_kohm = $&worst"

let leak_lo_0 = leak_lo[0]
let leak_hi_0 = leak_hi[0]
let leak = abs(leak_lo_0)
if abs(leak_hi_0) > leak
  let leak = abs(leak_hi_0)
end
echo "leak_sum_lo_na = $&leak_lo_0"
echo "leak_sum_hi_na = $&leak_hi_0"
echo "leak_sum_na = $&leak"

let ioff_vref = i(vpd_ref)
let ioff_vref_na = abs(ioff_vref[0]) * 1e9
echo "ioff_vref_pd_na = $&ioff_vref_na"
rusage time
.endc
.end
