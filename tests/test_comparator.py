import numpy as np
import pytest

from stoke.comparator import (decision_delays, hold_droop, integrated_noise, integration_window, preamp_gain,
                              read_threshold, read_trials, trip_point, worst_delay)

SUPPLY = 1.8


def square(time, starts, width, edge=10e-12):
    """Unit-height pulses from each start, with short linear edges."""
    signal = np.zeros_like(time)
    for start in starts:
        signal = np.maximum(signal, np.clip((time - start) / edge, 0, 1) * np.clip((start + width - time) / edge, 0, 1))
    return signal


def test_delays_of_known_decisions():
    time = np.linspace(0, 200e-9, 200001)
    clock = SUPPLY * square(time, [10e-9, 60e-9, 110e-9], 20e-9)
    # priming ends low; then up 1 ns after the second edge, down 2 ns after the third
    output = SUPPLY * square(time, [61e-9], 51e-9)
    rising, falling = decision_delays(time, clock, output, SUPPLY, [None, 1, 0])
    assert rising == pytest.approx([1e-9], abs=20e-12)
    assert falling == pytest.approx([2e-9], abs=20e-12)


def test_wrong_decision_counts_the_whole_phase():
    time = np.linspace(0, 100e-9, 100001)
    clock = SUPPLY * square(time, [10e-9, 60e-9], 20e-9)
    output = np.zeros_like(time)
    rising, falling = decision_delays(time, clock, output, SUPPLY, [None, 1])
    assert rising == pytest.approx([20e-9], rel=1e-3)


def test_worst_delay_in_both_orders():
    assert worst_delay([1e-9], [2e-9]) == 2e-9
    assert worst_delay([2e-9], [1e-9]) == 2e-9
    with pytest.raises(ValueError):
        worst_delay([], [1e-9])


def test_hold_droop_sees_a_dip_in_reset():
    time = np.linspace(0, 100e-9, 10001)
    clock = SUPPLY * square(time, [0, 50e-9], 25e-9)
    output = np.full_like(time, SUPPLY)
    output[(time > 30e-9) & (time < 31e-9)] -= 0.3
    assert hold_droop(time, clock, output, SUPPLY) == pytest.approx(0.3)
    # a dip while evaluating is not a hold fault
    output = np.full_like(time, SUPPLY)
    output[(time > 10e-9) & (time < 11e-9)] -= 0.3
    assert hold_droop(time, clock, output, SUPPLY) == pytest.approx(0.0)


def test_white_noise_over_a_window():
    frequency = np.logspace(3, 12, 4000)
    density = np.full_like(frequency, 10e-9)
    window = 1e-9
    assert integrated_noise(frequency, density, window) == pytest.approx(np.sqrt(1e-16 / (2 * window)), rel=0.01)
    assert integrated_noise(frequency, density, 2 * window) == pytest.approx(np.sqrt(1e-16 / (4 * window)), rel=0.01)
    with pytest.raises(ValueError):
        integrated_noise(frequency[::-1], density, window)


def falling_nodes(time, start, slope, kick=0.05):
    """Integration nodes kicked up at the clock edge, then falling at a fixed slope from 0.4 ns later."""
    common = SUPPLY + kick * np.clip((time - start) / 0.1e-9, 0, 1) * np.clip((start + 0.4e-9 - time) / 0.1e-9, 0, 1)
    return common - slope * np.clip(time - start - 0.4e-9, 0, None)


def test_integration_window_from_the_fall_of_the_nodes():
    time = np.linspace(0, 20e-9, 200001)
    clock = SUPPLY * square(time, [5e-9], 10e-9)
    common = falling_nodes(time, 5e-9, 1e9)
    # 0.6 V at 1 V/ns is 0.6 ns, reached 1.0 ns after the edge; the kick before the fall adds nothing
    window, handover = integration_window(time, clock, common, SUPPLY, 0.6)
    assert window == pytest.approx(0.6e-9, rel=0.01)
    assert handover == pytest.approx(6.0e-9, abs=5e-12)
    # half the slope doubles the window
    window, _ = integration_window(time, clock, falling_nodes(time, 5e-9, 0.5e9), SUPPLY, 0.6)
    assert window == pytest.approx(1.2e-9, rel=0.01)


def test_integration_window_needs_a_fall_and_a_sensible_threshold():
    time = np.linspace(0, 20e-9, 20001)
    clock = SUPPLY * square(time, [5e-9], 10e-9)
    with pytest.raises(ValueError):
        integration_window(time, clock, np.full_like(time, SUPPLY), SUPPLY, 0.6)
    with pytest.raises(ValueError):
        integration_window(time, clock, falling_nodes(time, 5e-9, 1e9), SUPPLY, -0.6)
    with pytest.raises(ValueError):
        integration_window(time, np.zeros_like(time), falling_nodes(time, 5e-9, 1e9), SUPPLY, 0.6)


def test_preamp_gain_of_either_sign():
    time = np.linspace(0, 10e-9, 1001)
    difference = np.full_like(time, 1e-3)
    growing = 12e-3 * time / 10e-9
    assert preamp_gain(time, SUPPLY - growing, np.full_like(time, SUPPLY), difference, 5e-9) == pytest.approx(6.0)
    assert preamp_gain(time, np.full_like(time, SUPPLY), SUPPLY - growing, difference, 5e-9) == pytest.approx(6.0)
    with pytest.raises(ValueError):
        preamp_gain(time, time, time, np.zeros_like(time), 5e-9)


def test_threshold_from_the_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: noise\nnoise pulldown_vth 0.671161\n")
    assert read_threshold(log) == pytest.approx(0.671161)
    log.write_text("noise pulldown_vth abc\n")
    with pytest.raises(ValueError):
        read_threshold(log)
    log.write_text("noise pulldown\n")
    with pytest.raises(ValueError):
        read_threshold(log)
    with pytest.raises(ValueError):
        read_threshold(tmp_path / "missing.log")


def test_trip_point_from_bisection(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("offset trial -0.04 -1.8\noffset trial 0.04 1.8\noffset trial 0 1.8\n"
                   "offset trial -0.02 -1.8\noffset trial -0.01 1.8\nlevel = 1.8\n")
    assert trip_point(read_trials(log)) == pytest.approx(-0.015)
    log.write_text("offset trial -0.04 1.8\noffset trial 0.04 -1.8\noffset trial 0 1.8\n")
    with pytest.raises(ValueError, match="no transition"):
        trip_point(read_trials(log))
    log.write_text("offset trial -0.04 -1.8\noffset trial 0.04 1.8\noffset trial 0.01 -1.8\noffset trial 0.005 1.8\n"
                   "offset trial 0.02 -1.8\n")
    with pytest.raises(ValueError, match="not monotonic"):
        trip_point(read_trials(log))


def test_trials_garbled_or_missing(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read_trials(tmp_path / "absent.log")
    (tmp_path / "run.log").write_text("offset trial -0.04 x\noffset trial 0.04 1.8\noffset trial 0 1.8\n")
    with pytest.raises(ValueError, match="not two numbers"):
        read_trials(tmp_path / "run.log")
    (tmp_path / "run.log").write_text("offset trial -0.04 -1.8\n")
    with pytest.raises(ValueError, match="too few"):
        read_trials(tmp_path / "run.log")
