import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt_025C_0v50", "ss_n40C_0v50", "ff_085C_0v50"]

DESIGN = """module top (input a, input b, output y, output z);
  wire n;
  alrow__nand2_1 u1 (.A(a), .B(b), .Y(n));
  alrow__inv_1 u2 (.A(n), .Y(y));
  alrow__inv_1 u3 (.A(a), .Y(z));
endmodule
"""

SCRIPT = """read_liberty {lib}
read_verilog top.v
link_design top
create_clock -name clk -period 1000
set_input_delay 0 -clock clk [get_ports {{a b}}]
set_input_transition 5 [get_ports {{a b}}]
set_load 4 [get_ports {{y z}}]
report_power
exit
"""


def report_power(lib):
    scratch = ROOT / "build" / "scratch"
    scratch.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix="power-", dir=scratch))
    try:
        (folder / "top.v").write_text(DESIGN)
        (folder / "power.tcl").write_text(SCRIPT.format(lib=lib))
        return subprocess.run(["sta", "-no_init", "-exit", "power.tcl"], cwd=folder,
                              capture_output=True, text=True, timeout=120)
    finally:
        shutil.rmtree(folder, ignore_errors=True)


def total(text):
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["Total"] and len(words) >= 5:
            return float(words[4])
    raise AssertionError(f"no Total line in:\n{text}")


class ReportPower(unittest.TestCase):
    """OpenSTA's power report reads every committed Liberty without a complaint."""

    def test_every_corner(self):
        for corner in CORNERS:
            with self.subTest(corner=corner):
                result = report_power(ROOT / "lib" / f"alrow__{corner}.lib")
                text = result.stdout + result.stderr
                self.assertEqual(result.returncode, 0, text)
                for word in ("Critical", "Warning", "Error"):
                    self.assertNotIn(word, text)
                self.assertGreater(total(text), 0.0, text)

    def test_missing_liberty_fails(self):
        result = report_power(ROOT / "lib" / "alrow__nokit.lib")
        text = result.stdout + result.stderr
        self.assertTrue(result.returncode != 0 or "Error" in text, text)
        with self.assertRaises(AssertionError):
            total(text)


if __name__ == "__main__":
    unittest.main()
