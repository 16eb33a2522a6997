# ============================================================================
# zisabl/benches/kit.py   energy and delay of a kit cell
# ============================================================================
import argparse
import csv
import itertools
import os
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from zisabl import ROOT, energy
from zisabl.benches import energy as energy_bench
from zisabl.benches.energy import BenchError, bench_corner, read_subckt, setting
from zisabl.netlist import NetlistError, parse_cell
from zisabl.spice import SpiceError, header, run
from zisabl.stimulus import (EDGE, LOAD, PERIOD, WARMUP, code_label, de_bruijn, driver_subckt,
                             legal_codes, rail_high, rails, rise_time, transient)

CDL = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "cdl" / "sky130_fd_sc_hd.cdl"
LIBERTY = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
DRIVER = "driver_inverter"
WAVES = "kit.dat"
SCHEMATIC = "kit_schematic"

SUPPLIES = {
    "VGND": "0",
    "VNB":  "0",
    "VPB":  "vpwr",
    "VPWR": "vpwr",
}

DEVICE = re.compile(r"[np]fet_\w+")
DEVICE_PARAMETERS = ("w", "l", "m", "mult", "nf", "sa", "sb", "sd", "ad", "as", "pd", "ps", "nrd", "nrs")
CDL_ONLY = ("topography", "area", "perim")

MIDDLE = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
SETTLED = 0.1

# ----------------------------------------------------------------------------
# Kit files
# ----------------------------------------------------------------------------
def kit_file(relative):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    path = Path(pdk_root) / relative
    if not path.is_file():
        raise BenchError(f"{path}: not found")
    return path


@dataclass(frozen=True)
class KitCell:
    name: str
    ports: list
    inputs: list
    output: str
    devices: list


def device_line(words, where):
    """An M card of the CDL as an instance of the kit's device subcircuit."""
    if len(words) < 6 or not DEVICE.fullmatch(words[5]):
        raise BenchError(f"{where}: not a MOS device card: {' '.join(words)[:60]}")
    values = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        key = key.lower()
        if not equals or not value:
            raise BenchError(f"{where}: parameter '{word}' not read")
        if key in CDL_ONLY:
            continue
        if key not in DEVICE_PARAMETERS:
            raise BenchError(f"{where}: unknown parameter '{key}'")
        try:
            float(value)
        except ValueError:
            raise BenchError(f"{where}: {key} = '{value}' is not a number") from None
        values[key] = value
    for key in ("w", "l"):
        if key not in values:
            raise BenchError(f"{where}: device {words[0]} has no {key}")
    settings = " ".join(f"{key}={value}" for key, value in values.items())
    return f"X{words[0][1:]} {' '.join(words[1:5])} sky130_fd_pr__{words[5]} {settings}"


def read_cdl(path, name):
    """Ports, pin directions and devices of one cell of a CDL file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: CDL not found")
    found, directions, devices = None, {}, []
    for number, line in energy_bench.logical_lines(path.read_text(errors="replace")):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if found is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
                found = words[1:]
            continue
        where = f"{path.name}:{number}"
        if keyword == "*.pininfo":
            for word in words[1:]:
                pin, colon, direction = word.partition(":")
                if not colon or direction not in ("I", "O", "B"):
                    raise BenchError(f"{where}: pin direction '{word}' not read")
                directions[pin] = direction
        elif keyword.startswith("*"):
            continue
        elif keyword == ".ends":
            break
        elif keyword.startswith("m"):
            devices.append(device_line(words, where))
        else:
            raise BenchError(f"{where}: line not read in {name}: {line.strip()[:60]}")
    else:
        if found is None:
            raise BenchError(f"{path}: no subcircuit {name}")
        raise BenchError(f"{path}: subcircuit {name} has no .ends")

    cell, ports = found[0], found[1:]
    if not devices:
        raise BenchError(f"{path}: subcircuit {cell} has no devices")
    if set(directions) != set(ports):
        raise BenchError(f"{path}: the pin directions of {cell} do not name its ports")
    signals = [port for port in ports if port not in SUPPLIES]
    if missing := sorted(set(SUPPLIES) - set(ports)):
        raise BenchError(f"{path}: {cell} has no supply pin {', '.join(missing)}")
    inputs = [port for port in signals if directions[port] == "I"]
    outputs = [port for port in signals if directions[port] == "O"]
    if len(outputs) != 1 or len(inputs) + 1 != len(signals) or not inputs:
        raise BenchError(f"{path}: {cell} needs inputs and exactly one output, "
                         f"and has {len(inputs)} and {len(outputs)}")
    return KitCell(cell, ports, inputs, outputs[0], devices)


# ----------------------------------------------------------------------------
# Function from the kit's Liberty
# ----------------------------------------------------------------------------
def liberty_function(path, name, output):
    """The function string of one output pin of a cell in a Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: Liberty not found")
    text = path.read_text(errors="replace")
    start = text.find(f'cell ("{name}")')
    if start < 0:
        raise BenchError(f"{path}: no cell {name}")
    following = re.compile(r'^\s*cell \("', re.MULTILINE).search(text, start + 1)
    block = text[start:following.start() if following else len(text)]
    pin = re.search(rf'\bpin \("{re.escape(output)}"\)', block)
    if not pin:
        raise BenchError(f"{path}: {name} has no pin {output}")
    rest = block[pin.end():]
    after = re.search(r'\bpin \("', rest)
    rest = rest[:after.start() if after else len(rest)]
    function = re.search(r'^\s*function\s*:\s*"([^"]*)"', rest, re.MULTILINE)
    if not function:
        raise BenchError(f"{path}: pin {output} of {name} has no function")
    return function.group(1)


def logic(expression, names):
    """A function of the named inputs from a Liberty expression (! ^ & * | + and brackets)."""
    tokens = re.findall(r"[A-Za-z_]\w*|\S", expression)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def either():
        left = both()
        while peek() in ("|", "+"):
            take()
            right, first = both(), left
            left = lambda code, first=first, right=right: first(code) or right(code)
        return left

    def both():
        left = differ()
        while peek() in ("&", "*"):
            take()
            right, first = differ(), left
            left = lambda code, first=first, right=right: first(code) and right(code)
        return left

    def differ():
        left = factor()
        while peek() == "^":
            take()
            right, first = factor(), left
            left = lambda code, first=first, right=right: first(code) != right(code)
        return left

    def factor():
        token = peek()
        if token is None:
            raise BenchError(f"function '{expression}' ends early")
        take()
        if token == "!":
            inner = factor()
            return lambda code: not inner(code)
        if token == "(":
            inner = either()
            if peek() != ")":
                raise BenchError(f"function '{expression}' lacks a ')'")
            take()
            return inner
        if token in names:
            return lambda code: bool(code[token])
        raise BenchError(f"function '{expression}': '{token}' is not an input")

    found = either()
    if position != len(tokens):
        raise BenchError(f"function '{expression}': '{tokens[position]}' not read")
    return lambda **code: bool(found(code))


# ----------------------------------------------------------------------------
# Stimulus and deck
# ----------------------------------------------------------------------------
def input_codes(inputs):
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def label(inputs, code):
    return "".join(str(code[pin]) for pin in inputs)


def code_order(count):
    """Every ordered pair of codes, after warm-up."""
    if count < 2:
        raise BenchError("a cell needs at least two codes")
    sequence = de_bruijn(count, 2)
    return sequence[-WARMUP:] + sequence


def held(levels, vdd, period=PERIOD):
    """An input that holds its level through each cycle and moves one edge after the grid's rise."""
    points = [(0.0, vdd if levels[0] else 0.0)]
    for cycle, (before, after) in enumerate(zip(levels, levels[1:]), start=1):
        if before != after:
            start = rise_time(cycle, period) + EDGE
            points += [(start, vdd if before else 0.0), (start + EDGE, vdd if after else 0.0)]
    return " ".join(f"{time * 1e12:.0f}p {level:g}" for time, level in points)


@dataclass(frozen=True)
class View:
    """One netlist of the cell in the deck, with its own supply, drivers and load."""
    name: str
    subckt: str
    ports: list

    @property
    def prefix(self):
        return "" if self.name == "cdl" else f"{self.name}_"

    def node(self, net):
        return f"{self.name}_{net.lower()}"

    def port_node(self, port):
        supply = SUPPLIES.get(port)
        if supply == "0":
            return supply
        return self.node(supply or port)

    def pin(self, port):
        return f"v({self.node(port)})"

    @property
    def supply(self):
        return f"vvpwr_{self.name}"


def view_lines(view, cell, order, codes, vdd, load):
    nodes = " ".join(view.port_node(port) for port in view.ports)
    lines = [
        f"* {view.name}",
        f"{view.supply} {view.node('vpwr')} 0 {vdd:g}",
        f"x{view.name} {nodes} {view.subckt}",
        f"c{view.name} {view.node(cell.output)} 0 {load * 1e15:g}f",
    ]
    for pin in cell.inputs:
        name = view.node(pin)
        levels = [codes[index][pin] for index in order]
        lines += [
            f"vsource_{name} source_{name} 0 pwl({held(levels, vdd)})",
            f"xfirst_{name} source_{name} middle_{name} vdrive {DRIVER}",
            f"xsecond_{name} middle_{name} {name} vdrive {DRIVER}",
        ]
    return lines


def probes(cell, views):
    names = []
    for view in views:
        names += [view.pin("vpwr"), f"i({view.supply})", view.pin(cell.output)]
        names += [view.pin(pin) for pin in cell.inputs]
    return names


def deck(cell, views, includes, where, order, load=LOAD):
    vdd = where.vdd
    codes = input_codes(cell.inputs)
    stop = rise_time(len(order)) + PERIOD / 4
    lines = [
        f"* zisabl kit-cell bench, {cell.name} at {where.name}",
        header(where).rstrip(),
        *(f".include {path}" for path in includes),
        "",
        f".subckt {SCHEMATIC} {' '.join(cell.ports)}",
        *cell.devices,
        f".ends {SCHEMATIC}",
        "",
        "* input drivers on their own supply",
        *driver_subckt(DRIVER),
        f"vvdrive vdrive 0 {vdd:g}",
    ]
    for view in views:
        lines += ["", *view_lines(view, cell, order, codes, vdd, load)]
    lines += [
        "",
        *transient(stop, WAVES, " ".join(probes(cell, views))),
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
def check_levels(waves, cell, view, function, order, vdd, period=PERIOD):
    """Every input and the output settled to their levels at the end of every cycle."""
    codes = input_codes(cell.inputs)
    times = waves["time"]
    for cycle, index in enumerate(order):
        code = codes[index]
        at = rise_time(cycle + 1, period)
        expected = {pin: bool(code[pin]) for pin in cell.inputs} | {cell.output: function(**code)}
        for pin, high in expected.items():
            level = energy.level_at(times, waves[view.pin(pin)], at)
            if not (level > (1 - SETTLED) * vdd if high else level < SETTLED * vdd):
                raise BenchError(f"{view.name} cycle {cycle} code {label(cell.inputs, code)}: "
                                 f"{pin} = {level:.3f} V at the end of the cycle")


# ----------------------------------------------------------------------------
# Energy
# ----------------------------------------------------------------------------
def cycle_energies(waves, view, count, period=PERIOD):
    """Supply energy of every counted cycle, from one grid rise to the next."""
    # A static cell has no precharge phase, so there are no windows to open
    # on clock edges and each cycle is integrated whole. The inputs move one
    # edge after the grid's rise and the output settles well before the next,
    # so every cycle holds all the switching that its input change causes.
    times = waves["time"]
    supply = energy.Supply(times, energy.supply_power(waves[view.pin("vpwr")],
                                                       waves[f"i({view.supply})"]))
    return [supply.between(rise_time(cycle, period), rise_time(cycle + 1, period))
            for cycle in range(WARMUP, count)]


def deviation(values):
    """(max - min) / max; a cycle that returns charge to the supply can make min negative."""
    if not values:
        raise BenchError("no energies")
    if max(values) <= 0:
        raise BenchError(f"no cycle draws energy (greatest {max(values):.4g} J)")
    return (max(values) - min(values)) / max(values)


# ----------------------------------------------------------------------------
# Delay and slew
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Arc:
    cycle: int
    previous: str
    code: str
    pin: str
    rising: bool
    delay: float
    slew: float


def last_crossing(times, values, level, rising, start, stop):
    """Last time between start and stop at which a waveform crosses level in one sense."""
    energy.inside(times, start, stop)
    span = energy.points(times, values, start, stop)
    for earlier, later in zip(reversed(span[:-1]), reversed(span[1:])):
        if (earlier[1] < level <= later[1]) if rising else (earlier[1] > level >= later[1]):
            return energy.cross(earlier, later, level)
    sense = "rising" if rising else "falling"
    raise BenchError(f"no {sense} crossing of {level:.3f} V between {start:.4g} s and {stop:.4g} s")


def slew(times, values, rising, vdd, start, stop):
    """20% to 80% time of the last transition of one sense in a window."""
    low, high = SLEW_LOW * vdd, SLEW_HIGH * vdd
    if rising:
        end = last_crossing(times, values, high, True, start, stop)
        return end - last_crossing(times, values, low, True, start, end)
    end = last_crossing(times, values, low, False, start, stop)
    return end - last_crossing(times, values, high, False, start, end)


def arcs(waves, cell, view, function, order, vdd, period=PERIOD):
    """Delay and output slew from every input that moves in a cycle where the output toggles."""
    codes = input_codes(cell.inputs)
    times = waves["time"]
    output = waves[view.pin(cell.output)]
    found = []
    for cycle in range(WARMUP, len(order)):
        before, after = codes[order[cycle - 1]], codes[order[cycle]]
        rising = function(**after)
        if rising == function(**before):
            continue
        start, stop = rise_time(cycle, period), rise_time(cycle + 1, period)
        arrival = last_crossing(times, output, MIDDLE * vdd, rising, start, stop)
        transition = slew(times, output, rising, vdd, start, stop)
        for pin in cell.inputs:
            if before[pin] == after[pin]:
                continue
            moved = energy.crossing(times, waves[view.pin(pin)], MIDDLE * vdd, bool(after[pin]),
                                    start, stop)
            found.append(Arc(cycle, label(cell.inputs, before), label(cell.inputs, after), pin,
                             rising, arrival - moved, transition))
    return found


def worst(found):
    if not found:
        raise BenchError("no input transition toggles the output")
    return max(found, key=lambda arc: arc.delay)


# ----------------------------------------------------------------------------
# Tables and figures
# ----------------------------------------------------------------------------
def write_tables(folder, cell, view, order, energies, found):
    codes = input_codes(cell.inputs)
    with open(Path(folder) / f"{view.prefix}cycles.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["cycle", "previous", "code", "energy_fJ"])
        for cycle, value in zip(range(WARMUP, len(order)), energies):
            table.writerow([cycle, label(cell.inputs, codes[order[cycle - 1]]),
                            label(cell.inputs, codes[order[cycle]]), f"{value * 1e15:.3f}"])
    with open(Path(folder) / f"{view.prefix}arcs.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["cycle", "previous", "code", "pin", "output", "delay_ps", "slew_ps"])
        for arc in found:
            table.writerow([arc.cycle, arc.previous, arc.code, arc.pin, "rise" if arc.rising else "fall",
                            f"{arc.delay * 1e12:.2f}", f"{arc.slew * 1e12:.2f}"])


def figures(view, cell, energies, found):
    slowest = worst(found)
    prefix = view.prefix
    edge = "rises" if slowest.rising else "falls"
    return [
        f"{view.name}: slowest arc in cycle {slowest.cycle}, {slowest.previous} to {slowest.code}, "
        f"{slowest.pin} moves and {cell.output} {edge}",
        f"{prefix}energy_fJ = {statistics.fmean(energies) * 1e15:.3f}",
        f"{prefix}energy_min_fJ = {min(energies) * 1e15:.3f}",
        f"{prefix}energy_max_fJ = {max(energies) * 1e15:.3f}",
        f"{prefix}deviation_pct = {deviation(energies) * 100:.2f}",
        f"{prefix}delay_ps = {slowest.delay * 1e12:.2f}",
        f"{prefix}slew_ps = {slowest.slew * 1e12:.2f}",
    ]


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Measured:
    energies: list
    arcs: list


def layout_view(cell, netlist):
    """The same cell from a second netlist, such as signoff's extraction of the kit layout."""
    subckt = read_subckt(netlist, cell.name)
    if set(subckt.ports) != set(cell.ports):
        raise BenchError(f"{netlist}: {cell.name} has ports {' '.join(subckt.ports)}, "
                         f"the CDL {' '.join(cell.ports)}")
    return View("layout", subckt.name, subckt.ports)


def bench(name, cdl, liberty, netlist, folder, where, load=LOAD):
    cell = read_cdl(cdl, name)
    function = logic(liberty_function(liberty, cell.name, cell.output), cell.inputs)
    views = [View("cdl", SCHEMATIC, cell.ports)]
    includes = []
    if netlist is not None:
        views.append(layout_view(cell, netlist))
        includes.append(Path(netlist).resolve())
    order = code_order(2 ** len(cell.inputs))

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / WAVES).unlink(missing_ok=True)
    run(deck(cell, views, includes, where, order, load), folder, "kit")
    waves = energy.load(folder / WAVES, ["time"] + probes(cell, views))

    measured = {}
    for view in views:
        check_levels(waves, cell, view, function, order, where.vdd)
        energies = cycle_energies(waves, view, len(order))
        found = arcs(waves, cell, view, function, order, where.vdd)
        write_tables(folder, cell, view, order, energies, found)
        print("\n".join(figures(view, cell, energies, found)), flush=True)
        measured[view.name] = Measured(energies, found)
    return measured


# ----------------------------------------------------------------------------
# SABL cells
# ----------------------------------------------------------------------------
def sabl_arcs(waves, inputs, function, order, vdd, period=PERIOD):
    """Delay and slew from every input rail that rises to the output rail that rises."""
    codes = legal_codes(inputs)
    times = waves["time"]
    found = []
    for cycle in range(WARMUP, len(order)):
        code = codes[order[cycle]]
        rising = function(**code)
        output = waves["v(y)" if rising else "v(y_n)"]
        start, stop = rise_time(cycle, period), rise_time(cycle, period) + period / 2
        arrival = energy.crossing(times, output, MIDDLE * vdd, True, start, stop)
        transition = slew(times, output, True, vdd, start, stop)
        for rail in rails(inputs):
            if not rail_high(inputs, code, rail):
                continue
            moved = energy.crossing(times, waves[f"v(in_{rail.lower()})"], MIDDLE * vdd, True,
                                    start, stop)
            found.append(Arc(cycle, code_label(inputs, codes[order[cycle - 1]]), code_label(inputs, code),
                             rail, rising, arrival - moved, transition))
    return found


def sabl_bench(name, netlist, folder, where):
    """The same figures for a SABL cell, on the energy bench's deck with its input pins probed."""
    source, _ = parse_cell(name)
    inputs, function = source.INPUTS, source.function
    subckt = read_subckt(netlist, name)
    order = energy_bench.code_order(len(legal_codes(inputs)))
    pins = [f"v(in_{rail.lower()})" for rail in rails(inputs)]

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / energy_bench.WAVES).unlink(missing_ok=True)
    run(energy_bench.deck(name, subckt, inputs, Path(netlist).resolve(), where, order, pins), folder, "kit")
    waves = energy.load(folder / energy_bench.WAVES,
                        ["time"] + energy_bench.probes(inputs, subckt) + pins)

    energy_bench.check_logic(waves, inputs, function, order, where.vdd)
    cycles = energy_bench.cycle_energies(waves, subckt, inputs, function, order, where.vdd)
    windowed = [cycle.window for cycle in cycles]
    period = [cycle.period for cycle in cycles]
    found = sabl_arcs(waves, inputs, function, order, where.vdd)
    slowest = worst(found)
    lines = [
        f"slowest arc in cycle {slowest.cycle}, {slowest.previous} to {slowest.code}, "
        f"{slowest.pin} rises and {'Y' if slowest.rising else 'Y_N'} rises",
        f"energy_fJ = {statistics.fmean(windowed) * 1e15:.3f}",
        f"energy_period_fJ = {statistics.fmean(period) * 1e15:.3f}",
        f"energy_min_fJ = {min(windowed) * 1e15:.3f}",
        f"energy_max_fJ = {max(windowed) * 1e15:.3f}",
        f"deviation_pct = {max(deviation(windowed), deviation(period)) * 100:.2f}",
        f"delay_ps = {slowest.delay * 1e12:.2f}",
        f"slew_ps = {slowest.slew * 1e12:.2f}",
    ]
    print("\n".join(lines), flush=True)
    return Measured(windowed, found)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zisabl.benches.kit",
                                     description="Energy and delay of one kit cell with the "
                                                 "library's input drivers and load.")
    parser.add_argument("cell", help="kit cell name such as sky130_fd_sc_hd__xnor2_1, or a SABL "
                                     "cell such as zisabl_xnor2_1")
    parser.add_argument("--corner", help="corner name from the limits file (default: SIGNOFF_CORNER)")
    parser.add_argument("--cdl", help="CDL holding the cell (default: the kit's, under PDK_ROOT)")
    parser.add_argument("--liberty", help="Liberty giving the cell's function (default: the kit's "
                                          "tt file, under PDK_ROOT)")
    parser.add_argument("--netlist", help="a second netlist of a kit cell, simulated beside the CDL, "
                                          "or the netlist of a SABL cell (default: SIGNOFF_NETLIST, "
                                          "else none for a kit cell and build/extracted/CELL.spice "
                                          "for a SABL cell)")
    parser.add_argument("--dir", help="run folder (default: SIGNOFF_DIR, "
                                      "else build/benches/kit/CELL/CORNER)")
    args = parser.parse_args(argv)

    try:
        where = bench_corner(args.corner)
        netlist = setting(args.netlist, "SIGNOFF_NETLIST")
        folder = setting(args.dir, "SIGNOFF_DIR", ROOT / "build" / "benches" / "kit" / args.cell / where.name)
        if args.cell.startswith("zisabl_"):
            if netlist is None:
                netlist = ROOT / "build" / "extracted" / f"{args.cell}.spice"
            sabl_bench(args.cell, netlist, folder, where)
        else:
            cdl = args.cdl or kit_file(CDL)
            liberty = args.liberty or kit_file(LIBERTY)
            bench(args.cell, cdl, liberty, netlist, folder, where)
    except (SpiceError, NetlistError) as error:
        print(f"zisabl.benches.kit: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
