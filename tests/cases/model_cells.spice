* Cells of a small model test
.subckt vref_core VDD VSS VREF IBREF IBOUT
X0 VREF gpn VDD VDD sky130_fd_pr__pfet_01v8 ad=1.015 pd=7.58 as=1.015 ps=7.58 w=3.5 l=10
X1 net_1 VREF VSS sky130_fd_pr__res_high_po_0p69 l=100
X2 VSS gnp VREF VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=16
X3 gnp d4p VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=20
X4 VREF VSS sky130_fd_pr__cap_mim_m3_1 l=50 w=50
C0 VREF VSS 1f
.ends vref_core
.subckt buf_ref VDD VSS INP INN OUT IBIAS
XMP1_0 X1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt l=8 w=6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ mult=1 m=1
XRZ ZC X1 VSS sky130_fd_pr__res_high_po W=1 L=60 mult=1 m=1
.ends buf_ref
.subckt buf_out VDD VSS INP INN OUT IBIAS
XMN6 OUT X1 VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=20 nf=4
.ends buf_out
.subckt rstring TOP VSS T1
XR1 T1 VSS VSS sky130_fd_pr__res_high_po W=1.41 L=7.5 mult=1 m=1
XR2 TOP T1 VSS sky130_fd_pr__res_high_po W=1.41 L=7.5 mult=1 m=1
.ends rstring
