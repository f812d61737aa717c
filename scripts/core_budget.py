#!/usr/bin/env python3
"""Core error budget table"""

import math
import os
import pathlib
import re
import statistics
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))

from kaulin_model import ModelError, fet_sigma, read_kit, segment_sigma, size  # noqa: E402

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
INSTANCE = re.compile(r"^(x\w+)\s+(.*?)\s+(sky130_fd_pr__\w+)\s+(.*)$", re.IGNORECASE)
GROUP = re.compile(r"^x(\w+?)(_\d+)?$")
STACKED = re.compile(r"^x([a-z]+\d+)(_\d+)?[a-c]$")

OP_NAMES = ["vref_v", "vgn_v", "vgp_v", "su_v", "startup_drive_v", "in_ua", "i_m4n_ua", "i_m3n_ua",
            "ip_ua", "i_m4p_ua", "i_m3p_ua", "i_mp4_ua", "i_mn4_ua", "i_r3_ua", "i_mp5_ua",
            "i_mn5_ua", "i_mb_ua", "ibref_ua", "ibout_ua", "i_msu_ua", "idd_ua", "r1_kohm",
            "r2_kohm", "r3_kohm", "kn", "kp", "error_gain", "ibref_ratio", "leak_ms1_pa",
            "leak_ms2_pa", "leak_msb_pa", "leak_ms1_channel_pa", "leak_ms2_channel_pa",
            "leak_msb_channel_pa", "leak_ms1_pct", "leak_ms2_pct", "leak_msb_pct",
            "gmid_m4n", "gmid_m4p", "gmid_peak_m4n", "gmid_peak_m4p", "if_m4n", "if_m4p",
            "vref_shift_ms2_uv"]
HEADROOM_DEVICES = ["mp1", "mp2", "m4n", "mp3", "m3n", "mn1", "mn2", "m4p", "mn3", "m3p", "mp4",
                    "mn4", "mp5", "mn5", "mb", "mbr", "mbo"]
HEADROOM_STACKS = ["mp1", "mp2", "mp4", "mp5", "mn1", "mn2", "mn4", "mn5"]
RING_NAMES = ["ring_vrn_pct", "ring_gpn_pct", "ring_d4n_pct", "ring_vref_n_pct", "ring_n_pct",
              "ring_vrp_pct", "ring_gnp_pct", "ring_d4p_pct", "ring_vref_p_pct", "ring_p_pct"]
STARTUP_NAMES = ["vref_final_v", "vref_overshoot_pct", "startup_drive_final_v", "release_us",
                 "settle_us"]
MISMATCH_NAMES = ["vref_v", "vgn_v", "vgp_v"]
RESISTOR_SEGMENTS = ["xr1_0", "xr2_0", "xr2_17", "xr3_0", "xr3_10", "xr4_0", "xrf_0", "xrz1_0", "xrz2_0"]

# The kit's Pelgrom arithmetic lives in the model, and the budget raises the model's error.
BudgetError = ModelError


# Printed figures

def read_figures(folder):
    """Figures printed as name = number in a run's logs."""
    figures = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if not path.is_file():
            continue
        for line in path.read_text().splitlines():
            match = FIGURE.match(line.strip())
            if not match:
                continue
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError as error:
                raise BudgetError(f"{path}: unreadable figure: {line}") from error
            if name in figures:
                raise BudgetError(f"{path}: {name} printed twice")
            figures[name] = value
    return figures


def read_runs(budget, run, bench, names):
    """Figures of every corner or sample of one bench, each checked for every name."""
    folder = budget / run / "spec" / bench
    if not folder.is_dir():
        raise BudgetError(f"missing run folder {folder}")
    runs = {}
    for where in sorted(path for path in folder.iterdir() if path.is_dir()):
        figures = read_figures(where)
        missing = [name for name in names if name not in figures]
        if missing:
            raise BudgetError(f"{where}: missing {', '.join(missing)}")
        runs[where.name] = figures
    if not runs:
        raise BudgetError(f"{folder} holds no run")
    print(f"read {len(runs)} runs of {bench}")
    return runs


# Netlist

def read_netlist(path):
    """Instances of the core with their kit device and parameters, by lower-case name."""
    if not path.is_file():
        raise BudgetError(f"missing netlist {path}")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    devices = {}
    for line in lines:
        match = INSTANCE.match(line)
        if not match:
            continue
        name, _, model, rest = match.groups()
        params = {}
        for key, value in re.findall(r"(\w+)=('[^']*'|\S+)", rest):
            params[key.lower()] = value
        devices[name.lower()] = (model.lower().replace("sky130_fd_pr__", ""), params)
    if not devices:
        raise BudgetError(f"{path}: no kit device found")
    return devices


def group_of(name):
    """Group of an instance: xmp1_0c of a stacked unit and xmsn1a both fall in their mirror's group."""
    match = STACKED.match(name) or GROUP.match(name)
    if not match:
        raise BudgetError(f"instance name {name} names no group")
    return match.group(1).upper()


# Budget

def budget_rows(sens, devices, terms):
    """Each group's sensitivity, device sigma and share of the VREF sigma."""
    groups = {}
    for name, (model, params) in devices.items():
        if "fet" in model:
            if f"s_{name}" not in sens:
                raise BudgetError(f"no sensitivity for {name}")
            sensitivity = sens[f"s_{name}"]
            sigma = fet_sigma(model, params, terms)
            unit = "V/V", "mV"
        elif model == "res_high_po":
            length = size(params, "l")
            measured = [segment for segment in RESISTOR_SEGMENTS
                        if group_of(segment) == group_of(name)
                        and size(devices[segment][1], "l") == length]
            if not measured:
                raise BudgetError(f"no measured segment stands for {name}")
            segment = measured[0]
            sensitivity = sens[f"s_{segment}"]
            sigma = segment_sigma(params, sens[f"rbody_{segment}"], sens[f"rhead_{segment}"], terms)
            unit = "V/ohm", "ohm"
        else:
            continue
        group = groups.setdefault(group_of(name), {"count": 0, "sens": [], "sigma": [], "var": 0.0,
                                                   "unit": unit, "model": model})
        group["count"] += 1
        group["sens"].append(sensitivity)
        group["sigma"].append(sigma)
        group["var"] += (sensitivity * sigma) ** 2
    return groups


def spread(values):
    return statistics.mean(values), statistics.stdev(values)


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines) + "\n"


def number(value, digits=4):
    return f"{value:.{digits}g}"


def write(budget, netlist, out):
    print(f"reading the kit's mismatch terms under {os.environ.get('PDK_ROOT', '(PDK_ROOT unset)')}")
    if "PDK_ROOT" not in os.environ:
        raise BudgetError("PDK_ROOT is not set")
    terms = read_kit(os.environ["PDK_ROOT"])
    devices = read_netlist(netlist)
    fets = [name for name, (model, _) in devices.items() if "fet" in model]
    sens_names = (["vref_v"] + [f"s_{name}" for name in fets]
                  + [f"{kind}_{segment}" for segment in RESISTOR_SEGMENTS for kind in ("s", "rbody", "rhead")])
    op = read_runs(budget, "op", "core_op", OP_NAMES)
    sens_runs = read_runs(budget, "sens", "core_sens", sens_names)
    headroom = read_runs(budget, "headroom", "core_headroom",
                         [f"{kind}_{device}" for device in HEADROOM_DEVICES for kind in ("vds", "vdsat", "headroom")]
                         + [f"vds_stack_{device}" for device in HEADROOM_STACKS] + ["headroom_min"])
    ring = read_runs(budget, "ring", "core_ring", RING_NAMES)
    startup = read_runs(budget, "startup", "core_startup", STARTUP_NAMES)
    mismatch = read_runs(budget, "mismatch", "core_mismatch", MISMATCH_NAMES)

    parts = ["# Core error budget\n",
             f"Written by scripts/core_budget.py from the runs of `make core-budget` in {budget}, "
             "on the schematic core. Do not edit.\n"]

    # operating point
    corners = list(op)
    parts.append("\n## Operating point (benches/core/op.sp)\n\n")
    parts.append(table(["Figure"] + corners, [[name] + [number(op[c][name], 5) for c in corners] for name in OP_NAMES]))

    # budget
    for where, sens in sens_runs.items():
        vref = sens["vref_v"]
        groups = budget_rows(sens, devices, terms)
        total = math.sqrt(sum(group["var"] for group in groups.values()))
        rows = []
        for name, group in sorted(groups.items(), key=lambda item: -item[1]["var"]):
            low, high = min(group["sens"]), max(group["sens"])
            if group["unit"][0] == "V/V":
                per_device = number(low) if math.isclose(low, high, rel_tol=0.01, abs_tol=1e-9) else f"{number(low)} to {number(high)}"
                sigma = number(1e3 * group["sigma"][0])
                sens_text = per_device
            else:
                sens_text = number(1e6 * low) if math.isclose(low, high, rel_tol=0.01) else f"{number(1e6 * low)} to {number(1e6 * high)}"
                sigma = ", ".join(sorted({number(value) for value in group["sigma"]}))
            contribution = math.sqrt(group["var"])
            rows.append([name, group["model"], str(group["count"]), sens_text, sigma,
                         number(1e3 * contribution), number(100 * contribution / vref)])
        rows.append(["root sum", "", "", "", "", number(1e3 * total), number(100 * total / vref)])
        parts.append(f"\n## Sigma of VREF, device by device, at {where} (benches/core/sens.sp)\n\n")
        parts.append(f"VREF {number(vref, 5)} V. Sensitivity per transistor in V/V of delvto, "
                     "per resistor segment in uV/ohm. Sigma per transistor in mV, per segment in ohm.\n\n")
        parts.append(table(["Group", "Device", "Count", "Sensitivity", "Sigma per device",
                            "Sigma of VREF (mV)", "Share of VREF (%)"], rows))
        print(f"root-sum sigma of VREF at {where}: {1e3 * total:.3f} mV, {100 * total / vref:.3f} %")

    # mismatch
    values = [figures["vref_v"] for figures in mismatch.values()]
    mean, sigma = spread(values)
    interval = 1.645 / math.sqrt(2 * (len(values) - 1))
    parts.append("\n## Mismatch run (benches/core/mismatch.sp)\n\n")
    parts.append(table(["Samples", "Mean (V)", "Sigma (mV)", "Sigma over mean (%)", "90 % interval of sigma"],
                       [[str(len(values)), number(mean, 5), number(1e3 * sigma), number(100 * sigma / mean),
                         f"+-{100 * interval:.1f} %"]]))
    print(f"mismatch run: {len(values)} samples, mean {mean:.5f} V, sigma {1e3 * sigma:.3f} mV, "
          f"{100 * sigma / mean:.3f} %")

    # headroom
    corners = list(headroom)
    rows = []
    for device in HEADROOM_DEVICES:
        rows.append([device.upper()] + [f"{number(headroom[c]['vds_' + device], 3)} / "
                                         f"{number(headroom[c]['vdsat_' + device], 3)} / "
                                         f"{number(headroom[c]['headroom_' + device], 3)}" for c in corners])
    rows.append(["smallest"] + [number(headroom[c]["headroom_min"], 3) for c in corners])
    parts.append("\n## Headroom, V_DS / V_DSAT / V_DS - V_DSAT in V (benches/core/headroom.sp)\n\n")
    parts.append("A stacked unit is read at its drain-side device.\n\n")
    parts.append(table(["Device"] + corners, rows))
    parts.append("\n## V_DS of each whole stack in V (benches/core/headroom.sp)\n\n")
    parts.append(table(["Stack"] + corners, [[device.upper()] + [number(headroom[c]["vds_stack_" + device], 3) for c in corners]
                                             for device in HEADROOM_STACKS]))

    # ringing
    corners = list(ring)
    parts.append("\n## Ringing in % (benches/core/ring.sp)\n\n")
    parts.append(table(["Net"] + corners, [[name] + [number(ring[c][name], 3) for c in corners] for name in RING_NAMES]))

    # start-up
    parts.append("\n## Start-up (benches/core.sp)\n\n")
    parts.append(table(["Run"] + STARTUP_NAMES,
                       [[where] + [number(figures[name], 4) for name in STARTUP_NAMES] for where, figures in startup.items()]))

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("".join(parts))
    print(f"wrote {out}")


def main(argv):
    if len(argv) != 3:
        raise BudgetError("usage: core_budget.py BUDGET_FOLDER NETLIST TABLE")
    write(pathlib.Path(argv[0]), pathlib.Path(argv[1]), pathlib.Path(argv[2]))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BudgetError, OSError) as error:
        print(f"core_budget: {error}", file=sys.stderr)
        sys.exit(1)
