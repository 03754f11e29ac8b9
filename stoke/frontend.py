"""Figures of the front-end benches: tracking of a near-Nyquist sine, the conversion range, and
crosstalk through the input multiplexer."""

import numpy as np

from stoke.conversion import fit_sine, logged_values, pattern
from stoke.post import run
from stoke.waveform import crossings, read_table

LSB = 2.0 / 1024
OFFSET_LIMIT = 0.015
HALF_SCALE = 1.0

# crosstalk bench: conversions in order, and the read-out delay after each sampling instant,
# before the clock falls for the first decision
CROSSTALK_ORDER = ("warm_up", "neighbour_zero", "reference", "neighbour_plus", "after_plus", "neighbour_minus", "after_minus")
CROSSTALK_DELAY = 25e-9


def held_values(time, sample, positive, negative, supply, delay):
    """(sampling instants, differential top-plate voltage a fixed delay after each one)."""
    instants = crossings(time, sample, supply / 2, -1)
    instants = instants[instants + delay < time[-1]]
    if len(instants) == 0:
        raise ValueError("the sampling switch never opened")
    held = np.interp(instants + delay, time, positive) - np.interp(instants + delay, time, negative)
    return instants, held


def conversion_range(held_plus, span_plus, held_minus, span_minus, step):
    """Half range in volts from two samples of +step and -step and the array's whole span after each."""
    gain = (held_plus - held_minus) / (2 * step)
    if gain <= 0:
        raise ValueError(f"the input gain is {gain:g}, so the top plates did not follow the input")
    span = (span_plus - held_plus) - (span_minus - held_minus)
    if span <= 0:
        raise ValueError(f"the array span is {span:g} V, so the arrays did not switch as asked")
    # the span covers 1023 code steps; the input range covers 1024
    return 512 * (span / 1023) / gain


def report_tracking(folder, supply):
    kind, frequency = pattern(folder / "run.log")
    if kind != "sine":
        raise ValueError(f"the bench names a {kind} pattern, not a sine")
    time, (sample, positive, negative) = read_table(folder / "tracking.txt", 3)
    instants, held = held_values(time, sample, positive, negative, supply, 400e-9)
    # the first sample follows power-up, which the switch bench judges
    instants, held = instants[1:], held[1:]
    if len(held) < 8:
        raise ValueError(f"{len(held)} samples are too few")
    _, residual = fit_sine(instants, held, float(frequency))
    print(f"samples = {len(held)}")
    print(f"error_lsb = {np.max(np.abs(residual)) / LSB:.4f}")


def crosstalk(held, level):
    """Worst departure of the 0 V channel after the full-scale neighbours from the same after a
    0 V neighbour, in volts, with the signed departures; held is in the bench's order of channels."""
    if len(held) != len(CROSSTALK_ORDER):
        raise ValueError(f"{len(CROSSTALK_ORDER)} conversions expected, found {len(held)}")
    values = dict(zip(CROSSTALK_ORDER, held))
    # the neighbours must read their own levels, so a missing channel or a swapped sign fails
    for name, sign in (("neighbour_plus", 1), ("neighbour_minus", -1)):
        if sign * values[name] < level / 2:
            raise ValueError(f"the {name.removeprefix('neighbour_')} neighbour held {values[name]:.4f} V, "
                             f"not near {sign * level:+g} V")
    for name in ("neighbour_zero", "reference", "after_plus", "after_minus"):
        if abs(values[name]) > level / 20:
            raise ValueError(f"the {name.replace('_', ' ')} conversion held {values[name]:.4f} V, not near 0 V")
    plus = values["after_plus"] - values["reference"]
    minus = values["after_minus"] - values["reference"]
    return max(abs(plus), abs(minus)), plus, minus, values["reference"]


def report_crosstalk(folder, supply):
    kind, level = pattern(folder / "run.log")
    if kind != "crosstalk":
        raise ValueError(f"the bench names a {kind} pattern, not a crosstalk sequence")
    time, (sample, positive, negative) = read_table(folder / "crosstalk.txt", 3)
    _, held = held_values(time, sample, positive, negative, supply, CROSSTALK_DELAY)
    worst, plus, minus, reference = crosstalk(held, float(level))
    print(f"reference_mv = {reference * 1e3:.4f}")
    print(f"after_plus_lsb = {plus / LSB:.4f}")
    print(f"after_minus_lsb = {minus / LSB:.4f}")
    print(f"crosstalk_lsb = {worst / LSB:.4f}")


def report_range(folder, supply):
    kind, step = pattern(folder / "run.log")
    if kind != "range":
        raise ValueError(f"the bench names a {kind} pattern, not a range")
    values = logged_values(folder / "run.log", ["held_plus", "span_plus", "held_minus", "span_minus"])
    half = conversion_range(values["held_plus"], values["span_plus"], values["held_minus"], values["span_minus"], float(step))
    print(f"half_range_mv = {half * 1e3:.3f}")
    print(f"spare_mv = {(half - HALF_SCALE - OFFSET_LIMIT - LSB / 2) * 1e3:.3f}")


if __name__ == "__main__":
    run("stoke.frontend", {"tracking": report_tracking, "range": report_range, "crosstalk": report_crosstalk})
