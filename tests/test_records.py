import json

import numpy as np
import pytest

from stoke import blocks, model, records


def ramp(hits=64):
    return np.repeat(np.arange(model.CODES), hits)


def test_ideal_ramp_has_no_dnl():
    dnl, inl = records.histogram_linearity(ramp())
    assert np.abs(dnl).max() == pytest.approx(0.0, abs=1e-12)
    assert np.abs(inl).max() == pytest.approx(0.0, abs=1e-12)


def test_missing_code_and_its_wide_neighbour():
    codes = ramp()
    # code 300 never appears; code 301 takes its hits
    codes[codes == 300] = 301
    dnl, inl = records.histogram_linearity(codes)
    mean = 64 * 1022 / 1022
    assert dnl[300 - 1] == pytest.approx(-1.0)
    assert dnl[301 - 1] == pytest.approx(128 / mean - 1)
    assert inl[300 - 1] == pytest.approx(-1.0)
    assert inl[301 - 1] == pytest.approx(0.0, abs=1e-12)


def test_wide_code_below_a_narrow_one_reads_the_other_way():
    codes = ramp()
    moved = np.flatnonzero(codes == 601)[:32]
    codes[moved] = 600
    dnl, _ = records.histogram_linearity(codes)
    assert dnl[600 - 1] == pytest.approx(0.5)
    assert dnl[601 - 1] == pytest.approx(-0.5)


def test_histogram_refuses_short_or_bad_records():
    with pytest.raises(ValueError, match="fewer than"):
        records.histogram_linearity(ramp(hits=20))
    with pytest.raises(ValueError, match="outside"):
        records.histogram_linearity(np.append(ramp(), 1024))


def test_ramp_of_the_ideal_converter():
    codes = records.ramp_codes(model.ideal(), seed=None)
    dnl, _ = records.histogram_linearity(codes)
    assert np.abs(dnl).max() < 0.05


def test_runs_are_found_by_corner_and_draw(tmp_path):
    for name in ("ff_hot_sample_2", "tt_sample_1"):
        (tmp_path / name).mkdir()
        blocks.save(model.ideal(), tmp_path / name / "parameters.json")
    found = records.runs(tmp_path)
    assert [(corner, sample) for corner, sample, _ in found] == [("ff_hot", 2), ("tt", 1)]
    (tmp_path / "tt").mkdir()
    blocks.save(model.ideal(), tmp_path / "tt" / "parameters.json")
    with pytest.raises(ValueError, match="not a run"):
        records.runs(tmp_path)
    with pytest.raises(ValueError, match="no model runs"):
        records.runs(tmp_path / "tt_sample_1" / "nothing")


def test_table_marks_a_miss(tmp_path):
    (tmp_path / "tt_sample_1").mkdir()
    converter = model.ideal()
    unit = converter.p.bits[0]
    # two units short in bit 5 of both arrays: a missing code every 64
    converter.p.bits[5] -= 2 * unit
    converter.n.bits[5] -= 2 * unit
    blocks.save(converter, tmp_path / "tt_sample_1" / "parameters.json")
    out, curves = tmp_path / "records.md", tmp_path / "curves.json"
    records.main([str(tmp_path), "--out", str(out), "--curves", str(curves)])
    row = [line for line in out.read_text().splitlines() if line.startswith("| tt | 1 |")][0]
    assert row.endswith("| missed |")
    assert len(json.loads(curves.read_text())[0]["dnl"]) == model.CODES - 2


def test_code_with_no_hits_is_a_miss(tmp_path):
    (tmp_path / "tt_sample_1").mkdir()
    # noise off, one unit out of bit 9 on both arrays: the MSB is light by exactly one LSB, so
    # code 512 gets no hits while every other code and the SNDR stay within their limits
    converter = model.ideal(temperature=0.0)
    unit = converter.p.bits[0]
    converter.p.bits[9] -= unit
    converter.n.bits[9] -= unit
    blocks.save(converter, tmp_path / "tt_sample_1" / "parameters.json")
    out, curves = tmp_path / "records.md", tmp_path / "curves.json"
    records.main([str(tmp_path), "--out", str(out), "--curves", str(curves)])
    result = json.loads(curves.read_text())[0]
    dnl = np.array(result["dnl"])
    assert (np.flatnonzero(dnl == -1.0) + 1).tolist() == [512]
    assert np.abs(np.delete(dnl, 512 - 1)).max() < 0.05
    assert min(result["spectrum"]["sndr_db"], *(sndr for _, sndr in result["by_frequency"])) > records.SNDR_LIMIT
    row = [line for line in out.read_text().splitlines() if line.startswith("| tt | 1 |")][0]
    assert row.endswith("| missed |")


def result_of(dnl, sndr=60.0, lowest=60.0):
    return {"dnl": dnl, "spectrum": {"sndr_db": sndr}, "by_frequency": [(1e4, 61.0), (4.9e5, lowest)]}


@pytest.mark.parametrize("dnl, sndr, lowest, expected", [
    ([0.0, 0.3, -0.3], 60.0, 60.0, True),
    ([0.0, -1.0, 0.3], 60.0, 60.0, False),
    ([0.3, -0.999, 0.0], 60.0, 60.0, True),
    ([1.0, -0.5, 0.0], 60.0, 60.0, True),
    ([1.01, -0.5, 0.0], 60.0, 60.0, False),
    ([0.0, 0.1, 0.0], 55.9, 60.0, False),
    ([0.0, 0.1, 0.0], 60.0, 55.9, False),
])
def test_verdict(dnl, sndr, lowest, expected):
    assert records.met(result_of(dnl, sndr, lowest)) is expected
