# ============================================================================
# tests/test_layout.py   layout generator and build tests
# ============================================================================
from functools import cache

import pytest

from zisabl import ROOT
from zisabl.build import frame
from zisabl.build import main as build_main
from zisabl.config import Rules, load_spec
from zisabl.layout import band_problems, build, split_gate_problem
from zisabl.lef import lef_text
from zisabl.sticks import parse

SPEC = load_spec()
HD = load_spec(devices="hd")
RULES = Rules()
CELLS = ROOT / "zisabl" / "cells"
CASES = ROOT / "tests" / "cases"
DRIVES = (1, 2, 4)
LIBRARY = [(function, drive) for function in ("buf", "and2", "xnor2", "mux2") for drive in DRIVES]
SPECIFIED_CELLS = [cell for cell in LIBRARY if cell[0] in ("buf", "and2", "xnor2", "mux2")]
HD_CELLS = [("ao21", drive) for drive in (1, 2)]

# output inverter fingers (n row, p row) at each drive
OUTPUT_FINGERS = {
    "buf":   {1: (1, 2), 2: (2, 4), 4: (4, 8)},
    "and2":  {1: (1, 2), 2: (2, 4), 4: (4, 6)},
    "xnor2": {1: (1, 2), 2: (2, 4), 4: (4, 6)},
    "mux2":  {1: (1, 2), 2: (2, 4), 4: (4, 6)},
}


@cache
def built(function, drive):
    cell = f"zisabl_{function}_{drive}"
    spec, scales = frame(cell)
    layout = build(parse(CELLS / f"{function}.stick"), spec, RULES, drive, scales)
    layout.name = cell
    return layout


def spec_of(layout):
    return frame(layout.name)[0]


def on_grid(x, spec):
    steps = (x - spec.first_column) / spec.column_pitch
    return abs(steps - round(steps)) < 1e-6


def _gates(layout, row, net=None):
    """Poly that crosses a row's diffusion band, of one net or of any."""
    spec = spec_of(layout)
    band = {"n": spec.n, "p": spec.p}[row].diff
    return [s for s in layout.on("poly") if s.y0 <= band[0] and s.y1 >= band[1]
            and net in (None, s.net)]


@pytest.fixture(scope="module", params=LIBRARY, ids=[f"{f}_{d}" for f, d in LIBRARY])
def layout(request):
    return built(*request.param)


def test_no_problems(layout):
    assert layout.problems == []


def test_width_is_whole_sites(layout):
    spec = spec_of(layout)
    sites = layout.width / spec.site_width
    assert abs(sites - round(sites)) < 1e-6
    assert layout.height == spec.height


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
    assert lef_text(layout, spec_of(layout)) == (ROOT / "lef" / f"{layout.name}.lef").read_text()


def test_frame_of_a_cell():
    spec, scales = frame("zisabl_and2_4")
    assert spec.devices == "specified" and scales == {"out": (4, 6), "sense": (2, 2)}
    spec, scales = frame("zisabl_buf_2")
    assert spec.devices == "specified" and scales == {"out": (2, 4), "sense": (2, 2)}
    spec, scales = frame("zisabl_mux2_4")
    assert spec.devices == "specified" and scales == {"out": (4, 6), "sense": (2, 2)}
    spec, scales = frame("zisabl_xnor2_4")
    assert spec.devices == "specified" and scales == {"out": (4, 6), "sense": (2, 2)}
    spec, scales = frame("zisabl_ao21_2")
    assert spec.devices == "hd" and scales == {"out": (2, 2), "sense": (1, 1)}
    spec, scales = frame("zisabl_clkdrv_4")
    assert spec.devices == "specified" and scales == {"first": (2, 6), "out": (4, 12)}


# a tap at each side keeps every diffusion within 15 um of one (LU.2, LU.3)
TAP_REACH_WIDTH = 29.4


@pytest.mark.parametrize("function", ["and2", "xnor2", "mux2"])
def test_tail_cells_stay_within_reach_of_a_tap_at_each_side(function):
    assert built(function, 4).width <= TAP_REACH_WIDTH


@pytest.mark.parametrize("function", ["buf", "and2", "xnor2", "mux2"])
def test_drive_adds_fingers_at_the_cell_edge(function):
    widths = [built(function, drive).width for drive in DRIVES]
    assert widths[0] < widths[1] < widths[2]
    for drive in DRIVES:
        layout = built(function, drive)
        centre = layout.centre_line
        for row, fingers in zip(("n", "p"), OUTPUT_FINGERS[function][drive]):
            gates = {round(s.x0, 3) for s in _gates(layout, row, "sy") if s.x1 < centre}
            assert len(gates) == fingers, (drive, row)
            mirrored = {round(2 * centre - s.x1, 3) for s in _gates(layout, row, "sy_n")
                        if s.x0 > centre}
            assert gates <= mirrored


@pytest.mark.parametrize("function", ["buf", "and2", "xnor2", "mux2"])
def test_drains_join_on_met1_from_two_drains(function):
    for drive in DRIVES:
        layout = built(function, drive)
        spec = spec_of(layout)
        track = spec.tracks[6 - 1]
        drains = [(fingers + 1) // 2 for fingers in OUTPUT_FINGERS[function][drive]]
        for net in ("Y", "Y_N"):
            wires = [s for s in layout.shapes if s.layer == "met1" and s.net == net]
            contacts = []
            for band, count in zip((spec.n, spec.p), drains):
                row = [s for s in layout.shapes if s.layer == "licon" and s.net == net
                       and s.y0 < band.contact_y < s.y1]
                assert len(row) == count, (drive, net)
                contacts += row
            if max(drains) < 2:
                assert wires == []
                continue
            wire = [s for s in wires if s.y0 < track < s.y1 and s.y1 - s.y0 < 0.2]
            assert len(wire) == 1
            assert all(wire[0].x0 - 1e-6 <= (c.x0 + c.x1) / 2 <= wire[0].x1 + 1e-6 for c in contacts)


def test_pins_cross_a_met2_column_and_a_met1_track(layout):
    spec = spec_of(layout)
    for pin in layout.pins:
        if pin.use != "SIGNAL":
            continue
        li = [rect for layer, rect in pin.ports if layer == "li1"]
        on_column = any(on_grid((x0 + x1) / 2, spec) for x0, y0, x1, y1 in li)
        on_track = any(y0 <= spec.first_track + k * spec.track_pitch <= y1
                       for x0, y0, x1, y1 in li for k in range(8))
        assert on_column and on_track, pin.name


@pytest.mark.parametrize("drive", [2, 4])
def test_only_the_first_copy_of_a_pin_column_is_on_the_met2_grid(drive):
    layout = built("buf", drive)
    spec = spec_of(layout)

    # each list runs from the supply that the two folds share
    gates = sorted((s.x0 + s.x1) / 2 for s in _gates(layout, "n", "A"))
    drains = sorted(((s.x0 + s.x1) / 2 for s in layout.shapes if s.layer == "licon" and s.net == "Y"
                     and s.y0 < spec.p.contact_y < s.y1), reverse=True)
    for first, *later in (gates, drains):
        assert later and on_grid(first, spec)
        assert not all(on_grid(x, spec) for x in later)


# ---------------------------------------------------------------------------
# Band plan
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("devices", ["specified", "hd"])
def test_band_plan_meets_the_rules(devices):
    assert band_problems(load_spec(devices=devices), RULES) == []


@pytest.mark.parametrize("old, new, rule", [
    ("p_diff      = [1.75, 2.48]", "p_diff      = [1.745, 2.48]", "licon.9 + psd.5a"),
    ("p_diff      = [1.75, 2.48]", "p_diff      = [1.75, 2.49]", "poly.2 to the row above"),
    ("hvtp        = [1.25, 2.72]", "hvtp        = [1.25, 2.655]", "hvtp.3 above"),
    ("hvtp        = [1.25, 2.72]", "hvtp        = [1.575, 2.72]", "hvtp.3 below"),
    ("hvtp        = [1.25, 2.72]", "hvtp        = [2.0, 2.375]", "hvtp.1"),
])
def test_band_plan_just_past_a_limit(edited_spec, old, new, rule):
    found = band_problems(load_spec(edited_spec(old, new), devices="hd"), RULES)
    assert any(rule in text for text in found), found


@pytest.mark.parametrize("old, new, rule", [
    ("hvtp        = [2.34, 2.72]", "hvtp        = [2.335, 2.72]", "hvtp.4 is 0.175"),
    ("lvtn        = [0.19, 0.97]", "lvtn        = [0.19, 0.565]", "lvtn.1 is 0.375"),
    ("lvtn        = [0.19, 0.97]", "lvtn        = [0.185, 0.97]", "lvtn.2 to the row below is 0.370"),
    ("lvtn        = [0.19, 0.97]", "lvtn        = [0.195, 0.97]", "lvtn.4b below is 0.175"),
    ("lvtn        = [0.19, 0.97]", "lvtn        = [0.19, 0.965]", "lvtn.4b above is 0.175"),
    ("lvtn        = [0.19, 0.97]", "lvtn        = [0.19, 1.51]", "lvtn.3b is 0.230"),
    ("lvtn_edge   = 0.26", "lvtn_edge   = 0.185", "lvtn.2 to the side edges is 0.370"),
    ("npc         = [0.88, 1.62]", "npc         = [0.875, 1.62]", "npc.4 below is 0.085"),
    ("npc         = [0.88, 1.62]", "npc         = [0.88, 1.655]", "npc.4 above is 0.085"),
    ("row_a_y     = 1.065", "row_a_y     = 1.06", "licon.14 is 0.185"),
])
def test_band_plan_of_the_specified_set_just_past_a_limit(edited_spec, old, new, rule):
    found = band_problems(load_spec(edited_spec(old, new), devices="specified"), RULES)
    assert any(rule in text for text in found), found


# ---------------------------------------------------------------------------
# Split gates
# ---------------------------------------------------------------------------
def test_split_gate_rows_at_and_past_the_limit(edited_spec):
    assert split_gate_problem(HD, RULES, 7) is None
    closer = load_spec(edited_spec("row_b_y     = 1.43", "row_b_y     = 1.425"), devices="hd")
    assert split_gate_problem(closer, RULES, 7) == (
        "line 7: a different gate in each row needs the gate rows li.3 apart, and they are 0.165 apart")
    assert split_gate_problem(SPEC, RULES, 7) == (
        "line 7: a different gate in each row needs the gate rows poly.2 apart, and they are 0.085 apart")


def test_split_gate_column_is_reported_on_the_specified_set_only():
    stick = parse(CASES / "stick_split_gate.stick")
    specified = build(stick, SPEC, RULES)
    assert any(problem.startswith("line 13: a different gate in each row")
               for problem in specified.problems)
    assert build(stick, HD, RULES).problems == []


def test_shared_gate_column_is_not_a_split_gate():
    stick = parse(CASES / "stick_scaled_fold.stick")
    assert build(stick, SPEC, RULES, 1, {"out": (1, 1), "sense": (1, 1)}).problems == []


# ---------------------------------------------------------------------------
# Implants
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("function, drive", HD_CELLS)
def test_implants_span_the_cell_as_the_kit_rows(function, drive):
    layout = built(function, drive)
    hvtp, = layout.on("hvtp")
    assert hvtp.rect == (0.0, 1.25, layout.width, 2.72)
    assert layout.on("lvtn") == []
    assert not [s for s in layout.shapes if s.layer in ("ngate", "pgate")]


@pytest.mark.parametrize("function, drive", SPECIFIED_CELLS)
def test_implants_are_the_top_band_and_one_lvtn_island(function, drive):
    layout = built(function, drive)
    hvtp, = layout.on("hvtp")
    assert hvtp.rect == (0.0, 2.34, layout.width, 2.72)
    lvtn, = layout.on("lvtn")
    assert lvtn.rect == pytest.approx((0.26, 0.19, layout.width - 0.26, 0.97))
    assert not [s for s in layout.shapes if s.layer in ("ngate", "pgate")]


def test_lvtn_island_is_drawn_on_the_specified_set_only():
    stick = parse(CASES / "stick_scaled_fold.stick")
    scales = {"out": (1, 2), "sense": (1, 1)}
    specified = build(stick, SPEC, RULES, 1, scales)
    lvtn, = specified.on("lvtn")
    assert lvtn.rect == pytest.approx((0.26, 0.19, specified.width - 0.26, 0.97))
    assert build(stick, HD, RULES, 1, scales).on("lvtn") == []


@pytest.mark.parametrize("function, drive", HD_CELLS)
def test_p_gates_are_enclosed_by_hvtp(function, drive):
    layout = built(function, drive)
    hvtp, = layout.on("hvtp")
    enclosure = min(min(gate.x0 - hvtp.x0, hvtp.x1 - gate.x1) for gate in _gates(layout, "p"))
    assert enclosure >= RULES["hvtp.3"] - 1e-9


@pytest.mark.parametrize("function, drive", SPECIFIED_CELLS)
def test_p_gates_keep_clear_of_every_hvtp(function, drive):
    layout = built(function, drive)
    spec = spec_of(layout)
    hvtp, = layout.on("hvtp")
    assert hvtp.y0 - spec.p.diff[1] >= RULES["hvtp.4"] - 1e-9
    # a neighbour's hvtp reaches the side edges
    clearance = min(min(gate.x0, layout.width - gate.x1) for gate in _gates(layout, "p"))
    assert clearance >= RULES["hvtp.4"] - 1e-9


@pytest.mark.parametrize("function, drive", SPECIFIED_CELLS)
def test_n_gates_are_enclosed_by_the_lvtn_island(function, drive):
    layout = built(function, drive)
    spec = spec_of(layout)
    lvtn, = layout.on("lvtn")
    gates = _gates(layout, "n")
    assert gates
    enclosure = min(min(gate.x0 - lvtn.x0, lvtn.x1 - gate.x1) for gate in gates)
    assert enclosure >= RULES["lvtn.4b"] - 1e-9
    assert min(spec.n.diff[0] - lvtn.y0, lvtn.y1 - spec.n.diff[1]) >= RULES["lvtn.4b"] - 1e-9
    p_diff = [s for s in layout.on("diff") if s.y0 >= spec.nwell[0]]
    assert p_diff and min(s.y0 for s in p_diff) - lvtn.y1 >= RULES["lvtn.3b"] - 1e-9


def test_n_diffusion_is_clear_of_hvtp(layout):
    spec = spec_of(layout)
    hvtp, = layout.on("hvtp")
    n_diff = [s for s in layout.on("diff") if s.y1 <= spec.nwell[0]]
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
                      and s.y1 < spec_of(layout).tracks[2])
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
    assert "met2" in lef_text(layout, spec_of(layout))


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


# ---------------------------------------------------------------------------
# Twist in the tail
# ---------------------------------------------------------------------------
TAIL_TWIST_CELL = ("cell t\nports A VGND VNB VPB VPWR Y\noutputs Y\nnets m k\n"
                   "tail\ncol c:m@1 -\ncol g:A@5 -\ncol c:k@2 -\ncol - -\n"
                   "twist m k 1 2 met2\ncol - -\n"
                   "col c:k@1 -\ncol g:A@5 -\ncol c:m@2 -\ncol - -\n"
                   "col c:Y@6 -\ncol g:A@5 -\ncol c:VGND -\n")


def test_tail_twist_hands_each_track_to_the_other_net(tmp_path):
    path = tmp_path / "twist.stick"
    path.write_text(TAIL_TWIST_CELL)
    layout = build(parse(path), SPEC, RULES)
    assert layout.problems == []
    for track in (1, 2):
        y = SPEC.tracks[track - 1]
        wires = sorted((s.x0, s.net) for s in layout.shapes
                       if s.layer == "met1" and s.y0 < y < s.y1 and s.net in ("m", "k") and s.x1 - s.x0 > 0.3)
        assert [net for _, net in wires] == (["m", "k"] if track == 1 else ["k", "m"])



@pytest.mark.parametrize("drive", DRIVES)
def test_mux2_top_nodes_take_their_tracks_back_in_the_tail(drive):
    layout = built("mux2", drive)
    spec = spec_of(layout)
    contacts = {net: [s for s in layout.shapes if s.layer == "licon" and s.net == net
                      and s.y0 < spec.n.contact_y < s.y1] for net in ("dy", "dy_n")}
    assert len(contacts["dy"]) == len(contacts["dy_n"])
    # dy_n passes on met2 at the centre and again in the tail
    assert len([s for s in layout.shapes if s.layer == "via" and s.net == "dy_n"]) == 4
    for net, track in (("dy", 2), ("dy_n", 1)):
        y = spec.tracks[track - 1]
        wires = sorted((s.x0, s.x1) for s in layout.shapes if s.layer == "met1" and s.net == net
                       and s.y0 < y < s.y1 and s.x1 - s.x0 > 1.0)
        assert len(wires) == 2, net
        assert wires[0][0] < 0.1 and wires[0][1] < layout.centre_line + 0.5 < wires[1][0], net
