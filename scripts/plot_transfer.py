#!/usr/bin/env python3
"""Kaulin transfer plot"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure import MeasureError, linearity  # noqa: E402


def main(source, target):
    # Read code and output level
    codes, levels = [], []
    with open(source) as handle:
        header = handle.readline().split()
        if header != ["code", "vout"]:
            raise MeasureError(f"{source}: unexpected header {header}")
        for line in handle:
            code, level = line.split()
            codes.append(int(float(code)))
            levels.append(float(level))
    dnl, inl = linearity(codes, levels)
    print(f"read {len(codes)} codes, DNL {dnl:.3f} LSB, INL {inl:.3f} LSB")

    # Plot against the ideal line
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    axis.plot(codes, [1e3 * v for v in levels], "o", markersize=3, label="OUT (schematic, tt)")
    axis.plot(codes, [8 * k for k in codes], "-", linewidth=0.8, label="k x 8 mV")
    axis.set_xlabel("code")
    axis.set_ylabel("OUT (mV)")
    axis.set_title(f"Kaulin transfer, DNL {dnl:.2f} LSB, INL {inl:.2f} LSB")
    axis.grid(True, linewidth=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_transfer.py LINEARITY_DAT PNG")
    try:
        main(sys.argv[1], sys.argv[2])
    except (MeasureError, OSError, ValueError) as error:
        sys.exit(f"plot_transfer: {error}")
