# ============================================================================
# zisabl/netlist.py   schematic netlist writer for zisabl cells
# ============================================================================
import argparse
import importlib
import io
import re
import sys
from pathlib import Path

import hdl21 as h

from zisabl.sabl import DRIVES, cell_module, frame_of

CELL_NAME = re.compile(r"zisabl_([a-z][a-z0-9]*)_([0-9]+)")


class NetlistError(Exception):
    pass


def cell_source(function):
    try:
        return importlib.import_module(f"zisabl.cells.{function}")
    except ModuleNotFoundError as error:
        if error.name != f"zisabl.cells.{function}":
            raise
        return None


def is_sabl(source):
    return all(hasattr(source, key) for key in ("INPUTS", "DPDN"))


def is_single_rail(source):
    return all(hasattr(source, key) for key in ("PORTS", "cell_module", "function"))


def parse_cell(name, single_rail=False):
    """The cells module and drive of a cell name, an SABL cell unless single_rail."""
    match = CELL_NAME.fullmatch(name)
    if not match:
        raise NetlistError(f"{name}: not a cell name of the form zisabl_FUNCTION_DRIVE")
    function, drive = match.group(1), int(match.group(2))
    source = cell_source(function)
    if source is None or not (is_sabl(source) or single_rail and is_single_rail(source)):
        kinds = "SABL or single-rail" if single_rail else "SABL"
        raise NetlistError(f"{name}: no {kinds} cell '{function}' in zisabl/cells")
    if drive not in DRIVES:
        raise NetlistError(f"{name}: drive {drive} is not one of {', '.join(map(str, DRIVES))}")
    return source, drive


def module_spice(module):
    text = io.StringIO()
    h.netlist(module, text, fmt="spice")
    return text.getvalue()


def spice(name, inputs, dpdn, drive, sizing="hd", devices="hd"):
    return module_spice(cell_module(name, inputs, dpdn, drive, sizing, devices))


def cell_spice(name):
    source, drive = parse_cell(name, single_rail=True)
    if is_sabl(source):
        return spice(name, source.INPUTS, source.DPDN, drive, *frame_of(source))
    return module_spice(source.cell_module(name, drive))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zisabl.netlist",
                                     description="Write schematic netlists of zisabl cells.")
    parser.add_argument("--out", required=True, type=Path, help="output folder")
    parser.add_argument("cells", nargs="+", help="cell names such as zisabl_and2_1")
    args = parser.parse_args(argv)

    try:
        for name in args.cells:
            parse_cell(name, single_rail=True)
    except NetlistError as error:
        print(f"zisabl.netlist: error: {error}", file=sys.stderr)
        return 2

    args.out.mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        path = args.out / f"{name}.spice"
        path.write_text(cell_spice(name))
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
