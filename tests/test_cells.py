# ============================================================================
# tests/test_cells.py   DPDN analysis of the library's cells
# ============================================================================
import importlib
import itertools

import pytest

from zisabl.dpdn import ALWAYS_OFF, analyse

CELLS = ["buf", "and2", "xnor2", "mux2"]


@pytest.mark.parametrize("function", CELLS)
def test_dpdn_is_fully_connected_and_computes_its_function(function):
    cell = importlib.import_module(f"zisabl.cells.{function}")
    report = analyse(cell.DPDN, cell.INPUTS, function=cell.function)
    assert report.function_errors == 0
    assert report.floating_evaluation == 0


def test_and2_internal_nodes_float_in_precharge():
    cell = importlib.import_module("zisabl.cells.and2")
    report = analyse(cell.DPDN, cell.INPUTS, function=cell.function)
    assert report.floating_precharge == 2


# ----------------------------------------------------------------------------
# xnor2
# ----------------------------------------------------------------------------
XNOR2 = importlib.import_module("zisabl.cells.xnor2")


def test_xnor2_truth_table():
    table = {(a, b): XNOR2.function(A=a, B=b) for a, b in itertools.product((0, 1), repeat=2)}
    assert table == {(0, 0): True, (0, 1): False, (1, 0): False, (1, 1): True}


@pytest.mark.parametrize("label", sorted(XNOR2.CANDIDATES))
def test_xnor2_candidates_compute_xnor(label):
    _, devices = XNOR2.CANDIDATES[label]
    report = analyse(devices, XNOR2.INPUTS, function=XNOR2.function)
    assert report.function_errors == 0
    assert report.floating_evaluation == 0
    assert report.precharge == ("n1", "n2")


def test_xnor2_is_drawn_from_the_chosen_candidate():
    assert XNOR2.DPDN == XNOR2.CANDIDATES[XNOR2.CHOSEN][1]


def test_xnor2_top_nodes_have_equal_gate_edges():
    edges = {net: sum(net in (upper, lower) for _, upper, lower in XNOR2.DPDN) for net in ("dy", "dy_n")}
    assert edges == {"dy": 2, "dy_n": 2}


def test_xnor2_hd_dummies_do_not_conduct():
    # dropping the dummies of candidate XL changes no code's result
    with_dummies = analyse(XNOR2.CANDIDATES["XL"][1], XNOR2.INPUTS, function=XNOR2.function)
    without = analyse(XNOR2.CANDIDATES["X"][1], XNOR2.INPUTS, function=XNOR2.function)
    assert [result.reaches for result in with_dummies.codes] == [result.reaches for result in without.codes]


@pytest.mark.parametrize("mapping", [
    {"A": "A_N", "A_N": "A", "dy": "dy_n", "dy_n": "dy", "n1": "n2", "n2": "n1"},
    {"A": "A_N", "A_N": "A", "B": "B_N", "B_N": "B", "n1": "n2", "n2": "n1"},
    {"B": "B_N", "B_N": "B", "dy": "dy_n", "dy_n": "dy"},
], ids=["halves", "both_inputs", "b_strip"])
def test_xnor2_network_is_its_own_image(mapping):
    network = XNOR2.CANDIDATES[XNOR2.CHOSEN][1]

    def normal(device):
        gate, upper, lower = device
        return gate, *sorted((upper, lower))

    renamed = [tuple(mapping.get(net, net) for net in device) for device in network]
    assert sorted(map(normal, renamed)) == sorted(map(normal, network))


def test_xnor2_image_check_fails_for_and2():
    and2 = importlib.import_module("zisabl.cells.and2")
    mapping = {"B": "B_N", "B_N": "B", "dy": "dy_n", "dy_n": "dy"}
    renamed = [tuple(mapping.get(net, net) for net in device) for device in and2.EQUAL]
    assert sorted(renamed) != sorted(and2.EQUAL)


def test_xnor2_swapped_top_nodes_fail_every_code():
    swap = {"dy": "dy_n", "dy_n": "dy"}
    broken = [tuple(swap.get(net, net) for net in device) for device in XNOR2.DPDN]
    report = analyse(broken, XNOR2.INPUTS, function=XNOR2.function)
    assert report.function_errors == 4


# ============================================================================
# mux2
# ============================================================================

mux2 = importlib.import_module("zisabl.cells.mux2")

# (A0, A1, S): Y, written out rather than taken from mux2.function
MUX2_TABLE = {
    (0, 0, 0): 0, (0, 0, 1): 0, (0, 1, 0): 0, (0, 1, 1): 1,
    (1, 0, 0): 1, (1, 0, 1): 0, (1, 1, 0): 1, (1, 1, 1): 1,
}


def test_mux2_function_is_the_table():
    for (a0, a1, s), y in MUX2_TABLE.items():
        assert mux2.function(A0=a0, A1=a1, S=s) == bool(y)


@pytest.mark.parametrize("label", sorted(mux2.CANDIDATES))
def test_mux2_candidate_conducts_the_table(label):
    _, devices = mux2.CANDIDATES[label]
    report = analyse(devices, mux2.INPUTS)
    assert report.floating_evaluation == 0
    for result in report.codes:
        y = MUX2_TABLE[(result.code["A0"], result.code["A1"], result.code["S"])]
        assert result.reaches == {"dy": bool(y), "dy_n": not y}, result.label


def test_mux2_drawn_network_conducts_the_table():
    report = analyse(mux2.DPDN, mux2.INPUTS)
    assert len(report.codes) == len(MUX2_TABLE)
    for result in report.codes:
        y = MUX2_TABLE[(result.code["A0"], result.code["A1"], result.code["S"])]
        assert result.reaches == {"dy": bool(y), "dy_n": not y}, result.label
    assert report.precharge == ("n1", "n2")


def test_mux2_swapped_select_and_data_breaks_the_table():
    swap = {"S": "A1", "S_N": "A1_N", "A1": "S", "A1_N": "S_N"}
    devices = [(swap.get(gate, gate), upper, lower) for gate, upper, lower in mux2.DPDN]
    report = analyse(devices, mux2.INPUTS, function=mux2.function)
    assert report.floating_evaluation == 0
    assert report.function_errors == 2


def test_mux2_draws_its_chosen_candidate_and_tied_dummies():
    chosen = list(mux2.CANDIDATES[mux2.CHOSEN][1])
    extra = list(mux2.DPDN)
    for device in chosen:
        extra.remove(device)
    for gate, upper, lower in extra:
        assert gate == ALWAYS_OFF
        assert upper != lower


@pytest.mark.parametrize("label", sorted(mux2.CANDIDATES))
def test_mux2_candidates_give_each_rail_of_a_pair_the_same_gates(label):
    _, devices = mux2.CANDIDATES[label]
    for true, complement in mux2.INPUTS.items():
        assert sum(gate == true for gate, *_ in devices) == sum(gate == complement for gate, *_ in devices)
