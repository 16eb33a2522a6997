# ============================================================================
# tests/conftest.py   shared test fixtures
# ============================================================================
import pytest

from zisabl.config import SPEC_PATH


@pytest.fixture
def edited_spec(tmp_path):
    """Write a copy of the specification with one piece of text replaced."""
    def edit(old, new):
        text = SPEC_PATH.read_text()
        assert old in text
        path = tmp_path / "zisabl.toml"
        path.write_text(text.replace(old, new))
        return path
    return edit


@pytest.fixture
def small_cell():
    """A two-output cell with one clock arc and one data arc on each output."""
    from zisabl.liberty import Arc, Cell, InputPin, OutputPin, Power, Table

    slews, loads = [0.01, 0.1, 0.5], [0.001, 0.01, 0.05]

    def table(base):
        return Table(slews, loads, [[base + row + column / 10 for column in range(3)] for row in range(3)])

    outputs = []
    for output, pin, function in (("Y", "A", "CLK & A"), ("Y_N", "A_N", "CLK & A_N")):
        arcs = [Arc("CLK", cell_rise=table(0.2), rise_transition=table(0.05),
                    cell_fall=table(0.15), fall_transition=table(0.04)),
                Arc(pin, cell_rise=table(0.3), rise_transition=table(0.06))]
        outputs.append(OutputPin(output, function, arcs, [Power("CLK", table(0.01), table(0.02))], 0.05))
    inputs = [InputPin("A", 0.0005, 0.0004, rise_energy=[1e-5] * 3, fall_energy=[-1e-5] * 3),
              InputPin("A_N", 0.0006, 0.0007, rise_energy=[1e-5] * 3, fall_energy=[-1e-5] * 3),
              InputPin("CLK", 0.005, 0.0052, clock=True)]
    leakage = {"!CLK&A&!A_N": 0.6, "CLK&A&!A_N": 0.9}
    return Cell("zisabl_buf_1", 26.2752, inputs, outputs, leakage), slews, loads
