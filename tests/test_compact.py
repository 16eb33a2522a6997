# ============================================================================
# tests/test_compact.py   compactor tests
# ============================================================================
import math

import pytest

from zisabl.compact import (SPACING, CompactError, Element, Rect, edge_margins, least_offset, place,
                            pull_right, spacing_table, violations)
from zisabl.config import RULES_PATH, ConfigError, Rules, load_spec

RULES = Rules()
TABLE = spacing_table(RULES)
GRID = 0.005


def box(layer, y0=0.0, y1=0.5, width=0.2, row=None):
    return Rect(layer, -width / 2, y0, width / 2, y1, None, row)


def element(*rects, strips=None, name="e"):
    return Element(list(rects), strips or {}, name)


@pytest.mark.parametrize("pair", sorted(SPACING))
def test_each_spacing_at_its_limit_and_just_under(pair):
    first, second = pair
    space = RULES[SPACING[pair]]
    a, b = element(box(first), name="a"), element(box(second), name="b")
    positions = place([a, b], TABLE, {}, GRID)
    gap = positions[1] - positions[0] - 0.2
    assert math.isclose(gap, math.ceil(round(space / GRID, 6)) * GRID, abs_tol=1e-9)
    assert violations([a, b], positions, TABLE) == []
    under = [positions[0], positions[1] - GRID]
    assert violations([a, b], under, TABLE) != []


def test_offset_rectangles_use_the_corner_distance():
    a = element(box("li1", 0.0, 0.5), name="a")
    b = element(box("li1", 0.6, 1.0), name="b")
    positions = place([a, b], TABLE, {}, GRID)
    reach = math.sqrt(0.17 ** 2 - 0.1 ** 2)
    assert positions[1] - positions[0] - 0.2 == pytest.approx(math.ceil(reach / GRID) * GRID)


def test_far_in_y_does_not_constrain():
    a = element(box("li1", 0.0, 0.5), name="a")
    b = element(box("li1", 0.67, 1.0), name="b")
    positions = place([a, b], TABLE, {}, GRID)
    assert positions[1] == positions[0]


@pytest.mark.parametrize("order", [("met1", "li1"), ("li1", "met1")])
def test_greatest_constraint_wins_in_either_order(order):
    first = element(box(order[0]), name="first")
    second = element(box(order[1]), name="second")
    third = element(box("met1"), box("li1"), name="third")
    positions = place([first, second, third], TABLE, {}, GRID)
    needed = max(positions[0] + 0.2 + 0.14, positions[1] + 0.2 + 0.17)
    assert positions[2] == pytest.approx(needed)


def test_diffusion_strip_may_touch_but_a_break_may_not():
    contact = lambda: element(box("diff", row="n"), strips={"n": True})
    gate = element(box("diff", row="n", width=0.15), box("poly", -0.13, 0.63, width=0.15),
                   strips={"n": True}, name="gate")
    joined = place([contact(), gate], TABLE, {}, GRID)
    assert joined[1] - joined[0] < 0.2
    empty = element(strips={"n": False}, name="break")
    apart = place([contact(), empty, contact()], TABLE, {}, GRID)
    assert apart[2] - apart[0] - 0.2 == pytest.approx(0.27)


def test_edge_margins_are_half_the_spacing():
    margins = edge_margins(RULES, GRID)
    assert margins["diff"] == pytest.approx(0.135)
    assert margins["li1"] == pytest.approx(0.085)
    positions = place([element(box("diff"))], TABLE, margins, GRID)
    assert positions[0] - 0.1 == pytest.approx(0.135)


def test_only_p_gates_have_an_edge_margin():
    margins = edge_margins(RULES, GRID)
    assert margins["pgate"] == pytest.approx(0.18)
    assert "ngate" not in margins


def test_n_gates_keep_the_island_margin_on_an_lvt_set_only():
    assert "ngate" not in edge_margins(RULES, GRID, load_spec(devices="hd"))
    margins = edge_margins(RULES, GRID, load_spec(devices="specified"))
    assert margins["ngate"] == pytest.approx(0.26 + 0.18)
    assert margins["pgate"] == pytest.approx(0.18)


def test_n_gate_just_inside_the_island_margin_is_reported():
    margins = edge_margins(RULES, GRID, load_spec(devices="specified"))
    gate = element(box("ngate", width=0.15, row="n"), name="gate")
    assert violations([gate], [0.515], TABLE, margins) == []
    found = violations([gate], [0.515 - GRID], TABLE, margins)
    assert found == ["gate: ngate within 0.44 of the edge"]


@pytest.mark.parametrize("order", [("diff", "pgate"), ("pgate", "diff")])
def test_greatest_edge_margin_wins_in_either_order(order):
    margins = edge_margins(RULES, GRID)
    widths = {"diff": 0.2, "pgate": 0.15}
    rects = [box(layer, width=widths[layer], row="p") for layer in order]
    positions = place([element(*rects)], TABLE, margins, GRID)
    assert positions[0] == pytest.approx(0.18 + 0.075)


def test_gate_just_inside_its_margin_is_reported():
    margins = edge_margins(RULES, GRID)
    gate = element(box("pgate", width=0.15, row="p"), name="gate")
    assert violations([gate], [0.255], TABLE, margins) == []
    found = violations([gate], [0.255 - GRID], TABLE, margins)
    assert found == ["gate: pgate within 0.18 of the edge"]


@pytest.mark.parametrize("layer, row", [("pgate", "p"), ("ngate", "n")])
def test_gates_have_no_spacing_of_their_own(layer, row):
    a = element(box(layer, row=row), name="a")
    b = element(box(layer, row=row), name="b")
    assert place([a, b], TABLE, {}, GRID) == [0.0, 0.0]


def test_missing_implant_rule_fails(tmp_path):
    lines = RULES_PATH.read_text().splitlines(keepends=True)
    path = tmp_path / "rules.toml"
    path.write_text("".join(line for line in lines if not line.startswith('"hvtp.3"')))
    with pytest.raises(ConfigError, match='missing key \'rules."hvtp.3"\''):
        edge_margins(Rules(path), GRID)


def test_unknown_layer_fails():
    with pytest.raises(CompactError, match="unknown layer 'met9'"):
        place([element(box("met9"))], TABLE, {}, GRID)


def test_empty_rectangle_fails():
    with pytest.raises(CompactError, match="empty rectangle"):
        place([element(Rect("li1", 0.1, 0.0, 0.1, 0.5))], TABLE, {}, GRID)


def test_missing_rule_fails(tmp_path):
    path = tmp_path / "rules.toml"
    path.write_text('[rules]\n"poly.2" = { value = 0.21 }\n')
    with pytest.raises(ConfigError, match="missing key 'rules.\"difftap.3\"'"):
        spacing_table(Rules(path))


def strip_case():
    """A contact, a break, a contact and a gate on a coarse column grid."""
    contact = lambda name: element(box("diff", row="n"), box("licon_diff", 0.1, 0.27, width=0.17),
                                   strips={"n": True}, name=name)
    gate = Element([box("diff", row="n", width=0.15), box("poly", -0.13, 0.63, width=0.15)],
                   {"n": True}, "gate", (0.0, 1.0))
    empty = element(strips={"n": False}, name="break")
    return [contact("first"), empty, contact("second"), gate]


def test_pull_right_moves_a_strip_start_up_to_its_gridded_gate():
    elements = strip_case()
    placed = place(elements, TABLE, {}, GRID)
    assert placed[3] == pytest.approx(1.0) and placed[3] - placed[2] > 0.3
    pulled = pull_right(elements, placed, 0, TABLE, GRID)
    least = least_offset(list(elements[2].rects), elements[3], TABLE, frozenset({"n"}))
    assert pulled[2] == pytest.approx(placed[3] - least)
    assert pulled[3] == placed[3] and pulled[0] == placed[0]
    assert violations(elements, pulled, TABLE) == []
    # one grid step further would break the rule
    closer = [*pulled[:2], pulled[2] + GRID, pulled[3]]
    assert violations(elements, closer, TABLE) != []


def test_pull_right_leaves_gates_shared_contacts_and_earlier_elements():
    elements = strip_case()
    placed = place(elements, TABLE, {}, GRID)
    assert pull_right(elements, placed, 3, TABLE, GRID) == placed
    # a contact whose left neighbour shares its strip stays
    joined = [elements[3], elements[2], elements[3]]
    at = place(joined, TABLE, {}, GRID)
    assert pull_right(joined, at, 0, TABLE, GRID) == at
