v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-Vgs input switch. While the gate is low, MBG and MGD hold bot and the gate on avss and the boost capacitor CB shares charge with the flying capacitor CF through MFT.} 0 -560 0 0 0.2 0.2 {}
T {While the gate is high, MFC recharges CF from rail_high, and CB drives the gate at vin plus its own voltage through MTG.} 0 -535 0 0 0.2 0.2 {}
T {No device may hold the whole supply. Every gate that switches between the supplies is driven from an island between rail_high and rail_low, about 0.2 V inside avdd and 0.1 to 0.2 V above avss at 1.98 V, so that phi1 and its overshoot meet only those rails.} 0 -510 0 0 0.2 0.2 {}
T {CB settles below rail_high by the charge that CF refills each cycle. The two bleeds draw 2.1 uA at tt and 3.0 uA at ff_hot. In power-down MRS opens the bleeds, the rails go to the supplies, MFC stays off and the boosted nodes only leak down. phi1_b is a pin of the block with nothing on it.} 0 -485 0 0 0.2 0.2 {}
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
T {Sampling switch, about 2.5 kOhm at ss_cold, so the 100 fF plate settles within a few ns} 90 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -150 0 0 {name=CB model=cap_mim_m3_1 W=9.5 L=9.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -180 0 0 {name=l5 lab=top}
C {devices/lab_pin.sym} 0 -120 0 0 {name=l6 lab=bot}
T {Boost capacitor, 185 fF nominal, about five times the extracted gate-side load} 90 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CF model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l7 lab=ft}
C {devices/lab_pin.sym} 0 30 0 0 {name=l8 lab=avss}
T {Flying capacitor, 300 fF. The larger it is against the charge that CB loses each cycle, the closer CB comes to rail_high} 90 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 150 0 0 {name=CH model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 120 0 0 {name=l9 lab=rail_high}
C {devices/lab_pin.sym} 0 180 0 0 {name=l10 lab=avss}
T {Holds rail_high through the edges of the island and the recharge of CF, 200 fF} 90 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=CL model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l11 lab=rail_low}
C {devices/lab_pin.sym} 0 330 0 0 {name=l12 lab=avss}
T {Holds rail_low through the edges of the island, 200 fF} 90 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=MFC L=0.5 W=1.0 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 450 0 0 {name=l13 lab=hold}
C {devices/lab_pin.sym} 20 420 2 0 {name=l14 lab=rail_high}
C {devices/lab_pin.sym} 20 480 2 0 {name=l15 lab=ft}
C {devices/lab_pin.sym} 20 450 2 0 {name=l16 lab=avdd}
T {Recharges CF from rail_high while hold is low. L = 0.5 um keeps its leakage off the boosted nodes in power-down} 90 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 600 0 0 {name=MFT L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} -20 600 0 0 {name=l17 lab=gate}
C {devices/lab_pin.sym} 20 570 2 0 {name=l18 lab=ft}
C {devices/lab_pin.sym} 20 630 2 0 {name=l19 lab=top}
C {devices/lab_pin.sym} 20 600 2 0 {name=l20 lab=top}
T {Shares CF with CB while the gate is low. High Vt keeps it off at vin = 0, where the boosted gate sits 0.2 to 0.3 V under ft} 90 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 750 0 0 {name=MBI L=0.15 W=1.0 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 750 0 0 {name=l21 lab=gate}
C {devices/lab_pin.sym} 20 720 2 0 {name=l22 lab=bot}
C {devices/lab_pin.sym} 20 780 2 0 {name=l23 lab=vin}
C {devices/lab_pin.sym} 20 750 2 0 {name=l24 lab=avss}
T {Puts bot on vin. Low Vt so that it conducts before the rising gate drags the floating bot below avss} 90 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=MBG L=0.15 W=1.0 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l25 lab=ground}
C {devices/lab_pin.sym} 820 -330 2 0 {name=l26 lab=bot}
C {devices/lab_pin.sym} 820 -270 2 0 {name=l27 lab=avss}
C {devices/lab_pin.sym} 820 -300 2 0 {name=l28 lab=avss}
T {Grounds bot while ground is high. ground falls only after MXA has taken xg to bot, so the charge of xg lands on a held node} 890 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -150 0 0 {name=MTG L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l29 lab=xg}
C {devices/lab_pin.sym} 820 -180 2 0 {name=l30 lab=top}
C {devices/lab_pin.sym} 820 -120 2 0 {name=l31 lab=gate}
C {devices/lab_pin.sym} 820 -150 2 0 {name=l32 lab=top}
T {Connects top to the gate; minimum width keeps its overlap coupling to xg small} 890 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MXP L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l33 lab=gate}
C {devices/lab_pin.sym} 820 -30 2 0 {name=l34 lab=top}
C {devices/lab_pin.sym} 820 30 2 0 {name=l35 lab=xg}
C {devices/lab_pin.sym} 820 0 2 0 {name=l36 lab=top}
T {Returns xg to top once the gate has fallen, weak so that little boost charge is lost at turn-on} 890 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=MXA L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 150 0 0 {name=l37 lab=start}
C {devices/lab_pin.sym} 820 120 2 0 {name=l38 lab=xg}
C {devices/lab_pin.sym} 820 180 2 0 {name=l39 lab=bot}
C {devices/lab_pin.sym} 820 150 2 0 {name=l40 lab=avss}
T {Starts the boost: pulls xg to bot. Half width, so that xg falls slowly enough not to kick bot through MBG} 890 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MXG L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 300 0 0 {name=l41 lab=gate}
C {devices/lab_pin.sym} 820 270 2 0 {name=l42 lab=xg}
C {devices/lab_pin.sym} 820 330 2 0 {name=l43 lab=bot}
C {devices/lab_pin.sym} 820 300 2 0 {name=l44 lab=avss}
T {Holds xg on bot while the gate is high, so xg cannot be dragged below avss when start falls} 890 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 450 0 0 {name=MGP L=0.15 W=1.0 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 450 0 0 {name=l45 lab=rail_high}
C {devices/lab_pin.sym} 820 420 2 0 {name=l46 lab=gate}
C {devices/lab_pin.sym} 820 480 2 0 {name=l47 lab=gm}
C {devices/lab_pin.sym} 820 450 2 0 {name=l48 lab=avss}
T {Cascode for the gate discharge. Gate on rail_high keeps its Vgs off the full supply while gm is low} 890 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MGD L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 600 0 0 {name=l49 lab=ground}
C {devices/lab_pin.sym} 820 570 2 0 {name=l50 lab=gm}
C {devices/lab_pin.sym} 820 630 2 0 {name=l51 lab=avss}
C {devices/lab_pin.sym} 820 600 2 0 {name=l52 lab=avss}
T {Discharges the gate while ground is high; minimum size, because its channel charge kicks gm below avss at turn-on} 890 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 750 0 0 {name=MHP L=0.25 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 750 0 0 {name=l53 lab=phi1}
C {devices/lab_pin.sym} 820 720 2 0 {name=l54 lab=rail_high}
C {devices/lab_pin.sym} 820 780 2 0 {name=l55 lab=hold}
C {devices/lab_pin.sym} 820 750 2 0 {name=l56 lab=avdd}
T {hold = not phi1. Minimum width: hold drives MFC, MSP and MSN only. L = 0.25 um, because a 0.15 um PMOS leaks some 200 nA per um at ff_hot} 890 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -300 0 0 {name=MHN L=0.15 W=1.0 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l57 lab=phi1}
C {devices/lab_pin.sym} 1620 -330 2 0 {name=l58 lab=hold}
C {devices/lab_pin.sym} 1620 -270 2 0 {name=l59 lab=rail_low}
C {devices/lab_pin.sym} 1620 -300 2 0 {name=l60 lab=avss}
T {Fast fall of hold, so that the boost starts early in the sampling phase} 1690 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -150 0 0 {name=MSP L=0.25 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -150 0 0 {name=l61 lab=hold}
C {devices/lab_pin.sym} 1620 -180 2 0 {name=l62 lab=rail_high}
C {devices/lab_pin.sym} 1620 -120 2 0 {name=l63 lab=start}
C {devices/lab_pin.sym} 1620 -150 2 0 {name=l64 lab=avdd}
T {start = not hold. Minimum size, L = 0.25 um as MHP} 1690 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MSN L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l65 lab=hold}
C {devices/lab_pin.sym} 1620 -30 2 0 {name=l66 lab=start}
C {devices/lab_pin.sym} 1620 30 2 0 {name=l67 lab=rail_low}
C {devices/lab_pin.sym} 1620 0 2 0 {name=l68 lab=avss}
T {Minimum size: start drives MXA and the ground inverter only} 1690 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 150 0 0 {name=MDP L=0.25 W=1.0 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 150 0 0 {name=l69 lab=start}
C {devices/lab_pin.sym} 1620 120 2 0 {name=l70 lab=rail_high}
C {devices/lab_pin.sym} 1620 180 2 0 {name=l71 lab=ground}
C {devices/lab_pin.sym} 1620 150 2 0 {name=l72 lab=avdd}
T {ground = not start: MBG and MGD let go only after MXA has taken xg to bot, and take bot and the gate down only after MXA is off. Wide, for a fast gate discharge} 1690 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MDN L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l73 lab=start}
C {devices/lab_pin.sym} 1620 270 2 0 {name=l74 lab=ground}
C {devices/lab_pin.sym} 1620 330 2 0 {name=l75 lab=rail_low}
C {devices/lab_pin.sym} 1620 300 2 0 {name=l76 lab=avss}
T {Minimum size; ground falls at turn-on, when MTG has only begun to lift the gate} 1690 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 450 0 0 {name=MRH L=5.0 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 450 0 0 {name=l77 lab=rail_low}
C {devices/lab_pin.sym} 1620 420 2 0 {name=l78 lab=avdd}
C {devices/lab_pin.sym} 1620 480 2 0 {name=l79 lab=rail_high}
C {devices/lab_pin.sym} 1620 450 2 0 {name=l80 lab=avdd}
T {rail_high: in triode, about 150 kOhm, it drops the bleed of MRB, 0.23 V at ff_hot and 0.13 to 0.15 V at ss_cold} 1690 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MRL L=5.0 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l81 lab=rail_high}
C {devices/lab_pin.sym} 1620 570 2 0 {name=l82 lab=rail_low}
C {devices/lab_pin.sym} 1620 630 2 0 {name=l83 lab=avss}
C {devices/lab_pin.sym} 1620 600 2 0 {name=l84 lab=avss}
T {rail_low: in triode, it drops both bleeds, 0.22 V at ff_hot and 0.07 V at ss_cold} 1690 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 750 0 0 {name=MRB L=6.0 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 750 0 0 {name=l85 lab=rail_low}
C {devices/lab_pin.sym} 1620 720 2 0 {name=l86 lab=rail_high}
C {devices/lab_pin.sym} 1620 780 2 0 {name=l87 lab=bleed}
C {devices/lab_pin.sym} 1620 750 2 0 {name=l88 lab=avdd}
T {Bleed of rail_high, about 1.5 uA at ff_hot; its L sets the current} 1690 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=MRA L=6.0 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l89 lab=rail_low}
C {devices/lab_pin.sym} 2420 -330 2 0 {name=l90 lab=avdd}
C {devices/lab_pin.sym} 2420 -270 2 0 {name=l91 lab=bleed}
C {devices/lab_pin.sym} 2420 -300 2 0 {name=l92 lab=avdd}
T {Bleed of rail_low from avdd, so that rail_low holds while MFC draws CF's charge from rail_high after wake-up} 2490 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -150 0 0 {name=MRS L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -150 0 0 {name=l93 lab=pd_n}
C {devices/lab_pin.sym} 2420 -180 2 0 {name=l94 lab=bleed}
C {devices/lab_pin.sym} 2420 -120 2 0 {name=l95 lab=rail_low}
C {devices/lab_pin.sym} 2420 -150 2 0 {name=l96 lab=avss}
T {Opens both bleeds in power-down; L = 0.5 um for low leakage} 2490 -160 0 0 0.2 0.2 {}
