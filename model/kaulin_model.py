#!/usr/bin/env python3
"""Kaulin model"""

import dataclasses
import math
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"

SEGMENTS = 64
CODE = 63
FIRST_CODE = 2
REFERENCE_C = 27.0
SWEEP_C = (-40.0, 125.0)
LOW_BAND_HZ = (0.1, 10.0)
SPOT_HZ = 1e3

FIGURE = re.compile(r"^([a-z][a-z0-9_.]*) = (\S+)$")
KIT_TERM = re.compile(r"(sw_mm_[a-z0-9_]+)\s*=\s*([-+0-9.eE]+)")
INSTANCE = re.compile(r"^(x\S+)\s+(.*?)\s+sky130_fd_pr__(\w+)\s*(.*)$", re.IGNORECASE)
FIXED_WIDTH = re.compile(r"^(res_high_po)_(\d+)p(\d+)$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                     r"unable to open|undefined parameter|too (few|many) parameters", re.IGNORECASE | re.MULTILINE)

FETS = ("nfet_01v8", "pfet_01v8", "pfet_01v8_lvt")
CAPACITORS = ("cap_mim_m3_1",)

# Geometry factor of the nfet_01v8 threshold offset, as the kit's models_fet.spice writes it
NFET_FACTOR = "swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)"


class ModelError(Exception):
    pass


# Design equations

def root_sum(terms):
    """Root sum of squares of independent terms."""
    return math.sqrt(sum(term * term for term in terms))


def summing_gains(vref, vgn, vgp, i_mp4, i_mn4):
    """K_n, K_p and the error gain G from the currents that meet at VREF.

    VREF = K_n*V_Gn - K_p*V_Gp with K = alpha*R3/R, and R3 carries I(MP4) - I(MN4), so
    K_n = I(MP4)/I(R3) * VREF/V_Gn and G = K_n*V_Gn/VREF = I(MP4)/I(R3).
    """
    i_r3 = i_mp4 - i_mn4
    if i_r3 <= 0:
        raise ModelError("R3 carries no current")
    kn = i_mp4 / i_r3 * vref / vgn
    kp = i_mn4 / i_r3 * vref / vgp
    return kn, kp, kn * vgn / vref


def ratio_sigma(segment_sigmas, code):
    """Sigma of V(T_code)/V(TOP) for a string of equal segments with relative sigmas."""
    count = len(segment_sigmas)
    share = code / count
    below = sum(sigma ** 2 for sigma in segment_sigmas[:code]) * (1 - share) ** 2
    above = sum(sigma ** 2 for sigma in segment_sigmas[code:]) * share ** 2
    return math.sqrt(below + above) / count


def inl_sigma(segment_sigmas, code, first=FIRST_CODE, last=CODE):
    """Sigma of the end-point INL at a code, in LSB, for the line through codes first and last.

    Tap k sums the segments below it. Against the line through taps first and last,
    INL(k) = sum of e(first+1..k) - (k - first)/(last - first) * sum of e(first+1..last),
    with e the relative error of each segment.
    """
    if not first <= code <= last <= len(segment_sigmas):
        raise ModelError(f"code {code} lies outside {first} to {last}")
    share = (code - first) / (last - first)
    inside = sum(sigma ** 2 for sigma in segment_sigmas[first:code]) * (1 - share) ** 2
    beyond = sum(sigma ** 2 for sigma in segment_sigmas[code:last]) * share ** 2
    return math.sqrt(inside + beyond)


def box_drift(temps, values, reference):
    """Box-method drift in ppm/C over the span of temps, against the value at 27 C."""
    return (max(values) - min(values)) / (reference * (max(temps) - min(temps))) * 1e6


def interpolate(xs, ys, x):
    pairs = sorted(zip(xs, ys))
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if x0 <= x <= x1:
            return y0 if x1 == x0 else y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise ModelError(f"{x} lies outside {pairs[0][0]} to {pairs[-1][0]}")


def band_rms(freqs, density, low, high):
    """RMS over low to high of a noise density in V/rtHz, each interval taken as a power law."""
    if low < freqs[0] or high > freqs[-1]:
        raise ModelError(f"the noise run covers {freqs[0]} to {freqs[-1]} Hz, not {low} to {high} Hz")
    total = 0.0
    for (f0, d0), (f1, d1) in zip(zip(freqs, density), zip(freqs[1:], density[1:])):
        start, stop = max(f0, low), min(f1, high)
        if stop <= start:
            continue
        if d0 <= 0 or d1 <= 0:
            total += (d0 * d0 + d1 * d1) / 2 * (stop - start)
            continue
        exponent = math.log((d1 * d1) / (d0 * d0)) / math.log(f1 / f0)
        scale = d0 * d0 / f0 ** exponent
        if abs(exponent + 1) < 1e-9:
            total += scale * math.log(stop / start)
        else:
            total += scale * (stop ** (exponent + 1) - start ** (exponent + 1)) / (exponent + 1)
    return math.sqrt(total)


@dataclasses.dataclass
class Parameters:
    """What the model takes from the block runs, each named by its run."""

    vref: float                 # core: VREF at the working point (V)
    vgn: float                  # core: V_Gn = V(VRN) (V)
    vgp: float                  # core: V_Gp = VDD - V(VRP) (V)
    i_mp4: float                # core: current of the MP4 units into VREF (uA)
    i_mn4: float                # core: current of the MN4 units out of VREF (uA)
    core_terms: dict            # core: dVREF/d(delvto) or dVREF/dR of each device, and its Pelgrom sigma
    core_noise: list            # core: noise density at VREF (V/rtHz)
    core_temps: list            # core_temp: temperatures of the sweep (C)
    core_vref: list             # core_temp: VREF at each (V)
    core_vgp: list              # core_temp: V_Gp at each (V)
    bref_offset: float          # buf_ref: VTOP - VIN at the working point (V)
    bref_terms: dict            # buf_ref: dVTOP/d(delvto) or dVTOP/dR of each device, and its Pelgrom sigma
    tap_ratio: float            # buf_ref: V(T63)/V(VTOP)
    segment_sigmas: list        # buf_ref: relative sigma of each string segment from its body and head
    bref_noise: list            # buf_ref: noise density at T63 with a quiet input, 1 kOhm source included (V/rtHz)
    bref_gain: list             # buf_ref: gain from the input to T63
    bref_offsets: list          # buf_ref: VTOP - VIN over core_temps (V)
    bout_offset: float          # buf_out: OUT - VIN at the working point (V)
    bout_terms: dict            # buf_out: dOUT/d(delvto) or dOUT/dR of each device, and its Pelgrom sigma
    bout_noise: list            # buf_out: noise density at OUT with a quiet input, 1 kOhm source included (V/rtHz)
    bout_gain: list             # buf_out: gain from the input to OUT
    bout_offsets: list          # buf_out: OUT - VIN over core_temps (V)
    freqs: list                 # core, buf_ref, buf_out: frequencies of the noise runs (Hz)


def figures(p):
    """Every figure of the model, from its parameters."""
    kn, kp, gain = summing_gains(p.vref, p.vgn, p.vgp, p.i_mp4, p.i_mn4)
    vtop = p.vref + p.bref_offset

    # full scale and its sigma at code 63
    full_scale = vtop * p.tap_ratio + p.bout_offset
    sigma_vref = root_sum(contributions(p.core_terms))
    sigma_bref = root_sum(contributions(p.bref_terms))
    sigma_bout = root_sum(contributions(p.bout_terms))
    sigma_ratio = ratio_sigma(p.segment_sigmas, CODE)
    at_out = [p.tap_ratio * sigma_vref, p.tap_ratio * sigma_bref, vtop * sigma_ratio, sigma_bout]
    sigma_full_scale = root_sum(at_out)

    # string INL over codes 2 to 63
    inl = [inl_sigma(p.segment_sigmas, code) for code in range(FIRST_CODE, CODE + 1)]

    # drift, box method
    levels = [(vref + bref) * p.tap_ratio + bout for vref, bref, bout in zip(p.core_vref, p.bref_offsets, p.bout_offsets)]
    drift = box_drift(p.core_temps, levels, interpolate(p.core_temps, levels, REFERENCE_C))
    core_drift = box_drift(p.core_temps, p.core_vref, interpolate(p.core_temps, p.core_vref, REFERENCE_C))
    span = max(p.core_temps) - min(p.core_temps)

    # output noise at code 63
    density = output_noise(p)
    shares = noise_shares(p)

    return {
        "vfs_sigma_rel": sigma_full_scale / full_scale,
        "vfs_v": full_scale,
        "vref_v": p.vref,
        "kn": kn,
        "kp": kp,
        "error_gain": gain,
        "core_sigma_rel": sigma_vref / p.vref,
        "core_term_mv": 1e3 * at_out[0],
        "bref_term_mv": 1e3 * at_out[1],
        "string_term_mv": 1e3 * at_out[2],
        "bout_term_mv": 1e3 * at_out[3],
        "bref_offset_mv": 1e3 * p.bref_offset,
        "bref_offset_sigma_mv": 1e3 * sigma_bref,
        "bout_offset_mv": 1e3 * p.bout_offset,
        "bout_offset_sigma_mv": 1e3 * sigma_bout,
        "segment_sigma_rel": max(p.segment_sigmas),
        "string_ratio_sigma_ppm": 1e6 * sigma_ratio / p.tap_ratio,
        "inl_sigma_lsb": max(inl),
        "inl_sigma_code": FIRST_CODE + inl.index(max(inl)),
        "drift_ppm": drift,
        "core_drift_ppm": core_drift,
        "bref_offset_drift_uv_per_c": 1e6 * (max(p.bref_offsets) - min(p.bref_offsets)) / span,
        "bout_offset_drift_uv_per_c": 1e6 * (max(p.bout_offsets) - min(p.bout_offsets)) / span,
        "noise_1khz_nv_rthz_est": 1e9 * interpolate(p.freqs, density, SPOT_HZ),
        "noise_lf_uv_rms_est": 1e6 * band_rms(p.freqs, density, *LOW_BAND_HZ),
        "noise_lf_core_share_est": shares[0],
        "noise_lf_bref_share_est": shares[1],
        "noise_lf_bout_share_est": shares[2],
    }


def contributions(terms):
    """Sensitivity times Pelgrom sigma of each device."""
    return [sensitivity * sigma for sensitivity, sigma in terms.values()]


def output_noise(p, parts=(1, 1, 1)):
    """Noise density at OUT for code 63, each source carried through the gains that follow it."""
    core, bref, bout = parts
    return [math.sqrt(g_out ** 2 * (core * (g_ref * n_core) ** 2 + bref * n_ref ** 2) + bout * n_out ** 2)
            for n_core, g_ref, n_ref, g_out, n_out in zip(p.core_noise, p.bref_gain, p.bref_noise, p.bout_gain, p.bout_noise)]


def noise_shares(p):
    """Share of the 0.1 to 10 Hz noise power that the core and each buffer bring."""
    total = band_rms(p.freqs, output_noise(p), *LOW_BAND_HZ) ** 2
    return [band_rms(p.freqs, output_noise(p, parts), *LOW_BAND_HZ) ** 2 / total
            for parts in ((1, 0, 0), (0, 1, 0), (0, 0, 1))]


# Kit mismatch terms

def read_kit(pdk_root):
    """Mismatch terms of the kit, and a check of the forms that the sigmas below assume."""
    folder = pathlib.Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "continuous"
    terms = {}
    for name, value in KIT_TERM.findall((folder / "models_global.spice").read_text()):
        terms[name] = float(value)
    fets = (folder / "models_fet.spice").read_text().replace(" ", "")
    if NFET_FACTOR not in fets:
        raise ModelError("the kit's nfet_01v8 threshold offset no longer has the geometry factor assumed here")
    for model in ("pfet_01v8", "pfet_01v8_lvt"):
        added = f"+sw_mm_vth0_sky130_fd_pr__{model}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
        if added not in fets:
            raise ModelError(f"the kit's {model} threshold offset no longer has the form assumed here")
    needed = ["sw_mm_vth0_sky130_fd_pr__nfet_01v8", "sw_mm_vth0_sky130_fd_pr__pfet_01v8",
              "sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt", "sw_mm_sky130_fd_pr__res_high_po",
              "sw_mm_sky130_fd_pr__res_generic_po_head"]
    missing = [name for name in needed if name not in terms]
    if missing:
        raise ModelError(f"the kit's models_global.spice lacks {', '.join(missing)}")
    return terms


def size(params, key):
    try:
        return float(params[key])
    except (KeyError, ValueError) as error:
        raise ModelError(f"device without a numeric {key}") from error


def fet_sigma(model, params, terms):
    """Pelgrom sigma of the kit's delvto for one transistor, in volts (W and L in um)."""
    width, length = size(params, "w"), size(params, "l")
    sigma = terms[f"sw_mm_vth0_sky130_fd_pr__{model}"] / math.sqrt(width * length)
    if model == "nfet_01v8":
        sigma *= ((0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965)
                  * (0.001 * 56 / (width * length) + 0.999))
    return sigma


def segment_sigma(params, body, head, terms):
    """Sigma of one res_high_po segment, body and head, in ohms."""
    width, length = size(params, "w"), size(params, "l")
    body_sigma = body * terms["sw_mm_sky130_fd_pr__res_high_po"] / math.sqrt(width * length)
    head_sigma = head * terms["sw_mm_sky130_fd_pr__res_generic_po_head"] / math.sqrt(width)
    return math.hypot(body_sigma, head_sigma)


# Netlist

@dataclasses.dataclass
class Device:
    name: str
    model: str
    nets: list
    params: dict
    path: str


def read_cells(text):
    """Kit devices of each subcircuit, by lower-case cell name, in netlist order."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells, inside = {}, None
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = cells.setdefault(words[1].lower(), [])
            continue
        if words[0].lower() == ".ends":
            inside = None
            continue
        match = INSTANCE.match(line.strip())
        if inside is None or not match:
            continue
        name, nets, model, rest = match.groups()
        params = {key.lower(): value for key, value in re.findall(r"(\w+)=('[^']*'|\S+)", rest)}
        name, model, path = name.lower(), model.lower(), name.lower()
        fixed = FIXED_WIDTH.match(model)
        if fixed:
            # The fixed-width resistor is a wrapper whose segment sits one level down as x0.
            model = fixed.group(1)
            params["w"] = f"{fixed.group(2)}.{fixed.group(3)}"
            path = f"{name}.x0"
        inside.append(Device(name, model, nets.lower().split(), params, path))
    return cells


def sorted_devices(cells, cell):
    """Transistors and resistors of one cell. Capacitors carry no DC current and are left out."""
    if cell not in cells or not cells[cell]:
        raise ModelError(f"the netlist holds no kit device of {cell}")
    fets, resistors = [], []
    for device in cells[cell]:
        if device.model in FETS:
            fets.append(device)
        elif device.model == "res_high_po":
            resistors.append(device)
        elif device.model not in CAPACITORS:
            raise ModelError(f"{cell} holds {device.name}, a {device.model}, which the model does not cover")
    return fets, resistors


def summing_copies(fets):
    """MP4 and MN4, the copies of GPN and GNP whose drains meet at VREF."""
    def copies(model, gate):
        return [device for device in fets if device.model == model and device.nets[1] == gate
                and "vref" in (device.nets[0], device.nets[2])]
    mp4, mn4 = copies("pfet_01v8", "gpn"), copies("nfet_01v8", "gnp")
    if not mp4 or not mn4:
        raise ModelError("no MP4 or MN4 units found on VREF in the core")
    return mp4, mn4


def device_lists(cells):
    """The include that tells the block decks which devices to offset."""
    def names(devices, attribute):
        return "( " + " ".join(getattr(device, attribute) for device in devices) + " )"

    lines = ["* Model device lists", "* Written by model/kaulin_model.py from the cells of this run.", ".control"]
    for prefix, cell in (("core", "vref_core"), ("bref", "buf_ref"), ("bout", "buf_out")):
        fets, resistors = sorted_devices(cells, cell)
        lines += [f"set {prefix}_fets = {names(fets, 'path')}", f"set {prefix}_models = {names(fets, 'model')}",
                  f"set {prefix}_res = {names(resistors, 'path')}"]
    mp4, mn4 = summing_copies(sorted_devices(cells, "vref_core")[0])
    _, segments = sorted_devices(cells, "rstring")
    lines += [f"set core_mp4 = {names(mp4, 'path')}", f"set core_mn4 = {names(mn4, 'path')}",
              f"set string_res = {names(segments, 'path')}", ".endc"]
    return "\n".join(lines) + "\n"


# Block results

def read_figures(text, where):
    """Figures echoed as name = number in a block run's log."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in figures:
            raise ModelError(f"{where}: {name} printed twice")
        try:
            figures[name] = float(value)
        except ValueError as error:
            raise ModelError(f"{where}: unreadable figure: {line.strip()}") from error
        if not math.isfinite(figures[name]):
            raise ModelError(f"{where}: {name} is not a number")
    return figures


def need(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"{where}: missing {', '.join(missing[:5])}")
    return [figures[name] for name in names]


def read_columns(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    if not path.is_file():
        raise ModelError(f"missing block result {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        raise ModelError(f"{path}: too few rows")
    header = rows[0]
    columns = {name: [] for name in header}
    for row in rows[1:]:
        if len(row) != len(header):
            raise ModelError(f"{path}: a row has {len(row)} values for {len(header)} names")
        try:
            values = [float(value) for value in row]
        except ValueError as error:
            raise ModelError(f"{path}: unreadable row {' '.join(row)}") from error
        if not all(map(math.isfinite, values)):
            raise ModelError(f"{path}: a value is not a number")
        for name, value in zip(header, values):
            columns[name].append(value)
    return columns


# Block runs

def run_block(name, folder, files):
    """Run one deck of benches/model in the run folder, and return its log."""
    text = (DECKS / f"{name}.sp").read_text()
    for key, value in files.items():
        text = text.replace(key, str(value))
    deck, log, notes = folder / f"{name}.sp", folder / f"{name}.log", folder / f"{name}.err.log"
    deck.write_text(text)
    print(f"running block {name}", flush=True)
    start = time.monotonic()

    # Keep ngspice's messages apart from its figures.
    # Its unbuffered notes on stderr landed inside a buffered echo line of stdout and cut a figure.
    with open(log, "w") as out, open(notes, "w") as err:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=err)
    print(f"block {name} took {time.monotonic() - start:.0f} s", flush=True)
    output = log.read_text(errors="replace")
    check_log(name, done.returncode, output + "\n" + notes.read_text(errors="replace"), log)
    return output


def check_log(name, code, output, log):
    """Refuse a block run that exited with an error or whose log reports one."""
    failed = FAILURE.search(output)
    if code != 0 or failed:
        reason = failed.group(0).strip() if failed else f"exit code {code}"
        raise ModelError(f"block {name} failed ({reason}), see {log}")


def fet_terms(figures, devices, terms, where):
    return {device.name: (need(figures, [f"s_{device.path}"], where)[0], fet_sigma(device.model, device.params, terms))
            for device in devices}


def resistor_terms(figures, devices, terms, where):
    found = {}
    for device in devices:
        sens, body, head = need(figures, [f"{kind}_{device.path}" for kind in ("s", "rbody", "rhead")], where)
        found[device.name] = (sens, segment_sigma(device.params, body, head, terms))
    return found


def sweep(folder, stem, names):
    """Columns of an up and a down temperature sweep from 25 C, joined in rising order."""
    up, down = read_columns(folder / f"{stem}_up.dat"), read_columns(folder / f"{stem}_down.dat")
    for columns, path in ((up, f"{stem}_up.dat"), (down, f"{stem}_down.dat")):
        missing = [name for name in ["temp-sweep", *names] if name not in columns]
        if missing:
            raise ModelError(f"{path}: missing {', '.join(missing)}")
    if up["temp-sweep"][0] != down["temp-sweep"][0]:
        raise ModelError(f"{stem}: the two sweeps start at different temperatures")
    order = list(range(len(down["temp-sweep"]) - 1, 0, -1))
    return {name: [down[name][i] for i in order] + up[name] for name in ["temp-sweep", *names]}


def noise_run(folder, stem, with_gain):
    columns = read_columns(folder / f"{stem}.dat")
    names = ["frequency", "onoise_spectrum"] + ["inoise_spectrum"] * with_gain
    missing = [name for name in names if name not in columns]
    if missing:
        raise ModelError(f"{stem}.dat: missing {', '.join(missing)}")
    gain = [out / source for out, source in zip(columns["onoise_spectrum"], columns["inoise_spectrum"])] if with_gain else None
    return columns["frequency"], columns["onoise_spectrum"], gain


def parameters(folder, cells, header, netlist, terms):
    """Run every block deck and gather the model's parameters."""
    (folder / "model_devices.spice").write_text(device_lists(cells))
    files = {"$SIGNOFF_HEADER": header, "$SIGNOFF_NETLIST": netlist, "$SIGNOFF_DIR": folder, "$ROOT": ROOT}
    core_fets, core_resistors = sorted_devices(cells, "vref_core")
    bref_fets, bref_resistors = sorted_devices(cells, "buf_ref")
    bout_fets, bout_resistors = sorted_devices(cells, "buf_out")
    _, segments = sorted_devices(cells, "rstring")

    core = read_figures(run_block("core", folder, files), "core")
    vref, vgn, vgp, i_mp4, i_mn4 = need(core, ["vref_v", "vgn_v", "vgp_v", "i_mp4_ua", "i_mn4_ua"], "core")
    core_terms = fet_terms(core, core_fets, terms, "core") | resistor_terms(core, core_resistors, terms, "core")
    freqs, core_noise, _ = noise_run(folder, "core_noise", False)

    read_figures(run_block("core_temp", folder, files), "core_temp")
    core_sweep = sweep(folder, "core_temp", ["v(vref)", "vgp"])

    (folder / "model_levels.spice").write_text(f"* Model input levels\n.param vref_level={vref!r}\n")
    bref = read_figures(run_block("buf_ref", folder, files), "buf_ref")
    vtop, bref_offset, tap = need(bref, ["vtop_v", "offset_v", "tap_v"], "buf_ref")
    bref_terms = fet_terms(bref, bref_fets, terms, "buf_ref") | resistor_terms(bref, bref_resistors, terms, "buf_ref")
    segment_sigmas = []
    for device in segments:
        body, head = need(bref, [f"rbody_{device.path}", f"rhead_{device.path}"], "buf_ref")
        segment_sigmas.append(segment_sigma(device.params, body, head, terms) / (body + head))
    if len(segment_sigmas) != SEGMENTS:
        raise ModelError(f"the string has {len(segment_sigmas)} segments, not {SEGMENTS}")
    bref_freqs, bref_noise, bref_gain = noise_run(folder, "buf_ref_noise", True)
    bref_sweep = sweep(folder, "buf_ref_temp", ["offset", "vgp"])

    (folder / "model_levels.spice").write_text(f"* Model input levels\n.param vref_level={vref!r} tap_level={tap!r}\n")
    bout = read_figures(run_block("buf_out", folder, files), "buf_out")
    (bout_offset,) = need(bout, ["offset_v"], "buf_out")
    bout_terms = fet_terms(bout, bout_fets, terms, "buf_out") | resistor_terms(bout, bout_resistors, terms, "buf_out")
    bout_freqs, bout_noise, bout_gain = noise_run(folder, "buf_out_noise", True)
    bout_sweep = sweep(folder, "buf_out_temp", ["offset", "vgp"])

    # one working point of the core in every sweep
    for where, other in (("buf_ref", bref_sweep), ("buf_out", bout_sweep)):
        if other["temp-sweep"] != core_sweep["temp-sweep"]:
            raise ModelError(f"the {where} sweep has other temperatures than core_temp")
        worst = max(abs(a - b) for a, b in zip(other["vgp"], core_sweep["vgp"]))
        if worst > 0.02:
            raise ModelError(f"V_Gp of the core in the {where} sweep differs by {worst:.3f} V from core_temp")
    if not freqs == bref_freqs == bout_freqs:
        raise ModelError("the noise runs have different frequencies")
    if (min(core_sweep["temp-sweep"]), max(core_sweep["temp-sweep"])) != SWEEP_C:
        raise ModelError(f"the temperature sweep does not run from {SWEEP_C[0]:g} to {SWEEP_C[1]:g} C")

    return Parameters(
        vref=vref, vgn=vgn, vgp=vgp, i_mp4=i_mp4, i_mn4=i_mn4, core_terms=core_terms, core_noise=core_noise,
        core_temps=core_sweep["temp-sweep"], core_vref=core_sweep["v(vref)"], core_vgp=core_sweep["vgp"],
        bref_offset=bref_offset, bref_terms=bref_terms, tap_ratio=tap / vtop, segment_sigmas=segment_sigmas,
        bref_noise=bref_noise, bref_gain=bref_gain, bref_offsets=bref_sweep["offset"],
        bout_offset=bout_offset, bout_terms=bout_terms, bout_noise=bout_noise, bout_gain=bout_gain,
        bout_offsets=bout_sweep["offset"], freqs=freqs)


def write_tables(folder, p, cells):
    """Noise density at OUT, sigma_INL of every code and the sigma of every device."""
    lines = ["freq_hz,out_v_per_rthz"] + [f"{freq:.6g},{value:.6g}" for freq, value in zip(p.freqs, output_noise(p))]
    (folder / "noise_density.csv").write_text("\n".join(lines) + "\n")
    lines = ["code,inl_sigma_lsb"] + [f"{code},{inl_sigma(p.segment_sigmas, code):.6g}" for code in range(FIRST_CODE, CODE + 1)]
    (folder / "inl_sigma.csv").write_text("\n".join(lines) + "\n")
    lines = ["block,device,model,nets,w_um,l_um,sensitivity,sigma,out_mv"]
    for cell, terms, gain in (("vref_core", p.core_terms, p.tap_ratio), ("buf_ref", p.bref_terms, p.tap_ratio),
                              ("buf_out", p.bout_terms, 1.0)):
        for device in cells[cell]:
            if device.name in terms:
                sensitivity, sigma = terms[device.name]
                lines.append(f"{cell},{device.name},{device.model},{' '.join(device.nets)},{device.params.get('w', '')},"
                             f"{device.params.get('l', '')},{sensitivity:.6g},{sigma:.6g},{1e3 * gain * sensitivity * sigma:.6g}")
    (folder / "sigma_terms.csv").write_text("\n".join(lines) + "\n")


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
        pdk_root = os.environ["PDK_ROOT"]
    except KeyError as error:
        raise ModelError(f"{error.args[0]} is not set; the model runs as the command of the bench model") from None
    print(f"model at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')} in {folder}", flush=True)
    terms = read_kit(pdk_root)
    cells = read_cells(netlist.read_text())
    p = parameters(folder, cells, header, netlist, terms)
    write_tables(folder, p, cells)
    print("noise figures are estimates from .noise")
    for name, value in figures(p).items():
        if not math.isfinite(value):
            raise ModelError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, OSError) as error:
        print(f"kaulin_model: {error}", file=sys.stderr)
        sys.exit(1)
