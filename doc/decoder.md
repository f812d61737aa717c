# Code decoder

The code decoder `code_decoder` turns the 6-bit code into the gate drives of the tap tree.
S[j] is CODE[j] and SN[j] is its inverse, so tree level j passes its odd child when the bit
is 1 and its even child when it is 0. The decoder is static logic with no clock. This guide
gives you its sources, its bench, its OpenROAD flow, the transistor netlist that the circuit
benches use, and the figures of the runs that checked them.

| Port | Direction | Meaning |
|---|---|---|
| CODE[5:0] | input | code from the register interface, static between writes |
| S[5:0] | output | S[j] = CODE[j], gates of the odd switches of tree level j |
| SN[5:0] | output | SN[j] = not CODE[j], gates of the even switches of tree level j |
| VDD, VSS | supply | in the transistor netlist only |

## Sources

| File | Content |
|---|---|
| rtl/code_decoder.sv | the decoder in SystemVerilog |
| rtl/code_decoder_tb.sv | self-checking Icarus bench |
| scripts/logic_bench.py | compiles and runs the bench, prints `failures = N` |
| flow/config.mk | design settings for the stock ORFS flow on sky130hd |
| flow/code_decoder.sdc | timing constraints |
| flow/final_checks.tcl | timing at both corners and the antenna check on the routed block |
| flow/run.sh | runs the flow, its KLayout DRC and the final checks, then prints the figures |
| scripts/flow_report.py | reads the flow's reports and prints `route_violations`, `setup_slack_ns` and `hold_slack_ns` |
| scripts/gen_decoder_spice.py | types cells/code_decoder.spice out of the synthesised netlist |
| cells/code_decoder.spice | the transistor netlist that the circuit benches use, generated |

## Transistor netlist

`make netlist` synthesises the RTL with the flow's yosys step (`bash flow/run.sh synth`, into
build/flow/synth) and then runs scripts/gen_decoder_spice.py on its output 1_2_yosys.v. The
script writes one instance of the kit's cell for each cell of the netlist, with the pins in
the order of the kit's SPICE library, into build/cells/code_decoder.spice. The committed
copy cells/code_decoder.spice must equal it, which the `rebuilt` check of
signoff/kaulin.toml confirms. The port order stays VDD VSS CODE0..5 S0..5 SN0..5, as
cells/kaulin.spice instantiates it. You change the decoder in the RTL or the flow, never in
the SPICE file.

| Cell | Count | Drives | Why synthesis chose it |
|---|---|---|---|
| sky130_fd_sc_hd__buf_4 | 6 | S0 to S5 | yosys puts the flow's minimum port buffer (MIN_BUF_CELL_AND_PORTS) where an input drives an output |
| sky130_fd_sc_hd__inv_1 | 6 | SN0 to SN5 | ABC's inverter for the platform's mapping load |

The routed block is not the same netlist. The flow removes the six buf_4, buffers every
port and resizes the buffers for slew. It ends with 6 clkdlybuf4s15_1 input buffers, the 6
inv_1 and 12 buf_2 output buffers. The transistor benches use the synthesised netlist, as
the architecture asks, so they do not see the port buffers of the routed block.

## Logic bench

You run the bench alone with `python3 scripts/logic_bench.py`, or through signoff with
`signoff sim signoff/kaulin.toml logic --out build/run/<you>/logic`. It first leaves the
inputs floating and checks that the outputs show it, because the check for unknown outputs
would otherwise prove nothing. It then drives the reset code 0 and checks that every select
is known and right. Last, it applies all 64 codes and compares S and SN with the expected
ones. From the reset on, a monitor counts any select that turns unknown or floating, also
between checks. The bench makes 66 checks and prints one summary line.

The script fails, with no figure, when iverilog or vvp is missing, when the bench does not
compile, when vvp exits with an error, or when the summary line is missing, unreadable,
counts other than 66 checks, or disagrees with the number of FAIL lines printed.

## Flow

You run the flow with `bash flow/run.sh`, or through signoff with `signoff sim
signoff/kaulin.toml flow --out build/run/<you>/flow`. It empties build/flow/run and runs the
stock flow of $FLOW_HOME to the final GDS on 2 cores, then the flow's KLayout DRC of the GDS,
then flow/final_checks.tcl on the routed database. The whole bench took 56 s.

The code is static, so the SDC times it against a virtual clock with input and output
delays. The code register sits behind the serial register interface and is clocked by the
regulator controller's oscillator, which runs at a few MHz in a PMIC. The SDC therefore
takes 10 MHz as the fastest clock that could write the code.

| Setting | Value | Reason |
|---|---|---|
| virtual clock | 100 ns | fastest register clock, 10 MHz |
| input delay | 40 ns max, 0 min | register clock-to-output and the route across the die, and a code can change right at the edge |
| output delay | 40 ns max, 0 min | the route to the tap tree, so that all twelve selects settle in the cycle that wrote the code |
| input transition | 1 ns | the edges of the transistor benches |
| output load | 0.1 pF | S0 and SN0 each drive 32 switch gates and 15 fF of route, about 60 fF |
| derate | 0.95 early, 1.05 late | 5 % on every delay |
| slow corner | sky130_fd_sc_hd__ss_n40C_1v60 | the kit's slowest view near the 1.62 V minimum supply |
| fast corner | sky130_fd_sc_hd__ff_n40C_1v95 | the kit's fastest view near the 1.98 V maximum supply |
| hold margin of the flow's repair | 0.05 ns | HOLD_SLACK_MARGIN |

The corners were chosen in a one-off OpenSTA run, not kept in the project, that timed the
synthesised netlist with each view alone. At 1.60 V the cold ss view gave less setup slack
than the 100 C one, and at 1.95 V the cold ff view gave less hold slack than the 100 C one.

route_violations adds three counts. The first is the detailed router's violations after its
last iteration, taken from 5_2_route.log and checked against the entries of
5_route_drc.rpt. The second is the number of markers in the KLayout DRC report 6_drc.lyrdb.
The third is the antenna nets that check_antennas finds on the routed block. The slacks come
from flow/final_checks.tcl, which reads the routed database with both Liberty views,
flow/code_decoder.sdc and the flow's extracted parasitics (6_final.spef) at each corner.
It writes the worst setup and hold slack at each corner, and the number of outputs each
reaches. The script reports the worst over both corners, and it fails when a corner, a
report or a count is missing, when a line is unparsed, or when fewer endpoints are timed
than the block has outputs.

## Results

| Figure | Value | Limit | Run | Taken from |
|---|---|---|---|---|
| logic.failures | 0 | at most 0 | `signoff sim signoff/kaulin.toml logic` | the RTL in Icarus |
| flow.route_violations | 0 | at most 0 | `signoff sim signoff/kaulin.toml flow` | the routed block (router 0, KLayout DRC 0, antenna nets 0) |
| flow.setup_slack_ns | 18.083 ns | at least 0 | `signoff sim signoff/kaulin.toml flow` | the routed block with extracted wiring, slow corner, CODE[2] to SN[2] |
| flow.hold_slack_ns | 0.3278 ns | at least 0 | `signoff sim signoff/kaulin.toml flow` | the routed block with extracted wiring, fast corner, CODE[0] to SN[0] |
| function.err_pct | 0.0589 % | at most 2 | `signoff sim signoff/kaulin.toml function --corner tt --samples 0` | the circuit with this decoder netlist |
| function.vfs_v | 0.5037 V | 0.45 to 0.55 | the same run | the circuit with this decoder netlist |

The flow's other slacks were 19.334 ns for setup at the fast corner and 1.209 ns for hold
at the slow corner. The function run simulates the extracted layout of vref_core and the
schematics of the other blocks, with cells/code_decoder.spice as the decoder, at tt.

## Planted fault

tests/faults/decoder_swap.patch swaps S3 and SN3 in the RTL. The [[fault]] entry of
signoff/kaulin.toml expects it to fail spec:logic_bench. On a patched copy of the project
`signoff sim signoff/kaulin.toml logic` printed `failures=65` and `row logic_bench, missed:
65 (at most 0) at tt`. The reset check and all 64 codes fail, and the check with floating
inputs still passes.

## Traps

Icarus 13 calls a concatenation of nets unknown even when every bit is known, so
`$isunknown({s, sn})` is always true. The bench tests S and SN one at a time.

The stock KLayout DRC deck of sky130hd asks for four threads. flow/run.sh gives it a run-time
copy that asks for one.

The stock `run` target of the flow pipes OpenROAD through tee, so it exits 0 when the script
fails. flow/final_checks.tcl therefore writes its report last, and a missing report fails the
bench.
