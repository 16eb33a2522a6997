# ============================================================================
# tests/test_bench_pairs.py   pair capacitance bench
# ============================================================================
from pathlib import Path

import pytest

from zisabl import spice
from zisabl.benches import pairs
from zisabl.benches.extracted import BenchError, parse, read

CASES = Path(__file__).parent / "cases" / "benches"
BUF = CASES / "zisabl_buf_1.spice"
PAIRS_BUF = CASES / "pairs_buf.spice"
TINY = CASES / "pairs_tiny.spice"
MAGIC_AND2 = CASES / "zisabl_and2_1_magic.spice"
BUF_PAIRS = (("A", "A_N"), *pairs.FRAME_PAIRS)
TINY_PAIRS = (("A", "A_N"), ("Z", "Z_N"))

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"


def units(model, width, length, area=(1e-3, 1e-3), side=(1e-10, 1e-10), gate_side=(2e-10, 2e-10),
          overlap=(0.1e-15, 0.1e-15, 0.0), channel=0.4e-15, gate_in_perimeter=True):
    return pairs.Units(
        model=model, width=width, length=length, scale=1e-6,
        area=dict(zip(("drain", "source"), area)),
        side=dict(zip(("drain", "source"), side)),
        gate_side=dict(zip(("drain", "source"), gate_side)),
        junction_width=width * 1e-6, gate_in_perimeter=gate_in_perimeter,
        overlap=dict(zip(("drain", "source", "body"), overlap)),
        channel=channel, cox=8e-3)


# round unit values: 1 fF/um2, 0.1 fF/um, 0.2 fF/um at the gate edge
BUF_UNITS = {(NFET, 0.42, 0.15): units(NFET, 0.42, 0.15),
             (PFET, 0.73, 0.15): units(PFET, 0.73, 0.15, area=(0.5e-3, 0.5e-3),
                                       overlap=(0.05e-15, 0.05e-15, 0.0), channel=0.8e-15)}

# drain and source differ so that a swapped end shows
TINY_UNITS = {(NFET, 0.5, 0.15): units(NFET, 0.5, 0.15, area=(1e-3, 2e-3), side=(1e-10, 0.5e-10),
                                       gate_side=(2e-10, 3e-10),
                                       overlap=(0.1e-15, 0.15e-15, 0.01e-15))}


@pytest.fixture(autouse=True)
def no_signoff(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                 "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)


@pytest.fixture
def hand_units(monkeypatch):
    monkeypatch.setattr(pairs, "unit_values", lambda netlist, corner, folder: BUF_UNITS)


def edited(old, new, path=PAIRS_BUF):
    text = path.read_text()
    assert old in text
    return parse(text.replace(old, new), path)


def write(tmp_path, old, new, path=PAIRS_BUF):
    text = path.read_text()
    assert old in text
    target = tmp_path / "edited.spice"
    target.write_text(text.replace(old, new))
    return target


def run(tmp_path, capsys, netlist, cell="zisabl_buf_1", corner="tt_025C_1v80"):
    arguments = ["--netlist", str(netlist), "--dir", str(tmp_path), "--corner", corner]
    status = pairs.main(([cell] if cell else []) + arguments)
    printed = capsys.readouterr()
    found = {}
    for line in printed.out.splitlines():
        name, value = line.split(" = ")
        found[name] = value
    return status, found, printed.err


def by_true(found):
    return {pair.true: pair for pair in found}


# ============================================================================
# Device terminals
# ============================================================================

def test_terminal_arithmetic_by_hand():
    found = by_true(pairs.measure(read(TINY), TINY_PAIRS, TINY_UNITS))

    # X0 drain on Z: 0.2 um2 x 1 + (1.4 - 0.5) um x 0.1 + 0.5 um x 0.2 = 0.39 fF,
    # plus its overlap to A (0.1) and Cw1 (0.02)
    # X1 drain on Z_N, m=2: PD under W leaves no sidewall, 2 x (0.2 + 0.1) = 0.6 fF,
    # plus 2 x 0.1 overlap and Cw1
    assert found["Z"].true_fF == pytest.approx(0.51)
    assert found["Z"].complement_fF == pytest.approx(0.82)
    assert found["Z"].difference_fF == pytest.approx(-0.31)

    # A: Cw0 0.1 + overlaps 0.1 (drain) 0.15 (source) 0.01 (body) + channel 0.4
    assert found["A"].true_fF == pytest.approx(0.76)
    assert found["A"].complement_fF == pytest.approx(1.32)

    rows = {row.label: row for row in found["A"].rows}
    assert set(rows) == {"VGND", "overlap (Z / Z_N)", "overlap (VGND)", "overlap (VNB)",
                         "gate channel"}
    assert (rows["gate channel"].true_fF, rows["gate channel"].complement_fF) == pytest.approx((0.4, 0.8))
    assert (rows["overlap (VGND)"].true_fF, rows["overlap (VGND)"].complement_fF) == \
        pytest.approx((0.15, 0.3))
    rows = {row.label: row for row in found["Z"].rows}
    assert (rows["junction (VNB)"].true_fF, rows["junction (VNB)"].complement_fF) == \
        pytest.approx((0.39, 0.6))


def test_source_junction_uses_source_values():
    netlist = read(TINY)
    terms = pairs.device_terms(netlist.devices[0], TINY_UNITS, "tiny")
    junction = [term.fF for term in terms if term.kind == "junction" and term.net == "VGND"]
    # 0.1 um2 x 2 + (1.2 - 0.5) um x 0.05 + 0.5 um x 0.3
    assert junction == pytest.approx([0.385])


def test_perimeter_without_gate_edge():
    found = units(NFET, 0.5, 0.15, gate_in_perimeter=False)
    # 0.2 um2 x 1 + 1.4 um x 0.1 + 0.5 um x 0.2
    assert found.junction("drain", 0.2, 1.4) * 1e15 == pytest.approx(0.44)


def test_dummy_device_moves_the_dy_pair():
    netlist = read(MAGIC_AND2, "zisabl_and2_1")
    dummy = "X16 dy VGND dy VNB sky130_fd_pr__nfet_01v8 ad=0.1722 pd=1.66 as=0.6447 ps=6.43 w=0.42 l=0.15\n"
    without = edited(dummy, "", MAGIC_AND2)
    cell = pairs.cell_pairs("zisabl_and2_1")
    kept = by_true(pairs.measure(netlist, cell, BUF_UNITS))["dy"].difference_fF
    dropped = by_true(pairs.measure(without, cell, BUF_UNITS))["dy"].difference_fF

    # both ends on dy: 0.1722 + (1.66 - 0.42) x 0.1 + 0.42 x 0.2 = 0.3802 fF,
    # 0.6447 + (6.43 - 0.42) x 0.1 + 0.084 = 1.3297 fF, and two overlaps of 0.1 fF
    assert kept - dropped == pytest.approx(1.9099)


# ============================================================================
# Sums and listing
# ============================================================================

def test_buf_case_differences():
    found = by_true(pairs.measure(read(PAIRS_BUF), BUF_PAIRS, BUF_UNITS))
    assert found["A"].difference_fF == pytest.approx(0.05)
    assert found["Y"].difference_fF == pytest.approx(0.0)
    assert found["sy"].difference_fF == pytest.approx(0.05)
    assert found["dy"].difference_fF == pytest.approx(-0.1)


def test_command_prints_figures_and_listing(tmp_path, capsys, hand_units):
    status, found, _ = run(tmp_path, capsys, PAIRS_BUF)
    assert status == 0
    assert found == {"pair_A_fF": "0.050000", "pair_Y_fF": "0.000000", "pair_sy_fF": "0.050000",
                     "pair_dy_fF": "-0.100000", "worst_fF": "0.100000", "sum_Y_fF": "0.050000",
                     "sum_Y_N_fF": "-0.050000", "sum_worst_fF": "0.050000"}
    listing = (tmp_path / pairs.LISTING).read_text()
    assert "zisabl_buf_1 at tt_025C_1v80" in listing
    assert "worst: dy / dy_n, -0.1000 fF" in listing
    assert "code Y: (sy - sy_n) + (Y - Y_N) = 0.0500 fF" in listing
    assert "junction (VNB)" in listing and "gate channel" in listing


def test_command_takes_the_cell_from_the_netlist(tmp_path, capsys, hand_units):
    status, found, _ = run(tmp_path, capsys, PAIRS_BUF, cell=None, corner="tt")
    assert status == 0 and found["worst_fF"] == "0.100000"
    assert "at tt_025C_1v80" in (tmp_path / pairs.LISTING).read_text()


def test_command_charge_groups_nets_by_bias(tmp_path, capsys, hand_units, monkeypatch):
    calls = []

    def charged(netlist, nets, bias, corner, folder, name):
        calls.append((tuple(nets), bias))
        return {net: 1.0 for net in nets}
    monkeypatch.setattr(pairs, "charged_fF", charged)
    status = pairs.main(["zisabl_buf_1", "--netlist", str(PAIRS_BUF), "--dir", str(tmp_path),
                         "--corner", "tt", "--charge"])
    printed = capsys.readouterr().out
    assert status == 0
    assert calls == [(("Y", "Y_N", "dy", "dy_n"), 0.0), (("A", "A_N"), 1.8)]
    assert "net sy: gate and junction terminals, no single bias to step about" in printed
    assert "net A_N: summed " in printed and "charged 1.00000 fF about 1.8 V" in printed


def test_complement_neighbours_listed_under_partners():
    pair = by_true(pairs.measure(read(PAIRS_BUF), BUF_PAIRS, BUF_UNITS))["dy"]
    rows = {(row.kind, row.neighbour): row for row in pair.rows}

    # dy to f 0.2 fF against dy_n to f 0.3 fF, the largest difference first
    assert (pair.rows[0].kind, pair.rows[0].neighbour) == ("wiring", "f")
    assert (rows["wiring", "f"].true_fF, rows["wiring", "f"].complement_fF) == pytest.approx((0.2, 0.3))

    # A couples to dy as A_N couples to dy_n, so both sit on the row of A
    row = rows["wiring", "A"]
    assert (row.partner, row.label) == ("A_N", "A / A_N")
    assert (row.true_fF, row.complement_fF) == pytest.approx((0.02, 0.02))
    row = rows["overlap", "A"]
    assert row.label == "overlap (A / A_N)"
    assert (row.true_fF, row.complement_fF) == pytest.approx((0.1, 0.1))

    # the capacitor between the pair counts on both sides
    assert (rows["wiring", "dy_n"].true_fF, rows["wiring", "dy_n"].complement_fF) == \
        pytest.approx((0.07, 0.07))


def test_worst_just_past_limit(tmp_path, capsys, hand_units):
    _, found, _ = run(tmp_path, capsys, write(tmp_path, "Cw14 dy_n f 3e-16", "Cw14 dy_n f 3.001e-16"))
    assert found["worst_fF"] == "0.100100"
    _, found, _ = run(tmp_path, capsys, write(tmp_path, "Cw14 dy_n f 3e-16", "Cw14 dy_n f 2.999e-16"))
    assert found["worst_fF"] == "0.099900"


@pytest.mark.parametrize("old, new, expected_pair, expected_fF", [
    # larger difference on the first pair, positive then negative
    ("Cw0 A VGND 2e-16", "Cw0 A VGND 4.5e-16", "A", 0.3),
    ("Cw0 A VGND 2e-16", "Cw0 A VGND 0.0", "A", -0.15),
    # larger difference on a later pair, negative then positive
    ("Cw0 A VGND 2e-16", "Cw0 A VGND 1.5e-16", "dy", -0.1),
    ("Cw14 dy_n f 3e-16", "Cw14 dy_n f 0.5e-16", "dy", 0.15),
])
def test_worst_pair_either_order_and_sign(old, new, expected_pair, expected_fF):
    found = pairs.measure(edited(old, new), BUF_PAIRS, BUF_UNITS)
    heaviest = pairs.worst(found)
    assert heaviest.true == expected_pair
    assert heaviest.difference_fF == pytest.approx(expected_fF)
    assert pairs.figures(found)["worst_fF"] == pytest.approx(abs(expected_fF))


def test_worst_independent_of_pair_order():
    found = pairs.measure(edited("Cw0 A VGND 2e-16", "Cw0 A VGND 4.5e-16"), BUF_PAIRS, BUF_UNITS)
    assert pairs.worst(found).true == pairs.worst(found[::-1]).true == "A"


# ============================================================================
# Sum over the nets that charge in each code
# ============================================================================

def frame(sy, output, dy=0.0):
    return [pairs.Pair("Y", "Y_N", 1.0 + output, 1.0, ()),
            pairs.Pair("sy", "sy_n", 2.0 + sy, 2.0, ()),
            pairs.Pair("dy", "dy_n", 3.0 + dy, 3.0, ())]


@pytest.mark.parametrize("sy, output, expected", [
    (0.03, 0.06, 0.09),       # unequal, sense node lighter
    (0.06, 0.03, 0.09),       # unequal, output lighter
    (0.06, 0.05, 0.11),       # both heavy and each under 0.1 fF, the sum past it
    (0.08, -0.08, 0.0),       # sy heavy and Y light cancel
    (-0.06, -0.05, -0.11),    # both light
])
def test_code_sums(sy, output, expected):
    values = pairs.figures(frame(sy, output, dy=0.02))
    assert values["sum_Y_fF"] == pytest.approx(expected)
    assert values["sum_Y_N_fF"] == pytest.approx(-expected)
    assert values["sum_worst_fF"] == pytest.approx(abs(expected))
    assert values["worst_fF"] == pytest.approx(max(abs(sy), abs(output), 0.02))


def test_code_sum_just_past_and_under_limit():
    assert pairs.figures(frame(0.05, 0.0501))["sum_worst_fF"] == pytest.approx(0.1001)
    assert pairs.figures(frame(0.05, 0.0499))["sum_worst_fF"] == pytest.approx(0.0999)


def test_code_sum_needs_its_nets():
    with pytest.raises(BenchError, match="code Y: no pair holds sy"):
        pairs.figures(frame(0.0, 0.0)[::2])


def test_command_sum_from_the_netlist(tmp_path, capsys, hand_units):
    # Y 0.06 fF heavier on top of sy's 0.05: each pair passes, the code does not
    _, found, _ = run(tmp_path, capsys, write(tmp_path, "Cw6 Y VGND 3e-16", "Cw6 Y VGND 3.6e-16"))
    assert (found["pair_Y_fF"], found["pair_sy_fF"]) == ("0.060000", "0.050000")
    assert (found["sum_Y_fF"], found["sum_worst_fF"]) == ("0.110000", "0.110000")
    # Y_N 0.05 fF heavier cancels sy
    _, found, _ = run(tmp_path, capsys, write(tmp_path, "Cw7 Y_N VGND 3e-16", "Cw7 Y_N VGND 3.5e-16"))
    assert [float(found[name]) for name in ("sum_Y_fF", "sum_worst_fF", "worst_fF")] == \
        pytest.approx([0.0, 0.0, 0.1])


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
        edited(old, new, BUF)


X4 = "X4 sy sy_n dy VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 pd=1.36 as=0.1092 ps=1.36"


@pytest.mark.parametrize("new, message", [
    (X4.replace(" ad=0.1092", ""), "X4 has no ad"),
    (X4.replace(" pd=1.36", ""), "X4 has no pd"),
    (X4.replace("w=0.42 ", ""), "X4 has no w"),
    (X4.replace("ad=0.1092", "ad=0.1092x"), "ad=0.1092x of X4 is not a number"),
    (X4.replace("ps=1.36", "ps=-1.36"), "X4 has a negative diffusion"),
    (X4.replace("l=0.15", "l=0"), "X4 has no width or length"),
    (X4 + " nf=2", "X4 has nf=2, which the bench cannot use"),
    (X4 + " ad=0.2", "X4 gives ad twice"),
    (X4.replace("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__res_generic_po"), "unknown device model"),
    (X4.replace("w=0.42", "w=0.5"), "no unit values for sky130_fd_pr__nfet_01v8 w=0.5 l=0.15"),
])
def test_bad_device_line_fails(new, message):
    with pytest.raises(BenchError, match=message):
        pairs.measure(edited(X4, new), BUF_PAIRS, BUF_UNITS)


def test_multiplier_and_harmless_parameters_accepted():
    found = pairs.geometry(edited(X4, X4 + " m=2 nrd=0.3 sa=0 nf=1").devices[4], "case")
    assert found["mult"] == 2 and found["ad"] == pytest.approx(0.1092)


def test_missing_net_fails():
    netlist = parse(PAIRS_BUF.read_text().replace("X11 Y_N", "X11 Y_M").replace("X12 Y_N", "X12 Y_M")
                    .replace("Cw9 Y_N sy_n 5e-17", "").replace("Cw7 Y_N VGND 3e-16", ""), PAIRS_BUF)
    with pytest.raises(BenchError, match="net Y_N has no capacitance in"):
        pairs.measure(netlist, BUF_PAIRS, BUF_UNITS)
    with pytest.raises(BenchError, match="net B is not in"):
        pairs.measure(read(PAIRS_BUF), (("B", "B_N"),), BUF_UNITS)


def test_no_capacitors_or_devices_fails():
    text = PAIRS_BUF.read_text()
    wiring_only = "\n".join(line for line in text.splitlines() if not line.startswith("X"))
    devices_only = "\n".join(line for line in text.splitlines() if not line.startswith("Cw"))
    with pytest.raises(BenchError, match="no capacitors"):
        pairs.measure(parse(devices_only, PAIRS_BUF), BUF_PAIRS, BUF_UNITS)
    with pytest.raises(BenchError, match="no devices"):
        pairs.measure(parse(wiring_only, PAIRS_BUF), BUF_PAIRS, BUF_UNITS)


def test_command_fails_without_figures(tmp_path, capsys, hand_units):
    status, found, error = run(tmp_path, capsys, tmp_path / "absent.spice")
    assert status == 2 and found == {} and "not found" in error
    status, found, error = run(tmp_path, capsys, write(tmp_path, "Cw5 A_N dy_n 2e-17", "Cw5 A_N"))
    assert status == 2 and found == {} and "edited.spice:" in error
    status, found, error = run(tmp_path, capsys, PAIRS_BUF, cell="zisabl_and2_1")
    assert status == 2 and found == {} and "not zisabl_and2_1" in error
    status, found, error = run(tmp_path, capsys, write(tmp_path, "ad=0.1092 pd=1.36 as", "pd=1.36 as"))
    assert status == 2 and found == {} and "X4 has no ad" in error


def test_cell_with_no_source_fails(tmp_path, capsys, hand_units):
    netlist = tmp_path / "nokit.spice"
    netlist.write_text(PAIRS_BUF.read_text().replace("zisabl_buf_1", "zisabl_nokit_1"))
    status, found, error = run(tmp_path, capsys, netlist, cell="zisabl_nokit_1")
    assert status == 2 and found == {} and "no SABL cell 'nokit' in zisabl/cells" in error


# ============================================================================
# Corners
# ============================================================================

def test_corner_by_name_or_process():
    assert pairs.pick_corner("ss_100C_1v60").process == "ss"
    assert pairs.pick_corner("tt").name == "tt_025C_1v80"


def test_corner_unknown_or_missing_fails(monkeypatch):
    with pytest.raises(BenchError, match="no corner 'nokit' .corners: tt_025C_1v80, ss_100C_1v60"):
        pairs.pick_corner("nokit")
    with pytest.raises(BenchError, match="SIGNOFF_CORNER is not set.*or give --corner"):
        pairs.pick_corner(None)
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_100C_1v60")
    with pytest.raises(BenchError, match="differs from SIGNOFF_CORNER"):
        pairs.pick_corner("tt")


def test_corner_from_signoff(monkeypatch):
    for name, value in (("SIGNOFF_CORNER", "ss_100C_1v60"), ("SIGNOFF_PROCESS", "ss"),
                        ("SIGNOFF_VDD", "1.6"), ("SIGNOFF_TEMP", "100")):
        monkeypatch.setenv(name, value)
    assert pairs.pick_corner(None) == spice.corner("ss_100C_1v60")


# ============================================================================
# Unit values read from an ngspice log
# ============================================================================

KEY = (NFET, 0.42, 0.15)
KINDS = {KEY: "n"}

# cj 1 fF/um2 rising by a tenth at 125 C, cjsw 0.1 fF/um, cjswg 0.2 fF/um
MODEL = dict({name: "0" for name in pairs.MODEL_PARAMETERS},
             cjd="1e-3", cjs="1e-3", cjswd="1e-10", cjsws="1e-10", cjswgd="2e-10", cjswgs="2e-10",
             tcj="1e-3", tnom="298.15", permod="1", cgso="2e-10", cgdo="2e-10", cf="1e-12",
             toxe="4e-9", epsrox="3.9")
# probe drain 0.42 um2 and 2.84 um: 0.462 + 0.242 + 0.084 fF; source 0.21 um2 and 1.84 um
DEVICE = {"w": "4.2e-07", "l": "1.5e-07", "cgg": "4e-16", "capbd": "7.88e-16", "capbs": "4.57e-16"}


def units_log(model=MODEL, device=DEVICE, temperature="125.000000"):
    lines = [f"Doing analysis at TEMP = {temperature} and TNOM = 27.000000", "unit_model 1",
             " BSIM4v5 models (Berkeley Short Channel IGFET Model-4)",
             "      model    x1:nshort_model.48", ""]
    lines += [f"{name:>12}{text:>22}" for name, text in model.items()]
    lines += ["unit_device 1", "     device m.x1.msky130_fd_pr__n"]
    lines += [f"{name:>12}{text:>22}" for name, text in device.items()]
    lines += ["unit_end 1"]
    return "\n".join(lines) + "\n"


def test_units_from_log():
    found = pairs.read_units_log(units_log(), KINDS)[KEY]
    assert found.scale == pytest.approx(1e-6)
    assert found.area["drain"] == pytest.approx(1.1e-3)
    assert found.junction("drain", 0.42, 2.84) == pytest.approx(7.88e-16)
    assert found.overlap["source"] == pytest.approx(2.01e-10 * 0.42e-6)
    assert found.channel == pytest.approx(4e-16)
    assert found.gate == pytest.approx(4e-16 + 2 * 2.01e-10 * 0.42e-6)


@pytest.mark.parametrize("change, message", [
    (dict(model=dict(MODEL, cjswgd="?????????")), "has no parameter cjswgd"),
    (dict(model={name: text for name, text in MODEL.items() if name != "tcj"}), "printed no tcj"),
    (dict(device={name: text for name, text in DEVICE.items() if name != "cgg"}), "printed no cgg"),
    (dict(model=dict(MODEL, wlc="1e-9")), "wlc = 1e-09, which the bench does not model"),
    (dict(model=dict(MODEL, permod="2")), "permod = 2"),
    (dict(device=dict(DEVICE, capbd="7.92e-16")), "capbd 7.92e-16 F of the model against 7.88e-16"),
    (dict(temperature="25.000000"), "capbd 7.88e-16 F of the model against 7.46e-16"),
    (dict(temperature="nokit"), "no single analysis temperature"),
    (dict(device=dict(DEVICE, l="3e-07")), "scaled differently"),
    (dict(device=dict(DEVICE, cgg="0")), "channel capacitance 0 F"),
])
def test_units_log_faults_fail(change, message):
    with pytest.raises(BenchError, match=message):
        pairs.read_units_log(units_log(**change), KINDS)


def test_units_log_without_the_device_fails():
    with pytest.raises(BenchError, match="printed no cjd"):
        pairs.read_units_log(units_log(), {KEY: "n", (NFET, 0.84, 0.15): "n"})


# ============================================================================
# Kit models: unit values and the second method
# ============================================================================

def test_charge_bias_by_terminals():
    netlist = read(MAGIC_AND2)
    assert pairs.charge_bias(netlist, "B", 1.8) == 1.8
    assert pairs.charge_bias(netlist, "dy", 1.8) == 0.0
    assert pairs.charge_bias(netlist, "sy", 1.8) is None


def test_unknown_kit_model_fails(tmp_path):
    netlist = edited("X4 sy sy_n dy VNB sky130_fd_pr__nfet_01v8",
                     "X4 sy sy_n dy VNB sky130_fd_pr__nfet_nokit")
    with pytest.raises(BenchError, match="models at tt_025C_1v80 hold no sky130_fd_pr__nfet_nokit "):
        pairs.unit_values(netlist, spice.corner("tt_025C_1v80"), tmp_path)


# Both methods take junctions at zero bias (every net at 0 V, the net under test
# stepped from -25 to +25 mV) and gates in strong inversion (the input pair at
# VDD, stepped by 50 mV, every other net at 0 V). Each net's device terminals,
# its total less the wiring capacitors, must agree within 3%, and each pair's
# difference within 0.01 fF; a factor of 2 or a missing term is far outside.
@pytest.mark.parametrize("corner_name", ["tt_025C_1v80", "ss_100C_1v60"])
def test_bench_agrees_with_stepped_charge(tmp_path, corner_name):
    corner = spice.corner(corner_name)
    netlist = read(MAGIC_AND2, "zisabl_and2_1")
    units = pairs.unit_values(netlist, corner, tmp_path)
    found = by_true(pairs.measure(netlist, pairs.cell_pairs("zisabl_and2_1"), units))
    charged = pairs.charged_fF(netlist, ["B", "B_N"], corner.vdd, corner, tmp_path, "gates")
    charged.update(pairs.charged_fF(netlist, ["Y", "Y_N", "dy", "dy_n"], 0.0, corner, tmp_path,
                                    "junctions"))

    wiring = {net: 0.0 for net in charged}
    for capacitor in netlist.capacitors:
        for net in (capacitor.first, capacitor.second):
            if net in wiring:
                wiring[net] += capacitor.farads * 1e15

    report, failures = [], 0
    for true in ("B", "Y", "dy"):
        pair = found[true]
        for net, summed in ((pair.true, pair.true_fF), (pair.complement, pair.complement_fF)):
            bench_terminals = summed - wiring[net]
            simulated_terminals = charged[net] - wiring[net]
            error = simulated_terminals / bench_terminals - 1
            failures += abs(error) > 0.03
            report.append(f"{net}: bench {summed:.4f} fF, ngspice {charged[net]:.4f} fF, "
                          f"terminals {bench_terminals:.4f} against {simulated_terminals:.4f} fF "
                          f"({error:+.2%})")
        simulated = charged[pair.true] - charged[pair.complement]
        failures += abs(simulated - pair.difference_fF) > 0.01
        report.append(f"{pair.true} - {pair.complement}: bench {pair.difference_fF:+.4f} fF, "
                      f"ngspice {simulated:+.4f} fF")
    assert failures == 0, f"{corner_name}\n" + "\n".join(report)
    print("\n".join(report))
