v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -320 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} 200 -320 0 0 {name=p2 lab=avss}
C {devices/ipin.sym} 360 -320 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} 520 -320 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} 680 -320 0 0 {name=p5 lab=clk}
C {devices/ipin.sym} 840 -320 0 0 {name=p6 lab=pd_n}
C {devices/opin.sym} 1000 -320 0 0 {name=p7 lab=dec}
T {Clock gate: ckg = clk and pd_n, so the tail stays off and the latch precharged in power-down} 0 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 0 0 0 {name=MG1 L=0.25 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 30 2 0 {name=l10 lab=ck_n}
C {devices/lab_pin.sym} 140 -30 2 0 {name=l11 lab=avdd}
C {devices/lab_pin.sym} 100 0 0 0 {name=l12 lab=clk}
C {devices/lab_pin.sym} 140 0 2 0 {name=l13 lab=avdd}
T {min NAND, light clk load} 60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MG2 L=0.25 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 30 2 0 {name=l16 lab=ck_n}
C {devices/lab_pin.sym} 440 -30 2 0 {name=l17 lab=avdd}
C {devices/lab_pin.sym} 400 0 0 0 {name=l18 lab=pd_n}
C {devices/lab_pin.sym} 440 0 2 0 {name=l19 lab=avdd}
T {as MG1} 360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MG3 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 2 0 {name=l22 lab=ck_n}
C {devices/lab_pin.sym} 740 30 2 0 {name=l23 lab=ck_x}
C {devices/lab_pin.sym} 700 0 0 0 {name=l24 lab=clk}
C {devices/lab_pin.sym} 740 0 2 0 {name=l25 lab=avss}
T {stacked NAND pull-down} 660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 0 0 0 {name=MG4 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 2 0 {name=l28 lab=ck_x}
C {devices/lab_pin.sym} 1040 30 2 0 {name=l29 lab=avss}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l30 lab=pd_n}
C {devices/lab_pin.sym} 1040 0 2 0 {name=l31 lab=avss}
T {as MG3} 960 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 0 0 0 {name=MG5n L=0.15 W=1.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 -30 2 0 {name=l34 lab=ckg}
C {devices/lab_pin.sym} 1340 30 2 0 {name=l35 lab=avss}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l36 lab=ck_n}
C {devices/lab_pin.sym} 1340 0 2 0 {name=l37 lab=avss}
T {drives tail and 4 precharge gates} 1260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1620 0 0 0 {name=MG5p L=0.25 W=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1640 30 2 0 {name=l40 lab=ckg}
C {devices/lab_pin.sym} 1640 -30 2 0 {name=l41 lab=avdd}
C {devices/lab_pin.sym} 1600 0 0 0 {name=l42 lab=ck_n}
C {devices/lab_pin.sym} 1640 0 2 0 {name=l43 lab=avdd}
T {twice the NMOS} 1560 50 0 0 0.2 0.2 {}
T {StrongARM latch: outn falls first when inp > inn} 0 220 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 340 0 0 {name=M1 L=0.2 W=6 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 140 310 2 0 {name=l47 lab=x1}
C {devices/lab_pin.sym} 140 370 2 0 {name=l48 lab=tail}
C {devices/lab_pin.sym} 100 340 0 0 {name=l49 lab=inp}
C {devices/lab_pin.sym} 140 340 2 0 {name=l50 lab=avss}
T {LVT and W/L = 30 decide 1 mV in 3 ns at 0.7 V CM, ss_cold} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 340 0 0 {name=M2 L=0.2 W=6 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 310 2 0 {name=l53 lab=x2}
C {devices/lab_pin.sym} 440 370 2 0 {name=l54 lab=tail}
C {devices/lab_pin.sym} 400 340 0 0 {name=l55 lab=inn}
C {devices/lab_pin.sym} 440 340 2 0 {name=l56 lab=avss}
T {matched to M1} 360 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 340 0 0 {name=MK1 L=0.2 W=2.1 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 310 2 0 {name=l59 lab=ckg}
C {devices/lab_pin.sym} 740 370 2 0 {name=l60 lab=ckg}
C {devices/lab_pin.sym} 700 340 0 0 {name=l61 lab=inp}
C {devices/lab_pin.sym} 740 340 2 0 {name=l62 lab=avss}
T {kickback cancel, 0.35 of M1 width, its channel charge returns as M1 draws charge} 660 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 340 0 0 {name=MK2 L=0.2 W=2.1 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1040 310 2 0 {name=l65 lab=ckg}
C {devices/lab_pin.sym} 1040 370 2 0 {name=l66 lab=ckg}
C {devices/lab_pin.sym} 1000 340 0 0 {name=l67 lab=inn}
C {devices/lab_pin.sym} 1040 340 2 0 {name=l68 lab=avss}
T {matched to MK1} 960 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 340 0 0 {name=M3 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 310 2 0 {name=l71 lab=outn}
C {devices/lab_pin.sym} 1340 370 2 0 {name=l72 lab=x1}
C {devices/lab_pin.sym} 1300 340 0 0 {name=l73 lab=outp}
C {devices/lab_pin.sym} 1340 340 2 0 {name=l74 lab=avss}
T {regeneration, 2 um against the wiring drawn on x1 and outn} 1260 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 340 0 0 {name=M4 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1640 310 2 0 {name=l77 lab=outp}
C {devices/lab_pin.sym} 1640 370 2 0 {name=l78 lab=x2}
C {devices/lab_pin.sym} 1600 340 0 0 {name=l79 lab=outn}
C {devices/lab_pin.sym} 1640 340 2 0 {name=l80 lab=avss}
T {matched to M3} 1560 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 560 0 0 {name=M5 L=0.25 W=1.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 590 2 0 {name=l83 lab=outn}
C {devices/lab_pin.sym} 140 530 2 0 {name=l84 lab=avdd}
C {devices/lab_pin.sym} 100 560 0 0 {name=l85 lab=outp}
C {devices/lab_pin.sym} 140 560 2 0 {name=l86 lab=avdd}
T {regeneration pull-up, widened with M3} 60 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 560 0 0 {name=M6 L=0.25 W=1.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 590 2 0 {name=l89 lab=outp}
C {devices/lab_pin.sym} 440 530 2 0 {name=l90 lab=avdd}
C {devices/lab_pin.sym} 400 560 0 0 {name=l91 lab=outn}
C {devices/lab_pin.sym} 440 560 2 0 {name=l92 lab=avdd}
T {matched to M5} 360 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 560 0 0 {name=MT1 L=0.15 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 530 2 0 {name=l95 lab=tail}
C {devices/lab_pin.sym} 740 590 2 0 {name=l96 lab=tail_x}
C {devices/lab_pin.sym} 700 560 0 0 {name=l97 lab=ckg}
C {devices/lab_pin.sym} 740 560 2 0 {name=l98 lab=avss}
T {tail, stack of two keeps the power-down path off} 660 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 560 0 0 {name=MT2 L=0.15 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 530 2 0 {name=l101 lab=tail_x}
C {devices/lab_pin.sym} 1040 590 2 0 {name=l102 lab=avss}
C {devices/lab_pin.sym} 1000 560 0 0 {name=l103 lab=ckg}
C {devices/lab_pin.sym} 1040 560 2 0 {name=l104 lab=avss}
T {as MT1} 960 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 560 0 0 {name=MR1 L=0.25 W=0.6 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 590 2 0 {name=l107 lab=outn}
C {devices/lab_pin.sym} 1340 530 2 0 {name=l108 lab=avdd}
C {devices/lab_pin.sym} 1300 560 0 0 {name=l109 lab=ckg}
C {devices/lab_pin.sym} 1340 560 2 0 {name=l110 lab=avdd}
T {precharge, reset well within phase 2} 1260 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1620 560 0 0 {name=MR2 L=0.25 W=0.6 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1640 590 2 0 {name=l113 lab=outp}
C {devices/lab_pin.sym} 1640 530 2 0 {name=l114 lab=avdd}
C {devices/lab_pin.sym} 1600 560 0 0 {name=l115 lab=ckg}
C {devices/lab_pin.sym} 1640 560 2 0 {name=l116 lab=avdd}
T {matched to MR1} 1560 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 780 0 0 {name=MR3 L=0.25 W=0.6 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 810 2 0 {name=l119 lab=x1}
C {devices/lab_pin.sym} 140 750 2 0 {name=l120 lab=avdd}
C {devices/lab_pin.sym} 100 780 0 0 {name=l121 lab=ckg}
C {devices/lab_pin.sym} 140 780 2 0 {name=l122 lab=avdd}
T {x precharge clears the last decision} 60 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 780 0 0 {name=MR4 L=0.25 W=0.6 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 810 2 0 {name=l125 lab=x2}
C {devices/lab_pin.sym} 440 750 2 0 {name=l126 lab=avdd}
C {devices/lab_pin.sym} 400 780 0 0 {name=l127 lab=ckg}
C {devices/lab_pin.sym} 440 780 2 0 {name=l128 lab=avdd}
T {matched to MR3} 360 830 0 0 0.2 0.2 {}
T {Output stage buffers, equal and state independent loads on outn and outp to avoid hysteresis} 0 1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 1120 0 0 {name=MB1 L=0.25 W=1.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 1150 2 0 {name=l132 lab=set}
C {devices/lab_pin.sym} 140 1090 2 0 {name=l133 lab=avdd}
C {devices/lab_pin.sym} 100 1120 0 0 {name=l134 lab=outn}
C {devices/lab_pin.sym} 140 1120 2 0 {name=l135 lab=avdd}
T {same NAND on both sides, 1.5 um pull-up into the drawn set wiring} 60 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1120 0 0 {name=MB2 L=0.25 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1150 2 0 {name=l138 lab=set}
C {devices/lab_pin.sym} 440 1090 2 0 {name=l139 lab=avdd}
C {devices/lab_pin.sym} 400 1120 0 0 {name=l140 lab=avdd}
C {devices/lab_pin.sym} 440 1120 2 0 {name=l141 lab=avdd}
T {tied off, mirrors MB6} 360 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1120 0 0 {name=MB3 L=0.15 W=0.6 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1090 2 0 {name=l144 lab=set}
C {devices/lab_pin.sym} 740 1150 2 0 {name=l145 lab=set_x}
C {devices/lab_pin.sym} 700 1120 0 0 {name=l146 lab=outn}
C {devices/lab_pin.sym} 740 1120 2 0 {name=l147 lab=avss}
T {small gate load on outn} 660 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1120 0 0 {name=MB4 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1090 2 0 {name=l150 lab=set_x}
C {devices/lab_pin.sym} 1040 1150 2 0 {name=l151 lab=avss}
C {devices/lab_pin.sym} 1000 1120 0 0 {name=l152 lab=avdd}
C {devices/lab_pin.sym} 1040 1120 2 0 {name=l153 lab=avss}
T {tied on, mirrors MB8} 960 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 1120 0 0 {name=MB5 L=0.25 W=1.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 1150 2 0 {name=l156 lab=reset}
C {devices/lab_pin.sym} 1340 1090 2 0 {name=l157 lab=avdd}
C {devices/lab_pin.sym} 1300 1120 0 0 {name=l158 lab=outp}
C {devices/lab_pin.sym} 1340 1120 2 0 {name=l159 lab=avdd}
T {matched to MB1} 1260 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1620 1120 0 0 {name=MB6 L=0.25 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1640 1150 2 0 {name=l162 lab=reset}
C {devices/lab_pin.sym} 1640 1090 2 0 {name=l163 lab=avdd}
C {devices/lab_pin.sym} 1600 1120 0 0 {name=l164 lab=pd_n}
C {devices/lab_pin.sym} 1640 1120 2 0 {name=l165 lab=avdd}
T {pd_n = 0 resets the latch} 1560 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 1340 0 0 {name=MB7 L=0.15 W=0.6 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 1310 2 0 {name=l168 lab=reset}
C {devices/lab_pin.sym} 140 1370 2 0 {name=l169 lab=reset_x}
C {devices/lab_pin.sym} 100 1340 0 0 {name=l170 lab=outp}
C {devices/lab_pin.sym} 140 1340 2 0 {name=l171 lab=avss}
T {matched to MB3} 60 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1340 0 0 {name=MB8 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1310 2 0 {name=l174 lab=reset_x}
C {devices/lab_pin.sym} 440 1370 2 0 {name=l175 lab=avss}
C {devices/lab_pin.sym} 400 1340 0 0 {name=l176 lab=pd_n}
C {devices/lab_pin.sym} 440 1340 2 0 {name=l177 lab=avss}
T {as MB4} 360 1390 0 0 0.2 0.2 {}
T {SR latch: q = nor(reset, qb), qb = nor(set, q)} 0 1560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 1680 0 0 {name=MS1 L=0.25 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 1710 2 0 {name=l181 lab=q_x}
C {devices/lab_pin.sym} 140 1650 2 0 {name=l182 lab=avdd}
C {devices/lab_pin.sym} 100 1680 0 0 {name=l183 lab=reset}
C {devices/lab_pin.sym} 140 1680 2 0 {name=l184 lab=avdd}
T {wide series PMOS, qb rise is on the dec fall path} 60 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1680 0 0 {name=MS2 L=0.25 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1710 2 0 {name=l187 lab=q}
C {devices/lab_pin.sym} 440 1650 2 0 {name=l188 lab=q_x}
C {devices/lab_pin.sym} 400 1680 0 0 {name=l189 lab=qb}
C {devices/lab_pin.sym} 440 1680 2 0 {name=l190 lab=avdd}
T {as MS1} 360 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1680 0 0 {name=MS3 L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1650 2 0 {name=l193 lab=q}
C {devices/lab_pin.sym} 740 1710 2 0 {name=l194 lab=avss}
C {devices/lab_pin.sym} 700 1680 0 0 {name=l195 lab=reset}
C {devices/lab_pin.sym} 740 1680 2 0 {name=l196 lab=avss}
T {NOR pull-down, small} 660 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1680 0 0 {name=MS4 L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1650 2 0 {name=l199 lab=q}
C {devices/lab_pin.sym} 1040 1710 2 0 {name=l200 lab=avss}
C {devices/lab_pin.sym} 1000 1680 0 0 {name=l201 lab=qb}
C {devices/lab_pin.sym} 1040 1680 2 0 {name=l202 lab=avss}
T {as MS3} 960 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 1680 0 0 {name=MS5 L=0.25 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 1710 2 0 {name=l205 lab=qb_x}
C {devices/lab_pin.sym} 1340 1650 2 0 {name=l206 lab=avdd}
C {devices/lab_pin.sym} 1300 1680 0 0 {name=l207 lab=set}
C {devices/lab_pin.sym} 1340 1680 2 0 {name=l208 lab=avdd}
T {matched to MS1} 1260 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1620 1680 0 0 {name=MS6 L=0.25 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1640 1710 2 0 {name=l211 lab=qb}
C {devices/lab_pin.sym} 1640 1650 2 0 {name=l212 lab=qb_x}
C {devices/lab_pin.sym} 1600 1680 0 0 {name=l213 lab=q}
C {devices/lab_pin.sym} 1640 1680 2 0 {name=l214 lab=avdd}
T {matched to MS2} 1560 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 1900 0 0 {name=MS7 L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 1870 2 0 {name=l217 lab=qb}
C {devices/lab_pin.sym} 140 1930 2 0 {name=l218 lab=avss}
C {devices/lab_pin.sym} 100 1900 0 0 {name=l219 lab=set}
C {devices/lab_pin.sym} 140 1900 2 0 {name=l220 lab=avss}
T {matched to MS3} 60 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1900 0 0 {name=MS8 L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1870 2 0 {name=l223 lab=qb}
C {devices/lab_pin.sym} 440 1930 2 0 {name=l224 lab=avss}
C {devices/lab_pin.sym} 400 1900 0 0 {name=l225 lab=q}
C {devices/lab_pin.sym} 440 1900 2 0 {name=l226 lab=avss}
T {matched to MS4} 360 1950 0 0 0.2 0.2 {}
T {Output buffer} 0 2120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 2240 0 0 {name=MO1n L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 2210 2 0 {name=l230 lab=dec}
C {devices/lab_pin.sym} 140 2270 2 0 {name=l231 lab=avss}
C {devices/lab_pin.sym} 100 2240 0 0 {name=l232 lab=qb}
C {devices/lab_pin.sym} 140 2240 2 0 {name=l233 lab=avss}
T {few fF latch input plus wire} 60 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2240 0 0 {name=MO1p L=0.25 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2270 2 0 {name=l236 lab=dec}
C {devices/lab_pin.sym} 440 2210 2 0 {name=l237 lab=avdd}
C {devices/lab_pin.sym} 400 2240 0 0 {name=l238 lab=qb}
C {devices/lab_pin.sym} 440 2240 2 0 {name=l239 lab=avdd}
T {twice the NMOS} 360 2290 0 0 0.2 0.2 {}
