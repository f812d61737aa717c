* kaulin

* Benches that open an amplifier loop use kaulin_chain, whose sense ports are the
* inverting inputs of buf_out (OUT_SENSE) and buf_ref (VTOP_SENSE).
.subckt kaulin_chain VDD VSS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 OUT OUT_SENSE VTOP VTOP_SENSE

* reference core
xcore VDD VSS VREF IBREF IBOUT HOLD vref_core

* reference buffer
xbref VDD VSS VREF VTOP_SENSE VTOP IBREF buf_ref

* string and tap selection
* T0 is the bottom of the string, so the tree takes VSS there.
xstring VTOP VSS T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 rstring
xtree VSS VSS T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 S0 S1 S2 S3 S4 S5 SN0 SN1 SN2 SN3 SN4 SN5 VSEL tap_tree
xdec DECODER_SUPPLY VSS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 S0 S1 S2 S3 S4 S5 SN0 SN1 SN2 SN3 SN4 SN5 code_decoder

* decoder supply filter
* The decoder's outputs drive the tree's gates, whose channel charge carried supply ripple
* onto VSEL. The decoder draws only leakage once settled (17 nA at ff_hot, a 7 mV drop). A
* code change that flips every bit droops DECODER_SUPPLY by 36 mV at tt, which recovers to
* 1 mV in 18 us while the tree stays fully on, and OUT settles as fast as without the filter.
xrdecoder_0 VDD DECODER_MIDDLE VSS sky130_fd_pr__res_high_po W=0.35 L=200 mult=1 m=1 $ 0.2 MOhm a segment, 0.4 MOhm in all for a 32 kHz corner
xrdecoder_1 DECODER_MIDDLE DECODER_SUPPLY VSS sky130_fd_pr__res_high_po W=0.35 L=200 mult=1 m=1 $ second segment
xcdecoder_0 VSS DECODER_SUPPLY VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1 $ 3.1 pF gate in strong inversion
xcdecoder_1 VSS DECODER_SUPPLY VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1 $ four give 12.5 pF, about 50 times what a full code change charges
xcdecoder_2 VSS DECODER_SUPPLY VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1 $ third gate
xcdecoder_3 VSS DECODER_SUPPLY VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1 $ fourth gate

* output buffer
xbout VDD VSS VSEL OUT_SENSE OUT IBOUT HOLD buf_out

* estimated wire loads
* Lengths are estimates for a block-to-block route. The 63 tap lines and the nodes inside the
* tree carry their own estimated loads in tap_tree. The drawn core brings the wiring inside
* it through its extracted netlist, so VREF, IBREF and IBOUT keep only the estimate of the
* route from the core's edge to the buffers.
cw_vref VREF VSS 20f
cw_vtop VTOP VSS 30f
cw_vsel VSEL VSS 20f
cw_ibref IBREF VSS 20f
cw_ibout IBOUT VSS 20f
cw_s0 S0 VSS 15f
cw_s1 S1 VSS 15f
cw_s2 S2 VSS 15f
cw_s3 S3 VSS 15f
cw_s4 S4 VSS 15f
cw_s5 S5 VSS 15f
cw_sn0 SN0 VSS 15f
cw_sn1 SN1 VSS 15f
cw_sn2 SN2 VSS 15f
cw_sn3 SN3 VSS 15f
cw_sn4 SN4 VSS 15f
cw_sn5 SN5 VSS 15f

.ends kaulin_chain

.subckt kaulin VDD VSS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 OUT

* unity-gain connections of both buffers
xchain VDD VSS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 OUT OUT VTOP VTOP kaulin_chain

.ends kaulin
