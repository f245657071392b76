"""Shared parts of the alrow benches: corners, kit models, simulator settings, runner, measurements, tables."""

import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "alrow.toml"
LIMITS = ROOT / "signoff" / "alrow.limits.toml"
VDD = 0.5


class BenchError(Exception):
    pass


class MeasurementError(BenchError):
    pass


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path} is not valid TOML: {error}") from error


# corners

@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    temp: int
    roles: frozenset
    vdd: float = VDD

    @property
    def mismatch(self):
        return f"{self.section}_mm"


# The five corners of the specification come first, in the order of the
# limits file. fs at 85 C is a study corner of the flop, where pfet leakage
# against a held 1 is worst.
CORNERS = {name: Corner(name, section, temp, frozenset(roles)) for name, section, temp, roles in [
    ("tt_025C_0v50", "tt", 25, {"liberty", "typical"}),
    ("ss_n40C_0v50", "ss", -40, {"liberty", "slow"}),
    ("ff_085C_0v50", "ff", 85, {"liberty"}),
    ("sf_n40C_0v50", "sf", -40, {"skew"}),
    ("fs_n40C_0v50", "fs", -40, {"skew"}),
    ("fs_085C_0v50", "fs", 85, {"study"}),
]}


def with_role(role):
    return tuple(name for name, corner in CORNERS.items() if role in corner.roles)


SPEC = tuple(name for name, corner in CORNERS.items() if "study" not in corner.roles)
LIBERTY = with_role("liberty")
SKEW = with_role("skew")
TYPICAL = with_role("typical")[0]
SLOW = with_role("slow")[0]


def corner(name):
    if name not in CORNERS:
        raise BenchError(f"unknown corner {name}; known: {', '.join(CORNERS)}")
    return CORNERS[name]


def check_corners(limits=LIMITS, config=CONFIG):
    """The corner table against the specification's [[corner]] tables and the Liberty corners of the configuration."""
    found = read_toml(limits).get("corner")
    if not found:
        raise BenchError(f"{limits} has no [[corner]] tables")
    listed = {entry.get("name"): entry for entry in found}
    if len(listed) != len(found) or set(listed) != set(SPEC):
        raise BenchError(f"{limits} lists the corners {', '.join(map(str, listed))}, "
                         f"the benches {', '.join(SPEC)}")
    for name in SPEC:
        ours = CORNERS[name]
        for key, value in (("process", ours.section), ("temp", ours.temp), ("vdd", ours.vdd)):
            if listed[name].get(key) != value:
                raise BenchError(f"{limits}: {name} has {key} = {listed[name].get(key)!r}, the benches {value!r}")

    liberty = [entry.get("name") for entry in read_toml(config).get("corner", []) if "lib" in entry]
    if sorted(map(str, liberty)) != sorted(LIBERTY):
        raise BenchError(f"{config} gives Liberty at {', '.join(map(str, liberty)) or 'no corner'}, "
                         f"the benches at {', '.join(LIBERTY)}")


# kit and simulator settings

def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set: it must name the folder that holds the sky130A kit")
    return Path(root) / "sky130A"


def models():
    path = kit() / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise BenchError(f"kit models not found at {path}")
    return path


def spice_settings(config=CONFIG):
    """The options line and the .spiceinit lines of the [spice] table."""
    table = read_toml(config).get("spice")
    if not isinstance(table, dict):
        raise BenchError(f"{config} has no [spice] table")
    options, init = table.get("options"), table.get("init")
    if not isinstance(options, str) or not options.strip():
        raise BenchError(f"[spice] of {config} has no options string")
    if not isinstance(init, list) or not all(isinstance(line, str) for line in init):
        raise BenchError(f"[spice] of {config} has no init list of lines")

    # Without it ngspice runs two OpenMP threads a process, whatever
    # OMP_NUM_THREADS says, and the workers would share cores.
    if "set num_threads=1" not in (line.strip() for line in init):
        raise BenchError(f"[spice] init of {config} does not set num_threads=1")
    return f".option {options.strip()}", init


def deck_head(title, name, mismatch=False, seed=None, klu=True):
    """A deck's first lines: title, kit models, options, seed and temperature."""
    where = corner(name)
    options, _ = spice_settings()
    lines = [f"* {title}", f".lib {models()} {where.mismatch if mismatch else where.section}", options]
    if klu:
        lines.append(".option klu")
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines.append(f".temp {where.temp}")
    return lines


def preflight():
    models()
    spice_settings()
    check_corners()
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice not found on PATH")


# runs

FATAL = re.compile(r"fatal|timestep too small|singular matrix|no convergence", re.IGNORECASE)


@dataclass
class Run:
    name: str
    folder: Path
    log: str
    errors: str
    seconds: float

    @property
    def log_path(self):
        return self.folder / f"{self.name}.log"

    def file(self, name):
        """A file that the deck wrote into its folder."""
        path = self.folder / name
        if not path.is_file():
            raise BenchError(f"{self.name} did not write {name}, see {self.log_path}")
        return path

    def measurements(self):
        return Measurements(self.log, f"{self.name} (see {self.log_path})")

    def values(self, wanted, optional=()):
        return self.measurements().pick(wanted, optional)


def run_deck(root, name, text, simulator="ngspice"):
    """Runs one deck in root/name, which is emptied first, and keeps its log and error stream there."""
    if not name or "/" in name or name in (".", ".."):
        raise BenchError(f"'{name}' cannot name a run folder")
    _, init = spice_settings()
    folder = Path(root) / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    errors = folder / f"{name}.err"
    deck.write_text(text)

    # The model warnings on stderr are kept apart, because in one file they
    # broke printed values in the middle of a line.
    started = time.monotonic()
    try:
        with open(log, "w") as out, open(errors, "w") as err:
            result = subprocess.run([simulator, "-b", deck.name], cwd=folder, stdout=out, stderr=err)
    except OSError as error:
        raise BenchError(f"cannot start {simulator}: {error}") from error
    seconds = time.monotonic() - started

    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck} (exit {result.returncode}), see {log} and {errors.name}")
    texts = {path: path.read_text(errors="replace") for path in (log, errors)}
    for path, content in texts.items():
        for line in content.splitlines():
            if FATAL.search(line):
                raise BenchError(f"ngspice reported '{line.strip()}' on {deck}, see {path}")
    return Run(name, folder, texts[log], texts[errors], seconds)


def run_decks(root, decks, workers, simulator="ngspice"):
    """Runs (name, text) pairs on workers threads; returns name -> Run in the order given."""
    decks = list(decks.items() if isinstance(decks, dict) else decks)
    names = [name for name, _ in decks]
    if len(set(names)) != len(names):
        raise BenchError("two decks share a name")
    if workers < 1:
        raise BenchError(f"{workers} workers cannot run a deck")
    runs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(run_deck, root, name, text, simulator) for name, text in decks}
        try:
            for name, future in futures.items():
                runs[name] = future.result()
                print(f"  {name}: {runs[name].seconds:.0f} s", file=sys.stderr)
        except BaseException:
            for future in futures.values():
                future.cancel()
            raise
    return runs


# measurements

ASSIGNMENT = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


class Measurements:
    """The "name = value" lines of an ngspice log, looked up by name.

    ngspice prints a .meas that found nothing as "name = failed" or leaves
    it out. A value that is no finite number, or a name given twice with
    different values, fails on lookup.
    """

    def __init__(self, text, where="ngspice output"):
        self.where = where
        self.fields = {}
        for line in text.splitlines():
            match = ASSIGNMENT.match(line)
            if match:
                self.fields.setdefault(match.group(1).lower(), []).append(match.group(2))

    def read(self, name):
        """The value, None for a failed measurement, or KeyError when it is absent."""
        found = set()
        for field in self.fields[name.lower()]:
            if field.lower() == "failed":
                found.add(None)
            elif NUMBER.match(field) and math.isfinite(float(field)):
                found.add(float(field))
            else:
                raise MeasurementError(f"measurement {name} is garbled in {self.where}: '{field}'")
        if len(found) > 1:
            shown = " and ".join(sorted(map(str, found)))
            raise MeasurementError(f"measurement {name} is given twice in {self.where} ({shown})")
        return found.pop()

    def __contains__(self, name):
        return name.lower() in self.fields

    def get(self, name):
        """The value, or None where the measurement is absent or failed."""
        return self.read(name) if name in self else None

    def value(self, name):
        if name not in self:
            raise MeasurementError(f"measurement {name} missing in {self.where}")
        value = self.read(name)
        if value is None:
            raise MeasurementError(f"measurement {name} failed in {self.where}")
        return value

    def pick(self, wanted, optional=()):
        """Every wanted value, and the optional ones that did not fail."""
        missing = sorted(name.lower() for name in wanted if name not in self)
        if missing:
            shown = ", ".join(missing[:5]) + (" ..." if len(missing) > 5 else "")
            raise MeasurementError(f"{len(missing)} measurements missing in {self.where}: {shown}")
        values = {name.lower(): self.value(name) for name in wanted}
        for name in optional:
            value = self.get(name)
            if value is not None:
                values.setdefault(name.lower(), value)
        return values


def parse_measurements(text, wanted, optional=(), where="ngspice output"):
    return Measurements(text, where).pick(wanted, optional)


# reports

def eng(value, unit="s"):
    """Three digits and an SI prefix; None is shown as --."""
    if value is None:
        return "--"
    scale = [(1e-18, "a"), (1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1, "")]
    prefix, factor = "", 1.0
    for step, name in scale:
        if abs(value) >= step * 0.9995:
            prefix, factor = name, step
    return f"{value / factor:.3g} {prefix}{unit}"


def table(title, head, rows):
    """A plain text table under its title; short rows are padded."""
    rows = [list(row) + [""] * (len(head) - len(row)) for row in rows]
    widths = [max(len(str(x)) for x in column) for column in zip(head, *rows)]
    print(f"\n{title}")
    print("  ".join(str(h).ljust(w) for h, w in zip(head, widths)).rstrip())
    print("  ".join("-" * w for w in widths))
    for row in rows:
        print("  ".join(str(x).ljust(w) for x, w in zip(row, widths)).rstrip())
