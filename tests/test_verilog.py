# ============================================================================
# tests/test_verilog.py   Verilog models and their specify delays
# ============================================================================
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from zisabl.liberty import liberty_text, read_liberty
from zisabl.spice import Corner
from zisabl.verilog import VerilogError, main, middle, module_text, write_models

ROOT = Path(__file__).resolve().parent.parent
CORNER = Corner("tt_025C_1v80", "tt", 1.8, 25)
SPECIFY = re.compile(r"^\s*\((\w+) \+=> (\w+)\) = (?:\(([\d.]+), ([\d.]+)\)|([\d.]+));$", re.MULTILINE)


def _text(value):
    return str(getattr(value, "value", value)).strip('"')


def library_of(small_cell):
    cell, slews, loads = small_cell
    return parse_liberty(liberty_text("zisabl_tt_025C_1v80", CORNER, [cell], slews, loads, ["test"]))


def specify(text):
    found = {}
    for match in SPECIFY.finditer(text):
        rise = match.group(3) or match.group(5)
        found[(match.group(1), match.group(2))] = (float(rise), float(match.group(4)) if match.group(4) else None)
    return found


# ----------------------------------------------------------------------------
# Module text
# ----------------------------------------------------------------------------
def test_module_has_functions_with_the_clock(small_cell):
    text = module_text(library_of(small_cell).get_groups("cell")[0], ["banner line"])
    assert text.startswith("// banner line\n")
    assert "module zisabl_buf_1 (A, A_N, CLK, Y, Y_N);" in text
    assert "assign Y = CLK & A;" in text
    assert "assign Y_N = CLK & A_N;" in text


def test_every_arc_has_its_middle_delay(small_cell):
    text = module_text(library_of(small_cell).get_groups("cell")[0], [])
    delays = specify(text)
    # middle of 3 x 3 is row 1, column 1: base + 1 + 0.1
    assert delays == {("CLK", "Y"): (1.3, 1.25), ("A", "Y"): (1.4, None),
                      ("CLK", "Y_N"): (1.3, 1.25), ("A_N", "Y_N"): (1.4, None)}


def test_negated_function_maps_to_verilog_not(small_cell):
    cell, slews, loads = small_cell
    cell.outputs[1].function = "CLK & !A"
    text = module_text(library_of((cell, slews, loads)).get_groups("cell")[0], [])
    assert "assign Y_N = CLK & ~A;" in text


def test_unmapped_operator_and_missing_function_fail(small_cell):
    cell, slews, loads = small_cell
    cell.outputs[0].function = "CLK * A"
    with pytest.raises(VerilogError, match="operator"):
        module_text(library_of((cell, slews, loads)).get_groups("cell")[0], [])
    group = library_of(small_cell).get_groups("cell")[0]
    pin = [pin for pin in group.get_groups("pin") if _text(pin.args[0]) == "Y"][0]
    del pin["function"]
    with pytest.raises(VerilogError, match="no function"):
        module_text(group, [])


def test_timing_without_a_rise_table_fails(small_cell):
    group = library_of(small_cell).get_groups("cell")[0]
    pin = [pin for pin in group.get_groups("pin") if _text(pin.args[0]) == "Y"][0]
    timing = pin.get_groups("timing")[0]
    timing.groups = [table for table in timing.groups if table.group_name != "cell_rise"]
    with pytest.raises(VerilogError, match="0 cell_rise tables"):
        middle(timing, "cell_rise")


def test_library_without_cells_fails(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text('library ("empty") {\n  time_unit : "1ns";\n}\n')
    with pytest.raises(VerilogError, match="no cell"):
        write_models(path, tmp_path / "out", [])
    assert main(["--out", str(tmp_path / "out"), str(tmp_path / "missing.lib")]) == 2


# ----------------------------------------------------------------------------
# Committed views
# ----------------------------------------------------------------------------
def test_committed_models_have_a_delay_for_every_liberty_arc():
    library = read_liberty(ROOT / "lib" / "zisabl_tt_025C_1v80.lib")
    cells = library.get_groups("cell")
    assert cells
    for cell in cells:
        name = _text(cell.args[0])
        delays = specify((ROOT / "verilog" / f"{name}.v").read_text())
        arcs = set()
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                key = (_text(timing["related_pin"]), _text(pin.args[0]))
                arcs.add(key)
                assert delays[key][0] == pytest.approx(middle(timing, "cell_rise"), abs=5e-5)
        assert set(delays) == arcs, name


# ----------------------------------------------------------------------------
# Single-rail cell
# ----------------------------------------------------------------------------
def test_single_rail_buffer_has_rise_and_fall_delays():
    from zisabl.liberty import Arc, Cell, InputPin, OutputPin, Table

    slews, loads = [0.04, 0.1, 0.25], [0.002, 0.005, 0.015]

    def table(base):
        return Table(slews, loads, [[base + row + 0.1 * column for column in range(3)] for row in range(3)])

    arc = Arc("A", cell_rise=table(0.2), rise_transition=table(0.1),
              cell_fall=table(0.15), fall_transition=table(0.05))
    cell = Cell("zisabl_clkdrv_1", 6.256, [InputPin("A", 0.0019, 0.0019)],
                [OutputPin("Y", "A", [arc], [], 0.04)], {"A": 0.01, "!A": 0.01})
    library = parse_liberty(liberty_text("zisabl_tt_025C_1v80", CORNER, [cell], slews, loads, ["test"]))
    text = module_text(library.get_groups("cell")[0], [])
    assert "module zisabl_clkdrv_1 (A, Y);" in text
    assert "assign Y = A;" in text
    # rise and fall kept apart: middle of 3 x 3 is base + 1 + 0.1
    assert specify(text) == {("A", "Y"): (1.3, 1.25)}
