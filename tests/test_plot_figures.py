"""Datasheet curve tests"""

import math
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import plot_figures  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

EXTRACTED = "* The cells of bench {bench}\n* vref_core, extracted by Magic\n.subckt vref_core VDD VSS VREF IBREF IBOUT\n"
SCHEMATIC = "* The cells of bench {bench}\n* vref_core\n.subckt vref_core VDD VSS VREF IBREF IBOUT\n"

# The figures_*.dat cases are written by tests/cases/figure_cases.py.
DATA = {
    "transfer": ("linearity", "linearity.dat", "figures_linearity.dat", ["tt"]),
    "drift": ("drift", "drift.dat", "figures_drift.dat", list(plot_figures.CORNERS)),
    "startup": ("startup", "startup.dat", "figures_startup.dat", list(plot_figures.CORNERS)),
    "psrr": ("psrr", "psrr.dat", "figures_psrr.dat", list(plot_figures.CORNERS)),
    "noise": ("model", "noise_density.csv", "noise_density.csv", ["tt"]),
    "line_step": ("line_step", "line_step.dat", "figures_line_step.dat", list(plot_figures.CORNERS)),
    "powerup": ("powerup", "powerup.dat", None, list(plot_figures.CORNERS)),
    "dip": ("dip", "dip.dat", None, list(plot_figures.CORNERS)),
    "pm_load": ("stab_out", "loop.dat", None, list(plot_figures.CORNERS)),
}


def case_folders(figure):
    """Run folders of a figure with the case file that each one holds."""
    bench, _, case, corners = DATA[figure]
    if figure == "powerup":
        return [(plot_figures.event_folder(corner, code, "1e-05"), f"figures_powerup_{code}.dat")
                for corner in corners for code in plot_figures.POWERUP_CODES]
    if figure == "dip":
        return [(plot_figures.event_folder(corner, code), f"figures_dip_{code}.dat")
                for corner in corners for code in plot_figures.DIP_CODES]
    if figure == "pm_load":
        return [(plot_figures.load_folder(corner, load), loop_case(corner, load))
                for corner in corners for load in plot_figures.LOADS]
    return [(corner, case) for corner in corners]


def loop_case(corner, load):
    """Loop of 45 degrees at ff_hot from 30 pF and elsewhere from 50 pF, of 80.3 degrees below."""
    top = 3e-11 if corner == "ff_hot" else 5e-11
    return "figures_loop_45.dat" if float(load) >= top else "figures_loop_80.dat"


def make_run(folder, figure, cells=EXTRACTED):
    """Lay out a run folder as signoff sim leaves it, from the case files."""
    bench, name, _, _ = DATA[figure]
    for run, case in case_folders(figure):
        place = folder / "spec" / bench / run
        place.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, place / name)
        if bench == "stab_out":
            shutil.copy(CASES / "figures_op.dat", place / "op.dat")
        if bench != "model":
            (place / "cells.spice").write_text(cells.format(bench=bench))
    return folder


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def run_plot(*args):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "plot_figures.py"), *args],
                          capture_output=True, text=True)


# Readers

def test_cases_match_their_generator():
    sys.path.insert(0, str(CASES))
    import figure_cases
    for name in figure_cases.CASES:
        assert (CASES / name).read_text() == figure_cases.text(name), name


def test_transfer_reads_bent_code():
    codes, levels, dnl, inl = plot_figures.read_transfer(CASES / "figures_linearity.dat")
    assert codes == list(range(2, 64))
    assert levels[30] == pytest.approx(0.256 + 0.0024)
    assert dnl == pytest.approx(0.3, abs=1e-4)
    assert inl == pytest.approx(0.3, abs=1e-4)


def test_drift_reads_slope():
    temps, levels, drift = plot_figures.read_drift(CASES / "figures_drift.dat")
    assert temps[0] == -40 and temps[-1] == 125
    assert levels[0] < levels[-1]
    assert drift == pytest.approx(100.0, rel=1e-3)


def test_startup_reads_first_order_rise():
    times, levels, settle, overshoot = plot_figures.read_startup(CASES / "figures_startup.dat")
    assert times[-1] == pytest.approx(600e-6)
    assert settle == pytest.approx(92.1, abs=1.0)
    assert overshoot == 0.0


def test_psrr_curve_sign_and_frequency():
    freqs, rejection, at_1k, worst = plot_figures.read_psrr(CASES / "figures_psrr.dat")
    assert freqs[0] == 10 and freqs[-1] == 1e7
    assert rejection[0] == pytest.approx(26.02, abs=0.01)
    assert rejection[-1] == pytest.approx(-33.98, abs=0.01)
    assert at_1k == pytest.approx(25.98, abs=0.01)
    assert worst == pytest.approx(-33.98, abs=0.01)


def test_event_reads_supply_events():
    times, levels, supply, events = plot_figures.read_event(CASES / "figures_dip_63.dat")
    assert len(events) == 3
    assert events[1][0] == pytest.approx(400e-6, abs=2.1e-6)
    peak, _ = measure.dip_figures(times, levels, supply, 63)
    assert peak == pytest.approx(4.0 * math.exp(-1 / 30), abs=0.01)
    times, levels, supply, _ = plot_figures.read_event(CASES / "figures_powerup_32.dat")
    peak, settle = measure.powerup_figures(times, levels, supply, 32)
    assert peak == pytest.approx(3.0, abs=0.1)
    assert 235 < settle < 250
    times, levels, supply, _ = plot_figures.read_event(CASES / "figures_line_step.dat")
    assert measure.line_step_mv(times, levels, supply) == pytest.approx(5.0 * math.exp(-0.1), abs=0.02)


def test_noise_reads_known_density():
    freqs, densities = plot_figures.read_noise(CASES / "noise_density.csv")
    assert freqs == [10, 100, 1000, 10000, 100000, 1000000]
    assert densities[2] == pytest.approx(2.2e-7)
    assert plot_figures.density_at(freqs, densities, 1e3) == pytest.approx(2.2e-7)
    assert plot_figures.density_at(freqs, densities, math.sqrt(1e3 * 1e4)) == pytest.approx(math.sqrt(2.2e-7 * 1.1e-7))


def stab_folder(folder, loop="figures_loop_45.dat", op="figures_op.dat"):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / loop, folder / "loop.dat")
    shutil.copy(CASES / op, folder / "op.dat")
    return folder


def test_margin_reads_known_loops(tmp_path):
    assert plot_figures.read_margin(stab_folder(tmp_path / "a")) == pytest.approx(45.0, abs=0.3)
    assert plot_figures.read_margin(stab_folder(tmp_path / "b", "figures_loop_80.dat")) == pytest.approx(80.3, abs=0.3)


@pytest.mark.parametrize("loop, op", [
    ("garbled_loop.dat", "figures_op.dat"),
    ("figures_loop_45.dat", "garbled_op.dat"),
    ("figures_loop_45.dat", "figures_loop_80.dat"),
])
def test_margin_fails_on_garbled_loop_or_working_point(tmp_path, loop, op):
    with pytest.raises(MeasureError):
        plot_figures.read_margin(stab_folder(tmp_path, loop, op))


def test_margin_refuses_working_point_off_power_up(tmp_path):
    folder = stab_folder(tmp_path)
    (folder / "op.dat").write_text("vref vgp vgp_powerup startup_drive\n0.587 0.231 0.742 -0.19\n")
    with pytest.raises(MeasureError, match="after power-up"):
        plot_figures.read_margin(folder)


@pytest.mark.parametrize("missing", ["loop.dat", "op.dat"])
def test_margin_fails_on_missing_file(tmp_path, missing):
    folder = stab_folder(tmp_path)
    (folder / missing).unlink()
    with pytest.raises(MeasureError, match="missing"):
        plot_figures.read_margin(folder)


def test_load_folder_matches_signoff_names():
    assert plot_figures.load_folder("tt", "3e-11") == "tt_cload_3e-11"
    assert plot_figures.load_folder("ff_hot", "1e-10") == "ff_hot_cload_1e-10"
    assert plot_figures.load_folder("ss_cold", "5e-12") == "ss_cold_cload_5e-12"


def test_margins_against_load_follow_the_loads(tmp_path):
    margins = plot_figures.margins_against_load(make_run(tmp_path, "pm_load"))
    loads = [float(load) for load in plot_figures.LOADS]
    for corner in plot_figures.CORNERS:
        top = 3e-11 if corner == "ff_hot" else 5e-11
        for load, margin in zip(loads, margins[corner]):
            assert margin == pytest.approx(45.0 if load >= top else 80.3, abs=0.3)


@pytest.mark.parametrize("reader, case", [
    (plot_figures.read_transfer, "one_row_function.dat"),
    (plot_figures.read_drift, "short_sweep_drift.dat"),
    (plot_figures.read_startup, "garbled_startup.dat"),
    (plot_figures.read_startup, "short_row_startup.dat"),
    (plot_figures.read_psrr, "garbled_psrr.dat"),
    (plot_figures.read_noise, "garbled_noise_density.csv"),
    (plot_figures.read_noise, "figures_psrr.dat"),
    (plot_figures.read_event, "garbled_power_event.dat"),
])
def test_reader_fails_on_garbled_file(reader, case):
    with pytest.raises(MeasureError):
        reader(CASES / case)


@pytest.mark.parametrize("content", [
    "",
    "freq_hz,out_v_per_rthz\n",
    "freq_hz,out_v_per_rthz\n10,2e-6\n",
    "freq,density\n10,2e-6\n100,1e-6\n",
    "freq_hz,out_v_per_rthz\n100,2e-6\n10,1e-6\n",
    "freq_hz,out_v_per_rthz\n10,2e-6\n100,-1e-6\n",
    "freq_hz,out_v_per_rthz\n10,2e-6\n100,nan\n",
    "freq_hz,out_v_per_rthz\n10,2e-6,1\n100,1e-6,1\n",
])
def test_noise_fails_on_bad_rows(tmp_path, content):
    path = tmp_path / "noise_density.csv"
    path.write_text(content)
    with pytest.raises(MeasureError):
        plot_figures.read_noise(path)


@pytest.mark.parametrize("reader", [plot_figures.read_transfer, plot_figures.read_drift,
                                    plot_figures.read_startup, plot_figures.read_psrr,
                                    plot_figures.read_noise, plot_figures.read_event])
def test_reader_fails_on_missing_file(tmp_path, reader):
    with pytest.raises(MeasureError, match="missing"):
        reader(tmp_path / "absent.dat")


# Netlist of the run

def test_source_tells_extracted_from_schematic(tmp_path):
    make_run(tmp_path / "extracted", "psrr")
    make_run(tmp_path / "schematic", "psrr", cells=SCHEMATIC)
    assert plot_figures.run_source(tmp_path / "extracted", "psrr", plot_figures.CORNERS) == "extracted core"
    assert plot_figures.run_source(tmp_path / "schematic", "psrr", plot_figures.CORNERS) == "schematic"


def test_source_fails_on_mixed_or_missing_cells(tmp_path):
    make_run(tmp_path, "psrr")
    (tmp_path / "spec" / "psrr" / "ff_hot" / "cells.spice").write_text(SCHEMATIC.format(bench="psrr"))
    with pytest.raises(MeasureError, match="different netlists"):
        plot_figures.run_source(tmp_path, "psrr", plot_figures.CORNERS)
    (tmp_path / "spec" / "psrr" / "ff_hot" / "cells.spice").write_text("* buf_out\n")
    with pytest.raises(MeasureError, match="no vref_core"):
        plot_figures.run_source(tmp_path, "psrr", plot_figures.CORNERS)
    (tmp_path / "spec" / "psrr" / "ff_hot" / "cells.spice").unlink()
    with pytest.raises(MeasureError, match="missing cells"):
        plot_figures.run_source(tmp_path, "psrr", plot_figures.CORNERS)


# Figures

@pytest.mark.parametrize("figure", list(DATA))
def test_figure_names_run_and_source(tmp_path, figure):
    drawn = plot_figures.FIGURES[figure](make_run(tmp_path, figure))
    axis = drawn.axes[0]
    title = drawn._suptitle.get_text() if drawn._suptitle is not None else axis.get_title()
    words = title + " " + " ".join(text.get_text() for text in axis.get_legend().get_texts())
    expected = "model" if figure == "noise" else "extracted core"
    assert expected in words
    assert any(f"signoff sim signoff/kaulin.toml {DATA[figure][0]}" in text.get_text() for text in drawn.texts)
    corners = [text.get_text().split(",")[0] for text in axis.get_legend().get_texts()]
    for corner in DATA[figure][3]:
        assert corner in corners or corner in axis.get_title()
    plot_figures.plt.close(drawn)


@pytest.mark.parametrize("figure", list(DATA))
def test_command_writes_small_png(tmp_path, figure):
    target = tmp_path / f"{figure}.png"
    result = run_plot(figure, str(make_run(tmp_path / "run", figure)), str(target))
    assert result.returncode == 0, result.stderr
    assert f"wrote {target}" in result.stdout
    assert png_size(target) == (600, 400)
    assert target.stat().st_size < plot_figures.MAX_PNG_BYTES


def test_command_fails_without_model_run(tmp_path):
    target = tmp_path / "noise.png"
    result = run_plot("noise", str(tmp_path / "run"), str(target))
    assert result.returncode != 0
    assert "missing data file" in result.stderr
    assert not target.exists()


def test_command_fails_on_missing_corner(tmp_path):
    run = make_run(tmp_path / "run", "drift")
    (run / "spec" / "drift" / "ss_cold" / "drift.dat").unlink()
    target = tmp_path / "drift.png"
    result = run_plot("drift", str(run), str(target))
    assert result.returncode != 0
    assert "plot_figures:" in result.stderr
    assert not target.exists()


def test_command_rejects_unknown_figure(tmp_path):
    assert run_plot("bode", str(tmp_path), str(tmp_path / "bode.png")).returncode != 0
