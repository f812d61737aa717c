"""Corner spread table tests"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import spread_corners  # noqa: E402
from spread_samples import SpreadError, read_samples  # noqa: E402


def row_of(text, corner):
    """Cells of the table row of one corner."""
    rows = [line for line in text.splitlines() if line.startswith(f"| {corner} |")]
    assert len(rows) == 1, f"{corner}: {len(rows)} rows"
    return [cell.strip() for cell in rows[0].strip("|").split("|")]


def test_samples_of_one_corner_only():
    print("reading ss_cold beside a stray ss_cold_rlow sample")
    assert read_samples(CASES / "spread_corners" / "ss_cold", 3, "ss_cold") == [0.500, 0.504, 0.512]


def test_known_edges():
    print("edges of 0.500, 0.504, 0.512 V")
    mean, sigma, ratio, lower, upper = spread_corners.edges([0.500, 0.504, 0.512])
    assert mean == pytest.approx(0.5053333, abs=1e-6)
    assert sigma == pytest.approx(6.1101e-3, rel=1e-4)
    assert ratio == pytest.approx(6.1101e-3 / 0.5053333, rel=1e-4)
    assert lower == pytest.approx(0.4870030, abs=1e-6)
    assert upper == pytest.approx(0.5236636, abs=1e-6)


def test_known_table(tmp_path):
    print("table of the known corner")
    out = tmp_path / "spread_corners.md"
    spread_corners.write(CASES / "spread_corners", 3, out, ["ss_cold"])
    text = out.read_text()
    assert "Written by scripts/spread_corners.py" in text
    assert "`make spread-corners`" in text
    assert row_of(text, "ss_cold") == ["ss_cold", "3", "0.50533", "6.110", "1.209", "0.4870", "0.5237", "yes"]


@pytest.mark.parametrize("low, high, expected", [
    (0.4870, 0.5236, "yes"),
    (0.4490, 0.5236, "no, below 0.45 V"),
    (0.4870, 0.5510, "no, above 0.55 V"),
    (0.4490, 0.5510, "no, both sides"),
])
def test_verdict(low, high, expected):
    print(f"verdict of {low} to {high} V")
    assert spread_corners.verdict(low, high) == expected


@pytest.mark.parametrize("corners", [
    ["sf_lv_hot", "fs_hv_hot", "ss_cold"],
    ["fs_hv_hot", "ss_cold", "sf_lv_hot"],
])
def test_low_and_high_corners_in_both_orders(tmp_path, corners):
    print(f"corners in the order {corners}")
    out = tmp_path / "spread_corners.md"
    spread_corners.write(CASES / "spread_corners", 3, out, corners)
    text = out.read_text()
    assert row_of(text, "sf_lv_hot")[5:] == ["0.4404", "0.4862", "no, below 0.45 V"]
    assert row_of(text, "fs_hv_hot")[5:] == ["0.5154", "0.5612", "no, above 0.55 V"]
    assert row_of(text, "ss_cold")[7] == "yes"
    assert "inside 0.45 to 0.55 V at 1 of 3 corners" in text
    assert "The lowest edge is 0.4404 V at sf_lv_hot, and the highest 0.5612 V at fs_hv_hot." in text


@pytest.mark.parametrize("corner", ["ff_hot", "ss_cold", "sf_lv_hot", "fs_hv_hot"])
def test_bad_sample_fails(corner):
    print(f"bad sample at {corner}")
    with pytest.raises(SpreadError):
        read_samples(CASES / "spread_corners_bad" / corner, 3, corner)


def test_missing_corner_fails(tmp_path):
    print("corner with no run folder")
    with pytest.raises(SpreadError):
        spread_corners.write(CASES / "spread_corners", 3, tmp_path / "out.md", ["sf_lv_hot", "ff_hot"])
    assert not (tmp_path / "out.md").exists()


def test_sample_count_beyond_the_run_fails(tmp_path):
    print("four samples asked of a run of three")
    with pytest.raises(SpreadError):
        spread_corners.write(CASES / "spread_corners", 4, tmp_path / "out.md", ["ss_cold"])


def test_repeated_corner_fails(tmp_path):
    print("corner given twice")
    with pytest.raises(SpreadError):
        spread_corners.write(CASES / "spread_corners", 3, tmp_path / "out.md", ["ss_cold", "ss_cold"])


def test_command_exits_non_zero_on_a_bad_sample(tmp_path):
    print("command on a garbled run")
    out = tmp_path / "out.md"
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "spread_corners.py"),
                             str(CASES / "spread_corners_bad"), "3", str(out), "ff_hot"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "spread_corners:" in result.stderr
    assert not out.exists()


def test_command_writes_the_table(tmp_path):
    print("command on a good run")
    out = tmp_path / "out.md"
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "spread_corners.py"),
                             str(CASES / "spread_corners"), "3", str(out), "sf_lv_hot", "fs_hv_hot"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert row_of(out.read_text(), "fs_hv_hot")[7] == "no, above 0.55 V"
