# ============================================================================
# tests/test_bench_chain.py   chain bench of SABL cells behind buf drivers
# ============================================================================
import re
import statistics
from pathlib import Path

import pytest

from zisabl.benches import chain
from zisabl.benches.energy import BenchError, code_order
from zisabl.cells import and2, buf
from zisabl.energy import Cycle
from zisabl.netlist import cell_spice
from zisabl.spice import Corner, SpiceError, figures
from zisabl.stimulus import WARMUP, legal_codes, rail_high, rise_time

CASES = Path(__file__).parent / "cases"
AND2 = CASES / "benches" / "zisabl_and2_1.spice"
AND2_LOADED = CASES / "chain" / "zisabl_and2_1_loaded.spice"
BUF = CASES / "benches" / "zisabl_buf_1.spice"
TT = Corner("tt_025C_1v80", "tt", 1.8, 25)
FF = 1e-15
PS = 1e-12


@pytest.fixture
def driver(tmp_path):
    path = tmp_path / "schematic" / "zisabl_buf_1.spice"
    path.parent.mkdir()
    path.write_text(cell_spice("zisabl_buf_1"))
    return path


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def result(totals, owns, pairs=None, vdd=1.8):
    """A bench result whose windowed and whole-period energies are equal."""
    cycles = [chain.Energies(Cycle(own * FF, 0.0, own * FF, 0.0, 0.0),
                             Cycle(total * FF, 0.0, total * FF, 0.0, 0.0))
              for total, own in zip(totals, owns)]
    if pairs is None:
        pairs = {("A", "A_N"): ([vdd * FF, vdd * FF], [vdd * FF, vdd * FF])}
    return chain.Result(vdd, pairs, cycles, [0] * (len(cycles) + WARMUP))


def printed(lines):
    return figures("\n".join(lines))


def test_spread_is_over_the_cells_own_mean():
    # total 100 to 102 fJ, own mean 40 fJ: 2 / 40, not 2 / 102 or 2 / 41
    assert chain.spread([100.0, 102.0, 101.0], [40.0, 41.0, 39.0]) == pytest.approx(0.05)
    assert chain.spread([102.0, 101.0, 100.0], [39.0, 41.0, 40.0]) == pytest.approx(0.05)


@pytest.mark.parametrize("totals, owns", [([], [40.0]), ([100.0], []), ([100.0, 0.0], [40.0, 40.0]),
                                          ([100.0, 101.0], [40.0, -1.0])])
def test_spread_refuses_empty_or_non_positive(totals, owns):
    with pytest.raises(BenchError):
        chain.spread(totals, owns)


@pytest.mark.parametrize("spread_fJ, expected", [(1.21, 3.025), (1.19, 2.975)])
def test_deviation_just_past_and_inside_three_percent(spread_fJ, expected):
    values = printed(chain.figures(result([100.0, 100.0 + spread_fJ], [40.0, 40.0])))
    assert values["deviation_pct"] == pytest.approx(expected)
    assert values["cell_energy_fj"] == pytest.approx(40.0)
    assert values["total_energy_fj"] == pytest.approx(100.0 + spread_fJ / 2)


@pytest.mark.parametrize("wider", ["window", "period"])
def test_deviation_takes_the_larger_of_window_and_period(wider):
    # the wider part spreads 2 fJ and the other 1 fJ, both over 40 fJ
    spreads = {"window": (2.0, 1.0), "period": (1.0, 2.0)}[wider]
    cycles = [chain.Energies(Cycle(40 * FF, 0.0, 40 * FF, 0.0, 0.0),
                             Cycle((100 + spreads[0] * step) * FF, 0.0, (100 + spreads[1] * step) * FF,
                                   0.0, 0.0))
              for step in (0, 1)]
    found = chain.Result(1.8, result([1.0], [1.0]).pairs, cycles, [0] * 4)
    values = printed(chain.figures(found))
    assert values["deviation_pct"] == pytest.approx(5.0)
    assert values[f"deviation_{wider}_pct"] == pytest.approx(5.0)
    assert values["cell_deviation_pct"] == pytest.approx(0.0)


@pytest.mark.parametrize("difference_fF, expected", [(0.101, 0.101), (0.099, 0.099)])
def test_input_charge_just_past_and_inside_a_tenth_femtofarad(difference_fF, expected):
    vdd = 1.8
    pairs = {("A", "A_N"): ([2.0 * vdd * FF, (2.0 + difference_fF) * vdd * FF],
                            [vdd * FF, (1.0 + difference_fF / 2) * vdd * FF])}
    values = printed(chain.figures(result([100.0, 101.0], [40.0, 40.0], pairs, vdd)))
    assert values["input_charge_ff"] == pytest.approx(expected)
    assert values["input_charge_rise_ff"] == pytest.approx(expected / 2)


# ----------------------------------------------------------------------------
# Charge into a pin
# ----------------------------------------------------------------------------
TIMES = [step * 5 * PS for step in range(401)]


def pulses(*shapes):
    """Current of rectangular pulses (start ps, stop ps, amperes) on a 5 ps grid."""
    return [sum(amperes for start, stop, amperes in shapes if start * PS <= time < stop * PS)
            for time in TIMES]


@pytest.mark.parametrize("shapes, expected_fC", [
    # clock coupling out, the rise, the falling clock, then the discharge
    ([(100, 200, -4e-6), (400, 600, 10e-6), (1100, 1200, 4e-6), (1300, 1500, -14e-6)], 2.4),
    # the greater of two rises, in either order
    ([(100, 300, 10e-6), (400, 600, -15e-6), (700, 800, 10e-6)], 2.0),
    ([(100, 200, 10e-6), (400, 600, -15e-6), (700, 900, 10e-6)], 2.0),
    # a small dip between two rises does not split them
    ([(100, 300, 10e-6), (400, 500, -10e-6), (600, 800, 10e-6)], 3.0),
    ([(100, 300, -10e-6)], 0.0),
])
def test_drawn_is_the_greatest_rise_of_the_running_charge(shapes, expected_fC):
    assert chain.drawn(TIMES, pulses(*shapes), 0.0, 2000 * PS) == pytest.approx(expected_fC * FF)


def test_drawn_outside_the_simulation_fails():
    with pytest.raises(SpiceError, match="outside the simulation"):
        chain.drawn(TIMES, pulses(), 0.0, 2100 * PS)


def pin_waves(inputs, order, rises):
    """Pin currents: the clock's coupling in every cycle and a rise of rises[rail] fC."""
    codes = legal_codes(inputs)
    end = rise_time(len(order), chain.PERIOD)
    times = [step * 5 * PS for step in range(int(end / (5 * PS)) + 2)]
    waves = {"time": times}
    for rail, charge in rises.items():
        shapes = []
        for cycle, index in enumerate(order):
            start = round(rise_time(cycle, chain.PERIOD) / PS)
            shapes += [(start, start + 50, -8e-6), (start + 1000, start + 1050, 8e-6)]
            if rail_high(inputs, codes[index], rail):
                amperes = charge * FF / (200 * PS)
                shapes += [(start + 200, start + 400, amperes), (start + 1200, start + 1400, -amperes)]
        waves[chain.current(rail)] = [sum(amperes for begin, end, amperes in shapes
                                          if begin * PS <= time < end * PS) for time in times]
    return waves


@pytest.mark.parametrize("heavier", ["A", "B"])
def test_pin_charges_count_rises_only_and_take_the_worst_pair(heavier):
    # each rise also carries the falling clock's 0.4 fC; a low pin counts zero
    order = code_order(4)
    rises = {"A": 2.0, "A_N": 2.0, "B": 2.0, "B_N": 2.0}
    rises[heavier] = 2.3
    charges = chain.pin_charges(pin_waves(and2.INPUTS, order, rises), and2.INPUTS, order)
    codes = legal_codes(and2.INPUTS)
    for rail, by_code in charges.items():
        for index, charge in by_code.items():
            expected = rises[rail] + 0.4 if rail_high(and2.INPUTS, codes[index], rail) else 0.0
            assert charge == pytest.approx(expected * FF, rel=1e-6)
    pairs = chain.pair_charges(charges, and2.INPUTS, 4)
    assert chain.input_charge(pairs) == pytest.approx(0.6 * FF, rel=1e-6)
    assert chain.rise_charge(pairs) == pytest.approx(0.3 * FF, rel=1e-6)


# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------
def rails_waves(inputs, function, order, vdd, wrong_rail=None, wrong_cycle=None):
    """Ideal pins and outputs, each high from 0.15 to 0.55 of a period after its rise."""
    codes = legal_codes(inputs)
    names = {chain.pin(rail): rail for rail in [*inputs, *inputs.values()]}
    waves = {"time": [0.0]} | {name: [0.0] for name in [*names, "v(y)", "v(y_n)"]}
    for cycle, index in enumerate(order):
        code = codes[index]
        high = {name: rail_high(inputs, code, rail) for name, rail in names.items()}
        high |= {"v(y)": function(**code), "v(y_n)": not function(**code)}
        if cycle == wrong_cycle:
            high[wrong_rail] = not high[wrong_rail]
        for share, on in ((0.1, False), (0.15, True), (0.55, True), (0.6, False)):
            waves["time"].append(rise_time(cycle, chain.PERIOD) + share * chain.PERIOD)
            for name in high:
                waves[name].append(vdd if on and high[name] else 0.0)
    waves["time"].append(rise_time(len(order), chain.PERIOD) + chain.PERIOD / 4)
    for name in high:
        waves[name].append(0.0)
    return waves


@pytest.mark.parametrize("rail, cycle", [("v(in_b_n)", 30), ("v(in_a)", 2)])
def test_check_drivers_passes_and_names_a_wrong_pin(rail, cycle):
    order = code_order(4)
    chain.check_drivers(rails_waves(and2.INPUTS, and2.function, order, 1.8), and2.INPUTS, order, 1.8)
    waves = rails_waves(and2.INPUTS, and2.function, order, 1.8, rail, cycle)
    with pytest.raises(BenchError, match=rf"cycle {cycle} .*{re.escape(rail)}"):
        chain.check_drivers(waves, and2.INPUTS, order, 1.8)


# ----------------------------------------------------------------------------
# Netlists and deck
# ----------------------------------------------------------------------------
def test_driver_is_renamed(driver):
    lines = chain.driver_text(driver)
    text = "\n".join(lines)
    assert ".SUBCKT chain_driver" in text and "zisabl_buf_1" not in text.split("*")[-1]
    assert sum(line.lower().startswith(".subckt") for line in lines) == 1


@pytest.mark.parametrize("text, message", [
    (".subckt zisabl_and2_1 A Y\nr1 A Y 1\n.ends\n", "0 definitions"),
    (".subckt zisabl_buf_1 A Y\nr1 A Y 1\n.ends\n" * 2, "2 definitions"),
    (".subckt zisabl_buf_1 A Y\nr1 A Y 1\n.ends\n.end\n", "would end the deck"),
])
def test_driver_refuses_bad_schematics(tmp_path, text, message):
    path = tmp_path / "zisabl_buf_1.spice"
    path.write_text(text)
    with pytest.raises(BenchError, match=message):
        chain.driver_text(path)
    with pytest.raises(BenchError, match="not found"):
        chain.driver_text(tmp_path / "absent.spice")


def test_netlist_cell_needs_exactly_one_subcircuit(tmp_path):
    assert chain.netlist_cell(AND2) == "zisabl_and2_1"
    two = tmp_path / "two.spice"
    two.write_text(AND2.read_text() + BUF.read_text())
    with pytest.raises(BenchError, match="2 subcircuits"):
        chain.netlist_cell(two)
    with pytest.raises(BenchError, match="not found"):
        chain.netlist_cell(tmp_path / "absent.spice")


def test_deck_puts_a_probed_buf_before_each_pair(monkeypatch, driver):
    monkeypatch.setattr(chain, "header", lambda corner: "* models\n")
    subckt = chain.read_subckt(AND2, "zisabl_and2_1")
    stage = chain.read_subckt(driver, "zisabl_buf_1")
    order = code_order(4)
    text = chain.deck("zisabl_and2_1", subckt, stage, chain.driver_text(driver), and2.INPUTS,
                      Path("netlist.spice"), TT, order)
    assert text.startswith("* zisabl chain bench, zisabl_and2_1 behind zisabl_buf_1 at tt_025C_1v80\n")
    assert "xdut in_a in_a_n in_b in_b_n clk 0 0 vpwr vpwr y y_n zisabl_and2_1" in text
    assert "xbuf_b buf_b buf_b_n clk 0 0 vbuf vbuf drive_b drive_b_n chain_driver" in text
    assert "vq_b_n drive_b_n in_b_n 0" in text
    assert "xfirst_ideal_a_n source_ideal_a_n middle_ideal_a_n vdrive driver_inverter" in text
    assert "vq_ideal_a_n drive_ideal_a_n buf_a_n 0" in text
    assert "vvpwr vpwr 0 1.8" in text and "vvbuf vbuf 0 1.8" in text
    assert "cy y 0 5f" in text and "cy_n y_n 0 5f" in text
    assert "v(xbuf_a.sy) v(xbuf_a.sy_n) v(xbuf_a.dy) v(xbuf_a.dy_n) v(xbuf_a.f)" in text
    assert "i(vq_a) i(vq_a_n) i(vq_b) i(vq_b_n)" in text
    with pytest.raises(BenchError, match="driver port SET"):
        chain.stage_node("SET", "A", "A_N")

    # a 4 ns clock, 2 ns high, and the first input rise one edge after the clock's
    assert "vclk clk 0 pulse(0 1.8 2000p 50p 50p 1950p 4000p)" in text
    assert chain.PERIOD == 4e-9
    rising = re.search(r"vsource_ideal_a source_ideal_a 0 pwl\(0p 0 (\d+)p 0 ", text)
    assert rising and int(rising.group(1)) % 4000 == 2050


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
@pytest.fixture
def by_hand(monkeypatch, tmp_path, driver):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr(chain, "header", lambda corner: "* models\n")
    return ["--corner", "tt_025C_1v80", "--netlist", str(BUF), "--driver", str(driver),
            "--dir", str(tmp_path / "run")]


def test_command_fails_without_netlist_driver_or_corner(by_hand, tmp_path, capsys):
    assert chain.main(["zisabl_buf_1"]) == 1
    assert "give --corner" in capsys.readouterr().err
    assert chain.main(["--corner", "tt_025C_1v80"]) == 1
    assert "give a cell or --netlist" in capsys.readouterr().err
    assert chain.main(by_hand[:3] + [str(tmp_path / "absent.spice")] + by_hand[4:]) == 1
    assert "absent.spice: netlist not found" in capsys.readouterr().err
    assert chain.main(by_hand[:5] + [str(tmp_path / "absent.spice")] + by_hand[6:]) == 1
    assert "absent.spice: driver schematic not found" in capsys.readouterr().err
    assert chain.main(["zisabl_xor9_1"] + by_hand) == 1


@pytest.mark.parametrize("output, message", [
    (None, "no simulation output"),
    (" time v(clk)\n 0 x\n", "not a number"),
    (" time v(clk)\n 0 0\n 1e-12 0\n", "no column"),
])
def test_command_fails_on_missing_or_garbled_output(by_hand, monkeypatch, capsys, output, message):
    def run(deck, folder, name):
        if output is not None:
            (Path(folder) / chain.WAVES).write_text(output)
        return ""
    monkeypatch.setattr(chain, "run", run)
    assert chain.main(by_hand) == 1
    assert message in capsys.readouterr().err


def test_command_prints_the_charge_and_fails_on_a_wrong_output(by_hand, monkeypatch, capsys, driver):
    # pins and outputs as rails_waves draws them, every other probe at zero
    order = code_order(2)
    waves = rails_waves(buf.INPUTS, buf.function, order, 1.8, "v(y)", 4)
    names = chain.probes(buf.INPUTS, chain.read_subckt(BUF, "zisabl_buf_1"),
                         chain.read_subckt(driver, "zisabl_buf_1"))

    def run(deck, folder, name):
        rows = [" ".join(["time", *names])]
        for step, time in enumerate(waves["time"]):
            rows.append(" ".join(f"{waves[name][step] if name in waves else 0.0:g}"
                                 for name in ["time", *names]))
        (Path(folder) / chain.WAVES).write_text("\n".join(rows) + "\n")
        return ""
    monkeypatch.setattr(chain, "run", run)
    assert chain.main(by_hand) == 1
    output = capsys.readouterr()
    assert "input_charge_fF = 0.0000" in output.out
    assert "cycle 4 code 0: v(y) = 1.800 V" in output.err


# ----------------------------------------------------------------------------
# Known capacitors in ngspice
# ----------------------------------------------------------------------------
def code_means(found, part):
    by_code = {}
    for cycle, energies in zip(range(WARMUP, len(found.order)), found.cycles):
        by_code.setdefault(found.order[cycle], []).append(getattr(energies, part))
    return {index: (statistics.fmean(cycle.window for cycle in cycles),
                    statistics.fmean(cycle.period for cycle in cycles))
            for index, cycles in by_code.items()}


def test_known_capacitors_against_charge_and_c_vdd_squared(monkeypatch, tmp_path, driver):
    # The loaded copy adds 0.5 fF from B and 1 fF from Y to ground. B rises in
    # two of the four codes, so its total moves by 1.0 fF, and Y's capacitor
    # costs the cell C VDD squared in code 11 only.
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    vdd = TT.vdd
    clean = chain.bench("zisabl_and2_1", AND2, driver, tmp_path / "clean", TT)
    loaded = chain.bench("zisabl_and2_1", AND2_LOADED, driver, tmp_path / "loaded", TT)

    # input charge within 3%, other pins within 0.02 fF
    for pair in clean.pairs:
        for side in (0, 1):
            moved = (loaded.pairs[pair][0][side] - clean.pairs[pair][0][side]) / vdd / FF
            if pair[side] == "B":
                assert moved == pytest.approx(1.0, rel=0.03)
            else:
                assert abs(moved) < 0.02
    worst = {name: printed(chain.figures(found))["input_charge_ff"] for name, found in
             (("clean", clean), ("loaded", loaded))}
    assert worst["loaded"] - worst["clean"] == pytest.approx(1.0, rel=0.03)

    # the cell's own energy within 5% of C VDD squared where Y rises
    own = {name: code_means(found, "own") for name, found in (("clean", clean), ("loaded", loaded))}
    total = {name: code_means(found, "total") for name, found in (("clean", clean), ("loaded", loaded))}
    codes = legal_codes(and2.INPUTS)
    for index, code in enumerate(codes):
        for part in (0, 1):
            moved = (own["loaded"][index][part] - own["clean"][index][part]) / FF
            if and2.function(**code):
                assert moved == pytest.approx(1.0 * vdd ** 2, rel=0.05)
            else:
                assert abs(moved) < 0.1

    # The total counts the bufs' supply. Its output stage draws up to 15%
    # more than the load's own C VDD squared, so the bound is one-sided.
    for part in (0, 1):
        moved = (total["loaded"][1][part] - total["clean"][1][part]) / FF
        assert 1.0 <= moved / (0.5 * vdd ** 2) < 1.2
