#!/usr/bin/env python3
"""Read-back of the .mag view: Magic loads each cell and writes GDS, which
must equal the GDS that alrow draws on every drawn layer.

Magic grows nsdm, psdm and lvtn back from its own device types, so those
layers are compared where they decide a device: the implants over diffusion
and tap, and lvtn over the gates.
"""
import argparse
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

PLAIN = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
}
IMPLANTS = {"nsdm": (93, 44), "psdm": (94, 20)}
LVTN = (125, 44)

MAGIC_SCRIPT = """\
drc off
crashbackups stop
cd {folder}
load {cell}
if {{[cellname list window] != "{cell}"}} {{ puts stderr "Error: {cell} did not load"; exit 1 }}
gds write {out}
quit -noprompt
"""


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    r = db.Region(cell.begin_shapes_rec(index))
    r.merge()
    return r


def compare(ours_path, theirs_path, name):
    """Layer names that differ, each with the first differing box."""
    found = []
    layouts = []
    for path in (ours_path, theirs_path):
        layout = db.Layout()
        layout.read(str(path))
        cell = layout.cell(name)
        if cell is None:
            return [f"no cell {name} in {path}"]
        layouts.append((layout, cell))

    def layer(side, pair):
        return region(layouts[side][0], layouts[side][1], pair)

    checks = {key: (layer(0, pair), layer(1, pair)) for key, pair in PLAIN.items()}
    for key, pair in IMPLANTS.items():
        areas = [layer(side, PLAIN["diff"]) + layer(side, PLAIN["tap"]) for side in (0, 1)]
        checks[key + " over diffusion and tap"] = tuple(layer(side, pair) & areas[side] for side in (0, 1))
    gates = [layer(side, PLAIN["diff"]) & layer(side, PLAIN["poly"]) for side in (0, 1)]
    checks["lvtn over gates"] = tuple(layer(side, LVTN) & gates[side] for side in (0, 1))

    for key, (ours, theirs) in checks.items():
        difference = ours ^ theirs
        if not difference.is_empty():
            box = difference.bbox()
            found.append(f"{key} differs at ({box.left} {box.bottom}) ({box.right} {box.top}) nm")
    return found


def magic_gds(mag_folder, cell, work):
    work.mkdir(parents=True, exist_ok=True)
    out = work / f"{cell}.magic.gds"
    if out.exists():
        out.unlink()
    script = work / f"{cell}.tcl"
    script.write_text(MAGIC_SCRIPT.format(folder=mag_folder.resolve(), cell=cell, out=out.resolve()))
    if "PDK_ROOT" not in os.environ:
        return None, "PDK_ROOT is not set"
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script.resolve())],
        stdin=subprocess.DEVNULL,
        capture_output=True,
        text=True,
        cwd=work,
    )
    log = result.stdout + result.stderr
    (work / f"{cell}.magic.log").write_text(log)
    errors = [line for line in log.splitlines() if "error" in line.lower()]
    if result.returncode != 0 or errors or not out.exists():
        detail = errors[0] if errors else f"exit {result.returncode}, no GDS written"
        return None, f"Magic failed: {detail}"
    return out, None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--mag", default="build/mag", type=Path)
    parser.add_argument("--gds", default="build/gds", type=Path)
    parser.add_argument("--work", default="build/readback", type=Path)
    args = parser.parse_args(argv)

    failed = 0
    for cell in args.cells:
        mag = args.mag / f"{cell}.mag"
        ours = args.gds / f"{cell}.gds"
        missing = [str(p) for p in (mag, ours) if not p.is_file()]
        if missing:
            problems = [f"missing {', '.join(missing)}"]
        else:
            theirs, error = magic_gds(args.mag, cell, args.work)
            problems = [error] if error else compare(ours, theirs, cell)
        if problems:
            failed += 1
            for p in problems:
                print(f"readback {cell}: FAIL {p}")
        else:
            print(f"readback {cell}: pass")
    print(f"readback: {len(args.cells) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
