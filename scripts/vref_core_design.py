"""vref_core device list"""

P = dict(
    # mirror units
    pu_w=3.0, pu_l=15.0,          # pfet_01v8 unit on GPN
    nu_w=1.0, nu_l=16.0,          # nfet_01v8 unit on GNP
    n_mp1=5, n_mp2=1, n_mp3=4, n_mp4=6, n_mp5=3,
    n_mn1=8, n_mn2=2, n_mn3=4, n_mn4=3, n_mn5=3,   # MN5: series pairs, half a unit each
    # CTAT devices
    m4n_w=0.66, m4n_l=20.0,
    m4p_w=1.1, m4p_l=8.0,
    m3n_w=2.0, m3n_l=4.0, r4_n=2,
    m3p_w=0.5, m3p_l=20.0,
    # resistors: width, unit length, unit count, trim length (0 = none)
    r_w=0.69, r_unit=100.0,
    r1_n=16, r1_trim=10.0, r1_tap=5,
    r2_n=27, r2_trim=40.0,
    r3_n=10, r3_trim=23.0,
    # compensation MIM caps (side in um)
    c1_side=66.0, c2_side=55.0,
    # bias sinks
    mb_w=4.0, mb_l=4.0,
    # start-up
    msu_w=1.0, msu_l=20.0, n_msu=5,
    msd_w=4.0, msd_l=1.0,
    ms_w=1.0, ms_l=1.0,
)

def fet(name, model, d, g, s, b, w, l, why):
    return dict(kind="fet", name=name, model=model, d=d, g=g, s=s, b=b, w=w, l=l, why=why)

def res(name, p, m, b, w, l, why):
    return dict(kind="res", name=name, p=p, m=m, b=b, w=w, l=l, why=why)

def cap(name, c0, c1, w, l, why):
    return dict(kind="cap", name=name, c0=c0, c1=c1, w=w, l=l, why=why)

def chain(prefix, top, bottom, n, trim, p, why, taps={}):
    out = []
    lengths = [p["r_unit"]] * n + ([trim] if trim > 0 else [])
    nodes = [top] + [taps.get(k, f"{prefix}{k}") for k in range(1, len(lengths))] + [bottom]
    for k, length in enumerate(lengths):
        out.append(res(f"{prefix}{k}", nodes[k], nodes[k + 1], "VSS", p["r_w"], length, why))
    return out

def devices(p=P):
    d = []
    pu = ("sky130_fd_pr__pfet_01v8", p["pu_w"], p["pu_l"])
    nu = ("sky130_fd_pr__nfet_01v8", p["nu_w"], p["nu_l"])
    # NMOS generator
    for k in range(p["n_mp1"]):
        d.append(fet(f"MP1_{k}", pu[0], "VRN", "GPN", "VDD", "VDD", pu[1], pu[2], "master unit, area for ratio match"))
    for k in range(p["n_mp2"]):
        d.append(fet(f"MP2_{k}", pu[0], "D4N", "GPN", "VDD", "VDD", pu[1], pu[2], "1/N slave unit"))
    for k in range(p["n_mp3"]):
        d.append(fet(f"MP3_{k}", pu[0], "GPN", "GPN", "VDD", "VDD", pu[1], pu[2], "gate line diode unit"))
    d.append(fet("M3N", "sky130_fd_pr__nfet_01v8", "GPN", "D4N", "S3N", "VSS", p["m3n_w"], p["m3n_l"], "loop gain stage, low Vdsat"))
    d += chain("R4_", "S3N", "VSS", p["r4_n"], 0, p, "degenerates M3N to hold loop gm down")
    d.append(fet("M4N", "sky130_fd_pr__nfet_01v8", "D4N", "VRN", "VSS", "VSS", p["m4n_w"], p["m4n_l"], "CTAT device, sets i_f"))
    d += chain("R1_", "VRN", "VSS", p["r1_n"], p["r1_trim"], p, "sets NMOS generator current",
                 {p["r1_n"] + 1 - p["r1_tap"]: "VRT"})
    d.append(cap("C1", "D4N", "VSS", p["c1_side"], p["c1_side"], "dominant pole of NMOS loop"))
    # PMOS generator
    for k in range(p["n_mn1"]):
        d.append(fet(f"MN1_{k}", nu[0], "VRP", "GNP", "VSS", "VSS", nu[1], nu[2], "master unit, area for ratio match"))
    for k in range(p["n_mn2"]):
        d.append(fet(f"MN2_{k}", nu[0], "D4P", "GNP", "VSS", "VSS", nu[1], nu[2], "1/N slave unit"))
    for k in range(p["n_mn3"]):
        d.append(fet(f"MN3_{k}", nu[0], "GNP", "GNP", "VSS", "VSS", nu[1], nu[2], "gate line diode unit"))
    d.append(fet("M3P", "sky130_fd_pr__pfet_01v8_lvt", "GNP", "D4P", "VDD", "VDD", p["m3p_w"], p["m3p_l"], "loop gain stage, lvt for headroom"))
    d.append(fet("M4P", "sky130_fd_pr__pfet_01v8_lvt", "D4P", "VRP", "VDD", "VDD", p["m4p_w"], p["m4p_l"], "CTAT device, sets i_f"))
    d += chain("R2_", "VDD", "VRP", p["r2_n"], p["r2_trim"], p, "sets PMOS generator current")
    d.append(cap("C2", "D4P", "VDD", p["c2_side"], p["c2_side"], "dominant pole of PMOS loop"))
    # summing branch
    for k in range(p["n_mp4"]):
        d.append(fet(f"MP4_{k}", pu[0], "VREF", "GPN", "VDD", "VDD", pu[1], pu[2], "alpha_n output unit"))
    for k in range(p["n_mn4"]):
        d.append(fet(f"MN4_{k}", nu[0], "VREF", "GNP", "VSS", "VSS", nu[1], nu[2], "alpha_p output unit"))
    d += chain("R3_", "VREF", "VSS", p["r3_n"], p["r3_trim"], p, "output resistor")
    # bias copy of the summing current
    for k in range(p["n_mp5"]):
        d.append(fet(f"MP5_{k}", pu[0], "BN", "GPN", "VDD", "VDD", pu[1], pu[2], "alpha_n copy for bias at half scale"))
    for k in range(p["n_mn5"]):
        d.append(fet(f"MN5_{k}A", nu[0], "BN", "GNP", f"BNS{k}", "VSS", nu[1], nu[2], "alpha_p copy for bias, series pair is half a unit"))
        d.append(fet(f"MN5_{k}B", nu[0], f"BNS{k}", "GNP", "VSS", "VSS", nu[1], nu[2], "alpha_p copy for bias, series pair is half a unit"))
    d.append(fet("MB", "sky130_fd_pr__nfet_01v8", "BN", "BN", "VSS", "VSS", p["mb_w"], p["mb_l"], "bias diode, low Vdsat"))
    for k in range(2):
        d.append(fet(f"MBR_{k}", "sky130_fd_pr__nfet_01v8", "IBREF", "BN", "VSS", "VSS", p["mb_w"], p["mb_l"], "IBREF sink, twice the diode"))
    for k in range(2):
        d.append(fet(f"MBO_{k}", "sky130_fd_pr__nfet_01v8", "IBOUT", "BN", "VSS", "VSS", p["mb_w"], p["mb_l"], "IBOUT sink, twice the diode"))
    # start-up
    nodes = ["VDD"] + [f"SUP_{k}" for k in range(1, p["n_msu"])] + ["SU"]
    for k in range(p["n_msu"]):
        d.append(fet(f"MSU_{k}", "sky130_fd_pr__pfet_01v8", nodes[k + 1], "VSS", nodes[k], "VDD", p["msu_w"], p["msu_l"],
                     "always-on pull-up, long stack keeps it near 0.1 uA"))
    d.append(fet("MSD1", "sky130_fd_pr__nfet_01v8", "SU", "VRN", "SUX", "VSS", p["msd_w"], p["msd_l"], "release when NMOS generator runs"))
    d.append(fet("MSD2", "sky130_fd_pr__nfet_01v8", "SUX", "GNP", "VSS", "VSS", p["msd_w"], p["msd_l"], "release when PMOS generator runs"))
    d.append(fet("MS1", "sky130_fd_pr__nfet_01v8", "VDD", "SU", "D4N", "VSS", p["ms_w"], p["ms_l"], "lifts D4N, off with Vgs=-D4N"))
    d.append(fet("MS2", "sky130_fd_pr__nfet_01v8", "D4P", "SU", "VRT", "VSS", p["ms_w"], p["ms_l"], "pulls D4P down, source on R1 tap so Vgs<0 when off"))
    return d
