v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output buffer} -300 -560 0 0 0.5 0.5 {}
C {devices/iopin.sym} -300 -460 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -430 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -400 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -300 -370 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -300 -340 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -300 -310 0 0 {name=p6 lab=IBIAS}

C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MPB L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l1 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l4 sig_type=std_logic lab=IBIAS}
T {bias diode, mirror unit 4/4 for 1 uA} -40 -350 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MPT L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l5 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l8 sig_type=std_logic lab=TAIL}
T {tail, one unit (1 uA)} 260 -350 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MPBC L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l9 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l12 sig_type=std_logic lab=VBC}
T {cascode bias leg, about 0.4 uA} 560 -350 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=MP3_0 L=16 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l13 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l16 sig_type=std_logic lab=TOPA}
T {fold current 0.17 uA, long L keeps its offset share low} 860 -350 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MP4_0 L=16 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l17 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l20 sig_type=std_logic lab=X1}

C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=MP7 L=4 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l21 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1520 -430 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 -400 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 -370 0 1 {name=l24 sig_type=std_logic lab=OUT}
T {4 units, sets gm of MN6 for the 10 pF pole} 1460 -350 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MP1_0 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l25 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l26 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l28 sig_type=std_logic lab=FB}
T {pair half is 6 x 6/8, 288 um2 for 0.9 mV sigma} -40 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 -200 0 0 {name=MP1_1 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 230 -200 0 0 {name=l29 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 270 -230 0 1 {name=l30 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 270 -200 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 270 -170 0 1 {name=l32 sig_type=std_logic lab=FB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -200 0 0 {name=MP1_2 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l33 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l34 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l36 sig_type=std_logic lab=FB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 -200 0 0 {name=MP1_3 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 730 -200 0 0 {name=l37 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 770 -230 0 1 {name=l38 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 770 -200 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 770 -170 0 1 {name=l40 sig_type=std_logic lab=FB}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -200 0 0 {name=MP1_4 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l86 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l87 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l89 sig_type=std_logic lab=FB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 -200 0 0 {name=MP1_5 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1230 -200 0 0 {name=l90 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1270 -230 0 1 {name=l91 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1270 -200 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1270 -170 0 1 {name=l93 sig_type=std_logic lab=FB}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -200 0 0 {name=MP2_0 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l41 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l42 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l44 sig_type=std_logic lab=FA}
T {bulk at VDD raises abs(V_TP), so V_SG stays near 0.55 V at 16 mV and ff_hot} 1460 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1750 -200 0 0 {name=MP2_1 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1730 -200 0 0 {name=l45 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1770 -230 0 1 {name=l46 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1770 -200 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1770 -170 0 1 {name=l48 sig_type=std_logic lab=FA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -200 0 0 {name=MP2_2 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l49 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l50 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 -170 0 1 {name=l52 sig_type=std_logic lab=FA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2250 -200 0 0 {name=MP2_3 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2230 -200 0 0 {name=l53 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 2270 -230 0 1 {name=l54 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2270 -200 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2270 -170 0 1 {name=l56 sig_type=std_logic lab=FA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -200 0 0 {name=MP2_4 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2480 -200 0 0 {name=l94 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 2520 -230 0 1 {name=l95 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2520 -200 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2520 -170 0 1 {name=l97 sig_type=std_logic lab=FA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2750 -200 0 0 {name=MP2_5 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2730 -200 0 0 {name=l98 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 2770 -230 0 1 {name=l99 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2770 -200 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2770 -170 0 1 {name=l101 sig_type=std_logic lab=FA}

C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNCA L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l57 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l58 sig_type=std_logic lab=TOPA}
C {devices/lab_pin.sym} 20 0 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l60 sig_type=std_logic lab=FA}
T {cascode, wide for weak inversion} -40 50 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=MNCB L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 230 0 0 0 {name=l61 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 270 -30 0 1 {name=l62 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 270 0 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 270 30 0 1 {name=l64 sig_type=std_logic lab=FB}

C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MNBC L=16 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 0 0 0 {name=l65 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l66 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 520 0 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 30 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {narrow diode holds FA and FB near 0.3 V} 460 50 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1A_0 L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=l69 sig_type=std_logic lab=TOPA}
C {devices/lab_pin.sym} 20 170 0 1 {name=l70 sig_type=std_logic lab=FA}
C {devices/lab_pin.sym} 20 200 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 230 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {folded sink mirror, L=20 for a low offset share} -40 250 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 250 200 0 0 {name=MN1B_0 L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 230 200 0 0 {name=l73 sig_type=std_logic lab=TOPA}
C {devices/lab_pin.sym} 270 170 0 1 {name=l74 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 270 200 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 270 230 0 1 {name=l76 sig_type=std_logic lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MN6 L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 200 0 0 {name=l77 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 520 170 0 1 {name=l78 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 520 200 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 230 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {wide, weak inversion, gain near 0.5 in triode at 16 mV} 460 250 0 0 0.15 0.15 {}

C {sky130_fd_pr/res_high_po.sym} 800 200 0 0 {name=RZ W=1 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 170 0 1 {name=l81 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 800 230 0 1 {name=l82 sig_type=std_logic lab=ZC}
C {devices/lab_pin.sym} 780 200 0 0 {name=l83 sig_type=std_logic lab=VSS}
T {about 33 kOhm, near 2.5/gm of MN6} 760 250 0 0 0.15 0.15 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 200 0 0 {name=CC model=cap_mim_m3_1 W=42 L=42 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1050 170 0 1 {name=l84 sig_type=std_logic lab=ZC}
C {devices/lab_pin.sym} 1050 230 0 1 {name=l85 sig_type=std_logic lab=OUT}
T {about 3.6 pF, bottom plate on OUT} 1010 250 0 0 0.15 0.15 {}
