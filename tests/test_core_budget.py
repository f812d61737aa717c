"""Core budget arithmetic tests"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import core_budget  # noqa: E402
from core_budget import BudgetError  # noqa: E402

TERMS = {
    "sw_mm_vth0_sky130_fd_pr__nfet_01v8": 3.0e-3,
    "sw_mm_vth0_sky130_fd_pr__pfet_01v8": 6.0e-3,
    "sw_mm_sky130_fd_pr__res_high_po": 0.02,
    "sw_mm_sky130_fd_pr__res_generic_po_head": 0.01,
}


# Device sigmas

def test_pfet_sigma_is_area_law():
    sigma = core_budget.fet_sigma("pfet_01v8", {"w": "4", "l": "9"}, TERMS)
    assert sigma == pytest.approx(6.0e-3 / 6.0, rel=1e-9)


def test_nfet_sigma_carries_geometry_factor():
    width, length = 1.0, 16.0
    factor = ((0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965)
              * (0.001 * 56 / (width * length) + 0.999))
    sigma = core_budget.fet_sigma("nfet_01v8", {"w": "1", "l": "16"}, TERMS)
    assert sigma == pytest.approx(3.0e-3 / 4.0 * factor, rel=1e-9)
    assert factor > 1.2


def test_segment_sigma_adds_body_and_head_in_quadrature():
    sigma = core_budget.segment_sigma({"w": "1", "l": "4"}, body=3000.0, head=400.0, terms=TERMS)
    assert sigma == pytest.approx(math.hypot(3000 * 0.02 / 2, 400 * 0.01), rel=1e-9)


def test_device_without_size_fails():
    with pytest.raises(BudgetError):
        core_budget.fet_sigma("pfet_01v8", {"w": "x", "l": "9"}, TERMS)


# Root sum over a group

def test_group_variance_sums_squares_of_unequal_terms():
    devices = {"xmp1_0": ("pfet_01v8", {"w": "4", "l": "9"}),
               "xmp1_1": ("pfet_01v8", {"w": "4", "l": "9"})}
    sens = {"s_xmp1_0": -2.0, "s_xmp1_1": 0.5}
    groups = core_budget.budget_rows(sens, devices, TERMS)
    assert list(groups) == ["MP1"]
    assert groups["MP1"]["count"] == 2
    assert groups["MP1"]["var"] == pytest.approx((2.0e-3) ** 2 + (0.5e-3) ** 2, rel=1e-9)


def test_stacked_units_fall_in_their_mirror_group():
    assert core_budget.group_of("xmp1_0a") == "MP1"
    assert core_budget.group_of("xmp1_3c") == "MP1"
    assert core_budget.group_of("xmn1_10b") == "MN1"
    assert core_budget.group_of("xmsn1c") == "MSN1"


def test_single_devices_keep_their_own_group():
    assert core_budget.group_of("xmsb") == "MSB"
    assert core_budget.group_of("xmha") == "MHA"
    assert core_budget.group_of("xmb") == "MB"
    assert core_budget.group_of("xmbr_1") == "MBR"
    assert core_budget.group_of("xm4n") == "M4N"
    assert core_budget.group_of("xr3_10") == "R3"


def test_stack_variance_sums_every_device_of_every_unit():
    devices = {"xmp1_0a": ("pfet_01v8", {"w": "4", "l": "9"}),
               "xmp1_0c": ("pfet_01v8", {"w": "4", "l": "9"}),
               "xmp1_1b": ("pfet_01v8", {"w": "4", "l": "9"}),
               "xmsb": ("nfet_01v8", {"w": "1", "l": "16"})}
    sens = {"s_xmp1_0a": -3.0, "s_xmp1_0c": 0.5, "s_xmp1_1b": 1.0, "s_xmsb": 0.0}
    groups = core_budget.budget_rows(sens, devices, TERMS)
    assert sorted(groups) == ["MP1", "MSB"]
    assert groups["MP1"]["count"] == 3
    assert groups["MP1"]["var"] == pytest.approx((3.0e-3) ** 2 + (0.5e-3) ** 2 + (1.0e-3) ** 2, rel=1e-9)
    assert groups["MSB"]["var"] == 0.0


def test_one_measured_segment_stands_for_its_resistor():
    devices = {"xrz1_0": ("res_high_po", {"w": "1", "l": "4"}),
               "xrz1_1": ("res_high_po", {"w": "1", "l": "4"}),
               "xr4_0": ("res_high_po", {"w": "1", "l": "4"})}
    sens = {"s_xrz1_0": 2.0e-6, "rbody_xrz1_0": 3000.0, "rhead_xrz1_0": 400.0,
            "s_xr4_0": -1.0e-6, "rbody_xr4_0": 3000.0, "rhead_xr4_0": 400.0}
    groups = core_budget.budget_rows(sens, devices, TERMS)
    sigma = math.hypot(3000 * 0.02 / 2, 400 * 0.01)
    assert groups["RZ1"]["count"] == 2
    assert groups["RZ1"]["var"] == pytest.approx(2 * (2.0e-6 * sigma) ** 2, rel=1e-9)
    assert groups["R4"]["count"] == 1
    assert groups["R4"]["var"] == pytest.approx((1.0e-6 * sigma) ** 2, rel=1e-9)


def test_segment_of_unmeasured_length_fails():
    devices = {"xrz1_0": ("res_high_po", {"w": "1", "l": "4"}),
               "xrz1_1": ("res_high_po", {"w": "1", "l": "2"})}
    sens = {"s_xrz1_0": 2.0e-6, "rbody_xrz1_0": 3000.0, "rhead_xrz1_0": 400.0}
    with pytest.raises(BudgetError):
        core_budget.budget_rows(sens, devices, TERMS)


def test_missing_sensitivity_fails():
    devices = {"xmp1_0": ("pfet_01v8", {"w": "4", "l": "9"})}
    with pytest.raises(BudgetError):
        core_budget.budget_rows({}, devices, TERMS)


def test_spread_of_known_samples():
    mean, sigma = core_budget.spread([1.0, 2.0, 3.0])
    assert mean == pytest.approx(2.0)
    assert sigma == pytest.approx(1.0)


# Printed figures

def test_figures_are_read_from_logs(tmp_path):
    (tmp_path / "run.log").write_text("ngspice noise\nvref_v = 0.512\ns_xmp1_0 = -2.06\n")
    assert core_budget.read_figures(tmp_path) == {"vref_v": 0.512, "s_xmp1_0": -2.06}


def test_garbled_figure_fails(tmp_path):
    (tmp_path / "run.log").write_text("vref_v = 0.5x2\n")
    with pytest.raises(BudgetError):
        core_budget.read_figures(tmp_path)


def test_figure_printed_twice_fails(tmp_path):
    (tmp_path / "run.log").write_text("vref_v = 0.512\nvref_v = 0.513\n")
    with pytest.raises(BudgetError):
        core_budget.read_figures(tmp_path)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(BudgetError):
        core_budget.read_runs(tmp_path, "op", "core_op", ["vref_v"])


def test_run_missing_a_figure_fails(tmp_path):
    folder = tmp_path / "op" / "spec" / "core_op" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("vref_v = 0.512\n")
    with pytest.raises(BudgetError):
        core_budget.read_runs(tmp_path, "op", "core_op", ["vref_v", "vgp_v"])
