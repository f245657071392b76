import os
import subprocess
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ALROW = ROOT / "target" / "release" / "alrow"


def make(*args):
    # Drop the flags of a calling make (make py-test), so that the question asked
    # here is the same as from a shell.
    env = {
        name: value
        for name, value in os.environ.items()
        if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")
    }
    return subprocess.run(
        ["make", "--no-print-directory", *args],
        cwd=ROOT,
        env=env,
        capture_output=True,
        text=True,
        timeout=300,
    )


class MakeTargets(unittest.TestCase):
    def setUp(self):
        self.assertTrue((ROOT / "Makefile").is_file(), "no Makefile in the project root")

    def test_nothing_out_of_date_after_build(self):
        result = make("-q", "all")
        if result.returncode != 0:
            pending = make("-n", "all")
            self.fail(
                f"make -q all exited {result.returncode}: run make first\n"
                f"{result.stderr}make -n all would run:\n{pending.stdout}{pending.stderr}"
            )

    def test_new_rust_source_is_seen(self):
        result = make("-q", "-W", "crates/char/src/lib.rs", "all")
        self.assertEqual(result.returncode, 1, result.stderr)

    def test_new_netlist_reruns_only_char(self):
        result = make("-n", "-W", "build/extracted/alrow__inv_1.spice", "all")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("alrow char", result.stdout)
        for step in ("cargo build", "alrow draw", "signoff extract"):
            self.assertNotIn(step, result.stdout)

    def test_cells_are_those_of_the_binary(self):
        result = make("-s", "--eval", "print-cells: ; @echo $(CELLS)", "print-cells")
        self.assertEqual(result.returncode, 0, result.stderr)
        listed = subprocess.run([ALROW, "list"], capture_output=True, text=True, check=True).stdout
        self.assertEqual(sorted(result.stdout.split()), sorted(listed.split()))


if __name__ == "__main__":
    unittest.main()
