import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "flop"))

from checker import CheckError  # noqa: E402
from measure import (PeriodError, PinCharge, captured, close_enough, crossings, integral,  # noqa: E402
                     read_table, refined, setup_bracket, shortest_period, toggled, value_at, windows)

VDD = 0.5


def square(period, cycles, levels, steps=40, rise=0.02):
    """Clock and Q samples: CK rises at the middle of each period, Q takes levels[k] just after edge k."""
    times, ck, q = [], [], []
    for cycle in range(cycles):
        for step in range(steps):
            moment = cycle * period + step * period / steps
            phase = step / steps
            times.append(moment)
            ck.append(VDD if 0.5 + rise <= phase else 0.0 if phase < 0.5 else VDD * (phase - 0.5) / rise)
            level = levels[cycle] if phase > 0.6 else levels[cycle - 1] if cycle else levels[0]
            q.append(VDD * level)
    return times, ck, q


class Table(unittest.TestCase):
    text = " time v(ck0) i(vs)\n 0 0 1e-9\n 1e-6 0.5 2e-9\n 2e-6 0.5 0\n"

    def test_columns(self):
        table = read_table(self.text, ["v(ck0)", "i(vs)"])
        self.assertEqual(table["time"], [0.0, 1e-6, 2e-6])
        self.assertEqual(table["i(vs)"], [1e-9, 2e-9, 0.0])

    def test_missing_column_fails(self):
        with self.assertRaises(CheckError):
            read_table(self.text, ["v(q0)"])

    def test_garbled_line_fails(self):
        with self.assertRaises(CheckError):
            read_table(self.text.replace("2e-9", "2e-9x"), ["i(vs)"])

    def test_short_line_fails(self):
        with self.assertRaises(CheckError):
            read_table(self.text.replace(" 0.5 2e-9", " 0.5"), ["i(vs)"])

    def test_nan_fails(self):
        with self.assertRaises(CheckError):
            read_table(self.text.replace("2e-9", "nan"), ["i(vs)"])

    def test_empty_fails(self):
        with self.assertRaises(CheckError):
            read_table("", ["i(vs)"])

    def test_time_backwards_fails(self):
        with self.assertRaises(CheckError):
            read_table(self.text.replace(" 2e-6", " 0.5e-6"), ["i(vs)"])


class Integral(unittest.TestCase):
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 2.0, 2.0, 0.0]

    def test_whole(self):
        self.assertAlmostEqual(integral(self.times, self.values, 0, 3), 4.0)

    def test_window_inside_points(self):
        self.assertAlmostEqual(integral(self.times, self.values, 0.5, 1.5), 0.5 * 1.5 + 0.5 * 2)

    def test_backwards_window_fails(self):
        with self.assertRaises(CheckError):
            integral(self.times, self.values, 2, 1)

    def test_window_outside_fails(self):
        with self.assertRaises(CheckError):
            integral(self.times, self.values, 1, 4)

    def test_value_at_end_points(self):
        self.assertEqual(value_at(self.times, self.values, 3.0), 0.0)
        self.assertEqual(value_at(self.times, self.values, 0.0), 0.0)


class Charge(unittest.TestCase):
    def clocked(self, capacitance, cycles=10, period=1e-6):
        """A capacitor charged through a sense source by triangular current pulses."""
        times, current, voltage, changes = [], [], [], []
        edge = period / 50
        peak = 2 * capacitance * VDD / edge
        for cycle in range(cycles):
            base = cycle * period
            rise, fall = base + 0.4 * period, base + 0.9 * period
            changes += [(rise, 1), (fall, 0)]
            for moment, amps, volts in ((base, 0, 0), (rise, 0, 0), (rise + edge / 2, peak, VDD / 2),
                                        (rise + edge, 0, VDD), (fall, 0, VDD),
                                        (fall + edge / 2, -peak, VDD / 2), (fall + edge, 0, 0)):
                times.append(moment)
                current.append(amps)
                voltage.append(volts)
        times.append(cycles * period)
        current.append(0)
        voltage.append(0)
        table = {"time": times, "i": current, "v": voltage}
        return table, changes, cycles * period

    def test_five_femtofarad(self):
        table, changes, stop = self.clocked(5e-15)
        charge = PinCharge.from_waves(table, "i", "v", windows(changes, 0, stop), 10)
        self.assertAlmostEqual(charge.capacitance, 5e-15, delta=1e-18)
        self.assertAlmostEqual(charge.energy, 1.25e-15, delta=1e-18)

    def test_held_pin_has_no_capacitance(self):
        table, _, stop = self.clocked(5e-15)
        charge = PinCharge.from_waves(table, "i", "v", windows([], 0, stop), 10)
        self.assertIsNone(charge.capacitance)
        self.assertEqual(charge.energy, 0)

    def test_small_swing_has_no_capacitance(self):
        charge = PinCharge([1e-16], [0.39], 1)
        self.assertIsNone(charge.capacitance)
        self.assertIsNotNone(PinCharge([1e-16], [0.41], 1).capacitance)

    def test_sign_follows_the_window(self):
        # a window that closed on the falling edge instead would read the returned charge
        table, changes, stop = self.clocked(5e-15)
        falling = [(moment, 1 - level) for moment, level in changes]
        charge = PinCharge.from_waves(table, "i", "v", windows(falling, 0, stop), 10)
        self.assertLess(charge.energy, 0)
        self.assertIsNone(charge.capacitance)

    def test_no_cycles_fails(self):
        with self.assertRaises(CheckError):
            PinCharge([], [], 0)

    def test_missing_column_fails(self):
        table, changes, stop = self.clocked(5e-15)
        del table["i"]
        with self.assertRaises(KeyError):
            PinCharge.from_waves(table, "i", "v", windows(changes, 0, stop), 10)

    def test_windows_clipped_to_the_span(self):
        changes = [(1, 1), (2, 0), (3, 1), (4, 0), (5, 1)]
        self.assertEqual(windows(changes, 2.5, 6), [(3, 4), (5, 6)])
        self.assertEqual(windows(changes, 0, 4.5), [(1, 2), (3, 4)])


class Toggling(unittest.TestCase):
    def test_toggles(self):
        levels = [k % 2 for k in range(30)]
        times, ck, q = square(1e-6, 30, levels)
        passed, why = toggled(times, ck, q, 3, 20)
        self.assertTrue(passed, why)

    def test_stuck_fails(self):
        levels = [k % 2 for k in range(10)] + [1] * 20
        times, ck, q = square(1e-6, 30, levels)
        self.assertFalse(toggled(times, ck, q, 3, 20)[0])

    def test_never_toggles_fails(self):
        times, ck, q = square(1e-6, 30, [0] * 30)
        self.assertFalse(toggled(times, ck, q, 3, 20)[0])

    def test_too_few_edges_fails(self):
        times, ck, q = square(1e-6, 20, [k % 2 for k in range(20)])
        passed, why = toggled(times, ck, q, 3, 20)
        self.assertFalse(passed)
        self.assertIn("edges", why)

    def test_mid_rail_fails(self):
        levels = [k % 2 for k in range(30)]
        times, ck, q = square(1e-6, 30, levels)
        q = [0.3 if v > 0 else v for v in q]
        self.assertFalse(toggled(times, ck, q, 3, 20)[0])

    def test_crossings(self):
        self.assertEqual(crossings([0, 1, 2, 3], [0, 1, 0, 1], 0.5), [0.5, 2.5])
        self.assertEqual(crossings([0, 1, 2, 3], [0, 1, 0, 1], 0.5, rising=False), [1.5])


class Period(unittest.TestCase):
    def test_found_period_with_a_case_on_each_side(self):
        period, below = shortest_period({20e-6: False, 28e-6: False, 40e-6: True, 56e-6: True})
        self.assertEqual(period, 40e-6)
        self.assertEqual(below, 28e-6)

    def test_order_of_entries_does_not_matter(self):
        results = {56e-6: True, 20e-6: False, 40e-6: True, 28e-6: False}
        self.assertEqual(shortest_period(results), (40e-6, 28e-6))

    def test_never_toggles_is_not_a_period(self):
        with self.assertRaises(PeriodError):
            shortest_period({20e-6: False, 40e-6: False})

    def test_failure_above_a_pass_moves_the_period_up(self):
        results = {20e-6: True, 28e-6: False, 40e-6: True, 56e-6: True}
        self.assertEqual(shortest_period(results), (40e-6, 28e-6))

    def test_all_pass_leaves_no_failure_below(self):
        self.assertEqual(shortest_period({20e-6: True, 40e-6: True}), (20e-6, None))

    def test_nothing_tested_fails(self):
        with self.assertRaises(PeriodError):
            shortest_period({})

    def test_refined_periods(self):
        tried = refined(28e-6, 40e-6, 1.1)
        self.assertTrue(all(28e-6 < p < 40e-6 for p in tried))
        steps = [28e-6] + tried + [40e-6]
        self.assertTrue(all(b / a <= 1.1 + 1e-9 for a, b in zip(steps, steps[1:])))


class Setup(unittest.TestCase):
    def test_capture_inside_the_rule(self):
        self.assertTrue(captured(1, 0.46, 0.46, 0.04, 10.9e-6, 10e-6))

    def test_late_capture_fails(self):
        self.assertFalse(captured(1, 0.5, 0.5, 0.0, 11.1e-6, 10e-6))

    def test_node_just_outside_its_band_fails(self):
        self.assertFalse(captured(1, 0.5, 0.449, 0.0, 5e-6, 10e-6))
        self.assertFalse(captured(0, 0.0, 0.0, 0.449, 5e-6, 10e-6))
        self.assertFalse(captured(0, 0.051, 0.0, 0.5, 5e-6, 10e-6))

    def test_no_crossing_fails(self):
        self.assertFalse(captured(0, 0.0, 0.0, 0.5, None, 10e-6))

    def test_missing_nominal_is_an_error(self):
        with self.assertRaises(CheckError):
            captured(0, 0.0, 0.0, 0.5, 5e-6, None)

    def test_garbled_level_is_an_error(self):
        with self.assertRaises(CheckError):
            captured(0, float("nan"), 0.0, 0.5, 5e-6, 10e-6)

    def test_bracket(self):
        results = {1e-6: False, 2e-6: False, 3e-6: True, 5e-6: True}
        self.assertEqual(setup_bracket(results), (3e-6, 2e-6))

    def test_not_monotone_fails(self):
        with self.assertRaises(CheckError):
            setup_bracket({1e-6: False, 2e-6: True, 3e-6: False, 5e-6: True})

    def test_fails_at_the_longest(self):
        with self.assertRaises(CheckError):
            setup_bracket({1e-6: False, 5e-6: False})

    def test_tight_enough(self):
        self.assertTrue(close_enough(20e-6, 21.9e-6))
        self.assertFalse(close_enough(20e-6, 22.1e-6))
        self.assertTrue(close_enough(2e-6, 2.9e-6))
        self.assertFalse(close_enough(None, 2e-6))


if __name__ == "__main__":
    unittest.main()
