#!/usr/bin/env python3
"""Schematic sizing study of alrow__nand2_1 at 0.5 V over the five corners."""

import csv
import math
import statistics
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import SKEW, SLOW, VDD, BenchError, deck_head, eng, preflight, run_decks, table  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "sizing" / "nand2_1"
WORKERS = 2

# hold before each input edge, first guess of the inv_1 rise and fall slews
CORNERS = {
    "tt_025C_0v50": (10e-6, (80.8e-9, 15.6e-9)),
    "ss_n40C_0v50": (1e-3, (10.7e-6, 1.27e-6)),
    "ff_085C_0v50": (1e-6, (3.14e-9, 4.13e-9)),
    "sf_n40C_0v50": (2e-3, (20.6e-6, 2.37e-6)),
    "fs_n40C_0v50": (300e-6, (561e-9, 176e-9)),
}

NFET_L = (0.15, 0.25, 0.3, 0.35, 0.5, 0.75, 1.0)
NFET_W = (0.42, 0.65, 1.0, 1.34)
PFET_W = (0.42, 0.65, 1.0, 1.3, 1.65)
PFET_L = 0.15
CANDIDATES = [(wn, ln, wp) for ln in NFET_L for wn in NFET_W for wp in PFET_W]

# alrow__inv_1 as sized in its own study, used as load and as reference
INV = (0.42, 0.5, 1.65)

CHOSEN = (0.42, 0.5, 1.65)
CONTENDERS = [CHOSEN, (0.65, 0.5, 1.65), (0.42, 0.3, 1.65), (1.0, 0.5, 1.65)]

# rows of the printed candidate table: (nfet W, pfet W) at every length
SHOWN = ((0.42, 1.3), (0.42, 1.65), (0.65, 1.65), (1.0, 1.65))

FANOUT = 4
PASSES = 4
TOLERANCE = 0.015

# arcs: A switching with B high, B switching with A high, both together
ARCS = ("a", "b", "ab")
SINGLE = ("a", "b")

MC_SAMPLES = 100
MC_SEED = 5281
MC_CORNERS = ["ss_n40C_0v50", "sf_n40C_0v50", "fs_n40C_0v50"]

# mismatch slope of the threshold in the kit's models, mV um
MISMATCH_N = 5.456
MISMATCH_P = 5.856

# A contacted source or drain is 0.29 um long. The node between the two
# series nfets is uncontacted and 0.21 um long, and the output between the
# two pfets is one contact, so each device gets half of a shared region.
CONTACTED = 0.29
SHARED_N = 0.21


class StudyError(BenchError):
    pass


def sites(ln):
    return math.ceil((1.0 + 2 * ln + 0.21) / 0.46 - 1e-9)


def sigma_vt(size):
    wn, ln, wp = size
    return MISMATCH_N / math.sqrt(wn * ln), MISMATCH_P / math.sqrt(wp * PFET_L)


def tag(size):
    wn, ln, wp = size
    return f"n{wn:g}/{ln:g} p{wp:g}/{PFET_L:g}"


# deck pieces

def junction(side, width, length, shared=False):
    if shared:
        return f"a{side}={{{length / 2:g}*{width}}} p{side}={{{width}+{length:g}}}"
    return f"a{side}={{{length:g}*{width}}} p{side}={{2*({width}+{length:g})}}"


def header(title, corner, mismatch=False, seed=None):
    lines = deck_head(title, corner, mismatch, seed)
    nfet = "sky130_fd_pr__nfet_01v8_lvt"
    pfet = "sky130_fd_pr__pfet_01v8"
    lines += [
        "",
        ".subckt nand2 a b y vpwr vgnd nw=0.42 nl=0.5 pw=1.3",
        f"XMA y a mid vgnd {nfet} W={{nw}} L={{nl}} "
        + junction("d", "nw", CONTACTED) + " " + junction("s", "nw", SHARED_N, True),
        f"XMB mid b vgnd vgnd {nfet} W={{nw}} L={{nl}} "
        + junction("d", "nw", SHARED_N, True) + " " + junction("s", "nw", CONTACTED),
        f"XPA y a vpwr vpwr {pfet} W={{pw}} L={PFET_L} "
        + junction("d", "pw", CONTACTED, True) + " " + junction("s", "pw", CONTACTED),
        f"XPB y b vpwr vpwr {pfet} W={{pw}} L={PFET_L} "
        + junction("d", "pw", CONTACTED, True) + " " + junction("s", "pw", CONTACTED),
        ".ends",
        "",
        ".subckt inv a y vpwr vgnd nw=0.42 nl=0.5 pw=1.65",
        f"XN y a vgnd vgnd {nfet} W={{nw}} L={{nl}} "
        + junction("d", "nw", CONTACTED) + " " + junction("s", "nw", CONTACTED),
        f"XP y a vpwr vpwr {pfet} W={{pw}} L={PFET_L} "
        + junction("d", "pw", CONTACTED) + " " + junction("s", "pw", CONTACTED),
        ".ends",
        "",
        f"vdd vpwr 0 {VDD}",
    ]
    return lines


def size_args(size):
    wn, ln, wp = size
    return f"nw={wn} nl={ln} pw={wp}"


INV_ARGS = size_args(INV)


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

    def source(self, name, node):
        points = [(0, 0), (self.start, 0), (self.start + self.rise, VDD),
                  (self.fall_start, VDD), (self.fall_start + self.fall, 0)]
        return f"{name} {node} 0 pwl(" + " ".join(f"{t:.9e} {v}" for t, v in points) + ")"


def schedule(slews, hold):
    """Linear ramps whose 20 to 80% times are the given slews."""
    # Ramp ends sit on a grid of 1e-5 of the hold, because ends that differ
    # only by rounding make ngspice stop with a timestep too small.
    grid = 1e-5 * hold
    start = 1000 * grid

    def snap(value):
        return max(1, round(value / grid)) * grid

    rise, fall = slews
    return Edge(snap(rise / 0.6), snap(fall / 0.6), start, start + hold, start + 2 * hold)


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


def loads(prefix, node):
    return [f"x{prefix}_ld{j} {node} {prefix}_fo{j} vpwr 0 inv {INV_ARGS}" for j in range(FANOUT)]


def nand2(prefix, node_in, node_both, size):
    """One copy per arc, each with its own fanout."""
    args = size_args(size)
    pins = {"a": (node_in, "vpwr"), "b": ("vpwr", node_in), "ab": (node_both, node_both)}
    lines = []
    for arc in ARCS:
        a, b = pins[arc]
        lines.append(f"x{prefix}_{arc} {a} {b} {prefix}_{arc}y vpwr 0 nand2 {args}")
        lines += loads(f"{prefix}_{arc}", f"{prefix}_{arc}y")
    return lines


def sources(name, node, edge):
    """The ramp twice, the second for the copies with both inputs switching."""
    return [edge.source(name, node), edge.source(f"{name}ab", f"{node}ab")]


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

def reference_deck(corner, edge):
    lines = header(f"alrow__inv_1 table point, {corner}", corner)
    lines += ["", edge.source("vin", "in"), f"xref in ref_y vpwr 0 inv {INV_ARGS}",
              *loads("ref", "ref_y")]
    control = [transient([edge]), *edge_measures("ref", "in", "ref_y", edge)]
    lines += ["", ".control", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def sweep_deck(corner, members, edge, ss_edge):
    lines = header(f"alrow__nand2_1 sizing, {corner}", corner)
    lines += ["", *sources("vin", "in", edge), "", "* inv_1 reference"]
    lines += [f"xref in ref_y vpwr 0 inv {INV_ARGS}", *loads("ref", "ref_y")]
    control = edge_measures("ref", "in", "ref_y", edge)
    if ss_edge is not None:
        lines += ["", *sources("vsin", "sin", ss_edge), f"xsref sin sref_y vpwr 0 inv {INV_ARGS}",
                  *loads("sref", "sref_y")]
        control += edge_measures("sref", "sin", "sref_y", ss_edge)

    head = ["op"]
    for index in members:
        size = CANDIDATES[index]
        prefix = f"k{index}"
        lines += ["", f"* candidate {index} {tag(size)}"]

        # Each copy has its own supply for leakage, and pins A and B of the
        # first two copies come in through zero-volt sources for their charge.
        for state in ("01", "10", "00", "11"):
            lines.append(f"v{prefix}_s{state} {prefix}_s{state} 0 {VDD}")
        lines += [f"v{prefix}_qa in {prefix}_ina 0", f"v{prefix}_qb in {prefix}_inb 0"]
        args = size_args(size)
        lines += [
            f"x{prefix}_a {prefix}_ina vpwr {prefix}_ay {prefix}_s01 0 nand2 {args}",
            *loads(f"{prefix}_a", f"{prefix}_ay"),
            f"x{prefix}_b vpwr {prefix}_inb {prefix}_by {prefix}_s10 0 nand2 {args}",
            *loads(f"{prefix}_b", f"{prefix}_by"),
            f"x{prefix}_ab inab inab {prefix}_aby {prefix}_s00 0 nand2 {args}",
            *loads(f"{prefix}_ab", f"{prefix}_aby"),
            f"x{prefix}_hh vpwr vpwr {prefix}_hhy {prefix}_s11 0 nand2 {args}",
        ]
        for state in ("01", "10", "00", "11"):
            head += [f"let {prefix}_lk{state} = -i(v{prefix}_s{state})", f"print {prefix}_lk{state}"]
        for arc in ARCS:
            control += edge_measures(f"{prefix}_{arc}", f"in{arc if arc == 'ab' else ''}",
                                     f"{prefix}_{arc}y", edge)
        for pin in ("a", "b"):
            control += [
                f"meas tran {prefix}_q{pin}r integ i(v{prefix}_q{pin}) "
                f"from={edge.start:.9e} to={edge.fall_start:.9e}",
                f"meas tran {prefix}_q{pin}f integ i(v{prefix}_q{pin}) "
                f"from={edge.fall_start:.9e} to={edge.stop:.9e}",
            ]
        if ss_edge is not None:
            lines += nand2(f"{prefix}s", "sin", "sinab", size)
            for arc in ARCS:
                control += edge_measures(f"{prefix}s_{arc}", f"sin{arc if arc == 'ab' else ''}",
                                         f"{prefix}s_{arc}y", ss_edge)

    head.append(transient([edge] + ([ss_edge] if ss_edge else [])))
    lines += ["", ".control", *head, *control, ".endc", ".end", ""]
    return "\n".join(lines)


def mismatch_deck(corner, size, edge):
    lines = header(f"alrow__nand2_1 mismatch, {corner}, {tag(size)}", corner, mismatch=True, seed=MC_SEED)
    lines += ["", *sources("vin", "in", edge)]
    control = [transient([edge])]
    for index in range(MC_SAMPLES):
        lines += nand2(f"m{index}", "in", "inab", size)
        for arc in ARCS:
            control += edge_measures(f"m{index}_{arc}", f"in{arc if arc == 'ab' else ''}",
                                     f"m{index}_{arc}y", edge)
    lines += ["", ".control", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def vtc_deck(name, corner, size):
    """DC sweep of one sizing, A with B high and B with A high, and the inv_1.

    The DC sweep is kept out of the sweep decks and done here for one sizing
    at a time, with raised iteration limits. In a deck of several nand2
    copies at the cold corners, the node between the off nfets sits on
    attoamps, and every sweep point fell back to a transient operating point.
    """
    lines = header(f"alrow__nand2_1 transfer curves, {corner}, {tag(size)}", corner)
    lines.insert(4, ".option itl1=500 itl2=500")
    args = size_args(size)
    lines += ["", f"vin in 0 0",
              f"xa in vpwr ya vpwr 0 nand2 {args}",
              f"xb vpwr in yb vpwr 0 nand2 {args}",
              f"xref in ref_y vpwr 0 inv {INV_ARGS}"]
    control = vtc_lines("vin", ["ya", "yb", "ref_y"], f"{name}.txt")
    lines += ["", ".control", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def sharp_deck(corner, edge):
    """The contenders and inv_1 on fast ramps, where the pull-down itself sets the fall."""
    lines = header(f"alrow__nand2_1 on fast ramps, {corner}", corner)
    lines += ["", *sources("vin", "in", edge), f"xref in ref_y vpwr 0 inv {INV_ARGS}",
              *loads("ref", "ref_y")]
    control = [transient([edge]), *edge_measures("ref", "in", "ref_y", edge)]
    for index, size in enumerate(CONTENDERS):
        lines += nand2(f"c{index}", "in", "inab", size)
        for arc in ARCS:
            control += edge_measures(f"c{index}_{arc}", f"in{arc if arc == 'ab' else ''}",
                                     f"c{index}_{arc}y", edge)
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


# studies

def fixed_point(history):
    """Input slews equal to the output slews they cause, as in the inv_1 study.

    The output fall slew depends on the input rise slew and the output rise
    slew on the input fall slew. Each is taken as a power law through the
    last two passes.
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


def table_point():
    """inv_1 into four inv_1 loads, with input ramps equal to its own output slews."""
    slews = {corner: guess for corner, (_, guess) in CORNERS.items()}
    history = {corner: [] for corner in CORNERS}
    for number in range(1, PASSES + 1):
        jobs = []
        for corner, (hold, _) in CORNERS.items():
            edge = schedule(slews[corner], hold)
            slews[corner] = (0.6 * edge.rise, 0.6 * edge.fall)
            name = f"table_point_{corner}_pass{number}"
            jobs.append((name, reference_deck(corner, edge)))
        started = time.monotonic()
        runs = run_decks(OUT / "runs", jobs, WORKERS)
        print(f"table point pass {number}: {len(jobs)} decks in {time.monotonic() - started:.0f} s",
              file=sys.stderr)

        worst = 0.0
        for corner in CORNERS:
            data = runs[f"table_point_{corner}_pass{number}"].measurements()
            rise = data.value("ref_tr")
            fall = data.value("ref_tf")
            residual = max(abs(rise / slews[corner][0] - 1), abs(fall / slews[corner][1] - 1))
            worst = max(worst, residual)
            history[corner].append((*slews[corner], rise, fall))
            if number < PASSES:
                slews[corner] = fixed_point(history[corner])
        if worst < TOLERANCE:
            break
    if worst >= TOLERANCE:
        raise StudyError(f"inv_1 ramps still {worst * 100:.1f}% off its output slews "
                         f"after {PASSES} passes")
    return {corner: {"rise": history[corner][-1][0], "fall": history[corner][-1][1],
                     "residual": max(abs(h[2] / h[0] - 1), abs(h[3] / h[1] - 1))}
            for corner, h in ((c, history[c][-1]) for c in history)}


def candidate_result(data, index, edge, ss_edge):
    prefix = f"k{index}"
    row = {}
    for arc in ARCS:
        row[arc] = edge_result(data, f"{prefix}_{arc}", edge)
        if not row[arc]["settled"]:
            raise StudyError(f"output of arc {arc} did not settle within its hold")
        if ss_edge is not None:
            point = edge_result(data, f"{prefix}s_{arc}", ss_edge)
            if not point["settled"]:
                raise StudyError(f"output of arc {arc} on the ss ramps did not settle")
            row[arc]["ss_point"] = point
    for state in ("01", "10", "00", "11"):
        row[f"leak{state}"] = data.value(f"{prefix}_lk{state}")
    for pin in ("a", "b"):
        charge = data.value(f"{prefix}_q{pin}r") - data.value(f"{prefix}_q{pin}f")
        row[f"cin_{pin}"] = charge / (2 * VDD)
    return row


def sweep_study(slews):
    edges = {}
    jobs, decks = [], []
    for corner, (hold, _) in CORNERS.items():
        own = slews[corner]["rise"], slews[corner]["fall"]
        ss_edge = None
        if corner in SKEW:
            hold = max(hold, CORNERS[SLOW][0])
            ss_edge = schedule((slews[SLOW]["rise"], slews[SLOW]["fall"]), hold)
        edges[corner] = schedule(own, hold)
        for length in NFET_L:
            members = [i for i, size in enumerate(CANDIDATES) if size[1] == length]
            name = f"{corner}_l{length:g}".replace(".", "p")
            jobs.append((name, sweep_deck(corner, members, edges[corner], ss_edge)))
            decks.append((name, corner, members, ss_edge))

    started = time.monotonic()
    runs = run_decks(OUT / "runs", jobs, WORKERS)
    print(f"sweep: {len(jobs)} decks in {time.monotonic() - started:.0f} s", file=sys.stderr)

    results = {corner: [None] * len(CANDIDATES) for corner in CORNERS}
    reference = {}
    failures = []
    for name, corner, members, ss_edge in decks:
        data = runs[name].measurements()
        edge = edges[corner]
        ref = edge_result(data, "ref", edge)
        if ss_edge is not None:
            ref["ss_point"] = edge_result(data, "sref", ss_edge)
        reference.setdefault(corner, ref)
        for index in members:
            try:
                row = candidate_result(data, index, edge, ss_edge)
            except BenchError as error:
                failures.append(f"{corner} {tag(CANDIDATES[index])}: {error}")
                continue
            results[corner][index] = row
    return results, reference, edges, failures


def vtc_study():
    jobs, plan = [], []
    for corner in CORNERS:
        for size in CONTENDERS:
            wn, ln, wp = size
            name = f"vtc_{corner}_n{wn:g}_{ln:g}_p{wp:g}".replace(".", "p")
            jobs.append((name, vtc_deck(name, corner, size)))
            plan.append((name, corner, size))
    started = time.monotonic()
    runs = run_decks(OUT / "runs", jobs, WORKERS)
    print(f"transfer curves: {len(jobs)} decks in {time.monotonic() - started:.0f} s",
          file=sys.stderr)

    curves = {}
    for name, corner, size in plan:
        run = runs[name]
        fallbacks = (run.log + run.errors).count("Transient op started")
        vin, outputs = read_vtc(run.file(f"{name}.txt"), 3)
        figures = [vtc_figures(vin, output) for output in outputs]
        if None in figures:
            raise StudyError(f"no VM or unity-gain points in {name}")
        curves[corner, size] = {"a": figures[0], "b": figures[1], "inv": figures[2],
                                "fallbacks": fallbacks}
    return curves


def sharp_study(slews):
    """Both input ramps as fast as the faster inv_1 edge at the corner."""
    jobs, edges = [], {}
    for corner, (hold, _) in CORNERS.items():
        fast = min(slews[corner]["rise"], slews[corner]["fall"])
        edges[corner] = schedule((fast, fast), hold)
        jobs.append((f"sharp_{corner}", sharp_deck(corner, edges[corner])))
    started = time.monotonic()
    runs = run_decks(OUT / "runs", jobs, WORKERS)
    print(f"fast ramps: {len(jobs)} decks in {time.monotonic() - started:.0f} s", file=sys.stderr)

    sharp = {}
    for corner in CORNERS:
        data, edge = runs[f"sharp_{corner}"].measurements(), edges[corner]
        sharp[corner] = {"ref": edge_result(data, "ref", edge), "slew": 0.6 * edge.rise}
        for index, size in enumerate(CONTENDERS):
            sharp[corner][size] = {arc: edge_result(data, f"c{index}_{arc}", edge)
                                   for arc in ARCS}
    return sharp


def deck_name(corner, size):
    wn, ln, wp = size
    return f"mc_{corner}_n{wn:g}_{ln:g}_p{wp:g}".replace(".", "p")


def mismatch_study(edges):
    jobs, plan = [], []
    for corner in MC_CORNERS:
        for size in (CONTENDERS[:3] if corner == SLOW else [CHOSEN]):
            edge = edges[corner]
            name = deck_name(corner, size)
            jobs.append((name, mismatch_deck(corner, size, edge)))
            plan.append((name, corner, size, edge))

    started = time.monotonic()
    runs = run_decks(OUT / "runs", jobs, WORKERS)
    print(f"mismatch: {len(jobs)} decks in {time.monotonic() - started:.0f} s", file=sys.stderr)

    mismatch, failures = {}, []
    for name, corner, size, edge in plan:
        data = runs[name].measurements()
        samples = []
        for index in range(MC_SAMPLES):
            sample = {}
            for arc in ARCS:
                try:
                    sample[arc] = edge_result(data, f"m{index}_{arc}", edge)
                except BenchError as error:
                    failures.append(f"{name} copy {index} arc {arc}: {error}")
                    sample[arc] = None
                    continue
                if not sample[arc]["settled"]:
                    failures.append(f"{name} copy {index} arc {arc}: output did not settle")
            samples.append(sample)
        mismatch[corner, size] = {"samples": samples, "edge": edge}
    return mismatch, failures


# reports

def write_csv(results):
    path = OUT / "candidates.csv"
    delays = ["tphl", "tplh", "tf", "tr", "settle_fall", "settle_rise"]
    leaks = ["leak01", "leak10", "leak00", "leak11", "cin_a", "cin_b"]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        head = ["corner", "nfet_w", "nfet_l", "pfet_w", "sites"]
        head += [f"{arc}_{key}" for arc in ARCS for key in delays]
        head += [f"{arc}_ss_point_{key}" for arc in ARCS for key in ("tphl", "tplh")]
        writer.writerow(head + leaks)
        for corner in CORNERS:
            for size, row in zip(CANDIDATES, results[corner]):
                line = [corner, *size, sites(size[1])]
                if row is None:
                    writer.writerow(line + ["failed"])
                    continue
                line += [row[arc][key] for arc in ARCS for key in delays]
                for arc in ARCS:
                    point = row[arc].get("ss_point")
                    line += [point["tphl"], point["tplh"]] if point else ["", ""]
                writer.writerow(line + [row[key] for key in leaks])
    return path


def skew_ratios(results, index):
    """Delay ratios of every arc at sf and at fs on the ss ramps, over ss."""
    ss = results[SLOW][index]
    if ss is None:
        return None
    ratios = {}
    for corner in SKEW:
        row = results[corner][index]
        if row is None:
            return None
        for arc in ARCS:
            for key in ("tphl", "tplh"):
                ratios[corner, arc, key] = row[arc]["ss_point"][key] / ss[arc][key]
    return ratios


def worst_ratio(ratios, corner, key):
    return max(ratios[corner, arc, key] for arc in SINGLE)


def worst_delay(row):
    return max(row[arc][key] for arc in SINGLE for key in ("tphl", "tplh"))


def report(slews, results, reference, curves, sharp, mismatch):
    rows = []
    for corner in CORNERS:
        ref = reference[corner]
        rows.append([corner, eng(slews[corner]["rise"]), eng(slews[corner]["fall"]),
                     f"{slews[corner]['residual'] * 100:.1f}%", eng(ref["tphl"]), eng(ref["tplh"]),
                     eng(ref["tf"]), eng(ref["tr"])])
    table("table point: input ramps equal to the output slews of inv_1 into four inv_1 loads",
          ["corner", "rise slew", "fall slew", "residual", "inv tpHL", "inv tpLH", "inv fall",
           "inv rise"], rows)

    tt, ss, ff = results["tt_025C_0v50"], results[SLOW], results["ff_085C_0v50"]
    rows = []
    for index, size in enumerate(CANDIDATES):
        if (size[0], size[2]) not in SHOWN and size not in CONTENDERS:
            continue
        ratios = skew_ratios(results, index)
        corners = [results[corner][index] for corner in CORNERS]
        sigma_n, sigma_p = sigma_vt(size)
        row = [f"{size[0]:g}", f"{size[1]:g}", f"{size[2]:g}", sites(size[1])]
        if ratios is None or any(r is None for r in corners):
            rows.append(row + ["failed"])
            continue
        rows.append(row + [
            f"{eng(tt[index]['a']['tphl'])} {eng(tt[index]['b']['tphl'])}",
            f"{eng(tt[index]['a']['tplh'])} {eng(tt[index]['b']['tplh'])}",
            f"{eng(ss[index]['a']['tphl'])} {eng(ss[index]['b']['tphl'])}",
            f"{eng(ss[index]['a']['tplh'])} {eng(ss[index]['b']['tplh'])}",
            f"{ss[index]['b']['tf'] / reference[SLOW]['tf']:.2f}",
            f"{worst_ratio(ratios, SKEW[0], 'tplh'):.2f}",
            f"{worst_ratio(ratios, SKEW[1], 'tphl'):.2f}",
            eng(max(worst_delay(r) for r in corners)),
            f"{sigma_n:.1f}/{sigma_p:.1f}",
            eng(max(ff[index][k] for k in ("leak01", "leak10", "leak00", "leak11")), "A"),
            f"{eng(tt[index]['cin_a'], 'F')} {eng(tt[index]['cin_b'], 'F')}",
        ])
    table("candidates at the table point (4 inv_1 loads, inv_1 slews as input ramps)",
          ["nW", "nL", "pW", "sites", "tt tpHL A B", "tt tpLH A B", "ss tpHL A B", "ss tpLH A B",
           "ss fall B/inv", "sf/ss rise", "fs/ss fall", "worst delay",
           "sVt n/p mV", "ff leak max", "tt Cin A B"], rows)

    rows = []
    for corner in CORNERS:
        done = [row for row in results[corner] if row is not None]
        fall = [row["b"]["tphl"] / row["a"]["tphl"] for row in done]
        rise = [row["b"]["tplh"] / row["a"]["tplh"] for row in done]
        both = [row["ab"]["tphl"] / max(row["a"]["tphl"], row["b"]["tphl"]) for row in done]
        rows.append([corner, len(done), sum(r > 1 for r in fall), f"{min(fall):.3f}-{max(fall):.3f}",
                     sum(r > 1 for r in rise), f"{min(rise):.3f}-{max(rise):.3f}",
                     sum(r > 1 for r in both), f"{min(both):.3f}-{max(both):.3f}"])
    table("side state over every candidate: B switching last against A, and both together",
          ["corner", "candidates", "tpHL B > A", "tpHL B/A", "tpLH B > A", "tpLH B/A",
           "tpHL AB > slower single", "tpHL AB/slower single"], rows)

    ratios = {index: skew_ratios(results, index) for index in range(len(CANDIDATES))}
    done = [i for i in ratios if ratios[i]]
    for corner, key, label in ((SKEW[0], "tplh", "rise"), (SKEW[1], "tphl", "fall")):
        best = min(done, key=lambda i: worst_ratio(ratios[i], corner, key))
        print(f"lowest {corner[:2]}/ss {label} ratio of all candidates: "
              f"{worst_ratio(ratios[best], corner, key):.2f} ({tag(CANDIDATES[best])})")

    index = CANDIDATES.index(CHOSEN)
    rows = []
    for corner in CORNERS:
        r, ref = results[corner][index], reference[corner]
        if r is None:
            rows.append([corner, "failed"])
            continue
        rows.append([
            corner,
            eng(r["a"]["tphl"]), eng(r["b"]["tphl"]), eng(r["ab"]["tphl"]), eng(ref["tphl"]),
            eng(r["a"]["tplh"]), eng(r["b"]["tplh"]), eng(r["ab"]["tplh"]), eng(ref["tplh"]),
            eng(r["a"]["tf"]), eng(r["b"]["tf"]), eng(ref["tf"]),
            eng(r["a"]["tr"]), eng(r["b"]["tr"]), eng(ref["tr"]),
            eng(max(max(r[arc]["settle_fall"], r[arc]["settle_rise"]) for arc in ARCS)),
        ])
    table(f"chosen {tag(CHOSEN)} against inv_1 at the table point",
          ["corner", "tpHL A", "tpHL B", "tpHL AB", "inv tpHL", "tpLH A", "tpLH B", "tpLH AB",
           "inv tpLH", "fall A", "fall B", "inv fall", "rise A", "rise B", "inv rise",
           "settle"], rows)

    rows = []
    for corner in CORNERS:
        r = results[corner][index]
        if r is None:
            continue
        rows.append([corner] + [eng(r[k], "A") for k in ("leak00", "leak01", "leak10", "leak11")]
                    + [eng(r["cin_a"], "F"), eng(r["cin_b"], "F")])
    table(f"chosen {tag(CHOSEN)}: leakage for inputs AB, input capacitance",
          ["corner", "leak 00", "leak 01", "leak 10", "leak 11", "Cin A", "Cin B"], rows)

    rows = []
    for size in CONTENDERS:
        for corner in CORNERS:
            ref, row = sharp[corner]["ref"], sharp[corner][size]
            rows.append([tag(size), corner, eng(sharp[corner]["slew"]),
                         eng(row["a"]["tphl"]), eng(row["b"]["tphl"]), eng(row["ab"]["tphl"]),
                         eng(ref["tphl"]),
                         f"{row['a']['tphl'] / ref['tphl']:.2f} {row['b']['tphl'] / ref['tphl']:.2f}",
                         f"{row['a']['tf'] / ref['tf']:.2f} {row['b']['tf'] / ref['tf']:.2f}",
                         f"{row['a']['tplh'] / ref['tplh']:.2f} {row['b']['tplh'] / ref['tplh']:.2f}"])
    table("fast ramps (both edges at the faster inv_1 slew), 4 inv_1 loads",
          ["sizing", "corner", "ramp", "tpHL A", "tpHL B", "tpHL AB", "inv tpHL",
           "tpHL/inv A B", "fall slew/inv A B", "tpLH/inv A B"], rows)

    rows = []
    for (corner, size), entry in curves.items():
        rows.append([tag(size), corner]
                    + [f"{entry[arc]['vm'] * 1e3:.0f}" for arc in ("a", "b", "inv")]
                    + [f"{entry[arc]['nml'] * 1e3:.0f} {entry[arc]['nmh'] * 1e3:.0f}"
                       for arc in ("a", "b", "inv")]
                    + [f"{min(entry[arc]['gain'] for arc in SINGLE):.1f}", entry["fallbacks"]])
    table("transfer curves, other input high (mV)",
          ["sizing", "corner", "VM A", "VM B", "VM inv", "NML NMH A", "NML NMH B",
           "NML NMH inv", "min gain", "op fallbacks"], rows)

    rows = []
    for size in CONTENDERS:
        position = CANDIDATES.index(size)
        ss_row = results[SLOW][position]
        for corner in SKEW:
            row = results[corner][position]
            if row is None or ss_row is None:
                rows.append([tag(size), corner, "failed"])
                continue
            line = [tag(size), corner]
            for arc in ARCS:
                for key in ("tphl", "tplh"):
                    point = row[arc]["ss_point"][key]
                    line.append(f"{eng(point)} {point / ss_row[arc][key]:.2f}")
            rows.append(line + ["", ""])
    for corner in SKEW:
        point = reference[corner]["ss_point"]
        rows.append(["inv_1 " + tag(INV), corner, "", "", "", "", "", "",
                     f"{eng(point['tphl'])} {point['tphl'] / reference[SLOW]['tphl']:.2f}",
                     f"{eng(point['tplh'])} {point['tplh'] / reference[SLOW]['tplh']:.2f}"])
    table("skew corners on the ss ramps, delay and ratio to ss",
          ["sizing", "corner", "A tpHL", "A tpLH", "B tpHL", "B tpLH", "AB tpHL", "AB tpLH",
           "inv tpHL", "inv tpLH"], rows)

    rows = []
    for (corner, size), entry in mismatch.items():
        samples = entry["samples"]
        for arc in ARCS:
            good = [s[arc] for s in samples if s[arc] is not None]
            row = [corner, tag(size), arc, len(good)]
            for key in ("tphl", "tplh"):
                delays = [s[key] for s in good]
                logs = [math.log(d) for d in delays]
                row += [eng(statistics.median(delays)), eng(min(delays)), eng(max(delays)),
                        f"{statistics.stdev(logs):.2f}"]
            row += [eng(max(max(s["settle_fall"], s["settle_rise"]) for s in good)),
                    sum(1 for s in good if s["settled"])]
            rows.append(row)
    table(f"mismatch, seed {MC_SEED}, {MC_SAMPLES} copies per deck, table-point ramps, 4 inv_1 loads",
          ["corner", "sizing", "arc", "n", "tpHL med", "min", "max", "sd ln", "tpLH med", "min",
           "max", "sd ln", "worst settle", "settled"], rows)

    for (corner, size), entry in mismatch.items():
        pairs = [s["b"]["tphl"] / s["a"]["tphl"] for s in entry["samples"]
                 if s["a"] is not None and s["b"] is not None]
        print(f"{corner} {tag(size)}: tpHL B/A over copies {min(pairs):.3f} to {max(pairs):.3f}, "
              f"B slower in {sum(p > 1 for p in pairs)} of {len(pairs)}")


def main():
    preflight()
    OUT.mkdir(parents=True, exist_ok=True)

    started = time.monotonic()
    slews = table_point()
    results, reference, edges, failures = sweep_study(slews)
    curves = vtc_study()
    sharp = sharp_study(slews)
    mismatch, mismatch_failures = mismatch_study(edges)
    path = write_csv(results)
    report(slews, results, reference, curves, sharp, mismatch)
    print(f"\nevery candidate at every corner: {path}")
    print(f"run time {time.monotonic() - started:.0f} s")

    failures += mismatch_failures
    if failures:
        raise StudyError(f"{len(failures)} failing cases:\n  " + "\n  ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"nand2_1 sizing: {error}", file=sys.stderr)
        sys.exit(1)
