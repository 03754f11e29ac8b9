import os
import subprocess
import sys

import numpy as np
import pytest

from stoke import array, blocks, mismatch, model

CASES = blocks.ROOT / "tests" / "cases"
UNIT = 9.3e-15
# the drawn array's counts: 14 range units each on bits 9 and 8
MAIN = np.array([1, 2, 4, 8, 16, 32, 64, 128, 242, 498])
EXTRA = np.array([0] * 8 + [14, 14])


def nominal(unit=UNIT):
    converter = model.ideal(unit=unit)
    for each in (converter.p, converter.n):
        each.range_units = np.where(EXTRA > 0, EXTRA * unit, 0.0)
    return converter.p, converter.n


def no_errors():
    return [np.zeros(MAIN[bit] + EXTRA[bit]) for bit in range(model.BITS)]


# drawing the units

def test_zero_errors_give_the_nominal_array():
    p, n = nominal()
    p.bits[[3, 9]] += [0.2e-15, 0.5e-15]
    assert mismatch.nominal_unit((p, n), MAIN, EXTRA) == pytest.approx(UNIT)
    again = mismatch.drawn(p, MAIN, EXTRA, UNIT, no_errors())
    assert again.bits == pytest.approx(p.bits, rel=1e-12)
    assert again.range_units == pytest.approx(p.range_units, rel=1e-12)
    assert again.parasitic == p.parasitic


def test_a_planted_unit_error_lands_on_its_bit():
    p, _ = nominal()
    errors = no_errors()
    # the last unit of bit 9 is a range unit
    errors[9][-1] = 0.5
    errors[2][0] = -0.25
    again = mismatch.drawn(p, MAIN, EXTRA, UNIT, errors)
    assert again.bits[9] - p.bits[9] == pytest.approx(0.5 * UNIT)
    assert again.range_units[9] - p.range_units[9] == pytest.approx(0.5 * UNIT)
    assert again.bits[2] - p.bits[2] == pytest.approx(-0.25 * UNIT)
    assert again.range_units[8] == pytest.approx(p.range_units[8])


def test_unit_sigma_sets_the_mid_scale_dnl():
    # both arrays carry 1023 units either side of mid-scale, and the LSB is one unit of each
    p, n = nominal()
    rng = np.random.default_rng(7)
    mid = []
    for _ in range(400):
        drawn_p = mismatch.drawn(p, MAIN, EXTRA, UNIT, mismatch.random_errors(MAIN, EXTRA, mismatch.SIGMA, rng))
        drawn_n = mismatch.drawn(n, MAIN, EXTRA, UNIT, mismatch.random_errors(MAIN, EXTRA, mismatch.SIGMA, rng))
        dnl, _ = array.linearity(drawn_p.bits / drawn_p.total + drawn_n.bits / drawn_n.total)
        mid.append(dnl[511])
    assert np.std(mid) == pytest.approx(np.sqrt(2 * 1023) * mismatch.SIGMA / 2, rel=0.1)


# weights against unit counts

def extracted():
    """Both arrays and the unit counts of the extracted arrays at tt."""
    rows = [line.split() for line in (CASES / "array_weights_tt.txt").read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    header, table = rows[0], {row[0]: row[1:] for row in rows[1:]}
    if header != ["bit", "units", "range_units", "weight_p_ff", "weight_n_ff"]:
        raise ValueError("unexpected header in the weights case")
    main = np.array([int(table[str(bit)][0]) for bit in range(model.BITS)])
    extra = np.array([int(table[str(bit)][1]) for bit in range(model.BITS)])
    found = []
    for column, sampling in ((2, model.SAMPLING_P), (3, model.SAMPLING_N)):
        bits = np.array([float(table[str(bit)][column]) for bit in range(model.BITS)]) * 1e-15
        found.append(model.Array(bits=bits, range_units=bits * extra / (main + extra),
                                 parasitic=float(table["parasitic"][column - 2]) * 1e-15,
                                 time_constants=np.full(model.BITS, 1e-12), sampling=sampling))
    return found, main, extra


def test_extracted_weights_pass():
    (p, n), main, extra = extracted()
    assert mismatch.nominal_unit((p, n), main, extra) == pytest.approx(9.8914e-15, rel=1e-4)
    worst, _, _ = mismatch.monte_carlo(p, n, main, extra, 1.0, 27.0, 0.9, sigma=0.0, draws=1)
    assert worst[0] == pytest.approx(0.18, abs=0.01)


@pytest.mark.parametrize("bit, units", [(4, -1), (6, 1), (3, 1), (1, -1)])
def test_a_unit_lost_or_gained_fails(bit, units):
    # the count comes from the one array cell, so both arrays carry the error
    (p, n), main, extra = extracted()
    unit = mismatch.nominal_unit((p, n), main, extra)
    for each in (p, n):
        each.bits[bit] += units * unit
    with pytest.raises(ValueError, match="do not match"):
        mismatch.nominal_unit((p, n), main, extra)
    with pytest.raises(ValueError, match="do not match"):
        mismatch.monte_carlo(p, n, main, extra, 1.0, 27.0, 0.9, draws=1)


def test_the_limit_holds_either_way():
    # bit 5 at 1.5% over its units passes 2% and fails 1%, in either array
    p, n = nominal()
    for first, second in ((p, n), (n, p)):
        first.bits[5] = 1.015 * UNIT * MAIN[5]
        assert mismatch.nominal_unit((p, n), MAIN, EXTRA) == pytest.approx(UNIT)
        with pytest.raises(ValueError, match=f"{'P' if first is p else 'N'} array: bit 5"):
            mismatch.nominal_unit((p, n), MAIN, EXTRA, limit=0.01)
        first.bits[5] = UNIT * MAIN[5]


# the count and the statistics

def test_zero_sigma_gives_no_count_and_the_nominal_dnl():
    p, n = nominal()
    p.bits[5] += 0.4 * UNIT
    worst, sndr, unit = mismatch.monte_carlo(p, n, MAIN, EXTRA, 1.0, 27.0, 0.9, sigma=0.0, draws=3)
    expected = array.worst(array.linearity(p.bits / p.total + n.bits / n.total)[0])[0]
    assert expected == pytest.approx(0.2, abs=0.01)
    assert worst == pytest.approx([expected] * 3, rel=1e-9)
    assert unit == pytest.approx(UNIT)
    figures = mismatch.summary(worst, sndr)
    assert figures["dnl_1lsb_draws"] == 0
    assert figures["dnl_p99_lsb"] == pytest.approx(expected)


@pytest.mark.parametrize("error, counted", [(2.5, 1), (1.0, 0)])
def test_planted_unit_error_is_counted(error, counted):
    # one unit of the P MSB off by `error` units: half that in LSB at mid-scale
    p, n = nominal()
    errors = no_errors()
    errors[9][0] = error
    worst = mismatch.worst_dnl(mismatch.drawn(p, MAIN, EXTRA, UNIT, errors),
                               mismatch.drawn(n, MAIN, EXTRA, UNIT, no_errors()))
    assert worst == pytest.approx(error / 2, abs=0.01)
    assert mismatch.summary([0.3, worst, 0.5], [60.0] * 3)["dnl_1lsb_draws"] == counted


def test_summary_of_a_small_set_both_ways():
    worst = [0.2, 1.0, 0.5, 1.3, 0.999]
    sndr = [60.0, 58.0, 61.0, 59.0, 62.0]
    for order in (slice(None), slice(None, None, -1)):
        figures = mismatch.summary(worst[order], sndr[order])
        assert figures["dnl_1lsb_draws"] == 2
        # sorted 0.2 0.5 0.999 1.0 1.3: the 99th percentile lies 0.96 of the way from 1.0 to 1.3
        assert figures["dnl_p99_lsb"] == pytest.approx(1.288)
        assert figures["dnl_max_lsb"] == 1.3
        assert figures["sndr_median_db"] == 60.0
        assert figures["sndr_min_db"] == 58.0


@pytest.mark.parametrize("worst, sndr", [([], []), ([0.2, 0.3], [60.0]), ([0.2, np.nan], [60.0, 60.0]),
                                         ([0.2, 0.3], [60.0, np.inf])])
def test_summary_refuses_bad_draws(worst, sndr):
    with pytest.raises(ValueError):
        mismatch.summary(worst, sndr)


def test_ktc_noise_from_the_temperature_in_celsius():
    # 1 aF units: kT/C of both top plates at 27 C outweighs the quantization
    p, n = nominal(unit=1e-18)
    for each in (p, n):
        each.range_units[:] = 0.0
    converter = mismatch.converter(p, n, 1.0, 27.0, 0.9)
    amplitude, lsb = 0.95, 2 * p.bits.sum() / p.total / model.CODES
    noise = []
    for seed in range(4):
        codes = model.sine_record(converter, amplitude, blocks.SINE_CYCLES, blocks.SINE_POINTS, seed=seed)
        noise.append(10 ** (-model.spectrum(codes, blocks.SINE_CYCLES)["snr_db"] / 10))
    expected = amplitude ** 2 / 2 / (2 * model.BOLTZMANN * 300.15 / p.total + lsb ** 2 / 12)
    assert -10 * np.log10(np.mean(noise)) == pytest.approx(10 * np.log10(expected), abs=0.2)


# from the small-signal log

def binary_netlist(folder):
    """The case log's array drawn in whole units: 1 to 128 on bits 0 to 7, 240 and 496 on bits 8
    and 9 with 16 range units each."""
    lines = [".subckt cdac top rngh rngl d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 sample vref vdda vss"]
    counts = [(f"bottom{bit}", 1 << bit) for bit in range(8)] + [("bottom8", 240), ("bottom9", 496),
                                                                  ("rngl", 16), ("rngh", 16)]
    for node, count in counts:
        lines += [f"XC{len(lines)} top {node} sky130_fd_pr__cap_mim_m3_1 W=2 L=2"] * count
    path = folder / "cdac.spice"
    path.write_text("\n".join(lines + [".ends cdac"]) + "\n")
    return path


def test_figures_from_the_array_log_at_zero_sigma(tmp_path):
    found = mismatch.figures(CASES / "model_array_log.txt", binary_netlist(tmp_path), 1.0, 27.0, 0.9,
                             sigma=0.0, draws=2)
    # every bit of the case weighs 10 fF a unit
    assert found["unit_ff"] == pytest.approx(10.0, rel=1e-5)
    assert abs(found["undrawn_coupling_max_ff"]) < 0.1
    assert found["dnl_nominal_lsb"] < 0.01
    assert found["dnl_1lsb_draws"] == 0
    assert found["dnl_p99_lsb"] == pytest.approx(found["dnl_nominal_lsb"], abs=1e-12)
    assert found["draws"] == 2 and found["sigma_pct"] == 0.0


def test_weights_that_the_unit_count_does_not_explain_fail():
    # the case netlist has one unit on each of bits 0 to 7, against binary weights in the log
    with pytest.raises(ValueError, match="do not match"):
        mismatch.figures(CASES / "model_array_log.txt", CASES / "model_cdac.spice", 1.0, 27.0, 0.9, draws=2)


def test_garbled_or_missing_log_fails(tmp_path):
    lines = (CASES / "model_array_log.txt").read_text().splitlines()
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(line.replace("0.0009", "0.0o09") for line in lines))
    with pytest.raises(ValueError, match="garbled"):
        mismatch.figures(garbled, CASES / "model_cdac.spice", 1.0, 27.0, 0.9, draws=2)
    short = tmp_path / "short.txt"
    short.write_text("\n".join(line for line in lines if "vdacp9 " not in line))
    with pytest.raises(ValueError, match="missing"):
        mismatch.figures(short, CASES / "model_cdac.spice", 1.0, 27.0, 0.9, draws=2)
    with pytest.raises(ValueError):
        mismatch.figures(tmp_path / "absent.txt", CASES / "model_cdac.spice", 1.0, 27.0, 0.9, draws=2)


def test_netlist_without_the_array_fails():
    with pytest.raises(ValueError, match="no subcircuit"):
        mismatch.figures(CASES / "model_array_log.txt", CASES / "model_array_log.txt", 1.0, 27.0, 0.9, draws=2)


def test_bench_exits_non_zero_without_its_simulation(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8", SIGNOFF_VREF="1.0", SIGNOFF_TEMP="27",
                       SIGNOFF_VCM="0.9")
    done = subprocess.run([sys.executable, "-m", "stoke.mismatch"], cwd=blocks.ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER is not set" in done.stderr
    assert "dnl_1lsb_draws" not in done.stdout
