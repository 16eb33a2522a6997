# ============================================================================
# tests/test_cells.py   DPDN analysis of the library's cells
# ============================================================================
import importlib
import itertools

import pytest

from zisabl.dpdn import ALWAYS_OFF, analyse

CELLS = ["buf", "and2", "xnor2"]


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


def test_xnor2_is_drawn_from_the_chosen_candidate_and_dummies():
    chosen = XNOR2.CANDIDATES[XNOR2.CHOSEN][1]
    extra = list(XNOR2.DPDN)
    for device in chosen:
        extra.remove(device)
    assert extra and all(gate == ALWAYS_OFF for gate, _, _ in extra)
    # no dummy has both ends on one net, which Magic extracts with the
    # node's whole diffusion on it
    assert all(upper != lower for _, upper, lower in extra)


def test_xnor2_dummies_do_not_conduct():
    # dropping the dummies changes no code's result
    chosen = XNOR2.CANDIDATES[XNOR2.CHOSEN][1]
    with_dummies = analyse(XNOR2.DPDN, XNOR2.INPUTS, function=XNOR2.function)
    without = analyse(chosen, XNOR2.INPUTS, function=XNOR2.function)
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
