import importlib.util
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "datasheet.py"
CASE = ROOT / "tests" / "cases" / "datasheet"

spec = importlib.util.spec_from_file_location("datasheet", SCRIPT)
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


def scratch(prefix):
    (ROOT / "build" / "scratch").mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=prefix, dir=ROOT / "build" / "scratch"))


def table(page, caption):
    """Rows of the first list-table with this caption, header row first."""
    lines = page.splitlines()
    start = lines.index(f".. list-table:: {caption}")
    rows = []
    for line in lines[start + 3:]:
        if line.startswith("   * -"):
            rows.append([line[6:].strip()])
        elif line.startswith("     -"):
            rows[-1].append(line[6:].strip())
        else:
            break
    return rows


def prose(page):
    return " ".join(page.split())


def row(rows, *first):
    found = [r for r in rows if tuple(r[:len(first)]) == first]
    if len(found) != 1:
        raise AssertionError(f"{len(found)} rows start with {first} in {rows}")
    return found[0]


class Case(unittest.TestCase):
    def setUp(self):
        self.folder = scratch("datasheet-")
        self.case = self.folder / "case"
        shutil.copytree(CASE, self.case)
        self.lib = self.case / "case.lib"
        self.out = self.folder / "out"

    def tearDown(self):
        shutil.rmtree(self.folder, ignore_errors=True)

    def generate(self, *libs):
        arguments = [sys.executable, str(SCRIPT), "--out", str(self.out), "--lef", str(self.case / "lef"),
                     "--cells", str(self.case / "cells"), "--kit", str(self.case / "kit.csv")]
        for lib in libs or [self.lib]:
            arguments += ["--lib", str(lib)]
        return subprocess.run(arguments, capture_output=True, text=True, cwd=ROOT)

    def page(self, cell):
        result = self.generate()
        self.assertEqual(result.returncode, 0, result.stderr)
        return (self.out / f"{cell}.rst").read_text()

    def edit(self, path, old, new):
        text = path.read_text()
        self.assertIn(old, text)
        path.write_text(text.replace(old, new, 1))

    def fails(self, *words):
        result = self.generate()
        self.assertEqual(result.returncode, 1, result.stdout)
        for word in words:
            self.assertIn(word, result.stderr)
        self.assertFalse(self.out.exists(), "a failed run must write no page")
        return result.stderr


class Pages(Case):
    def test_inverter_page(self):
        page = self.page("alrow__inv_1")
        self.assertEqual(page.splitlines()[0], datasheet.HEADER)
        self.assertIn("The function is Y = !A, from the Liberty.", prose(page))
        self.assertIn("It is 3 alrow12 sites (1.38 um) wide and 4.08 um tall, 5.63 um2.", prose(page))
        self.assertEqual(table(page, "Truth table"), [["A", "Y"], ["0", "1"], ["1", "0"]])

        pins = table(page, "Pins")
        self.assertEqual(pins[0][3], "tt_025C_0v50 rise / fall (fF)")
        self.assertEqual(row(pins, "A"), ["A", "input", "signal", "2.10 / 2.30"])
        self.assertEqual(row(pins, "Y"), ["Y", "output", "signal", ""])
        self.assertEqual(row(pins, "VPWR"), ["VPWR", "inout", "power", ""])

        self.assertEqual(row(table(page, "Devices"), "MP"),
                         ["MP", "pfet", "sky130_fd_pr__pfet_01v8", "1.65", "0.15", "1", "Y, A, VPWR, VPB"])

        # The chosen points sit off the diagonal of the 4 by 3 table, so a swapped index shows.
        arcs = table(page, "Arcs at tt_025C_0v50")
        self.assertEqual(arcs[1:], [
            ["A to Y, negative unate", "0.01", "1", "1.10", "0.510", "1.50", "0.410", "1.11", "0.310"],
            ["A to Y, negative unate", "0.1", "4", "3.20", "0.720", "3.60", "0.480", "2.13", "0.520"],
            ["A to Y, negative unate", "1", "16", "4.30", "0.830", "4.70", "0.520", "3.13", "0.630"],
        ])

        leakage = table(page, "Leakage (pW)")
        self.assertEqual(leakage[1:], [["``!A``", "3.10"], ["``A``", "42.1"], ["cell_leakage_power", "42.1"]])

        kit = table(page, "Kit cell at 0.5 V")
        self.assertEqual(kit[1], ["sky130_fd_sc_hd__inv_1", "tt_025C_0v50", "rising delay into FO4",
                                  "own output slew as input ramp, FO4", "12.50 ns"])
        self.assertIn("From ``python3 benches/case_study.py``:", prose(page))
        self.assertIn("They are not Liberty figures.", prose(page))

    def test_nand_page(self):
        page = self.page("alrow__nand2_1")
        self.assertEqual(table(page, "Truth table")[1:],
                         [["0", "0", "1"], ["0", "1", "1"], ["1", "0", "1"], ["1", "1", "0"]])
        devices = table(page, "Devices")
        self.assertEqual(row(devices, "MPA")[3:6], ["0.8", "0.15", "2"])
        self.assertEqual(row(devices, "MB")[3:6], ["0.42", "0.5", "1"])
        self.assertEqual([r[0] for r in devices[1:]], ["MA", "MB", "MPA", "MPB"])

        # 4 fF is no table point here, so the middle slew takes 3 fF. Arc B reads its index from the template.
        arcs = table(page, "Arcs at tt_025C_0v50")
        self.assertEqual(row(arcs, "A to Y, negative unate", "0.1"),
                         ["A to Y, negative unate", "0.1", "3", "3.10", "1.01", "3.60", "0.710", "5.20", "1.80"])
        self.assertEqual(row(arcs, "B to Y, negative unate", "1"),
                         ["B to Y, negative unate", "1", "16", "4.25", "1.17", "4.75", "0.870", "6.40", "3.00"])
        self.assertIn("No schematic study has measured a kit cell of this function at 0.5 V.", prose(page))

    def test_energy_and_leakage_in_fJ_and_pW(self):
        # The case states pF, V and nW: internal power is in pF V2 = pJ.
        energy_fj = 0.00213 * 1e-12 * 1.0 ** 2 / 1e-15
        leakage_pw = 0.0421 * 1e-9 / 1e-12
        page = self.page("alrow__inv_1")
        point = row(table(page, "Arcs at tt_025C_0v50"), "A to Y, negative unate", "0.1", "4")
        self.assertAlmostEqual(float(point[7]), energy_fj, delta=energy_fj * 0.005)
        state = row(table(page, "Leakage (pW)"), "``A``")
        self.assertAlmostEqual(float(state[1]), leakage_pw, delta=leakage_pw * 0.005)

    def test_energy_and_leakage_in_the_characteriser_units(self):
        text = self.lib.read_text()
        for old, new in (('"1ps"', '"1ns"'), ("(1, pf)", "(1, ff)"), ('"1nW"', '"1pW"')):
            text = text.replace(old, new)
        self.lib.write_text(text)

        # Loads are now 0.001 to 0.016 fF, so every point takes the largest load.
        energy_fj = 0.00215 * 1e-15 * 1.0 ** 2 / 1e-15
        leakage_pw = 0.0421 * 1e-12 / 1e-12
        page = self.page("alrow__inv_1")
        point = row(table(page, "Arcs at tt_025C_0v50"), "A to Y, negative unate", "100", "0.016")
        self.assertEqual(point[3], "3300")
        self.assertAlmostEqual(float(point[7]), energy_fj, delta=energy_fj * 0.005)
        state = row(table(page, "Leakage (pW)"), "``A``")
        self.assertAlmostEqual(float(state[1]), leakage_pw, delta=leakage_pw * 0.005)

    def test_lef_comments_are_comments(self):
        page = self.page("alrow__inv_1")
        self.assertIn("3 alrow12 sites (1.38 um)", prose(page))

    def test_corners_in_the_order_given(self):
        second = self.case / "ss.lib"
        second.write_text(self.lib.read_text().replace("tt_025C_0v50", "ss_n40C_0v50").replace(
            "cell_leakage_power : 0.0421;", "cell_leakage_power : 0.0521;"))
        result = self.generate(second, self.lib)
        self.assertEqual(result.returncode, 0, result.stderr)
        page = (self.out / "alrow__inv_1.rst").read_text()
        self.assertEqual(table(page, "Leakage (pW)")[0], ["state", "ss_n40C_0v50", "tt_025C_0v50"])
        self.assertEqual(row(table(page, "Leakage (pW)"), "cell_leakage_power")[1:], ["52.1", "42.1"])
        self.assertLess(page.index("Arcs at ss_n40C_0v50"), page.index("Arcs at tt_025C_0v50"))


class Flops(Case):
    def test_flop_page(self):
        page = self.page("alrow__dfxtp_1")
        self.assertIn("The cell is a flop in which Q takes D at the rising edge of CK, from the ff group of the "
                      "Liberty.", prose(page))
        self.assertNotIn("Truth table", page)
        self.assertEqual(table(page, "Characteristic table"), [
            ["CK", "D", "Q after"], ["rising edge", "0", "0"], ["rising edge", "1", "1"],
            ["no rising edge", "any", "unchanged"]])
        pins = table(page, "Pins")
        self.assertEqual(row(pins, "CK"), ["CK", "input", "signal", "0.800 / 0.600"])
        self.assertEqual(row(pins, "D"), ["D", "input", "signal", "0.300 / 0.500"])

        # Q tables are 4 by 3 and the constraint tables 3 by 4, so a swapped index shows.
        self.assertEqual(table(page, "Arcs at tt_025C_0v50")[1:], [
            ["CK to Q, rising edge", "0.02", "1", "1.11", "2.11", "3.11", "4.11", "5.11", "6.11"],
            ["CK to Q, rising edge", "0.2", "4", "1.32", "2.32", "3.32", "4.32", "5.32", "6.32"],
            ["CK to Q, rising edge", "2", "16", "1.43", "2.43", "3.43", "4.43", "5.43", "6.43"],
        ])
        constraints = table(page, "Setup and hold at tt_025C_0v50")
        self.assertEqual(constraints[0], ["constraint", "data slew (ns)", "CK slew (ns)", "data rising (ns)",
                                          "data falling (ns)"])
        self.assertEqual(constraints[1:], [
            ["D setup", "0.01", "0.02", "0.700", "0.800"],
            ["D setup", "0.1", "0.2", "0.712", "0.812"],
            ["D setup", "1", "2", "0.723", "0.823"],
            ["D hold", "0.01", "0.02", "-0.300", "0.400"],
            ["D hold", "0.1", "0.2", "-0.312", "0.412"],
            ["D hold", "1", "2", "-0.323", "0.423"],
        ])
        self.assertEqual(table(page, "Clock pulse widths at tt_025C_0v50"), [
            ["CK slew (ns)", "least high (ns)", "least low (ns)"], ["0.02", "1.25", "1.35"]])
        self.assertEqual(table(page, "Pin energy at tt_025C_0v50")[1:], [
            ["CK", "every state", "0.02", "0.700", "1.10"],
            ["CK", "every state", "0.2", "0.800", "1.20"],
            ["CK", "every state", "2", "0.900", "1.30"],
            ["D", "``!CK``", "0.01", "0.300", "0.500"],
            ["D", "``!CK``", "0.1", "0.400", "0.600"],
            ["D", "``!CK``", "1", "0.450", "0.650"],
        ])
        leakage = table(page, "Leakage (pW)")
        self.assertEqual(len(leakage), 10)
        self.assertEqual(row(leakage, "``CK&!D&!IQ``"), ["``CK&!D&!IQ``", "41.0"])
        self.assertEqual(row(leakage, "``!CK&!D&IQ``"), ["``!CK&!D&IQ``", "44.0"])
        self.assertEqual(row(leakage, "cell_leakage_power"), ["cell_leakage_power", "47.0"])

    def test_inverting_output(self):
        self.edit(self.lib, 'function : "IQ";', 'function : "IQN";')
        page = self.page("alrow__dfxtp_1")
        self.assertIn("Q takes the inverse of D at the rising edge of CK", prose(page))
        self.assertEqual(table(page, "Characteristic table")[1:3], [["rising edge", "0", "1"],
                                                                    ["rising edge", "1", "0"]])

    def test_combinational_pages_ignore_the_flop(self):
        self.assertNotIn("Setup and hold", self.page("alrow__inv_1"))


class FlopFailures(Case):
    def cut(self, pattern):
        text = self.lib.read_text()
        changed, count = re.subn(pattern, "", text, count=1, flags=re.S)
        self.assertEqual(count, 1, pattern)
        self.lib.write_text(changed)

    def test_missing_ff_group_fails(self):
        self.cut(r"\n    ff \(IQ, IQN\) \{.*?\n    \}")
        self.fails("cell (alrow__dfxtp_1) > pin (CK)", "clock : true", "no ff group")

    def test_missing_ff_group_without_a_clock_pin_fails(self):
        self.cut(r"\n    ff \(IQ, IQN\) \{.*?\n    \}")
        self.cut(r"\n      clock : true;")
        self.fails("cell (alrow__dfxtp_1) > pin (CK) > timing ()",
                   "timing_type min_pulse_width on a cell without an ff group")

    def test_ff_without_clocked_on_fails(self):
        self.cut(r'\n      clocked_on : "CK";')
        self.fails("cell (alrow__dfxtp_1) > ff (IQ, IQN)", "no clocked_on attribute")

    def test_ff_without_next_state_fails(self):
        self.cut(r'\n      next_state : "D";')
        self.fails("ff (IQ, IQN)", "no next_state attribute")

    def test_falling_edge_clock_fails(self):
        self.edit(self.lib, 'clocked_on : "CK";', 'clocked_on : "!CK";')
        self.fails("ff (IQ, IQN)", "clocked_on '!CK' is not an input pin")

    def test_next_state_of_the_clock_fails(self):
        self.edit(self.lib, 'next_state : "D";', 'next_state : "D&CK";')
        self.fails("ff (IQ, IQN)", "next_state 'D&CK' names 'CK', which is not an input pin other than the clock")

    def test_clear_fails(self):
        self.edit(self.lib, 'next_state : "D";', 'next_state : "D";\n      clear : "D";')
        self.fails("ff (IQ, IQN)", "has clear")

    def test_latch_fails(self):
        self.edit(self.lib, "ff (IQ, IQN) {", "latch (IQ, IQN) {")
        self.fails("cell (alrow__dfxtp_1)", "has a latch group")

    def test_output_not_following_the_state_fails(self):
        self.edit(self.lib, 'function : "IQ";', 'function : "IQ&IQN";')
        self.fails("pin (Q)", "neither follows nor inverts IQ")

    def test_output_of_an_input_fails(self):
        self.edit(self.lib, 'function : "IQ";', 'function : "D";')
        self.fails("pin (Q)", "'D', which is not a state of the ff group")

    def test_missing_setup_group_fails(self):
        self.cut(r'\n      timing \(\) \{\n        related_pin : "CK";\n        timing_type : setup_rising;.*?\n      \}')
        self.fails("cell (alrow__dfxtp_1) > pin (D)", "no timing group with timing_type setup_rising")

    def test_missing_setup_table_fails(self):
        self.cut(r"\n        rise_constraint \(constraint_0\) \{\n          index_1 \(\"10, 100, 1000\"\);"
                 r"\n          index_2 \(\"20, 60, 200, 2000\"\);\n          values \( \\\n            \"700.*?\n        \}")
        self.fails("pin (D) > timing ()", "no rise_constraint group")

    def test_missing_hold_table_fails(self):
        self.cut(r"\n        fall_constraint \(constraint_0\) \{[^}]*\"400, 401.*?\n        \}")
        self.fails("pin (D) > timing ()", "no fall_constraint group")

    def test_second_setup_group_fails(self):
        self.edit(self.lib, "timing_type : hold_rising;", "timing_type : setup_rising;")
        self.fails("pin (D)", "2 timing groups with timing_type setup_rising")

    def test_unhandled_constraint_fails(self):
        self.edit(self.lib, "timing_type : hold_rising;", "timing_type : hold_falling;")
        self.fails("pin (D) > timing ()", "timing_type hold_falling on flop input D is not handled")

    def test_setup_related_to_data_fails(self):
        text = self.lib.read_text()
        at = text.index("timing_type : setup_rising;")
        start = text.rindex('related_pin : "CK";', 0, at)
        self.lib.write_text(text[:start] + 'related_pin : "D";' + text[start + len('related_pin : "CK";'):])
        self.fails("pin (D)", "related_pin D of setup_rising is not the clock CK")

    def test_swapped_constraint_variables_fail(self):
        self.edit(self.lib, "    variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;",
                  "    variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;")
        self.fails("pin (D)", "template constraint_0 has variables",
                   "only constrained_pin_transition then related_pin_transition")

    def test_missing_pulse_width_fails(self):
        self.edit(self.lib, "timing_type : min_pulse_width;", "timing_type : minimum_period;")
        self.fails("pin (CK) > timing ()", "timing_type minimum_period on flop input CK is not handled")

    def test_missing_pulse_value_fails(self):
        self.edit(self.lib, 'values ("1350");', 'values ("");')
        self.fails("fall_constraint (pulse_0)", "other than numbers")

    def test_pulse_table_with_two_slews_and_one_value_fails(self):
        self.edit(self.lib, '          index_1 ("20");\n          values ("1250");',
                  '          index_1 ("20, 60");\n          values ("1250");')
        self.fails("rise_constraint (pulse_0)", "values has 1 entries for 2 slews")

    def test_missing_data_pin_energy_fails(self):
        self.cut(r'\n      internal_power \(\) \{\n        when : "!CK";.*?\n      \}')
        self.fails("cell (alrow__dfxtp_1) > pin (D)", "no internal_power group")

    def test_missing_clock_pin_energy_table_fails(self):
        self.cut(r'\n        fall_power \(pin_energy_0\) \{.*?\n        \}')
        self.fails("pin (CK) > internal_power ()", "no fall_power group")

    def test_missing_clock_to_q_arc_fails(self):
        self.cut(r'\n      timing \(\) \{\n        related_pin : "CK";\n        timing_sense : non_unate;.*?\n      \}')
        self.fails("pin (Q)", "no rising_edge timing group related to the clock CK")

    def test_clock_to_q_from_data_fails(self):
        self.edit(self.lib, '        related_pin : "CK";\n        timing_sense : non_unate;',
                  '        related_pin : "D";\n        timing_sense : non_unate;')
        self.fails("pin (Q) > timing ()", "related_pin D of a rising_edge arc is not the clock CK")

    def test_flop_in_one_corner_only_fails(self):
        second = self.case / "ss.lib"
        text = self.lib.read_text().replace("tt_025C_0v50", "ss_n40C_0v50")
        second.write_text(re.sub(r"\n    ff \(IQ, IQN\) \{.*?\n    \}", "", text, count=1, flags=re.S)
                          .replace("clock : true;", "clock : false;"))
        result = self.generate(self.lib, second)
        self.assertEqual(result.returncode, 1)
        self.assertIn("ss.lib: library (case_ss_n40C_0v50) > cell (alrow__dfxtp_1) > pin (CK) > timing ()",
                      result.stderr)

    def test_flop_with_another_data_pin_in_one_corner_fails(self):
        second = self.case / "ss.lib"
        second.write_text(self.lib.read_text().replace("tt_025C_0v50", "ss_n40C_0v50")
                          .replace('next_state : "D";', 'next_state : "!D";'))
        result = self.generate(self.lib, second)
        self.assertEqual(result.returncode, 1)
        self.assertIn("ss.lib: cell (alrow__dfxtp_1) has an ff (IQ, IQN) group clocked on CK with next_state !D, "
                      "and", result.stderr)
        self.assertIn("case.lib has an ff (IQ, IQN) group clocked on CK with next_state D", result.stderr)

    def test_missing_q_energy_table_fails(self):
        self.cut(r"\n        fall_power \(energy_2\) \{.*?\n        \}")
        self.fails("pin (Q) > internal_power ()", "no fall_power group")


class CellsWithoutLiberty(Case):
    def add_cell(self, cell, width="0.460"):
        folder = self.case / "cells" / cell
        folder.mkdir()
        (folder / f"{cell}.cdl").write_text(f"* {cell}\n.SUBCKT {cell} VGND VNB VPB VPWR\n.ENDS {cell}\n")
        (folder / f"{cell}.v").write_text(f"// {cell}: filler, no logic\nmodule {cell} ();\nendmodule\n")
        (self.case / "lef" / f"{cell}.lef").write_text(
            f"VERSION 5.7 ;\nMACRO {cell}\n  CLASS CORE SPACER ;\n  SIZE {width} BY 4.080 ;\n  SITE alrow12 ;\n"
            f"  PIN VPWR\n    DIRECTION INOUT ;\n    USE POWER ;\n  END VPWR\nEND {cell}\nEND LIBRARY\n")

    def test_filler_gets_the_physical_part(self):
        self.add_cell("alrow__fill_1")
        page = self.page("alrow__fill_1")
        self.assertIn("It is 1 alrow12 site (0.46 um) wide", prose(page))
        self.assertIn("It has no signal pins, so it has no timing view.", prose(page))
        self.assertIn("The schematic has no devices.", prose(page))
        self.assertEqual(table(page, "Pins"), [["pin", "direction", "use"], ["VPWR", "inout", "power"]])
        self.assertNotIn("Arcs at", page)

    def test_cell_with_pins_and_no_liberty_says_so(self):
        self.add_cell("alrow__nokit_1")
        lef = self.case / "lef" / "alrow__nokit_1.lef"
        self.edit(lef, "  PIN VPWR", "  PIN D\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n  END D\n  PIN VPWR")
        page = self.page("alrow__nokit_1")
        self.assertIn("Its Liberty is not characterised yet, so this page has no timing view.", prose(page))

    def test_model_without_its_summary_line_fails(self):
        model = self.case / "cells" / "alrow__inv_1" / "alrow__inv_1.v"
        self.edit(model, "// alrow__inv_1: Y = !A", "// inverter")
        self.fails("alrow__inv_1.v", "first line")

    def test_index_lists_every_cell(self):
        self.add_cell("alrow__fill_1")
        self.generate()
        rows = table((self.out / "index.rst").read_text(), "Cells")
        self.assertEqual([r[:3] for r in rows], [["cell", "function", "width (sites)"],
                                                 ["alrow__dfxtp_1", "D flip-flop, Q takes D on the rising edge of CK",
                                                  "8"],
                                                 ["alrow__fill_1", "filler, no logic", "1"],
                                                 ["alrow__inv_1", "Y = !A", "3"],
                                                 ["alrow__nand2_1", "Y = !(A & B)", "5"]])


class Failures(Case):
    def cut(self, pattern):
        text = self.lib.read_text()
        changed, count = re.subn(pattern, "", text, count=1, flags=re.S)
        self.assertEqual(count, 1, pattern)
        self.lib.write_text(changed)

    def test_missing_timing_table_fails(self):
        self.cut(r"\n        cell_fall \(delay_0\) \{.*?\n        \}")
        self.fails("case.lib", "cell (alrow__inv_1)", "timing ()", "no cell_fall group")

    def test_missing_internal_power_fails(self):
        self.cut(r"\n      internal_power \(\) \{\n        related_pin : \"A\";.*?\n      \}")
        self.fails("case.lib", "cell (alrow__inv_1)", "no internal_power group with related_pin A")

    def test_missing_pin_capacitance_fails(self):
        self.cut(r"\n      rise_capacitance : 0.0021;")
        self.fails("case.lib", "cell (alrow__inv_1) > pin (A)", "no rise_capacitance")

    def test_missing_cell_leakage_fails(self):
        self.cut(r"\n    cell_leakage_power : 0.008;")
        self.fails("case.lib", "cell (alrow__nand2_1)", "no cell_leakage_power")

    def test_missing_template_fails(self):
        self.cut(r"\n  power_lut_template \(energy_1\) \{.*?\n  \}")
        self.fails("case.lib", "cell (alrow__nand2_1)", "template energy_1 is not defined")

    def test_short_values_row_fails(self):
        self.edit(self.lib, '"2100, 2200, 2300"', '"2100, 2200"')
        self.fails("case.lib", "cell (alrow__inv_1)", "cell_rise (delay_0)", "values row 2 has 2 entries")

    def test_garbled_number_fails(self):
        self.edit(self.lib, '"510, 520, 530"', '"510, 52O, 530"')
        self.fails("case.lib", "cell (alrow__inv_1)", "cell_fall (delay_0)", "other than numbers")

    def test_garbled_leakage_value_fails(self):
        self.edit(self.lib, "value : 0.0031;", "value : 0.0031x;")
        self.fails("case.lib", "cell (alrow__inv_1) > leakage_power ()", "value is not a number")

    def test_unclosed_group_fails(self):
        text = self.lib.read_text().rstrip()
        self.assertTrue(text.endswith("}"))
        self.lib.write_text(text[:-1])
        self.fails("case.lib", "library (case_tt_025C_0v50)", "no closing brace")

    def test_decreasing_index_fails(self):
        self.edit(self.lib, 'index_2 ("0.001, 0.004, 0.016");\n          values',
                  'index_2 ("0.004, 0.001, 0.016");\n          values')
        self.fails("case.lib", "cell (alrow__inv_1)", "index_2 is not positive and increasing")

    def test_unknown_function_pin_fails(self):
        self.edit(self.lib, 'function : "!A";', 'function : "!C";')
        self.fails("case.lib", "pin (Y)", "'C', which is not an input pin")

    def test_cell_missing_from_one_corner_fails(self):
        second = self.case / "ss.lib"
        text = self.lib.read_text().replace("tt_025C_0v50", "ss_n40C_0v50")
        second.write_text(re.sub(r"\n  cell \(alrow__inv_1\) \{.*?\n  \}", "", text, count=1, flags=re.S))
        result = self.generate(self.lib, second)
        self.assertEqual(result.returncode, 1)
        self.assertIn("ss.lib: no cell (alrow__inv_1) group", result.stderr)

    def test_unknown_leakage_unit_fails(self):
        self.edit(self.lib, '"1nW"', '"1pA"')
        self.fails("case.lib", "leakage_power_unit '1pA' is not a unit this generator knows")

    def test_unknown_time_unit_fails(self):
        self.edit(self.lib, '"1ps"', '"1ks"')
        self.fails("case.lib", "time_unit '1ks'")

    def test_unknown_capacitance_unit_fails(self):
        self.edit(self.lib, "(1, pf)", "(1, nokit)")
        self.fails("case.lib", "capacitive_load_unit (1, nokit)")

    def test_missing_voltage_unit_fails(self):
        self.cut(r'\n  voltage_unit : "1V";')
        self.fails("case.lib", "no voltage_unit attribute")

    def test_missing_lef_size_fails(self):
        self.edit(self.case / "lef" / "alrow__inv_1.lef", "  SIZE 1.380 BY 4.080 ;", "")
        self.fails("alrow__inv_1.lef", "MACRO alrow__inv_1 has no SIZE")

    def test_garbled_lef_size_fails(self):
        self.edit(self.case / "lef" / "alrow__inv_1.lef", "SIZE 1.380 BY 4.080 ;", "SIZE 1.380 4.080 ;")
        self.fails("alrow__inv_1.lef", "garbled SIZE")

    def test_width_just_off_the_site_grid_fails(self):
        self.edit(self.case / "lef" / "alrow__inv_1.lef", "SIZE 1.380 BY", "SIZE 1.381 BY")
        self.fails("alrow__inv_1.lef", "not a whole number of alrow12 sites")

    def test_width_within_half_a_nanometre_passes(self):
        self.edit(self.case / "lef" / "alrow__inv_1.lef", "SIZE 1.380 BY", "SIZE 1.3804 BY")
        self.assertIn("It is 3 alrow12 sites (1.3804 um)", prose(self.page("alrow__inv_1")))

    def test_missing_files_fail(self):
        for path, words in (
            (self.case / "cells" / "alrow__nand2_1" / "alrow__nand2_1.cdl", ("alrow__nand2_1.cdl", "missing")),
            (self.case / "lef" / "alrow__nand2_1.lef", ("alrow__nand2_1.lef", "missing")),
            (self.case / "lef" / "alrow12.lef", ("alrow12.lef", "missing")),
            (self.case / "kit.csv", ("kit.csv", "missing")),
            (self.case / "cells" / "alrow__nand2_1" / "alrow__nand2_1.v", ("alrow__nand2_1.v", "missing")),
            (self.lib, ("case.lib", "missing")),
        ):
            with self.subTest(path=path.name):
                saved = path.read_bytes()
                path.unlink()
                self.fails(*words)
                path.write_bytes(saved)

    def test_finger_unlike_its_device_fails(self):
        cdl = self.case / "cells" / "alrow__nand2_1" / "alrow__nand2_1.cdl"
        self.edit(cdl, "MPA_f1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.8",
                  "MPA_f1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.9")
        self.fails("alrow__nand2_1.cdl", "finger MPA_f1 differs from MPA")

    def test_device_without_length_fails(self):
        cdl = self.case / "cells" / "alrow__inv_1" / "alrow__inv_1.cdl"
        self.edit(cdl, "W=1.65 L=0.15", "W=1.65")
        self.fails("alrow__inv_1.cdl", "device MP: no L")

    def test_garbled_kit_value_fails(self):
        self.edit(self.case / "kit.csv", ",12.50,", ",12.5O,")
        self.fails("kit.csv:2", "'12.5O' is not a number")

    def test_kit_row_of_an_unknown_cell_fails(self):
        self.edit(self.case / "kit.csv", "alrow__inv_1,", "alrow__nokit_1,")
        self.fails("kit.csv:2", "cell alrow__nokit_1 has no page")


class Points(unittest.TestCase):
    def test_nearest_in_either_order(self):
        self.assertEqual(datasheet.nearest([3.0, 6.0], 4.0), 3.0)
        self.assertEqual(datasheet.nearest([6.0, 3.0], 4.0), 3.0)
        self.assertEqual(datasheet.nearest([2.0, 5.0], 4.0), 5.0)
        self.assertEqual(datasheet.nearest([5.0, 2.0], 4.0), 5.0)

    def test_tie_takes_the_smaller_in_either_order(self):
        self.assertEqual(datasheet.nearest([2.0, 8.0], 4.0), 2.0)
        self.assertEqual(datasheet.nearest([8.0, 2.0], 4.0), 2.0)

    def test_smallest_middle_and_largest_slew_in_either_order(self):
        slews = [0.5, 5.0, 15.0, 500.0]
        loads = [0.5, 1.0, 4.0, 16.0, 32.0]
        expected = [(0.5, 1.0), (15.0, 4.0), (500.0, 16.0)]
        self.assertEqual(datasheet.points(slews, loads, 1.0), expected)
        self.assertEqual(datasheet.points(slews[::-1], loads[::-1], 1.0), expected)

    def test_spread_in_either_order(self):
        self.assertEqual(datasheet.spread([10.0, 100.0, 1000.0, 30.0]), [10.0, 100.0, 1000.0])
        self.assertEqual(datasheet.spread([1000.0, 30.0, 100.0, 10.0]), [10.0, 100.0, 1000.0])

    def test_loads_in_pF(self):
        self.assertEqual(datasheet.points([1.0, 10.0, 100.0], [0.001, 0.004, 0.016], 1000.0),
                         [(1.0, 0.001), (10.0, 0.004), (100.0, 0.016)])


class Functions(unittest.TestCase):
    def truth(self, text, pins):
        expression = datasheet.Expression(text, pins, None)
        return [expression.value(dict(zip(pins, (a, b)))) for a in (0, 1) for b in (0, 1)]

    def test_operators(self):
        self.assertEqual(self.truth("!(A&B)", ["A", "B"]), [1, 1, 1, 0])
        self.assertEqual(self.truth("(A B)'", ["A", "B"]), [1, 1, 1, 0])
        self.assertEqual(self.truth("A|B", ["A", "B"]), [0, 1, 1, 1])
        self.assertEqual(self.truth("A^B", ["A", "B"]), [0, 1, 1, 0])
        self.assertEqual(self.truth("!A+B*A", ["A", "B"]), [1, 1, 0, 1])


class Committed(unittest.TestCase):
    def test_pages_are_fresh(self):
        folder = scratch("datasheet-fresh-")
        try:
            result = subprocess.run([sys.executable, str(SCRIPT), "--out", str(folder)],
                                    capture_output=True, text=True, cwd=ROOT)
            self.assertEqual(result.returncode, 0, result.stderr)
            fresh = {p.name: p.read_text() for p in folder.glob("*.rst")}
            committed = {p.name: p.read_text() for p in (ROOT / "doc" / "cells").glob("*.rst")}
            self.assertEqual(sorted(committed), sorted(fresh), "doc/cells is stale: run make doc")
            for name in fresh:
                self.assertEqual(committed[name], fresh[name], f"doc/cells/{name} is stale: run make doc")
        finally:
            shutil.rmtree(folder, ignore_errors=True)


if __name__ == "__main__":
    unittest.main()
