import contextlib
import io
import os
import shutil
import sys
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "bench"
SCRATCH = ROOT / "build" / "test_bench"

sys.path.insert(0, str(ROOT / "benches"))

import bench  # noqa: E402
from bench import BenchError, MeasurementError, Measurements, parse_measurements  # noqa: E402

LIMITS = (ROOT / "signoff" / "alrow.limits.toml").read_text()


class Scratch(unittest.TestCase):
    def setUp(self):
        self.folder = SCRATCH / self.id().rsplit(".", 1)[-1]
        shutil.rmtree(self.folder, ignore_errors=True)
        self.folder.mkdir(parents=True)

    def tearDown(self):
        shutil.rmtree(self.folder, ignore_errors=True)
        if SCRATCH.is_dir() and not any(SCRATCH.iterdir()):
            SCRATCH.rmdir()

    def write(self, name, text):
        path = self.folder / name
        path.write_text(text)
        return path


class Options(Scratch):
    def test_project_settings(self):
        options, init = bench.spice_settings()
        self.assertTrue(options.startswith(".option "))
        self.assertIn("gmin=1e-18", options)
        self.assertIn("abstol=1e-16", options)
        self.assertIn("set num_threads=1", init)

    def test_missing_table_fails(self):
        path = self.write("alrow.toml", 'name = "alrow"\n')
        with self.assertRaisesRegex(BenchError, r"no \[spice\] table"):
            bench.spice_settings(path)

    def test_missing_options_fails(self):
        path = self.write("alrow.toml", '[spice]\ninit = ["set num_threads=1"]\n')
        with self.assertRaisesRegex(BenchError, "no options"):
            bench.spice_settings(path)

    def test_missing_init_fails(self):
        path = self.write("alrow.toml", '[spice]\noptions = "gmin=1e-18"\n')
        with self.assertRaisesRegex(BenchError, "no init"):
            bench.spice_settings(path)

    def test_init_without_one_thread_fails(self):
        path = self.write("alrow.toml", '[spice]\noptions = "gmin=1e-18"\ninit = ["set num_threads=2"]\n')
        with self.assertRaisesRegex(BenchError, "num_threads=1"):
            bench.spice_settings(path)

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(BenchError, "missing"):
            bench.spice_settings(self.folder / "none.toml")


class Corners(Scratch):
    def test_table_matches_the_limits_file(self):
        bench.check_corners()
        self.assertEqual(bench.SPEC, ("tt_025C_0v50", "ss_n40C_0v50", "ff_085C_0v50",
                                      "sf_n40C_0v50", "fs_n40C_0v50"))

    def test_roles(self):
        self.assertEqual(bench.TYPICAL, "tt_025C_0v50")
        self.assertEqual(bench.SLOW, "ss_n40C_0v50")
        self.assertEqual(bench.SKEW, ("sf_n40C_0v50", "fs_n40C_0v50"))
        self.assertEqual(bench.LIBERTY, ("tt_025C_0v50", "ss_n40C_0v50", "ff_085C_0v50"))
        self.assertNotIn("fs_085C_0v50", bench.SPEC)
        self.assertEqual(bench.corner("fs_085C_0v50").mismatch, "fs_mm")

    def test_unknown_corner_fails(self):
        with self.assertRaisesRegex(BenchError, "unknown corner nokit"):
            bench.corner("nokit")

    def test_temperature_one_degree_off_fails(self):
        path = self.write("limits.toml", LIMITS.replace("temp = 85", "temp = 86"))
        with self.assertRaisesRegex(BenchError, "ff_085C_0v50 has temp = 86"):
            bench.check_corners(path)

    def test_supply_off_fails(self):
        path = self.write("limits.toml", LIMITS.replace("vdd = 0.5", "vdd = 0.51", 1))
        with self.assertRaisesRegex(BenchError, "tt_025C_0v50 has vdd = 0.51"):
            bench.check_corners(path)

    def test_other_section_fails(self):
        path = self.write("limits.toml", LIMITS.replace('process = "sf"', 'process = "fs"'))
        with self.assertRaisesRegex(BenchError, "sf_n40C_0v50 has process"):
            bench.check_corners(path)

    def test_missing_corner_fails(self):
        text = LIMITS.replace('[[corner]]\nname = "fs_n40C_0v50"', '[[other]]\nname = "fs_n40C_0v50"')
        with self.assertRaisesRegex(BenchError, "lists the corners"):
            bench.check_corners(self.write("limits.toml", text))

    def test_unknown_kit_corner_fails(self):
        text = LIMITS.replace('name = "fs_n40C_0v50"', 'name = "nokit"')
        with self.assertRaisesRegex(BenchError, "lists the corners"):
            bench.check_corners(self.write("limits.toml", text))

    def test_other_liberty_corners_fail(self):
        config = self.write("alrow.toml", '[[corner]]\nname = "tt_025C_0v50"\nlib = ["lib/x.lib"]\n')
        with self.assertRaisesRegex(BenchError, "Liberty"):
            bench.check_corners(config=config)


class Models(Scratch):
    def test_unset_root_fails(self):
        with mock.patch.dict(os.environ, clear=True):
            with self.assertRaisesRegex(BenchError, "PDK_ROOT is not set"):
                bench.models()

    def test_root_without_the_kit_fails(self):
        with mock.patch.dict(os.environ, {"PDK_ROOT": str(self.folder)}):
            with self.assertRaisesRegex(BenchError, "kit models not found"):
                bench.models()


class Parsing(unittest.TestCase):
    wanted = ["cap0_q1_end_0", "case1_ext_0"]

    def test_good_output(self):
        text = "cap0_q1_end_0       =  1.234e-04\ncase1_ext_0 = 2.5e-02 at= 1e-3\n"
        values = parse_measurements(text, self.wanted)
        self.assertAlmostEqual(values["cap0_q1_end_0"], 1.234e-4)
        self.assertAlmostEqual(values["case1_ext_0"], 0.025)

    def test_missing_measurement_fails(self):
        with self.assertRaisesRegex(MeasurementError, "1 measurements missing"):
            parse_measurements("cap0_q1_end_0 = 1e-4\n", self.wanted)

    def test_failed_measurement_fails(self):
        with self.assertRaisesRegex(MeasurementError, "case1_ext_0 failed"):
            parse_measurements("cap0_q1_end_0 = 1e-4\ncase1_ext_0 = failed\n", self.wanted)

    def test_garbled_number_fails(self):
        with self.assertRaisesRegex(MeasurementError, "garbled"):
            parse_measurements("cap0_q1_end_0 = 1e-4\ncase1_ext_0 = 2.5e-0x2\n", self.wanted)

    def test_nan_fails(self):
        with self.assertRaisesRegex(MeasurementError, "garbled"):
            parse_measurements("cap0_q1_end_0 = nan\ncase1_ext_0 = 0.01\n", self.wanted)

    def test_two_values_fail_in_either_order(self):
        for first, second in (("1e-4", "2e-4"), ("2e-4", "1e-4")):
            text = f"cap0_q1_end_0 = {first}\ncap0_q1_end_0 = {second}\ncase1_ext_0 = 0.01\n"
            with self.assertRaisesRegex(MeasurementError, "given twice"):
                parse_measurements(text, self.wanted)

    def test_one_value_printed_twice_passes(self):
        text = "cap0_q1_end_0 = 1e-4\ncap0_q1_end_0 = 1.0e-04\ncase1_ext_0 = 0.01\n"
        self.assertEqual(parse_measurements(text, self.wanted)["cap0_q1_end_0"], 1e-4)

    def test_failed_optional_delay_is_left_out(self):
        text = "cap0_q1_end_0 = 1e-4\ncase1_ext_0 = 0.01\nckq_0 = failed\n"
        values = parse_measurements(text, self.wanted, optional=["ckq_0"])
        self.assertNotIn("ckq_0", values)

    def test_garbled_optional_delay_fails(self):
        text = "cap0_q1_end_0 = 1e-4\ncase1_ext_0 = 0.01\nckq_0 = 1.2e-0y6\n"
        with self.assertRaises(MeasurementError):
            parse_measurements(text, self.wanted, optional=["ckq_0"])

    def test_empty_output_fails(self):
        with self.assertRaises(MeasurementError):
            parse_measurements("", self.wanted)

    def test_lookup_by_name(self):
        values = Measurements("ref_TR = 3e-9\nref_tf = failed\nref_x = 1.2.3\n", "deck")
        self.assertEqual(values.value("ref_tr"), 3e-9)
        self.assertIsNone(values.get("ref_tf"))
        self.assertIsNone(values.get("ref_vlow"))
        with self.assertRaisesRegex(MeasurementError, "ref_tf failed in deck"):
            values.value("ref_tf")
        with self.assertRaisesRegex(MeasurementError, "ref_vlow missing in deck"):
            values.value("ref_vlow")
        with self.assertRaisesRegex(MeasurementError, "ref_x is garbled"):
            values.get("ref_x")


class Runner(Scratch):
    def run_one(self, simulator, text="* deck\n.end\n"):
        return bench.run_deck(self.folder, "deck", text, simulator=str(CASES / simulator))

    def test_clean_run(self):
        run = self.run_one("fake_ngspice.sh")
        self.assertEqual(run.values(["vout"]), {"vout": 0.25})
        self.assertEqual((run.folder / "deck.sp").read_text(), "* deck\n.end\n")
        self.assertEqual((run.folder / ".spiceinit").read_text(), "set num_threads=1\n")
        self.assertTrue(run.file("waves.txt").is_file())
        with self.assertRaisesRegex(BenchError, "did not write other.txt"):
            run.file("other.txt")

    def test_fatal_line_on_stderr_fails(self):
        with self.assertRaisesRegex(BenchError, "Timestep too small"):
            self.run_one("fake_ngspice_fatal.sh")

    def test_fatal_line_on_stdout_fails(self):
        with self.assertRaisesRegex(BenchError, "singular matrix"):
            self.run_one("fake_ngspice_singular.sh")

    def test_exit_code_fails(self):
        with self.assertRaisesRegex(BenchError, r"exit 1"):
            self.run_one("fake_ngspice_exit.sh")

    def test_stale_output_is_removed_first(self):
        (self.folder / "deck").mkdir()
        (self.folder / "deck" / "waves.txt").write_text("old")
        with self.assertRaises(BenchError):
            self.run_one("fake_ngspice_singular.sh")
        self.assertFalse((self.folder / "deck" / "waves.txt").exists())

    def test_decks_come_back_in_order(self):
        decks = [("second", "* 2\n"), ("first", "* 1\n")]
        with contextlib.redirect_stderr(io.StringIO()):
            runs = bench.run_decks(self.folder, decks, 2, simulator=str(CASES / "fake_ngspice.sh"))
        self.assertEqual(list(runs), ["second", "first"])
        self.assertEqual((runs["first"].folder / "first.sp").read_text(), "* 1\n")

    def test_one_failing_deck_fails_the_batch(self):
        decks = {"good": "* 1\n", "bad": "* 2\n"}
        with mock.patch.object(bench, "run_deck", side_effect=[bench.Run("good", self.folder, "", "", 0),
                                                                 BenchError("bad deck")]):
            with self.assertRaisesRegex(BenchError, "bad deck"), contextlib.redirect_stderr(io.StringIO()):
                bench.run_decks(self.folder, decks, 1)

    def test_two_decks_of_one_name_fail(self):
        with self.assertRaisesRegex(BenchError, "share a name"):
            bench.run_decks(self.folder, [("a", "* 1\n"), ("a", "* 2\n")], 1)

    def test_no_worker_fails(self):
        with self.assertRaisesRegex(BenchError, "0 workers"):
            bench.run_decks(self.folder, {"a": "* 1\n"}, 0)

    def test_folder_name_must_be_plain(self):
        with self.assertRaises(BenchError):
            bench.run_deck(self.folder, "..", "* 1\n")


class Report(unittest.TestCase):
    def test_prefixes(self):
        self.assertEqual(bench.eng(1.5e-9), "1.5 ns")
        self.assertEqual(bench.eng(2.2e-15, "F"), "2.2 fF")
        self.assertEqual(bench.eng(None), "--")

    def test_short_rows_are_padded(self):
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            bench.table("t", ["a", "bb"], [["x"], ["yyy", "z"]])
        self.assertEqual(printed.getvalue(), "\nt\na    bb\n---  --\nx\nyyy  z\n")


if __name__ == "__main__":
    unittest.main()
