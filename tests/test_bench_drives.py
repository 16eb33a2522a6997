# ============================================================================
# tests/test_bench_drives.py   drives decks on schematic cells
# ============================================================================
import os
import re
from pathlib import Path

import pytest

from zisabl import ROOT, spice
from zisabl.netlist import cell_spice

DECKS = ROOT / "benches"
TT = spice.Corner("tt_025C_1v80", "tt", 1.8, 25)
SUMMARY = re.compile(r"^\.meas tran (delay_x\d(_\d0f)?_ps|least_step_ps|scaling_margin_ps|kit_xnor2_1_ps"
                     r"|x1_kit_ratio) .*$", re.MULTILINE)
KIT_SPICE = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
KIT_CELL = "sky130_fd_sc_hd__xnor2_1"
SCALED = {2: "20f", 4: "40f"}


def kit_subckt():
    """The kit's xnor2_1 from its SPICE netlist, as signoff supplies it to a schematic deck."""
    text = (Path(os.environ["PDK_ROOT"]) / KIT_SPICE).read_text()
    match = re.search(rf"^\.subckt {KIT_CELL} .*?^\.ends\b", text, re.MULTILINE | re.DOTALL)
    assert match, f"{KIT_CELL} not in the kit's SPICE netlist"
    return match.group(0) + "\n"


def schematic_deck(deck, corner, cells, folder):
    """The deck with models and schematic cells, as signoff would supply them."""
    title, _, body = (DECKS / deck).read_text().partition("\n")
    includes = []
    for cell in cells:
        path = folder / f"{cell}.spice"
        path.write_text(cell_spice(cell))
        includes.append(f".include {path.name}")
    (folder / f"{KIT_CELL}.spice").write_text(kit_subckt())
    includes.append(f".include {KIT_CELL}.spice")
    return "\n".join([title, spice.header(corner).rstrip(), *includes, body])


CODES = {"buf": ("a0", "a1"), "and2": ("00", "01", "10", "11"), "xnor2": ("00", "01", "10", "11"),
         "mux2": ("000", "001", "010", "011", "100", "101", "110", "111"),
         "ao21": ("000", "001", "010", "011", "100", "101", "110", "111")}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    found = {}
    for function in CODES:
        folder = tmp_path_factory.mktemp(f"drives_{function}")
        cells = [f"zisabl_{function}_{drive}" for drive in (1, 2, 4)]
        deck = schematic_deck(f"drives_{function}.sp", TT, cells, folder)
        found[function] = spice.figures(spice.run(deck, folder, f"drives_{function}"))
    return found


@pytest.fixture(scope="module")
def buf_run(runs):
    return runs["buf"]


# ============================================================================
# Decks on schematics
# ============================================================================

@pytest.mark.parametrize("function", CODES)
def test_deck_worst_code_and_step(runs, function):
    figures = runs[function]
    for drive in (1, 2, 4):
        per_code = [figures[f"t_x{drive}_{code}"] for code in CODES[function]]
        assert all(50e-12 < seconds < 500e-12 for seconds in per_code)
        assert figures[f"delay_x{drive}_ps"] == pytest.approx(max(per_code) * 1e12, abs=0.01)
    steps = (figures["delay_x1_ps"] - figures["delay_x2_ps"],
             figures["delay_x2_ps"] - figures["delay_x4_ps"])
    assert figures["least_step_ps"] == pytest.approx(min(steps), abs=0.01)


@pytest.mark.parametrize("function", CODES)
def test_deck_scaled_loads_are_slower_than_10_ff(runs, function):
    figures = runs[function]
    scaled = []
    for drive, load in SCALED.items():
        per_code = [figures[f"t_x{drive}_{load}_{code}"] for code in CODES[function]]
        assert all(seconds > figures[f"t_x{drive}_{code}"]
                   for seconds, code in zip(per_code, CODES[function]))
        assert figures[f"delay_x{drive}_{load}_ps"] == pytest.approx(max(per_code) * 1e12, abs=0.01)
        scaled.append(figures[f"delay_x{drive}_{load}_ps"])
    assert figures["scaling_margin_ps"] == pytest.approx(figures["delay_x1_ps"] - max(scaled), abs=0.01)


def test_kit_cell_is_alike_in_every_deck(runs):
    for function, figures in runs.items():
        moves = [figures[f"t_kit_{move}"] for move in range(1, 9)]
        assert all(20e-12 < seconds < 400e-12 for seconds in moves)
        assert figures["kit_xnor2_1_ps"] == pytest.approx(max(moves) * 1e12, abs=0.01)
        assert figures["x1_kit_ratio"] == pytest.approx(
            figures["delay_x1_ps"] / figures["kit_xnor2_1_ps"], rel=1e-4)
        assert figures["kit_xnor2_1_ps"] == pytest.approx(runs["buf"]["kit_xnor2_1_ps"], abs=0.5)


def test_deck_without_a_cell_fails(tmp_path):
    deck = schematic_deck("drives_buf.sp", TT, ["zisabl_buf_1", "zisabl_buf_2"], tmp_path)
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path, "drives_buf")
    assert re.search(r"unknown subckt.*zisabl_buf_4", (tmp_path / "drives_buf.log").read_text())


# ============================================================================
# Late rails
# ============================================================================
LATE = ("and2", "xnor2", "mux2")
DRIVES = ("x1", "x2", "x4", "x2_20f", "x4_40f")
CLOCK = "pulse(0 {vdd} 1.5n 50p 50p 1.45n 3n)"
DELAY = re.compile(r"^\.meas tran t_(x\w+) trig v\(clk\) val=\{vdd/2\} rise=(\d) targ (v\(\w+\)) .* td=([\d.]+)n$",
                   re.MULTILINE)
RAIL = re.compile(r"^\.meas tran rail_(x\w+) find (v\(\w+\)) +at=(\d+)n$", re.MULTILINE)
COUNT = re.compile(r"^\.meas tran (late_\w+) +param='(.*)'$", re.MULTILINE)


@pytest.mark.parametrize("function", LATE)
def test_deck_reads_every_delay_rail_as_its_clock_falls(function):
    text = (DECKS / f"drives_{function}.sp").read_text()
    assert CLOCK in text
    delays = DELAY.findall(text)
    rails = {name: (rail, int(at)) for name, rail, at in RAIL.findall(text)}
    assert len(delays) == len(DRIVES) * len(CODES[function])
    for name, rise, rail, td in delays:
        # rise k of CLK starts at 3k - 1.5 ns, and its fall at 3k ns
        assert float(td) == 3 * int(rise) - 1.5
        assert rails.pop(name) == (rail, 3 * int(rise))
    assert not rails

    counts = dict(COUNT.findall(text))
    assert counts.pop("late_rails") == " + ".join(f"late_{drive}" for drive in DRIVES)
    assert counts == {f"late_{drive}": " + ".join(f"late(rail_{drive}_{code})" for code in CODES[function])
                      for drive in DRIVES}


def cut_high_phase(deck, high_ps):
    """The deck with CLK high for high_ps and every rail read at the earlier fall."""
    assert CLOCK in deck
    deck = deck.replace(CLOCK, f"pulse(0 {{vdd}} 1.5n 50p 50p {high_ps - 50}p 3n)")
    deck, reads = re.subn(r"\bat=(\d+)n", lambda match: f"at={int(match.group(1)) * 1000 - 1500 + high_ps}p",
                          deck)
    assert reads > 0
    return deck


@pytest.mark.parametrize("function", LATE)
def test_late_rails_counts_a_high_phase_cut_short(runs, function, tmp_path):
    figures = runs[function]
    assert figures["late_rails"] == 0

    # CLK reaches 50% 25 ps into its rise, so it starts to fall 20 ps after
    # the slowest rail crosses 50% and every delay stays as it was
    slowest = max(figures[f"delay_{drive}_ps"] for drive in DRIVES)
    cells = [f"zisabl_{function}_{drive}" for drive in (1, 2, 4)]
    deck = cut_high_phase(schematic_deck(f"drives_{function}.sp", TT, cells, tmp_path), round(slowest) + 45)
    cut = spice.figures(spice.run(deck, tmp_path, f"drives_{function}"))
    assert cut["late_rails"] >= 1
    for drive in DRIVES:
        assert cut[f"delay_{drive}_ps"] == pytest.approx(figures[f"delay_{drive}_ps"], abs=1.0)


# ============================================================================
# Second simulation: one x1 cycle read from its waveforms
# ============================================================================

def crossing(times, values, level, after):
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        if values[index - 1] < level <= values[index]:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise AssertionError(f"no rising crossing of {level} V after {after} s")


def test_delay_agrees_with_waveform_reading(buf_run, tmp_path):
    # A=1 is set in precharge and CLK rises once; Y must rise and Y_N stay low
    (tmp_path / "zisabl_buf_1.spice").write_text(cell_spice("zisabl_buf_1"))
    deck = "\n".join([
        "zisabl drives check: one evaluation of zisabl_buf_1 read from waveforms",
        spice.header(TT).rstrip(),
        ".include zisabl_buf_1.spice",
        "vpwr vpwr 0 {vdd}",
        "vclk clk 0 pwl(0 0 1n 0 1.05n {vdd})",
        "va a 0 pwl(0 0 0.5n 0 0.55n {vdd})",
        "va_n a_n 0 0",
        "x1 a a_n clk 0 0 vpwr vpwr y y_n zisabl_buf_1",
        "cy y 0 10f",
        "cyn y_n 0 10f",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "tran 1p 2n",
        "wrdata waves.dat v(clk) v(y) v(y_n)",
        ".endc",
        ".end",
    ]) + "\n"
    spice.run(deck, tmp_path, "check")
    waves = spice.read_waves(tmp_path / "waves.dat")
    half = TT.vdd / 2
    delay = (crossing(waves["time"], waves["v(y)"], half, 1e-9)
             - crossing(waves["time"], waves["v(clk)"], half, 1e-9))
    assert max(waves["v(y_n)"]) < 0.1 * TT.vdd
    assert delay * 1e12 == pytest.approx(buf_run["t_x1_a1"] * 1e12, abs=1.0)


# ============================================================================
# Worst code and least step in both orders
# ============================================================================

def summary(deck, values, tmp_path):
    """The deck's own summary measures evaluated on given per-code delays."""
    # ngspice runs no analysis whose measures are all param measures
    lines = ["zisabl drives summary check", "v1 one 0 1", "r1 one 0 1k", ".tran 1n 10n",
             ".meas tran level max v(one)"]
    lines += [f".meas tran {name} param='{seconds:g}'" for name, seconds in values.items()]
    lines += [match.group(0) for match in SUMMARY.finditer((DECKS / deck).read_text())]
    lines.append(".end")
    return spice.figures(spice.run("\n".join(lines) + "\n", tmp_path, "summary"))


def delays(function, x1, x2, x4, x2_20f=None, x4_40f=None, kit=(100,) * 8):
    """Per-code delays in ps; the scaled copies default to their 10 fF twins."""
    by_name = {"x1": x1, "x2": x2, "x4": x4, "x2_20f": x2_20f or x2, "x4_40f": x4_40f or x4}
    values = {f"t_{name}_{code}": picoseconds * 1e-12
              for name, per_code in by_name.items()
              for code, picoseconds in zip(CODES[function], per_code)}
    values.update({f"t_kit_{move}": picoseconds * 1e-12 for move, picoseconds in enumerate(kit, 1)})
    return values


@pytest.mark.parametrize("x1, x2, x4, worst, least", [
    # worst code first, then second
    ((180, 170), (160, 150), (140, 130), (180, 160, 140), 20),
    ((170, 180), (150, 160), (130, 140), (180, 160, 140), 20),
    # the smaller step first, then second
    ((180, 180), (175, 175), (140, 140), (180, 175, 140), 5),
    ((180, 180), (145, 145), (140, 140), (180, 145, 140), 5),
    # x4 just slower than x2, and x2 just slower than x1
    ((180, 180), (160, 160), (160.1, 160.1), (180, 160, 160.1), -0.1),
    ((180, 180), (180.1, 180.1), (140, 140), (180, 180.1, 140), -0.1),
])
def test_buf_summary_picks_worst_and_least(tmp_path, x1, x2, x4, worst, least):
    found = summary("drives_buf.sp", delays("buf", x1, x2, x4), tmp_path)
    assert [found[f"delay_x{drive}_ps"] for drive in (1, 2, 4)] == pytest.approx(worst, abs=1e-3)
    assert found["least_step_ps"] == pytest.approx(least, abs=1e-3)


@pytest.mark.parametrize("slowest", range(4))
def test_and2_summary_picks_worst_code_in_any_place(tmp_path, slowest):
    def codes(base):
        return [base + (40 if index == slowest else 10 * index) for index in range(4)]

    found = summary("drives_and2.sp", delays("and2", codes(200), codes(180), codes(150)), tmp_path)
    assert [found[f"delay_x{drive}_ps"] for drive in (1, 2, 4)] == pytest.approx([240, 220, 190],
                                                                                 abs=1e-3)
    assert found["least_step_ps"] == pytest.approx(20, abs=1e-3)


@pytest.mark.parametrize("slowest", range(8))
def test_mux2_summary_picks_worst_code_in_any_place(tmp_path, slowest):
    def codes(base):
        return [base + (80 if index == slowest else 5 * index) for index in range(8)]

    found = summary("drives_mux2.sp", delays("mux2", codes(200), codes(180), codes(150)), tmp_path)
    assert [found[f"delay_x{drive}_ps"] for drive in (1, 2, 4)] == pytest.approx([280, 260, 230],
                                                                                 abs=1e-3)
    assert found["least_step_ps"] == pytest.approx(20, abs=1e-3)


@pytest.mark.parametrize("x2_20f, x4_40f, margin", [
    # the slower scaled copy is x4, then x2
    ((170, 175), (185, 190), -10),
    ((185, 190), (170, 175), -10),
    # both just faster than x1, in both orders
    ((179.9, 179.9), (179.8, 179.8), 0.1),
    ((179.8, 179.8), (179.9, 179.9), 0.1),
])
def test_buf_summary_scaling_margin_takes_the_slower_copy(tmp_path, x2_20f, x4_40f, margin):
    values = delays("buf", (180, 170), (160, 150), (140, 130), x2_20f, x4_40f)
    found = summary("drives_buf.sp", values, tmp_path)
    assert found["delay_x2_20f_ps"] == pytest.approx(max(x2_20f), abs=1e-3)
    assert found["delay_x4_40f_ps"] == pytest.approx(max(x4_40f), abs=1e-3)
    assert found["scaling_margin_ps"] == pytest.approx(margin, abs=1e-3)


@pytest.mark.parametrize("slowest", range(8))
def test_and2_summary_kit_takes_the_worst_move_in_any_place(tmp_path, slowest):
    kit = [300 if move == slowest else 100 + 10 * move for move in range(8)]
    values = delays("and2", (240, 200, 200, 200), (220,) * 4, (190,) * 4, kit=kit)
    found = summary("drives_and2.sp", values, tmp_path)
    assert found["kit_xnor2_1_ps"] == pytest.approx(300, abs=1e-3)
    assert found["x1_kit_ratio"] == pytest.approx(0.8, abs=1e-6)


# ============================================================================
# Clock driver deck
# ============================================================================
CLKDRV_SUMMARY = re.compile(r"^\.meas tran (common_x\d_ps|least_step_ps|worst_slew_ps) .*$", re.MULTILINE)
RATED = {1: 20e-15, 2: 40e-15, 4: 80e-15}


@pytest.fixture(scope="module")
def clkdrv_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("drives_clkdrv")
    cells = [f"zisabl_clkdrv_{drive}" for drive in (1, 2, 4)]
    deck = schematic_deck("drives_clkdrv.sp", TT, cells, folder)
    return spice.figures(spice.run(deck, folder, "drives_clkdrv"))


def test_clkdrv_deck_figures(clkdrv_run):
    figures = clkdrv_run
    for drive in (1, 2, 4):
        for edge in ("rise", "fall"):
            seconds = figures[f"t_x{drive}_{edge}"]
            assert 30e-12 < seconds < 600e-12
            assert figures[f"{edge}_x{drive}_ps"] == pytest.approx(seconds * 1e12, abs=0.01)
            assert figures[f"{edge}_slew_x{drive}_ps"] == pytest.approx(
                figures[f"s_x{drive}_{edge}"] * 1e12, abs=0.01)
        common = max(figures[f"c_x{drive}_rise"], figures[f"c_x{drive}_fall"]) * 1e12
        assert figures[f"common_x{drive}_ps"] == pytest.approx(common, abs=0.01)
    slews = [figures[f"s_x{drive}_{edge}"] for drive in (1, 2, 4) for edge in ("rise", "fall")]
    assert figures["worst_slew_ps"] == pytest.approx(max(slews) * 1e12, abs=0.01)
    # the common 30 fF is under the rated 40 fF of x2
    assert figures["c_x2_rise"] < figures["t_x2_rise"] and figures["c_x2_fall"] < figures["t_x2_fall"]


def test_clkdrv_deck_agrees_with_the_characteriser(clkdrv_run, tmp_path):
    # The characteriser reads its own waveforms at the Liberty grid point of
    # the x1 rated load (0.1 ns, 15 fF), where the deck uses ngspice's .meas.
    from zisabl import characterise as ch
    from zisabl.cells import clkdrv

    netlist = tmp_path / "zisabl_clkdrv_1.spice"
    netlist.write_text(cell_spice("zisabl_clkdrv_1"))
    pins = ch.single_rail_pins(clkdrv.PORTS, clkdrv.function)
    plan = ch.SinglePlan(pins, 1, TT.vdd, slews=[0.1], loads=[RATED[1] * 1e12])
    _, measured = ch.run_single("zisabl_clkdrv_1", netlist, TT, pins, plan, tmp_path / "work")
    figures = measured[(0, 0)]
    for edge in ("rise", "fall"):
        assert figures[edge] * 1e3 == pytest.approx(clkdrv_run[f"{edge}_x1_ps"], abs=1.0)
        assert figures[f"{edge}_slew"] * 1e3 == pytest.approx(clkdrv_run[f"{edge}_slew_x1_ps"], abs=1.0)
    assert figures["rise"] != pytest.approx(figures["fall"], abs=0.005)


def clkdrv_summary(values, tmp_path):
    lines = ["zisabl drives summary check", "v1 one 0 1", "r1 one 0 1k", ".tran 1n 10n",
             ".meas tran level max v(one)"]
    lines += [f".meas tran {name} param='{seconds:g}'" for name, seconds in values.items()]
    lines += [match.group(0) for match in CLKDRV_SUMMARY.finditer((DECKS / "drives_clkdrv.sp").read_text())]
    lines.append(".end")
    return spice.figures(spice.run("\n".join(lines) + "\n", tmp_path, "summary"))


@pytest.mark.parametrize("x1, x2, x4, common, least", [
    # the slower edge is the rise, then the fall
    ((390, 270), (250, 220), (200, 230), (390, 250, 230), 20),
    ((270, 390), (220, 250), (230, 200), (390, 250, 230), 20),
    # the smaller step first, then second
    ((300, 300), (295, 295), (200, 200), (300, 295, 200), 5),
    ((300, 300), (205, 205), (200, 200), (300, 205, 200), 5),
    # x4 just slower than x2
    ((300, 300), (250, 250), (250.1, 250.1), (300, 250, 250.1), -0.1),
])
def test_clkdrv_summary_picks_slower_edge_and_least_step(tmp_path, x1, x2, x4, common, least):
    values = {f"c_x{drive}_{edge}": picoseconds * 1e-12
              for drive, pair in zip((1, 2, 4), (x1, x2, x4))
              for edge, picoseconds in zip(("rise", "fall"), pair)}
    found = clkdrv_summary(values, tmp_path)
    assert [found[f"common_x{drive}_ps"] for drive in (1, 2, 4)] == pytest.approx(common, abs=1e-3)
    assert found["least_step_ps"] == pytest.approx(least, abs=1e-3)


@pytest.mark.parametrize("slowest", range(6))
def test_clkdrv_summary_picks_the_worst_slew_in_any_place(tmp_path, slowest):
    names = [f"s_x{drive}_{edge}" for drive in (1, 2, 4) for edge in ("rise", "fall")]
    values = {name: (300e-12 if index == slowest else 100e-12 + 10e-12 * index)
              for index, name in enumerate(names)}
    values.update({f"c_x{drive}_{edge}": 100e-12 for drive in (1, 2, 4) for edge in ("rise", "fall")})
    assert clkdrv_summary(values, tmp_path)["worst_slew_ps"] == pytest.approx(300, abs=1e-3)


def test_clkdrv_deck_without_a_cell_fails(tmp_path):
    deck = schematic_deck("drives_clkdrv.sp", TT, ["zisabl_clkdrv_1", "zisabl_clkdrv_2"], tmp_path)
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path, "drives_clkdrv")
