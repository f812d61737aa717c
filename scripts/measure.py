#!/usr/bin/env python3
"""Kaulin bench measurements"""

import bisect
import cmath
import math
import os
import sys

LSB_NOMINAL = 0.008
FULL_SCALE_NOMINAL = 0.504


class MeasureError(Exception):
    pass


# Table reading

def read_table(path, min_rows=2):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector appears as two columns of the same name, real then
    imaginary, and is returned as one list of complex numbers.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"missing data file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 1 + min_rows:
        raise MeasureError(f"{path}: fewer than {min_rows} data rows")
    names = lines[0]
    columns = [[] for _ in names]
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        for index, field in enumerate(fields):
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {field}") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: not finite: {field}")
            columns[index].append(value)

    table = {}
    index = 0
    while index < len(names):
        name = names[index].lower()
        if index + 1 < len(names) and names[index + 1].lower() == name:
            table[name] = [complex(re, im) for re, im in zip(columns[index], columns[index + 1])]
            index += 2
        else:
            table[name] = columns[index]
            index += 1
    return table


def scale(table):
    return next(iter(table.values()))


def column(table, name):
    key = name.lower()
    if key not in table:
        raise MeasureError(f"column {name} missing (have {', '.join(table)})")
    return table[key]


def interpolate(xs, ys, x):
    if not xs[0] <= x <= xs[-1]:
        raise MeasureError(f"{x} outside the range {xs[0]} to {xs[-1]}")
    index = bisect.bisect_left(xs, x, 1)
    if index >= len(xs):
        return ys[-1]
    x0, x1 = xs[index - 1], xs[index]
    y0, y1 = ys[index - 1], ys[index]
    if x1 == x0:
        return y1
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


# Worst of several figures

def worst(values):
    if not values:
        raise MeasureError("no values to compare")
    return max(values)


# Phase margin

def unwrapped_phase_deg(gains):
    phases = []
    for gain in gains:
        phase = math.degrees(cmath.phase(gain))
        if phases:
            while phase - phases[-1] > 180:
                phase -= 360
            while phase - phases[-1] < -180:
                phase += 360
        phases.append(phase)
    return phases


def check_loop_gain(freqs, magnitudes, min_gain_db=60.0):
    """Refuse a loop that is not the circuit's own.

    A healthy loop has a gain of about 10^5 at its lowest frequency. A loop
    gain near 1 there, or a magnitude that rises through 1 again after its
    first fall, comes from a working point that the circuit does not hold,
    such as a transient fallback that ends on an oscillating buffer.
    """
    low_db = 20 * math.log10(magnitudes[0]) if magnitudes[0] > 0 else -math.inf
    if low_db < min_gain_db:
        raise MeasureError(f"loop gain {magnitudes[0]:.3g} ({low_db:.1f} dB) at {freqs[0]:.3g} Hz is below "
                           f"{min_gain_db:g} dB, so the working point is not the circuit's own")
    fallen = False
    for index in range(1, len(freqs)):
        if magnitudes[index] <= 1 < magnitudes[index - 1]:
            fallen = True
        elif fallen and magnitudes[index - 1] <= 1 < magnitudes[index]:
            raise MeasureError(f"loop gain rises through 1 again at {freqs[index]:.3g} Hz, "
                               "a second unity crossing")


def pm_deg(freqs, loop_gain):
    """180 + phase of the loop gain where its magnitude falls through 1."""
    if len(freqs) != len(loop_gain) or len(freqs) < 2:
        raise MeasureError("frequency and loop gain lengths differ or are too short")
    magnitudes = [abs(gain) for gain in loop_gain]
    if magnitudes[0] <= 1:
        raise MeasureError(f"loop gain {magnitudes[0]:.3g} at the lowest frequency is not above 1")
    phases = unwrapped_phase_deg(loop_gain)
    for index in range(1, len(freqs)):
        if magnitudes[index] <= 1 < magnitudes[index - 1]:
            x0, x1 = math.log10(magnitudes[index - 1]), math.log10(magnitudes[index])
            share = x0 / (x0 - x1)
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            margin = 180 + phase
            return margin if 0 <= margin <= 180 else 0.0
    raise MeasureError("loop gain never falls through 1 in the swept range")


# Ringing

def ring_pct(times, values, t_start, t_stop=math.inf):
    """Second extremum about the final value as a share of the first, in percent.

    The first extremum is the largest deviation from the final value between
    t_start and t_stop. The second is the largest deviation of opposite sign
    that follows it. The final value is the last sample of the window.
    """
    points = [(t, v) for t, v in zip(times, values) if t_start <= t <= t_stop]
    if len(points) < 3:
        raise MeasureError("fewer than three samples after the step")
    final = points[-1][1]
    deviations = [v - final for _, v in points]
    first_index = max(range(len(deviations)), key=lambda i: abs(deviations[i]))
    first = deviations[first_index]
    if first == 0:
        raise MeasureError("trace does not move after the step")
    second = 0.0
    for deviation in deviations[first_index + 1:]:
        if deviation * first < 0:
            second = max(second, abs(deviation))
        elif second > 0:
            break
    return 100 * second / abs(first)


# Settling

def last_outside(times, values, target, band):
    """Last time the trace lies more than band from target, the first sample if never."""
    last = times[0]
    for index in range(len(times) - 1, -1, -1):
        if abs(values[index] - target) > band:
            if index + 1 < len(times):
                t0, t1 = times[index], times[index + 1]
                e0 = abs(values[index] - target) - band
                e1 = abs(values[index + 1] - target) - band
                last = t0 + (t1 - t0) * e0 / (e0 - e1) if e0 != e1 else t1
            else:
                last = times[index]
            break
    return last


def settle_us(times, values, origin, window, tolerance=0.01, min_run=None,
              clip=False, stuck=False, band=None):
    """Microseconds from origin to the last time outside tolerance of the final value.

    band, in volts, replaces the relative tolerance where given. A final value
    outside window, or a stuck flag, gives the run length.
    """
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("time and value lengths differ or are too short")
    run_length = times[-1]
    if min_run is not None and run_length < min_run * (1 - 1e-9):
        raise MeasureError(f"run lasts {run_length:.3g} s, shorter than {min_run:.3g} s")
    final = values[-1]
    low, high = window
    if stuck or not low <= final <= high:
        return run_length * 1e6
    if band is None:
        band = tolerance * abs(final)
    settle = last_outside(times, values, final, band) - origin
    if clip:
        settle = max(0.0, settle)
    return settle * 1e6


# Overshoot

def overshoot_pct(values):
    """Largest excursion above the final value, in percent of the final value."""
    if len(values) < 2:
        raise MeasureError("fewer than two samples")
    final = values[-1]
    if final <= 0:
        raise MeasureError(f"final value {final:.4g} is not positive")
    return max(0.0, max(values) - final) / final * 100


# Power events

def code_window(code):
    """Final level of a code, scaled from the full-scale window of 0.45 to 0.55 V."""
    if not 1 <= code <= 63:
        raise MeasureError(f"code {code} outside 1 to 63")
    return 0.45 * code / 63, 0.55 * code / 63


def code_band(code, level):
    """Settling band: 1 % of the level, or 1 LSB at code 2 and below."""
    return LSB_NOMINAL if code <= 2 else 0.01 * abs(level)


def supply_moving(times, supply, index):
    """Whether the supply ramps from one sample to the next.

    A slope above 1 V/s is a ramp, however short the time step, so that a
    slow ramp taken in nanosecond steps is not cut short.
    """
    step = times[index + 1] - times[index]
    if step <= 0:
        return True
    return abs(supply[index + 1] - supply[index]) > 1.0 * step


def supply_events(times, supply, threshold=0.05):
    """Times where the supply leaves its level and where it reaches the next one.

    The supply is piecewise flat between ramps. An event is found at the
    first sample that moves more than threshold from the last flat level. It
    starts at the last sample before that ramp began and ends where the
    supply stops moving. Power-up from zero is the first event.
    """
    if len(times) != len(supply) or len(times) < 3:
        raise MeasureError("time and supply lengths differ or are too short")
    events = []
    level = supply[0]
    index = 0
    while index < len(times):
        if abs(supply[index] - level) > threshold:
            start = index - 1 if index > 0 else 0
            # step back to the ramp's start
            while start > 0 and supply_moving(times, supply, start - 1):
                start -= 1
            while index + 1 < len(times) and supply_moving(times, supply, index):
                index += 1
            events.append((times[start], times[index], supply[start], supply[index]))
            level = supply[index]
        index += 1
    return events


def peak_above_mv(values, reference):
    """Largest excursion above reference, in mV, 0 when the trace stays below."""
    if not values:
        raise MeasureError("no samples")
    return max(0.0, max(values) - reference) * 1e3


def largest_move_mv(values, reference):
    """Largest excursion either side of reference, in mV."""
    if not values:
        raise MeasureError("no samples")
    return max(abs(value - reference) for value in values) * 1e3


def powerup_figures(times, vout, supply, code):
    """Peak above the final value in mV, and settling from the end of the ramp in us."""
    events = supply_events(times, supply)
    if not events or events[0][2] > 0.1:
        raise MeasureError("supply does not ramp up from zero")
    ramp_end = events[0][1]
    final = vout[-1]
    peak = peak_above_mv(vout, final)
    settle = settle_us(times, vout, origin=ramp_end, window=code_window(code), clip=True,
                       min_run=ramp_end + 400e-6, band=code_band(code, final))
    return peak, settle


def dip_window(times, supply):
    """Start of the dip and end of its return, from the supply."""
    # find dips as shallow as 20 mV, from 1.62 to 1.60 V
    events = supply_events(times, supply, threshold=0.01)
    if len(events) < 3:
        raise MeasureError(f"{len(events)} supply events, need power-up, dip and return")
    if events[1][3] >= events[1][2] or events[2][3] <= events[2][2]:
        raise MeasureError("second and third supply events are not a dip and its return")
    return events[1][0], events[2][1]


def check_settled(times, values, start, window=50e-6, move=1e-4):
    """Refuse an event that starts while OUT still moves, and give how far it moved.

    OUT may span at most move volts over the window before start. A peak
    taken from a level that still rises would count that rise as overshoot.
    """
    if times[0] > start - window:
        raise MeasureError(f"the run starts {(start - times[0]) * 1e6:.3g} us before the dip, "
                           f"need {window * 1e6:g} us")
    levels = [interpolate(times, values, start - window), interpolate(times, values, start)]
    levels += [value for time, value in zip(times, values) if start - window < time < start]
    spread = max(levels) - min(levels)
    if spread > move:
        raise MeasureError(f"OUT moves by {spread * 1e3:.3g} mV in the {window * 1e6:g} us before the dip, "
                           f"more than {move * 1e3:g} mV, so it has not settled")
    return spread


def dip_figures(times, vout, supply, code):
    """Peak above the level before the dip in mV, and recovery from the dip's end in us.

    A level before the dip outside its code's window gives the run length as
    recovery, since there was nothing to recover to. A run whose OUT still
    moves before the dip is refused.
    """
    dip_start, dip_end = dip_window(times, supply)
    if times[-1] < dip_end + 250e-6:
        raise MeasureError(f"run ends {(times[-1] - dip_end) * 1e6:.3g} us after the dip, need 250 us")
    check_settled(times, vout, dip_start)
    before = interpolate(times, vout, dip_start)
    late = [(t, v) for t, v in zip(times, vout) if t >= dip_start]
    late_times, late_levels = [t for t, _ in late], [v for _, v in late]
    peak = peak_above_mv(late_levels, before)
    low, high = code_window(code)
    if not low <= before <= high:
        return peak, times[-1] * 1e6
    last = last_outside(late_times, late_levels, before, code_band(code, before))
    return peak, max(0.0, last - dip_end) * 1e6


# Hold and release

def hold_spans(times, hold, supply, start=0.0):
    """Spans from start on where HOLD lies above half of VDD, as (rise, fall) times.

    fall is None for a span that lasts to the end of the run, and a span that
    is on at start begins there.
    """
    if not len(times) == len(hold) == len(supply) or len(times) < 2:
        raise MeasureError("time, hold and supply lengths differ or are too short")
    if not times[0] <= start < times[-1]:
        raise MeasureError(f"start {start:.3g} s outside the run")
    margins = [level - 0.5 * vdd for level, vdd in zip(hold, supply)]
    points = [(start, interpolate(times, margins, start))]
    points += [(time, margin) for time, margin in zip(times, margins) if time > start]
    spans = []
    rise = start if points[0][1] > 0 else None
    for (t0, m0), (t1, m1) in zip(points, points[1:]):
        if (m0 > 0) == (m1 > 0):
            continue
        crossing = t0 + (t1 - t0) * m0 / (m0 - m1)
        if m1 > 0:
            rise = crossing
        else:
            spans.append((rise, crossing))
            rise = None
    if rise is not None:
        spans.append((rise, None))
    return spans


def hold_us(spans, end):
    """Microseconds that HOLD stands high over its spans, counting an open span to end."""
    return sum((end if fall is None else fall) - rise for rise, fall in spans) * 1e6


def rise_rate_v_us(times, values, start, window=1e-6):
    """Largest rise of a trace over any window after start, in V/us.

    The window keeps a single short time step from passing for a slope.
    """
    if times[-1] < start + window:
        raise MeasureError(f"run ends less than {window * 1e6:g} us after {start * 1e6:.4g} us")
    first = bisect.bisect_right(times, start)
    best = -math.inf
    for time in [start] + times[first:]:
        if time + window <= times[-1]:
            best = max(best, interpolate(times, values, time + window) - interpolate(times, values, time))
        if time - window >= start:
            best = max(best, interpolate(times, values, time) - interpolate(times, values, time - window))
    return max(0.0, best) / window * 1e-6


def release_figures(times, vout, supply, hold, start):
    """Spans of HOLD from start on, and the largest rise of OUT after the last release in V/us.

    The rise is None where HOLD never went high after start, or is still high
    at the end of the run.
    """
    spans = hold_spans(times, hold, supply, start)
    if not spans or spans[-1][1] is None:
        return spans, None
    return spans, rise_rate_v_us(times, vout, spans[-1][1])


def line_step_mv(times, vout, supply, window=(0.45, 0.55)):
    """Largest move of OUT from its level before each supply step, in mV, worst step."""
    events = supply_events(times, supply)
    steps = events[1:]
    if len(steps) < 2:
        raise MeasureError(f"{len(steps)} supply steps after power-up, need one each way")
    moves = []
    for index, (start, _, _, _) in enumerate(steps):
        stop = steps[index + 1][0] if index + 1 < len(steps) else times[-1]
        before = interpolate(times, vout, start)
        if not window[0] <= before <= window[1]:
            raise MeasureError(f"OUT is {before:.4g} V before the step at {start * 1e6:.4g} us, "
                               f"outside {window[0]} to {window[1]} V")
        moves.append(largest_move_mv([v for t, v in zip(times, vout) if start <= t <= stop], before))
    return worst(moves)


def threshold_figures(times, supply, hold):
    """VDD where HOLD trips as the supply falls slowly, and where it releases as it rises back.

    The supply powers up, stands, falls to its lowest level and rises back.
    HOLD must be low when the fall begins, trip on the way, and be low again
    at the end. The spans of HOLD come back as well, since it may chatter.
    """
    events = supply_events(times, supply, threshold=0.01)
    if len(events) < 2:
        raise MeasureError(f"{len(events)} supply events, need power-up and a fall")
    fall_start, fall_from = events[1][0], events[1][2]
    lowest = min(value for time, value in zip(times, supply) if time >= fall_start)
    if lowest > fall_from - 0.1:
        raise MeasureError(f"VDD falls only from {fall_from:.4g} to {lowest:.4g} V after power-up")
    if supply[-1] < fall_from - 0.01:
        raise MeasureError(f"VDD ends at {supply[-1]:.4g} V, below {fall_from:.4g} V where it stood")
    spans = hold_spans(times, hold, supply, fall_start)
    if not spans:
        raise MeasureError(f"HOLD does not trip as VDD falls to {lowest:.4g} V")
    if spans[0][0] == fall_start:
        raise MeasureError(f"HOLD is high before VDD falls, at {fall_start * 1e6:.4g} us")
    if spans[-1][1] is None:
        raise MeasureError("HOLD is still high at the end of the run")
    trip = interpolate(times, supply, spans[0][0])
    release = interpolate(times, supply, spans[-1][1])
    return trip, release, spans


# Code steps

def code_step_time(times, codes):
    """Time of the last sample at the old code, with the codes before and after the step.

    The first sample, at zero supply, reads code 0 and is skipped. The rest
    must hold one code and then another.
    """
    if len(times) != len(codes) or len(times) < 4:
        raise MeasureError("time and code lengths differ or are too short")
    levels = [round(code) for code in codes[1:]]
    if any(abs(code - level) > 1e-6 or not 0 <= level <= 63 for code, level in zip(codes[1:], levels)):
        raise MeasureError("code column holds a value that is not a code from 0 to 63")
    changes = [index for index in range(1, len(levels)) if levels[index] != levels[index - 1]]
    if len(changes) != 1:
        raise MeasureError(f"the code changes {len(changes)} times after power-up, need one step")
    change = changes[0]
    return times[change], levels[change - 1], levels[change]


def code_step_figures(times, vout, codes, tail=100e-6):
    """Settling in us to half an LSB of the final value, and the overshoot beyond it in mV and %.

    The overshoot lies above the final value on an upward step and below it on
    a downward one, as a share of the move of OUT from its level at the step.
    """
    if len(times) != len(vout):
        raise MeasureError("time and OUT lengths differ")
    start, before, after = code_step_time(times, codes)
    if times[-1] < start + tail * (1 - 1e-9):
        raise MeasureError(f"run ends {(times[-1] - start) * 1e6:.3g} us after the step, need {tail * 1e6:.3g} us")
    level = interpolate(times, vout, start)
    final = vout[-1]
    for code, value, when in ((before, level, "at the step"), (after, final, "at the end")):
        low, high = code_window(code)
        if not low <= value <= high:
            raise MeasureError(f"OUT is {value:.4g} V {when}, outside {low:.4g} to {high:.4g} V of code {code}")
    direction = 1 if after > before else -1
    if (final - level) * direction <= 0:
        raise MeasureError(f"OUT moves from {level:.4g} to {final:.4g} V on a step from code {before} to {after}")
    late = [(t, v) for t, v in zip(times, vout) if t >= start]
    late_times, late_levels = [t for t, _ in late], [v for _, v in late]
    settle = max(0.0, last_outside(late_times, late_levels, final, LSB_NOMINAL / 2) - start)
    beyond = max(0.0, max(direction * (v - final) for v in late_levels))
    return before, after, settle * 1e6, beyond * 1e3, beyond / abs(final - level) * 100


def check_step_named(before, after, environment):
    """Refuse a code step other than the one that the run's parameters name.

    The parameter step names a step from code A to code B as 100 A + B.
    Without it, code_before and code_after name both codes.
    """
    given = environment.get("SIGNOFF_STEP")
    if given is not None:
        step = round(float(given))
        named = (step // 100, step % 100)
        if float(given) != step or not (0 <= named[0] <= 63 and 0 <= named[1] <= 63):
            raise MeasureError(f"SIGNOFF_STEP {given} is not 100 A + B for codes A and B")
        if named != (before, after):
            raise MeasureError(f"the pins read a step from code {before} to {after}, "
                               f"SIGNOFF_STEP {given} names {named[0]} to {named[1]}")
        return
    names = ("SIGNOFF_CODE_BEFORE", "SIGNOFF_CODE_AFTER")
    if not all(name in environment for name in names):
        raise MeasureError("neither SIGNOFF_STEP nor SIGNOFF_CODE_BEFORE and SIGNOFF_CODE_AFTER name the step")
    for name, code in zip(names, (before, after)):
        if round(float(environment[name])) != code:
            raise MeasureError(f"the pins read code {code}, {name} is {environment[name]}")


# Static figures

def drift_ppm(temps, values):
    """Box-method drift over -40 to 125 C against the value at 27 C."""
    if len(temps) != len(values) or len(temps) < 2:
        raise MeasureError("temperature and value lengths differ or are too short")
    if temps[0] > -40 + 1e-6 or temps[-1] < 125 - 1e-6:
        raise MeasureError(f"sweep {temps[0]} to {temps[-1]} C does not reach -40 and 125 C")
    steps = [b - a for a, b in zip(temps, temps[1:])]
    if min(steps) <= 0 or max(steps) > 5 + 1e-9:
        raise MeasureError("temperature steps must rise by at most 5 C")
    reference = interpolate(temps, values, 27.0)
    if reference <= 0:
        raise MeasureError(f"value at 27 C is {reference}")
    return (max(values) - min(values)) / (reference * 165) * 1e6


def linearity(codes, values):
    """DNL and INL in LSB over codes 2 to 63, LSB from the end points."""
    pairs = sorted(zip(codes, values))
    if [code for code, _ in pairs] != list(range(2, 64)):
        raise MeasureError("linearity needs exactly the codes 2 to 63")
    volts = [v for _, v in pairs]
    lsb = (volts[-1] - volts[0]) / 61
    if lsb <= 0:
        raise MeasureError(f"output falls with code (LSB {lsb})")
    dnl = max(abs((volts[k] - volts[k - 1]) / lsb - 1) for k in range(1, 62))
    inl = max(abs((volts[k] - volts[0]) / lsb - k) for k in range(62))
    return dnl, inl


def function_figures(levels):
    """Errors at codes 2, 32 and 63 from a mapping code -> volts."""
    for code in (2, 32, 63):
        if code not in levels:
            raise MeasureError(f"level of code {code} missing")
    full_scale = levels[63]
    if full_scale <= 0:
        raise MeasureError(f"full scale is {full_scale}")
    err_pct = worst([abs(levels[k] - k * LSB_NOMINAL) / FULL_SCALE_NOMINAL * 100 for k in (2, 32, 63)])
    step = full_scale / 63
    code_err_lsb = worst([abs(levels[k] - k * step) / step for k in (2, 32)])
    return err_pct, code_err_lsb, full_scale


def rejections_db(freqs, out, supply):
    """-20 log10 of the supply-to-output gain at each frequency."""
    if not len(freqs) == len(out) == len(supply):
        raise MeasureError("column lengths differ")
    if 0 in supply:
        raise MeasureError("supply stimulus is zero")
    return [-20 * math.log10(max(abs(o / s), 1e-30)) for o, s in zip(out, supply)]


def psrr_db(freqs, out, supply, at=1e3):
    """PSRR at one frequency, interpolated on a log frequency axis."""
    rejections = rejections_db(freqs, out, supply)
    if not freqs[0] <= at <= freqs[-1]:
        raise MeasureError(f"{at} Hz outside the sweep {freqs[0]:.3g} to {freqs[-1]:.3g} Hz")
    return interpolate([math.log10(f) for f in freqs], rejections, math.log10(at))


def psrr_worst_db(freqs, out, supply, low=10.0, high=10e6):
    """Lowest PSRR over low to high, which the sweep must span."""
    rejections = rejections_db(freqs, out, supply)
    if freqs[0] > low * (1 + 1e-6) or freqs[-1] < high * (1 - 1e-6):
        raise MeasureError(f"sweep {freqs[0]:.3g} to {freqs[-1]:.3g} Hz does not span {low:.3g} to {high:.3g} Hz")
    return min(r for f, r in zip(freqs, rejections) if low * (1 - 1e-6) <= f <= high * (1 + 1e-6))


def average(times, values, start, stop):
    """Time average by the trapezoid rule."""
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"window {start} to {stop} outside the run")
    area = 0.0
    grid = [start] + [t for t in times if start < t < stop] + [stop]
    for t0, t1 in zip(grid, grid[1:]):
        area += 0.5 * (interpolate(times, values, t0) + interpolate(times, values, t1)) * (t1 - t0)
    return area / (stop - start)


# Working point of small-signal runs

def check_working_point(vgp, vgp_powerup, startup_drive, tolerance=0.02, release=-0.05):
    """Refuse a linearised point off the working state of the core.

    A DC solution can sit on an unstable point of the PMOS generator, or end
    where a fallback transient stopped before the core settled. Power-up
    reaches neither, so V_Gp at the working point must lie within tolerance of
    V_Gp at the end of a power-up transient. The start-up is released when
    V(SU) - V(VRT) lies below the release level.
    """
    if abs(vgp - vgp_powerup) > tolerance:
        raise MeasureError(f"PMOS generator voltage {vgp:.4g} V at the working point differs from "
                           f"{vgp_powerup:.4g} V after power-up by more than {tolerance} V")
    if startup_drive >= release:
        raise MeasureError(f"start-up still on at the working point: V(SU) - V(VRT) is {startup_drive:.4g} V, "
                           f"not below {release} V")


# offset columns of the loop benches
BUFFERS = {
    "out": ("out_minus_vsel", "OUT - VSEL"),
    "ref": ("vtop_minus_vref", "VTOP - VREF"),
}


def check_buffer_point(name, offset, hold, offset_limit=1e-3, hold_limit=0.1):
    """Refuse a buffer away from its input, or a hold that is high, at the working point."""
    if abs(offset) > offset_limit:
        raise MeasureError(f"{name} is {offset * 1e3:.4g} mV at the working point, more than "
                           f"{offset_limit * 1e3:g} mV: the buffer does not follow its input")
    if hold > hold_limit:
        raise MeasureError(f"HOLD is {hold:.4g} V at the working point, above {hold_limit} V")


def read_working_point(path, buffer=None):
    """Working point of a small-signal run from its op.dat, refused off the powered-up state.

    buffer names the amplifier whose loop is broken (a key of BUFFERS). Its
    offset and HOLD must then be in op.dat and within their bounds.
    """
    table = read_table(path, min_rows=1)
    vref, vgp = column(table, "vref")[0], column(table, "vgp")[0]
    vgp_powerup, startup_drive = column(table, "vgp_powerup")[0], column(table, "startup_drive")[0]
    print(f"working point: VREF {vref:.4f} V, V_Gp {vgp:.4f} V ({vgp_powerup:.4f} V after power-up), "
          f"V(SU) - V(VRT) {startup_drive:.4f} V")
    check_working_point(vgp, vgp_powerup, startup_drive)
    if buffer is not None:
        if buffer not in BUFFERS:
            raise MeasureError(f"unknown buffer {buffer}, need one of {', '.join(BUFFERS)}")
        key, name = BUFFERS[buffer]
        offset, hold = column(table, key)[0], column(table, "hold")[0]
        print(f"working point: {name} {offset * 1e3:.4f} mV, HOLD {hold:.4f} V")
        check_buffer_point(name, offset, hold)
    return vref


def guarded_pm_deg(freqs, voltage_gain, loop_gain):
    """Phase margin of the voltage-injection loop gain, once the loop gain passes check_loop_gain.

    loop_gain is the double-injection reading, which holds at every frequency.
    The voltage injection alone gives the margin, as the rows have always
    taken it. Both agree near the unity crossing.
    """
    if not len(freqs) == len(voltage_gain) == len(loop_gain):
        raise MeasureError("frequency and loop gain lengths differ")
    check_loop_gain(freqs, [abs(gain) for gain in loop_gain])
    return pm_deg(freqs, voltage_gain)


def double_injection(voltage_gain, current_gain):
    """Loop gain from a voltage and a current injection at one break (Middlebrook)."""
    return [(tv * ti - 1) / (tv + ti + 2) for tv, ti in zip(voltage_gain, current_gain)]


def read_loop(path):
    """Frequencies and loop gain of a broken loop from its loop.dat, drive over sense."""
    table = read_table(path)
    driven, sensed = column(table, "drive"), column(table, "sense")
    if any(value == 0 for value in sensed):
        raise MeasureError("sense node carries no signal")
    return scale(table), [-d / r for d, r in zip(driven, sensed)]


def read_double_injection(path):
    """Frequencies, voltage-injection loop gain and double-injection loop gain from loop.dat.

    drive and sense are both sides of the break with a voltage injected, and
    returned is the current into the output side with 1 A injected at the break.
    """
    freqs, voltage_gain = read_loop(path)
    returned = column(read_table(path), "returned")
    if any(value == 1 for value in returned):
        raise MeasureError("the injected current all returns through the output side")
    current_gain = [-i / (1 - i) for i in returned]
    return freqs, voltage_gain, double_injection(voltage_gain, current_gain)


# Command line

def data_path(name):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return os.path.join(folder, name)


def report(name, value):
    print(f"{name} = {value:.6g}")


def main(argv):
    if not argv:
        raise MeasureError("usage: measure.py FIGURE [arguments]")
    figure, args = argv[0], argv[1:]

    if figure == "psrr":
        read_working_point(data_path("op.dat"))
    if figure == "pm":
        if len(args) != 1:
            raise MeasureError(f"pm needs the buffer whose loop is broken: {' or '.join(BUFFERS)}")
        read_working_point(data_path("op.dat"), buffer=args[0])

    if figure == "idd":
        table = read_table(data_path("supply.dat"))
        times, current = scale(table), column(table, "ivdd")
        report("idd_ua", -average(times, current, times[-1] - 10e-6, times[-1]) * 1e6)

    elif figure == "drift":
        table = read_table(data_path("drift.dat"))
        report("drift_ppm", drift_ppm(scale(table), column(table, "vout")))

    elif figure == "linearity":
        table = read_table(data_path("linearity.dat"))
        codes = [round(c) for c in column(table, "code")]
        dnl, inl = linearity(codes, column(table, "vout"))
        report("dnl_lsb", dnl)
        report("inl_lsb", inl)

    elif figure == "psrr":
        table = read_table(data_path("psrr.dat"))
        freqs, vout, vsupply = scale(table), column(table, "vout"), column(table, "vsupply")
        report("psrr_db", psrr_db(freqs, vout, vsupply))
        report("psrr_worst_db", psrr_worst_db(freqs, vout, vsupply))

    elif figure == "pm":
        # bound the loop, then read the margin
        freqs, voltage_gain, loop_gain = read_double_injection(data_path("loop.dat"))
        margin = guarded_pm_deg(freqs, voltage_gain, loop_gain)
        print(f"loop gain {abs(loop_gain[0]):.4g} at {freqs[0]:.3g} Hz, "
              f"margin {pm_deg(freqs, loop_gain):.2f} deg by double injection")
        report("pm_deg", margin)

    elif figure == "ring":
        if not args:
            raise MeasureError("ring needs NET:START:STOP arguments")
        table = read_table(data_path("ring.dat"))
        times = scale(table)
        rings = []
        for argument in args:
            name, start, stop = argument.split(":")
            rings.append(ring_pct(times, column(table, name), float(start), float(stop)))
            print(f"ring on {name}: {rings[-1]:.3g} %")
        report("ring_pct", worst(rings))

    elif figure == "startup":
        table = read_table(data_path("startup.dat"))
        times, vout = scale(table), column(table, "vout")
        report("settle_us", settle_us(times, vout, origin=0.0, window=(0.45, 0.55), min_run=600e-6))
        report("overshoot_pct", overshoot_pct(vout))

    elif figure in ("powerup", "dip"):
        if "SIGNOFF_CODE" not in os.environ:
            raise MeasureError("SIGNOFF_CODE is not set")
        code = round(float(os.environ["SIGNOFF_CODE"]))
        table = read_table(data_path(f"{figure}.dat"))
        times, vout, vsupply = scale(table), column(table, "vout"), column(table, "vsupply")
        if figure == "powerup":
            peak, settle = powerup_figures(times, vout, vsupply, code)
            report("peak_mv", peak)
            report("settle_us", settle)
            # read the release on request
            if args not in ([], ["release"]):
                raise MeasureError(f"powerup takes no argument but release, not {' '.join(args)}")
            if args == ["release"]:
                spans, slope = release_figures(times, vout, vsupply, column(table, "hold"), times[0])
                if slope is None:
                    raise MeasureError("HOLD does not rise and release through the power-up")
                print(f"HOLD releases at {spans[-1][1] * 1e6:.4g} us")
                report("release_slope_v_us", slope)
        else:
            peak, recover = dip_figures(times, vout, vsupply, code)
            report("peak_mv", peak)
            report("recover_us", recover)
            dip_start, _ = dip_window(times, vsupply)
            spans, slope = release_figures(times, vout, vsupply, column(table, "hold"), dip_start)
            report("hold_us", hold_us(spans, times[-1]))
            if not spans:
                print("HOLD does not trip in the dip")
            elif slope is None:
                print("HOLD is still high at the end of the run")
            else:
                print(f"HOLD releases at {spans[-1][1] * 1e6:.4g} us")
                report("release_slope_v_us", slope)

    elif figure == "threshold":
        table = read_table(data_path("threshold.dat"))
        times, vsupply, hold = scale(table), column(table, "vsupply"), column(table, "hold")
        trip, release, spans = threshold_figures(times, vsupply, hold)
        for rise, fall in spans:
            print(f"HOLD high from {rise * 1e6:.4g} us (VDD {interpolate(times, vsupply, rise):.4f} V) "
                  f"to {fall * 1e6:.4g} us (VDD {interpolate(times, vsupply, fall):.4f} V)")
        report("trip_v", trip)
        report("release_v", release)
        report("hysteresis_mv", (release - trip) * 1e3)

    elif figure == "line_step":
        table = read_table(data_path("line_step.dat"))
        report("move_mv", line_step_mv(scale(table), column(table, "vout"), column(table, "vsupply")))

    elif figure == "code_step":
        table = read_table(data_path("code_step.dat"))
        before, after, settle, beyond_mv, beyond_pct = code_step_figures(
            scale(table), column(table, "vout"), column(table, "code"))
        check_step_named(before, after, os.environ)
        print(f"step from code {before} to code {after}")
        report("settle_us", settle)
        report("overshoot_mv", beyond_mv)
        report("overshoot_pct", beyond_pct)

    elif figure == "startup_core":
        table = read_table(data_path("startup_core.dat"))
        if "SIGNOFF_TRAMP" not in os.environ:
            raise MeasureError("SIGNOFF_TRAMP is not set")
        ramp = float(os.environ["SIGNOFF_TRAMP"])
        limit = float(args[0])
        times = scale(table)
        stuck = column(table, "startup_drive")[-1] > limit
        if stuck:
            print(f"start-up device still on: drive {column(table, 'startup_drive')[-1]:.3g} V above {limit} V")
        report("settle_us", settle_us(times, column(table, "vref"), origin=ramp,
                                      window=(0.457, 0.559), min_run=ramp + 300e-6,
                                      clip=True, stuck=stuck))

    elif figure == "function":
        table = read_table(data_path("function.dat"))
        levels = {round(c): v for c, v in zip(column(table, "code"), column(table, "vout"))}
        err_pct, code_err_lsb, full_scale = function_figures(levels)
        report("err_pct", err_pct)
        report("code_err_lsb", code_err_lsb)
        report("vfs_v", full_scale)

    else:
        raise MeasureError(f"unknown figure {figure}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, OSError, ValueError) as error:
        print(f"measure: {error}", file=sys.stderr)
        sys.exit(1)
