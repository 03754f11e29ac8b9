#!/usr/bin/env python3
"""Type out the array settling testbench, benches/settling.sp."""

import argparse
from pathlib import Path

BITS = 10
PERIOD = 62.5e-9
EDGE = 100e-12
START = 10e-9
STEP = 0.2e-9
TRACK_CYCLES = 6

# Decisions of the bits above the one under test; the bit just above is forced to 1
DECISIONS = {bit: bit % 2 for bit in range(BITS)}

# Cycles per event: a settled start, the previous step one cycle before, then the hold
SETTLE_CYCLES, PREVIOUS_CYCLES, HOLD_CYCLES = 2, 1, 4

# Code converted in the power section, as P and N arrays in turn
POWER_CODE = 0b1001101011
POWER_CONVERSIONS = 3


def p_state(testing, decisions):
    """P array while bit `testing` is under test (9 is the sampling state)."""
    code = 0
    for bit in range(BITS):
        if bit > testing:
            code |= (1 - decisions[bit]) << bit
        elif bit == testing:
            code |= 1 << bit
    return code


def n_state(testing, decisions):
    """N array while bit `testing` is under test (9 is the sampling state)."""
    code = 0
    for bit in range(BITS):
        if bit > testing:
            code |= decisions[bit] << bit
        elif bit < testing:
            code |= 1 << bit
    return code


def events():
    """Steps of one array, as lists of (cycles held, code), for every bit and direction."""
    sequences = []
    for array in (p_state, n_state):
        for bit in range(BITS - 1):
            decisions = dict(DECISIONS)
            decisions[bit + 1] = 1
            states = [array(min(bit + 2, BITS - 1), decisions), array(bit + 1, decisions), array(bit, decisions)]
            sequences.append(list(zip((SETTLE_CYCLES, PREVIOUS_CYCLES, HOLD_CYCLES), states)))
    return sequences


def conversion(array, code):
    """One conversion of `code`: (cycles held, array code, sample) from the rising edge of cycle 0."""
    decisions = {bit: (code >> bit) & 1 for bit in range(BITS)}
    steps = [(TRACK_CYCLES, array(BITS - 1, decisions), 1), (1, array(BITS - 1, decisions), 0)]
    for testing in reversed(range(BITS - 1)):
        steps.append((1, array(testing, decisions), 0))
    return steps


def schedule():
    """Return [(time, code, sample)] changes and the stop time."""
    time = START
    changes = [(0.0, p_state(BITS - 1, DECISIONS), 0), (time, p_state(BITS - 1, DECISIONS), 1)]
    time += TRACK_CYCLES * PERIOD
    changes.append((time, p_state(BITS - 1, DECISIONS), 0))
    time += PERIOD
    for sequence in events():
        for cycles, code in sequence:
            changes.append((time, code, 0))
            time += cycles * PERIOD
    for array in (p_state, n_state):
        for _ in range(POWER_CONVERSIONS):
            for cycles, code, sample in conversion(array, POWER_CODE):
                changes.append((time, code, sample))
                time += cycles * PERIOD
    changes.append((time, conversion(p_state, POWER_CODE)[0][1], 1))
    time += PERIOD
    return changes, time


def pwl(points, per_line=6):
    pairs = [f"{t * 1e9:.4f}n {v}" for t, v in points]
    rows = [" ".join(pairs[i:i + per_line]) for i in range(0, len(pairs), per_line)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def wrap(words, width=96):
    """Join words into deck lines no wider than `width`, continued with a plus."""
    lines, line = [], ""
    for word in " ".join(words).split():
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+ " + word
        else:
            line = f"{line} {word}" if line else word
    return lines + [line]


def waveform(changes, level):
    points = [(0.0, level(changes[0]))]
    for before, after in zip(changes, changes[1:]):
        if level(after) != level(before):
            points += [(after[0], level(before)), (after[0] + EDGE, level(after))]
    return points


def deck():
    changes, stop = schedule()
    high = "{vdd}"
    sources = " ".join(f"d{bit}_source" for bit in reversed(range(BITS)))
    probes = "xarray.isolate xrange_high.gate xrange_high.sample_b"
    lines = [
        "cdac settling of every bit transition",
        ".include ../circuits/sample_switch.sp",
        ".include ../circuits/sample_switch_range.sp",
        ".include ../circuits/cdac.sp",
        ".include ../circuits/preamp.sp",
        ".include ../circuits/latch.sp",
        ".include ../circuits/sr_latch.sp",
        ".include ../circuits/comparator.sp",
        "",
        "* typed out by benches/gen_settling.py",
        "",
        "* After one sampling phase at vcm, each step of bit k against bit k+1 starts from the state",
        "* one cycle earlier, as in a conversion, and is held four cycles. The P array steps (bit k",
        "* rising) come first, then the N array steps. For the power, each array then converts one",
        f"* code {POWER_CONVERSIONS} times at 1 MS/s.",
        "",
        "* supplies, with the array on its own vdda source for its power",
        "vdda vdda 0 {vdd}",
        "varray vdda_array 0 {vdd}",
        "vddd vddd 0 {vdd}",
        "vref vref 0 {vref}",
        "vss vss 0 0",
        "",
        "* common mode through 1 kOhm to the main and range switches",
        "vcm cm_source 0 {vcm}",
        "rcm cm_source cm 1k",
        "",
        "* sample and code from kit buffers, 100 ps source edges",
        "vsample sample_source 0 " + pwl(
            [(t, high if s else 0) for t, s in waveform(changes, lambda change: change[2])]),
        "xbs sample_source vss vss vddd vddd sample sky130_fd_sc_hd__buf_2",
    ]
    for bit in reversed(range(BITS)):
        points = waveform(changes, lambda change, bit=bit: (change[1] >> bit) & 1)
        lines.append(f"vd{bit} d{bit}_source 0 " + pwl([(t, high if s else 0) for t, s in points]))
        lines.append(f"xb{bit} d{bit}_source vss vss vddd vddd d{bit} sky130_fd_sc_hd__buf_2")
    lines += [
        "",
        "* front end as at the top level",
        "xmain cm top sample vdda vss sample_switch",
        "xrange_high cm rngh sample vdda vss sample_switch_range",
        "xrange_low cm rngl sample vdda vss sample_switch_range",
        "xarray top rngh rngl d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 sample vref vdda_array vss cdac",
        "",
        "* comparator held in reset, the other input at vcm",
        "xcomparator top vcm_other vss q qb vdda vss comparator",
        "vother vcm_other 0 {vcm}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *wrap(["save top sample_source", sources, "vref#branch varray#branch", probes]),
        f"tran {STEP * 1e9:g}n {stop * 1e9:.4f}n",
        "let vref_charge = integ(-i(vref))",
        "let array_charge = integ(-i(varray))",
        *wrap(["linearize top sample_source", sources, "vref_charge array_charge", probes]),
        "let threshold = 0.5 * vecmax(v(sample_source))",
        *wrap(["let code ="] + [
            ("+ " if bit < BITS - 1 else "") + f"{1 << bit} * (v(d{bit}_source) gt threshold)"
            for bit in reversed(range(BITS))]),
        "let sampling = v(sample_source) gt threshold",
        "let isolate = v(xarray.isolate)",
        "let range_gate = v(xrange_high.gate)",
        "let range_sample_b = v(xrange_high.sample_b)",
        *wrap(["wrdata settling.txt top code sampling vref_charge array_charge",
               "isolate range_gate range_sample_b"]),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--output", type=Path, default=Path(__file__).with_name("settling.sp"))
    args = parser.parse_args(argv)
    args.output.write_text(deck())


if __name__ == "__main__":
    main()
