# ============================================================================
# tests/test_plot.py   energy-per-transition chart
# ============================================================================
import pytest

from zisabl import plot

HEADER = "previous,code,cycles,window_fJ,period_fJ\n"


def write(tmp_path, text):
    path = tmp_path / "energy_transitions.csv"
    path.write_text(text)
    return path


def test_transitions_read(tmp_path):
    path = write(tmp_path, HEADER + "0,0,4,39.0,40.0\n0,1,4,39.5,41.0\n")
    assert plot.read_transitions(path) == [("0", "0", 40.0), ("0", "1", 41.0)]


@pytest.mark.parametrize("text, message", [
    ("", "header must be"),
    ("previous,code,cycles,window_fJ\n", "header must be"),
    (HEADER, "no transitions"),
    (HEADER + "0,0,4,39.0\n", "4 fields, expected 5"),
    (HEADER + "0,0,4,39.0,forty\n", "not a number 'forty'"),
    (HEADER + "0,0,4,39.0,0\n", "must be positive"),
    (HEADER + "0,0,4,39.0,nan\n", "must be positive"),
])
def test_garbled_transitions_fail(tmp_path, text, message):
    with pytest.raises(plot.PlotError, match=message):
        plot.read_transitions(write(tmp_path, text))


def test_missing_transitions_fail(tmp_path):
    with pytest.raises(plot.PlotError, match="file not found"):
        plot.read_transitions(tmp_path / "absent.csv")


def test_relative_by_hand():
    # mean 50 fJ: 49 is 2% below it and 51 is 2% above it
    bars = plot.relative([("0", "0", 49.0), ("0", "1", 51.0), ("1", "1", 50.0)])
    assert bars == [("0 > 0", pytest.approx(-2.0)), ("0 > 1", pytest.approx(2.0)),
                    ("1 > 1", pytest.approx(0.0))]


@pytest.mark.parametrize("values", [(-1.5, 0.5), (0.5, -1.5)])
def test_chart_scales_to_the_largest_magnitude(values):
    svg = plot.chart("title", [("cell", [("a", values[0]), ("b", values[1])])], "note")
    assert "full scale 1.50 %" in svg
    assert svg.count("<rect ") == 3
    assert "<!-- note -->" in svg


def test_chart_needs_values():
    with pytest.raises(plot.PlotError, match="no values"):
        plot.chart("title", [], "note")


def test_main_fails_without_a_run(tmp_path):
    assert plot.main(["--run", str(tmp_path), "--out", str(tmp_path / "out.svg"), "energy_buf_1"]) == 1
    assert not (tmp_path / "out.svg").exists()
