import os
import shutil
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "flop"))

import clocking  # noqa: E402
from netlist import read_cdl  # noqa: E402

CELL = Path(__file__).resolve().parent.parent / "cells" / "alrow__dfxtp_1" / "alrow__dfxtp_1.cdl"


class DummyPin(unittest.TestCase):
    """The pin-charge window and sign, on a known capacitor behind the flop bench's CK driver."""

    def test_five_femtofarad(self):
        if shutil.which("ngspice") is None or "PDK_ROOT" not in os.environ:
            self.fail("ngspice and PDK_ROOT are needed")
        charge = clocking.dummy_pin(5e-15)
        self.assertAlmostEqual(charge.capacitance / 5e-15, 1, delta=0.02)
        self.assertAlmostEqual(charge.energy / 1.25e-15, 1, delta=0.02)


class SecondMethod(unittest.TestCase):
    """The flop's CK capacitance from the energy bench against small-signal AC over the swing."""

    def test_ck_capacitance(self):
        cell = read_cdl(CELL)
        texts = clocking.flop_texts([cell])
        transient = clocking.study_energy([cell], "tt_025C_0v50", 1 / clocking.CLOCK, activity=False, cycles=10)
        by_charge = transient[cell.name]["rows"]["d0"]["ck_capacitance"]
        _, output = clocking.run_deck("ck_ac", clocking.ac_capacitance_deck("ck ac", "tt_025C_0v50", texts, cell.name))
        by_ac, _ = clocking.ac_capacitance(output)
        self.assertAlmostEqual(by_ac / by_charge, 1, delta=0.2, msg=f"{by_charge:.3e} F by charge, {by_ac:.3e} F by AC")


if __name__ == "__main__":
    unittest.main()
