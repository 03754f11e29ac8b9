"""Sampling switch resistance, terminal voltages, first tracking and power."""

import re
import sys
from pathlib import Path

import numpy as np

from stoke.post import run
from stoke.settling import load

CIRCUITS = Path(__file__).resolve().parent.parent / "circuits"
SOURCE_RESISTANCE = 1e3
LEVELS = np.round(np.arange(0.40, 1.4001, 0.05), 3)
RAMP_SETTLE = 25e-9
STRESS_END = 3.65e-6
TRACK_GUARD = 1e-9
COLUMNS = ("time", "source_voltage", "sample_voltage", "supply_charge", "switch_in", "switch_out")
NET_PREFIX = "switch_"
ALONE_SWITCHES = ("main", "range")
ALONE_COLUMNS = ("time", "source_voltage", "sample_voltage") + tuple(
    f"{name}_{side}" for name in ALONE_SWITCHES for side in ("in", "out"))
RANGE_COLUMNS = ("range_charge", "range_in", "range_out")

# label, instance on the bench, subcircuit and prefix of the saved nets
SWITCHES = (("main", "xswitch", "sample_switch", NET_PREFIX),
            ("range", "xrange_high", "sample_switch_range", "range_"))


def devices(cells, subcircuit="sample_switch"):
    """MOS instances of a subcircuit as [(name, drain, gate, source, bulk)]."""
    try:
        text = Path(cells).read_text()
    except OSError as error:
        raise ValueError(f"{cells}: cannot read ({error.strerror})") from error
    text = re.sub(r"\n\+", " ", text)
    body = re.search(rf"^\.subckt\s+{subcircuit}\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise ValueError(f"{cells}: no subcircuit {subcircuit}")
    found = []
    for line in body.group(1).splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "xX" and re.search(r"[np]fet", fields[5]):
            found.append(tuple(fields[:5]))
    if not found:
        raise ValueError(f"{cells}: no transistors in {subcircuit}")
    return found


def schematic_names(mos, reference):
    """Devices of an extraction under their schematic names and terminal order.

    A device is matched by its gate, its bulk and the pair of its drain and source, so Magic's
    swapped drains and sources still match. A device without exactly one partner on each side
    keeps its own name.
    """
    def key(device):
        _, drain, gate, source, bulk = device
        return gate, bulk, frozenset((drain, source))

    schematic, extracted = {}, {}
    for device in reference:
        schematic.setdefault(key(device), []).append(device)
    for device in mos:
        extracted.setdefault(key(device), []).append(device)
    named = []
    for device in mos:
        partners = schematic.get(key(device), [])
        unique = len(partners) == 1 and len(extracted[key(device)]) == 1
        named.append(partners[0] if unique else device)
    return named


def pulses(time, level):
    """(start, stop) times of the high phases of a logic waveform."""
    high = level > 0.5 * level.max()
    rises = np.flatnonzero(~high[:-1] & high[1:]) + 1
    falls = np.flatnonzero(high[:-1] & ~high[1:]) + 1
    if high[0]:
        rises = np.insert(rises, 0, 0)
    return [(time[start], time[stop]) for start, stop in zip(rises, falls)]


def ramps(table):
    """Windows of the ramp up and the ramp down inside the last sample pulse, each starting once
    the current through the switch has settled."""
    time = table["time"]
    start, stop = pulses(time, table["sample_voltage"])[-1]
    inside = (time > start) & (time < stop)
    slope = np.gradient(table["source_voltage"], time)
    windows = []
    for sign in (1, -1):
        moving = inside & (sign * slope > 0.5 * np.max(sign * slope[inside]))
        if not moving.any():
            raise ValueError("no input ramp inside the last sample pulse")
        windows.append(moving & (time > time[moving][0] + RAMP_SETTLE))
    return windows


def resistance(table, levels=LEVELS):
    """Switch resistance at each input level from the ramp up and the ramp down of the last pulse.

    The drop across the switch over the current through it, differenced between the two ramps
    so that any offset common to both cancels.
    """
    drops, currents = [], []
    for window in ramps(table):
        node = table["switch_in"][window]
        order = np.argsort(node)
        if np.any(np.diff(node[order]) <= 0) or levels.min() < node.min() or levels.max() > node.max():
            raise ValueError("input ramp does not cover the levels monotonically")
        drop = table["switch_in"][window] - table["switch_out"][window]
        current = (table["source_voltage"][window] - table["switch_in"][window]) / SOURCE_RESISTANCE
        drops.append(np.interp(levels, node[order], drop[order]))
        currents.append(np.interp(levels, node[order], current[order]))
    difference = currents[0] - currents[1]
    if np.any(np.abs(difference) < 1e-9):
        raise ValueError("no current through the switch on the ramps")
    return (drops[0] - drops[1]) / difference


def load_capacitance(table, levels=LEVELS):
    """Capacitance that the switch charges, from the charge it passes while the top plate ramps
    across the input range, up and down.

    The range units do not count, since their bottom plates follow the input through switches
    of their own. Differencing the two ramps cancels any leakage common to both.
    """
    charges, steps = [], []
    for window in ramps(table):
        time = table["time"][window]
        top = table["switch_out"][window]
        within = (top >= levels.min()) & (top <= levels.max())
        if np.count_nonzero(within) < 2 or np.ptp(top[within]) < 0.9 * np.ptp(levels):
            raise ValueError("top plate does not ramp across the levels")
        first, last = np.flatnonzero(within)[[0, -1]]
        current = (table["source_voltage"][window] - table["switch_in"][window]) / SOURCE_RESISTANCE
        span = slice(first, last + 1)
        charges.append(np.trapezoid(current[span], time[span]))
        steps.append(top[last] - top[first])
    if steps[0] <= 0 or steps[1] >= 0:
        raise ValueError("top plate does not rise on the ramp up and fall on the ramp down")
    capacitance = (charges[0] - charges[1]) / (steps[0] - steps[1])
    if capacitance <= 0:
        raise ValueError(f"charge does not follow the top plate ({capacitance:.3g} F)")
    return capacitance


def range_view(table):
    """The bench as the range switch on the cap-high group sees it, for resistance() and
    load_capacitance()."""
    view = {name: table[name] for name in ("time", "sample_voltage", "source_voltage")}
    view["switch_in"], view["switch_out"] = table["range_in"], table["range_out"]
    return view


def stress(table, mos, end=STRESS_END, prefix=NET_PREFIX):
    """Per device: largest voltage between two of gate, source and drain, the pair that
    carries it, the time, and the largest gate-bulk voltage."""
    time = table["time"][table["time"] <= end]
    result = {}
    for name, *nets in mos:
        missing = [net for net in nets if prefix + net not in table]
        if missing:
            raise ValueError(f"{name}: net {missing[0]} was not saved")
        drain, gate, source, bulk = nets
        wave = {net: table[prefix + net][:len(time)] for net in nets}
        worst = (-1.0, "", 0.0)
        roles = {"gate": gate, "drain": drain, "source": source}
        for first, second in (("gate", "source"), ("gate", "drain"), ("drain", "source")):
            across = np.abs(wave[roles[first]] - wave[roles[second]])
            index = int(np.argmax(across))
            if across[index] > worst[0]:
                pair = f"{first} {roles[first]} to {second} {roles[second]}"
                worst = (float(across[index]), pair, float(time[index]))
        result[name] = worst + (float(np.max(np.abs(wave[gate] - wave[bulk]))),)
    return result


def closest(limits):
    """The device, pair and time of the largest terminal voltage."""
    name = max(limits, key=lambda device: limits[device][0])
    return (name,) + limits[name][:3]


def switch_stress(table, cells, circuits=CIRCUITS):
    """stress() of every device of both switches, keyed instance.device under the schematic's
    device names."""
    limits = {}
    for _, instance, subcircuit, prefix in SWITCHES:
        mos = schematic_names(devices(cells, subcircuit), devices(circuits / f"{subcircuit}.sp", subcircuit))
        for name, value in stress(table, mos, prefix=prefix).items():
            limits[f"{instance}.{name}"] = value
    return limits


def kinds(cells, subcircuit):
    """"n" or "p" for each MOS of a subcircuit, in the order devices() gives them."""
    text = re.sub(r"\n\+", " ", Path(cells).read_text())
    body = re.search(rf"^\.subckt\s+{subcircuit}\b(.*?)^\.ends", text, re.M | re.S | re.I)
    found = [re.search(r"([np])fet", line).group(1) for line in body.group(1).splitlines()
             if len(line.split()) > 5 and line.split()[0][0] in "xX" and re.search(r"[np]fet", line.split()[5])]
    return found


def junctions(table, mos, polarity, end=STRESS_END, prefix=NET_PREFIX):
    """Per device: the largest reverse bias of its drain or source junction to the bulk, and the
    largest forward bias with its time. An NMOS junction is reversed when the diffusion is above
    the bulk, a PMOS one when it is below."""
    if len(polarity) != len(mos):
        raise ValueError(f"{len(polarity)} device types for {len(mos)} devices")
    time = table["time"][table["time"] <= end]
    result = {}
    for (name, drain, _, source, bulk), kind in zip(mos, polarity):
        if kind not in ("n", "p"):
            raise ValueError(f"{name}: unknown device type {kind!r}")
        missing = [net for net in (drain, source, bulk) if prefix + net not in table]
        if missing:
            raise ValueError(f"{name}: net {missing[0]} was not saved")
        sign = 1.0 if kind == "n" else -1.0
        across = np.array([sign * (table[prefix + net][:len(time)] - table[prefix + bulk][:len(time)])
                           for net in (drain, source)])
        reverse = float(across.max())
        index = np.unravel_index(int(np.argmin(across)), across.shape)
        result[name] = (reverse, float(-across[index]), float(time[index[1]]))
    return result


def switch_junctions(table, cells, circuits=CIRCUITS):
    """junctions() of every device of both switches, keyed instance.device."""
    found = {}
    for _, instance, subcircuit, prefix in SWITCHES:
        extracted = devices(cells, subcircuit)
        mos = schematic_names(extracted, devices(circuits / f"{subcircuit}.sp", subcircuit))
        for name, value in junctions(table, mos, kinds(cells, subcircuit), prefix=prefix).items():
            found[f"{instance}.{name}"] = value
    return found


def first_track_error(table, node="switch_out"):
    """Switch output minus the input source at the end of the first tracking phase."""
    at = pulses(table["time"], table["sample_voltage"])[0][1] - TRACK_GUARD
    time = table["time"]
    return np.interp(at, time, table[node]) - np.interp(at, time, table["source_voltage"])


def worse(errors):
    """The name and magnitude of the larger of {name: error}."""
    name = max(errors, key=lambda key: abs(errors[key]))
    return name, abs(errors[name])


def supply_power(table, vdd, charge="supply_charge"):
    """Average supply power from the rise of the third sample pulse to the rise of the fourth."""
    starts = [start for start, _ in pulses(table["time"], table["sample_voltage"])]
    if len(starts) < 4:
        raise ValueError(f"expected at least four sample pulses, found {len(starts)}")
    spent = np.diff(np.interp(starts[2:4], table["time"], table[charge]))[0]
    return vdd * spent / (starts[3] - starts[2])


def report(folder, vdd, circuits=CIRCUITS):
    cells = folder / "cells.spice"
    nets = sorted({prefix + net for _, _, subcircuit, prefix in SWITCHES
                   for _, *terminals in devices(cells, subcircuit) for net in terminals})
    fixed = COLUMNS + RANGE_COLUMNS
    table = load(folder / "switch.txt", fixed + tuple(net for net in nets if net not in fixed))
    ron = resistance(table)
    capacitance = load_capacitance(table)
    range_ron = resistance(range_view(table))
    range_capacitance = load_capacitance(range_view(table))
    limits = switch_stress(table, cells, circuits)
    errors = {"main": first_track_error(table), "range": first_track_error(table, "range_out")}
    power = supply_power(table, vdd)
    range_power = supply_power(table, vdd, "range_charge")
    with open(folder / "switch_resistance.txt", "w") as report:
        report.write("input_v ron_ohm\n")
        report.writelines(f"{level:.3f} {value:.2f}\n" for level, value in zip(LEVELS, ron))
        report.write("device terminal_v pair time_ns gate_bulk_v\n")
        report.writelines(f"{name} {terminal:.4f} {pair} {at * 1e9:.2f} {gate_bulk:.4f}\n"
                          for name, (terminal, pair, at, gate_bulk) in limits.items())
    change = ron.max() - ron.min()
    print(f"ron_max_ohm = {ron.max():.2f}")
    print(f"ron_min_ohm = {ron.min():.2f}")
    print(f"ron_change_ohm = {change:.2f}")
    print(f"array_pf = {capacitance * 1e12:.4f}")
    print(f"ron_array_ps = {change * capacitance * 1e12:.2f}")
    print(f"time_constant_ns = {ron.max() * capacitance * 1e9:.4f}")
    print(f"range_pf = {range_capacitance * 1e12:.4f}")
    print(f"range_ron_array_ps = {np.ptp(range_ron) * range_capacitance * 1e12:.2f}")
    name, terminal, pair, at = closest(limits)
    print(f"terminal_max_v = {terminal:.4f}")
    print(f"terminal_over_supply_v = {terminal - vdd:.4f}")
    for label, instance, _, _ in SWITCHES:
        own = {device: value for device, value in limits.items() if device.startswith(instance + ".")}
        print(f"terminal_{label}_v = {closest(own)[1]:.4f}")
    subcircuit = next(cell for _, instance, cell, _ in SWITCHES if name.startswith(instance + "."))
    print(f"# closest to the limit: {name} ({subcircuit}) {pair} at {at * 1e9:.2f} ns")
    gate_bulk = max(limits, key=lambda device: limits[device][3])
    print(f"gate_bulk_max_v = {limits[gate_bulk][3]:.4f}")
    print(f"# largest gate to bulk: {gate_bulk}")
    bias = switch_junctions(table, cells, circuits)
    reverse = max(bias, key=lambda device: bias[device][0])
    forward = max(bias, key=lambda device: bias[device][1])
    print(f"junction_reverse_max_v = {bias[reverse][0]:.4f}")
    print(f"# largest reverse junction: {reverse}")
    print(f"junction_forward_max_v = {max(bias[forward][1], 0.0):.4f}")
    print(f"# largest forward junction: {forward} at {bias[forward][2] * 1e9:.2f} ns")
    print(f"first_track_main_mv = {abs(errors['main']) * 1e3:.4f}")
    print(f"first_track_range_mv = {abs(errors['range']) * 1e3:.4f}")
    side, error = worse(errors)
    print(f"first_track_error_mv = {error * 1e3:.4f}")
    print(f"# first tracking phase: worse on the {side} switch")
    print(f"switch_uw = {power * 1e6:.4f}")
    # both range-unit switches of one array
    print(f"range_power_uw = {range_power * 1e6:.4f}")


def alone(folder, vdd):
    """Each switch size on its own load: the resistance change times the capacitance it charges."""
    data = load(folder / "switch_alone.txt", ALONE_COLUMNS)
    results = {}
    for name in ALONE_SWITCHES:
        table = {key: data[key] for key in ("time", "source_voltage", "sample_voltage")}
        table["switch_in"] = data[f"{name}_in"]
        table["switch_out"] = data[f"{name}_out"]
        try:
            results[name] = resistance(table), load_capacitance(table)
        except ValueError as error:
            raise ValueError(f"{name} switch: {error}") from None
    for name, (ron, capacitance) in results.items():
        change = ron.max() - ron.min()
        print(f"{name}_ron_max_ohm = {ron.max():.2f}")
        print(f"{name}_ron_change_ohm = {change:.2f}")
        print(f"{name}_load_pf = {capacitance * 1e12:.4f}")
        print(f"{name}_ron_load_ps = {change * capacitance * 1e12:.2f}")


if __name__ == "__main__":
    if sys.argv[1:] == ["alone"]:
        run("stoke.switch", {"alone": alone})
    else:
        run("stoke.switch", report)
