v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference buffer} -300 -560 0 0 0.5 0.5 {}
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

C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MP7 L=4 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l9 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l12 sig_type=std_logic lab=OUT}
T {10 units, over twice the string current} 560 -350 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MP1_0 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l13 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l14 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l16 sig_type=std_logic lab=X1}
T {pair half is 4 x 6/8, 192 um2 for 1.1 mV sigma} -40 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 -200 0 0 {name=MP1_1 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 230 -200 0 0 {name=l17 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 270 -230 0 1 {name=l18 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 270 -200 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 270 -170 0 1 {name=l20 sig_type=std_logic lab=X1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -200 0 0 {name=MP1_2 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l21 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l22 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l24 sig_type=std_logic lab=X1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 -200 0 0 {name=MP1_3 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 730 -200 0 0 {name=l25 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 770 -230 0 1 {name=l26 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 770 -200 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 770 -170 0 1 {name=l28 sig_type=std_logic lab=X1}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -200 0 0 {name=MP2_0 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l29 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l30 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l32 sig_type=std_logic lab=MIR}
T {bulk at VDD lifts TAIL and gives the pair more V_SD} 960 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 -200 0 0 {name=MP2_1 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1230 -200 0 0 {name=l33 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1270 -230 0 1 {name=l34 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1270 -200 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1270 -170 0 1 {name=l36 sig_type=std_logic lab=MIR}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -200 0 0 {name=MP2_2 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l37 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l38 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l40 sig_type=std_logic lab=MIR}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1750 -200 0 0 {name=MP2_3 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1730 -200 0 0 {name=l41 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1770 -230 0 1 {name=l42 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1770 -200 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1770 -170 0 1 {name=l44 sig_type=std_logic lab=MIR}

C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN3_0 L=16 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l45 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l46 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} 20 0 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {load half is 2 x 1.5/16, long L keeps its gm and offset share low} -40 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=MN3_1 L=16 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 230 0 0 0 {name=l49 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} 270 -30 0 1 {name=l50 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} 270 0 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 270 30 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MN4_0 L=16 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 0 0 0 {name=l53 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l54 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 520 0 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 30 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 750 0 0 0 {name=MN4_1 L=16 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 730 0 0 0 {name=l57 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} 770 -30 0 1 {name=l58 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 770 0 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 770 30 0 1 {name=l60 sig_type=std_logic lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN6 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 0 0 0 {name=l61 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l62 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {5/2 puts X1 near V(MIR), for low systematic offset} 960 50 0 0 0.15 0.15 {}

C {sky130_fd_pr/res_high_po.sym} 1300 0 0 0 {name=RZ W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l65 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l66 sig_type=std_logic lab=ZC}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l67 sig_type=std_logic lab=VSS}
T {about 20 kOhm, above 1/gm of MN6} 1260 50 0 0 0.15 0.15 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1550 0 0 0 {name=CC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1550 -30 0 1 {name=l68 sig_type=std_logic lab=ZC}
C {devices/lab_pin.sym} 1550 30 0 1 {name=l69 sig_type=std_logic lab=OUT}
T {about 1 pF, bottom plate on OUT} 1510 50 0 0 0.15 0.15 {}
