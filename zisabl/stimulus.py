# ============================================================================
# zisabl/stimulus.py   dual-rail stimulus and waveform integration
# ============================================================================
import itertools

from zisabl.sabl import FINGER, LENGTH, NFET, PFET
from zisabl.spice import SpiceError

PERIOD = 2e-9
EDGE = 50e-12
LOAD = 5e-15
STEP = 5e-12
WARMUP = 2

# ----------------------------------------------------------------------------
# Code order
# ----------------------------------------------------------------------------
def de_bruijn(symbols, order):
    """Cyclic sequence over range(symbols) holding every word of length order once."""
    sequence = []
    word = [0] * (order + 1)

    def extend(t, p):
        if t > order:
            if order % p == 0:
                sequence.extend(word[1:p + 1])
            return
        word[t] = word[t - p]
        extend(t + 1, p)
        for symbol in range(word[t - p] + 1, symbols):
            word[t] = symbol
            extend(t + 1, t)

    extend(1, 1)
    return sequence


def legal_codes(inputs):
    pins = list(inputs)
    return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]


def code_label(inputs, code):
    return "".join(str(code[pin]) for pin in inputs)


def rails(inputs):
    return [rail for pair in inputs.items() for rail in pair]


def rail_high(inputs, code, rail):
    for true, complement in inputs.items():
        if rail == true:
            return code[true] == 1
        if rail == complement:
            return code[true] == 0
    raise SpiceError(f"rail {rail} is not an input")


# ----------------------------------------------------------------------------
# Clock and input waveforms
# ----------------------------------------------------------------------------
def rise_time(cycle, period=PERIOD):
    """Start of the clock's rising edge in a cycle."""
    return period / 2 + cycle * period


def clock_source(name, node, vdd, period=PERIOD):
    return (f"{name} {node} 0 pulse(0 {vdd:g} {period / 2 * 1e12:.0f}p {EDGE * 1e12:.0f}p "
            f"{EDGE * 1e12:.0f}p {(period / 2 - EDGE) * 1e12:.0f}p {period * 1e12:.0f}p)")


def pwl(levels, vdd, period=PERIOD):
    """An input rail that rises one edge after the clock in each cycle where it is high."""
    points = [(0.0, 0.0)]
    for cycle, high in enumerate(levels):
        if not high:
            continue
        start = rise_time(cycle, period) + EDGE
        stop = rise_time(cycle, period) + period / 2
        points += [(start, 0.0), (start + EDGE, vdd), (stop, vdd), (stop + EDGE, 0.0)]
    return " ".join(f"{time * 1e12:.0f}p {level:g}" for time, level in points)


def driver_subckt(name):
    """Inverter of the input drivers, which take their own supply."""
    return [
        f".subckt {name} in out vdd",
        f"xp out in vdd vdd {PFET} w={2 * FINGER['p']:g} l={LENGTH:g}",
        f"xn out in 0 0 {NFET} w={2 * FINGER['n']:g} l={LENGTH:g}",
        ".ends",
    ]


def driven_rail(rail, levels, vdd, driver, supply, pin, period=PERIOD):
    """An ideal source through two driver inverters and a 0 V current probe into pin."""
    name = rail.lower()
    return [
        f"vsource_{name} source_{name} 0 pwl({pwl(levels, vdd, period)})",
        f"xfirst_{name} source_{name} middle_{name} {supply} {driver}",
        f"xsecond_{name} middle_{name} drive_{name} {supply} {driver}",
        f"vq_{name} drive_{name} {pin} 0",
    ]


def transient(stop, waves, probes):
    """Control block: one transient on the STEP grid, written to a wrdata file."""
    return [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {STEP * 1e12:.0f}p {stop * 1e12:.0f}p 0 {STEP * 1e12:.0f}p",
        f"wrdata {waves} {probes}",
        "quit",
        ".endc",
    ]


# ----------------------------------------------------------------------------
# Sampling and integration
# ----------------------------------------------------------------------------
def sample(times, values, at):
    if not times[0] <= at <= times[-1]:
        raise SpiceError(f"time {at:g} s lies outside the simulation")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    weight = (at - times[low]) / span if span > 0 else 0.0
    return values[low] + weight * (values[high] - values[low])


def integrate(times, values, start, stop):
    """Trapezoidal integral of a sampled waveform between two times."""
    if not times[0] <= start < stop <= times[-1]:
        raise SpiceError(f"window {start:g} s to {stop:g} s lies outside the simulation")
    points = [(start, sample(times, values, start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < stop]
    points.append((stop, sample(times, values, stop)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
