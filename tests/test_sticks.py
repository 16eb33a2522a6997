# ============================================================================
# tests/test_sticks.py   stick parser tests
# ============================================================================
import pytest

from zisabl import ROOT
from zisabl.sticks import Item, StickError, Twist, parse

CASES = ROOT / "tests" / "cases"


def write(tmp_path, body):
    path = tmp_path / "cell.stick"
    path.write_text("cell t\nports A A_N VGND VNB VPB VPWR Y Y_N\nnets s\npair A A_N\n" + body)
    return path


def test_small_case_parses():
    stick = parse(CASES / "stick_small.stick")
    assert stick.cell == "small"
    assert stick.outputs == ["Y", "Y_N"]
    assert len(stick.half) == 4
    assert stick.half[1].n == Item("g", "A", (3,))
    assert stick.half[3].side == "split" and stick.half[3].right_n == Item("c", "s_n", (1,))
    assert stick.complement("A") == "A_N" and stick.complement("VGND") == "VGND"


def test_cells_parse():
    for name in ("buf", "and2", "mux2"):
        stick = parse(ROOT / "zisabl" / "cells" / f"{name}.stick")
        assert any(isinstance(element, Twist) for element in stick.centre)


def test_mux2_tail_twists_its_top_nodes_back():
    stick = parse(ROOT / "zisabl" / "cells" / "mux2.stick")
    twists = [element for element in stick.tail if isinstance(element, Twist)]
    found = [(twist.first, twist.second, twist.track_a, twist.track_b, twist.hop) for twist in twists]
    assert found == [("dy", "dy_n", 1, 2, "met2")]


def test_missing_file(tmp_path):
    with pytest.raises(StickError, match="not found"):
        parse(tmp_path / "none.stick")


def test_garbled_line_names_file_line_and_token(tmp_path):
    path = write(tmp_path, "col c:Y\n")
    with pytest.raises(StickError) as error:
        parse(path)
    assert f"{path}:5:" in str(error.value) and "'col c:Y'" in str(error.value)


def test_bad_item(tmp_path):
    with pytest.raises(StickError, match=r":5: expected .* 'x:Y'"):
        parse(write(tmp_path, "col x:Y -\n"))


def test_unknown_net(tmp_path):
    with pytest.raises(StickError, match=r":5: unknown net 'Q'"):
        parse(write(tmp_path, "col c:Q -\n"))


def test_unknown_keyword(tmp_path):
    with pytest.raises(StickError, match="unknown keyword 'row'"):
        parse(write(tmp_path, "row c:Y -\n"))


def test_track_limits(tmp_path):
    assert parse(write(tmp_path, "col c:Y@6 -\n")).half[0].n.tracks == (6,)
    with pytest.raises(StickError, match="out of range 1..6 '7'"):
        parse(write(tmp_path, "col c:Y@7 -\n"))
    with pytest.raises(StickError, match="out of range 1..6 '0'"):
        parse(write(tmp_path, "col c:Y@0 -\n"))


def test_rail_on_wrong_row(tmp_path):
    with pytest.raises(StickError, match="wrong row"):
        parse(write(tmp_path, "col c:VPWR -\n"))


def test_twist_only_in_centre_or_tail(tmp_path):
    with pytest.raises(StickError, match="centre or the tail"):
        parse(write(tmp_path, "twist Y Y_N 3 4\n"))
    stick = parse(write(tmp_path, "tail\ncol c:Y@1 -\ntwist Y Y_N 1 2 met2\ncol c:Y@2 -\n"))
    assert isinstance(stick.tail[1], Twist) and stick.centre == []


def test_one_sided_column_not_in_centre(tmp_path):
    with pytest.raises(StickError, match="one-sided already"):
        parse(write(tmp_path, "centre\nleft c:Y -\n"))


def test_no_columns(tmp_path):
    with pytest.raises(StickError, match="no columns"):
        parse(write(tmp_path, ""))


def test_left_alone_stays_one_sided(tmp_path):
    stick = parse(write(tmp_path, "left c:Y -\ncol c:Y -\nright c:Y_N -\n"))
    assert [column.side for column in stick.half] == ["left", "both", "right"]


# ============================================================================
# Folds and drives
# ============================================================================

def fold_case():
    return parse(CASES / "stick_fold.stick")


def nets(stick):
    """Each half column as (n, p) text, '-' for nothing."""
    def text(item):
        return "-" if item is None else f"{item.kind}:{item.net}"
    return [(text(column.n), text(column.p)) for column in stick.half]


SUPPLY = ("c:VGND", "c:VPWR")
GATE = ("g:A", "g:A")
DRAIN = ("c:Y", "c:Y")
NEIGHBOUR = [("g:s", "g:s"), SUPPLY, ("-", "-")]


def test_fold_parses_as_one_element():
    stick = fold_case()
    fold = stick.folds[0]
    assert stick.half[0] is fold and len(stick.half) == 4
    assert not fold.supply_first and fold.line == 13
    assert fold.drain.p == Item("c", "Y", (6,))


@pytest.mark.parametrize("drive, fold", [
    (1, [DRAIN, GATE, SUPPLY]),
    (2, [SUPPLY, GATE, DRAIN, GATE, SUPPLY]),
    (4, [SUPPLY, GATE, DRAIN, GATE, SUPPLY, GATE, DRAIN, GATE, SUPPLY]),
])
def test_fold_at_each_drive(drive, fold):
    stick = fold_case().at_drive(drive)
    assert nets(stick) == fold + NEIGHBOUR
    assert len(stick.half) == 2 * drive + 1 + len(NEIGHBOUR)
    assert sum(column.n is not None and column.n.kind == "g" for column in stick.half[:2 * drive + 1]) == drive
    # the copies keep the gate's tracks, and the columns their line
    assert all(column.n.tracks == (3,) for column in stick.half if column.n and column.n.net == "A")
    assert {column.line for column in stick.half[:2 * drive + 1]} == {13, 14, 15}


@pytest.mark.parametrize("drive", [1, 2, 4])
def test_fold_shares_its_supply_with_the_next_column(drive):
    half = fold_case().at_drive(drive).half
    shared = half[2 * drive]
    assert (shared.n.net, shared.p.net) == ("VGND", "VPWR")
    assert half[2 * drive + 1].n == Item("g", "s", (1,))
    # one strip from the cell edge: nothing empty between the fold and its neighbour
    assert all(column.n is not None and column.p is not None for column in half[:2 * drive + 2])


def test_drain_track_only_where_two_drains_join():
    for drive, tracks in ((1, [()]), (2, [()]), (4, [(6,), (6,)])):
        drains = [column.p for column in fold_case().at_drive(drive).half if column.p and column.p.net == "Y"]
        assert [item.tracks for item in drains] == tracks


def test_fold_written_supply_first(tmp_path):
    stick = parse(write(tmp_path, "fold c:VGND c:VPWR\nfold g:A g:A\nfold c:Y@6 c:Y\n"))
    assert stick.folds[0].supply_first
    assert nets(stick.at_drive(1))[0] == SUPPLY and nets(stick.at_drive(1))[2] == DRAIN
    assert nets(stick.at_drive(2)) == [SUPPLY, GATE, DRAIN, GATE, SUPPLY]


def test_fold_of_one_row(tmp_path):
    stick = parse(write(tmp_path, "fold c:Y -\nfold g:A -\nfold c:VGND -\n"))
    assert nets(stick.at_drive(2)) == [("c:VGND", "-"), ("g:A", "-"), ("c:Y", "-"), ("g:A", "-"),
                                       ("c:VGND", "-")]


def test_drive_without_a_fold_fails():
    stick = parse(CASES / "stick_small.stick")
    assert stick.at_drive(1).half == stick.half
    with pytest.raises(StickError, match="drive 2 needs a fold"):
        stick.at_drive(2)
    with pytest.raises(StickError, match="drive must be a whole number"):
        fold_case().at_drive(0)


def test_unjoined_drains_fail(tmp_path):
    path = write(tmp_path, "fold c:Y c:Y\nfold g:A g:A\nfold c:VGND c:VPWR\n")
    assert len(parse(path).at_drive(2).half) == 5
    with pytest.raises(StickError, match=r":5: at drive 4 a fold has 2 drains, .* no track .* 'c:Y'"):
        parse(path).at_drive(4)


def test_short_fold_names_file_line_and_token():
    path = CASES / "stick_fold_short.stick"
    with pytest.raises(StickError) as error:
        parse(path)
    assert str(error.value) == (f"{path}:12: a fold takes three lines, drain, gate and supply, "
                                "it ends after 2 at 'fold g:A@3 g:A'")


@pytest.mark.parametrize("body, pattern", [
    ("fold c:Y c:Y\n", r":5: a fold takes three lines, .* after 1 at 'fold c:Y c:Y'"),
    ("fold c:Y c:Y\nfold g:A g:A\nfold c:VGND c:VPWR\nfold c:Y c:Y\ncol - -\n", r":8: .* after 1 at"),
    ("centre\nfold c:Y c:Y\n", r":6: a fold belongs to the half or the tail, not the centre, found 'fold'"),
    ("tail\nfold c:Y c:Y\n", r":6: a fold takes three lines, .* after 1 at 'fold c:Y c:Y'"),
    ("fold c:Y c:Y\nfold c:A g:A\nfold c:VGND c:VPWR\n", r":6: a fold is a contact, a gate .* 'c:A'"),
    ("fold g:Y c:Y\nfold g:A g:A\nfold c:VGND c:VPWR\n", r":5: a fold is a contact, a gate .* 'g:Y'"),
    ("fold c:Y c:Y\nfold g:A -\nfold c:VGND c:VPWR\n", r":6: a fold row is empty .* '-'"),
    ("fold - -\nfold - -\nfold - -\n", r":5: a fold needs a device"),
    ("fold c:VGND c:VPWR\nfold g:A g:A\nfold c:VGND c:VPWR\n", r":7: .* both are supply at"),
    ("fold c:Y c:Y\nfold g:A g:A\nfold c:Y c:Y\n", r":7: .* both are drain at 'fold c:Y c:Y'"),
    ("fold c:Y c:Y\nfold g:A g:A\nfold c:VGND c:Y\n", r":7: a fold end is all rail .* 'fold c:VGND c:Y'"),
    ("fold c:Y c:Y\nfold g:A\n", r":6: a fold line has \[SCALE\] an n item and a p item, found 'fold g:A'"),
    ("fold out c:Y c:Y g:A\n", r":5: a fold line has \[SCALE\] an n item .* 'fold out c:Y c:Y g:A'"),
    ("fold c:Y c:Q\n", r":5: unknown net 'Q'"),
])
def test_malformed_fold(tmp_path, body, pattern):
    with pytest.raises(StickError, match=pattern):
        parse(write(tmp_path, body))


@pytest.mark.parametrize("name, scales", [
    ("buf", ["out", "sense"]),
    ("and2", ["out", "sense"]),
    ("mux2", ["out", "sense"]),
])
def test_cells_fold_their_output_inverters(name, scales):
    stick = parse(ROOT / "zisabl" / "cells" / f"{name}.stick")
    assert [fold.scale for fold in stick.folds] == scales
    assert stick.half[:len(scales)] == stick.folds
    fold = stick.folds[0]
    assert not fold.plain and not fold.supply_first
    assert fold.drain.n.net == fold.drain.p.net == "Y"
    assert fold.columns[1].n.net == fold.columns[1].p.net == "sy"
    # the sense fold starts at the supply that the output inverter ends on
    for fold in stick.folds[1:]:
        assert fold.supply_first and fold.columns[0].p == Item("c", "VPWR")


def test_twist_hop_layer(tmp_path):
    stick = parse(write(tmp_path, "centre\ntwist Y Y_N 3 4 met2\n"))
    assert stick.centre[0].hop == "met2"
    assert parse(write(tmp_path, "centre\ntwist Y Y_N 3 4\n")).centre[0].hop == "li1"
    with pytest.raises(StickError, match="li1 or met2, found 'poly'"):
        parse(write(tmp_path, "centre\ntwist Y Y_N 3 4 poly\n"))
    with pytest.raises(StickError, match="twist takes"):
        parse(write(tmp_path, "centre\ntwist Y Y_N 3 4 met2 6\n"))


def test_span_parses_in_the_tail_only(tmp_path):
    stick = parse(write(tmp_path, "tail\nspan Y 2\ncol c:Y@2 -\n"))
    assert stick.spans == [("Y", 2, 6)]
    with pytest.raises(StickError, match="tail section, found 'span'"):
        parse(write(tmp_path, "span Y 2\ncol c:Y -\n"))
    with pytest.raises(StickError, match="unknown net 'Q'"):
        parse(write(tmp_path, "tail\nspan Q 2\n"))
    with pytest.raises(StickError, match="out of range 1..6 '7'"):
        parse(write(tmp_path, "tail\nspan Y 7\n"))
    with pytest.raises(StickError, match="bad track 'two'"):
        parse(write(tmp_path, "tail\nspan Y two\n"))
    with pytest.raises(StickError, match="span takes NET TRACK"):
        parse(write(tmp_path, "tail\nspan Y\n"))


# ============================================================================
# Folds in the tail
# ============================================================================

def tail_case():
    return parse(CASES / "stick_tail_fold.stick")


def tail_nets(stick):
    def text(item):
        return "-" if item is None else f"{item.kind}:{item.net}"
    return [(text(column.n), text(column.p)) for column in stick.tail]


FIRST = [("c:s", "c:s"), GATE]
TAIL_GATE = ("g:s", "g:s")


def test_tail_fold_parses_as_one_element():
    stick = tail_case()
    assert stick.half == [] and stick.centre == []
    assert len(stick.tail) == 3 and stick.tail[2] is stick.folds[0]
    assert stick.folds[0].supply_first and stick.folds[0].drain.p == Item("c", "Y", (6,))


@pytest.mark.parametrize("drive, fold", [
    (1, [SUPPLY, TAIL_GATE, DRAIN]),
    (2, [SUPPLY, TAIL_GATE, DRAIN, TAIL_GATE, SUPPLY]),
    (4, [SUPPLY, TAIL_GATE, DRAIN, TAIL_GATE, SUPPLY, TAIL_GATE, DRAIN, TAIL_GATE, SUPPLY]),
])
def test_tail_fold_at_each_drive(drive, fold):
    stick = tail_case().at_drive(drive)
    assert tail_nets(stick) == FIRST + fold
    assert stick.half == [] and all(column.side == "both" for column in stick.tail)


def test_tail_fold_keeps_its_drain_track_from_two_drains():
    for drive, tracks in ((1, [()]), (2, [()]), (4, [(6,), (6,)])):
        drains = [column.p.tracks for column in tail_case().at_drive(drive).tail
                  if column.p and column.p.net == "Y"]
        assert drains == tracks


def test_tail_fold_at_four_without_a_drain_track_fails(tmp_path):
    path = write(tmp_path, "tail\nfold c:VGND c:VPWR\nfold g:A g:A\nfold c:Y c:Y\n")
    assert len(parse(path).at_drive(2).tail) == 5
    with pytest.raises(StickError, match=r":8: at drive 4 a fold has 2 drains, .* no track"):
        parse(path).at_drive(4)


def test_half_and_tail_folds_unfold_together(tmp_path):
    body = ("fold c:Y c:Y@6\nfold g:A g:A\nfold c:VGND c:VPWR\ncol - -\n"
            "tail\nfold c:VGND c:VPWR\nfold g:s g:s\nfold c:Y c:Y@6\n")
    stick = parse(write(tmp_path, body)).at_drive(2)
    assert len(stick.half) == 6 and len(stick.tail) == 5


# ============================================================================
# Scaled folds
# ============================================================================

def scaled_case():
    return parse(CASES / "stick_scaled_fold.stick")


def test_scaled_folds_parse_as_one_element_a_scale():
    stick = scaled_case()
    out, sense = stick.folds
    assert stick.half[:2] == [out, sense] and len(stick.half) == 3
    assert (out.scale, out.line, len(out.columns), out.supply_first) == ("out", 15, 3, False)
    assert not out.plain
    assert (sense.scale, sense.line, len(sense.columns), sense.supply_first) == ("sense", 18, 5, True)
    assert sense.columns[3].n == Item("g", "A", (2,)) and sense.columns[3].p is None


@pytest.mark.parametrize("body, pattern", [
    ("fold out c:Y c:Y\n", r":5: a fold of scale 'out' takes an odd number of lines from three, "
                           r"it ends after 1 at 'fold out c:Y c:Y'"),
    ("fold out c:Y c:Y\nfold out g:A g:A\ncol - -\n", r":6: .* odd number .* after 2 at 'fold out g:A g:A'"),
    ("fold out c:Y c:Y\nfold out g:A g:A\nfold out c:VGND c:VPWR\nfold out g:A g:A\n",
     r":8: .* odd number .* after 4 at"),
    ("fold out c:Y c:Y\nfold out c:A g:A\nfold out c:VGND c:VPWR\n",
     r":6: a fold alternates contacts and gates from a contact, found 'c:A'"),
    ("fold out c:Y c:Y\nfold out g:A c:A\nfold out c:VGND c:VPWR\n", r":6: a fold alternates .* 'c:A'"),
    ("fold out g:Y c:Y\nfold out g:A g:A\nfold out c:VGND c:VPWR\n", r":5: a fold alternates .* 'g:Y'"),
    ("fold out - -\nfold out - -\nfold out - -\n", r":5: a fold needs a device"),
    ("centre\nfold out c:Y c:Y\n", r":6: a fold belongs to the half or the tail, not the centre"),
])
def test_malformed_scaled_fold(tmp_path, body, pattern):
    with pytest.raises(StickError, match=pattern):
        parse(write(tmp_path, body))


def test_a_scale_change_ends_a_fold(tmp_path):
    body = ("fold out c:Y c:Y\nfold out g:A g:A\nfold out c:VGND c:VPWR\n"
            "fold sense c:VGND c:VPWR\nfold sense g:A g:A\nfold sense c:s c:s\n")
    folds = parse(write(tmp_path, body)).folds
    assert [(fold.scale, fold.line, len(fold.columns)) for fold in folds] == [("out", 5, 3), ("sense", 8, 3)]
    # cut short by the next scale
    with pytest.raises(StickError, match=r":6: a fold of scale 'out' .* after 2 at 'fold out g:A g:A'"):
        parse(write(tmp_path, "fold out c:Y c:Y\nfold out g:A g:A\n" + body[body.index("fold sense"):]))
    # and by a plain fold, which may not start inside it
    with pytest.raises(StickError, match=r":6: a fold of scale 'out' .* after 2"):
        parse(write(tmp_path, "fold out c:Y c:Y\nfold out g:A g:A\nfold c:VGND c:VPWR\n"))
    with pytest.raises(StickError, match=r":6: a fold takes three lines, .* after 2 at 'fold g:A g:A'"):
        parse(write(tmp_path, "fold c:Y c:Y\nfold g:A g:A\nfold out c:VGND c:VPWR\n"))


def test_unknown_scale_at_a_drive_names_file_and_line(tmp_path):
    path = write(tmp_path, "col c:Y c:Y\nfold big c:VGND c:VPWR\nfold big g:A g:A\nfold big c:Y c:Y\n")
    stick = parse(path)
    with pytest.raises(StickError) as error:
        stick.at_drive(1)
    assert str(error.value) == f"{path}:6: unknown fold scale 'big' (scales: out)"
    with pytest.raises(StickError, match=r":6: unknown fold scale 'big' \(scales: out, sense\)"):
        stick.at_drive(2, {"sense": (2, 2), "out": (2, 2)})


@pytest.mark.parametrize("multipliers, out_fold", [
    # p more than n: the n row is left empty beyond its copy, away from the supply
    ((1, 2), [("-", "c:VPWR"), ("-", "g:s"), DRAIN, ("g:s", "g:s"), SUPPLY]),
    # n more than p
    ((2, 1), [("c:VGND", "-"), ("g:s", "-"), DRAIN, ("g:s", "g:s"), SUPPLY]),
    ((1, 1), [DRAIN, ("g:s", "g:s"), SUPPLY]),
])
def test_unequal_multipliers_unfold_from_the_supply(multipliers, out_fold):
    stick = scaled_case().at_drive(1, {"out": multipliers, "sense": (1, 1)})
    sense = [("g:CLK", "g:CLK"), ("c:m", "c:s"), ("g:A", "-"), ("c:s", "c:VPWR"), ("-", "-")]
    assert nets(stick) == out_fold + sense


def test_unequal_multipliers_of_a_fold_anchored_first(tmp_path):
    stick = parse(write(tmp_path, "fold out c:VGND c:VPWR\nfold out g:A g:A\nfold out c:Y c:Y\n"))
    assert stick.folds[0].supply_first
    assert nets(stick.at_drive(1, {"out": (1, 2)})) == [SUPPLY, GATE, DRAIN, ("-", "g:A"), ("-", "c:VPWR")]
    assert nets(stick.at_drive(1, {"out": (2, 1)})) == [SUPPLY, GATE, DRAIN, ("g:A", "-"), ("c:VGND", "-")]


def test_fold_without_a_supply_end_is_anchored_at_its_first_line(tmp_path):
    stick = parse(write(tmp_path, "fold out c:s c:s\nfold out g:A g:A\nfold out c:Y c:Y\n"))
    assert stick.folds[0].supply_first
    assert nets(stick.at_drive(1, {"out": (1, 2)})) == [("c:s", "c:s"), GATE, DRAIN, ("-", "g:A"),
                                                        ("-", "c:s")]
    # an end that mixes a rail and another net is no supply end
    stick = parse(write(tmp_path, "fold out c:Y c:Y\nfold out g:A g:A\nfold out c:VGND c:s\n"))
    assert stick.folds[0].supply_first
    stick = parse(write(tmp_path, "fold out c:Y c:Y\nfold out g:A g:A\nfold out c:VGND -\n"))
    assert not stick.folds[0].supply_first


def test_touching_fold_ends_merge_into_one_column():
    stick = scaled_case().at_drive(1, {"out": (1, 1), "sense": (1, 1)})
    assert len(stick.half) == 3 + 5 - 1 + 1
    shared = stick.half[2]
    assert (shared.n, shared.p, shared.line) == (Item("c", "VGND"), Item("c", "VPWR"), 17)


@pytest.mark.parametrize("second, merged", [
    ("fold sense c:VGND c:VPWR\n", [SUPPLY]),
    ("fold sense c:VGND -\n", [SUPPLY]),
    ("fold sense - c:VPWR\n", [SUPPLY]),
    ("fold sense c:s c:VPWR\n", [SUPPLY, ("c:s", "c:VPWR")]),
    ("fold sense c:VGND@1 c:VPWR\n", [SUPPLY, SUPPLY]),
])
def test_fold_ends_merge_only_with_the_same_contacts(tmp_path, second, merged):
    body = ("fold out c:Y c:Y\nfold out g:A g:A\nfold out c:VGND c:VPWR\n"
            + second + "fold sense g:A g:A\nfold sense c:s c:s\n")
    half = nets(parse(write(tmp_path, body)).at_drive(1, {"out": (1, 1), "sense": (1, 1)}))
    assert half == [DRAIN, GATE] + merged + [GATE, ("c:s", "c:s")]


def test_a_column_between_folds_keeps_them_apart(tmp_path):
    body = ("fold out c:Y c:Y\nfold out g:A g:A\nfold out c:VGND c:VPWR\ncol c:VGND c:VPWR\n"
            "fold sense c:VGND c:VPWR\nfold sense g:A g:A\nfold sense c:s c:s\n")
    assert nets(parse(write(tmp_path, body)).at_drive(1, {"out": (1, 1), "sense": (1, 1)})) == [
        DRAIN, GATE, SUPPLY, SUPPLY, SUPPLY, GATE, ("c:s", "c:s")]


def test_copies_are_numbered_from_the_anchor_and_keep_their_lines():
    stick = scaled_case().at_drive(1, {"out": (1, 3), "sense": (3, 1)})
    out = stick.half[:7]
    assert [column.line for column in out] == [15, 16, 17, 16, 15, 16, 17]
    assert [column.copy for column in out] == [2, 2, 1, 1, 0, 0, 0]
    sense = stick.half[7:-1]
    assert [column.line for column in sense] == [19, 20, 21, 22, 21, 20, 19, 18, 19, 20, 21, 22]
    assert [column.copy for column in sense] == [0, 0, 0, 0, 1, 1, 1, 1, 2, 2, 2, 2]
    assert nets(stick)[7:11] == [("g:CLK", "g:CLK"), ("c:m", "c:s"), ("g:A", "-"), ("c:s", "c:VPWR")]
    assert nets(stick)[11:-1] == [("g:A", "-"), ("c:m", "-"), ("g:CLK", "-"), ("c:VGND", "-"),
                                  ("g:CLK", "-"), ("c:m", "-"), ("g:A", "-"), ("c:s", "-")]


def test_plain_fold_copies_are_not_counted():
    half = fold_case().at_drive(4).half
    assert {column.copy for column in half} == {0}


@pytest.mark.parametrize("multipliers, tracks", [
    ((1, 1), [(), ()]),
    ((1, 2), [(), ()]),
    ((2, 1), [(), ()]),
    ((1, 3), [(6,), (), (6,)]),
    ((3, 3), [(), (6,), (), (6,)]),
])
def test_drain_tracks_only_where_a_fold_draws_two_drain_columns(multipliers, tracks):
    stick = scaled_case().at_drive(1, {"out": multipliers, "sense": (1, 1)})
    drains = [item.tracks for column in stick.half for item in (column.n, column.p)
              if item is not None and item.net == "Y"]
    assert drains == tracks


def test_chain_keeps_the_tracks_of_its_far_end():
    stick = scaled_case().at_drive(1, {"out": (1, 1), "sense": (1, 1)})
    far = stick.half[-2]
    assert far.n == Item("c", "s", (3,)) and far.line == 22


def test_two_drain_columns_without_a_track_fail(tmp_path):
    path = write(tmp_path, "fold out c:Y c:Y\nfold out g:A g:A\nfold out c:VGND c:VPWR\n")
    assert len(parse(path).at_drive(1, {"out": (1, 2)}).half) == 5
    with pytest.raises(StickError, match=r":5: at drive 1 a fold has 2 drains, .* no track .* 'c:Y'"):
        parse(path).at_drive(1, {"out": (1, 3)})
