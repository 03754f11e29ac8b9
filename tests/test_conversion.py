import numpy as np
import pytest

from stoke.conversion import (analog_power, codes_at_valid, conversion_instants, fit_line, fit_sine, logged_values,
                              pattern)

SUPPLY = 1.8


def test_codes_read_msb_first():
    time = np.linspace(0, 200e-9, 2001)
    valid = np.where((time > 50e-9) & (time < 110e-9), SUPPLY, 0.0)
    bits = [np.full_like(time, SUPPLY if bit else 0.0) for bit in (1, 0, 0, 0, 0, 0, 0, 0, 1, 1)]
    edges, codes = codes_at_valid(time, valid, bits, SUPPLY)
    assert list(codes) == [512 + 3]
    assert edges[0] == pytest.approx(50e-9, abs=0.2e-9)


def test_code_between_levels_fails():
    time = np.linspace(0, 200e-9, 2001)
    valid = np.where(time > 50e-9, SUPPLY, 0.0)
    bits = [np.full_like(time, SUPPLY / 2)] + [np.zeros_like(time)] * 9
    with pytest.raises(ValueError, match="between levels"):
        codes_at_valid(time, valid, bits, SUPPLY)


def test_each_output_takes_the_sample_before_it():
    samples = np.array([1e-6, 2e-6, 3e-6])
    assert list(conversion_instants(np.array([1.6e-6, 2.6e-6]), samples)) == [1e-6, 2e-6]
    with pytest.raises(ValueError):
        conversion_instants(np.array([0.5e-6]), samples)


def test_sine_fit_finds_one_wrong_code():
    times = np.arange(8) * 1e-6 + 0.4375e-6
    codes = np.round(512 + 460 * np.sin(2 * np.pi * 125e3 * times + 0.3))
    _, residual = fit_sine(times, codes, 125e3)
    assert np.max(np.abs(residual)) <= 1.0
    codes[3] += 6
    _, residual = fit_sine(times, codes, 125e3)
    assert np.argmax(np.abs(residual)) == 3
    assert 3 < np.max(np.abs(residual)) < 6


def test_line_fit_removes_gain_and_offset():
    inputs = np.array([-0.9, -0.45, 0, 0.45, 0.9])
    codes = 20 + 0.97 * (inputs + 1) * 512
    _, residual = fit_line(inputs, codes)
    assert np.max(np.abs(residual)) == pytest.approx(0, abs=1e-9)
    codes[2] += 2
    _, residual = fit_line(inputs, codes)
    assert residual[2] == pytest.approx(1.6)
    with pytest.raises(ValueError):
        fit_line(inputs[:2], codes[:2])


def test_power_sign_and_scale():
    # 1 nC delivered by a 1.8 V source over 10 us is 180 uW
    assert analog_power({"a": -1e-9}, {"a": 1.8}, 10e-6) == pytest.approx(180e-6)
    assert analog_power({"a": -1e-9, "b": -2e-9}, {"a": 1.8, "b": 1.0}, 10e-6) == pytest.approx(380e-6)
    with pytest.raises(ValueError):
        analog_power({"a": -1e-9}, {"a": 1.8}, 0)


def test_logged_values_and_pattern(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("charge_vdda = -1.5e-10\npattern sine 125e3\n")
    assert logged_values(log, ["charge_vdda"]) == {"charge_vdda": -1.5e-10}
    assert pattern(log) == ["sine", "125e3"]
    with pytest.raises(ValueError, match="not in the log"):
        logged_values(log, ["charge_vref"])
    log.write_text("charge_vdda = failed\n")
    with pytest.raises(ValueError, match="not a number"):
        logged_values(log, ["charge_vdda"])
    with pytest.raises(ValueError, match="did not name"):
        pattern(log)
    with pytest.raises(ValueError, match="no such file"):
        logged_values(tmp_path / "absent.log", ["x"])


def test_missing_log_fails_clearly(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        pattern(tmp_path / "absent.log")

