#!/usr/bin/env python3
"""Kaulin datasheet curves"""

import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CONFIG = "signoff/kaulin.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
STYLES = {"tt": "C0", "ss_cold": "C2", "ff_hot": "C3"}
NOISE_HEADER = ["freq_hz", "out_v_per_rthz"]
MAX_PNG_BYTES = 60_000


# Run folders

def run_file(run_folder, bench, corner, name):
    """Path of a data file that signoff sim left for one bench and corner."""
    return os.path.join(run_folder, "spec", bench, corner, name)


def netlist_source(run_folder, bench, corner):
    """Which netlist of the core the run simulated, from the cells file of its deck."""
    path = run_file(run_folder, bench, corner, "cells.spice")
    if not os.path.isfile(path):
        raise MeasureError(f"missing cells file {path}")
    with open(path) as handle:
        for line in handle:
            if re.match(r"^\*\s*vref_core,\s*extracted\b", line):
                return "extracted core"
            if re.match(r"^\*\s*vref_core\s*$", line):
                return "schematic"
    raise MeasureError(f"{path}: no vref_core section, so its netlist is unknown")


def run_source(run_folder, bench, corners):
    """One source for every corner of a figure, or an error."""
    sources = {netlist_source(run_folder, bench, corner) for corner in corners}
    if len(sources) != 1:
        raise MeasureError(f"{bench}: corners simulated different netlists ({', '.join(sorted(sources))})")
    return sources.pop()


def run_command(bench, corners):
    return f"signoff sim {CONFIG} {bench} --corner {','.join(corners)}"


# Data files

def read_transfer(path):
    """Codes and OUT levels of the linearity bench, with DNL and INL in LSB."""
    table = measure.read_table(path)
    codes = [round(code) for code in measure.column(table, "code")]
    levels = measure.column(table, "vout")
    dnl, inl = measure.linearity(codes, levels)
    pairs = sorted(zip(codes, levels))
    return [code for code, _ in pairs], [level for _, level in pairs], dnl, inl


def read_drift(path):
    """Temperatures and full-scale OUT of the drift bench, with the box drift in ppm/C."""
    table = measure.read_table(path)
    temps, levels = measure.column(table, "temp"), measure.column(table, "vout")
    return temps, levels, measure.drift_ppm(temps, levels)


def read_startup(path):
    """Time and OUT after the supply ramp, with settling in us and overshoot in %."""
    table = measure.read_table(path)
    times, levels = measure.scale(table), measure.column(table, "vout")
    settle = measure.settle_us(times, levels, origin=0.0, window=(0.45, 0.55), min_run=600e-6)
    return times, levels, settle, measure.overshoot_pct(levels)


def read_event(path):
    """Time, OUT and supply of a power-event bench, with the supply events found in it."""
    table = measure.read_table(path)
    times, levels = measure.scale(table), measure.column(table, "vout")
    supply = measure.column(table, "vsupply")
    return times, levels, supply, measure.supply_events(times, supply)


def read_psrr(path):
    """Frequencies and PSRR in dB of the psrr bench, with its values at 1 kHz and at worst."""
    table = measure.read_table(path)
    freqs = measure.scale(table)
    out, supply = measure.column(table, "vout"), measure.column(table, "vsupply")
    if min(freqs) <= 0:
        raise MeasureError(f"{path}: frequency {min(freqs)} is not positive")
    if 0 in out:
        raise MeasureError(f"{path}: OUT carries no ripple")
    rejection = measure.rejections_db(freqs, out, supply)
    return freqs, rejection, measure.psrr_db(freqs, out, supply), measure.psrr_worst_db(freqs, out, supply)


def read_margin(folder):
    """Phase margin in degrees of one stab_out or stab_ref run, from its op.dat and loop.dat."""
    measure.read_working_point(os.path.join(folder, "op.dat"))
    freqs, gains = measure.read_loop(os.path.join(folder, "loop.dat"))
    return measure.pm_deg(freqs, gains)


def read_noise(path):
    """Frequencies and output noise density in V/rtHz from the model's CSV file."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing data file {path}")
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    if not lines or [field.strip() for field in lines[0].split(",")] != NOISE_HEADER:
        raise MeasureError(f"{path}: header is not {','.join(NOISE_HEADER)}")
    freqs, densities = [], []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has 2")
        try:
            freq, density = float(fields[0]), float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line}") from None
        if not (math.isfinite(freq) and math.isfinite(density)):
            raise MeasureError(f"{path}:{number}: not finite: {line}")
        if freq <= 0 or density <= 0:
            raise MeasureError(f"{path}:{number}: frequency and density must be positive: {line}")
        if freqs and freq <= freqs[-1]:
            raise MeasureError(f"{path}:{number}: frequency {freq:g} Hz does not rise")
        freqs.append(freq)
        densities.append(density)
    if len(freqs) < 2:
        raise MeasureError(f"{path}: fewer than 2 data rows")
    return freqs, densities


def density_at(freqs, densities, freq):
    """Density at one frequency, interpolated on log scales."""
    logs = [math.log10(f) for f in freqs]
    return 10 ** measure.interpolate(logs, [math.log10(d) for d in densities], math.log10(freq))


# Plots

def new_axes():
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    axis.grid(True, which="both", linewidth=0.3)
    return figure, axis


def caption(figure, text):
    figure.text(0.01, 0.01, f"run: {text}", fontsize=7, color="0.35")


def figure_transfer(run_folder):
    codes, levels, dnl, inl = read_transfer(run_file(run_folder, "linearity", "tt", "linearity.dat"))
    source = run_source(run_folder, "linearity", ["tt"])
    print(f"transfer: {len(codes)} codes, DNL {dnl:.2g} LSB, INL {inl:.2g} LSB ({source})")

    figure, axis = new_axes()
    axis.plot(codes, [1e3 * v for v in levels], "o", markersize=3, label=f"OUT, tt, {source}")
    axis.plot(codes, [8 * k for k in codes], "-", linewidth=0.8, color="0.4", label="code x 8 mV")
    axis.set_xlabel("code")
    axis.set_ylabel("OUT (mV)")
    axis.set_title(f"OUT against code at tt, no mismatch, DNL {dnl:.2g} LSB, INL {inl:.2g} LSB", fontsize=10)
    axis.legend(fontsize=8)
    caption(figure, run_command("linearity", ["tt"]))
    return figure


def figure_drift(run_folder):
    source = run_source(run_folder, "drift", CORNERS)
    figure, axis = new_axes()
    for corner in CORNERS:
        temps, levels, drift = read_drift(run_file(run_folder, "drift", corner, "drift.dat"))
        print(f"drift {corner}: {len(temps)} temperatures, {drift:.1f} ppm/C")
        axis.plot(temps, [1e3 * v for v in levels], "-o", markersize=2.5, linewidth=1,
                  color=STYLES[corner], label=f"{corner}, {drift:.1f} ppm/C")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("OUT at code 63 (mV)")
    axis.set_title(f"Full-scale drift, box method, {source}", fontsize=10)
    axis.legend(fontsize=8)
    caption(figure, run_command("drift", CORNERS))
    return figure


def figure_startup(run_folder):
    source = run_source(run_folder, "startup", CORNERS)
    figure, axis = new_axes()
    for corner in CORNERS:
        times, levels, settle, overshoot = read_startup(run_file(run_folder, "startup", corner, "startup.dat"))
        print(f"startup {corner}: {len(times)} samples, settles in {settle:.1f} us, overshoot {overshoot:.2g} %")
        axis.plot([1e6 * t for t in times], [1e3 * v for v in levels], linewidth=1,
                  color=STYLES[corner], label=f"{corner}, within 1 % after {settle:.1f} us")
    axis.set_xlim(0, 200)
    axis.set_xlabel("time from the start of the 10 us supply ramp (us), first 200 us")
    axis.set_ylabel("OUT at code 63 (mV)")
    axis.set_title(f"Start-up of OUT after a 10 us supply ramp, {source}", fontsize=10)
    axis.legend(fontsize=8, loc="lower right")
    caption(figure, run_command("startup", CORNERS))
    return figure


def figure_psrr(run_folder):
    source = run_source(run_folder, "psrr", CORNERS)
    figure, axis = new_axes()
    for corner in CORNERS:
        freqs, rejection, at_1k, lowest = read_psrr(run_file(run_folder, "psrr", corner, "psrr.dat"))
        print(f"psrr {corner}: {len(freqs)} frequencies, {at_1k:.1f} dB at 1 kHz, {lowest:.1f} dB at worst")
        axis.semilogx(freqs, rejection, linewidth=1, color=STYLES[corner],
                      label=f"{corner}, {at_1k:.1f} dB at 1 kHz, {lowest:.1f} dB at worst")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.set_title(f"Supply rejection at code 63, {source}", fontsize=10)
    axis.legend(fontsize=8)
    caption(figure, run_command("psrr", CORNERS))
    return figure


def figure_noise(run_folder):
    freqs, densities = read_noise(run_file(run_folder, "model", "tt", "noise_density.csv"))
    at_1k = density_at(freqs, densities, 1e3) if freqs[0] <= 1e3 <= freqs[-1] else None
    note = f", {1e9 * at_1k:.0f} nV/rtHz at 1 kHz" if at_1k is not None else ""
    print(f"noise tt: {len(freqs)} frequencies{note}")

    figure, axis = new_axes()
    axis.loglog(freqs, [1e9 * d for d in densities], linewidth=1, color=STYLES["tt"],
                label=f"tt, model estimate from .noise{note}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise density (nV/rtHz)")
    axis.set_title("Output noise density, model", fontsize=10)
    axis.legend(fontsize=8)
    caption(figure, run_command("model", ["tt"]))
    return figure


POWERUP_CODES = (2, 32, 63)
DIP_CODES = (63, 2)


def event_folder(corner, code, tramp=None):
    """Run folder name that signoff sim gives a corner with swept code and ramp."""
    name = f"{corner}_code_{float(code)}"
    return name if tramp is None else f"{name}_tramp_{tramp}"


def new_panels(count):
    figure, axes = plt.subplots(1, count, figsize=(6, 4), dpi=100, sharey=False)
    for axis in axes:
        axis.grid(True, which="both", linewidth=0.3)
        axis.tick_params(labelsize=7)
    return figure, axes


def figure_powerup(run_folder):
    folders = [event_folder(corner, code, "1e-05") for corner in CORNERS for code in POWERUP_CODES]
    source = run_source(run_folder, "powerup", folders)
    figure, axes = new_panels(len(POWERUP_CODES))
    for axis, code in zip(axes, POWERUP_CODES):
        for corner in CORNERS:
            path = run_file(run_folder, "powerup", event_folder(corner, code, "1e-05"), "powerup.dat")
            times, levels, supply, _ = read_event(path)
            peak, settle = measure.powerup_figures(times, levels, supply, code)
            print(f"powerup {corner} code {code}: peak {peak:.2f} mV above final, settles {settle:.1f} us after the ramp")
            axis.plot([1e6 * t for t in times], [1e3 * v for v in levels], linewidth=1,
                      color=STYLES[corner], label=f"{corner}, peak {peak:.1f} mV")
        axis.set_xlim(0, 300)
        axis.set_title(f"code {code}", fontsize=9)
        axis.set_xlabel("time (us)", fontsize=8)
        axis.legend(fontsize=6, loc="lower right")
    axes[0].set_ylabel("OUT (mV)")
    figure.suptitle(f"OUT after a 10 us supply ramp, {source}", fontsize=10)
    caption(figure, run_command("powerup", CORNERS) + " --at code=2,32,63 --at tramp=1e-5")
    return figure


def figure_dip(run_folder):
    folders = [event_folder(corner, code) for corner in CORNERS for code in DIP_CODES]
    source = run_source(run_folder, "dip", folders)
    figure, axes = new_panels(len(DIP_CODES))
    for axis, code in zip(axes, DIP_CODES):
        for corner in CORNERS:
            path = run_file(run_folder, "dip", event_folder(corner, code), "dip.dat")
            times, levels, supply, events = read_event(path)
            peak, recover = measure.dip_figures(times, levels, supply, code)
            start = events[1][0]
            before = measure.interpolate(times, levels, start)
            print(f"dip {corner} code {code}: peak {peak:.2f} mV above the level before, back in {recover:.1f} us")
            window = [(t, v) for t, v in zip(times, levels) if start - 20e-6 <= t <= start + 250e-6]
            axis.plot([1e6 * (t - start) for t, _ in window], [1e3 * (v - before) for _, v in window],
                      linewidth=1, color=STYLES[corner], label=f"{corner}, peak {peak:.1f} mV")
        axis.set_title(f"code {code}", fontsize=9)
        axis.set_xlabel("time from the dip (us)", fontsize=8)
        axis.legend(fontsize=6, loc="lower right")
    axes[0].set_ylabel("OUT minus its level before the dip (mV)", fontsize=8)
    figure.suptitle(f"OUT through a 20 us dip of VDD to 1.0 V, {source}", fontsize=10)
    caption(figure, run_command("dip", CORNERS) + " --at code=2,63")
    return figure


def figure_line_step(run_folder):
    source = run_source(run_folder, "line_step", CORNERS)
    figure, axis = new_axes()
    for corner in CORNERS:
        path = run_file(run_folder, "line_step", corner, "line_step.dat")
        times, levels, supply, events = read_event(path)
        move = measure.line_step_mv(times, levels, supply)
        start = events[1][0]
        before = measure.interpolate(times, levels, start)
        print(f"line step {corner}: OUT moves by {move:.2f} mV at most")
        window = [(t, v) for t, v in zip(times, levels) if t >= start - 20e-6]
        axis.plot([1e6 * t for t, _ in window], [1e3 * (v - before) for _, v in window], linewidth=1,
                  color=STYLES[corner], label=f"{corner}, {move:.1f} mV at most")
    axis.set_xlabel("time (us), VDD 1.62 to 1.98 V at 400 us and back at 600 us")
    axis.set_ylabel("OUT minus its level before the step (mV)")
    axis.set_title(f"OUT through 1 us supply steps at code 63, {source}", fontsize=10)
    axis.legend(fontsize=8)
    caption(figure, run_command("line_step", CORNERS))
    return figure


LOADS = ("5e-12", "1e-11", "2e-11", "3e-11", "5e-11", "1e-10")


def load_folder(corner, load):
    """Run folder name that signoff sim gives a corner with a swept load."""
    return f"{corner}_cload_{float(load)!r}"


def margins_against_load(run_folder, corners=CORNERS):
    """Phase margin of buf_out at each load of LOADS, a list for each corner."""
    margins = {}
    for corner in corners:
        margins[corner] = []
        for load in LOADS:
            margin = read_margin(os.path.join(run_folder, "spec", "stab_out", load_folder(corner, load)))
            print(f"pm_load {corner} {float(load) * 1e12:g} pF: {margin:.1f} deg")
            margins[corner].append(margin)
    return margins


def figure_pm_load(run_folder):
    source = run_source(run_folder, "stab_out", [load_folder(corner, load) for corner in CORNERS for load in LOADS])
    margins = margins_against_load(run_folder)
    loads_pf = [float(load) * 1e12 for load in LOADS]
    figure, axis = new_axes()
    for corner in CORNERS:
        axis.semilogx(loads_pf, margins[corner], "-o", markersize=3, linewidth=1, color=STYLES[corner],
                      label=f"{corner}, {min(margins[corner]):.1f} to {max(margins[corner]):.1f} deg")
    axis.axhline(45, linewidth=0.8, linestyle="--", color="0.4", label="45 deg, limit into 30 pF")
    axis.set_xticks(loads_pf)
    axis.set_xticklabels([f"{load:g}" for load in loads_pf])
    axis.set_xlabel("load on OUT (pF)")
    axis.set_ylabel("phase margin (deg)")
    axis.set_title(f"Output buffer phase margin against load at code 63, {source}", fontsize=10)
    axis.legend(fontsize=8)
    caption(figure, run_command("stab_out", CORNERS) + f" --at cload={','.join(LOADS)}")
    return figure


FIGURES = {
    "transfer": figure_transfer,
    "drift": figure_drift,
    "startup": figure_startup,
    "psrr": figure_psrr,
    "noise": figure_noise,
    "powerup": figure_powerup,
    "dip": figure_dip,
    "line_step": figure_line_step,
    "pm_load": figure_pm_load,
}


def save(figure, target):
    """Write a PNG of about 600 x 400 pixels, and refuse one above the size limit."""
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    folder = os.path.dirname(target)
    if folder:
        os.makedirs(folder, exist_ok=True)
    figure.savefig(target, dpi=100, metadata={"Software": None}, pil_kwargs={"optimize": True})
    plt.close(figure)
    size = os.path.getsize(target)
    if size > MAX_PNG_BYTES:
        os.remove(target)
        raise MeasureError(f"{target}: {size} bytes, above {MAX_PNG_BYTES}")
    print(f"wrote {target} ({size // 1000} kB)")


def main(argv):
    if len(argv) != 3 or argv[0] not in FIGURES:
        raise MeasureError(f"usage: plot_figures.py {{{'|'.join(FIGURES)}}} RUN_FOLDER PNG")
    name, run_folder, target = argv
    save(FIGURES[name](run_folder), target)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, OSError, ValueError) as error:
        print(f"plot_figures: {error}", file=sys.stderr)
        sys.exit(1)
