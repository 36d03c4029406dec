v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-Vgs input switch. While phi1_b is high the gate and bot sit on avss and the boost capacitor CB shares charge with the flying capacitor CF through MFT.} 0 -560 0 0 0.2 0.2 {}
T {While phi1_b is low MFC recharges CF to avdd, and CB drives the gate at vin plus its own voltage through MTG.} 0 -535 0 0 0.2 0.2 {}
T {CF refills only the charge that CB gives the gate side each cycle, so CB settles a fixed fraction below avdd, about 8 % (0.17 V at 1.98 V, extracted), and no device holds the full supply across the boosted nodes.} 0 -510 0 0 0.2 0.2 {}
T {Only the phase inputs swing the full supply across a device. In power-down phi1_b stays high: MFC (L = 0.5 um) cuts avdd off the boosted nodes, which then only leak down, so pd_n is not needed here.} 0 -485 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -380 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} -300 -350 0 0 {name=p2 lab=avss}
C {devices/iopin.sym} -300 -320 0 0 {name=p3 lab=vin}
C {devices/iopin.sym} -300 -290 0 0 {name=p4 lab=vs}
C {devices/ipin.sym} -300 -260 0 0 {name=p5 lab=phi1}
C {devices/ipin.sym} -300 -230 0 0 {name=p6 lab=phi1_b}
C {devices/ipin.sym} -300 -200 0 0 {name=p7 lab=pd_n}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MSW L=0.15 W=1.0 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l1 lab=gate}
C {devices/lab_pin.sym} 20 -330 2 0 {name=l2 lab=vin}
C {devices/lab_pin.sym} 20 -270 2 0 {name=l3 lab=vs}
C {devices/lab_pin.sym} 20 -300 2 0 {name=l4 lab=avss}
T {Sampling switch, about 1.5 kOhm at ss_cold, so the 100 fF plate settles within a few ns} 90 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -150 0 0 {name=CB model=cap_mim_m3_1 W=9.5 L=9.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -180 0 0 {name=l5 lab=top}
C {devices/lab_pin.sym} 0 -120 0 0 {name=l6 lab=bot}
T {Boost capacitor, 185 fF nominal, about seven times the extracted gate-side load} 90 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CF model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l7 lab=ft}
C {devices/lab_pin.sym} 0 30 0 0 {name=l8 lab=avss}
T {Flying capacitor, 300 fF. The larger it is against the charge that CB loses each cycle, the closer CB comes to avdd; 300 fF leaves it about 8 % below} 90 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=MFC L=0.5 W=1.0 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 150 0 0 {name=l9 lab=phi1_b}
C {devices/lab_pin.sym} 20 120 2 0 {name=l10 lab=avdd}
C {devices/lab_pin.sym} 20 180 2 0 {name=l11 lab=ft}
C {devices/lab_pin.sym} 20 150 2 0 {name=l12 lab=avdd}
T {Recharges CF while phi1_b is low. L = 0.5 um because it alone holds avdd off the boosted nodes in the off phase and in power-down} 90 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 300 0 0 {name=MFT L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l13 lab=gate}
C {devices/lab_pin.sym} 20 270 2 0 {name=l14 lab=ft}
C {devices/lab_pin.sym} 20 330 2 0 {name=l15 lab=top}
C {devices/lab_pin.sym} 20 300 2 0 {name=l16 lab=top}
T {Shares CF with CB while the gate is low. High Vt keeps it off at vin = 0, where the boosted gate sits 0.2 to 0.3 V under ft} 90 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 450 0 0 {name=MBI L=0.15 W=1.0 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 450 0 0 {name=l17 lab=gate}
C {devices/lab_pin.sym} 20 420 2 0 {name=l18 lab=bot}
C {devices/lab_pin.sym} 20 480 2 0 {name=l19 lab=vin}
C {devices/lab_pin.sym} 20 450 2 0 {name=l20 lab=avss}
T {Puts bot on vin. Low Vt so that it conducts before the rising gate drags the floating bot below avss} 90 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MBG L=0.15 W=1.0 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 600 0 0 {name=l21 lab=phi1_b}
C {devices/lab_pin.sym} 20 570 2 0 {name=l22 lab=bot}
C {devices/lab_pin.sym} 20 630 2 0 {name=l23 lab=avss}
C {devices/lab_pin.sym} 20 600 2 0 {name=l24 lab=avss}
T {Grounds bot while phi1_b is high} 90 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MTG L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l25 lab=xg}
C {devices/lab_pin.sym} 820 -330 2 0 {name=l26 lab=top}
C {devices/lab_pin.sym} 820 -270 2 0 {name=l27 lab=gate}
C {devices/lab_pin.sym} 820 -300 2 0 {name=l28 lab=top}
T {Connects top to the gate; minimum width keeps its overlap coupling to xg small} 890 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -150 0 0 {name=MXP L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l29 lab=gate}
C {devices/lab_pin.sym} 820 -180 2 0 {name=l30 lab=top}
C {devices/lab_pin.sym} 820 -120 2 0 {name=l31 lab=xg}
C {devices/lab_pin.sym} 820 -150 2 0 {name=l32 lab=top}
T {Returns xg to top once the gate has fallen, weak so that little boost charge is lost at turn-on} 890 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MXA L=0.15 W=1.0 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l33 lab=phi1}
C {devices/lab_pin.sym} 820 -30 2 0 {name=l34 lab=xg}
C {devices/lab_pin.sym} 820 30 2 0 {name=l35 lab=bot}
C {devices/lab_pin.sym} 820 0 2 0 {name=l36 lab=avss}
T {Starts the boost: pulls xg to bot. Low Vt so that xg reaches vin = 1.0 V at ss_cold} 890 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=MXG L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 150 0 0 {name=l37 lab=gate}
C {devices/lab_pin.sym} 820 120 2 0 {name=l38 lab=xg}
C {devices/lab_pin.sym} 820 180 2 0 {name=l39 lab=bot}
C {devices/lab_pin.sym} 820 150 2 0 {name=l40 lab=avss}
T {Holds xg on bot while the gate is high, so xg cannot be dragged below avss when phi1 falls first} 890 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MGP L=0.15 W=1.0 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 300 0 0 {name=l41 lab=ft}
C {devices/lab_pin.sym} 820 270 2 0 {name=l42 lab=gate}
C {devices/lab_pin.sym} 820 330 2 0 {name=l43 lab=gm}
C {devices/lab_pin.sym} 820 300 2 0 {name=l44 lab=avss}
T {Cascode for the gate discharge. Gate on ft, not avdd, keeps its Vgs off the full supply while gm is low} 890 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 450 0 0 {name=MGD L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 450 0 0 {name=l45 lab=phi1_b}
C {devices/lab_pin.sym} 820 420 2 0 {name=l46 lab=gm}
C {devices/lab_pin.sym} 820 480 2 0 {name=l47 lab=avss}
C {devices/lab_pin.sym} 820 450 2 0 {name=l48 lab=avss}
T {Discharges the gate while phi1_b is high; minimum size, because its channel charge kicks gm below avss at turn-on} 890 440 0 0 0.2 0.2 {}
