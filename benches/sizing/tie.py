#!/usr/bin/env python3
"""Schematic sizing study of alrow__tiehi_1 and alrow__tielo_1 at 0.5 V over the five corners."""

import csv
import statistics
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import SPEC, VDD, BenchError, deck_head, eng, preflight, run_decks, table  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "sizing" / "tie"
WORKERS = 2

CORNERS = SPEC

NFET_W = (0.42, 0.65)
NFET_L = (0.15, 0.5, 1.0)
PFET_W = (0.42, 0.65, 1.0)
PFET_L = 0.15
CANDIDATES = [(wn, ln, wp) for wn in NFET_W for ln in NFET_L for wp in PFET_W]

CHOSEN = {"hi": (0.42, 0.5, 0.42), "lo": (0.42, 0.5, 0.42)}

# alrow__inv_1 as sized in its own study, used as the leakage load
INV = (0.42, 0.5, 1.65)
LOADS = 10

# Output held this far off its rail for the drive figure, and the band
# that counts as a valid level.
OFFSET = 0.1 * VDD

# supply ramps from 0 V for the power-up check, and the transient length
RAMPS = (10e-9, 1e-6, 1e-3)
RAMP_START = 1e-6
STOP = 100.0

MC_SAMPLES = 100
MC_SEED = 7307
MC_CORNERS = ["ss_n40C_0v50", "ff_085C_0v50"]

CONTACTED = 0.29


def tag(size):
    wn, ln, wp = size
    return f"n{wn:g}/{ln:g} p{wp:g}/{PFET_L:g}"


# Each tie is described by its output device and its holder. The correct
# state has the output at its rail and the inner node at the other one.
TIES = {
    "hi": {"cell": "alrow__tiehi_1", "out": "HI", "inner": "N", "good": (VDD, 0.0)},
    "lo": {"cell": "alrow__tielo_1", "out": "LO", "inner": "P", "good": (0.0, VDD)},
}


def devices(kind, prefix, out, inner, supply, size):
    wn, ln, wp = size
    nfet = f"sky130_fd_pr__nfet_01v8_lvt W={wn} L={ln} " + junction(wn)
    pfet = f"sky130_fd_pr__pfet_01v8 W={wp} L={PFET_L} " + junction(wp)
    if kind == "hi":
        return [f"X{prefix}p {out} {inner} {supply} {supply} {pfet}",
                f"X{prefix}n {inner} {out} 0 0 {nfet}"]
    return [f"X{prefix}n {out} {inner} 0 0 {nfet}",
            f"X{prefix}p {inner} {out} {supply} {supply} {pfet}"]


def junction(width):
    area = CONTACTED * width
    perimeter = 2 * (width + CONTACTED)
    return f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}"


def in_band(kind, value):
    return value > VDD - OFFSET if kind == "hi" else value < OFFSET


def distance(kind, value):
    return VDD - value if kind == "hi" else value


# decks

def header(title, corner, mismatch=False, seed=None):
    wn, ln, wp = INV
    lines = deck_head(title, corner, mismatch, seed)
    lines += [
        "",
        ".subckt inv a y vpwr vgnd",
        f"XN y a vgnd vgnd sky130_fd_pr__nfet_01v8_lvt W={wn} L={ln} " + junction(wn),
        f"XP y a vpwr vpwr sky130_fd_pr__pfet_01v8 W={wp} L={PFET_L} " + junction(wp),
        ".ends",
        "",
        f"vdd vpwr 0 {VDD}",
    ]
    for number, ramp in enumerate(RAMPS):
        lines.append(f"vramp{number} ramp{number} 0 pwl(0 0 {RAMP_START:.6e} 0 "
                     f"{RAMP_START + ramp:.6e} {VDD})")
    return lines


def statics(kind, prefix, size, control):
    """No load, ten inv_1 inputs, output held off its rail."""
    lines = [f"v{prefix}_snl {prefix}_snl 0 {VDD}"]
    lines += devices(kind, f"{prefix}_nl", f"{prefix}_nl_out", f"{prefix}_nl_in", f"{prefix}_snl", size)
    lines += devices(kind, f"{prefix}_ld", f"{prefix}_ld_out", f"{prefix}_ld_in", "vpwr", size)
    lines += [f"x{prefix}_ld{j} {prefix}_ld_out {prefix}_ld_y{j} vpwr 0 inv" for j in range(LOADS)]
    held = VDD - OFFSET if kind == "hi" else OFFSET
    lines.append(f"v{prefix}_hold {prefix}_hd_out 0 {held}")
    lines += devices(kind, f"{prefix}_hd", f"{prefix}_hd_out", f"{prefix}_hd_in", "vpwr", size)

    # The held source takes the sourced current in at its plus node, so a
    # tiehi drives it positive and a tielo negative.
    sign = "" if kind == "hi" else "-"
    control += [
        f"let {prefix}_nl_v = v({prefix}_nl_out)", f"print {prefix}_nl_v",
        f"let {prefix}_nl_inner = v({prefix}_nl_in)", f"print {prefix}_nl_inner",
        f"let {prefix}_nl_i = -i(v{prefix}_snl)", f"print {prefix}_nl_i",
        f"let {prefix}_ld_v = v({prefix}_ld_out)", f"print {prefix}_ld_v",
        f"let {prefix}_hd_i = {sign}i(v{prefix}_hold)", f"print {prefix}_hd_i",
    ]
    return lines


def start_states(kind):
    """Every start of inner node and output at full supply, the correct one first."""
    out_good, inner_good = TIES[kind]["good"]
    flip = {0.0: VDD, VDD: 0.0}
    return [(inner_good, out_good), (flip[inner_good], out_good),
            (inner_good, flip[out_good]), (flip[inner_good], flip[out_good])]


def power_up(kind, prefix, size, states, ramps, control, initial):
    """Start from each inner and output state at full supply, and from each supply ramp."""
    lines = []
    band = VDD - OFFSET if kind == "hi" else OFFSET
    toward = "rise" if kind == "hi" else "fall"
    extreme = "min" if kind == "hi" else "max"
    for number, (inner, out) in enumerate(states):
        name = f"{prefix}_ic{number}"
        lines += devices(kind, name, f"{name}_out", f"{name}_in", "vpwr", size)
        initial.append(f"v({name}_out)={out} v({name}_in)={inner}")
        control += [
            f"meas tran {name}_end find v({name}_out) at={STOP:.6e}",
            f"meas tran {name}_worst {extreme} v({name}_out) from=0 to={STOP:.6e}",
            f"meas tran {name}_settle when v({name}_out)={band} {toward}=last",
        ]
    for number in ramps:
        name = f"{prefix}_r{number}"
        lines += devices(kind, name, f"{name}_out", f"{name}_in", f"ramp{number}", size)
        ramp_end = RAMP_START + RAMPS[number]

        # HI starts at 0 V with the supply, so its excursion counts from the
        # end of the ramp. LO can only be pushed up, at any time.
        since = ramp_end if kind == "hi" else 0
        inner = "max" if kind == "hi" else "min"
        control += [
            f"meas tran {name}_end find v({name}_out) at={STOP:.6e}",
            f"meas tran {name}_worst {extreme} v({name}_out) from={since:.6e} to={STOP:.6e}",
            f"meas tran {name}_settle when v({name}_out)={band} {toward}=last",
            f"meas tran {name}_inner {inner} v({name}_in) from={ramp_end:.6e} to={STOP:.6e}",
        ]
    return lines


def transient():
    # ngspice takes a hundredth of the print step as its first step. With a
    # print step of STOP / 1000 a wrong start at ff recovered inside that
    # first step and its band crossing was lost, and below 10 ns the first
    # step failed as too small, so the print step is 10 ns and the largest
    # step is set on its own. The run ends a little past STOP so that
    # "at=STOP" is inside.
    return f"tran 1e-8 {1.002 * STOP:.6e} 0 {STOP / 500:g}"


def nominal_deck(corner):
    lines = header(f"alrow__tiehi_1 and alrow__tielo_1 sizing, {corner}", corner)
    head, control, initial = ["op"], [], []
    for kind in TIES:
        for index, size in enumerate(CANDIDATES):
            prefix = f"{kind}{index}"
            lines += ["", f"* {TIES[kind]['cell']} candidate {index} {tag(size)}"]
            lines += statics(kind, prefix, size, head)
            lines += power_up(kind, prefix, size, start_states(kind), range(len(RAMPS)),
                              control, initial)
    lines += ["", *[f".ic {item}" for item in initial]]
    lines += ["", ".control", *head, transient(), *control, ".endc", ".end", ""]
    return "\n".join(lines)


def mismatch_deck(corner, kind):
    size = CHOSEN[kind]
    lines = header(f"{TIES[kind]['cell']} mismatch, {corner}, {tag(size)}", corner, mismatch=True,
                   seed=MC_SEED)
    head, control, initial = ["op"], [], []
    worst_start = start_states(kind)[3:]
    for index in range(MC_SAMPLES):
        prefix = f"m{index}"
        lines += statics(kind, prefix, size, head)
        lines += power_up(kind, prefix, size, worst_start, [1], control, initial)
    lines += ["", *[f".ic {item}" for item in initial]]
    lines += ["", ".control", *head, transient(), *control, ".endc", ".end", ""]
    return "\n".join(lines)


# measurements

def static_result(values, prefix):
    return {key: values.value(f"{prefix}_{key}") for key in ("nl_v", "nl_inner", "nl_i", "ld_v", "hd_i")}


def power_up_result(kind, values, prefix, states, ramps, where, failures):
    """End level, worst excursion and time to the band, from t = 0 or from the ramp start.

    The band crossing is missing when the output never left the band, which
    is only allowed when the excursion shows that it stayed inside.
    """
    result = {"starts": [], "ramps": {}}
    entries = [(f"{prefix}_ic{number}", 0.0, {"inner": inner, "out": out})
               for number, (inner, out) in enumerate(states)]
    entries += [(f"{prefix}_r{number}", RAMP_START, {"ramp": RAMPS[number], "number": number})
                for number in ramps]
    for name, origin, entry in entries:
        entry["end"] = values.value(f"{name}_end")
        entry["worst"] = values.value(f"{name}_worst")
        settle = values.get(f"{name}_settle")
        left = not in_band(kind, entry["worst"])
        if settle is None and left:
            entry["settle"] = None
        else:
            entry["settle"] = 0.0 if settle is None else settle - origin
        if "ramp" in entry:
            entry["inner_extreme"] = values.value(f"{name}_inner")
        entry["ok"] = in_band(kind, entry["end"]) and entry["settle"] is not None
        if not entry["ok"]:
            start = (f"the {eng(entry['ramp'])} supply ramp" if "ramp" in entry else
                     f"inner {entry['inner']:g} V and output {entry['out']:g} V")
            failures.append(f"{where}: {prefix} from {start} ended at {entry['end']:.4g} V")
        if "ramp" in entry:
            result["ramps"][entry["number"]] = entry
        else:
            result["starts"].append(entry)
    return result


# studies

def nominal_study():
    jobs = [(f"nominal_{corner}", nominal_deck(corner)) for corner in CORNERS]
    started = time.monotonic()
    runs = run_decks(OUT / "runs", jobs, WORKERS)
    print(f"nominal: {len(jobs)} decks in {time.monotonic() - started:.0f} s", file=sys.stderr)

    results, failures = {}, []
    for corner in CORNERS:
        name = f"nominal_{corner}"
        data = runs[name].measurements()
        for kind in TIES:
            for index, size in enumerate(CANDIDATES):
                prefix = f"{kind}{index}"
                row = static_result(data, prefix)
                row.update(power_up_result(kind, data, prefix, start_states(kind),
                                           range(len(RAMPS)), name, failures))
                results[corner, kind, size] = row
    return results, failures


def mismatch_study():
    jobs = [(f"mc_{corner}_{kind}", mismatch_deck(corner, kind)) for corner in MC_CORNERS for kind in TIES]
    started = time.monotonic()
    runs = run_decks(OUT / "runs", jobs, WORKERS)
    print(f"mismatch: {len(jobs)} decks in {time.monotonic() - started:.0f} s", file=sys.stderr)

    mismatch, failures = {}, []
    for corner in MC_CORNERS:
        for kind in TIES:
            name = f"mc_{corner}_{kind}"
            data = runs[name].measurements()
            samples = []
            for index in range(MC_SAMPLES):
                prefix = f"m{index}"
                sample = static_result(data, prefix)
                sample.update(power_up_result(kind, data, prefix, start_states(kind)[3:], [1],
                                              name, failures))
                samples.append(sample)
            mismatch[corner, kind] = samples
    return mismatch, failures


# reports

def volts(value):
    """A distance from the rail, in the unit that shows it."""
    if abs(value) < 1e-9:
        return "< 1 nV"
    return eng(value, "V")


def slowest(entries):
    times = [entry["settle"] for entry in entries]
    return None if None in times else max(times)


def worst_excursion(kind, entries):
    return max(distance(kind, entry["worst"]) for entry in entries)


def write_csv(results):
    path = OUT / "candidates.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "cell", "nfet_w", "nfet_l", "pfet_w", "level_no_load",
                         "level_loaded", "inner", "drive", "supply_current",
                         "slowest_start", "slowest_ramp", "worst_start_excursion", "all_ok"])
        for (corner, kind, size), row in results.items():
            runs = row["starts"] + list(row["ramps"].values())
            writer.writerow([corner, TIES[kind]["cell"], *size, row["nl_v"], row["ld_v"],
                             row["nl_inner"], row["hd_i"], row["nl_i"], slowest(row["starts"]),
                             slowest(row["ramps"].values()),
                             worst_excursion(kind, row["starts"][:2]),
                             all(entry["ok"] for entry in runs)])
    return path


def report(results, mismatch):
    for kind in TIES:
        cell, out, inner = TIES[kind]["cell"], TIES[kind]["out"], TIES[kind]["inner"]
        rows = []
        for size in CANDIDATES:
            per = [results[corner, kind, size] for corner in CORNERS]
            drives = {corner: results[corner, kind, size]["hd_i"] for corner in CORNERS}
            weakest = min(drives, key=drives.get)
            runs = [entry for r in per for entry in r["starts"] + list(r["ramps"].values())]
            starts = [slowest(r["starts"]) for r in per]
            ramps = [r["ramps"][1]["settle"] for r in per]
            rows.append([
                tag(size),
                f"{size[0] * size[1] + size[2] * PFET_L:.3f}",
                volts(max(distance(kind, r["ld_v"]) for r in per)),
                f"{eng(drives[weakest], 'A')} {weakest[:2]}",
                eng(max(drives.values()), "A"),
                eng(None if None in starts else max(starts)),
                eng(None if None in ramps else max(ramps)),
                volts(max(worst_excursion(kind, r["starts"][:2]) for r in per)),
                eng(max(r["nl_i"] for r in per), "A"),
                "yes" if all(entry["ok"] for entry in runs) else "NO",
            ])
        table(f"{cell} candidates, worst over the five corners",
              ["sizing", "gate um2", f"{out} off rail, {LOADS} loads", "weakest drive",
               "strongest drive", "slowest start", f"slowest {eng(RAMPS[1])} ramp",
               "deepest glitch", "supply current", "ends right"], rows)

        size = CHOSEN[kind]
        rows = []
        for corner in CORNERS:
            r = results[corner, kind, size]
            rows.append([corner, volts(distance(kind, r["nl_v"])), volts(distance(kind, r["ld_v"])),
                         volts(r["nl_inner"]) if kind == "hi" else volts(VDD - r["nl_inner"]),
                         eng(r["hd_i"], "A"), eng(r["nl_i"], "A")])
        table(f"{cell} {tag(size)}: levels as distance from the rail, drive with {out} held "
              f"{OFFSET * 1e3:.0f} mV off its rail",
              ["corner", f"{out} no load", f"{out} {LOADS} loads", f"{inner} no load", "drive",
               "supply current"], rows)

        rows = []
        for corner in CORNERS:
            r = results[corner, kind, size]
            line = [corner]
            for entry in r["starts"][1:]:
                text = eng(entry["settle"])
                if in_band(kind, entry["out"]):
                    text = f"{volts(distance(kind, entry['worst']))} glitch"
                    if not in_band(kind, entry["worst"]):
                        text += f", back in {eng(entry['settle'])}"
                line.append(text if entry["ok"] else f"FAILED at {entry['end']:.3g} V")
            for number in range(len(RAMPS)):
                ramp = r["ramps"][number]
                if kind == "hi":
                    text = (f"{eng(ramp['settle'])}, {out} min {ramp['worst'] * 1e3:.0f} mV, "
                            f"{inner} max {ramp['inner_extreme'] * 1e3:.0f} mV")
                else:
                    text = (f"{eng(ramp['settle'])}, {out} max {ramp['worst'] * 1e3:.0f} mV, "
                            f"{inner} min {ramp['inner_extreme'] * 1e3:.0f} mV")
                line.append(text if ramp["ok"] else f"FAILED at {ramp['end']:.3g} V")
            rows.append(line)
        states = [f"{inner}={a:g} {out}={b:g}" for a, b in start_states(kind)[1:]]
        table(f"{cell} {tag(size)}: power-up. From a start state, time to the band and the "
              f"glitch of an output that starts in it. From a supply ramp, time to the band "
              f"from the ramp start, the worst output level ({'after the ramp' if kind == 'hi' else 'at any time'}) "
              f"and the worst {inner} after the ramp",
              ["corner", *states, *[f"ramp {eng(ramp)}" for ramp in RAMPS]], rows)

    rows = []
    for (corner, kind), samples in mismatch.items():
        out = TIES[kind]["out"]
        starts = [s["starts"][0] for s in samples]
        ramps = [s["ramps"][1] for s in samples]
        drives = [s["hd_i"] for s in samples]
        start_times = [e["settle"] for e in starts if e["settle"] is not None]
        ramp_times = [e["settle"] for e in ramps if e["settle"] is not None]
        rows.append([
            corner, TIES[kind]["cell"], tag(CHOSEN[kind]), len(samples),
            volts(max(distance(kind, s["nl_v"]) for s in samples)),
            volts(max(distance(kind, s["ld_v"]) for s in samples)),
            f"{eng(min(drives), 'A')} {eng(statistics.median(drives), 'A')}",
            f"{eng(statistics.median(start_times))} {eng(max(start_times))}",
            f"{eng(statistics.median(ramp_times))} {eng(max(ramp_times))}",
            sum(1 for e in starts if e["ok"]),
            sum(1 for e in ramps if e["ok"]),
        ])
    states = {kind: start_states(kind)[3] for kind in TIES}
    table(f"mismatch, seed {MC_SEED}, {MC_SAMPLES} copies per deck; wrong start is "
          + " and ".join(f"{TIES[k]['inner']}={a:g} {TIES[k]['out']}={b:g}"
                         for k, (a, b) in states.items()),
          ["corner", "cell", "sizing", "n", "worst off rail", f"worst with {LOADS} loads",
           "drive min, median", "wrong start median, max", f"{eng(RAMPS[1])} ramp median, max",
           "wrong starts ended right", "ramps ended right"], rows)


def main():
    preflight()
    OUT.mkdir(parents=True, exist_ok=True)

    started = time.monotonic()
    results, failures = nominal_study()
    mismatch, mismatch_failures = mismatch_study()
    path = write_csv(results)
    report(results, mismatch)
    print(f"\nevery candidate at every corner: {path}")
    print(f"run time {time.monotonic() - started:.0f} s")

    failures += mismatch_failures
    if failures:
        raise BenchError(f"{len(failures)} failing cases:\n  " + "\n  ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"tie sizing: {error}", file=sys.stderr)
        sys.exit(1)
