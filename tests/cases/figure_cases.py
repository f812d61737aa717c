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
    for decade in range(1, 7):
        freq = 10.0 ** decade
        yield f" {freq:.6e}  {0.05:.6e}  {0.05 * freq / 1e4:.6e}  {1.0:.6e}  {0.0:.6e}"


CASES = {
    "figures_linearity.dat": linearity_rows,
    "figures_drift.dat": drift_rows,
    "figures_startup.dat": startup_rows,
    "figures_psrr.dat": psrr_rows,
}


def text(name):
    return "\n".join(CASES[name]()) + "\n"


def main(folder):
    for name in CASES:
        (Path(folder) / name).write_text(text(name))
        print(f"wrote {Path(folder) / name}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
