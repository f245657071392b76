"""Judging of alrow__dfxtp_1 bench results: pass or fail per copy."""

import math

VDD = 0.5
BAND = 0.1


class CheckError(Exception):
    """A measurement or waveform that cannot be judged."""


def margin(level, value):
    """Distance of value inside the 10% band of its rail, in volts; negative outside."""
    if level not in (0, 1):
        raise CheckError(f"level must be 0 or 1, not {level!r}")
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CheckError(f"value {value!r} is not a finite number")
    if level == 0:
        return BAND * VDD - value
    return value - (1 - BAND) * VDD


class Event:
    """One judged event of the vector.

    level is the rail Q must end on. With watch set, the extreme of Q over
    the event's window (highest for 0, lowest for 1) must also stay in the
    band, which is how a pulse on a held Q is caught.
    """

    def __init__(self, name, level, watch=False):
        self.name = name
        self.level = level
        self.watch = watch

    def keys(self, copy):
        keys = [f"{self.name}_end_{copy}"]
        if self.watch:
            keys.append(f"{self.name}_ext_{copy}")
        return keys

    def judge(self, values, copy):
        """Margin of one copy in volts: the worse of the end value and, if watched, the extreme."""
        worst = math.inf
        for key in self.keys(copy):
            if key not in values:
                raise CheckError(f"measurement {key} missing")
            worst = min(worst, margin(self.level, values[key]))
        return worst


def judge_copies(events, values, copies):
    """Worst margin of every event over the copies, and the failing (event, copy) pairs."""
    if copies < 1:
        raise CheckError("no copies to judge")
    summary = {}
    failures = []
    for event in events:
        worst_margin, worst_copy = math.inf, None
        for copy in range(copies):
            result = event.judge(values, copy)
            if result < worst_margin:
                worst_margin, worst_copy = result, copy
            if result < 0:
                failures.append((event.name, copy))
        summary[event.name] = (worst_margin, worst_copy)
    return summary, failures
