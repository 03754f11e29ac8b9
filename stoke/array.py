"""Bit weights of both arrays from the array mismatch bench, and the converter's DNL and INL from them."""

import numpy as np

from stoke.post import run
from stoke.settling import load

BITS = 10
CODES = 1 << BITS
COLUMNS = ("time", "topp", "topn", "code_p", "code_n", "sampling")

# sampling state of each array
BASE = {"p": 1 << (BITS - 1), "n": (1 << (BITS - 1)) - 1}

# levels are read this long before the next code change
GUARD = 2e-9


def segments(table):
    """Runs of constant code after the last sampling phase: [(start, end, code_p, code_n)]."""
    time = table["time"]
    sampling = np.flatnonzero(table["sampling"] > 0.5)
    if not len(sampling):
        raise ValueError("the bench has no sampling phase")
    first = sampling[-1] + 1
    if first >= len(time) - 1:
        raise ValueError("the bench ends in its sampling phase")
    codes = np.column_stack([np.rint(table["code_p"][first:]), np.rint(table["code_n"][first:])]).astype(int)
    if np.any((codes < 0) | (codes >= CODES)):
        raise ValueError(f"a code lies outside 0 to {CODES - 1}")
    changes = np.flatnonzero(np.any(np.diff(codes, axis=0) != 0, axis=1)) + 1
    bounds = [first] + [first + index for index in changes] + [len(time) - 1]
    found = []
    for start, end in zip(bounds, bounds[1:]):
        code_p, code_n = codes[start - first]
        found.append((0.5 * (time[start - 1] + time[start]) if start > first else time[start], time[end],
                      int(code_p), int(code_n)))
    return found


def off_base(code_p, code_n):
    """Bits of each array that differ from the sampling state."""
    return [(array, code ^ BASE[array]) for array, code in (("p", code_p), ("n", code_n)) if code != BASE[array]]


def single(code_p, code_n):
    moved = off_base(code_p, code_n)
    return len(moved) == 1 and bin(moved[0][1]).count("1") == 1


def step_of(code_p, code_n):
    """(array, bit, level) of a state with one bit off its sampling state, level being that bit's new value."""
    if not single(code_p, code_n):
        raise ValueError(f"state P {code_p}, N {code_n} is not one bit off the sampling state")
    moved = off_base(code_p, code_n)
    array, change = moved[0]
    bit = change.bit_length() - 1
    return array, bit, (code_p if array == "p" else code_n) >> bit & 1


def weights(table):
    """Top-plate step of each bit rising, in volts, as {(array, bit): weight}.

    Each weight is the held level less the mean of the levels before and after, which removes a
    slow drift of the floating top plate.
    """
    time = table["time"]
    runs = segments(table)
    # steps start after the last state that is neither the sampling state nor one bit off it
    others = [index for index, run in enumerate(runs) if off_base(run[2], run[3]) and not single(run[2], run[3])]
    if others:
        runs = runs[others[-1] + 1:]
    if not runs or (runs[0][2], runs[0][3]) != (BASE["p"], BASE["n"]):
        raise ValueError("the steps do not start from the sampling state")

    def level(run, array):
        start, end = run[0], run[1]
        if end - start < 2 * GUARD:
            raise ValueError(f"the state from {start * 1e9:.1f} ns is held too briefly")
        return np.interp(end - GUARD, time, table["top" + array])

    found = {}
    for before, held, after in zip(runs[0::2], runs[1::2], runs[2::2]):
        for run in (before, after):
            if (run[2], run[3]) != (BASE["p"], BASE["n"]):
                raise ValueError(f"the state from {run[0] * 1e9:.1f} ns is not the sampling state")
        array, bit, rises = step_of(held[2], held[3])
        if (array, bit) in found:
            raise ValueError(f"bit {bit} of the {array.upper()} array is stepped twice")
        step = level(held, array) - 0.5 * (level(before, array) + level(after, array))
        found[(array, bit)] = step if rises else -step
    missing = [f"{array.upper()}{bit}" for array in "pn" for bit in range(BITS) if (array, bit) not in found]
    if missing:
        raise ValueError(f"no step for bits {', '.join(missing)}")
    negative = [f"{array.upper()}{bit}" for (array, bit), weight in found.items() if weight <= 0]
    if negative:
        raise ValueError(f"bits {', '.join(negative)} move their top plate the wrong way")
    return found


def linearity(weights):
    """DNL and INL in LSB of a SAR converter with the given differential bit weights, LSB first.

    Each code's width follows the successive approximation itself, so a weight larger than all
    the weights below it plus one LSB leaves a wide code, and a smaller one leaves missing codes
    (width zero) rather than negative widths. The gain is removed by the mean width of codes 1 to
    1022 (an endpoint fit), and the INL is taken at the lower edge of each code from 1 to 1022.
    Returns (dnl, inl), each indexed by code, with code 0 and 1023 left at zero.
    """
    weights = np.asarray(weights, float)
    if weights.shape != (BITS,) or not np.all(np.isfinite(weights)) or np.any(weights <= 0):
        raise ValueError(f"expected {BITS} positive weights, got {weights}")
    codes = np.arange(CODES)
    bits = (codes[:, None] >> np.arange(BITS)) & 1
    lower = bits @ weights
    upper = np.full(CODES, np.inf)
    for bit in range(BITS):
        above = (bits[:, bit + 1:] @ weights[bit + 1:]) + weights[bit]
        upper = np.where(bits[:, bit] == 0, np.minimum(upper, above), upper)
    width = np.clip(upper - lower, 0, None)[1:CODES - 1]
    lsb = width.sum() / len(width)
    dnl = np.zeros(CODES)
    inl = np.zeros(CODES)
    dnl[1:CODES - 1] = width / lsb - 1
    inl[1:CODES - 1] = np.concatenate([[0.0], np.cumsum(dnl[1:CODES - 2])])
    return dnl, inl


def worst(values):
    """(largest magnitude, its index)."""
    index = int(np.argmax(np.abs(values)))
    return abs(float(values[index])), index


def report(folder, supply):
    found = weights(load(folder / "array.txt", COLUMNS))
    differential = [found[("p", bit)] + found[("n", bit)] for bit in range(BITS)]
    dnl, inl = linearity(differential)
    for array in "pn":
        for bit in reversed(range(BITS)):
            print(f"weight_{array}{bit}_mv = {found[(array, bit)] * 1e3:.6f}")
    dnl_worst, dnl_code = worst(dnl)
    inl_worst, inl_code = worst(inl)
    print(f"lsb_mv = {sum(differential) / (CODES - 1) * 1e3:.6f}")
    print(f"dnl_lsb = {dnl_worst:.4f}")
    print(f"dnl_code = {dnl_code}")
    print(f"inl_lsb = {inl_worst:.4f}")
    print(f"inl_code = {inl_code}")


if __name__ == "__main__":
    run("stoke.array", report)
