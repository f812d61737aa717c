#!/usr/bin/env python3
"""Long full-scale spread table"""

import math
import pathlib
import re
import statistics
import sys

VALUE = re.compile(r"^vfs_v = (\S+)\s*$", re.MULTILINE)
SAMPLE = re.compile(r"^tt_sample_(\d+)$")
ROW_SAMPLES = 40


class SpreadError(Exception):
    pass


def read_samples(folder, count):
    """Full scale of every sample of a spread run, in the order of its seeds 1 to count."""
    runs = folder / "spec" / "spread"
    if not runs.is_dir():
        raise SpreadError(f"missing run folder {runs}")
    values = {}
    for where in runs.iterdir():
        match = SAMPLE.match(where.name)
        if not match:
            continue
        log = where / "run.log"
        found = VALUE.findall(log.read_text()) if log.is_file() else []
        if len(found) != 1:
            raise SpreadError(f"{log}: {len(found)} values of vfs_v, not one")
        try:
            value = float(found[0])
        except ValueError as error:
            raise SpreadError(f"{log}: unreadable vfs_v {found[0]}") from error
        if not math.isfinite(value):
            raise SpreadError(f"{log}: vfs_v is not a number")
        values[int(match.group(1))] = value
    missing = [seed for seed in range(1, count + 1) if seed not in values]
    extra = [seed for seed in values if seed > count]
    if missing or extra:
        raise SpreadError(f"{runs}: samples {missing or extra} missing or beyond {count}")
    print(f"read {count} samples from {runs}")
    return [values[seed] for seed in range(1, count + 1)]


def spread(values):
    """Mean, sample sigma and sigma over mean."""
    if len(values) < 2:
        raise SpreadError("a spread needs two samples at least")
    mean, sigma = statistics.mean(values), statistics.stdev(values)
    return mean, sigma, sigma / mean


def interval(count):
    """Half width of the 90 % interval of a sample sigma, as a share of it."""
    return 1.645 / math.sqrt(2 * (count - 1))


def row(label, values):
    mean, sigma, ratio = spread(values)
    return (f"| {label} | {len(values)} | {mean:.5f} | {1e3 * sigma:.3f} | {100 * ratio:.4f} | "
            f"±{100 * interval(len(values)):.1f} % |")


def write(folder, count, out, first=ROW_SAMPLES):
    values = read_samples(folder, count)
    lines = ["# Long full-scale spread", "",
             "Written by scripts/spread_long.py from the run of `make spread-long`, "
             f"`signoff sim signoff/kaulin.toml spread --corner tt --samples {count}`, "
             "on the extracted core with the other blocks as schematics. Do not edit.", "",
             "| Draw | Samples | Mean (V) | Sigma (mV) | Sigma over mean (%) | 90 % interval of sigma |",
             "|---|---|---|---|---|---|",
             row(f"seeds 1 to {count}", values),
             row(f"seeds 1 to {first}, the draw of the fullscale_spread row", values[:first])]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    mean, sigma, ratio = spread(values)
    print(f"{count} samples: mean {mean:.5f} V, sigma {1e3 * sigma:.3f} mV, sigma over mean {100 * ratio:.4f} %")
    print(f"wrote {out}")


def main(argv):
    if len(argv) != 3:
        raise SpreadError("usage: spread_long.py RUN_FOLDER SAMPLES TABLE")
    write(pathlib.Path(argv[0]), int(argv[1]), pathlib.Path(argv[2]))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (SpreadError, OSError, ValueError) as error:
        print(f"spread_long: {error}", file=sys.stderr)
        sys.exit(1)
