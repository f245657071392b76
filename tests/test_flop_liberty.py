import importlib.util
import shutil
import sys
import tempfile
import unittest
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import bench  # noqa: E402
from bench import BenchError  # noqa: E402

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)
DatasheetError = datasheet.DatasheetError

LIBERTY = ROOT / "lib" / "alrow__tt_025C_0v50.lib"
NETLIST = ROOT / "build" / "extracted" / "alrow__dfxtp_1.spice"
CELL = "alrow__dfxtp_1"
PORTS = ["CK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
CORNER = "tt_025C_0v50"
VDD = bench.corner(CORNER).vdd
SLEW_INDEX = 2

# leakage states with D and the stored value at 0
LOW_STATE = "!CK&!D&!IQ"
HIGH_STATE = "CK&!D&!IQ"

# deck timing (ns)
FIRST_EDGE = 200.0
SETTLE = 2000.0
QUIET = 1000.0
PERIOD = 1000.0
CYCLES = 200

# 5%, as the two agree to 2% (the Liberty averages both stored states and settles its leakage longer) and a factor of 2 or a swap is off by 100% or more
EDGE_TOLERANCE = 0.05

# 2% of the measured edges, as they cancel to 2% of their size and isolated edges plus leakage miss the periodic cycle by about 1% of it
CYCLE_TOLERANCE = 0.02

# 5%, as charge over swing hardly depends on the slew or the window
CAPACITANCE_TOLERANCE = 0.05

# toggling decks: period and .tran step (ns) per corner
TOGGLING = {"tt_025C_0v50": (2000.0, 40.0), "ff_085C_0v50": (200.0, 4.0)}
TOGGLING_SKIP = 4
TOGGLING_CYCLES = 50

# D moves this share of a period after the rising CK edge
DATA_MOVE = 0.625

# CK high must last four CK to Q delays, as in char. This rules out a 1 us period at tt,
# where Q falls 179 ns after CK.
SETTLE_DELAYS = 4.0

# share of the cycle drawn above leakage in the last fifth of a phase
SETTLED_SHARE = 0.02

# 5%, as the cycle agrees to 1% at tt and single edges to 5%, while doubling or dropping the Q energy moves it by half
TOGGLING_TOLERANCE = 0.05


# Liberty values of the flop

@dataclass
class FlopPower:
    slews: list
    rise: list
    fall: list
    leakage: dict
    capacitance: tuple
    smallest_load: float
    output: tuple
    data_slews: list
    data_rise: list
    data_fall: list

    def state(self, when):
        if when not in self.leakage:
            raise DatasheetError(f"{CELL} has no leakage_power for {when}")
        return self.leakage[when]


def templates_of(library):
    found = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for template in library.children(kind):
            if len(template.args) == 1:
                found[template.args[0]] = template
    return found


def pin_energy(power, kind, templates):
    """Index and values of a one-dimensional energy table."""
    table = power.child(kind)
    template = None
    if table.args:
        template = templates.get(table.args[0])
        if template is None:
            table.fail(f"template {table.args[0]} is not defined in the library")
    slews = datasheet.index_of(table, template, "index_1")
    rows = table.complex.get("values")
    if not rows or len(rows[-1]) != 1:
        table.fail("values is not one quoted list")
    values = datasheet.numbers(table, rows[-1][0], "values")
    if len(values) != len(slews):
        table.fail(f"values has {len(values)} entries for {len(slews)} slews")
    return slews, values


def flop_pins(path, cell=CELL):
    """Units, templates, the cell group and its CK, D and Q pins by name."""
    library = datasheet.read_liberty(path)
    units = datasheet.Units.of(library)
    templates = templates_of(library)
    found = [group for group in library.children("cell") if group.args == [cell]]
    if len(found) != 1:
        raise DatasheetError(f"{path}: {len(found)} cell groups named {cell}")
    group = found[0]
    pins = {pin.args[0]: pin for pin in group.children("pin") if len(pin.args) == 1}
    for name in ("CK", "D", "Q"):
        if name not in pins:
            group.fail(f"no pin {name}")
    return units, templates, group, pins


def read_flop(path, cell=CELL):
    """CK energy per slew (ns, fJ), leakage per state (pW), CK capacitance, the least Q load (fF),
    Q energy related to CK and D energy with CK low.

    The datasheet's cell reader stops at sequential cells, so only its group
    parser, units and index checks are used here.
    """
    units, templates, group, pins = flop_pins(path, cell)
    clock = pins["CK"]

    power = clock.child("internal_power")
    slews, rise = pin_energy(power, "rise_power", templates)
    fall_slews, fall = pin_energy(power, "fall_power", templates)
    if fall_slews != slews:
        power.fail("rise_power and fall_power have different slews")

    leakage = {}
    for state in group.children("leakage_power"):
        when = state.attributes.get("when", "")
        if when in leakage:
            state.fail(f"a second leakage_power for {when!r}")
        leakage[when] = state.number("value") * units.leakage

    capacitance = tuple(clock.number(name) * units.capacitance for name in ("rise_capacitance", "fall_capacitance"))

    timing = [t for t in pins["Q"].children("timing") if t.attributes.get("related_pin") == "CK"]
    if len(timing) != 1:
        pins["Q"].fail(f"{len(timing)} timing groups related to CK")
    loads = datasheet.read_table(timing[0], "cell_rise", templates).loads

    # Q energy of a CK edge that moves it, and D energy with CK low
    related = [p for p in pins["Q"].children("internal_power") if p.attributes.get("related_pin") == "CK"]
    if len(related) != 1:
        pins["Q"].fail(f"{len(related)} internal_power groups related to CK")
    output = tuple(scaled(datasheet.read_table(related[0], kind, templates), units)
                   for kind in ("rise_power", "fall_power"))
    low = [p for p in pins["D"].children("internal_power") if p.attributes.get("when") == "!CK"]
    if len(low) != 1:
        pins["D"].fail(f"{len(low)} internal_power groups when !CK")
    data_slews, data_rise = pin_energy(low[0], "rise_power", templates)
    data_fall_slews, data_fall = pin_energy(low[0], "fall_power", templates)
    if data_fall_slews != data_slews:
        low[0].fail("rise_power and fall_power have different slews")

    return FlopPower([s * units.time for s in slews], [e * units.energy for e in rise],
                     [e * units.energy for e in fall], leakage, capacitance, loads[0] * units.capacitance,
                     output, [s * units.time for s in data_slews], [e * units.energy for e in data_rise],
                     [e * units.energy for e in data_fall])


def scaled(table, units):
    return datasheet.Table([s * units.time for s in table.slews], [c * units.capacitance for c in table.loads],
                           [[e * units.energy for e in row] for row in table.values], table.group)


def chosen_slew(power):
    if len(power.slews) <= SLEW_INDEX:
        raise DatasheetError(f"{CELL} has {len(power.slews)} CK energy slews, fewer than {SLEW_INDEX + 1}")
    return power.slews[SLEW_INDEX], power.rise[SLEW_INDEX], power.fall[SLEW_INDEX]


# decks

def netlist():
    if not NETLIST.is_file():
        raise BenchError(f"{NETLIST} is missing")
    for line in NETLIST.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", CELL]:
            if words[2:] != PORTS:
                raise BenchError(f"{NETLIST}: {CELL} has ports {' '.join(words[2:])}, expected {' '.join(PORTS)}")
            return NETLIST
    raise BenchError(f"{NETLIST} holds no .subckt {CELL}")


def ramp(slew):
    """Rail to rail time of a straight ramp whose 20-80% time is slew."""
    return slew / 0.6


def flop_deck(title, clock, load, tran, measures, corner=CORNER, data="0"):
    """The extracted flop with Q loaded, CK and D from the given source texts."""
    lines = bench.deck_head(title, corner)
    lines += [
        f'.include "{netlist()}"',
        f"vck ck 0 {clock}",
        f"vd d 0 {data}",
        f"vpwr vpwr 0 {VDD}",
        "xdut ck d 0 0 vpwr vpwr q alrow__dfxtp_1",
        f"cq q 0 {load}f",
        f".tran {tran}",
    ]
    return "\n".join(lines + measures + [".end", ""])


def edges_deck(slew, load):
    """One capture of 0, then a measured rising and falling CK edge, each followed by a quiet stretch."""
    r = ramp(slew)
    rise = FIRST_EDGE + r + PERIOD + r + SETTLE
    fall = rise + r + SETTLE + QUIET
    stop = fall + r + SETTLE + QUIET
    corners = [(0, 0), (FIRST_EDGE, 0), (FIRST_EDGE + r, VDD), (FIRST_EDGE + r + PERIOD, VDD),
               (FIRST_EDGE + 2 * r + PERIOD, 0), (rise, 0), (rise + r, VDD), (fall, VDD), (fall + r, 0)]
    clock = "pwl(" + " ".join(f"{t}n {v}" for t, v in corners) + ")"
    measures = []
    for name, start in (("rise", rise), ("fall", fall)):
        settled = start + r + SETTLE
        measures += [
            f".meas tran {name}_charge integ i(vpwr) from={start}n to={settled}n",
            f".meas tran {name}_quiet avg i(vpwr) from={settled}n to={settled + QUIET}n",
            f".meas tran {name}_q find v(q) at={settled}n",
        ]
    measures += [
        f".meas tran before_q find v(q) at={rise}n",
        f".meas tran high_n2 find v(xdut.n2) at={rise + r + SETTLE}n",
        f".meas tran high_n3 find v(xdut.n3) at={rise + r + SETTLE}n",
    ]
    return flop_deck(f"{CELL} CK edges at {CORNER}, CK slew {slew} ns", clock, load, f"1n {stop}n", measures)


def cycles_deck(slew, load):
    """A first capture of 0, then CYCLES periods of CK with D held."""
    r = ramp(slew)
    start = FIRST_EDGE + PERIOD
    end = start + CYCLES * PERIOD
    middle = start + CYCLES // 2 * PERIOD
    clock = f"pulse(0 {VDD} {FIRST_EDGE}n {r}n {r}n {PERIOD / 2 - r}n {PERIOD}n)"
    measures = [
        f".meas tran supply integ i(vpwr) from={start}n to={end}n",
        f".meas tran high_supply integ i(vpwr) from={middle}n to={middle + PERIOD / 2}n",
        f".meas tran low_supply integ i(vpwr) from={middle + PERIOD / 2}n to={middle + PERIOD}n",
        f".meas tran clock_rise integ i(vck) from={middle}n to={middle + PERIOD / 2}n",
        f".meas tran clock_fall integ i(vck) from={middle + PERIOD / 2}n to={middle + PERIOD}n",
        f".meas tran start_q find v(q) at={start}n",
        f".meas tran peak_q max v(q) from={start}n to={end}n",
        f".meas tran end_n2 find v(xdut.n2) at={end - PERIOD / 2}n",
        f".meas tran end_n3 find v(xdut.n3) at={end - PERIOD / 2}n",
    ]
    # Steps of 20 ns between the edges give the same cycle energy as 10 ns to 0.1%, in half the time.
    return flop_deck(f"{CELL} {CYCLES} CK cycles at {CORNER}, CK slew {slew} ns", clock, load,
                     f"20n {end + 10}n", measures)


def toggling_prediction(power, period):
    """Liberty energy of one toggling cycle at the smallest slews and load, and its leakage part (fJ).

    Each cycle captures the value v that D held, keeps CK high for half the
    period, then moves D to the inverse of v with CK low.
    """
    slew, load = power.slews[0], power.smallest_load
    output = sum(table.at(slew, load) for table in power.output)
    states = []
    for stored in ("", "!"):
        moved = "!" if stored == "" else ""
        states += [(f"CK&{stored}D&{stored}IQ", 0.5), (f"!CK&{stored}D&{stored}IQ", DATA_MOVE - 0.5),
                   (f"!CK&{moved}D&{stored}IQ", 1 - DATA_MOVE)]
    # pW times ns is 1e-6 fJ
    leakage = sum(power.state(when) * share for when, share in states) / 2 * period * 1e-6
    switching = (power.rise[0] + power.fall[0] + output / 2
                 + (power.data_rise[0] + power.data_fall[0]) / 2)
    return switching + leakage, leakage


def settling_windows(edge, period):
    """The last fifth of CK high and of CK low after D moved, for the CK edge starting at edge (ns)."""
    low = (1 - DATA_MOVE) * period
    return (edge + 0.4 * period, edge + 0.5 * period), (edge + period - low / 5, edge + period)


def toggling_deck(corner, power, period, step):
    """CK at its smallest slew, D inverted in every CK low, so that Q moves at every rising edge.

    The first rising CK edge, one period in, captures 0, and every odd edge after it captures 1.
    """
    r, rd = ramp(power.slews[0]), ramp(power.data_slews[0])
    clock = f"pulse(0 {VDD} {period}n {r}n {r}n {period / 2 - r}n {period}n)"
    data = f"pulse(0 {VDD} {period * (1 + DATA_MOVE)}n {rd}n {rd}n {period - rd}n {2 * period}n)"
    start = (1 + TOGGLING_SKIP) * period
    end = start + TOGGLING_CYCLES * period
    measures = [f".meas tran supply integ i(vpwr) from={start}n to={end}n"]
    for name, edge, way in (("one", end - 3 * period, "rise"), ("zero", end - 2 * period, "fall")):
        high, low = settling_windows(edge, period)
        measures += [
            f".meas tran {name}_delay trig v(ck) val={VDD / 2} rise=1 td={edge}n "
            f"targ v(q) val={VDD / 2} {way}=1 td={edge}n",
            f".meas tran {name}_high avg i(vpwr) from={high[0]}n to={high[1]}n",
            f".meas tran {name}_low avg i(vpwr) from={low[0]}n to={low[1]}n",
        ]
        measures += [f".meas tran {name}_{node} find v({probe}) at={edge + period / 2}n"
                     for node, probe in (("q", "q"), ("n2", "xdut.n2"), ("n3", "xdut.n3"))]
    title = f"{CELL} toggling at {corner}, CK slew {power.slews[0]} ns, period {period} ns"
    return flop_deck(title, clock, power.smallest_load, f"{step}n {end + step}n", measures, corner, data)


def scratch():
    folder = ROOT / "build" / "scratch"
    folder.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix="flop-liberty-", dir=folder))


def energy(charge):
    """fJ drawn from VPWR for an integral of i(vpwr) in coulombs."""
    return -charge * VDD * 1e15


class FlopRun(unittest.TestCase):
    def setUp(self):
        bench.preflight()
        self.power = read_flop(LIBERTY)
        self.slew, self.rise, self.fall = chosen_slew(self.power)
        self.folder = scratch()

    def tearDown(self):
        shutil.rmtree(self.folder, ignore_errors=True)

    def near(self, value, level, what):
        self.assertLessEqual(abs(value - level), 0.1 * VDD, f"{what} is {value:.3f} V, not {level} V")

    def report(self, text):
        print(f"\n  {text}", file=sys.stderr)


class ClockEdges(FlopRun):
    def test_rise_power_against_supply_charge(self):
        run = bench.run_deck(self.folder, "edges", edges_deck(self.slew, self.power.smallest_load))
        values = run.values(["rise_charge", "rise_quiet", "rise_q", "fall_charge", "fall_quiet", "fall_q",
                             "before_q", "high_n2", "high_n3"])

        # state checks
        self.near(values["before_q"], 0.0, "Q before the measured edge")
        self.near(values["rise_q"], 0.0, "Q after the rising edge")
        self.near(values["high_n2"], 0.0, "n2 after the rising edge")
        self.near(values["high_n3"], VDD, "n3 after the rising edge")
        self.near(values["fall_q"], 0.0, "Q after the falling edge")

        # edge energies less the quiet stretch's leakage
        span = (ramp(self.slew) + SETTLE) * 1e-9
        rise = energy(values["rise_charge"] - values["rise_quiet"] * span)
        fall = energy(values["fall_charge"] - values["fall_quiet"] * span)
        self.report(f"CK slew {self.slew} ns: rise {rise:.4f} fJ against {self.rise:.4f}, "
                    f"fall {fall:.4f} fJ against {self.fall:.4f}, leakage high {energy(values['rise_quiet']) * 1e-3:.1f} pW "
                    f"low {energy(values['fall_quiet']) * 1e-3:.1f} pW ({run.seconds:.0f} s)")

        limit = EDGE_TOLERANCE * abs(self.rise)
        self.assertLessEqual(abs(rise - self.rise), limit, f"rising CK edge {rise} fJ, Liberty {self.rise} fJ")
        self.assertGreater(abs(rise - self.fall), limit,
                           f"Liberty fall_power {self.fall} fJ cannot be told from rise_power {self.rise} fJ")
        self.assertLessEqual(abs(fall - self.fall), EDGE_TOLERANCE * abs(self.fall),
                             f"falling CK edge {fall} fJ, Liberty {self.fall} fJ")


class ClockCycles(FlopRun):
    def test_cycle_energy_against_transient(self):
        run = bench.run_deck(self.folder, "cycles", cycles_deck(self.slew, self.power.smallest_load))
        values = run.values(["supply", "high_supply", "low_supply", "clock_rise", "clock_fall",
                             "start_q", "peak_q", "end_n2", "end_n3"])

        self.near(values["start_q"], 0.0, "Q after the first capture")
        self.near(values["peak_q"], 0.0, "Q at its highest over the cycles")
        self.near(values["end_n2"], 0.0, "n2 in the last CK high")
        self.near(values["end_n3"], VDD, "n3 in the last CK high")

        # pW times ns is 1e-6 fJ
        leakage = (self.power.state(LOW_STATE) + self.power.state(HIGH_STATE)) / 2
        expected = self.rise + self.fall + leakage * PERIOD * 1e-6
        measured = energy(values["supply"]) / CYCLES
        edges = abs(energy(values["high_supply"])) + abs(energy(values["low_supply"]))
        rise_capacitance = -values["clock_rise"] / VDD * 1e15
        fall_capacitance = values["clock_fall"] / VDD * 1e15
        self.report(f"{CYCLES} cycles of {PERIOD} ns: {measured:.4f} fJ a cycle against {expected:.4f} "
                    f"({self.rise:.4f} + {self.fall:.4f} + {leakage:.1f} pW x {PERIOD} ns), middle cycle "
                    f"{energy(values['high_supply']):.4f} high {energy(values['low_supply']):.4f} low; CK charge over swing "
                    f"{rise_capacitance:.3f} / {fall_capacitance:.3f} fF against {self.power.capacitance[0]:.3f} / "
                    f"{self.power.capacitance[1]:.3f} fF ({run.seconds:.0f} s)")

        limit = CYCLE_TOLERANCE * edges
        self.assertLessEqual(abs(measured - expected), limit, f"cycle energy {measured} fJ, Liberty {expected} fJ")
        for measured_capacitance, stated, edge in zip((rise_capacitance, fall_capacitance),
                                                      self.power.capacitance, ("rise", "fall")):
            self.assertLessEqual(abs(measured_capacitance - stated), CAPACITANCE_TOLERANCE * stated,
                                 f"CK {edge} charge over swing {measured_capacitance} fF, Liberty {stated} fF")


class ToggledCycles(FlopRun):
    def test_toggling_energy_against_liberty(self):
        for corner, (period, step) in TOGGLING.items():
            with self.subTest(corner):
                power = read_flop(ROOT / "lib" / f"alrow__{corner}.lib")
                expected, leakage = toggling_prediction(power, period)
                run = bench.run_deck(self.folder, corner, toggling_deck(corner, power, period, step))
                names = ["delay", "high", "low", "q", "n2", "n3"]
                values = run.values(["supply"] + [f"{name}_{key}" for name in ("one", "zero") for key in names])

                # settling of both captures
                delays = []
                high, low = settling_windows(0.0, period)
                for name, bit, level in (("one", "", VDD), ("zero", "!", 0.0)):
                    self.near(values[f"{name}_q"], level, f"{corner}: Q at the end of CK high after capturing {name}")
                    self.near(values[f"{name}_n2"], level, f"{corner}: n2 at the end of CK high after capturing {name}")
                    self.near(values[f"{name}_n3"], VDD - level,
                              f"{corner}: n3 at the end of CK high after capturing {name}")
                    delays.append(values[f"{name}_delay"] * 1e9)
                    moved = "" if bit else "!"
                    phases = (("high", high, f"CK&{bit}D&{bit}IQ"), ("low", low, f"!CK&{moved}D&{bit}IQ"))
                    for phase, window, when in phases:
                        span = window[1] - window[0]
                        excess = energy(values[f"{name}_{phase}"] * span * 1e-9) - power.state(when) * span * 1e-6
                        self.assertLessEqual(excess, SETTLED_SHARE * expected,
                                             f"{corner}: {excess:.4f} fJ above leakage ({when}) in the last "
                                             f"{span:.0f} ns of CK {phase} after capturing {name}")
                self.assertLessEqual(SETTLE_DELAYS * max(delays), period / 2,
                                     f"{corner}: CK to Q {max(delays):.1f} ns for CK high of {period / 2} ns")

                # one Q rise in every second cycle draws C V2 into the load
                measured = energy(values["supply"]) / TOGGLING_CYCLES - power.smallest_load * VDD ** 2 / 2
                text = (f"{corner}: {measured:.4f} fJ a cycle over {TOGGLING_CYCLES} cycles of {period} ns, "
                        f"Liberty {expected:.4f} fJ of which leakage {leakage:.4f}, CK to Q {delays[0]:.1f} / "
                        f"{delays[1]:.1f} ns ({run.seconds:.0f} s)")
                self.report(text)
                self.assertLessEqual(abs(measured - expected), TOGGLING_TOLERANCE * expected, text)


# A flop cell cut down to the groups that read_flop takes
CASE = """library (case) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  lu_table_template (delay_0) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.5, 1.5");
    index_2 ("0.5, 1");
  }
  power_lut_template (pin_energy_0) {
    variable_1 : input_transition_time;
    index_1 ("0.5, 1.5, 5");
  }
  power_lut_template (energy_0) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.5, 5");
    index_2 ("0.5, 1");
  }
  cell (alrow__dfxtp_1) {
    leakage_power () {
      when : "!CK&!D&!IQ";
      value : 14;
    }
    leakage_power () {
      when : "CK&!D&!IQ";
      value : 13;
    }
    pin (CK) {
      rise_capacitance : 6.9;
      fall_capacitance : 6.8;
      internal_power () {
        rise_power (pin_energy_0) {
          index_1 ("0.5, 1.5, 5");
          values ("-0.81, -0.8, -0.79");
        }
        fall_power (pin_energy_0) {
          index_1 ("0.5, 1.5, 5");
          values ("0.8, 0.81, 0.82");
        }
      }
    }
    pin (D) {
      internal_power () {
        when : "!CK";
        rise_power (pin_energy_0) {
          values ("2.2, 2.1, 2");
        }
        fall_power (pin_energy_0) {
          values ("1.4, 1.3, 1.2");
        }
      }
    }
    pin (Q) {
      internal_power () {
        related_pin : "CK";
        rise_power (energy_0) {
          values ("1.5, 1.6", "1.7, 1.8");
        }
        fall_power (energy_0) {
          values ("2.9, 3", "3.1, 3.2");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (delay_0) {
          values ("160, 170", "180, 190");
        }
      }
    }
  }
}
"""


def every_state(value):
    return {f"{clock}CK&{data}D&{stored}IQ": value for clock in ("", "!") for data in ("", "!") for stored in ("", "!")}


class CaseFolder(unittest.TestCase):
    """A scratch folder for Liberty cases, read by `reader`."""

    reader = staticmethod(read_flop)

    def setUp(self):
        self.folder = scratch()

    def tearDown(self):
        shutil.rmtree(self.folder, ignore_errors=True)

    def read(self, text):
        path = self.folder / "case.lib"
        path.write_text(text)
        return self.reader(path)


class Reading(CaseFolder):

    def test_case_reads(self):
        power = self.read(CASE)
        self.assertEqual(chosen_slew(power), (5.0, -0.79, 0.82))
        self.assertEqual((power.state(LOW_STATE), power.state(HIGH_STATE)), (14.0, 13.0))
        self.assertEqual(power.capacitance, (6.9, 6.8))
        self.assertEqual(power.smallest_load, 0.5)

        # only the state left with D moved after capturing 0 leaks, for 3/8 of every second period
        power.leakage = every_state(0.0)
        power.leakage["!CK&D&!IQ"] = 8000.0
        total, leakage = toggling_prediction(power, 100.0)
        self.assertAlmostEqual(leakage, 0.15)
        self.assertAlmostEqual(total, -0.81 + 0.8 + (1.5 + 2.9) / 2 + (2.2 + 1.4) / 2 + 0.15)

    def test_garbled_or_missing_value_fails(self):
        broken = {
            "garbled energy": ('values ("-0.81, -0.8, -0.79")', 'values ("-0.81, -0.8, -0.79x")'),
            "short energy": ('values ("-0.81, -0.8, -0.79")', 'values ("-0.81, -0.8")'),
            "no fall_power": ("fall_power (pin_energy_0)", "fall_energy (pin_energy_0)"),
            "no cell": ("cell (alrow__dfxtp_1)", "cell (alrow__dfxtp_2)"),
            "garbled leakage": ("value : 13;", "value : 1e3x;"),
            "no capacitance": ("fall_capacitance : 6.8;", ""),
            "undefined template": ("rise_power (pin_energy_0)", "rise_power (pin_energy_1)"),
            "garbled Q energy": ('"2.9, 3"', '"2.9, 3x"'),
            "short Q energy row": ('"3.1, 3.2"', '"3.1"'),
            "no D energy with CK low": ('when : "!CK";', 'when : "CK";'),
        }
        for name, (old, new) in broken.items():
            with self.subTest(name):
                self.assertIn(old, CASE)
                with self.assertRaises(DatasheetError):
                    self.read(CASE.replace(old, new, 1))

        with self.subTest("missing leakage state"):
            power = self.read(CASE.replace('"CK&!D&!IQ"', '"CK&D&!IQ"'))
            with self.assertRaises(DatasheetError):
                power.state(HIGH_STATE)
        with self.subTest("missing file"):
            with self.assertRaises(DatasheetError):
                read_flop(self.folder / "nokit.lib")
        with self.subTest("no Q energy at the smallest CK slew"):
            power = self.read(CASE.replace('index_1 ("0.5, 5");', 'index_1 ("1, 5");'))
            power.leakage = every_state(1.0)
            with self.assertRaises(DatasheetError):
                toggling_prediction(power, 100.0)
        with self.subTest("missing leakage state in a toggling cycle"):
            with self.assertRaises(DatasheetError):
                toggling_prediction(self.read(CASE), 100.0)
        with self.subTest("too few slews"):
            power = self.read(CASE)
            power.slews = power.slews[:SLEW_INDEX]
            with self.assertRaises(DatasheetError):
                chosen_slew(power)

    def test_missing_netlist_fails(self):
        global NETLIST
        kept = NETLIST
        NETLIST = self.folder / "nokit.spice"
        try:
            with self.assertRaises(BenchError):
                edges_deck(5.0, 0.5)
        finally:
            NETLIST = kept


if __name__ == "__main__":
    unittest.main()
