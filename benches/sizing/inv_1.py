#!/usr/bin/env python3
"""Schematic sizing study of alrow__inv_1 at 0.5 V over the five corners."""

import concurrent.futures
import csv
import math
import os
import re
import statistics
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "sizing" / "inv_1"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = os.environ.get("PDK", "sky130A")
MODELS = PDK_ROOT / PDK / "libs.tech" / "combined" / "sky130.lib.spice"

VDD = 0.5
OPTIONS = ".option gmin=1e-18 abstol=1e-16 chgtol=1e-19 vntol=1e-7 reltol=1e-4 method=gear"
WORKERS = 4

# corners: name, library section, temperature, first-pass slew guess
CORNERS = [
    ("tt_025C_0v50", "tt", 25, 100e-9),
    ("ss_n40C_0v50", "ss", -40, 5e-6),
    ("ff_085C_0v50", "ff", 85, 20e-9),
    ("sf_n40C_0v50", "sf", -40, 10e-6),
    ("fs_n40C_0v50", "fs", -40, 10e-6),
]
SLOW = "ss_n40C_0v50"
SKEW = ("sf_n40C_0v50", "fs_n40C_0v50")

NFET_L = (0.15, 0.25, 0.35, 0.5, 0.75, 1.0)
NFET_W = (0.42, 0.65, 1.0, 1.3)
PFET_W = (0.42, 0.65, 1.0, 1.3, 1.65)
PFET_L = 0.15

# The pfet is the weaker device per micron at every corner except fs with
# a short nfet, so a pfet narrower than its nfet only skews VM further.
CANDIDATES = [
    (wn, ln, wp)
    for ln in NFET_L
    for wn in NFET_W
    for wp in PFET_W
    if wp >= wn
]

CHOSEN = (0.42, 0.5, 1.65)
CONTENDERS = [CHOSEN, (0.65, 0.5, 1.65), (0.42, 0.35, 1.65), (1.0, 0.5, 1.65)]

FIXED_LOAD = 10e-15
PASSES = 3
MC_SAMPLES = 200
MC_SEED = 20240501
MC_CORNERS = [("ss_n40C_0v50", "ss_mm", -40), ("sf_n40C_0v50", "sf_mm", -40),
              ("fs_n40C_0v50", "fs_mm", -40)]

LINE = re.compile(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)")
FATAL = re.compile(r"fatal|timestep too small|singular matrix|no convergence",
                   re.IGNORECASE)


class StudyError(Exception):
    pass


def sites(ln):
    extra = max(0.0, ln - 0.5)
    return 3 + math.ceil(extra / 0.46 - 1e-9)


def tag(size):
    wn, ln, wp = size
    return f"n{wn:g}/{ln:g} p{wp:g}/{PFET_L:g}"


def eng(value, unit="s"):
    if value is None:
        return "-"
    scale = [(1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1, "")]
    magnitude = abs(value)
    prefix, factor = "", 1.0
    for step, name in scale:
        if magnitude >= step * 0.9995:
            prefix, factor = name, step
    return f"{value / factor:.3g} {prefix}{unit}"


# deck pieces

def header(title, section, temp, seed=None):
    lines = [
        f"* {title}",
        f".lib {MODELS} {section}",
        OPTIONS,
        ".option klu",
    ]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [
        f".temp {temp}",
        "",
        ".subckt inv a y vpwr vgnd nw=0.42 nl=0.5 pw=1.65",
        "XN y a vgnd vgnd sky130_fd_pr__nfet_01v8_lvt W={nw} L={nl}",
        f"XP y a vpwr vpwr sky130_fd_pr__pfet_01v8 W={{pw}} L={PFET_L}",
        ".ends",
        "",
        f"vdd vpwr 0 {VDD}",
    ]
    return lines


def size_args(size):
    wn, ln, wp = size
    return f"nw={wn} nl={ln} pw={wp}"


class Edge:
    """Input pulse of one testbench: rise, hold, fall, hold."""

    def __init__(self, rise, fall, hold):
        self.rise = rise
        self.fall = fall
        self.hold = hold
        self.delay = 0.02 * hold

    @property
    def rise_mid(self):
        return self.delay + 0.5 * self.rise

    @property
    def fall_start(self):
        return self.delay + self.rise + self.hold

    @property
    def fall_mid(self):
        return self.fall_start + 0.5 * self.fall

    @property
    def stop(self):
        return self.fall_start + self.fall + self.hold

    def source(self, name, node):
        period = 4 * self.stop
        return (f"{name} {node} 0 pulse(0 {VDD} {self.delay:.6e} {self.rise:.6e} "
                f"{self.fall:.6e} {self.hold:.6e} {period:.6e})")


def edge_measures(prefix, node_in, node_out, edge, settle=False):
    lo, hi, mid = 0.1 * VDD, 0.9 * VDD, 0.5 * VDD
    s20, s80 = 0.2 * VDD, 0.8 * VDD
    lines = [
        f"meas tran {prefix}_tphl trig v({node_in}) val={mid} rise=1 targ v({node_out}) val={mid} fall=1",
        f"meas tran {prefix}_tplh trig v({node_in}) val={mid} fall=1 targ v({node_out}) val={mid} rise=1",
        f"meas tran {prefix}_tf trig v({node_out}) val={s80} fall=1 targ v({node_out}) val={s20} fall=1",
        f"meas tran {prefix}_tr trig v({node_out}) val={s20} rise=1 targ v({node_out}) val={s80} rise=1",
        f"meas tran {prefix}_vlow find v({node_out}) at={edge.fall_start:.6e}",
        f"meas tran {prefix}_vhigh find v({node_out}) at={edge.stop:.6e}",
    ]
    if settle:
        lines += [
            f"meas tran {prefix}_sfall when v({node_out})={lo} fall=last",
            f"meas tran {prefix}_srise when v({node_out})={hi} rise=last",
        ]
    return lines


# nominal decks

def nominal_deck(corner, section, temp, edges, ss_edges, final):
    lines = header(f"alrow__inv_1 sizing, {corner}", section, temp)
    control = []

    lines += ["", "* VTC inverters share one swept input", "vvt vt 0 0"]
    for index, size in enumerate(CANDIDATES):
        lines.append(f"xvtc{index} vt vtc{index} vpwr 0 inv {size_args(size)}")

    lines += ["", "* leakage, input low and input high"]
    for index, size in enumerate(CANDIDATES):
        lines += [
            f"vlk0_{index} sup0_{index} 0 {VDD}",
            f"xlk0_{index} 0 q0_{index} sup0_{index} 0 inv {size_args(size)}",
            f"vlk1_{index} sup1_{index} 0 {VDD}",
            f"xlk1_{index} vpwr q1_{index} sup1_{index} 0 inv {size_args(size)}",
        ]

    for index, size in enumerate(CANDIDATES):
        edge = edges[index]
        args = size_args(size)
        lines += [
            "",
            f"* candidate {index} {tag(size)}",
            edge.source(f"vin{index}", f"a{index}"),
            f"xdut{index} a{index} y{index} vpwr 0 inv {args}",
        ]
        lines += [f"xld{index}_{j} y{index} fo{index}_{j} vpwr 0 inv {args}" for j in range(4)]
        lines += [
            f"xcap{index} a{index} z{index} vpwr 0 inv {args}",
            f"cfix{index} z{index} 0 {FIXED_LOAD:.3e}",
        ]
        control += edge_measures(f"c{index}", f"a{index}", f"y{index}", edge, settle=True)
        control += edge_measures(f"k{index}", f"a{index}", f"z{index}", edge)
        if final:
            control += [
                f"meas tran c{index}_qr integ i(vin{index}) from={edge.delay:.6e} to={edge.fall_start:.6e}",
                f"meas tran c{index}_qf integ i(vin{index}) from={edge.fall_start:.6e} to={edge.stop:.6e}",
            ]
        if ss_edges is not None:
            skew = ss_edges[index]
            lines += [skew.source(f"vsp{index}", f"sa{index}"),
                      f"xsp{index} sa{index} sy{index} vpwr 0 inv {args}"]
            lines += [f"xspl{index}_{j} sy{index} sfo{index}_{j} vpwr 0 inv {args}"
                      for j in range(4)]
            control += edge_measures(f"s{index}", f"sa{index}", f"sy{index}", skew)

    stop = max([e.stop for e in edges] + [e.stop for e in (ss_edges or [])])
    head = ["op"]
    for index in range(len(CANDIDATES)):
        head += [f"let lk0_{index} = -i(vlk0_{index})", f"print lk0_{index}",
                 f"let lk1_{index} = -i(vlk1_{index})", f"print lk1_{index}"]
    head += [
        f"dc vvt 0 {VDD} 0.5m",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata " + str(OUT / f"{corner}_vtc.txt") + " "
        + " ".join(f"v(vtc{index})" for index in range(len(CANDIDATES))),
        f"tran {stop / 4000:.4e} {stop:.6e}",
    ]
    lines += ["", ".control", *head, *control, ".endc", ".end", ""]
    return "\n".join(lines)


# running

def run_deck(name, text):
    deck = OUT / f"{name}.sp"
    log = OUT / f"{name}.log"
    deck.write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=OUT, env=env,
                                stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if result.returncode != 0:
        raise StudyError(f"ngspice failed on {deck} (exit {result.returncode}), see {log}")
    for line in output.splitlines():
        if FATAL.search(line):
            raise StudyError(f"ngspice reported '{line.strip()}' on {deck}, see {log}")
    values = {}
    for line in output.splitlines():
        match = LINE.match(line.strip())
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def need(values, key, where):
    if key not in values:
        raise StudyError(f"measurement {key} missing in {where}")
    return values[key]


def run_all(jobs):
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(run_deck, name, text) for name, text in jobs}
        return {name: future.result() for name, future in futures.items()}


def read_vtc(path, count):
    rows = []
    for line in path.read_text().splitlines()[1:]:
        fields = line.split()
        if len(fields) == count + 1:
            rows.append([float(x) for x in fields])
    if len(rows) < 100:
        raise StudyError(f"VTC file {path} is short or missing")
    vin = [row[0] for row in rows]
    return vin, [[row[k + 1] for row in rows] for k in range(count)]


def vtc_figures(vin, vout):
    vm = None
    for i in range(1, len(vin)):
        d0, d1 = vout[i - 1] - vin[i - 1], vout[i] - vin[i]
        if d0 > 0 >= d1:
            vm = vin[i - 1] + (vin[i] - vin[i - 1]) * d0 / (d0 - d1)
            break
    gain = []
    for i in range(1, len(vin) - 1):
        gain.append((vout[i + 1] - vout[i - 1]) / (vin[i + 1] - vin[i - 1]))
    steep = [i + 1 for i, g in enumerate(gain) if g <= -1.0]
    if vm is None or not steep:
        return None
    vil, vih = vin[steep[0]], vin[steep[-1]]
    voh, vol = vout[steep[0]], vout[steep[-1]]
    return {"vm": vm, "vil": vil, "vih": vih, "voh": voh, "vol": vol,
            "nml": vil - vol, "nmh": voh - vih,
            "gain": -min(gain)}


# nominal study

def edge_result(values, prefix, edge, where):
    result = {key: need(values, f"{prefix}_{key}", where)
              for key in ("tphl", "tplh", "tf", "tr", "vlow", "vhigh")}
    result["settled"] = result["vlow"] < 0.1 * VDD and result["vhigh"] > 0.9 * VDD
    if f"{prefix}_sfall" in values and f"{prefix}_srise" in values:
        result["settle_fall"] = values[f"{prefix}_sfall"] - edge.rise_mid
        result["settle_rise"] = values[f"{prefix}_srise"] - edge.fall_mid
    return result


def next_edges(previous, results):
    edges = []
    for edge, result in zip(previous, results):
        rise = result["tr"] / 0.6
        fall = result["tf"] / 0.6
        slowest = max(result["settle_fall"], result["settle_rise"], rise, fall)
        edges.append(Edge(rise, fall, max(8 * slowest, 2 * (rise + fall))))
    return edges


def nominal_study():
    edges = {}
    for corner, _, _, guess in CORNERS:
        edges[corner] = [Edge(guess / 0.6, guess / 0.6, 200 * guess) for _ in CANDIDATES]

    results = {}
    for number in range(1, PASSES + 1):
        final = number == PASSES
        jobs = []
        for corner, section, temp, _ in CORNERS:
            skew = edges[SLOW] if final and corner in SKEW else None
            jobs.append((f"{corner}_pass{number}",
                         nominal_deck(corner, section, temp, edges[corner], skew, final)))
        started = time.monotonic()
        values = run_all(jobs)
        print(f"pass {number}: {len(jobs)} decks in {time.monotonic() - started:.0f} s",
              file=sys.stderr)

        for corner, _, _, _ in CORNERS:
            where = f"{corner} pass {number}"
            data = values[f"{corner}_pass{number}"]
            rows = []
            for index, size in enumerate(CANDIDATES):
                edge = edges[corner][index]
                row = edge_result(data, f"c{index}", edge, where)
                if not row["settled"]:
                    raise StudyError(f"{tag(size)} did not settle within its window in {where}")
                row["fixed"] = edge_result(data, f"k{index}", edge, where)
                row["slew_in_rise"] = edge.rise * 0.6
                row["slew_in_fall"] = edge.fall * 0.6
                if final:
                    row["leak0"] = need(data, f"lk0_{index}", where)
                    row["leak1"] = need(data, f"lk1_{index}", where)
                    charge = -need(data, f"c{index}_qr", where) + need(data, f"c{index}_qf", where)
                    row["cin"] = charge / (2 * VDD)
                    if corner in SKEW:
                        row["ss_point"] = edge_result(data, f"s{index}", edges[SLOW][index], where)
                rows.append(row)
            results[corner] = rows

        if not final:
            for corner, _, _, _ in CORNERS:
                edges[corner] = next_edges(edges[corner], results[corner])

    for corner, _, _, _ in CORNERS:
        vin, curves = read_vtc(OUT / f"{corner}_vtc.txt", len(CANDIDATES))
        for index, curve in enumerate(curves):
            figures = vtc_figures(vin, curve)
            if figures is None:
                raise StudyError(f"no VM or unity-gain points for {tag(CANDIDATES[index])} at {corner}")
            results[corner][index].update(figures)
    return results, edges


# mismatch

def mismatch_deck(corner, section, temp, size, edge, samples):
    lines = header(f"alrow__inv_1 mismatch, {corner}, {tag(size)}", section, temp, seed=MC_SEED)
    args = size_args(size)
    lines += ["", edge.source("vin", "a")]
    control = []
    for index in range(samples):
        lines.append(f"xdut{index} a y{index} vpwr 0 inv {args}")
        lines += [f"xld{index}_{j} y{index} fo{index}_{j} vpwr 0 inv {args}" for j in range(4)]
        control += edge_measures(f"m{index}", "a", f"y{index}", edge, settle=True)
    head = [
        f"dc vin 0 {VDD} 0.5m",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {OUT / (deck_name(corner, size) + '_vtc.txt')} "
        + " ".join(f"v(y{index})" for index in range(samples)),
        f"tran {edge.stop / 4000:.4e} {edge.stop:.6e}",
    ]
    lines += ["", ".control", *head, *control, ".endc", ".end", ""]
    return "\n".join(lines)


def deck_name(corner, size):
    wn, ln, wp = size
    return f"mc_{corner}_n{wn:g}_{ln:g}_p{wp:g}".replace(".", "p")


def mismatch_study(edges):
    jobs, plan = [], []
    for corner, section, temp in MC_CORNERS:
        sizes = CONTENDERS if corner == SLOW else [CHOSEN]
        for size in sizes:
            nominal = edges[corner][CANDIDATES.index(size)]
            # Mismatch can slow a sample several times over, so the hold is
            # stretched well past the nominal one.
            edge = Edge(nominal.rise, nominal.fall, 6 * nominal.hold)
            name = deck_name(corner, size)
            jobs.append((name, mismatch_deck(corner, section, temp, size, edge, MC_SAMPLES)))
            plan.append((name, corner, size, edge))
    started = time.monotonic()
    values = run_all(jobs)
    print(f"mismatch: {len(jobs)} decks in {time.monotonic() - started:.0f} s", file=sys.stderr)

    summary = {}
    for name, corner, size, edge in plan:
        data = values[name]
        samples = [edge_result(data, f"m{index}", edge, name) for index in range(MC_SAMPLES)]
        vin, curves = read_vtc(OUT / f"{name}_vtc.txt", MC_SAMPLES)
        figures = [vtc_figures(vin, curve) for curve in curves]
        if any(f is None for f in figures):
            raise StudyError(f"a sample in {name} has no VM or unity-gain points")
        summary[(corner, size)] = {"samples": samples, "vtc": figures, "edge": edge}
    return summary


def spread(values):
    logs = [math.log(v) for v in values]
    return {
        "median": statistics.median(values),
        "min": min(values),
        "max": max(values),
        "sigma_ln": statistics.stdev(logs),
        "mean": statistics.fmean(values),
    }


# reports

def table(title, head, rows):
    widths = [max(len(str(x)) for x in column) for column in zip(head, *rows)]
    print(f"\n{title}")
    print("  ".join(str(h).ljust(w) for h, w in zip(head, widths)))
    print("  ".join("-" * w for w in widths))
    for row in rows:
        print("  ".join(str(x).ljust(w) for x, w in zip(row, widths)))


def write_csv(results):
    path = OUT / "candidates.csv"
    keys = ["tphl", "tplh", "tf", "tr", "slew_in_rise", "slew_in_fall", "settle_fall",
            "settle_rise", "leak0", "leak1", "cin", "vm", "nml", "nmh", "gain"]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "nfet_w", "nfet_l", "pfet_w", "sites", *keys,
                         "fixed_tphl", "fixed_tplh", "ss_point_tphl", "ss_point_tplh"])
        for corner, _, _, _ in CORNERS:
            for size, row in zip(CANDIDATES, results[corner]):
                extra = [row["fixed"]["tphl"], row["fixed"]["tplh"]]
                if "ss_point" in row:
                    extra += [row["ss_point"]["tphl"], row["ss_point"]["tplh"]]
                else:
                    extra += ["", ""]
                writer.writerow([corner, *size, sites(size[1]), *[row[k] for k in keys], *extra])
    return path


def report(results, mismatch):
    ss = results[SLOW]
    tt = results["tt_025C_0v50"]
    sf = results["sf_n40C_0v50"]
    fs = results["fs_n40C_0v50"]
    ff = results["ff_085C_0v50"]

    shown = [size for size in CANDIDATES
             if (size[0], size[2]) in ((0.42, 1.65), (0.42, 0.65), (1.0, 1.65))
             or size in CONTENDERS]
    rows = []
    for size in shown:
        k = CANDIDATES.index(size)
        worst_ratio = max(sf[k]["ss_point"]["tplh"] / ss[k]["tplh"],
                          fs[k]["ss_point"]["tphl"] / ss[k]["tphl"])
        rows.append([
            f"{size[0]:g}", f"{size[1]:g}", f"{size[2]:g}", sites(size[1]),
            eng(tt[k]["tphl"]), eng(tt[k]["tplh"]),
            eng(ss[k]["tphl"]), eng(ss[k]["tplh"]),
            eng(ss[k]["fixed"]["tplh"]),
            f"{min(r[k]['vm'] for r in results.values()) * 1e3:.0f}-"
            f"{max(r[k]['vm'] for r in results.values()) * 1e3:.0f}",
            f"{min(min(r[k]['nml'], r[k]['nmh']) for r in results.values()) * 1e3:.0f}",
            eng(ff[k]["leak0"], "A"), eng(ff[k]["leak1"], "A"),
            eng(tt[k]["cin"], "F"),
            f"{worst_ratio:.2f}",
        ])
    table("candidates (FO4, ramp = own output slew; fixed = 10 fF load)",
          ["nW", "nL", "pW", "sites", "tt tpHL", "tt tpLH", "ss tpHL", "ss tpLH",
           "ss tpLH fixed", "VM mV (5 corners)", "min NM mV", "ff leak A=0",
           "ff leak A=1", "tt Cin", "worst skew/ss"], rows)

    k = CANDIDATES.index(CHOSEN)
    rows = []
    for corner, _, _, _ in CORNERS:
        r = results[corner][k]
        rows.append([corner, eng(r["slew_in_rise"]), eng(r["slew_in_fall"]),
                     eng(r["tplh"]), eng(r["tphl"]), eng(r["tr"]), eng(r["tf"]),
                     eng(r["leak0"], "A"), eng(r["leak1"], "A"), eng(r["cin"], "F"),
                     f"{r['vm'] * 1e3:.0f}", f"{r['nml'] * 1e3:.0f}", f"{r['nmh'] * 1e3:.0f}",
                     f"{r['gain']:.1f}"])
    table(f"chosen {tag(CHOSEN)} at the table point (FO4, input ramp = own output slew)",
          ["corner", "in rise", "in fall", "tpLH", "tpHL", "out rise", "out fall",
           "leak A=0", "leak A=1", "Cin", "VM mV", "NML mV", "NMH mV", "peak gain"], rows)

    rows = []
    for size in CONTENDERS:
        k = CANDIDATES.index(size)
        for corner in SKEW:
            point = results[corner][k]["ss_point"]
            rows.append([tag(size), corner,
                         eng(point["tplh"]), f"{point['tplh'] / ss[k]['tplh']:.2f}",
                         eng(point["tphl"]), f"{point['tphl'] / ss[k]['tphl']:.2f}"])
    table("skew corners against ss at the ss table point (same ramps, FO4)",
          ["sizing", "corner", "tpLH", "tpLH / ss", "tpHL", "tpHL / ss"], rows)

    rows = []
    for (corner, size), entry in mismatch.items():
        samples, vtc = entry["samples"], entry["vtc"]
        fall = spread([s["tphl"] for s in samples])
        rise = spread([s["tplh"] for s in samples])
        settle = max(max(s["settle_fall"], s["settle_rise"]) for s in samples)
        unsettled = sum(1 for s in samples if not s["settled"])
        rows.append([
            corner, tag(size), len(samples),
            eng(fall["median"]), f"{fall['sigma_ln']:.2f}", eng(fall["max"]),
            eng(rise["median"]), f"{rise['sigma_ln']:.2f}", eng(rise["max"]),
            f"{min(v['vm'] for v in vtc) * 1e3:.0f}-{max(v['vm'] for v in vtc) * 1e3:.0f}",
            f"{min(v['nml'] for v in vtc) * 1e3:.0f}", f"{min(v['nmh'] for v in vtc) * 1e3:.0f}",
            eng(settle), eng(entry["edge"].hold), unsettled,
        ])
    table(f"mismatch, seed {MC_SEED}, FO4 copies in one deck per row",
          ["corner", "sizing", "n", "tpHL med", "sd ln", "tpHL max", "tpLH med", "sd ln",
           "tpLH max", "VM mV", "min NML", "min NMH", "worst settle", "hold", "unsettled"],
          rows)


def main():
    if not MODELS.is_file():
        raise StudyError(f"kit models not found at {MODELS}")
    OUT.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    results, edges = nominal_study()
    mismatch = mismatch_study(edges)
    path = write_csv(results)
    report(results, mismatch)
    print(f"\nevery candidate at every corner: {path}")
    print(f"run time {time.monotonic() - started:.0f} s")

    failed = [(corner, size) for (corner, size), entry in mismatch.items()
              if any(not s["settled"] for s in entry["samples"])]
    if failed:
        raise StudyError("samples that never settled: "
                         + ", ".join(f"{c} {tag(s)}" for c, s in failed))


if __name__ == "__main__":
    try:
        main()
    except StudyError as error:
        print(f"inv_1 sizing: {error}", file=sys.stderr)
        sys.exit(1)
