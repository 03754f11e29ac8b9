import shutil
from pathlib import Path

import numpy as np
import pytest

from stoke import frontend
from stoke.frontend import conversion_range, held_values

CASES = Path(__file__).resolve().parent / "cases"


def test_ideal_range():
    # input gain 0.98, and each code moves the differential top plate by 0.98 * 2 V / 1024
    gain, step = 0.98, 0.5
    code = gain * 2.0 / 1024
    half = conversion_range(gain * step, gain * step + 511 * code, -gain * step, -gain * step - 512 * code, step)
    assert half == pytest.approx(1.0 * 1023 / 1023, rel=1e-9)


def test_larger_span_gives_larger_range():
    base = conversion_range(0.5, 1.5, -0.5, -1.5, 0.5)
    assert conversion_range(0.5, 1.6, -0.5, -1.6, 0.5) > base
    assert conversion_range(0.25, 1.25, -0.25, -1.25, 0.5) == pytest.approx(2 * base)


def test_swapped_signs_fail():
    with pytest.raises(ValueError, match="input gain"):
        conversion_range(-0.5, 0.5, 0.5, -0.5, 0.5)
    with pytest.raises(ValueError, match="span"):
        conversion_range(0.5, -0.5, -0.5, 0.5, 0.5)


def test_held_values_after_each_sample():
    time = np.linspace(0, 3e-6, 30001)
    sample = np.where((time % 1e-6) < 0.375e-6, 1.8, 0.0)
    positive = 0.9 + 0.1 * np.floor(time / 1e-6)
    negative = np.full_like(time, 0.9)
    instants, held = held_values(time, sample, positive, negative, 1.8, 400e-9)
    assert instants == pytest.approx([0.375e-6, 1.375e-6, 2.375e-6], abs=1e-9)
    assert held == pytest.approx([0.0, 0.1, 0.2])


LSB = frontend.LSB
PERIOD = 1e-6
START = 562.5e-9
TRACK = 375e-9


def crosstalk_table(path, held, kick=0.05):
    """A wrdata table of the crosstalk bench: each conversion tracks for 375 ns and then holds its
    value, and 31 ns after every sampling instant the comparator kicks both plates apart."""
    time = np.arange(0, START + (len(held) - 1) * PERIOD + TRACK + 50e-9, 0.5e-9)
    sample = np.zeros_like(time)
    difference = np.zeros_like(time)
    for index, value in enumerate(held):
        start = START + index * PERIOD
        sample[(time >= start) & (time < start + TRACK)] = 1.8
        difference[time >= start + TRACK] = value
        difference[time >= start + TRACK + 31e-9] = value + kick
    positive, negative = 0.9 + difference / 2, 0.9 - difference / 2
    columns = np.column_stack([time, sample, time, positive, time, negative])
    np.savetxt(path, columns)


def run_crosstalk(folder, held, capsys):
    crosstalk_table(folder / "crosstalk.txt", held)
    (folder / "run.log").write_text("pattern crosstalk 0.98\n")
    frontend.report_crosstalk(folder, 1.8)
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def sequence(reference, after_plus, after_minus, level=0.95):
    return [0.0, 0.0, reference, level, after_plus, -level, after_minus]


def test_crosstalk_of_known_departures(tmp_path, capsys):
    reference = 0.4e-3
    figures = run_crosstalk(tmp_path, sequence(reference, reference + 0.1 * LSB, reference - 0.3 * LSB), capsys)
    assert float(figures["after_plus_lsb"]) == pytest.approx(0.1, abs=2e-3)
    assert float(figures["after_minus_lsb"]) == pytest.approx(-0.3, abs=2e-3)
    assert float(figures["crosstalk_lsb"]) == pytest.approx(0.3, abs=2e-3)
    assert float(figures["reference_mv"]) == pytest.approx(0.4, abs=1e-3)


def test_crosstalk_takes_the_worse_neighbour_in_either_order():
    first = frontend.crosstalk(sequence(0.0, 0.2 * LSB, -0.05 * LSB), 0.98)
    second = frontend.crosstalk(sequence(0.0, -0.05 * LSB, 0.2 * LSB), 0.98)
    assert first[0] == pytest.approx(0.2 * LSB)
    assert second[0] == pytest.approx(0.2 * LSB)
    assert first[1:3] == pytest.approx((0.2 * LSB, -0.05 * LSB))


def test_crosstalk_reads_before_the_first_decision(tmp_path, capsys):
    # the kick 31 ns after the sampling instant differs between the conversions only if read late
    figures = run_crosstalk(tmp_path, sequence(0.0, 0.0, 0.0), capsys)
    assert float(figures["crosstalk_lsb"]) == pytest.approx(0.0, abs=1e-3)


def test_crosstalk_with_swapped_neighbours_fails():
    with pytest.raises(ValueError, match="plus neighbour"):
        frontend.crosstalk([0.0, 0.0, 0.0, -0.95, 0.0, 0.95, 0.0], 0.98)
    with pytest.raises(ValueError, match="reference conversion"):
        frontend.crosstalk([0.0, 0.0, 0.95, 0.95, 0.0, -0.95, 0.0], 0.98)


def test_crosstalk_with_a_conversion_missing_fails(tmp_path, capsys):
    with pytest.raises(ValueError, match="7 conversions expected, found 6"):
        run_crosstalk(tmp_path, sequence(0.0, 0.0, 0.0)[:6], capsys)


def test_crosstalk_with_a_garbled_or_missing_table_fails(tmp_path):
    (tmp_path / "run.log").write_text("pattern crosstalk 0.98\n")
    with pytest.raises(ValueError, match="no such file"):
        frontend.report_crosstalk(tmp_path, 1.8)
    shutil.copy(CASES / "crosstalk_garbled.txt", tmp_path / "crosstalk.txt")
    with pytest.raises(ValueError, match="not a numeric table"):
        frontend.report_crosstalk(tmp_path, 1.8)


def test_crosstalk_needs_its_own_pattern(tmp_path, capsys):
    crosstalk_table(tmp_path / "crosstalk.txt", sequence(0.0, 0.0, 0.0))
    (tmp_path / "run.log").write_text("pattern sine 484.375e3\n")
    with pytest.raises(ValueError, match="not a crosstalk sequence"):
        frontend.report_crosstalk(tmp_path, 1.8)
