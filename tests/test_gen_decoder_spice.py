"""Decoder netlister tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import gen_decoder_spice  # noqa: E402
from gen_decoder_spice import NetlistError  # noqa: E402

PINS = {
    "sky130_fd_sc_hd__buf_4": ["A", "VGND", "VNB", "VPB", "VPWR", "X"],
    "sky130_fd_sc_hd__inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
}


def netlist():
    return (CASES / "decoder_yosys.v").read_text()


def test_cells_follow_the_kit_pin_order():
    text, count = gen_decoder_spice.build(netlist(), PINS, "1_2_yosys.v")
    assert count == 12
    lines = text.splitlines()
    assert ".subckt code_decoder VDD VSS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 " \
           "S0 S1 S2 S3 S4 S5 SN0 SN1 SN2 SN3 SN4 SN5" in lines
    assert "x06 CODE0 VSS VSS VDD VDD S0 sky130_fd_sc_hd__buf_4" in lines
    assert "x03 CODE0 VSS VSS VDD VDD SN0 sky130_fd_sc_hd__inv_1" in lines


def test_assign_fails():
    text = netlist().replace("endmodule", "  assign S[0] = CODE[0];\nendmodule")
    with pytest.raises(NetlistError, match="assign"):
        gen_decoder_spice.build(text, PINS, "1_2_yosys.v")


def test_undriven_output_fails():
    text = netlist().replace(".Y(SN[5])", ".Y(_spare_)")
    with pytest.raises(NetlistError, match="SN5 is driven by no cell"):
        gen_decoder_spice.build(text, PINS, "1_2_yosys.v")


def test_cell_outside_the_kit_fails():
    text = netlist().replace("sky130_fd_sc_hd__inv_1 _00_", "sky130_fd_sc_hd__inv_9 _00_")
    with pytest.raises(NetlistError, match="inv_9 is not in the kit"):
        gen_decoder_spice.build(text, PINS, "1_2_yosys.v")


def test_wrong_ports_fail():
    text = netlist().replace("output [5:0] SN;", "output [4:0] SN;")
    with pytest.raises(NetlistError, match="ports"):
        gen_decoder_spice.build(text, PINS, "1_2_yosys.v")
