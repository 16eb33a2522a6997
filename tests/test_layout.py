# ============================================================================
# tests/test_layout.py   layout generator and build tests
# ============================================================================
import pytest

from zisabl import ROOT
from zisabl.build import main as build_main
from zisabl.config import Rules, load_spec
from zisabl.layout import build
from zisabl.sticks import parse

SPEC = load_spec()
RULES = Rules()
CELLS = ROOT / "zisabl" / "cells"


@pytest.fixture(scope="module", params=["buf", "and2"])
def layout(request):
    return build(parse(CELLS / f"{request.param}.stick"), SPEC, RULES)


def test_no_problems(layout):
    assert layout.problems == []


def test_width_is_whole_sites(layout):
    sites = layout.width / SPEC.site_width
    assert abs(sites - round(sites)) < 1e-6
    assert layout.height == SPEC.height


def test_outputs_are_mirror_images(layout):
    def rects(net):
        return sorted((round(s.x0, 3), round(s.x1, 3), s.y0, s.y1)
                      for s in layout.shapes if s.net == net and s.layer in ("li1", "met1"))
    axis = 2 * layout.centre_line
    mirrored = sorted((round(axis - x1, 3), round(axis - x0, 3), y0, y1)
                      for x0, x1, y0, y1 in rects("Y"))
    assert rects("Y") and mirrored == rects("Y_N")


def test_pins(layout):
    names = {pin.name: pin for pin in layout.pins}
    assert set(names) == set(layout.ports)
    assert names["Y"].direction == "OUTPUT" and names["A"].direction == "INPUT"
    assert names["VPWR"].abutment and names["VPWR"].ports[0][0] == "met1"
    assert names["VPB"].ports[0][0] == "nwell" and names["VNB"].ports[0][0] == "pwell"


def test_clash_is_reported_and_the_cell_still_built(tmp_path):
    path = tmp_path / "bad.stick"
    path.write_text("cell bad\nports A VGND VNB VPB VPWR Y\noutputs Y\n"
                    "col c:Y@2 c:Y\ncol g:A@3 g:A@4\ncol c:VGND c:VPWR\n")
    layout = build(parse(path), SPEC, RULES)
    assert any("neighbouring tracks" in problem for problem in layout.problems)
    assert layout.shapes


def test_build_command_rejects_an_unknown_cell(capsys):
    assert build_main(["--out", "/tmp/zisabl-build-test", "zisabl_nand9_1"]) == 2
    assert "zisabl_nand9_1" in capsys.readouterr().err
    assert build_main(["--out", "/tmp/zisabl-build-test", "nokit_buf_1"]) == 2


def test_band_plan_meets_the_rules():
    from zisabl.layout import band_problems
    assert band_problems(SPEC, RULES) == []


@pytest.mark.parametrize("old, new, rule", [
    ("row_b_y     = 1.43", "row_b_y     = 1.425", "li.3 between gate rows"),
    ("diff        = [1.75, 2.48]", "diff        = [1.745, 2.48]", "licon.9 + psd.5a"),
    ("diff        = [1.75, 2.48]", "diff        = [1.75, 2.49]", "poly.2 to the row above"),
])
def test_band_plan_just_past_a_limit(edited_spec, old, new, rule):
    from zisabl.layout import band_problems
    found = band_problems(load_spec(edited_spec(old, new)), RULES)
    assert any(rule in text for text in found), found


def test_pins_cross_a_met2_column_and_a_met1_track(layout):
    for pin in layout.pins:
        if pin.use != "SIGNAL":
            continue
        li = [rect for layer, rect in pin.ports if layer == "li1"]
        on_column = any(abs((x - SPEC.first_column) / SPEC.column_pitch
                            - round((x - SPEC.first_column) / SPEC.column_pitch)) < 1e-6
                        and x0 <= x <= x1
                        for x0, y0, x1, y1 in li for x in ((x0 + x1) / 2,))
        on_track = any(y0 <= SPEC.first_track + k * SPEC.track_pitch <= y1
                       for x0, y0, x1, y1 in li for k in range(8))
        assert on_column and on_track, pin.name
