#!/usr/bin/env python3
"""Datasheet curve test inputs"""

import math
import sys
from pathlib import Path


def linearity_rows():
    # Ideal line with code 32 raised by 0.3 LSB
    yield "code vout"
    for code in range(2, 64):
        level = 0.008 * code + (0.0024 if code == 32 else 0.0)
        yield f"{code} {level:.6f}"


def drift_rows():
    # Slope of 100 ppm/C about 27 C
    yield "temp vout"
    for temp in range(-40, 126, 5):
        yield f"{temp} {0.5 * (1 + 100e-6 * (temp - 27)):.7f}"


def startup_rows():
    # First-order rise to 0.5 V with 20 us time constant
    yield " time            vout"
    for step in range(61):
        time = step * 10e-6
        yield f" {time:.6e}  {0.5 * (1 - math.exp(-time / 20e-6)):.6e}"


def psrr_rows():
    # OUT ripple of 0.05 (1 + j f / 10 kHz) for a unit supply ripple
    yield " frequency       vout            vout            vsupply         vsupply"
    for decade in range(1, 8):
        freq = 10.0 ** decade
        yield f" {freq:.6e}  {0.05:.6e}  {0.05 * freq / 1e4:.6e}  {1.0:.6e}  {0.0:.6e}"


def supply_at(time, points):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def powerup_rows(code):
    # Rise with 20 us time constant from the end of a 10 us ramp, and a 3 mV bump at 250 us
    def rows():
        final = 0.008 * code
        yield " time            vout            vsupply"
        for step in range(256):
            time = step * 2e-6
            level = final * (1 - math.exp(-max(0.0, time - 10e-6) / 20e-6))
            level += 0.003 * math.exp(-((time - 250e-6) / 6e-6) ** 2)
            yield f" {time:.6e}  {level:.6e}  {1.8 * min(1.0, time / 10e-6):.6e}"
    return rows


DIP_SUPPLY = [(0, 0), (10e-6, 1.8), (400e-6, 1.8), (401e-6, 1.0), (421e-6, 1.0), (431e-6, 1.8), (1, 1.8)]


def dip_rows(code):
    # Level of the code, a 4 mV rise after the dip that decays with 30 us
    def rows():
        final = 0.008 * code
        yield " time            vout            vsupply"
        for step in range(366):
            time = step * 2e-6
            level = final * (1 - math.exp(-time / 20e-6))
            if time >= 431e-6:
                level += 0.004 * math.exp(-(time - 431e-6) / 30e-6)
            yield f" {time:.6e}  {level:.6e}  {supply_at(time, DIP_SUPPLY):.6e}"
    return rows


LINE_SUPPLY = [(0, 0), (10e-6, 1.62), (400e-6, 1.62), (401e-6, 1.98), (600e-6, 1.98), (601e-6, 1.62), (1, 1.62)]


def line_step_rows():
    # Full scale, 2 mV up after the rising step, 5 mV down after the falling one
    yield " time            vout            vsupply"
    for step in range(401):
        time = step * 2e-6
        level = 0.504 * (1 - math.exp(-time / 20e-6))
        if time >= 401e-6:
            level += 0.002 * math.exp(-(time - 401e-6) / 10e-6)
        if time >= 601e-6:
            level -= 0.005 * math.exp(-(time - 601e-6) / 10e-6)
        yield f" {time:.6e}  {level:.6e}  {supply_at(time, LINE_SUPPLY):.6e}"


def loop_rows(zeta):
    # Two-pole loop of 1 MHz natural frequency, written as stab_out writes drive and sense
    def rows():
        omega = 2 * math.pi * 1e6
        yield " frequency       drive           drive           sense           sense"
        for step in range(241):
            freq = 1e3 * 10 ** (step / 40)
            s = 1j * 2 * math.pi * freq
            gain = omega ** 2 / (s * (s + 2 * zeta * omega))
            yield f" {freq:.6e}  {-gain.real:.9e}  {-gain.imag:.9e}  {1.0:.6e}  {0.0:.6e}"
    return rows


def op_rows():
    # Working point of a powered-up core
    yield "vref vgp vgp_powerup startup_drive"
    yield "0.512 0.636 0.636 -0.19"


CODE_STEP_BUMPS_MV = {(2, 63): 40.0, (32, 63): 25.0, (2, 32): 10.0,
                      (63, 2): 6.0, (63, 32): -15.0, (32, 2): 12.0}


def code_step_rows(before, after):
    # Code levels of 8 mV, an exponential move of 0.5 us from the step at 300 us, and a bump of
    # 0.5 us width at 5 us beyond the new level (a negative bump lies on the near side)
    def rows():
        start, final = 0.008 * before, 0.008 * after
        direction = 1 if after > before else -1
        bump = CODE_STEP_BUMPS_MV[(before, after)] * 1e-3 * direction
        times = [0.0, 1e-9, 10e-6, 100e-6, 200e-6, 300e-6]
        times += [300e-6 + k * 50e-9 for k in range(1, 201)]
        times += [310e-6 + k * 5e-6 for k in range(1, 29)]
        yield " time            vout            code"
        for time in times:
            if time <= 300e-6:
                level, code = start, (before if time > 0 else 0)
            else:
                delay = time - 300e-6
                level = final + (start - final) * math.exp(-delay / 0.5e-6)
                level += bump * math.exp(-((delay - 5e-6) / 0.5e-6) ** 2)
                code = after
            yield f" {time:.9e}  {level:.9e}  {code:.1f}"
    return rows


CASES = {
    "figures_linearity.dat": linearity_rows,
    "figures_drift.dat": drift_rows,
    "figures_startup.dat": startup_rows,
    "figures_psrr.dat": psrr_rows,
    "figures_powerup_2.dat": powerup_rows(2),
    "figures_powerup_32.dat": powerup_rows(32),
    "figures_powerup_63.dat": powerup_rows(63),
    "figures_dip_2.dat": dip_rows(2),
    "figures_dip_63.dat": dip_rows(63),
    "figures_line_step.dat": line_step_rows,
    "figures_loop_45.dat": loop_rows(0.42),
    "figures_loop_80.dat": loop_rows(1.2),
    "figures_op.dat": op_rows,
}
CASES.update({f"figures_code_step_{before}_{after}.dat": code_step_rows(before, after)
              for before, after in CODE_STEP_BUMPS_MV})


def text(name):
    return "\n".join(CASES[name]()) + "\n"


def main(folder):
    for name in CASES:
        (Path(folder) / name).write_text(text(name))
        print(f"wrote {Path(folder) / name}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
