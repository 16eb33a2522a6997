# ============================================================================
# zisabl/benches/chain.py   cell energy and input charge behind buf drivers
# ============================================================================
import argparse
import csv
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from zisabl import ROOT, energy
from zisabl.benches.energy import (DRIVER, SENSE, SLACK, TOP, BenchError, bench_corner, check_logic,
                                   code_order, deviation, input_charge, pair_charges, port_node, probe,
                                   read_subckt, rise_charge, setting, transitions)
from zisabl.netlist import NetlistError, parse_cell
from zisabl.spice import SpiceError, header, run
from zisabl.stimulus import (LOAD, WARMUP, clock_source, code_label, driven_rail, driver_subckt,
                             legal_codes, rail_high, rails, rise_time, transient)

BUFFER = "zisabl_buf_1"
STAGE = "chain_driver"
WAVES = "chain.dat"

# A chain of two gates evaluates in one high phase. At ss a buf_1 and an
# and2_4 behind it take more than the 1 ns of the single-gate benches, so the
# chain bench clocks at 4 ns (2 ns high) at every corner.
PERIOD = 4e-9

STAGE_PORTS = {
    "CLK":  "clk",
    "VGND": "0",
    "VNB":  "0",
    "VPB":  "vbuf",
    "VPWR": "vbuf",
}


@dataclass(frozen=True)
class Energies:
    own: energy.Cycle
    total: energy.Cycle


@dataclass(frozen=True)
class Result:
    vdd: float
    pairs: dict
    cycles: list
    order: list


def stage(true):
    return f"xbuf_{true.lower()}"


def pin(rail):
    return f"v(in_{rail.lower()})"


def current(rail):
    return f"i(vq_{rail.lower()})"


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
def netlist_cell(path):
    """The name of the only subcircuit of a netlist file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: netlist not found")
    names = re.findall(r"^\s*\.subckt\s+(\S+)", path.read_text(), re.IGNORECASE | re.MULTILINE)
    if len(names) != 1:
        raise BenchError(f"{path}: {len(names)} subcircuits; name the cell")
    return names[0]


def driver_text(path):
    """The driver schematic with its subcircuit renamed to STAGE."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: driver schematic not found")
    text = path.read_text()
    opening = re.compile(rf"^(\s*\.subckt\s+){BUFFER}(?=\s|$)", re.IGNORECASE | re.MULTILINE)
    text, count = opening.subn(rf"\g<1>{STAGE}", text)
    if count != 1:
        raise BenchError(f"{path}: {count} definitions of {BUFFER}, expected one")
    closing = re.compile(rf"^(\s*\.ends\s+){BUFFER}(?=\s|$)", re.IGNORECASE | re.MULTILINE)
    text = closing.sub(rf"\g<1>{STAGE}", text)
    lines = text.splitlines()
    if any(line.strip().lower() == ".end" for line in lines):
        raise BenchError(f"{path}: a .end line would end the deck")
    return lines


def stage_node(port, true, complement):
    nodes = {"A": f"buf_{true.lower()}", "A_N": f"buf_{complement.lower()}",
             "Y": f"drive_{true.lower()}", "Y_N": f"drive_{complement.lower()}", **STAGE_PORTS}
    if port not in nodes:
        raise BenchError(f"driver port {port} has no connection in the bench")
    return nodes[port]


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def probes(inputs, subckt, driver):
    names = ["v(clk)", "v(vpwr)", "i(vvpwr)", "v(vbuf)", "i(vvbuf)", "v(y)", "v(y_n)"]
    names += [probe(net) for net in SENSE + tuple(subckt.internal)]
    for true in inputs:
        names += [probe(net, stage(true)) for net in SENSE + tuple(driver.internal)]
    names += [pin(rail) for rail in rails(inputs)]
    names += [current(rail) for rail in rails(inputs)]
    return names


def deck(cell, subckt, driver, driver_lines, inputs, netlist, where, order):
    vdd = where.vdd
    codes = legal_codes(inputs)
    stop = rise_time(len(order), PERIOD) + PERIOD / 4
    nodes = " ".join(port_node(port, inputs) for port in subckt.ports)
    lines = [
        f"* zisabl chain bench, {cell} behind {BUFFER} at {where.name}",
        header(where).rstrip(),
        f".include {netlist}",
        "",
        f"* {BUFFER} schematic as {STAGE}",
        *driver_lines,
        "",
        "* input drivers of the bufs, on their own supply",
        *driver_subckt(DRIVER),
        "",
        f"vvpwr vpwr 0 {vdd:g}",
        f"vvbuf vbuf 0 {vdd:g}",
        f"vvdrive vdrive 0 {vdd:g}",
        clock_source("vclk", "clk", vdd, PERIOD),
        f"xdut {nodes} {subckt.name}",
        f"cy y 0 {LOAD * 1e15:g}f",
        f"cy_n y_n 0 {LOAD * 1e15:g}f",
    ]
    for true, complement in inputs.items():
        ports = " ".join(stage_node(port, true, complement) for port in driver.ports)
        lines += ["", f"{stage(true)} {ports} {STAGE}"]
        for rail in (true, complement):
            name = rail.lower()
            levels = [rail_high(inputs, codes[index], rail) for index in order]
            lines += driven_rail(f"ideal_{name}", levels, vdd, DRIVER, "vdrive", f"buf_{name}",
                                 PERIOD)
            lines.append(f"vq_{name} drive_{name} in_{name} 0")
    lines += [
        "",
        *transient(stop, WAVES, " ".join(probes(inputs, subckt, driver))),
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------
def check_drivers(waves, inputs, order, vdd):
    """Every buf's output rails in every cycle."""
    for true, complement in inputs.items():
        check_logic(waves, inputs, lambda **code: code[true] == 1, order, vdd,
                    (pin(true), pin(complement)), PERIOD)


# ----------------------------------------------------------------------------
# Input charge
# ----------------------------------------------------------------------------
def drawn(times, values, start, stop):
    """Greatest charge into a pin over any interval between start and stop."""
    span = energy.points(times, values, start, stop)
    total = lowest = best = 0.0
    for (t0, i0), (t1, i1) in zip(span, span[1:]):
        total += (t1 - t0) * (i0 + i1) / 2
        lowest = min(lowest, total)
        best = max(best, total - lowest)
    return best


def pin_charges(waves, inputs, order):
    """Mean charge that each buf drives into a pin, by rail and code, in C."""
    # The net charge over a cycle is near zero, since the pin discharges again.
    # The greatest rise of the running charge is taken instead, from after the
    # rising clock has coupled in until the buf pulls the pin down. A pin that
    # stays low draws nothing from its buf's supply, so it counts zero.
    codes = legal_codes(inputs)
    times = waves["time"]
    charges = {}
    for rail in rails(inputs):
        values = waves[current(rail)]
        by_code = {}
        for cycle in range(WARMUP, len(order)):
            index = order[cycle]
            charge = 0.0
            if rail_high(inputs, codes[index], rail):
                start = rise_time(cycle, PERIOD)
                charge = drawn(times, values, start, start + PERIOD)
            by_code.setdefault(index, []).append(charge)
        charges[rail] = {index: statistics.fmean(found) for index, found in by_code.items()}
    return charges


# ----------------------------------------------------------------------------
# Energy
# ----------------------------------------------------------------------------
def cycle_energies(waves, subckt, driver, inputs, function, order, vdd):
    """The cell's own and the total energy of every counted cycle."""
    codes = legal_codes(inputs)
    times = waves["time"]
    own_power = energy.supply_power(waves["v(vpwr)"], waves["i(vvpwr)"])
    driver_power = energy.supply_power(waves["v(vbuf)"], waves["i(vvbuf)"])
    own = energy.Supply(times, own_power)
    total = energy.Supply(times, [first + second for first, second in zip(own_power, driver_power)])

    found = []
    for cycle in range(WARMUP, len(order)):
        rise = rise_time(cycle, PERIOD)
        edges = energy.edges(times, waves["v(clk)"], vdd, rise, rise + PERIOD / 2, rise + PERIOD, SLACK)
        code = codes[order[cycle]]
        evaluation, precharge = transitions(waves, subckt, function(**code), vdd, cycle,
                                            period=PERIOD)
        every_evaluation, every_precharge = list(evaluation), list(precharge)
        for true, complement in inputs.items():
            more = transitions(waves, driver, code[true] == 1, vdd, cycle, stage(true),
                               (pin(true), pin(complement)), PERIOD)
            every_evaluation += more[0]
            every_precharge += more[1]
        found.append(Energies(energy.cycle(times, own, edges, evaluation, precharge),
                              energy.cycle(times, total, edges, every_evaluation, every_precharge)))
    return found


def spread(total, own):
    """(max - min) of the total energies over the mean of the cell's own."""
    for values in (total, own):
        if not values:
            raise BenchError("no energies")
        if min(values) <= 0:
            raise BenchError(f"an energy is not positive ({min(values):.4g} J)")
    return (max(total) - min(total)) / statistics.fmean(own)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def write_tables(folder, inputs, order, cycles, charges, vdd):
    labels = [code_label(inputs, code) for code in legal_codes(inputs)]
    with open(Path(folder) / "chain_cycles.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["cycle", "previous", "code", "own_window_fJ", "own_period_fJ",
                        "total_window_fJ", "total_period_fJ"])
        for cycle, found in zip(range(WARMUP, len(order)), cycles):
            table.writerow([cycle, labels[order[cycle - 1]], labels[order[cycle]],
                            *(f"{value * 1e15:.3f}" for value in (found.own.window, found.own.period,
                                                                   found.total.window,
                                                                   found.total.period))])
    with open(Path(folder) / "chain_charges.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["pin", "code", "charge_fF"])
        for rail, by_code in charges.items():
            for index in sorted(by_code):
                table.writerow([rail, labels[index], f"{by_code[index] / vdd * 1e15:.4f}"])


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def bench(cell, netlist, driver_path, folder, where):
    source, _ = parse_cell(cell)
    inputs, function = source.INPUTS, source.function
    subckt = read_subckt(netlist, cell)
    driver_lines = driver_text(driver_path)
    driver = read_subckt(driver_path, BUFFER)
    for name, found in ((cell, subckt), (BUFFER, driver)):
        for net in SENSE + TOP:
            if net not in found.nets:
                raise BenchError(f"{name} has no net {net}")
    codes = legal_codes(inputs)
    order = code_order(len(codes))

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / WAVES).unlink(missing_ok=True)
    text = deck(cell, subckt, driver, driver_lines, inputs, Path(netlist).resolve(), where, order)
    run(text, folder, "chain")
    waves = energy.load(folder / WAVES, ["time"] + probes(inputs, subckt, driver))
    vdd = where.vdd

    # The charge figures come before the cell's own check, so that they are
    # printed for a cell that is too slow for the chain.
    check_drivers(waves, inputs, order, vdd)
    charges = pin_charges(waves, inputs, order)
    pairs = pair_charges(charges, inputs, len(codes))
    print("\n".join(charge_figures(pairs, vdd)), flush=True)

    check_logic(waves, inputs, function, order, vdd, period=PERIOD)
    cycles = cycle_energies(waves, subckt, driver, inputs, function, order, vdd)
    write_tables(folder, inputs, order, cycles, charges, vdd)
    print("\n".join(energy_figures(cycles)), flush=True)
    return Result(vdd, pairs, cycles, order)


def charge_figures(pairs, vdd):
    lines = []
    for (true, complement), (totals, rises) in pairs.items():
        lines.append(f"pair {true}/{complement}: {totals[0] / vdd * 1e15:.4f} and "
                     f"{totals[1] / vdd * 1e15:.4f} fF over every code, {rises[0] / vdd * 1e15:.4f} "
                     f"and {rises[1] / vdd * 1e15:.4f} fF per rise")
    lines.append(f"input_charge_fF = {input_charge(pairs) / vdd * 1e15:.4f}")
    lines.append(f"input_charge_rise_fF = {rise_charge(pairs) / vdd * 1e15:.4f}")
    return lines


def energy_figures(cycles):
    own_window = [cycle.own.window for cycle in cycles]
    own_period = [cycle.own.period for cycle in cycles]
    total_window = [cycle.total.window for cycle in cycles]
    total_period = [cycle.total.period for cycle in cycles]
    deviation_window = spread(total_window, own_window)
    deviation_period = spread(total_period, own_period)
    own_deviation = max(deviation(own_window), deviation(own_period))
    return [
        f"cell_energy_fJ = {statistics.fmean(own_window) * 1e15:.3f}",
        f"cell_energy_period_fJ = {statistics.fmean(own_period) * 1e15:.3f}",
        f"total_energy_fJ = {statistics.fmean(total_window) * 1e15:.3f}",
        f"total_energy_period_fJ = {statistics.fmean(total_period) * 1e15:.3f}",
        f"cell_deviation_pct = {own_deviation * 100:.3f}",
        f"deviation_pct = {max(deviation_window, deviation_period) * 100:.3f}",
        f"deviation_window_pct = {deviation_window * 100:.3f}",
        f"deviation_period_pct = {deviation_period * 100:.3f}",
    ]


def figures(result):
    """Lines of the bench's output, figures as 'name = number'."""
    return charge_figures(result.pairs, result.vdd) + energy_figures(result.cycles)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zisabl.benches.chain",
                                     description=f"Energy and input charge of one cell driven by "
                                                 f"the schematic {BUFFER}.")
    parser.add_argument("cell", nargs="?", help="cell name such as zisabl_and2_1 (default: the "
                                                "only subcircuit of the netlist)")
    parser.add_argument("--corner", help="corner name from the limits file (default: SIGNOFF_CORNER)")
    parser.add_argument("--netlist", help="netlist holding the cell (default: SIGNOFF_NETLIST, "
                                          "else build/extracted/CELL.spice)")
    parser.add_argument("--driver", help=f"schematic of {BUFFER} "
                                         f"(default: build/schematic/{BUFFER}.spice)")
    parser.add_argument("--dir", help="run folder (default: SIGNOFF_DIR, "
                                      "else build/benches/chain/CELL/CORNER)")
    args = parser.parse_args(argv)

    try:
        where = bench_corner(args.corner)
        netlist = setting(args.netlist, "SIGNOFF_NETLIST")
        cell = args.cell
        if cell is None:
            if netlist is None:
                raise BenchError("give a cell or --netlist")
            cell = netlist_cell(netlist)
        if netlist is None:
            netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
        driver = args.driver or ROOT / "build" / "schematic" / f"{BUFFER}.spice"
        folder = setting(args.dir, "SIGNOFF_DIR", ROOT / "build" / "benches" / "chain" / cell / where.name)
        bench(cell, netlist, driver, folder, where)
    except (SpiceError, NetlistError) as error:
        print(f"zisabl.benches.chain: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
