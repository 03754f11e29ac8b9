"""Command bench of the multiplexed mode: the converter with its mux and channel logic, and the core
alone converting the same levels, with the codes of one against the other."""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from stoke import blocks
from stoke.conversion import BITS, codes_at_valid, log_text, pattern, read_codes, supply_power
from stoke.post import run
from stoke.waveform import read_table

CHANNEL_BITS = 5


def named_channels(log):
    """The channels that a multiplexed deck echoes, in the order it enables them."""
    lines = [line.split()[1:] for line in log_text(log).splitlines() if line.startswith("channels ")]
    if not lines:
        raise ValueError(f"{log}: the bench did not name its channels")
    try:
        return [int(channel) for channel in lines[-1]]
    except ValueError:
        raise ValueError(f"{log}: garbled channel list {' '.join(lines[-1])!r}") from None


def multiplexed_words(folder, supply):
    """(codes, channels) of each word that the multiplexed converter reported, in order."""
    time, (_, valid, *bits) = read_table(folder / "mux_codes.txt", 2 + BITS + CHANNEL_BITS)
    _, codes = codes_at_valid(time, valid, bits[:BITS], supply)
    _, channels = codes_at_valid(time, valid, bits[BITS:], supply)
    return codes, channels


def compare(levels, expected, codes, channels, core_levels, core):
    """Worst code difference from the core for the same levels; every word must carry its channel."""
    if list(core_levels) != list(levels):
        raise ValueError(f"the core converted {core_levels}, not the channels' levels {levels}")
    if len(expected) != len(levels):
        raise ValueError(f"{len(levels)} levels for {len(expected)} channels")
    for name, found in (("multiplexed converter", codes), ("core", core)):
        if len(found) != len(levels):
            raise ValueError(f"{len(levels)} words expected from the {name} after the warm-up, found {len(found)}")
    for index, (got, want) in enumerate(zip(channels, expected)):
        if got != want:
            raise ValueError(f"word {index} is labelled channel {got}, but channel {want} was sampled")
    return float(np.max(np.abs(np.asarray(codes) - np.asarray(core))))


def report(mux_log, core_log, supply):
    kind, *levels = pattern(mux_log)
    if kind != "mux":
        raise ValueError(f"{mux_log}: the deck names a {kind} pattern, not mux")
    core_kind, *core_levels = pattern(core_log)
    if core_kind != "dc":
        raise ValueError(f"{core_log}: the deck names a {core_kind} pattern, not dc")
    expected = named_channels(mux_log)
    codes, channels = multiplexed_words(mux_log.parent, supply)
    _, core = read_codes(core_log.parent, supply)
    error = compare(levels, expected, codes, channels, core_levels, core)

    for index, (channel, code, reference) in enumerate(zip(channels, codes, core)):
        print(f"channel_{index} = {channel}")
        print(f"code_{index} = {code}")
        print(f"core_code_{index} = {reference}")
    print(f"error_lsb = {error:.4f}")
    for name, value in supply_power(mux_log.parent, supply).items():
        print(f"{name}_uw = {value:.4f}")
    for name, value in supply_power(core_log.parent, supply).items():
        print(f"core_{name}_uw = {value:.4f}")


def bench(name):
    """Both decks of a record side by side, one ngspice thread each, then the comparison."""
    def measure(folder, supply):
        decks = [blocks.BENCHES / f"{name}.sp", blocks.BENCHES / f"{name}_core.sp"]
        with ThreadPoolExecutor(max_workers=2) as pool:
            runs = [pool.submit(blocks.simulate, deck, folder / label) for deck, label in zip(decks, ("mux", "core"))]
            mux_log, core_log = [each.result() for each in runs]
        report(mux_log, core_log, supply)
    return measure


if __name__ == "__main__":
    run("stoke.multiplexed", {"conversion": bench("mux_conversion"), "records": bench("mux_records")})
