* code_decoder

.subckt code_decoder VDD VSS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 S0 S1 S2 S3 S4 S5 SN0 SN1 SN2 SN3 SN4 SN5

* true selects
* buf_1 is the smallest buffer. Its output stage drives at most 64 switch gates (about 0.1 pF)
* and only moves when the static code changes.
xbuf0 CODE0 VSS VSS VDD VDD S0 sky130_fd_sc_hd__buf_1
xbuf1 CODE1 VSS VSS VDD VDD S1 sky130_fd_sc_hd__buf_1
xbuf2 CODE2 VSS VSS VDD VDD S2 sky130_fd_sc_hd__buf_1
xbuf3 CODE3 VSS VSS VDD VDD S3 sky130_fd_sc_hd__buf_1
xbuf4 CODE4 VSS VSS VDD VDD S4 sky130_fd_sc_hd__buf_1
xbuf5 CODE5 VSS VSS VDD VDD S5 sky130_fd_sc_hd__buf_1

* inverted selects
* inv_1, the smallest inverter, for the same load
xinv0 CODE0 VSS VSS VDD VDD SN0 sky130_fd_sc_hd__inv_1
xinv1 CODE1 VSS VSS VDD VDD SN1 sky130_fd_sc_hd__inv_1
xinv2 CODE2 VSS VSS VDD VDD SN2 sky130_fd_sc_hd__inv_1
xinv3 CODE3 VSS VSS VDD VDD SN3 sky130_fd_sc_hd__inv_1
xinv4 CODE4 VSS VSS VDD VDD SN4 sky130_fd_sc_hd__inv_1
xinv5 CODE5 VSS VSS VDD VDD SN5 sky130_fd_sc_hd__inv_1

.ends code_decoder
