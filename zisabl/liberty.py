# ============================================================================
# zisabl/liberty.py   Liberty writer for characterised SABL cells
# ============================================================================
from dataclasses import dataclass, field

from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

DELAY_TEMPLATE = "delay_template"
POWER_TEMPLATE = "power_template"
INPUT_POWER_TEMPLATE = "input_power_template"
SUPPLIES = (("VPWR", "primary_power", "VPB"), ("VGND", "primary_ground", "VNB"),
            ("VPB", "nwell", None), ("VNB", "pwell", None))


class LibertyError(Exception):
    pass


# ----------------------------------------------------------------------------
# Characterised data
# ----------------------------------------------------------------------------
@dataclass
class Table:
    """Values by input transition (rows, ns) and output load (columns, pF)."""
    slews: list
    loads: list
    values: list

    def __post_init__(self):
        if len(self.values) != len(self.slews) or any(len(row) != len(self.loads) for row in self.values):
            raise LibertyError(f"table of {len(self.values)} rows does not fit "
                               f"{len(self.slews)} slews by {len(self.loads)} loads")

    def middle(self):
        return self.values[len(self.slews) // 2][len(self.loads) // 2]

    def span(self):
        flat = [value for row in self.values for value in row]
        return min(flat), max(flat)


@dataclass
class Arc:
    related: str
    sense: str = "positive_unate"
    kind: str = "combinational"
    cell_rise: Table = None
    rise_transition: Table = None
    cell_fall: Table = None
    fall_transition: Table = None

    def tables(self):
        return {name: table for name, table in (("cell_rise", self.cell_rise),
                                                ("rise_transition", self.rise_transition),
                                                ("cell_fall", self.cell_fall),
                                                ("fall_transition", self.fall_transition))
                if table is not None}


@dataclass
class Power:
    """Internal energy (pJ) of an output edge caused by the related pin."""
    related: str
    rise: Table
    fall: Table


@dataclass
class InputPin:
    name: str
    rise_capacitance: float
    fall_capacitance: float
    clock: bool = False
    rise_energy: list = None
    fall_energy: list = None

    @property
    def capacitance(self):
        return max(self.rise_capacitance, self.fall_capacitance)


@dataclass
class OutputPin:
    name: str
    function: str
    arcs: list = field(default_factory=list)
    power: list = field(default_factory=list)
    max_capacitance: float = None


@dataclass
class Cell:
    name: str
    area: float
    inputs: list
    outputs: list
    leakage: dict = field(default_factory=dict)

    @property
    def cell_leakage(self):
        if not self.leakage:
            raise LibertyError(f"{self.name}: no leakage state")
        return sum(self.leakage.values()) / len(self.leakage)


# ----------------------------------------------------------------------------
# Groups
# ----------------------------------------------------------------------------
def _quoted(value):
    return EscapedString(value)


def _number(value):
    return f"{value:.7g}"


def _list(values):
    return _quoted(", ".join(_number(value) for value in values))


def _rows(rows):
    return [_list(row) for row in rows]


def _group(name, args=(), attributes=(), groups=()):
    return Group(name, list(args),
                 [Attribute(key, value) for key, value in attributes],
                 list(groups))


def _table(kind, template, table):
    return _group(kind, [_quoted(template)], [
        ("index_1", [_list(table.slews)]),
        ("index_2", [_list(table.loads)]),
        ("values", _rows(table.values)),
    ])


def _templates(slews, loads):
    return [
        _group("lu_table_template", [_quoted(DELAY_TEMPLATE)], [
            ("variable_1", "input_net_transition"),
            ("variable_2", "total_output_net_capacitance"),
            ("index_1", [_list(slews)]),
            ("index_2", [_list(loads)]),
        ]),
        _group("power_lut_template", [_quoted(POWER_TEMPLATE)], [
            ("variable_1", "input_transition_time"),
            ("variable_2", "total_output_net_capacitance"),
            ("index_1", [_list(slews)]),
            ("index_2", [_list(loads)]),
        ]),
        _group("power_lut_template", [_quoted(INPUT_POWER_TEMPLATE)], [
            ("variable_1", "input_transition_time"),
            ("index_1", [_list(slews)]),
        ]),
    ]


def _supply_pins():
    pins = []
    for name, kind, bias in SUPPLIES:
        attributes = [("pg_type", kind), ("voltage_name", _quoted(name))]
        if bias:
            attributes.append(("related_bias_pin", _quoted(bias)))
        else:
            attributes.append(("physical_connection", "device_layer"))
        pins.append(_group("pg_pin", [_quoted(name)], attributes))
    return pins


def _input_group(pin, slews):
    attributes = [
        ("direction", "input"),
        ("clock", "true" if pin.clock else "false"),
        ("capacitance", _number(pin.capacitance)),
        ("rise_capacitance", _number(pin.rise_capacitance)),
        ("fall_capacitance", _number(pin.fall_capacitance)),
        ("max_transition", _number(max(slews))),
        ("related_power_pin", _quoted("VPWR")),
        ("related_ground_pin", _quoted("VGND")),
    ]
    groups = []
    if pin.rise_energy is not None and pin.fall_energy is not None:
        groups.append(_group("internal_power", [], [("related_pg_pin", _quoted("VPWR"))], [
            _group("rise_power", [_quoted(INPUT_POWER_TEMPLATE)], [
                ("index_1", [_list(slews)]), ("values", [_list(pin.rise_energy)])]),
            _group("fall_power", [_quoted(INPUT_POWER_TEMPLATE)], [
                ("index_1", [_list(slews)]), ("values", [_list(pin.fall_energy)])]),
        ]))
    return _group("pin", [_quoted(pin.name)], attributes, groups)


def _output_group(pin):
    attributes = [
        ("direction", "output"),
        ("function", _quoted(pin.function)),
    ]
    if pin.max_capacitance is not None:
        attributes.append(("max_capacitance", _number(pin.max_capacitance)))
    attributes += [
        ("related_power_pin", _quoted("VPWR")),
        ("related_ground_pin", _quoted("VGND")),
    ]
    groups = []
    for power in pin.power:
        groups.append(_group("internal_power", [], [
            ("related_pin", _quoted(power.related)),
            ("related_pg_pin", _quoted("VPWR")),
        ], [_table("rise_power", POWER_TEMPLATE, power.rise),
            _table("fall_power", POWER_TEMPLATE, power.fall)]))
    for arc in pin.arcs:
        groups.append(_group("timing", [], [
            ("related_pin", _quoted(arc.related)),
            ("timing_sense", arc.sense),
            ("timing_type", arc.kind),
        ], [_table(kind, DELAY_TEMPLATE, table) for kind, table in arc.tables().items()]))
    return _group("pin", [_quoted(pin.name)], attributes, groups)


def _cell_group(cell, slews):
    attributes = [
        ("area", _number(cell.area)),
        ("cell_leakage_power", _number(cell.cell_leakage)),
    ]
    groups = [_group("leakage_power", [], [("when", _quoted(when)), ("value", _number(value))])
              for when, value in cell.leakage.items()]
    groups += _supply_pins()
    groups += [_input_group(pin, slews) for pin in cell.inputs]
    groups += [_output_group(pin) for pin in cell.outputs]
    return _group("cell", [_quoted(cell.name)], attributes, groups)


def library_group(name, corner, cells, slews, loads):
    attributes = [
        ("technology", None),
        ("delay_model", "table_lookup"),
        ("time_unit", _quoted("1ns")),
        ("voltage_unit", _quoted("1V")),
        ("current_unit", _quoted("1mA")),
        ("pulling_resistance_unit", _quoted("1kohm")),
        ("leakage_power_unit", _quoted("1nW")),
        ("capacitive_load_unit", [1, "pf"]),
        ("nom_process", _number(1.0)),
        ("nom_voltage", _number(corner.vdd)),
        ("nom_temperature", _number(corner.temp)),
        ("default_operating_conditions", _quoted(corner.name)),
        ("input_threshold_pct_rise", _number(50)),
        ("input_threshold_pct_fall", _number(50)),
        ("output_threshold_pct_rise", _number(50)),
        ("output_threshold_pct_fall", _number(50)),
        ("slew_lower_threshold_pct_rise", _number(20)),
        ("slew_lower_threshold_pct_fall", _number(20)),
        ("slew_upper_threshold_pct_rise", _number(80)),
        ("slew_upper_threshold_pct_fall", _number(80)),
        ("slew_derate_from_library", _number(1.0)),
        ("default_max_transition", _number(max(slews))),
        ("default_input_pin_cap", _number(0)),
        ("default_output_pin_cap", _number(0)),
        ("default_inout_pin_cap", _number(0)),
        ("default_fanout_load", _number(1)),
        ("default_cell_leakage_power", _number(0)),
        ("default_leakage_power_density", _number(0)),
    ]
    # technology is a complex attribute in Liberty, written as technology (cmos)
    attributes[0] = ("technology", ["cmos"])
    groups = [_group("operating_conditions", [_quoted(corner.name)], [
        ("process", _number(1.0)),
        ("voltage", _number(corner.vdd)),
        ("temperature", _number(corner.temp)),
        ("tree_type", _quoted("balanced_tree")),
    ])]
    groups += _templates(slews, loads)
    library = _group("library", [_quoted(name)], attributes, groups)
    for supply, level in (("VPWR", corner.vdd), ("VPB", corner.vdd), ("VGND", 0.0), ("VNB", 0.0)):
        library.attributes.append(Attribute("voltage_map", [supply, _number(level)]))
    library.groups += [_cell_group(cell, slews) for cell in cells]
    return library


def liberty_text(name, corner, cells, slews, loads, banner):
    text = str(library_group(name, corner, cells, slews, loads)) + "\n"
    comment = "".join(f" * {line}\n" for line in banner)
    text = f"/*\n{comment} */\n{text}"

    # read back, so that a writer fault never reaches a file
    try:
        parse_liberty(text)
    except Exception as error:
        raise LibertyError(f"{name}: written Liberty does not parse: {error}") from None
    return text


def read_liberty(path):
    try:
        text = open(path).read()
    except OSError as error:
        raise LibertyError(f"{path}: {error.strerror}") from None
    try:
        return parse_liberty(text)
    except Exception as error:
        raise LibertyError(f"{path}: {error}") from None
