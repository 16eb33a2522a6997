# ============================================================================
# tests/test_data_arcs.py   data-arc bench against Liberty tables
# ============================================================================
import re
from pathlib import Path

import pytest

from zisabl import ROOT
from zisabl.benches import data_arcs
from zisabl.benches.data_arcs import (Arc, BenchError, Case, Result, Table, allowance, compare,
                                      library_units, main, ratio, read_arcs, read_library,
                                      rising_codes, slowest, worst)
from zisabl.cells import and2, buf
from zisabl.spice import Corner, SpiceError

CASES = Path(__file__).parent / "cases"
LIBRARY = CASES / "data_arcs.lib"
DELAY_LINE = CASES / "data_arcs_delay_line.spice"
NUMBER = re.compile(r"\d+\.\d+(?:[eE][-+]?\d+)?")
TT = Corner("tt_025C_1v80", "tt", 1.8, 25.0)

A_Y_DELAY = ('"0.090, 0.100, 0.130"', '"0.090, 0.110, 0.130"')
B_N_TIMING = """      timing () {
        related_pin : "B_N";"""
BUF_A_N_TIMING = """related_pin : "A_N";
        timing_sense : "positive_unate";
        cell_rise ("delay_load_first")"""


def edited(tmp_path, old, new):
    text = LIBRARY.read_text()
    assert text.count(old) == 1
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new))
    return path


def arcs_of(path, cell):
    library = read_library(path)
    return read_arcs(library, cell, library_units(library))


def table(value):
    return Table(slews=(60e-12,), loads=(5e-15,), values=((value,),))


def result(arc, delay, slew, code=None):
    return Result(Case(arc, code or {"A": 1}, data_arcs.grid_point(arc)), delay, slew)


def exact(arc):
    point = data_arcs.grid_point(arc)
    return result(arc, point.delay, point.transition)


def unit_arc(pin="A", output="Y", delay=100e-12, slew=60e-12):
    return Arc(pin, output, table(delay), table(slew))


@pytest.fixture
def no_models(tmp_path, monkeypatch):
    """Run main() outside signoff on the delay-line stand-in, with a header that loads no models."""
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    for name in ("SIGNOFF_CORNER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))

    def run(library=LIBRARY, netlist=DELAY_LINE, cell="zisabl_buf_1"):
        return main([cell, "--corner", TT.name, "--lib", str(library), "--netlist", str(netlist),
                     "--dir", str(tmp_path / "run")])
    return run


def printed(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line)}


# ============================================================================
# Allowance and worst ratio
# ============================================================================

def test_five_percent_inside_and_past():
    assert ratio(104.9e-12, 100e-12) < 1
    assert ratio(105.1e-12, 100e-12) > 1
    assert ratio(95.1e-12, 100e-12) < 1
    assert ratio(94.9e-12, 100e-12) > 1


def test_two_picoseconds_where_larger():
    assert allowance(20e-12) == pytest.approx(2e-12)
    assert ratio(21.9e-12, 20e-12) < 1
    assert ratio(22.1e-12, 20e-12) > 1
    assert ratio(17.9e-12, 20e-12) > 1


def test_worst_in_both_orders():
    assert worst([("a", 0.4), ("b", 1.3)]) == ("b", 1.3)
    assert worst([("b", 1.3), ("a", 0.4)]) == ("b", 1.3)


def test_worst_of_nothing_fails():
    with pytest.raises(BenchError):
        worst([])


def test_compare_takes_the_worst_of_delay_and_slew():
    arc = unit_arc()
    figures = dict(compare([arc], [result(arc, 100e-12, 63.3e-12)]))
    assert figures["A_Y_delay_ps"] == pytest.approx(100)
    assert figures["A_Y_slew_table_ps"] == pytest.approx(60)
    assert figures["worst_ratio"] == pytest.approx(1.1)


# ============================================================================
# Slowest code
# ============================================================================

def test_slowest_in_both_orders():
    arc = unit_arc()
    fast = result(arc, 100e-12, 70e-12, {"A": 1, "B": 0})
    slow = result(arc, 120e-12, 50e-12, {"A": 1, "B": 1})
    assert slowest([fast, slow]) is slow
    assert slowest([slow, fast]) is slow


def test_delay_of_the_slowest_code_and_slew_of_the_slowest_edge():
    # Liberty's tables are each the worst over the side states
    fast = (100e-12, 70e-12)
    slow = (120e-12, 50e-12)
    matching = unit_arc(delay=120e-12, slew=70e-12)
    slowest_code_only = unit_arc(delay=120e-12, slew=50e-12)
    for order in ([fast, slow], [slow, fast]):
        assert dict(compare([matching], [result(matching, *pair) for pair in order]))[
            "worst_ratio"] == pytest.approx(0)
        assert dict(compare([slowest_code_only], [result(slowest_code_only, *pair) for pair in order]))[
            "worst_ratio"] == pytest.approx(8)


def test_slowest_of_nothing_fails():
    with pytest.raises(BenchError):
        slowest([])


# ============================================================================
# Codes
# ============================================================================

def labels(codes):
    return sorted(" ".join(f"{pin}{value}" for pin, value in code.items()) for code in codes)


def test_and2_codes():
    assert labels(rising_codes(and2.INPUTS, and2.DPDN, "A", "Y")) == ["A1 B1"]
    assert labels(rising_codes(and2.INPUTS, and2.DPDN, "A_N", "Y_N")) == ["A0 B0", "A0 B1"]
    assert labels(rising_codes(and2.INPUTS, and2.DPDN, "B_N", "Y_N")) == ["A0 B0", "A1 B0"]
    assert labels(rising_codes(and2.INPUTS, and2.DPDN, "A", "Y_N")) == ["A1 B0"]
    assert rising_codes(and2.INPUTS, and2.DPDN, "A_N", "Y") == []


def test_and2_function_arcs():
    assert data_arcs.in_function(and2.function, and2.INPUTS, "A", "Y")
    assert data_arcs.in_function(and2.function, and2.INPUTS, "B_N", "Y_N")
    assert not data_arcs.in_function(and2.function, and2.INPUTS, "A", "Y_N")
    assert not data_arcs.in_function(and2.function, and2.INPUTS, "A_N", "Y")


def test_and2_arcs_outside_the_function_are_listed():
    unlisted = data_arcs.unlisted_arcs(arcs_of(LIBRARY, "zisabl_and2_1"), and2)
    assert [(rail, output, labels(codes)) for rail, output, codes in unlisted] == [
        ("A", "Y_N", ["A1 B0"]), ("B", "Y_N", ["A0 B1"])]


def test_buf_codes():
    assert labels(rising_codes(buf.INPUTS, buf.DPDN, "A", "Y")) == ["A1"]
    assert rising_codes(buf.INPUTS, buf.DPDN, "A", "Y_N") == []


# ============================================================================
# Liberty
# ============================================================================

def test_reads_every_data_arc():
    assert [(arc.pin, arc.output) for arc in arcs_of(LIBRARY, "zisabl_and2_1")] == [
        ("A", "Y"), ("B", "Y"), ("A_N", "Y_N"), ("B_N", "Y_N")]


def test_grid_point_is_the_middle():
    arc = arcs_of(LIBRARY, "zisabl_buf_1")[0]
    point = data_arcs.grid_point(arc)
    assert (point.slew, point.load) == pytest.approx((60e-12, 5e-15))
    assert (point.delay, point.transition) == pytest.approx((100e-12, 60e-12))


def test_load_first_template_is_turned():
    arc = arcs_of(LIBRARY, "zisabl_buf_1")[1]
    assert arc.delay.slews == pytest.approx((20e-12, 60e-12, 180e-12))
    assert arc.delay.values[0][2] == pytest.approx(120e-12)
    assert arc.delay.values[2][0] == pytest.approx(110e-12)


def test_time_unit_scales(tmp_path):
    path = edited(tmp_path, 'time_unit : "1ns"', 'time_unit : "1ps"')
    arc = arcs_of(path, "zisabl_buf_1")[0]
    assert arc.delay.values[1][1] == pytest.approx(0.1e-12)


def test_missing_cell_fails():
    with pytest.raises(BenchError, match="not in the Liberty"):
        arcs_of(LIBRARY, "zisabl_nand2_1")


def test_garbled_table_fails(tmp_path):
    path = edited(tmp_path, '"0.090, 0.100, 0.130"', '"0.090, 0.1o0, 0.130"')
    with pytest.raises(BenchError, match="not a number"):
        arcs_of(path, "zisabl_buf_1")


def test_short_row_fails(tmp_path):
    path = edited(tmp_path, '"0.090, 0.100, 0.130"', '"0.090, 0.100"')
    with pytest.raises(BenchError, match="3 by 3"):
        arcs_of(path, "zisabl_buf_1")


def test_missing_table_fails(tmp_path):
    path = edited(tmp_path, 'rise_transition ("delay_load_first")', 'fall_transition ("delay_load_first")')
    with pytest.raises(BenchError, match="rise_transition"):
        arcs_of(path, "zisabl_buf_1")


def test_missing_template_fails(tmp_path):
    path = edited(tmp_path, 'cell_rise ("delay_load_first")', 'cell_rise ("delay_9x9")')
    with pytest.raises(BenchError, match="delay_9x9"):
        arcs_of(path, "zisabl_buf_1")


def test_missing_time_unit_fails(tmp_path):
    path = edited(tmp_path, '  time_unit : "1ns";\n', "")
    with pytest.raises(BenchError, match="time_unit"):
        library_units(read_library(path))


def test_derated_slew_fails(tmp_path):
    path = edited(tmp_path, "slew_derate_from_library : 1.0", "slew_derate_from_library : 0.6")
    with pytest.raises(BenchError, match="derate"):
        library_units(read_library(path))


def test_unparsed_liberty_fails(tmp_path):
    path = edited(tmp_path, 'cell ("zisabl_buf_1") {', 'cell ("zisabl_buf_1") {{')
    with pytest.raises(BenchError, match="does not parse"):
        read_library(path)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(BenchError, match="not found"):
        read_library(tmp_path / "nokit.lib")


def test_wrong_corner_fails():
    library = read_library(LIBRARY)
    with pytest.raises(BenchError, match="corner"):
        data_arcs.check_corner(library, Corner("ss_100C_1v60", "ss", 1.6, 100.0))


def test_missing_data_arc_fails(tmp_path):
    path = edited(tmp_path, B_N_TIMING, B_N_TIMING.replace('"B_N"', '"CLK"'))
    arcs = arcs_of(path, "zisabl_and2_1")
    with pytest.raises(BenchError, match="no data arc B_N -> Y_N"):
        data_arcs.check_arcs(arcs, and2, "zisabl_and2_1")


def test_arc_the_dpdn_cannot_show_fails(tmp_path):
    path = edited(tmp_path, B_N_TIMING, B_N_TIMING.replace('"B_N"', '"A_N"'))
    with pytest.raises(BenchError, match="twice"):
        data_arcs.check_arcs(arcs_of(path, "zisabl_and2_1"), and2, "zisabl_and2_1")
    path = edited(tmp_path, BUF_A_N_TIMING, BUF_A_N_TIMING.replace('"A_N"', '"A"'))
    with pytest.raises(BenchError, match="no legal code"):
        data_arcs.check_arcs(arcs_of(path, "zisabl_buf_1"), buf, "zisabl_buf_1")


def test_planted_error_fails(tmp_path):
    clean = [exact(arc) for arc in arcs_of(LIBRARY, "zisabl_buf_1")]
    assert dict(compare([result.case.arc for result in clean], clean))["worst_ratio"] == 0

    planted = arcs_of(edited(tmp_path, *A_Y_DELAY), "zisabl_buf_1")
    measured = [result(new, old.delay, old.slew) for new, old in zip(planted, clean)]
    figures = dict(compare(planted, measured))
    assert figures["A_Y_delay_table_ps"] == pytest.approx(110)
    assert figures["worst_ratio"] == pytest.approx(10 / 5.5)


def scaled(text, factor):
    return NUMBER.sub(lambda match: f"{float(match.group()) * factor:.7g}", text)


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_100C_1v60"])
def test_committed_liberty_with_planted_error_fails(corner, tmp_path):
    path = ROOT / "lib" / f"zisabl_{corner}.lib"
    clean = [exact(arc) for arc in arcs_of(path, "zisabl_and2_1")]
    assert [(result.case.arc.pin, result.case.arc.output) for result in clean] == [
        ("A", "Y"), ("B", "Y"), ("A", "Y_N"), ("A_N", "Y_N"), ("B", "Y_N"), ("B_N", "Y_N")]
    assert dict(compare([result.case.arc for result in clean], clean))["worst_ratio"] == 0

    # the B_N -> Y_N rise_transition values, 10% larger
    text = path.read_text()
    table = text.index("rise_transition", text.index('related_pin : "B_N"'))
    begin = text.index("values", table)
    end = text.index(");", begin)
    planted = tmp_path / path.name
    planted.write_text(text[:begin] + scaled(text[begin:end], 1.1) + text[end:])
    arcs = arcs_of(planted, "zisabl_and2_1")
    measured = [result(new, old.delay, old.slew) for new, old in zip(arcs, clean)]
    figures = dict(compare(arcs, measured))
    assert figures["B_N_Y_N_slew_table_ps"] == pytest.approx(1.1 * figures["B_N_Y_N_slew_ps"], rel=1e-6)
    assert figures["worst_ratio"] > 1.5


# ============================================================================
# Simulation on the delay-line stand-in
# ============================================================================

def test_delay_line_matches_hand_values(no_models, capsys):
    # Each output is its input rail 100 ps late, so the delay is 100 ps and the
    # 20-80 slew is the input's, 60 ps at the middle point.
    assert no_models() == 0
    figures = printed(capsys.readouterr().out)
    for arc in ("A_Y", "A_N_Y_N"):
        assert figures[f"{arc}_delay_ps"] == pytest.approx(100, abs=0.5)
        assert figures[f"{arc}_slew_ps"] == pytest.approx(60, abs=0.5)
    assert figures["worst_ratio"] < 0.1


def test_delay_line_with_a_ramp_off_the_time_step(no_models, capsys, tmp_path):
    path = tmp_path / "slow.lib"
    path.write_text(LIBRARY.read_text().replace('"0.02, 0.06, 0.18"', '"0.02, 0.1, 0.18"'))
    assert no_models(path) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["A_Y_delay_ps"] == pytest.approx(100, abs=0.5)
    assert figures["A_Y_slew_ps"] == pytest.approx(100, abs=0.5)


def test_delay_line_with_planted_error_fails(no_models, capsys, tmp_path):
    assert no_models(edited(tmp_path, *A_Y_DELAY)) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["A_Y_delay_table_ps"] == pytest.approx(110)
    assert figures["worst_ratio"] > 1


def test_delay_line_late_cycle_matches_hand_values(no_models, capsys):
    # the late point is the largest slew, 180 ps, where the table holds the line's own figures
    assert no_models() == 0
    figures = printed(capsys.readouterr().out)
    for arc in ("A_Y", "A_N_Y_N"):
        assert figures[f"{arc}_late_delay_ps"] == pytest.approx(100, abs=0.5)
        assert figures[f"{arc}_late_slew_ps"] == pytest.approx(180, abs=0.5)
        assert figures[f"{arc}_late_delay_table_ps"] == pytest.approx(100)
    assert figures["late_wrong"] == 0


def late_netlist(tmp_path, old, new):
    # the second cycle starts after 5 ns, past the first cycle and its precharge
    path = tmp_path / "late.spice"
    text = DELAY_LINE.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    return path


def test_wrong_rail_in_the_late_cycle_is_counted(no_models, tmp_path, capsys):
    netlist = late_netlist(tmp_path, "e_y_n Y_N 0 a_n_late 0 1",
                           "b_y_n Y_N 0 v = time > 5n ? v(a_late) + v(a_n_late) : v(a_n_late)")
    assert no_models(netlist=netlist) == 0
    out = capsys.readouterr().out
    figures = printed(out)
    assert figures["late_wrong"] == 1
    assert "worst_ratio" not in figures
    assert "A_Y_late_delay_ps" not in figures and "A_N_Y_N_late_delay_ps" in figures
    assert "A -> Y late, A1: Y_N rose to 1.800 V" in out


def test_output_before_the_late_pin_is_counted(no_models, tmp_path, capsys):
    netlist = late_netlist(tmp_path, "e_y Y 0 a_late 0 1",
                           "b_y Y 0 v = time > 5n ? v(CLK) : v(a_late)")
    assert no_models(netlist=netlist) == 0
    out = capsys.readouterr().out
    # the A_N -> Y_N case sees the same Y as its wrong rail
    assert printed(out)["late_wrong"] == 2
    assert "A -> Y late, A1: Y at 1.800 V before the pin rose" in out
    assert "A_N -> Y_N late, A0: Y rose to 1.800 V" in out


def test_late_output_that_never_rises_is_counted(no_models, tmp_path, capsys):
    netlist = late_netlist(tmp_path, "e_y Y 0 a_late 0 1",
                           "b_y Y 0 v = time > 5n ? 0 : v(a_late)")
    assert no_models(netlist=netlist) == 0
    out = capsys.readouterr().out
    assert printed(out)["late_wrong"] == 1
    assert "did not reach 80%" in out


def late_result(arc, delay, slew, code=None):
    case = Case(arc, code or {"A": 1}, data_arcs.grid_point(arc), data_arcs.grid_point(arc, late=True))
    return Result(case, delay, slew)


def test_late_point_is_the_largest_slew():
    arc = arcs_of(LIBRARY, "zisabl_buf_1")[0]
    point = data_arcs.grid_point(arc, late=True)
    assert (point.slew, point.load) == pytest.approx((180e-12, 5e-15))
    assert (point.delay, point.transition) == pytest.approx((100e-12, 180e-12))


def test_late_ratio_joins_the_worst_in_both_orders():
    arc = unit_arc()
    settled = [result(arc, 100e-12, 60e-12)]
    fast, slow = late_result(arc, 100e-12, 60e-12), late_result(arc, 111e-12, 60e-12)
    for late in ([fast, slow], [slow, fast]):
        figures = dict(compare([arc], settled, late, []))
        assert figures["A_Y_late_delay_ps"] == pytest.approx(111)
        assert figures["worst_ratio"] == pytest.approx(2.2)
        assert figures["late_wrong"] == 0


def test_late_wrong_leaves_the_worst_ratio_out():
    arc = unit_arc()
    wrong = [data_arcs.Wrong(late_result(arc, 0, 0).case, "Y_N rose to 1.8 V")]
    figures = dict(compare([arc], [result(arc, 100e-12, 60e-12)], [], wrong))
    assert figures["late_wrong"] == 1
    assert "worst_ratio" not in figures and "A_Y_late_delay_ps" not in figures


def test_late_waves_missing_a_column_or_cut_short_fail():
    arc = unit_arc()
    case = late_result(arc, 0, 0).case
    times = data_arcs.Timing(fall=4e-9, rise=6e-9, stop=10e-9)
    units = data_arcs.Units(time=1e-9, load=1e-12, lower=0.2, upper=0.8, input=0.5, output=0.5)
    with pytest.raises(BenchError, match="no column"):
        data_arcs.late_results({"time": [0.0, 10e-9]}, [case], 1.8, units, times)
    short = {"time": [0.0, 5e-9], "v(c1_a)": [0, 0], "v(c1_y)": [0, 0], "v(c1_y_n)": [0, 0]}
    with pytest.raises(SpiceError, match="outside the simulation"):
        data_arcs.late_results(short, [case], 1.8, units, times)


def test_output_high_before_the_pin_fails(no_models, tmp_path, capsys):
    netlist = tmp_path / "early.spice"
    netlist.write_text(DELAY_LINE.read_text().replace(
        "e_y Y 0 a_late 0 1", "e_y Y early a_late 0 1\ne_early early 0 CLK 0 0.15"))
    assert no_models(netlist=netlist) != 0
    assert "before the pin rose" in capsys.readouterr().err


def test_output_that_never_rises_fails(no_models, tmp_path, capsys):
    netlist = tmp_path / "dead.spice"
    netlist.write_text(DELAY_LINE.read_text().replace("e_y Y 0 a_late 0 1", "e_y Y 0 a_late 0 0"))
    assert no_models(netlist=netlist) != 0
    assert capsys.readouterr().err.startswith("error:")


def test_missing_subckt_fails(no_models, tmp_path, capsys):
    netlist = tmp_path / "other.spice"
    netlist.write_text(DELAY_LINE.read_text().replace("zisabl_buf_1", "zisabl_inv_1"))
    assert no_models(netlist=netlist) != 0
    assert "no .subckt" in capsys.readouterr().err


def test_missing_netlist_fails(no_models, tmp_path):
    assert no_models(netlist=tmp_path / "none.spice") != 0


def test_main_fails_on_missing_arc(no_models, tmp_path, capsys):
    path = edited(tmp_path, BUF_A_N_TIMING, BUF_A_N_TIMING.replace('"A_N"', '"CLK"'))
    assert no_models(path) != 0
    assert "no data arc A_N -> Y_N" in capsys.readouterr().err


def test_main_fails_on_missing_cell(no_models, tmp_path, capsys):
    path = edited(tmp_path, 'cell ("zisabl_buf_1")', 'cell ("zisabl_buf_2")')
    assert no_models(path) != 0
    assert "not in the Liberty" in capsys.readouterr().err


def test_main_fails_on_missing_liberty(no_models, tmp_path, capsys):
    assert no_models(tmp_path / "zisabl_tt_025C_1v80.lib") != 0
    assert "not found" in capsys.readouterr().err


def test_signoff_environment(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    environment = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": DELAY_LINE,
                   "SIGNOFF_DIR": tmp_path / "run", "SIGNOFF_CORNER": TT.name,
                   "SIGNOFF_PROCESS": TT.process, "SIGNOFF_VDD": TT.vdd, "SIGNOFF_TEMP": TT.temp}
    for name, value in environment.items():
        monkeypatch.setenv(name, str(value))
    assert main(["zisabl_buf_1", "--lib", str(LIBRARY)]) == 0
    assert printed(capsys.readouterr().out)["worst_ratio"] < 0.1
    assert (tmp_path / "run" / "data_arcs.log").is_file()


def test_signoff_environment_incomplete(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", TT.name)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert main(["zisabl_buf_1", "--lib", str(LIBRARY)]) != 0
