# ============================================================================
# tests/test_clkdrv.py   clock driver schematic and layout
# ============================================================================
import pytest

from zisabl import ROOT
from zisabl.build import frame
from zisabl.cells import clkdrv
from zisabl.config import Rules
from zisabl.layout import build
from zisabl.lef import lef_text
from zisabl.netlist import cell_spice, main
from zisabl.sticks import parse

from test_netlist import NFET, PFET, one_cell, subckts, widths

RULES = Rules()
DRIVES = (1, 2, 4)
SPEC, _ = frame("zisabl_clkdrv_1")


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
def test_two_inverters_with_the_second_folded(drive):
    name, ports, devices = one_cell(f"zisabl_clkdrv_{drive}")
    assert ports == "A VGND VNB VPB VPWR Y".split()
    assert widths(devices) == {
        (PFET, "A", ("VPWR", "mid")): 0.73,
        (NFET, "A", ("VGND", "mid")): 0.42,
        (PFET, "mid", ("VPWR", "Y")): round(drive * 0.73, 4),
        (NFET, "mid", ("VGND", "Y")): round(drive * 0.42, 4),
    }
    for device in devices:
        assert device["bulk"] == ("VNB" if device["model"] == NFET else "VPB")
        assert device["l"] == 0.15


@pytest.mark.parametrize("drive", DRIVES)
def test_drawn_on_the_hd_set_with_both_rows_at_the_drive(drive):
    spec, scales = frame(f"zisabl_clkdrv_{drive}")
    assert spec.devices == "hd" and spec.p.device == PFET
    assert scales["out"] == (drive, drive)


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


def test_output_stage_has_a_finger_per_drive(layout):
    drive = int(layout.name.rsplit("_", 1)[1])
    long_gates = [s for s in layout.on("poly") if s.y1 - s.y0 > 1.0]
    assert len({round(s.x0, 3) for s in long_gates if s.net == "mid"}) == drive
    assert len({round(s.x0, 3) for s in long_gates if s.net == "A"}) == 1


def test_pins_and_directions(layout):
    pins = {pin.name: pin for pin in layout.pins}
    assert set(pins) == set(clkdrv.PORTS)
    assert pins["A"].direction == "INPUT" and pins["Y"].direction == "OUTPUT"


def test_abstract_equals_the_committed_lef(layout):
    assert lef_text(layout, SPEC) == (ROOT / "lef" / f"{layout.name}.lef").read_text()
