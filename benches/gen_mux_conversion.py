#!/usr/bin/env python3
"""Type out the multiplexed conversion decks, benches/mux_conversion.sp and benches/mux_records.sp."""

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
        "title": "multiplexed converter: a warm-up and three conversions of neighbouring channels, beside the core alone",
        "channels": [(0, 0.95), (1, -0.95), (2, 0.0)],
    },
    "mux_records": {
        "title": "multiplexed converter: a warm-up and eight conversions of a sparse mask, beside the core alone",
        "channels": [(0, 0.95), (3, -0.95), (7, 0.6), (12, -0.6), (18, 0.3), (24, -0.3), (29, 0.05), (31, 0.0)],
    },
}

CELLS = ["sample_switch", "cdac", "preamp", "latch", "sr_latch", "comparator", "sar_adc", "input_mux", "sar_adc_mux"]

HEADER = """\
* supplies of the multiplexed converter; vcm sets the channels' common mode and feeds the zero channel
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vref vref 0 {vref}
vcm cm 0 {vcm}
vss vss 0 0

* the core alone, on supplies of its own so that the power figures are the multiplexed converter's
vdda_ref vdda_ref 0 {vdd}
vddd_ref vddd_ref 0 {vdd}
vref_ref vref_ref 0 {vref}

* 16 MHz clock through 100 Ohm with 250 ps edges, into each converter; reset across the first two edges
vclk clk_src 0 pulse(0 {vdd} 0 250p 250p 31n 62.5n)
rclk clk_src clk 100
rclk_ref clk_src clk_ref 100
vrst rst_src 0 pwl(0 0 100n 0 100.25n {vdd})
rrst rst_src rst_n 100
rrst_ref rst_src rst_n_ref 100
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


def deck(title, channels, guard):
    levels = dict(channels)
    bits = range(9, -1, -1)
    data = [f"data{bit}" for bit in bits]
    channel_bits = [f"channel{bit}" for bit in range(4, -1, -1)]
    reference_data = [f"data_ref{bit}" for bit in bits]
    lines = [title, "* typed out by benches/gen_mux_conversion.py; edit the script, not this deck"]
    lines += [f".include ../circuits/{cell}.sp" for cell in CELLS]
    lines += [".include sar_logic_io.sp", ".include sar_logic_mux_io.sp", "", HEADER.rstrip("\n"), "", guard, ""]

    lines.append("* enabled channels through 1 kOhm per side; the others sit at the common mode")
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
    lines.append("* the enables tied to the logic supply or ground")
    lines += wrap("xtop", pins)
    lines.append("")

    # the core's first two conversions take the first level, so that its second matches the
    # multiplexed converter's first, which is the first to find a channel selected
    lines.append("* the core alone converts the same levels in the same order")
    for side, sign in (("p", 1), ("n", -1)):
        points = [f"0 {{vcm+({half(channels[0][1], sign)})}}"]
        for index, (_, level) in enumerate(channels[1:], start=1):
            change = LEVEL_CHANGE_NS + index * PERIOD_NS
            previous = half(channels[index - 1][1], sign)
            points.append(f"{change}n {{vcm+({previous})}} {change + 1}n {{vcm+({half(level, sign)})}}")
        lines += wrap(f"vin{side}_ref src{side}_ref 0 pwl(" + points[0], points[1:])
        lines[-1] += ")"
        lines.append(f"rin{side}_ref src{side}_ref vin{side}_ref 1k")
    dacp = [f"dacp_ref{bit}" for bit in bits]
    dacn = [f"dacn_ref{bit}" for bit in bits]
    lines += wrap("xref vinp_ref vinn_ref vref_ref clk_ref cmp_en_ref sample_ref",
                  dacp + dacn + ["cmp_ref", "vdda_ref", "vddd_ref", "vss", "sar_adc"])
    lines += wrap("xlogic_ref clk_ref rst_n_ref cmp_ref sample_ref cmp_en_ref",
                  dacp + dacn + reference_data + ["valid_ref", "vddd_ref", "vss", "sar_logic_io"])
    lines.append("")

    saved = ["xtop.sample", "valid", *data, *channel_bits, "valid_ref", *reference_data]
    conversions = len(channels)
    # one conversion with no channel, one whose word comes out one conversion later, and the margin
    # to read it
    stop_ns = (conversions + 1) * PERIOD_NS + 500
    lines += [".control"]
    lines += wrap("save", saved + ["vdda#branch", "vref#branch", "vcm#branch"])
    lines.append(f"tran 1n {stop_ns}n")
    lines.append("* charge from each analog supply over the conversions of channels, between their sampling instants")
    lines.append("meas tran first_sample when v(xtop.sample)=0.8 fall=2")
    lines.append(f"meas tran last_sample when v(xtop.sample)=0.8 fall={conversions + 2}")
    for supply in ("vdda", "vref", "vcm"):
        lines.append(f"meas tran charge_{supply} integ {supply}#branch from=$&first_sample to=$&last_sample")
    lines.append('echo "pattern mux ' + " ".join(f"{level:g}" for _, level in channels) + '"')
    lines.append('echo "channels ' + " ".join(str(channel) for channel, _ in channels) + '"')
    lines += wrap("linearize", saved)
    lines += wrap("wrdata mux_codes.txt", saved)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("name", choices=sorted(DECKS))
    parser.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args()
    here = Path(__file__).resolve().parent
    spec = DECKS[args.name]
    text = deck(spec["title"], spec["channels"], step_guard(here / "conversion.sp"))
    args.output.write_text(text)


if __name__ == "__main__":
    main()
