"""Array settling and power from the settling testbench."""

from pathlib import Path

import numpy as np

from stoke.post import run, setting

LSB = 1.953e-3
BITS = 10
SAMPLE_TIME = 28e-9
MINIMUM_HOLD = 200e-9
FINAL_GUARD = 1e-9
CONVERSION_PERIOD = 1e-6
COLUMNS = ("time", "top", "code", "sampling", "vref_charge", "array_charge", "isolate", "range_gate",
           "range_sample_b")


def load(path, columns=COLUMNS):
    """Read a wrdata table with a header line into {name: array}."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from error
    if not lines:
        raise ValueError(f"{path}: empty file")
    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise ValueError(f"{path}: missing columns {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise ValueError(f"{path}: line {number} has {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise ValueError(f"{path}: garbled number on line {number} ({error})") from error
    data = np.array(rows)
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite values")
    table = {name: data[:, header.index(name)] for name in columns}
    # wrdata prints nine digits, so two close timepoints can print alike
    if np.any(np.diff(table["time"]) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return table


def steps(time, code, sampling):
    """Code changes while the array holds its sample: [(edge time, before, after, hold)]."""
    code = np.rint(code).astype(int)
    if np.any((code < 0) | (code >= 1 << BITS)):
        raise ValueError("code outside 0 to 1023")
    changes = np.flatnonzero(np.diff(code)) + 1
    edges = [0.5 * (time[i - 1] + time[i]) for i in changes]
    found = []
    for number, (index, edge) in enumerate(zip(changes, edges)):
        end = edges[number + 1] if number + 1 < len(edges) else time[-1]
        if sampling[index - 1] < 0.5 and sampling[index] < 0.5:
            found.append((edge, int(code[index - 1]), int(code[index]), end - edge))
    return found


def labels(before, after):
    """(bit, rising) names of a step in which bit k and bit k+1 move oppositely, else []."""
    changed = before ^ after
    bits = [bit for bit in range(BITS) if changed >> bit & 1]
    if len(bits) != 2 or bits[1] != bits[0] + 1:
        return []
    low, high = bits
    low_rises = bool(after >> low & 1)
    if low_rises == bool(after >> high & 1):
        return []
    names = [(low, low_rises)]
    if high == BITS - 1:
        names.append((high, not low_rises))
    return names


def settling(table):
    """Error at SAMPLE_TIME after each step against its final value, in volts, per (bit, rising)."""
    time, top = table["time"], table["top"]
    errors = {}
    for edge, before, after, hold in steps(time, table["code"], table["sampling"]):
        names = labels(before, after)
        if not names or hold < MINIMUM_HOLD:
            continue
        final = np.interp(edge + hold - FINAL_GUARD, time, top)
        error = abs(np.interp(edge + SAMPLE_TIME, time, top) - final)
        for name in names:
            errors[name] = max(error, errors.get(name, 0.0))
    return errors


def worst(errors):
    """Largest error and its (bit, rising); needs every bit in both directions."""
    missing = [(bit, rising) for bit in range(BITS) for rising in (True, False) if (bit, rising) not in errors]
    if missing:
        text = ", ".join(f"bit {bit} {'rising' if rising else 'falling'}" for bit, rising in missing)
        raise ValueError(f"no held step for {text}")
    name = max(errors, key=lambda key: errors[key])
    return errors[name], name


def power(table, vdd, vref):
    """Average vref and vdda power of one P and one N conversion, in W, at 1 MS/s."""
    time = table["time"]
    sampling = table["sampling"] > 0.5
    rises = time[np.flatnonzero(~sampling[:-1] & sampling[1:]) + 1]
    if len(rises) != 8:
        raise ValueError(f"expected 8 sampling phases, found {len(rises)}")
    windows = [(rises[2], rises[3]), (rises[5], rises[6])]
    vref_energy = vdda_energy = 0.0
    for start, stop in windows:
        if abs(stop - start - CONVERSION_PERIOD) > 1e-9:
            raise ValueError(f"conversion from {start:.4g} s lasts {stop - start:.4g} s")
        vref_energy += vref * np.diff(np.interp((start, stop), time, table["vref_charge"]))[0]
        vdda_energy += vdd * np.diff(np.interp((start, stop), time, table["array_charge"]))[0]
    return vref_energy / CONVERSION_PERIOD, vdda_energy / CONVERSION_PERIOD


def sampling_edge(table):
    """Time at which the first sampling phase ends."""
    sampling = table["sampling"] > 0.5
    falls = np.flatnonzero(sampling[:-1] & ~sampling[1:])
    if not len(falls):
        raise ValueError("the sampling phase never ends")
    return 0.5 * (table["time"][falls[0]] + table["time"][falls[0] + 1])


def crossing(time, wave, level, start, rising):
    """First time after `start` at which `wave` crosses `level` in the given direction."""
    before, after = wave[:-1], wave[1:]
    passes = (before <= level) & (after > level) if rising else (before >= level) & (after < level)
    hits = np.flatnonzero(passes & (time[:-1] >= start))
    if not len(hits):
        direction = "rising" if rising else "falling"
        raise ValueError(f"no {direction} crossing of {level:.3g} V after {start * 1e9:.1f} ns")
    index = hits[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def isolation_margin(table, vdd, vcm):
    """Time from the range switch opening to the isolation gate turning on, at the end of sampling.

    The switch counts as open once its NMOS gate is below the input and its PMOS gate is within
    10% of vdd; the isolation gate counts as on at half of vdd.
    """
    time = table["time"]
    start = sampling_edge(table)
    opened = max(crossing(time, table["range_gate"], vcm, start, rising=False),
                 crossing(time, table["range_sample_b"], 0.9 * vdd, start, rising=True))
    return crossing(time, table["isolate"], 0.5 * vdd, start, rising=True) - opened


def connect_error(table):
    """Top plate error at SAMPLE_TIME after the end of sampling, against its value before the next step."""
    time, top = table["time"], table["top"]
    start = sampling_edge(table)
    later = [edge for edge, *_ in steps(time, table["code"], table["sampling"]) if edge > start]
    if not later or later[0] - start < 2 * SAMPLE_TIME:
        raise ValueError("the code changes too soon after sampling")
    return abs(np.interp(start + SAMPLE_TIME, time, top) - np.interp(later[0] - FINAL_GUARD, time, top))


def report(folder, vdd):
    table = load(folder / "settling.txt")
    error, (bit, rising) = worst(settling(table))
    vref_power, vdda_power = power(table, vdd, setting("SIGNOFF_VREF"))
    margin = isolation_margin(table, vdd, setting("SIGNOFF_VCM"))
    connect = connect_error(table)
    print(f"error_lsb = {error / LSB:.4f}")
    print(f"worst_bit = {bit}")
    print(f"worst_rising = {int(rising)}")
    print(f"connect_error_lsb = {connect / LSB:.4f}")
    print(f"isolation_margin_ns = {margin * 1e9:.3f}")
    print(f"array_vref_uw = {vref_power * 1e6:.3f}")
    print(f"array_vdda_uw = {vdda_power * 1e6:.3f}")
    print(f"array_uw = {(vref_power + vdda_power) * 1e6:.3f}")


if __name__ == "__main__":
    run("stoke.settling", report)
