import re
from pathlib import Path

import numpy as np
import pytest

from stoke import blocks, model

LSB = 2.0 / 1024
SUPPLY = 1.8


@pytest.mark.parametrize("codes, gap", [([60, 60, 61, 61], 0.05), ([60, 61, 61, 61], 0.15), ([60, 60, 60, 61], 0.15)])
def test_gap_is_bounded_by_the_levels_around_the_change(codes, gap):
    found, notes = blocks.gap_reading(codes, 60, 61)
    assert found == pytest.approx(gap)
    assert notes == []


@pytest.mark.parametrize("codes, side", [([60, 60, 60, 60], "above"), ([61, 61, 61, 61], "below"),
                                         ([59, 59, 60, 60], "above"), ([61, 62, 62, 62], "below")])
def test_change_outside_the_levels_reads_past_the_limit(codes, side):
    found, notes = blocks.gap_reading(codes, 60, 61)
    assert found == blocks.GAP_OUTSIDE > 0.15
    assert len(notes) == 1 and f"changes {side} them" in notes[0]


def test_codes_out_of_order_are_bounded_and_noted():
    found, notes = blocks.gap_reading([60, 61, 60, 61], 60, 61)
    assert found == pytest.approx(0.15)
    assert "not monotonic" in notes[0]
    found, notes = blocks.gap_reading([60, 61, 60, 60], 60, 61)
    assert found == pytest.approx(0.15)
    found, notes = blocks.gap_reading([61, 60, 61, 61], 60, 61)
    assert found == pytest.approx(0.15) and "not monotonic" in notes[0]


def test_missing_or_garbled_codes_fail():
    with pytest.raises(ValueError, match="4 codes expected"):
        blocks.gap_reading([60, 61, 61], 60, 61)
    with pytest.raises(ValueError, match="far from"):
        blocks.gap_reading([60, 61, 361, 61], 60, 61)
    with pytest.raises(ValueError, match="must rise"):
        blocks.gap_reading([60, 60, 61, 61], 61, 60)
    with pytest.raises(ValueError):
        blocks.gap_reading([60, "6l", 61, 61], 60, 61)


def codes_table(path, codes, period=1e-6, start=0.4375e-6):
    """A conversion_codes.txt of a warm-up and `codes`: sample falls at each sampling instant,
    and valid pulses with the code of the conversion before it from the second conversion on."""
    rows = []
    data = [0] * 10
    for index in range(len(codes) + 1):
        instant = start + index * period
        edge = instant + 0.625e-6
        for time, sample, valid in ((instant - 1e-9, SUPPLY, 0), (instant, 0, 0), (edge - 1e-9, 0, 0)):
            rows.append((time, sample, valid, data))
        if index >= 1:
            data = [(codes[index - 1] >> bit) & 1 for bit in reversed(range(10))]
            rows.append((edge, SUPPLY, SUPPLY, data))
            rows.append((edge + 62.5e-9, SUPPLY, 0, data))
        else:
            rows.append((edge, SUPPLY, 0, data))
        rows.append((instant + period - 2e-9, SUPPLY, 0, data))
    lines = []
    for time, sample, valid, bits in rows:
        values = [sample, valid] + [SUPPLY * bit for bit in bits]
        lines.append(" ".join(f"{time:.9e} {value:.4e}" for value in values))
    Path(path).write_text("\n".join(lines) + "\n")


def gap_bench(tmp_path, monkeypatch, transistors):
    """bench_gap on the ideal converter, with a converter of `transistors(level)` codes in place of
    the whole-converter run."""
    monkeypatch.setattr(blocks, "parameters", lambda *args: model.ideal())
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    for name, value in (("SIGNOFF_VREF", "1.0"), ("SIGNOFF_TEMP", "27"), ("SIGNOFF_VCM", "0.9")):
        monkeypatch.setenv(name, value)

    def simulate(deck, folder, extra=None):
        assert Path(deck).name == "adc_dc.sp"
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        source = extra["dc_levels.spice"].splitlines()[0]
        # each level appears as it is set and again as the next one replaces it
        levels = [2 * float(value) for value in re.findall(r"\{vcm\+\(([-0-9.]+)\)\}", source)[0::2]]
        codes_table(folder / "conversion_codes.txt", [transistors(level) for level in levels])
        (folder / "run.log").write_text("pattern dc\n")
        return folder / "run.log"

    monkeypatch.setattr(blocks, "simulate", simulate)


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


def ideal_code(level, shift=0.0):
    return model.code_at(model.ideal(), level - shift * LSB)


@pytest.mark.parametrize("shift, gap", [(0.02, 0.05), (0.1, 0.15), (-0.1, 0.15)])
def test_gap_bench_reads_a_known_shift(tmp_path, monkeypatch, capsys, shift, gap):
    gap_bench(tmp_path, monkeypatch, lambda level: ideal_code(level, shift))
    blocks.bench_gap(tmp_path / "run", SUPPLY)
    figures = printed(capsys)
    # the ideal converter changes code at whole LSBs: -461 LSB below -0.9 V, 230 LSB below 0.45 V
    assert float(figures["transition_minus_90_v"]) == pytest.approx(-461 * LSB, abs=1e-7)
    assert float(figures["transition_plus_45_v"]) == pytest.approx(230 * LSB, abs=1e-7)
    assert (figures["model_below_minus_90"], figures["model_above_plus_45"]) == ("50", "742")
    assert float(figures["gap_lsb"]) == pytest.approx(gap)


def test_gap_bench_takes_the_worse_place_and_notes_a_change_outside(tmp_path, monkeypatch, capsys):
    # 0.3 LSB late near +0.45 V only
    gap_bench(tmp_path, monkeypatch, lambda level: ideal_code(level, 0.3 if level > 0 else 0.0))
    blocks.bench_gap(tmp_path / "run", SUPPLY)
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(figures["gap_minus_90_lsb"]) == pytest.approx(0.05)
    assert float(figures["gap_plus_45_lsb"]) == blocks.GAP_OUTSIDE
    assert float(figures["gap_lsb"]) == blocks.GAP_OUTSIDE
    assert "note: near +0.45 V" in out


def test_gap_bench_fails_on_missing_conversions(tmp_path, monkeypatch):
    gap_bench(tmp_path, monkeypatch, ideal_code)
    simulate = blocks.simulate

    def short(deck, folder, extra=None):
        log = simulate(deck, folder, extra)
        lines = (log.parent / "conversion_codes.txt").read_text().splitlines()
        (log.parent / "conversion_codes.txt").write_text("\n".join(lines[:-12]) + "\n")
        return log

    monkeypatch.setattr(blocks, "simulate", short)
    with pytest.raises(ValueError, match="8 conversions expected"):
        blocks.bench_gap(tmp_path / "run", SUPPLY)


def test_dc_sources_hold_each_level_through_its_conversion():
    text = blocks.dc_sources([-0.9, 0.4])
    positive, negative, stop = text.splitlines()
    assert positive == "vinp srcp 0 pwl(0 {vcm+(-0.450000000)} 2100n {vcm+(-0.450000000)} 2101n {vcm+(0.200000000)})"
    assert negative == "vinn srcn 0 pwl(0 {vcm+(0.450000000)} 2100n {vcm+(0.450000000)} 2101n {vcm+(-0.200000000)})"
    assert stop == ".csparam stop=3.200e-06"
    assert blocks.dc_sources(blocks.DC_LEVELS).splitlines()[-1] == ".csparam stop=6.200e-06"
    with pytest.raises(ValueError, match="one level at least"):
        blocks.dc_sources([])
