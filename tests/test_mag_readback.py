import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "mag_readback.py"
CELL = "alrow__inv_1"


class MagReadback(unittest.TestCase):
    def setUp(self):
        (ROOT / "build" / "scratch").mkdir(parents=True, exist_ok=True)
        self.folder = Path(tempfile.mkdtemp(prefix="readback-", dir=ROOT / "build" / "scratch"))
        for kind in ("mag", "gds"):
            source = ROOT / "build" / kind / f"{CELL}.{kind}"
            self.assertTrue(source.is_file(), f"{source} is missing: run make views first")
            (self.folder / kind).mkdir()
            shutil.copy(source, self.folder / kind)
        self.mag = self.folder / "mag" / f"{CELL}.mag"

    def tearDown(self):
        shutil.rmtree(self.folder, ignore_errors=True)

    def run_readback(self, env=None):
        return subprocess.run(
            [sys.executable, str(SCRIPT), CELL, "--mag", "mag", "--gds", "gds", "--work", "work"],
            cwd=self.folder,
            capture_output=True,
            text=True,
            env=env,
        )

    def test_clean_copy_passes(self):
        result = self.run_readback()
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn(f"readback {CELL}: pass", result.stdout)

    def test_one_rectangle_less_fails(self):
        lines = self.mag.read_text().splitlines()
        start = lines.index("<< metal1 >>")
        del lines[start + 1]
        self.mag.write_text("\n".join(lines) + "\n")
        result = self.run_readback()
        self.assertEqual(result.returncode, 1)
        self.assertIn("met1 differs", result.stdout)

    def test_one_rectangle_more_fails(self):
        text = self.mag.read_text().replace("<< poly >>\n", "<< poly >>\nrect 300 100 340 140\n", 1)
        self.mag.write_text(text)
        result = self.run_readback()
        self.assertEqual(result.returncode, 1)
        self.assertIn("poly differs", result.stdout)

    def test_missing_mag_fails(self):
        self.mag.unlink()
        result = self.run_readback()
        self.assertEqual(result.returncode, 1)
        self.assertIn("missing", result.stdout)

    def test_missing_kit_fails(self):
        env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
        result = self.run_readback(env)
        self.assertEqual(result.returncode, 1)
        self.assertIn("PDK_ROOT is not set", result.stdout)

    def test_magic_error_fails(self):
        self.mag.write_text(self.mag.read_text().replace("tech sky130A", "tech nokit"))
        result = self.run_readback()
        self.assertEqual(result.returncode, 1)
        self.assertIn("Magic failed", result.stdout)


if __name__ == "__main__":
    unittest.main()
