# ============================================================================
# zisabl/build.py   build cell layouts and abstracts from sticks
# ============================================================================
import argparse
import re
import sys
import time
from pathlib import Path

from zisabl import ROOT
from zisabl.config import ConfigError, Rules, load_spec
from zisabl.layout import build, write_gds
from zisabl.lef import write_lef
from zisabl.netlist import NetlistError, parse_cell
from zisabl.sabl import SCALES, SIZINGS, frame_of
from zisabl.sticks import StickError, parse

CELL_NAME = re.compile(r"^zisabl_([a-z0-9]+)_([124])$")


def stick_and_drive(cell):
    """The stick file and the drive (1, 2 or 4) of a cell name."""
    match = CELL_NAME.match(cell)
    if not match:
        raise StickError(f"{cell}: not a cell name of the form zisabl_FUNCTION_DRIVE "
                         "with a drive of 1, 2 or 4")
    function, drive = match.groups()
    return ROOT / "zisabl" / "cells" / f"{function}.stick", int(drive)


def frame(cell):
    """The spec of a cell's device set and its fold scales at its drive.

    A single-rail cell that sizes its own stages gives its scales itself.
    """
    source, drive = parse_cell(cell, single_rail=True)
    sizing, devices = frame_of(source)
    if hasattr(source, "scales"):
        return load_spec(devices=devices), source.scales(drive)
    size = SIZINGS[sizing]
    scales = {scale: (size.fingers(n_role, drive), size.fingers(p_role, drive))
              for scale, (n_role, p_role) in SCALES.items()}
    return load_spec(devices=devices), scales


def build_cell(cell, out, rules):
    try:
        path, drive = stick_and_drive(cell)
        spec, scales = frame(cell)
        stick = parse(path, tracks=len(spec.tracks)).at_drive(drive, scales)
    except StickError as error:
        message = str(error)
        raise StickError(message if message.startswith(cell) else f"{cell}: {message}") from None
    layout = build(stick, spec, rules)
    layout.name = cell
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "lef").mkdir(parents=True, exist_ok=True)
    write_gds(layout, out / "gds" / f"{cell}.gds")
    write_lef(layout, out / "lef" / f"{cell}.lef", spec)
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zisabl.build")
    parser.add_argument("--out", default="build", help="build folder")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    out = Path(args.out)

    start = time.process_time()
    try:
        rules = Rules()
        layouts = [build_cell(cell, out, rules) for cell in args.cells]
    except (ConfigError, StickError, NetlistError) as error:
        print(f"zisabl.build: {error}", file=sys.stderr)
        return 2

    # problems are reported, and the cell is still written for the checks
    for layout in layouts:
        print(f"{layout.name}: {layout.width:.2f} x {layout.height:.2f} um")
        for problem in layout.problems:
            print(f"  warning: {problem}")
    print(f"cell build (sticks to GDS and LEF): {time.process_time() - start:.2f} CPU s "
          f"for {len(layouts)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
