v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switches at vcm, sum, across Ci and at vref are low-Vt so that they conduct at 0.9 V and 1.0 V with avdd = 1.62 V at -40 C.} 0 -480 0 0 0.2 0.2 {}
T {Cs gates use 2.0/0.15 um NMOS with 0.84/0.35 um PMOS, Ch gates half of that. NMOS and PMOS gate areas match, so channel charges nearly cancel at vcm.} 0 -455 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} -300 -370 0 0 {name=p2 lab=avss}
C {devices/iopin.sym} -300 -340 0 0 {name=p3 lab=vref}
C {devices/iopin.sym} -300 -310 0 0 {name=p4 lab=vcm}
C {devices/iopin.sym} -300 -280 0 0 {name=p5 lab=sum}
C {devices/iopin.sym} -300 -250 0 0 {name=p6 lab=out}
C {devices/iopin.sym} -300 -220 0 0 {name=p7 lab=csi}
C {devices/iopin.sym} -300 -190 0 0 {name=p8 lab=cso}
C {devices/iopin.sym} -300 -160 0 0 {name=p9 lab=chi}
C {devices/iopin.sym} -300 -130 0 0 {name=p10 lab=cho}
C {devices/ipin.sym} -300 -100 0 0 {name=p11 lab=s1e}
C {devices/ipin.sym} -300 -70 0 0 {name=p12 lab=s1e_b}
C {devices/ipin.sym} -300 -40 0 0 {name=p13 lab=s2e}
C {devices/ipin.sym} -300 -10 0 0 {name=p14 lab=s2e_b}
C {devices/ipin.sym} -300 20 0 0 {name=p15 lab=sh2e}
C {devices/ipin.sym} -300 50 0 0 {name=p16 lab=sh2e_b}
C {devices/ipin.sym} -300 80 0 0 {name=p17 lab=sref}
C {devices/ipin.sym} -300 110 0 0 {name=p18 lab=sref_b}
C {devices/ipin.sym} -300 140 0 0 {name=p19 lab=sgnd}
C {devices/ipin.sym} -300 170 0 0 {name=p20 lab=shg}
C {devices/ipin.sym} -300 200 0 0 {name=p21 lab=shr}
C {devices/ipin.sym} -300 230 0 0 {name=p22 lab=shr_b}
C {devices/ipin.sym} -300 260 0 0 {name=p23 lab=srst}
C {devices/ipin.sym} -300 290 0 0 {name=p24 lab=srst_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=S1N L=0.15 W=2.0 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l28 lab=s1e}
C {devices/lab_pin.sym} 20 -330 2 0 {name=l29 lab=cso}
C {devices/lab_pin.sym} 20 -270 2 0 {name=l30 lab=vcm}
C {devices/lab_pin.sym} 20 -300 2 0 {name=l31 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -300 0 0 {name=S1P L=0.35 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 140 -300 0 0 {name=l33 lab=s1e_b}
C {devices/lab_pin.sym} 180 -270 2 0 {name=l34 lab=cso}
C {devices/lab_pin.sym} 180 -330 2 0 {name=l35 lab=vcm}
C {devices/lab_pin.sym} 180 -300 2 0 {name=l36 lab=avdd}
T {S1: cso to vcm} -40 -390 0 0 0.25 0.25 {}
T {Opens first and sets the sampled charge, 27 kOhm at ss_cold keeps Ron Cs under 3 ns} -40 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -300 0 0 {name=SH1N L=0.15 W=1.0 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l40 lab=s1e}
C {devices/lab_pin.sym} 420 -330 2 0 {name=l41 lab=cho}
C {devices/lab_pin.sym} 420 -270 2 0 {name=l42 lab=vcm}
C {devices/lab_pin.sym} 420 -300 2 0 {name=l43 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -300 0 0 {name=SH1P L=0.35 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 -300 0 0 {name=l45 lab=s1e_b}
C {devices/lab_pin.sym} 580 -270 2 0 {name=l46 lab=cho}
C {devices/lab_pin.sym} 580 -330 2 0 {name=l47 lab=vcm}
C {devices/lab_pin.sym} 580 -300 2 0 {name=l48 lab=avdd}
T {SH1: cho to vcm} 360 -390 0 0 0.25 0.25 {}
T {Half of S1 for half the capacitor, same injected voltage} 360 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -300 0 0 {name=S2N L=0.15 W=2.0 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l52 lab=s2e}
C {devices/lab_pin.sym} 820 -330 2 0 {name=l53 lab=cso}
C {devices/lab_pin.sym} 820 -270 2 0 {name=l54 lab=sum}
C {devices/lab_pin.sym} 820 -300 2 0 {name=l55 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -300 0 0 {name=S2P L=0.35 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 -300 0 0 {name=l57 lab=s2e_b}
C {devices/lab_pin.sym} 980 -270 2 0 {name=l58 lab=cso}
C {devices/lab_pin.sym} 980 -330 2 0 {name=l59 lab=sum}
C {devices/lab_pin.sym} 980 -300 2 0 {name=l60 lab=avdd}
T {S2: cso to sum} 760 -390 0 0 0.25 0.25 {}
T {Same as S1, small on the summing node for low leakage and injection} 760 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -300 0 0 {name=SH2N L=0.15 W=1.0 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l64 lab=sh2e}
C {devices/lab_pin.sym} 1220 -330 2 0 {name=l65 lab=cho}
C {devices/lab_pin.sym} 1220 -270 2 0 {name=l66 lab=sum}
C {devices/lab_pin.sym} 1220 -300 2 0 {name=l67 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 -300 0 0 {name=SH2P L=0.35 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 -300 0 0 {name=l69 lab=sh2e_b}
C {devices/lab_pin.sym} 1380 -270 2 0 {name=l70 lab=cho}
C {devices/lab_pin.sym} 1380 -330 2 0 {name=l71 lab=sum}
C {devices/lab_pin.sym} 1380 -300 2 0 {name=l72 lab=avdd}
T {SH2: cho to sum} 1160 -390 0 0 0.25 0.25 {}
T {Half of S2} 1160 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=SREFN L=0.15 W=2.0 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l76 lab=sref}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l77 lab=csi}
C {devices/lab_pin.sym} 20 30 2 0 {name=l78 lab=vref}
C {devices/lab_pin.sym} 20 0 2 0 {name=l79 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 0 0 0 {name=SREFP L=0.35 W=2.0 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 140 0 0 0 {name=l81 lab=sref_b}
C {devices/lab_pin.sym} 180 30 2 0 {name=l82 lab=csi}
C {devices/lab_pin.sym} 180 -30 2 0 {name=l83 lab=vref}
C {devices/lab_pin.sym} 180 0 2 0 {name=l84 lab=avdd}
T {SREF: csi to vref} -40 -90 0 0 0.25 0.25 {}
T {Wide because it loads Cs with vref in the integrate phase, injection is not sampled} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=SHRN L=0.15 W=1.0 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l88 lab=shr}
C {devices/lab_pin.sym} 420 -30 2 0 {name=l89 lab=chi}
C {devices/lab_pin.sym} 420 30 2 0 {name=l90 lab=vref}
C {devices/lab_pin.sym} 420 0 2 0 {name=l91 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 0 0 0 {name=SHRP L=0.35 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 0 0 0 {name=l93 lab=shr_b}
C {devices/lab_pin.sym} 580 30 2 0 {name=l94 lab=chi}
C {devices/lab_pin.sym} 580 -30 2 0 {name=l95 lab=vref}
C {devices/lab_pin.sym} 580 0 2 0 {name=l96 lab=avdd}
T {SHR: chi to vref} 360 -90 0 0 0.25 0.25 {}
T {Ch is one unit, half gate is enough} 360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 0 0 0 {name=SGND L=0.15 W=2.0 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 0 0 0 {name=l100 lab=sgnd}
C {devices/lab_pin.sym} 880 -30 2 0 {name=l101 lab=csi}
C {devices/lab_pin.sym} 880 30 2 0 {name=l102 lab=avss}
C {devices/lab_pin.sym} 880 0 2 0 {name=l103 lab=avss}
T {SGND: csi to avss, full gate drive at 0 V, sized like SREF} 820 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 0 0 0 {name=SHG L=0.15 W=1.0 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l106 lab=shg}
C {devices/lab_pin.sym} 1180 -30 2 0 {name=l107 lab=chi}
C {devices/lab_pin.sym} 1180 30 2 0 {name=l108 lab=avss}
C {devices/lab_pin.sym} 1180 0 2 0 {name=l109 lab=avss}
T {SHG: chi to avss, one unit of load} 1120 -90 0 0 0.25 0.25 {}
T {Ci reset T-switch: the middle node sits on vcm while the reset is off, so SRA holds almost no voltage and leaks little into sum} 0 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 320 0 0 {name=SRAN L=0.15 W=2.0 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 320 0 0 {name=l113 lab=srst}
C {devices/lab_pin.sym} 20 290 2 0 {name=l114 lab=sum}
C {devices/lab_pin.sym} 20 350 2 0 {name=l115 lab=mid}
C {devices/lab_pin.sym} 20 320 2 0 {name=l116 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 320 0 0 {name=SRAP L=0.35 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 140 320 0 0 {name=l118 lab=srst_b}
C {devices/lab_pin.sym} 180 350 2 0 {name=l119 lab=sum}
C {devices/lab_pin.sym} 180 290 2 0 {name=l120 lab=mid}
C {devices/lab_pin.sym} 180 320 2 0 {name=l121 lab=avdd}
T {SRA: sum to mid} -40 230 0 0 0.25 0.25 {}
T {Summing-node side, symmetric, sized with SRB to reset Ci within the phase} -40 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 320 0 0 {name=SRBN L=0.15 W=2.0 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 320 0 0 {name=l125 lab=srst}
C {devices/lab_pin.sym} 420 290 2 0 {name=l126 lab=out}
C {devices/lab_pin.sym} 420 350 2 0 {name=l127 lab=mid}
C {devices/lab_pin.sym} 420 320 2 0 {name=l128 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 320 0 0 {name=SRBP L=0.35 W=2.0 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 320 0 0 {name=l130 lab=srst_b}
C {devices/lab_pin.sym} 580 350 2 0 {name=l131 lab=out}
C {devices/lab_pin.sym} 580 290 2 0 {name=l132 lab=mid}
C {devices/lab_pin.sym} 580 320 2 0 {name=l133 lab=avdd}
T {SRB: out to mid} 360 230 0 0 0.25 0.25 {}
T {Output side, wide for a fast reset of Ci} 360 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 320 0 0 {name=SRMN L=0.15 W=1.0 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 320 0 0 {name=l137 lab=srst_b}
C {devices/lab_pin.sym} 820 290 2 0 {name=l138 lab=mid}
C {devices/lab_pin.sym} 820 350 2 0 {name=l139 lab=vcm}
C {devices/lab_pin.sym} 820 320 2 0 {name=l140 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 320 0 0 {name=SRMP L=0.35 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 320 0 0 {name=l142 lab=srst}
C {devices/lab_pin.sym} 980 350 2 0 {name=l143 lab=mid}
C {devices/lab_pin.sym} 980 290 2 0 {name=l144 lab=vcm}
C {devices/lab_pin.sym} 980 320 2 0 {name=l145 lab=avdd}
T {SRM: mid to vcm} 760 230 0 0 0.25 0.25 {}
T {Parks the middle node on vcm, carries only leakage} 760 370 0 0 0.2 0.2 {}
