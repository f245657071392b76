import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "flop"))

from checker import CheckError, Event, judge_copies, margin  # noqa: E402


class Band(unittest.TestCase):
    def test_zero_just_inside_passes(self):
        self.assertGreater(margin(0, 0.049), 0)

    def test_zero_just_past_fails(self):
        self.assertLess(margin(0, 0.051), 0)

    def test_one_just_inside_passes(self):
        self.assertGreater(margin(1, 0.451), 0)

    def test_one_just_past_fails(self):
        self.assertLess(margin(1, 0.449), 0)

    def test_peak_on_the_limit_passes(self):
        event = Event("case1", 0, watch=True)
        self.assertGreaterEqual(event.judge({"case1_end_0": 0.0, "case1_ext_0": 0.05}, 0), 0)

    def test_pulse_fails_although_the_end_is_good(self):
        event = Event("case1", 0, watch=True)
        self.assertLess(event.judge({"case1_end_0": 0.001, "case1_ext_0": 0.06}, 0), 0)


class Worst(unittest.TestCase):
    events = [Event("cap1_q0", 1)]

    def test_worst_copy_last(self):
        values = {"cap1_q0_end_0": 0.49, "cap1_q0_end_1": 0.30}
        summary, failures = judge_copies(self.events, values, 2)
        self.assertEqual(summary["cap1_q0"][1], 1)
        self.assertAlmostEqual(summary["cap1_q0"][0], 0.30 - 0.45)
        self.assertEqual(failures, [("cap1_q0", 1)])

    def test_worst_copy_first(self):
        values = {"cap1_q0_end_0": 0.30, "cap1_q0_end_1": 0.49}
        summary, failures = judge_copies(self.events, values, 2)
        self.assertEqual(summary["cap1_q0"][1], 0)
        self.assertEqual(failures, [("cap1_q0", 0)])

    def test_all_pass(self):
        values = {"cap1_q0_end_0": 0.47, "cap1_q0_end_1": 0.46}
        summary, failures = judge_copies(self.events, values, 2)
        self.assertEqual(failures, [])
        self.assertEqual(summary["cap1_q0"][1], 1)

    def test_missing_copy_fails(self):
        with self.assertRaises(CheckError):
            judge_copies(self.events, {"cap1_q0_end_0": 0.47}, 2)


if __name__ == "__main__":
    unittest.main()
