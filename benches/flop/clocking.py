#!/usr/bin/env python3
"""alrow__dfxtp_1 clock load against cold-corner timing: pin energy, toggling period, setup, sizing round 6."""

import argparse
import json
import math
import random
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE.parent)]

from bench import CORNERS, BenchError, deck_head, kit, parse_measurements, preflight, run_decks  # noqa: E402
from checker import BAND, VDD, CheckError, Event, judge_copies  # noqa: E402
from measure import (PeriodError, PinCharge, captured, close_enough, crossings, read_table,  # noqa: E402
                     refined, setup_bracket, shortest_period, toggled, value_at, windows)
from netlist import Device, NetlistError, read_cdl, subckt  # noqa: E402

ROOT = HERE.parents[1]
OUT = ROOT / "build" / "flop" / "clocking"
CELL = ROOT / "cells" / "alrow__dfxtp_1" / "alrow__dfxtp_1.cdl"
ROUND5 = HERE / "round5.cdl"
INV = ROOT / "cells" / "alrow__inv_1" / "alrow__inv_1.cdl"
NAND = ROOT / "cells" / "alrow__nand2_1" / "alrow__nand2_1.cdl"
KIT_FLOP = "sky130_fd_sc_hd__dfxtp_1"

WORKERS = 6
WORKERS_IN_USE = [WORKERS]

COLD = ["ss_n40C_0v50", "sf_n40C_0v50", "fs_n40C_0v50"]

# Input edges of the ideal sources in front of the driver pairs, and the
# 1 ns edge of the mismatch runs without a CK driver.
RAMP = 1e-9

# toggling
WARMUP = 3
TOGGLES = 20
COARSE = [10e-6 * 2 ** (k / 2) for k in range(15)]
ROUND_GRID = COARSE[:11]
FINE_RATIO = 1.1

# energy
CLOCK = 32.768e3
ENERGY_CYCLES = 200
ENERGY_WARMUP = 2
ENERGY_CHANGES = 20
ENERGY_SEED = 3301
FANOUT = 4

# mismatch slope of the threshold in the kit's models, mV um
MISMATCH_N = 5.456
MISMATCH_P = 5.856


class StudyError(BenchError):
    pass


# decks

def header(title, corner, mismatch=False, seed=None):
    return deck_head(title, corner, mismatch, seed) + [""]


def kit_flop_text():
    """The kit's flop subcircuit, read where the kit lies."""
    path = kit() / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise StudyError(f"kit cell netlist not found at {path}")
    lines, inside = [], False
    for line in path.read_text().splitlines():
        if line.lower().startswith(f".subckt {KIT_FLOP} "):
            inside = True
        if inside:
            lines.append(line)
            if line.lower().startswith(".ends"):
                break
    if not lines or not lines[-1].lower().startswith(".ends"):
        raise StudyError(f"{KIT_FLOP} not found whole in {path}")
    return "\n".join(lines)


def pwl(name, node, changes, ramp):
    """Ideal source from (time, level) changes, each edge ramp long."""
    points, level = [(0.0, 0.0)], 0
    if changes and changes[0][0] == 0:
        level = changes[0][1]
        points = [(0.0, VDD * level)]
        changes = changes[1:]
    for moment, bit in changes:
        if bit == level:
            continue
        points += [(moment, VDD * level), (moment + ramp, VDD * bit)]
        level = bit
    return f"{name} {node} 0 pwl({' '.join(f'{t:.9e} {v:g}' for t, v in points)})"


def pair(tag, source, out, supply):
    """Two alrow__inv_1 in series, so out follows source with a driven edge."""
    return [f"xa{tag} {source} 0 0 {supply} {supply} m{tag} alrow__inv_1",
            f"xb{tag} m{tag} 0 0 {supply} {supply} {out} alrow__inv_1"]


def run_all(jobs, workers=None):
    """jobs: name -> (text, files the deck must write); returns name -> (folder, log text)."""
    runs = run_decks(OUT / "runs", {name: text for name, (text, _) in jobs.items()}, workers or WORKERS_IN_USE[0])
    for name, (_, outputs) in jobs.items():
        for output in outputs:
            runs[name].file(output)
    return {name: (run.folder, run.log) for name, run in runs.items()}


def run_deck(name, text, outputs=()):
    return run_all({name: (text, outputs)}, 1)[name]


def wrdata(path, vectors):
    # wrdata prints nine digits by default, which rounds the time points of a
    # long run together and misplaces the current spikes of its edges
    return ["set numdgt=15", "set wr_singlescale", "set wr_vecnames", f"wrdata {path} {' '.join(vectors)}"]


# cells and candidates

def sigma(device):
    slope = MISMATCH_N if device.is_nfet else MISMATCH_P
    return slope / math.sqrt(device.width * device.length) * 1e-3


def stacked(cell, name, count):
    """Replaces one device by count equal devices in series, drain end first."""
    device = cell.device(name)
    extra, rewire = [], {}
    if count < 2:
        return cell
    nodes = [f"{name.lower()}_s{k}" for k in range(1, count)]
    rewire[name] = {"source": nodes[0]}
    for k in range(1, count):
        source = device.source if k == count - 1 else nodes[k]
        extra.append(device.copy(name=f"{name}_{k}", drain=nodes[k - 1], source=source))
    return cell.variant(cell.name, rewire=rewire, extra=extra)

def fingered(cell, name, count):
    """Adds count - 1 parallel copies of one device, named NAME_f1 and on."""
    device = cell.device(name)
    return cell.variant(cell.name, extra=[device.copy(name=f"{name}_f{k}") for k in range(1, count)])


def candidate_cell(base, name, change):
    """A candidate from the round 5 cell: sizes, then stacks, fingers and extra devices."""
    cell = base.variant(name, change.get("sizes", {}))
    for device, count in change.get("stacks", {}).items():
        cell = stacked(cell, device, count)
    for device, count in change.get("fingers", {}).items():
        cell = fingered(cell, device, count)
    if "extra" in change:
        cell = cell.variant(name, extra=[Device(*fields) for fields in change["extra"]],
                            rewire=change.get("rewire"))
    return cell


def gate_area(cell, gate=None):
    return sum(d.area for d in cell.devices if gate is None or d.gate == gate)


def race_pair_sigma(cell):
    """Sigma of the M16 (first device) and M17 pair, V."""
    return math.hypot(sigma(cell.device("M16")), sigma(cell.device("M17")))


# toggling period

def toggle_deck(title, corner, cells, copies, period_max):
    """copies: (flop subcircuit, period). Each flop feeds D from Q through nand2_1."""
    lines = header(title, corner) + cells + ["", f"vdrv vdrv 0 {VDD}", f"vsup vsup 0 {VDD}"]
    kept = []
    for index, (flop, period) in enumerate(copies):
        lines.append(f"vc{index} cin{index} 0 pulse(0 {VDD} {period / 2:.6e} {RAMP:g} {RAMP:g} "
                     f"{period / 2 - RAMP:.6e} {period:.6e})")
        lines += pair(f"c{index}", f"cin{index}", f"ck{index}", "vdrv")
        lines.append(f"xf{index} ck{index} d{index} 0 0 vsup vsup q{index} {flop}")
        lines.append(f"xn{index} q{index} vsup 0 0 vsup vsup d{index} alrow__nand2_1")
        kept += [f"v(ck{index})", f"v(q{index})"]
    stop = (WARMUP + TOGGLES + 2) * period_max
    control = [f"tran {period_max / 400:.4e} {stop:.9e}"] + wrdata("waves.txt", kept)
    lines += ["", ".control", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def judge_toggles(folder, copies):
    table = read_table((folder / "waves.txt").read_text(), [f"v(ck{i})" for i in range(len(copies))]
                       + [f"v(q{i})" for i in range(len(copies))])
    verdicts = []
    for index in range(len(copies)):
        verdicts.append(toggled(table["time"], table[f"v(ck{index})"], table[f"v(q{index})"],
                                WARMUP, TOGGLES))
    return verdicts


def flop_texts(cells):
    """Subcircuit texts of the drivers, nand2_1 and the given flops (Cell or the kit's name)."""
    texts = [subckt(read_cdl(INV)), subckt(read_cdl(NAND))]
    for cell in cells:
        texts.append(kit_flop_text() if cell == KIT_FLOP else subckt(cell))
    return texts


def flop_name(cell):
    return KIT_FLOP if cell == KIT_FLOP else cell.name


def study_toggle_at(cells, period=1 / CLOCK, corner="ss_n40C_0v50"):
    """Whether each flop toggles at one period, one deck each."""
    texts = flop_texts(cells)
    jobs = {}
    for cell in cells:
        name = flop_name(cell)
        jobs[f"toggle_{corner}_{name}_{period * 1e6:.2f}us"] = (
            toggle_deck(f"toggle {name}", corner, texts, [(name, period)], period), ["waves.txt"])
    results = run_all(jobs)
    data = {}
    for cell in cells:
        name = flop_name(cell)
        folder, _ = results[f"toggle_{corner}_{name}_{period * 1e6:.2f}us"]
        passed, why = judge_toggles(folder, [(name, period)])[0]
        data[name] = {"period": period, "corner": corner, "passed": passed, "why": why}
    return data


def study_period(cells, corners=COLD, grid=COARSE):
    """Shortest toggling period of each flop at each corner: a coarse grid, then a finer one."""
    texts = flop_texts(cells)
    names = [flop_name(c) for c in cells]
    group = names[0] if len(names) == 1 else f"{names[0]}_and_{len(names) - 1}"
    jobs = {}
    for corner in corners:
        for period in grid:
            name = f"period_{corner}_{period * 1e6:.1f}us_{group}"
            jobs[name] = (toggle_deck(name, corner, texts, [(n, period) for n in names], period), ["waves.txt"])
    results = run_all(jobs)
    found = {}
    for corner in corners:
        for index, name in enumerate(names):
            passed = {}
            for period in grid:
                deck = f"period_{corner}_{period * 1e6:.1f}us_{group}"
                passed[period] = judge_toggles(results[deck][0], [(n, period) for n in names])[index]
            found[(corner, name)] = passed

    # finer periods between the last failure and the first pass
    jobs, plan = {}, {}
    for (corner, name), passed in found.items():
        try:
            period, below = shortest_period({p: ok for p, (ok, _) in passed.items()})
        except PeriodError:
            continue
        if below is None:
            continue
        tried = refined(below, period, FINE_RATIO)
        if not tried:
            continue
        deck = f"period_fine_{corner}_{name}"
        copies = [(name, p) for p in tried]
        jobs[deck] = (toggle_deck(deck, corner, texts, copies, max(tried)), ["waves.txt"])
        plan[deck] = (corner, name, copies)
    for deck, (folder, _) in run_all(jobs).items():
        corner, name, copies = plan[deck]
        for (_, period), verdict in zip(copies, judge_toggles(folder, copies)):
            found[(corner, name)][period] = verdict

    data = {}
    for (corner, name), passed in found.items():
        row = {"tested": {f"{p:.4e}": {"passed": ok, "why": why} for p, (ok, why) in sorted(passed.items())}}
        try:
            period, below = shortest_period({p: ok for p, (ok, _) in passed.items()})
            row.update(period=period, failing_below=below)
        except PeriodError as error:
            row.update(period=None, error=str(error))
        data.setdefault(name, {})[corner] = row
    return data


# setup

SETUP_HALF = {"ss_n40C_0v50": 400e-6, "sf_n40C_0v50": 800e-6, "fs_n40C_0v50": 400e-6,
              "tt_025C_0v50": 20e-6, "ff_085C_0v50": 4e-6}


def setup_deck(title, corner, texts, flop, level, offsets, half):
    """Each copy stores 1 - level, then D moves to level offset before the next CK source edge."""
    lines = header(title, corner) + texts + ["", f"vdrv vdrv 0 {VDD}", f"vsup vsup 0 {VDD}"]
    first, second, end = half, 3 * half, 4 * half
    ck = [(first, 1), (2 * half, 0), (second, 1), (end, 0)]
    kept, control = [], []
    for index, offset in enumerate(offsets):
        d = [(0.0, 1 - level), (second - offset, level)]
        lines.append(pwl(f"vc{index}", f"cin{index}", ck, RAMP))
        lines.append(pwl(f"vd{index}", f"din{index}", d, RAMP))
        lines += pair(f"c{index}", f"cin{index}", f"ck{index}", "vdrv")
        lines += pair(f"d{index}", f"din{index}", f"d{index}", "vdrv")
        lines.append(f"xf{index} ck{index} d{index} 0 0 vsup vsup q{index} {flop}")
        lines += [f"xl{index}_{j} q{index} 0 0 vdrv vdrv y{index}_{j} alrow__inv_1" for j in range(FANOUT)]
        at = end - 0.01 * half
        control += [f"meas tran q_end_{index} find v(q{index}) at={at:.9e}",
                    f"meas tran n2_end_{index} find v(xf{index}.n2) at={at:.9e}",
                    f"meas tran n3_end_{index} find v(xf{index}.n3) at={at:.9e}"]
        kept += [f"v(ck{index})", f"v(d{index})", f"v(q{index})"]
    control = [f"tran {half / 2000:.4e} {end:.9e}"] + control + wrdata("waves.txt", kept)
    lines += ["", ".control", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def judge_setup(folder, output, offsets, level, half):
    count = len(offsets)
    wanted = [f"{k}_end_{i}" for i in range(count) for k in ("q", "n2", "n3")]
    values = parse_measurements(output, wanted)
    table = read_table((folder / "waves.txt").read_text(),
                       [f"v({n}{i})" for i in range(count) for n in ("ck", "d", "q")])
    times = table["time"]
    rows = []
    for index, offset in enumerate(offsets):
        ck_edges = [t for t in crossings(times, table[f"v(ck{index})"], VDD / 2) if t > 2.5 * half]
        d_edges = crossings(times, table[f"v(d{index})"], VDD / 2, rising=bool(level))
        q_edges = [t for t in crossings(times, table[f"v(q{index})"], VDD / 2, rising=bool(level))
                   if ck_edges and t > ck_edges[0]]
        if not ck_edges or not d_edges:
            raise StudyError(f"{folder.name}: copy {index} has no CK or D edge")
        setup = ck_edges[0] - d_edges[-1]
        delay = q_edges[0] - ck_edges[0] if q_edges else None
        rows.append({"offset": offset, "setup": setup, "delay": delay,
                     "q_end": values[f"q_end_{index}"], "n2_end": values[f"n2_end_{index}"],
                     "n3_end": values[f"n3_end_{index}"]})
    return rows


def study_setup(cells, corners=COLD, levels=(0, 1)):
    texts = flop_texts(cells)
    coarse = [-4e-6, -1e-6, 0.0] + [0.5e-6 * 1.5 ** k for k in range(16)]
    data = {}
    for stage in ("coarse", "fine"):
        jobs, plan = {}, {}
        for corner in corners:
            half = SETUP_HALF[corner]
            for cell in cells:
                name = flop_name(cell)
                for level in levels:
                    key = (corner, name, level)
                    if stage == "coarse":
                        offsets = [o for o in coarse if o < 0.9 * half]
                    else:
                        row = data.get(key)
                        if row is None or row.get("error") or close_enough(row["failing_below"], row["setup"]):
                            continue
                        low = row["failing_offset"]
                        high = row["offset"]
                        step = max((high - low) / 6, 0.2e-6)
                        offsets = [low + step * k for k in range(1, 6) if low + step * k < high]
                    deck = f"setup_{stage}_{corner}_{name}_{level}"
                    jobs[deck] = (setup_deck(deck, corner, texts, name, level, offsets, half), ["waves.txt"])
                    plan[deck] = (key, offsets, half)
        for deck, (folder, output) in run_all(jobs).items():
            key, offsets, half = plan[deck]
            rows = judge_setup(folder, output, offsets, key[2], half)
            data.setdefault(key, {"rows": []})["rows"] += rows
            entry = data[key]
            entry["rows"].sort(key=lambda r: r["offset"])
            nominal = entry["rows"][-1]["delay"]
            entry["nominal"] = nominal
            results, by_setup = {}, {}
            for row in entry["rows"]:
                try:
                    ok = captured(key[2], row["q_end"], row["n2_end"], row["n3_end"], row["delay"], nominal)
                except CheckError as error:
                    entry["error"] = str(error)
                    break
                row["passed"] = ok
                results[row["setup"]] = ok
                by_setup[row["setup"]] = row["offset"]
            if entry.get("error"):
                continue
            try:
                least, below = setup_bracket(results)
            except CheckError as error:
                entry["error"] = str(error)
                continue
            entry.update(setup=least, failing_below=below, offset=by_setup[least],
                         failing_offset=by_setup[below] if below is not None else None)
    return {f"{c}|{n}|{l}": v for (c, n, l), v in data.items()}


# energy

def energy_deck(title, corner, texts, flop, period, patterns, cycles=ENERGY_CYCLES):
    """patterns: tag -> D changes. Each has its own flop supply, CK and D driver pairs and sense sources."""
    total = cycles + ENERGY_WARMUP
    start = ENERGY_WARMUP * period
    stop = start + cycles * period
    ck = []
    for cycle in range(total):
        ck += [(cycle * period + period / 2, 1), ((cycle + 1) * period, 0)]
    lines = header(title, corner) + texts + [""]
    kept = []
    for tag, changes in patterns.items():
        lines += [f"vsup_{tag} vsup_{tag} 0 {VDD}", f"vdrv_{tag} vdrv_{tag} 0 {VDD}",
                  pwl(f"vc_{tag}", f"cin_{tag}", ck, RAMP), pwl(f"vd_{tag}", f"din_{tag}", changes, RAMP)]
        lines += pair(f"c_{tag}", f"cin_{tag}", f"ckd_{tag}", f"vdrv_{tag}")
        lines += pair(f"d_{tag}", f"din_{tag}", f"dd_{tag}", f"vdrv_{tag}")
        # sense sources carry the pin currents, positive into the pins
        lines += [f"vsck_{tag} ckd_{tag} ck_{tag} 0", f"vsd_{tag} dd_{tag} d_{tag} 0",
                  f"xf_{tag} ck_{tag} d_{tag} 0 0 vsup_{tag} vsup_{tag} q_{tag} {flop}"]
        lines += [f"xl_{tag}_{j} q_{tag} 0 0 vdrv_{tag} vdrv_{tag} y_{tag}_{j} alrow__inv_1" for j in range(FANOUT)]
        kept += [f"i(vsup_{tag})", f"i(vsck_{tag})", f"i(vsd_{tag})", f"v(ck_{tag})", f"v(d_{tag})", f"v(q_{tag})"]
    control = [f"tran {period / 100:.4e} {stop:.9e}"] + wrdata("waves.txt", kept)
    lines += ["", ".control", *control, ".endc", ".end", ""]
    return "\n".join(lines), ck, start, stop


def energy_patterns(period, activity=True):
    start = ENERGY_WARMUP * period
    patterns = {"d0": [], "d1": [(period / 4, 1)]}
    if activity:
        picks = sorted(random.Random(ENERGY_SEED).sample(range(ENERGY_CYCLES), ENERGY_CHANGES))
        level, changes = 0, []
        for cycle in picks:
            level = 1 - level
            changes.append((start + cycle * period + period / 4, level))
        patterns["a10"] = changes
    return patterns


def judge_energy(folder, patterns, ck, start, stop, cycles=ENERGY_CYCLES):
    columns = []
    for tag in patterns:
        columns += [f"i(vsup_{tag})", f"i(vsck_{tag})", f"i(vsd_{tag})", f"v(ck_{tag})", f"v(d_{tag})", f"v(q_{tag})"]
    table = read_table((folder / "waves.txt").read_text(), columns)
    times = table["time"]
    rows = {}
    for tag, changes in patterns.items():
        # a source's current flows into its positive node, so the supply's is negated
        own = -sum_integral(times, table[f"i(vsup_{tag})"], start, stop) * VDD / cycles
        clock = PinCharge.from_waves(table, f"i(vsck_{tag})", f"v(ck_{tag})", windows(ck, start, stop), cycles)
        data = PinCharge.from_waves(table, f"i(vsd_{tag})", f"v(d_{tag})", windows(changes, start, stop), cycles)
        rows[tag] = {"own": own, "ck": clock.energy, "d": data.energy,
                     "sum": own + clock.energy + data.energy,
                     "ck_capacitance": clock.capacitance, "d_capacitance": data.capacitance}
    return rows


def sum_integral(times, values, begin, end):
    from measure import integral
    return integral(times, values, begin, end)


def study_energy(cells, corner="tt_025C_0v50", period=1 / CLOCK, activity=True, cycles=ENERGY_CYCLES, periods=None):
    """periods: flop name -> period, where each flop runs at its own."""
    texts = flop_texts(cells)
    jobs, plan = {}, {}
    for cell in cells:
        name = flop_name(cell)
        own_period = periods[name] if periods else period
        patterns = energy_patterns(own_period, activity)
        deck = f"energy_{corner}_{name}_{own_period * 1e6:.1f}us"
        text, ck, start, stop = energy_deck(deck, corner, texts, name, own_period, patterns, cycles)
        jobs[deck] = (text, ["waves.txt"])
        plan[deck] = (name, own_period, patterns, ck, start, stop)
    data = {}
    for deck, (folder, _) in run_all(jobs).items():
        name, own_period, patterns, ck, start, stop = plan[deck]
        data[name] = {"period": own_period, "rows": judge_energy(folder, patterns, ck, start, stop, cycles)}
    return data


def dummy_pin_deck(title, corner, capacitance, period=1 / CLOCK, cycles=20):
    """A capacitor behind the same CK driver pair and sense source as a flop's pin."""
    ck = []
    for cycle in range(cycles + ENERGY_WARMUP):
        ck += [(cycle * period + period / 2, 1), ((cycle + 1) * period, 0)]
    start, stop = ENERGY_WARMUP * period, (ENERGY_WARMUP + cycles) * period
    lines = header(title, corner) + [subckt(read_cdl(INV)), "", f"vdrv vdrv 0 {VDD}",
                                     pwl("vc", "cin", ck, RAMP)]
    lines += pair("c", "cin", "ckd", "vdrv")
    lines += ["vsck ckd pin 0", f"cpin pin 0 {capacitance:g}"]
    control = [f"tran {period / 100:.4e} {stop:.9e}"] + wrdata("waves.txt", ["i(vsck)", "v(pin)"])
    lines += ["", ".control", *control, ".endc", ".end", ""]
    return "\n".join(lines), ck, start, stop, cycles


def dummy_pin(capacitance, corner="tt_025C_0v50"):
    text, ck, start, stop, cycles = dummy_pin_deck("dummy pin", corner, capacitance)
    folder, _ = run_deck(f"dummy_{capacitance:g}", text, ["waves.txt"])
    table = read_table((folder / "waves.txt").read_text(), ["i(vsck)", "v(pin)"])
    return PinCharge.from_waves(table, "i(vsck)", "v(pin)", windows(ck, start, stop), cycles)


# CK capacitance by a second method

def ac_capacitance_deck(title, corner, texts, flop, steps=10, frequency=100e3):
    """Small-signal current into CK at DC levels from 0 to VPWR, with D and Q held at 0."""
    held = ".nodeset v(q)=0"
    if flop != KIT_FLOP:
        held += f" v(xf.n1)={VDD} v(xf.n2)=0 v(xf.n3)={VDD} v(xf.db)={VDD}"
    lines = header(title, corner) + texts + ["", f"vsup vsup 0 {VDD}", "vd d 0 0",
                                             "vck ck 0 dc 0 ac 1",
                                             f"xf ck d 0 0 vsup vsup q {flop}", held]
    lines += [f"xl_{j} q 0 0 vsup vsup y_{j} alrow__inv_1" for j in range(FANOUT)]
    control = []
    for step in range(steps + 1):
        level = VDD * step / steps
        control += [f"alter vck dc = {level:.4f}", "op", f"let q_{step} = v(q)", f"print q_{step}",
                    f"ac lin 1 {frequency:g} {frequency:g}",
                    f"let c_{step} = imag(-i(vck)) / (2 * pi * {frequency:g})", f"print c_{step}"]
    lines += ["", ".control", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def ac_capacitance(output, steps=10):
    values = parse_measurements(output, [f"c_{k}" for k in range(steps + 1)] + [f"q_{k}" for k in range(steps + 1)])
    for k in range(steps + 1):
        if abs(values[f"q_{k}"]) > BAND * VDD:
            raise StudyError(f"Q left 0 at CK = {VDD * k / steps:.2f} V in the AC deck")
    levels = [values[f"c_{k}"] for k in range(steps + 1)]
    # charge over swing: the trapezoidal mean of C over the swing
    return sum((a + b) / 2 for a, b in zip(levels, levels[1:])) / steps, levels


# events

# The mismatch vector: capture of 0 from Q = 1 (the race), case 1 (a D pulse
# while CK is low with Q = 0), capture of 1 from Q = 0 (M15 against M19 and
# M12), then the holds and captures that follow. The last CK-high phase is
# eight half periods long with D falling early in it, which at fs 85 C is
# longer than a 32.768 kHz phase, so that N1 must stay low against pfet
# leakage through M12 and M19.
EVENT_CYCLES = [
    ("1111", "1111", 1, []),
    ("1100", "0000", 1, [("high", "cap0_q1", 0, False)]),
    ("0110", "0000", 1, [("low", "hold0_dpulse", 0, True), ("high", "case1", 0, True)]),
    ("0011", "1111", 1, [("low", "hold0_drise", 0, True), ("high", "cap1_q0", 1, False)]),
    ("1111", "1100", 1, [("low", "hold1_low", 1, True), ("high", "cap1_q1_dfall", 1, True)]),
    ("0000", "0000", 1, [("low", "hold1_d0", 1, True), ("high", "cap0_q1_held", 0, False)]),
    ("0000", "0110", 1, [("low", "hold0_low", 0, True), ("high", "cap0_q0_dpulse", 0, True)]),
    ("0011", "1111", 1, [("high", "cap1_before_long_high", 1, False)]),
    ("1111", "10000000", 1, [("high", "hold1_long_high", 1, True)], 8),
]
EVENT_HALF = {"tt_025C_0v50": 10e-6, "ss_n40C_0v50": 200e-6, "ff_085C_0v50": 2e-6,
              "sf_n40C_0v50": 400e-6, "fs_n40C_0v50": 200e-6, "fs_085C_0v50": 2e-6}


def event_deck(title, corner, texts, copies, clock="pair", mismatch=False, seed=None, half=None):
    """copies: (flop subcircuit, instance parameters). clock: "pair" drives CK through two
    alrow__inv_1, "ideal" straight from a source with a 1 ns edge. D always comes through a pair."""
    from dfxtp_1 import Vector, delay_measures, event_measures
    vector = Vector(half or EVENT_HALF[corner], RAMP, EVENT_CYCLES)
    lines = header(title, corner, mismatch, seed) + texts + ["", f"vdrv vdrv 0 {VDD}", f"vsup vsup 0 {VDD}",
                                                             pwl("vc", "cin", vector.clock_changes(), RAMP),
                                                             pwl("vd", "din", vector.data_changes(), RAMP)]
    kept = " ".join(f"v(q{index}) v(ck{index})" for index in range(len(copies)))
    control, wanted, optional = [f"save {kept}", f"tran {vector.half / 200:.4e} {vector.stop:.9e}"], [], []
    for index, (flop, params) in enumerate(copies):
        if clock == "pair":
            lines += pair(f"c{index}", "cin", f"ck{index}", "vdrv")
        elif clock == "ideal":
            lines.append(f"vck{index} ck{index} cin 0")
        else:
            raise StudyError(f"unknown clock drive {clock}")
        lines += pair(f"d{index}", "din", f"d{index}", "vdrv")
        lines.append(f"xf{index} ck{index} d{index} 0 0 vsup vsup q{index} {flop} {params}".rstrip())
        lines += [f"xl{index}_{j} q{index} 0 0 vdrv vdrv y{index}_{j} alrow__inv_1" for j in range(FANOUT)]
        more, names = event_measures(vector, index)
        control += more
        wanted += names
        more, names = delay_measures_for(vector, index)
        control += more
        optional += names
    lines += ["", ".control", *control, ".endc", ".end", ""]
    return "\n".join(lines), vector, (wanted, optional)


DELAYS = {"cap0_q1": "fall", "cap1_q0": "rise"}


def delay_measures_for(vector, tag):
    lines, names = [], []
    for event, direction in DELAYS.items():
        since = vector.edges[event] - 0.02 * vector.half
        lines.append(f"meas tran ckq_{event}_{tag} trig v(ck{tag}) val={VDD / 2} td={since:.9e} rise=1 "
                     f"targ v(q{tag}) val={VDD / 2} td={since:.9e} {direction}=1")
        names.append(f"ckq_{event}_{tag}")
    return lines, names


def study_events(cells, corners, sigmas=(0, 3), clock="pair", vector="events"):
    """Every event of a vector for each cell, with M17's threshold raised by each count
    of the M16-M17 pair sigma, one deck per cell and corner. vector: "events" (the
    mismatch vector above) or "function" (the flop study's 13-cycle vector, CK from
    one alrow__inv_1)."""
    from dfxtp_1 import function_deck
    jobs, plan = {}, {}
    for cell in cells:
        texts = [subckt(read_cdl(INV)), subckt(read_cdl(NAND)), subckt(cell, ("M17",))]
        pair_sigma = race_pair_sigma(cell)
        copies = [(cell.name, f"off_m17={count * pair_sigma:.5g}") for count in sigmas]
        for corner in corners:
            deck = f"{vector}_{corner}_{clock}_{cell.name}"
            if vector == "events":
                text, built, wanted = event_deck(deck, corner, texts, copies, clock)
            else:
                text, built, wanted = function_deck(deck, corner, texts, copies, probes=False)
            jobs[deck] = (text, [])
            plan[deck] = (cell.name, corner, built, wanted)
    data = {}
    for deck, (folder, output) in run_all(jobs).items():
        name, corner, built, (wanted, optional) = plan[deck]
        values = parse_measurements(output, wanted, optional)
        for index, count in enumerate(sigmas):
            margins = {event.name: event.judge(values, index) for event in built.events}
            worst = min(margins, key=margins.get)
            data.setdefault(name, {}).setdefault(corner, {})[count] = {
                "worst_event": worst, "worst_margin": margins[worst],
                "failed": sorted(k for k, m in margins.items() if m < 0),
                "case1_peak": values.get(f"case1_ext_{index}"),
                "ckq": {k: values.get(f"ckq_{k}_{index}") for k in ("cap0_q1", "cap1_q0")}}
    return data


# mismatch

# One fixed seed for each deck of at most 50 copies, so that a failing copy
# can be rerun alone from its deck's seed and its index.
MC_COPIES = 50
MC_SEEDS = {
    ("ss_n40C_0v50", "pair"): [61001, 61002, 61003, 61004], ("ss_n40C_0v50", "ideal"): [61011, 61012],
    ("sf_n40C_0v50", "pair"): [62001, 62002, 62003, 62004], ("sf_n40C_0v50", "ideal"): [62011, 62012],
    ("fs_n40C_0v50", "pair"): [63001, 63002, 63003, 63004], ("fs_n40C_0v50", "ideal"): [63011, 63012],
    # the hold of a 1 through a long CK-high phase, where pfet leakage is worst
    ("fs_085C_0v50", "pair"): [64001, 64002],
}


def study_mismatch(cell, corners=COLD, clocks=("pair", "ideal"), copies=MC_COPIES, seeds=MC_SEEDS, only=None):
    """Copies of one cell with the kit's mismatch, in decks of at most 50 copies with their own seeds.
    only: run just these seeds of the table."""
    if copies > 50:
        raise StudyError("a mismatch deck holds at most 50 copies")
    if only:
        unknown = set(only) - {seed for listed in seeds.values() for seed in listed}
        if unknown:
            raise StudyError(f"seeds {sorted(unknown)} are not in the mismatch table")
        seeds = {key: [seed for seed in listed if seed in only] for key, listed in seeds.items()}
        seeds = {key: listed for key, listed in seeds.items() if listed}
    texts = [subckt(read_cdl(INV)), subckt(read_cdl(NAND)), subckt(cell)]
    jobs, plan = {}, {}
    for corner in corners:
        drives = [clock for clock in clocks if (corner, clock) in seeds]
        if not drives:
            raise StudyError(f"no mismatch seeds for {corner} with a {' or '.join(clocks)} CK")
        for clock in drives:
            for seed in seeds[(corner, clock)]:
                deck = f"mc_{corner}_{clock}_{seed}_{cell.name}"
                text, built, wanted = event_deck(f"{cell.name} mismatch {corner} {clock} CK seed {seed}", corner,
                                                 texts, [(cell.name, "")] * copies, clock, mismatch=True, seed=seed)
                jobs[deck] = (text, [])
                plan[deck] = (corner, clock, seed, built, wanted)
    data = {}
    for deck, (folder, output) in run_all(jobs).items():
        corner, clock, seed, built, (wanted, optional) = plan[deck]
        values = parse_measurements(output, wanted, optional)
        summary, failures = judge_copies(built.events, values, copies)
        row = data.setdefault(f"{corner}|{clock}", {"copies": 0, "failures": [], "worst": {}, "decks": []})
        row["copies"] += copies
        row["decks"].append(seed)
        row["failures"] += [{"seed": seed, "copy": copy, "event": event} for event, copy in failures]
        for event, (margin, copy) in summary.items():
            if event not in row["worst"] or margin < row["worst"][event]["margin"]:
                row["worst"][event] = {"margin": margin, "seed": seed, "copy": copy}
        for event in DELAYS:
            delays = [values[f"ckq_{event}_{k}"] for k in range(copies) if f"ckq_{event}_{k}" in values]
            if delays:
                row.setdefault("ckq_max", {})[event] = max(delays + [row.get("ckq_max", {}).get(event, 0)])
    return data


def study_draws(cell, seed=MC_SEEDS[("ss_n40C_0v50", "pair")][0]):
    """Two copies in one mismatch deck with one seed must draw different thresholds."""
    lines = header("alrow__dfxtp_1 mismatch draws", "ss_n40C_0v50", True, seed)
    lines += [subckt(cell), "", f"vdd vdd 0 {VDD}", "vck ck 0 0", "vd d 0 0"]
    lines += [f"xf{k} ck d 0 0 vdd vdd q{k} {cell.name}" for k in range(2)]
    control, wanted = ["op"], []
    probes = [d for d in cell.devices if d.name in ("M16", "M17", "M3", "MQP")]
    for k in range(2):
        for device in probes:
            model = "msky130_fd_pr__nfet_01v8_lvt" if device.is_nfet else "msky130_fd_pr__pfet_01v8"
            key = f"vth_{device.name.lower()}_{k}"
            control += [f"let {key} = @m.xf{k}.x{device.name.lower()}.{model}[vth]", f"print {key}"]
            wanted.append(key)
    lines += ["", ".control", *control, ".endc", ".end", ""]
    _, output = run_deck("draws", "\n".join(lines))
    values = parse_measurements(output, wanted)
    same = [d.name for d in probes if values[f"vth_{d.name.lower()}_0"] == values[f"vth_{d.name.lower()}_1"]]
    if same:
        raise StudyError(f"copies drew equal thresholds for {', '.join(same)} with seed {seed}")
    return values


# The race devices and the sense of a threshold shift that helps N1 win:
# the N2 branch (M18 over M17) slower, the N1 branch (M16 on M18B) faster.
RACE_SHIFTS = {"M18": 1, "M17": 1, "M16": -1, "M18B": -1}


# The devices that keep N1 low through a long CK-high phase after a capture
# of 1 at fs 85 C, and the sense of a shift that helps N1 rise: the pfets
# that leak into N1 stronger, its pull-down and M17 weaker.
HOLD_SHIFTS = {"M12": -1, "M19": -1, "M16": 1, "M18B": 1, "M17": -1}


def race_devices(cell, senses=None):
    """Every device of the named groups, stack members and fingers included."""
    senses = RACE_SHIFTS if senses is None else senses
    found = []
    for device in cell.devices:
        base = device.name.split("_")[0]
        if base in senses:
            found.append((device.name, senses[base]))
    return found


def study_race_shifts(cells, corner="sf_n40C_0v50", clock="pair", count=3, senses=None):
    """Every event with CK from our own driver pair, with no shift, with M17 raised by
    count sigma of the M16-M17 pair, and with each device of the group alone shifted
    by count of its own sigma in the harmful sense (RACE_SHIFTS: against the capture
    of 0 from Q = 1; HOLD_SHIFTS: against a 1 held through a long CK-high phase)."""
    jobs, plan = {}, {}
    for cell in cells:
        devices = race_devices(cell, senses)
        texts = [subckt(read_cdl(INV)), subckt(read_cdl(NAND)), subckt(cell, tuple(name for name, _ in devices))]
        labels = [("none", "")]
        labels.append((f"M17 +{count} pair sigma", f"off_m17={count * race_pair_sigma(cell):.5g}"))
        for name, sense in devices:
            shift = sense * count * sigma(cell.device(name))
            labels.append((f"{name} {'+' if sense > 0 else '-'}{count} sigma", f"off_{name.lower()}={shift:.5g}"))
        deck = f"shifts_{corner}_{clock}_{cell.name}"
        text, built, wanted = event_deck(deck, corner, texts, [(cell.name, params) for _, params in labels], clock)
        jobs[deck] = (text, [])
        plan[deck] = (cell.name, labels, built, wanted)
    data = {}
    for deck, (folder, output) in run_all(jobs).items():
        name, labels, built, (wanted, optional) = plan[deck]
        values = parse_measurements(output, wanted, optional)
        rows = {}
        for index, (label, _) in enumerate(labels):
            margins = {event.name: event.judge(values, index) for event in built.events}
            rows[label] = {"failed": sorted(k for k, m in margins.items() if m < 0),
                           "worst_margin": min(margins.values()),
                           "case1_peak": values.get(f"case1_ext_{index}")}
        data[name] = rows
    return data


def study_leakage(cells, corner="ff_085C_0v50"):
    """Supply current of each cell in the eight states of Q, CK and D (the flop study's leakage deck)."""
    from dfxtp_1 import STATES, leakage_deck
    jobs = {}
    for cell in cells:
        text, wanted = leakage_deck(corner, cell)
        jobs[f"leakage_{corner}_{cell.name}"] = (text, [])
    data = {}
    results = run_all(jobs)
    for cell in cells:
        _, output = results[f"leakage_{corner}_{cell.name}"]
        _, wanted = leakage_deck(corner, cell)
        values = parse_measurements(output, wanted)
        row = {}
        for state, captured_level, *_ in STATES:
            if abs(values[f"q_{state}"] - captured_level * VDD) > BAND * VDD:
                raise StudyError(f"leakage {corner} {cell.name} {state}: Q = {values[f'q_{state}']:.3f} V")
            row[state] = -values[f"i_{state}"]
        data[cell.name] = row
    return data


def study_round(names):
    """Every figure of a sizing round for each candidate that qualifies, from one set of runs.
    A candidate qualifies when it passes every event at sf -40 C with a driven CK, with M17 raised
    by 3 sigma of the M16-M17 pair or one race device shifted by 3 of its own sigma (RACE_SHIFTS);
    every event of the function vector at the six corners with M17 at 0 and 3 sigma of the pair;
    and every event at fs 85 C with a driven CK and one device of HOLD_SHIFTS shifted by 3 sigma
    (the review's finding that a 1 was lost through a long CK-high phase there). A candidate that
    fails is dropped and gets no figures."""
    cells = base_cells(names)
    data = {cell.name: {"gate_um2": gate_area(cell), "ck_gate_um2": gate_area(cell, "CK"),
                        "devices": len(cell.devices)} for cell in cells}
    # the shifted runs at sf first, then the function vector for the candidates that passed them
    race = study_race_shifts(cells)
    for cell in cells:
        row = data[cell.name]
        row["failed"] = [f"{event} at sf_n40C_0v50 with driven CK, {label}"
                         for label, result in race[cell.name].items() for event in result["failed"]]
        row["race"] = race[cell.name]
        row["case1_peak_mv"] = max((r["case1_peak"] or 0) * 1e3 for r in race[cell.name].values())
    survivors = [cell for cell in cells if not data[cell.name]["failed"]]
    function = study_events(survivors, list(CORNERS), (0, 3), vector="function") if survivors else {}
    hold = study_race_shifts(survivors, "fs_085C_0v50", senses=HOLD_SHIFTS) if survivors else {}
    for cell in cells:
        row = data[cell.name]
        for corner, counts in function.get(cell.name, {}).items():
            for count, result in counts.items():
                row["failed"] += [f"{event} at {corner}, {count} sigma" for event in result["failed"]]
        if cell.name in hold:
            row["hold"] = hold[cell.name]
            row["hold_failed"] = sorted(label for label, result in hold[cell.name].items() if result["failed"])
            row["failed"] += [f"{event} at fs_085C_0v50 with driven CK, {label}"
                              for label, result in hold[cell.name].items() for event in result["failed"]]
        row["qualified"] = not row["failed"]
    qualified = [cell for cell in cells if data[cell.name]["qualified"]]
    if not qualified:
        return data

    # figures of the qualified candidates
    energy = study_energy(qualified, "tt_025C_0v50", 1 / CLOCK)
    leakage = study_leakage(qualified)
    periods = study_period(qualified, COLD, ROUND_GRID)
    toggles = study_toggle_at(qualified, 1 / CLOCK)
    for cell in qualified:
        row = data[cell.name]
        rows = energy[cell.name]["rows"]
        row["ck_fF"] = rows["d0"]["ck_capacitance"] * 1e15
        row["sum_0pct_fJ"] = max(rows["d0"]["sum"], rows["d1"]["sum"]) * 1e15
        row["sum_10pct_fJ"] = rows["a10"]["sum"] * 1e15
        row["energy"] = rows
        row["leakage_ff_mean_nA"] = sum(leakage[cell.name].values()) / len(leakage[cell.name]) * 1e9
        row["leakage_ff_max_nA"] = max(leakage[cell.name].values()) * 1e9
        row["period_us"] = {corner: (r["period"] * 1e6 if r["period"] else None)
                            for corner, r in periods[cell.name].items()}
        row["periods_tested"] = periods[cell.name]
        row["at32k"] = toggles[cell.name]["passed"]
    return data


def screen(cells):
    """A quick look at candidates: CK charge at tt, events at sf with CK from a pair,
    the toggling period at the cold corners."""
    summary = {}
    energy = study_energy(cells, "tt_025C_0v50", 1 / CLOCK, activity=False, cycles=20)
    for name, row in energy.items():
        summary.setdefault(name, {})["ck_fF"] = row["rows"]["d0"]["ck_capacitance"] * 1e15
        summary[name]["sum_d0_fJ"] = row["rows"]["d0"]["sum"] * 1e15
        summary[name]["own_d0_fJ"] = row["rows"]["d0"]["own"] * 1e15
    for cell in cells:
        summary[cell.name]["gate_um2"] = gate_area(cell)
        summary[cell.name]["ck_gate_um2"] = gate_area(cell, "CK")
    events = study_events(cells, ["sf_n40C_0v50"], (0, 3, 6))
    for name, corners in events.items():
        for count, row in corners["sf_n40C_0v50"].items():
            summary[name][f"sf_{count}sigma"] = (row["worst_event"], round(row["worst_margin"] * 1e3, 1),
                                                 round((row["case1_peak"] or 0) * 1e3, 1))
    periods = study_period(cells, COLD, [10e-6 * 2 ** (k / 2) for k in range(10)])
    for name, corners in periods.items():
        for corner, row in corners.items():
            summary[name][f"period_{corner[:2]}_us"] = row["period"] and round(row["period"] * 1e6, 1)
    for name, row in summary.items():
        print(name, json.dumps(row), file=sys.stderr)
    return summary


# device current per micron

DEVICE_WIDTHS = [0.42, 0.5, 0.55, 0.6, 0.65, 0.75, 0.84, 1.0, 1.65]


def study_device_current(corners=("tt_025C_0v50", "ss_n40C_0v50", "sf_n40C_0v50", "fs_n40C_0v50", "ff_085C_0v50")):
    """On-current per micron of one finger of pfet_01v8 (L = 0.15 um) and nfet_01v8_lvt
    (L = 0.5 um) against width, with 0.5 V from gate and drain to source."""
    jobs = {}
    for corner in corners:
        lines = header(f"device current per micron, {corner}", corner) + [f"vdd vdd 0 {VDD}"]
        for index, width in enumerate(DEVICE_WIDTHS):
            lines += [f"vs{index} s{index} 0 0", f"xp{index} s{index} 0 vdd vdd sky130_fd_pr__pfet_01v8 w={width} l=0.15",
                      f"vn{index} dn{index} 0 {VDD}", f"xn{index} dn{index} vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w={width} l=0.5"]
        control = ["op"]
        for index in range(len(DEVICE_WIDTHS)):
            control += [f"let pfet_{index} = abs(i(vs{index}))", f"print pfet_{index}",
                        f"let nfet_{index} = abs(i(vn{index}))", f"print nfet_{index}"]
        jobs[f"devices_{corner}"] = ("\n".join(lines + [".control", *control, ".endc", ".end", ""]), [])
    wanted = [f"{kind}_{index}" for index in range(len(DEVICE_WIDTHS)) for kind in ("pfet", "nfet")]
    data = {}
    for name, (_, output) in run_all(jobs).items():
        values = parse_measurements(output, wanted)
        data[name.removeprefix("devices_")] = {
            f"{width}": {"pfet_nA_per_um": values[f"pfet_{index}"] / width * 1e9,
                         "nfet_nA_per_um": values[f"nfet_{index}"] / width * 1e9}
            for index, width in enumerate(DEVICE_WIDTHS)}
    return data


# round report

REPORT_TABLE = ROOT / "doc" / "studies" / "dfxtp_1_round6.rst"
REPORT_PLOT = ROOT / "doc" / "studies" / "dfxtp_1_round6.svg"
GENERATOR = "python3 benches/flop/clocking.py report"


# the event named first when a run failed several
TELLING = ["cap0_q1", "case1", "hold1_long_high", "hold1_d0", "cap1_q0"]


def first_failure(failed):
    """The first failing run of a candidate, as its most telling event and how many more failed in it."""
    if not failed:
        raise StudyError("a dropped candidate has no failing event")
    condition = failed[0].split(" at ", 1)[1]
    events = [entry.split(" at ", 1)[0] for entry in failed if entry.split(" at ", 1)[1] == condition]
    named = next((event for event in TELLING if event in events), events[0])
    more = len(events) - 1
    return f"{named}{f' and {more} more' if more else ''} at {condition}"


def report_table(data):
    """An RST list-table of the qualified candidates, least 0% sum first."""
    lines = [f".. generated by {GENERATOR} from build/flop/clocking/results/round6*.json", "",
             ".. list-table::", "   :header-rows: 1", ""]
    head = ["candidate", "devices", "gate area (um2)", "CK gate area (um2)", "CK pin (fF)",
            "sum at 0% (fJ)", "sum at 10% (fJ)", "leakage at ff, mean (nA)",
            "period at ss (us)", "toggles at 30.52 us, ss", "period at sf (us)", "period at fs (us)"]
    rows = []
    for name, row in sorted(data.items(), key=lambda item: item[1].get("sum_0pct_fJ", math.inf)):
        if not row["qualified"]:
            continue
        periods = row["period_us"]

        def period(corner):
            value = periods.get(corner)
            if value is None:
                return "none found"
            tested = row.get("periods_tested", {}).get(corner, {})
            # the shortest period of the grid passed, so the flop may toggle faster still
            if tested and tested.get("failing_below") is None:
                return f"{value:.1f} or less"
            return f"{value:.1f}"
        label = f"**{name}** (chosen)" if name == "alrow__dfxtp_1" or name == CHOSEN else name
        rows.append([label, str(row["devices"]), f"{row['gate_um2']:.2f}", f"{row['ck_gate_um2']:.3f}",
                     f"{row['ck_fF']:.2f}", f"{row['sum_0pct_fJ']:.3f}", f"{row['sum_10pct_fJ']:.3f}",
                     f"{row['leakage_ff_mean_nA']:.2f}", period("ss_n40C_0v50"),
                     {True: "yes", False: "no"}.get(row.get("at32k"), "not run"), period("sf_n40C_0v50"),
                     period("fs_n40C_0v50")])
    for cells in [head] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    dropped = sorted((name, first_failure(row["failed"])) for name, row in data.items() if not row["qualified"])
    if dropped:
        lines += ["", "Dropped, with the first failing run: " +
                  "; ".join(f"{name} ({why})" for name, why in dropped) + "."]
    return "\n".join(lines) + "\n"


def report_plot(data, width=640, height=420):
    """SVG of the 0% sum against the shortest toggling period at ss -40 C."""
    points = [(name, row["period_us"].get("ss_n40C_0v50"), row["sum_0pct_fJ"])
              for name, row in sorted(data.items()) if row["qualified"]]
    points = [(n, p, e) for n, p, e in points if p is not None]
    if not points:
        raise StudyError("no qualified candidate has a period at ss_n40C_0v50 to plot")
    left, right, top, bottom = 70, 20, 20, 50
    x_low, x_high = 20.0, max(p for _, p, _ in points) * 1.1
    y_low, y_high = 0.0, max(max(e for *_, e in points), 1.27) * 1.1

    def x(value):
        return left + (value - x_low) / (x_high - x_low) * (width - left - right)

    def y(value):
        return height - bottom - (value - y_low) / (y_high - y_low) * (height - top - bottom)
    out = [f"<!-- generated by {GENERATOR} from build/flop/clocking/results/round6*.json -->",
           f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
           f'font-family="sans-serif" font-size="11">',
           f'<rect width="{width}" height="{height}" fill="white"/>',
           f'<line x1="{left}" y1="{y(y_low):.1f}" x2="{width - right}" y2="{y(y_low):.1f}" stroke="black"/>',
           f'<line x1="{left}" y1="{top}" x2="{left}" y2="{y(y_low):.1f}" stroke="black"/>']
    step = 10 if x_high - x_low < 120 else 20
    tick = math.ceil(x_low / step) * step
    while tick <= x_high:
        out.append(f'<text x="{x(tick):.1f}" y="{height - bottom + 15}" text-anchor="middle">{tick:g}</text>')
        tick += step
    for k in range(0, int(y_high / 0.2) + 1):
        value = 0.2 * k
        out.append(f'<text x="{left - 6}" y="{y(value) + 4:.1f}" text-anchor="end">{value:.1f}</text>')
    out.append(f'<text x="{(left + width - right) / 2}" y="{height - 12}" text-anchor="middle">'
               f'shortest toggling period at ss_n40C_0v50 (us)</text>')
    out.append(f'<text x="16" y="{(top + height - bottom) / 2}" text-anchor="middle" '
               f'transform="rotate(-90 16 {(top + height - bottom) / 2})">flop and pin energy at 0% activity, tt (fJ)</text>')
    clock = 1e6 / CLOCK
    out.append(f'<line x1="{x(clock):.1f}" y1="{top}" x2="{x(clock):.1f}" y2="{y(y_low):.1f}" '
               f'stroke="gray" stroke-dasharray="4 3"/>')
    out.append(f'<text x="{x(clock) + 4:.1f}" y="{top + 10}" fill="gray">32.768 kHz</text>')
    out.append(f'<line x1="{left}" y1="{y(1.27):.1f}" x2="{width - right}" y2="{y(1.27):.1f}" '
               f'stroke="gray" stroke-dasharray="2 3"/>')
    out.append(f'<text x="{width - right - 4}" y="{y(1.27) - 4:.1f}" text-anchor="end" fill="gray">'
               f'sky130_fd_sc_hd__dfxtp_1 at 32.768 kHz (works at ss only above 13 ms)</text>')
    for name, period, energy in points:
        chosen = name == CHOSEN
        out.append(f'<circle cx="{x(period):.1f}" cy="{y(energy):.1f}" r="{4 if chosen else 2.5}" '
                   f'fill="{"red" if chosen else "black"}"/>')
        out.append(f'<text x="{x(period) + 5:.1f}" y="{y(energy) - 3:.1f}" font-size="9">{name}</text>')
    out.append("</svg>")
    return "\n".join(out) + "\n"


def write_report():
    sources = sorted((OUT / "results").glob("round6*.json"))
    if not sources:
        raise StudyError(f"no {OUT / 'results' / 'round6*.json'}: run the round first")
    data = {}
    for source in sources:
        for name, row in json.loads(source.read_text()).items():
            if name in data:
                raise StudyError(f"candidate {name} is in two parts of the round ({source.name})")
            # a part run before the hold at fs 85 C was judged: judge it here the same way
            if row.get("qualified") and row.get("hold_failed"):
                row["failed"] = row["failed"] + [f"hold1 at fs_085C_0v50 with driven CK, {label}"
                                                 for label in row["hold_failed"]]
                row["qualified"] = False
            data[name] = row
    REPORT_TABLE.parent.mkdir(parents=True, exist_ok=True)
    REPORT_TABLE.write_text(report_table(data))
    REPORT_PLOT.write_text(report_plot(data))
    return {"table": str(REPORT_TABLE), "plot": str(REPORT_PLOT)}


# The candidate of round 6 that the committed schematic holds
CHOSEN = "n8"


def chosen_cell():
    return candidate_cell(read_cdl(ROUND5), "alrow__dfxtp_1", CANDIDATES[CHOSEN])


# command line

def base_cells(names):
    cells = []
    for name in names:
        if name == KIT_FLOP:
            cells.append(KIT_FLOP)
        elif name == "cell":
            cells.append(read_cdl(CELL))
        elif name == "round5":
            cells.append(read_cdl(ROUND5).variant("round5"))
        else:
            base = read_cdl(ROUND5)
            if name not in CANDIDATES:
                raise StudyError(f"unknown candidate {name}; known: cell, round5, {KIT_FLOP}, {', '.join(CANDIDATES)}")
            cells.append(candidate_cell(base, name, CANDIDATES[name]))
    return cells


# Round 6 candidates, as changes to the round 5 cell (W, L in um), in the
# order in which they were tried
SHORT = (0.42, 0.15)
CANDIDATES = {
    "r6a": {"sizes": {"M17": (0.84, 0.35), "M18": (0.84, 0.35), "M6": (0.84, 0.15), "M1": (0.84, 0.15),
                      "M11": (0.84, 0.15), "M12": (0.84, 0.15), "M4": SHORT}, "stacks": {"M16": 2}},
    "r6b": {"sizes": {"M17": (0.42, 0.5), "M18": (0.42, 0.5), "M6": (0.84, 0.15), "M1": (0.84, 0.15),
                      "M11": (0.84, 0.15), "M12": (0.84, 0.15), "M4": SHORT}, "stacks": {"M16": 2}},
    "r6c": {"sizes": {"M17": (0.84, 0.35), "M18": (0.84, 0.35), "M6": (0.84, 0.15), "M1": (0.84, 0.15),
                      "M11": (0.84, 0.15), "M12": (0.84, 0.15), "M4": SHORT}, "stacks": {"M16": 3}},
    "r6d": {"sizes": {"M17": (0.84, 0.35), "M18": (0.84, 0.35), "M1": (0.84, 0.15),
                      "M11": (0.84, 0.15), "M4": SHORT}, "stacks": {"M16": 2}},
    "r6e": {"sizes": {"M17": (1.34, 0.35), "M18": (1.34, 0.35), "M6": (0.84, 0.15), "M1": (0.84, 0.15),
                      "M11": (0.84, 0.15), "M12": (0.84, 0.15), "M4": SHORT}, "stacks": {"M16": 2}},
    "r6f": {"sizes": {"M17": (0.84, 0.35), "M18": (0.84, 0.35), "M6": (0.84, 0.15), "M1": (0.84, 0.15),
                      "M11": (0.84, 0.15), "M12": (0.84, 0.15), "M4": SHORT, "M3": (0.84, 0.15)},
            "stacks": {"M16": 2}},
    "r6g": {"sizes": {"M17": (0.84, 0.35), "M18": (0.84, 0.35), "M6": (0.84, 0.15), "M1": (0.84, 0.15),
                      "M11": (0.84, 0.15), "M12": (0.84, 0.15)}, "stacks": {"M16": 2}},
    "r6h": {"sizes": {"M17": (0.42, 0.5), "M18": (0.42, 0.5), "M6": (0.65, 0.15), "M1": (0.84, 0.15),
                      "M11": (0.84, 0.15), "M12": (0.65, 0.15), "M4": SHORT}, "stacks": {"M16": 3}},
}

# Round 6b adds an N2 pull-down for CK low, D = 0 and Q = 0 (M21 on DB above
# M22 on N3), so that N2 no longer floats high after a D pulse (case 1).
NFET = "sky130_fd_pr__nfet_01v8_lvt"
KEEPER = [("M21", "N2", "DB", "h", "VNB", NFET, 0.42, 0.15), ("M22", "h", "N3", "VGND", "VNB", NFET, 0.42, 0.15)]
BASE6 = {"M17": (0.42, 0.5), "M18": (0.42, 0.5), "M4": (0.42, 0.5), "M5": (0.42, 0.5),
         "M1": (0.84, 0.15), "M11": (0.84, 0.15)}
CANDIDATES.update({
    "k1": {"sizes": dict(BASE6), "stacks": {"M16": 2}, "extra": KEEPER},
    "k2": {"sizes": {**BASE6, "M6": (0.65, 0.15), "M12": (0.65, 0.15)}, "stacks": {"M16": 2}, "extra": KEEPER},
    "k3": {"sizes": {**BASE6, "M18": (0.42, 0.35), "M4": (0.42, 0.35)}, "stacks": {"M16": 2}, "extra": KEEPER},
    "k4": {"sizes": {**BASE6, "M18": (0.42, 0.35), "M4": (0.42, 0.35), "MQP": (0.84, 0.15)},
           "stacks": {"M16": 2}, "extra": KEEPER},
    "k5": {"sizes": {**BASE6, "M18": (0.42, 0.35), "M4": (0.42, 0.35)}, "stacks": {"M16": 3}, "extra": KEEPER},
    "k6": {"sizes": {**BASE6, "M18": (0.42, 0.25), "M4": (0.42, 0.25)}, "stacks": {"M16": 2}, "extra": KEEPER},
    "k7": {"sizes": {**BASE6, "M18": (0.42, 0.35), "M4": (0.42, 0.35), "M6": (0.65, 0.15), "M12": (0.65, 0.15),
                     "MQP": (0.84, 0.15)}, "stacks": {"M16": 2}, "extra": KEEPER},
    "k8": {"sizes": {**BASE6, "M18": (0.42, 0.35), "M4": SHORT, "M5": SHORT}, "stacks": {"M16": 2}, "extra": KEEPER},
})

# Round 6c: N3 pull-up, N2 load and the clocked pfets
BASE6C = {**BASE6, "M18": (0.42, 0.35), "M4": (0.42, 0.35), "MQP": (0.84, 0.15), "M3": (0.84, 0.15),
          "M6": (0.65, 0.15), "M12": (0.65, 0.15)}
LIGHT_N2 = {"M5": (0.42, 0.25), "M10": SHORT, "M13": (0.42, 0.25)}
CANDIDATES.update({
    "c1": {"sizes": dict(BASE6C), "stacks": {"M16": 2}, "extra": KEEPER},
    "c2": {"sizes": {**BASE6C, **LIGHT_N2}, "stacks": {"M16": 2}, "extra": KEEPER},
    "c3": {"sizes": {**BASE6C, **LIGHT_N2, "M3": (1.0, 0.15)}, "stacks": {"M16": 2}, "extra": KEEPER},
    "c4": {"sizes": {**BASE6C, **LIGHT_N2, "M1": (1.0, 0.15), "M6": (0.84, 0.15)}, "stacks": {"M16": 2},
           "extra": KEEPER},
    "c5": {"sizes": {**BASE6C, **LIGHT_N2, "M6": (0.42, 0.15), "M12": (0.42, 0.15)}, "stacks": {"M16": 2},
           "extra": KEEPER},
    "c6": {"sizes": {**BASE6C, **LIGHT_N2, "M12": (0.42, 0.15)}, "stacks": {"M16": 2}, "extra": KEEPER},
    "c7": {"sizes": {**BASE6C, **LIGHT_N2, "M6": (0.84, 0.15)}, "stacks": {"M16": 2}, "extra": KEEPER},
    "c8": {"sizes": {**BASE6C, **LIGHT_N2, "M4": (0.42, 0.25)}, "stacks": {"M16": 2}, "extra": KEEPER},
})

# Round 6d: the N2 precharge and the N1 hold-high pfet
BASE6D = {**BASE6C, **LIGHT_N2}
WIDE_PRECHARGE = {"M6": (1.0, 0.15), "M1": (1.0, 0.15)}
WEAK_M19 = {"M19": (0.42, 0.25)}
CANDIDATES.update({
    "d1": {"sizes": {**BASE6D, **WIDE_PRECHARGE}, "stacks": {"M16": 2}, "extra": KEEPER},
    "d2": {"sizes": {**BASE6D, **WEAK_M19}, "stacks": {"M16": 2}, "extra": KEEPER},
    "d3": {"sizes": {**BASE6D, **WIDE_PRECHARGE, **WEAK_M19}, "stacks": {"M16": 2}, "extra": KEEPER},
    "d4": {"sizes": {**BASE6D, "M12": (0.84, 0.15)}, "stacks": {"M16": 2}, "extra": KEEPER},
    "d5": {"sizes": {**BASE6D, **WIDE_PRECHARGE, **WEAK_M19, "M12": (0.84, 0.15)}, "stacks": {"M16": 2},
           "extra": KEEPER},
    "d6": {"sizes": {**BASE6D, **WIDE_PRECHARGE, **WEAK_M19, "M3": (0.65, 0.15), "MQP": (0.65, 0.15)},
           "stacks": {"M16": 2}, "extra": KEEPER},
    "d7": {"sizes": {**BASE6D, **WEAK_M19, "M6": (0.42, 0.15), "M12": (0.42, 0.15)}, "stacks": {"M16": 2},
           "extra": KEEPER},
})

# Round 6e: the kit's pfet gives its most current per micron near W = 0.6 um
# at ss and tt (0.555 nA/um at ss -40 C, against 0.278 at 1.65 um), and the
# lvt nfet at its narrowest, so wide devices become fingers of 0.6 um.
P6 = (0.6, 0.15)
BASE6E = {**BASE6D, "M6": P6, "M12": P6, "M1": P6, "M11": P6, "M3": P6, "MQP": P6}
CANDIDATES.update({
    "e1": {"sizes": dict(BASE6E), "stacks": {"M16": 2}, "fingers": {"MQP": 2}, "extra": KEEPER},
    "e2": {"sizes": dict(BASE6E), "stacks": {"M16": 2}, "fingers": {"MQP": 2, "M1": 2, "M11": 2}, "extra": KEEPER},
    "e3": {"sizes": dict(BASE6E), "stacks": {"M16": 2}, "fingers": {"MQP": 2, "M1": 2, "M11": 2, "M3": 2},
           "extra": KEEPER},
    "e4": {"sizes": {**BASE6E, "M20": P6}, "stacks": {"M16": 2}, "fingers": {"MQP": 2, "M1": 2, "M11": 2},
           "extra": KEEPER},
    "e5": {"sizes": dict(BASE6E), "stacks": {"M16": 2},
           "fingers": {"MQP": 2, "M1": 2, "M11": 2, "M3": 2, "M6": 2}, "extra": KEEPER},
    "e6": {"sizes": {**BASE6E, "M12": SHORT}, "stacks": {"M16": 2}, "fingers": {"MQP": 2}, "extra": KEEPER},
    "e7": {"sizes": dict(BASE6E), "stacks": {"M16": 2},
           "fingers": {"MQP": 2, "M1": 2, "M11": 2, "M3": 2, "M12": 2}, "extra": KEEPER},
    "e8": {"sizes": {**BASE6E, "M6": (0.55, 0.15), "M12": (0.55, 0.15)}, "stacks": {"M16": 2},
           "fingers": {"MQP": 2, "M1": 2, "M11": 2, "M3": 2}, "extra": KEEPER},
})

# Round 6f: a second finger on M6 closed 32.768 kHz at ss -40 C (e5); which
# other fingers it needs, against the leakage that each pfet finger adds
CANDIDATES.update({
    "f1": {"sizes": dict(BASE6E), "stacks": {"M16": 2}, "fingers": {"M6": 2, "M1": 2, "MQP": 2}, "extra": KEEPER},
    "f2": {"sizes": dict(BASE6E), "stacks": {"M16": 2}, "fingers": {"M6": 2, "M1": 2}, "extra": KEEPER},
    "f3": {"sizes": {**BASE6E, "M12": SHORT}, "stacks": {"M16": 2}, "fingers": {"M6": 2, "M1": 2, "MQP": 2},
           "extra": KEEPER},
    "f4": {"sizes": dict(BASE6E), "stacks": {"M16": 2}, "fingers": {"M6": 2, "MQP": 2}, "extra": KEEPER},
    "f5": {"sizes": dict(BASE6E), "stacks": {"M16": 2}, "fingers": {"M6": 2, "M1": 2, "MQP": 2, "M11": 2},
           "extra": KEEPER},
    "f6": {"sizes": dict(BASE6E), "stacks": {"M16": 2}, "fingers": {"M6": 2, "M1": 2, "MQP": 2, "M3": 2},
           "extra": KEEPER},
    "f7": {"sizes": {**BASE6E, "M6": (0.5, 0.15)}, "stacks": {"M16": 2}, "fingers": {"M6": 2, "M1": 2, "MQP": 2},
           "extra": KEEPER},
    "f8": {"sizes": {**BASE6E, "M1": (0.42, 0.15), "M3": (0.42, 0.15)}, "stacks": {"M16": 2},
           "fingers": {"M6": 2, "M1": 2, "MQP": 2}, "extra": KEEPER},
})

# Round 6g: trims of f2, the least sum that toggled at 32.768 kHz at ss -40 C
F2 = {"stacks": {"M16": 2}, "fingers": {"M6": 2, "M1": 2}, "extra": KEEPER}
CANDIDATES.update({
    "g1": {**F2, "sizes": {**BASE6E, "M3": SHORT}},
    "g2": {**F2, "sizes": {**BASE6E, "M11": SHORT}},
    "g3": {**F2, "sizes": {**BASE6E, "MQP": SHORT}},
    "g4": {**F2, "sizes": {**BASE6E, "M6": (0.5, 0.15)}},
    "g5": {**F2, "sizes": {**BASE6E, "M6": (0.5, 0.15), "M1": (0.5, 0.15)}},
    "g6": {**F2, "sizes": {**BASE6E, "M4": (0.42, 0.25)}},
    "g7": {**F2, "sizes": {**BASE6E, "M4": (0.42, 0.25), "M18": (0.42, 0.25)}},
})
G5 = {**BASE6E, "M6": (0.5, 0.15), "M1": (0.5, 0.15)}
CANDIDATES.update({
    "h1": {**F2, "sizes": {**G5, "M4": (0.42, 0.25), "M18": (0.42, 0.25)}},
    "h2": {**F2, "sizes": {**G5, "M4": (0.42, 0.25)}},
    "h3": {**F2, "sizes": {**G5, "M12": (0.5, 0.15)}},
})

# Round 6i: with a driven CK at sf -40 C the race is decided by the clocked
# feet M18B and M18, not by M16 and M17 (h1 fails with either foot shifted
# by 3 sigma), so the M16 branch's foot is weakened or M18 strengthened.
H1 = {**G5, "M4": (0.42, 0.25), "M18": (0.42, 0.25)}
CANDIDATES.update({
    "i1": {"sizes": dict(H1), "stacks": {"M16": 2, "M18B": 2}, "fingers": {"M6": 2, "M1": 2}, "extra": KEEPER},
    "i2": {"sizes": dict(H1), "stacks": {"M16": 2}, "fingers": {"M6": 2, "M1": 2, "M18": 2}, "extra": KEEPER},
    "i3": {"sizes": {**H1, "M18": (0.42, 0.35)}, "stacks": {"M16": 2, "M18B": 2}, "fingers": {"M6": 2, "M1": 2},
           "extra": KEEPER},
    "i4": {"sizes": dict(H1), "stacks": {"M16": 1, "M18B": 2}, "fingers": {"M6": 2, "M1": 2}, "extra": KEEPER},
    "i5": {"sizes": {**H1, "M18B": (0.42, 0.25)}, "stacks": {"M16": 2}, "fingers": {"M6": 2, "M1": 2},
           "extra": KEEPER},
})

# Round 6j: at fs 85 C, through a CK-high phase after a capture of 1 with D
# back at 0, pfet leakage through M12 and M19 lifted N1 against the short
# M16 and M18B stacks, so the flop lost its 1 (i1 fails there). A longer M19
# leaks a thirtieth as much, and longer M16 devices are ten times stronger
# there, while the race at sf with a driven CK is set by the clocked feet.
I1 = {"stacks": {"M16": 2, "M18B": 2}, "fingers": {"M6": 2, "M1": 2}, "extra": KEEPER}
M19L = {"M19": (0.42, 0.25)}
CANDIDATES.update({
    "j1": {**I1, "sizes": {**H1, **M19L, "M16": (0.42, 0.5)}},
    "j2": {**I1, "sizes": {**H1, **M19L, "M16": (0.42, 0.5), "M18B": (0.42, 0.25)}},
    "j3": {**I1, "sizes": {**H1, **M19L, "M16": (0.42, 0.5), "M18": (0.42, 0.35)}},
    "j4": {**I1, "sizes": {**H1, **M19L, "M16": (0.42, 0.5), "M18B": (0.42, 0.25), "M18": (0.42, 0.35)}},
    "j5": {**I1, "sizes": {**H1, **M19L}},
    "j6": {**I1, "sizes": {**H1, **M19L, "M16": (0.42, 0.5), "M12": (0.5, 0.15)}},
})

# Round 6m: j5 (i1 with a longer M19) still lost its 1 at fs 85 C with M12
# 3 sigma leakier, because four short nfets in series carry about 3 nA
# there, so the N1 branch gets long devices and fewer of them.
J5 = {**H1, **M19L}
LONG = (0.42, 0.5)
CANDIDATES.update({
    "m1": {**I1, "stacks": {"M16": 1, "M18B": 1}, "sizes": {**J5, "M16": LONG, "M18B": LONG}},
    "m2": {**I1, "stacks": {"M16": 1, "M18B": 2}, "sizes": {**J5, "M16": LONG, "M18B": LONG}},
    "m3": {**I1, "stacks": {"M16": 2, "M18B": 2}, "sizes": {**J5, "M16": LONG, "M18B": LONG}},
    "m4": {**I1, "stacks": {"M16": 1, "M18B": 1}, "sizes": {**J5, "M16": LONG, "M18B": LONG},
           "fingers": {"M6": 2, "M1": 2, "M18": 2}},
    "m5": {**I1, "stacks": {"M16": 1, "M18B": 2}, "sizes": {**J5, "M16": LONG, "M18B": LONG, "M18": (0.42, 0.35)}},
    "m6": {**I1, "stacks": {"M16": 1, "M18B": 1}, "sizes": {**J5, "M16": LONG, "M18B": LONG, "M18": LONG}},
    "m7": {**I1, "stacks": {"M16": 1, "M18B": 2}, "sizes": {**J5, "M16": (0.42, 0.35), "M18B": (0.42, 0.35)}},
    "m8": {**I1, "stacks": {"M16": 1, "M18B": 1}, "sizes": {**J5, "M16": LONG, "M18B": LONG, "M12": (0.5, 0.15)}},
})


# Round 6n: the j5 hold at fs 85 C fails with M12 3 sigma leakier because
# N1 is held low by four short nfets in series; fewer devices in the N1
# pull-down hold it with more current, and the race at sf that a shorter
# stack loses is given back to the N2 branch by a stronger M18.
CANDIDATES.update({
    "n1": {**I1, "stacks": {"M16": 1, "M18B": 2}, "sizes": dict(J5)},
    "n2": {**I1, "stacks": {"M16": 1, "M18B": 2}, "sizes": {**J5, "M18": SHORT}},
    "n3": {**I1, "stacks": {"M16": 1, "M18B": 1}, "sizes": {**J5, "M18": SHORT}},
    "n4": {**I1, "stacks": {"M16": 1, "M18B": 1}, "sizes": dict(J5), "fingers": {"M6": 2, "M1": 2, "M18": 2}},
    "n5": {**I1, "stacks": {"M16": 1, "M18B": 2}, "sizes": {**J5, "M12": SHORT}},
    "n6": {**I1, "stacks": {"M16": 2, "M18B": 1}, "sizes": {**J5, "M18": SHORT}},
    "n7": {**I1, "stacks": {"M16": 1, "M18B": 2}, "sizes": {**J5, "M18": SHORT, "M12": SHORT}},
})

# Round 6n, second step: with one M16 the race at sf fails with M18 alone
# 3 sigma weaker, and with one M18B it fails with M18B 3 sigma stronger, so
# M18 gets a second finger; and j5 with a narrower M12, which leaks less.
CANDIDATES.update({
    "n8": {**I1, "stacks": {"M16": 1, "M18B": 2}, "sizes": dict(J5), "fingers": {"M6": 2, "M1": 2, "M18": 2}},
    "n9": {**I1, "stacks": {"M16": 2, "M18B": 1}, "sizes": dict(J5), "fingers": {"M6": 2, "M1": 2, "M18": 2}},
    "n10": {**I1, "sizes": {**J5, "M12": SHORT}},
    "n11": {**I1, "stacks": {"M16": 1, "M18B": 2}, "sizes": {**J5, "M18": (0.84, 0.25)}},
    "n12": {**I1, "stacks": {"M16": 1, "M18B": 2}, "sizes": {**J5, "M18": (0.65, 0.25)}},
    "n13": {**I1, "stacks": {"M16": 1, "M18B": 2}, "sizes": {**J5, "M18": (0.55, 0.25)}},
})


def command_energy(args, cells):
    corner = (args.corner or ["tt_025C_0v50"])[0]
    periods = {flop_name(c): args.period or 1 / CLOCK for c in cells}
    if args.kit_period:
        periods[KIT_FLOP] = args.kit_period
    # at ss -40 C D is held only (the kit's flop works there only at its own, longer period)
    return study_energy(cells, corner, activity=corner != "ss_n40C_0v50", periods=periods)


def command_capacitance(args, cells):
    texts = flop_texts(cells)
    jobs = {f"cap_{flop_name(c)}": (ac_capacitance_deck("ck capacitance", "tt_025C_0v50", texts, flop_name(c)), [])
            for c in cells}
    return {name: ac_capacitance(output) for name, (_, output) in run_all(jobs).items()}


def command_round(args, cells):
    data = study_round(args.cell)
    (OUT / "results").mkdir(parents=True, exist_ok=True)
    (OUT / "results" / f"round6{'_' + args.part if args.part else ''}.json").write_text(
        json.dumps(data, indent=1, sort_keys=True, default=str))
    return data


def command_at32k(args, cells):
    data = study_toggle_at(cells, 1 / CLOCK, (args.corner or ["ss_n40C_0v50"])[0])
    (OUT / "results").mkdir(parents=True, exist_ok=True)
    (OUT / "results" / "at32k.json").write_text(json.dumps(data, indent=1, sort_keys=True))
    return data


COMMANDS = {
    "period": lambda args, cells: study_period(cells, args.corner or COLD),
    "setup": lambda args, cells: study_setup(cells, args.corner or COLD),
    "energy": command_energy,
    "capacitance": command_capacitance,
    "events": lambda args, cells: study_events(cells, args.corner or COLD, (0, 3, 6)),
    "function": lambda args, cells: study_events(cells, args.corner or list(CORNERS), (0, 3), vector="function"),
    "screen": lambda args, cells: screen(cells),
    "mismatch": lambda args, cells: study_mismatch(cells[0], args.corner or COLD, only=args.seed),
    "draws": lambda args, cells: study_draws(cells[0]),
    "round": command_round,
    "report": lambda args, cells: write_report(),
    "at32k": command_at32k,
    "devices": lambda args, cells: study_device_current(
        args.corner or ("tt_025C_0v50", "ss_n40C_0v50", "sf_n40C_0v50", "fs_n40C_0v50", "ff_085C_0v50")),
}

# the commands that keep their own files
SAVED = ("round", "at32k", "report")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("study", choices=list(COMMANDS))
    parser.add_argument("--cell", action="append", help="cell, round5, a candidate or the kit flop")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--period", type=float)
    parser.add_argument("--seed", type=int, action="append", help="mismatch: run only this seed of MC_SEEDS")
    parser.add_argument("--part", help="round: a name for this part of the round's results")
    parser.add_argument("--kit-period", type=float, help=f"period of {KIT_FLOP} in the energy study")
    parser.add_argument("--workers", type=int, default=WORKERS)
    args = parser.parse_args()
    WORKERS_IN_USE[0] = args.workers
    if args.study != "report":
        preflight()
    cells = base_cells(args.cell or ["cell"])
    started = time.monotonic()
    data = COMMANDS[args.study](args, cells)
    (OUT / "results").mkdir(parents=True, exist_ok=True)
    if args.study not in SAVED:
        tag = "_".join([args.study, *(args.cell or ["cell"]), *(args.corner or [])])
        (OUT / "results" / f"{tag}.json").write_text(json.dumps(data, indent=1, sort_keys=True, default=str))
    print(json.dumps(data, indent=1, sort_keys=True, default=str))
    print(f"run time {time.monotonic() - started:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, CheckError, NetlistError) as error:
        print(f"clocking study: {error}", file=sys.stderr)
        sys.exit(1)
