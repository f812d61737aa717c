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
    freqs = log_grid(1, 1e9)
    assert measure.pm_deg(freqs, two_pole_loop(0.42, freqs)) == pytest.approx(45.0, abs=0.3)


def test_pm_of_overdamped_loop():
    freqs = log_grid(1, 1e9)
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
    with pytest.raises(MeasureError, match="never falls"):
        gains = [2e3 * gain / abs(gain) for gain in two_pole_loop(0.42, freqs)]
        measure.guarded_pm_deg(freqs, gains, gains)


def one_pole_loop(low_gain, freqs, pole=10.0):
    return [low_gain / (1 + 1j * f / pole) for f in freqs]


def test_pm_refuses_loop_gain_of_1_14_at_1_hz():
    freqs = log_grid(1, 1e9)
    gains = one_pole_loop(1.14, freqs, pole=1e3)
    assert abs(gains[0]) == pytest.approx(1.14, rel=1e-6)
    with pytest.raises(MeasureError, match="below 60 dB"):
        measure.guarded_pm_deg(freqs, gains, gains)
    assert measure.pm_deg(freqs, gains) > 0


def test_pm_low_gain_bound_is_60_db():
    freqs = log_grid(1, 1e9)
    gains = one_pole_loop(1100, freqs)
    assert measure.guarded_pm_deg(freqs, gains, gains) == pytest.approx(90.0, abs=0.5)
    gains = one_pole_loop(900, freqs)
    with pytest.raises(MeasureError, match="below 60 dB"):
        measure.guarded_pm_deg(freqs, gains, gains)


def resonant_loop(freqs, height=0.05, centre=20e6, quality=100):
    """Damped two-pole loop with a narrow resonance that lifts it through 1 again near centre."""
    resonance = [height / (1 - (f / centre) ** 2 + 1j * f / (centre * quality)) for f in freqs]
    return [gain + extra for gain, extra in zip(two_pole_loop(0.42, freqs), resonance)]


def test_pm_refuses_second_unity_crossing():
    freqs = log_grid(1, 1e9)
    gains = resonant_loop(freqs)
    crossings = [f for f, a, b in zip(freqs[1:], gains, gains[1:]) if (abs(a) > 1) != (abs(b) > 1)]
    assert len(crossings) == 3 and crossings[0] < 2e6 < 15e6 < crossings[1]
    with pytest.raises(MeasureError, match="second unity crossing"):
        measure.guarded_pm_deg(freqs, gains, gains)
    healthy = resonant_loop(freqs, height=0.005)
    assert measure.guarded_pm_deg(freqs, healthy, healthy) == pytest.approx(45.0, abs=0.5)


def test_pm_bounds_the_double_injection_and_reads_the_voltage_injection():
    # a voltage injection that reads feedthrough as loop gain, rising through 1 near 100 MHz
    freqs = log_grid(1, 1e9)
    loop_gain = two_pole_loop(0.42, freqs)
    voltage_gain = [gain + f / 1e8 for f, gain in zip(freqs, loop_gain)]
    assert measure.guarded_pm_deg(freqs, voltage_gain, loop_gain) == pytest.approx(45.0, abs=0.7)
    assert measure.guarded_pm_deg(freqs, voltage_gain, loop_gain) == measure.pm_deg(freqs, voltage_gain)
    with pytest.raises(MeasureError, match="second unity crossing"):
        measure.guarded_pm_deg(freqs, loop_gain, voltage_gain)


def test_double_injection_recovers_the_loop_gain():
    # a loop of gain T broken where the input admittance is not zero: with a source of output
    # impedance z into an input of impedance r, the voltage injection reads T (1 + z / r) + z / r
    # and the current injection T (1 + r / z) + r / z, and Middlebrook's formula gives T back
    for loop_gain, ratio in ((1e5 + 0j, 1e-6), (0.3 - 0.2j, 2.0), (-1.5 + 0.5j, 0.5)):
        voltage_gain = loop_gain * (1 + ratio) + ratio
        current_gain = loop_gain * (1 + 1 / ratio) + 1 / ratio
        assert measure.double_injection([voltage_gain], [current_gain])[0] == pytest.approx(loop_gain)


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


def test_dip_refuses_output_still_moving_before_the_dip():
    _, supply = dip_trace(0.0)
    for tau, settled in ((20e-6, True), (100e-6, False)):
        vout = [0.504 * (1 - math.exp(-t / tau)) for t in EVENT_TIMES]
        if settled:
            assert measure.dip_figures(EVENT_TIMES, vout, supply, 63)[0] == pytest.approx(0.0, abs=1e-5)
        else:
            with pytest.raises(MeasureError, match="not settled"):
                measure.dip_figures(EVENT_TIMES, vout, supply, 63)


def test_settled_bound_is_a_tenth_of_a_millivolt_either_way():
    times = [k * 1e-6 for k in range(301)]
    for move, passes in ((0.09e-3, True), (0.11e-3, False), (-0.09e-3, True), (-0.11e-3, False)):
        values = [0.504 + move * min(1.0, max(0.0, (t - 250e-6) / 50e-6)) for t in times]
        if passes:
            assert measure.check_settled(times, values, 300e-6) == pytest.approx(abs(move))
        else:
            with pytest.raises(MeasureError, match="not settled"):
                measure.check_settled(times, values, 300e-6)
    with pytest.raises(MeasureError, match="need 50 us"):
        measure.check_settled(times, [0.504] * len(times), 40e-6)


def test_supply_events_follow_slow_ramp_through_fine_steps():
    times = [k * 1e-6 for k in range(200)]
    times += [199e-6 + k * 1e-9 for k in range(1, 2000)]
    times += [201e-6 + k * 1e-6 for k in range(600)]
    supply = supply_trace([(0, 0), (10e-6, 1.62), (100e-6, 1.62), (200e-6, 1.30), (300e-6, 1.30),
                           (400e-6, 1.62), (800e-6, 1.62)], times)
    events = measure.supply_events(times, supply, threshold=0.01)
    assert len(events) == 3
    assert events[1][1] == pytest.approx(200e-6, abs=1.1e-6)
    assert events[1][3] == pytest.approx(1.30)


# Hold and release

def hold_trace(times, supply, spans):
    """HOLD at VDD inside the spans, at zero outside them."""
    return [vdd if any(rise <= t < fall for rise, fall in spans) else 0.0 for t, vdd in zip(times, supply)]


def test_hold_spans_and_time_high():
    supply = [1.8] * len(EVENT_TIMES)
    hold = hold_trace(EVENT_TIMES, supply, [(100e-6, 130e-6), (421e-6, 481e-6)])
    spans = measure.hold_spans(EVENT_TIMES, hold, supply, start=400e-6)
    assert len(spans) == 1
    assert spans[0][0] == pytest.approx(421e-6, abs=0.6e-6)
    assert spans[0][1] == pytest.approx(481e-6, abs=0.6e-6)
    assert measure.hold_us(spans, EVENT_TIMES[-1]) == pytest.approx(60.0, abs=0.6)
    spans = measure.hold_spans(EVENT_TIMES, hold, supply)
    assert measure.hold_us(spans, EVENT_TIMES[-1]) == pytest.approx(90.0, abs=1.2)


def test_hold_spans_open_at_either_end():
    supply = [1.8] * len(EVENT_TIMES)
    hold = hold_trace(EVENT_TIMES, supply, [(300e-6, 500e-6), (700e-6, 1.0)])
    spans = measure.hold_spans(EVENT_TIMES, hold, supply, start=400e-6)
    assert spans[0][0] == 400e-6
    assert spans[-1][1] is None
    assert measure.hold_us(spans, EVENT_TIMES[-1]) == pytest.approx(100.0 + 100.0, abs=1.2)
    assert measure.hold_spans(EVENT_TIMES, [0.0] * len(EVENT_TIMES), supply, start=400e-6) == []


def test_hold_follows_half_of_a_falling_supply():
    supply = supply_trace([(0, 0), (10e-6, 1.8), (400e-6, 1.8), (401e-6, 1.0), (800e-6, 1.0)])
    hold = [0.45 if t > 401e-6 else 0.0 for t in EVENT_TIMES]
    assert measure.hold_spans(EVENT_TIMES, hold, supply, start=400e-6) == []
    hold = [0.55 if t > 401e-6 else 0.0 for t in EVENT_TIMES]
    assert len(measure.hold_spans(EVENT_TIMES, hold, supply, start=400e-6)) == 1


def ramp_trace(times, ramps):
    """OUT rising linearly by each (start, volts, seconds) ramp."""
    values = []
    for t in times:
        values.append(sum(volts * min(1.0, max(0.0, (t - start) / length)) for start, volts, length in ramps))
    return values


def test_rise_rate_known_answer_and_larger_ramp_in_both_orders():
    times = [k * 0.1e-6 for k in range(2001)]
    assert measure.rise_rate_v_us(times, ramp_trace(times, [(20e-6, 0.5, 5e-6)]), 0.0) == pytest.approx(0.1)
    for ramps in ([(20e-6, 0.5, 5e-6), (100e-6, 0.2, 1e-6)], [(20e-6, 0.2, 1e-6), (100e-6, 0.5, 5e-6)]):
        assert measure.rise_rate_v_us(times, ramp_trace(times, ramps), 0.0) == pytest.approx(0.2)
    falling = [-value for value in ramp_trace(times, [(20e-6, 0.5, 5e-6)])]
    assert measure.rise_rate_v_us(times, falling, 0.0) == 0.0


def test_rise_rate_ignores_a_single_short_step():
    times = sorted([k * 1e-6 for k in range(301)] + [150e-6 + 0.3e-9])
    values = [0.016 + (10e-6 if t > 150e-6 else 0.0) for t in times]
    assert measure.rise_rate_v_us(times, values, 0.0) == pytest.approx(10e-6, rel=1e-3)
    with pytest.raises(MeasureError):
        measure.rise_rate_v_us(times, values, 299.5e-6)


def test_release_figures_take_the_rise_after_the_last_release():
    times = [k * 0.1e-6 for k in range(3001)]
    supply = [1.8] * len(times)
    vout = ramp_trace(times, [(30e-6, 0.3, 1e-6), (60e-6, -0.3, 1e-6), (120e-6, 0.5, 5e-6)])
    hold = hold_trace(times, supply, [(50e-6, 110e-6)])
    spans, slope = measure.release_figures(times, vout, supply, hold, 40e-6)
    assert spans[0][1] == pytest.approx(110e-6, abs=0.1e-6)
    assert slope == pytest.approx(0.1)
    spans, slope = measure.release_figures(times, vout, supply, hold_trace(times, supply, [(50e-6, 1.0)]), 40e-6)
    assert spans[-1][1] is None and slope is None
    spans, slope = measure.release_figures(times, vout, supply, [0.0] * len(times), 40e-6)
    assert spans == [] and slope is None


# Hold threshold

def threshold_trace(trip, release, chatter=()):
    """Power-up, 1 ms fall from 1.8 to 1.0 V and 1 ms rise back, HOLD high below trip and until release."""
    times = [k * 2e-6 for k in range(1176)]
    supply = supply_trace([(0, 0), (10e-6, 1.8), (250e-6, 1.8), (1250e-6, 1.0), (2250e-6, 1.8),
                           (2350e-6, 1.8)], times)
    hold = []
    for t, vdd in zip(times, supply):
        falling = 250e-6 < t <= 1250e-6
        rising = 1250e-6 < t <= 2250e-6
        high = (falling and vdd < trip) or (rising and vdd < release)
        high = high or any(start <= t < stop for start, stop in chatter)
        hold.append(vdd if high else 0.0)
    return times, supply, hold


def test_threshold_known_answer_and_sign_of_hysteresis():
    times, supply, hold = threshold_trace(1.30, 1.40)
    trip, release, spans = measure.threshold_figures(times, supply, hold)
    assert trip == pytest.approx(1.30, abs=2e-3)
    assert release == pytest.approx(1.40, abs=2e-3)
    assert len(spans) == 1
    times, supply, hold = threshold_trace(1.40, 1.25)
    trip, release, _ = measure.threshold_figures(times, supply, hold)
    assert trip == pytest.approx(1.40, abs=2e-3)
    assert release - trip == pytest.approx(-0.15, abs=4e-3)


def test_threshold_takes_first_trip_and_last_release_of_a_chatter():
    times, supply, hold = threshold_trace(1.30, 1.40, chatter=((500e-6, 520e-6),))
    trip, release, spans = measure.threshold_figures(times, supply, hold)
    assert len(spans) == 2
    assert trip == pytest.approx(1.8 - 0.8 * 250 / 1000, abs=2e-3)
    assert release == pytest.approx(1.40, abs=2e-3)


def test_threshold_refuses_hold_that_never_trips_or_never_releases():
    times, supply, hold = threshold_trace(0.9, 0.9)
    with pytest.raises(MeasureError, match="does not trip"):
        measure.threshold_figures(times, supply, hold)
    times, supply, hold = threshold_trace(1.30, 1.9)
    hold[-1] = supply[-1]
    with pytest.raises(MeasureError, match="still high"):
        measure.threshold_figures(times, supply, hold)
    times, supply, hold = threshold_trace(1.30, 1.40, chatter=((200e-6, 300e-6),))
    with pytest.raises(MeasureError, match="high before"):
        measure.threshold_figures(times, supply, hold)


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


def write_working_point(folder, vref=0.512, vgp=0.636, vgp_powerup=0.636, startup_drive=-0.19,
                        buffer=("out_minus_vsel", 0.0002), hold=0.0):
    """op.dat of a small-signal deck, with a buffer's offset column and HOLD unless buffer is None."""
    names = "vref vgp vgp_powerup startup_drive"
    values = f"{vref} {vgp} {vgp_powerup} {startup_drive}"
    if buffer is not None:
        names += f" {buffer[0]} hold"
        values += f" {buffer[1]} {hold}"
    (folder / "op.dat").write_text(f"{names}\n{values}\n")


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


def test_buffer_point_bounds_either_sign():
    measure.check_buffer_point("OUT - VSEL", 0.0009, 0.0)
    measure.check_buffer_point("OUT - VSEL", -0.0009, 0.09)
    for offset in (0.0011, -0.0011, 0.4):
        with pytest.raises(MeasureError, match="does not follow"):
            measure.check_buffer_point("OUT - VSEL", offset, 0.0)
    for hold in (0.11, 1.8):
        with pytest.raises(MeasureError, match="HOLD"):
            measure.check_buffer_point("OUT - VSEL", 0.0, hold)


def loop_rows(freqs, voltage_gain, loop_gain=None):
    """Rows of loop.dat: drive and sense of the voltage injection, and the current returned.

    The current run returns the share of 1 A that makes the double injection
    read loop_gain, the voltage gain itself unless given.
    """
    rows = []
    ratio = 1e-6
    for f, tv, t in zip(freqs, voltage_gain, voltage_gain if loop_gain is None else loop_gain):
        if loop_gain is None:
            # an input impedance a million times the output impedance, as at low frequencies
            t = (tv - ratio) / (1 + ratio)
            ti = t * (1 + 1 / ratio) + 1 / ratio
        else:
            ti = (t * tv + 2 * t + 1) / (tv - t)
        returned = ti / (ti - 1)
        rows.append((f, -tv.real, -tv.imag, 1.0, 0.0, returned.real, returned.imag))
    return rows


def write_loop(folder, freqs, voltage_gain, loop_gain=None):
    write(folder, "loop.dat", ["frequency", "drive", "drive", "sense", "sense", "returned", "returned"],
          loop_rows(freqs, voltage_gain, loop_gain))


def pm_loop_file(folder):
    freqs = log_grid(1, 1e9, 50)
    write_loop(folder, freqs, two_pole_loop(0.42, freqs))


def test_command_prints_pm_of_loop_file(tmp_path):
    write_working_point(tmp_path)
    pm_loop_file(tmp_path)
    result = run_measure(tmp_path, "pm", "out")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1].startswith("pm_deg = ")
    assert float(result.stdout.splitlines()[-1].split("=")[1]) == pytest.approx(45.0, abs=0.5)


def test_command_takes_skewed_working_point(tmp_path):
    pm_loop_file(tmp_path)
    write_working_point(tmp_path, vref=0.453, vgp=0.602, vgp_powerup=0.602, startup_drive=-0.174)
    result = run_measure(tmp_path, "pm", "out")
    assert result.returncode == 0, result.stderr
    assert "VREF 0.4530 V" in result.stdout


def test_command_refuses_pm_off_the_working_point(tmp_path):
    pm_loop_file(tmp_path)
    write_working_point(tmp_path, vref=0.587, vgp=0.231, vgp_powerup=0.742)
    result = run_measure(tmp_path, "pm", "out")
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
    for figure in (("pm", "out"), ("psrr",)):
        assert run_measure(tmp_path, *figure).returncode == 0
    (tmp_path / "op.dat").unlink()
    if content is not None:
        (tmp_path / "op.dat").write_text(content)
    for figure in (("pm", "out"), ("psrr",)):
        result = run_measure(tmp_path, *figure)
        assert result.returncode != 0
        assert "measure:" in result.stderr


@pytest.mark.parametrize("buffer, column", [("out", "out_minus_vsel"), ("ref", "vtop_minus_vref")])
def test_command_pm_checks_its_buffer(tmp_path, buffer, column):
    pm_loop_file(tmp_path)
    write_working_point(tmp_path, buffer=(column, -0.0004), hold=0.02)
    result = run_measure(tmp_path, "pm", buffer)
    assert result.returncode == 0, result.stderr
    assert "-0.4000 mV, HOLD 0.0200 V" in result.stdout
    write_working_point(tmp_path, buffer=(column, 0.0023))
    result = run_measure(tmp_path, "pm", buffer)
    assert result.returncode != 0
    assert "2.3 mV" in result.stderr
    write_working_point(tmp_path, buffer=(column, 0.0), hold=1.62)
    result = run_measure(tmp_path, "pm", buffer)
    assert result.returncode != 0
    assert "HOLD is 1.62 V" in result.stderr


def test_command_pm_refuses_op_without_buffer_columns(tmp_path):
    pm_loop_file(tmp_path)
    (tmp_path / "op.dat").write_text((CASES / "op_without_buffer.dat").read_text())
    for buffer, column in (("out", "out_minus_vsel"), ("ref", "vtop_minus_vref")):
        result = run_measure(tmp_path, "pm", buffer)
        assert result.returncode != 0
        assert f"column {column} missing" in result.stderr
    write_working_point(tmp_path, buffer=("vtop_minus_vref", 0.0))
    result = run_measure(tmp_path, "pm", "out")
    assert result.returncode != 0
    assert "column out_minus_vsel missing" in result.stderr


def test_command_pm_needs_a_known_buffer(tmp_path):
    pm_loop_file(tmp_path)
    write_working_point(tmp_path)
    for args in ((), ("vsel",), ("out", "ref")):
        result = run_measure(tmp_path, "pm", *args)
        assert result.returncode != 0
        assert "pm_deg" not in result.stdout


def test_command_psrr_takes_op_without_buffer_columns(tmp_path):
    freqs = log_grid(10, 1e7, 10)
    write(tmp_path, "psrr.dat", ["frequency", "vout", "vout", "vsupply", "vsupply"],
          [(f, 0.05, 0.0, 1.0, 0.0) for f in freqs])
    (tmp_path / "op.dat").write_text((CASES / "op_without_buffer.dat").read_text())
    result = run_measure(tmp_path, "psrr")
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.splitlines()[-2].split("=")[1]) == pytest.approx(26.0, abs=0.1)


def test_command_pm_refuses_low_loop_gain_and_second_crossing(tmp_path):
    write_working_point(tmp_path)
    freqs = log_grid(1, 1e9, 50)
    for gains, message in ((one_pole_loop(1.14, freqs, pole=1e3), "below 60 dB"),
                           (resonant_loop(freqs), "second unity crossing")):
        write_loop(tmp_path, freqs, gains)
        result = run_measure(tmp_path, "pm", "out")
        assert result.returncode != 0
        assert message in result.stderr
        assert "pm_deg" not in result.stdout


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


def figures_of(result):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines() if " = " in line)}


def test_command_dip_prints_peak_recovery_and_no_release(tmp_path):
    vout, supply = dip_trace(20.0)
    hold = [0.0] * len(EVENT_TIMES)
    write(tmp_path, "dip.dat", ["time", "vout", "vsupply", "hold"], list(zip(EVENT_TIMES, vout, supply, hold)))
    result = run_measure(tmp_path, "dip", env_extra={"SIGNOFF_CODE": "63"})
    assert result.returncode == 0, result.stderr
    figures = figures_of(result)
    assert figures["peak_mv"] == pytest.approx(20.0, abs=0.2)
    assert figures["hold_us"] == 0.0
    assert "release_slope_v_us" not in figures
    assert "HOLD does not trip" in result.stdout


def test_command_dip_prints_hold_time_and_release_slope(tmp_path):
    _, supply = dip_trace(0.0)
    hold = hold_trace(EVENT_TIMES, supply, [(5e-6, 60e-6), (401e-6, 461e-6)])
    vout = [0.504 if t < 400e-6 else min(0.504, 0.1e6 * max(0.0, t - 461e-6)) for t in EVENT_TIMES]
    write(tmp_path, "dip.dat", ["time", "vout", "vsupply", "hold"], list(zip(EVENT_TIMES, vout, supply, hold)))
    result = run_measure(tmp_path, "dip", env_extra={"SIGNOFF_CODE": "63"})
    assert result.returncode == 0, result.stderr
    figures = figures_of(result)
    assert figures["hold_us"] == pytest.approx(60.0, abs=1.2)
    assert figures["release_slope_v_us"] == pytest.approx(0.1, abs=0.002)


def test_command_dip_needs_hold(tmp_path):
    vout, supply = dip_trace(20.0)
    write(tmp_path, "dip.dat", ["time", "vout", "vsupply"], list(zip(EVENT_TIMES, vout, supply)))
    result = run_measure(tmp_path, "dip", env_extra={"SIGNOFF_CODE": "63"})
    assert result.returncode != 0
    assert "column hold missing" in result.stderr


def test_command_powerup_release_slope(tmp_path):
    times, vout, supply = powerup_trace(0.504, 10e-6, tau=2e-6)
    release = 40e-6
    vout = [0.0 if t < release else 0.504 * min(1.0, (t - release) / 5.04e-6) for t in times]
    hold = hold_trace(times, supply, [(0.0, release)])
    write(tmp_path, "powerup.dat", ["time", "vout", "vsupply", "hold"], list(zip(times, vout, supply, hold)))
    result = run_measure(tmp_path, "powerup", "release", env_extra={"SIGNOFF_CODE": "63"})
    assert result.returncode == 0, result.stderr
    assert figures_of(result)["release_slope_v_us"] == pytest.approx(0.1, abs=0.002)
    assert "release_slope_v_us" not in run_measure(tmp_path, "powerup", env_extra={"SIGNOFF_CODE": "63"}).stdout
    assert run_measure(tmp_path, "powerup", "slope", env_extra={"SIGNOFF_CODE": "63"}).returncode != 0
    write(tmp_path, "powerup.dat", ["time", "vout", "vsupply", "hold"],
          list(zip(times, vout, supply, [0.0] * len(times))))
    result = run_measure(tmp_path, "powerup", "release", env_extra={"SIGNOFF_CODE": "63"})
    assert result.returncode != 0
    assert "does not rise and release" in result.stderr
    write(tmp_path, "powerup.dat", ["time", "vout", "vsupply"], list(zip(times, vout, supply)))
    result = run_measure(tmp_path, "powerup", "release", env_extra={"SIGNOFF_CODE": "63"})
    assert "column hold missing" in result.stderr


def test_command_threshold_prints_trip_release_and_hysteresis(tmp_path):
    times, supply, hold = threshold_trace(1.32, 1.37)
    write(tmp_path, "threshold.dat", ["time", "vsupply", "hold"], list(zip(times, supply, hold)))
    result = run_measure(tmp_path, "threshold")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result)
    assert figures["trip_v"] == pytest.approx(1.32, abs=2e-3)
    assert figures["release_v"] == pytest.approx(1.37, abs=2e-3)
    assert figures["hysteresis_mv"] == pytest.approx(50.0, abs=4.0)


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
    result = run_measure(tmp_path, "code_step", env_extra={"SIGNOFF_CODE_BEFORE": "32.0",
                                                           "SIGNOFF_CODE_AFTER": "63.0"})
    assert result.returncode != 0
    assert "SIGNOFF_CODE_BEFORE is 32.0" in result.stderr
    result = run_measure(tmp_path, "code_step", env_extra={"SIGNOFF_CODE_BEFORE": "2.0"})
    assert result.returncode != 0
    assert "name the step" in result.stderr


@pytest.mark.parametrize("before, after, step", [(2, 63, "263.0"), (63, 2, "6302"), (32, 63, "3263.0"),
                                                 (63, 32, "6332")])
def test_command_code_step_reads_the_step_parameter(tmp_path, before, after, step):
    write_step(tmp_path, before, after)
    result = run_measure(tmp_path, "code_step", env_extra={"SIGNOFF_STEP": step})
    assert result.returncode == 0, result.stderr
    assert f"step from code {before} to code {after}" in result.stdout


@pytest.mark.parametrize("step", ["6302", "3263", "632", "263.5", "26399"])
def test_command_code_step_refuses_another_step(tmp_path, step):
    write_step(tmp_path, 2, 63)
    result = run_measure(tmp_path, "code_step", env_extra={"SIGNOFF_STEP": step})
    assert result.returncode != 0
    assert "SIGNOFF_STEP" in result.stderr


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
    ("garbled_threshold.dat", "threshold"),
])
def test_command_fails_on_garbled_input(tmp_path, case, figure):
    target = {"pm": "loop.dat", "startup": "startup.dat", "function": "function.dat",
              "threshold": "threshold.dat"}[figure]
    (tmp_path / target).write_text((CASES / case).read_text())
    write_working_point(tmp_path)
    result = run_measure(tmp_path, figure, *(["out"] if figure == "pm" else []))
    assert result.returncode != 0
    assert "measure:" in result.stderr


@pytest.mark.parametrize("figure", ["idd", "drift", "linearity", "psrr", "pm", "startup", "function",
                                    "powerup", "dip", "line_step", "code_step", "threshold"])
def test_command_fails_on_missing_file(tmp_path, figure):
    result = run_measure(tmp_path, figure, env_extra={"SIGNOFF_CODE": "63"})
    assert result.returncode != 0


def test_command_rejects_unknown_figure(tmp_path):
    assert run_measure(tmp_path, "nokit").returncode != 0
