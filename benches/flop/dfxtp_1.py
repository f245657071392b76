#!/usr/bin/env python3
"""Schematic study of alrow__dfxtp_1 at 0.5 V: function, race margin, mismatch, energy, leakage."""

import argparse
import json
import math
import random
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE.parent)]

from bench import SPEC, BenchError, deck_head, preflight, run_decks  # noqa: E402
from checker import CheckError, Event, VDD, judge_copies  # noqa: E402
from netlist import Device, NetlistError, read_cdl, subckt  # noqa: E402

ROOT = HERE.parents[1]
OUT = ROOT / "build" / "flop"
CELL = ROOT / "cells" / "alrow__dfxtp_1" / "alrow__dfxtp_1.cdl"
REFERENCE = HERE / "reference.cdl"
DRIVER = ROOT / "cells" / "alrow__inv_1" / "alrow__inv_1.cdl"

WORKERS = 3
WORKERS_IN_USE = [WORKERS]
FANOUT = 4

# half period and input ramp of each corner
CORNERS = {
    "tt_025C_0v50": (20e-6, 2e-9),
    "ss_n40C_0v50": (2e-3, 100e-9),
    "ff_085C_0v50": (2e-6, 0.5e-9),
    "sf_n40C_0v50": (4e-3, 100e-9),
    "fs_n40C_0v50": (2e-3, 20e-9),
    "fs_085C_0v50": (2e-6, 0.5e-9),
}
FIVE = list(SPEC)
MC_CORNERS = ["ss_n40C_0v50", "sf_n40C_0v50", "fs_n40C_0v50",
              "fs_085C_0v50", "tt_025C_0v50", "ff_085C_0v50"]
MC_COPIES = 300
MC_SEED = 7219

# mismatch slope of the threshold in the kit's models, mV um
MISMATCH_N = 5.456
MISMATCH_P = 5.856

ENERGY_CYCLES = 200
ENERGY_WARMUP = 2
ENERGY_CHANGES = 20
ENERGY_SEED = 3301
CLOCK = 32.768e3


class StudyError(BenchError):
    pass


# vector
#
# Each cycle is a CK-low phase and a CK-high phase of one half period each
# (the low phase can be stretched), with D given per quarter of each phase.
# Events name the phase whose end (and, if watched, whole span) is judged.

CYCLES = [
    # low D, high D, low-phase stretch, events (phase, name, level, watch)
    ("1111", "1111", 1, []),
    ("1100", "0000", 1, [("high", "cap0_q1", 0, False)]),
    ("0000", "0110", 1, [("low", "hold0_low", 0, True), ("high", "cap0_q0_dpulse", 0, True)]),
    ("0011", "1111", 1, [("low", "hold0_drise", 0, True), ("high", "cap1_q0", 1, False)]),
    ("1111", "1100", 1, [("low", "hold1_low", 1, True), ("high", "cap1_q1_dfall", 1, True)]),
    ("0000", "0000", 4, [("low", "hold1_long_d0", 1, True), ("high", "cap0_q1_long", 0, False)]),
    ("0000", "0011", 4, [("low", "hold0_long_float", 0, True), ("high", "cap0_q0_float", 0, True)]),
    ("0110", "0000", 1, [("low", "hold0_dpulse", 0, True), ("high", "case1", 0, True)]),
    ("1000", "0000", 1, [("low", "hold0_dfall", 0, True), ("high", "case1_dfall", 0, True)]),
    ("0011", "1111", 1, [("high", "cap1_q0_after_case1", 1, False)]),
    ("1111", "1001", 1, [("high", "cap1_q1_dpulse", 1, True)]),
    ("1100", "0000", 1, [("high", "cap0_q1_late_d", 0, False)]),
    ("0000", "0000", 1, [("low", "hold0_end", 0, True)]),
    ("0011", "1111", 1, [("high", "cap1_before_long_high", 1, False)]),
    ("1111", "10000000", 1, [("high", "hold1_long_high", 1, True)], 8),
    ("0000", "0000", 1, [("high", "cap0_after_long_high", 0, False)]),
]

# The 300-copy decks stop after the D pulse cases to save run time, because
# the later cycles repeat earlier events.
MC_CYCLES = CYCLES[:9]

# CK to Q is measured on these events
DELAYS = {"cap0_q1": "fall", "cap1_q0": "rise", "cap0_q1_long": "fall"}


class Vector:
    def __init__(self, half, ramp, cycles=CYCLES):
        self.half = half
        self.ramp = ramp
        self.start = half
        self.cycles = cycles
        self.ck_points = [(0.0, 0.0)]
        self.d_levels = []
        self.events = []
        self.edges = {}
        self.windows = {}
        self.stop = None
        self.build()

    def build(self):
        time_now = self.start
        for low, high, stretch, events, *rest in self.cycles:
            # an optional fifth field stretches the CK-high phase
            high_stretch = rest[0] if rest else 1
            span = {"low": (time_now, time_now + stretch * self.half)}
            span["high"] = (span["low"][1], span["low"][1] + high_stretch * self.half)
            for phase, pattern in (("low", low), ("high", high)):
                begin, end = span[phase]
                step = (end - begin) / len(pattern)
                for index, bit in enumerate(pattern):
                    self.d_levels.append((begin + index * step, int(bit)))
            edge = span["high"][0]
            for phase, name, level, watch in events:
                self.events.append(Event(name, level, watch))
                self.windows[name] = span[phase]
                self.edges[name] = edge
            self.ck_points.append((edge, 1))
            self.ck_points.append((span["high"][1], 0))
            time_now = span["high"][1]
        self.stop = time_now + 0.5 * self.half

    def clock_changes(self):
        return self.ck_points[1:]

    def data_changes(self):
        changes, level = [], 0
        for moment, bit in self.d_levels:
            if bit != level:
                changes.append((moment, bit))
                level = bit
        return changes


def pwl(name, node, changes, ramp, invert):
    """Ideal source into an inverting driver, so the driver output follows changes."""
    def volts(bit):
        return VDD * (1 - bit if invert else bit)
    points = [(0.0, volts(0))]
    level = 0
    for moment, bit in changes:
        if bit == level:
            continue
        points.append((moment, volts(level)))
        points.append((moment + ramp, volts(bit)))
        level = bit
    text = " ".join(f"{t:.9e} {v:g}" for t, v in points)
    return f"{name} {node} 0 pwl({text})"


# decks

def header(title, corner, mismatch=False, seed=None):
    return deck_head(title, corner, mismatch, seed) + [""]


def bench_copy(tag, flop, ck_in, d_in, supply, params=""):
    """Drivers, flop and FO4 load of one copy; drivers and loads sit on vdrv."""
    lines = [
        f"xck{tag} {ck_in} 0 0 vdrv vdrv ck{tag} alrow__inv_1",
        f"xd{tag} {d_in} 0 0 vdrv vdrv d{tag} alrow__inv_1",
        f"xf{tag} ck{tag} d{tag} 0 0 {supply} {supply} q{tag} {flop} {params}".rstrip(),
    ]
    lines += [f"xl{tag}_{j} q{tag} 0 0 vdrv vdrv y{tag}_{j} alrow__inv_1" for j in range(FANOUT)]
    return lines


def event_measures(vector, tag):
    lines, names = [], []
    for event in vector.events:
        begin, end = vector.windows[event.name]
        at = end - 0.01 * vector.half
        lines.append(f"meas tran {event.name}_end_{tag} find v(q{tag}) at={at:.9e}")
        names.append(f"{event.name}_end_{tag}")
        if event.watch:
            kind = "max" if event.level == 0 else "min"
            lines.append(f"meas tran {event.name}_ext_{tag} {kind} v(q{tag}) "
                         f"from={begin:.9e} to={end:.9e}")
            names.append(f"{event.name}_ext_{tag}")
    return lines, names


def delay_measures(vector, tag):
    lines, names = [], []
    for event, direction in DELAYS.items():
        edge = vector.edges[event]
        since = edge - 0.02 * vector.half
        lines.append(f"meas tran ckq_{event}_{tag} trig v(ck{tag}) val={VDD / 2} td={since:.9e} rise=1 "
                     f"targ v(q{tag}) val={VDD / 2} td={since:.9e} {direction}=1")
        names.append(f"ckq_{event}_{tag}")
    return lines, names


def transient(vector):
    # The source corners are breakpoints, so a coarse step limit is enough
    # away from the edges and keeps the 300-copy decks tractable.
    return f"tran {vector.half / 40:.4e} {vector.stop:.6e}"


def sources(vector):
    return [
        f"vdrv vdrv 0 {VDD}",
        pwl("vck", "ckin", vector.clock_changes(), vector.ramp, True),
        pwl("vd", "din", vector.data_changes(), vector.ramp, True),
    ]


PROBED = ("db", "n1", "n2", "n3")


def function_deck(title, corner, cells, copies, seed=None, mismatch=False, probes=True, cycles=CYCLES):
    """copies: list of (flop subcircuit name, instance parameters)."""
    half, ramp = CORNERS[corner]
    vector = Vector(half, ramp, cycles)
    lines = header(title, corner, mismatch, seed)
    lines += cells + ["", f"vflop vflop 0 {VDD}", *sources(vector), ""]
    # Only Q and CK of each copy are stored. A 300-copy deck still needs
    # several GB, so run at most two of them side by side.
    kept = [f"v(q{index}) v(ck{index})" for index in range(len(copies))]
    if probes:
        kept.append("v(d0) " + " ".join(f"v(xf0.{node})" for node in PROBED))
    control, names, optional = ["save " + " ".join(kept), transient(vector)], [], []
    for index, (flop, params) in enumerate(copies):
        lines += bench_copy(index, flop, "ckin", "din", "vflop", params)
        more, keys = event_measures(vector, index)
        control += more
        names += keys
        more, keys = delay_measures(vector, index)
        control += more
        optional += keys
    if probes:
        nodes = " ".join(f"v(xf0.{node})" for node in PROBED)
        control += ["set wr_singlescale", "set wr_vecnames",
                    f"wrdata {title.replace(' ', '_')}.txt v(ck0) v(d0) v(q0) {nodes}"]
    lines += ["", ".control", *control, ".endc", ".end", ""]
    return "\n".join(lines), vector, (names, optional)


# running

def run_all(jobs):
    """jobs: list of (name, text, wanted); returns name -> (values, seconds, log)."""
    runs = run_decks(OUT / "runs", [(name, text) for name, text, _ in jobs], WORKERS_IN_USE[0])
    results = {}
    for name, _, wanted in jobs:
        wanted, optional = wanted if isinstance(wanted, tuple) else (wanted, ())
        run = runs[name]
        results[name] = run.values(wanted, optional), run.seconds, run.log
    return results


def save(name, data):
    (OUT / "results").mkdir(parents=True, exist_ok=True)
    (OUT / "results" / f"{name}.json").write_text(json.dumps(data, indent=1, sort_keys=True))


# cells

def cells_text():
    driver = read_cdl(DRIVER)
    flop = read_cdl(CELL)
    return [subckt(driver), subckt(flop)], flop


def sigma(device):
    slope = MISMATCH_N if device.is_nfet else MISMATCH_P
    return slope / math.sqrt(device.width * device.length) * 1e-3


# studies

def check_chosen():
    """The committed schematic must be the candidate chosen in sizing round 6 (clocking.py)."""
    from clocking import CHOSEN as name, chosen_cell
    chosen = chosen_cell()
    cell = read_cdl(CELL)

    def key(device):
        return (device.name, device.drain, device.gate, device.source, device.body,
                device.model, round(device.width, 3), round(device.length, 3))
    if sorted(map(key, chosen.devices)) != sorted(map(key, cell.devices)):
        raise StudyError(f"{CELL} is not candidate {name} of sizing round 6")


def study_function(corners=FIVE):
    check_chosen()
    cells, _ = cells_text()
    jobs, plan = [], {}
    for corner in corners:
        name = f"function_{corner}"
        text, vector, wanted = function_deck(name, corner, cells, [("alrow__dfxtp_1", "")])
        jobs.append((name, text, wanted))
        plan[name] = (corner, vector)
    results = run_all(jobs)
    data = {}
    for name, (corner, vector) in plan.items():
        values, seconds, _ = results[name]
        summary, failures = judge_copies(vector.events, values, 1)
        data[corner] = {
            "seconds": seconds,
            "half_period": vector.half,
            "events": {event: {"margin": m, "end": values[f"{event}_end_0"],
                               "ext": values.get(f"{event}_ext_0")}
                       for event, (m, _) in summary.items()},
            "ckq": {event: values.get(f"ckq_{event}_0") for event in DELAYS},
            "failures": failures,
        }
    save("function", data)
    return data


def race_cell(flop, name, m16, m17, foot, second_foot=None):
    sizes = {"M16": m16, "M17": m17, "M18": foot}
    if second_foot is None:
        return flop.variant(name, sizes)
    extra = [Device("M18B", "cb", "CK", "VGND", "VNB", "sky130_fd_pr__nfet_01v8_lvt", *second_foot)]
    return flop.variant(name, sizes, extra=extra, rewire={"M16": {"source": "cb"}})


RACE_CANDIDATES = [
    # name, M16, M17, M18, second foot for M16
    ("m16l1_n1_l0p15", (0.42, 1.0), (1.0, 0.15), (1.0, 0.15), None),
    ("m16l1_n1p34", (0.42, 1.0), (1.34, 0.35), (1.34, 0.35), None),
    ("m16l2_n1p34", (0.42, 2.0), (1.34, 0.35), (1.34, 0.35), None),
    ("m16l4_n1p34", (0.42, 4.0), (1.34, 0.35), (1.34, 0.35), None),
    ("m16l4_n2p68", (0.42, 4.0), (2.68, 0.35), (2.68, 0.35), None),
    ("m16l4_n4p02", (0.42, 4.0), (4.02, 0.35), (4.02, 0.35), None),
    ("m16l2_n1p34_l0p5", (0.42, 2.0), (1.34, 0.5), (1.34, 0.5), None),
    ("foot2_m16l1", (0.42, 1.0), (1.34, 0.35), (1.34, 0.35), (0.42, 1.0)),
]
OFFSETS_SIGMA = [0, 3, 6, 9, 12, 18, 24, 36]

# sizing candidates per round: name, sizes, number of series devices in M16
SIZINGS = {
    1: [
        ("a", {}, 1),
        ("b", {"M16": (0.42, 0.15)}, 1),
        ("c", {"M16": (0.42, 0.15), "M17": (2.68, 0.35), "M18": (2.68, 0.35)}, 1),
        ("d", {"M16": (0.42, 0.15), "M17": (2.68, 0.35), "M18": (2.68, 0.35)}, 2),
        ("e", {"M16": (0.42, 0.15), "M4": (0.42, 2), "M5": (0.42, 2)}, 1),
        ("f", {"M16": (0.42, 0.15), "M17": (2.68, 0.35), "M18": (2.68, 0.35),
               "M4": (0.42, 2), "M5": (0.42, 2)}, 2),
        ("g", {"M16": (0.42, 8), "M4": (0.42, 2), "M5": (0.42, 2)}, 1),
        ("h", {"M16": (0.42, 0.15), "M17": (2.68, 0.35), "M18": (2.68, 0.35),
               "M4": (0.42, 2), "M5": (0.42, 2)}, 1),
    ],
    2: [
        ("d", {"M16": (0.42, 0.15), "M17": (2.68, 0.35), "M18": (2.68, 0.35)}, 2),
        ("d1", {"M16": (0.42, 0.15), "M17": (1.34, 0.35), "M18": (1.34, 0.35)}, 2),
        ("d4", {"M16": (0.42, 0.15), "M17": (4.02, 0.35), "M18": (4.02, 0.35)}, 2),
        ("dl", {"M16": (0.42, 0.15), "M17": (2.68, 0.5), "M18": (2.68, 0.5)}, 2),
        ("d3", {"M16": (0.42, 0.15), "M17": (2.68, 0.35), "M18": (2.68, 0.35)}, 3),
        ("dm5", {"M16": (0.42, 0.15), "M17": (2.68, 0.35), "M18": (2.68, 0.35),
                 "M5": (0.42, 0.15)}, 2),
        ("dm4", {"M16": (0.42, 0.15), "M17": (2.68, 0.35), "M18": (2.68, 0.35),
                 "M4": (0.42, 0.15)}, 2),
        ("d3l", {"M16": (0.42, 0.15), "M17": (2.68, 0.5), "M18": (2.68, 0.5)}, 3),
    ],
}
# Round 3 moves the clocked device M18 above M17 (N2, M18, g, M17, VGND)
# and gives M16 a foot of its own, M18B. SPLIT in the third field marks it.
SPLIT = "split"
SIZINGS[3] = [
    ("s1", {"M16": (0.42, 0.15), "M17": (1.34, 0.35), "M18": (1.34, 0.35), "M18B": (0.42, 0.15)}, SPLIT),
    ("s2", {"M16": (0.42, 0.15), "M17": (2.68, 0.35), "M18": (2.68, 0.35), "M18B": (0.42, 0.15)}, SPLIT),
    ("s3", {"M16": (0.42, 0.5), "M17": (1.34, 0.35), "M18": (1.34, 0.35), "M18B": (0.42, 0.5)}, SPLIT),
    ("s4", {"M16": (0.42, 0.15), "M17": (0.42, 0.5), "M18": (0.42, 0.5), "M18B": (0.42, 0.15)}, SPLIT),
    ("s5", {"M16": (0.42, 1), "M17": (1.34, 0.35), "M18": (1.34, 0.35), "M18B": (0.42, 0.15)}, SPLIT),
    ("s6", {"M16": (0.42, 0.15), "M17": (1.34, 0.5), "M18": (1.34, 0.5), "M18B": (0.42, 0.15)}, SPLIT),
]
# Round 4 weakens the N3 pull-down or lengthens the N2 discharge branch of s2.
SIZINGS[4] = [
    ("s2", dict(SIZINGS[3][1][1]), SPLIT),
    ("s7", {**SIZINGS[3][1][1], "M5": (0.42, 0.15)}, SPLIT),
    ("s8", {**SIZINGS[3][1][1], "M17": (2.68, 0.5), "M18": (2.68, 0.5)}, SPLIT),
    ("s9", {**SIZINGS[3][1][1], "M17": (2.68, 0.5), "M18": (2.68, 0.5), "M5": (0.42, 0.15)}, SPLIT),
    ("s10", {**SIZINGS[3][1][1], "M4": (0.42, 0.15), "M5": (0.42, 0.15)}, SPLIT),
]
SIZINGS[5] = [SIZINGS[4][1]]
SIZING_SIGMA = {1: [0, 3, 6], 2: [0, 3, 6], 3: [0, 3, 6], 4: [0, 3, 6, 9], 5: [0, 3, 6, 9, 12]}
# Round 5 chose s7, which round 6 of clocking.py starts from (round5.cdl)
ROUND5_CHOSEN = (4, "s7")


def split_foot(flop, name, sizes):
    nfet = "sky130_fd_pr__nfet_01v8_lvt"
    sizes = dict(sizes)
    foot = sizes.pop("M18B")
    extra = [Device("M18B", "c", "CK", "VGND", "VNB", nfet, *foot)]
    rewire = {"M18": {"drain": "N2", "source": "g"}, "M17": {"drain": "g", "source": "VGND"}}
    return flop.variant(name, sizes, extra=extra, rewire=rewire)


def sizing_cell(flop, name, sizes, series):
    if series == SPLIT:
        return split_foot(flop, name, sizes)
    if series == 1:
        return flop.variant(name, sizes)
    width, length = sizes.get("M16", (flop.device("M16").width, flop.device("M16").length))
    extra = []
    for index in range(1, series):
        drain = f"s16_{index}"
        source = "c" if index == series - 1 else f"s16_{index + 1}"
        extra.append(Device(f"M16_{index}", drain, "N2", source, "VNB",
                            "sky130_fd_pr__nfet_01v8_lvt", width, length))
    return flop.variant(name, sizes, extra=extra, rewire={"M16": {"source": "s16_1"}})


def study_sizing(corners, number):
    sizings = SIZINGS[number]
    driver = read_cdl(DRIVER)
    flop = read_cdl(REFERENCE)
    jobs, plan = [], {}
    for corner in corners:
        cells = [subckt(driver)]
        copies, labels = [], []
        for name, sizes, series in sizings:
            cell = sizing_cell(flop, f"size_{name}", sizes, series)
            cells.append(subckt(cell, ("M17",)))
            pair = math.hypot(sigma(cell.device("M16")), sigma(cell.device("M17")))
            for count in SIZING_SIGMA[number]:
                copies.append((cell.name, f"off_m17={count * pair:.5g}"))
                labels.append((name, count, count * pair))
        deck = f"sizing{number}_{corner}"
        text, vector, wanted = function_deck(deck, corner, cells, copies, probes=False)
        jobs.append((deck, text, wanted))
        plan[deck] = (corner, vector, labels)
    results = run_all(jobs)
    data = {}
    for deck, (corner, vector, labels) in plan.items():
        values, seconds, _ = results[deck]
        rows = []
        for index, (name, count, offset) in enumerate(labels):
            margins = {event.name: event.judge(values, index) for event in vector.events}
            worst = min(margins, key=margins.get)
            rows.append({"sizing": name, "sigma": count, "offset": offset,
                         "worst_event": worst, "worst_margin": margins[worst],
                         "case1_peak": values[f"case1_ext_{index}"],
                         "failed": sorted(k for k, m in margins.items() if m < 0),
                         "ckq": {e: values.get(f"ckq_{e}_{index}") for e in DELAYS}})
        data[corner] = {"seconds": seconds, "rows": rows}
    for corner, row in data.items():
        save(f"sizing{number}_{corner}", row)
    return data

RACE_CYCLES = [
    ("1111", "1111", 1, []),
    ("1100", "0000", 1, [("high", "cap0_q1", 0, False)]),
    ("0000", "0000", 1, []),
]


def race_deck(corner, candidates):
    half, ramp = CORNERS[corner]
    vector = Vector(half, ramp, RACE_CYCLES)
    driver = read_cdl(DRIVER)
    flop = read_cdl(REFERENCE)
    lines = header(f"alrow__dfxtp_1 race margin, {corner}", corner)
    lines += [subckt(driver)]
    copies = []
    for name, m16, m17, foot, second in candidates:
        cell = race_cell(flop, f"race_{name}", m16, m17, foot, second)
        lines.append(subckt(cell, ("M17",)))
        pair = math.hypot(sigma(cell.device("M16")), sigma(cell.device("M17")))
        for count in OFFSETS_SIGMA:
            copies.append((name, count, cell.name, count * pair))
    lines += ["", f"vflop vflop 0 {VDD}", *sources(vector), ""]
    control, wanted = [transient(vector)], []
    for index, (_, _, cell_name, offset) in enumerate(copies):
        lines += bench_copy(index, cell_name, "ckin", "din", "vflop", f"off_m17={offset:.5g}")
        more, keys = event_measures(vector, index)
        control += more
        wanted += keys
    lines += ["", ".control", *control, ".endc", ".end", ""]
    return "\n".join(lines), vector, wanted, copies


def study_race(corners=FIVE):
    jobs, plan = [], {}
    for corner in corners:
        name = f"race_{corner}"
        text, vector, wanted, copies = race_deck(corner, RACE_CANDIDATES)
        jobs.append((name, text, wanted))
        plan[name] = (corner, vector, copies)
    results = run_all(jobs)
    data = {}
    for name, (corner, vector, copies) in plan.items():
        values = results[name][0]
        rows = {}
        for index, (candidate, count, _, offset) in enumerate(copies):
            end = values[f"cap0_q1_end_{index}"]
            rows.setdefault(candidate, []).append((count, offset, end))
        data[corner] = {"seconds": results[name][1], "rows": rows}
    save("race", data)
    return data


def study_probe(corners=("ss_n40C_0v50", "sf_n40C_0v50")):
    """Node levels just before the case 1 edge, in the reference netlist and the cell."""
    driver = read_cdl(DRIVER)
    jobs, plan = [], {}
    for corner in corners:
        for tag, path, foot in (("reference", REFERENCE, "c"), ("cell", CELL, "g")):
            flop = read_cdl(path).variant(f"probe_{tag}")
            name = f"probe_{tag}_{corner}"
            text, vector, (wanted, optional) = function_deck(
                name, corner, [subckt(driver), subckt(flop)], [(flop.name, "")])
            before = vector.edges["case1"] - 0.01 * vector.half
            extra = []
            for node in ("n1", "n2", foot):
                extra.append(f"meas tran before_{node} find v(xf0.{node}) at={before:.9e}")
                wanted = wanted + [f"before_{node}"]
            text = text.replace(".endc", "\n".join(extra) + "\n.endc")
            text = text.replace("save ", f"save v(xf0.{foot}) ", 1)
            jobs.append((name, text, (wanted, optional)))
            plan[name] = (corner, tag, foot, vector)
    results = run_all(jobs)
    data = {}
    for name, (corner, tag, foot, vector) in plan.items():
        values = results[name][0]
        data[name] = {"n1": values["before_n1"], "n2": values["before_n2"], foot: values[f"before_{foot}"],
                      "case1_end": values["case1_end_0"], "case1_peak": values["case1_ext_0"]}
    save("probe", data)
    return data


def study_mismatch(corners, copies=MC_COPIES, seed=MC_SEED):
    check_chosen()
    cells, _ = cells_text()
    jobs, plan = [], {}
    for corner in corners:
        name = f"mc_{corner}_{copies}"
        text, vector, wanted = function_deck(
            f"alrow__dfxtp_1 mismatch {corner} {copies} copies seed {seed}", corner, cells,
            [("alrow__dfxtp_1", "")] * copies, seed=seed, mismatch=True, probes=False,
            cycles=MC_CYCLES)
        jobs.append((name, text, wanted))
        plan[name] = (corner, vector)
    results = run_all(jobs)
    data = {}
    for name, (corner, vector) in plan.items():
        values, seconds, _ = results[name]
        summary, failures = judge_copies(vector.events, values, copies)
        delays = {event: sorted(values[f"ckq_{event}_{k}"] for k in range(copies)
                                if f"ckq_{event}_{k}" in values) for event in DELAYS}
        data[corner] = {
            "seconds": seconds, "copies": copies, "seed": seed, "half_period": vector.half,
            "worst": summary, "failures": failures,
            "ckq": {event: {"median": d[len(d) // 2], "max": d[-1], "min": d[0], "count": len(d)}
                    for event, d in delays.items() if d},
        }
        save(f"mc_{corner}_{copies}", data[corner])
    return data


def study_seed(seed=MC_SEED):
    """Two flop copies in one deck with one seed must draw different thresholds."""
    lines = header("alrow__dfxtp_1 mismatch draw check", "ss_n40C_0v50", mismatch=True, seed=seed)
    cells, flop = cells_text()
    lines += cells + ["", f"vdd vdd 0 {VDD}", "vck ck 0 0", "vd d 0 0"]
    for index in range(2):
        lines.append(f"xf{index} ck d 0 0 vdd vdd q{index} alrow__dfxtp_1")
    control, wanted = ["op"], []
    for index in range(2):
        for device in ("m16", "m17", "m3", "mqp"):
            model = "msky130_fd_pr__nfet_01v8_lvt" if device in ("m16", "m17") else "msky130_fd_pr__pfet_01v8"
            key = f"vth_{device}_{index}"
            control += [f"let {key} = @m.xf{index}.x{device}.{model}[vth]", f"print {key}"]
            wanted.append(key)
    lines += ["", ".control", *control, ".endc", ".end", ""]
    results = run_all([("seed_check", "\n".join(lines), wanted)])
    values = results["seed_check"][0]
    save("seed", values)
    return values


def branch(cell, top):
    """The nfets from top down to VGND gated by CK, N1 or N2, in order."""
    def walk(node):
        if node == "VGND":
            return [[]]
        found = []
        for device in cell.devices:
            if device.is_nfet and device.drain == node and device.gate in ("CK", "N1", "N2"):
                found += [[device] + rest for rest in walk(device.source)]
        return found
    paths = walk(top)
    if len(paths) != 1:
        raise StudyError(f"{len(paths)} discharge paths below {top} in {cell.name}, expected one")
    return paths[0]


def ratio_deck(corner):
    """Currents of the racing branches and the capacitances they discharge, before the edge.

    N1 and N2 are brought out as pins of a copy of the cell so that an AC
    current can be injected, and the state (CK low, D low, Q high) is
    set by nodesets.
    """
    driver = read_cdl(DRIVER)
    flop = read_cdl(CELL)
    probe = flop.variant("probe", {})
    probe.pins = flop.pins + ["N1", "N2", "N3"]
    lines = header(f"alrow__dfxtp_1 race ratio, {corner}", corner)
    lines += [subckt(driver), subckt(probe), "", f"vdd vdd 0 {VDD}", "vlow low 0 0"]
    for node in ("n1", "n2"):
        lines += [f"xf_{node} low low 0 0 vdd vdd q_{node} n1_{node} n2_{node} n3_{node} probe",
                  f"i_{node} 0 {node}_{node} dc 0 ac 1",
                  *[f"xl_{node}_{j} q_{node} 0 0 vdd vdd y_{node}_{j} alrow__inv_1" for j in range(FANOUT)],
                  f".nodeset v(n1_{node})={VDD} v(n2_{node})={VDD} v(n3_{node})=0 v(q_{node})={VDD}"]

    # Each branch as at the start of the race: top node, CK and the data
    # gate at VPWR. The b copies have the data gate 10 mV lower, for the slope.
    lines += [f"vck ck 0 {VDD}", f"vg g 0 {VDD}", f"vg2 g2 0 {VDD - 0.01}"]
    for top, tag in (("N2", "17"), ("N1", "16")):
        for copy, gate in (("a", "g"), ("b", "g2")):
            node = f"t{tag}{copy}"
            lines.append(f"vi{tag}{copy} {node} 0 {VDD}")
            path = branch(flop, top)
            for index, device in enumerate(path):
                source = "0" if device.source == "VGND" else f"s{tag}{copy}_{index}"
                driven = "ck" if device.gate == "CK" else gate
                lines.append(f"x{tag}{copy}_{index} {node} {driven} {source} 0 {device.model} "
                             f"w={device.width:g} l={device.length:g}")
                node = source
    control = ["op"]
    wanted = []
    for name in ("i17a", "i17b", "i16a", "i16b"):
        control += [f"let {name} = -i(v{name})", f"print {name}"]
        wanted.append(name)
    control += ["ac lin 1 1e9 1e9",
                "let cn1 = -1/(2*pi*1e9*imag(v(n1_n1)))", "print cn1",
                "let cn2 = -1/(2*pi*1e9*imag(v(n2_n2)))", "print cn2"]
    wanted += ["cn1", "cn2"]
    lines += ["", ".control", *control, ".endc", ".end", ""]
    return "\n".join(lines), wanted, [flop.device("M16")], flop.device("M17")


def study_ratio(corners=FIVE):
    jobs, plan = [], {}
    for corner in corners:
        text, wanted, chain, m17 = ratio_deck(corner)
        jobs.append((f"ratio_{corner}", text, wanted))
        plan[corner] = (chain, m17)
    results = run_all(jobs)
    data = {}
    for corner, (chain, m17) in plan.items():
        values = results[f"ratio_{corner}"][0]
        slope = math.log(values["i17a"] / values["i17b"]) / 0.01
        if not slope > 0:
            raise StudyError(f"ratio {corner}: branch current does not grow with its gate")
        ratio = (values["i17a"] / values["cn2"]) / (values["i16a"] / values["cn1"])
        pair = math.hypot(sigma(chain[0]), sigma(m17))
        data[corner] = {
            "i17": values["i17a"], "i16": values["i16a"],
            "cn1": values["cn1"], "cn2": values["cn2"],
            "current_ratio": values["i17a"] / values["i16a"],
            "cap_ratio": values["cn2"] / values["cn1"],
            "rate_ratio": ratio, "mv_per_efold": 1e3 / slope,
            "margin_mv": 1e3 * math.log(ratio) / slope, "pair_sigma_mv": 1e3 * pair,
            "margin_sigma": math.log(ratio) / slope / pair,
        }
    save("ratio", data)
    return data


def flop_cells(flop=None):
    """Subcircuit texts and the name of the flop: the committed cell unless a variant is given."""
    if flop is None:
        cells, _ = cells_text()
        return cells, "alrow__dfxtp_1"
    return [subckt(read_cdl(DRIVER)), subckt(flop)], flop.name


def energy_deck(corner="tt_025C_0v50", frequency=CLOCK, flop=None):
    _, ramp = CORNERS[corner]
    period = 1 / frequency
    picks = sorted(random.Random(ENERGY_SEED).sample(range(ENERGY_CYCLES), ENERGY_CHANGES))
    total = ENERGY_CYCLES + ENERGY_WARMUP
    start = ENERGY_WARMUP * period
    ck = []
    for cycle in range(total):
        ck += [(cycle * period + period / 2, 1), ((cycle + 1) * period, 0)]
    patterns = {"d0": [], "d1": [(period / 4, 1)], "a10": []}
    level = 0
    for cycle in picks:
        level = 1 - level
        patterns["a10"].append((start + cycle * period + period / 4, level))
    cells, name = flop_cells(flop)
    lines = header(f"{name} energy, {corner}, {frequency:g} Hz", corner)
    lines += cells + ["", pwl("vck", "ckin", ck, ramp, True)]
    control = [f"tran {period / 200:.4e} {start + ENERGY_CYCLES * period:.6e}"]
    wanted = []
    for tag, changes in patterns.items():
        lines += [f"vdrv_{tag} vdrv_{tag} 0 {VDD}", f"vsup_{tag} vsup_{tag} 0 {VDD}",
                  pwl(f"vd_{tag}", f"din_{tag}", changes, ramp, True)]
        copy = bench_copy(tag, name, "ckin", f"din_{tag}", f"vsup_{tag}")
        copy = [line.replace(" vdrv vdrv ", f" vdrv_{tag} vdrv_{tag} ") for line in copy]
        lines += copy
        stop = start + ENERGY_CYCLES * period
        control += [f"meas tran q_{tag} integ i(vsup_{tag}) from={start:.9e} to={stop:.9e}",
                    f"meas tran qdrv_{tag} integ i(vdrv_{tag}) from={start:.9e} to={stop:.9e}"]
        wanted += [f"q_{tag}", f"qdrv_{tag}"]
    lines += ["", ".control", *control, ".endc", ".end", ""]
    return "\n".join(lines), wanted, picks


def energy_row(values):
    row = {}
    for tag in ("d0", "d1", "a10"):
        # ngspice gives a source's current flowing into its positive node
        row[tag] = -values[f"q_{tag}"] * VDD / ENERGY_CYCLES
        row[f"drv_{tag}"] = -values[f"qdrv_{tag}"] * VDD / ENERGY_CYCLES
    row["per_change"] = (row["a10"] - 0.5 * (row["d0"] + row["d1"])) * ENERGY_CYCLES / ENERGY_CHANGES
    return row


COMPARED = [(1, "a"), (2, "d"), (3, "s2"), (4, "s7")]


def gate_area(cell, names=None):
    return sum(d.area for d in cell.devices if names is None or d.name in names)


def study_compare(corner="tt_025C_0v50"):
    reference = read_cdl(REFERENCE)
    jobs, plan = [], {}
    for number, name in COMPARED:
        sizes, series = {n: (z, k) for n, z, k in SIZINGS[number]}[name]
        cell = sizing_cell(reference, f"cand_{name}", sizes, series)
        text, wanted, _ = energy_deck(corner, CLOCK, cell)
        jobs.append((f"compare_energy_{name}", text, wanted))
        text, wanted = leakage_deck(corner, cell)
        jobs.append((f"compare_leakage_{name}", text, wanted))
        plan[name] = cell
    results = run_all(jobs)
    data = {}
    for name, cell in plan.items():
        row = energy_row(results[f"compare_energy_{name}"][0])
        leak = results[f"compare_leakage_{name}"][0]
        row["leakage"] = {state: -leak[f"i_{state}"] for state, *_ in STATES}
        row["area_race"] = gate_area(cell, {"M16", "M16_1", "M16_2", "M17", "M18", "M18B"})
        row["area_total"] = gate_area(cell)
        row["devices"] = {d.name: (d.width, d.length) for d in cell.devices}
        data[name] = row
    save(f"compare_{corner}", data)
    return data


def study_energy(frequencies=(CLOCK,)):
    jobs = []
    picks = None
    for frequency in frequencies:
        text, wanted, picks = energy_deck(frequency=frequency)
        jobs.append((f"energy_{frequency:.0f}", text, wanted))
    results = run_all(jobs)
    data = {"picks": picks}
    for frequency in frequencies:
        values, seconds, _ = results[f"energy_{frequency:.0f}"]
        row = energy_row(values)
        row["seconds"] = seconds
        data[f"{frequency:.0f}"] = row
    save("energy", data)
    return data


STATES = [
    # name, captured D, CK held, D held
    ("q0_ck0_d0", 0, 0, 0), ("q0_ck0_d1", 0, 0, 1), ("q0_ck1_d0", 0, 1, 0), ("q0_ck1_d1", 0, 1, 1),
    ("q1_ck0_d0", 1, 0, 0), ("q1_ck0_d1", 1, 0, 1), ("q1_ck1_d0", 1, 1, 0), ("q1_ck1_d1", 1, 1, 1),
]


def leakage_deck(corner, flop=None):
    half, ramp = CORNERS[corner]
    cells, flop_name = flop_cells(flop)
    lines = header(f"{flop_name} leakage, {corner}", corner)
    lines += cells + ["", f"vdrv vdrv 0 {VDD}"]
    hold = 20 * half
    edge = 2 * half
    stop = 3 * half + hold
    control = [f"tran {half / 200:.4e} {stop:.6e}"]
    wanted = []
    for name, captured, ck_level, d_level in STATES:
        # With CK held high the second edge captures again, so D moves after it.
        ck = [(half, 1), (edge, 0), (3 * half, 1)] if ck_level else [(half, 1), (edge, 0)]
        d = [(half / 2, captured)] if captured else []
        d.append(((3.5 if ck_level else 2.5) * half, d_level))
        lines += [f"vsup_{name} vsup_{name} 0 {VDD}",
                  pwl(f"vck_{name}", f"ckin_{name}", ck, ramp, True),
                  pwl(f"vd_{name}", f"din_{name}", d, ramp, True)]
        lines += bench_copy(name, flop_name, f"ckin_{name}", f"din_{name}", f"vsup_{name}")
        begin = stop - 0.2 * hold
        control += [f"meas tran i_{name} avg i(vsup_{name}) from={begin:.9e} to={stop:.9e}",
                    f"meas tran q_{name} find v(q{name}) at={stop:.9e}"]
        wanted += [f"i_{name}", f"q_{name}"]
    lines += ["", ".control", *control, ".endc", ".end", ""]
    return "\n".join(lines), wanted


def study_leakage(corners=("tt_025C_0v50", "ff_085C_0v50")):
    jobs = []
    for corner in corners:
        text, wanted = leakage_deck(corner)
        jobs.append((f"leakage_{corner}", text, wanted))
    results = run_all(jobs)
    data = {}
    for corner in corners:
        values, seconds, _ = results[f"leakage_{corner}"]
        row = {"seconds": seconds}
        for name, captured, *_ in STATES:
            q = values[f"q_{name}"]
            if abs(q - captured * VDD) > 0.1 * VDD:
                raise StudyError(f"leakage {corner} {name}: Q = {q:.3f} V, not the stored state")
            row[name] = -values[f"i_{name}"]
        data[corner] = row
    save("leakage", data)
    return data


def event_failures(data):
    return {corner: row["failures"] for corner, row in data.items() if row["failures"]}


def equal_draws(data):
    if all(abs(data[f"vth_{d}_0"] - data[f"vth_{d}_1"]) < 1e-6 for d in ("m16", "m17", "m3", "mqp")):
        return {"seed": "the two copies drew equal thresholds"}
    return {}


COMMANDS = {
    "function": lambda args: study_function(args.corner or FIVE),
    "race": lambda args: study_race(args.corner or FIVE),
    "sizing": lambda args: study_sizing(args.corner or FIVE, args.round),
    "ratio": lambda args: study_ratio(args.corner or FIVE),
    "seed": lambda args: study_seed(),
    "mismatch": lambda args: study_mismatch(args.corner or MC_CORNERS, args.copies),
    "energy": lambda args: study_energy(tuple(args.frequency or (CLOCK,))),
    "leakage": lambda args: study_leakage(tuple(args.corner or ("tt_025C_0v50", "ff_085C_0v50"))),
    "compare": lambda args: study_compare(),
    "probe": lambda args: study_probe(tuple(args.corner or ("ss_n40C_0v50", "sf_n40C_0v50"))),
}

# the commands whose data can hold failures
FAILURES = {"function": event_failures, "mismatch": event_failures, "seed": equal_draws}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("study", choices=list(COMMANDS))
    parser.add_argument("--corner", action="append")
    parser.add_argument("--copies", type=int, default=MC_COPIES)
    parser.add_argument("--round", type=int, default=max(SIZINGS))
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--frequency", type=float, action="append")
    args = parser.parse_args()

    preflight()
    for folder in ("runs", "results"):
        (OUT / folder).mkdir(parents=True, exist_ok=True)
    WORKERS_IN_USE[0] = min(args.workers, WORKERS)

    started = time.monotonic()
    data = COMMANDS[args.study](args)
    failed = FAILURES[args.study](data) if args.study in FAILURES else {}
    print(json.dumps(data, indent=1, sort_keys=True))
    print(f"run time {time.monotonic() - started:.0f} s", file=sys.stderr)
    if failed:
        raise StudyError("failing events: " + json.dumps(failed))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, CheckError, NetlistError) as error:
        print(f"dfxtp_1 study: {error}", file=sys.stderr)
        sys.exit(1)
