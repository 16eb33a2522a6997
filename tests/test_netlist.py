# ============================================================================
# tests/test_netlist.py   SABL netlists and trial measurements
# ============================================================================
import itertools
import re
import subprocess
from collections import defaultdict
from pathlib import Path

import hdl21 as h
import pytest

from zisabl import sabl, trials
from zisabl.cells import and2, buf, xnor2
from zisabl.netlist import NetlistError, cell_spice, main, parse_cell, spice
from zisabl.sabl import SIZINGS, frame_of, mos_flavour
from zisabl.spice import SpiceError

CASES = Path(__file__).parent / "cases"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
LVT_NFET = "sky130_fd_pr__nfet_01v8_lvt"
PLAIN_PFET = "sky130_fd_pr__pfet_01v8"

# model and finger width of each row
HD = {"n": (NFET, 0.42), "p": (PFET, 0.73)}
SPECIFIED = {"n": (LVT_NFET, 0.42), "p": (PLAIN_PFET, 0.42)}

# fingers at each drive: output n, output p, cross-coupled n, precharge, load, DPDN
FINGERS = {
    "hd":     {1: (1, 1, 1, 1, 1, 1), 2: (2, 2, 1, 1, 1, 1), 4: (4, 4, 1, 1, 1, 1)},
    "scaled": {1: (1, 2, 1, 1, 1, 1), 2: (2, 4, 2, 2, 2, 2), 4: (4, 8, 4, 4, 4, 4)},
    "tail":   {1: (1, 2, 1, 1, 1, 1), 2: (2, 4, 2, 2, 2, 1), 4: (4, 6, 2, 2, 2, 1)},
}
PARAM = re.compile(r"(\w+)='([^']*)'")


def subckts(text):
    """Each .SUBCKT as (name, ports, devices), devices as dicts."""
    lines = [line.rstrip() for line in text.splitlines()]
    found = []
    index = 0
    while index < len(lines):
        words = lines[index].split()
        if words and words[0].upper() == ".SUBCKT":
            name, ports, devices = words[1], list(words[2:]), []
            index += 1
            while lines[index].startswith("+"):
                ports += lines[index][1:].split()
                index += 1
            while lines[index].split()[:1] != [".ENDS"]:
                if lines[index].startswith("x"):
                    body = []
                    name_line = lines[index]
                    index += 1
                    while lines[index].startswith("+"):
                        body.append(lines[index][1:].split())
                        index += 1
                    drain, gate, source, bulk = body[0]
                    params = dict(PARAM.findall(" ".join(body[2])))
                    devices.append({"name": name_line[1:], "model": body[1][0],
                                    "drain": drain, "gate": gate, "source": source, "bulk": bulk,
                                    "w": float(params["w"]), "l": float(params["l"])})
                else:
                    index += 1
            found.append((name, ports, devices))
        index += 1
    return found


def one_cell(name):
    cells = subckts(cell_spice(name))
    assert len(cells) == 1
    assert cells[0][0] == name
    return cells[0]


def widths(devices):
    """Summed width per (model, gate, channel nets), the form LVS compares."""
    total = defaultdict(float)
    for device in devices:
        channel = tuple(sorted((device["drain"], device["source"])))
        total[(device["model"], device["gate"], channel)] += device["w"]
    return {key: round(value, 4) for key, value in total.items()}


def expected_frame(fingers, devices):
    out_n, out_p, sense, precharge, load, dpdn = fingers
    (nfet, n), (pfet, p) = devices["n"], devices["p"]
    rows = [
        (pfet, "CLK", ("VPWR", "sy"), precharge * p),
        (pfet, "CLK", ("VPWR", "sy_n"), precharge * p),
        (pfet, "sy_n", ("VPWR", "sy"), load * p),
        (pfet, "sy", ("VPWR", "sy_n"), load * p),
        (nfet, "sy_n", ("dy", "sy"), sense * n),
        (nfet, "sy", ("dy_n", "sy_n"), sense * n),
        (nfet, "VPWR", ("dy", "dy_n"), n),
        (nfet, "CLK", ("VGND", "f"), 2 * dpdn * n),
        (pfet, "sy", ("VPWR", "Y"), out_p * p),
        (nfet, "sy", ("VGND", "Y"), out_n * n),
        (pfet, "sy_n", ("VPWR", "Y_N"), out_p * p),
        (nfet, "sy_n", ("VGND", "Y_N"), out_n * n),
    ]
    return {(model, gate, channel): round(width, 4) for model, gate, channel, width in rows}


def expected_dpdn(dpdn, fingers, devices):
    nfet, n = devices["n"]
    total = defaultdict(float)
    for gate, upper, lower in dpdn:
        total[(nfet, gate, tuple(sorted((upper, lower))))] += fingers[-1] * n
    return {key: round(value, 4) for key, value in total.items()}


def expected_precharge(nodes, devices):
    pfet, p = devices["p"]
    return {(pfet, "CLK", tuple(sorted(("VPWR", node)))): p for node in nodes}


def merged(*tables):
    total = defaultdict(float)
    for table in tables:
        for key, value in table.items():
            total[key] += value
    return {key: round(value, 4) for key, value in total.items()}


# ============================================================================
# Ports and devices
# ============================================================================

def test_buf_ports():
    _, ports, _ = one_cell("zisabl_buf_1")
    assert ports == "A A_N CLK VGND VNB VPB VPWR Y Y_N".split()


def test_and2_ports():
    _, ports, _ = one_cell("zisabl_and2_1")
    assert ports == "A A_N B B_N CLK VGND VNB VPB VPWR Y Y_N".split()


@pytest.mark.parametrize("drive", [1, 2, 4])
def test_buf_devices(drive):
    _, _, devices = one_cell(f"zisabl_buf_{drive}")
    fingers = FINGERS["scaled"][drive]
    assert widths(devices) == merged(expected_frame(fingers, SPECIFIED),
                                     expected_dpdn(buf.DPDN, fingers, SPECIFIED))


@pytest.mark.parametrize("drive", [1, 2, 4])
def test_and2_devices(drive):
    _, _, devices = one_cell(f"zisabl_and2_{drive}")
    fingers = FINGERS["tail"][drive]
    assert widths(devices) == merged(expected_frame(fingers, SPECIFIED),
                                     expected_dpdn(and2.DPDN, fingers, SPECIFIED),
                                     expected_precharge(("dy", "dy_n", "n1", "n2"), SPECIFIED))
    assert len(devices) == 12 + len(and2.DPDN) + 4


@pytest.mark.parametrize("drive", [1, 2, 4])
def test_xnor2_devices(drive):
    _, _, devices = one_cell(f"zisabl_xnor2_{drive}")
    fingers = FINGERS["tail"][drive]
    assert widths(devices) == merged(expected_frame(fingers, SPECIFIED),
                                     expected_dpdn(xnor2.DPDN, fingers, SPECIFIED),
                                     expected_precharge(("dy", "dy_n", "n1", "n2"), SPECIFIED))
    assert len(devices) == 12 + len(xnor2.DPDN) + 4


@pytest.mark.parametrize("name, nodes", [
    ("zisabl_buf_2", ()),
    ("zisabl_mux2_1", ("dy", "dy_n", "n1", "n2")),
    ("zisabl_ao21_1", ("dy", "dy_n", "n1", "m")),
])
def test_precharge_pfets_on_every_dpdn_node_but_the_footer(name, nodes):
    _, _, devices = one_cell(name)
    found = {device["drain"] if device["source"] == "VPWR" else device["source"]
             for device in devices if device["gate"] == "CLK" and "pfet" in device["model"]}
    assert found == {"sy", "sy_n", *nodes}


@pytest.mark.parametrize("name, devices", [
    ("zisabl_buf_1", SPECIFIED),
    ("zisabl_and2_4", SPECIFIED),
    ("zisabl_xnor2_2", SPECIFIED),
    ("zisabl_ao21_2", HD),
])
def test_models_bodies_and_length(name, devices):
    nfet, pfet = devices["n"][0], devices["p"][0]
    _, _, found = one_cell(name)
    assert {device["model"] for device in found} == {nfet, pfet}
    for device in found:
        assert device["bulk"] == ("VNB" if device["model"] == nfet else "VPB")
        assert device["l"] == 0.15


@pytest.mark.parametrize("name, kind, message", [
    ("sky130_fd_pr__pfet_01v8_hvt", "n", "is not a nfet"),
    ("sky130_fd_pr__nfet_01v8", "p", "is not a pfet"),
    ("sky130_fd_pr__nokit", "p", "is not a MOS device"),
])
def test_device_name_must_be_a_kit_mos_of_its_row(name, kind, message):
    with pytest.raises(ValueError, match=message):
        mos_flavour(name, kind)


def test_devices_are_the_kit_hd_thresholds():
    kind, vth, family = mos_flavour(PFET, "p")
    assert (kind, vth, family) == (h.MosType.PMOS, h.MosVth.HIGH, h.MosFamily.CORE)
    kind, vth, family = mos_flavour(NFET, "n")
    assert (kind, vth, family) == (h.MosType.NMOS, h.MosVth.STD, h.MosFamily.CORE)


def test_specified_devices_are_lvt_n_and_plain_p():
    assert mos_flavour(LVT_NFET, "n") == (h.MosType.NMOS, h.MosVth.LOW, h.MosFamily.CORE)
    assert mos_flavour(PLAIN_PFET, "p") == (h.MosType.PMOS, h.MosVth.STD, h.MosFamily.CORE)


# ============================================================================
# Frame sizing
# ============================================================================

@pytest.mark.parametrize("sizing", sorted(FINGERS))
def test_sizing_fingers_at_each_drive(sizing):
    roles = ("out_n", "out_p", "sense", "precharge", "load", "dpdn")
    for drive, fingers in FINGERS[sizing].items():
        assert tuple(SIZINGS[sizing].fingers(role, drive) for role in roles) == fingers


def test_dpdn_falls_back_to_sense():
    scaled, tail = SIZINGS["scaled"], SIZINGS["tail"]
    assert scaled.dpdn is None
    assert [scaled.fingers("dpdn", drive) for drive in (1, 2, 4)] == [1, 2, 4]
    assert [tail.fingers("dpdn", drive) for drive in (1, 2, 4)] == [1, 1, 1]
    assert [tail.fingers("sense", drive) for drive in (1, 2, 4)] == [1, 2, 2]


@pytest.mark.parametrize("drive", [0, 3, 8])
def test_sizing_of_an_unknown_drive_fails(drive):
    with pytest.raises(ValueError, match=rf"drive {drive} is not one of \(1, 2, 4\)"):
        SIZINGS["scaled"].fingers("out_p", drive)


def test_cells_name_their_frame():
    assert frame_of(buf) == ("scaled", "specified")
    assert frame_of(and2) == ("tail", "specified")
    assert frame_of(xnor2) == ("tail", "specified")


def test_buf_dpdn_as_given():
    assert buf.DPDN == [("A", "dy", "f"), ("A_N", "dy_n", "f")]
    assert buf.INPUTS == {"A": "A_N"}


def conducts(dpdn, inputs, code, start):
    """Nets reached from start through DPDN devices on at code."""
    on = {true if code[true] else complement for true, complement in inputs.items()}
    reached, changed = {start}, True
    while changed:
        changed = False
        for gate, upper, lower in dpdn:
            if gate in on and (upper in reached) != (lower in reached):
                reached |= {upper, lower}
                changed = True
    return reached


@pytest.mark.parametrize("cell", [buf, and2, xnor2])
def test_dpdn_function(cell):
    for bits in itertools.product((0, 1), repeat=len(cell.INPUTS)):
        code = dict(zip(cell.INPUTS, bits))
        from_f = conducts(cell.DPDN, cell.INPUTS, code, "f")
        assert ("dy" in from_f) == cell.function(**code)
        assert ("dy_n" in from_f) == (not cell.function(**code))


def test_unknown_dpdn_net_still_netlists():
    dpdn = [("A", "dy", "nowhere"), ("C", "dy_n", "f")]
    (name, ports, devices), = subckts(spice("zisabl_broken_1", {"A": "A_N"}, dpdn, 1))
    assert name == "zisabl_broken_1"
    assert ports == "A A_N CLK VGND VNB VPB VPWR Y Y_N".split()
    nets = {(device["gate"], device["drain"], device["source"]) for device in devices}
    assert ("A", "dy", "nowhere") in nets
    assert ("C", "dy_n", "f") in nets


# ============================================================================
# Command line
# ============================================================================

def test_cli_writes_each_cell(tmp_path):
    assert main(["--out", str(tmp_path), "zisabl_buf_1", "zisabl_and2_1"]) == 0
    for name in ("zisabl_buf_1", "zisabl_and2_1"):
        cells = subckts((tmp_path / f"{name}.spice").read_text())
        assert [cell[0] for cell in cells] == [name]


@pytest.mark.parametrize("name, message", [
    ("zisabl_nokit_1", "no SABL or single-rail cell 'nokit'"),
    ("and2", "not a cell name"),
    ("zisabl_and2_3", "drive 3 is not one of 1, 2, 4"),
    ("zisabl_clkdrv_3", "drive 3 is not one of 1, 2, 4"),
    ("zisabl_sabl_1", "no SABL or single-rail cell 'sabl'"),
])
def test_cli_unknown_cell_fails(tmp_path, capsys, name, message):
    assert main(["--out", str(tmp_path), "zisabl_buf_1", name]) == 2
    error = capsys.readouterr().err
    assert name in error and message in error
    assert list(tmp_path.iterdir()) == []


def test_parse_cell_rejects_garbled_name():
    with pytest.raises(NetlistError):
        parse_cell("zisabl_And2_1")


def test_parse_cell_takes_a_single_rail_cell_only_when_asked():
    with pytest.raises(NetlistError, match="no SABL cell 'clkdrv'"):
        parse_cell("zisabl_clkdrv_1")
    source, drive = parse_cell("zisabl_clkdrv_4", single_rail=True)
    assert source.PORTS[0] == "A" and drive == 4
    assert source.DEVICES == "specified"
    assert parse_cell("zisabl_buf_2", single_rail=True)[0] is buf


# ============================================================================
# Trial stimulus and measurements
# ============================================================================

@pytest.mark.parametrize("count", [2, 4])
def test_code_order_holds_every_triple(count):
    order = trials.code_order(count)
    assert len(order) == trials.CYCLES + trials.WARMUP
    triples = {tuple(order[index - 2:index + 1]) for index in range(trials.WARMUP, len(order))}
    assert triples == set(itertools.product(range(count), repeat=3))


def test_code_order_of_eight_codes_holds_every_pair():
    order = trials.code_order(8)
    assert len(order) == trials.CYCLES + trials.WARMUP
    pairs = {tuple(order[index - 1:index + 1]) for index in range(trials.WARMUP, len(order))}
    assert pairs == set(itertools.product(range(8), repeat=2))


@pytest.mark.parametrize("count", [1, 3, 16])
def test_code_order_refuses_other_lengths(count):
    with pytest.raises(trials.TrialError):
        trials.code_order(count)


def test_integrate_ramp_with_inner_window():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 2.0, 3.0]
    assert trials.integrate(times, values, 0.5, 2.5) == pytest.approx(3.0)
    with pytest.raises(SpiceError):
        trials.integrate(times, values, 0.5, 3.5)


def test_deviation_either_order():
    assert trials.deviation([40.0, 39.0, 41.0]) == pytest.approx(2 / 41)
    assert trials.deviation([41.0, 39.0, 40.0]) == pytest.approx(2 / 41)
    with pytest.raises(trials.TrialError):
        trials.deviation([])
    with pytest.raises(trials.TrialError):
        trials.deviation([1.0, 0.0])


def candidate(label, devices, deviations, whole=None):
    """Trials whose bench reads `deviations` windowed and `whole` (or the same) over the period."""
    whole = whole or deviations
    return [trials.Trial("and2", label, "", and2.INPUTS, [("A", "dy", "f")] * devices, and2.function,
                         corner, energies=[1.0, 1.0 - period / 100],
                         bench=trials.EnergyFigures(1.0, window / 100, period / 100, 0.0))
            for corner, window, period in zip(trials.CORNERS, deviations, whole)]


def test_choose_at_and_past_the_bound():
    assert trials.choose(candidate("X", 6, [2.2, 2.2])) == "X"
    assert trials.choose(candidate("X", 6, [2.2, 2.21])) is None
    assert trials.choose(candidate("X", 6, [2.21, 1.0])) is None


def test_choose_judges_the_larger_of_windowed_and_whole_period():
    assert trials.choose(candidate("X", 6, [2.21, 1.0], whole=[1.0, 1.0])) is None
    assert trials.choose(candidate("X", 6, [1.0, 1.0], whole=[1.0, 2.21])) is None
    assert trials.choose(candidate("X", 6, [2.2, 1.0], whole=[1.0, 2.2])) == "X"


def test_choose_needs_the_bench_figures():
    found = candidate("X", 6, [1.0, 1.0])
    found[1].bench = None
    with pytest.raises(trials.TrialError, match="no energy bench figures"):
        trials.choose(found)


def test_choose_fewest_devices_either_order():
    small, large = candidate("S", 5, [2.1, 2.2]), candidate("L", 7, [1.0, 1.0])
    assert trials.choose(small + large) == "S"
    assert trials.choose(large + small) == "S"


def test_choose_needs_both_corners():
    assert trials.choose(candidate("X", 6, [1.0, 1.0])[:1]) is None


def test_choices_name_the_chosen_and_the_drawn_network():
    found = candidate("S", 5, [2.1, 2.2]) + candidate("L", 7, [1.0, 1.0])
    drawn = type("Cell", (), {"CANDIDATES": {}, "CHOSEN": "L"})
    unnamed = type("Cell", (), {"CANDIDATES": {}})
    plain = type("Cell", (), {})
    assert trials.choices(found, [("and2", drawn)]) == [("and2", "S", "L")]
    assert trials.choices(found, [("and2", unnamed), ("buf", plain)]) == [("and2", "S", None)]
    assert trials.choices(candidate("X", 6, [3.0, 1.0]), [("and2", drawn)]) == [("and2", None, "L")]


def test_cells_list_their_candidates_and_the_chosen_one():
    modules = dict(trials.cell_modules())
    assert list(modules)[:2] == ["buf", "and2"]
    assert modules["and2"].CHOSEN in modules["and2"].CANDIDATES
    assert trials.candidates("buf", modules["buf"]) == {"": ("buf DPDN", modules["buf"].DPDN)}


def test_read_waves_rejects_garbled_and_missing(tmp_path):
    with pytest.raises(SpiceError, match="not a number"):
        trials.read_waves(CASES / "trial_garbled.dat")
    with pytest.raises(SpiceError, match="fields"):
        trials.read_waves(CASES / "trial_short_row.dat")
    with pytest.raises(SpiceError, match="no simulation output"):
        trials.read_waves(tmp_path / "missing.dat")


def ideal_outputs(trial, wrong_cycle=None):
    codes = trials.legal_codes(trial.inputs)
    order = trials.code_order(len(codes))
    waves = {"time": [0.0], "v(y)": [0.0], "v(y_n)": [0.0]}
    for cycle, index in enumerate(order):
        high = trial.function(**codes[index]) != (cycle == wrong_cycle)
        start = trials.rise_time(cycle)
        for time, on in ((start + 0.2e-9, False), (start + 0.3e-9, True),
                         (start + 1.1e-9, True), (start + 1.2e-9, False)):
            waves["time"].append(time)
            waves["v(y)"].append(trial.vdd if on and high else 0.0)
            waves["v(y_n)"].append(trial.vdd if on and not high else 0.0)
    waves["time"].append(trials.rise_time(len(order)))
    waves["v(y)"].append(0.0)
    waves["v(y_n)"].append(0.0)
    return waves, order, codes


def test_check_logic_catches_a_wrong_cycle():
    trial = trials.Trial("and2", "E", "", and2.INPUTS, and2.DPDN, and2.function, "tt")
    waves, order, codes = ideal_outputs(trial)
    trials.check_logic(trial, waves, order, codes)
    waves, order, codes = ideal_outputs(trial, wrong_cycle=40)
    with pytest.raises(trials.TrialError, match="cycle 40"):
        trials.check_logic(trial, waves, order, codes)


def test_deck_names_its_generator_and_load():
    trial = trials.Trial("buf", "", "buf DPDN", buf.INPUTS, buf.DPDN, buf.function, "ss")
    text = trials.deck(trial)
    assert text.splitlines()[1].startswith(f"* {trials.GENERATED}")
    assert "sky130.lib.spice\" ss" in text
    assert ".temp 100" in text
    assert "cy y 0 5f" in text and "cy_n y_n 0 5f" in text
    assert "vvpwr vpwr 0 1.6" in text


def test_deck_is_drawn_on_the_cells_own_frame():
    hd = trials.deck(trials.Trial("and2", "E", "", and2.INPUTS, and2.EQUAL, and2.function, "tt"))
    tail = trials.deck(trials.Trial("and2", "E", "", and2.INPUTS, and2.EQUAL, and2.function, "tt",
                                    sabl.frame_of(and2)))
    assert "* frame: sizing hd, device set hd" in hd
    assert "* frame: sizing tail, device set specified" in tail
    assert "nfet_01v8_lvt" in tail and "nfet_01v8_lvt" not in hd


def test_trials_take_the_frame_of_each_cell():
    found = {(trial.cell, trial.frame) for trial in trials.trials()}
    assert ("and2", ("tail", "specified")) in found
    assert ("buf", ("scaled", "specified")) in found


def test_supply_energy_of_a_switched_capacitor_is_c_vdd_squared(tmp_path):
    # a 10 fF capacitor charged from VPWR through 1 kOhm and discharged to ground each period
    deck = tmp_path / "cap.spice"
    deck.write_text("""* switched capacitor against C VDD squared
vvpwr vpwr 0 1.8
vclk clk 0 pulse(0 1 0 10p 10p 490p 1n)
vclkb clkb 0 pulse(1 0 0 10p 10p 490p 1n)
s1 vpwr mid clk 0 closed
s2 mid 0 clkb 0 closed
rload mid cap 1k
ccap cap 0 10f
.model closed sw vt=0.5 vh=0.1 ron=1 roff=1e12
.control
set wr_singlescale
set wr_vecnames
tran 1p 3n 0 1p
wrdata cap.dat i(vvpwr)
quit
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    waves = trials.read_waves(tmp_path / "cap.dat")
    energy = trials.supply_energy(waves["time"], waves["i(vvpwr)"], 1.8, 1e-9, 2e-9)
    assert energy == pytest.approx(10e-15 * 1.8 ** 2, rel=0.02, abs=0)
