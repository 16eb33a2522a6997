# ============================================================================
# tests/test_dpdn.py   switch-level DPDN analysis and its command line
# ============================================================================
import importlib
import os
import subprocess
import sys
from pathlib import Path

import pytest

from zisabl.dpdn import DpdnError, analyse, main

CASES = Path(__file__).parent / "cases"
PYTHON = Path(__file__).parent.parent / ".venv" / "bin" / "python"


@pytest.fixture(autouse=True)
def cases_on_path(monkeypatch):
    monkeypatch.syspath_prepend(str(CASES))


def run(name, devices=None):
    cell = importlib.import_module(f"dpdn_cells.{name}")
    return analyse(cell.DPDN if devices is None else devices, cell.INPUTS, function=cell.function)


def floating(report):
    return {result.label: result.floating for result in report.codes if result.floating}


def errors(report):
    return {result.label: result.error for result in report.codes if result.error}


# ============================================================================
# Networks
# ============================================================================

def test_buf_fully_connected():
    report = run("buf")
    assert report.internal == ()
    assert report.figures() == {"floating_evaluation": 0, "floating_precharge": 0,
                                "function_errors": 0}
    assert [result.reaches for result in report.codes] == [
        {"dy": False, "dy_n": True}, {"dy": True, "dy_n": False}]


def test_and2_tree_floats_only_at_precharge():
    report = run("and2")
    assert report.floating_evaluation == 0
    assert report.function_errors == 0
    assert report.precharge == ("n1", "n2")
    assert report.floating_precharge == 2


def test_series_parallel_and2_floats_at_00_code():
    report = run("spand2")
    assert floating(report) == {"A=0 B=0": ("n1",)}
    assert report.floating_evaluation == 1
    assert report.function_errors == 0


def test_cut_branch_is_a_function_error():
    report = run("cutand2")
    assert errors(report) == {"A=1 B=0": "neither dy nor dy_n reaches f"}
    assert floating(report) == {"A=0 B=0": ("n1",), "A=1 B=0": ("n1",)}


def test_wrong_function_is_reported():
    cell = importlib.import_module("dpdn_cells.and2")
    report = analyse(cell.DPDN, cell.INPUTS, function=lambda A, B: A or B)
    assert errors(report) == {"A=0 B=1": "dy_n reaches f but Y = 1",
                              "A=1 B=0": "dy_n reaches f but Y = 1"}


def test_shorted_rails_are_a_function_error():
    report = analyse([("A", "dy", "f"), ("A_N", "dy_n", "f"), ("VPWR", "dy", "dy_n")],
                     {"A": "A_N"})
    assert report.function_errors == 2
    assert report.codes[0].error == "both dy and dy_n reach f"


def test_two_nodes_in_both_device_orders():
    cell = importlib.import_module("dpdn_cells.twonode")
    expected = {"A=0 B=0": ("n1",), "A=1 B=0": ("n2",), "A=1 B=1": ("n2",)}
    for devices in (cell.DPDN, cell.DPDN[::-1]):
        report = run("twonode", devices)
        assert floating(report) == expected
        assert report.floating_evaluation == 3
        assert report.precharge == ("n1", "n2")


def test_supply_gates():
    devices = [("VPWR", "dy", "n1"), ("A", "n1", "f"), ("A_N", "dy_n", "f"),
               ("VGND", "dy", "n3")]
    report = analyse(devices, {"A": "A_N"}, function=lambda A: A)
    assert report.function_errors == 0
    assert report.precharge == ("n3",)
    assert report.isolated == ("n3",)
    assert floating(report) == {"A=0": ("n3",), "A=1": ("n3",)}


def test_dummy_to_a_rail_is_not_a_node():
    devices = [("A", "dy", "f"), ("A_N", "dy_n", "f"), ("VGND", "dy_n", "VGND"),
               ("VGND", "dy", "dy")]
    report = analyse(devices, {"A": "A_N"}, function=lambda A: A)
    assert "VGND" not in report.internal
    assert report.floating_evaluation == 0 and report.precharge == () and report.isolated == ()

    # a node behind the dummy still floats
    report = analyse(devices + [("VGND", "dy_n", "n4")], {"A": "A_N"}, function=lambda A: A)
    assert report.isolated == ("n4",) and report.floating_evaluation == 2


# ============================================================================
# Garbled input
# ============================================================================

BUF = [("A", "dy", "f"), ("A_N", "dy_n", "f")]


@pytest.mark.parametrize("devices, inputs, keywords, message", [
    ([("A", "dy", "f"), ("C", "dy_n", "f")], {"A": "A_N"}, {}, "gate 'C' is not an input pin"),
    ([("A", "dy", "f"), ("A_N", "dy_n")], {"A": "A_N"}, {}, "not a tuple of three names"),
    ([("A", "dy", "f"), ("A_N", "dy_n", 3)], {"A": "A_N"}, {}, "not a tuple of three names"),
    ([], {"A": "A_N"}, {}, "device list is empty"),
    (BUF, {"A": "A"}, {}, "pin name 'A' collides"),
    (BUF, {"A": "A_N", "B": "A_N"}, {}, "pin name 'A_N' collides"),
    (BUF, {"A": "A_N", "A_N": "B"}, {}, "pin name 'A_N' collides"),
    (BUF, {}, {}, "non-empty dict"),
    (BUF, {"A": "A_N"}, {"top": ("dy", "dz")}, "node 'dz' is touched by no device"),
    (BUF, {"A": "A_N"}, {"bottom": "g"}, "node 'g' is touched by no device"),
    (BUF, {"A": "A_N"}, {"function": lambda B: B}, "function fails at A=0"),
    (BUF, {"A": "A_N"}, {"function": lambda A: "yes"}, "function returns 'yes'"),
])
def test_garbled_input_raises(devices, inputs, keywords, message):
    with pytest.raises(DpdnError, match=message):
        analyse(devices, inputs, **keywords)


# ============================================================================
# Command line
# ============================================================================

def test_cli_clean_cell(capsys):
    assert main(["--package", "dpdn_cells", "zisabl_and2_1"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:4] == ["zisabl_and2_1", "floating_evaluation = 0",
                         "floating_precharge = 2", "function_errors = 0"]
    assert "  precharge 00: floating n1 n2" in lines


@pytest.mark.parametrize("cell, status", [
    ("zisabl_buf_1", 0),
    ("zisabl_spand2_1", 1),
    ("zisabl_cutand2_2", 1),
    ("zisabl_badgate_1", 2),
    ("zisabl_nofunction_1", 2),
    ("zisabl_missing_1", 2),
    ("and2", 2),
])
def test_cli_status(cell, status):
    assert main(["--package", "dpdn_cells", cell]) == status


def test_cli_worst_status_of_several_cells():
    assert main(["--package", "dpdn_cells", "zisabl_spand2_1", "zisabl_buf_1"]) == 1
    assert main(["--package", "dpdn_cells", "zisabl_missing_1", "zisabl_spand2_1"]) == 2


def test_cli_as_module():
    environment = dict(os.environ, PYTHONPATH=str(CASES))
    done = subprocess.run([str(PYTHON if PYTHON.exists() else sys.executable), "-m", "zisabl.dpdn",
                           "--package", "dpdn_cells", "zisabl_spand2_1"],
                          capture_output=True, text=True, env=environment,
                          cwd=CASES.parent.parent)
    assert done.returncode == 1
    assert "floating_evaluation = 1" in done.stdout
    assert "  A=0 B=0: floating n1" in done.stdout
