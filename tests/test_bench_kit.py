# ============================================================================
# tests/test_bench_kit.py   energy and delay bench of kit cells
# ============================================================================
import os
import re
import statistics
from pathlib import Path

import pytest

from zisabl.benches import kit
from zisabl.benches.energy import BenchError
from zisabl.netlist import cell_spice
from zisabl.spice import Corner, SpiceError, figures, run
from zisabl.stimulus import EDGE, PERIOD, WARMUP, rise_time

CASES = Path(__file__).parent / "cases" / "kit"
CDL = CASES / "cells.cdl"
LIBERTY = CASES / "cells.lib"
TT = Corner("tt_025C_1v80", "tt", 1.8, 25)
XNOR2 = "sky130_fd_sc_hd__xnor2_1"
FF = 1e-15
PS = 1e-12


def written(tmp_path, text, name="cells.cdl"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# CDL
# ----------------------------------------------------------------------------
def test_read_cdl_converts_devices():
    cell = kit.read_cdl(CDL, "case_inv_1")
    assert cell.name == "case_inv_1"
    assert cell.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert cell.inputs == ["A"] and cell.output == "Y"
    assert cell.devices == [
        "XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28",
        "XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=1 w=1.0 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28",
    ]
    assert kit.read_cdl(CDL, "CASE_NAND2_1").inputs == ["A", "B"]


@pytest.mark.parametrize("old, new, message", [
    ("w=0.65 l=0.15 mult=1 sa", "w=0.65 l=0.15 mult sa", "parameter 'mult' not read"),
    ("w=0.65 l=0.15 mult=1 sa", "w=0.65 l=0.15 mult=1 xj=2 sa", "unknown parameter 'xj'"),
    ("w=0.65 l=0.15 mult=1 sa", "w=0.65u l=0.15 mult=1 sa", "w = '0.65u' is not a number"),
    ("w=0.65 l=0.15 mult=1 sa", "l=0.15 mult=1 sa", "has no w"),
    ("VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1", "VNB res_generic m=1 w=0.65 l=0.15 mult=1",
     "not a MOS device card"),
    ("MMN0 Y A VGND", "RR0 Y A 10\nMMN0 Y A VGND", "line not read in case_inv_1"),
    ("*.PININFO A:I VGND:I", "*.PININFO A VGND:I", "pin direction 'A' not read"),
    ("VPWR:I Y:O\n", "VPWR:I\n", "pin directions of case_inv_1 do not name its ports"),
    ("VPWR:I Y:O\n", "VPWR:I Y:I\n", "needs inputs and exactly one output"),
    (".ENDS case_inv_1", "", "has no .ends"),
])
def test_read_cdl_refuses_garbled_cells(tmp_path, old, new, message):
    text = CDL.read_text().split(".SUBCKT case_nand2_1")[0]
    assert old in text
    with pytest.raises(BenchError, match=re.escape(message)):
        kit.read_cdl(written(tmp_path, text.replace(old, new, 1)), "case_inv_1")


def test_read_cdl_refuses_a_missing_cell_or_file(tmp_path):
    with pytest.raises(BenchError, match="no subcircuit case_nor2_1"):
        kit.read_cdl(CDL, "case_nor2_1")
    with pytest.raises(BenchError, match="CDL not found"):
        kit.read_cdl(tmp_path / "absent.cdl", "case_inv_1")
    with pytest.raises(BenchError, match="continuation with nothing"):
        kit.read_cdl(written(tmp_path, "+ w=1\n"), "case_inv_1")


def test_read_cdl_needs_the_supply_pins(tmp_path):
    text = (".SUBCKT case_buf A VGND VPWR Y\n*.PININFO A:I VGND:I VPWR:I Y:O\n"
            "MMN0 Y A VGND VGND nfet_01v8 w=0.65 l=0.15\n.ENDS\n")
    with pytest.raises(BenchError, match="no supply pin VNB, VPB"):
        kit.read_cdl(written(tmp_path, text), "case_buf")


# ----------------------------------------------------------------------------
# Function
# ----------------------------------------------------------------------------
def test_liberty_function_of_the_output_pin():
    assert kit.liberty_function(LIBERTY, "case_inv_1", "Y") == "(!A)"
    assert kit.liberty_function(LIBERTY, "case_nand2_1", "Y") == "(!A) | (!B)"


def test_liberty_function_refuses_what_is_not_there(tmp_path):
    with pytest.raises(BenchError, match="no cell case_nor2_1"):
        kit.liberty_function(LIBERTY, "case_nor2_1", "Y")
    with pytest.raises(BenchError, match="has no pin X"):
        kit.liberty_function(LIBERTY, "case_inv_1", "X")
    # the next pin's function and power_down_function are not the output's
    with pytest.raises(BenchError, match="pin Y of case_nofunction_1 has no function"):
        kit.liberty_function(LIBERTY, "case_nofunction_1", "Y")
    with pytest.raises(BenchError, match="Liberty not found"):
        kit.liberty_function(tmp_path / "absent.lib", "case_inv_1", "Y")


def truth(expression, names):
    function = kit.logic(expression, names)
    return [function(**code) for code in kit.input_codes(names)]


@pytest.mark.parametrize("expression, names, table", [
    ("(!A&!B) | (A&B)", ["A", "B"], [True, False, False, True]),
    ("(A1&A2) | (B1)", ["A1", "A2", "B1"], [False, True, False, True, False, True, True, True]),
    ("A | B & C", ["A", "B", "C"], [False, False, False, True, True, True, True, True]),
    ("A*B+!C", ["A", "B", "C"], [True, False, True, False, True, False, True, True]),
    ("!A ^ B", ["A", "B"], [True, False, False, True]),
])
def test_logic_follows_liberty_precedence(expression, names, table):
    assert truth(expression, names) == table


@pytest.mark.parametrize("expression, message", [
    ("(A & B", "lacks a ')'"),
    ("A &", "ends early"),
    ("A & Q", "'Q' is not an input"),
    ("A B", "'B' not read"),
])
def test_logic_refuses_garbled_functions(expression, message):
    with pytest.raises(BenchError, match=re.escape(message)):
        kit.logic(expression, ["A", "B"])


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("count", [2, 4, 8])
def test_code_order_counts_every_ordered_pair_once(count):
    order = kit.code_order(count)
    pairs = [(order[cycle - 1], order[cycle]) for cycle in range(WARMUP, len(order))]
    assert sorted(pairs) == [(first, second) for first in range(count) for second in range(count)]
    with pytest.raises(BenchError):
        kit.code_order(1)


def test_held_input_moves_one_edge_after_the_rise():
    text = kit.held([0, 1, 1, 0], 1.8)
    first, third = rise_time(1) + EDGE, rise_time(3) + EDGE
    expected = [(0.0, 0.0), (first, 0.0), (first + EDGE, 1.8), (third, 1.8), (third + EDGE, 0.0)]
    assert text == " ".join(f"{time / PS:.0f}p {level:g}" for time, level in expected)


def test_deck_gives_each_view_its_supply_drivers_and_load(monkeypatch):
    monkeypatch.setattr(kit, "header", lambda corner: "* models\n")
    cell = kit.read_cdl(CDL, "case_nand2_1")
    views = [kit.View("cdl", kit.SCHEMATIC, cell.ports),
             kit.View("layout", "case_nand2_1", ["B", "A", "VPWR", "VPB", "VNB", "VGND", "Y"])]
    text = kit.deck(cell, views, ["extracted.spice"], TT, kit.code_order(4))
    assert text.startswith("* zisabl kit-cell bench, case_nand2_1 at tt_025C_1v80\n")
    assert ".include extracted.spice" in text
    assert ".subckt kit_schematic A B VGND VNB VPB VPWR Y" in text
    assert "xcdl cdl_a cdl_b 0 0 cdl_vpwr cdl_vpwr cdl_y kit_schematic" in text
    assert "xlayout layout_b layout_a layout_vpwr layout_vpwr 0 0 layout_y case_nand2_1" in text
    assert "vvpwr_cdl cdl_vpwr 0 1.8" in text and "vvpwr_layout layout_vpwr 0 1.8" in text
    assert "ccdl cdl_y 0 5f" in text and "clayout layout_y 0 5f" in text
    assert "xsecond_layout_b middle_layout_b layout_b vdrive driver_inverter" in text
    assert "v(cdl_vpwr) i(vvpwr_cdl) v(cdl_y) v(cdl_a) v(cdl_b) v(layout_vpwr)" in text
    assert "cdl_y 0 10f" in kit.deck(cell, views[:1], [], TT, kit.code_order(4), load=10 * FF)


def test_layout_view_needs_the_same_ports(tmp_path):
    cell = kit.read_cdl(CDL, "case_inv_1")
    good = written(tmp_path, ".subckt case_inv_1 Y A VPWR VPB VNB VGND\nC1 Y VGND 1f\n.ends\n", "a.spice")
    assert kit.layout_view(cell, good).ports == ["Y", "A", "VPWR", "VPB", "VNB", "VGND"]
    bad = written(tmp_path, ".subckt case_inv_1 Y A VPWR VGND\nC1 Y VGND 1f\n.ends\n", "b.spice")
    with pytest.raises(BenchError, match="has ports Y A VPWR VGND"):
        kit.layout_view(cell, bad)


# ----------------------------------------------------------------------------
# Energy and deviation
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("values, expected", [
    ([10.0, 20.0, 15.0], 0.5),
    ([20.0, 10.0, 15.0], 0.5),
    ([-2.0, 20.0, 0.0], 1.1),
    ([20.0, -2.0, 0.0], 1.1),
])
def test_deviation_either_order_and_with_returned_charge(values, expected):
    assert kit.deviation(values) == pytest.approx(expected)


@pytest.mark.parametrize("values", [[], [0.0, -1.0]])
def test_deviation_refuses_no_energy(values):
    with pytest.raises(BenchError):
        kit.deviation(values)


def test_cycle_energies_integrate_grid_rise_to_grid_rise():
    # 1 mA for 10 ps in cycle 2 and 2 mA for 10 ps in cycle 3, at 1.8 V
    view = kit.View("cdl", kit.SCHEMATIC, [])
    times = [step * PS for step in range(0, int(rise_time(4) / PS) + 2)]
    pulses = {rise_time(2) + 300 * PS: 1e-3, rise_time(3) + 1900 * PS: 2e-3}
    current = [-sum(amperes for start, amperes in pulses.items() if start <= time < start + 10 * PS)
               for time in times]
    waves = {"time": times, "v(cdl_vpwr)": [1.8] * len(times), "i(vvpwr_cdl)": current}
    found = kit.cycle_energies(waves, view, 4)
    assert found == pytest.approx([18 * FF, 36 * FF], rel=0.02)


# ----------------------------------------------------------------------------
# Delay and slew
# ----------------------------------------------------------------------------
def pwl(points, times):
    values = []
    for time in times:
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= time <= t1:
                values.append(v0 + (v1 - v0) * (time - t0) / (t1 - t0) if t1 > t0 else v1)
                break
        else:
            values.append(points[-1][1] if time > points[-1][0] else points[0][1])
    return values


def inverter_waves(delays, slews, vdd=1.8, glitch=False):
    """Ideal input of an inverter and its output, delays and 20-80 slews per toggling cycle."""
    order = kit.code_order(2)
    end = rise_time(len(order)) + PERIOD / 4
    times = [step * PS for step in range(int(end / PS) + 1)]
    level = {0: 0.0, 1: vdd}
    pin = [(0.0, level[order[0]])]
    out = [(0.0, level[1 - order[0]])]
    toggles = iter(zip(delays, slews))
    for cycle in range(1, len(order)):
        if order[cycle] == order[cycle - 1]:
            continue
        start = rise_time(cycle) + EDGE
        pin += [(start, level[order[cycle - 1]]), (start + EDGE, level[order[cycle]])]
        delay, slew = next(toggles)
        middle = start + EDGE / 2 + delay
        ramp = slew / 0.6
        begin, after = level[order[cycle]], level[1 - order[cycle]]
        if glitch:
            out += [(start, begin), (start + 5 * PS, vdd / 2 + (after - vdd / 2) * 0.2), (start + 10 * PS, begin)]
        out += [(middle - ramp / 2, begin), (middle + ramp / 2, after)]
    pin.append((end, pin[-1][1]))
    out.append((end, out[-1][1]))
    return order, {"time": times, "v(cdl_a)": pwl(pin, times), "v(cdl_y)": pwl(out, times)}


INVERTER = kit.KitCell("case_inv_1", ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], ["A"], "Y", [])
VIEW = kit.View("cdl", kit.SCHEMATIC, INVERTER.ports)


def invert(A):
    return not A


@pytest.mark.parametrize("glitch", [False, True])
def test_arcs_measure_each_toggle_from_the_moving_input(glitch):
    # order 1 1 0 0 1 1: cycle 2 rises the output, cycle 4 lets it fall
    order, waves = inverter_waves([80 * PS, 60 * PS], [40 * PS, 30 * PS], glitch=glitch)
    found = kit.arcs(waves, INVERTER, VIEW, invert, order, 1.8)
    assert [(arc.cycle, arc.previous, arc.code, arc.pin, arc.rising) for arc in found] == [
        (2, "1", "0", "A", True), (4, "0", "1", "A", False)]
    assert [arc.delay / PS for arc in found] == pytest.approx([80.0, 60.0], abs=0.01)
    assert [arc.slew / PS for arc in found] == pytest.approx([40.0, 30.0], abs=0.01)


@pytest.mark.parametrize("delays, cycle", [((80, 60), 2), ((60, 80), 4)])
def test_worst_arc_either_order(delays, cycle):
    order, waves = inverter_waves([delay * PS for delay in delays], [40 * PS, 30 * PS])
    slowest = kit.worst(kit.arcs(waves, INVERTER, VIEW, invert, order, 1.8))
    assert slowest.cycle == cycle and slowest.delay / PS == pytest.approx(80.0, abs=0.01)
    lines = kit.figures(VIEW, INVERTER, [1.0 * FF, 2.0 * FF],
                        kit.arcs(waves, INVERTER, VIEW, invert, order, 1.8))
    values = figures("\n".join(lines))
    assert values["delay_ps"] == pytest.approx(80.0, abs=0.01)
    assert values["slew_ps"] == pytest.approx({2: 40.0, 4: 30.0}[cycle], abs=0.01)
    assert values["deviation_pct"] == pytest.approx(50.0)


def test_worst_of_no_arcs_fails():
    with pytest.raises(BenchError, match="no input transition toggles"):
        kit.worst([])


def test_arcs_fail_when_the_output_never_moves():
    order, waves = inverter_waves([80 * PS, 60 * PS], [40 * PS, 30 * PS])
    waves["v(cdl_y)"] = [0.0] * len(waves["time"])
    with pytest.raises(BenchError, match="no rising crossing"):
        kit.arcs(waves, INVERTER, VIEW, invert, order, 1.8)


def test_check_levels_names_an_unsettled_output():
    order, waves = inverter_waves([80 * PS, 60 * PS], [40 * PS, 30 * PS])
    kit.check_levels(waves, INVERTER, VIEW, invert, order, 1.8)
    with pytest.raises(BenchError, match=r"cdl cycle 0 code 1: Y = 0.000 V at the end of the cycle"):
        kit.check_levels(waves, INVERTER, VIEW, lambda A: bool(A), order, 1.8)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
@pytest.fixture
def by_hand(monkeypatch, tmp_path):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr(kit, "header", lambda corner: "* models\n")
    return ["case_inv_1", "--corner", "tt_025C_1v80", "--cdl", str(CDL), "--liberty", str(LIBERTY),
            "--dir", str(tmp_path / "run")]


def test_command_fails_on_a_cell_missing_from_the_cdl(by_hand, capsys):
    assert kit.main(["case_nor2_1"] + by_hand[1:]) == 1
    assert "no subcircuit case_nor2_1" in capsys.readouterr().err


def test_command_fails_on_a_garbled_cdl(by_hand, tmp_path, capsys):
    garbled = written(tmp_path, CDL.read_text().replace("m=1 w=0.65", "m=1 w 0.65", 1))
    assert kit.main(by_hand[:4] + [str(garbled)] + by_hand[5:]) == 1
    assert "parameter 'w' not read" in capsys.readouterr().err


def test_command_fails_without_a_kit(by_hand, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert kit.main(by_hand[:3]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err
    monkeypatch.setenv("PDK_ROOT", "nokit")
    assert kit.main(by_hand[:3]) == 1
    assert "not found" in capsys.readouterr().err
    assert kit.main(["case_inv_1"]) == 1
    assert "give --corner" in capsys.readouterr().err


def test_command_fails_when_ngspice_fails(by_hand, monkeypatch, capsys):
    def run(deck, folder, name):
        raise SpiceError("ngspice exited with 1")
    monkeypatch.setattr(kit, "run", run)
    assert kit.main(by_hand) == 1
    assert "exited with 1" in capsys.readouterr().err


@pytest.mark.parametrize("output, message", [
    (None, "no simulation output"),
    ("time v(cdl_vpwr) i(vvpwr_cdl) v(cdl_a)\n0 1.8 0 0\n1e-9 1.8 0 0\n", "no column v(cdl_y)"),
    ("time v(cdl_vpwr) i(vvpwr_cdl) v(cdl_y) v(cdl_a)\n0 1.8 0 x 0\n", "not a number"),
])
def test_command_fails_on_a_missing_measurement(by_hand, monkeypatch, capsys, output, message):
    def run(deck, folder, name):
        if output is not None:
            (Path(folder) / kit.WAVES).write_text(output)
        return ""
    monkeypatch.setattr(kit, "run", run)
    assert kit.main(by_hand) == 1
    assert message in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Kit xnor2 in ngspice: load step, second view and measures on the waveform
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def xnor2_runs(tmp_path_factory):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    cdl, liberty = kit.kit_file(kit.CDL), kit.kit_file(kit.LIBERTY)
    cell = kit.read_cdl(cdl, XNOR2)
    folder = tmp_path_factory.mktemp("kit")
    # the CDL's own devices as a second netlist, which must read the same
    same = folder / "same.spice"
    same.write_text("\n".join([f".subckt {XNOR2} {' '.join(reversed(cell.ports))}", *cell.devices,
                               f".ends {XNOR2}", ""]))
    runs = {}
    for load, netlist in ((5 * FF, same), (10 * FF, None)):
        where = folder / f"{load / FF:.0f}fF"
        runs[load] = (where, kit.bench(XNOR2, cdl, liberty, netlist, where, TT, load))
    return cell, runs


def by_edge(cell, measured):
    function = kit.logic("(!A&!B) | (A&B)", cell.inputs)
    codes = kit.input_codes(cell.inputs)
    order = kit.code_order(4)
    groups = {"rise": [], "fall": [], "steady": []}
    for cycle, value in zip(range(WARMUP, len(order)), measured.energies):
        before, after = function(**codes[order[cycle - 1]]), function(**codes[order[cycle]])
        groups["steady" if before == after else "rise" if after else "fall"].append(value)
    return {name: statistics.fmean(values) for name, values in groups.items()}


def test_load_step_costs_c_vdd_squared_on_rising_cycles_only(xnor2_runs):
    cell, runs = xnor2_runs
    light, heavy = by_edge(cell, runs[5 * FF][1]["cdl"]), by_edge(cell, runs[10 * FF][1]["cdl"])
    step = 5 * FF * TT.vdd ** 2
    assert light["rise"] > step
    assert heavy["rise"] - light["rise"] == pytest.approx(step, rel=0.05)
    assert abs(heavy["fall"] - light["fall"]) < 0.05 * step
    assert abs(heavy["steady"] - light["steady"]) < 0.05 * step


def test_second_view_of_the_same_devices_reads_the_same(xnor2_runs):
    _, runs = xnor2_runs
    measured = runs[5 * FF][1]
    assert measured["layout"].energies == pytest.approx(measured["cdl"].energies, rel=1e-3, abs=0.01 * FF)
    assert [arc.delay for arc in measured["layout"].arcs] == pytest.approx(
        [arc.delay for arc in measured["cdl"].arcs], abs=0.1 * PS)


def test_delay_and_slew_agree_with_ngspice_measures(xnor2_runs):
    _, runs = xnor2_runs
    folder, measured = runs[5 * FF]
    slowest = kit.worst(measured["cdl"].arcs)
    start = rise_time(slowest.cycle)
    moved = "rise" if slowest.code[["A", "B"].index(slowest.pin)] == "1" else "fall"
    edge = "rise" if slowest.rising else "fall"
    low, high = (0.2 * TT.vdd, 0.8 * TT.vdd) if slowest.rising else (0.8 * TT.vdd, 0.2 * TT.vdd)
    measures = [
        f"meas tran check_delay trig v(cdl_{slowest.pin.lower()}) val={TT.vdd / 2:g} {moved}=1 "
        f"td={start:g} targ v(cdl_y) val={TT.vdd / 2:g} {edge}=1 td={start:g}",
        f"meas tran check_slew trig v(cdl_y) val={low:g} {edge}=1 td={start:g} "
        f"targ v(cdl_y) val={high:g} {edge}=1 td={start:g}",
    ]
    deck = (folder / "kit.spice").read_text()
    deck = re.sub(r"^wrdata .*$", "\n".join(measures), deck, count=1, flags=re.MULTILINE)
    values = figures(run(deck, folder / "measures", "measures"))
    assert values["check_delay"] == pytest.approx(slowest.delay, abs=0.5 * PS)
    assert values["check_slew"] == pytest.approx(slowest.slew, abs=0.5 * PS)


# ----------------------------------------------------------------------------
# SABL cells
# ----------------------------------------------------------------------------
def buf_waves(delays, vdd=1.8):
    """Ideal buf pins and outputs: each rising rail 100 ps after the rise, the output delays later."""
    order = kit.energy_bench.code_order(2)
    end = rise_time(len(order)) + PERIOD / 4
    times = [step * PS for step in range(int(end / PS) + 1)]
    shapes = {"v(in_a)": [], "v(in_a_n)": [], "v(y)": [], "v(y_n)": []}
    for cycle, index in enumerate(order):
        start = rise_time(cycle)
        high = {"v(in_a)": index == 1, "v(in_a_n)": index == 0, "v(y)": index == 1, "v(y_n)": index == 0}
        for name, on in high.items():
            if not on:
                continue
            begins = start + 100 * PS - 10 * PS + (delays[cycle] if name.startswith("v(y") else 0.0)
            shapes[name].append((begins, begins + 20 * PS, start + PERIOD / 2, start + PERIOD / 2 + 20 * PS))
    waves = {"time": times}
    for name, pulses in shapes.items():
        points = [(0.0, 0.0)]
        for begins, top, falls, bottom in pulses:
            points += [(begins, 0.0), (top, vdd), (falls, vdd), (bottom, 0.0)]
        points.append((end, 0.0))
        waves[name] = pwl(points, times)
    return order, waves


@pytest.mark.parametrize("slow", [WARMUP, WARMUP + 3])
def test_sabl_arcs_from_the_rising_input_rail(slow):
    order = kit.energy_bench.code_order(2)
    delays = [50 * PS] * len(order)
    delays[slow] = 70 * PS
    order, waves = buf_waves(delays)
    found = kit.sabl_arcs(waves, {"A": "A_N"}, lambda A: bool(A), order, 1.8)
    assert len(found) == len(order) - WARMUP
    for arc in found:
        code = order[arc.cycle]
        assert arc.pin == ("A" if code else "A_N") and arc.rising == bool(code)
        assert arc.delay / PS == pytest.approx(delays[arc.cycle] / PS, abs=0.01)
        assert arc.slew / PS == pytest.approx(12.0, abs=0.01)
    assert kit.worst(found).cycle == slow


def test_sabl_command_fails_without_its_netlist_or_cell(monkeypatch, tmp_path, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert kit.main(["zisabl_buf_1", "--corner", "tt_025C_1v80", "--netlist",
                     str(tmp_path / "absent.spice"), "--dir", str(tmp_path)]) == 1
    assert "netlist not found" in capsys.readouterr().err
    assert kit.main(["zisabl_xor9_1", "--corner", "tt_025C_1v80", "--dir", str(tmp_path)]) == 1
    assert "no SABL cell 'xor9'" in capsys.readouterr().err


def test_sabl_delay_agrees_with_an_ngspice_measure(tmp_path):
    netlist = tmp_path / "zisabl_buf_1.spice"
    netlist.write_text(cell_spice("zisabl_buf_1"))
    measured = kit.sabl_bench("zisabl_buf_1", netlist, tmp_path / "run", TT)
    slowest = kit.worst(measured.arcs)
    start = rise_time(slowest.cycle)
    output = "y" if slowest.rising else "y_n"
    half = f"{TT.vdd / 2:g}"
    measures = [
        f"meas tran check_delay trig v(in_{slowest.pin.lower()}) val={half} rise=1 td={start:g} "
        f"targ v({output}) val={half} rise=1 td={start:g}",
        f"meas tran check_slew trig v({output}) val={0.2 * TT.vdd:g} rise=1 td={start:g} "
        f"targ v({output}) val={0.8 * TT.vdd:g} rise=1 td={start:g}",
    ]
    deck = (tmp_path / "run" / "kit.spice").read_text()
    deck = re.sub(r"^wrdata .*$", "\n".join(measures), deck, count=1, flags=re.MULTILINE)
    values = figures(run(deck, tmp_path / "measures", "measures"))
    assert 50 * PS < slowest.delay < 500 * PS
    assert values["check_delay"] == pytest.approx(slowest.delay, abs=0.5 * PS)
    assert values["check_slew"] == pytest.approx(slowest.slew, abs=0.5 * PS)
