v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1300 0 0 {name=p_avdd lab=avdd}
C {devices/iopin.sym} -400 -1260 0 0 {name=p_avss lab=avss}
C {devices/ipin.sym} -400 -1220 0 0 {name=p_ibias lab=ibias}
C {devices/ipin.sym} -400 -1180 0 0 {name=p_pd_n lab=pd_n}
C {devices/opin.sym} -400 -1140 0 0 {name=p_vbn lab=vbn}
C {devices/opin.sym} -400 -1100 0 0 {name=p_vbnc lab=vbnc}
C {devices/opin.sym} -400 -1060 0 0 {name=p_vbp lab=vbp}
C {devices/opin.sym} -400 -1020 0 0 {name=p_vbpc lab=vbpc}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=M1 L=0.5 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l1 sig_type=std_logic lab=pd_n}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=avss}
T {series switch, opens ibias in power-down. Low Vt keeps 0.2 V of overdrive at ss_cold, where
the standard device had 0.06 V with its source on vbn; L = 0.5 um bounds the leakage off} 90 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2 L=4 W=12.5 nf=5 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l5 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l6 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=avss}
T {input diode, 5 unit fingers against 16 in the OTA tail} 90 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -900 0 0 {name=M3 L=3.5 W=10 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -900 0 0 {name=l9 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 420 -870 0 1 {name=l10 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 420 -930 0 1 {name=l11 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 420 -900 0 1 {name=l12 sig_type=std_logic lab=avdd}
T {folding source replica at 1/8 of its width, 2 uA} 490 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=M4 L=0.5 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l13 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l14 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l15 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l16 sig_type=std_logic lab=avdd}
T {PMOS cascode replica, same current density} 490 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M5 L=4 W=5 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l17 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l18 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 420 30 0 1 {name=l19 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l20 sig_type=std_logic lab=avss}
T {2 uA sink} 490 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -900 0 0 {name=M6 L=1.5 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -900 0 0 {name=l21 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 820 -870 0 1 {name=l22 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 820 -930 0 1 {name=l23 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 820 -900 0 1 {name=l24 sig_type=std_logic lab=avdd}
T {triode, sets the folding source drop near 0.2 V} 890 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=M7 L=0.5 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l25 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 820 -570 0 1 {name=l26 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 820 -630 0 1 {name=l27 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 820 -600 0 1 {name=l28 sig_type=std_logic lab=avdd}
T {cascode replica diode} 890 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M8 L=4 W=5 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l29 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l30 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 820 30 0 1 {name=l31 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l32 sig_type=std_logic lab=avss}
T {2 uA sink} 890 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -900 0 0 {name=M9 L=3.5 W=10 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -900 0 0 {name=l33 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1220 -870 0 1 {name=l34 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1220 -930 0 1 {name=l35 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1220 -900 0 1 {name=l36 sig_type=std_logic lab=avdd}
T {2 uA source} 1290 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=M10 L=1 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l37 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l38 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l39 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l40 sig_type=std_logic lab=avss}
T {NMOS cascode replica diode} 1290 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M11 L=3.5 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l41 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l42 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l43 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l44 sig_type=std_logic lab=avss}
T {triode, sets the mirror drain near 0.27 V} 1290 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -900 0 0 {name=M12 L=0.5 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -900 0 0 {name=l45 sig_type=std_logic lab=pd_n}
C {devices/lab_pin.sym} 1620 -870 0 1 {name=l46 sig_type=std_logic lab=pwrdn}
C {devices/lab_pin.sym} 1620 -930 0 1 {name=l47 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1620 -900 0 1 {name=l48 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -700 0 0 {name=M13 L=0.5 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -700 0 0 {name=l49 sig_type=std_logic lab=pd_n}
C {devices/lab_pin.sym} 1620 -730 0 1 {name=l50 sig_type=std_logic lab=pwrdn}
C {devices/lab_pin.sym} 1620 -670 0 1 {name=l51 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1620 -700 0 1 {name=l52 sig_type=std_logic lab=avss}
T {power-down inverter, L = 0.5 um limits leakage in either state} 1700 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -900 0 0 {name=M14 L=0.5 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -900 0 0 {name=l53 sig_type=std_logic lab=pd_n}
C {devices/lab_pin.sym} 2020 -870 0 1 {name=l54 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2020 -930 0 1 {name=l55 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2020 -900 0 1 {name=l56 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -900 0 0 {name=M15 L=0.5 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 -900 0 0 {name=l57 sig_type=std_logic lab=pd_n}
C {devices/lab_pin.sym} 2320 -870 0 1 {name=l58 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 2320 -930 0 1 {name=l59 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2320 -900 0 1 {name=l60 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -300 0 0 {name=M16 L=0.5 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l61 sig_type=std_logic lab=pwrdn}
C {devices/lab_pin.sym} 2020 -330 0 1 {name=l62 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2020 -270 0 1 {name=l63 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 2020 -300 0 1 {name=l64 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -300 0 0 {name=M17 L=0.5 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 -300 0 0 {name=l65 sig_type=std_logic lab=pwrdn}
C {devices/lab_pin.sym} 2320 -330 0 1 {name=l66 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 2320 -270 0 1 {name=l67 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 2320 -300 0 1 {name=l68 sig_type=std_logic lab=avss}
T {park switches hold every bias line off in power-down} 2000 -1000 0 0 0.2 0.2 {}
