"""Behavioural model of the converter, with its parameters taken from block simulations."""

from dataclasses import dataclass, field, replace

import numpy as np
from scipy.interpolate import PchipInterpolator

BOLTZMANN = 1.380649e-23
BITS = 10
CODES = 1 << BITS
CLOCK_PERIOD = 62.5e-9
SAMPLE_RATE = 1e6
SOURCE_RESISTANCE = 1e3

# sampling state of each array: P holds bit 9 at vref, N every other bit
SAMPLING_P = np.array([0] * (BITS - 1) + [1])
SAMPLING_N = 1 - SAMPLING_P


@dataclass
class Array:
    """One capacitor array, seen from its top plate (farads, bit 0 first)."""

    bits: np.ndarray
    range_units: np.ndarray
    parasitic: float
    time_constants: np.ndarray
    sampling: np.ndarray

    def __post_init__(self):
        self.bits = np.array(self.bits, float)
        self.range_units = np.array(self.range_units, float)
        self.time_constants = np.array(self.time_constants, float)
        self.sampling = np.array(self.sampling, float)
        for name in ("bits", "range_units", "time_constants", "sampling"):
            if getattr(self, name).shape != (BITS,):
                raise ValueError(f"an array needs {BITS} values of {name}")
        if np.any(self.bits <= 0) or self.parasitic < 0 or np.any(self.range_units < 0):
            raise ValueError("capacitances must be positive")

    @property
    def total(self):
        return self.bits.sum() + self.parasitic

    def sampled_charge(self, sampled, vref):
        """Top-plate charge when the switches open. The main units hold the sampling state on their
        bottom plates and the range units the input, so the range units store no charge."""
        main = self.bits - self.range_units
        return self.total * sampled - self.range_units.sum() * sampled - vref * (main @ self.sampling)

    def top(self, charge, state, vref):
        """Top-plate voltage for bottom plates at vref where state is 1 and at ground elsewhere."""
        return (charge + vref * (state @ self.bits)) / self.total


@dataclass
class Switch:
    """Sampling switch: on resistance against input level and the capacitance it charges. The
    charge that the switches leave as they open moves the held difference away from the input, by
    hold_error at each differential level of hold_levels (interpolated, held flat beyond the ends).
    series is the resistance of a switch in front of it at the same levels (the multiplexer's),
    zero when the core is driven straight."""

    levels: np.ndarray
    resistance: np.ndarray
    load: float
    hold_levels: np.ndarray = None
    hold_error: np.ndarray = None
    series: np.ndarray = None

    def __post_init__(self):
        self.levels = np.asarray(self.levels, float)
        self.resistance = np.asarray(self.resistance, float)
        self.series = np.zeros_like(self.levels) if self.series is None else np.asarray(self.series, float)
        if self.levels.shape != self.resistance.shape or len(self.levels) < 2:
            raise ValueError("the switch needs a resistance at two input levels at least")
        if self.series.shape != self.levels.shape:
            raise ValueError("the series resistance needs a value at each of the switch's levels")
        if np.any(np.diff(self.levels) <= 0) or np.any(self.resistance <= 0) or self.load <= 0:
            raise ValueError("switch levels must rise and resistance and load be positive")
        if np.any(self.series < 0) or not np.all(np.isfinite(self.series)):
            raise ValueError("the series resistance must be finite and not negative")
        self.hold_levels = np.array([-1.0, 1.0]) if self.hold_levels is None else np.asarray(self.hold_levels, float)
        self.hold_error = np.zeros_like(self.hold_levels) if self.hold_error is None else np.asarray(self.hold_error, float)
        if self.hold_levels.shape != self.hold_error.shape or len(self.hold_levels) < 2:
            raise ValueError("the hold error needs a value at two levels at least")
        if np.any(np.diff(self.hold_levels) <= 0) or not np.all(np.isfinite(self.hold_error)):
            raise ValueError("hold levels must rise and the hold error be finite")

    def time_constant(self, level):
        resistance = np.interp(level, self.levels, self.resistance + self.series)
        return (SOURCE_RESISTANCE + resistance) * self.load

    def lag(self, level, slope):
        """A moving input is held one local time constant late."""
        return level - self.time_constant(level) * slope

    def hold(self, lagged_p, lagged_n):
        """Both sides as the switches leave them: each moves by half the hold error at the
        differential level, in opposite directions."""
        difference = np.clip(lagged_p - lagged_n, self.hold_levels[0], self.hold_levels[-1])
        error = PchipInterpolator(self.hold_levels, self.hold_error)(difference)
        return lagged_p + error / 2, lagged_n - error / 2


@dataclass
class Comparator:
    """Offset and noise referred to the input, and decision time t = intercept - tau ln|v|.
    offset is the stand-alone trip point. Where the switching point inside the converter is known
    at two or more input levels, the decisions take it instead, interpolated by level."""

    offset: float
    noise: float
    intercept: float
    tau: float
    available: float = CLOCK_PERIOD / 2 - 1.25e-9
    switching_levels: list = None
    switching_points: list = None

    def __post_init__(self):
        if (self.switching_levels is None) != (self.switching_points is None):
            raise ValueError("switching points need their levels")
        if self.switching_levels is not None:
            levels, points = np.asarray(self.switching_levels, float), np.asarray(self.switching_points, float)
            if levels.shape != points.shape or len(levels) < 2 or np.any(np.diff(levels) <= 0):
                raise ValueError("switching points need two rising levels at least, one point each")
            if not np.all(np.isfinite(points)):
                raise ValueError("switching points must be finite")

    def threshold(self, level):
        """Top-plate difference at which the decision changes, for differential input `level`."""
        if self.switching_levels is None:
            return np.full(np.shape(level), self.offset)
        return np.interp(level, self.switching_levels, self.switching_points)

    def decision_time(self, overdrive):
        return self.intercept - self.tau * np.log(np.maximum(np.abs(overdrive), 1e-30))

    def decide(self, difference, previous, rng=None, threshold=None):
        """Decisions on the top-plate difference. One not made in the available time leaves the
        output latch holding the previous decision."""
        overdrive = difference - (self.offset if threshold is None else threshold)
        if rng is not None and self.noise > 0:
            overdrive = overdrive + rng.normal(0.0, self.noise, np.shape(overdrive))
        decided = overdrive > 0
        late = self.decision_time(overdrive) > self.available
        return np.where(late, previous, decided), late


@dataclass
class Converter:
    p: Array
    n: Array
    switch: Switch
    comparator: Comparator
    vref: float
    temperature: float
    settle_time: float = 28e-9
    notes: dict = field(default_factory=dict)

    def residue(self, array, bit):
        """Share of the last switching step still unsettled at the decision of `bit`: the bit just
        raised and the one above it both moved."""
        above = min(bit + 1, BITS - 1)
        slowest = max(array.time_constants[bit], array.time_constants[above])
        return np.exp(-self.settle_time / slowest)

    def convert(self, vinp, vinn, slope_p=0.0, slope_n=0.0, seed=None):
        """Codes for inputs held at the sampling instants, with their slopes there (V/s).
        A seed turns on the comparator noise and the kT/C noise of both top plates."""
        vinp, vinn = np.broadcast_arrays(np.asarray(vinp, float), np.asarray(vinn, float))
        rng = np.random.default_rng(seed) if seed is not None else None
        held_p, held_n = self.switch.hold(self.switch.lag(vinp, slope_p), self.switch.lag(vinn, slope_n))
        threshold = self.comparator.threshold(vinp - vinn).ravel()
        if rng is not None:
            held_p = held_p + rng.normal(0.0, np.sqrt(BOLTZMANN * self.temperature / self.p.total), held_p.shape)
            held_n = held_n + rng.normal(0.0, np.sqrt(BOLTZMANN * self.temperature / self.n.total), held_n.shape)
        charge_p = self.p.sampled_charge(held_p, self.vref)
        charge_n = self.n.sampled_charge(held_n, self.vref)

        count = held_p.size
        state_p = np.tile(self.p.sampling, (count, 1))
        state_n = np.tile(self.n.sampling, (count, 1))
        last_p = self.p.top(charge_p, state_p, self.vref)
        last_n = self.n.top(charge_n, state_n, self.vref)
        code = np.zeros(count, dtype=int)
        previous = np.zeros(count, dtype=bool)
        late_count = 0
        for bit in reversed(range(BITS)):
            final_p = self.p.top(charge_p, state_p, self.vref)
            final_n = self.n.top(charge_n, state_n, self.vref)
            top_p = final_p - self.residue(self.p, bit) * (final_p - last_p)
            top_n = final_n - self.residue(self.n, bit) * (final_n - last_n)
            decision, late = self.comparator.decide((top_p - top_n).ravel(), previous, rng, threshold)
            late_count += int(np.count_nonzero(late))
            code |= decision.astype(int) << bit
            last_p, last_n = final_p, final_n
            state_p[:, bit] = ~decision
            state_n[:, bit] = decision
            if bit > 0:
                state_p[:, bit - 1] = 1
                state_n[:, bit - 1] = 0
            previous = decision
        self.notes["late_decisions"] = late_count
        return code.reshape(held_p.shape)


def code_at(converter, level, vcm=0.9):
    """Code of one differential DC input, noise off."""
    return int(converter.convert(vcm + level / 2, vcm - level / 2).item())


def reaches(converter, code, low, high, vcm=0.9, tolerance=1e-9):
    """The differential level between low and high at which the code first reaches `code`, by
    bisection; the code must be below it at low and at or above it at high."""
    if not code_at(converter, low, vcm) < code <= code_at(converter, high, vcm):
        raise ValueError(f"code {code} is not reached between {low:+.6f} V and {high:+.6f} V")
    while high - low > tolerance:
        middle = (low + high) / 2
        if code_at(converter, middle, vcm) < code:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def bracket(converter, level, code, direction, vcm=0.9, steps=64):
    """The first level from `level` in steps of a quarter LSB in `direction` (+1 or -1) whose code
    is at or above `code` (upwards) or below it (downwards)."""
    step = direction * converter.vref / CODES / 2
    for index in range(1, steps + 1):
        probe = level + index * step
        found = code_at(converter, probe, vcm)
        if (found >= code) if direction > 0 else (found < code):
            return probe
    raise ValueError(f"no code {'from' if direction > 0 else 'below'} {code} within {steps} steps of {level:+.4f} V")


def transition(converter, level, vcm=0.9):
    """The code transition nearest the differential level `level`, noise off: (level of the
    transition, code below it, code above it)."""
    code = code_at(converter, level, vcm)
    down = reaches(converter, code, bracket(converter, level, code, -1, vcm), level, vcm)
    up = reaches(converter, code + 1, level, bracket(converter, level, code + 1, +1, vcm), vcm)
    if level - down <= up - level:
        return down, code_at(converter, down - 1e-6, vcm), code
    return up, code, code_at(converter, up + 1e-6, vcm)


def code_window(converter, code, level, vcm=0.9):
    """Lower and upper edge of the input levels that read `code`, searched from a level inside."""
    if code_at(converter, level, vcm) != code:
        raise ValueError(f"{level:+.6f} V does not read {code}")
    low = reaches(converter, code, bracket(converter, level, code, -1, vcm), level, vcm)
    high = reaches(converter, code + 1, level, bracket(converter, level, code + 1, +1, vcm), vcm)
    return low, high


def through_mux(converter, series):
    """The same converter tracking through the multiplexer, whose resistance at the switch's
    levels adds to the sampling switch's."""
    return replace(converter, switch=replace(converter.switch, series=series), notes={})


def ideal(vref=1.0, temperature=300.0, unit=10e-15):
    """Binary arrays of equal units with no parasitic, a perfect switch and comparator."""
    bits = unit * 2.0 ** np.arange(BITS)

    def array(sampling):
        return Array(bits=bits, range_units=np.zeros(BITS), parasitic=unit, time_constants=np.full(BITS, 1e-15),
                     sampling=sampling)

    return Converter(p=array(SAMPLING_P), n=array(SAMPLING_N), switch=Switch([0.0, 2.0], [1e-9, 1e-9], 1e-30),
                     comparator=Comparator(offset=0.0, noise=0.0, intercept=0.0, tau=1e-15),
                     vref=vref, temperature=temperature)


def sine_record(converter, amplitude, cycles, points, vcm=0.9, seed=None, phase=0.3):
    """Codes of a coherent differential sine of `amplitude` volts peak, `cycles` periods in `points`."""
    frequency = cycles / points * SAMPLE_RATE
    time = np.arange(points) / SAMPLE_RATE
    angle = 2 * np.pi * frequency * time + phase
    half = 0.5 * amplitude
    slope = half * 2 * np.pi * frequency * np.cos(angle)
    return converter.convert(vcm + half * np.sin(angle), vcm - half * np.sin(angle), slope, -slope, seed=seed)


def spectrum(codes, cycles, harmonics=5):
    """SNDR, SNR, SFDR (dB) and ENOB of a coherent record with its signal in bin `cycles`."""
    codes = np.asarray(codes, float)
    points = len(codes)
    if points < 16 or not 0 < cycles < points // 2:
        raise ValueError("the record is too short or the signal bin lies outside it")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[0] = 0.0
    signal = power[cycles]
    rest = power.sum() - signal
    if signal <= 0 or rest <= 0:
        raise ValueError("the record has no signal or no noise")
    # harmonics folded into the first Nyquist zone
    folded = {abs((order * cycles + points // 2) % points - points // 2) for order in range(2, harmonics + 2)}
    folded.discard(cycles)
    distortion = sum(power[index] for index in folded if 0 < index < len(power))
    spurs = np.delete(power, [0, cycles])
    sndr = 10 * np.log10(signal / rest)
    return {
        "sndr_db": sndr,
        "snr_db": 10 * np.log10(signal / (rest - distortion)),
        "sfdr_db": 10 * np.log10(signal / spurs.max()),
        "enob": (sndr - 1.76) / 6.02,
    }
