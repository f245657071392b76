"""Waveform measurements of the flop benches: pin charge, toggling, period and setup searches."""

import bisect
import math

from checker import BAND, VDD, CheckError


# waveform tables

def read_table(text, columns):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Every named column must be present, every row must hold a finite number
    in each column, and time must not run backwards.
    """
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise CheckError("waveform file is empty")
    header = [name.lower() for name in lines[0].split()]
    if not header or header[0] != "time":
        raise CheckError(f"waveform header does not start with time: '{lines[0].strip()}'")
    index = {}
    for name in columns:
        if name.lower() not in header:
            raise CheckError(f"waveform column {name} missing")
        index[name] = header.index(name.lower())
    table = {"time": []}
    table.update({name: [] for name in columns})
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise CheckError(f"waveform line {number} has {len(fields)} fields, not {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise CheckError(f"waveform line {number} is garbled: '{line.strip()}'") from error
        if not all(math.isfinite(v) for v in values):
            raise CheckError(f"waveform line {number} holds a value that is not finite")
        table["time"].append(values[0])
        for name, column in index.items():
            table[name].append(values[column])
    times = table["time"]
    if len(times) < 2:
        raise CheckError("waveform has fewer than two points")
    if any(b < a for a, b in zip(times, times[1:])):
        raise CheckError("waveform time runs backwards")
    return table


def value_at(times, values, moment):
    """Linear interpolation; a moment outside the waveform is an error."""
    # wrdata prints nine digits, so the last point can fall short of the stop time
    slack = 1e-7 * abs(times[-1])
    if times[-1] < moment <= times[-1] + slack:
        moment = times[-1]
    if moment < times[0] or moment > times[-1]:
        raise CheckError(f"{moment:.4g} s lies outside the waveform ({times[0]:.4g} to {times[-1]:.4g} s)")
    high = min(max(bisect.bisect_right(times, moment), 1), len(times) - 1)
    low = high - 1
    span = times[high] - times[low]
    if span <= 0:
        return values[high]
    share = (moment - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def integral(times, values, begin, end):
    """Trapezoidal integral from begin to end, with the end points interpolated."""
    if end < begin:
        raise CheckError(f"window ends ({end:.4g} s) before it begins ({begin:.4g} s)")
    first = bisect.bisect_right(times, begin)
    last = bisect.bisect_left(times, end)
    points = [(begin, value_at(times, values, begin))]
    points += [(times[k], values[k]) for k in range(first, last)]
    points.append((end, value_at(times, values, end)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def crossings(times, values, level, rising=True):
    """Times at which values cross level upwards (or downwards), interpolated."""
    found = []
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if rising and v0 < level <= v1 or not rising and v0 > level >= v1:
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


# pin charge

class PinCharge:
    """Charge that a driver delivers into one pin, through a 0 V sense source.

    Each window runs from a rising edge of the pin's source to its next
    falling edge, so it holds the charge of one rising pin and nothing that
    the falling pin gives back. The energy per cycle is that charge times
    VPWR over the cycles, and a capacitance is given only for a pin that
    swung rail to rail in every window.
    """

    def __init__(self, charges, swings, cycles, vdd=VDD):
        if cycles < 1:
            raise CheckError("pin charge needs at least one cycle")
        if len(charges) != len(swings):
            raise CheckError("pin charge: one swing per window is needed")
        self.charges = list(charges)
        self.swings = list(swings)
        self.cycles = cycles
        self.vdd = vdd

    @classmethod
    def from_waves(cls, table, current, voltage, windows, cycles, vdd=VDD):
        """current: the sense source's current, positive into the pin."""
        times = table["time"]
        charges, swings = [], []
        for begin, end in windows:
            charges.append(integral(times, table[current], begin, end))
            swings.append(value_at(times, table[voltage], end) - value_at(times, table[voltage], begin))
        return cls(charges, swings, cycles, vdd)

    @property
    def energy(self):
        """Energy per cycle, J."""
        return sum(self.charges) * self.vdd / self.cycles

    @property
    def capacitance(self):
        """Charge over swing, F; None where the pin never swung rail to rail."""
        if not self.charges:
            return None
        if min(self.swings) < (1 - 2 * BAND) * self.vdd:
            return None
        return sum(self.charges) / sum(self.swings)


def windows(changes, start, stop):
    """Rising-edge windows of a source from its (time, level) changes, clipped to start and stop."""
    found, opened = [], None
    for moment, level in changes:
        if level and opened is None:
            opened = moment
        elif not level and opened is not None:
            found.append((opened, moment))
            opened = None
    if opened is not None and opened < stop:
        found.append((opened, stop))
    return [(begin, end) for begin, end in found if begin >= start and end <= stop and begin < end]


# toggling

def toggled(times, ck, q, warmup, count, vdd=VDD):
    """Whether Q, sampled at each rising CK crossing after warmup, alternates count times.

    Each sample must lie within 10% of a rail. Returns (passed, reason).
    """
    edges = crossings(times, ck, vdd / 2)
    needed = warmup + count + 1
    if len(edges) < needed:
        return False, f"{len(edges)} rising CK edges, {needed} needed"
    samples = [value_at(times, q, moment) for moment in edges[warmup:needed]]
    levels = []
    for index, value in enumerate(samples):
        if value <= BAND * vdd:
            levels.append(0)
        elif value >= (1 - BAND) * vdd:
            levels.append(1)
        else:
            return False, f"Q = {value:.3f} V at edge {warmup + index}, not at a rail"
    for index in range(1, len(levels)):
        if levels[index] == levels[index - 1]:
            return False, f"Q did not toggle before edge {warmup + index}"
    return True, f"{count} toggles"


class PeriodError(CheckError):
    pass


def shortest_period(results):
    """The shortest tested period from which every longer one passed.

    results maps a period to whether the flop toggled. Returns (period,
    longest failing period below it or None). A flop that fails at the
    longest tested period has no period, which is an error, not a result.
    """
    if not results:
        raise PeriodError("no periods were tested")
    periods = sorted(results)
    if not results[periods[-1]]:
        raise PeriodError(f"the flop did not toggle at the longest tested period, {periods[-1]:.4g} s")
    found = periods[-1]
    for period in reversed(periods):
        if not results[period]:
            break
        found = period
    below = [p for p in periods if p < found]
    return found, (below[-1] if below else None)


def refined(low, high, ratio):
    """Periods between low and high (both excluded) with neighbours at most ratio apart."""
    if not (0 < low < high):
        raise CheckError(f"cannot refine between {low} and {high}")
    steps = max(1, math.ceil(math.log(high / low) / math.log(ratio)))
    factor = (high / low) ** (1 / steps)
    return [low * factor ** k for k in range(1, steps)]


# setup

def captured(level, q_end, n2_end, n3_end, delay, nominal, vdd=VDD):
    """The capture rule: Q crossed within 1.1 times the nominal CK to Q delay,
    and Q, N2 and N3 end within 10% of their rails (N2 follows D, N3 its inverse)."""
    if level not in (0, 1):
        raise CheckError(f"level must be 0 or 1, not {level!r}")
    if nominal is None or not nominal > 0:
        raise CheckError("the nominal CK to Q delay is missing")
    for value in (q_end, n2_end, n3_end):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CheckError(f"node level {value!r} is not a finite number")

    def near(value, rail):
        return value >= (1 - BAND) * vdd if rail else value <= BAND * vdd
    if delay is None or delay > 1.1 * nominal:
        return False
    return near(q_end, level) and near(n2_end, level) and near(n3_end, 1 - level)


def setup_bracket(results):
    """The least passing setup from which every longer one passed, and the longest
    failing one below it. results maps setup time to pass. Non-monotone runs fail."""
    if not results:
        raise CheckError("no setup times were tested")
    times = sorted(results)
    if not results[times[-1]]:
        raise CheckError(f"capture failed at the longest setup tested, {times[-1]:.4g} s")
    passing = [t for t in times if results[t]]
    least = passing[0]
    if any(not results[t] for t in times if t > least):
        shown = ", ".join(f"{t:.3g}:{'pass' if results[t] else 'fail'}" for t in times)
        raise CheckError(f"setup results are not monotone ({shown})")
    below = [t for t in times if t < least]
    return least, (below[-1] if below else None)


def close_enough(low, high, ratio=1.1, step=1e-6):
    """A bracket is tight when its ends are within ratio or within step."""
    if low is None:
        return False
    return high <= ratio * low or high - low <= step
