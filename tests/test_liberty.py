# ============================================================================
# tests/test_liberty.py   Liberty writer read back by liberty-parser
# ============================================================================
import pytest
from liberty.parser import parse_liberty

from zisabl.liberty import LibertyError, Table, liberty_text, read_liberty
from zisabl.spice import Corner

CORNER = Corner("tt_025C_1v80", "tt", 1.8, 25)


def _text(value):
    return str(getattr(value, "value", value)).strip('"')


def written(small_cell):
    cell, slews, loads = small_cell
    return liberty_text("zisabl_tt_025C_1v80", CORNER, [cell], slews, loads, ["Generated for a test."])


# ----------------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------------
def test_header_carries_units_thresholds_and_corner(small_cell):
    text = written(small_cell)
    assert text.startswith("/*\n * Generated for a test.\n */\n")
    library = parse_liberty(text)
    assert _text(library.args[0]) == "zisabl_tt_025C_1v80"
    assert _text(library["time_unit"]) == "1ns"
    assert _text(library["leakage_power_unit"]) == "1nW"
    assert _text(library["current_unit"]) == "1mA"
    assert _text(library["pulling_resistance_unit"]) == "1kohm"
    assert [_text(value) for value in library["capacitive_load_unit"]] == ["1", "pf"]
    for edge in ("rise", "fall"):
        assert float(library[f"input_threshold_pct_{edge}"]) == 50
        assert float(library[f"output_threshold_pct_{edge}"]) == 50
        assert float(library[f"slew_lower_threshold_pct_{edge}"]) == 20
        assert float(library[f"slew_upper_threshold_pct_{edge}"]) == 80
    assert float(library["nom_voltage"]) == 1.8
    assert float(library["nom_temperature"]) == 25
    conditions = library.get_group("operating_conditions")
    assert _text(conditions.args[0]) == "tt_025C_1v80"
    assert float(conditions["voltage"]) == 1.8
    assert _text(library["default_operating_conditions"]) == "tt_025C_1v80"
    templates = {_text(group.args[0]): group for group in library.get_groups("lu_table_template")}
    template = templates["delay_template"]
    assert _text(template["variable_1"]) == "input_net_transition"
    assert _text(template["variable_2"]) == "total_output_net_capacitance"


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------
def test_cell_pins_functions_and_area(small_cell):
    library = parse_liberty(written(small_cell))
    cell = library.get_groups("cell")[0]
    assert float(cell["area"]) == pytest.approx(26.2752)
    pins = {_text(pin.args[0]): pin for pin in cell.get_groups("pin")}
    assert list(pins) == ["A", "A_N", "CLK", "Y", "Y_N"]
    assert _text(pins["A"]["direction"]) == "input"
    assert float(pins["A"]["capacitance"]) == pytest.approx(0.0005)
    assert float(pins["A_N"]["capacitance"]) == pytest.approx(0.0007)
    assert float(pins["A_N"]["fall_capacitance"]) == pytest.approx(0.0007)
    assert _text(pins["CLK"]["clock"]) == "true"
    assert _text(pins["Y"]["function"]) == "CLK & A"
    assert _text(pins["Y_N"]["function"]) == "CLK & A_N"
    assert [_text(pin.args[0]) for pin in cell.get_groups("pg_pin")] == ["VPWR", "VGND", "VPB", "VNB"]


def test_leakage_states_and_their_mean(small_cell):
    cell = parse_liberty(written(small_cell)).get_groups("cell")[0]
    states = {_text(group["when"]): float(group["value"]) for group in cell.get_groups("leakage_power")}
    assert states == {"!CLK&A&!A_N": 0.6, "CLK&A&!A_N": 0.9}
    assert float(cell["cell_leakage_power"]) == pytest.approx(0.75)


def test_timing_groups_and_table_values(small_cell):
    cell = parse_liberty(written(small_cell)).get_groups("cell")[0]
    y = [pin for pin in cell.get_groups("pin") if _text(pin.args[0]) == "Y"][0]
    timings = {_text(group["related_pin"]): group for group in y.get_groups("timing")}
    assert list(timings) == ["CLK", "A"]
    for group in timings.values():
        assert _text(group["timing_sense"]) == "positive_unate"
        assert _text(group["timing_type"]) == "combinational"
    clock = timings["CLK"]
    assert sorted(table.group_name for table in clock.groups) == \
        ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    values = clock.get_group("cell_rise").get_array("values")
    assert values[0][0] == pytest.approx(0.2)
    assert values[2][1] == pytest.approx(2.3)
    assert list(clock.get_group("cell_rise").get_array("index_1")[0]) == [0.01, 0.1, 0.5]
    assert list(clock.get_group("cell_rise").get_array("index_2")[0]) == [0.001, 0.01, 0.05]
    assert [table.group_name for table in timings["A"].groups] == ["cell_rise", "rise_transition"]
    power = y.get_groups("internal_power")[0]
    assert _text(power["related_pin"]) == "CLK"
    assert power.get_group("fall_power").get_array("values")[1][0] == pytest.approx(1.02)


# ----------------------------------------------------------------------------
# Faults
# ----------------------------------------------------------------------------
def test_table_that_does_not_fit_its_grid_fails():
    with pytest.raises(LibertyError, match="does not fit"):
        Table([0.01, 0.1], [0.001, 0.01], [[1, 2], [3]])
    with pytest.raises(LibertyError, match="does not fit"):
        Table([0.01, 0.1], [0.001, 0.01], [[1, 2]])


def test_cell_without_leakage_fails(small_cell):
    cell, slews, loads = small_cell
    cell.leakage = {}
    with pytest.raises(LibertyError, match="no leakage"):
        liberty_text("zisabl_tt_025C_1v80", CORNER, [cell], slews, loads, ["x"])


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(LibertyError, match="No such file"):
        read_liberty(tmp_path / "none.lib")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text('library ("x") {\n  cell ("y") {\n    area : 1;\n')
    with pytest.raises(LibertyError):
        read_liberty(garbled)
