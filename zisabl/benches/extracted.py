# ============================================================================
# zisabl/benches/extracted.py   reader of extracted cell netlists
# ============================================================================
import argparse
import os
import re
from dataclasses import dataclass
from pathlib import Path

from zisabl import ROOT
from zisabl.netlist import NetlistError, parse_cell

NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)")
SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    parameters: tuple = ()   # (name, text) as written, names in lower case

    @property
    def is_nfet(self):
        return "nfet" in self.model.lower()

    def parameter(self, name):
        for key, text in self.parameters:
            if key == name:
                return text
        return None


@dataclass(frozen=True)
class Capacitor:
    name: str
    first: str
    second: str
    farads: float


@dataclass(frozen=True)
class Netlist:
    path: Path
    cell: str
    ports: tuple
    devices: tuple
    capacitors: tuple

    @property
    def nets(self):
        found = set(self.ports)
        for device in self.devices:
            found.update((device.drain, device.gate, device.source, device.body))
        for capacitor in self.capacitors:
            found.update((capacitor.first, capacitor.second))
        return found


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------
def value(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    suffix = match.group(2).lower()
    for unit in sorted(SCALE, key=len, reverse=True):
        if suffix.startswith(unit):
            # anything past the scale letters is a unit name (1.2fF)
            if unit == "" and suffix:
                raise ValueError(text)
            return float(match.group(1)) * SCALE[unit]
    raise ValueError(text)


def _logical_lines(text):
    """Lines with their '+' continuations joined, as (line number, text)."""
    joined = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not joined:
                raise BenchError(f"line {number}: continuation with no line before it")
            first, previous = joined[-1]
            joined[-1] = (first, f"{previous} {stripped[1:].strip()}")
        else:
            joined.append((number, stripped))
    return joined


def parse(text, path=Path("<netlist>")):
    cell, ports, devices, capacitors = None, None, [], []
    ended = False
    for number, line in _logical_lines(text):
        where = f"{path}:{number}"
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if cell is not None:
                raise BenchError(f"{where}: a second .subckt, the netlist must be flat")
            if len(words) < 3:
                raise BenchError(f"{where}: .subckt with no ports")
            cell, ports = words[1], tuple(words[2:])
            continue
        if keyword == ".ends":
            if cell is None or ended:
                raise BenchError(f"{where}: .ends with no open .subckt")
            ended = True
            continue
        if keyword == ".end":
            continue
        if cell is None or ended:
            raise BenchError(f"{where}: '{line}' lies outside the cell's .subckt")
        if keyword.startswith("x"):
            devices.append(_device(words, where))
        elif keyword.startswith("c"):
            capacitors.append(_capacitor(words, where))
        else:
            raise BenchError(f"{where}: cannot read '{line}'")
    if cell is None:
        raise BenchError(f"{path}: no .subckt")
    if not ended:
        raise BenchError(f"{path}: .subckt {cell} has no .ends")
    return Netlist(Path(path), cell, ports, tuple(devices), tuple(capacitors))


def _device(words, where):
    if len(words) < 6 or "=" in "".join(words[:6]):
        raise BenchError(f"{where}: a device needs drain, gate, source, body and model: "
                         f"'{' '.join(words)}'")
    parameters = []
    for parameter in words[6:]:
        if parameter.count("=") != 1 or parameter.startswith("=") or parameter.endswith("="):
            raise BenchError(f"{where}: cannot read parameter '{parameter}' of {words[0]}")
        key, text = parameter.split("=")
        if any(key.lower() == known for known, _ in parameters):
            raise BenchError(f"{where}: {words[0]} gives {key} twice")
        parameters.append((key.lower(), text))
    return Device(*words[:6], tuple(parameters))


def _capacitor(words, where):
    if len(words) != 4:
        raise BenchError(f"{where}: a capacitor needs two nets and a value: '{' '.join(words)}'")
    try:
        farads = value(words[3])
    except ValueError:
        raise BenchError(f"{where}: '{words[3]}' is not a capacitance") from None
    if farads < 0:
        raise BenchError(f"{where}: negative capacitance {words[3]}")
    if words[1] == words[2]:
        raise BenchError(f"{where}: {words[0]} has both ends on {words[1]}")
    return Capacitor(words[0], words[1], words[2], farads)


def read(path, cell=None):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: netlist not found")
    netlist = parse(path.read_text(errors="replace"), path)
    if cell is not None and netlist.cell != cell:
        raise BenchError(f"{path}: holds {netlist.cell}, not {cell}")
    return netlist


# ----------------------------------------------------------------------------
# Cells and command lines
# ----------------------------------------------------------------------------
def cell_source(name):
    """The zisabl.cells module of a cell name such as zisabl_and2_1."""
    try:
        module, _ = parse_cell(name)
    except NetlistError as error:
        raise BenchError(str(error)) from None
    if not hasattr(module, "function"):
        raise BenchError(f"{name}: zisabl.cells.{module.__name__.rsplit('.', 1)[-1]} lacks function")
    return module


def arguments(program, description, corner=True, cell_optional=False):
    parser = argparse.ArgumentParser(prog=f"python -m zisabl.benches.{program}",
                                     description=description)
    if cell_optional:
        parser.add_argument("cell", metavar="CELL", nargs="?",
                            help="default: the cell of the --netlist file")
    else:
        parser.add_argument("cell", metavar="CELL")
    parser.add_argument("--netlist", type=Path,
                        help="extracted netlist (default: $SIGNOFF_NETLIST, "
                             "else build/extracted/CELL.spice)")
    if corner:
        parser.add_argument("--corner", help="corner of signoff/zisabl.limits.toml "
                                             "(default: the SIGNOFF_* environment)")
    parser.add_argument("--dir", type=Path,
                        help=f"output folder (default: $SIGNOFF_DIR, else build/benches/{program}/CELL)")
    return parser


def netlist_path(args):
    if args.netlist is not None:
        return args.netlist
    if os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_NETLIST"])
    return ROOT / "build" / "extracted" / f"{args.cell}.spice"


def output_folder(args, program):
    if args.dir is not None:
        folder = args.dir
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = ROOT / "build" / "benches" / program / args.cell
    folder.mkdir(parents=True, exist_ok=True)
    return folder
