# ============================================================================
# zisabl/energy.py   windowed supply energy of precharged logic
# ============================================================================
import bisect
import math
from dataclasses import dataclass

from zisabl.spice import SpiceError, read_waves

STEP = 10e-12
EVALUATION_LEVEL = 0.1
PRECHARGE_LEVEL = 0.9
DONE = 0.9
STOP = 0.01


class EnergyError(SpiceError):
    pass


@dataclass(frozen=True)
class Transition:
    """A node swinging from start to end volts within one window."""
    name: str
    values: list
    start: float
    end: float

    @property
    def level(self):
        return self.start + DONE * (self.end - self.start)

    @property
    def rising(self):
        return self.end > self.start

    def beyond(self, value):
        return value >= self.level if self.rising else value <= self.level


@dataclass(frozen=True)
class Edges:
    rise: float
    fall: float
    next_rise: float


@dataclass(frozen=True)
class Cycle:
    evaluation: float
    precharge: float
    period: float
    evaluation_stop: float
    precharge_stop: float

    @property
    def window(self):
        return self.evaluation + self.precharge


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------
def load(path, names):
    """Waveforms of a wrdata file, which must hold every named column."""
    waves = read_waves(path)
    missing = [name for name in names if name not in waves]
    if missing:
        raise EnergyError(f"{path}: no column {', '.join(missing)}")
    for name, values in waves.items():
        if not all(math.isfinite(value) for value in values):
            raise EnergyError(f"{path}: {name} holds a value that is not finite")
    times = waves["time"]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise EnergyError(f"{path}: time runs backwards")
    return waves


def supply_power(voltage, current):
    # ngspice gives a source's current flowing into its positive node, so
    # the power the source delivers is -v i.
    if len(voltage) != len(current):
        raise EnergyError("supply voltage and current differ in length")
    return [-v * i for v, i in zip(voltage, current)]


def inside(times, start, stop):
    if not times[0] <= start <= stop <= times[-1]:
        raise EnergyError(f"{start:.4g} s to {stop:.4g} s lies outside the simulation "
                          f"({times[0]:.4g} s to {times[-1]:.4g} s)")


def level_at(times, values, at):
    inside(times, at, at)
    index = min(max(bisect.bisect_right(times, at) - 1, 0), len(times) - 2)
    span = times[index + 1] - times[index]
    weight = (at - times[index]) / span if span > 0 else 0.0
    return values[index] + weight * (values[index + 1] - values[index])


def points(times, values, start, stop):
    """Samples from start to stop, with interpolated end points."""
    first = bisect.bisect_right(times, start)
    last = bisect.bisect_left(times, stop)
    return ([(start, level_at(times, values, start))]
            + list(zip(times[first:last], values[first:last]))
            + [(stop, level_at(times, values, stop))])


def cross(earlier, later, level):
    (t0, v0), (t1, v1) = earlier, later
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def crossing(times, values, level, rising, start, stop):
    """First time between start and stop at which a waveform crosses level in one sense."""
    inside(times, start, stop)
    span = points(times, values, start, stop)
    for earlier, later in zip(span, span[1:]):
        if (earlier[1] < level <= later[1]) if rising else (earlier[1] > level >= later[1]):
            return cross(earlier, later, level)
    sense = "rising" if rising else "falling"
    raise EnergyError(f"no {sense} crossing of {level:.3f} V between {start:.4g} s and {stop:.4g} s")


# ----------------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------------
class Supply:
    """Running integral of sampled supply power."""

    def __init__(self, times, power):
        if len(times) != len(power) or len(times) < 2:
            raise EnergyError("power needs one sample per time point, and at least two")
        self.times = times
        self.power = power
        self.totals = [0.0]
        for (t0, p0), (t1, p1) in zip(zip(times, power), zip(times[1:], power[1:])):
            self.totals.append(self.totals[-1] + (t1 - t0) * (p0 + p1) / 2)

    def at(self, time):
        inside(self.times, time, time)
        index = min(max(bisect.bisect_right(self.times, time) - 1, 0), len(self.times) - 2)
        start, power = self.times[index], self.power[index]
        return self.totals[index] + (time - start) * (power + level_at(self.times, self.power, time)) / 2

    def between(self, start, stop):
        return self.at(stop) - self.at(start)


def edges(times, clock, vdd, rise, fall, next_rise, slack):
    """Window openings of one cycle, each searched within slack of its nominal edge."""
    opening = EVALUATION_LEVEL * vdd
    found = Edges(crossing(times, clock, opening, True, rise - slack, rise + slack),
                  crossing(times, clock, PRECHARGE_LEVEL * vdd, False, fall - slack, fall + slack),
                  crossing(times, clock, opening, True, next_rise - slack, next_rise + slack))
    if not found.rise < found.fall < found.next_rise:
        raise EnergyError(f"clock edges near {rise:.4g} s are out of order")
    return found


def completion(times, transition, start, stop):
    """Time after which a node stays past 90% of its swing until stop."""
    span = points(times, transition.values, start, stop)
    if not transition.beyond(span[-1][1]):
        raise EnergyError(f"{transition.name} is at {span[-1][1]:.3f} V at {stop:.4g} s and has not "
                          f"crossed {transition.level:.3f} V")
    for earlier, later in zip(reversed(span[:-1]), reversed(span[1:])):
        if not transition.beyond(earlier[1]):
            return cross(earlier, later, transition.level)
    return start


def window(times, supply, opens, limit, transitions, step=STEP):
    """Energy of one window and the time at which its stop test passed."""
    inside(times, opens, limit)
    armed = max((completion(times, transition, opens, limit) for transition in transitions),
                default=opens)
    base = supply.at(opens)
    total = 0.0
    for number in range(1, int(math.floor((limit - opens) / step + 1e-9)) + 1):
        begins = opens + (number - 1) * step
        so_far = total
        total = supply.at(opens + number * step) - base
        if begins >= armed and so_far > 0 and total - so_far < STOP * so_far:
            return total, opens + number * step
    raise EnergyError(f"the window from {opens:.4g} s reached {limit:.4g} s without a stop "
                      f"({total * 1e15:.3f} fJ)")


def cycle(times, supply, found, evaluation, precharge, step=STEP):
    """Windowed and whole-period energy of one clock cycle."""
    evaluated, evaluation_stop = window(times, supply, found.rise, found.fall, evaluation, step)
    precharged, precharge_stop = window(times, supply, found.fall, found.next_rise, precharge, step)
    return Cycle(evaluated, precharged, supply.between(found.rise, found.next_rise),
                 evaluation_stop, precharge_stop)
