"""Figures of the comparator benches, read from the tables their decks write."""

from pathlib import Path

import numpy as np

from stoke.post import run
from stoke.waveform import crossings, read_table


def decision_delays(time, clock, output, supply, expected):
    """Delay from each rising clock edge to the output's change, for decisions whose new level is known.

    expected[k] is the output level (1 or 0) the k-th evaluation must end at, or None for a priming one.
    A decision that is wrong or not made before the clock falls counts as the whole evaluation phase.
    """
    half = supply / 2
    starts = crossings(time, clock, half, +1)
    ends = crossings(time, clock, half, -1)
    if len(starts) < len(expected):
        raise ValueError(f"{len(expected)} evaluations expected, the clock rose {len(starts)} times")
    rising, falling = [], []
    for start, wanted in zip(starts, expected):
        stop = ends[ends > start][0] if np.any(ends > start) else time[-1]
        if wanted is None:
            continue
        edges = crossings(time, output, half, +1 if wanted else -1)
        made = edges[(edges > start) & (edges <= stop)]
        delay = made[0] - start if len(made) else stop - start
        (rising if wanted else falling).append(delay)
    return rising, falling


def worst_delay(rising, falling):
    """The slower of the two polarities; both must have been measured."""
    if not rising or not falling:
        raise ValueError("a delay of each polarity is needed")
    return max(max(rising), max(falling))


def hold_droop(time, clock, output, supply):
    """Largest departure of the output from the rail it holds, over every phase in which the clock is low."""
    half = supply / 2
    worst = 0.0
    for start in crossings(time, clock, half, -1):
        later = crossings(time, clock, half, +1)
        stop = later[later > start][0] if np.any(later > start) else time[-1]
        window = (time > start) & (time < stop)
        if not np.any(window):
            continue
        held = output[window]
        rail = supply if output[window][0] > half else 0.0
        worst = max(worst, float(np.max(np.abs(held - rail))))
    return worst


def integrated_noise(frequency, density, window):
    """Rms of noise with the given one-sided density (V/sqrt(Hz)) after integration over a window of that many seconds.

    The integrator's power response is sinc squared, so white noise S0 gives S0 / (2 T).
    """
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if len(frequency) < 10 or np.any(np.diff(frequency) <= 0) or np.any(density < 0) or window <= 0:
        raise ValueError("the noise spectrum must rise in frequency, hold non-negative densities, and the window be positive")
    weight = np.sinc(frequency * window) ** 2
    return float(np.sqrt(np.trapezoid(density**2 * weight, frequency)))


def integration_window(time, clock, common, supply, threshold):
    """Time the integration nodes take to fall by the latch pull-down's threshold, and when they get there.

    The common mode falls linearly while the tail integrates, so the window is the threshold over the
    mean slope between 20% and 80% of that fall. A clock kick before the fall does not count.
    """
    if not 0 < threshold < supply:
        raise ValueError(f"a pull-down threshold of {threshold:g} V does not fit a {supply:g} V supply")
    start = crossings(time, clock, supply / 2, +1)
    if len(start) == 0:
        raise ValueError("the clock never rose, so there is no integration phase")
    marks = []
    for share in (0.2, 0.8, 1.0):
        falls = crossings(time, common, supply - share * threshold, -1)
        falls = falls[falls > start[0]]
        if len(falls) == 0:
            raise ValueError(f"the integration nodes never fell {share * threshold:.3f} V below the supply")
        marks.append(falls[0])
    early, late, handover = marks
    if late <= early:
        raise ValueError("the integration nodes did not fall in order")
    return float((late - early) / 0.6), float(handover)


def preamp_gain(time, positive, negative, difference, moment):
    """Differential gain from the comparator input to the integration nodes at one moment."""
    applied = float(np.interp(moment, time, difference))
    if abs(applied) < 1e-6:
        raise ValueError("no input difference was applied to the clocked copy")
    return abs(float(np.interp(moment, time, positive - negative)) / applied)


def read_threshold(path):
    """The pull-down threshold that the noise deck echoes into its log."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.startswith("noise pulldown_vth")]
    except FileNotFoundError:
        raise ValueError(f"{path}: no such file") from None
    if len(lines) != 1 or len(lines[0]) != 3:
        raise ValueError(f"{path}: expected one line 'noise pulldown_vth VALUE'")
    try:
        return float(lines[0][2])
    except ValueError:
        raise ValueError(f"{path}: the pull-down threshold is not a number") from None


def read_trials(path):
    """The (input, decision) pairs that the offset deck echoes into its log."""
    try:
        lines = [line.split()[2:] for line in Path(path).read_text().splitlines() if line.startswith("offset trial")]
    except FileNotFoundError:
        raise ValueError(f"{path}: no such file") from None
    try:
        trials = [(float(probe), float(level)) for probe, level in lines]
    except ValueError:
        raise ValueError(f"{path}: a trial line is not two numbers") from None
    if len(trials) < 3:
        raise ValueError(f"{path}: {len(trials)} trials found, too few for a search")
    return trials


def trip_point(trials):
    """Input at which the decision changes sign, from bisection trials; the first two must bracket it."""
    (low, low_level), (high, high_level) = trials[0], trials[1]
    if not (low < high and low_level < 0 < high_level):
        raise ValueError(f"no transition between {low * 1e3:g} mV and {high * 1e3:g} mV")
    below = max(probe for probe, level in trials if level < 0)
    above = min(probe for probe, level in trials if level > 0)
    if below >= above:
        raise ValueError(f"decisions are not monotonic: negative at {below * 1e3:g} mV, positive at {above * 1e3:g} mV")
    return (below + above) / 2


def report_delay(folder, supply):
    time, (clock, output, _) = read_table(folder / "delay.txt", 3)
    # priming decision, then alternating signs so every decision moves the output
    expected = [None, 1, 0, 1, 0]
    rising, falling = decision_delays(time, clock, output, supply, expected)
    print(f"decision_rise_ns = {max(rising) * 1e9:.4f}")
    print(f"decision_fall_ns = {max(falling) * 1e9:.4f}")
    print(f"decision_ns = {worst_delay(rising, falling) * 1e9:.4f}")
    print(f"hold_droop_mv = {hold_droop(time, clock, output, supply) * 1e3:.3f}")


def noise_estimate(folder, supply):
    """Input-referred noise of the comparator from the noise deck's tables: {name: value} in volts,
    seconds and V/V."""
    time, (clock, positive, negative, _, _, difference) = read_table(folder / "noise_tran.txt", 6)
    threshold = read_threshold(folder / "run.log")
    window, handover = integration_window(time, clock, (positive + negative) / 2, supply, threshold)
    gain = preamp_gain(time, positive, negative, difference, handover)
    frequency, (density,) = read_table(folder / "noise_psd.txt", 1)
    latch_frequency, (latch_density,) = read_table(folder / "latch_psd.txt", 1)
    preamp = integrated_noise(frequency, density, window)
    latch = integrated_noise(latch_frequency, latch_density, window) / gain
    return {"window": window, "gain": gain, "preamp": preamp, "latch": latch, "total": float(np.hypot(preamp, latch))}


def report_noise(folder, supply):
    noise = noise_estimate(folder, supply)
    # an estimate: ngspice has no periodic noise analysis, so the frozen phase stands in
    print("note: input noise is an estimate from .noise on the frozen integration phase and the frozen latch")
    print(f"integration_ns = {noise['window'] * 1e9:.4f}")
    print(f"preamp_gain = {noise['gain']:.3f}")
    print(f"preamp_noise_mv = {noise['preamp'] * 1e3:.4f}")
    print(f"latch_noise_mv = {noise['latch'] * 1e3:.4f}")
    print(f"input_noise_mv = {noise['total'] * 1e3:.4f}")


def report_offset(folder, supply):
    offset = trip_point(read_trials(folder / "run.log"))
    print(f"offset_signed_mv = {offset * 1e3:.4f}")
    print(f"offset_mv = {abs(offset) * 1e3:.4f}")


if __name__ == "__main__":
    run("stoke.comparator", {"delay": report_delay, "noise": report_noise, "offset": report_offset})
