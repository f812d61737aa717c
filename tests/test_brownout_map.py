"""Brown-out map tests"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import brownout_map  # noqa: E402
from measure import MeasureError  # noqa: E402

CORNERS = ["tt", "ff_hot"]
LENGTHS = ["2e-5", "1e-4"]
LEVELS = ["1.000", "1.050", "1.100"]
EXTRACTED = "* cells\n* vref_core, extracted by Magic\n"


# Synthetic runs

def supply_at(t, points):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= t <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return points[-1][1]


def dip_rows(level, length, peak_mv=0.0, hold=None, slope=0.1):
    """Power-up, dip to level at 300 us, OUT 0.504 V with a bump of peak_mv after the return.

    hold is None, or the (rise, fall) of HOLD, which holds OUT at 0 V. OUT then rises at slope
    V/us, and the bump comes 20 us after the return or the release, whichever is later.
    """
    end = 300e-6 + 1e-6 + length + 10e-6
    points = [(0, 0), (10e-6, 1.8), (300e-6, 1.8), (301e-6, level), (301e-6 + length, level), (end, 1.8),
              (end + 260e-6, 1.8)]
    times = [k * 0.5e-6 for k in range(int((end + 260e-6) / 0.5e-6) + 1)]
    rows = []
    for t in times:
        vdd = supply_at(t, points)
        high = hold is not None and hold[0] <= t < hold[1]
        if hold is not None and t >= hold[0]:
            out = 0.0 if high else min(0.504, slope * 1e6 * (t - hold[1]))
        else:
            out = 0.504
        centre = (end if hold is None else max(end, hold[1])) + 20e-6
        out += peak_mv * 1e-3 * max(0.0, 1 - abs(t - centre) / 10e-6)
        rows.append((t, out, vdd, vdd if high else 0.0))
    return rows


def write_rows(path, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(" ".join(header) + "\n" + "".join(" ".join(f"{v:.9e}" for v in row) + "\n" for row in rows))


def threshold_rows(trip, release):
    times = [k * 2e-6 for k in range(1176)]
    points = [(0, 0), (10e-6, 1.8), (250e-6, 1.8), (1250e-6, 1.0), (2250e-6, 1.8), (2350e-6, 1.8)]
    rows = []
    for t in times:
        vdd = supply_at(t, points)
        high = (250e-6 < t <= 1250e-6 and vdd < trip) or (1250e-6 < t <= 2250e-6 and vdd < release)
        rows.append((t, vdd, vdd if high else 0.0, 0.0))
    return rows


# peak in mV, and HOLD's span, for each corner, length and level
CASE = {
    ("tt", "2e-5", "1.000"): (0.4, (301e-6, 360e-6)),
    ("tt", "2e-5", "1.050"): (12.5, None),
    ("tt", "2e-5", "1.100"): (3.0, None),
    ("tt", "1e-4", "1.000"): (0.6, (301e-6, 440e-6)),
    ("tt", "1e-4", "1.050"): (0.5, (320e-6, 440e-6)),
    ("tt", "1e-4", "1.100"): (9.0, None),
    ("ff_hot", "2e-5", "1.000"): (0.2, None),
    ("ff_hot", "2e-5", "1.050"): (0.3, (301e-6, 360e-6)),
    ("ff_hot", "2e-5", "1.100"): (0.1, None),
    ("ff_hot", "1e-4", "1.000"): (7.9, (301e-6, 440e-6)),
    ("ff_hot", "1e-4", "1.050"): (0.3, None),
    ("ff_hot", "1e-4", "1.100"): (0.2, None),
}


def make_runs(folder, cells=EXTRACTED, skip=None, threshold_cells=EXTRACTED):
    for (corner, length, level), (peak, hold) in CASE.items():
        if (corner, length, level) == skip:
            continue
        run = folder / "dip" / "spec" / "dip" / brownout_map.dip_run(corner, length, level)
        # the steeper release comes last at tt and first at ff_hot
        slope = {("tt", "1e-4", "1.050"): 0.2, ("ff_hot", "2e-5", "1.050"): 0.3}.get((corner, length, level), 0.1)
        write_rows(run / "dip.dat", ["time", "vout", "vsupply", "hold"],
                   dip_rows(float(level), float(length), peak, hold, slope))
        (run / "cells.spice").write_text(cells)
    for corner, (trip, release) in (("tt", (1.30, 1.36)), ("ff_hot", (1.20, 1.22))):
        run = folder / "threshold" / "spec" / "hold_threshold" / corner
        write_rows(run / "threshold.dat", ["time", "vsupply", "hold", "vout"], threshold_rows(trip, release))
        (run / "cells.spice").write_text(threshold_cells)


@pytest.fixture(scope="module")
def known_map(tmp_path_factory):
    folder = tmp_path_factory.mktemp("map")
    make_runs(folder)
    print("writing the map of the known runs")
    brownout_map.write(folder, CORNERS, LENGTHS, LEVELS, folder / "map.md", folder / "map.png")
    return (folder / "map.md").read_text(), folder / "map.png"


def section(text, title):
    return text.split(f"## {title}\n")[1].split("\n## ")[0]


def row(text, first):
    rows = [line for line in text.splitlines() if line.startswith(f"| {first} |")]
    assert len(rows) == 1, f"{first}: {len(rows)} rows"
    return [cell.strip() for cell in rows[0].strip("|").split("|")]


# Tests

def test_run_folder_name():
    assert brownout_map.dip_run("tt", "1e-4", "1.000") == "tt_code_63.0_tdip_0.0001_vdip_1.0"
    assert brownout_map.dip_run("ss_cold", "5e-6", "1.005") == "ss_cold_code_63.0_tdip_5e-06_vdip_1.005"


def test_map_says_it_is_generated(known_map):
    text, _ = known_map
    assert "generated by scripts/brownout_map.py" in text
    assert "`make brownout-map`" in text
    assert "on the extracted core" in text
    assert "1.000 to 1.100 V in 50 mV steps" in text


def test_worst_excursion_with_its_depth_in_both_orders(known_map):
    text, _ = known_map
    table = section(text, "Worst excursion of OUT")
    assert row(table, "20") == ["20", "12.50 mV at 1.050 V", "0.30 mV at 1.050 V"]
    assert row(table, "100") == ["100", "9.00 mV at 1.100 V", "7.90 mV at 1.000 V"]


def test_trip_depth_and_gaps(known_map):
    text, _ = known_map
    table = section(text, "Depth that trips the hold")
    assert row(table, "20") == ["20", "1.000 V", "1.050 V (not at 1.000 V)"]
    assert row(table, "100") == ["100", "1.050 V", "1.000 V"]


def test_thresholds_and_sign_of_hysteresis(known_map):
    text, _ = known_map
    table = section(text, "Threshold and hysteresis of the hold")
    trip, release, hysteresis = row(table, "tt")[1:]
    assert float(trip) == pytest.approx(1.30, abs=2e-3)
    assert float(release) == pytest.approx(1.36, abs=2e-3)
    assert float(hysteresis) == pytest.approx(60, abs=4)
    assert float(row(table, "ff_hot")[3]) == pytest.approx(20, abs=4)


def test_largest_slope_after_a_release(known_map):
    text, _ = known_map
    table = section(text, "Slope of OUT after a release")
    assert row(table, "tt")[1:] == ["0.200", "100 µs at 1.050 V"]
    assert row(table, "ff_hot")[1:] == ["0.300", "20 µs at 1.050 V"]


def test_misses_list_every_run_above_8_mv(known_map):
    text, _ = known_map
    table = section(text, "Misses")
    assert "at 2 of 12 runs" in table
    assert "| tt | 20 | 1.050 V (12.5 mV) |" in table
    assert "| tt | 100 | 1.100 V (9.0 mV) |" in table
    assert "ff_hot" not in table


def test_map_picture_is_small(known_map):
    _, picture = known_map
    assert 0 < picture.stat().st_size <= 60_000


def test_no_miss_says_so(tmp_path, monkeypatch):
    monkeypatch.setattr(brownout_map, "LIMIT_MV", 20.0)
    make_runs(tmp_path)
    brownout_map.write(tmp_path, CORNERS, LENGTHS, LEVELS, tmp_path / "map.md", tmp_path / "map.png")
    assert "OUT stays within 20 mV" in (tmp_path / "map.md").read_text()


def test_missing_run_fails(tmp_path):
    make_runs(tmp_path, skip=("ff_hot", "1e-4", "1.050"))
    with pytest.raises(MeasureError, match="missing"):
        brownout_map.write(tmp_path, CORNERS, LENGTHS, LEVELS, tmp_path / "map.md", tmp_path / "map.png")
    assert not (tmp_path / "map.md").exists()


def test_garbled_run_fails(tmp_path):
    make_runs(tmp_path)
    path = tmp_path / "dip" / "spec" / "dip" / brownout_map.dip_run("tt", "2e-5", "1.100") / "dip.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        brownout_map.write(tmp_path, CORNERS, LENGTHS, LEVELS, tmp_path / "map.md", tmp_path / "map.png")


def test_schematic_threshold_runs_fail(tmp_path):
    make_runs(tmp_path, threshold_cells="* cells\n* vref_core\n")
    with pytest.raises(MeasureError, match="schematic"):
        brownout_map.write(tmp_path, CORNERS, LENGTHS, LEVELS, tmp_path / "map.md", tmp_path / "map.png")


def test_command_needs_its_arguments(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "brownout_map.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "usage" in result.stderr
