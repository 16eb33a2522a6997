# ============================================================================
# tests/test_cells.py   DPDN analysis of the library's cells
# ============================================================================
import importlib

import pytest

from zisabl.dpdn import analyse

CELLS = ["buf", "and2"]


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
