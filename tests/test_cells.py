# ============================================================================
# tests/test_cells.py   DPDN analysis of the library's cells
# ============================================================================
import importlib

import pytest

from zisabl.dpdn import ALWAYS_OFF, analyse

CELLS = ["buf", "and2", "mux2"]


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
