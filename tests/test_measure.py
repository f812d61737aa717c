"""Bench measurement tests"""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


# Known second-order networks

def two_pole_loop(zeta, freqs, natural=1e6):
    omega = 2 * math.pi * natural
    return [omega ** 2 / ((1j * 2 * math.pi * f) * (1j * 2 * math.pi * f + 2 * zeta * omega)) for f in freqs]


def step_response(zeta, times, natural=1e6):
    omega = 2 * math.pi * natural
    values = []
    for t in times:
        if zeta < 1:
            damped = omega * math.sqrt(1 - zeta ** 2)
            phi = math.acos(zeta)
            values.append(1 - math.exp(-zeta * omega * t) * math.sin(damped * t + phi) / math.sqrt(1 - zeta ** 2))
        else:
            root = math.sqrt(zeta ** 2 - 1)
            s1, s2 = -omega * (zeta - root), -omega * (zeta + root)
            values.append(1 + (s2 * math.exp(s1 * t) - s1 * math.exp(s2 * t)) / (s1 - s2))
    return values


def log_grid(start, stop, per_decade=200):
    count = int(per_decade * math.log10(stop / start))
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


TIMES = [k * 1e-9 for k in range(20001)]


def write(tmp_path, name, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    (tmp_path / name).write_text("\n".join(lines) + "\n")


# Phase margin

def test_pm_of_damped_loop_is_45_degrees():
    freqs = log_grid(1e3, 1e9)
    assert measure.pm_deg(freqs, two_pole_loop(0.42, freqs)) == pytest.approx(45.0, abs=0.3)


def test_pm_of_overdamped_loop():
    freqs = log_grid(1e3, 1e9)
    assert measure.pm_deg(freqs, two_pole_loop(1.2, freqs)) == pytest.approx(80.3, abs=0.3)


def test_pm_of_inverted_loop_prints_zero():
    freqs = log_grid(1e3, 1e9)
    assert measure.pm_deg(freqs, [-gain for gain in two_pole_loop(0.42, freqs)]) == 0.0


def test_pm_past_minus_180_prints_zero_not_wrapped():
    freqs = log_grid(1e3, 1e9)
    pole = 2 * math.pi * 2e5
    gains = [gain * 30 / (1 + 1j * 2 * math.pi * f / pole) for f, gain in zip(freqs, two_pole_loop(0.42, freqs))]
    assert measure.pm_deg(freqs, gains) == 0.0


def test_pm_fails_without_unity_crossing():
    freqs = log_grid(1e3, 1e9)
    with pytest.raises(MeasureError):
        measure.pm_deg(freqs, [0.5 * gain / abs(gain) for gain in two_pole_loop(0.42, freqs)])


# Ringing

def test_ring_of_step_response_is_overshoot():
    assert measure.ring_pct(TIMES, step_response(0.42, TIMES), 0.0) == pytest.approx(23.3, abs=0.2)


def test_ring_of_overdamped_step_is_zero():
    assert measure.ring_pct(TIMES, step_response(1.2, TIMES), 0.0) == 0.0


def test_ring_of_disturbance_either_sign():
    omega = 2 * math.pi * 1e6
    zeta = 0.42
    damped = omega * math.sqrt(1 - zeta ** 2)
    bump = [0.3 + 1e-3 * math.exp(-zeta * omega * t) * math.sin(damped * t) for t in TIMES]
    dip = [0.6 - 1e-3 * math.exp(-zeta * omega * t) * math.sin(damped * t) for t in TIMES]
    assert measure.ring_pct(TIMES, bump, 0.0) == pytest.approx(23.3, abs=0.3)
    assert measure.ring_pct(TIMES, dip, 0.0) == pytest.approx(23.3, abs=0.3)


def test_ring_window_ignores_earlier_step():
    values = [0.0] * 5001 + [v + 1 for v in step_response(1.2, TIMES[:15000])]
    values[1000:1200] = [0.5] * 200
    assert measure.ring_pct(TIMES, values, 5e-6) == 0.0


def test_ring_of_sustained_oscillation_is_near_100():
    values = [math.sin(2 * math.pi * 1e6 * t) for t in TIMES]
    assert measure.ring_pct(TIMES, values, 0.0) > 90


def test_ring_fails_on_flat_trace():
    with pytest.raises(MeasureError):
        measure.ring_pct(TIMES, [0.5] * len(TIMES), 0.0)


def test_worst_picks_larger_in_both_orders():
    assert measure.worst([3.0, 17.0]) == 17.0
    assert measure.worst([17.0, 3.0]) == 17.0
    with pytest.raises(MeasureError):
        measure.worst([])


# Settling

SETTLE_TIMES = [k * 1e-6 for k in range(601)]


def test_settle_of_first_order_rise():
    values = [0.5 * (1 - math.exp(-t / 20e-6)) for t in SETTLE_TIMES]
    assert measure.settle_us(SETTLE_TIMES, values, 0.0, (0.45, 0.55)) == pytest.approx(92.1, abs=0.5)


def test_settle_from_above_matches_from_below():
    values = [0.5 * (1 + math.exp(-t / 20e-6)) for t in SETTLE_TIMES]
    assert measure.settle_us(SETTLE_TIMES, values, 0.0, (0.45, 0.55)) == pytest.approx(92.1, abs=0.5)


def test_settle_counts_from_origin_and_clips():
    values = [0.5 * (1 - math.exp(-t / 20e-6)) for t in SETTLE_TIMES]
    assert measure.settle_us(SETTLE_TIMES, values, 50e-6, (0.45, 0.55), clip=True) == pytest.approx(42.1, abs=0.5)
    assert measure.settle_us(SETTLE_TIMES, values, 300e-6, (0.45, 0.55), clip=True) == 0.0


def test_settle_never_settling_reads_run_length():
    values = [0.5 + 0.05 * math.sin(2 * math.pi * 1e5 * t + 0.3) for t in SETTLE_TIMES]
    assert measure.settle_us(SETTLE_TIMES, values, 0.0, (0.45, 0.55)) > 590


def test_settle_wrong_level_reads_run_length():
    values = [0.3 * (1 - math.exp(-t / 20e-6)) for t in SETTLE_TIMES]
    assert measure.settle_us(SETTLE_TIMES, values, 0.0, (0.45, 0.55)) == pytest.approx(600.0)


def test_settle_stuck_start_up_reads_run_length():
    values = [0.5 * (1 - math.exp(-t / 20e-6)) for t in SETTLE_TIMES]
    assert measure.settle_us(SETTLE_TIMES, values, 0.0, (0.45, 0.55), stuck=True) == pytest.approx(600.0)


def test_overshoot_of_underdamped_rise():
    values = [0.504 * v for v in step_response(0.42, TIMES)]
    assert measure.overshoot_pct(values) == pytest.approx(23.3, abs=0.3)


def test_overshoot_of_power_up_bump():
    values = [0.504 * (1 - math.exp(-t / 5e-6)) + 0.076 * math.exp(-((t - 100e-6) / 10e-6) ** 2)
              for t in SETTLE_TIMES]
    assert measure.overshoot_pct(values) == pytest.approx(0.076 / 0.504 * 100, abs=0.3)


def test_overshoot_ignores_undershoot():
    dip = [0.504 - 0.1 * math.exp(-t / 20e-6) for t in SETTLE_TIMES]
    assert measure.overshoot_pct(dip) == 0.0
    rise = [0.504 * (1 - math.exp(-t / 20e-6)) for t in SETTLE_TIMES]
    assert measure.overshoot_pct(rise) == 0.0


def test_overshoot_fails_on_dead_output():
    with pytest.raises(MeasureError):
        measure.overshoot_pct([0.0] * len(SETTLE_TIMES))
    with pytest.raises(MeasureError):
        measure.overshoot_pct([0.5])


def test_settle_fails_on_short_run():
    values = [0.5] * len(SETTLE_TIMES)
    with pytest.raises(MeasureError):
        measure.settle_us(SETTLE_TIMES, values, 0.0, (0.45, 0.55), min_run=1e-3)


# Power events

EVENT_TIMES = [k * 0.5e-6 for k in range(1601)]


def supply_trace(points, times=EVENT_TIMES):
    """Piecewise-linear supply through (time, volts) points."""
    xs, ys = zip(*points)
    return [measure.interpolate(list(xs), list(ys), min(t, xs[-1])) for t in times]


def test_supply_events_find_ramp_dip_and_return():
    supply = supply_trace([(0, 0), (10e-6, 1.8), (400e-6, 1.8), (401e-6, 1.0), (421e-6, 1.0),
                           (431e-6, 1.8), (800e-6, 1.8)])
    events = measure.supply_events(EVENT_TIMES, supply)
    assert len(events) == 3
    assert events[0][1] == pytest.approx(10e-6)
    assert events[1][0] == pytest.approx(400e-6, abs=0.6e-6)
    assert events[1][3] == pytest.approx(1.0)
    assert events[2][1] == pytest.approx(431e-6, abs=0.6e-6)
    assert events[2][3] == pytest.approx(1.8)


def test_peak_above_and_move():
    assert measure.peak_above_mv([0.500, 0.512, 0.503], 0.504) == pytest.approx(8.0)
    assert measure.peak_above_mv([0.400, 0.490], 0.504) == 0.0
    assert measure.largest_move_mv([0.504, 0.497, 0.508], 0.504) == pytest.approx(7.0)
    assert measure.largest_move_mv([0.504, 0.508, 0.497], 0.504) == pytest.approx(7.0)
    with pytest.raises(MeasureError):
        measure.peak_above_mv([], 0.5)


def test_code_window_and_band():
    assert measure.code_window(63) == pytest.approx((0.45, 0.55))
    assert measure.code_window(2) == pytest.approx((0.45 * 2 / 63, 0.55 * 2 / 63))
    assert measure.code_band(2, 0.016) == pytest.approx(0.008)
    assert measure.code_band(32, 0.256) == pytest.approx(0.00256)
    with pytest.raises(MeasureError):
        measure.code_window(0)


def powerup_trace(final, ramp, bump=0.0, tau=20e-6):
    times = [k * 0.5e-6 for k in range(int((ramp + 500e-6) / 0.5e-6) + 1)]
    supply = [1.8 * min(1.0, t / ramp) for t in times]
    vout = [final * (1 - math.exp(-max(0.0, t - ramp) / tau))
            + bump * math.exp(-((t - ramp - 150e-6) / 5e-6) ** 2) for t in times]
    return times, vout, supply


def test_powerup_of_clean_rise_at_code_2():
    times, vout, supply = powerup_trace(0.016, 10e-6)
    peak, settle = measure.powerup_figures(times, vout, supply, 2)
    assert peak == 0.0
    assert settle == pytest.approx(20e-6 * math.log(0.016 / 0.008) * 1e6, abs=0.5)


def test_powerup_peak_and_settle_from_ramp_end():
    times, vout, supply = powerup_trace(0.504, 1e-3, bump=0.040)
    peak, settle = measure.powerup_figures(times, vout, supply, 63)
    assert peak == pytest.approx(40.0, abs=0.5)
    assert 150 < settle < 165


def test_powerup_wrong_level_reads_run_length():
    times, vout, supply = powerup_trace(0.300, 10e-6)
    _, settle = measure.powerup_figures(times, vout, supply, 63)
    assert settle == pytest.approx(times[-1] * 1e6)


def dip_trace(rise_mv, final=0.504, recover=30e-6):
    supply = supply_trace([(0, 0), (10e-6, 1.8), (400e-6, 1.8), (401e-6, 1.0), (421e-6, 1.0),
                           (431e-6, 1.8), (800e-6, 1.8)])
    vout = []
    for t in EVENT_TIMES:
        level = final * (1 - math.exp(-t / 20e-6))
        if t >= 431e-6 - 1e-12:
            level += rise_mv * 1e-3 * math.exp(-(t - 431e-6) / recover)
        vout.append(level)
    return vout, supply


def test_dip_peak_and_recovery():
    vout, supply = dip_trace(40.0)
    peak, recover = measure.dip_figures(EVENT_TIMES, vout, supply, 63)
    assert peak == pytest.approx(40.0, abs=0.2)
    assert recover == pytest.approx(30 * math.log(40.0 / 5.04), abs=1.0)


def test_dip_that_only_falls_has_no_peak():
    vout, supply = dip_trace(-100.0, recover=10e-6)
    peak, recover = measure.dip_figures(EVENT_TIMES, vout, supply, 63)
    assert peak == pytest.approx(0.0, abs=1e-3)
    assert recover == pytest.approx(10 * math.log(100.0 / 5.04), abs=1.0)


def test_dip_from_a_dead_output_reads_run_length():
    vout, supply = dip_trace(10.0, final=0.0001)
    _, recover = measure.dip_figures(EVENT_TIMES, vout, supply, 63)
    assert recover == pytest.approx(EVENT_TIMES[-1] * 1e6)


def test_shallow_slow_dip_is_found():
    times = [k * 0.5e-6 for k in range(2001)]
    supply = supply_trace([(0, 0), (10e-6, 1.62), (400e-6, 1.62), (500e-6, 1.60), (600e-6, 1.60),
                           (700e-6, 1.62), (1000e-6, 1.62)], times)
    vout = [0.504 + (2e-3 if 700e-6 <= t <= 710e-6 else 0.0) for t in times]
    peak, recover = measure.dip_figures(times, vout, supply, 63)
    assert peak == pytest.approx(2.0, abs=0.01)
    assert recover == pytest.approx(0.0, abs=0.6)


def test_dip_needs_a_dip():
    supply = supply_trace([(0, 0), (10e-6, 1.8), (800e-6, 1.8)])
    with pytest.raises(MeasureError):
        measure.dip_figures(EVENT_TIMES, [0.5] * len(EVENT_TIMES), supply, 63)


def line_trace(up_mv, down_mv):
    supply = supply_trace([(0, 0), (10e-6, 1.62), (400e-6, 1.62), (401e-6, 1.98), (600e-6, 1.98),
                           (601e-6, 1.62), (800e-6, 1.62)])
    vout = []
    for t in EVENT_TIMES:
        level = 0.504 * (1 - math.exp(-t / 20e-6))
        if t >= 401e-6 - 1e-12:
            level += up_mv * 1e-3 * math.exp(-(t - 401e-6) / 5e-6)
        if t >= 601e-6 - 1e-12:
            level -= down_mv * 1e-3 * math.exp(-(t - 601e-6) / 5e-6)
        vout.append(level)
    return vout, supply


def test_line_step_picks_worse_step_in_both_orders():
    vout, supply = line_trace(3.0, 9.0)
    assert measure.line_step_mv(EVENT_TIMES, vout, supply) == pytest.approx(9.0, abs=0.2)
    vout, supply = line_trace(9.0, 3.0)
    assert measure.line_step_mv(EVENT_TIMES, vout, supply) == pytest.approx(9.0, abs=0.2)


def test_line_step_refuses_dead_output_and_missing_step():
    vout, supply = line_trace(3.0, 3.0)
    with pytest.raises(MeasureError, match="outside"):
        measure.line_step_mv(EVENT_TIMES, [0.1 * v for v in vout], supply)
    flat = supply_trace([(0, 0), (10e-6, 1.62), (800e-6, 1.62)])
    with pytest.raises(MeasureError):
        measure.line_step_mv(EVENT_TIMES, vout, flat)


def test_psrr_worst_over_sweep():
    freqs = log_grid(10, 1e7, 10)
    out = [0.01 * (1 + 1j * f / 1e4) / (1 + 1j * f / 2e5) ** 2 for f in freqs]
    supply = [1.0 + 0j] * len(freqs)
    expected = min(-20 * math.log10(abs(o)) for o in out)
    assert measure.psrr_worst_db(freqs, out, supply) == pytest.approx(expected)
    assert 10 < measure.psrr_worst_db(freqs, out, supply) < 40
    assert measure.psrr_worst_db(freqs, supply, out) < 0


def test_psrr_worst_needs_the_whole_sweep():
    freqs = log_grid(10, 1e6, 10)
    with pytest.raises(MeasureError, match="span"):
        measure.psrr_worst_db(freqs, [0.01] * len(freqs), [1.0] * len(freqs))


# Code steps

def step_trace(before, after, bumps=((5e-6, 0.020),), kick=0.0):
    """Power-up at one code, a step at 300 us, a 0.5 us move and Gaussian bumps beyond the new level.

    A negative bump lies on the near side of the new level. kick moves OUT
    against the step right at the edge.
    """
    times = [0.0, 1e-9, 100e-6, 300e-6] + [300e-6 + k * 20e-9 for k in range(1, 1001)]
    times += [320e-6 + k * 2e-6 for k in range(1, 66)]
    start, final = 0.008 * before, 0.008 * after
    direction = 1 if after > before else -1
    vout, codes = [], []
    for t in times:
        if t <= 300e-6:
            vout.append(start)
            codes.append(before if t > 0 else 0)
            continue
        delay = t - 300e-6
        level = final + (start - final) * math.exp(-delay / 0.5e-6)
        level -= direction * kick * math.exp(-delay / 20e-9)
        for centre, height in bumps:
            level += direction * height * math.exp(-((delay - centre) / 0.5e-6) ** 2)
        vout.append(level)
        codes.append(after)
    return times, vout, codes


def bump_settle_us(centre, height):
    """Last time a Gaussian bump of 0.5 us width lies above 4 mV, from the step."""
    return (centre + 0.5e-6 * math.sqrt(math.log(height / 0.004))) * 1e6


def test_code_step_up_known_answer():
    before, after, settle, beyond_mv, beyond_pct = measure.code_step_figures(*step_trace(2, 63))
    assert (before, after) == (2, 63)
    assert settle == pytest.approx(bump_settle_us(5e-6, 0.020), abs=0.02)
    assert beyond_mv == pytest.approx(20.0, abs=0.05)
    assert beyond_pct == pytest.approx(20.0 / 488 * 100, abs=0.02)


def test_code_step_down_known_answer():
    before, after, settle, beyond_mv, beyond_pct = measure.code_step_figures(*step_trace(63, 32, ((6e-6, 0.012),)))
    assert (before, after) == (63, 32)
    assert settle == pytest.approx(bump_settle_us(6e-6, 0.012), abs=0.02)
    assert beyond_mv == pytest.approx(12.0, abs=0.05)
    assert beyond_pct == pytest.approx(12.0 / 248 * 100, abs=0.02)


def test_code_step_down_overshoot_lies_below():
    times, vout, codes = step_trace(63, 2, ((5e-6, 0.020),))
    assert min(vout) < 0.016 - 0.019
    assert measure.code_step_figures(times, vout, codes)[3] == pytest.approx(20.0, abs=0.05)


@pytest.mark.parametrize("before, after", [(2, 63), (63, 2)])
def test_code_step_near_side_is_no_overshoot(before, after):
    times, vout, codes = step_trace(before, after, ((5e-6, -0.020),), kick=0.003)
    _, _, settle, beyond_mv, beyond_pct = measure.code_step_figures(times, vout, codes)
    assert beyond_mv == pytest.approx(0.0, abs=1e-3)
    assert beyond_pct == pytest.approx(0.0, abs=1e-3)
    assert settle == pytest.approx(bump_settle_us(5e-6, 0.020), abs=0.02)


def test_code_step_picks_larger_bump_in_both_orders():
    for bumps in (((5e-6, 0.012), (9e-6, 0.030)), ((5e-6, 0.030), (9e-6, 0.012))):
        _, _, settle, beyond_mv, _ = measure.code_step_figures(*step_trace(2, 32, bumps))
        assert beyond_mv == pytest.approx(30.0, abs=0.05)
        assert settle == pytest.approx(bump_settle_us(9e-6, bumps[1][1]), abs=0.02)


def test_code_step_without_bump_settles_on_the_move():
    _, _, settle, beyond_mv, _ = measure.code_step_figures(*step_trace(2, 63, ()))
    assert settle == pytest.approx(0.5 * math.log(0.488 / 0.004), abs=0.02)
    assert beyond_mv == pytest.approx(0.0, abs=1e-6)


def test_code_step_refuses_no_step_or_two():
    times, vout, codes = step_trace(2, 63)
    with pytest.raises(MeasureError, match="changes 0 times"):
        measure.code_step_figures(times, vout, [0] + [2] * (len(codes) - 1))
    codes[-10:] = [32] * 10
    with pytest.raises(MeasureError, match="changes 2 times"):
        measure.code_step_figures(times, vout, codes)
    codes[-10:] = [62.5] * 10
    with pytest.raises(MeasureError, match="not a code"):
        measure.code_step_figures(times, vout, codes)


def test_code_step_refuses_wrong_levels_and_short_run():
    times, vout, codes = step_trace(2, 63)
    with pytest.raises(MeasureError, match="at the end"):
        measure.code_step_figures(times, [v if t <= 300e-6 else 0.5 * v for t, v in zip(times, vout)], codes)
    with pytest.raises(MeasureError, match="at the step"):
        measure.code_step_figures(times, [0.030 if t <= 300e-6 else v for t, v in zip(times, vout)], codes)
    with pytest.raises(MeasureError, match="after the step"):
        cut = [index for index, t in enumerate(times) if t <= 350e-6]
        measure.code_step_figures(times[:len(cut)], vout[:len(cut)], codes[:len(cut)])


def test_code_step_refuses_move_against_the_code():
    times, vout, codes = step_trace(62, 63, ())
    falling = [0.008 * 62 + (0.008 * 62 - v) for v in vout]
    with pytest.raises(MeasureError, match="moves from"):
        measure.code_step_figures(times, falling, codes)


# Static figures

def test_drift_of_linear_slope():
    temps = list(range(-40, 126, 5))
    values = [0.5 * (1 + 100e-6 * (t - 27)) for t in temps]
    assert measure.drift_ppm(temps, values) == pytest.approx(100.0, rel=1e-6)


def test_drift_of_bow_uses_box():
    temps = list(range(-40, 126, 5))
    values = [0.5 + 1e-6 * (t - 42.5) ** 2 for t in temps]
    expected = (max(values) - min(values)) / (measure.interpolate(temps, values, 27.0) * 165) * 1e6
    assert measure.drift_ppm(temps, values) == pytest.approx(expected)
    assert measure.drift_ppm(temps, values) == pytest.approx(82.5, abs=0.5)


def test_drift_fails_on_short_sweep():
    with pytest.raises(MeasureError):
        measure.drift_ppm(list(range(-40, 101, 5)), [0.5] * 29)
    with pytest.raises(MeasureError):
        measure.drift_ppm(list(range(-40, 126, 15)), [0.5] * 12)


def test_linearity_of_ideal_line_and_one_step():
    codes = list(range(2, 64))
    ideal = [k * 0.008 for k in codes]
    assert measure.linearity(codes, ideal) == pytest.approx((0.0, 0.0), abs=1e-9)
    bent = list(ideal)
    bent[30] += 0.3 * 0.008
    dnl, inl = measure.linearity(codes, bent)
    assert dnl == pytest.approx(0.3, abs=1e-6)
    assert inl == pytest.approx(0.3, abs=1e-6)


def test_linearity_fails_on_missing_code_or_falling_line():
    codes = list(range(2, 64))
    with pytest.raises(MeasureError):
        measure.linearity(codes[:-1], [k * 0.008 for k in codes[:-1]])
    with pytest.raises(MeasureError):
        measure.linearity(codes, [-k * 0.008 for k in codes])


def test_function_errors_pick_worst_code_in_both_orders():
    levels = {2: 0.016 + 0.004, 32: 0.256 + 0.002, 63: 0.504}
    err_pct, code_err_lsb, full_scale = measure.function_figures(levels)
    assert err_pct == pytest.approx(0.004 / 0.504 * 100)
    assert code_err_lsb == pytest.approx(0.5)
    assert full_scale == 0.504
    levels = {2: 0.016 + 0.002, 32: 0.256 - 0.004, 63: 0.504}
    err_pct, code_err_lsb, _ = measure.function_figures(levels)
    assert err_pct == pytest.approx(0.004 / 0.504 * 100)
    assert code_err_lsb == pytest.approx(0.5)


def test_function_fails_on_missing_code():
    with pytest.raises(MeasureError):
        measure.function_figures({2: 0.016, 63: 0.504})


def test_psrr_sign_and_frequency():
    freqs = log_grid(10, 1e6, 10)
    out = [0.05 * (1 + 1j * f / 1e4) for f in freqs]
    supply = [1.0 + 0j] * len(freqs)
    assert measure.psrr_db(freqs, out, supply) == pytest.approx(26.0, abs=0.1)
    assert measure.psrr_db(freqs, supply, out) == pytest.approx(-26.0, abs=0.1)


def test_average_of_ramp():
    times = [k * 1e-6 for k in range(301)]
    currents = [-1e-6 * k for k in range(301)]
    assert measure.average(times, currents, 290e-6, 300e-6) == pytest.approx(-295e-6)


# Files and command line

def run_measure(folder, *args, env_extra=None):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), **(env_extra or {}))
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "measure.py"), *args],
                          capture_output=True, text=True, env=env)


def write_working_point(folder, vref=0.512, vgp=0.636, vgp_powerup=0.636, startup_drive=-0.19):
    (folder / "op.dat").write_text("vref vgp vgp_powerup startup_drive\n"
                                   f"{vref} {vgp} {vgp_powerup} {startup_drive}\n")


def test_working_point_check():
    measure.check_working_point(0.602, 0.602, -0.174)
    measure.check_working_point(0.219, 0.219, -0.173)
    measure.check_working_point(0.95, 0.96, -0.2)
    measure.check_working_point(0.96, 0.95, -0.2)


def test_working_point_refuses_stuck_generator_either_way():
    with pytest.raises(MeasureError, match="after power-up"):
        measure.check_working_point(0.231, 0.742, -0.19)
    with pytest.raises(MeasureError, match="after power-up"):
        measure.check_working_point(0.742, 0.231, -0.19)
    with pytest.raises(MeasureError, match="after power-up"):
        measure.check_working_point(0.60, 0.63, -0.19)


def test_working_point_refuses_start_up_on():
    with pytest.raises(MeasureError, match="start-up"):
        measure.check_working_point(0.636, 0.636, 0.38)
    with pytest.raises(MeasureError, match="start-up"):
        measure.check_working_point(0.636, 0.636, -0.04)


def pm_loop_file(folder):
    freqs = log_grid(1e3, 1e9, 50)
    rows = [(f, -g.real, -g.imag, 1.0, 0.0) for f, g in zip(freqs, two_pole_loop(0.42, freqs))]
    write(folder, "loop.dat", ["frequency", "drive", "drive", "sense", "sense"], rows)


def test_command_prints_pm_of_loop_file(tmp_path):
    write_working_point(tmp_path)
    pm_loop_file(tmp_path)
    result = run_measure(tmp_path, "pm")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1].startswith("pm_deg = ")
    assert float(result.stdout.splitlines()[-1].split("=")[1]) == pytest.approx(45.0, abs=0.5)


def test_command_takes_skewed_working_point(tmp_path):
    pm_loop_file(tmp_path)
    write_working_point(tmp_path, vref=0.453, vgp=0.602, vgp_powerup=0.602, startup_drive=-0.174)
    result = run_measure(tmp_path, "pm")
    assert result.returncode == 0, result.stderr
    assert "VREF 0.4530 V" in result.stdout


def test_command_refuses_pm_off_the_working_point(tmp_path):
    pm_loop_file(tmp_path)
    write_working_point(tmp_path, vref=0.587, vgp=0.231, vgp_powerup=0.742)
    result = run_measure(tmp_path, "pm")
    assert result.returncode != 0
    assert "working point" in result.stderr
    assert "pm_deg" not in result.stdout


@pytest.mark.parametrize("content", [
    None,
    "vref vgp\n0.512 0.636\n",
    (CASES / "garbled_op.dat").read_text(),
])
def test_command_refuses_missing_or_garbled_working_point(tmp_path, content):
    pm_loop_file(tmp_path)
    freqs = log_grid(10, 1e7, 10)
    write(tmp_path, "psrr.dat", ["frequency", "vout", "vout", "vsupply", "vsupply"],
          [(f, 0.005, 0.0, 1.0, 0.0) for f in freqs])
    write_working_point(tmp_path)
    for figure in ("pm", "psrr"):
        assert run_measure(tmp_path, figure).returncode == 0
    (tmp_path / "op.dat").unlink()
    if content is not None:
        (tmp_path / "op.dat").write_text(content)
    for figure in ("pm", "psrr"):
        result = run_measure(tmp_path, figure)
        assert result.returncode != 0
        assert "measure:" in result.stderr


def test_command_ring_reports_worse_loop(tmp_path):
    rows = [(t, a, b) for t, a, b in zip(TIMES, step_response(0.42, TIMES), step_response(1.2, TIMES))]
    write(tmp_path, "ring.dat", ["time", "vrn", "vrp"], rows)
    for order in (("vrn", "vrp"), ("vrp", "vrn")):
        result = run_measure(tmp_path, "ring", *(f"{name}:0:2e-5" for name in order))
        assert result.returncode == 0, result.stderr
        assert float(result.stdout.splitlines()[-1].split("=")[1]) == pytest.approx(23.3, abs=0.3)


def test_command_startup_prints_settling_and_overshoot(tmp_path):
    values = [0.504 * (1 - math.exp(-t / 5e-6)) + 0.076 * math.exp(-((t - 100e-6) / 10e-6) ** 2)
              for t in SETTLE_TIMES]
    write(tmp_path, "startup.dat", ["time", "vout"], list(zip(SETTLE_TIMES, values)))
    result = run_measure(tmp_path, "startup")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["overshoot_pct"]) == pytest.approx(15.08, abs=0.3)
    assert float(figures["settle_us"]) > 50


def test_command_startup_fails_on_garbled_trace(tmp_path):
    (tmp_path / "startup.dat").write_text((CASES / "garbled_startup.dat").read_text())
    result = run_measure(tmp_path, "startup")
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_command_powerup_needs_code_and_prints_both_figures(tmp_path):
    times, vout, supply = powerup_trace(0.256, 10e-6, bump=0.012)
    write(tmp_path, "powerup.dat", ["time", "vout", "vsupply"], list(zip(times, vout, supply)))
    assert run_measure(tmp_path, "powerup").returncode != 0
    result = run_measure(tmp_path, "powerup", env_extra={"SIGNOFF_CODE": "32.0"})
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["peak_mv"]) == pytest.approx(12.0, abs=0.3)
    assert 150 < float(figures["settle_us"]) < 165


def test_command_dip_prints_peak_and_recovery(tmp_path):
    vout, supply = dip_trace(20.0)
    write(tmp_path, "dip.dat", ["time", "vout", "vsupply"], list(zip(EVENT_TIMES, vout, supply)))
    result = run_measure(tmp_path, "dip", env_extra={"SIGNOFF_CODE": "63"})
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["peak_mv"]) == pytest.approx(20.0, abs=0.2)


def test_command_line_step(tmp_path):
    vout, supply = line_trace(-6.0, 2.0)
    write(tmp_path, "line_step.dat", ["time", "vout", "vsupply"], list(zip(EVENT_TIMES, vout, supply)))
    result = run_measure(tmp_path, "line_step")
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split("=")[1]) == pytest.approx(6.0, abs=0.2)


@pytest.mark.parametrize("figure", ["powerup", "dip", "line_step"])
def test_command_power_events_fail_on_garbled_trace(tmp_path, figure):
    (tmp_path / f"{figure}.dat").write_text((CASES / "garbled_power_event.dat").read_text())
    result = run_measure(tmp_path, figure, env_extra={"SIGNOFF_CODE": "63"})
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_command_startup_core_needs_ramp(tmp_path):
    rows = [(t, 0.5, 0.0) for t in SETTLE_TIMES]
    write(tmp_path, "startup_core.dat", ["time", "vref", "startup_drive"], rows)
    assert run_measure(tmp_path, "startup_core", "0.2").returncode != 0
    result = run_measure(tmp_path, "startup_core", "0.2", env_extra={"SIGNOFF_TRAMP": "1e-5"})
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split("=")[1]) == 0.0


def test_command_startup_core_stuck_device(tmp_path):
    rows = [(t, 0.5, 0.6) for t in SETTLE_TIMES]
    write(tmp_path, "startup_core.dat", ["time", "vref", "startup_drive"], rows)
    result = run_measure(tmp_path, "startup_core", "0.2", env_extra={"SIGNOFF_TRAMP": "1e-5"})
    assert float(result.stdout.splitlines()[-1].split("=")[1]) == pytest.approx(600.0)


def write_step(folder, before=2, after=63):
    times, vout, codes = step_trace(before, after)
    write(folder, "code_step.dat", ["time", "vout", "code"], list(zip(times, vout, codes)))


def test_command_code_step_prints_three_figures(tmp_path):
    write_step(tmp_path, 63, 2)
    result = run_measure(tmp_path, "code_step", env_extra={"SIGNOFF_CODE_BEFORE": "63.0",
                                                           "SIGNOFF_CODE_AFTER": "2.0"})
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["settle_us"]) == pytest.approx(bump_settle_us(5e-6, 0.020), abs=0.02)
    assert float(figures["overshoot_mv"]) == pytest.approx(20.0, abs=0.05)
    assert float(figures["overshoot_pct"]) == pytest.approx(20.0 / 488 * 100, abs=0.02)
    assert "step from code 63 to code 2" in result.stdout


def test_command_code_step_refuses_other_codes_than_the_run(tmp_path):
    write_step(tmp_path, 2, 63)
    result = run_measure(tmp_path, "code_step", env_extra={"SIGNOFF_CODE_BEFORE": "32.0"})
    assert result.returncode != 0
    assert "SIGNOFF_CODE_BEFORE" in result.stderr


def test_command_code_step_fails_on_garbled_or_missing_column(tmp_path):
    write_step(tmp_path)
    lines = (tmp_path / "code_step.dat").read_text().splitlines()
    lines[500] = lines[500].replace(lines[500].split()[1], "1.0e-3x")
    (tmp_path / "code_step.dat").write_text("\n".join(lines) + "\n")
    result = run_measure(tmp_path, "code_step")
    assert result.returncode != 0
    assert "not a number" in result.stderr
    times, vout, _ = step_trace(2, 63)
    write(tmp_path, "code_step.dat", ["time", "vout"], list(zip(times, vout)))
    result = run_measure(tmp_path, "code_step")
    assert result.returncode != 0
    assert "column code missing" in result.stderr


@pytest.mark.parametrize("case, figure", [
    ("garbled_loop.dat", "pm"),
    ("short_row_startup.dat", "startup"),
    ("one_row_function.dat", "function"),
])
def test_command_fails_on_garbled_input(tmp_path, case, figure):
    target = {"pm": "loop.dat", "startup": "startup.dat", "function": "function.dat"}[figure]
    (tmp_path / target).write_text((CASES / case).read_text())
    write_working_point(tmp_path)
    result = run_measure(tmp_path, figure)
    assert result.returncode != 0
    assert "measure:" in result.stderr


@pytest.mark.parametrize("figure", ["idd", "drift", "linearity", "psrr", "pm", "startup", "function",
                                    "powerup", "dip", "line_step", "code_step"])
def test_command_fails_on_missing_file(tmp_path, figure):
    result = run_measure(tmp_path, figure, env_extra={"SIGNOFF_CODE": "63"})
    assert result.returncode != 0


def test_command_rejects_unknown_figure(tmp_path):
    assert run_measure(tmp_path, "nokit").returncode != 0
