# ============================================================================
# zisabl/characterise.py   NLDM characterisation of extracted zisabl cells
# ============================================================================
import argparse
import inspect
import itertools
import os
import re
import statistics
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from zisabl import ROOT
from zisabl.benches.data_arcs import TOP, reaches, rising_codes
from zisabl.dpdn import DpdnError, analyse
from zisabl.liberty import (Arc, Cell, InputPin, LibertyError, OutputPin, Power,
                            Table, liberty_text)
from zisabl.netlist import NetlistError, is_sabl, parse_cell
from zisabl.spice import SpiceError, corners, header, read_waves, run

# ----------------------------------------------------------------------------
# Grid and stimulus
# ----------------------------------------------------------------------------
SLEWS = (0.01, 0.04, 0.1, 0.25, 0.6)             # ns, 20 % to 80 % of a straight ramp
LOADS = (0.0005, 0.002, 0.005, 0.015, 0.04)      # pF at x1, scaled by the drive
RAMP_SHARE = 0.6                                 # a 20-80 % slew is 0.6 of the whole ramp

START = 0.1e-9             # first edge of every run
EDGE = 50e-12              # whole ramp of the clock in data runs and of settled inputs
DATA_LAG = 300e-12         # measured pin starts this long after CLK reaches VDD
SETTLE = 2e-9              # time left after the last edge
# ao21_1 at ss raises Y 2.1 ns after A2 through three precharged DPDN nodes
# at 40 fF, so a data run is given longer than a clock run.
DATA_SETTLE = 3e-9
DWELL = 0.5e-9             # pin runs: time between the rise and the fall

# An output must settle before the clock falls, because a fall from part of
# the swing is shorter. With 2 ns high, mux2_2 at ss, 40 ps and 80 fF was
# still at 84 % of VDD, and its fall came 8 % early.
HIGH = 5e-9                # clock high time of a clock run
SETTLED = 0.005            # share of VDD an output may lack when the clock falls

# Gear integration, reltol 1e-3 and a step of 10 ps plus 1 % of the ramp are
# what signoff's arcs decks use, so that both simulations of one grid point
# integrate alike. itl1 lets the leakage operating points converge from the
# hold conductance before gmin stepping can take them to the metastable point.
OPTIONS = ".option noinit method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-12 itl1=1000"

# KLU solves the transients only. Its operating point of one leakage state
# of xnor2_2 left 0.33 uA unbalanced at ground (597 nW against 227 pW from
# the default solver and from signoff).
TRANSIENT_SOLVER = "option klu"
HOLD = 1e-3                # S, steers the leakage operating points

POOL = 4
SUPPLY_PINS = ("VPWR", "VPB", "VGND", "VNB")
SUPPLY_LEVEL = {"VPWR": 1.0, "VPB": 1.0, "VGND": 0.0, "VNB": 0.0}
OUTPUTS = ("Y", "Y_N")
SENSE_NETS = ("sy", "sy_n")

BUILD = ROOT / "build"
GENERATOR = "zisabl.characterise"


class CharacteriseError(Exception):
    pass


# ----------------------------------------------------------------------------
# Cell logic
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Logic:
    """Rails, legal codes and the monotone rail functions of one cell."""
    pairs: tuple                       # (true, complement) per input
    products: dict                     # output -> tuple of rail sets (prime implicants)
    dpdn: tuple = ()                   # (gate, node, node) devices of the cell

    @property
    def rails(self):
        return [rail for pair in self.pairs for rail in pair]

    def codes(self):
        """Legal codes as {rail: 0/1}, true value of the first pair most significant."""
        found = []
        for bits in itertools.product((1, 0), repeat=len(self.pairs)):
            code = {}
            for (true, complement), bit in zip(self.pairs, bits):
                code[true], code[complement] = bit, 1 - bit
            found.append(code)
        return found

    def value(self, output, code):
        return any(all(code[rail] for rail in product) for product in self.products[output])

    def function(self, output):
        terms = [" & ".join(sorted(product, key=self.rails.index)) for product in self.products[output]]
        if len(terms) == 1:
            return f"CLK & {terms[0]}"
        return "CLK & (" + " | ".join(terms) + ")"

    def related(self, output):
        support = set().union(*self.products[output])
        return [rail for rail in self.rails if rail in support]

    def side_states(self, pin, output):
        """Codes in which the rise of pin, as the last rail, raises output."""
        found = [code for code in self.codes() if code[pin] and self.value(output, code)]
        if not self.dpdn:
            return found

        # Where the other rails already pull the output's top node down, the
        # output rises before pin does, so that code has no arc from pin.
        rising = rising_codes(dict(self.pairs), list(self.dpdn), pin, output)
        waiting = [code for code in found if {true: code[true] for true, _ in self.pairs} in rising]
        if found and not waiting:
            raise CharacteriseError(f"the DPDN raises {output} without waiting for {pin} in every "
                                    f"code of the arc {pin} -> {output}")
        return waiting


def waited_rails(inputs, dpdn, output):
    """Rails that, rising last in some legal code, raise output through the DPDN."""
    rails = [rail for pair in dict(inputs).items() for rail in pair]
    return [rail for rail in rails if rising_codes(dict(inputs), list(dpdn), rail, output)]


def conducting_sets(inputs, dpdn, output):
    """Least sets of high rails, one a pair at most, that join output's top node to the footer."""
    pairs = list(dict(inputs).items())
    rails = [rail for pair in pairs for rail in pair]
    found = []
    for choice in itertools.product((None, 0, 1), repeat=len(pairs)):
        high = frozenset(pair[side] for pair, side in zip(pairs, choice) if side is not None)
        if any(known <= high for known in found):
            continue
        if reaches(list(dpdn), high, TOP[output]):
            found.append(high)
    found = [high for high in found if not any(other < high for other in found)]
    return tuple(sorted(found, key=lambda high: (len(high), sorted(rails.index(rail) for rail in high))))


def cell_logic(inputs, function, dpdn=()):
    """Monotone rail functions of each output, from the single-rail function and the DPDN.

    An output keeps the prime implicants of the single-rail function unless
    its DPDN waits for a rail outside them. It then takes the DPDN's own
    conducting sets, so that each rail it waits for has an arc.
    """
    pairs = tuple(dict(inputs).items())
    names = [true for true, _ in pairs]
    logic = Logic(pairs, {})
    codes = logic.codes()
    truth = {}
    for code in codes:
        high = bool(function(**{name: code[name] for name in names}))
        truth[tuple(code[rail] for rail in logic.rails)] = {"Y": high, "Y_N": not high}

    products = {}
    rails = logic.rails
    for output in OUTPUTS:
        implicants = []
        for size in range(1, len(pairs) + 1):
            for chosen in itertools.combinations(rails, size):
                if any(set(pair) <= set(chosen) for pair in pairs):
                    continue
                if any(set(prime) <= set(chosen) for prime in implicants):
                    continue
                covered = [key for key in truth if all(key[rails.index(rail)] for rail in chosen)]
                if covered and all(truth[key][output] for key in covered):
                    implicants.append(frozenset(chosen))
        if not implicants:
            raise CharacteriseError(f"output {output} is never high")
        products[output] = tuple(implicants)

    # rails the drawn network waits for
    dpdn = [tuple(device) for device in dpdn]
    if dpdn:
        try:
            report = analyse(dpdn, dict(inputs), function=function)
        except DpdnError as error:
            raise CharacteriseError(f"DPDN: {error}") from None
        if report.function_errors:
            raise CharacteriseError("DPDN: " + "; ".join(line for line in report.listing() if "reach" in line))
        for output in OUTPUTS:
            # A network that gives the function waits for every rail of its
            # prime implicants, so only rails beyond them need other products.
            waited = waited_rails(inputs, dpdn, output)
            if set(waited) == set().union(*products[output]):
                continue
            sets = conducting_sets(inputs, dpdn, output)
            idle = [rail for rail in rails if rail in set().union(*sets) and rail not in waited]
            if idle:
                raise CharacteriseError(f"{output} conducts through {' '.join(idle)}, which it never "
                                        f"waits for, so no function fits its arcs")
            products[output] = sets
    logic = Logic(pairs, products, tuple(dpdn))
    for code in codes:
        key = tuple(code[rail] for rail in rails)
        for output in OUTPUTS:
            if logic.value(output, code) != truth[key][output]:
                raise CharacteriseError(f"{output} has no monotone rail function")
    return logic


def when(code, clock=None):
    terms = [] if clock is None else ["CLK" if clock else "!CLK"]
    terms += [rail if level else f"!{rail}" for rail, level in code.items()]
    return "&".join(terms)


# ----------------------------------------------------------------------------
# Waveform measurements
# ----------------------------------------------------------------------------
def crossing(times, values, level, rising, after=0.0):
    """First time after `after` at which values cross level in the given direction."""
    for index in range(1, len(times)):
        if times[index] < after:
            continue
        before, now = values[index - 1], values[index]
        if rising and before < level <= now or not rising and before > level >= now:
            share = (level - before) / (now - before)
            return times[index - 1] + share * (times[index] - times[index - 1])
    sense = "rise" if rising else "fall"
    raise CharacteriseError(f"no {sense} through {level:.3g} V after {after * 1e9:.3f} ns")


def edge(times, values, vdd, rising, after=0.0):
    """50 % time and 20-80 % transition of the first edge after `after`."""
    middle = crossing(times, values, 0.5 * vdd, rising, after)
    low = crossing(times, values, 0.2 * vdd, rising, after)
    high = crossing(times, values, 0.8 * vdd, rising, after)
    return middle, abs(high - low)


def integral(times, values, start, stop):
    """Trapezoidal integral of values over [start, stop], edges interpolated."""
    # the data file keeps 9 digits, so a window may end a hair past the last sample
    if stop <= start or start < times[0] or stop > times[-1] * (1 + 1e-6):
        raise CharacteriseError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    total = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], stop)
        if right <= left:
            continue
        span = times[index] - times[index - 1]
        at_left = values[index - 1] + (values[index] - values[index - 1]) * (left - times[index - 1]) / span
        at_right = values[index - 1] + (values[index] - values[index - 1]) * (right - times[index - 1]) / span
        total += 0.5 * (at_left + at_right) * (right - left)
    return total


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
@dataclass
class Run:
    kind: str                   # clock, data or pin
    key: tuple
    sources: dict               # pin -> [(time, level)]
    loads: dict                 # output -> F
    ramp: float
    stop: float
    marks: dict = field(default_factory=dict)

    @property
    def step(self):
        return 10e-12 + self.ramp / 100


def ramp(slew):
    return slew * 1e-9 / RAMP_SHARE


def level_source(level, vdd):
    return [(0.0, level * vdd)]


def step_source(start, width, rising, vdd, back=None):
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    points = [(0.0, low), (start, low), (start + width, high)]
    if back is not None:
        points += [(back, high), (back + width, low)]
    return points


class Plan:
    """Every transient of one cell at one corner, in the order they run."""

    def __init__(self, logic, drive, vdd, slews=SLEWS, loads=LOADS, kinds=("clock", "data", "pin")):
        self.logic = logic
        self.vdd = vdd
        self.slews = list(slews)
        self.loads = [load * drive for load in loads]
        self.runs = []
        for kind in kinds:
            getattr(self, f"_{kind}_runs")()

    def _levels(self, code):
        return {rail: level_source(code[rail], self.vdd) for rail in self.logic.rails}

    def _clock_runs(self):
        for code_index, code in enumerate(self.logic.codes()):
            for slew_index, slew in enumerate(self.slews):
                width = ramp(slew)
                rise, fall = START, START + width + HIGH
                back = fall + width + SETTLE
                stop = back + SETTLE / 2
                for load_index, load in enumerate(self.loads):
                    # inputs return to 00 once the output has fallen, as in a domino chain
                    sources = self._levels(code)
                    for rail in self.logic.rails:
                        if code[rail]:
                            sources[rail] = [(0.0, self.vdd), (back, self.vdd), (back + EDGE, 0.0)]
                    sources["CLK"] = step_source(rise, width, True, self.vdd, back=fall)
                    self.runs.append(Run("clock", (code_index, slew_index, load_index), sources,
                                         {output: load * 1e-12 for output in OUTPUTS}, width, stop,
                                         {"rise": rise, "fall": fall, "end": back}))

    def _data_runs(self):
        clock_high = START + EDGE
        start = clock_high + DATA_LAG
        for output in OUTPUTS:
            for pin in self.logic.related(output):
                for code_index, code in enumerate(self.logic.codes()):
                    if code not in self.logic.side_states(pin, output):
                        continue
                    for slew_index, slew in enumerate(self.slews):
                        width = ramp(slew)
                        stop = start + width + DATA_SETTLE
                        for load_index, load in enumerate(self.loads):
                            sources = {rail: level_source(0, self.vdd) for rail in self.logic.rails}
                            for rail in self.logic.rails:
                                if code[rail] and rail != pin:
                                    sources[rail] = step_source(clock_high, EDGE, True, self.vdd)
                            sources[pin] = step_source(start, width, True, self.vdd)
                            sources["CLK"] = step_source(START, EDGE, True, self.vdd)
                            self.runs.append(Run("data", (output, pin, code_index, slew_index, load_index),
                                                 sources, {name: load * 1e-12 for name in OUTPUTS},
                                                 width, stop, {"pin": start}))

    def _pin_runs(self):
        # Each pair rises and falls together with the clock low, beside every
        # legal state of the other pairs, which is how a precharged gate sees it.
        for pair_index, (true, complement) in enumerate(self.logic.pairs):
            others = [pair for pair in self.logic.pairs if pair[0] != true]
            for bits in itertools.product((1, 0), repeat=len(others)):
                for slew_index, slew in enumerate(self.slews):
                    width = ramp(slew)
                    back = START + width + DWELL
                    stop = back + width + DWELL
                    sources = {"CLK": level_source(0, self.vdd)}
                    for (other, other_complement), bit in zip(others, bits):
                        sources[other] = level_source(bit, self.vdd)
                        sources[other_complement] = level_source(1 - bit, self.vdd)
                    sources[true] = step_source(START, width, True, self.vdd, back=back)
                    sources[complement] = step_source(START, width, False, self.vdd, back=back)
                    self.runs.append(Run("pin", (pair_index, bits, slew_index), sources,
                                         {output: self.loads[0] * 1e-12 for output in OUTPUTS},
                                         width, stop, {"rise": START, "fall": back, "end": stop}))


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def _pwl(points):
    return " ".join(f"{time:.10g} {level:.6g}" for time, level in points)


def subckt_ports(netlist, cell):
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise CharacteriseError(f"{netlist}: no .subckt {cell}")
    return match.group(1).split()


def vectors(logic):
    pins = logic.rails + ["CLK"]
    names = [f"v({pin.lower()})" for pin in pins + list(OUTPUTS)]
    names += [f"i(v{pin.lower()})" for pin in pins + list(SUPPLY_PINS)]
    return names


def _operating_points(corner, logic, states):
    """Control lines that print the power of every source and the outputs in each state."""
    lines = []
    pins = logic.rails + ["CLK"]
    for index, (_, levels) in enumerate(states):
        for pin in pins:
            level = levels[pin] * corner.vdd
            lines.append(f"alter @v{pin.lower()}[pwl] = [ 0 {level:g} 1000 {level:g} ]")
        high = [output for output in OUTPUTS if levels["CLK"] and logic.value(output, levels)]
        for output, sense in zip(OUTPUTS, SENSE_NETS):
            lines.append(f"alter vhold_{sense} dc = {HOLD if output in high else 0:g}")
        lines.append("op")
        terms = [f"{SUPPLY_LEVEL[pin] * corner.vdd:g} * i(v{pin.lower()})" for pin in SUPPLY_PINS]
        terms += [f"{levels[pin] * corner.vdd:g} * i(v{pin.lower()})" for pin in pins]
        lines += [f"let leak{index} = -({' + '.join(terms)})", f"print leak{index}"]
        for output in OUTPUTS:
            lines += [f"let level{index}_{output.lower()} = v({output.lower()})",
                      f"print level{index}_{output.lower()}"]
        lines.append("destroy all")
    lines += [f"alter vhold_{sense} dc = 0" for sense in SENSE_NETS]
    return lines


def deck(cell, netlist, corner, logic, plan, states):
    """Operating points of the leakage states, then every transient of the plan."""
    ports = subckt_ports(netlist, cell)
    expected = set(logic.rails) | {"CLK"} | set(SUPPLY_PINS) | set(OUTPUTS)
    if set(ports) != expected:
        raise CharacteriseError(f"{netlist}: ports {' '.join(ports)} are not {' '.join(sorted(expected))}")

    lines = [f"* {cell} characterisation at {corner.name}", header(corner).rstrip(),
             f".include \"{Path(netlist).resolve()}\"",
             f"xdut {' '.join(port.lower() for port in ports)} {cell}"]
    for pin in SUPPLY_PINS:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {SUPPLY_LEVEL[pin] * corner.vdd:g}")
    for pin in logic.rails + ["CLK"]:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1000 0)")
    for output in OUTPUTS:
        lines.append(f"cload_{output.lower()} {output.lower()} 0 0")

    # The sense amplifier has a metastable operating point with the clock
    # high. A conductance to ground on the sense node that should be low
    # makes the resolved state the only one, and draws next to nothing there
    # because that node sits within microvolts of ground. It is off in every
    # transient.
    for sense in SENSE_NETS:
        lines += [f"vhold_{sense} hold_{sense} 0 0",
                  f"bhold_{sense} xdut.{sense} 0 i=v(hold_{sense})*v(xdut.{sense})"]
    lines += [OPTIONS, ".control", "set wr_singlescale", "set wr_vecnames"]
    lines += _operating_points(corner, logic, states)
    lines += [TRANSIENT_SOLVER, "save " + " ".join(vectors(logic))]

    lines += transients(plan.runs, vectors(logic))
    return "\n".join(lines)


def transients(runs, saved):
    """One transient a run, each with its sources and loads set, and the deck's end."""
    lines = []
    for index, entry in enumerate(runs):
        for pin, points in entry.sources.items():
            points = points + [(1e3, points[-1][1])]
            lines.append(f"alter @v{pin.lower()}[pwl] = [ {_pwl(points)} ]")
        for output, load in entry.loads.items():
            lines.append(f"alter cload_{output.lower()} = {load:.6g}")
        lines.append(f"tran {entry.step:.6g} {entry.stop:.10g} 0 {entry.step * 10:.6g}")
        lines.append(f"wrdata run{index}.txt " + " ".join(saved))
        lines.append("destroy all")
    return lines + ["quit", ".endc", ".end", ""]


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------
LEAK_LINE = re.compile(r"^\s*(leak|level)(\d+)(_[a-z][a-z_]*)?\s*=\s*(\S+)\s*$")


def parse_leakage(text, count, outputs=OUTPUTS):
    """Leakage (W) and output levels (V) of each state, as printed by the leakage deck."""
    found = {}
    for line in text.splitlines():
        match = LEAK_LINE.match(line)
        if not match:
            continue
        kind, index, output = match.group(1), int(match.group(2)), match.group(3)
        if (kind == "leak") == bool(output):
            raise CharacteriseError(f"unreadable leakage line '{line.strip()}'")
        try:
            found[(kind, index, output)] = float(match.group(4))
        except ValueError:
            raise CharacteriseError(f"unreadable leakage line '{line.strip()}'") from None
    results = []
    for index in range(count):
        keys = [("leak", index, None)] + [("level", index, f"_{output.lower()}") for output in outputs]
        missing = [key for key in keys if key not in found]
        if missing:
            raise CharacteriseError(f"no {missing[0][0]} printed for state {index}")
        results.append(tuple(found[key] for key in keys))
    return results


def check_state(name, levels, vdd, expected, outputs=OUTPUTS):
    """Every output within 10 % of the rail that the state should give."""
    for output, level in zip(outputs, levels):
        target = vdd if output in expected else 0.0
        if abs(level - target) > 0.1 * vdd:
            raise CharacteriseError(f"state {name}: {output} settled at {level:.3f} V, not {target:g} V")


def supply_power(waves, vdd):
    """Power drawn from VPWR and VPB at each sample (W)."""
    return [-vdd * (vpwr + vpb) for vpwr, vpb in zip(waves["i(vvpwr)"], waves["i(vvpb)"])]


def worst(tables):
    """Entry by entry, the greatest of several tables of one grid."""
    if not tables:
        raise CharacteriseError("no side state was measured")
    return [[max(values) for values in zip(*rows)] for rows in zip(*tables)]


def mean(tables):
    if not tables:
        raise CharacteriseError("no state was measured")
    return [[statistics.fmean(values) for values in zip(*rows)] for rows in zip(*tables)]


def read_run(path, logic):
    try:
        waves = read_waves(path)
    except SpiceError as error:
        raise CharacteriseError(str(error)) from None
    missing = [name for name in vectors(logic) if name not in waves]
    if missing:
        raise CharacteriseError(f"{path}: no column {missing[0]}")
    return waves


def measure_clock(entry, waves, vdd, output, leak_high, leak_low):
    """Delays, transitions, energies (pJ) and clock pin charge of one clock run."""
    times = waves["time"]
    values = waves[f"v({output.lower()})"]
    rise, fall, end = entry.marks["rise"], entry.marks["fall"], entry.marks["end"]
    clock_rise, _ = edge(times, waves["v(clk)"], vdd, True, rise)
    clock_fall, _ = edge(times, waves["v(clk)"], vdd, False, fall)
    out_rise, rise_slew = edge(times, values, vdd, True, rise)
    out_fall, fall_slew = edge(times, values, vdd, False, fall)

    # the fall starts from VDD and ends before the inputs return to 00
    before = max(index for index, time in enumerate(times) if time <= fall)
    if values[before] < (1 - SETTLED) * vdd:
        raise CharacteriseError(f"{output} was at {values[before]:.4g} V when the clock fell, "
                                f"short of {(1 - SETTLED) * vdd:.4g} V")
    if crossing(times, values, 0.2 * vdd, False, fall) > end:
        raise CharacteriseError(f"{output} was above 20 % of VDD when the inputs returned to 00")

    # the load's C VDD squared is the output net's, not the cell's
    power = supply_power(waves, vdd)
    rise_energy = integral(times, power, 0.0, fall) - leak_high * fall - entry.loads[output] * vdd ** 2
    fall_energy = integral(times, power, fall, end) - leak_low * (end - fall)
    current = waves["i(vclk)"]
    return {
        "rise": (out_rise - clock_rise) * 1e9, "rise_slew": rise_slew * 1e9,
        "fall": (out_fall - clock_fall) * 1e9, "fall_slew": fall_slew * 1e9,
        "rise_energy": rise_energy * 1e12, "fall_energy": fall_energy * 1e12,
        "clock_rise_c": -integral(times, current, rise, fall) / vdd * 1e12,
        "clock_fall_c": integral(times, current, fall, end) / vdd * 1e12,
    }


def measure_data(entry, waves, vdd, pin, output):
    """Delay and transition (ns) of output after the rise of pin."""
    times = waves["time"]
    values = waves[f"v({output.lower()})"]
    start = entry.marks["pin"]
    if any(value > 0.5 * vdd for time_point, value in zip(times, values) if time_point < start):
        raise CharacteriseError(f"{output} rose before {pin} did")
    pin_time, _ = edge(times, waves[f"v({pin.lower()})"], vdd, True, start)
    out_time, slew = edge(times, values, vdd, True, start)
    return (out_time - pin_time) * 1e9, slew * 1e9


def measure_pair(entry, waves, vdd, pair, leak_low):
    """Pin capacitance (pF) of both rails and the supply energy (pJ) of each edge."""
    times = waves["time"]
    fall, end = entry.marks["fall"], entry.marks["end"]
    capacitance = {}
    for rail, first_rises in zip(pair, (True, False)):
        current = waves[f"i(v{rail.lower()})"]
        first = -integral(times, current, 0.0, fall) / vdd * 1e12
        second = -integral(times, current, fall, end) / vdd * 1e12
        capacitance[rail] = (first, -second) if first_rises else (second, -first)
    power = supply_power(waves, vdd)
    first = (integral(times, power, 0.0, fall) - leak_low * fall) * 1e12
    second = (integral(times, power, fall, end) - leak_low * (end - fall)) * 1e12
    energy = {pair[0]: (first, second), pair[1]: (second, first)}
    return capacitance, energy


# ----------------------------------------------------------------------------
# One cell at one corner
# ----------------------------------------------------------------------------
@dataclass
class Result:
    cell: Cell
    corner: str
    cpu_seconds: float
    middle: dict


def cell_area(cell, lef_folder):
    path = Path(lef_folder) / f"{cell}.lef"
    if not path.is_file():
        raise CharacteriseError(f"{path}: no LEF, so no area")
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.MULTILINE)
    if not match:
        raise CharacteriseError(f"{path}: no SIZE line")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def leakage_states(logic):
    states = []
    for clock in (0, 1):
        for code in logic.codes():
            levels = dict(code)
            levels["CLK"] = clock
            states.append((when(code, clock), levels))
    return states


def leakage_of(text, corner, logic, states):
    """Leakage (nW) of each state, with both outputs checked against the state."""
    leakage = {}
    for (name, levels), (power, *outputs) in zip(states, parse_leakage(text, len(states))):
        expected = [output for output in OUTPUTS if levels["CLK"] and logic.value(output, levels)]
        check_state(name, outputs, corner.vdd, expected)
        leakage[name] = power * 1e9
    return leakage


def run_plan(cell, netlist, corner, logic, plan, folder):
    """Leakage and every transient of the plan in one ngspice process, each measured."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("run*.txt"):
        stale.unlink()
    states = leakage_states(logic)
    text = run(deck(cell, netlist, corner, logic, plan, states), folder, "tables")
    leakage = leakage_of(text, corner, logic, states)

    codes = logic.codes()
    leak_low = statistics.fmean(leakage[when(code, 0)] for code in codes) * 1e-9
    measured = {"clock": {}, "data": {}, "pin": {}}
    for index, entry in enumerate(plan.runs):
        try:
            waves = read_run(folder / f"run{index}.txt", logic)
            if entry.kind == "clock":
                code = codes[entry.key[0]]
                outputs = [output for output in OUTPUTS if logic.value(output, code)]
                if len(outputs) != 1:
                    raise CharacteriseError(f"code {when(code)} raises {len(outputs)} outputs")
                figures = measure_clock(entry, waves, corner.vdd, outputs[0],
                                        leakage[when(code, 1)] * 1e-9, leakage[when(code, 0)] * 1e-9)
                measured["clock"][(outputs[0],) + entry.key] = figures
            elif entry.kind == "data":
                output, pin = entry.key[:2]
                measured["data"][entry.key] = measure_data(entry, waves, corner.vdd, pin, output)
            else:
                pair = logic.pairs[entry.key[0]]
                measured["pin"][entry.key] = measure_pair(entry, waves, corner.vdd, pair, leak_low)
        except CharacteriseError as error:
            raise CharacteriseError(f"{cell} at {corner.name}, run {index} ({entry.kind} "
                                    f"{entry.key}): {error}") from None
    return leakage, measured


def characterise(cell, corner, netlist_folder, lef_folder, work_folder):
    started = time.process_time()
    children = os.times()
    try:
        source, drive = parse_cell(cell, single_rail=True)
    except NetlistError as error:
        raise CharacteriseError(str(error)) from None
    netlist = Path(netlist_folder) / f"{cell}.spice"
    if not netlist.is_file():
        raise CharacteriseError(f"{netlist}: no extracted netlist; run signoff extract first")
    folder = Path(work_folder) / cell / corner.name

    if is_sabl(source):
        logic = cell_logic(source.INPUTS, source.function, source.DPDN)
        plan = Plan(logic, drive, corner.vdd)
        leakage, measured = run_plan(cell, netlist, corner, logic, plan, folder)
        cell_data = assemble(cell, logic, cell_area(cell, lef_folder), plan, measured, leakage)
    else:
        pins = single_rail_pins(source.PORTS, source.function)
        plan = SinglePlan(pins, drive, corner.vdd)
        leakage, measured = run_single(cell, netlist, corner, pins, plan, folder)
        cell_data = assemble_single(cell, pins, cell_area(cell, lef_folder), plan, measured, leakage)

    usage = os.times()
    cpu = (time.process_time() - started + usage.children_user - children.children_user
           + usage.children_system - children.children_system)
    return Result(cell_data, corner.name, cpu, middle_figures(cell_data))


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def grid(plan, lookup):
    return [[lookup(slew, load) for load in range(len(plan.loads))] for slew in range(len(plan.slews))]


def input_pins(logic, plan, measured):
    """Each rail's greatest capacitance over states and slews, and its mean energy per slew."""
    pins = []
    for pair_index, pair in enumerate(logic.pairs):
        entries = {key: value for key, value in measured.items() if key[0] == pair_index}
        if not entries:
            raise CharacteriseError(f"pair {pair[0]} was not measured")
        for rail in pair:
            rise_c = max(capacitance[rail][0] for capacitance, _ in entries.values())
            fall_c = max(capacitance[rail][1] for capacitance, _ in entries.values())
            rise_e, fall_e = [], []
            for slew in range(len(plan.slews)):
                energies = [energy[rail] for key, (_, energy) in entries.items() if key[2] == slew]
                rise_e.append(statistics.fmean(first for first, _ in energies))
                fall_e.append(statistics.fmean(second for _, second in energies))
            pins.append(InputPin(rail, rise_c, fall_c, rise_energy=rise_e, fall_energy=fall_e))
    return pins


def assemble(name, logic, area, plan, measured, leakage):
    codes = logic.codes()
    clock, data = measured["clock"], measured["data"]
    slews, loads = plan.slews, plan.loads

    inputs = input_pins(logic, plan, measured["pin"])
    inputs.append(InputPin("CLK", max(figures["clock_rise_c"] for figures in clock.values()),
                           max(figures["clock_fall_c"] for figures in clock.values()), clock=True))

    # clock arcs and energy: the slowest code that moves the output, energy the mean
    outputs = []
    for output in OUTPUTS:
        states = [index for index, code in enumerate(codes) if logic.value(output, code)]
        tables = {}
        for kind in ("rise", "rise_slew", "fall", "fall_slew", "rise_energy", "fall_energy"):
            per_state = [grid(plan, lambda slew, load: clock[(output, state, slew, load)][kind])
                         for state in states]
            tables[kind] = Table(slews, loads, (mean if "energy" in kind else worst)(per_state))
        arcs = [Arc("CLK", cell_rise=tables["rise"], rise_transition=tables["rise_slew"],
                    cell_fall=tables["fall"], fall_transition=tables["fall_slew"])]

        # data arcs: the slowest code in which the pin's rise raises the output
        for pin in logic.related(output):
            sides = [index for index, code in enumerate(codes) if code in logic.side_states(pin, output)]
            delay = worst([grid(plan, lambda slew, load: data[(output, pin, side, slew, load)][0])
                           for side in sides])
            transition = worst([grid(plan, lambda slew, load: data[(output, pin, side, slew, load)][1])
                                for side in sides])
            arcs.append(Arc(pin, cell_rise=Table(slews, loads, delay),
                            rise_transition=Table(slews, loads, transition)))
        power = [Power("CLK", tables["rise_energy"], tables["fall_energy"])]
        outputs.append(OutputPin(output, logic.function(output), arcs, power, max(loads)))
    return Cell(name, area, inputs, outputs, leakage)


def middle_figures(cell):
    figures = {}
    for pin in cell.outputs:
        for arc in pin.arcs:
            for kind, table in arc.tables().items():
                figures[f"{arc.related}->{pin.name} {kind}"] = table.middle()
    for pin in cell.inputs:
        figures[f"{pin.name} capacitance"] = pin.capacitance
    return figures


# ----------------------------------------------------------------------------
# Single-rail cells
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class SinglePins:
    """The input, the output and the unateness of a one-input static cell."""
    input: str
    output: str
    sense: str                          # positive_unate or negative_unate

    def output_level(self, input_level):
        return input_level if self.sense == "positive_unate" else 1 - input_level

    @property
    def function(self):
        return self.input if self.sense == "positive_unate" else f"!{self.input}"


def single_rail_pins(ports, function):
    inputs = list(inspect.signature(function).parameters)
    outputs = [port for port in ports if port not in SUPPLY_PINS and port not in inputs]
    if len(inputs) != 1 or len(outputs) != 1:
        raise CharacteriseError(f"a single-rail cell needs one input and one output, found inputs "
                                f"{' '.join(inputs) or 'none'} and outputs {' '.join(outputs) or 'none'}")
    levels = [bool(function(**{inputs[0]: level})) for level in (0, 1)]
    if levels == [False, True]:
        sense = "positive_unate"
    elif levels == [True, False]:
        sense = "negative_unate"
    else:
        raise CharacteriseError(f"output {outputs[0]} does not follow input {inputs[0]}")
    return SinglePins(inputs[0], outputs[0], sense)


class SinglePlan:
    """One transient per slew and load: the input rises, settles and falls back."""

    def __init__(self, pins, drive, vdd, slews=SLEWS, loads=LOADS):
        self.pins = pins
        self.vdd = vdd
        self.slews = list(slews)
        self.loads = [load * drive for load in loads]
        self.runs = []
        for slew_index, slew in enumerate(self.slews):
            width = ramp(slew)
            back = START + width + SETTLE
            stop = back + width + SETTLE
            for load_index, load in enumerate(self.loads):
                sources = {pins.input: step_source(START, width, True, vdd, back=back)}
                self.runs.append(Run("edge", (slew_index, load_index), sources,
                                     {pins.output: load * 1e-12}, width, stop,
                                     {"rise": START, "fall": back, "end": stop}))


def single_vectors(pins):
    names = [f"v({pins.input.lower()})", f"v({pins.output.lower()})"]
    return names + [f"i(v{pin.lower()})" for pin in (pins.input,) + SUPPLY_PINS]


def single_deck(cell, netlist, corner, pins, plan):
    """Operating points of both input levels, then every transient of the plan."""
    ports = subckt_ports(netlist, cell)
    expected = {pins.input, pins.output} | set(SUPPLY_PINS)
    if set(ports) != expected:
        raise CharacteriseError(f"{netlist}: ports {' '.join(ports)} are not {' '.join(sorted(expected))}")
    source, output = f"v{pins.input.lower()}", pins.output.lower()

    lines = [f"* {cell} characterisation at {corner.name}", header(corner).rstrip(),
             f".include \"{Path(netlist).resolve()}\"",
             f"xdut {' '.join(port.lower() for port in ports)} {cell}"]
    for pin in SUPPLY_PINS:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {SUPPLY_LEVEL[pin] * corner.vdd:g}")
    lines += [f"{source} {pins.input.lower()} 0 pwl(0 0 1000 0)", f"cload_{output} {output} 0 0",
              OPTIONS, ".control", "set wr_singlescale", "set wr_vecnames"]

    # leakage at each input level
    for index, level in enumerate((0, 1)):
        volts = level * corner.vdd
        terms = [f"{SUPPLY_LEVEL[pin] * corner.vdd:g} * i(v{pin.lower()})" for pin in SUPPLY_PINS]
        terms.append(f"{volts:g} * i({source})")
        lines += [f"alter @{source}[pwl] = [ 0 {volts:g} 1000 {volts:g} ]", "op",
                  f"let leak{index} = -({' + '.join(terms)})", f"print leak{index}",
                  f"let level{index}_{output} = v({output})", f"print level{index}_{output}",
                  "destroy all"]
    lines += [TRANSIENT_SOLVER, "save " + " ".join(single_vectors(pins))]

    lines += transients(plan.runs, single_vectors(pins))
    return "\n".join(lines)


def measure_edge(entry, waves, vdd, pins, leak_high, leak_low):
    """Delays and transitions (ns), energies (pJ) and input charge (pF) of one run.

    The input rises at mark "rise" and falls at "fall". leak_high and
    leak_low are the leakage (W) with the output high and low.
    """
    times = waves["time"]
    rise, fall, end = entry.marks["rise"], entry.marks["fall"], entry.marks["end"]
    input_values = waves[f"v({pins.input.lower()})"]
    output_values = waves[f"v({pins.output.lower()})"]
    positive = pins.sense == "positive_unate"

    input_rise, _ = edge(times, input_values, vdd, True, rise)
    input_fall, _ = edge(times, input_values, vdd, False, fall)
    first, first_slew = edge(times, output_values, vdd, positive, rise)
    second, second_slew = edge(times, output_values, vdd, not positive, fall)
    if positive:
        rise_delay, rise_slew = first - input_rise, first_slew
        fall_delay, fall_slew = second - input_fall, second_slew
    else:
        rise_delay, rise_slew = second - input_fall, second_slew
        fall_delay, fall_slew = first - input_rise, first_slew

    # the load's C VDD squared is the output net's, not the cell's
    power = supply_power(waves, vdd)
    load_energy = entry.loads[pins.output] * vdd ** 2
    first_energy = integral(times, power, 0.0, fall)
    second_energy = integral(times, power, fall, end)
    if positive:
        rise_energy = first_energy - leak_high * fall - load_energy
        fall_energy = second_energy - leak_low * (end - fall)
    else:
        fall_energy = first_energy - leak_low * fall
        rise_energy = second_energy - leak_high * (end - fall) - load_energy

    current = waves[f"i(v{pins.input.lower()})"]
    return {
        "rise": rise_delay * 1e9, "rise_slew": rise_slew * 1e9,
        "fall": fall_delay * 1e9, "fall_slew": fall_slew * 1e9,
        "rise_energy": rise_energy * 1e12, "fall_energy": fall_energy * 1e12,
        "rise_c": -integral(times, current, 0.0, fall) / vdd * 1e12,
        "fall_c": integral(times, current, fall, end) / vdd * 1e12,
    }


def run_single(cell, netlist, corner, pins, plan, folder):
    """Leakage and every transient of a single-rail cell in one ngspice process."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("run*.txt"):
        stale.unlink()
    text = run(single_deck(cell, netlist, corner, pins, plan), folder, "tables")

    leakage = {}
    states = parse_leakage(text, 2, outputs=(pins.output,))
    for level, (power, output_level) in zip((0, 1), states):
        name = pins.input if level else f"!{pins.input}"
        check_state(name, (output_level,), corner.vdd,
                    [pins.output] if pins.output_level(level) else [], outputs=(pins.output,))
        leakage[name] = power * 1e9
    high = leakage[pins.input if pins.output_level(1) else f"!{pins.input}"] * 1e-9
    low = leakage[f"!{pins.input}" if pins.output_level(1) else pins.input] * 1e-9

    measured = {}
    for index, entry in enumerate(plan.runs):
        try:
            waves = read_waves(folder / f"run{index}.txt")
            missing = [name for name in single_vectors(pins) if name not in waves]
            if missing:
                raise CharacteriseError(f"run{index}.txt: no column {missing[0]}")
            measured[entry.key] = measure_edge(entry, waves, corner.vdd, pins, high, low)
        except (CharacteriseError, SpiceError) as error:
            raise CharacteriseError(f"{cell} at {corner.name}, run {index} ({entry.kind} "
                                    f"{entry.key}): {error}") from None
    return leakage, measured


def assemble_single(name, pins, area, plan, measured, leakage):
    if not measured:
        raise CharacteriseError(f"{name}: no run was measured")
    tables = {kind: Table(plan.slews, plan.loads, grid(plan, lambda slew, load: measured[(slew, load)][kind]))
              for kind in ("rise", "rise_slew", "fall", "fall_slew", "rise_energy", "fall_energy")}
    arc = Arc(pins.input, sense=pins.sense, cell_rise=tables["rise"], rise_transition=tables["rise_slew"],
              cell_fall=tables["fall"], fall_transition=tables["fall_slew"])
    power = Power(pins.input, tables["rise_energy"], tables["fall_energy"])
    inputs = [InputPin(pins.input, max(figures["rise_c"] for figures in measured.values()),
                       max(figures["fall_c"] for figures in measured.values()))]
    outputs = [OutputPin(pins.output, pins.function, [arc], [power], max(plan.loads))]
    return Cell(name, area, inputs, outputs, leakage)


# ----------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------
def _job(arguments):
    cell, corner, netlists, lefs, work = arguments
    return characterise(cell, corner, netlists, lefs, work)


def library_name(corner):
    return f"zisabl_{corner.name}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zisabl.characterise",
                                     description="Characterise extracted SABL cells into Liberty.")
    parser.add_argument("--netlists", type=Path, default=BUILD / "extracted")
    parser.add_argument("--lef", type=Path, default=BUILD / "lef")
    parser.add_argument("--work", type=Path, default=BUILD / "characterise")
    parser.add_argument("--out", type=Path, default=BUILD / "lib")
    parser.add_argument("--jobs", type=int, default=POOL)
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)

    try:
        found = corners()
    except SpiceError as error:
        print(f"zisabl.characterise: error: {error}", file=sys.stderr)
        return 2
    jobs = [(cell, corner, args.netlists, args.lef, args.work) for corner in found for cell in args.cells]
    results = {}
    failed = False
    # Each line is flushed as its job ends, because under make and CI stdout is
    # a pipe, which would hold every line to the end of the step.
    with ProcessPoolExecutor(max_workers=max(1, min(args.jobs, POOL))) as pool:
        futures = {pool.submit(_job, job): job for job in jobs}
        for future in as_completed(futures):
            cell, corner, *_ = futures[future]
            try:
                result = future.result()
            except (CharacteriseError, SpiceError, LibertyError) as error:
                print(f"zisabl.characterise: error: {cell} at {corner.name}: {error}", file=sys.stderr)
                failed = True
                continue
            results[(cell, corner.name)] = result
            print(f"cpu: characterise {cell} {corner.name} {result.cpu_seconds / 60:.2f} min", flush=True)
    if failed:
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    total = 0.0
    for corner in found:
        cells = [results[(cell, corner.name)].cell for cell in args.cells]
        total += sum(results[(cell, corner.name)].cpu_seconds for cell in args.cells)
        banner = [f"Generated by {GENERATOR} from the netlists of signoff extract; do not edit.",
                  f"Corner {corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C."]
        path = args.out / f"{library_name(corner)}.lib"
        path.write_text(liberty_text(library_name(corner), corner, cells, list(SLEWS),
                                     list(LOADS), banner))
        print(f"wrote {path}", flush=True)
    print(f"cpu: characterise total {total / 60:.2f} min", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
