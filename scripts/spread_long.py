#!/usr/bin/env python3
"""Long full-scale spread table"""

import pathlib
import sys

from spread_samples import SpreadError, interval, read_samples, spread

ROW_SAMPLES = 40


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
