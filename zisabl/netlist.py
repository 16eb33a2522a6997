# ============================================================================
# zisabl/netlist.py   schematic netlist writer for SABL cells
# ============================================================================
import argparse
import importlib
import io
import re
import sys
from pathlib import Path

import hdl21 as h

from zisabl.sabl import DRIVES, cell_module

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


def parse_cell(name):
    match = CELL_NAME.fullmatch(name)
    if not match:
        raise NetlistError(f"{name}: not a cell name of the form zisabl_FUNCTION_DRIVE")
    function, drive = match.group(1), int(match.group(2))
    source = cell_source(function)
    if source is None or not all(hasattr(source, key) for key in ("INPUTS", "DPDN")):
        raise NetlistError(f"{name}: no SABL cell '{function}' in zisabl/cells")
    if drive not in DRIVES:
        raise NetlistError(f"{name}: drive {drive} is not one of {', '.join(map(str, DRIVES))}")
    return source, drive


def spice(name, inputs, dpdn, drive):
    module = cell_module(name, inputs, dpdn, drive)
    text = io.StringIO()
    h.netlist(module, text, fmt="spice")
    return text.getvalue()


def cell_spice(name):
    source, drive = parse_cell(name)
    return spice(name, source.INPUTS, source.DPDN, drive)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zisabl.netlist",
                                     description="Write schematic netlists of SABL cells.")
    parser.add_argument("--out", required=True, type=Path, help="output folder")
    parser.add_argument("cells", nargs="+", help="cell names such as zisabl_and2_1")
    args = parser.parse_args(argv)

    try:
        sources = {name: parse_cell(name) for name in args.cells}
    except NetlistError as error:
        print(f"zisabl.netlist: error: {error}", file=sys.stderr)
        return 2

    args.out.mkdir(parents=True, exist_ok=True)
    for name, (source, drive) in sources.items():
        path = args.out / f"{name}.spice"
        path.write_text(spice(name, source.INPUTS, source.DPDN, drive))
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
