* Reference core loads

* input pair units of buf_ref on VREF
* Source and drain sit on VDD, where the buffer's tail rests before it runs, so that each
* unit loads VREF with its whole channel capacitance.
XIN0 vdd vref vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XIN1 vdd vref vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XIN2 vdd vref vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XIN3 vdd vref vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* bias diodes MPB of buf_ref and buf_out
XBREF ibref ibref vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBOUT ibout ibout vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads, as in cells/kaulin.spice
cw_vref vref 0 20f
cw_ibref ibref 0 20f
cw_ibout ibout 0 20f
