v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output buffer} -480 -900 0 0 0.5 0.5 {}
T {bias} -440 -780 0 0 0.3 0.3 {}
T {tail} 880 -780 0 0 0.3 0.3 {}
T {input pair} 140 -560 0 0 0.3 0.3 {}
T {folded cascode} 1880 -780 0 0 0.3 0.3 {}
T {compensation} 2360 -580 0 0 0.3 0.3 {}
T {second stage} 2760 -780 0 0 0.3 0.3 {}

C {devices/iopin.sym} -480 -840 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -480 -800 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 -260 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} 40 -290 0 0 {name=p4 lab=INN}
C {devices/opin.sym} 2940 -240 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -480 -500 0 1 {name=p6 lab=IBIAS}
C {devices/ipin.sym} -480 -460 0 0 {name=p7 lab=HOLD}

C {sky130_fd_pr/pfet_01v8.sym} -360 -560 0 0 {name=MPB L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -340 -610 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -340 -560 0 1 {name=l2 sig_type=std_logic lab=VDD}
N -340 -590 -340 -610 {lab=VDD}
N -340 -530 -340 -500 {lab=IBIAS}
N -380 -560 -400 -560 {lab=IBIAS}
N -400 -560 -400 -500 {lab=IBIAS}
N -480 -500 -400 -500 {lab=IBIAS}
N -400 -500 -340 -500 {lab=IBIAS}
N -340 -500 -200 -500 {lab=IBIAS}
N -200 -500 -200 -560 {lab=IBIAS}
N -200 -560 -180 -560 {lab=IBIAS}
T {bias diode, mirror unit 4/4 for 1 uA} -480 -680 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -160 -560 0 0 {name=MPBC L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -140 -610 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -140 -560 0 1 {name=l4 sig_type=std_logic lab=VDD}
N -140 -590 -140 -610 {lab=VDD}
N -140 -530 -140 -200 {lab=VBC}
N -140 -200 -140 -150 {lab=VBC}
T {cascode bias leg, about 0.4 uA} -220 -650 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} -160 -120 0 0 {name=MNBC L=16 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -200 -200 0 0 {name=l5 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} -140 -120 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -140 -70 0 1 {name=l7 sig_type=std_logic lab=VSS}
N -180 -120 -200 -120 {lab=VBC}
N -200 -120 -200 -200 {lab=VBC}
N -200 -200 -140 -200 {lab=VBC}
N -140 -90 -140 -70 {lab=VSS}
T {narrow diode holds FA and FB near 0.3 V} -300 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 920 -560 0 0 {name=MPT L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -560 0 0 {name=l8 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 940 -610 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 940 -560 0 1 {name=l10 sig_type=std_logic lab=VDD}
N 940 -590 940 -610 {lab=VDD}
N 940 -530 940 -440 {lab=TAIL}
T {tail, one unit (1 uA)} 880 -680 0 0 0.2 0.2 {}

C {devices/lab_pin.sym} 100 -440 0 0 {name=l11 sig_type=std_logic lab=TAIL}
N 100 -440 160 -440 {lab=TAIL}
N 160 -440 300 -440 {lab=TAIL}
N 300 -440 440 -440 {lab=TAIL}
N 440 -440 580 -440 {lab=TAIL}
N 580 -440 720 -440 {lab=TAIL}
N 720 -440 860 -440 {lab=TAIL}
N 860 -440 940 -440 {lab=TAIL}
N 940 -440 1020 -440 {lab=TAIL}
N 1020 -440 1160 -440 {lab=TAIL}
N 1160 -440 1300 -440 {lab=TAIL}
N 1300 -440 1440 -440 {lab=TAIL}
N 1440 -440 1580 -440 {lab=TAIL}
N 1580 -440 1720 -440 {lab=TAIL}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 -360 0 0 {name=MP2_0 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 160 -360 0 1 {name=l12 sig_type=std_logic lab=WELL}
N 160 -390 160 -440 {lab=TAIL}
N 120 -360 120 -290 {lab=INN}
N 160 -330 160 -200 {lab=FA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -360 0 0 {name=MP2_1 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 300 -360 0 1 {name=l13 sig_type=std_logic lab=WELL}
N 300 -390 300 -440 {lab=TAIL}
N 260 -360 260 -290 {lab=INN}
N 300 -330 300 -200 {lab=FA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -360 0 0 {name=MP2_2 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 -360 0 1 {name=l14 sig_type=std_logic lab=WELL}
N 440 -390 440 -440 {lab=TAIL}
N 400 -360 400 -290 {lab=INN}
N 440 -330 440 -200 {lab=FA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -360 0 0 {name=MP2_3 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 -360 0 1 {name=l15 sig_type=std_logic lab=WELL}
N 580 -390 580 -440 {lab=TAIL}
N 540 -360 540 -290 {lab=INN}
N 580 -330 580 -200 {lab=FA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -360 0 0 {name=MP2_4 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -360 0 1 {name=l16 sig_type=std_logic lab=WELL}
N 720 -390 720 -440 {lab=TAIL}
N 680 -360 680 -290 {lab=INN}
N 720 -330 720 -200 {lab=FA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -360 0 0 {name=MP2_5 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 -360 0 1 {name=l17 sig_type=std_logic lab=WELL}
N 860 -390 860 -440 {lab=TAIL}
N 820 -360 820 -290 {lab=INN}
N 860 -330 860 -200 {lab=FA}
T {bulk on WELL, VDD at DC, raises abs(V_TP), so V_SG stays near 0.55 V at 16 mV and ff_hot} 140 -490 0 0 0.2 0.2 {}

N 40 -290 120 -290 {lab=INN}
N 120 -290 260 -290 {lab=INN}
N 260 -290 400 -290 {lab=INN}
N 400 -290 540 -290 {lab=INN}
N 540 -290 680 -290 {lab=INN}
N 680 -290 820 -290 {lab=INN}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -360 0 0 {name=MP1_0 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -360 0 1 {name=l18 sig_type=std_logic lab=WELL}
N 1020 -390 1020 -440 {lab=TAIL}
N 980 -360 980 -260 {lab=INP_FILTERED}
N 1020 -330 1020 -170 {lab=FB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 -360 0 0 {name=MP1_1 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 -360 0 1 {name=l19 sig_type=std_logic lab=WELL}
N 1160 -390 1160 -440 {lab=TAIL}
N 1120 -360 1120 -260 {lab=INP_FILTERED}
N 1160 -330 1160 -170 {lab=FB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 -360 0 0 {name=MP1_2 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1300 -360 0 1 {name=l20 sig_type=std_logic lab=WELL}
N 1300 -390 1300 -440 {lab=TAIL}
N 1260 -360 1260 -260 {lab=INP_FILTERED}
N 1300 -330 1300 -170 {lab=FB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 -360 0 0 {name=MP1_3 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 -360 0 1 {name=l21 sig_type=std_logic lab=WELL}
N 1440 -390 1440 -440 {lab=TAIL}
N 1400 -360 1400 -260 {lab=INP_FILTERED}
N 1440 -330 1440 -170 {lab=FB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 -360 0 0 {name=MP1_4 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 -360 0 1 {name=l22 sig_type=std_logic lab=WELL}
N 1580 -390 1580 -440 {lab=TAIL}
N 1540 -360 1540 -260 {lab=INP_FILTERED}
N 1580 -330 1580 -170 {lab=FB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -360 0 0 {name=MP1_5 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -360 0 1 {name=l23 sig_type=std_logic lab=WELL}
N 1720 -390 1720 -440 {lab=TAIL}
N 1680 -360 1680 -260 {lab=INP_FILTERED}
N 1720 -330 1720 -170 {lab=FB}
T {pair half is 6 x 6/8, 288 um2 for 0.9 mV sigma, gates on the filtered input} 1000 -490 0 0 0.2 0.2 {}

C {devices/lab_pin.sym} 980 -260 0 0 {name=l170 sig_type=std_logic lab=INP_FILTERED}
N 980 -260 1120 -260 {lab=INP_FILTERED}
N 1120 -260 1260 -260 {lab=INP_FILTERED}
N 1260 -260 1400 -260 {lab=INP_FILTERED}
N 1400 -260 1540 -260 {lab=INP_FILTERED}
N 1540 -260 1680 -260 {lab=INP_FILTERED}

N 160 -200 300 -200 {lab=FA}
N 300 -200 440 -200 {lab=FA}
N 440 -200 580 -200 {lab=FA}
N 580 -200 720 -200 {lab=FA}
N 720 -200 860 -200 {lab=FA}
N 860 -200 1940 -200 {lab=FA}

N 1020 -170 1160 -170 {lab=FB}
N 1160 -170 1300 -170 {lab=FB}
N 1300 -170 1440 -170 {lab=FB}
N 1440 -170 1580 -170 {lab=FB}
N 1580 -170 1720 -170 {lab=FB}
N 1720 -170 2220 -170 {lab=FB}

C {sky130_fd_pr/pfet_01v8.sym} 1960 -560 0 1 {name=MP3_0 L=16 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -610 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1940 -560 0 0 {name=l25 sig_type=std_logic lab=VDD}
N 1940 -590 1940 -610 {lab=VDD}
N 1940 -530 1940 -430 {lab=TOPA}
N 1940 -430 1940 -330 {lab=TOPA}
T {fold current 0.17 uA, long L keeps its offset share low} 1800 -700 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2200 -560 0 0 {name=MP4_0 L=16 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -610 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 -560 0 1 {name=l27 sig_type=std_logic lab=VDD}
N 2220 -590 2220 -610 {lab=VDD}
N 2220 -530 2220 -360 {lab=X1}
N 2220 -360 2220 -330 {lab=X1}
T {the same unit as the other fold current} 2140 -670 0 0 0.2 0.2 {}

C {devices/lab_pin.sym} 2080 -600 0 1 {name=l28 sig_type=std_logic lab=IBIAS}
N 1980 -560 2080 -560 {lab=IBIAS}
N 2080 -560 2180 -560 {lab=IBIAS}
N 2080 -560 2080 -600 {lab=IBIAS}

C {sky130_fd_pr/nfet_01v8.sym} 1960 -300 0 1 {name=MNCA L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -300 0 0 {name=l29 sig_type=std_logic lab=VSS}
N 1940 -270 1940 -200 {lab=FA}
N 1940 -200 1940 -70 {lab=FA}
C {devices/lab_pin.sym} 1940 -200 0 0 {name=l30 sig_type=std_logic lab=FA}

C {sky130_fd_pr/nfet_01v8.sym} 2200 -300 0 0 {name=MNCB L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -300 0 1 {name=l31 sig_type=std_logic lab=VSS}
N 2220 -270 2220 -170 {lab=FB}
N 2220 -170 2220 -70 {lab=FB}
C {devices/lab_pin.sym} 2220 -170 0 1 {name=l32 sig_type=std_logic lab=FB}

C {devices/lab_pin.sym} 2080 -260 0 1 {name=l33 sig_type=std_logic lab=VBC}
N 1980 -300 2080 -300 {lab=VBC}
N 2080 -300 2180 -300 {lab=VBC}
N 2080 -300 2080 -260 {lab=VBC}
T {cascodes, wide for weak inversion} 1990 -350 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1960 -40 0 1 {name=MN1A_0 L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -40 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1940 10 0 0 {name=l35 sig_type=std_logic lab=VSS}
N 1940 -10 1940 10 {lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 2200 -40 0 0 {name=MN1B_0 L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -40 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 10 0 1 {name=l37 sig_type=std_logic lab=VSS}
N 2220 -10 2220 10 {lab=VSS}

C {devices/lab_pin.sym} 1820 -430 0 0 {name=l38 sig_type=std_logic lab=TOPA}
N 1940 -430 1820 -430 {lab=TOPA}
N 1820 -430 1820 50 {lab=TOPA}
N 1820 50 2080 50 {lab=TOPA}
N 2080 50 2080 -40 {lab=TOPA}
N 1980 -40 2080 -40 {lab=TOPA}
N 2080 -40 2180 -40 {lab=TOPA}
T {folded sink mirror, L=20 for a low offset share} 1820 80 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 2400 -390 2 1 {name=RZ W=1 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2380 -390 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2400 -440 0 0 {name=l40 sig_type=std_logic lab=ZC}
N 2220 -360 2400 -360 {lab=X1}
N 2400 -420 2400 -440 {lab=ZC}
T {about 33 kOhm, near 2.5/gm of MN6} 2520 -400 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -470 2 1 {name=CC model=cap_mim_m3_1 W=42 L=42 MF=1 spiceprefix=X}
N 2400 -500 2840 -500 {lab=OUT}
T {about 3.6 pF, bottom plate on OUT} 2520 -480 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2820 -560 0 0 {name=MP7 L=4 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2800 -560 0 0 {name=l41 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 2840 -610 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2840 -560 0 1 {name=l43 sig_type=std_logic lab=VDD}
N 2840 -590 2840 -610 {lab=VDD}
N 2840 -530 2840 -500 {lab=OUT}
N 2840 -500 2840 -240 {lab=OUT}
N 2840 -240 2840 -70 {lab=OUT}
N 2840 -240 2940 -240 {lab=OUT}
T {4 units, sets gm of MN6 for the 10 pF pole} 2760 -680 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2820 -40 0 0 {name=MN6 L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2760 -360 0 1 {name=l44 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 2840 -40 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2840 10 0 1 {name=l46 sig_type=std_logic lab=VSS}
N 2400 -360 2760 -360 {lab=X1}
N 2760 -360 2760 -40 {lab=X1}
N 2760 -40 2800 -40 {lab=X1}
N 2840 -10 2840 10 {lab=VSS}
T {wide, weak inversion, gain near 0.5 in triode at 16 mV} 2760 50 0 0 0.2 0.2 {}

T {pair well filter} 0 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 60 320 0 0 {name=RW_0 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 60 290 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 350 0 1 {name=l102 sig_type=std_logic lab=WF1}
C {devices/lab_pin.sym} 40 320 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 220 320 0 0 {name=RW_1 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 290 0 1 {name=l104 sig_type=std_logic lab=WF1}
C {devices/lab_pin.sym} 220 350 0 1 {name=l105 sig_type=std_logic lab=WF2}
C {devices/lab_pin.sym} 200 320 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 380 320 0 0 {name=RW_2 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 290 0 1 {name=l107 sig_type=std_logic lab=WF2}
C {devices/lab_pin.sym} 380 350 0 1 {name=l108 sig_type=std_logic lab=WF3}
C {devices/lab_pin.sym} 360 320 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 540 320 0 0 {name=RW_3 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 290 0 1 {name=l110 sig_type=std_logic lab=WF3}
C {devices/lab_pin.sym} 540 350 0 1 {name=l111 sig_type=std_logic lab=WF4}
C {devices/lab_pin.sym} 520 320 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 320 0 0 {name=RW_4 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 290 0 1 {name=l113 sig_type=std_logic lab=WF4}
C {devices/lab_pin.sym} 700 350 0 1 {name=l114 sig_type=std_logic lab=WELL}
C {devices/lab_pin.sym} 680 320 0 0 {name=l115 sig_type=std_logic lab=VSS}
T {five 0.35/200 segments, about 1 MOhm} 0 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 320 0 0 {name=MCW L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 290 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 320 0 0 {name=l117 sig_type=std_logic lab=WELL}
C {devices/lab_pin.sym} 920 350 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 320 0 1 {name=l119 sig_type=std_logic lab=VSS}
T {20/20 gate, about 3.4 pF} 860 380 0 0 0.2 0.2 {}
T {The low-pass at about 50 kHz keeps supply ripple off the pair bulk, whose gate-bulk} 0 420 0 0 0.2 0.2 {}
T {capacitance coupled it into INP through the tap tree. The well draws only leakage.} 0 440 0 0 0.2 0.2 {}

T {input filter} 1100 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1160 320 0 0 {name=RIN W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 290 0 1 {name=l171 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1160 350 0 1 {name=l172 sig_type=std_logic lab=INP_FILTERED}
C {devices/lab_pin.sym} 1140 320 0 0 {name=l173 sig_type=std_logic lab=VSS}
T {one 0.35/100 segment, about 0.1 MOhm} 1100 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 320 0 0 {name=CIN_0 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 290 0 1 {name=l174 sig_type=std_logic lab=INP_FILTERED}
C {devices/lab_pin.sym} 1300 350 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 320 0 0 {name=CIN_1 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 290 0 1 {name=l176 sig_type=std_logic lab=INP_FILTERED}
C {devices/lab_pin.sym} 1400 350 0 1 {name=l177 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 320 0 0 {name=CIN_2 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 290 0 1 {name=l178 sig_type=std_logic lab=INP_FILTERED}
C {devices/lab_pin.sym} 1500 350 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 320 0 0 {name=CIN_3 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 290 0 1 {name=l180 sig_type=std_logic lab=INP_FILTERED}
C {devices/lab_pin.sym} 1600 350 0 1 {name=l181 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 320 0 0 {name=CIN_4 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 290 0 1 {name=l182 sig_type=std_logic lab=INP_FILTERED}
C {devices/lab_pin.sym} 1700 350 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 320 0 0 {name=CIN_5 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 290 0 1 {name=l184 sig_type=std_logic lab=INP_FILTERED}
C {devices/lab_pin.sym} 1800 350 0 1 {name=l185 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 320 0 0 {name=CIN_6 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 290 0 1 {name=l186 sig_type=std_logic lab=INP_FILTERED}
C {devices/lab_pin.sym} 1900 350 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 320 0 0 {name=CIN_7 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 290 0 1 {name=l188 sig_type=std_logic lab=INP_FILTERED}
C {devices/lab_pin.sym} 2000 350 0 1 {name=l189 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 320 0 0 {name=CIN_8 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 290 0 1 {name=l190 sig_type=std_logic lab=INP_FILTERED}
C {devices/lab_pin.sym} 2100 350 0 1 {name=l191 sig_type=std_logic lab=VSS}
T {nine 29 x 29 MIM units, about 15 pF, bottom plates on VSS} 1300 380 0 0 0.2 0.2 {}
T {The tree steps VSEL in nanoseconds, and after an upward slew X1 came back too late to stop OUT,} 1100 420 0 0 0.2 0.2 {}
T {which overshot its new set-point by 41 mV at ff_hot. A low-pass of 1.6 us (100 kHz at tt) lets OUT follow without slewing.} 1100 440 0 0 0.2 0.2 {}
T {At 0.5 us a step from 2 to 63 still overshot by 34 mV, and 4.8 time constants stay well within the 20 us settling.} 1100 460 0 0 0.2 0.2 {}
T {R stays low because a supply step moves TAIL and WELL, whose charge through the pair gates flows in R:} 1100 480 0 0 0.2 0.2 {}
T {with 0.3 MOhm and 5 pF the line step moved OUT 4.7 mV more at tt than with no filter, with 0.1 MOhm and 15 pF 1.1 mV more.} 1100 500 0 0 0.2 0.2 {}

T {output hold} 3100 -780 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3140 -680 0 0 {name=MHIP L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3160 -710 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3120 -680 0 0 {name=l121 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 3160 -650 0 1 {name=l122 sig_type=std_logic lab=HOLDB}
C {devices/lab_pin.sym} 3160 -680 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3140 -580 0 0 {name=MHIN L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3160 -610 0 1 {name=l124 sig_type=std_logic lab=HOLDB}
C {devices/lab_pin.sym} 3120 -580 0 0 {name=l125 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 3160 -550 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3160 -580 0 1 {name=l127 sig_type=std_logic lab=VSS}
T {inverter, minimum size} 3060 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -680 0 0 {name=MHPC L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -710 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3380 -680 0 0 {name=l129 sig_type=std_logic lab=HOLDB}
C {devices/lab_pin.sym} 3420 -650 0 1 {name=l130 sig_type=std_logic lab=HG}
C {devices/lab_pin.sym} 3420 -680 0 1 {name=l131 sig_type=std_logic lab=VDD}
T {charges HG to VDD at once while held} 3360 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -680 0 0 {name=MHX L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 -710 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3880 -680 0 0 {name=l141 sig_type=std_logic lab=HG}
C {devices/lab_pin.sym} 3920 -650 0 1 {name=l142 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 3920 -680 0 1 {name=l143 sig_type=std_logic lab=VSS}
T {small follower lifts X1 while HG is high, so MN6 sinks MP7 and OUT stays at VSS.} 3860 -740 0 0 0.2 0.2 {}
T {As HG falls, its pull on X1 fades, OUT rises once, and the loop takes X1 over without a slew overshoot.} 3860 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -520 0 0 {name=MHF L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 -550 0 1 {name=l144 sig_type=std_logic lab=TOPA}
C {devices/lab_pin.sym} 3880 -520 0 0 {name=l145 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 3920 -490 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3920 -520 0 1 {name=l147 sig_type=std_logic lab=VSS}
T {small switch grounds the fold mirror gate while held, so the first stage sinks nothing from X1 and MHX draws nothing} 3860 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -340 0 0 {name=MHO L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 -370 0 1 {name=l148 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 3880 -340 0 0 {name=l149 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 3920 -310 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3920 -340 0 1 {name=l151 sig_type=std_logic lab=VSS}
T {switch holds OUT while VDD is too low for the follower, wide to conduct from HOLD of 0.3 V} 3860 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3420 -540 0 0 {name=RH W=0.35 L=6000 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3420 -570 0 1 {name=l301 sig_type=std_logic lab=HG}
C {devices/lab_pin.sym} 3420 -510 0 1 {name=l302 sig_type=std_logic lab=HOLDD}
C {devices/lab_pin.sym} 3400 -540 0 0 {name=l303 sig_type=std_logic lab=VSS}
T {about 6 MOhm to HOLDD, with the gates below a 60 us fall of HG after the release} 3360 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -400 0 0 {name=MHC_0 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -430 0 1 {name=l304 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3380 -400 0 0 {name=l305 sig_type=std_logic lab=HG}
C {devices/lab_pin.sym} 3420 -370 0 1 {name=l306 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3420 -400 0 1 {name=l307 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3510 -400 0 0 {name=MHC_1 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3530 -430 0 1 {name=l308 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3490 -400 0 0 {name=l309 sig_type=std_logic lab=HG}
C {devices/lab_pin.sym} 3530 -370 0 1 {name=l310 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3530 -400 0 1 {name=l311 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3620 -400 0 0 {name=MHC_2 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3640 -430 0 1 {name=l312 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3600 -400 0 0 {name=l313 sig_type=std_logic lab=HG}
C {devices/lab_pin.sym} 3640 -370 0 1 {name=l314 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3640 -400 0 1 {name=l315 sig_type=std_logic lab=VSS}
T {three 20/20 gates, about 10 pF} 3360 -340 0 0 0.2 0.2 {}

T {HOLD buffer and pull-up} 4300 -780 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4340 -680 0 0 {name=MHDP L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4360 -710 0 1 {name=l401 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4320 -680 0 0 {name=l402 sig_type=std_logic lab=HOLDB}
C {devices/lab_pin.sym} 4360 -650 0 1 {name=l403 sig_type=std_logic lab=HOLDD}
C {devices/lab_pin.sym} 4360 -680 0 1 {name=l404 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4340 -580 0 0 {name=MHDN L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4360 -610 0 1 {name=l405 sig_type=std_logic lab=HOLDD}
C {devices/lab_pin.sym} 4320 -580 0 0 {name=l406 sig_type=std_logic lab=HOLDB}
C {devices/lab_pin.sym} 4360 -550 0 1 {name=l407 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4360 -580 0 1 {name=l408 sig_type=std_logic lab=VSS}
T {MHDP, MHDN: HOLDD drives RH, so that HOLD carries gates alone} 4300 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4340 -380 0 0 {name=CHU model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4340 -410 0 1 {name=l409 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 4340 -350 0 1 {name=l410 sig_type=std_logic lab=VDD}
T {CHU 20x20 MIM, about 0.8 pF: HOLD follows VDD through it from the start of a ramp,} 4300 -300 0 0 0.2 0.2 {}
T {while the core's logic is still too weak at 0.3 V and -40 C to drive it, so that MHO holds OUT early} 4300 -280 0 0 0.2 0.2 {}
