"""Model arithmetic tests"""

import math
import random
import statistics
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import kaulin_model  # noqa: E402
from kaulin_model import ModelError, Parameters  # noqa: E402

FREQS = [0.1 * 10 ** (k / 10) for k in range(51)]


def plain_parameters(**changes):
    """A circuit with known terms, flat noise and flat temperature curves."""
    values = dict(
        vref=0.5, vgn=0.8, vgp=1.0, i_mp4=1.3, i_mn4=0.3, core_terms={"x0": (1.5, 2e-3)}, core_noise=[1e-7] * len(FREQS),
        core_temps=[-40.0, 25.0, 30.0, 125.0], core_vref=[0.5] * 4, core_vgp=[1.0] * 4,
        bref_offset=0.0, bref_terms={"xmp1_0": (-0.5, 8e-3)}, tap_ratio=0.5, segment_sigmas=[0.0] * 64,
        bref_noise=[0.0] * len(FREQS), bref_gain=[0.5] * len(FREQS), bref_offsets=[0.0] * 4,
        bout_offset=0.0, bout_terms={"xmn6": (0.25, 4.8e-3)}, bout_noise=[0.0] * len(FREQS), bout_gain=[1.0] * len(FREQS),
        bout_offsets=[0.0] * 4, freqs=FREQS)
    values.update(changes)
    return Parameters(**values)


# Root sums

def test_root_sum_of_known_terms():
    print("root sum of 3 and -4")
    assert kaulin_model.root_sum([3e-3, -4e-3]) == pytest.approx(5e-3, rel=1e-12)
    assert kaulin_model.root_sum([-4e-3, 3e-3]) == pytest.approx(5e-3, rel=1e-12)


def test_full_scale_sigma_weighs_each_term_by_its_gain():
    print("full-scale sigma of 3 mV core, 4 mV buf_ref, 1.2 mV buf_out at tap ratio 0.5")
    figures = kaulin_model.figures(plain_parameters())
    sigma = math.sqrt((0.5 * 3e-3) ** 2 + (0.5 * 4e-3) ** 2 + 1.2e-3 ** 2)
    assert figures["vfs_v"] == pytest.approx(0.25, rel=1e-12)
    assert figures["vfs_sigma_rel"] == pytest.approx(sigma / 0.25, rel=1e-9)
    assert figures["core_sigma_rel"] == pytest.approx(3e-3 / 0.5, rel=1e-9)


def test_offsets_move_the_full_scale_level():
    figures = kaulin_model.figures(plain_parameters(bref_offset=2e-3, bout_offset=-1e-3))
    assert figures["vfs_v"] == pytest.approx(0.502 * 0.5 - 1e-3, rel=1e-12)


def test_summing_gains_rebuild_vref():
    kn, kp, gain = kaulin_model.summing_gains(vref=0.5, vgn=0.8, vgp=1.0, i_mp4=1.3, i_mn4=0.3)
    assert kn == pytest.approx(0.8125)
    assert kp == pytest.approx(0.15)
    assert kn * 0.8 - kp * 1.0 == pytest.approx(0.5)
    assert gain == pytest.approx(1.3)


def test_summing_node_without_current_fails():
    with pytest.raises(ModelError):
        kaulin_model.summing_gains(vref=0.5, vgn=0.8, vgp=1.0, i_mp4=0.3, i_mn4=0.3)


# String

def sampled_string(sigmas, draws, seed):
    """Tap ratios of strings drawn with the given relative segment sigmas."""
    generator = random.Random(seed)
    for _ in range(draws):
        segments = [1 + generator.gauss(0, sigma) for sigma in sigmas]
        total, taps, running = sum(segments), [0.0], 0.0
        for segment in segments:
            running += segment
            taps.append(running / total)
        yield taps


def test_inl_sigma_matches_seeded_sampling():
    print("sigma_INL against 4000 seeded strings of 64 segments")
    sigmas = [0.01] * 64
    codes = (10, 32, 50)
    inl = {code: [] for code in codes}
    for taps in sampled_string(sigmas, 4000, seed=7):
        lsb = (taps[63] - taps[2]) / 61
        for code in codes:
            inl[code].append((taps[code] - taps[2]) / lsb - (code - 2))
    for code in codes:
        sampled = statistics.pstdev(inl[code])
        print(f"code {code}: sampled {sampled:.5f} LSB, formula {kaulin_model.inl_sigma(sigmas, code):.5f} LSB")
        assert kaulin_model.inl_sigma(sigmas, code) == pytest.approx(sampled, rel=0.05)


def test_inl_sigma_of_unequal_segments_matches_sampling():
    sigmas = [0.005 if index < 32 else 0.02 for index in range(64)]
    inl = []
    for taps in sampled_string(sigmas, 4000, seed=11):
        lsb = (taps[63] - taps[2]) / 61
        inl.append((taps[20] - taps[2]) / lsb - 18)
    assert kaulin_model.inl_sigma(sigmas, 20) == pytest.approx(statistics.pstdev(inl), rel=0.05)


def test_inl_sigma_is_zero_at_the_end_points_and_peaks_between():
    sigmas = [0.01] * 64
    assert kaulin_model.inl_sigma(sigmas, 2) == 0
    assert kaulin_model.inl_sigma(sigmas, 63) == 0
    assert kaulin_model.inl_sigma(sigmas, 32) == pytest.approx(0.01 * math.sqrt(30 * 31 / 61))


def test_inl_sigma_outside_the_codes_fails():
    with pytest.raises(ModelError):
        kaulin_model.inl_sigma([0.01] * 64, 1)


def test_ratio_sigma_matches_seeded_sampling():
    sigmas = [0.008] * 64
    ratios = [taps[63] for taps in sampled_string(sigmas, 4000, seed=3)]
    assert kaulin_model.ratio_sigma(sigmas, 63) == pytest.approx(statistics.pstdev(ratios), rel=0.05)
    assert kaulin_model.ratio_sigma(sigmas, 63) == pytest.approx(0.008 * math.sqrt(63 / 64) / 64)


# Drift and noise

def test_box_drift_of_a_known_curve():
    temps = [-40.0, 27.0, 125.0]
    values = [0.5, 0.501, 0.49967]
    assert kaulin_model.box_drift(temps, values, 0.501) == pytest.approx(0.00133 / (0.501 * 165) * 1e6)


def test_interpolate_between_points():
    assert kaulin_model.interpolate([25.0, 30.0], [1.0, 2.0], 27.0) == pytest.approx(1.4)
    with pytest.raises(ModelError):
        kaulin_model.interpolate([25.0, 30.0], [1.0, 2.0], 31.0)


def test_band_rms_of_flat_and_flicker_noise():
    print("0.1 to 10 Hz of white and of 1/f noise")
    flat = [2e-6] * len(FREQS)
    assert kaulin_model.band_rms(FREQS, flat, 0.1, 10) == pytest.approx(2e-6 * math.sqrt(9.9), rel=1e-9)
    flicker = [math.sqrt(1e-12 / freq) for freq in FREQS]
    assert kaulin_model.band_rms(FREQS, flicker, 0.1, 10) == pytest.approx(math.sqrt(1e-12 * math.log(100)), rel=1e-9)


def test_band_outside_the_noise_run_fails():
    with pytest.raises(ModelError):
        kaulin_model.band_rms(FREQS, [1e-6] * len(FREQS), 0.01, 10)


def test_output_noise_carries_each_source_through_its_gains():
    p = plain_parameters(core_noise=[1e-6] * len(FREQS), bref_noise=[2e-6] * len(FREQS),
                         bout_noise=[3e-6] * len(FREQS), bout_gain=[2.0] * len(FREQS))
    expected = math.sqrt(2.0 ** 2 * ((0.5 * 1e-6) ** 2 + 2e-6 ** 2) + 3e-6 ** 2)
    assert kaulin_model.output_noise(p)[0] == pytest.approx(expected, rel=1e-12)
    assert sum(kaulin_model.noise_shares(p)) == pytest.approx(1.0)


# Netlist

def test_cells_are_read_with_their_kit_devices():
    cells = kaulin_model.read_cells((CASES / "model_cells.spice").read_text())
    fets, resistors = kaulin_model.sorted_devices(cells, "vref_core")
    assert [device.name for device in fets] == ["x0", "x2", "x3"]
    assert [device.model for device in fets] == ["pfet_01v8", "nfet_01v8", "pfet_01v8_lvt"]
    assert resistors[0].path == "x1.x0"
    assert resistors[0].params["w"] == "0.69"
    mp4, mn4 = kaulin_model.summing_copies(fets)
    assert [device.name for device in mp4] == ["x0"]
    assert [device.name for device in mn4] == ["x2"]
    lists = kaulin_model.device_lists(cells)
    assert "set bref_fets = ( xmp1_0 )" in lists
    assert "set string_res = ( xr1 xr2 )" in lists


def test_unknown_device_fails():
    cells = kaulin_model.read_cells(".subckt buf_out A B\nXD1 A B sky130_fd_pr__diode_pw2nd_05v5 area=1\n.ends\n")
    with pytest.raises(ModelError):
        kaulin_model.sorted_devices(cells, "buf_out")


def test_missing_cell_fails():
    with pytest.raises(ModelError):
        kaulin_model.sorted_devices({}, "vref_core")


# Block results

def test_figures_are_read_from_a_block_log():
    text = (CASES / "model_core_short.log").read_text()
    figures = kaulin_model.read_figures(text, "core")
    assert figures["vgp_v"] == pytest.approx(1.01542)


def test_garbled_figure_fails():
    with pytest.raises(ModelError):
        kaulin_model.read_figures((CASES / "model_core_garbled.log").read_text(), "core")


def test_missing_figure_fails():
    figures = kaulin_model.read_figures((CASES / "model_core_short.log").read_text(), "core")
    with pytest.raises(ModelError):
        kaulin_model.need(figures, ["vref_v", "i_mn4_ua"], "core")


def test_figure_printed_twice_fails():
    with pytest.raises(ModelError):
        kaulin_model.read_figures("vref_v = 0.5\nvref_v = 0.6\n", "core")


def test_block_log_with_an_error_fails():
    text = (CASES / "model_block_failed.log").read_text()
    with pytest.raises(ModelError):
        kaulin_model.check_log("core", 0, text, "model_block_failed.log")


def test_block_with_an_exit_code_fails():
    with pytest.raises(ModelError):
        kaulin_model.check_log("core", 1, "vref_v = 0.5\n", "core.log")
    kaulin_model.check_log("core", 0, "vref_v = 0.5\n", "core.log")


def test_garbled_noise_run_fails():
    with pytest.raises(ModelError):
        kaulin_model.read_columns(CASES / "model_noise_garbled.dat")


def test_missing_block_result_fails(tmp_path):
    with pytest.raises(ModelError):
        kaulin_model.read_columns(tmp_path / "core_noise.dat")
    with pytest.raises(ModelError):
        kaulin_model.sweep(tmp_path, "core_temp", ["v(vref)"])
