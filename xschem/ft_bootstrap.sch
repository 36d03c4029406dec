v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-Vgs input switch. While phi1 = 0 the boost capacitor charges to avdd between top and bot and the gate sits on avss.} 0 -520 0 0 0.2 0.2 {}
T {While phi1 = 1 bot follows vin and top drives the gate, so the switch sees about 0.9 avdd of Vgs at any input level.} 0 -495 0 0 0.2 0.2 {}
T {Every Vgs, Vgd and Vds settles within avdd, with overshoots of a few tens of mV at the phi1 edges. Only the switch gate rises above avdd against the grounded body, and only while its channel is on.} 0 -470 0 0 0.2 0.2 {}
T {Power-down needs phi1 = 0 and pd_n = 0: gate and bot on avss, top and xg on avdd, and every path from avdd to avss passes two off devices or one with L = 0.5 um.} 0 -445 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -380 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} -300 -350 0 0 {name=p2 lab=avss}
C {devices/iopin.sym} -300 -320 0 0 {name=p3 lab=vin}
C {devices/iopin.sym} -300 -290 0 0 {name=p4 lab=vs}
C {devices/ipin.sym} -300 -260 0 0 {name=p5 lab=phi1}
C {devices/ipin.sym} -300 -230 0 0 {name=p6 lab=phi1_b}
C {devices/ipin.sym} -300 -200 0 0 {name=p7 lab=pd_n}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MSW L=0.15 W=1.0 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l13 lab=gate}
C {devices/lab_pin.sym} 20 -330 2 0 {name=l14 lab=vin}
C {devices/lab_pin.sym} 20 -270 2 0 {name=l15 lab=vs}
C {devices/lab_pin.sym} 20 -300 2 0 {name=l16 lab=avss}
T {Sampling switch, about 1.3 kOhm at ss_cold, so the 100 fF plate settles within a few ns} 90 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -150 0 0 {name=CB model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -180 0 0 {name=l19 lab=top}
C {devices/lab_pin.sym} 0 -120 0 0 {name=l20 lab=bot}
T {Boost capacitor, 150 fF nominal, about fifteen times the gate-side load, so the gate reaches vin + 0.88 avdd or more} 90 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MCH L=0.15 W=1.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l23 lab=gate}
C {devices/lab_pin.sym} 20 30 2 0 {name=l24 lab=top}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l25 lab=avdd}
C {devices/lab_pin.sym} 20 0 2 0 {name=l26 lab=top}
T {Recharges top to avdd while the gate is low and holds it there while the gate starts to charge, so bot does not dip below avss. Well on top} 90 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MBG L=0.15 W=1.0 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 150 0 0 {name=l29 lab=phi1_b}
C {devices/lab_pin.sym} 20 120 2 0 {name=l30 lab=bot}
C {devices/lab_pin.sym} 20 180 2 0 {name=l31 lab=avss}
C {devices/lab_pin.sym} 20 150 2 0 {name=l32 lab=avss}
T {Grounds bot while phi1 = 0} 90 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MBI L=0.15 W=1.0 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l35 lab=gate}
C {devices/lab_pin.sym} 20 270 2 0 {name=l36 lab=bot}
C {devices/lab_pin.sym} 20 330 2 0 {name=l37 lab=vin}
C {devices/lab_pin.sym} 20 300 2 0 {name=l38 lab=avss}
T {Puts bot on vin while the gate is boosted} 90 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MTG L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l41 lab=xg}
C {devices/lab_pin.sym} 820 -270 2 0 {name=l42 lab=gate}
C {devices/lab_pin.sym} 820 -330 2 0 {name=l43 lab=top}
C {devices/lab_pin.sym} 820 -300 2 0 {name=l44 lab=top}
T {Connects top to the gate, L = 0.5 um because it holds avdd off in power-down} 890 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -150 0 0 {name=MXP L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l47 lab=gate}
C {devices/lab_pin.sym} 820 -120 2 0 {name=l48 lab=xg}
C {devices/lab_pin.sym} 820 -180 2 0 {name=l49 lab=top}
C {devices/lab_pin.sym} 820 -150 2 0 {name=l50 lab=top}
T {Returns xg to top as the gate falls, weak so that little boost charge is lost while MXA pulls xg down} 890 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MXA L=0.15 W=1.0 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l53 lab=phi1}
C {devices/lab_pin.sym} 820 -30 2 0 {name=l54 lab=xg}
C {devices/lab_pin.sym} 820 30 2 0 {name=l55 lab=xm}
C {devices/lab_pin.sym} 820 0 2 0 {name=l56 lab=avss}
T {Pulls xg down to bot, low-Vt so xg reaches vin = 1.0 V at ss_cold and MTG sees no more than avdd} 890 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 150 0 0 {name=MXB L=0.15 W=1.0 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 150 0 0 {name=l59 lab=pd_n}
C {devices/lab_pin.sym} 820 120 2 0 {name=l60 lab=xm}
C {devices/lab_pin.sym} 820 180 2 0 {name=l61 lab=bot}
C {devices/lab_pin.sym} 820 150 2 0 {name=l62 lab=avss}
T {Stacked with MXA so that power-down leaves two off devices between top and bot} 890 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MGP L=0.15 W=1.0 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 300 0 0 {name=l65 lab=avdd}
C {devices/lab_pin.sym} 820 270 2 0 {name=l66 lab=gate}
C {devices/lab_pin.sym} 820 330 2 0 {name=l67 lab=gm}
C {devices/lab_pin.sym} 820 300 2 0 {name=l68 lab=avss}
T {Gate on avdd keeps the Vds of MGD and MGP within avdd while the gate is boosted} 890 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 450 0 0 {name=MGD L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 450 0 0 {name=l71 lab=phi1_b}
C {devices/lab_pin.sym} 820 420 2 0 {name=l72 lab=gm}
C {devices/lab_pin.sym} 820 480 2 0 {name=l73 lab=avss}
C {devices/lab_pin.sym} 820 450 2 0 {name=l74 lab=avss}
T {Discharges the gate while phi1 = 0; half width slows the fall so that xg and the gate ring less below avss (stress 1.996 to 1.986 V at ff_hot); s1e has already sampled} 890 440 0 0 0.2 0.2 {}
