# ============================================================================
# zisabl/benches/data_arcs.py   data arcs re-simulated against Liberty
# ============================================================================
import argparse
import itertools
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

from zisabl import ROOT, spice
from zisabl.benches.extracted import BenchError, cell_source
from zisabl.dpdn import ALWAYS_ON
from zisabl.stimulus import legal_codes, sample

CLOCK = "CLK"
BOTTOM = "f"
TOP = {"Y": "dy", "Y_N": "dy_n"}
GROUND_PORTS = ("VGND", "VNB")
SUPPLY_PORTS = ("VPWR", "VPB")

TOLERANCE = 0.05
FLOOR = 2e-12

# stimulus, in seconds
CLOCK_START = 100e-12
CLOCK_EDGE = 50e-12
RAILS_START = CLOCK_START + CLOCK_EDGE
PIN_START = RAILS_START + 300e-12
SETTLE = 3e-9
MARGIN = 10e-12
# A 5 ps step gave every figure of mux2_4 at ss within 0.05 ps of a 1 ps
# step, at a fifth of the CPU time.
STEP = 5e-12
SETTLED = 0.1

# The second cycle repeats each code after a precharge, with the pin rising
# LATE after the clock at the table's largest slew. A DPDN node left below a
# top node's level then has a whole nanosecond to pull its sense node down.
PRECHARGE = 2e-9
LATE = 1e-9
WAVES = "late.dat"

SLEW_AXIS = "input_net_transition"
LOAD_AXIS = "total_output_net_capacitance"
TIME_UNITS = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9}
LOAD_UNITS = {"ff": 1e-15, "pf": 1e-12}


# ============================================================================
# Liberty
# ============================================================================

@dataclass(frozen=True)
class Units:
    time: float             # seconds per Liberty time unit
    load: float             # farads per Liberty load unit
    lower: float            # slew thresholds, share of the swing
    upper: float
    input: float            # delay thresholds, share of the swing
    output: float


@dataclass(frozen=True)
class Table:
    slews: tuple            # seconds
    loads: tuple            # farads
    values: tuple           # seconds, values[slew][load]


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    delay: Table
    slew: Table

    @property
    def name(self):
        return f"{self.pin}_{self.output}"


@dataclass(frozen=True)
class Point:
    slew: float
    load: float
    delay: float
    transition: float


def text(value):
    if isinstance(value, EscapedString):
        return str(value.value)
    return "" if value is None else str(value)


def attribute(group, name, where, default=None):
    try:
        value = group.get(name)
    except AssertionError:
        raise BenchError(f"{where}: '{name}' is given more than once") from None
    if value is None:
        if default is None:
            raise BenchError(f"{where}: no '{name}'")
        return default
    return value


def number(value, where):
    try:
        return float(text(value))
    except ValueError:
        raise BenchError(f"{where}: '{text(value)}' is not a number") from None


def numbers(value, where):
    """The numbers of one Liberty string such as "0.1, 0.2, 0.3"."""
    fields = text(value).replace("\\\n", " ").split(",")
    result = [number(field.strip(), where) for field in fields]
    if not result:
        raise BenchError(f"{where}: empty list")
    return result


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: Liberty file not found")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:
        raise BenchError(f"{path}: Liberty does not parse: {error}") from None


def library_units(library, where="library"):
    time_unit = text(attribute(library, "time_unit", where)).replace(" ", "").lower()
    if time_unit not in TIME_UNITS:
        raise BenchError(f"{where}: time_unit '{time_unit}' is not one of {', '.join(TIME_UNITS)}")
    load_unit = attribute(library, "capacitive_load_unit", where)
    if not isinstance(load_unit, list) or len(load_unit) != 2 \
            or text(load_unit[1]).lower() not in LOAD_UNITS:
        raise BenchError(f"{where}: capacitive_load_unit {load_unit!r} is not (number, ff|pf)")
    load = number(load_unit[0], where) * LOAD_UNITS[text(load_unit[1]).lower()]

    # Liberty's own defaults apply where a threshold is left out
    def share(name, default):
        return number(attribute(library, name, where, default), where) / 100

    derate = number(attribute(library, "slew_derate_from_library", where, 1.0), where)
    if derate != 1.0:
        raise BenchError(f"{where}: slew_derate_from_library {derate:g}; only 1.0 is measured")
    units = Units(time=TIME_UNITS[time_unit], load=load,
                  lower=share("slew_lower_threshold_pct_rise", 20.0),
                  upper=share("slew_upper_threshold_pct_rise", 80.0),
                  input=share("input_threshold_pct_rise", 50.0),
                  output=share("output_threshold_pct_rise", 50.0))
    if not 0 <= units.lower < units.upper <= 1:
        raise BenchError(f"{where}: slew thresholds {units.lower:.0%} and {units.upper:.0%} are not in order")
    return units


def check_corner(library, corner, where="library"):
    voltage = number(attribute(library, "nom_voltage", where), where)
    temperature = number(attribute(library, "nom_temperature", where), where)
    if abs(voltage - corner.vdd) > 1e-3 or abs(temperature - corner.temp) > 0.01:
        raise BenchError(f"{where}: nom_voltage {voltage:g} and nom_temperature {temperature:g} "
                         f"are not corner {corner.name} ({corner.vdd:g} V, {corner.temp:g} C)")


def read_table(group, templates, units, where):
    name = text(group.args[0]) if group.args else ""
    template = templates.get(name)
    if template is None:
        raise BenchError(f"{where}: template '{name}' is not in the library")
    axes = [text(attribute(template, f"variable_{n}", f"template {name}")) for n in (1, 2)]
    if sorted(axes) != sorted((SLEW_AXIS, LOAD_AXIS)):
        raise BenchError(f"{where}: template '{name}' has axes {axes}, not slew and load")

    indices = []
    for n in (1, 2):
        index = group.get(f"index_{n}") or template.get(f"index_{n}")
        if not index or len(index) != 1:
            raise BenchError(f"{where}: no index_{n}")
        indices.append(numbers(index[0], f"{where} index_{n}"))
    rows = attribute(group, "values", where)
    if not isinstance(rows, list):
        rows = [rows]
    values = [numbers(row, f"{where} values") for row in rows]
    if len(values) != len(indices[0]) or any(len(row) != len(indices[1]) for row in values):
        raise BenchError(f"{where}: values are not {len(indices[0])} by {len(indices[1])}")

    if axes[0] == LOAD_AXIS:
        indices.reverse()
        values = [list(row) for row in zip(*values)]
    return Table(slews=tuple(value * units.time for value in indices[0]),
                 loads=tuple(value * units.load for value in indices[1]),
                 values=tuple(tuple(value * units.time for value in row) for row in values))


def only_group(parent, kind, where):
    groups = parent.get_groups(kind)
    if len(groups) != 1:
        raise BenchError(f"{where}: {len(groups)} {kind} tables, expected one")
    return groups[0]


def read_arcs(library, cell_name, units):
    """Every timing arc of a cell whose related pin is not the clock."""
    cells = {text(group.args[0]): group for group in library.get_groups("cell") if group.args}
    if cell_name not in cells:
        raise BenchError(f"{cell_name}: not in the Liberty file")
    templates = {text(group.args[0]): group
                 for group in library.get_groups("lu_table_template") if group.args}

    arcs = []
    for pin in cells[cell_name].get_groups("pin"):
        output = text(pin.args[0]) if pin.args else ""
        for timing in pin.get_groups("timing"):
            related = text(attribute(timing, "related_pin", f"{cell_name} {output}")).split()
            for source in related:
                if source == CLOCK:
                    continue
                where = f"{cell_name} {source} -> {output}"
                delay = read_table(only_group(timing, "cell_rise", where), templates, units,
                                   f"{where} cell_rise")
                slew = read_table(only_group(timing, "rise_transition", where), templates, units,
                                  f"{where} rise_transition")
                arcs.append(Arc(source, output, delay, slew))
    return arcs


def grid_point(arc, late=False):
    """The middle point of each axis (the lower one of an even count), or the largest slew if late."""
    if arc.delay.slews != arc.slew.slews or arc.delay.loads != arc.slew.loads:
        raise BenchError(f"{arc.pin} -> {arc.output}: delay and slew tables have different indices")
    row = len(arc.delay.slews) - 1 if late else (len(arc.delay.slews) - 1) // 2
    column = (len(arc.delay.loads) - 1) // 2
    return Point(slew=arc.delay.slews[row], load=arc.delay.loads[column],
                 delay=arc.delay.values[row][column], transition=arc.slew.values[row][column])


# ============================================================================
# Codes
# ============================================================================

def high_rails(inputs, code, without=None):
    return {true if code[true] else complement
            for true, complement in inputs.items() if true != without}


def reaches(dpdn, high, node, bottom=BOTTOM):
    on = set(high) | {ALWAYS_ON}
    seen, frontier = {node}, [node]
    while frontier:
        current = frontier.pop()
        for gate, upper, lower in dpdn:
            if gate not in on or current not in (upper, lower):
                continue
            other = lower if current == upper else upper
            if other not in seen:
                seen.add(other)
                frontier.append(other)
    return bottom in seen


def pair_of(inputs, rail):
    for true, complement in inputs.items():
        if rail in (true, complement):
            return true, int(rail == true)
    raise BenchError(f"{rail} is not an input rail")


def rising_codes(inputs, dpdn, rail, output):
    """Legal codes in which rail, rising last, raises output."""
    true, value = pair_of(inputs, rail)
    found = []
    for code in legal_codes(inputs):
        if code[true] != value:
            continue
        before = high_rails(inputs, code, without=true)
        if not reaches(dpdn, before, TOP[output]) and reaches(dpdn, before | {rail}, TOP[output]):
            found.append(code)
    return found


def output_value(function, code, output):
    value = bool(function(**code))
    return value if output == "Y" else not value


def in_function(function, inputs, rail, output):
    """Whether rail, moving its pair to its own side, can raise output's function."""
    true, value = pair_of(inputs, rail)
    for code in legal_codes(inputs):
        if code[true] != value:
            continue
        flipped = dict(code, **{true: 1 - value})
        if output_value(function, code, output) and not output_value(function, flipped, output):
            return True
    return False


def check_arcs(arcs, module, cell_name):
    """Liberty must hold every arc of the function, and no arc the DPDN cannot show."""
    found = [(arc.pin, arc.output) for arc in arcs]
    if not found:
        raise BenchError(f"{cell_name}: no data arc in the Liberty file")
    if len(set(found)) != len(found):
        raise BenchError(f"{cell_name}: a data arc is given twice")
    rails = [rail for pair in module.INPUTS.items() for rail in pair]
    for rail, output in itertools.product(rails, TOP):
        physical = bool(rising_codes(module.INPUTS, module.DPDN, rail, output))
        functional = in_function(module.function, module.INPUTS, rail, output)
        if physical and functional and (rail, output) not in found:
            raise BenchError(f"{cell_name}: no data arc {rail} -> {output} in the Liberty file")
        if (rail, output) in found and not physical:
            raise BenchError(f"{cell_name}: Liberty arc {rail} -> {output}, "
                             f"but no legal code in which {rail} raises {output}")
    for pin, output in found:
        if pin not in rails or output not in TOP:
            raise BenchError(f"{cell_name}: Liberty arc {pin} -> {output} is not between "
                             f"an input rail and an output")


def unlisted_arcs(arcs, module):
    """Rails that raise an output in the DPDN although the function leaves them out."""
    found = [(arc.pin, arc.output) for arc in arcs]
    rails = [rail for pair in module.INPUTS.items() for rail in pair]
    return [(rail, output, rising_codes(module.INPUTS, module.DPDN, rail, output))
            for rail, output in itertools.product(rails, TOP)
            if (rail, output) not in found and rising_codes(module.INPUTS, module.DPDN, rail, output)]


def code_label(code):
    return " ".join(f"{pin}{value}" for pin, value in code.items())


# ============================================================================
# Simulation
# ============================================================================

@dataclass(frozen=True)
class Case:
    arc: Arc
    code: dict
    point: Point
    late: Point | None = None


@dataclass(frozen=True)
class Result:
    case: Case
    delay: float
    slew: float


@dataclass(frozen=True)
class Wrong:
    case: Case
    reason: str


@dataclass(frozen=True)
class Timing:
    """Times of the two cycles of every case, in seconds."""
    fall: float             # the clock falls, the first cycle ends
    rise: float             # the clock rises again
    stop: float

    @property
    def rails(self):
        return self.rise + CLOCK_EDGE

    @property
    def pin(self):
        return self.rise + LATE


def subckt_ports(netlist, cell_name):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"{netlist}: netlist not found")
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell_name:
            return fields[2:]
    raise BenchError(f"{netlist}: no .subckt {cell_name}")


def full_ramp(slew, units):
    return slew / (units.upper - units.lower)


def stop_time(cases, units):
    return PIN_START + max(full_ramp(case.point.slew, units) for case in cases) + SETTLE


def timing(cases, units):
    fall = stop_time(cases, units)
    rise = fall + PRECHARGE
    late = [full_ramp(case.late.slew, units) for case in cases if case.late is not None]
    stop = rise + LATE + max(late) + SETTLE if late else fall
    return Timing(fall, rise, stop)


def points(edges, vdd):
    """A piecewise-linear source through (start, ramp, rises) edges in time order."""
    found = [(0.0, 0.0)]
    for start, ramp, rises in edges:
        low, high = (0.0, vdd) if rises else (vdd, 0.0)
        found += [(start, low), (start + ramp, high)]
    return "pwl(" + " ".join(f"{time * 1e12:.4f}p {level:g}" for time, level in found) + ")"


def rail_wave(rail, case, high, times, units, vdd):
    """The first cycle as settled, a precharge, and the same code with the pin late."""
    edges = []
    if rail == case.arc.pin:
        edges.append((PIN_START, full_ramp(case.point.slew, units), True))
    elif rail in high:
        edges.append((RAILS_START, CLOCK_EDGE, True))
    if edges and case.late is not None:
        edges.append((times.fall + CLOCK_EDGE, CLOCK_EDGE, False))
        if rail == case.arc.pin:
            edges.append((times.pin, full_ramp(case.late.slew, units), True))
        else:
            edges.append((times.rails, CLOCK_EDGE, True))
    return points(edges, vdd) if edges else "0"


def clock_wave(times, late, vdd):
    edges = [(CLOCK_START, CLOCK_EDGE, True)]
    if late:
        edges += [(times.fall, CLOCK_EDGE, False), (times.rise, CLOCK_EDGE, True)]
    return points(edges, vdd)


def node_of(prefix, net):
    return f"{prefix}_{net.lower()}"


def deck(cell_name, ports, inputs, cases, vdd, units, header_text, netlist):
    stop = stop_time(cases, units)
    times = timing(cases, units)
    late = any(case.late is not None for case in cases)
    rails = [rail for pair in inputs.items() for rail in pair]
    lines = [
        f"* zisabl data-arc bench, {cell_name}",
        header_text.rstrip(),
        f".include \"{Path(netlist).resolve()}\"",
        "",
        f"vvpwr vpwr 0 {vdd:g}",
        f"vclk clk 0 {clock_wave(times, late, vdd)}",
    ]
    saved = []
    for number, case in enumerate(cases, start=1):
        prefix = f"c{number}"
        high = high_rails(inputs, case.code)
        lines += ["", f"* case {number}: {case.arc.pin} -> {case.arc.output}, {code_label(case.code)}"]
        for rail in rails:
            lines.append(f"v{node_of(prefix, rail)} {node_of(prefix, rail)} 0 "
                         f"{rail_wave(rail, case, high, times, units, vdd)}")
        if case.late is not None:
            other = next(name for name in TOP if name != case.arc.output)
            saved += [f"v({node_of(prefix, net)})" for net in (case.arc.pin, case.arc.output, other)]
        nodes = []
        for port in ports:
            if port in rails or port in TOP:
                nodes.append(f"{prefix}_{port.lower()}")
            elif port == CLOCK:
                nodes.append("clk")
            elif port in GROUND_PORTS:
                nodes.append("0")
            elif port in SUPPLY_PORTS:
                nodes.append("vpwr")
            else:
                raise BenchError(f"{cell_name}: port {port} is not an input, output, clock or supply")
        lines.append(f"x{prefix} {' '.join(nodes)} {cell_name}")
        for output in TOP:
            lines.append(f"c{prefix}_{output.lower()} {prefix}_{output.lower()} 0 "
                         f"{case.point.load * 1e15:.6g}f")

        pin = f"v({prefix}_{case.arc.pin.lower()})"
        out = f"v({prefix}_{case.arc.output.lower()})"
        other = f"v({prefix}_{next(name for name in TOP if name != case.arc.output).lower()})"
        after = f"td={PIN_START * 1e12:.4f}p"
        lines += [
            f".meas tran k{number}_in when {pin}={units.input * vdd:.6g} rise=1",
            f".meas tran k{number}_mid when {out}={units.output * vdd:.6g} rise=1 {after}",
            f".meas tran k{number}_low when {out}={units.lower * vdd:.6g} rise=1 {after}",
            f".meas tran k{number}_high when {out}={units.upper * vdd:.6g} rise=1 {after}",
            f".meas tran k{number}_start find {out} at={PIN_START * 1e12:.4f}p",
            f".meas tran k{number}_end find {out} at={stop * 1e12:.4f}p",
            f".meas tran k{number}_other max {other} from={PIN_START * 1e12:.4f}p "
            f"to={stop * 1e12:.4f}p",
        ]
    # The run goes on past the last measure, which ngspice refuses at the very end.
    end = (max(stop, times.stop) + MARGIN) * 1e12
    if not saved:
        lines += ["", f".tran {STEP * 1e12:g}p {end:.4f}p 0 {STEP * 1e12:g}p", ".end"]
        return "\n".join(lines) + "\n"

    # The late cycle is read from the waves, because a measure that finds no
    # crossing voids the run, and a wrong rail must be counted, not lost.
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP * 1e12:g}p {end:.4f}p 0 {STEP * 1e12:g}p",
              f"wrdata {WAVES} {' '.join(saved)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def results(text, cases, vdd):
    found = spice.figures(text)
    measured = []
    for number, case in enumerate(cases, start=1):
        label = f"case {number} ({case.arc.pin} -> {case.arc.output}, {code_label(case.code)})"
        values = {}
        for name in ("in", "mid", "low", "high", "start", "end", "other"):
            value = found.get(f"k{number}_{name}")
            if not isinstance(value, float):
                raise BenchError(f"{label}: measure k{number}_{name} missing from the log")
            values[name] = value
        if values["start"] > SETTLED * vdd:
            raise BenchError(f"{label}: output at {values['start']:.3f} V before the pin rose")
        if values["end"] < (1 - SETTLED) * vdd:
            raise BenchError(f"{label}: output reached only {values['end']:.3f} V")
        if values["other"] > SETTLED * vdd:
            raise BenchError(f"{label}: the other output rose to {values['other']:.3f} V")
        measured.append(Result(case, values["mid"] - values["in"], values["high"] - values["low"]))
    return measured


def rising_through(times, values, level, after):
    """First rising crossing of level after a time, or None."""
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        before, now = values[index - 1], values[index]
        if before < level <= now:
            return times[index - 1] + (level - before) / (now - before) * (times[index] - times[index - 1])
    return None


def late_results(waves, cases, vdd, units, times):
    """Delay and slew of every late case that evaluates as its code says, and the others."""
    measured, wrong = [], []
    for number, case in enumerate(cases, start=1):
        if case.late is None:
            continue
        prefix = f"c{number}"
        other = next(name for name in TOP if name != case.arc.output)
        try:
            pin, out, rival = (waves[f"v({node_of(prefix, net)})"]
                               for net in (case.arc.pin, case.arc.output, other))
        except KeyError as missing:
            raise BenchError(f"{WAVES}: no column {missing}") from None
        clock = waves["time"]
        before = sample(clock, out, times.pin)
        rival_peak = max(value for time, value in zip(clock, rival) if time >= times.rise)
        if before > SETTLED * vdd:
            wrong.append(Wrong(case, f"{case.arc.output} at {before:.3f} V before the pin rose"))
            continue
        if rival_peak > SETTLED * vdd:
            wrong.append(Wrong(case, f"{other} rose to {rival_peak:.3f} V"))
            continue
        marks = [rising_through(clock, values, level * vdd, times.pin)
                 for values, level in ((pin, units.input), (out, units.output),
                                       (out, units.lower), (out, units.upper))]
        if None in marks:
            wrong.append(Wrong(case, f"{case.arc.output} did not reach {units.upper:.0%} of VDD"))
            continue
        pin_mid, out_mid, low, high = marks
        measured.append(Result(case, out_mid - pin_mid, high - low))
    return measured, wrong


def simulate(cell_name, inputs, cases, corner, units, netlist, folder, header_text):
    """Results of the settled cycle, and of the late cycle with its wrong cases."""
    ports = subckt_ports(netlist, cell_name)
    folder = Path(folder)
    (folder / WAVES).unlink(missing_ok=True)
    text = spice.run(deck(cell_name, ports, inputs, cases, corner.vdd, units, header_text, netlist),
                     folder, "data_arcs")
    settled = results(text, cases, corner.vdd)
    if not any(case.late is not None for case in cases):
        return settled, [], []
    waves = spice.read_waves(folder / WAVES)
    return (settled, *late_results(waves, cases, corner.vdd, units, timing(cases, units)))


# ============================================================================
# Judgement
# ============================================================================

def slowest(measured):
    if not measured:
        raise BenchError("no simulated code to choose from")
    return max(measured, key=lambda result: result.delay)


def slowest_edge(measured):
    """The result with the largest output slew."""
    if not measured:
        raise BenchError("no simulated code to choose from")
    return max(measured, key=lambda result: result.slew)


def allowance(table):
    return max(TOLERANCE * abs(table), FLOOR)


def ratio(simulated, table):
    return abs(simulated - table) / allowance(table)


def worst(ratios):
    """The (name, ratio) with the largest ratio."""
    if not ratios:
        raise BenchError("no figure to judge")
    return max(ratios, key=lambda entry: entry[1])


def compare(arcs, measured, late=None, wrong=()):
    """Printed figures of each arc and the worst ratio over all of them.

    With late results, each arc is also judged at the table's largest slew
    in the late cycle. A late case that evaluated wrong has no delay, so the
    worst ratio is then left out and the count of such cases stands alone.
    """
    lines, ratios = [], []

    # Liberty takes each table's worst over the side states, so the delay
    # and the slew may come from two codes.
    def judge(arc, results, point_of, label):
        delay = slowest(results).delay
        slew = slowest_edge(results).slew
        point = point_of(results[0].case)
        for kind, simulated, table in (("delay", delay, point.delay),
                                       ("slew", slew, point.transition)):
            lines.append((f"{arc.name}{label}_{kind}_ps", simulated * 1e12))
            lines.append((f"{arc.name}{label}_{kind}_table_ps", table * 1e12))
            ratios.append((f"{arc.name}{label}_{kind}", ratio(simulated, table)))

    for arc in arcs:
        judge(arc, [result for result in measured if result.case.arc is arc],
              lambda case: case.point, "")
    if late is not None:
        failed = {id(entry.case.arc) for entry in wrong}
        for arc in arcs:
            if id(arc) not in failed:
                judge(arc, [result for result in late if result.case.arc is arc],
                      lambda case: case.late, "_late")
        lines.append(("late_wrong", float(len(wrong))))
        if wrong:
            return lines
    lines.append(("worst_ratio", worst(ratios)[1]))
    return lines


# ============================================================================
# Bench
# ============================================================================

def bench(cell_name, corner, netlist, folder, library_path, header_text):
    module = cell_source(cell_name)
    library = read_library(library_path)
    where = str(library_path)
    units = library_units(library, where)
    check_corner(library, corner, where)
    arcs = read_arcs(library, cell_name, units)
    check_arcs(arcs, module, cell_name)

    cases = [Case(arc, code, grid_point(arc), grid_point(arc, late=True))
             for arc in arcs
             for code in rising_codes(module.INPUTS, module.DPDN, arc.pin, arc.output)]
    measured, late, wrong = simulate(cell_name, module.INPUTS, cases, corner, units, netlist, folder,
                                     header_text)

    notes = []
    for arc in arcs:
        codes = [result for result in measured if result.case.arc is arc]
        chosen = slowest(codes)
        notes.append(f"{arc.pin} -> {arc.output}: slowest of {len(codes)} codes is "
                     f"{code_label(chosen.case.code)}, at {chosen.case.point.slew * 1e12:g} ps "
                     f"and {chosen.case.point.load * 1e15:g} fF")
    for entry in wrong:
        notes.append(f"{entry.case.arc.pin} -> {entry.case.arc.output} late, "
                     f"{code_label(entry.case.code)}: {entry.reason}")
    for rail, output, codes in unlisted_arcs(arcs, module):
        notes.append(f"{rail} -> {output}: not in Liberty, yet {rail} rising last raises {output} in "
                     f"{', '.join(code_label(code) for code in codes)}")
    return notes, compare(arcs, measured, late, wrong)


def settings(args):
    if os.environ.get("SIGNOFF_CORNER"):
        corner = spice.signoff_corner()
        netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
        folder = args.dir or os.environ.get("SIGNOFF_DIR")
        if not netlist or not folder:
            raise BenchError("SIGNOFF_NETLIST and SIGNOFF_DIR must be set under signoff")
    else:
        if not args.corner:
            raise BenchError("--corner is needed outside signoff")
        corner = spice.corner(args.corner)
        netlist = args.netlist or ROOT / "build" / "extracted" / f"{args.cell}.spice"
        folder = args.dir or ROOT / "build" / "benches" / "data_arcs" / args.cell / corner.name
    library = args.lib or ROOT / "lib" / f"zisabl_{corner.name}.lib"
    return corner, Path(netlist), Path(folder), Path(library)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zisabl.benches.data_arcs",
                                     description="data arcs of one cell against its Liberty tables")
    parser.add_argument("cell")
    parser.add_argument("--corner", help="corner name from the limits file")
    parser.add_argument("--netlist", help="extracted netlist of the cell")
    parser.add_argument("--dir", help="folder for the deck and its log")
    parser.add_argument("--lib", help="Liberty file of the corner")
    args = parser.parse_args(argv)

    try:
        corner, netlist, folder, library = settings(args)
        notes, lines = bench(args.cell, corner, netlist, folder, library, spice.header(corner))
    except (BenchError, spice.SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.cell} at {corner.name}")
    for note in notes:
        print(f"  {note}")
    for name, value in lines:
        print(f"{name:<24} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
