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
    for name in ("buf", "and2"):
        stick = parse(ROOT / "zisabl" / "cells" / f"{name}.stick")
        assert any(isinstance(element, Twist) for element in stick.centre)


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


def test_twist_only_in_centre(tmp_path):
    with pytest.raises(StickError, match="centre section"):
        parse(write(tmp_path, "twist Y Y_N 3 4\n"))


def test_one_sided_column_not_in_centre(tmp_path):
    with pytest.raises(StickError, match="one-sided already"):
        parse(write(tmp_path, "centre\nleft c:Y -\n"))


def test_no_columns(tmp_path):
    with pytest.raises(StickError, match="no columns"):
        parse(write(tmp_path, ""))


def test_left_alone_stays_one_sided(tmp_path):
    stick = parse(write(tmp_path, "left c:Y -\ncol c:Y -\nright c:Y_N -\n"))
    assert [column.side for column in stick.half] == ["left", "both", "right"]
