# ============================================================================
# zisabl/benches/pairs.py   capacitance of complementary net pairs
# ============================================================================
import os
import re
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from zisabl import spice
from zisabl.benches.extracted import (BenchError, arguments, cell_source, netlist_path,
                                      output_folder, read, value)

FRAME_PAIRS = (("Y", "Y_N"), ("sy", "sy_n"), ("dy", "dy_n"))
LISTING = "pairs.txt"

# In the evaluation that raises Y, sy falls and recharges in precharge while
# Y charges, so these are the nets that draw charge in each output code.
CODES = (("Y", ("sy", "Y")), ("Y_N", ("sy_n", "Y_N")))

EPSILON_0 = 8.8541878128e-12

KINDS = ("wiring", "junction", "overlap", "channel")
GEOMETRY = ("w", "l", "ad", "as", "pd", "ps")
MULTIPLIERS = ("m", "mult")
NO_CAPACITANCE = ("nrd", "nrs", "sa", "sb", "sd")

MODEL_PARAMETERS = ("cjd", "cjswd", "cjswgd", "cjs", "cjsws", "cjswgs", "tcj", "tcjsw", "tcjswg",
                    "tnom", "permod", "dwj", "dwc", "dlc", "xw", "xl", "cgso", "cgdo", "cgbo", "cf",
                    "toxe", "epsrox", "cgsl", "cgdl", "vfbsdoff", "llc", "lwc", "lwlc", "wlc",
                    "wwc", "wwlc")
UNHANDLED = ("vfbsdoff", "llc", "lwc", "lwlc", "wlc", "wwc", "wwlc")
DEVICE_OUTPUTS = ("w", "l", "cgg", "capbd", "capbs")

# Junction self-check: the probe device carries this diffusion (netlist units)
# and its zero-bias capbd and capbs must match the unit values to this ratio.
PROBE_LENGTH = {"drain": 1.0, "source": 0.5}
PROBE_TOLERANCE = 1e-3

STEP = 0.05
DELAY = 0.1e-9
RAMP = 1e-9
SETTLE = 1e-9


# ----------------------------------------------------------------------------
# Unit values of the device models
# ----------------------------------------------------------------------------
# Every device term is the largest small-signal value that it takes over a
# 0 to VDD swing: junctions at zero bias, gates in strong inversion (|Vgs| = VDD,
# Vds = 0, body at the source). Junctions come from the model's cj, cjsw and
# cjswg at the run's temperature. The gate is the overlap per width on each side
# (cgso + cgsl + cf, the LDD overlap fully on) plus the channel, which is the
# model's own intrinsic cgg at that bias. W L Cox would overstate the channel of
# the 0.15 um nfet_01v8 by about a fifth.

@dataclass(frozen=True)
class Units:
    model: str
    width: float                # netlist units
    length: float
    scale: float                # metres per netlist unit
    area: dict                  # F/m2 by end (drain, source)
    side: dict                  # F/m by end, sidewall away from the gate
    gate_side: dict             # F/m by end, sidewall under the gate edge
    junction_width: float       # m
    gate_in_perimeter: bool     # PD and PS include the gate edge (permod 1)
    overlap: dict               # F by gate neighbour (drain, source, body)
    channel: float              # F, intrinsic cgg in strong inversion
    cox: float                  # F/m2, listed only

    @property
    def gate(self):
        return self.channel + sum(self.overlap.values())

    @property
    def channel_area(self):
        return self.width * self.length * self.scale ** 2

    def junction(self, end, area, perimeter):
        """Zero-bias junction of one end in farads, from AD and PD in netlist units."""
        side = perimeter * self.scale
        if self.gate_in_perimeter:
            side = max(side - self.junction_width, 0.0)
        return (self.area[end] * area * self.scale ** 2 + self.side[end] * side
                + self.gate_side[end] * self.junction_width)


def geometry(device, where):
    """Width, length, diffusions and multiplier of a device line, in netlist units."""
    found = {}
    for name in GEOMETRY:
        text = device.parameter(name)
        if text is None:
            raise BenchError(f"{where}: {device.name} has no {name}")
        found[name] = _number(text, name, device, where)
    if found["w"] <= 0 or found["l"] <= 0:
        raise BenchError(f"{where}: {device.name} has no width or length")
    if min(found["ad"], found["as"], found["pd"], found["ps"]) < 0:
        raise BenchError(f"{where}: {device.name} has a negative diffusion")

    found["mult"] = 1.0
    for name, text in device.parameters:
        if name in GEOMETRY or name in NO_CAPACITANCE:
            continue
        if name in MULTIPLIERS:
            found["mult"] *= _number(text, name, device, where)
        elif name == "nf" and _number(text, name, device, where) == 1:
            continue
        else:
            raise BenchError(f"{where}: {device.name} has {name}={text}, which the bench cannot use")
    return found


def _number(text, name, device, where):
    try:
        return value(text)
    except ValueError:
        raise BenchError(f"{where}: {name}={text} of {device.name} is not a number") from None


def polarity(device, where):
    model = device.model.lower()
    if "__nfet_" in model:
        return "n"
    if "__pfet_" in model:
        return "p"
    raise BenchError(f"{where}: {device.name} has unknown device model {device.model}")


def units_deck(kinds, corner):
    lines = [f"* unit values of the device models at {corner.name}",
             spice.header(corner).rstrip(),
             f"vhigh high 0 {corner.vdd:g}"]
    for index, (model, width, length) in enumerate(kinds, start=1):
        area = {end: width * diffusion for end, diffusion in PROBE_LENGTH.items()}
        edge = {end: 2 * (width + diffusion) for end, diffusion in PROBE_LENGTH.items()}
        shape = (f"w={width:.10g} l={length:.10g} ad={area['drain']:.10g} "
                 f"as={area['source']:.10g} pd={edge['drain']:.10g} ps={edge['source']:.10g}")
        if kinds[(model, width, length)] == "n":
            lines.append(f"x{index} 0 high 0 0 {model} {shape}")
        else:
            lines.append(f"x{index} high 0 high high {model} {shape}")

    lines += [".control", "op"]
    for index, (model, _, _) in enumerate(kinds, start=1):
        inner = f"m.x{index}.m{model.lower()}"
        lines += [f"echo unit_model {index}",
                  f"showmod {inner} : {' '.join(MODEL_PARAMETERS)}",
                  f"echo unit_device {index}",
                  f"show {inner} : {' '.join(DEVICE_OUTPUTS)}",
                  f"echo unit_end {index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


PRINTED = re.compile(r"^\s*([a-z]\w*)\s+(\S+)\s*$")
MARKER = re.compile(r"^\s*unit_(model|device|end)\s+(\d+)\s*$")
TEMPERATURE = re.compile(r"analysis at TEMP\s*=\s*([-+\d.eE]+)")


def read_units_log(text, kinds):
    """Model parameters and device outputs of each probe device, by index."""
    blocks, current = {}, None
    for line in text.splitlines():
        marker = MARKER.match(line)
        if marker:
            part, index = marker.group(1), int(marker.group(2))
            current = None if part == "end" else blocks.setdefault(index, {}).setdefault(part, {})
            continue
        match = PRINTED.match(line) if current is not None else None
        if match and match.group(1) not in ("model", "device"):
            current[match.group(1)] = match.group(2)

    temperatures = TEMPERATURE.findall(text)
    if len(set(temperatures)) != 1:
        raise BenchError("the unit-value run printed no single analysis temperature")
    temperature = float(temperatures[0]) + 273.15

    found = {}
    for index, key in enumerate(kinds, start=1):
        model = key[0]
        block = blocks.get(index, {})
        numbers = {}
        for part, names in (("model", MODEL_PARAMETERS), ("device", DEVICE_OUTPUTS)):
            printed = block.get(part, {})
            for name in names:
                if name not in printed:
                    raise BenchError(f"{model}: the kit's model printed no {name}")
                try:
                    numbers[name] = float(printed[name])
                except ValueError:
                    raise BenchError(f"{model}: the kit's model has no parameter {name} "
                                     f"(printed '{printed[name]}')") from None
        found[key] = _units(key, numbers, temperature)
    return found


def _units(key, numbers, temperature):
    model, width, length = key
    for name in UNHANDLED:
        if numbers[name] != 0:
            raise BenchError(f"{model}: {name} = {numbers[name]:g}, which the bench does not model")
    if numbers["permod"] not in (0, 1):
        raise BenchError(f"{model}: permod = {numbers['permod']:g} is not 0 or 1")
    scale = numbers["w"] / width
    if abs(numbers["l"] / length / scale - 1) > 1e-6:
        raise BenchError(f"{model}: width and length are scaled differently")

    warm = temperature - numbers["tnom"]
    area = {"drain": numbers["cjd"], "source": numbers["cjs"]}
    side = {"drain": numbers["cjswd"], "source": numbers["cjsws"]}
    gate_side = {"drain": numbers["cjswgd"], "source": numbers["cjswgs"]}
    for table, coefficient in ((area, "tcj"), (side, "tcjsw"), (gate_side, "tcjswg")):
        for end in table:
            table[end] *= 1 + numbers[coefficient] * warm

    cv_width = width * scale + numbers["xw"] - 2 * numbers["dwc"]
    cv_length = length * scale + numbers["xl"] - 2 * numbers["dlc"]
    units = Units(
        model=model, width=width, length=length, scale=scale,
        area=area, side=side, gate_side=gate_side,
        junction_width=width * scale + numbers["xw"] - 2 * numbers["dwj"],
        gate_in_perimeter=numbers["permod"] == 1,
        overlap={"drain": (numbers["cgdo"] + numbers["cgdl"] + numbers["cf"]) * cv_width,
                 "source": (numbers["cgso"] + numbers["cgsl"] + numbers["cf"]) * cv_width,
                 "body": numbers["cgbo"] * cv_length},
        channel=numbers["cgg"],
        cox=numbers["epsrox"] * EPSILON_0 / numbers["toxe"])
    if units.channel <= 0:
        raise BenchError(f"{model}: channel capacitance {units.channel:g} F in inversion")

    # the model's own zero-bias junctions of the probe must match the unit values
    for end, output in (("drain", "capbd"), ("source", "capbs")):
        expected = units.junction(end, width * PROBE_LENGTH[end], 2 * (width + PROBE_LENGTH[end]))
        if abs(numbers[output] / expected - 1) > PROBE_TOLERANCE:
            raise BenchError(f"{model}: {output} {numbers[output]:.5g} F of the model against "
                             f"{expected:.5g} F from its unit values")
    return units


def unit_values(netlist, corner, folder):
    """Units of every (model, W, L) of the netlist from one ngspice run at corner."""
    kinds = {}
    where = str(netlist.path)
    for device in netlist.devices:
        shape = geometry(device, where)
        kinds[(device.model, shape["w"], shape["l"])] = polarity(device, where)
    if not kinds:
        raise BenchError(f"{netlist.path}: no devices")
    try:
        text = spice.run(units_deck(kinds, corner), folder, "units")
    except spice.SpiceError as error:
        log = Path(folder) / "units.log"
        lines = log.read_text(errors="replace").splitlines() if log.is_file() else []
        models = sorted({model for model, _, _ in kinds})
        absent = [model for model in models
                  if any("unknown subckt" in line and f" {model} " in line for line in lines)]
        if absent:
            raise BenchError(f"the kit's models at {corner.name} hold no {', '.join(absent)} "
                             f"(see {log})") from None
        raise BenchError(f"unit values of {', '.join(models)} at {corner.name}: {error}") from None
    return read_units_log(text, kinds)


# ----------------------------------------------------------------------------
# Terms and pairs
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Term:
    net: str
    kind: str
    neighbour: str      # the far net, empty for a gate channel
    fF: float


@dataclass(frozen=True)
class Row:
    kind: str
    neighbour: str
    partner: str
    true_fF: float
    complement_fF: float

    @property
    def difference_fF(self):
        return self.true_fF - self.complement_fF

    @property
    def label(self):
        net = self.neighbour if self.neighbour == self.partner else f"{self.neighbour} / {self.partner}"
        if self.kind == "wiring":
            return net
        if self.kind == "channel":
            return "gate channel"
        return f"{self.kind} ({net})"


@dataclass(frozen=True)
class Pair:
    true: str
    complement: str
    true_fF: float
    complement_fF: float
    rows: tuple

    @property
    def difference_fF(self):
        return self.true_fF - self.complement_fF


def cell_pairs(cell):
    return tuple(cell_source(cell).INPUTS.items()) + FRAME_PAIRS


def _between(first, second, kind, farads):
    if first == second or farads == 0:
        return []
    return [Term(first, kind, second, farads * 1e15), Term(second, kind, first, farads * 1e15)]


def device_terms(device, units, where):
    shape = geometry(device, where)
    polarity(device, where)
    found = units.get((device.model, shape["w"], shape["l"]))
    if found is None:
        raise BenchError(f"{where}: no unit values for {device.model} "
                         f"w={shape['w']:g} l={shape['l']:g}")
    mult = shape["mult"]

    terms = []
    for end, net, area, perimeter in (("drain", device.drain, shape["ad"], shape["pd"]),
                                      ("source", device.source, shape["as"], shape["ps"])):
        terms += _between(net, device.body, "junction", found.junction(end, area, perimeter) * mult)
        terms += _between(device.gate, net, "overlap", found.overlap[end] * mult)
    terms += _between(device.gate, device.body, "overlap", found.overlap["body"] * mult)
    terms.append(Term(device.gate, "channel", "", found.channel * mult * 1e15))
    return terms


def netlist_terms(netlist, units):
    if not netlist.capacitors:
        raise BenchError(f"{netlist.path}: no capacitors")
    if not netlist.devices:
        raise BenchError(f"{netlist.path}: no devices")
    terms = []
    for capacitor in netlist.capacitors:
        terms += _between(capacitor.first, capacitor.second, "wiring", capacitor.farads)
    for device in netlist.devices:
        terms += device_terms(device, units, str(netlist.path))
    return terms


def measure(netlist, pairs, units):
    table = defaultdict(lambda: defaultdict(float))
    for term in netlist_terms(netlist, units):
        table[term.net][(term.kind, term.neighbour)] += term.fF
    partner = {}
    for true, complement in pairs:
        partner[true], partner[complement] = complement, true

    found = []
    for true, complement in pairs:
        for net in (true, complement):
            if net not in table:
                place = "is not in" if net not in netlist.nets else "has no capacitance in"
                raise BenchError(f"{netlist.path}: net {net} {place} {netlist.cell}")

        # the complement's neighbours are listed under their partners
        mapped = {(kind, partner.get(net, net)): fF for (kind, net), fF in table[complement].items()}
        rows = []
        for kind, neighbour in set(table[true]) | set(mapped):
            rows.append(Row(kind, neighbour, partner.get(neighbour, neighbour),
                            table[true].get((kind, neighbour), 0.0),
                            mapped.get((kind, neighbour), 0.0)))
        rows.sort(key=lambda row: (-abs(row.difference_fF), KINDS.index(row.kind), row.neighbour))
        found.append(Pair(true, complement, sum(table[true].values()),
                          sum(table[complement].values()), tuple(rows)))
    return found


def worst(pairs):
    if not pairs:
        raise BenchError("no pairs to judge")
    return max(pairs, key=lambda pair: abs(pair.difference_fF))


def code_sums(pairs):
    """Signed sum of the differences of the nets that charge in each output code."""
    difference = {}
    for pair in pairs:
        difference[pair.true] = pair.difference_fF
        difference[pair.complement] = -pair.difference_fF
    sums = {}
    for code, nets in CODES:
        missing = [net for net in nets if net not in difference]
        if missing:
            raise BenchError(f"code {code}: no pair holds {', '.join(missing)}")
        sums[code] = sum(difference[net] for net in nets)
    return sums


def figures(pairs):
    values = {f"pair_{pair.true}_fF": pair.difference_fF for pair in pairs}
    values["worst_fF"] = abs(worst(pairs).difference_fF)
    sums = code_sums(pairs)
    for code, total in sums.items():
        values[f"sum_{code}_fF"] = total
    values["sum_worst_fF"] = max(abs(total) for total in sums.values())
    return values


# ----------------------------------------------------------------------------
# Listing
# ----------------------------------------------------------------------------
def listing(cell, corner, pairs, units):
    lines = [f"{cell} at {corner.name}: capacitance of each pair by neighbour net, in fF",
             "Junctions at zero bias, gates in strong inversion (|Vgs| = VDD, Vds = 0).",
             "The complement's neighbours are listed under their partners.", ""]

    lines.append("Unit values (junctions in fF/um2 and fF/um, overlap and gate in fF per device)")
    lines.append(f"  {'model':<30}{'W':>6}{'L':>6}{'cj':>8}{'cjsw':>8}{'cjswg':>8}"
                 f"{'overlap':>9}{'gate':>8}{'Cox':>7}{'channel':>9}")
    for key in sorted(units):
        found = units[key]
        lines.append(f"  {found.model:<30}{found.width:6.3g}{found.length:6.3g}"
                     f"{found.area['drain'] * 1e3:8.4f}{found.side['drain'] * 1e9:8.4f}"
                     f"{found.gate_side['drain'] * 1e9:8.4f}"
                     f"{found.overlap['drain'] * 1e15:9.4f}{found.gate * 1e15:8.4f}"
                     f"{found.cox * 1e3:7.3f}{found.channel / found.channel_area * 1e3:9.3f}")
    lines.append("  (overlap is one side; Cox and channel in fF/um2)")
    lines.append("")

    for pair in pairs:
        lines.append(f"{pair.true} / {pair.complement}")
        lines.append(f"  {'neighbour':<26}{pair.true:>10}{pair.complement:>10}{'difference':>12}")
        for row in pair.rows:
            lines.append(f"  {row.label:<26}{row.true_fF:10.4f}{row.complement_fF:10.4f}"
                         f"{row.difference_fF:12.4f}")
        lines.append(f"  {'total':<26}{pair.true_fF:10.4f}{pair.complement_fF:10.4f}"
                     f"{pair.difference_fF:12.4f}")
        lines.append("")

    heaviest = worst(pairs)
    lines.append(f"worst: {heaviest.true} / {heaviest.complement}, {heaviest.difference_fF:.4f} fF")
    for code, total in code_sums(pairs).items():
        nets = " + ".join(f"({net} - {partner})" for net, partner in _charging(code, pairs))
        lines.append(f"code {code}: {nets} = {total:.4f} fF")
    return "\n".join(lines) + "\n"


def _charging(code, pairs):
    partner = {}
    for pair in pairs:
        partner[pair.true], partner[pair.complement] = pair.complement, pair.true
    nets = dict(CODES)[code]
    return [(net, partner[net]) for net in nets]


# ----------------------------------------------------------------------------
# Second method: charge drawn by nets stepped about a bias
# ----------------------------------------------------------------------------
def charge_bias(netlist, net, vdd):
    """The bias at which the bench's terms of net hold, or None where none does."""
    ends = [device for device in netlist.devices if net in (device.drain, device.source)]
    gates = [device for device in netlist.devices if device.gate == net]
    if ends and not gates:
        return 0.0
    if gates and not ends and all(device.is_nfet for device in gates):
        return vdd
    return None


def charge_deck(netlist, nets, bias, corner):
    nodes = {}

    def node(name):
        return nodes.setdefault(name, f"n{len(nodes) + 1}")

    low, high = bias - STEP / 2, bias + STEP / 2
    lines = [f"* charge drawn by {', '.join(nets)} stepped in turn from {low:g} V to {high:g} V, "
             f"the other nets held",
             spice.header(corner).rstrip()]
    for index, device in enumerate(netlist.devices):
        terminals = " ".join(node(name) for name in (device.drain, device.gate, device.source,
                                                     device.body))
        parameters = " ".join(f"{name}={text}" for name, text in device.parameters)
        lines.append(f"x{index} {terminals} {device.model} {parameters}")
    for index, capacitor in enumerate(netlist.capacitors):
        lines.append(f"c{index} {node(capacitor.first)} {node(capacitor.second)} "
                     f"{capacitor.farads:.6e}")
    for net in nets:
        if net not in nodes:
            raise BenchError(f"{netlist.path}: net {net} is not in {netlist.cell}")

    # each net has its own window, and the others sit at their bias through it
    window = DELAY + RAMP + SETTLE
    measures = []
    for name, label in nodes.items():
        if name not in nets:
            lines.append(f"vhold_{label} {label} 0 0")
            continue
        index = nets.index(name)
        start = index * window + DELAY
        lines.append(f"vtest{index} {label} 0 pwl(0 {low:g} {start:g} {low:g} "
                     f"{start + RAMP:g} {high:g})")
        measures.append(f".meas tran charge{index} integ i(vtest{index}) "
                        f"from={index * window:g} to={(index + 1) * window:g}")
    lines += [".options chgtol=1e-20", f".tran {RAMP / 200:g} {len(nets) * window:g}"]
    lines += measures + [".end"]
    return "\n".join(lines) + "\n"


def charged_fF(netlist, nets, bias, corner, folder, name="charge"):
    """Capacitance of each net from the charge that its source delivers in its step."""
    nets = list(nets)
    text = spice.run(charge_deck(netlist, nets, bias, corner), folder, name)
    printed = spice.figures(text)
    found = {}
    for index, net in enumerate(nets):
        charge = printed.get(f"charge{index}")
        if not isinstance(charge, float):
            raise BenchError(f"{folder}: no single charge measure for {net}")
        found[net] = -charge / STEP * 1e15
    return found


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def pick_corner(name):
    """A corner of the limits file by name, or by process where one corner has it."""
    if name is None:
        try:
            return spice.signoff_corner()
        except spice.SpiceError as error:
            raise BenchError(f"{error}, or give --corner") from None
    every = spice.corners()
    matches = [corner for corner in every if corner.name == name]
    if not matches:
        matches = [corner for corner in every if corner.process == name]
    if len(matches) != 1:
        names = ", ".join(corner.name for corner in every)
        raise BenchError(f"no corner '{name}' (corners: {names})")
    if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_CORNER") != matches[0].name:
        raise BenchError(f"--corner {name} differs from SIGNOFF_CORNER, whose SIGNOFF_HEADER "
                         f"would be used")
    return matches[0]


def main(argv=None):
    parser = arguments("pairs", "capacitance of each complementary pair of an extracted cell, "
                                "device terminals included", cell_optional=True)
    parser.add_argument("--charge", action="store_true",
                        help="also step each pair net in ngspice and print its charged capacitance")
    args = parser.parse_args(argv)
    try:
        if args.cell is None:
            if args.netlist is None:
                raise BenchError("give the cell or --netlist")
            netlist = read(args.netlist)
            args.cell = netlist.cell
        else:
            netlist = read(netlist_path(args), args.cell)
        corner = pick_corner(args.corner)
        folder = output_folder(args, "pairs")
        units = unit_values(netlist, corner, folder)
        pairs = measure(netlist, cell_pairs(args.cell), units)
        (folder / LISTING).write_text(listing(args.cell, corner, pairs, units))
        for name, number in figures(pairs).items():
            print(f"{name} = {number:.6f}")

        if args.charge:
            totals = {}
            for pair in pairs:
                totals[pair.true], totals[pair.complement] = pair.true_fF, pair.complement_fF
            groups = defaultdict(list)
            for net in totals:
                groups[charge_bias(netlist, net, corner.vdd)].append(net)
            for net in groups.pop(None, []):
                print(f"net {net}: gate and junction terminals, no single bias to step about")
            for bias, nets in sorted(groups.items()):
                charged = charged_fF(netlist, nets, bias, corner, folder, f"charge_{bias:g}V")
                for net in nets:
                    print(f"net {net}: summed {totals[net]:.5f} fF, charged {charged[net]:.5f} fF "
                          f"about {bias:g} V")
    except (BenchError, spice.SpiceError) as error:
        print(f"pairs: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
