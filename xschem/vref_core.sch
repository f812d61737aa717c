v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference core vref_core: VREF = K_n*V_Gn - K_p*V_Gp} 0 -2060 0 0 0.6 0.6 {}
T {Drawn by hand. Mirror half units are pfet_01v8 3.5/10 on GPN and nfet_01v8 1/16 on GNP. Every resistor is res_high_po 0.69 um wide, cut into 100 um segments.} 0 -1990 0 0 0.25 0.25 {}
T {K_n = alpha_n*R3/R1 = 0.84 with alpha_n = MP4/MP1 = 1, K_p = alpha_p*R3/R2 = 0.14 with alpha_p = MN4/MN1 = 1/4.} 0 -1955 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -1700 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -1650 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -400 -1600 0 0 {name=p3 lab=VREF}
C {devices/iopin.sym} -400 -1550 0 0 {name=p4 lab=IBREF}
C {devices/iopin.sym} -400 -1500 0 0 {name=p5 lab=IBOUT}
C {devices/opin.sym} -400 -1450 0 0 {name=p6 lab=HOLD}
T {Ports} -440 -1760 0 0 0.3 0.3 {}

T {NMOS generator} 0 -1860 0 0 0.5 0.5 {}
T {V_Gn = V(VRN) = R1 x I_n. The loop VRN, M4N, D4N, M3N, GPN, MP1 holds M4N at I_n/2.} 0 -1815 0 0 0.22 0.22 {}
T {MP1: 4 x 3.5/10, master into R1, 0.35 uA a half unit} 0 -1760 0 0 0.18 0.18 {}
T {MP2: 2 x 3.5/10, slave into M4N, N = 2} 400 -1735 0 0 0.18 0.18 {}
T {MP3: 4 x 3.5/10, GPN diode, keeps the GPN pole above crossover} 680 -1710 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1600 0 0 {name=MP1_0 L=10 W=3.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 20 -1630 20 -1660 {lab=VDD}
N 20 -1570 20 -1540 {lab=VRN}
C {devices/lab_pin.sym} -20 -1600 0 0 {name=la1 sig_type=std_logic lab=GPN}
C {devices/lab_pin.sym} 20 -1600 2 0 {name=la2 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 -1600 0 0 {name=MP1_1 L=10 W=3.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 120 -1630 120 -1660 {lab=VDD}
N 120 -1570 120 -1540 {lab=VRN}
C {devices/lab_pin.sym} 80 -1600 0 0 {name=la3 sig_type=std_logic lab=GPN}
C {devices/lab_pin.sym} 120 -1600 2 0 {name=la4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1600 0 0 {name=MP1_2 L=10 W=3.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 220 -1630 220 -1660 {lab=VDD}
N 220 -1570 220 -1540 {lab=VRN}
C {devices/lab_pin.sym} 180 -1600 0 0 {name=la5 sig_type=std_logic lab=GPN}
C {devices/lab_pin.sym} 220 -1600 2 0 {name=la6 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -1600 0 0 {name=MP1_3 L=10 W=3.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 320 -1630 320 -1660 {lab=VDD}
N 320 -1570 320 -1540 {lab=VRN}
C {devices/lab_pin.sym} 280 -1600 0 0 {name=la7 sig_type=std_logic lab=GPN}
C {devices/lab_pin.sym} 320 -1600 2 0 {name=la8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 450 -1600 0 0 {name=MP2_0 L=10 W=3.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 470 -1630 470 -1660 {lab=VDD}
N 470 -1570 470 -1540 {lab=D4N}
C {devices/lab_pin.sym} 430 -1600 0 0 {name=la9 sig_type=std_logic lab=GPN}
C {devices/lab_pin.sym} 470 -1600 2 0 {name=la10 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 550 -1600 0 0 {name=MP2_1 L=10 W=3.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 570 -1630 570 -1660 {lab=VDD}
N 570 -1570 570 -1540 {lab=D4N}
C {devices/lab_pin.sym} 530 -1600 0 0 {name=la11 sig_type=std_logic lab=GPN}
C {devices/lab_pin.sym} 570 -1600 2 0 {name=la12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 -1600 0 0 {name=MP3_0 L=10 W=3.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 720 -1630 720 -1660 {lab=VDD}
N 720 -1570 720 -1540 {lab=GPN}
C {devices/lab_pin.sym} 680 -1600 0 0 {name=la13 sig_type=std_logic lab=GPN}
C {devices/lab_pin.sym} 720 -1600 2 0 {name=la14 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -1600 0 0 {name=MP3_1 L=10 W=3.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 820 -1630 820 -1660 {lab=VDD}
N 820 -1570 820 -1540 {lab=GPN}
C {devices/lab_pin.sym} 780 -1600 0 0 {name=la15 sig_type=std_logic lab=GPN}
C {devices/lab_pin.sym} 820 -1600 2 0 {name=la16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 -1600 0 0 {name=MP3_2 L=10 W=3.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 920 -1630 920 -1660 {lab=VDD}
N 920 -1570 920 -1540 {lab=GPN}
C {devices/lab_pin.sym} 880 -1600 0 0 {name=la17 sig_type=std_logic lab=GPN}
C {devices/lab_pin.sym} 920 -1600 2 0 {name=la18 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -1600 0 0 {name=MP3_3 L=10 W=3.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1020 -1630 1020 -1660 {lab=VDD}
N 1020 -1570 1020 -1540 {lab=GPN}
C {devices/lab_pin.sym} 980 -1600 0 0 {name=la19 sig_type=std_logic lab=GPN}
C {devices/lab_pin.sym} 1020 -1600 2 0 {name=la20 sig_type=std_logic lab=VDD}
N 20 -1660 1020 -1660 {lab=VDD}
C {devices/lab_pin.sym} 20 -1660 0 0 {name=la21 sig_type=std_logic lab=VDD}
N 20 -1540 320 -1540 {lab=VRN}
C {devices/lab_pin.sym} 20 -1540 0 0 {name=la22 sig_type=std_logic lab=VRN}
N 470 -1540 570 -1540 {lab=D4N}
C {devices/lab_pin.sym} 570 -1540 2 0 {name=la23 sig_type=std_logic lab=D4N}
N 720 -1540 1020 -1540 {lab=GPN}
C {devices/lab_pin.sym} 1020 -1540 2 0 {name=la24 sig_type=std_logic lab=GPN}
N 150 -1540 150 -1330 {lab=VRN}
N 150 -1400 450 -1400 {lab=VRN}
N 450 -1400 450 -1300 {lab=VRN}
N 490 -1540 490 -1330 {lab=D4N}
N 490 -1330 700 -1330 {lab=D4N}
N 700 -1330 700 -1300 {lab=D4N}
N 700 -1300 780 -1300 {lab=D4N}
N 820 -1540 820 -1330 {lab=GPN}
C {sky130_fd_pr/nfet_01v8.sym} 470 -1300 0 0 {name=M4N L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 490 -1270 2 0 {name=la25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 490 -1300 2 0 {name=la26 sig_type=std_logic lab=VSS}
T {M4N 2/20: CTAT device near 7 uA per square,} 400 -1230 0 0 0.18 0.18 {}
T {wide enough to avoid the narrow-width shift} 400 -1210 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -1300 0 0 {name=C1 model=cap_mim_m3_1 W=80 L=80 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 -1270 2 0 {name=la27 sig_type=std_logic lab=VSS}
T {C1 80x80 MIM: dominant pole of the NMOS loop} 560 -1420 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -1300 0 0 {name=M3N L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -1270 2 0 {name=la28 sig_type=std_logic lab=S3N}
C {devices/lab_pin.sym} 820 -1300 2 0 {name=la29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 820 -1240 0 0 {name=R4_0 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 820 -1180 0 0 {name=R4_1 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
N 800 -1240 800 -1180 {lab=VSS}
C {devices/lab_pin.sym} 800 -1180 0 0 {name=la30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -1150 2 0 {name=la31 sig_type=std_logic lab=VSS}
T {M3N 4/4 over R4 (2 segments): loop gain stage,} 860 -1250 0 0 0.18 0.18 {}
T {wide for headroom at ss_cold, degenerated to hold the loop gm down} 860 -1230 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 150 -1300 0 0 {name=R1_0 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 150 -1240 0 0 {name=R1_1 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 150 -1180 0 0 {name=R1_2 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 150 -1120 0 0 {name=R1_3 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 150 -1060 0 0 {name=R1_4 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 150 -1000 0 0 {name=R1_5 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 150 -940 0 0 {name=R1_6 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 150 -880 0 0 {name=R1_7 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 150 -820 0 0 {name=R1_8 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 150 -760 0 0 {name=R1_9 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 150 -700 0 0 {name=R1_10 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 150 -640 0 0 {name=R1_11 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 150 -850 2 0 {name=la32 sig_type=std_logic lab=VRT}
C {devices/lab_pin.sym} 150 -610 2 0 {name=la33 sig_type=std_logic lab=VSS}
N 130 -1300 130 -640 {lab=VSS}
C {devices/lab_pin.sym} 130 -640 0 0 {name=la34 sig_type=std_logic lab=VSS}
T {R1: 12 segments, 1.4 uA at V_Gn 0.77 V} 200 -1100 0 0 0.18 0.18 {}
T {VRT, four segments above VSS, is the} 200 -870 0 0 0.18 0.18 {}
T {reference of the start-up probe} 200 -850 0 0 0.18 0.18 {}

T {PMOS generator} 1400 -1860 0 0 0.5 0.5 {}
T {V_Gp = VDD - V(VRP) = R2 x I_p. The loop VRP, M4P, D4P, M3P, GNP, MN1 holds M4P at I_p/8.} 1400 -1815 0 0 0.22 0.22 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -1600 0 0 {name=R2_0 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 -1540 0 0 {name=R2_1 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 -1480 0 0 {name=R2_2 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 -1420 0 0 {name=R2_3 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 -1360 0 0 {name=R2_4 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 -1300 0 0 {name=R2_5 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 -1240 0 0 {name=R2_6 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 -1180 0 0 {name=R2_7 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 -1120 0 0 {name=R2_8 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 -1060 0 0 {name=R2_9 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 -1000 0 0 {name=R2_10 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 -940 0 0 {name=R2_11 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 -880 0 0 {name=R2_12 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 -820 0 0 {name=R2_13 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 -760 0 0 {name=R2_14 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 -700 0 0 {name=R2_15 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 -640 0 0 {name=R2_16 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 -580 0 0 {name=R2_17 W=0.69 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -1630 2 0 {name=lb1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1500 -550 2 0 {name=lb2 sig_type=std_logic lab=VRP}
N 1480 -1600 1480 -580 {lab=VSS}
C {devices/lab_pin.sym} 1480 -580 0 0 {name=lb3 sig_type=std_logic lab=VSS}
T {R2: 17 segments and a 60 um trim segment,} 1540 -1700 0 0 0.18 0.18 {}
T {1.2 uA at V_Gp 1.0 V} 1540 -1680 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -1400 0 0 {name=M4P L=4 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -1430 2 0 {name=lb4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 -1400 0 0 {name=lb5 sig_type=std_logic lab=VRP}
C {devices/lab_pin.sym} 1820 -1400 2 0 {name=lb6 sig_type=std_logic lab=VDD}
N 1820 -1370 2100 -1370 {lab=D4P}
N 2100 -1370 2100 -1400 {lab=D4P}
N 2100 -1400 2180 -1400 {lab=D4P}
C {devices/lab_pin.sym} 1960 -1370 3 0 {name=lb7 sig_type=std_logic lab=D4P}
T {M4P pfet_01v8 8/4: CTAT device near 75 nA per square,} 1700 -1520 0 0 0.18 0.18 {}
T {low inversion, where its process shift is small} 1700 -1500 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -1400 0 0 {name=M3P L=20 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -1430 2 0 {name=lb8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 -1400 2 0 {name=lb9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 -1370 2 0 {name=lb10 sig_type=std_logic lab=GNP}
T {M3P lvt 1/20: drives the GNP diode,} 2160 -1330 0 0 0.18 0.18 {}
T {lvt for headroom at ss_cold} 2160 -1310 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 -1200 0 0 {name=C2 model=cap_mim_m3_1 W=80 L=80 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -1230 2 0 {name=lb11 sig_type=std_logic lab=D4P}
C {devices/lab_pin.sym} 1980 -1170 2 0 {name=lb12 sig_type=std_logic lab=VDD}
T {C2 80x80 MIM: dominant pole of the PMOS loop} 1900 -1130 0 0 0.18 0.18 {}
T {MN1: 16 x 1/16, master into R2, 75 nA a half unit} 1700 -1040 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -900 0 0 {name=MN1_0 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1720 -930 1720 -960 {lab=VRP}
N 1720 -870 1720 -840 {lab=VSS}
C {devices/lab_pin.sym} 1680 -900 0 0 {name=lb13 sig_type=std_logic lab=GNP}
C {devices/lab_pin.sym} 1720 -900 2 0 {name=lb14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -900 0 0 {name=MN1_1 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1820 -930 1820 -960 {lab=VRP}
N 1820 -870 1820 -840 {lab=VSS}
C {devices/lab_pin.sym} 1780 -900 0 0 {name=lb15 sig_type=std_logic lab=GNP}
C {devices/lab_pin.sym} 1820 -900 2 0 {name=lb16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -900 0 0 {name=MN1_2 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1920 -930 1920 -960 {lab=VRP}
N 1920 -870 1920 -840 {lab=VSS}
C {devices/lab_pin.sym} 1880 -900 0 0 {name=lb17 sig_type=std_logic lab=GNP}
C {devices/lab_pin.sym} 1920 -900 2 0 {name=lb18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -900 0 0 {name=MN1_3 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2020 -930 2020 -960 {lab=VRP}
N 2020 -870 2020 -840 {lab=VSS}
C {devices/lab_pin.sym} 1980 -900 0 0 {name=lb19 sig_type=std_logic lab=GNP}
C {devices/lab_pin.sym} 2020 -900 2 0 {name=lb20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -900 0 0 {name=MN1_4 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2120 -930 2120 -960 {lab=VRP}
N 2120 -870 2120 -840 {lab=VSS}
C {devices/lab_pin.sym} 2080 -900 0 0 {name=lb21 sig_type=std_logic lab=GNP}
C {devices/lab_pin.sym} 2120 -900 2 0 {name=lb22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -900 0 0 {name=MN1_5 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2220 -930 2220 -960 {lab=VRP}
N 2220 -870 2220 -840 {lab=VSS}
C {devices/lab_pin.sym} 2180 -900 0 0 {name=lb23 sig_type=std_logic lab=GNP}
C {devices/lab_pin.sym} 2220 -900 2 0 {name=lb24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -900 0 0 {name=MN1_6 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2320 -930 2320 -960 {lab=VRP}
N 2320 -870 2320 -840 {lab=VSS}
C {devices/lab_pin.sym} 2280 -900 0 0 {name=lb25 sig_type=std_logic lab=GNP}
C {devices/lab_pin.sym} 2320 -900 2 0 {name=lb26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -900 0 0 {name=MN1_7 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2420 -930 2420 -960 {lab=VRP}
N 2420 -870 2420 -840 {lab=VSS}
C {devices/lab_pin.sym} 2380 -900 0 0 {name=lb27 sig_type=std_logic lab=GNP}
C {devices/lab_pin.sym} 2420 -900 2 0 {name=lb28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -900 0 0 {name=MN1_8 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2520 -930 2520 -960 {lab=VRP}
N 2520 -870 2520 -840 {lab=VSS}
C {devices/lab_pin.sym} 2480 -900 0 0 {name=lb29 sig_type=std_logic lab=GNP}
C {devices/lab_pin.sym} 2520 -900 2 0 {name=lb30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -900 0 0 {name=MN1_9 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2620 -930 2620 -960 {lab=VRP}
N 2620 -870 2620 -840 {lab=VSS}
C {devices/lab_pin.sym} 2580 -900 0 0 {name=lb31 sig_type=std_logic lab=GNP}
C {devices/lab_pin.sym} 2620 -900 2 0 {name=lb32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -900 0 0 {name=MN1_10 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2720 -930 2720 -960 {lab=VRP}
N 2720 -870 2720 -840 {lab=VSS}
C {devices/lab_pin.sym} 2680 -900 0 0 {name=lb33 sig_type=std_logic lab=GNP}
C {devices/lab_pin.sym} 2720 -900 2 0 {name=lb34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -900 0 0 {name=MN1_11 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2820 -930 2820 -960 {lab=VRP}
N 2820 -870 2820 -840 {lab=VSS}
C {devices/lab_pin.sym} 2780 -900 0 0 {name=lb35 sig_type=std_logic lab=GNP}
C {devices/lab_pin.sym} 2820 -900 2 0 {name=lb36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -900 0 0 {name=MN1_12 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2920 -930 2920 -960 {lab=VRP}
N 2920 -870 2920 -840 {lab=VSS}
C {devices/lab_pin.sym} 2880 -900 0 0 {name=lb37 sig_type=std_logic lab=GNP}
C {devices/lab_pin.sym} 2920 -900 2 0 {name=lb38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -900 0 0 {name=MN1_13 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3020 -930 3020 -960 {lab=VRP}
N 3020 -870 3020 -840 {lab=VSS}
C {devices/lab_pin.sym} 2980 -900 0 0 {name=lb39 sig_type=std_logic lab=GNP}
C {devices/lab_pin.sym} 3020 -900 2 0 {name=lb40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -900 0 0 {name=MN1_14 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3120 -930 3120 -960 {lab=VRP}
N 3120 -870 3120 -840 {lab=VSS}
C {devices/lab_pin.sym} 3080 -900 0 0 {name=lb41 sig_type=std_logic lab=GNP}
C {devices/lab_pin.sym} 3120 -900 2 0 {name=lb42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -900 0 0 {name=MN1_15 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3220 -930 3220 -960 {lab=VRP}
N 3220 -870 3220 -840 {lab=VSS}
C {devices/lab_pin.sym} 3180 -900 0 0 {name=lb43 sig_type=std_logic lab=GNP}
C {devices/lab_pin.sym} 3220 -900 2 0 {name=lb44 sig_type=std_logic lab=VSS}
N 1720 -960 3220 -960 {lab=VRP}
C {devices/lab_pin.sym} 1720 -960 0 0 {name=lb45 sig_type=std_logic lab=VRP}
N 1720 -840 3220 -840 {lab=VSS}
C {devices/lab_pin.sym} 1720 -840 0 0 {name=lb46 sig_type=std_logic lab=VSS}
T {MN2: 2 x 1/16, slave into M4P, N = 8} 1640 -730 0 0 0.18 0.18 {}
T {MN3: 8 x 1/16, GNP diode} 1940 -730 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -600 0 0 {name=MN2_0 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1720 -630 1720 -660 {lab=D4P}
N 1720 -570 1720 -540 {lab=VSS}
C {devices/lab_pin.sym} 1680 -600 0 0 {name=lb47 sig_type=std_logic lab=GNP}
C {devices/lab_pin.sym} 1720 -600 2 0 {name=lb48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -600 0 0 {name=MN2_1 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1820 -630 1820 -660 {lab=D4P}
N 1820 -570 1820 -540 {lab=VSS}
C {devices/lab_pin.sym} 1780 -600 0 0 {name=lb49 sig_type=std_logic lab=GNP}
C {devices/lab_pin.sym} 1820 -600 2 0 {name=lb50 sig_type=std_logic lab=VSS}
N 1720 -660 1820 -660 {lab=D4P}
C {devices/lab_pin.sym} 1720 -660 0 0 {name=lb51 sig_type=std_logic lab=D4P}
C {sky130_fd_pr/nfet_01v8.sym} 1950 -600 0 0 {name=MN3_0 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1970 -630 1970 -660 {lab=GNP}
N 1970 -570 1970 -540 {lab=VSS}
C {devices/lab_pin.sym} 1930 -600 0 0 {name=lb52 sig_type=std_logic lab=GNP}
C {devices/lab_pin.sym} 1970 -600 2 0 {name=lb53 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2050 -600 0 0 {name=MN3_1 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2070 -630 2070 -660 {lab=GNP}
N 2070 -570 2070 -540 {lab=VSS}
C {devices/lab_pin.sym} 2030 -600 0 0 {name=lb54 sig_type=std_logic lab=GNP}
C {devices/lab_pin.sym} 2070 -600 2 0 {name=lb55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2150 -600 0 0 {name=MN3_2 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2170 -630 2170 -660 {lab=GNP}
N 2170 -570 2170 -540 {lab=VSS}
C {devices/lab_pin.sym} 2130 -600 0 0 {name=lb56 sig_type=std_logic lab=GNP}
C {devices/lab_pin.sym} 2170 -600 2 0 {name=lb57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2250 -600 0 0 {name=MN3_3 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2270 -630 2270 -660 {lab=GNP}
N 2270 -570 2270 -540 {lab=VSS}
C {devices/lab_pin.sym} 2230 -600 0 0 {name=lb58 sig_type=std_logic lab=GNP}
C {devices/lab_pin.sym} 2270 -600 2 0 {name=lb59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2350 -600 0 0 {name=MN3_4 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2370 -630 2370 -660 {lab=GNP}
N 2370 -570 2370 -540 {lab=VSS}
C {devices/lab_pin.sym} 2330 -600 0 0 {name=lb60 sig_type=std_logic lab=GNP}
C {devices/lab_pin.sym} 2370 -600 2 0 {name=lb61 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2450 -600 0 0 {name=MN3_5 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2470 -630 2470 -660 {lab=GNP}
N 2470 -570 2470 -540 {lab=VSS}
C {devices/lab_pin.sym} 2430 -600 0 0 {name=lb62 sig_type=std_logic lab=GNP}
C {devices/lab_pin.sym} 2470 -600 2 0 {name=lb63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2550 -600 0 0 {name=MN3_6 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2570 -630 2570 -660 {lab=GNP}
N 2570 -570 2570 -540 {lab=VSS}
C {devices/lab_pin.sym} 2530 -600 0 0 {name=lb64 sig_type=std_logic lab=GNP}
C {devices/lab_pin.sym} 2570 -600 2 0 {name=lb65 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2650 -600 0 0 {name=MN3_7 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2670 -630 2670 -660 {lab=GNP}
N 2670 -570 2670 -540 {lab=VSS}
C {devices/lab_pin.sym} 2630 -600 0 0 {name=lb66 sig_type=std_logic lab=GNP}
C {devices/lab_pin.sym} 2670 -600 2 0 {name=lb67 sig_type=std_logic lab=VSS}
N 1970 -660 2670 -660 {lab=GNP}
C {devices/lab_pin.sym} 2670 -660 2 0 {name=lb68 sig_type=std_logic lab=GNP}
N 1720 -540 2670 -540 {lab=VSS}
C {devices/lab_pin.sym} 1720 -540 0 0 {name=lb69 sig_type=std_logic lab=VSS}

T {Summing branch} 3500 -1860 0 0 0.5 0.5 {}
T {VREF = R3 x (alpha_n x I_n - alpha_p x I_p)} 3500 -1815 0 0 0.22 0.22 {}
T {MP4: 4 x 3.5/10, alpha_n = 1} 3500 -1730 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -1600 0 0 {name=MP4_0 L=10 W=3.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 3520 -1630 3520 -1660 {lab=VDD}
N 3520 -1570 3520 -1540 {lab=VREF}
C {devices/lab_pin.sym} 3480 -1600 0 0 {name=lc1 sig_type=std_logic lab=GPN}
C {devices/lab_pin.sym} 3520 -1600 2 0 {name=lc2 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -1600 0 0 {name=MP4_1 L=10 W=3.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 3620 -1630 3620 -1660 {lab=VDD}
N 3620 -1570 3620 -1540 {lab=VREF}
C {devices/lab_pin.sym} 3580 -1600 0 0 {name=lc3 sig_type=std_logic lab=GPN}
C {devices/lab_pin.sym} 3620 -1600 2 0 {name=lc4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -1600 0 0 {name=MP4_2 L=10 W=3.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 3720 -1630 3720 -1660 {lab=VDD}
N 3720 -1570 3720 -1540 {lab=VREF}
C {devices/lab_pin.sym} 3680 -1600 0 0 {name=lc5 sig_type=std_logic lab=GPN}
C {devices/lab_pin.sym} 3720 -1600 2 0 {name=lc6 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -1600 0 0 {name=MP4_3 L=10 W=3.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 3820 -1630 3820 -1660 {lab=VDD}
N 3820 -1570 3820 -1540 {lab=VREF}
C {devices/lab_pin.sym} 3780 -1600 0 0 {name=lc7 sig_type=std_logic lab=GPN}
C {devices/lab_pin.sym} 3820 -1600 2 0 {name=lc8 sig_type=std_logic lab=VDD}
N 3520 -1660 3820 -1660 {lab=VDD}
C {devices/lab_pin.sym} 3520 -1660 0 0 {name=lc9 sig_type=std_logic lab=VDD}
N 3520 -1540 3820 -1540 {lab=VREF}
C {devices/lab_pin.sym} 3820 -1540 2 0 {name=lc10 sig_type=std_logic lab=VREF}
N 3650 -1540 3650 -1330 {lab=VREF}
N 3650 -1400 3900 -1400 {lab=VREF}
N 3900 -1400 3900 -1330 {lab=VREF}
C {sky130_fd_pr/res_high_po.sym} 3650 -1300 0 0 {name=R3_0 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3650 -1240 0 0 {name=R3_1 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3650 -1180 0 0 {name=R3_2 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3650 -1120 0 0 {name=R3_3 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3650 -1060 0 0 {name=R3_4 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3650 -1000 0 0 {name=R3_5 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3650 -940 0 0 {name=R3_6 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3650 -880 0 0 {name=R3_7 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3650 -820 0 0 {name=R3_8 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3650 -760 0 0 {name=R3_9 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3650 -700 0 0 {name=R3_10 W=0.69 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3650 -670 2 0 {name=lc11 sig_type=std_logic lab=VSS}
N 3630 -1300 3630 -700 {lab=VSS}
C {devices/lab_pin.sym} 3630 -700 0 0 {name=lc12 sig_type=std_logic lab=VSS}
T {R3: 10 segments and a 10 um trim segment,} 3690 -1100 0 0 0.18 0.18 {}
T {trims VREF to 0.512 V at tt} 3690 -1080 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 -1300 0 0 {name=CV model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3900 -1270 2 0 {name=lc13 sig_type=std_logic lab=VSS}
T {CV 50x50 MIM: with R3 it slows the last rise} 3860 -1240 0 0 0.18 0.18 {}
T {of VREF, so the biased buffers follow it} 3860 -1220 0 0 0.18 0.18 {}
T {MN4: 4 x 1/16, alpha_p = 1/4} 3500 -580 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -450 0 0 {name=MN4_0 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3520 -480 3520 -510 {lab=VREF}
N 3520 -420 3520 -390 {lab=VSS}
C {devices/lab_pin.sym} 3480 -450 0 0 {name=lc14 sig_type=std_logic lab=GNP}
C {devices/lab_pin.sym} 3520 -450 2 0 {name=lc15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -450 0 0 {name=MN4_1 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3620 -480 3620 -510 {lab=VREF}
N 3620 -420 3620 -390 {lab=VSS}
C {devices/lab_pin.sym} 3580 -450 0 0 {name=lc16 sig_type=std_logic lab=GNP}
C {devices/lab_pin.sym} 3620 -450 2 0 {name=lc17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -450 0 0 {name=MN4_2 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3720 -480 3720 -510 {lab=VREF}
N 3720 -420 3720 -390 {lab=VSS}
C {devices/lab_pin.sym} 3680 -450 0 0 {name=lc18 sig_type=std_logic lab=GNP}
C {devices/lab_pin.sym} 3720 -450 2 0 {name=lc19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -450 0 0 {name=MN4_3 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3820 -480 3820 -510 {lab=VREF}
N 3820 -420 3820 -390 {lab=VSS}
C {devices/lab_pin.sym} 3780 -450 0 0 {name=lc20 sig_type=std_logic lab=GNP}
C {devices/lab_pin.sym} 3820 -450 2 0 {name=lc21 sig_type=std_logic lab=VSS}
N 3520 -510 3820 -510 {lab=VREF}
C {devices/lab_pin.sym} 3820 -510 2 0 {name=lc22 sig_type=std_logic lab=VREF}
N 3520 -390 3820 -390 {lab=VSS}
C {devices/lab_pin.sym} 3520 -390 0 0 {name=lc23 sig_type=std_logic lab=VSS}

T {Bias copy of VREF/R3} 4500 -1860 0 0 0.5 0.5 {}
T {BN carries half the summing current, IBREF and IBOUT twice that} 4500 -1815 0 0 0.22 0.22 {}
T {MP5: 2 x 3.5/10, alpha_n/2} 4500 -1730 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -1600 0 0 {name=MP5_0 L=10 W=3.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 4520 -1630 4520 -1660 {lab=VDD}
N 4520 -1570 4520 -1540 {lab=BN}
C {devices/lab_pin.sym} 4480 -1600 0 0 {name=ld1 sig_type=std_logic lab=GPN}
C {devices/lab_pin.sym} 4520 -1600 2 0 {name=ld2 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4600 -1600 0 0 {name=MP5_1 L=10 W=3.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 4620 -1630 4620 -1660 {lab=VDD}
N 4620 -1570 4620 -1540 {lab=BN}
C {devices/lab_pin.sym} 4580 -1600 0 0 {name=ld3 sig_type=std_logic lab=GPN}
C {devices/lab_pin.sym} 4620 -1600 2 0 {name=ld4 sig_type=std_logic lab=VDD}
N 4520 -1660 4620 -1660 {lab=VDD}
C {devices/lab_pin.sym} 4520 -1660 0 0 {name=ld5 sig_type=std_logic lab=VDD}
N 4520 -1540 4720 -1540 {lab=BN}
C {devices/lab_pin.sym} 4520 -1540 0 0 {name=ld6 sig_type=std_logic lab=BN}
N 4720 -1540 4720 -1130 {lab=BN}
N 4680 -1100 4680 -1160 {lab=BN}
N 4680 -1160 4720 -1160 {lab=BN}
C {sky130_fd_pr/nfet_01v8.sym} 4700 -1100 0 0 {name=MB L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4720 -1070 2 0 {name=ld7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4720 -1100 2 0 {name=ld8 sig_type=std_logic lab=VSS}
T {MB 4/4: bias diode, low V_DSAT} 4600 -1040 0 0 0.18 0.18 {}
N 4720 -1360 4900 -1360 {lab=BN}
N 4900 -1360 4900 -1330 {lab=BN}
C {sky130_fd_pr/res_high_po.sym} 4900 -1300 0 0 {name=RF_0 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 4900 -1240 0 0 {name=RF_1 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 4900 -1180 0 0 {name=RF_2 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 4900 -1120 0 0 {name=RF_3 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 4900 -1060 0 0 {name=RF_4 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 4900 -1000 0 0 {name=RF_5 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 4900 -940 0 0 {name=RF_6 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 4900 -880 0 0 {name=RF_7 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 4900 -820 0 0 {name=RF_8 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 4900 -760 0 0 {name=RF_9 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
N 4880 -1300 4880 -760 {lab=VSS}
C {devices/lab_pin.sym} 4880 -760 0 0 {name=ld9 sig_type=std_logic lab=VSS}
N 4900 -730 5050 -730 {lab=BNF}
C {devices/lab_pin.sym} 4960 -730 3 0 {name=ld10 sig_type=std_logic lab=BNF}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5050 -700 0 0 {name=CF model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5050 -670 2 0 {name=ld11 sig_type=std_logic lab=VSS}
T {RF 10 segments, CF 50x50 MIM: a 2.4 us filter} 4940 -1300 0 0 0.18 0.18 {}
T {on the sink gates, so the buffer bias} 4940 -1280 0 0 0.18 0.18 {}
T {rises without a step during start-up} 4940 -1260 0 0 0.18 0.18 {}
T {MBR, MBO: 2 x 4/4 each, twice the diode} 5180 -1130 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 5250 -1000 0 0 {name=MBR_0 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 5270 -1030 5270 -1060 {lab=IBREF}
N 5270 -970 5270 -940 {lab=VSS}
C {devices/lab_pin.sym} 5230 -1000 0 0 {name=ld12 sig_type=std_logic lab=BNF}
C {devices/lab_pin.sym} 5270 -1000 2 0 {name=ld13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5350 -1000 0 0 {name=MBR_1 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 5370 -1030 5370 -1060 {lab=IBREF}
N 5370 -970 5370 -940 {lab=VSS}
C {devices/lab_pin.sym} 5330 -1000 0 0 {name=ld14 sig_type=std_logic lab=BNF}
C {devices/lab_pin.sym} 5370 -1000 2 0 {name=ld15 sig_type=std_logic lab=VSS}
N 5270 -1060 5370 -1060 {lab=IBREF}
C {devices/lab_pin.sym} 5370 -1060 2 0 {name=ld16 sig_type=std_logic lab=IBREF}
N 5270 -940 5370 -940 {lab=VSS}
C {devices/lab_pin.sym} 5370 -940 2 0 {name=ld17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5250 -700 0 0 {name=MBO_0 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 5270 -730 5270 -760 {lab=IBOUT}
N 5270 -670 5270 -640 {lab=VSS}
C {devices/lab_pin.sym} 5230 -700 0 0 {name=ld18 sig_type=std_logic lab=BNF}
C {devices/lab_pin.sym} 5270 -700 2 0 {name=ld19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5350 -700 0 0 {name=MBO_1 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 5370 -730 5370 -760 {lab=IBOUT}
N 5370 -670 5370 -640 {lab=VSS}
C {devices/lab_pin.sym} 5330 -700 0 0 {name=ld20 sig_type=std_logic lab=BNF}
C {devices/lab_pin.sym} 5370 -700 2 0 {name=ld21 sig_type=std_logic lab=VSS}
N 5270 -760 5370 -760 {lab=IBOUT}
C {devices/lab_pin.sym} 5370 -760 2 0 {name=ld22 sig_type=std_logic lab=IBOUT}
N 5270 -640 5370 -640 {lab=VSS}
C {devices/lab_pin.sym} 5370 -640 2 0 {name=ld23 sig_type=std_logic lab=VSS}
T {MN5: 2 x 1/16, alpha_p/2} 4500 -580 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 -450 0 0 {name=MN5_0 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 4520 -480 4520 -510 {lab=BN}
N 4520 -420 4520 -390 {lab=VSS}
C {devices/lab_pin.sym} 4480 -450 0 0 {name=ld24 sig_type=std_logic lab=GNP}
C {devices/lab_pin.sym} 4520 -450 2 0 {name=ld25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4600 -450 0 0 {name=MN5_1 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 4620 -480 4620 -510 {lab=BN}
N 4620 -420 4620 -390 {lab=VSS}
C {devices/lab_pin.sym} 4580 -450 0 0 {name=ld26 sig_type=std_logic lab=GNP}
C {devices/lab_pin.sym} 4620 -450 2 0 {name=ld27 sig_type=std_logic lab=VSS}
N 4520 -510 4620 -510 {lab=BN}
C {devices/lab_pin.sym} 4620 -510 2 0 {name=ld28 sig_type=std_logic lab=BN}
N 4520 -390 4620 -390 {lab=VSS}
C {devices/lab_pin.sym} 4520 -390 0 0 {name=ld29 sig_type=std_logic lab=VSS}

T {Start-up} 5700 -1860 0 0 0.5 0.5 {}
T {SU is high while a generator sits in its zero-current state and falls once VRN and GNP both carry current.} 5700 -1815 0 0 0.22 0.22 {}
T {The PMOS generator starts first, and both kicks stop short of the working point.} 5700 -1790 0 0 0.22 0.22 {}
T {MSU: five 1/20 with gates at VSS,} 5560 -1730 0 0 0.18 0.18 {}
T {always-on pull-up of SU, 0.1 to 0.3 uA} 5560 -1710 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 5800 -1600 0 0 {name=MSU_0 L=20 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5800 -1540 0 0 {name=MSU_1 L=20 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5800 -1480 0 0 {name=MSU_2 L=20 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5800 -1420 0 0 {name=MSU_3 L=20 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5800 -1360 0 0 {name=MSU_4 L=20 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5820 -1630 2 0 {name=le1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5780 -1600 0 0 {name=le2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5780 -1540 0 0 {name=le3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5780 -1480 0 0 {name=le4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5780 -1420 0 0 {name=le5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5780 -1360 0 0 {name=le6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5820 -1600 2 0 {name=le7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5820 -1540 2 0 {name=le8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5820 -1480 2 0 {name=le9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5820 -1420 2 0 {name=le10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5820 -1360 2 0 {name=le11 sig_type=std_logic lab=VDD}
N 5820 -1330 6220 -1330 {lab=SU}
C {devices/lab_pin.sym} 5900 -1330 1 0 {name=le12 sig_type=std_logic lab=SU}
C {sky130_fd_pr/nfet_01v8.sym} 6000 -1300 0 0 {name=MSC1 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6000 -1240 0 0 {name=MSC2 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5980 -1300 0 0 {name=le13 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 6020 -1300 2 0 {name=le14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 6020 -1270 2 0 {name=le15 sig_type=std_logic lab=SUC}
C {devices/lab_pin.sym} 5980 -1240 0 0 {name=le16 sig_type=std_logic lab=SUC}
C {devices/lab_pin.sym} 6020 -1240 2 0 {name=le17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 6020 -1210 2 0 {name=le18 sig_type=std_logic lab=VSS}
T {MSC1, MSC2 1/4 diodes: clamp SU at two V_GS,} 5900 -1170 0 0 0.18 0.18 {}
T {so MS1 stops D4N short of its working point} 5900 -1150 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 6200 -1300 0 0 {name=MSD1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6200 -1240 0 0 {name=MSD2 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6180 -1300 0 0 {name=le19 sig_type=std_logic lab=VRN}
C {devices/lab_pin.sym} 6220 -1300 2 0 {name=le20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 6220 -1270 2 0 {name=le21 sig_type=std_logic lab=SUX}
C {devices/lab_pin.sym} 6180 -1240 0 0 {name=le22 sig_type=std_logic lab=GNP}
C {devices/lab_pin.sym} 6220 -1240 2 0 {name=le23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 6220 -1210 2 0 {name=le24 sig_type=std_logic lab=VSS}
T {MSD1, MSD2 4/1: release SU once} 6160 -1110 0 0 0.18 0.18 {}
T {both generators carry current} 6160 -1090 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 6400 -1600 0 0 {name=MSE L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6400 -1540 0 0 {name=MS1 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6420 -1630 2 0 {name=le25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 6380 -1600 0 0 {name=le26 sig_type=std_logic lab=VRP}
C {devices/lab_pin.sym} 6420 -1600 2 0 {name=le27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 6420 -1570 2 0 {name=le28 sig_type=std_logic lab=SUE}
C {devices/lab_pin.sym} 6380 -1540 0 0 {name=le29 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 6420 -1540 2 0 {name=le30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 6420 -1510 2 0 {name=le31 sig_type=std_logic lab=D4N}
T {MSE pfet_01v8 8/1, gate VRP: feeds the NMOS kick} 6460 -1700 0 0 0.18 0.18 {}
T {only once the PMOS generator carries current} 6460 -1680 0 0 0.18 0.18 {}
T {MS1 1/8 follower: lifts D4N to one V_GS below SU, long so it stops short} 6460 -1480 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 6600 -1300 0 0 {name=MS2 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6620 -1330 2 0 {name=le32 sig_type=std_logic lab=D4P}
C {devices/lab_pin.sym} 6580 -1300 0 0 {name=le33 sig_type=std_logic lab=SUC}
C {devices/lab_pin.sym} 6620 -1300 2 0 {name=le34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 6620 -1270 2 0 {name=le35 sig_type=std_logic lab=VSS}
T {MS2 4/4, mirror of MSC2: sinks four times the clamp current from D4P,} 6460 -1400 0 0 0.18 0.18 {}
T {which the PMOS loop overrides once it runs} 6460 -1380 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 6600 -1000 0 0 {name=MSB L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6620 -1030 2 0 {name=le36 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 6580 -1000 0 0 {name=le37 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 6620 -1000 2 0 {name=le38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 6620 -970 2 0 {name=le39 sig_type=std_logic lab=BN}
T {MSB 1/20: a small bias into BN while SU is high,} 6460 -940 0 0 0.18 0.18 {}
T {so the buffers wake before VREF rises} 6460 -920 0 0 0.18 0.18 {}

T {Output hold} 7000 -1860 0 0 0.5 0.5 {}
T {HOLD follows SU at CMOS level: high while the start-up is on, low once it lets go.} 7000 -1815 0 0 0.22 0.22 {}
T {MHP1, MHN1 1/8: long, so the inverter draws little while SU sits at its clamp} 7000 -1760 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 7100 -1600 0 0 {name=MHP1 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7120 -1630 2 0 {name=lh1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 7080 -1600 0 0 {name=lh2 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 7120 -1600 2 0 {name=lh3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 7120 -1570 2 0 {name=lh4 sig_type=std_logic lab=RDY}
C {sky130_fd_pr/nfet_01v8.sym} 7100 -1500 0 0 {name=MHN1 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7120 -1530 2 0 {name=lh5 sig_type=std_logic lab=RDY}
C {devices/lab_pin.sym} 7080 -1500 0 0 {name=lh6 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 7120 -1500 2 0 {name=lh7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 7120 -1470 2 0 {name=lh8 sig_type=std_logic lab=VSS}
T {MHP2, MHN2 1/1: drive HOLD} 7300 -1760 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 7400 -1600 0 0 {name=MHP2 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7420 -1630 2 0 {name=lh9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 7380 -1600 0 0 {name=lh10 sig_type=std_logic lab=RDY}
C {devices/lab_pin.sym} 7420 -1600 2 0 {name=lh11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 7420 -1570 2 0 {name=lh12 sig_type=std_logic lab=HOLD}
C {sky130_fd_pr/nfet_01v8.sym} 7400 -1500 0 0 {name=MHN2 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7420 -1530 2 0 {name=lh13 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 7380 -1500 0 0 {name=lh14 sig_type=std_logic lab=RDY}
C {devices/lab_pin.sym} 7420 -1500 2 0 {name=lh15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 7420 -1470 2 0 {name=lh16 sig_type=std_logic lab=VSS}
