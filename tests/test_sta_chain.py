# ============================================================================
# tests/test_sta_chain.py   OpenSTA arrival through both rails of a pair
# ============================================================================
import bisect
import re
import shutil
import subprocess

import pytest

from zisabl import ROOT
from zisabl.liberty import read_liberty

NETLIST = ROOT / "tests" / "cases" / "sta" / "and2_chain.v"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
EARLY, LATE = 1.0, 2.0          # ns, input delays of the two rails
SLEW = 0.1                      # ns, a grid point of every table
ARRIVAL = re.compile(r"^arrival (\S+) (\S+)$", re.MULTILINE)

SCRIPT = """\
read_liberty {liberty}
read_verilog {netlist}
link_design and2_chain
create_clock -name vclk -period 20
set_input_delay 0 -clock vclk [get_ports {{a a_n b b_n clk}}]
{delays}
set_input_transition {slew} [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
report_checks -path_delay max -through [get_pins gate/Y_N] -fields {{slew cap}} -digits 5
puts "arrival gate/Y_N [get_property [get_pins gate/Y_N] arrival_max_rise]"
puts "arrival gate/Y [get_property [get_pins gate/Y] arrival_max_rise]"
"""


# ----------------------------------------------------------------------------
# OpenSTA
# ----------------------------------------------------------------------------
def arrivals(liberty, delays, folder):
    """Rise arrival (ns) at the and2 outputs with the given input delays."""
    sta = shutil.which("sta")
    assert sta is not None, "OpenSTA (sta) is not on PATH"
    lines = "\n".join(f"set_input_delay {delay} -clock vclk [get_ports {port}]"
                      for port, delay in delays.items())
    # OpenSTA 3.1 crashes on an arrival property read before any report
    script = folder / "chain.tcl"
    script.write_text(SCRIPT.format(liberty=liberty, netlist=NETLIST, delays=lines, slew=SLEW))
    done = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr + done.stdout
    assert "Warning" not in done.stdout and "Error" not in done.stdout, done.stdout
    found = {pin: float(value) for pin, value in ARRIVAL.findall(done.stdout)}
    assert set(found) == {"gate/Y_N", "gate/Y"}, done.stdout
    return found


# ----------------------------------------------------------------------------
# Hand check from the tables
# ----------------------------------------------------------------------------
def _numbers(value):
    return [float(field) for field in str(getattr(value, "value", value)).split(",")]


def _cell(library, name):
    return next(cell for cell in library.get_groups("cell") if str(cell.args[0]).strip('"') == name)


def _pin(cell, name):
    return next(pin for pin in cell.get_groups("pin") if str(pin.args[0]).strip('"') == name)


def table_delay(library, related, slew, load):
    """cell_rise of related -> and2 Y_N, at a grid slew and linear in load."""
    timings = [group for group in _pin(_cell(library, "zisabl_and2_1"), "Y_N").get_groups("timing")
               if str(group["related_pin"]).strip('"') == related]
    assert len(timings) == 1, f"{len(timings)} arcs {related} -> Y_N"
    timing = timings[0]
    table = timing.get_groups("cell_rise")[0]
    slews, loads = _numbers(table["index_1"][0]), _numbers(table["index_2"][0])
    row = list(table.get_array("values")[slews.index(slew)])
    upper = min(max(bisect.bisect_left(loads, load), 1), len(loads) - 1)
    share = (load - loads[upper - 1]) / (loads[upper] - loads[upper - 1])
    return row[upper - 1] + share * (row[upper] - row[upper - 1])


def pin_load(library):
    pin = _pin(_cell(library, "zisabl_buf_1"), "A_N")
    return float(str(pin["rise_capacitance"]))


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("true, complement", [("a", "a_n"), ("b", "b_n")])
def test_later_rail_of_a_pair_sets_the_arrival_at_y_n(corner, true, complement, tmp_path):
    liberty = ROOT / "lib" / f"zisabl_{corner}.lib"
    library = read_liberty(liberty)
    load = pin_load(library)

    for late, early in ((true, complement), (complement, true)):
        found = arrivals(liberty, {late: LATE, early: EARLY}, tmp_path)
        expected = LATE + table_delay(library, late.upper(), SLEW, load)
        assert found["gate/Y_N"] == pytest.approx(expected, abs=1e-4), (late, found)

        # the earlier rail, moved later still behind the other, changes nothing
        moved = arrivals(liberty, {late: LATE, early: EARLY + 0.5}, tmp_path)
        assert moved["gate/Y_N"] == pytest.approx(found["gate/Y_N"], abs=1e-6)

        # the later rail moves the arrival one for one
        later = arrivals(liberty, {late: LATE + 0.5, early: EARLY}, tmp_path)
        assert later["gate/Y_N"] == pytest.approx(found["gate/Y_N"] + 0.5, abs=1e-4)


@pytest.mark.parametrize("corner", CORNERS)
def test_y_follows_only_the_true_rails(corner, tmp_path):
    liberty = ROOT / "lib" / f"zisabl_{corner}.lib"
    early = arrivals(liberty, {"a": EARLY, "a_n": LATE}, tmp_path)
    late = arrivals(liberty, {"a": EARLY, "a_n": LATE + 0.5}, tmp_path)
    assert late["gate/Y"] == pytest.approx(early["gate/Y"], abs=1e-6)
    assert early["gate/Y"] < LATE


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(AssertionError):
        arrivals(tmp_path / "missing.lib", {"a": LATE, "a_n": EARLY}, tmp_path)
