#!/usr/bin/env python3
"""Kaulin brown-out map"""

import io
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

import measure  # noqa: E402
import plot_figures  # noqa: E402
from measure import MeasureError  # noqa: E402

CODE = 63
LIMIT_MV = 8.0
RECOVER_LIMIT_US = 200.0
COLOURS = ("C0", "C2", "C3", "C1", "C4", "C5", "C6")


# Run folders

def dip_run(corner, length, level):
    """Run folder name that signoff sim gives a corner with the map's swept parameters."""
    return f"{corner}_code_{float(CODE)!r}_tdip_{float(length)!r}_vdip_{float(level)!r}"


def dip_figures(path, code=CODE):
    """Peak in mV, recovery in us, time HOLD was high in us and the rise after a release in V/us.

    The rise is None where HOLD did not trip, or did not release by the end.
    """
    table = measure.read_table(path)
    times, vout = measure.scale(table), measure.column(table, "vout")
    supply, hold = measure.column(table, "vsupply"), measure.column(table, "hold")
    peak, recover = measure.dip_figures(times, vout, supply, code)
    start, _ = measure.dip_window(times, supply)
    spans, slope = measure.release_figures(times, vout, supply, hold, start)
    return peak, recover, measure.hold_us(spans, times[-1]), slope


def read_map(run_folder, corners, lengths, levels):
    """Figures of every dip run, keyed by corner, length and level, and the netlist they ran."""
    folders = [dip_run(corner, length, level) for corner in corners for length in lengths for level in levels]
    source = plot_figures.run_source(run_folder, "dip", folders)
    results = {}
    for corner in corners:
        for length in lengths:
            for level in levels:
                path = plot_figures.run_file(run_folder, "dip", dip_run(corner, length, level), "dip.dat")
                try:
                    results[corner, length, level] = dip_figures(path)
                except MeasureError as error:
                    raise MeasureError(f"{path}: {error}") from None
            worst = max(results[corner, length, level][0] for level in levels)
            print(f"{corner}, {float(length) * 1e6:g} us: {len(levels)} depths, worst peak {worst:.2f} mV")
    return results, source


def read_thresholds(run_folder, corners):
    """Trip and release levels of HOLD in V at each corner, from the hold_threshold runs."""
    source = plot_figures.run_source(run_folder, "hold_threshold", corners)
    thresholds = {}
    for corner in corners:
        path = plot_figures.run_file(run_folder, "hold_threshold", corner, "threshold.dat")
        table = measure.read_table(path)
        trip, release, spans = measure.threshold_figures(
            measure.scale(table), measure.column(table, "vsupply"), measure.column(table, "hold"))
        thresholds[corner] = (trip, release, len(spans))
        print(f"{corner}: HOLD trips at {trip:.4f} V and releases at {release:.4f} V")
    return thresholds, source


# Figures of the map

def worst_peak(results, corner, length, levels):
    """Largest peak in mV over the levels, with the level that gives it."""
    return max((results[corner, length, level][0], level) for level in levels)


def trip_depth(results, corner, length, levels):
    """Highest level at which HOLD trips, and the deeper levels at which it does not.

    The level is None where HOLD trips at no level.
    """
    tripped = [level for level in levels if results[corner, length, level][2] > 0]
    if not tripped:
        return None, []
    highest = max(tripped, key=float)
    gaps = [level for level in levels if float(level) < float(highest) and level not in tripped]
    return highest, gaps


def largest_slope(results, corner, lengths, levels):
    """Largest rise of OUT after a release in V/us, with its length and level, None without release."""
    slopes = [(results[corner, length, level][3], length, level)
              for length in lengths for level in levels if results[corner, length, level][3] is not None]
    return max(slopes) if slopes else None


def misses(results, corners, lengths, levels):
    """Runs whose peak passes the limit, as (corner, length, level, peak)."""
    return [(corner, length, level, results[corner, length, level][0])
            for corner in corners for length in lengths for level in levels
            if results[corner, length, level][0] > LIMIT_MV]


# Document

def length_us(length):
    return f"{float(length) * 1e6:g}"


def join(words):
    """Words joined by commas and a last and."""
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def level_text(levels):
    return f"{float(levels[0]):.3f} to {float(levels[-1]):.3f} V"


def map_text(results, thresholds, source, corners, lengths, levels):
    step_mv = (float(levels[1]) - float(levels[0])) * 1e3 if len(levels) > 1 else 0.0
    header = "| Dip length (µs) | " + " | ".join(corners) + " |"
    rule = "|---|" + "---|" * len(corners)
    lines = ["# Kaulin brown-out map", "",
             "This file is generated by scripts/brownout_map.py from the run `make brownout-map`. Do not",
             f"edit it. The run takes `signoff sim signoff/kaulin.toml dip` at code {CODE} for every depth",
             f"of VDD from {level_text(levels)} in {step_mv:g} mV steps and dip lengths of "
             f"{join(length_us(length) for length in lengths)} µs,",
             "with 1 µs down and 10 µs back, and `signoff sim benches/hold_threshold.toml hold_threshold`, at the",
             f"corners {join(corners)}, on the {source}.", "",
             "A regulator follows OUT at every moment, so OUT should never rise above its level before",
             f"the dip by more than one LSB ({LIMIT_MV:g} mV).", "",
             "## Worst excursion of OUT", "",
             "Each cell gives the largest excursion of OUT above its level before the dip over every",
             "depth, and the depth that gives it.", "", header, rule]
    for length in lengths:
        cells = []
        for corner in corners:
            peak, level = worst_peak(results, corner, length, levels)
            cells.append(f"{peak:.2f} mV at {float(level):.3f} V")
        lines.append(f"| {length_us(length)} | " + " | ".join(cells) + " |")

    lines += ["", "## Depth that trips the hold", "",
              "Each cell gives the highest level of VDD in the dip at which HOLD rises above half of VDD.",
              "Deeper levels at which HOLD does not trip are named in brackets.", "", header, rule]
    for length in lengths:
        cells = []
        for corner in corners:
            highest, gaps = trip_depth(results, corner, length, levels)
            if highest is None:
                cells.append(f"no trip down to {float(levels[0]):.3f} V")
            elif gaps:
                cells.append(f"{float(highest):.3f} V (not at {', '.join(f'{float(g):.3f}' for g in gaps)} V)")
            else:
                cells.append(f"{float(highest):.3f} V")
        lines.append(f"| {length_us(length)} | " + " | ".join(cells) + " |")

    lines += ["", "## Threshold and hysteresis of the hold", "",
              "VDD falls from the corner's value to 1.0 V in 1 ms and rises back in 1 ms. The table gives",
              "VDD where HOLD trips on the way down and where it releases on the way up. HOLD releases",
              "only once the core has settled, so the release level depends on how fast VDD returns.", "",
              "| Corner | Trip (V) | Release (V) | Hysteresis (mV) |", "|---|---|---|---|"]
    for corner in corners:
        trip, release, spans = thresholds[corner]
        chatter = f", {spans} times high" if spans > 1 else ""
        lines.append(f"| {corner} | {trip:.3f} | {release:.3f} | {(release - trip) * 1e3:.0f}{chatter} |")

    lines += ["", "## Slope of OUT after a release", "",
              "After the hold releases, OUT rises from VSS to its level. The table gives the largest rise",
              "of OUT over any 1 µs after the release, over every depth and length at which HOLD tripped.", "",
              "| Corner | Largest slope (V/µs) | Where |", "|---|---|---|"]
    for corner in corners:
        slope = largest_slope(results, corner, lengths, levels)
        if slope is None:
            lines.append(f"| {corner} | none | HOLD does not trip |")
        else:
            lines.append(f"| {corner} | {slope[0]:.3f} | {length_us(slope[1])} µs at {float(slope[2]):.3f} V |")

    lines += ["", "## Longest recovery", "",
              "Each cell gives the last time after the dip that OUT lies outside 1 % of its level before it.",
              "", header, rule]
    for length in lengths:
        cells = []
        for corner in corners:
            recover, level = max((results[corner, length, level][1], level) for level in levels)
            cells.append(f"{recover:.1f} µs at {float(level):.3f} V")
        lines.append(f"| {length_us(length)} | " + " | ".join(cells) + " |")

    found = misses(results, corners, lengths, levels)
    lines += ["", "## Misses", ""]
    if not found:
        lines.append(f"OUT stays within {LIMIT_MV:g} mV of its level before the dip at every depth, length and corner.")
    else:
        lines += [f"OUT rises more than {LIMIT_MV:g} mV above its level before the dip at {len(found)} of "
                  f"{len(corners) * len(lengths) * len(levels)} runs, listed with the excursion.", "",
                  "| Corner | Dip length (µs) | Depths and excursions |", "|---|---|---|"]
        for corner in corners:
            for length in lengths:
                chosen = [(level, peak) for c, l, level, peak in found if c == corner and l == length]
                if chosen:
                    cells = ", ".join(f"{float(level):.3f} V ({peak:.1f} mV)" for level, peak in chosen)
                    lines.append(f"| {corner} | {length_us(length)} | {cells} |")
    return "\n".join(lines) + "\n"


def map_figure(results, source, corners, lengths, levels):
    """Peak of OUT against depth, one panel a length, one curve a corner."""
    columns = 2 if len(lengths) > 1 else 1
    rows = (len(lengths) + columns - 1) // columns
    figure, axes = plt.subplots(rows, columns, figsize=(6, 1.7 * rows + 0.6), dpi=100, squeeze=False,
                                sharex=True, sharey=True)
    depths = [float(level) for level in levels]
    for index, length in enumerate(lengths):
        axis = axes[index // columns][index % columns]
        axis.grid(True, linewidth=0.3)
        for corner, colour in zip(corners, COLOURS):
            axis.plot(depths, [results[corner, length, level][0] for level in levels], linewidth=0.9,
                      color=colour, label=corner)
        axis.axhline(LIMIT_MV, color="0.3", linestyle="--", linewidth=0.8)
        axis.set_title(f"{length_us(length)} µs dip", fontsize=8)
        axis.tick_params(labelsize=7)
    for axis in axes[-1]:
        axis.set_xlabel("VDD in the dip (V)", fontsize=8)
    for row in axes:
        row[0].set_ylabel("peak of OUT (mV)", fontsize=8)
    axes[0][0].legend(fontsize=6, loc="upper left")
    for index in range(len(lengths), rows * columns):
        axes[index // columns][index % columns].set_visible(False)
    figure.suptitle(f"Peak of OUT above its level before a dip, code {CODE}, {source}", fontsize=9)
    plot_figures.caption(figure, "make brownout-map")
    return figure


def save(figure, target):
    """Write the PNG with a palette of 64 colours, and refuse one above the size limit.

    Five corners of 121 depths drawn in full colour come to about 85 kB. A palette keeps the
    lines sharp and the file below the limit of the datasheet's curves.
    """
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=64).save(target, optimize=True)
    size = os.path.getsize(target)
    if size > plot_figures.MAX_PNG_BYTES:
        os.remove(target)
        raise MeasureError(f"{target}: {size} bytes, above {plot_figures.MAX_PNG_BYTES}")
    print(f"wrote {target} ({size // 1000} kB)")


def write(run_folder, corners, lengths, levels, target_md, target_png):
    if len(levels) < 2:
        raise MeasureError("the map needs two levels or more")
    results, source = read_map(os.path.join(run_folder, "dip"), corners, lengths, levels)
    thresholds, threshold_source = read_thresholds(os.path.join(run_folder, "threshold"), corners)
    if threshold_source != source:
        raise MeasureError(f"the dips ran the {source}, the thresholds the {threshold_source}")
    with open(target_md, "w") as handle:
        handle.write(map_text(results, thresholds, source, corners, lengths, levels))
    print(f"wrote {target_md}")
    save(map_figure(results, source, corners, lengths, levels), target_png)


def main(argv):
    if len(argv) != 6:
        raise MeasureError("usage: brownout_map.py RUN_FOLDER CORNERS LENGTHS LEVELS MARKDOWN PNG "
                           "(lists with commas)")
    run_folder, corners, lengths, levels, target_md, target_png = argv
    write(run_folder, corners.split(","), lengths.split(","), levels.split(","), target_md, target_png)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, OSError, ValueError) as error:
        print(f"brownout_map: {error}", file=sys.stderr)
        sys.exit(1)
