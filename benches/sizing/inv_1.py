#!/usr/bin/env python3
"""Schematic sizing study of alrow__inv_1 at 0.5 V over the five corners."""

import csv
import math
import statistics
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import SKEW, SLOW, VDD, BenchError, deck_head, eng, preflight, run_decks, table  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "sizing" / "inv_1"
WORKERS = 4

# first-pass slew and hold of each corner
CORNERS = {
    "tt_025C_0v50": (50e-9, 10e-6),
    "ss_n40C_0v50": (5e-6, 500e-6),
    "ff_085C_0v50": (5e-9, 2e-6),
    "sf_n40C_0v50": (10e-6, 1e-3),
    "fs_n40C_0v50": (300e-9, 300e-6),
}

NFET_L = (0.15, 0.25, 0.35, 0.5, 0.75, 1.0)
NFET_W = (0.42, 0.65, 1.0, 1.3)
PFET_W = (0.42, 0.65, 1.0, 1.3, 1.65)
PFET_L = 0.15

# Source and drain are one contacted diffusion each, 0.29 um long.
DIFFUSION = 0.29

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
CONTENDERS = [CHOSEN, (0.65, 0.5, 1.65), (0.42, 0.35, 1.65)]

# rows of the printed candidate table: (nfet W, pfet W) at every length
SHOWN = ((0.42, 0.65), (0.42, 1.65), (1.0, 1.65))

PASSES = 3
MC_SAMPLES = 100
MC_SEED = 4177
MC_CORNERS = ["ss_n40C_0v50", "sf_n40C_0v50", "fs_n40C_0v50"]

# mismatch slope of the threshold in the kit's models, mV um
MISMATCH_N = 5.456
MISMATCH_P = 5.856


class StudyError(BenchError):
    pass


def sites(ln):
    extra = max(0.0, ln - 0.5)
    return 3 + math.ceil(extra / 0.46 - 1e-9)


def sigma_vt(size):
    wn, ln, wp = size
    return MISMATCH_N / math.sqrt(wn * ln), MISMATCH_P / math.sqrt(wp * PFET_L)


def tag(size):
    wn, ln, wp = size
    return f"n{wn:g}/{ln:g} p{wp:g}/{PFET_L:g}"


# deck pieces

def diffusion(width):
    return (f"ad={{{DIFFUSION}*{width}}} as={{{DIFFUSION}*{width}}} "
            f"pd={{2*({width}+{DIFFUSION})}} ps={{2*({width}+{DIFFUSION})}}")


def header(title, corner, mismatch=False, seed=None):
    lines = deck_head(title, corner, mismatch, seed)
    lines += [
        "",
        ".subckt inv a y vpwr vgnd nw=0.42 nl=0.5 pw=1.65",
        "XN y a vgnd vgnd sky130_fd_pr__nfet_01v8_lvt W={nw} L={nl} " + diffusion("nw"),
        f"XP y a vpwr vpwr sky130_fd_pr__pfet_01v8 W={{pw}} L={PFET_L} " + diffusion("pw"),
        ".ends",
        "",
        f"vdd vpwr 0 {VDD}",
    ]
    return lines


def size_args(size):
    wn, ln, wp = size
    return f"nw={wn} nl={ln} pw={wp}"


class Edge:
    """Input of one testbench: a rising ramp at start, a falling one at fall_start."""

    def __init__(self, rise, fall, start, fall_start, stop):
        if fall_start - start <= rise or stop - fall_start <= fall:
            raise StudyError("input ramp longer than its hold")
        self.rise = rise
        self.fall = fall
        self.start = start
        self.fall_start = fall_start
        self.stop = stop

    @property
    def rise_mid(self):
        return self.start + 0.5 * self.rise

    @property
    def fall_mid(self):
        return self.fall_start + 0.5 * self.fall

    @property
    def hold(self):
        return self.fall_start - self.start

    def source(self, name, node):
        points = [(0, 0), (self.start, 0), (self.start + self.rise, VDD),
                  (self.fall_start, VDD), (self.fall_start + self.fall, 0)]
        return f"{name} {node} 0 pwl(" + " ".join(f"{t:.9e} {v}" for t, v in points) + ")"


def schedule(ramps, hold):
    # Ramp ends are put on a grid of 1e-5 of the hold, because ends that
    # differ only by rounding make ngspice stop with a timestep too small.
    grid = 1e-5 * hold
    start = 1000 * grid
    fall_start = start + hold
    stop = fall_start + hold

    def snap(value):
        return max(1, round(value / grid)) * grid

    return [Edge(snap(rise), snap(fall), start, fall_start, stop) for rise, fall in ramps]


def edge_measures(prefix, node_in, node_out, edge):
    mid, low, high = 0.5 * VDD, 0.1 * VDD, 0.9 * VDD
    s20, s80 = 0.2 * VDD, 0.8 * VDD
    return [
        f"meas tran {prefix}_tphl trig v({node_in}) val={mid} rise=1 targ v({node_out}) val={mid} fall=1",
        f"meas tran {prefix}_tplh trig v({node_in}) val={mid} fall=1 targ v({node_out}) val={mid} rise=1",
        f"meas tran {prefix}_tf trig v({node_out}) val={s80} fall=1 targ v({node_out}) val={s20} fall=1",
        f"meas tran {prefix}_tr trig v({node_out}) val={s20} rise=1 targ v({node_out}) val={s80} rise=1",
        f"meas tran {prefix}_vlow find v({node_out}) at={edge.fall_start:.9e}",
        f"meas tran {prefix}_vhigh find v({node_out}) at={edge.stop:.9e}",
        f"meas tran {prefix}_sfall when v({node_out})={low} fall=last",
        f"meas tran {prefix}_srise when v({node_out})={high} rise=last",
    ]


def fo4(prefix, node_in, node_out, size):
    args = size_args(size)
    lines = [f"x{prefix} {node_in} {node_out} vpwr 0 inv {args}"]
    lines += [f"x{prefix}_ld{j} {node_out} {prefix}_fo{j} vpwr 0 inv {args}" for j in range(4)]
    return lines


def transient(edges):
    # Run a little past the last sample point so that "at=stop" is inside.
    stop = 1.002 * max(edge.stop for edge in edges)
    return f"tran {stop / 1000:.4e} {stop:.6e}"


def vtc_lines(source, nodes, path):
    return [
        f"dc {source} 0 {VDD} 0.5m",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {path} " + " ".join(f"v({node})" for node in nodes),
    ]


# decks

def nominal_deck(name, corner, edges, ss_edges, final):
    """One deck per corner and nfet length; edges maps candidate index to its input."""
    lines = header(f"alrow__inv_1 sizing, {corner}", corner)
    control = []

    # Static benches only go into the last pass, because every device in
    # the deck is evaluated at every time point of the transient.
    if final:
        lines += ["", "* VTC, one swept input", "vvt vt 0 0"]
        for index in edges:
            lines.append(f"xvtc{index} vt vtc{index} vpwr 0 inv {size_args(CANDIDATES[index])}")

        lines += ["", "* leakage, A low and A high"]
        for index in edges:
            args = size_args(CANDIDATES[index])
            lines += [
                f"vlk0_{index} sup0_{index} 0 {VDD}",
                f"xlk0_{index} 0 q0_{index} sup0_{index} 0 inv {args}",
                f"vlk1_{index} sup1_{index} 0 {VDD}",
                f"xlk1_{index} vpwr q1_{index} sup1_{index} 0 inv {args}",
            ]

    for index, edge in edges.items():
        size = CANDIDATES[index]
        lines += ["", f"* candidate {index} {tag(size)}", edge.source(f"vin{index}", f"a{index}")]
        lines += fo4(f"dut{index}", f"a{index}", f"y{index}", size)
        control += edge_measures(f"c{index}", f"a{index}", f"y{index}", edge)
        if final:
            control += [
                f"meas tran c{index}_qr integ i(vin{index}) from={edge.start:.9e} to={edge.fall_start:.9e}",
                f"meas tran c{index}_qf integ i(vin{index}) from={edge.fall_start:.9e} to={edge.stop:.9e}",
            ]
        if ss_edges is not None:
            lines.append(ss_edges[index].source(f"vsp{index}", f"sa{index}"))
            lines += fo4(f"sp{index}", f"sa{index}", f"sy{index}", size)
            control += edge_measures(f"s{index}", f"sa{index}", f"sy{index}", ss_edges[index])

    head = []
    if final:
        head.append("op")
        for index in edges:
            head += [f"let lk0_{index} = -i(vlk0_{index})", f"print lk0_{index}",
                     f"let lk1_{index} = -i(vlk1_{index})", f"print lk1_{index}"]
        head += vtc_lines("vvt", [f"vtc{index}" for index in edges], f"{name}_vtc.txt")
    head.append(transient(list(edges.values()) + list((ss_edges or {}).values())))
    lines += ["", ".control", *head, *control, ".endc", ".end", ""]
    return "\n".join(lines)


def mismatch_deck(name, corner, size, edge):
    lines = header(f"alrow__inv_1 mismatch, {corner}, {tag(size)}", corner, mismatch=True, seed=MC_SEED)
    lines += ["", edge.source("vin", "a")]
    control = []
    for index in range(MC_SAMPLES):
        lines += fo4(f"dut{index}", "a", f"y{index}", size)
        control += edge_measures(f"m{index}", "a", f"y{index}", edge)
    head = vtc_lines("vin", [f"y{index}" for index in range(MC_SAMPLES)], f"{name}_vtc.txt")
    head.append(transient([edge]))
    lines += ["", ".control", *head, *control, ".endc", ".end", ""]
    return "\n".join(lines)


def probe_deck(corner):
    lines = deck_head(f"pfet on-current per micron, {corner}", corner, klu=False)
    lines.append(f"vs s 0 {VDD}")
    control = ["op"]
    for index, width in enumerate(PFET_W):
        lines += [
            f"vd{index} d{index} 0 0",
            f"XP{index} d{index} 0 s s sky130_fd_pr__pfet_01v8 W={width} L={PFET_L}",
        ]
        control += [f"let ip{index} = i(vd{index}) / {width}", f"print ip{index}"]
    lines += ["", ".control", *control, ".endc", ".end", ""]
    return "\n".join(lines)


# measurements

def edge_result(values, prefix, edge):
    result = {key: values.value(f"{prefix}_{key}") for key in ("tphl", "tplh", "tf", "tr", "vlow", "vhigh")}
    result["settled"] = result["vlow"] < 0.1 * VDD and result["vhigh"] > 0.9 * VDD
    result["settle_fall"] = values.value(f"{prefix}_sfall") - edge.rise_mid
    result["settle_rise"] = values.value(f"{prefix}_srise") - edge.fall_mid
    return result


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
    """VM where Vout = Vin, noise margins between the unity-gain points."""
    vm = None
    for i in range(1, len(vin)):
        d0, d1 = vout[i - 1] - vin[i - 1], vout[i] - vin[i]
        if d0 > 0 >= d1:
            vm = vin[i - 1] + (vin[i] - vin[i - 1]) * d0 / (d0 - d1)
            break
    gain = [(vout[i + 1] - vout[i - 1]) / (vin[i + 1] - vin[i - 1])
            for i in range(1, len(vin) - 1)]
    steep = [i + 1 for i, g in enumerate(gain) if g <= -1.0]
    if vm is None or not steep:
        return None
    vil, vih = vin[steep[0]], vin[steep[-1]]
    voh, vol = vout[steep[0]], vout[steep[-1]]
    return {"vm": vm, "nml": vil - vol, "nmh": voh - vih, "gain": -min(gain)}


def fixed_point(history):
    """Input slews equal to the output slews they cause.

    The output fall slew depends on the input rise slew and the output rise
    slew on the input fall slew. Each is taken as a power law through the
    last two passes. Plain feedback of each output slew as the next input
    left the fs ramps 60% off after three passes.
    """
    in_rise, in_fall, out_rise, out_fall = history[-1]
    if len(history) < 2:
        return out_rise, out_fall

    def slope(x0, x1, y0, y1):
        dx = math.log(x1) - math.log(x0)
        if abs(dx) < 1e-3:
            return 0.0
        return min(0.9, max(0.0, (math.log(y1) - math.log(y0)) / dx))

    before = history[-2]
    fall_slope = slope(before[0], in_rise, before[3], out_fall)
    rise_slope = slope(before[1], in_fall, before[2], out_rise)
    fall_base = math.log(out_fall) - fall_slope * math.log(in_rise)
    rise_base = math.log(out_rise) - rise_slope * math.log(in_fall)
    log_rise = (rise_base + rise_slope * fall_base) / (1 - rise_slope * fall_slope)
    log_fall = fall_base + fall_slope * log_rise
    return math.exp(log_rise), math.exp(log_fall)


# studies

def nominal_study():
    groups = {length: [i for i, size in enumerate(CANDIDATES) if size[1] == length]
              for length in NFET_L}
    ramps, holds, history = {}, {}, {}
    for corner, (guess, hold) in CORNERS.items():
        ramps[corner] = [(guess / 0.6, guess / 0.6) for _ in CANDIDATES]
        history[corner] = [[] for _ in CANDIDATES]
        for length in NFET_L:
            holds[corner, length] = hold

    results = {corner: [None] * len(CANDIDATES) for corner in CORNERS}
    edges = {corner: {} for corner in CORNERS}
    ss_edges = {corner: {} for corner in SKEW}
    for number in range(1, PASSES + 1):
        final = number == PASSES
        jobs, decks = [], []
        for corner in CORNERS:
            for length, members in groups.items():
                hold = holds[corner, length]
                skew = None
                if final and corner in SKEW:
                    hold = max(hold, holds[SLOW, length])
                    skew = dict(zip(members, schedule([ramps[SLOW][i] for i in members], hold)))
                    ss_edges[corner].update(skew)
                own = dict(zip(members, schedule([ramps[corner][i] for i in members], hold)))
                edges[corner].update(own)
                name = f"{corner}_l{length:g}_pass{number}".replace(".", "p")
                jobs.append((name, nominal_deck(name, corner, own, skew, final)))
                decks.append((name, corner, length, members))

        started = time.monotonic()
        runs = run_decks(OUT / "runs", jobs, WORKERS)
        print(f"pass {number}: {len(jobs)} decks in {time.monotonic() - started:.0f} s",
              file=sys.stderr)

        for name, corner, length, members in decks:
            data = runs[name].measurements()
            longest = 0.0
            for index in members:
                size = CANDIDATES[index]
                edge = edges[corner][index]
                row = edge_result(data, f"c{index}", edge)
                if not row["settled"]:
                    raise StudyError(f"{tag(size)} did not settle within its hold in {name}")
                row["slew_in_rise"] = edge.rise * 0.6
                row["slew_in_fall"] = edge.fall * 0.6
                row["residual"] = max(abs(row["tr"] / row["slew_in_rise"] - 1),
                                      abs(row["tf"] / row["slew_in_fall"] - 1))
                if final:
                    row["leak0"] = data.value(f"lk0_{index}")
                    row["leak1"] = data.value(f"lk1_{index}")
                    charge = -data.value(f"c{index}_qr") + data.value(f"c{index}_qf")
                    row["cin"] = charge / (2 * VDD)
                    if corner in SKEW:
                        point = edge_result(data, f"s{index}", ss_edges[corner][index])
                        if not point["settled"]:
                            raise StudyError(f"{tag(size)} on the ss ramps did not settle in {name}")
                        row["ss_point"] = point
                else:
                    history[corner][index].append(
                        (row["slew_in_rise"], row["slew_in_fall"], row["tr"], row["tf"]))
                    rise, fall = fixed_point(history[corner][index])
                    ramps[corner][index] = (rise / 0.6, fall / 0.6)
                    longest = max(longest, rise / 0.6 + row["settle_fall"],
                                  fall / 0.6 + row["settle_rise"])
                results[corner][index] = row
            if not final:
                holds[corner, length] = 3 * longest

    for name, corner, length, members in decks:
        vin, curves = read_vtc(runs[name].file(f"{name}_vtc.txt"), len(members))
        for index, curve in zip(members, curves):
            figures = vtc_figures(vin, curve)
            if figures is None:
                raise StudyError(f"no VM or unity-gain points for {tag(CANDIDATES[index])} in {name}")
            results[corner][index].update(figures)
    return results, edges


def deck_name(corner, size):
    wn, ln, wp = size
    return f"mc_{corner}_n{wn:g}_{ln:g}_p{wp:g}".replace(".", "p")


def mismatch_and_probe(edges):
    jobs, plan = [], []
    for corner in MC_CORNERS:
        for size in (CONTENDERS if corner == SLOW else [CHOSEN]):
            nominal = edges[corner][CANDIDATES.index(size)]
            # Mismatch can slow a sample several times over, so the hold is
            # four times the nominal one.
            edge = schedule([(nominal.rise, nominal.fall)], 4 * nominal.hold)[0]
            name = deck_name(corner, size)
            jobs.append((name, mismatch_deck(name, corner, size, edge)))
            plan.append((name, corner, size, edge))
    probes = [corner for corner in CORNERS if corner in (SLOW, "sf_n40C_0v50")]
    jobs += [(f"probe_{corner}", probe_deck(corner)) for corner in probes]

    started = time.monotonic()
    runs = run_decks(OUT / "runs", jobs, WORKERS)
    print(f"mismatch and probe: {len(jobs)} decks in {time.monotonic() - started:.0f} s",
          file=sys.stderr)

    mismatch = {}
    for name, corner, size, edge in plan:
        data = runs[name].measurements()
        samples = [edge_result(data, f"m{index}", edge) for index in range(MC_SAMPLES)]
        vin, curves = read_vtc(runs[name].file(f"{name}_vtc.txt"), MC_SAMPLES)
        figures = [vtc_figures(vin, curve) for curve in curves]
        if any(f is None for f in figures):
            raise StudyError(f"a sample in {name} has no VM or unity-gain points")
        mismatch[corner, size] = {"samples": samples, "vtc": figures, "edge": edge}

    probe = {}
    for corner in probes:
        data = runs[f"probe_{corner}"].measurements()
        probe[corner] = [data.value(f"ip{index}") for index in range(len(PFET_W))]
    return mismatch, probe


# reports

def write_csv(results):
    path = OUT / "candidates.csv"
    keys = ["tphl", "tplh", "tf", "tr", "slew_in_rise", "slew_in_fall", "residual",
            "settle_fall", "settle_rise", "leak0", "leak1", "cin", "vm", "nml", "nmh", "gain"]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "nfet_w", "nfet_l", "pfet_w", "sites", *keys,
                         "ss_point_tphl", "ss_point_tplh"])
        for corner in CORNERS:
            for size, row in zip(CANDIDATES, results[corner]):
                point = row.get("ss_point")
                extra = [point["tphl"], point["tplh"]] if point else ["", ""]
                writer.writerow([corner, *size, sites(size[1]), *[row[k] for k in keys], *extra])
    return path


def skew_ratios(results, index):
    ss = results[SLOW][index]
    rise = results["sf_n40C_0v50"][index]["ss_point"]["tplh"] / ss["tplh"]
    fall = results["fs_n40C_0v50"][index]["ss_point"]["tphl"] / ss["tphl"]
    return rise, fall


def report(results, mismatch, probe):
    tt, ss, ff = results["tt_025C_0v50"], results[SLOW], results["ff_085C_0v50"]

    rows = []
    for index, size in enumerate(CANDIDATES):
        if (size[0], size[2]) not in SHOWN and size not in CONTENDERS:
            continue
        rise, fall = skew_ratios(results, index)
        sigma_n, sigma_p = sigma_vt(size)
        corners = [results[corner][index] for corner in CORNERS]
        rows.append([
            f"{size[0]:g}", f"{size[1]:g}", f"{size[2]:g}", sites(size[1]),
            eng(tt[index]["tphl"]), eng(tt[index]["tplh"]),
            eng(ss[index]["tphl"]), eng(ss[index]["tplh"]),
            f"{rise:.2f}", f"{fall:.2f}",
            f"{min(r['vm'] for r in corners) * 1e3:.0f}-{max(r['vm'] for r in corners) * 1e3:.0f}",
            f"{min(min(r['nml'], r['nmh']) for r in corners) * 1e3:.0f}",
            f"{sigma_n:.1f}/{sigma_p:.1f}",
            eng(ff[index]["leak0"], "A"), eng(ff[index]["leak1"], "A"),
            eng(tt[index]["cin"], "F"),
        ])
    table("candidates at the table point (FO4, input ramps equal to the own output slews)",
          ["nW", "nL", "pW", "sites", "tt tpHL", "tt tpLH", "ss tpHL", "ss tpLH",
           "sf/ss rise", "fs/ss fall", "VM mV", "min NM mV", "sVt n/p mV",
           "ff leak A=0", "ff leak A=1", "tt Cin"], rows)

    ratios = [skew_ratios(results, index) for index in range(len(CANDIDATES))]
    best_rise = min(range(len(CANDIDATES)), key=lambda i: ratios[i][0])
    best_fall = min(range(len(CANDIDATES)), key=lambda i: ratios[i][1])
    print(f"\nlowest sf/ss rise ratio of all {len(CANDIDATES)} candidates: "
          f"{ratios[best_rise][0]:.2f} ({tag(CANDIDATES[best_rise])})")
    print(f"lowest fs/ss fall ratio of all candidates: "
          f"{ratios[best_fall][1]:.2f} ({tag(CANDIDATES[best_fall])})")
    for corner in CORNERS:
        worst = max(row["residual"] for row in results[corner])
        print(f"{corner}: ramp against output slew, worst mismatch {worst * 100:.1f}% "
              f"after {PASSES} passes")

    index = CANDIDATES.index(CHOSEN)
    rows = []
    for corner in CORNERS:
        r = results[corner][index]
        rows.append([corner, eng(r["slew_in_rise"]), eng(r["slew_in_fall"]),
                     eng(r["tplh"]), eng(r["tphl"]), eng(r["tr"]), eng(r["tf"]),
                     eng(max(r["settle_rise"], r["settle_fall"])),
                     eng(r["leak0"], "A"), eng(r["leak1"], "A"), eng(r["cin"], "F"),
                     f"{r['vm'] * 1e3:.0f}", f"{r['nml'] * 1e3:.0f}", f"{r['nmh'] * 1e3:.0f}",
                     f"{r['gain']:.1f}"])
    table(f"chosen {tag(CHOSEN)} at the table point",
          ["corner", "in rise", "in fall", "tpLH", "tpHL", "out rise", "out fall", "settle",
           "leak A=0", "leak A=1", "Cin", "VM mV", "NML mV", "NMH mV", "gain"], rows)

    rows = []
    for size in CONTENDERS:
        index = CANDIDATES.index(size)
        for corner in SKEW:
            point = results[corner][index]["ss_point"]
            rows.append([tag(size), corner,
                         eng(point["tplh"]), f"{point['tplh'] / ss[index]['tplh']:.2f}",
                         eng(point["tphl"]), f"{point['tphl'] / ss[index]['tphl']:.2f}"])
    table("skew corners on the ss ramps (FO4)",
          ["sizing", "corner", "tpLH", "tpLH/ss", "tpHL", "tpHL/ss"], rows)

    rows = []
    for width, at_ss, at_sf in zip(PFET_W, probe[SLOW], probe["sf_n40C_0v50"]):
        rows.append([f"{width:g}", f"{at_ss * 1e9:.3f}", f"{at_sf * 1e9:.3f}", f"{at_sf / at_ss:.2f}"])
    table(f"pfet_01v8 on-current per um, L = {PFET_L:g} um, |Vgs| = |Vds| = {VDD} V",
          ["W um", "ss -40 C nA/um", "sf -40 C nA/um", "sf/ss"], rows)

    rows = []
    for (corner, size), entry in mismatch.items():
        samples, vtc = entry["samples"], entry["vtc"]
        row = [corner, tag(size), len(samples)]
        for key in ("tphl", "tplh"):
            delays = [s[key] for s in samples]
            logs = [math.log(d) for d in delays]
            row += [eng(statistics.median(delays)), eng(min(delays)), eng(max(delays)),
                    f"{statistics.stdev(logs):.2f}"]
        row += [
            f"{min(v['vm'] for v in vtc) * 1e3:.0f}-{max(v['vm'] for v in vtc) * 1e3:.0f}",
            f"{min(v['nml'] for v in vtc) * 1e3:.0f}",
            f"{min(v['nmh'] for v in vtc) * 1e3:.0f}",
            eng(max(max(s["settle_fall"], s["settle_rise"]) for s in samples)),
            eng(entry["edge"].hold),
            sum(1 for s in samples if not s["settled"]),
        ]
        rows.append(row)
    table(f"mismatch, seed {MC_SEED}, {MC_SAMPLES} FO4 copies in one deck per row, table-point ramps",
          ["corner", "sizing", "n", "tpHL med", "min", "max", "sd ln", "tpLH med", "min",
           "max", "sd ln", "VM mV", "min NML", "min NMH", "worst settle", "hold", "unsettled"],
          rows)


def main():
    preflight()
    OUT.mkdir(parents=True, exist_ok=True)

    started = time.monotonic()
    results, edges = nominal_study()
    mismatch, probe = mismatch_and_probe(edges)
    path = write_csv(results)
    report(results, mismatch, probe)
    print(f"\nevery candidate at every corner: {path}")
    print(f"run time {time.monotonic() - started:.0f} s")

    unsettled = [f"{corner} {tag(size)}" for (corner, size), entry in mismatch.items()
                 if any(not s["settled"] for s in entry["samples"])]
    if unsettled:
        raise StudyError("mismatch samples that never settled: " + ", ".join(unsettled))


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"inv_1 sizing: {error}", file=sys.stderr)
        sys.exit(1)
