"""Codes and power of the whole-converter benches, and their fits."""

import re
from pathlib import Path

import numpy as np

from stoke.post import run, setting
from stoke.waveform import crossings, read_table

BITS = 10


def codes_at_valid(time, valid, bits, supply, settle=20e-9):
    """(valid edge times, codes): data bits read a little after each rising edge of valid, MSB first."""
    edges = crossings(time, valid, supply / 2, +1)
    codes = []
    for edge in edges:
        levels = [np.interp(edge + settle, time, bit) for bit in bits]
        if any(abs(level - supply / 2) < supply / 4 for level in levels):
            raise ValueError(f"a data bit is between levels at {edge * 1e9:.1f} ns")
        codes.append(sum(1 << (len(bits) - 1 - index) for index, level in enumerate(levels) if level > supply / 2))
    return edges, np.array(codes, dtype=int)


def conversion_instants(edges, samples):
    """For each output edge, the sampling instant (falling edge of sample) of the conversion it reports."""
    instants = []
    for edge in edges:
        before = samples[samples < edge]
        if len(before) == 0:
            raise ValueError(f"no sampling instant precedes the output at {edge * 1e9:.1f} ns")
        instants.append(before[-1])
    return np.array(instants)


def fit_sine(times, codes, frequency):
    """Least-squares sine of known frequency with free amplitude, phase and offset; returns (fitted, residual)."""
    times, codes = np.asarray(times, float), np.asarray(codes, float)
    if len(codes) < 4:
        raise ValueError(f"{len(codes)} codes are too few for a sine fit")
    angle = 2 * np.pi * frequency * times
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    weights, *_ = np.linalg.lstsq(basis, codes, rcond=None)
    fitted = basis @ weights
    return fitted, codes - fitted


def fit_line(inputs, codes):
    """Least-squares line through the codes against input (gain and offset removed); returns (fitted, residual)."""
    inputs, codes = np.asarray(inputs, float), np.asarray(codes, float)
    if len(codes) < 3 or len(inputs) != len(codes):
        raise ValueError("a line fit needs at least three codes, one for each input")
    gain, offset = np.polyfit(inputs, codes, 1)
    fitted = gain * inputs + offset
    return fitted, codes - fitted


def analog_power(charges, volts, seconds):
    """Mean power drawn from supplies, given the charge each source passed (ngspice signs: negative when delivering)."""
    if seconds <= 0:
        raise ValueError("the power window must be positive")
    return sum(-charges[name] * volts[name] for name in charges) / seconds


def log_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise ValueError(f"{path}: no such file") from None


def logged_values(path, names):
    """Values printed as 'name = number' in an ngspice log; every name must be there once at least."""
    text = log_text(path)
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
        if not values:
            raise ValueError(f"{path}: {name} is not in the log")
        try:
            found[name] = float(values[-1])
        except ValueError:
            raise ValueError(f"{path}: {name} = {values[-1]} is not a number") from None
    return found


def pattern(path):
    """The words after 'pattern' that a bench echoes to name its input."""
    lines = [line.split()[1:] for line in log_text(path).splitlines() if line.startswith("pattern ")]
    if not lines:
        raise ValueError(f"{path}: the bench did not name its input pattern")
    return lines[-1]


def read_codes(folder, supply):
    time, (sample, valid, *bits) = read_table(folder / "conversion_codes.txt", 2 + BITS)
    edges, codes = codes_at_valid(time, valid, bits, supply)
    instants = conversion_instants(edges, crossings(time, sample, supply / 2, -1))
    return instants, codes


def supply_power(folder, supply):
    """Power from vdda, vref and vcm between the two sampling instants that the deck measured (uW)."""
    charge = logged_values(folder / "run.log", ["charge_vdda", "charge_vref", "charge_vcm", "first_sample", "last_sample"])
    volts = {"charge_vdda": supply, "charge_vref": setting("SIGNOFF_VREF"), "charge_vcm": setting("SIGNOFF_VCM")}
    seconds = charge.pop("last_sample") - charge.pop("first_sample")
    power = {name.removeprefix("charge_"): analog_power({name: charge[name]}, volts, seconds) * 1e6 for name in volts}
    power["analog"] = analog_power(charge, volts, seconds) * 1e6
    return power


def report_sine(folder, supply):
    kind, frequency = pattern(folder / "run.log")
    if kind != "sine":
        raise ValueError(f"the bench names a {kind} pattern, not a sine")
    # the logic withholds valid for the warm-up conversion after reset
    instants, codes = read_codes(folder, supply)
    if len(codes) != 8:
        raise ValueError(f"eight conversions expected after the warm-up, found {len(codes)}")
    _, residual = fit_sine(instants, codes, float(frequency))
    for index, code in enumerate(codes):
        print(f"code_{index} = {code}")
    print(f"error_lsb = {np.max(np.abs(residual)):.4f}")
    for name, value in supply_power(folder, supply).items():
        print(f"{name}_uw = {value:.4f}")


if __name__ == "__main__":
    run("stoke.conversion", {"sine": report_sine})
