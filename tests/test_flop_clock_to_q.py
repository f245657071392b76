import shutil
import sys
import unittest
from pathlib import Path

from test_flop_liberty import CELL, ROOT, CaseFolder, datasheet, flop_pins, netlist, ramp, scratch

sys.path.insert(0, str(ROOT / "benches"))

import bench  # noqa: E402
from bench import BenchError  # noqa: E402

DatasheetError = datasheet.DatasheetError

# The library's re-simulation requirement: within 5% or 2 ps
TOLERANCE = 0.05
FLOOR_NS = 0.002

# D leads the measured edge by this many times the Liberty's largest setup,
# and CK high lasts this many times the slowest CK to Q of the deck.
LEAD_OVER_SETUP = 10.0
HIGH_OVER_DELAY = 6.0
START_NS = 100.0

# Captures re-simulated at each corner: (captured value, CK slew index, Q load fF)
POINTS = {
    "ss_n40C_0v50": [(1, 0, 0.5), (1, 0, 4.0), (0, 0, 0.5)],
    "tt_025C_0v50": [(1, 0, 0.5), (0, 0, 0.5)],
    "ff_085C_0v50": [(1, 0, 0.5), (0, 0, 0.5)],
}


def read_timing(path, cell=CELL):
    """CK to Q tables (rise, fall) and the largest setup in the flop's Liberty, in ns and fF."""
    units, templates, _, pins = flop_pins(path, cell)

    timing = [t for t in pins["Q"].children("timing") if t.attributes.get("related_pin") == "CK"]
    if len(timing) != 1:
        pins["Q"].fail(f"{len(timing)} timing groups related to CK")
    delays = []
    for kind in ("cell_rise", "cell_fall"):
        table = datasheet.read_table(timing[0], kind, templates)
        delays.append(datasheet.Table([s * units.time for s in table.slews],
                                      [c * units.capacitance for c in table.loads],
                                      [[d * units.time for d in row] for row in table.values], table.group))

    setups = [t for t in pins["D"].children("timing") if t.attributes.get("timing_type") == "setup_rising"]
    if len(setups) != 1:
        pins["D"].fail(f"{len(setups)} setup_rising groups")
    largest = max(value for kind in ("rise_constraint", "fall_constraint")
                  for row in datasheet.read_table(setups[0], kind, templates, datasheet.CONSTRAINT_AXES).values
                  for value in row)
    if largest <= 0:
        setups[0].fail(f"the largest setup is {largest}, not above zero")
    return delays[0], delays[1], largest * units.time


def agrees(liberty, simulated):
    return abs(liberty - simulated) <= max(TOLERANCE * simulated, FLOOR_NS)


def captures_deck(corner, points, tables, setup):
    """One preparing capture of the inverse value, then one measured rising CK edge, for every point.

    Each point is its own instance with its own D and load, and CK is shared, so every
    point's slew must be the same.
    """
    rise, fall = tables
    slews = {rise.slews[index] for _, index, _ in points}
    if len(slews) != 1:
        raise BenchError(f"the points of one deck need one CK slew, not {sorted(slews)}")
    slew = slews.pop()
    slowest = max((rise if value else fall).at(slew, load) for value, _, load in points)
    r, high, lead = ramp(slew), HIGH_OVER_DELAY * slowest, LEAD_OVER_SETUP * setup
    vdd = bench.corner(corner).vdd

    # preparing edge, then D moves, then the measured edge
    prepare = START_NS
    low = prepare + r + high
    edge = low + r + lead + high / 2
    stop = edge + r + high
    clock = [(0, 0), (prepare, 0), (prepare + r, vdd), (low, vdd), (low + r, 0), (edge, 0), (edge + r, vdd)]
    # both ramps are r long, so their 50% points are lead apart
    move = edge - lead

    lines = bench.deck_head(f"{CELL} CK to Q at {corner}, CK slew {slew} ns, D {lead:.0f} ns ahead", corner)
    lines += [f'.include "{netlist()}"',
              "vck ck 0 pwl(" + " ".join(f"{t}n {v}" for t, v in clock) + ")",
              f"vpwr vpwr 0 {vdd}"]
    measures = []
    for k, (value, _, load) in enumerate(points):
        start, end = (0, vdd) if value else (vdd, 0)
        lines += [f"vd{k} d{k} 0 pwl(0 {start} {move}n {start} {move + r}n {end})",
                  f"x{k} ck d{k} 0 0 vpwr vpwr q{k} {CELL}",
                  f"cq{k} q{k} 0 {load}f"]
        measures += [
            f".meas tran delay{k} trig v(ck) val={vdd / 2} rise=2 targ v(q{k}) val={vdd / 2} "
            f"{'rise' if value else 'fall'}=1 td={edge}n",
            f".meas tran before{k} find v(q{k}) at={edge}n",
            f".meas tran after{k} find v(q{k}) at={stop}n",
        ]
    # a little past the stop, so that a value found at the stop is in range
    lines += [f".tran {stop / 2000}n {stop * 1.001}n"] + measures + [".end", ""]
    return "\n".join(lines)


class ClockToQ(unittest.TestCase):
    def setUp(self):
        bench.preflight()
        self.folder = scratch()

    def tearDown(self):
        shutil.rmtree(self.folder, ignore_errors=True)

    def test_settled_captures_against_liberty(self):
        decks = {}
        expected = {}
        for corner, points in POINTS.items():
            rise, fall, setup = read_timing(ROOT / "lib" / f"alrow__{corner}.lib")
            decks[corner] = captures_deck(corner, points, (rise, fall), setup)
            expected[corner] = [((rise if value else fall).at(rise.slews[index], load), value, rise.slews[index], load)
                                for value, index, load in points]
        runs = bench.run_decks(self.folder, decks, workers=2)

        for corner, points in expected.items():
            vdd = bench.corner(corner).vdd
            names = [f"{kind}{k}" for k in range(len(points)) for kind in ("delay", "before", "after")]
            values = runs[corner].values(names)
            for k, (liberty, value, slew, load) in enumerate(points):
                with self.subTest(corner=corner, value=value, slew=slew, load=load):
                    stored = vdd * (1 - value)
                    self.assertLessEqual(abs(values[f"before{k}"] - stored), 0.1 * vdd, "Q before the measured edge")
                    self.assertLessEqual(abs(values[f"after{k}"] - vdd * value), 0.1 * vdd, "Q at the end")
                    simulated = values[f"delay{k}"] * 1e9
                    text = (f"{corner}: capture of {value}, CK slew {slew} ns, Q {load} fF: "
                            f"Liberty {liberty:.1f} ns, re-simulated {simulated:.1f} ns "
                            f"({(liberty - simulated) / simulated:+.1%})")
                    print(f"\n  {text}", file=sys.stderr)
                    self.assertTrue(agrees(liberty, simulated), text)


# A flop cut down to the groups that read_timing takes
CASE = Path(__file__).resolve().parent / "cases" / "char" / "flop_timing.lib"


class Reading(CaseFolder):
    reader = staticmethod(read_timing)

    def test_case_reads(self):
        rise, fall, setup = read_timing(CASE)
        self.assertEqual(rise.at(25.0, 4.0), 6176.0)
        self.assertEqual(fall.at(75.0, 0.5), 11990.0)
        self.assertEqual(setup, 23676.0)

    def test_largest_setup_in_either_order(self):
        text = CASE.read_text()
        self.assertEqual(self.read(text.replace('"19055, 19829"', '"19055, 29829"'))[2], 29829.0)
        self.assertEqual(self.read(text.replace('"23289, 23676"', '"23289, 3676"'))[2], 23576.0)

    def test_tolerance_edges(self):
        for simulated in (5297.0, 0.01):
            limit = max(TOLERANCE * simulated, FLOOR_NS)
            for sign in (1, -1):
                self.assertTrue(agrees(simulated + sign * 0.999 * limit, simulated))
                self.assertFalse(agrees(simulated + sign * 1.001 * limit, simulated))
        # the point: 5707 ns in the table against 5297 ns re-simulated
        self.assertFalse(agrees(5707.0, 5297.0))

    def test_garbled_or_missing_input_fails(self):
        text = CASE.read_text()
        broken = {
            "garbled delay": ('"5707, 6176"', '"5707, 6176x"'),
            "short delay row": ('"5707, 6176"', '"5707"'),
            "no cell_fall": ("cell_fall (delay_0)", "cell_fell (delay_0)"),
            "no setup": ("setup_rising", "setup_falling"),
            "garbled setup": ('"23189, 23576"', '"23189, 2357x"'),
            "other cell": ("cell (alrow__dfxtp_1)", "cell (alrow__dfxtp_2)"),
        }
        for name, (old, new) in broken.items():
            with self.subTest(name):
                self.assertIn(old, text)
                with self.assertRaises(DatasheetError):
                    self.read(text.replace(old, new))
        with self.subTest("setup not above zero"):
            negative = text
            for row in ('"18450, 19224"', '"19055, 19829"', '"23189, 23576"', '"23289, 23676"'):
                negative = negative.replace(row, '"-1, 0"')
            with self.assertRaises(DatasheetError):
                self.read(negative)
        with self.subTest("missing file"):
            with self.assertRaises(DatasheetError):
                read_timing(self.folder / "nokit.lib")
        with self.subTest("point off the table"):
            rise, _, _ = read_timing(CASE)
            with self.assertRaises(DatasheetError):
                rise.at(30.0, 0.5)

    def test_points_of_one_deck_share_a_slew(self):
        rise, fall, setup = read_timing(CASE)
        with self.assertRaises(BenchError):
            captures_deck("ss_n40C_0v50", [(1, 0, 0.5), (0, 1, 0.5)], (rise, fall), setup)


if __name__ == "__main__":
    unittest.main()
