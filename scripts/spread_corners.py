#!/usr/bin/env python3
"""Full-scale spread at corners"""

import pathlib
import sys

from spread_samples import SpreadError, interval, read_samples, spread

# Window of the locked row taps_range
LOW = 0.45
HIGH = 0.55


def edges(values):
    """Mean, sigma, sigma over mean, and mean minus and plus 3 sigma."""
    mean, sigma, ratio = spread(values)
    return mean, sigma, ratio, mean - 3 * sigma, mean + 3 * sigma


def verdict(lower, upper, low=LOW, high=HIGH):
    """Whether mean ± 3 sigma lies inside the window, and on which side it leaves it."""
    below, above = lower < low, upper > high
    if below and above:
        return "no, both sides"
    if below:
        return f"no, below {low:g} V"
    if above:
        return f"no, above {high:g} V"
    return "yes"


def summary(results, low=LOW, high=HIGH):
    """Sentences on the count inside the window and the two outermost edges."""
    inside = sum(1 for result in results.values() if verdict(result[3], result[4], low, high) == "yes")
    lowest = min(results, key=lambda corner: results[corner][3])
    highest = max(results, key=lambda corner: results[corner][4])
    return (f"Mean ± 3 sigma lies inside {low:g} to {high:g} V at {inside} of {len(results)} corners. "
            f"The lowest edge is {results[lowest][3]:.4f} V at {lowest}, "
            f"and the highest {results[highest][4]:.4f} V at {highest}.")


def write(folder, count, out, corners, low=LOW, high=HIGH):
    if not corners or len(set(corners)) != len(corners):
        raise SpreadError(f"corners {corners} empty or repeated")

    # Read every corner before writing
    results = {}
    for corner in corners:
        values = read_samples(folder / corner, count, corner)
        results[corner] = edges(values)
        mean, sigma, ratio, lower, upper = results[corner]
        print(f"{corner}: mean {mean:.5f} V, sigma {1e3 * sigma:.3f} mV, "
              f"mean ± 3 sigma {lower:.4f} to {upper:.4f} V, inside: {verdict(lower, upper, low, high)}")

    # Write the table
    lines = ["# Full-scale spread at the corners", "",
             "Written by scripts/spread_corners.py from the runs of `make spread-corners`, "
             f"`signoff sim signoff/kaulin.toml spread --corner CORNER --samples {count}` at each corner "
             f"(seeds 1 to {count}), on the extracted core with the other blocks as schematics. "
             "Do not edit.", "",
             "The corners are those of signoff/kaulin.toml and its locked limits, and every corner "
             "draws the same seeds. "
             f"The window is that of the locked row taps_range, {low:g} to {high:g} V. "
             f"With {count} samples, the 90 % interval of each sigma is ±{100 * interval(count):.1f} %.", "",
             "| Corner | Samples | Mean (V) | Sigma (mV) | Sigma over mean (%) | Mean − 3 sigma (V) "
             f"| Mean + 3 sigma (V) | Inside {low:g} to {high:g} V |",
             "|---|---|---|---|---|---|---|---|"]
    for corner, (mean, sigma, ratio, lower, upper) in results.items():
        lines.append(f"| {corner} | {count} | {mean:.5f} | {1e3 * sigma:.3f} | {100 * ratio:.3f} | "
                     f"{lower:.4f} | {upper:.4f} | {verdict(lower, upper, low, high)} |")
    lines += ["", summary(results, low, high)]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print(summary(results, low, high))
    print(f"wrote {out}")


def main(argv):
    if len(argv) < 4:
        raise SpreadError("usage: spread_corners.py RUN_FOLDER SAMPLES TABLE CORNER...")
    write(pathlib.Path(argv[0]), int(argv[1]), pathlib.Path(argv[2]), argv[3:])


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (SpreadError, OSError, ValueError) as error:
        print(f"spread_corners: {error}", file=sys.stderr)
        sys.exit(1)
