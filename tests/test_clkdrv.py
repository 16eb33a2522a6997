# ============================================================================
# tests/test_clkdrv.py   clock driver schematic, layout and rating
# ============================================================================
import pytest
from liberty.parser import LibertyParserError, parse_liberty

from zisabl import ROOT
from zisabl.build import frame
from zisabl.cells import clkdrv
from zisabl.config import Rules
from zisabl.layout import build
from zisabl.lef import lef_text
from zisabl.netlist import cell_spice, main
from zisabl.sticks import parse

from test_netlist import LVT_NFET, PLAIN_PFET, one_cell, subckts, widths

RULES = Rules()
DRIVES = (1, 2, 4)
SPEC, _ = frame("zisabl_clkdrv_1")
TT_LIBERTY = ROOT / "lib" / "zisabl_tt_025C_1v80.lib"

# (n, p) fingers of the first and the output stage at each drive
STAGES = {1: ((1, 3), (1, 3)), 2: ((1, 3), (2, 6)), 4: ((2, 6), (4, 12))}


def built(drive):
    spec, scales = frame(f"zisabl_clkdrv_{drive}")
    layout = build(parse(ROOT / "zisabl" / "cells" / "clkdrv.stick"), spec, RULES, drive, scales)
    layout.name = f"zisabl_clkdrv_{drive}"
    return layout


@pytest.fixture(scope="module", params=DRIVES, ids=[f"x{drive}" for drive in DRIVES])
def layout(request):
    return built(request.param)


# ============================================================================
# Schematic
# ============================================================================

@pytest.mark.parametrize("drive", DRIVES)
def test_two_inverters_with_three_pfet_fingers_per_nfet_finger(drive):
    (first_n, first_p), (out_n, out_p) = STAGES[drive]
    name, ports, devices = one_cell(f"zisabl_clkdrv_{drive}")
    assert ports == "A VGND VNB VPB VPWR Y".split()
    assert widths(devices) == {
        (PLAIN_PFET, "A", ("VPWR", "mid")): round(first_p * 0.42, 4),
        (LVT_NFET, "A", ("VGND", "mid")): round(first_n * 0.42, 4),
        (PLAIN_PFET, "mid", ("VPWR", "Y")): round(out_p * 0.42, 4),
        (LVT_NFET, "mid", ("VGND", "Y")): round(out_n * 0.42, 4),
    }
    for device in devices:
        assert device["bulk"] == ("VNB" if device["model"] == LVT_NFET else "VPB")
        assert device["l"] == 0.15


@pytest.mark.parametrize("drive", DRIVES)
def test_drawn_on_the_specified_set_with_its_own_scales(drive):
    first, out = STAGES[drive]
    spec, scales = frame(f"zisabl_clkdrv_{drive}")
    assert spec.devices == "specified" and spec.n.device == LVT_NFET and spec.p.device == PLAIN_PFET
    assert scales == clkdrv.scales(drive) == {"first": first, "out": out}


@pytest.mark.parametrize("drive", [0, 3, 8])
def test_scales_of_another_drive_fail(drive):
    with pytest.raises(ValueError, match=rf"drive {drive} is not one of"):
        clkdrv.scales(drive)


def test_function_is_a_buffer():
    assert clkdrv.function(A=1) is True and clkdrv.function(A=0) is False


def test_cli_writes_clkdrv_beside_an_sabl_cell(tmp_path):
    assert main(["--out", str(tmp_path), "zisabl_clkdrv_2", "zisabl_buf_1"]) == 0
    assert [cell[0] for cell in subckts((tmp_path / "zisabl_clkdrv_2.spice").read_text())] \
        == ["zisabl_clkdrv_2"]
    assert (tmp_path / "zisabl_clkdrv_2.spice").read_text() == cell_spice("zisabl_clkdrv_2")


def test_generator_refuses_another_drive():
    with pytest.raises(ValueError, match="drive 3"):
        clkdrv.cell_module("zisabl_clkdrv_3", 3)


# ============================================================================
# Layout
# ============================================================================

def test_no_problems_and_whole_sites(layout):
    assert layout.problems == []
    sites = layout.width / SPEC.site_width
    assert abs(sites - round(sites)) < 1e-6


def test_each_row_has_a_finger_per_device(layout):
    drive = int(layout.name.rsplit("_", 1)[1])
    (first_n, first_p), (out_n, out_p) = STAGES[drive]

    def fingers(net, row):
        bottom, top = getattr(SPEC, row).diff
        return len({round(s.x0, 3) for s in layout.on("poly")
                    if s.net == net and s.y0 < bottom and s.y1 > top})

    assert (fingers("A", "n"), fingers("A", "p")) == (first_n, first_p)
    assert (fingers("mid", "n"), fingers("mid", "p")) == (out_n, out_p)


def test_pins_and_directions(layout):
    pins = {pin.name: pin for pin in layout.pins}
    assert set(pins) == set(clkdrv.PORTS)
    assert pins["A"].direction == "INPUT" and pins["Y"].direction == "OUTPUT"


def test_abstract_equals_the_committed_lef(layout):
    assert lef_text(layout, SPEC) == (ROOT / "lef" / f"{layout.name}.lef").read_text()


# ============================================================================
# Rating
# ============================================================================

def test_rated_load_per_drive():
    assert [clkdrv.rated_load(drive) for drive in DRIVES] == [20.0, 40.0, 80.0]
    with pytest.raises(ValueError, match="drive 3"):
        clkdrv.rated_load(3)


@pytest.mark.parametrize("load, drive", [
    (1.0, 1), (20.0, 1), (20.01, 2), (40.0, 2), (40.01, 4), (80.0, 4),
])
def test_least_drive_at_each_limit(load, drive):
    assert clkdrv.least_drive(load) == drive


def test_least_drive_of_a_load_over_x4_fails():
    with pytest.raises(ValueError, match="80.01 fF is over the rated load of clkdrv_4"):
        clkdrv.least_drive(80.01)


def test_leaf_load_sums_pins_and_wire():
    assert clkdrv.leaf_load([10.0, 8.5], 3.0) == pytest.approx(21.5)
    assert clkdrv.leaf_load((value for value in (8.5, 10.0)), 0.0) == pytest.approx(18.5)


@pytest.mark.parametrize("pins, wire", [([], 1.0), ([8.0, 0.0], 1.0), ([8.0, -1.0], 1.0), ([8.0], -0.1)])
def test_leaf_load_refuses_a_bad_input(pins, wire):
    with pytest.raises(ValueError):
        clkdrv.leaf_load(pins, wire)


def clk_pins(path):
    """CLK pin capacitance of each cell of a Liberty file, in fF."""
    found = {}
    for cell in parse_liberty(path.read_text()).get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        for pin in cell.get_groups("pin"):
            if str(pin.args[0]).strip('"') != "CLK":
                continue
            if pin["capacitance"] is None:
                raise ValueError(f"{name}: CLK has no capacitance")
            found[name] = pin["capacitance"] * 1e3
    return found


@pytest.mark.xfail(strict=True, raises=ValueError,
                   reason="the x4 slice leaf is 101.9 fF against the 80 fF of clkdrv_4 since the "
                          "DPDN precharge pfets load CLK (signoff/pending zisabl-plan:clock:x4_slice_leaf)")
def test_slice_leaf_of_x4_gates_fits_clkdrv_4():
    # The CKL leaf of one slice: mux2 twice, xnor2, and cswap and dr2sr,
    # which are not drawn yet and stand at the largest x4 pin of the others.
    # Hand check: 2 * 15.671 + 15.233 + 2 * 15.671 + 24 = 101.9 fF.
    pins = clk_pins(TT_LIBERTY)
    largest = max(pins[f"zisabl_{function}_4"] for function in ("and2", "xnor2", "mux2"))
    leaf = [pins["zisabl_mux2_4"], pins["zisabl_mux2_4"], pins["zisabl_xnor2_4"], largest, largest]
    assert len(leaf) == clkdrv.LEAF_PINS
    load = clkdrv.leaf_load(leaf, clkdrv.LEAF_WIRE)
    assert load == pytest.approx(101.9, abs=0.1)
    assert clkdrv.least_drive(load) == 4


def test_clk_pins_of_a_garbled_liberty_fail(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (zisabl_tt) { cell (zisabl_and2_4) { pin (CLK) { capacitance : ; } }\n")
    with pytest.raises(LibertyParserError):
        clk_pins(garbled)


def test_clk_pin_without_a_capacitance_fails(tmp_path):
    missing = tmp_path / "missing.lib"
    missing.write_text("library (zisabl_tt) { cell (zisabl_and2_4) { pin (CLK) { direction : input; } } }\n")
    with pytest.raises(ValueError, match="zisabl_and2_4: CLK has no capacitance"):
        clk_pins(missing)
