Kaulin core alone, start-up after a supply ramp

.param tramp=10u

* supply ramp
VDD vdd 0 PWL(0 0 {tramp} {vdd})

XCORE vdd 0 vref ibref ibout vref_core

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

.tran 0.5u {tramp+300u}

.control
set num_threads=1
save v(vref) v(xcore.su) v(xcore.vrt)
run

* write reference and start-up drive
* The start-up counts as on while SU lies within 50 mV of the R1 tap VRT (about 0.26 V) or
* above it. Its kick devices MS1, MS2 and MSB need SU well above that level, so the bound flags
* any start-up that has not let go.
let vref = v(vref)
let startup_drive = v(xcore.su) - v(xcore.vrt)
set wr_singlescale
set wr_vecnames
wrdata startup_core.dat vref startup_drive
.endc
.end
