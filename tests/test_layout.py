# ============================================================================
# tests/test_layout.py   layout generator and build tests
# ============================================================================
import pytest

from zisabl import ROOT
from zisabl.build import main as build_main
from zisabl.config import Rules, load_spec
from zisabl.layout import build
from zisabl.lef import lef_text
from zisabl.sticks import parse

SPEC = load_spec()
RULES = Rules()
CELLS = ROOT / "zisabl" / "cells"
LIBRARY = [(function, drive) for function in ("buf", "and2", "xnor2", "mux2") for drive in (1, 2, 4)]


def built(function, drive):
    layout = build(parse(CELLS / f"{function}.stick"), SPEC, RULES, drive)
    layout.name = f"zisabl_{function}_{drive}"
    return layout


@pytest.fixture(scope="module", params=LIBRARY, ids=[f"{f}_{d}" for f, d in LIBRARY])
def layout(request):
    return built(*request.param)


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
    assert names["Y"].direction == names["Y_N"].direction == "OUTPUT"
    inputs = set(layout.ports) - {"Y", "Y_N", "VGND", "VNB", "VPB", "VPWR"}
    assert "CLK" in inputs and all(names[port].direction == "INPUT" for port in inputs)
    assert names["VPWR"].abutment and names["VPWR"].ports[0][0] == "met1"
    assert names["VPB"].ports[0][0] == "nwell" and names["VNB"].ports[0][0] == "pwell"


def test_clash_is_reported_and_the_cell_still_built(tmp_path):
    path = tmp_path / "bad.stick"
    path.write_text("cell bad\nports A VGND VNB VPB VPWR Y\noutputs Y\n"
                    "col c:Y@2 c:Y\ncol g:A@3 g:A@4\ncol c:VGND c:VPWR\n")
    layout = build(parse(path), SPEC, RULES)
    assert any("neighbouring tracks" in problem for problem in layout.problems)
    assert layout.shapes


def test_build_command_rejects_an_unknown_cell(tmp_path, capsys):
    assert build_main(["--out", str(tmp_path), "zisabl_nand9_1"]) == 2
    assert "zisabl_nand9_1" in capsys.readouterr().err
    assert build_main(["--out", str(tmp_path), "nokit_buf_1"]) == 2
    assert build_main(["--out", str(tmp_path), "zisabl_buf_3"]) == 2
    assert "drive of 1, 2 or 4" in capsys.readouterr().err


def test_build_command_builds_the_drives(tmp_path, capsys):
    assert build_main(["--out", str(tmp_path), "zisabl_buf_2", "zisabl_buf_4"]) == 0
    assert "warning" not in capsys.readouterr().out
    for cell in ("zisabl_buf_2", "zisabl_buf_4"):
        assert (tmp_path / "gds" / f"{cell}.gds").stat().st_size > 0
        assert f"MACRO {cell}" in (tmp_path / "lef" / f"{cell}.lef").read_text()


def test_abstract_equals_the_committed_lef(layout):
    assert lef_text(layout, SPEC) == (ROOT / "lef" / f"{layout.name}.lef").read_text()


@pytest.mark.parametrize("function", ["buf", "and2", "xnor2", "mux2"])
def test_drive_adds_fingers_at_the_cell_edge(function):
    widths = [built(function, drive).width for drive in (1, 2, 4)]
    assert widths[0] < widths[1] < widths[2]
    for drive in (1, 2, 4):
        layout = built(function, drive)
        left = [s for s in layout.shapes if s.layer == "poly" and s.net == "sy"
                and s.x1 < layout.centre_line]
        gates = {round(s.x0, 3) for s in left if s.y1 - s.y0 > 1.0}
        assert len(gates) == drive
        right = [s for s in layout.shapes if s.layer == "poly" and s.net == "sy_n"
                 and s.x0 > layout.centre_line and s.y1 - s.y0 > 1.0]
        mirrored = {round(2 * layout.centre_line - s.x1, 3) for s in right}
        assert gates <= mirrored


@pytest.mark.parametrize("function", ["buf", "and2", "xnor2", "mux2"])
def test_drains_join_on_met1_from_two_drains(function):
    track = SPEC.tracks[6 - 1]
    for drive in (1, 2, 4):
        layout = built(function, drive)
        for net in ("Y", "Y_N"):
            wires = [s for s in layout.shapes if s.layer == "met1" and s.net == net]
            contacts = [s for s in layout.shapes if s.layer == "licon" and s.net == net
                        and s.y0 < SPEC.n.contact_y < s.y1]
            assert len(contacts) == (drive + 1) // 2
            if drive < 4:
                assert wires == []
                continue
            wire = [s for s in wires if s.y0 < track < s.y1 and s.y1 - s.y0 < 0.2]
            assert len(wire) == 1
            assert all(wire[0].x0 - 1e-6 <= (c.x0 + c.x1) / 2 <= wire[0].x1 + 1e-6 for c in contacts)


def test_band_plan_meets_the_rules():
    from zisabl.layout import band_problems
    assert band_problems(SPEC, RULES) == []


@pytest.mark.parametrize("old, new, rule", [
    ("row_b_y     = 1.43", "row_b_y     = 1.425", "li.3 between gate rows"),
    ("diff        = [1.75, 2.48]", "diff        = [1.745, 2.48]", "licon.9 + psd.5a"),
    ("diff        = [1.75, 2.48]", "diff        = [1.75, 2.49]", "poly.2 to the row above"),
    ("hvtp        = [1.25, 2.72]", "hvtp        = [1.25, 2.655]", "hvtp.3 above"),
    ("hvtp        = [1.25, 2.72]", "hvtp        = [1.575, 2.72]", "hvtp.3 below"),
    ("hvtp        = [1.25, 2.72]", "hvtp        = [2.0, 2.375]", "hvtp.1"),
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


def _gates(layout, row):
    band = {"n": SPEC.n, "p": SPEC.p}[row].diff
    return [s for s in layout.on("poly") if s.y0 <= band[0] and s.y1 >= band[1]]


def test_implants_span_the_cell_as_the_kit_rows(layout):
    hvtp, = layout.on("hvtp")
    assert hvtp.rect == (0.0, 1.25, layout.width, 2.72)
    assert layout.on("lvtn") == []
    assert not [s for s in layout.shapes if s.layer in ("ngate", "pgate")]


def test_p_gates_are_enclosed_by_hvtp(layout):
    hvtp, = layout.on("hvtp")
    enclosure = min(min(gate.x0 - hvtp.x0, hvtp.x1 - gate.x1) for gate in _gates(layout, "p"))
    assert enclosure >= RULES["hvtp.3"] - 1e-9


def test_n_diffusion_is_clear_of_hvtp(layout):
    hvtp, = layout.on("hvtp")
    n_diff = [s for s in layout.on("diff") if s.y1 <= SPEC.nwell[0]]
    assert n_diff and all(s.y1 < hvtp.y0 for s in n_diff)


# ---------------------------------------------------------------------------
# Centre line
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("drive", [1, 2, 4])
def test_buf_centre_is_mirrored_about_the_always_on_gate(drive):
    layout = built("buf", drive)
    centre = layout.centre_line
    gates = [s for s in layout.shapes if s.layer == "poly" and s.net == "VPWR"]
    assert gates and all(abs((s.x0 + s.x1) / 2 - centre) < 1e-6 for s in gates)

    def spans(net):
        return sorted((round(s.x0, 3), round(s.x1, 3), s.y0, s.y1)
                      for s in layout.shapes if s.net == net and s.layer == "met1"
                      and s.y1 < SPEC.tracks[2])
    mirrored = sorted((round(2 * centre - x1, 3), round(2 * centre - x0, 3), y0, y1)
                      for x0, x1, y0, y1 in spans("dy"))
    assert len(mirrored) == len(spans("dy_n"))
    # one compaction step of the manufacturing grid is allowed
    for first, second in zip(mirrored, spans("dy_n")):
        assert max(abs(a - b) for a, b in zip(first, second)) <= 0.01 + 1e-9


def test_met2_hop_encloses_its_vias():
    layout = built("buf", 1)
    vias = [s for s in layout.shapes if s.layer == "via"]
    assert len(vias) == 2 and {s.net for s in vias} == {"sy_n"}
    for via in vias:
        assert abs((via.x1 - via.x0) - RULES["via.1a"]) < 1e-9
        for layer, rule in (("met1", "via.4a"), ("met2", "m2.4")):
            assert any(s.layer == layer and s.net == "sy_n"
                       and via.x0 - s.x0 >= RULES[rule] - 1e-9 and s.x1 - via.x1 >= RULES[rule] - 1e-9
                       and via.y0 - s.y0 >= RULES[rule] - 1e-9 and s.y1 - via.y1 >= RULES[rule] - 1e-9
                       for s in layout.shapes)
    assert "met2" in lef_text(layout, SPEC)


# ---------------------------------------------------------------------------
# Spans and the tail
# ---------------------------------------------------------------------------
SPAN_CELL = ("cell s\nports A A_N VGND VNB VPB VPWR Y Y_N\noutputs Y Y_N\nnets m\n"
             "pair A A_N\npair Y Y_N\n"
             "half\ncol c:Y c:Y\ncol g:A g:A\ncol c:VGND c:VPWR\n"
             "centre\ncol - -\n"
             "tail\n{span}col - -\ncol c:m@{track} -\ncol g:VGND -\ncol c:m@{track} -\n")


def span_layout(tmp_path, span, track=1):
    path = tmp_path / "span.stick"
    path.write_text(SPAN_CELL.format(span=span, track=track))
    return build(parse(path), SPEC, RULES)


def test_span_runs_the_wire_from_the_left_edge(tmp_path):
    plain = span_layout(tmp_path, "")
    spanned = span_layout(tmp_path, "span m 1\n")
    assert plain.problems == [] and spanned.problems == []
    y = SPEC.tracks[0]

    def wire(layout):
        found = [s for s in layout.shapes if s.layer == "met1" and s.net == "m" and s.y0 < y < s.y1
                 and s.x1 - s.x0 > 0.5]
        assert len(found) == 1
        return found[0]
    assert wire(plain).x0 > plain.centre_line
    assert wire(spanned).x0 == pytest.approx(RULES["m1.2"] / 2)
    assert wire(spanned).x1 == pytest.approx(wire(plain).x1)


def test_span_of_a_track_the_net_does_not_reach_is_reported(tmp_path):
    layout = span_layout(tmp_path, "span m 3\n")
    assert any("span of m on track 3" in problem for problem in layout.problems)


def test_span_that_meets_another_wire_is_reported(tmp_path):
    path = tmp_path / "clash.stick"
    text = SPAN_CELL.format(span="span m 3\n", track=3)
    text = text.replace("half\ncol c:Y c:Y\n", "half\ncol c:Y@3 c:Y\ncol g:A g:A\ncol c:VGND c:VPWR\n"
                        "col g:A g:A\ncol c:Y@3 c:Y\n")
    path.write_text(text)
    layout = build(parse(path), SPEC, RULES)
    assert any("met1 short between" in problem for problem in layout.problems)


# ---------------------------------------------------------------------------
# Folds in the tail
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("drive", [1, 2, 4])
def test_tail_fold_is_drawn_once_with_a_finger_per_drive(drive):
    layout = build(parse(ROOT / "tests" / "cases" / "stick_tail_fold.stick"), SPEC, RULES, drive)
    assert layout.problems == []
    gates = {round(s.x0, 3) for s in layout.on("poly") if s.net == "s" and s.y1 - s.y0 > 1.0}
    assert len(gates) == drive
    inputs = {round(s.x0, 3) for s in layout.on("poly") if s.net == "A" and s.y1 - s.y0 > 1.0}
    assert len(inputs) == 1
    assert max(gates) < layout.width and min(gates) > max(inputs)
    contacts = [s for s in layout.shapes if s.layer == "licon" and s.net == "Y"
                and s.y0 < SPEC.n.contact_y < s.y1]
    assert len(contacts) == (drive + 1) // 2
    track = SPEC.tracks[6 - 1]
    wires = [s for s in layout.shapes if s.layer == "met1" and s.net == "Y"
             and s.y0 < track < s.y1 and s.y1 - s.y0 < 0.2]
    assert len(wires) == (1 if drive == 4 else 0)
    if wires:
        assert all(wires[0].x0 - 1e-6 <= (c.x0 + c.x1) / 2 <= wires[0].x1 + 1e-6 for c in contacts)


def test_tail_fold_widens_the_cell():
    path = ROOT / "tests" / "cases" / "stick_tail_fold.stick"
    widths = [build(parse(path), SPEC, RULES, drive).width for drive in (1, 2, 4)]
    assert widths[0] < widths[1] < widths[2]
