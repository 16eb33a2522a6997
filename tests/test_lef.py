# ============================================================================
# tests/test_lef.py   LEF abstract writer
# ============================================================================
import dataclasses
from pathlib import Path

import pytest

from zisabl.config import load_spec
from zisabl.geometry import CellLayout, Pin, Shape
from zisabl.lef import LefError, lef_text, write_lef

CASES = Path(__file__).parent / "cases"
SPEC = load_spec()

RAIL_VGND = (0.0, -0.24, 0.92, 0.24)
RAIL_VPWR = (0.0, 2.48, 0.92, 2.96)
PIN_A = (0.085, 0.765, 0.255, 1.615)
PIN_Y = (0.665, 0.255, 0.835, 2.465)
PIN_Y_MET1 = (0.6, 1.12, 0.9, 1.26)


def sample(**changes):
    pins = [
        Pin("Y", "OUTPUT", "SIGNAL",
            (("li1", PIN_Y), ("met1", PIN_Y_MET1), ("li1", (0.665, 1.0, 0.835, 1.5))),
            ("li1", 0.75, 1.36)),
        Pin("VPWR", "INOUT", "POWER", (("met1", RAIL_VPWR),), ("met1", 0.46, 2.72), abutment=True),
        Pin("A", "INPUT", "SIGNAL", (("li1", PIN_A),), ("li1", 0.17, 1.19)),
        Pin("VGND", "INOUT", "GROUND", (("met1", RAIL_VGND),), ("met1", 0.46, 0.0), abutment=True),
        Pin("VPB", "INOUT", "POWER", (("nwell", (-0.19, 1.305, 1.11, 2.91)),), ("nwell", 0.46, 2.0)),
        Pin("VNB", "INOUT", "GROUND", (("pwell", (0.0, 0.0, 0.92, 1.305)),), ("pwell", 0.46, 0.5)),
    ]
    shapes = [
        Shape("met1", *RAIL_VGND, net="VGND"),
        Shape("met1", *RAIL_VPWR, net="VPWR"),
        Shape("li1", 0.0, -0.085, 0.92, 0.085, net="VGND"),
        Shape("li1", 0.0, 2.635, 0.92, 2.805, net="VPWR"),
        Shape("li1", *PIN_A, net="A"),
        Shape("li1", *PIN_Y, net="Y"),
        Shape("met1", *PIN_Y_MET1, net="Y"),
        Shape("li1", 0.345, 0.255, 0.515, 2.465, net="n1"),
        Shape("met1", 0.12, 1.8, 0.8, 1.94, net="n1"),
        Shape("poly", 0.23, 0.2, 0.38, 2.5, net="A"),
        Shape("mcon", 0.665, 1.105, 0.835, 1.275, net="Y"),
    ]
    fields = {"name": "lef_sample", "width": 0.92, "height": 2.72,
              "ports": ["A", "Y", "VGND", "VNB", "VPB", "VPWR"],
              "pins": pins, "shapes": shapes}
    fields.update(changes)
    return CellLayout(**fields)


def section(text, start, end):
    lines = text.splitlines()
    first = lines.index(start)
    return lines[first:lines.index(end, first) + 1]


def rects_by_layer(lines):
    layers = {}
    layer = None
    for line in lines:
        words = line.split()
        if words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            layers.setdefault(layer, []).append(tuple(float(word) for word in words[1:5]))
    return layers


def port_layers(text, pin):
    return rects_by_layer(section(text, f"  PIN {pin}", f"  END {pin}"))


def obstructions(text):
    return rects_by_layer(section(text, "  OBS", "  END"))


def replace_pin(layout, name, **changes):
    pins = [dataclasses.replace(pin, **changes) if pin.name == name else pin for pin in layout.pins]
    return dataclasses.replace(layout, pins=pins)


# ============================================================================
# Text
# ============================================================================

def test_sample_text():
    assert lef_text(sample(), SPEC) == (CASES / "lef_sample.lef").read_text()


def test_write_lef_writes_the_text(tmp_path):
    path = write_lef(sample(), tmp_path / "lef" / "lef_sample.lef", SPEC)
    assert path.read_text() == lef_text(sample(), SPEC)


def test_negative_zero_prints_as_zero():
    layout = sample(shapes=[Shape("li1", -1e-9, 0.3, 0.2, 0.6, net="n1")])
    assert "      RECT 0.000 0.300 0.200 0.600 ;" in lef_text(layout, SPEC).splitlines()


# ============================================================================
# Pins
# ============================================================================

def test_pins_on_their_layer():
    text = lef_text(sample(), SPEC)
    assert port_layers(text, "A") == {"li1": [PIN_A]}
    assert port_layers(text, "Y") == {"li1": [PIN_Y], "met1": [PIN_Y_MET1]}
    assert port_layers(text, "VGND") == {"met1": [RAIL_VGND]}
    assert port_layers(text, "VPWR") == {"met1": [RAIL_VPWR]}
    assert list(port_layers(text, "VPB")) == ["nwell"]
    assert list(port_layers(text, "VNB")) == ["pwell"]


def test_rail_pins_abut():
    text = lef_text(sample(), SPEC)
    for pin in ("VGND", "VPWR"):
        assert "    SHAPE ABUTMENT ;" in section(text, f"  PIN {pin}", f"  END {pin}")
    for pin in ("A", "Y", "VPB", "VNB"):
        assert "    SHAPE ABUTMENT ;" not in section(text, f"  PIN {pin}", f"  END {pin}")


def test_pin_without_ports_fails():
    with pytest.raises(LefError, match="pin A has no ports"):
        lef_text(replace_pin(sample(), "A", ports=()), SPEC)


def test_pin_port_on_unknown_layer_fails():
    with pytest.raises(LefError, match="pin A has a port on layer 'diff'"):
        lef_text(replace_pin(sample(), "A", ports=(("diff", PIN_A),)), SPEC)


def test_pin_listed_twice_fails():
    layout = sample()
    layout.pins.append(layout.pins[2])
    with pytest.raises(LefError, match="pin A is listed twice"):
        lef_text(layout, SPEC)


def test_bad_direction_and_use_fail():
    with pytest.raises(LefError, match="direction 'IN'"):
        lef_text(replace_pin(sample(), "A", direction="IN"), SPEC)
    with pytest.raises(LefError, match="use 'CLOCKED'"):
        lef_text(replace_pin(sample(), "A", use="CLOCKED"), SPEC)


def test_only_contained_rectangles_are_dropped():
    inner = (0.085, 0.9, 0.255, 1.2)
    overlap = (0.085, 1.5, 0.4, 1.7)
    for ports in [(("li1", inner), ("li1", PIN_A), ("li1", PIN_A), ("li1", overlap)),
                  (("li1", PIN_A), ("li1", overlap), ("li1", PIN_A), ("li1", inner))]:
        text = lef_text(replace_pin(sample(), "A", ports=ports), SPEC)
        assert port_layers(text, "A") == {"li1": [PIN_A, overlap]}


# ============================================================================
# Obstructions
# ============================================================================

def test_signal_net_that_is_not_a_pin_goes_to_obs():
    blocked = obstructions(lef_text(sample(), SPEC))
    assert (0.345, 0.255, 0.515, 2.465) in blocked["li1"]
    assert blocked["met1"] == [(0.12, 1.8, 0.8, 1.94)]


def test_shapes_under_pins_stay_out_of_obs():
    blocked = obstructions(lef_text(sample(), SPEC))
    assert PIN_A not in blocked["li1"] and PIN_Y not in blocked["li1"]
    assert RAIL_VGND not in blocked["met1"] and RAIL_VPWR not in blocked["met1"]
    assert set(blocked) == {"li1", "met1"}


def test_pin_net_outside_its_port_goes_to_obs():
    stub = (0.665, 2.3, 0.9, 2.465)
    layout = sample()
    layout.shapes.append(Shape("li1", *stub, net="Y"))
    assert stub in obstructions(lef_text(layout, SPEC))["li1"]


def test_pin_on_another_layer_does_not_cover_a_shape():
    layout = sample()
    layout.shapes.append(Shape("met1", *PIN_A, net="A"))
    assert PIN_A in obstructions(lef_text(layout, SPEC))["met1"]


def test_obs_drops_only_contained_rectangles():
    outer = (0.1, 0.3, 0.5, 0.6)
    shapes = [Shape("li1", 0.2, 0.4, 0.3, 0.5, net="n1"), Shape("li1", *outer, net="n1"),
              Shape("li1", *outer, net="n2"), Shape("li1", 0.4, 0.5, 0.7, 0.7, net="n2")]
    blocked = obstructions(lef_text(sample(shapes=shapes), SPEC))
    assert blocked == {"li1": [outer, (0.4, 0.5, 0.7, 0.7)]}


def test_shape_on_unknown_layer_fails():
    layout = sample()
    layout.shapes.append(Shape("met7", 0.1, 0.1, 0.3, 0.3, net="n1"))
    with pytest.raises(LefError, match="unknown layer 'met7'"):
        lef_text(layout, SPEC)


def test_empty_rectangle_fails():
    layout = sample(shapes=[Shape("li1", 0.3, 0.3, 0.3, 0.6, net="n1")])
    with pytest.raises(LefError, match="empty rectangle"):
        lef_text(layout, SPEC)


def test_off_grid_coordinate_fails():
    layout = sample(shapes=[Shape("met1", 0.1, 0.3, 0.2025, 0.6, net="n1")])
    with pytest.raises(LefError, match="off the 0.005 um grid at 0.2025"):
        lef_text(layout, SPEC)


# ============================================================================
# Cell size
# ============================================================================

def test_cell_size():
    text = lef_text(sample(), SPEC)
    assert "  SIZE 0.920 BY 2.720 ;" in text.splitlines()
    assert "  SITE unithd ;" in text.splitlines()
    wide = lef_text(sample(width=1.38), SPEC)
    assert "  SIZE 1.380 BY 2.720 ;" in wide.splitlines()


@pytest.mark.parametrize("width", [0.925, 0.915, 0.0])
def test_width_off_the_site_fails(width):
    with pytest.raises(LefError, match="not a whole number of unithd sites"):
        lef_text(sample(width=width), SPEC)


@pytest.mark.parametrize("height", [2.725, 2.715])
def test_height_off_the_row_fails(height):
    with pytest.raises(LefError, match="not the row height"):
        lef_text(sample(height=height), SPEC)
