# ============================================================================
# tests/test_bench_dpdn.py   DPDN bench on extracted netlists
# ============================================================================
from pathlib import Path

import pytest

from zisabl.benches import dpdn
from zisabl.benches.extracted import BenchError, parse, read, value

CASES = Path(__file__).parent / "cases" / "benches"
BUF = CASES / "zisabl_buf_1.spice"
AND2 = CASES / "zisabl_and2_1.spice"


def edited(path, *replacements):
    text = path.read_text()
    for old, new in replacements:
        assert old in text
        text = text.replace(old, new)
    return parse(text, path)


def run(tmp_path, capsys, path, cell):
    status = dpdn.main([cell, "--netlist", str(path), "--dir", str(tmp_path)])
    printed = capsys.readouterr()
    found = dict(line.split(" = ") for line in printed.out.splitlines())
    return status, found, printed.err


# ============================================================================
# Device selection
# ============================================================================

def test_buf_devices_leave_the_frame_out():
    # footer, always-on device, cross-coupled pair and inverters are the frame
    assert dpdn.dpdn_devices(read(BUF)) == [("A", "dy", "f"), ("A_N", "f", "dy_n")]


def test_and2_devices_keep_the_dummy():
    devices = dpdn.dpdn_devices(read(AND2))
    assert len(devices) == 7
    assert ("VGND", "dy", "dy") in devices
    assert not any(gate == "VPWR" for gate, *_ in devices)


def test_device_on_vpwr_inside_dpdn_is_kept():
    netlist = edited(AND2, ("X18 n2 B_N dy_n", "X18 n2 VPWR dy_n"))
    assert ("VPWR", "n2", "dy_n") in dpdn.dpdn_devices(netlist)


# ============================================================================
# Figures
# ============================================================================

def test_buf_and_and2_figures(tmp_path, capsys):
    status, found, _ = run(tmp_path, capsys, BUF, "zisabl_buf_1")
    assert status == 0
    assert found == {"floating_eval": "0", "floating_precharge": "0", "unreset_precharge": "0",
                     "function_errors": "0"}
    status, found, _ = run(tmp_path, capsys, AND2, "zisabl_and2_1")
    assert status == 0
    # the netlist predates the precharge pfets, so the top nodes and both internal nodes lack one
    assert found == {"floating_eval": "0", "floating_precharge": "2", "unreset_precharge": "4",
                     "function_errors": "0"}
    assert "precharge 00: floating n1 n2" in (tmp_path / dpdn.LISTING).read_text()


# precharge devices of the top and internal nodes, as the frame draws them
RESET_N1 = "X30 n1 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n"
RESET_OTHERS = ("X31 VPWR CLK n2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n"
                "X32 dy CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n"
                "X33 VPWR CLK dy_n VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n")


def test_reset_nodes_leave_none_unreset(tmp_path, capsys):
    path = tmp_path / "zisabl_and2_1.spice"
    path.write_text(AND2.read_text().replace(".ends", RESET_N1 + RESET_OTHERS + ".ends"))
    status, found, _ = run(tmp_path, capsys, path, "zisabl_and2_1")
    assert (status, found["floating_precharge"], found["unreset_precharge"]) == (0, "2", "0")
    assert "reset to VPWR by CLK dy dy_n n1 n2" in (tmp_path / dpdn.LISTING).read_text()


@pytest.mark.parametrize("device", [
    RESET_OTHERS,                                                    # n1 alone unreset, just past 0
    RESET_OTHERS + RESET_N1.replace("CLK", "A"),                     # gated by an input
    RESET_OTHERS + RESET_N1.replace("VPWR", "VGND"),                 # tied to ground
    RESET_OTHERS + RESET_N1.replace("pfet_01v8", "nfet_01v8_lvt"),   # an nfet
])
def test_one_unreset_node_just_past_limit(device):
    netlist = parse(AND2.read_text().replace(".ends", device + ".ends"), AND2)
    _, report = dpdn.check(netlist)
    assert dpdn.unreset(report, dpdn.reset_nodes(netlist)) == ["n1"]


def test_unreset_top_node_counts_where_the_dpdn_has_internal_nodes():
    others = RESET_OTHERS.replace("X32 dy CLK VPWR", "X32 dy A VPWR")
    netlist = parse(AND2.read_text().replace(".ends", RESET_N1 + others + ".ends"), AND2)
    _, report = dpdn.check(netlist)
    assert dpdn.unreset(report, dpdn.reset_nodes(netlist)) == ["dy"]


def test_buf_needs_no_reset():
    netlist = read(BUF)
    _, report = dpdn.check(netlist)
    assert (report.internal, dpdn.unreset(report, dpdn.reset_nodes(netlist))) == ((), [])


def test_one_floating_node_just_past_limit():
    # without the B device on n2, n2 and f lose dy_n at A=0 B=1
    _, report = dpdn.check(edited(AND2, ("X17 dy_n B n2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15", "")))
    assert dpdn.figures(report) == {"floating_eval": 1, "floating_precharge": 2, "unreset_precharge": 4,
                                    "function_errors": 1}


def test_node_floating_in_two_codes_counts_once():
    # n2 keeps only its A_N device, so it floats in all four codes
    _, report = dpdn.check(edited(AND2, ("X17 dy_n B n2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15", ""),
                                  ("X18 n2 B_N dy_n", "X18 n2 VGND dy_n")))
    assert sum(len(result.floating) for result in report.codes) == 4
    assert dpdn.figures(report)["floating_eval"] == 1


def test_one_function_error_just_past_limit():
    # at A=0 B=1 the B device from n2 pulls dy down in place of dy_n
    _, report = dpdn.check(edited(AND2, ("X17 dy_n B n2", "X17 dy B n2")))
    assert dpdn.figures(report) == {"floating_eval": 0, "floating_precharge": 2, "unreset_precharge": 4,
                                    "function_errors": 1}


def test_swapped_inputs_give_errors():
    _, report = dpdn.check(edited(BUF, ("X13 dy A f", "X13 dy A_N f"), ("X14 f A_N dy_n", "X14 f A dy_n")))
    assert dpdn.figures(report)["function_errors"] == 2


# ============================================================================
# Inputs that must fail
# ============================================================================

def test_no_dpdn_fails():
    netlist = edited(BUF, ("X13 dy A f VNB sky130_fd_pr__nfet_01v8_lvt\n", "* "),
                     ("X14 f A_N dy_n", "* X14"))
    with pytest.raises(BenchError, match="no DPDN device"):
        dpdn.check(netlist)


def test_missing_top_node_fails():
    with pytest.raises(BenchError, match="touches dy_n"):
        dpdn.check(edited(BUF, ("X14 f A_N dy_n", "X14 f A_N n9")))


def test_missing_input_port_fails():
    with pytest.raises(BenchError, match="has no port A_N"):
        dpdn.check(edited(BUF, ("zisabl_buf_1 A A_N CLK", "zisabl_buf_1 A CLK")))


def test_unknown_gate_fails():
    with pytest.raises(BenchError, match="gate 'Y'"):
        dpdn.check(edited(BUF, ("X13 dy A f", "X13 dy Y f")))


def test_command_fails_without_figures(tmp_path, capsys):
    status, found, error = run(tmp_path, capsys, tmp_path / "absent.spice", "zisabl_buf_1")
    assert (status, found) == (2, {}) and "not found" in error
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(BUF.read_text().replace("X14 f A_N dy_n VNB", "X14 f A_N dy_n"))
    status, found, error = run(tmp_path, capsys, garbled, "zisabl_buf_1")
    assert (status, found) == (2, {}) and "garbled.spice:" in error


# ============================================================================
# Values
# ============================================================================

@pytest.mark.parametrize("text, expected", [
    ("1.5e-16", 1.5e-16), ("0.15f", 1.5e-16), ("0.15fF", 1.5e-16), ("2meg", 2e6), ("3", 3.0),
])
def test_values_with_scale_suffixes(text, expected):
    assert value(text) == pytest.approx(expected)


@pytest.mark.parametrize("text", ["", "f", "1.5x", "1e-16 ", "--1"])
def test_garbled_values_fail(text):
    with pytest.raises(ValueError):
        value(text)
