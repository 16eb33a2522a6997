# ============================================================================
# zisabl/benches/energy.py   energy, memory and input charge of a cell
# ============================================================================
import argparse
import csv
import os
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from zisabl import ROOT, energy
from zisabl.netlist import NetlistError, parse_cell
from zisabl.spice import SpiceError, corner, header, run, signoff_corner
from zisabl.stimulus import (LOAD, PERIOD, WARMUP, clock_source, code_label, de_bruijn,
                             driven_rail, driver_subckt, integrate, legal_codes, rail_high, rails,
                             rise_time, sample, transient)

# The bench clocks at 3 ns for a 1.5 ns evaluation phase. At ss the x4 cells
# of the tail sizing (and2_4, xnor2_4) still draw current when a 1 ns phase
# ends, and the evaluation window would end before its stop.
BENCH_PERIOD = 3e-9
SLACK = PERIOD / 8
SENSE = ("sy", "sy_n")
TOP = ("dy", "dy_n")
CLOCK = "CLK"
SUPPLY = "VPWR"
DRIVER = "driver_inverter"
WAVES = "energy.dat"

PORTS = {
    "CLK":  "clk",
    "VGND": "0",
    "VNB":  "0",
    "VPB":  "vpwr",
    "VPWR": "vpwr",
    "Y":    "y",
    "Y_N":  "y_n",
}


class BenchError(SpiceError):
    pass


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: list
    nets: set
    reset: set              # nets that a pfet gated by CLK ties to VPWR

    @property
    def internal(self):
        """Nets that are neither ports nor sense nodes, in a fixed order."""
        return sorted(self.nets - set(self.ports) - set(SENSE) - {"0"})

    @property
    def reset_internal(self):
        """Internal nets that precharge to VPWR, in a fixed order."""
        return [net for net in self.internal if net in self.reset]


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def logical_lines(text):
    """Lines with their continuations joined, each with its first line number."""
    joined = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if not joined:
                raise BenchError(f"line {number}: continuation with nothing to continue")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number, line))
    return joined


def element_nets(words):
    kind = words[0][0].lower()
    if kind == "x":
        position = next((index for index, word in enumerate(words) if "=" in word), len(words))
        return words[1:position - 1]
    if kind == "m":
        return words[1:5]
    if kind in "crd":
        return words[1:3]
    return None


def reset_net(words):
    """The net that a pfet gated by CLK joins to VPWR, or None."""
    kind = words[0][0].lower()
    if kind == "x":
        position = next((index for index, word in enumerate(words) if "=" in word), len(words))
        model, nets = words[position - 1], words[1:position - 1]
    elif kind == "m":
        model, nets = words[5] if len(words) > 5 else "", words[1:5]
    else:
        return None
    if "pfet" not in model.lower() or len(nets) != 4 or nets[1] != CLOCK:
        return None
    drain, _, source, _ = nets
    if SUPPLY not in (drain, source) or drain == source:
        return None
    return source if drain == SUPPLY else drain


def read_subckt(path, name):
    """Ports and nets of one subcircuit of a netlist file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: netlist not found")
    lines = logical_lines(path.read_text())
    found = None
    for number, line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if found is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
                found = Subckt(words[1], words[2:], set(), set())
            continue
        if keyword == ".ends":
            if not found.ports:
                raise BenchError(f"{path}: subcircuit {name} has no ports")
            return found
        nets = element_nets(words)
        if not nets:
            raise BenchError(f"{path}:{number}: line not read in {name}: {line.strip()[:60]}")
        found.nets.update(nets)
        reset = reset_net(words)
        if reset is not None:
            found.reset.add(reset)
    if found is None:
        raise BenchError(f"{path}: no subcircuit {name}")
    raise BenchError(f"{path}: subcircuit {name} has no .ends")


def port_node(port, inputs):
    if port in rails(inputs):
        return "in_" + port.lower()
    if port in PORTS:
        return PORTS[port]
    raise BenchError(f"port {port} has no connection in the bench")


# ----------------------------------------------------------------------------
# Stimulus and deck
# ----------------------------------------------------------------------------
def code_order(count):
    """Every ordered triple of codes for up to four codes, else every pair, after warm-up."""
    if count < 2:
        raise BenchError("a cell needs at least two legal codes")
    sequence = de_bruijn(count, 3 if count <= 4 else 2)
    return sequence[-WARMUP:] + sequence


def probe(net, instance="xdut"):
    return f"v({instance}.{net.lower()})"


def probes(inputs, subckt):
    return (["v(clk)", "v(vpwr)", "i(vvpwr)", "v(y)", "v(y_n)"]
            + [probe(net) for net in SENSE + tuple(subckt.internal)]
            + [f"i(vq_{rail.lower()})" for rail in rails(inputs)])


def deck(cell, subckt, inputs, netlist, where, order, more=(), period=PERIOD):
    vdd = where.vdd
    codes = legal_codes(inputs)
    stop = rise_time(len(order), period) + period / 4
    nodes = " ".join(port_node(port, inputs) for port in subckt.ports)
    lines = [
        f"* zisabl energy bench, {cell} at {where.name}",
        header(where).rstrip(),
        f".include {netlist}",
        "",
        "* input drivers on their own supply",
        *driver_subckt(DRIVER),
        "",
        f"vvpwr vpwr 0 {vdd:g}",
        f"vvdrive vdrive 0 {vdd:g}",
        clock_source("vclk", "clk", vdd, period),
        f"xdut {nodes} {subckt.name}",
        f"cy y 0 {LOAD * 1e15:g}f",
        f"cy_n y_n 0 {LOAD * 1e15:g}f",
    ]
    for rail in rails(inputs):
        levels = [rail_high(inputs, codes[index], rail) for index in order]
        lines += ["", *driven_rail(rail, levels, vdd, DRIVER, "vdrive", "in_" + rail.lower(), period)]
    lines += [
        "",
        *transient(stop, WAVES, " ".join(probes(inputs, subckt) + list(more))),
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Checks and node levels
# ----------------------------------------------------------------------------
def end_of_evaluation(cycle, period=PERIOD):
    return rise_time(cycle, period) + period / 2


def end_of_precharge(cycle, period=PERIOD):
    return rise_time(cycle + 1, period)


def check_logic(waves, inputs, function, order, vdd, outputs=("v(y)", "v(y_n)"), period=PERIOD):
    """Every cycle evaluates to its code and precharges to 00."""
    codes = legal_codes(inputs)
    times = waves["time"]
    for cycle, index in enumerate(order):
        code = codes[index]
        label = code_label(inputs, code)
        high = function(**code)
        for rail, expected in zip(outputs, (high, not high)):
            level = sample(times, waves[rail], end_of_evaluation(cycle, period))
            if not (level > 0.9 * vdd if expected else level < 0.1 * vdd):
                raise BenchError(f"cycle {cycle} code {label}: {rail} = {level:.3f} V at the end "
                                 f"of evaluation")
        for rail in outputs:
            level = sample(times, waves[rail], end_of_precharge(cycle, period))
            if level >= 0.1 * vdd:
                raise BenchError(f"cycle {cycle} code {label}: {rail} = {level:.3f} V at the end "
                                 f"of precharge")


def node_levels(waves, nets, cycles, period=PERIOD):
    """Highest internal node level after evaluation and lowest after precharge, in volts."""
    if not nets:
        raise BenchError("no internal nodes to sample")
    times = waves["time"]
    evaluated = [sample(times, waves[probe(net)], end_of_evaluation(cycle, period))
                 for cycle in cycles for net in nets]
    precharged = [sample(times, waves[probe(net)], end_of_precharge(cycle, period))
                  for cycle in cycles for net in nets]
    return max(evaluated), min(precharged)


# ----------------------------------------------------------------------------
# Energy
# ----------------------------------------------------------------------------
def transitions(waves, subckt, high, vdd, cycle, instance="xdut", outputs=("v(y)", "v(y_n)"),
                period=PERIOD):
    """The nodes that each window must see switch in a cycle."""
    rail = outputs[0] if high else outputs[1]
    sense = SENSE[0] if high else SENSE[1]
    evaluation = [energy.Transition(rail, waves[rail], 0.0, vdd),
                  energy.Transition(sense, waves[probe(sense, instance)], vdd, 0.0)]
    evaluation += [energy.Transition(net, waves[probe(net, instance)], vdd, 0.0)
                   for net in subckt.internal]

    # The top nodes precharge only to a threshold below VDD, so each one's
    # swing ends at its own level at the end of precharge.
    precharge = [energy.Transition(rail, waves[rail], vdd, 0.0),
                 energy.Transition(sense, waves[probe(sense, instance)], 0.0, vdd)]
    for net in TOP:
        values = waves[probe(net, instance)]
        precharge.append(energy.Transition(net, values, 0.0,
                                           sample(waves["time"], values,
                                                  end_of_precharge(cycle, period))))
    precharge += [energy.Transition(net, waves[probe(net, instance)], 0.0, vdd)
                  for net in subckt.reset_internal if net not in TOP]
    return evaluation, precharge


def cycle_energies(waves, subckt, inputs, function, order, vdd, period=PERIOD):
    """Windowed and whole-period energy of every counted cycle."""
    codes = legal_codes(inputs)
    times = waves["time"]
    supply = energy.Supply(times, energy.supply_power(waves["v(vpwr)"], waves["i(vvpwr)"]))
    found = []
    for cycle in range(WARMUP, len(order)):
        rise = rise_time(cycle, period)
        edges = energy.edges(times, waves["v(clk)"], vdd, rise, rise + period / 2, rise + period, SLACK)
        evaluation, precharge = transitions(waves, subckt, function(**codes[order[cycle]]), vdd, cycle,
                                            period=period)
        found.append(energy.cycle(times, supply, edges, evaluation, precharge))
    return found


def deviation(values):
    """(max - min) / max of positive values."""
    if not values:
        raise BenchError("no values")
    if min(values) <= 0:
        raise BenchError(f"a value is not positive ({min(values):.4g})")
    return (max(values) - min(values)) / max(values)


def nsd(values):
    """Population standard deviation over the mean of positive values."""
    if not values:
        raise BenchError("no values")
    if min(values) <= 0:
        raise BenchError(f"a value is not positive ({min(values):.4g})")
    return statistics.pstdev(values) / statistics.fmean(values)


def by_transition(order, values):
    """Values of the counted cycles grouped by (previous code, code)."""
    if len(values) != len(order) - WARMUP:
        raise BenchError(f"{len(values)} values for {len(order) - WARMUP} counted cycles")
    groups = {}
    for cycle, value in zip(range(WARMUP, len(order)), values):
        groups.setdefault((order[cycle - 1], order[cycle]), []).append(value)
    return groups


def memory(groups):
    """Worst spread over previous codes of a code's mean energy."""
    by_code = {}
    for (previous, code), values in groups.items():
        by_code.setdefault(code, []).append(statistics.fmean(values))
    if not by_code:
        raise BenchError("no transitions")
    for code, means in by_code.items():
        if len(means) < 2:
            raise BenchError(f"code {code} follows only one previous code")
    return max(deviation(means) for means in by_code.values())


def pin_charges(waves, inputs, order, period=PERIOD):
    """Mean charge into each pin over the evaluation half, by rail and code."""
    times = waves["time"]
    charges = {}
    for rail in rails(inputs):
        current = waves[f"i(vq_{rail.lower()})"]
        by_code = {}
        for cycle in range(WARMUP, len(order)):
            start = rise_time(cycle, period)
            by_code.setdefault(order[cycle], []).append(integrate(times, current, start,
                                                                  start + period / 2))
        charges[rail] = {index: statistics.fmean(values) for index, values in by_code.items()}
    return charges


def pair_charges(charges, inputs, count):
    """Charge into each pin of every pair, over every legal code and per rise, in C."""
    codes = legal_codes(inputs)
    if len(codes) != count:
        raise BenchError(f"{count} codes given for {len(codes)} legal codes")
    pairs = {}
    for true, complement in inputs.items():
        totals, rises = [], []
        for rail in (true, complement):
            seen = charges.get(rail, {})
            if sorted(seen) != list(range(count)):
                raise BenchError(f"pin {rail} lacks the charge of some legal code")
            totals.append(sum(seen.values()))
            rises.append(statistics.fmean(seen[index] for index, code in enumerate(codes)
                                          if rail_high(inputs, code, rail)))
        pairs[true, complement] = (totals, rises)
    if not pairs:
        raise BenchError("no input pairs")
    return pairs


def input_charge(pairs):
    """Worst difference between a pin and its complement over every legal code, in C."""
    return max(abs(totals[0] - totals[1]) for totals, _ in pairs.values())


def rise_charge(pairs):
    """Worst difference between a pin and its complement per rise, in C."""
    return max(abs(rises[0] - rises[1]) for _, rises in pairs.values())


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def write_tables(folder, inputs, order, cycles):
    labels = [code_label(inputs, code) for code in legal_codes(inputs)]
    windowed = by_transition(order, [cycle.window for cycle in cycles])
    period = by_transition(order, [cycle.period for cycle in cycles])
    with open(Path(folder) / "energy_transitions.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["previous", "code", "cycles", "window_fJ", "period_fJ"])
        for previous, code in sorted(windowed):
            table.writerow([labels[previous], labels[code], len(windowed[previous, code]),
                            f"{statistics.fmean(windowed[previous, code]) * 1e15:.3f}",
                            f"{statistics.fmean(period[previous, code]) * 1e15:.3f}"])
    with open(Path(folder) / "energy_codes.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["code", "cycles", "window_fJ", "period_fJ"])
        for index, label in enumerate(labels):
            chosen = [cycle for cycle, seen in zip(cycles, order[WARMUP:]) if seen == index]
            if not chosen:
                raise BenchError(f"code {label} never occurs")
            table.writerow([label, len(chosen),
                            f"{statistics.fmean(cycle.window for cycle in chosen) * 1e15:.3f}",
                            f"{statistics.fmean(cycle.period for cycle in chosen) * 1e15:.3f}"])


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def setting(argument, variable, default=None):
    if argument is not None:
        return argument
    return os.environ.get(variable, default)


def bench_corner(name):
    """The corner named on the command line, else the one signoff runs."""
    if name is not None:
        if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_CORNER") != name:
            raise BenchError(f"--corner {name} differs from SIGNOFF_CORNER, whose "
                             f"SIGNOFF_HEADER would be used")
        return corner(name)
    if "SIGNOFF_CORNER" in os.environ:
        return signoff_corner()
    raise BenchError("give --corner, or run the bench from signoff")


def bench(cell, netlist, folder, where):
    source, _ = parse_cell(cell)
    inputs, function = source.INPUTS, source.function
    subckt = read_subckt(netlist, cell)
    for net in SENSE + TOP:
        if net not in subckt.nets:
            raise BenchError(f"{netlist}: {cell} has no net {net}")
    codes = legal_codes(inputs)
    order = code_order(len(codes))

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / WAVES).unlink(missing_ok=True)
    run(deck(cell, subckt, inputs, Path(netlist).resolve(), where, order, period=BENCH_PERIOD),
        folder, "energy")
    waves = energy.load(folder / WAVES, ["time"] + probes(inputs, subckt))
    vdd = where.vdd

    check_logic(waves, inputs, function, order, vdd, period=BENCH_PERIOD)
    highest, lowest = node_levels(waves, subckt.internal, range(WARMUP, len(order)), BENCH_PERIOD)
    pairs = pair_charges(pin_charges(waves, inputs, order, BENCH_PERIOD), inputs, len(codes))
    for (true, complement), (totals, rises) in pairs.items():
        print(f"pair {true}/{complement}: {totals[0] / vdd * 1e15:.4f} and {totals[1] / vdd * 1e15:.4f} fF "
              f"over every code, {rises[0] / vdd * 1e15:.4f} and {rises[1] / vdd * 1e15:.4f} fF per rise")
    print(f"node_eval_pct = {highest / vdd * 100:.4f}")
    print(f"node_precharge_mv = {lowest * 1e3:.2f}")
    print(f"input_charge_fF = {input_charge(pairs) / vdd * 1e15:.4f}")
    print(f"input_charge_rise_fF = {rise_charge(pairs) / vdd * 1e15:.4f}")
    sys.stdout.flush()

    cycles = cycle_energies(waves, subckt, inputs, function, order, vdd, BENCH_PERIOD)
    windowed = [cycle.window for cycle in cycles]
    period = [cycle.period for cycle in cycles]
    deviation_window, deviation_period = deviation(windowed), deviation(period)
    memory_window = memory(by_transition(order, windowed))
    memory_period = memory(by_transition(order, period))
    write_tables(folder, inputs, order, cycles)
    print(f"energy_fJ = {statistics.fmean(windowed) * 1e15:.3f}")
    print(f"energy_period_fJ = {statistics.fmean(period) * 1e15:.3f}")
    print(f"deviation_pct = {max(deviation_window, deviation_period) * 100:.3f}")
    print(f"deviation_window_pct = {deviation_window * 100:.3f}")
    print(f"deviation_period_pct = {deviation_period * 100:.3f}")
    print(f"nsd_pct = {nsd(windowed) * 100:.3f}")
    print(f"memory_pct = {max(memory_window, memory_period) * 100:.3f}")
    print(f"memory_window_pct = {memory_window * 100:.3f}")
    print(f"memory_period_pct = {memory_period * 100:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zisabl.benches.energy",
                                     description="Energy, memory and input charge bench of one cell.")
    parser.add_argument("cell", help="cell name such as zisabl_and2_1")
    parser.add_argument("--corner", help="corner name from the limits file (default: SIGNOFF_CORNER)")
    parser.add_argument("--netlist", help="netlist holding the cell (default: SIGNOFF_NETLIST, "
                                          "else build/extracted/CELL.spice)")
    parser.add_argument("--dir", help="run folder (default: SIGNOFF_DIR, "
                                      "else build/benches/energy/CELL/CORNER)")
    args = parser.parse_args(argv)

    try:
        where = bench_corner(args.corner)
        netlist = setting(args.netlist, "SIGNOFF_NETLIST",
                          ROOT / "build" / "extracted" / f"{args.cell}.spice")
        folder = setting(args.dir, "SIGNOFF_DIR",
                         ROOT / "build" / "benches" / "energy" / args.cell / where.name)
        bench(args.cell, netlist, folder, where)
    except (SpiceError, NetlistError) as error:
        print(f"zisabl.benches.energy: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
