# ============================================================================
# tests/test_bench_pairs.py   pair capacitance bench
# ============================================================================
from pathlib import Path

import pytest

from zisabl.benches import pairs
from zisabl.benches.extracted import BenchError, parse, read

CASES = Path(__file__).parent / "cases" / "benches"
BUF = CASES / "zisabl_buf_1.spice"
AND2 = CASES / "zisabl_and2_1.spice"
BUF_PAIRS = (("A", "A_N"), *pairs.FRAME_PAIRS)


def edited(old, new, path=BUF):
    text = path.read_text()
    assert old in text
    return parse(text.replace(old, new), path)


def run(tmp_path, capsys, netlist, cell="zisabl_buf_1"):
    status = pairs.main([cell, "--netlist", str(netlist), "--dir", str(tmp_path)])
    printed = capsys.readouterr()
    found = {}
    for line in printed.out.splitlines():
        name, value = line.split(" = ")
        found[name] = value
    return status, found, printed.err


# ============================================================================
# Sums and listing
# ============================================================================

def test_buf_case_differences():
    found = {pair.true: pair for pair in pairs.measure(read(BUF), BUF_PAIRS)}
    assert found["A"].true_fF == pytest.approx(0.32)
    assert found["A"].complement_fF == pytest.approx(0.27)
    assert found["A"].difference_fF == pytest.approx(0.05)
    assert found["Y"].difference_fF == pytest.approx(0.0)
    assert found["sy"].difference_fF == pytest.approx(0.05)
    assert found["dy"].difference_fF == pytest.approx(-0.1)


def test_command_prints_figures_and_listing(tmp_path, capsys):
    status, found, _ = run(tmp_path, capsys, BUF)
    assert status == 0
    assert found == {"pair_A_fF": "0.050000", "pair_Y_fF": "0.000000", "pair_sy_fF": "0.050000",
                     "pair_dy_fF": "-0.100000", "worst_fF": "0.100000"}
    listing = (tmp_path / pairs.LISTING).read_text()
    assert "worst: dy / dy_n, -0.1000 fF" in listing


def test_complement_neighbours_listed_under_partners():
    pair = {pair.true: pair for pair in pairs.measure(read(BUF), BUF_PAIRS)}["dy"]
    rows = {row[0]: row for row in pair.rows}

    # dy to f 0.2 fF against dy_n to f 0.3 fF, the largest difference first
    assert pair.rows[0][0] == "f"
    assert rows["f"][2:] == pytest.approx((0.2, 0.3))

    # A couples to dy as A_N couples to dy_n, so both sit on the row of A
    assert rows["A"][:2] == ("A", "A_N")
    assert rows["A"][2:] == pytest.approx((0.02, 0.02))

    # the capacitor between the pair counts on both sides
    assert rows["dy_n"][2:] == pytest.approx((0.07, 0.07))


def test_worst_just_past_limit(tmp_path, capsys):
    _, found, _ = run(tmp_path, capsys, write(tmp_path, "Cw14 dy_n f 3e-16", "Cw14 dy_n f 3.001e-16"))
    assert found["worst_fF"] == "0.100100"
    _, found, _ = run(tmp_path, capsys, write(tmp_path, "Cw14 dy_n f 3e-16", "Cw14 dy_n f 2.999e-16"))
    assert found["worst_fF"] == "0.099900"


def write(tmp_path, old, new, path=BUF):
    text = path.read_text()
    assert old in text
    target = tmp_path / "edited.spice"
    target.write_text(text.replace(old, new))
    return target


# ============================================================================
# Worst pair in both orders
# ============================================================================

@pytest.mark.parametrize("old, new, expected_pair, expected_fF", [
    # larger difference on the first pair, positive then negative
    ("Cw0 A VGND 2e-16", "Cw0 A VGND 4.5e-16", "A", 0.3),
    ("Cw0 A VGND 2e-16", "Cw0 A VGND 0.0", "A", -0.15),
    # larger difference on a later pair, negative then positive
    ("Cw0 A VGND 2e-16", "Cw0 A VGND 1.5e-16", "dy", -0.1),
    ("Cw14 dy_n f 3e-16", "Cw14 dy_n f 0.5e-16", "dy", 0.15),
])
def test_worst_pair_either_order_and_sign(old, new, expected_pair, expected_fF):
    found = pairs.measure(edited(old, new), BUF_PAIRS)
    heaviest = pairs.worst(found)
    assert heaviest.true == expected_pair
    assert heaviest.difference_fF == pytest.approx(expected_fF)
    assert pairs.figures(found)["worst_fF"] == pytest.approx(abs(expected_fF))


def test_worst_independent_of_pair_order():
    found = pairs.measure(edited("Cw0 A VGND 2e-16", "Cw0 A VGND 4.5e-16"), BUF_PAIRS)
    assert pairs.worst(found).true == pairs.worst(found[::-1]).true == "A"


# ============================================================================
# Inputs that must fail
# ============================================================================

@pytest.mark.parametrize("old, new, message", [
    ("Cw3 A_N CLK 1e-16", "Cw3 A_N CLK", "needs two nets and a value"),
    ("Cw3 A_N CLK 1e-16", "Cw3 A_N CLK 1e-16x", "is not a capacitance"),
    ("Cw3 A_N CLK 1e-16", "Cw3 A_N CLK -1e-16", "negative"),
    ("Cw3 A_N CLK 1e-16", "R3 A_N CLK 10", "cannot read"),
    ("X6 dy VPWR dy_n VNB", "X6 dy VPWR dy_n", "needs drain, gate"),
    (".ends zisabl_buf_1", "", "has no .ends"),
    ("zisabl_buf_1 A A_N CLK VGND VNB VPB VPWR Y Y_N", "zisabl_buf_1", "no ports"),
    ("* zisabl_buf_1 test", "+ zisabl_buf_1 test", "continuation with no line"),
    (".ends zisabl_buf_1", ".ends zisabl_buf_1\n.subckt other A", "a second .subckt"),
    (".ends zisabl_buf_1", ".ends zisabl_buf_1\nCw99 A B 1e-16", "outside the cell"),
])
def test_garbled_netlist_fails(old, new, message):
    with pytest.raises(BenchError, match=message):
        edited(old, new)


def test_missing_net_fails():
    netlist = parse(BUF.read_text().replace("Cw9 Y_N sy_n 5e-17", "").replace(
        "Cw7 Y_N VGND 3e-16", ""), BUF)
    with pytest.raises(BenchError, match="net Y_N has no capacitor"):
        pairs.measure(netlist, BUF_PAIRS)
    with pytest.raises(BenchError, match="net B is not in"):
        pairs.measure(read(BUF), (("B", "B_N"),))


def test_no_capacitors_fails():
    text = "\n".join(line for line in BUF.read_text().splitlines() if not line.startswith("Cw"))
    with pytest.raises(BenchError, match="no capacitors"):
        pairs.measure(parse(text, BUF), BUF_PAIRS)


def test_command_fails_without_figures(tmp_path, capsys):
    status, found, error = run(tmp_path, capsys, tmp_path / "absent.spice")
    assert status == 2 and found == {} and "not found" in error
    status, found, error = run(tmp_path, capsys, write(tmp_path, "Cw5 A_N dy_n 2e-17", "Cw5 A_N"))
    assert status == 2 and found == {} and "edited.spice:" in error
    status, found, error = run(tmp_path, capsys, BUF, cell="zisabl_and2_1")
    assert status == 2 and found == {} and "not zisabl_and2_1" in error


def test_cell_with_no_source_fails(tmp_path, capsys):
    text = BUF.read_text().replace("zisabl_buf_1", "zisabl_nokit_1")
    netlist = tmp_path / "nokit.spice"
    netlist.write_text(text)
    status, found, error = run(tmp_path, capsys, netlist, cell="zisabl_nokit_1")
    assert status == 2 and found == {} and "no SABL cell 'nokit' in zisabl/cells" in error


# ============================================================================
# Second method: charge drawn by each net of one pair
# ============================================================================

def test_sums_agree_with_charge_simulation(tmp_path):
    netlist = read(AND2, "zisabl_and2_1")
    pair = {pair.true: pair for pair in pairs.measure(netlist, pairs.cell_pairs("zisabl_and2_1"))}["B"]
    charged_true = pairs.charged_fF(netlist.capacitors, "B", 1.8, tmp_path / "B")
    charged_complement = pairs.charged_fF(netlist.capacitors, "B_N", 1.8, tmp_path / "B_N")
    assert charged_true == pytest.approx(pair.true_fF, rel=0.01)
    assert charged_complement == pytest.approx(pair.complement_fF, rel=0.01)
    assert charged_true - charged_complement == pytest.approx(pair.difference_fF, rel=0.01)
