#!/usr/bin/env python3
"""Type out the multiplexed conversion decks and the core-alone decks that convert the same levels."""

import argparse
from pathlib import Path

CHANNELS = 32
PERIOD_NS = 1000
# the core alone changes its level early in the tracking phase of each conversion after the first
LEVEL_CHANGE_NS = 1100
WIDTH = 100

# (channel, differential level in V) in the order the sequencer takes them
DECKS = {
    "mux_conversion": {
        "title": "multiplexed converter: a warm-up and three conversions of neighbouring channels",
        "channels": [(0, 0.95), (1, -0.95), (2, 0.0)],
    },
    "mux_records": {
        "title": "multiplexed converter: a warm-up and eight conversions of a sparse mask",
        "channels": [(0, 0.95), (3, -0.95), (7, 0.6), (12, -0.6), (18, 0.3), (24, -0.3), (29, 0.05), (31, 0.0)],
    },
}

MUX_CELLS = ["sample_switch", "cdac", "preamp", "latch", "sr_latch", "comparator", "sar_adc", "input_mux",
             "sar_adc_mux"]
CORE_CELLS = MUX_CELLS[:-2]

SUPPLIES = """\
* vddd may sit up to 100 mV off vdda in the logic's interface; here it does not
.param vddd_offset=0

* supplies; vcm sets the common mode of the inputs{zero}
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vdd}}
vref vref 0 {{vref}}
vcm cm 0 {{vcm}}
vss vss 0 0

* 16 MHz clock through 100 Ohm with 250 ps edges; reset across the first two edges
vclk clk_src 0 pulse(0 {{vdd}} 0 250p 250p 31n 62.5n)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 100n 0 100.25n {{vdd}})
rrst rst_src rst_n 100
"""


def wrap(first, words, width=WIDTH):
    """SPICE lines of words, continued with '+'."""
    lines, line = [], first
    for word in words:
        if len(line) + 1 + len(word) > width:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return lines


def step_guard(conversion_deck):
    """The step guard of the core's conversion deck, so that both regenerate on the same steps."""
    text = conversion_deck.read_text()
    start = text.index("* step guard")
    end = text.index("rguard guard 0 1k") + len("rguard guard 0 1k")
    return text[start:end]


def half(level, sign):
    """One side's offset from the common mode; +0.0 keeps a zero level from printing as -0."""
    return f"{sign * level / 2 + 0.0:g}"


def control(saved, conversions, sample, table, pattern):
    """Run, supply charge over the conversions that report a word, and the table for the post script."""
    # one conversion that reports nothing, then each reported conversion, then the margin to read the last
    stop_ns = (conversions + 1) * PERIOD_NS + 500
    lines = [".control", "set num_threads=1"]
    lines += wrap("save", saved + ["vdda#branch", "vref#branch", "vcm#branch"])
    lines.append(f"tran 1n {stop_ns}n")
    lines.append("* charge from each analog supply between the sampling instants of the reported conversions")
    lines.append(f"meas tran first_sample when v({sample})=0.8 fall=2")
    lines.append(f"meas tran last_sample when v({sample})=0.8 fall={conversions + 2}")
    for supply in ("vdda", "vref", "vcm"):
        lines.append(f"meas tran charge_{supply} integ {supply}#branch from=$&first_sample to=$&last_sample")
    lines += pattern
    lines += wrap("linearize", saved)
    lines += wrap(f"wrdata {table}", saved)
    lines += [".endc", ".end"]
    return lines


def mux_deck(title, channels, guard):
    """The multiplexed converter with its channels at their levels and the rest at the common mode."""
    levels = dict(channels)
    data = [f"data{bit}" for bit in range(9, -1, -1)]
    channel_bits = [f"channel{bit}" for bit in range(4, -1, -1)]
    lines = [title, "* typed out by benches/gen_mux_conversion.py; edit the script, not this deck"]
    lines += [f".include ../circuits/{cell}.sp" for cell in MUX_CELLS]
    lines += [".include sar_logic_mux_io.sp", "", SUPPLIES.format(zero=" and feeds the zero channel"), guard, ""]

    lines.append("* enabled channels through 1 kOhm per side")
    for channel, level in channels:
        for side, sign in (("p", 1), ("n", -1)):
            lines.append(f"vch{channel}{side} src{channel}{side} cm {half(level, sign)}")
            lines.append(f"rch{channel}{side} src{channel}{side} ch{channel}{side} 1k")
    lines.append("")

    pins = []
    for channel in range(CHANNELS):
        pins += [f"ch{channel}p", f"ch{channel}n"] if channel in levels else ["cm", "cm"]
    pins += ["vref", "cm", "clk", "rst_n"]
    pins += ["vddd" if channel in levels else "vss" for channel in range(CHANNELS)]
    pins += data + channel_bits + ["valid", "vdda", "vddd", "vss", "sar_adc_mux"]
    lines.append("* other channels at the common mode, enables on the logic supply or ground")
    lines += wrap("xtop", pins)
    lines.append("")

    saved = ["xtop.sample", "valid", *data, *channel_bits]
    pattern = ['echo "pattern mux ' + " ".join(f"{level:g}" for _, level in channels) + '"',
               'echo "channels ' + " ".join(str(channel) for channel, _ in channels) + '"']
    lines += control(saved, len(channels), "xtop.sample", "mux_codes.txt", pattern)
    return "\n".join(lines) + "\n"


def core_deck(title, channels, guard):
    """The core alone converting the same levels in the same order, as the benches of the core do."""
    bits = range(9, -1, -1)
    dacp = [f"dacp{bit}" for bit in bits]
    dacn = [f"dacn{bit}" for bit in bits]
    data = [f"data{bit}" for bit in bits]
    lines = [title, "* typed out by benches/gen_mux_conversion.py; edit the script, not this deck"]
    lines += [f".include ../circuits/{cell}.sp" for cell in CORE_CELLS]
    lines += [".include sar_logic_io.sp", "", SUPPLIES.format(zero=""), guard, ""]

    # The first two conversions take the first level: the multiplexed converter's first conversion
    # finds no channel selected, so its first word is its second conversion, as here.
    lines.append("* inputs through 1 kOhm per side; each level changes early in the tracking phase of its conversion")
    for side, sign in (("p", 1), ("n", -1)):
        points = [f"0 {{vcm+({half(channels[0][1], sign)})}}"]
        for index, (_, level) in enumerate(channels[1:], start=1):
            change = LEVEL_CHANGE_NS + index * PERIOD_NS
            previous = half(channels[index - 1][1], sign)
            points.append(f"{change}n {{vcm+({previous})}} {change + 1}n {{vcm+({half(level, sign)})}}")
        lines += wrap(f"vin{side} src{side} 0 pwl(" + points[0], points[1:])
        lines[-1] += ")"
        lines.append(f"rin{side} src{side} vin{side} 1k")
    lines.append("")
    lines += wrap("xadc vinp vinn vref clk cmp_en sample", dacp + dacn + ["cmp", "vdda", "vddd", "vss", "sar_adc"])
    lines += wrap("xlogic clk rst_n cmp sample cmp_en", dacp + dacn + data + ["valid", "vddd", "vss", "sar_logic_io"])
    lines.append("")

    saved = ["sample", "valid", *data]
    pattern = ['echo "pattern dc ' + " ".join(f"{level:g}" for _, level in channels) + '"']
    lines += control(saved, len(channels), "sample", "conversion_codes.txt", pattern)
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("name", choices=sorted(DECKS))
    parser.add_argument("--core", action="store_true", help="the core alone, for the same levels")
    parser.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args()
    spec = DECKS[args.name]
    guard = step_guard(Path(__file__).resolve().parent / "conversion.sp")
    if args.core:
        text = core_deck(spec["title"].replace("multiplexed converter", "core alone"), spec["channels"], guard)
    else:
        text = mux_deck(spec["title"], spec["channels"], guard)
    args.output.write_text(text)


if __name__ == "__main__":
    main()
