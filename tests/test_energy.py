# ============================================================================
# tests/test_energy.py   windowed energy integrator
# ============================================================================
from pathlib import Path

import pytest

from zisabl import energy
from zisabl.spice import SpiceError, read_waves, run
from zisabl.stimulus import integrate

CASES = Path(__file__).parent / "cases"
PS = 1e-12
MW = 1e-3
FJ = 1e-15
VDD = 1.0
END = 2600


# ----------------------------------------------------------------------------
# Synthetic waveforms on a 1 ps grid
# ----------------------------------------------------------------------------
def ramp(corners):
    """Piecewise-linear waveform through (ps, value) corners, flat outside them."""
    def value(time):
        if time <= corners[0][0]:
            return corners[0][1]
        for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
            if t0 <= time <= t1:
                return v0 + (v1 - v0) * (time - t0) / (t1 - t0) if t1 > t0 else v1
        return corners[-1][1]
    return value


def grid(function):
    return [function(time) for time in range(END + 1)]


TIMES = [time * PS for time in range(END + 1)]
CLOCK = grid(ramp([(100, 0), (150, VDD), (1100, VDD), (1150, 0), (2100, 0), (2150, VDD)]))
SWAPPED = grid(ramp([(100, VDD), (150, 0), (1100, 0), (1150, VDD), (2100, VDD), (2150, 0)]))


def pulse(start, stop, height):
    """A pulse with 10 ps ramps, whose area is height times (stop - start + 10 ps)."""
    return [(start - 10, 0), (start, height), (stop, height), (stop + 10, 0)]


def power(*pulses):
    shapes = [ramp(corners) for corners in pulses]
    return [sum(shape(time) for shape in shapes) for time in range(END + 1)]


def found(clock=CLOCK):
    return energy.edges(TIMES, clock, VDD, 100 * PS, 1100 * PS, 2100 * PS, 90 * PS)


def node(name, corners, start, end):
    return energy.Transition(name, grid(ramp(corners)), start, end)


# ----------------------------------------------------------------------------
# Clock edges
# ----------------------------------------------------------------------------
def test_edges_at_ten_and_ninety_percent():
    edges = found()
    assert edges.rise == pytest.approx(105 * PS)
    assert edges.fall == pytest.approx(1105 * PS)
    assert edges.next_rise == pytest.approx(2105 * PS)


def test_swapped_edge_is_not_taken_as_a_window():
    with pytest.raises(energy.EnergyError, match="no rising crossing"):
        found(SWAPPED)


def test_window_outside_the_simulation():
    with pytest.raises(energy.EnergyError, match="outside the simulation"):
        energy.edges(TIMES, CLOCK, VDD, 100 * PS, 1100 * PS, 2550 * PS, 90 * PS)


# ----------------------------------------------------------------------------
# Windows
# ----------------------------------------------------------------------------
def test_both_windows_and_the_period():
    supply = energy.Supply(TIMES, power(pulse(200, 300, MW), pulse(1200, 250 + 1000, 2 * MW)))
    evaluation = [node("y", [(200, 0), (300, VDD)], 0, VDD)]
    precharge = [node("y", [(1200, VDD), (1300, 0)], VDD, 0)]
    cycle = energy.cycle(TIMES, supply, found(), evaluation, precharge)
    assert cycle.evaluation == pytest.approx(110 * FJ, rel=1e-9)
    assert cycle.precharge == pytest.approx(120 * FJ, rel=1e-9)
    assert cycle.window == pytest.approx(230 * FJ, rel=1e-9)
    assert cycle.period == pytest.approx(230 * FJ, rel=1e-9)
    assert cycle.evaluation_stop == pytest.approx(325 * PS)


def test_negative_lobe_keeps_the_stop_disarmed():
    # the lobe alone would satisfy the stop test, since each of its increments is negative
    supply = energy.Supply(TIMES, power(pulse(120, 260, -0.2 * MW), pulse(300, 400, MW)))
    total, stop = energy.window(TIMES, supply, 105 * PS, 1105 * PS, [])
    assert total == pytest.approx((110 - 30) * FJ, rel=1e-9)
    assert stop > 410 * PS


def test_lull_before_the_transition_completes():
    supply = energy.Supply(TIMES, power(pulse(200, 250, MW), pulse(410, 460, MW)))
    rail = node("y", [(200, 0), (250, 0.5 * VDD), (410, 0.5 * VDD), (460, VDD)], 0, VDD)
    total, stop = energy.window(TIMES, supply, 105 * PS, 1105 * PS, [rail])
    assert total == pytest.approx(120 * FJ, rel=1e-9)

    # without the node the window stops in the lull
    early, stop = energy.window(TIMES, supply, 105 * PS, 1105 * PS, [])
    assert early == pytest.approx(60 * FJ, rel=1e-9)
    assert stop < 410 * PS


@pytest.mark.parametrize("reached, completes", [(0.89, False), (0.91, True)])
def test_transition_just_short_of_and_past_ninety_percent(reached, completes):
    supply = energy.Supply(TIMES, power(pulse(200, 300, MW)))
    rail = node("y", [(200, 0), (300, reached * VDD)], 0, VDD)
    if completes:
        assert energy.window(TIMES, supply, 105 * PS, 1105 * PS, [rail])[0] == pytest.approx(110 * FJ)
    else:
        with pytest.raises(energy.EnergyError, match="has not crossed"):
            energy.window(TIMES, supply, 105 * PS, 1105 * PS, [rail])


def test_falling_node_that_bounces_completes_on_its_last_entry():
    rail = node("n1", [(200, VDD), (250, 0), (300, 0.5 * VDD), (350, 0)], VDD, 0)
    assert energy.completion(TIMES, rail, 105 * PS, 1105 * PS) == pytest.approx(340 * PS)


def step_supply(increments):
    """Constant power within each 10 ps step, delivering the given fJ."""
    times, values = [0.0], [0.0]
    for number, increment in enumerate(increments):
        level = increment * FJ / (10 * PS)
        times += [number * 10 * PS, (number + 1) * 10 * PS]
        values += [level, level]
    times.append(times[-1])
    values.append(0.0)
    return times, energy.Supply(times, values)


@pytest.mark.parametrize("tail, stop", [(0.99, 30), (1.01, 40)])
def test_stop_just_under_and_over_one_percent(tail, stop):
    times, supply = step_supply([50, 50, tail, 0, 0, 0])
    total, stopped = energy.window(times, supply, 0.0, 60 * PS, [])
    assert stopped == pytest.approx(stop * PS)
    assert total == pytest.approx((100 + tail) * FJ)


def test_stop_never_reached():
    supply = energy.Supply(TIMES, grid(ramp([(100, 0), (2600, 10 * MW)])))
    with pytest.raises(energy.EnergyError, match="without a stop"):
        energy.window(TIMES, supply, 105 * PS, 1105 * PS, [])


def test_supply_power_sign_and_length():
    assert energy.supply_power([1.8, 1.8], [-1e-3, 2e-3]) == pytest.approx([1.8e-3, -3.6e-3])
    with pytest.raises(energy.EnergyError):
        energy.supply_power([1.8], [1e-3, 1e-3])


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------
def test_missing_and_garbled_waveforms(tmp_path):
    with pytest.raises(SpiceError, match="no simulation output"):
        energy.load(tmp_path / "missing.dat", ["time"])
    with pytest.raises(SpiceError, match="not a number"):
        energy.load(CASES / "trial_garbled.dat", ["time"])

    path = tmp_path / "short.dat"
    path.write_text(" time v(clk)\n 0 0\n 1e-12 0.5\n")
    assert energy.load(path, ["time", "v(clk)"])["v(clk)"] == [0.0, 0.5]
    with pytest.raises(energy.EnergyError, match="no column i"):
        energy.load(path, ["time", "i(vvpwr)"])

    path.write_text(" time v(clk)\n 0 0\n 1e-12 nan\n")
    with pytest.raises(energy.EnergyError, match="not finite"):
        energy.load(path, ["time"])
    path.write_text(" time v(clk)\n 2e-12 0\n 1e-12 0\n")
    with pytest.raises(energy.EnergyError, match="backwards"):
        energy.load(path, ["time"])


# ----------------------------------------------------------------------------
# Hand calculation: switched capacitors against C VDD squared
# ----------------------------------------------------------------------------
SWITCHED = """\
* switched capacitors against C VDD squared
vvpwr vpwr 0 1.8
vclk clk 0 pulse(0 1.8 500p 50p 50p 950p 2000p)
s1 vpwr m1 clk 0 closed
s2 m1 0 0 clk opened
r1 m1 c1 500
c1 c1 0 10f
s3 vpwr m2 0 clk opened
s4 m2 0 clk 0 closed
r2 m2 c2 250
c2 c2 0 20f
vin in 0 pulse(0 1.8 550p 50p 50p 900p 2000p)
vq_a in pin 0
cpin pin 0 5f
.model closed sw vt=1.2 vh=0.1 ron=1 roff=1e12
.model opened sw vt=-0.6 vh=0.1 ron=1 roff=1e12
.control
set wr_singlescale
set wr_vecnames
tran 1p 4.8n 0 1p
wrdata switched.dat v(clk) v(vpwr) i(vvpwr) v(c1) v(c2) i(vq_a)
quit
.endc
.end
"""


def test_switched_capacitors_draw_c_vdd_squared(tmp_path):
    # c1 (10 fF) charges while the clock is high and c2 (20 fF) while it is
    # low, so a swapped window or a factor of two shows. The switches leave
    # a dead time between charge and discharge to avoid a shoot-through.
    run(SWITCHED, tmp_path, "switched")
    waves = energy.load(tmp_path / "switched.dat", ["time", "v(clk)", "v(vpwr)", "i(vvpwr)"])
    times = waves["time"]
    supply = energy.Supply(times, energy.supply_power(waves["v(vpwr)"], waves["i(vvpwr)"]))
    edges = energy.edges(times, waves["v(clk)"], 1.8, 2.5e-9, 3.5e-9, 4.5e-9, 250 * PS)
    evaluation = [energy.Transition("c1", waves["v(c1)"], 0.0, 1.8)]
    precharge = [energy.Transition("c2", waves["v(c2)"], 0.0, 1.8)]
    cycle = energy.cycle(times, supply, edges, evaluation, precharge)
    assert cycle.evaluation == pytest.approx(10e-15 * 1.8 ** 2, rel=0.02)
    assert cycle.precharge == pytest.approx(20e-15 * 1.8 ** 2, rel=0.02)
    assert cycle.period == pytest.approx(30e-15 * 1.8 ** 2, rel=0.02)

    # a 0 V probe reads the charge into a pin as positive
    charge = integrate(times, waves["i(vq_a)"], 2.5e-9, 3.5e-9)
    assert charge == pytest.approx(5e-15 * 1.8, rel=0.02)


def test_read_waves_is_the_shared_reader(tmp_path):
    path = tmp_path / "two.dat"
    path.write_text(" time v(a)\n 0 1\n 1e-12 2\n")
    assert read_waves(path) == energy.load(path, ["time", "v(a)"])
