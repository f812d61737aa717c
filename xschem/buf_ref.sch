v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference buffer} -20 -760 0 0 0.5 0.5 {}
T {bias} 340 -640 0 0 0.3 0.3 {}
T {tail} 600 -640 0 0 0.3 0.3 {}
T {input pair} 100 -420 0 0 0.3 0.3 {}
T {mirror load} 100 80 0 0 0.3 0.3 {}
T {compensation} 1240 -400 0 0 0.3 0.3 {}
T {second stage} 1560 -640 0 0 0.3 0.3 {}

C {devices/iopin.sym} -20 -600 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -20 -560 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -20 -150 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -20 -180 0 0 {name=p4 lab=INN}
C {devices/opin.sym} 1740 -240 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} 300 -380 0 1 {name=p6 lab=IBIAS}

C {sky130_fd_pr/pfet_01v8.sym} 440 -440 0 0 {name=MPB L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -490 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 -440 0 1 {name=l2 sig_type=std_logic lab=VDD}
N 460 -470 460 -490 {lab=VDD}
N 460 -410 460 -380 {lab=IBIAS}
N 420 -440 400 -440 {lab=IBIAS}
N 400 -440 400 -380 {lab=IBIAS}
N 300 -380 400 -380 {lab=IBIAS}
N 400 -380 460 -380 {lab=IBIAS}
N 460 -380 590 -380 {lab=IBIAS}
N 590 -380 590 -440 {lab=IBIAS}
N 590 -440 610 -440 {lab=IBIAS}
T {bias diode, mirror unit 4/4 for 1 uA} 340 -560 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 630 -440 0 0 {name=MPT L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 650 -490 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 650 -440 0 1 {name=l4 sig_type=std_logic lab=VDD}
N 650 -470 650 -490 {lab=VDD}
N 650 -410 650 -320 {lab=TAIL}
T {tail, one unit (1 uA)} 600 -530 0 0 0.2 0.2 {}

C {devices/lab_pin.sym} 100 -320 0 0 {name=l5 sig_type=std_logic lab=TAIL}
N 100 -320 140 -320 {lab=TAIL}
N 140 -320 280 -320 {lab=TAIL}
N 280 -320 420 -320 {lab=TAIL}
N 420 -320 560 -320 {lab=TAIL}
N 560 -320 650 -320 {lab=TAIL}
N 650 -320 740 -320 {lab=TAIL}
N 740 -320 880 -320 {lab=TAIL}
N 880 -320 1020 -320 {lab=TAIL}
N 1020 -320 1160 -320 {lab=TAIL}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -240 0 0 {name=MP2_0 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 140 -240 0 1 {name=l6 sig_type=std_logic lab=WELL}
N 140 -270 140 -320 {lab=TAIL}
N 100 -240 100 -180 {lab=INN}
N 140 -210 140 -120 {lab=MIR}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -240 0 0 {name=MP2_1 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 -240 0 1 {name=l7 sig_type=std_logic lab=WELL}
N 280 -270 280 -320 {lab=TAIL}
N 240 -240 240 -180 {lab=INN}
N 280 -210 280 -120 {lab=MIR}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -240 0 0 {name=MP2_2 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -240 0 1 {name=l8 sig_type=std_logic lab=WELL}
N 420 -270 420 -320 {lab=TAIL}
N 380 -240 380 -180 {lab=INN}
N 420 -210 420 -120 {lab=MIR}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 -240 0 0 {name=MP2_3 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 560 -240 0 1 {name=l9 sig_type=std_logic lab=WELL}
N 560 -270 560 -320 {lab=TAIL}
N 520 -240 520 -180 {lab=INN}
N 560 -210 560 -120 {lab=MIR}
T {bulk on WELL, VDD at DC, lifts TAIL and gives the pair more V_SD} 100 -360 0 0 0.2 0.2 {}

N -20 -180 100 -180 {lab=INN}
N 100 -180 240 -180 {lab=INN}
N 240 -180 380 -180 {lab=INN}
N 380 -180 520 -180 {lab=INN}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -240 0 0 {name=MP1_0 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 -240 0 1 {name=l10 sig_type=std_logic lab=WELL}
N 740 -270 740 -320 {lab=TAIL}
N 700 -240 700 -150 {lab=INP_FILTERED}
N 740 -210 740 -120 {lab=X1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 -240 0 0 {name=MP1_1 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 -240 0 1 {name=l11 sig_type=std_logic lab=WELL}
N 880 -270 880 -320 {lab=TAIL}
N 840 -240 840 -150 {lab=INP_FILTERED}
N 880 -210 880 -120 {lab=X1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -240 0 0 {name=MP1_2 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -240 0 1 {name=l12 sig_type=std_logic lab=WELL}
N 1020 -270 1020 -320 {lab=TAIL}
N 980 -240 980 -150 {lab=INP_FILTERED}
N 1020 -210 1020 -120 {lab=X1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 -240 0 0 {name=MP1_3 L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 -240 0 1 {name=l13 sig_type=std_logic lab=WELL}
N 1160 -270 1160 -320 {lab=TAIL}
N 1120 -240 1120 -150 {lab=INP_FILTERED}
N 1160 -210 1160 -120 {lab=X1}
T {pair half is 4 x 6/8, 192 um2 for 1.1 mV sigma, gates on the filtered input} 700 -360 0 0 0.2 0.2 {}

N -20 -150 40 -150 {lab=INP}
C {devices/lab_pin.sym} 700 -150 0 0 {name=l65 sig_type=std_logic lab=INP_FILTERED}
N 700 -150 840 -150 {lab=INP_FILTERED}
N 840 -150 980 -150 {lab=INP_FILTERED}
N 980 -150 1120 -150 {lab=INP_FILTERED}

C {devices/lab_pin.sym} 140 -120 0 0 {name=l14 sig_type=std_logic lab=MIR}
N 140 -120 180 -120 {lab=MIR}
N 180 -120 280 -120 {lab=MIR}
N 280 -120 420 -120 {lab=MIR}
N 420 -120 560 -120 {lab=MIR}
N 180 -120 180 -90 {lab=MIR}
N 180 -90 240 -90 {lab=MIR}
N 240 -90 380 -90 {lab=MIR}
N 380 -90 840 -90 {lab=MIR}
N 840 -90 980 -90 {lab=MIR}

C {sky130_fd_pr/nfet_01v8.sym} 260 -40 0 0 {name=MN3_0 L=16 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -40 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 10 0 1 {name=l16 sig_type=std_logic lab=VSS}
N 280 -70 280 -120 {lab=MIR}
N 240 -40 240 -90 {lab=MIR}
N 280 -10 280 10 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -40 0 0 {name=MN3_1 L=16 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -40 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 10 0 1 {name=l18 sig_type=std_logic lab=VSS}
N 420 -70 420 -120 {lab=MIR}
N 380 -40 380 -90 {lab=MIR}
N 420 -10 420 10 {lab=VSS}
T {load half is 2 x 6/16, long L keeps its gm share low, V_GS near that of MN6 for low offset} 100 50 0 0 0.2 0.2 {}

C {devices/lab_pin.sym} 1560 -120 0 1 {name=l19 sig_type=std_logic lab=X1}
N 740 -120 880 -120 {lab=X1}
N 880 -120 1020 -120 {lab=X1}
N 1020 -120 1160 -120 {lab=X1}
N 1160 -120 1320 -120 {lab=X1}
N 1320 -120 1560 -120 {lab=X1}

C {sky130_fd_pr/nfet_01v8.sym} 860 -40 0 0 {name=MN4_0 L=16 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -40 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 10 0 1 {name=l21 sig_type=std_logic lab=VSS}
N 880 -70 880 -120 {lab=X1}
N 840 -40 840 -90 {lab=MIR}
N 880 -10 880 10 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -40 0 0 {name=MN4_1 L=16 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -40 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 10 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 1020 -70 1020 -120 {lab=X1}
N 980 -40 980 -90 {lab=MIR}
N 1020 -10 1020 10 {lab=VSS}
T {mirror output, the same 2 x 6/16 units as the load half} 740 50 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1320 -190 2 1 {name=RZ W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -190 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 -240 0 0 {name=l25 sig_type=std_logic lab=ZC}
N 1320 -120 1320 -160 {lab=X1}
N 1320 -220 1320 -240 {lab=ZC}
T {about 20 kOhm, above 1/gm of MN6} 1440 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 -270 2 1 {name=CC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 1320 -300 1640 -300 {lab=OUT}
T {about 1 pF, bottom plate on OUT} 1440 -280 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1620 -440 0 0 {name=MP7 L=4 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -440 0 0 {name=l26 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1640 -490 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1640 -440 0 1 {name=l28 sig_type=std_logic lab=VDD}
N 1640 -470 1640 -490 {lab=VDD}
N 1640 -410 1640 -300 {lab=OUT}
N 1640 -300 1640 -240 {lab=OUT}
N 1640 -240 1640 -70 {lab=OUT}
N 1640 -240 1740 -240 {lab=OUT}
T {10 units, over twice the string current} 1560 -560 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1620 -40 0 0 {name=MN6 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1640 -40 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1640 10 0 1 {name=l30 sig_type=std_logic lab=VSS}
N 1560 -120 1560 -40 {lab=X1}
N 1560 -40 1600 -40 {lab=X1}
N 1640 -10 1640 10 {lab=VSS}
T {20/2 for gm and a low X1, which gives MP1 the V_SD for 64 dB of loop gain at fs_lv_hot} 1560 50 0 0 0.2 0.2 {}

T {pair well filter} -1000 -700 0 0 0.3 0.3 {}
T {ten 0.35/200 segments, about 2 MOhm, a 4 kHz low-pass with the gates below.} -1000 -480 0 0 0.2 0.2 {}
T {Above it, supply ripple no longer moves the pair's threshold and TAIL with it,} -1000 -460 0 0 0.2 0.2 {}
T {which coupled into VREF through the gates of MP1. The well draws only leakage.} -1000 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -1000 -560 0 0 {name=RW_0 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1020 -560 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1000 -610 0 0 {name=l42 sig_type=std_logic lab=VDD}
N -1000 -590 -1000 -610 {lab=VDD}
N -1000 -530 -920 -530 {lab=net1}
C {sky130_fd_pr/res_high_po.sym} -920 -560 0 0 {name=RW_1 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -940 -560 0 0 {name=l43 sig_type=std_logic lab=VSS}
N -920 -590 -840 -590 {lab=net2}
C {sky130_fd_pr/res_high_po.sym} -840 -560 0 0 {name=RW_2 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -860 -560 0 0 {name=l44 sig_type=std_logic lab=VSS}
N -840 -530 -760 -530 {lab=net3}
C {sky130_fd_pr/res_high_po.sym} -760 -560 0 0 {name=RW_3 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -780 -560 0 0 {name=l45 sig_type=std_logic lab=VSS}
N -760 -590 -680 -590 {lab=net4}
C {sky130_fd_pr/res_high_po.sym} -680 -560 0 0 {name=RW_4 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -700 -560 0 0 {name=l46 sig_type=std_logic lab=VSS}
N -680 -530 -600 -530 {lab=net5}
C {sky130_fd_pr/res_high_po.sym} -600 -560 0 0 {name=RW_5 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -620 -560 0 0 {name=l47 sig_type=std_logic lab=VSS}
N -600 -590 -520 -590 {lab=net6}
C {sky130_fd_pr/res_high_po.sym} -520 -560 0 0 {name=RW_6 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -540 -560 0 0 {name=l48 sig_type=std_logic lab=VSS}
N -520 -530 -440 -530 {lab=net7}
C {sky130_fd_pr/res_high_po.sym} -440 -560 0 0 {name=RW_7 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -460 -560 0 0 {name=l49 sig_type=std_logic lab=VSS}
N -440 -590 -360 -590 {lab=net8}
C {sky130_fd_pr/res_high_po.sym} -360 -560 0 0 {name=RW_8 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -380 -560 0 0 {name=l50 sig_type=std_logic lab=VSS}
N -360 -530 -280 -530 {lab=net9}
C {sky130_fd_pr/res_high_po.sym} -280 -560 0 0 {name=RW_9 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 -560 0 0 {name=l51 sig_type=std_logic lab=VSS}
N -280 -590 -280 -610 {lab=WELL}
C {devices/lab_pin.sym} -280 -610 0 1 {name=l52 sig_type=std_logic lab=WELL}
T {six 20/20 gates, about 20 pF, a quarter of the area of a MIM} -1000 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -360 0 0 {name=MCW_0 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1020 -360 0 0 {name=l53 sig_type=std_logic lab=WELL}
N -980 -390 -980 -360 {lab=VSS}
N -980 -360 -980 -330 {lab=VSS}
C {devices/lab_pin.sym} -980 -330 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -870 -360 0 0 {name=MCW_1 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -890 -360 0 0 {name=l55 sig_type=std_logic lab=WELL}
N -850 -390 -850 -360 {lab=VSS}
N -850 -360 -850 -330 {lab=VSS}
C {devices/lab_pin.sym} -850 -330 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -740 -360 0 0 {name=MCW_2 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -760 -360 0 0 {name=l57 sig_type=std_logic lab=WELL}
N -720 -390 -720 -360 {lab=VSS}
N -720 -360 -720 -330 {lab=VSS}
C {devices/lab_pin.sym} -720 -330 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -610 -360 0 0 {name=MCW_3 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -630 -360 0 0 {name=l59 sig_type=std_logic lab=WELL}
N -590 -390 -590 -360 {lab=VSS}
N -590 -360 -590 -330 {lab=VSS}
C {devices/lab_pin.sym} -590 -330 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -480 -360 0 0 {name=MCW_4 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -500 -360 0 0 {name=l61 sig_type=std_logic lab=WELL}
N -460 -390 -460 -360 {lab=VSS}
N -460 -360 -460 -330 {lab=VSS}
C {devices/lab_pin.sym} -460 -330 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -350 -360 0 0 {name=MCW_5 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -370 -360 0 0 {name=l63 sig_type=std_logic lab=WELL}
N -330 -390 -330 -360 {lab=VSS}
N -330 -360 -330 -330 {lab=VSS}
C {devices/lab_pin.sym} -330 -330 0 1 {name=l64 sig_type=std_logic lab=VSS}

T {input filter} -1000 -200 0 0 0.3 0.3 {}
T {two 0.35/300 segments, 0.6 MOhm, an 80 kHz low-pass with the capacitors below.} -1000 20 0 0 0.2 0.2 {}
T {It takes out the core's own supply ripple on VREF above it, and the capacitors hold} -1000 40 0 0 0.2 0.2 {}
T {INP_FILTERED against the pair's gate charge, which VREF saw through CV alone.} -1000 60 0 0 0.2 0.2 {}
T {No current flows in it, so it adds no offset. With the core's 0.5 MOhm output} -1000 80 0 0 0.2 0.2 {}
T {resistance, INP_FILTERED follows VREF with a time constant near 4 us.} -1000 100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1000 -110 0 0 {name=l66 sig_type=std_logic lab=INP}
N -1000 -90 -1000 -110 {lab=INP}
C {sky130_fd_pr/res_high_po.sym} -1000 -60 0 0 {name=RFILTER_0 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1020 -60 0 0 {name=l67 sig_type=std_logic lab=VSS}
N -1000 -30 -920 -30 {lab=net10}
C {sky130_fd_pr/res_high_po.sym} -920 -60 0 0 {name=RFILTER_1 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -940 -60 0 0 {name=l68 sig_type=std_logic lab=VSS}
N -920 -90 -920 -110 {lab=INP_FILTERED}
C {devices/lab_pin.sym} -920 -110 0 1 {name=l71 sig_type=std_logic lab=INP_FILTERED}
T {four 19.5 x 19.5 MIM units, 3.1 pF, bottom plates on VSS} -1000 260 0 0 0.2 0.2 {}
T {Gates of nfet_01v8 at VREF sat near their threshold, where only part of C_ox is there.} -1000 280 0 0 0.2 0.2 {}
T {The MIM is all there from 0 V and must be charged as VREF first rises, so the resistor is long and the} -1000 300 0 0 0.2 0.2 {}
T {capacitor small: with 0.4 MOhm and 4.7 pF the core settled 7 us later at ss_cold (97 us against 100 us).} -1000 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1000 200 0 0 {name=CFILTER_0 model=cap_mim_m3_1 W=19.5 L=19.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -1000 170 0 1 {name=l72 sig_type=std_logic lab=INP_FILTERED}
C {devices/lab_pin.sym} -1000 230 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -900 200 0 0 {name=CFILTER_1 model=cap_mim_m3_1 W=19.5 L=19.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -900 170 0 1 {name=l74 sig_type=std_logic lab=INP_FILTERED}
C {devices/lab_pin.sym} -900 230 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 200 0 0 {name=CFILTER_2 model=cap_mim_m3_1 W=19.5 L=19.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -800 170 0 1 {name=l76 sig_type=std_logic lab=INP_FILTERED}
C {devices/lab_pin.sym} -800 230 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 200 0 0 {name=CFILTER_3 model=cap_mim_m3_1 W=19.5 L=19.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -700 170 0 1 {name=l78 sig_type=std_logic lab=INP_FILTERED}
C {devices/lab_pin.sym} -700 230 0 1 {name=l79 sig_type=std_logic lab=VSS}
