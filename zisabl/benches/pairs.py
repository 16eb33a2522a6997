# ============================================================================
# zisabl/benches/pairs.py   wiring capacitance of complementary net pairs
# ============================================================================
import sys
from collections import defaultdict
from dataclasses import dataclass

from zisabl import spice
from zisabl.benches.extracted import (BenchError, arguments, cell_source, netlist_path,
                                      output_folder, read)

FRAME_PAIRS = (("Y", "Y_N"), ("sy", "sy_n"), ("dy", "dy_n"))
LISTING = "pairs.txt"
RAMP = 1e-9


# Only the wiring capacitors (Cw lines) are summed. Junction and gate
# capacitance of the devices is not counted here.

@dataclass(frozen=True)
class Pair:
    true: str
    complement: str
    true_fF: float
    complement_fF: float
    rows: tuple             # (true-side neighbour, partner, true fF, complement fF)

    @property
    def difference_fF(self):
        return self.true_fF - self.complement_fF


def cell_pairs(cell):
    return tuple(cell_source(cell).INPUTS.items()) + FRAME_PAIRS


def by_neighbour(capacitors):
    table = defaultdict(lambda: defaultdict(float))
    for capacitor in capacitors:
        table[capacitor.first][capacitor.second] += capacitor.farads * 1e15
        table[capacitor.second][capacitor.first] += capacitor.farads * 1e15
    return table


def measure(netlist, pairs):
    if not netlist.capacitors:
        raise BenchError(f"{netlist.path}: no capacitors")
    table = by_neighbour(netlist.capacitors)
    partner = {}
    for true, complement in pairs:
        partner[true], partner[complement] = complement, true

    found = []
    for true, complement in pairs:
        for net in (true, complement):
            if net not in table:
                place = "is not in" if net not in netlist.nets else "has no capacitor in"
                raise BenchError(f"{netlist.path}: net {net} {place} {netlist.cell}")

        # the complement's neighbours are listed under their partners
        mapped = {partner.get(net, net): farads for net, farads in table[complement].items()}
        rows = []
        for neighbour in set(table[true]) | set(mapped):
            rows.append((neighbour, partner.get(neighbour, neighbour),
                         table[true].get(neighbour, 0.0), mapped.get(neighbour, 0.0)))
        rows.sort(key=lambda row: (-abs(row[2] - row[3]), row[0]))
        found.append(Pair(true, complement, sum(table[true].values()),
                          sum(table[complement].values()), tuple(rows)))
    return found


def worst(pairs):
    if not pairs:
        raise BenchError("no pairs to judge")
    return max(pairs, key=lambda pair: abs(pair.difference_fF))


def figures(pairs):
    values = {f"pair_{pair.true}_fF": pair.difference_fF for pair in pairs}
    values["worst_fF"] = abs(worst(pairs).difference_fF)
    return values


def listing(cell, pairs):
    lines = [f"{cell}: wiring capacitance of each pair by neighbour net, in fF",
             "The complement's neighbours are listed under their partners.", ""]
    for pair in pairs:
        lines.append(f"{pair.true} / {pair.complement}")
        lines.append(f"  {'neighbour':<18}{pair.true:>10}{pair.complement:>10}{'difference':>12}")
        for neighbour, other, true_fF, complement_fF in pair.rows:
            label = neighbour if neighbour == other else f"{neighbour} / {other}"
            lines.append(f"  {label:<18}{true_fF:10.4f}{complement_fF:10.4f}"
                         f"{true_fF - complement_fF:12.4f}")
        lines.append(f"  {'total':<18}{pair.true_fF:10.4f}{pair.complement_fF:10.4f}"
                     f"{pair.difference_fF:12.4f}")
        lines.append("")
    heaviest = worst(pairs)
    lines.append(f"worst: {heaviest.true} / {heaviest.complement}, "
                 f"{heaviest.difference_fF:.4f} fF")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Second method: charge drawn by a ramped net
# ----------------------------------------------------------------------------
def charge_deck(capacitors, net, vdd):
    nodes = {}

    def node(name):
        return nodes.setdefault(name, f"n{len(nodes) + 1}")

    lines = [f"* charge drawn by {net} ramped to {vdd:g} V, every other net at 0 V"]
    for capacitor in capacitors:
        lines.append(f"{capacitor.name} {node(capacitor.first)} {node(capacitor.second)} "
                     f"{capacitor.farads:.6e}")
    if net not in nodes:
        raise BenchError(f"net {net} has no capacitor")
    for name, label in nodes.items():
        if name == net:
            lines.append(f"vtest {label} 0 pwl(0 0 {RAMP:g} {vdd:g})")
        else:
            lines.append(f"vhold_{label} {label} 0 0")
    lines += [
        f".tran {RAMP / 100:g} {2 * RAMP:g}",
        f".meas tran charge integ i(vtest) from=0 to={RAMP:g}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def charged_fF(capacitors, net, vdd, folder):
    """Total capacitance of net from the charge that its source delivers."""
    text = spice.run(charge_deck(capacitors, net, vdd), folder, f"charge_{net}")
    charge = spice.figures(text).get("charge")
    if not isinstance(charge, float):
        raise BenchError(f"{folder}: no single charge measure for {net}")
    return -charge / vdd * 1e15


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = arguments("pairs", "wiring capacitance of each complementary pair of an extracted cell")
    parser.add_argument("--charge", action="store_true",
                        help="also find each pair net's total from an ngspice charge run")
    args = parser.parse_args(argv)
    try:
        netlist = read(netlist_path(args), args.cell)
        pairs = measure(netlist, cell_pairs(args.cell))
        folder = output_folder(args, "pairs")
        (folder / LISTING).write_text(listing(args.cell, pairs))
        for name, number in figures(pairs).items():
            print(f"{name} = {number:.6f}")
        if args.charge:
            corner = spice.corner(args.corner) if args.corner else spice.signoff_corner()
            for pair in pairs:
                for net, summed in ((pair.true, pair.true_fF), (pair.complement, pair.complement_fF)):
                    charged = charged_fF(netlist.capacitors, net, corner.vdd, folder)
                    print(f"net {net}: summed {summed:.5f} fF, charged {charged:.5f} fF")
    except (BenchError, spice.SpiceError) as error:
        print(f"pairs: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
