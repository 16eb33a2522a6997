# ============================================================================
# tests/test_characterise.py   characteriser logic, measurements and runs
# ============================================================================
import sys
from concurrent.futures import ThreadPoolExecutor
from types import SimpleNamespace

import pytest

from zisabl import characterise as ch
from zisabl.cells import and2, ao21, buf, clkdrv, mux2
from zisabl.characterise import CharacteriseError
from zisabl.netlist import cell_spice
from zisabl.spice import Corner, figures, header, run

VDD = 1.8
TT = Corner("tt_025C_1v80", "tt", 1.8, 25)


# ----------------------------------------------------------------------------
# Cell logic
# ----------------------------------------------------------------------------
def test_and2_functions_include_the_clock():
    logic = ch.cell_logic(and2.INPUTS, and2.function)
    assert logic.function("Y") == "CLK & A & B"
    assert logic.function("Y_N") == "CLK & (A_N | B_N)"
    assert logic.related("Y") == ["A", "B"]
    assert logic.related("Y_N") == ["A_N", "B_N"]


def test_buf_functions_and_codes():
    logic = ch.cell_logic(buf.INPUTS, buf.function)
    assert logic.function("Y") == "CLK & A"
    assert logic.function("Y_N") == "CLK & A_N"
    assert logic.codes() == [{"A": 1, "A_N": 0}, {"A": 0, "A_N": 1}]


def test_side_states_of_a_complement_pin():
    logic = ch.cell_logic(and2.INPUTS, and2.function)
    sides = logic.side_states("A_N", "Y_N")
    assert sides == [{"A": 0, "A_N": 1, "B": 1, "B_N": 0}, {"A": 0, "A_N": 1, "B": 0, "B_N": 1}]
    assert logic.side_states("A", "Y") == [{"A": 1, "A_N": 0, "B": 1, "B_N": 0}]


def test_mux2_data_pin_counts_only_where_selected():
    plain = ch.cell_logic(mux2.INPUTS, mux2.function)
    drawn = ch.cell_logic(mux2.INPUTS, mux2.function, mux2.DPDN)
    assert plain.function("Y") == "CLK & (A0 & A1 | A0 & S_N | A1 & S)"
    selected = [{"A0": 1, "A0_N": 0, "A1": 1, "A1_N": 0, "S": 0, "S_N": 1},
                {"A0": 1, "A0_N": 0, "A1": 0, "A1_N": 1, "S": 0, "S_N": 1}]
    assert drawn.side_states("A0", "Y") == selected
    assert {"A0": 1, "A0_N": 0, "A1": 1, "A1_N": 0, "S": 1, "S_N": 0} in plain.side_states("A0", "Y")
    assert [code["S"] for code in drawn.side_states("A1_N", "Y_N")] == [1, 1]
    assert len(drawn.side_states("S", "Y")) == 2


def test_pin_that_never_gates_the_dpdn_fails():
    tied = [("VPWR" if gate == "S_N" else gate, upper, lower) for gate, upper, lower in mux2.DPDN]
    with pytest.raises(CharacteriseError, match="A0=0 A1=1 S=1: both dy and dy_n reach f"):
        ch.cell_logic(mux2.INPUTS, mux2.function, tied)


# ----------------------------------------------------------------------------
# Rails each output waits for
# ----------------------------------------------------------------------------
def test_equal_depth_and2_waits_for_a_rail_of_each_pair():
    logic = ch.cell_logic(and2.INPUTS, and2.function, and2.DPDN)
    assert logic.related("Y") == ["A", "B"]
    assert logic.related("Y_N") == ["A", "A_N", "B", "B_N"]
    assert logic.function("Y") == "CLK & A & B"
    assert logic.function("Y_N") == "CLK & (A & B_N | A_N & B | A_N & B_N)"


def test_tree_and2_keeps_the_single_rail_function_where_it_adds_nothing():
    logic = ch.cell_logic(and2.INPUTS, and2.function, and2.TREE)
    assert logic.function("Y") == "CLK & A & B"
    assert logic.related("Y_N") == ["A_N", "B", "B_N"]
    assert logic.function("Y_N") == "CLK & (B_N | A_N & B)"


@pytest.mark.parametrize("cell", [buf, mux2])
def test_cells_whose_dpdn_adds_no_rail_are_unchanged(cell):
    plain = ch.cell_logic(cell.INPUTS, cell.function)
    drawn = ch.cell_logic(cell.INPUTS, cell.function, cell.DPDN)
    for output in ch.OUTPUTS:
        assert drawn.function(output) == plain.function(output)
        assert drawn.related(output) == plain.related(output)


def test_ao21_outputs_wait_for_both_rails_of_a1_and_a2():
    logic = ch.cell_logic(ao21.INPUTS, ao21.function, ao21.DPDN)
    assert logic.related("Y") == ["A1", "A1_N", "A2", "A2_N", "B1"]
    assert logic.related("Y_N") == ["A1_N", "A2", "A2_N", "B1_N"]
    assert logic.function("Y_N") == "CLK & (A2_N & B1_N | A1_N & A2 & B1_N)"


@pytest.mark.parametrize("cell", [buf, and2, ao21, mux2])
def test_drawn_functions_equal_the_cell_function_on_every_legal_code(cell):
    logic = ch.cell_logic(cell.INPUTS, cell.function, cell.DPDN)
    for code in logic.codes():
        value = bool(cell.function(**{true: code[true] for true in cell.INPUTS}))
        assert logic.value("Y", code) == value
        assert logic.value("Y_N", code) == (not value)


def test_new_arcs_of_and2_have_their_own_side_states():
    logic = ch.cell_logic(and2.INPUTS, and2.function, and2.DPDN)
    assert logic.side_states("A", "Y_N") == [{"A": 1, "A_N": 0, "B": 0, "B_N": 1}]
    assert logic.side_states("B", "Y_N") == [{"A": 0, "A_N": 1, "B": 1, "B_N": 0}]
    assert logic.side_states("B_N", "Y_N") == [{"A": 1, "A_N": 0, "B": 0, "B_N": 1},
                                                {"A": 0, "A_N": 1, "B": 0, "B_N": 1}]
    plan = ch.Plan(logic, 1, VDD, kinds=("data",))
    assert len(plan.runs) == 8 * len(ch.SLEWS) * len(ch.LOADS)
    arcs = {entry.key[:2] for entry in plan.runs}
    assert ("Y_N", "A") in arcs and ("Y_N", "B") in arcs and ("Y", "A_N") not in arcs


def test_conducting_sets_are_the_least_paths():
    assert ch.conducting_sets(and2.INPUTS, and2.DPDN, "Y") == (frozenset({"A", "B"}),)
    assert ch.conducting_sets(and2.INPUTS, and2.DPDN, "Y_N") == (
        frozenset({"A", "B_N"}), frozenset({"A_N", "B"}), frozenset({"A_N", "B_N"}))
    assert ch.waited_rails(and2.INPUTS, and2.DPDN, "Y_N") == ["A", "A_N", "B", "B_N"]


@pytest.mark.parametrize("dpdn, message", [
    ([("A", "dy")] + and2.EQUAL[1:], "not a tuple of three names"),
    ([("B_N", "n1", "dy") if device == ("B", "n1", "dy") else device for device in and2.EQUAL],
     "A=1 B=1: neither dy nor dy_n reaches f"),
    ([("A", "f", "n1"), ("VPWR", "f", "n2")] + and2.EQUAL[2:], "both dy and dy_n reach f"),
    ([("A", "f", "n1")] + and2.EQUAL[2:], "A=0 B=0: neither"),
    ([("X", "f", "n1")] + and2.EQUAL[1:], "gate 'X' is not an input pin"),
])
def test_garbled_dpdn_fails(dpdn, message):
    with pytest.raises(CharacteriseError, match=message):
        ch.cell_logic(and2.INPUTS, and2.function, dpdn)


def test_rail_on_a_path_it_never_ends_fails():
    # {A, C} conducts, yet B or B_N with C always gets there first
    inputs = {"A": "A_N", "B": "B_N", "C": "C_N"}
    dpdn = [("B", "dy", "f"), ("B_N", "dy", "m"), ("C", "m", "f"), ("A", "dy", "m"),
            ("B_N", "dy_n", "k"), ("C_N", "k", "f"), ("A_N", "m", "j"), ("VGND", "j", "dy_n")]
    with pytest.raises(CharacteriseError, match="Y conducts through A, which it never waits for"):
        ch.cell_logic(inputs, lambda A, B, C: B or C, dpdn)
    waited = ch.waited_rails(inputs, dpdn, "Y")
    assert waited == ["B", "B_N", "C"]


def test_output_that_is_never_high_fails():
    with pytest.raises(CharacteriseError, match="never high"):
        ch.cell_logic(buf.INPUTS, lambda A: False)


def test_when_strings():
    assert ch.when({"A": 1, "A_N": 0}, 0) == "!CLK&A&!A_N"
    assert ch.when({"A": 0, "A_N": 1}, 1) == "CLK&!A&A_N"


# ----------------------------------------------------------------------------
# Waveform measurements
# ----------------------------------------------------------------------------
def ramp_wave(start, width, rising, stop=1e-9, points=201):
    times = [stop * index / (points - 1) for index in range(points)]
    values = []
    for time in times:
        share = min(max((time - start) / width, 0.0), 1.0)
        values.append(VDD * (share if rising else 1 - share))
    return times, values


def test_edge_of_a_straight_ramp():
    times, values = ramp_wave(100e-12, 100e-12, True)
    middle, slew = ch.edge(times, values, VDD, True)
    assert middle == pytest.approx(150e-12)
    assert slew == pytest.approx(60e-12)


def test_falling_edge_is_not_taken_for_a_rise():
    times, values = ramp_wave(100e-12, 100e-12, False)
    assert ch.edge(times, values, VDD, False)[0] == pytest.approx(150e-12)
    with pytest.raises(CharacteriseError, match="no rise"):
        ch.edge(times, values, VDD, True)


def test_crossing_only_after_the_mark():
    times, values = ramp_wave(100e-12, 100e-12, True)
    with pytest.raises(CharacteriseError, match="after 0.300 ns"):
        ch.crossing(times, values, 0.9, True, after=300e-12)


def test_integral_of_a_constant_and_a_window_past_the_run():
    times = [0.0, 1e-9, 2e-9]
    assert ch.integral(times, [2.0, 2.0, 2.0], 0.5e-9, 1.5e-9) == pytest.approx(2e-9)
    assert ch.integral(times, [0.0, 1.0, 0.0], 0.0, 2e-9) == pytest.approx(1e-9)
    with pytest.raises(CharacteriseError, match="outside"):
        ch.integral(times, [2.0, 2.0, 2.0], 0.5e-9, 2.1e-9)
    with pytest.raises(CharacteriseError, match="outside"):
        ch.integral(times, [2.0, 2.0, 2.0], 1.5e-9, 1.0e-9)


# ----------------------------------------------------------------------------
# Slowest side state
# ----------------------------------------------------------------------------
def test_worst_takes_the_greater_entry_in_either_order():
    first = [[0.10, 0.30], [0.20, 0.05]]
    second = [[0.12, 0.25], [0.20, 0.07]]
    assert ch.worst([first, second]) == [[0.12, 0.30], [0.20, 0.07]]
    assert ch.worst([second, first]) == [[0.12, 0.30], [0.20, 0.07]]


def test_worst_of_nothing_fails():
    with pytest.raises(CharacteriseError, match="no side state"):
        ch.worst([])


def test_mean_of_tables():
    assert ch.mean([[[1.0, 2.0]], [[3.0, 6.0]]]) == [[2.0, 4.0]]


# ----------------------------------------------------------------------------
# Leakage output
# ----------------------------------------------------------------------------
LEAKAGE_TEXT = """\
leak0 = 6.062369e-10
level0_y = 3.29e-07
level0_y_n = 3.29e-07
leak1 = 8.654530e-10
level1_y = 1.800000e+00
level1_y_n = 1.2e-06
"""


def test_leakage_lines_are_read():
    assert ch.parse_leakage(LEAKAGE_TEXT, 2) == [(6.062369e-10, 3.29e-07, 3.29e-07),
                                                  (8.65453e-10, 1.8, 1.2e-06)]


def test_missing_state_and_garbled_value_fail():
    with pytest.raises(CharacteriseError, match="no leak printed for state 2"):
        ch.parse_leakage(LEAKAGE_TEXT, 3)
    with pytest.raises(CharacteriseError, match="no level printed for state 1"):
        ch.parse_leakage(LEAKAGE_TEXT.replace("level1_y = 1.800000e+00\n", ""), 2)
    with pytest.raises(CharacteriseError, match="unreadable"):
        ch.parse_leakage(LEAKAGE_TEXT.replace("8.654530e-10", "8.6x"), 2)


def test_state_just_past_a_tenth_of_the_supply_fails():
    ch.check_state("CLK&A&!A_N", (VDD * 0.91, 0.0), VDD, ["Y"])
    with pytest.raises(CharacteriseError, match="Y settled at 1.618"):
        ch.check_state("CLK&A&!A_N", (VDD * 0.899, 0.0), VDD, ["Y"])
    with pytest.raises(CharacteriseError, match="Y_N settled"):
        ch.check_state("!CLK&A&!A_N", (0.0, VDD * 0.101), VDD, [])


# ----------------------------------------------------------------------------
# Runs on synthetic waveforms
# ----------------------------------------------------------------------------
def clock_waves(delay_rise, delay_fall, supply_current=-1e-3):
    times = [index * 1e-12 for index in range(4001)]
    entry = ch.Run("clock", (0, 0, 0), {}, {"Y": 5e-15, "Y_N": 5e-15}, 50e-12, 4e-9,
                   {"rise": 0.5e-9, "fall": 2.5e-9, "end": 4e-9})

    def level(time, rise_at, fall_at, width):
        if time < rise_at:
            return 0.0
        if time < rise_at + width:
            return VDD * (time - rise_at) / width
        if time < fall_at:
            return VDD
        if time < fall_at + width:
            return VDD * (1 - (time - fall_at) / width)
        return 0.0

    waves = {"time": times,
             "v(clk)": [level(time, 0.5e-9, 2.5e-9, 50e-12) for time in times],
             "v(y)": [level(time, 0.5e-9 + delay_rise, 2.5e-9 + delay_fall, 100e-12) for time in times],
             "v(y_n)": [0.0] * len(times),
             "i(vclk)": [0.0] * len(times),
             "i(vvpwr)": [supply_current] * len(times),
             "i(vvpb)": [0.0] * len(times)}
    return entry, waves


def test_clock_run_delays_slews_and_energy():
    entry, waves = clock_waves(150e-12, 120e-12)
    figures = ch.measure_clock(entry, waves, VDD, "Y", 0.0, 0.0)
    # 50 % points: half of the 100 ps output ramp after, half of the 50 ps clock ramp before
    assert figures["rise"] == pytest.approx(0.150 + 0.050 - 0.025, abs=1e-6)
    assert figures["fall"] == pytest.approx(0.120 + 0.050 - 0.025, abs=1e-6)
    assert figures["rise_slew"] == pytest.approx(0.060, abs=1e-6)
    assert figures["fall_slew"] == pytest.approx(0.060, abs=1e-6)

    # 1 mA from VPWR for 2.5 ns less the load's C VDD squared, in pJ
    assert figures["rise_energy"] == pytest.approx(VDD * 1e-3 * 2.5e-9 * 1e12 - 5e-15 * VDD ** 2 * 1e12)
    assert figures["fall_energy"] == pytest.approx(VDD * 1e-3 * 1.5e-9 * 1e12)

    # the same current as leakage leaves nothing but the load
    figures = ch.measure_clock(entry, waves, VDD, "Y", VDD * 1e-3, VDD * 1e-3)
    assert figures["rise_energy"] == pytest.approx(-5e-15 * VDD ** 2 * 1e12)
    assert figures["fall_energy"] == pytest.approx(0.0, abs=1e-12)


def test_clock_run_that_falls_from_a_partial_swing_fails():
    entry, waves = clock_waves(150e-12, 120e-12)
    fall = waves["time"].index(2.5e-9)
    for share, fails in ((1 - ch.SETTLED * 0.9, False), (1 - ch.SETTLED * 1.1, True)):
        short = [min(value, share * VDD) if time < 2.5e-9 + 120e-12 else value
                 for time, value in zip(waves["time"], waves["v(y)"])]
        if fails:
            with pytest.raises(CharacteriseError, match="Y was at 1.79 V when the clock fell"):
                ch.measure_clock(entry, dict(waves, **{"v(y)": short}), VDD, "Y", 0.0, 0.0)
        else:
            assert short[fall] < VDD
            ch.measure_clock(entry, dict(waves, **{"v(y)": short}), VDD, "Y", 0.0, 0.0)


def test_clock_run_whose_inputs_move_before_the_output_fell_fails():
    entry, waves = clock_waves(150e-12, 120e-12)
    ch.measure_clock(entry, waves, VDD, "Y", 0.0, 0.0)
    # the output crosses 20 % of VDD 80 ps after its fall starts
    early = dict(entry.marks, end=2.5e-9 + 120e-12 + 79e-12)
    with pytest.raises(CharacteriseError, match="above 20 % of VDD when the inputs returned"):
        ch.measure_clock(ch.Run("clock", entry.key, {}, entry.loads, entry.ramp, entry.stop, early),
                         waves, VDD, "Y", 0.0, 0.0)


def test_clock_run_without_an_output_edge_fails():
    entry, waves = clock_waves(150e-12, 120e-12)
    with pytest.raises(CharacteriseError, match="no rise"):
        ch.measure_clock(entry, waves, VDD, "Y_N", 0.0, 0.0)


def test_data_run_with_an_early_output_fails():
    entry = ch.Run("data", ("Y", "A", 0, 0, 0), {}, {}, 100e-12, 1e-9, {"pin": 400e-12})
    times, pin = ramp_wave(400e-12, 100e-12, True)
    _, output = ramp_wave(500e-12, 100e-12, True)
    waves = {"time": times, "v(a)": pin, "v(y)": output}
    assert ch.measure_data(entry, waves, VDD, "A", "Y") == pytest.approx((0.1, 0.06), abs=1e-6)
    _, early = ramp_wave(200e-12, 100e-12, True)
    waves["v(y)"] = early
    with pytest.raises(CharacteriseError, match="Y rose before A"):
        ch.measure_data(entry, waves, VDD, "A", "Y")


def test_pair_run_capacitance_of_both_rails():
    times = [index * 1e-12 for index in range(2001)]
    entry = ch.Run("pin", (0, (), 0), {}, {}, 100e-12, 2e-9, {"rise": 0.1e-9, "fall": 1e-9, "end": 2e-9})
    # 1 fF into A on its rise, 2 fF out of A_N on its fall, then the reverse
    charge_a, charge_a_n = 1e-15 * VDD, 2e-15 * VDD
    current = {"i(va)": [], "i(va_n)": []}
    for time in times:
        first = 0.1e-9 <= time < 0.2e-9
        second = 1.1e-9 <= time < 1.2e-9
        current["i(va)"].append(-charge_a / 100e-12 if first else charge_a / 100e-12 if second else 0.0)
        current["i(va_n)"].append(charge_a_n / 100e-12 if first else -charge_a_n / 100e-12 if second else 0.0)
    waves = {"time": times, "i(vvpwr)": [0.0] * len(times), "i(vvpb)": [0.0] * len(times), **current}
    capacitance, energy = ch.measure_pair(entry, waves, VDD, ("A", "A_N"), 0.0)
    assert capacitance["A"] == pytest.approx((0.001, 0.001), rel=0.02)
    assert capacitance["A_N"] == pytest.approx((0.002, 0.002), rel=0.02)
    assert energy["A"] == pytest.approx((0.0, 0.0))


def test_missing_and_garbled_run_files_fail(tmp_path):
    logic = ch.cell_logic(buf.INPUTS, buf.function)
    with pytest.raises(CharacteriseError, match="no simulation output"):
        ch.read_run(tmp_path / "run0.txt", logic)
    names = ch.vectors(logic)
    path = tmp_path / "run1.txt"
    path.write_text(" ".join(["time"] + names[:-1]) + "\n" + " ".join(["0"] * len(names)) + "\n"
                    + " ".join(["1e-9"] * len(names)) + "\n")
    with pytest.raises(CharacteriseError, match="no column i\\(vvnb\\)"):
        ch.read_run(path, logic)
    path.write_text(" ".join(["time"] + names) + "\n" + " ".join(["0"] * (len(names) + 1)) + "\n"
                    + " ".join(["1e-9"] * len(names)) + " nan?\n")
    with pytest.raises(CharacteriseError, match="not a number"):
        ch.read_run(path, logic)


# ----------------------------------------------------------------------------
# Plan and deck
# ----------------------------------------------------------------------------
def test_plan_counts_runs_of_every_kind():
    logic = ch.cell_logic(and2.INPUTS, and2.function)
    plan = ch.Plan(logic, 1, VDD)
    counts = {kind: sum(entry.kind == kind for entry in plan.runs) for kind in ("clock", "data", "pin")}
    grid = len(ch.SLEWS) * len(ch.LOADS)
    assert counts == {"clock": 4 * grid, "data": 6 * grid, "pin": 2 * 2 * len(ch.SLEWS)}
    assert ch.Plan(logic, 4, VDD).loads == [load * 4 for load in ch.LOADS]


def test_data_run_follows_the_domino_order():
    logic = ch.cell_logic(and2.INPUTS, and2.function)
    plan = ch.Plan(logic, 1, VDD, slews=[0.1], loads=[0.005], kinds=("data",))
    entry = [entry for entry in plan.runs if entry.key[:2] == ("Y", "A")][0]
    clock_high = entry.sources["CLK"][-1][0]
    assert clock_high - entry.sources["CLK"][-2][0] == pytest.approx(ch.EDGE)
    assert entry.sources["A"][1][0] == pytest.approx(clock_high + ch.DATA_LAG)
    assert entry.sources["A"][2][0] - entry.sources["A"][1][0] == pytest.approx(0.1e-9 / 0.6)
    # B is high before A starts, every other rail stays low
    assert entry.sources["B"][-1] == (pytest.approx(clock_high + ch.EDGE), VDD)
    assert entry.sources["A_N"] == [(0.0, 0.0)] and entry.sources["B_N"] == [(0.0, 0.0)]


def test_deck_refuses_a_netlist_with_other_ports(tmp_path):
    logic = ch.cell_logic(buf.INPUTS, buf.function)
    plan = ch.Plan(logic, 1, VDD, slews=[0.1], loads=[0.005], kinds=("data",))
    netlist = tmp_path / "zisabl_buf_1.spice"
    netlist.write_text(".subckt zisabl_buf_1 A CLK VGND VNB VPB VPWR Y Y_N\n.ends\n")
    states = ch.leakage_states(logic)
    with pytest.raises(CharacteriseError, match="are not"):
        ch.deck("zisabl_buf_1", netlist, TT, logic, plan, states)
    netlist.write_text("* nothing\n")
    with pytest.raises(CharacteriseError, match="no .subckt"):
        ch.deck("zisabl_buf_1", netlist, TT, logic, plan, states)


def buf_deck_lines(folder):
    """Lines of the buf_1 deck with one data run, on an empty netlist of the right ports."""
    logic = ch.cell_logic(buf.INPUTS, buf.function)
    plan = ch.Plan(logic, 1, VDD, slews=[0.1], loads=[0.005], kinds=("data",))
    netlist = folder / "zisabl_buf_1.spice"
    netlist.write_text(".subckt zisabl_buf_1 A A_N CLK VGND VNB VPB VPWR Y Y_N\n.ends\n")
    return ch.deck("zisabl_buf_1", netlist, TT, logic, plan, ch.leakage_states(logic)).splitlines()


def test_deck_holds_the_low_sense_node_only_with_the_clock_high(tmp_path):
    lines = buf_deck_lines(tmp_path)
    holds = [line for line in lines if line.startswith("alter vhold_")]
    # states: clock low with A, clock low with A_N, clock high with A, clock high with A_N
    assert holds == ["alter vhold_sy dc = 0", "alter vhold_sy_n dc = 0",
                     "alter vhold_sy dc = 0", "alter vhold_sy_n dc = 0",
                     "alter vhold_sy dc = 0.001", "alter vhold_sy_n dc = 0",
                     "alter vhold_sy dc = 0", "alter vhold_sy_n dc = 0.001",
                     "alter vhold_sy dc = 0", "alter vhold_sy_n dc = 0"]
    assert lines.index("op") < lines.index(next(line for line in lines if line.startswith("tran ")))


def solver_order(lines):
    """Index of the last op, of the KLU switch and of the first transient."""
    last_op = max(index for index, line in enumerate(lines) if line == "op")
    first_tran = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    return last_op, lines.index(ch.TRANSIENT_SOLVER), first_tran


def test_operating_points_use_the_default_solver_and_transients_klu(tmp_path):
    lines = buf_deck_lines(tmp_path)
    option = next(line for line in lines if line.startswith(".option"))
    assert "klu" not in option.split()
    last_op, switch, first_tran = solver_order(lines)
    assert last_op < switch < first_tran

    single = tmp_path / "zisabl_clkdrv_1.spice"
    single.write_text(".subckt zisabl_clkdrv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    lines = ch.single_deck("zisabl_clkdrv_1", single, TT, BUFFER,
                           ch.SinglePlan(BUFFER, 1, VDD, slews=[0.1], loads=[0.005])).splitlines()
    last_op, switch, first_tran = solver_order(lines)
    assert last_op < switch < first_tran


def test_area_from_the_lef_size(tmp_path):
    (tmp_path / "zisabl_buf_1.lef").write_text("MACRO zisabl_buf_1\n  SIZE 9.660 BY 2.720 ;\nEND\n")
    assert ch.cell_area("zisabl_buf_1", tmp_path) == pytest.approx(26.2752)
    (tmp_path / "zisabl_and2_1.lef").write_text("MACRO zisabl_and2_1\nEND\n")
    with pytest.raises(CharacteriseError, match="no SIZE"):
        ch.cell_area("zisabl_and2_1", tmp_path)
    with pytest.raises(CharacteriseError, match="no LEF"):
        ch.cell_area("zisabl_xnor2_1", tmp_path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="no extracted netlist"):
        ch.characterise("zisabl_buf_1", TT, tmp_path, tmp_path, tmp_path)


# ----------------------------------------------------------------------------
# Data arc against a second simulation
# ----------------------------------------------------------------------------
MEASURED_DECK = """\
* buf A to Y at one grid point, measured by ngspice
{header}
.include "{netlist}"
xdut a a_n clk vgnd vnb vpb vpwr y y_n zisabl_buf_1
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 1.8
vvpwr vpwr 0 1.8
va_n a_n 0 0
vclk clk 0 pwl(0 0 100p 0 150p 1.8)
va a 0 pwl(0 0 450p 0 {pin_end}p 1.8)
cy y 0 5f
cy_n y_n 0 5f
.option klu method=gear reltol=1e-4
.tran 1p 3n
.meas tran delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 rise=1
.meas tran low when v(y)=0.36 rise=1
.meas tran high when v(y)=1.44 rise=1
.meas tran slew param='high - low'
.end
"""


def test_data_arc_agrees_with_a_measured_second_simulation(tmp_path):
    # The schematic buf keeps this quick, and the second deck uses ngspice's
    # own .meas on a finer step, so a factor of 2 or a swapped edge shows.
    netlist = tmp_path / "zisabl_buf_1.spice"
    netlist.write_text(cell_spice("zisabl_buf_1"))
    logic = ch.cell_logic(buf.INPUTS, buf.function)
    plan = ch.Plan(logic, 1, TT.vdd, slews=[0.1], loads=[0.005], kinds=("data",))
    leakage, measured = ch.run_plan("zisabl_buf_1", netlist, TT, logic, plan, tmp_path / "plan")
    delay, slew = measured["data"][("Y", "A", 0, 0, 0)]

    pin_end = 450 + 0.1e3 / 0.6
    text = run(MEASURED_DECK.format(header=header(TT).rstrip(), netlist=netlist, pin_end=f"{pin_end:.3f}"),
               tmp_path / "second", "second")
    values = figures(text)
    assert delay == pytest.approx(values["delay"] * 1e9, rel=0.02)
    assert slew == pytest.approx(values["slew"] * 1e9, rel=0.03)
    assert 0.05 < delay < 0.5

    # the leakage of the same process, clock high, is that of an evaluated gate
    assert set(leakage) == {"!CLK&A&!A_N", "!CLK&!A&A_N", "CLK&A&!A_N", "CLK&!A&A_N"}
    assert all(0.01 < value < 100 for value in leakage.values())


def test_clock_run_inputs_return_to_00_after_the_clock_falls():
    logic = ch.cell_logic(buf.INPUTS, buf.function)
    plan = ch.Plan(logic, 1, VDD, slews=[0.1], loads=[0.005], kinds=("clock",))
    entry = plan.runs[0]
    clock_low = entry.marks["fall"] + 0.1e-9 / 0.6
    assert entry.sources["A"][0] == (0.0, VDD)
    assert entry.sources["A"][1] == (pytest.approx(clock_low + ch.SETTLE), VDD)
    assert entry.sources["A"][2][1] == 0.0
    assert entry.sources["A_N"] == [(0.0, 0.0)]
    assert entry.sources["A"][2][0] < entry.stop

    # the clock's energy and charge are counted before the inputs move
    assert entry.marks["end"] == pytest.approx(entry.sources["A"][1][0])


def test_side_states_leave_out_codes_that_rise_without_the_pin():
    logic = ch.cell_logic(ao21.INPUTS, ao21.function, ao21.DPDN)
    labels = lambda pin, output: ["".join(str(code[true]) for true in ao21.INPUTS)
                                  for code in logic.side_states(pin, output)]
    # B1 with A2_N raises Y in 101 before A1 arrives; A2_N and B1_N raise Y_N in 000
    assert labels("A1", "Y") == ["111", "110"]
    assert labels("A1_N", "Y_N") == ["010"]
    assert labels("B1", "Y") == ["101", "011", "001"]
    plain = ch.cell_logic(ao21.INPUTS, ao21.function)
    assert len(plain.side_states("A1", "Y")) == 3


@pytest.mark.parametrize("cell", [buf, and2])
def test_side_states_of_the_drawn_buf_and_and2_follow_the_function(cell):
    plain = ch.cell_logic(cell.INPUTS, cell.function)
    drawn = ch.cell_logic(cell.INPUTS, cell.function, cell.DPDN)
    for output in ch.OUTPUTS:
        for pin in plain.related(output):
            assert drawn.side_states(pin, output) == plain.side_states(pin, output)


def test_side_states_fail_where_the_dpdn_never_waits_for_the_pin():
    uncut = ch.cell_logic(buf.INPUTS, buf.function, [("A", "dy", "f"), ("A_N", "dy_n", "f")])
    assert uncut.side_states("A", "Y") == [{"A": 1, "A_N": 0}]
    with pytest.raises(ch.CharacteriseError, match="A=0: both dy and dy_n reach f"):
        ch.cell_logic(buf.INPUTS, buf.function, [("VPWR", "dy", "f"), ("A_N", "dy_n", "f")])

    # a Logic given its products directly still refuses an arc that its network never waits for
    shorted = ch.Logic(tuple(buf.INPUTS.items()), {"Y": (frozenset({"A"}),), "Y_N": (frozenset({"A_N"}),)},
                       (("VPWR", "dy", "f"), ("A_N", "dy_n", "f")))
    with pytest.raises(ch.CharacteriseError, match="without waiting for A"):
        shorted.side_states("A", "Y")


# ----------------------------------------------------------------------------
# Tables from the measured runs
# ----------------------------------------------------------------------------
def and2_measured(plan, logic, fall_of):
    """Synthetic figures of the drawn and2: every entry 0.1 but the clock falls."""
    grid = [(slew, load) for slew in range(len(plan.slews)) for load in range(len(plan.loads))]
    clock, data = {}, {}
    for index, code in enumerate(logic.codes()):
        output = "Y" if logic.value("Y", code) else "Y_N"
        for slew, load in grid:
            clock[(output, index, slew, load)] = {
                "rise": 0.1, "rise_slew": 0.1, "fall": fall_of(index, slew, load), "fall_slew": 0.1,
                "rise_energy": 0.1, "fall_energy": 0.1, "clock_rise_c": 0.001, "clock_fall_c": 0.001}
    for output in ch.OUTPUTS:
        for pin in logic.related(output):
            for index, code in enumerate(logic.codes()):
                if code in logic.side_states(pin, output):
                    for slew, load in grid:
                        data[(output, pin, index, slew, load)] = (0.1, 0.1)
    pin = {}
    for pair_index, pair in enumerate(logic.pairs):
        for slew in range(len(plan.slews)):
            pin[(pair_index, (1,), slew)] = ({rail: (0.001, 0.001) for rail in pair},
                                             {rail: (0.1, 0.1) for rail in pair})
    return {"clock": clock, "data": data, "pin": pin}


@pytest.mark.parametrize("slow", [1, 3])
def test_clock_fall_table_is_the_slowest_code_at_each_entry(slow):
    # codes 1 (A=1 B=0), 2 and 3 raise Y_N; the slow one is slowest only at the largest load
    logic = ch.cell_logic(and2.INPUTS, and2.function, and2.DPDN)
    plan = ch.Plan(logic, 1, VDD, slews=[0.04, 0.1], loads=[0.005, 0.04], kinds=())

    def fall(index, slew, load):
        if index == slow and load == 1:
            return 0.9
        return 0.5 if index == 2 else 0.4

    measured = and2_measured(plan, logic, fall)
    cell = ch.assemble("zisabl_and2_1", logic, 20.0, plan, measured, {"!CLK": 1.0})
    y_n = next(pin for pin in cell.outputs if pin.name == "Y_N")
    clock = next(arc for arc in y_n.arcs if arc.related == "CLK")
    assert clock.cell_fall.values == [[0.5, 0.9], [0.5, 0.9]]
    assert [arc.related for arc in y_n.arcs] == ["CLK", "A", "A_N", "B", "B_N"]
    assert all(arc.cell_rise.values == [[0.1, 0.1], [0.1, 0.1]] for arc in y_n.arcs[1:])


def test_clock_plan_holds_each_code_through_the_fall():
    logic = ch.cell_logic(mux2.INPUTS, mux2.function, mux2.DPDN)
    plan = ch.Plan(logic, 2, VDD, slews=[0.04], loads=[0.04], kinds=("clock",))
    assert len(plan.runs) == 8
    for entry, code in zip(plan.runs, logic.codes()):
        clock_low = entry.marks["fall"] + 0.04e-9 / 0.6
        assert entry.marks["fall"] - entry.marks["rise"] == pytest.approx(0.04e-9 / 0.6 + ch.HIGH)
        for rail in logic.rails:
            assert entry.sources[rail][0] == (0.0, code[rail] * VDD)
            if code[rail]:
                assert entry.sources[rail][1] == (pytest.approx(clock_low + ch.SETTLE), VDD)
        assert entry.stop > entry.marks["end"] + ch.EDGE


# ----------------------------------------------------------------------------
# Single-rail cells
# ----------------------------------------------------------------------------
PORTS = ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
BUFFER = ch.SinglePins("A", "Y", "positive_unate")


def test_single_rail_pins_and_sense():
    assert ch.single_rail_pins(clkdrv.PORTS, clkdrv.function) == BUFFER
    inverter = ch.single_rail_pins(PORTS, lambda A: not A)
    assert inverter.sense == "negative_unate" and inverter.function == "!A"
    assert inverter.output_level(1) == 0 and BUFFER.output_level(1) == 1


@pytest.mark.parametrize("ports, function, message", [
    (PORTS, lambda A, B: A and B, "one input and one output, found inputs A B"),
    (("A", "VGND", "VNB", "VPB", "VPWR"), lambda A: A, "outputs none"),
    (PORTS + ("Z",), lambda A: A, "outputs Y Z"),
    (PORTS, lambda A: True, "Y does not follow input A"),
])
def test_single_rail_pins_refuse_other_cells(ports, function, message):
    with pytest.raises(CharacteriseError, match=message):
        ch.single_rail_pins(ports, function)


def test_single_plan_has_one_run_per_grid_point():
    plan = ch.SinglePlan(BUFFER, 2, VDD)
    assert len(plan.runs) == len(ch.SLEWS) * len(ch.LOADS)
    assert plan.loads == [load * 2 for load in ch.LOADS]
    entry = plan.runs[-1]
    assert entry.loads == {"Y": pytest.approx(plan.loads[-1] * 1e-12)}
    points = entry.sources["A"]
    assert points[2][0] - points[1][0] == pytest.approx(ch.ramp(ch.SLEWS[-1]))
    assert points[3][0] == pytest.approx(entry.marks["fall"])


def edge_waves(rise_delay, fall_delay, falling_output=False, supply_current=-1e-3):
    """A 50 ps input pulse from 0.5 to 2.5 ns and a 100 ps output ramp after it."""
    times = [index * 1e-12 for index in range(4001)]
    entry = ch.Run("edge", (0, 0), {}, {"Y": 5e-15}, 50e-12, 4e-9,
                   {"rise": 0.5e-9, "fall": 2.5e-9, "end": 4e-9})

    def pulse(time, start, stop, width):
        if time < start:
            return 0.0
        if time < start + width:
            return VDD * (time - start) / width
        if time < stop:
            return VDD
        return VDD * max(0.0, 1 - (time - stop) / width)

    first, second = (fall_delay, rise_delay) if falling_output else (rise_delay, fall_delay)
    output = [pulse(time, 0.5e-9 + first, 2.5e-9 + second, 100e-12) for time in times]
    if falling_output:
        output = [VDD - value for value in output]
    waves = {"time": times,
             "v(a)": [pulse(time, 0.5e-9, 2.5e-9, 50e-12) for time in times],
             "v(y)": output,
             "i(va)": [0.0] * len(times),
             "i(vvpwr)": [supply_current] * len(times),
             "i(vvpb)": [0.0] * len(times)}
    return entry, waves


@pytest.mark.parametrize("rise, fall", [(150e-12, 90e-12), (90e-12, 150e-12)])
def test_edge_run_keeps_rise_and_fall_apart(rise, fall):
    entry, waves = edge_waves(rise, fall)
    figures = ch.measure_edge(entry, waves, VDD, BUFFER, 0.0, 0.0)
    # 50 % points: half of the 100 ps output ramp after, half of the 50 ps input ramp before
    assert figures["rise"] == pytest.approx((rise + 25e-12) * 1e9, abs=1e-6)
    assert figures["fall"] == pytest.approx((fall + 25e-12) * 1e9, abs=1e-6)
    assert figures["rise_slew"] == pytest.approx(0.060, abs=1e-6)

    # an inverter takes its rise from the falling input
    entry, waves = edge_waves(rise, fall, falling_output=True)
    inverter = ch.SinglePins("A", "Y", "negative_unate")
    figures = ch.measure_edge(entry, waves, VDD, inverter, 0.0, 0.0)
    assert figures["rise"] == pytest.approx((rise + 25e-12) * 1e9, abs=1e-6)
    assert figures["fall"] == pytest.approx((fall + 25e-12) * 1e9, abs=1e-6)


def test_edge_run_energy_less_leakage_and_load():
    entry, waves = edge_waves(150e-12, 90e-12)
    figures = ch.measure_edge(entry, waves, VDD, BUFFER, 0.0, 0.0)
    assert figures["rise_energy"] == pytest.approx(VDD * 1e-3 * 2.5e-9 * 1e12 - 5e-15 * VDD ** 2 * 1e12)
    assert figures["fall_energy"] == pytest.approx(VDD * 1e-3 * 1.5e-9 * 1e12)
    figures = ch.measure_edge(entry, waves, VDD, BUFFER, VDD * 1e-3, VDD * 1e-3)
    assert figures["rise_energy"] == pytest.approx(-5e-15 * VDD ** 2 * 1e12)
    assert figures["fall_energy"] == pytest.approx(0.0, abs=1e-12)


def test_edge_run_without_an_output_edge_fails():
    entry, waves = edge_waves(150e-12, 90e-12)
    waves["v(y)"] = [0.0] * len(waves["time"])
    with pytest.raises(CharacteriseError, match="no rise"):
        ch.measure_edge(entry, waves, VDD, BUFFER, 0.0, 0.0)


def test_single_rail_leakage_lines():
    text = "leak0 = 9.1e-12\nlevel0_y = 2.0e-07\nleak1 = 9.2e-12\nlevel1_y = 1.8\n"
    assert ch.parse_leakage(text, 2, outputs=("Y",)) == [(9.1e-12, 2.0e-07), (9.2e-12, 1.8)]
    with pytest.raises(CharacteriseError, match="no level printed for state 1"):
        ch.parse_leakage(text.replace("level1_y = 1.8\n", ""), 2, outputs=("Y",))


def test_single_deck_refuses_other_ports(tmp_path):
    plan = ch.SinglePlan(BUFFER, 1, VDD, slews=[0.1], loads=[0.005])
    netlist = tmp_path / "zisabl_clkdrv_1.spice"
    netlist.write_text(".subckt zisabl_clkdrv_1 A CLK VGND VNB VPB VPWR Y\n.ends\n")
    with pytest.raises(CharacteriseError, match="are not"):
        ch.single_deck("zisabl_clkdrv_1", netlist, TT, BUFFER, plan)
    netlist.write_text(".subckt zisabl_clkdrv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    lines = ch.single_deck("zisabl_clkdrv_1", netlist, TT, BUFFER, plan).splitlines()
    assert lines.count("op") == 2 and sum(line.startswith("tran ") for line in lines) == 1


def test_single_rail_cell_in_liberty(tmp_path):
    plan = ch.SinglePlan(BUFFER, 1, VDD, slews=[0.1, 0.25], loads=[0.005, 0.015])
    measured = {}
    for slew in range(2):
        for load in range(2):
            measured[(slew, load)] = {"rise": 0.1 + slew + load, "rise_slew": 0.2, "fall": 0.05,
                                      "fall_slew": 0.1, "rise_energy": 0.004, "fall_energy": 0.009,
                                      "rise_c": 0.0019 + 0.0001 * load, "fall_c": 0.0018}
    cell = ch.assemble_single("zisabl_clkdrv_1", BUFFER, 6.256, plan, measured, {"!A": 0.009, "A": 0.01})
    pin, = cell.inputs
    assert (pin.rise_capacitance, pin.fall_capacitance, pin.clock) == (0.002, 0.0018, False)
    assert pin.rise_energy is None
    output, = cell.outputs
    arc, = output.arcs
    assert output.function == "A" and arc.related == "A" and arc.sense == "positive_unate"
    assert arc.cell_rise.values == [[0.1, 1.1], [1.1, 2.1]]
    text = ch.liberty_text("zisabl_tt_025C_1v80", TT, [cell], [0.1, 0.25], [0.005, 0.015], ["test"])
    assert 'function : "A";' in text and "timing_sense : positive_unate;" in text
    with pytest.raises(CharacteriseError, match="no run"):
        ch.assemble_single("zisabl_clkdrv_1", BUFFER, 6.256, plan, {}, {})


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
class Recorder:
    """A stdout that keeps each write and each flush in order."""

    def __init__(self):
        self.events = []

    def write(self, text):
        self.events.append(("write", text))
        return len(text)

    def flush(self):
        self.events.append(("flush", ""))


def test_each_cell_line_is_flushed_as_its_job_ends(monkeypatch, tmp_path):
    def job(arguments):
        if arguments[0] == "zisabl_and2_1":
            raise CharacteriseError("no run")
        return SimpleNamespace(cpu_seconds=6.0)

    monkeypatch.setattr(ch, "ProcessPoolExecutor", ThreadPoolExecutor)
    monkeypatch.setattr(ch, "_job", job)
    recorder = Recorder()
    monkeypatch.setattr(sys, "stdout", recorder)
    status = ch.main(["--work", str(tmp_path), "--out", str(tmp_path), "zisabl_buf_1", "zisabl_and2_1"])

    assert status == 1
    events = recorder.events
    lines = [index for index, (kind, text) in enumerate(events) if text.startswith("cpu: characterise")]
    assert sorted(events[index][1] for index in lines) == [
        "cpu: characterise zisabl_buf_1 ss_100C_1v60 0.10 min",
        "cpu: characterise zisabl_buf_1 tt_025C_1v80 0.10 min"]
    for index in lines:
        assert events[index + 1:index + 3] == [("write", "\n"), ("flush", "")]
