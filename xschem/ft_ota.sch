v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1300 0 0 {name=p_avdd lab=avdd}
C {devices/iopin.sym} -400 -1260 0 0 {name=p_avss lab=avss}
C {devices/ipin.sym} -400 -1220 0 0 {name=p_inp lab=inp}
C {devices/ipin.sym} -400 -1180 0 0 {name=p_inn lab=inn}
C {devices/opin.sym} -400 -1140 0 0 {name=p_out lab=out}
C {devices/ipin.sym} -400 -1100 0 0 {name=p_vbn lab=vbn}
C {devices/ipin.sym} -400 -1060 0 0 {name=p_vbnc lab=vbnc}
C {devices/ipin.sym} -400 -1020 0 0 {name=p_vbp lab=vbp}
C {devices/ipin.sym} -400 -980 0 0 {name=p_vbpc lab=vbpc}
C {devices/ipin.sym} -400 -940 0 0 {name=p_pd_n lab=pd_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=1 W=60 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=avss}
T {low-Vt pair at the 60 um2 minimum, because its gate capacitance sets the reset-loop pole, four 15 um fingers for the common-centroid rows} 90 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M2 L=1 W=60 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l5 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l6 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=avss}
T {matches M1} 490 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M0 L=4 W=40 nf=12 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 300 0 0 {name=l9 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 220 270 0 1 {name=l10 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 330 0 1 {name=l11 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 220 300 0 1 {name=l12 sig_type=std_logic lab=avss}
T {40 um against 12.5 um in ft_bias gives 16 uA, wide and long for 0.1 V headroom, 3.33 um fingers stay in the width bin of the 2.5 um diode fingers} 290 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -900 0 0 {name=M3 L=3.5 W=80 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -900 0 0 {name=l13 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 -870 0 1 {name=l14 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 20 -930 0 1 {name=l15 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 20 -900 0 1 {name=l16 sig_type=std_logic lab=avdd}
T {16 uA, 280 um2 for offset, low Vdsat for the upper output range, four 20 um fingers interdigitated with M4} 90 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -900 0 0 {name=M4 L=3.5 W=80 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -900 0 0 {name=l17 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 420 -870 0 1 {name=l18 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 420 -930 0 1 {name=l19 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 420 -900 0 1 {name=l20 sig_type=std_logic lab=avdd}
T {matches M3} 490 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M5 L=0.5 W=20 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l21 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l22 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l23 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l24 sig_type=std_logic lab=avdd}
T {short cascode keeps the folding-node pole high, 20 um for headroom at the 1.30 V top of the output range at ss_cold, one finger} 90 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=M6 L=0.5 W=20 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l25 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l26 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l27 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l28 sig_type=std_logic lab=avdd}
T {matches M5} 490 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M7 L=1 W=16 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l29 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l30 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l31 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l32 sig_type=std_logic lab=avss}
T {cascode at 1 uA/um, density matched in ft_bias, one finger} 90 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=M8 L=1 W=16 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l33 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l34 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l35 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l36 sig_type=std_logic lab=avss}
T {matches M7} 490 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=M9 L=3 W=14 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l37 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l38 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l39 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l40 sig_type=std_logic lab=avss}
T {42 um2 for offset, L = 3 trades its offset share against the mirror pole} 890 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=M10 L=3 W=14 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l41 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l42 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l43 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l44 sig_type=std_logic lab=avss}
T {matches M9} 1290 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 100 0 0 {name=C1 model=cap_mim_m3_1 W=21.1 L=21.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 70 0 1 {name=l45 sig_type=std_logic lab=oc}
C {devices/lab_pin.sym} 800 130 0 1 {name=l46 sig_type=std_logic lab=avss}
T {0.9 pF load capacitor sets the crossover} 890 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -100 0 0 {name=R1 L=4.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -130 0 1 {name=l47 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 800 -70 0 1 {name=l48 sig_type=std_logic lab=oc}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l49 sig_type=std_logic lab=avss}
T {about 4 kOhm in series with C1 adds a zero near 40 MHz for phase margin in reset} 890 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -900 0 0 {name=M11 L=0.5 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -900 0 0 {name=l50 sig_type=std_logic lab=pd_n}
C {devices/lab_pin.sym} 820 -870 0 1 {name=l51 sig_type=std_logic lab=pwrdn}
C {devices/lab_pin.sym} 820 -930 0 1 {name=l52 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 820 -900 0 1 {name=l53 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -700 0 0 {name=M12 L=0.5 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l54 sig_type=std_logic lab=pd_n}
C {devices/lab_pin.sym} 820 -730 0 1 {name=l55 sig_type=std_logic lab=pwrdn}
C {devices/lab_pin.sym} 820 -670 0 1 {name=l56 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 820 -700 0 1 {name=l57 sig_type=std_logic lab=avss}
T {power-down inverter, L = 0.5 um limits leakage in either state} 900 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -900 0 0 {name=M13 L=0.5 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -900 0 0 {name=l58 sig_type=std_logic lab=pwrdn}
C {devices/lab_pin.sym} 1220 -930 0 1 {name=l59 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1220 -870 0 1 {name=l60 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1220 -900 0 1 {name=l61 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -900 0 0 {name=M14 L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -900 0 0 {name=l62 sig_type=std_logic lab=pwrdn}
C {devices/lab_pin.sym} 1520 -930 0 1 {name=l63 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1520 -870 0 1 {name=l64 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1520 -900 0 1 {name=l65 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -900 0 0 {name=M15 L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -900 0 0 {name=l66 sig_type=std_logic lab=pwrdn}
C {devices/lab_pin.sym} 1820 -930 0 1 {name=l67 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 1820 -870 0 1 {name=l68 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1820 -900 0 1 {name=l69 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -900 0 0 {name=M16 L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -900 0 0 {name=l70 sig_type=std_logic lab=pwrdn}
C {devices/lab_pin.sym} 2120 -930 0 1 {name=l71 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 2120 -870 0 1 {name=l72 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 2120 -900 0 1 {name=l73 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -900 0 0 {name=M17 L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -900 0 0 {name=l74 sig_type=std_logic lab=pwrdn}
C {devices/lab_pin.sym} 2420 -930 0 1 {name=l75 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2420 -870 0 1 {name=l76 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 2420 -900 0 1 {name=l77 sig_type=std_logic lab=avss}
T {park switches pull out and every internal node to avss in power-down} 1200 -1000 0 0 0.2 0.2 {}
