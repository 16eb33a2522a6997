# ============================================================================
# tests/test_energy_bench.py   energy bench of SABL cells
# ============================================================================
import csv
import itertools
from pathlib import Path

import pytest

from zisabl.benches import energy as bench
from zisabl.cells import and2, buf
from zisabl.energy import Cycle
from zisabl.netlist import cell_spice
from zisabl.spice import Corner, SpiceError
from zisabl.stimulus import PERIOD, WARMUP, legal_codes, rise_time

CASES = Path(__file__).parent / "cases"
NETLIST = CASES / "energy_netlist.spice"
TT = Corner("tt_025C_1v80", "tt", 1.8, 25)


# ----------------------------------------------------------------------------
# Code order
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("count, length", [(2, 3), (4, 3), (8, 2)])
def test_code_order_holds_every_word(count, length):
    order = bench.code_order(count)
    counted = range(WARMUP, len(order))
    words = {tuple(order[cycle - length + 1:cycle + 1]) for cycle in counted}
    assert words == set(itertools.product(range(count), repeat=length))
    assert len(order) - WARMUP == count ** length


def test_code_order_needs_two_codes():
    with pytest.raises(bench.BenchError):
        bench.code_order(1)


# ----------------------------------------------------------------------------
# Deviation, memory and input charge
# ----------------------------------------------------------------------------
def test_deviation_either_order():
    assert bench.deviation([40.0, 39.0, 41.0]) == pytest.approx(2 / 41)
    assert bench.deviation([41.0, 39.0, 40.0]) == pytest.approx(2 / 41)
    with pytest.raises(bench.BenchError):
        bench.deviation([])
    with pytest.raises(bench.BenchError):
        bench.deviation([40.0, 0.0])


def test_nsd_by_hand():
    # mean 40, deviations of 1, 1 and 0, 0 give a standard deviation of sqrt(0.5)
    assert bench.nsd([39.0, 41.0, 40.0, 40.0]) == pytest.approx(0.5 ** 0.5 / 40)
    with pytest.raises(bench.BenchError):
        bench.nsd([])
    with pytest.raises(bench.BenchError):
        bench.nsd([40.0, -1.0])


def test_memory_takes_the_worst_code_either_order():
    # code 0 spreads 2 of 100 over its previous codes, code 1 spreads 1 of 50
    wide = {(0, 0): [100.0], (1, 0): [98.0, 98.0]}
    narrow = {(0, 1): [50.0], (1, 1): [49.5, 49.5]}
    assert bench.memory({**wide, **narrow}) == pytest.approx(0.02)
    assert bench.memory({**narrow, **wide}) == pytest.approx(0.02)
    swapped = {(0, 0): [100.0], (1, 0): [99.5], (0, 1): [50.0], (1, 1): [49.0]}
    assert bench.memory(swapped) == pytest.approx(0.02)


def test_memory_averages_each_transition():
    groups = {(0, 0): [99.0, 101.0], (1, 0): [100.0], (0, 1): [50.0], (1, 1): [50.0]}
    assert bench.memory(groups) == pytest.approx(0.0)


def test_memory_needs_two_previous_codes():
    with pytest.raises(bench.BenchError, match="only one previous code"):
        bench.memory({(0, 0): [1.0], (1, 0): [1.0], (0, 1): [1.0]})
    with pytest.raises(bench.BenchError):
        bench.memory({})


def test_by_transition_groups_and_counts():
    order = [1, 0, 0, 1, 1, 0]
    groups = bench.by_transition(order, [1.0, 2.0, 3.0, 4.0])
    assert groups == {(0, 0): [1.0], (0, 1): [2.0], (1, 1): [3.0], (1, 0): [4.0]}
    with pytest.raises(bench.BenchError):
        bench.by_transition(order, [1.0, 2.0, 3.0])


def charges(a_true, a_complement, b_true, b_complement):
    """Charge by rail and code for and2, with each rail's rise charge given."""
    rises = {"A": a_true, "A_N": a_complement, "B": b_true, "B_N": b_complement}
    found = {rail: {} for rail in rises}
    for index, code in enumerate(legal_codes(and2.INPUTS)):
        for true, complement in and2.INPUTS.items():
            high = true if code[true] else complement
            low = complement if code[true] else true
            found[high][index] = rises[high]
            found[low][index] = -0.1
    return found


def test_input_charge_takes_the_worst_pair_either_order():
    # over the four codes each rail rises twice
    a_worse = bench.pair_charges(charges(1.0, 1.3, 2.0, 1.9), and2.INPUTS, 4)
    b_worse = bench.pair_charges(charges(1.0, 1.1, 2.0, 2.3), and2.INPUTS, 4)
    assert bench.input_charge(a_worse) == pytest.approx(0.6)
    assert bench.input_charge(b_worse) == pytest.approx(0.6)
    assert bench.rise_charge(a_worse) == pytest.approx(0.3)
    assert bench.rise_charge(b_worse) == pytest.approx(0.3)


def test_input_charge_needs_every_code():
    found = charges(1.0, 1.0, 1.0, 1.0)
    del found["B_N"][3]
    with pytest.raises(bench.BenchError, match="B_N"):
        bench.pair_charges(found, and2.INPUTS, 4)
    with pytest.raises(bench.BenchError):
        bench.pair_charges(charges(1.0, 1.0, 1.0, 1.0), and2.INPUTS, 2)


# ----------------------------------------------------------------------------
# Logic and node levels
# ----------------------------------------------------------------------------
def outputs(inputs, function, order, vdd, wrong=None, stuck=None):
    """Ideal rails: the code's rail high from 200 ps to 1100 ps after each rise."""
    codes = legal_codes(inputs)
    waves = {"time": [0.0], "v(y)": [0.0], "v(y_n)": [0.0]}
    for cycle, index in enumerate(order):
        high = function(**codes[index]) != (cycle == wrong)
        start = rise_time(cycle)
        for offset, on in ((0.2e-9, False), (0.3e-9, True), (1.1e-9, True), (1.2e-9, cycle == stuck)):
            waves["time"].append(start + offset)
            waves["v(y)"].append(vdd if on and high else 0.0)
            waves["v(y_n)"].append(vdd if on and not high else 0.0)
    waves["time"].append(rise_time(len(order)) + PERIOD / 4)
    waves["v(y)"].append(0.0)
    waves["v(y_n)"].append(0.0)
    return waves


def test_check_logic_passes_and_fails_a_cycle():
    order = bench.code_order(4)
    bench.check_logic(outputs(and2.INPUTS, and2.function, order, 1.8), and2.INPUTS, and2.function,
                      order, 1.8)
    with pytest.raises(bench.BenchError, match="cycle 40 .*end of evaluation"):
        bench.check_logic(outputs(and2.INPUTS, and2.function, order, 1.8, wrong=40), and2.INPUTS,
                          and2.function, order, 1.8)
    with pytest.raises(bench.BenchError, match="cycle 7 .*end of precharge"):
        bench.check_logic(outputs(and2.INPUTS, and2.function, order, 1.8, stuck=7), and2.INPUTS,
                          and2.function, order, 1.8)


def test_node_levels_pick_highest_and_lowest_either_order():
    times = [rise_time(0), rise_time(0) + PERIOD / 2, rise_time(1), rise_time(1) + PERIOD / 2, rise_time(2)]
    first = [0.0, 0.05, -0.2, 0.01, -0.1]
    second = [0.0, 0.02, -0.1, 0.07, -0.3]
    for a, b in ((first, second), (second, first)):
        waves = {"time": times, "v(xdut.n1)": a, "v(xdut.n2)": b}
        assert bench.node_levels(waves, ["n1", "n2"], [0, 1]) == pytest.approx((0.07, -0.3))
    with pytest.raises(bench.BenchError):
        bench.node_levels(waves, [], [0, 1])


# ----------------------------------------------------------------------------
# Netlist and deck
# ----------------------------------------------------------------------------
def test_read_subckt_of_an_extracted_netlist():
    subckt = bench.read_subckt(NETLIST, "cell_two")
    assert subckt.ports == ["A", "A_N", "B", "B_N", "CLK", "VGND", "VNB", "VPB", "VPWR", "Y", "Y_N"]
    assert subckt.internal == ["dy", "dy_n", "f", "n1", "n2"]


def test_read_subckt_of_a_schematic_netlist(tmp_path):
    path = tmp_path / "zisabl_buf_1.spice"
    path.write_text(cell_spice("zisabl_buf_1"))
    subckt = bench.read_subckt(path, "zisabl_buf_1")
    assert subckt.ports[:2] == ["A", "A_N"]
    assert subckt.internal == ["dy", "dy_n", "f"]


def test_read_subckt_refuses_bad_netlists(tmp_path):
    with pytest.raises(bench.BenchError, match="not found"):
        bench.read_subckt(tmp_path / "missing.spice", "cell_two")
    with pytest.raises(bench.BenchError, match="no subcircuit"):
        bench.read_subckt(NETLIST, "cell_three")
    with pytest.raises(bench.BenchError, match="not read"):
        bench.read_subckt(NETLIST, "cell_garbled")
    with pytest.raises(bench.BenchError, match="no .ends"):
        bench.read_subckt(NETLIST, "cell_open")


def test_deck_connects_ports_by_name(monkeypatch):
    monkeypatch.setattr(bench, "header", lambda corner: "* models\n")
    subckt = bench.read_subckt(NETLIST, "cell_two")
    order = bench.code_order(4)
    text = bench.deck("cell_two", subckt, and2.INPUTS, Path("netlist.spice"), TT, order)
    assert text.startswith("* zisabl energy bench, cell_two at tt_025C_1v80\n")
    assert "xdut in_a in_a_n in_b in_b_n clk 0 0 vpwr vpwr y y_n cell_two" in text
    assert "cy y 0 5f" in text and "cy_n y_n 0 5f" in text
    assert "vq_b_n drive_b_n in_b_n 0" in text
    assert "xfirst_a source_a middle_a vdrive driver_inverter" in text
    assert "v(xdut.sy) v(xdut.sy_n) v(xdut.dy) v(xdut.dy_n) v(xdut.f) v(xdut.n1) v(xdut.n2)" in text
    with pytest.raises(bench.BenchError, match="port SET"):
        bench.port_node("SET", and2.INPUTS)


def test_deck_clocks_at_the_bench_period(monkeypatch):
    monkeypatch.setattr(bench, "header", lambda corner: "* models\n")
    subckt = bench.read_subckt(NETLIST, "cell_two")
    order = bench.code_order(4)
    text = bench.deck("cell_two", subckt, and2.INPUTS, Path("netlist.spice"), TT, order,
                      period=bench.BENCH_PERIOD)
    assert bench.BENCH_PERIOD == 3e-9
    assert "vclk clk 0 pulse(0 1.8 1500p 50p 50p 1450p 3000p)" in text
    stop = rise_time(len(order), 3e-9) + 0.75e-9
    assert f"tran 5p {stop * 1e12:.0f}p 0 5p" in text
    # the first code that raises A starts one edge after its rising clock
    first = next(cycle for cycle, index in enumerate(order) if legal_codes(and2.INPUTS)[index]["A"])
    assert f"{(rise_time(first, 3e-9) + 50e-12) * 1e12:.0f}p 0 " in text


def slow_outputs(inputs, function, order, vdd, period):
    """The code's rail high from 1.2 ns to 1.6 ns after each rise."""
    codes = legal_codes(inputs)
    waves = {"time": [0.0], "v(y)": [0.0], "v(y_n)": [0.0]}
    for cycle, index in enumerate(order):
        high = function(**codes[index])
        start = rise_time(cycle, period)
        for offset, on in ((1.1e-9, False), (1.2e-9, True), (1.6e-9, True), (1.7e-9, False)):
            waves["time"].append(start + offset)
            waves["v(y)"].append(vdd if on and high else 0.0)
            waves["v(y_n)"].append(vdd if on and not high else 0.0)
    waves["time"].append(rise_time(len(order), period) + period / 4)
    waves["v(y)"].append(0.0)
    waves["v(y_n)"].append(0.0)
    return waves


def test_an_evaluation_of_1_2_ns_fits_the_bench_period_only():
    order = bench.code_order(4)
    waves = slow_outputs(and2.INPUTS, and2.function, order, 1.8, bench.BENCH_PERIOD)
    bench.check_logic(waves, and2.INPUTS, and2.function, order, 1.8, period=bench.BENCH_PERIOD)
    waves = slow_outputs(and2.INPUTS, and2.function, order, 1.8, PERIOD)
    with pytest.raises(bench.BenchError, match="cycle 0 .*end of evaluation"):
        bench.check_logic(waves, and2.INPUTS, and2.function, order, 1.8, period=PERIOD)


def test_node_levels_at_the_bench_period():
    period = bench.BENCH_PERIOD
    times = [rise_time(0, period), rise_time(0, period) + period / 2, rise_time(1, period)]
    waves = {"time": times, "v(xdut.n1)": [0.0, 0.03, -0.2]}
    assert bench.node_levels(waves, ["n1"], [0], period) == pytest.approx((0.03, -0.2))
    # read at the 2 ns clock the same samples land between the points
    assert bench.node_levels(waves, ["n1"], [0])[0] != pytest.approx(0.03)


def test_transitions_follow_the_code():
    subckt = bench.read_subckt(NETLIST, "cell_two")
    names = ["v(y)", "v(y_n)"] + [bench.probe(net) for net in bench.SENSE + tuple(subckt.internal)]
    waves = {"time": [0.0, rise_time(2)]} | {name: [1.0, 1.0] for name in names}
    evaluation, precharge = bench.transitions(waves, subckt, False, 1.8, 0)
    assert [(item.name, item.rising) for item in evaluation[:2]] == [("v(y_n)", True), ("sy_n", False)]
    assert [item.name for item in evaluation[2:]] == subckt.internal
    assert [(item.name, item.rising) for item in precharge] == [
        ("v(y_n)", False), ("sy_n", True), ("dy", True), ("dy_n", True)]


def test_reset_nets_are_pfets_from_vpwr_gated_by_the_clock():
    # n3 goes to VGND, n4 is gated by A, n5 is an nfet and n6 a pfet of no kit name
    subckt = bench.read_subckt(NETLIST, "cell_reset")
    assert subckt.reset == {"n1", "n2"}
    assert subckt.reset_internal == ["n1", "n2"]
    assert bench.read_subckt(NETLIST, "cell_two").reset == set()


def test_transitions_wait_for_reset_nodes():
    subckt = bench.read_subckt(NETLIST, "cell_reset")
    names = ["v(y)", "v(y_n)"] + [bench.probe(net) for net in bench.SENSE + tuple(subckt.internal)]
    waves = {"time": [0.0, rise_time(2)]} | {name: [1.0, 1.0] for name in names}
    _, precharge = bench.transitions(waves, subckt, True, 1.8, 0)
    assert [(item.name, item.start, item.end) for item in precharge[4:]] == [
        ("n1", 0.0, 1.8), ("n2", 0.0, 1.8)]


def test_tables_by_transition_and_code(tmp_path):
    order = [1, 0, 0, 1, 1, 0]
    cycles = [Cycle(value * 1e-15, 1e-15, (value + 2) * 1e-15, 0.0, 0.0) for value in (10, 11, 12, 13)]
    bench.write_tables(tmp_path, buf.INPUTS, order, cycles)
    with open(tmp_path / "energy_transitions.csv") as handle:
        rows = list(csv.reader(handle))
    assert rows[0] == ["previous", "code", "cycles", "window_fJ", "period_fJ"]
    assert ["0", "1", "1", "12.000", "13.000"] in rows
    with open(tmp_path / "energy_codes.csv") as handle:
        rows = list(csv.reader(handle))
    assert rows[1:] == [["0", "2", "12.500", "13.500"], ["1", "2", "12.500", "13.500"]]


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
@pytest.fixture
def by_hand(monkeypatch, tmp_path):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr(bench, "header", lambda corner: "* models\n")
    netlist = tmp_path / "zisabl_buf_1.spice"
    netlist.write_text(cell_spice("zisabl_buf_1"))
    return ["zisabl_buf_1", "--corner", "tt_025C_1v80", "--netlist", str(netlist),
            "--dir", str(tmp_path / "run")]


def test_command_fails_without_a_corner_or_netlist(by_hand, tmp_path, capsys):
    assert bench.main(["zisabl_buf_1"]) == 1
    assert "give --corner" in capsys.readouterr().err
    assert bench.main(by_hand[:4] + [str(tmp_path / "missing.spice")]) == 1
    assert "netlist not found" in capsys.readouterr().err
    assert bench.main(["zisabl_xor9_1", "--corner", "tt_025C_1v80"]) == 1


@pytest.mark.parametrize("output, message", [
    (None, "no simulation output"),
    (" time v(clk)\n 0 x\n", "not a number"),
])
def test_command_fails_on_missing_or_garbled_output(by_hand, monkeypatch, capsys, output, message):
    def run(deck, folder, name):
        if output is not None:
            (Path(folder) / bench.WAVES).write_text(output)
        return ""
    monkeypatch.setattr(bench, "run", run)
    assert bench.main(by_hand) == 1
    assert message in capsys.readouterr().err


def test_command_fails_when_ngspice_fails(by_hand, monkeypatch, capsys):
    def run(deck, folder, name):
        raise SpiceError("ngspice exited with 1")
    monkeypatch.setattr(bench, "run", run)
    assert bench.main(by_hand) == 1
    assert "exited with 1" in capsys.readouterr().err


def test_command_refuses_a_corner_against_the_signoff_header(by_hand, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_100C_1v60")
    assert bench.main(by_hand) == 1
    assert "differs from SIGNOFF_CORNER" in capsys.readouterr().err
