import copy

import numpy as np
import pytest

from stoke import model

POINTS, CYCLES = 4096, 2039
IDEAL_DB = 6.02 * model.BITS + 1.76
LSB = 2.0 / model.CODES


def sndr(converter, seed=None, amplitude=1.0):
    return model.spectrum(model.sine_record(converter, amplitude, CYCLES, POINTS, seed=seed), CYCLES)["sndr_db"]


def test_ideal_converter_reaches_the_quantization_limit():
    assert sndr(model.ideal()) == pytest.approx(IDEAL_DB, abs=0.1)


def test_ideal_codes_follow_the_input():
    converter = model.ideal()
    inputs = np.array([-1.1, -0.999, -0.5 + 0.3 * LSB, 0.25 * LSB, 0.7 * LSB, 0.5 + 0.6 * LSB, 0.9991, 1.1])
    codes = converter.convert(0.9 + inputs / 2, 0.9 - inputs / 2)
    assert codes.tolist() == [0, 0, 256, 512, 512, 768, 1023, 1023]


@pytest.mark.parametrize("noise_lsb", [0.25, 0.5])
def test_comparator_noise_costs_what_its_power_says(noise_lsb):
    converter = model.ideal()
    converter.comparator.noise = noise_lsb * LSB
    expected = IDEAL_DB - 10 * np.log10(1 + 12 * noise_lsb ** 2)
    assert sndr(converter, seed=3) == pytest.approx(expected, abs=0.4)


def ktc_snr(converter, amplitude, seeds=4):
    """SNR (dB) from the noise power averaged over a few seeded records."""
    noise = []
    for seed in range(seeds):
        codes = model.sine_record(converter, amplitude, CYCLES, POINTS, seed=seed)
        noise.append(10 ** (-model.spectrum(codes, CYCLES)["snr_db"] / 10))
    return -10 * np.log10(np.mean(noise))


@pytest.mark.parametrize("unit, kelvin", [(1e-18, 300.15), (4e-18, 350.0)])
def test_ktc_noise_of_a_small_array(unit, kelvin):
    # a few aF a unit: kT/C of both top plates outweighs the quantization
    converter = model.ideal(unit=unit, temperature=kelvin)
    total = converter.p.total
    lsb = 2 * converter.vref * converter.p.bits.sum() / total / model.CODES
    amplitude = 0.95
    expected = 10 * np.log10(amplitude ** 2 / 2 / (2 * model.BOLTZMANN * kelvin / total + lsb ** 2 / 12))
    assert ktc_snr(converter, amplitude) == pytest.approx(expected, abs=0.2)


def test_doubled_noise_moves_the_result_by_the_right_amount():
    # below about half an LSB the comparator's noise acts as input noise
    converter = model.ideal()
    converter.comparator.noise = 0.25 * LSB
    once = sndr(converter, seed=5)
    converter.comparator.noise = 0.5 * LSB
    twice = sndr(converter, seed=5)
    assert once - twice == pytest.approx(10 * np.log10((1 + 3) / (1 + 0.75)), abs=0.4)


def test_one_unit_missing_from_a_bit_of_both_arrays():
    converter = model.ideal()
    unit = converter.p.bits[0]
    converter.p.bits[5] -= unit
    converter.n.bits[5] -= unit
    # a square wave of half an LSB either way rides on the quantization noise
    assert sndr(converter) == pytest.approx(IDEAL_DB - 10 * np.log10(1 + 3), abs=0.3)


def test_swapped_bit_weights_move_the_codes():
    converter = model.ideal()
    for array in (converter.p, converter.n):
        array.bits[[4, 5]] = array.bits[[5, 4]]
    # Bit 5 now weighs 16 LSB and bit 4 weighs 32 LSB. Above mid-scale the thresholds run
    # 0, 256, 128, 64, then 48 for bit 5 and 16 or 64 for bit 4.
    inputs = np.array([16.5, 47.5, 48.5, 64.5]) * LSB
    codes = converter.convert(0.9 + inputs / 2, 0.9 - inputs / 2)
    assert codes.tolist() == [512 + 16, 512 + 31, 512 + 48, 512 + 64]
    assert sndr(converter) < 45


def test_offset_shifts_the_codes_down():
    converter = model.ideal()
    converter.comparator.offset = 3 * LSB
    inputs = np.array([-0.3, 0.1 + 0.5 * LSB, 0.6])
    shifted = converter.convert(0.9 + inputs / 2, 0.9 - inputs / 2)
    plain = model.ideal().convert(0.9 + inputs / 2, 0.9 - inputs / 2)
    assert (plain - shifted).tolist() == [3, 3, 3]


def test_parasitic_shrinks_every_weight_alike():
    converter = model.ideal()
    for array in (converter.p, converter.n):
        array.parasitic += array.total
    # the arrays now span half the input, so half scale reads as full scale
    codes = converter.convert(0.9 + np.array([0.25, -0.25]), 0.9 - np.array([0.25, -0.25]))
    assert codes.tolist() == [1023, 0]


def test_range_units_extend_the_range_by_their_share():
    converter = model.ideal()
    unit = converter.p.bits[0]
    for array in (converter.p, converter.n):
        array.range_units[[9, 8]] = 16 * unit
    # the input reaches the top plates with a gain of 1 - 32/1024, and the offsets that the two
    # groups bring cancel since they sit on opposite bits of the sampling state
    inputs = np.array([0.5 + LSB / 2, -0.5 + LSB / 2]) / (1 - 32 / 1024)
    codes = converter.convert(0.9 + inputs / 2, 0.9 - inputs / 2)
    assert codes.tolist() == [768, 256]


def test_late_decisions_hold_the_previous_one():
    comparator = model.Comparator(offset=0.0, noise=0.0, intercept=2e-9, tau=1e-9, available=10e-9)
    # 2 ns - 1 ns ln(v) exceeds 10 ns below 0.34 mV
    difference = np.array([1e-3, -1e-3, 1e-4, -1e-4, 1e-4, -1e-4])
    previous = np.array([False, True, False, False, True, True])
    decision, late = comparator.decide(difference, previous)
    assert late.tolist() == [False, False, True, True, True, True]
    assert decision.tolist() == [True, False, False, False, True, True]


def test_switch_lag_follows_its_time_constant():
    switch = model.Switch([0.4, 1.4], [200.0, 400.0], 10e-12)
    assert switch.time_constant(np.array([0.4, 0.9, 1.4])) == pytest.approx([12e-9, 13e-9, 14e-9])
    assert switch.lag(0.4, 1e6) == pytest.approx(0.4 - 12e-3)
    assert switch.lag(1.4, -1e6) == pytest.approx(1.4 + 14e-3)


def test_slow_drivers_leave_a_residue():
    converter = model.ideal()
    level = 255.5 * LSB
    assert converter.convert(0.9 + level / 2, 0.9 - level / 2) == 767
    for array in (converter.p, converter.n):
        array.time_constants[:] = 28e-9 / np.log(2)
    # Half of every step is still to come. Bit 8 then sees half of the 256 LSB step to its
    # threshold, 127.5 LSB above it where -0.5 LSB is due, and decides 1.
    assert converter.residue(converter.p, 5) == pytest.approx(0.5)
    assert converter.convert(0.9 + level / 2, 0.9 - level / 2) == 768


def test_spectrum_of_a_known_sine():
    time = np.arange(POINTS)
    signal = 400 * np.sin(2 * np.pi * CYCLES * time / POINTS + 0.2)
    third = 4 * np.sin(2 * np.pi * ((3 * CYCLES) % POINTS) * time / POINTS)
    noise = np.random.default_rng(1).normal(0, 1.0, POINTS)
    figures = model.spectrum(512 + signal + third + noise, CYCLES)
    assert figures["sfdr_db"] == pytest.approx(40.0, abs=0.5)
    expected_snr = 10 * np.log10(400 ** 2 / 2 / 1.0)
    assert figures["snr_db"] == pytest.approx(expected_snr, abs=0.3)
    assert figures["sndr_db"] < figures["snr_db"]
    assert figures["enob"] == pytest.approx((figures["sndr_db"] - 1.76) / 6.02)


def test_spectrum_refuses_bad_records():
    with pytest.raises(ValueError):
        model.spectrum(np.full(POINTS, 512.0), CYCLES)
    with pytest.raises(ValueError):
        model.spectrum(np.arange(8.0), 3)
    with pytest.raises(ValueError):
        model.spectrum(np.arange(POINTS, dtype=float), POINTS)


def test_arrays_refuse_missing_values():
    with pytest.raises(ValueError):
        model.Array(bits=np.ones(9), range_units=np.zeros(10), parasitic=0, time_constants=np.ones(10),
                    sampling=model.SAMPLING_P)
    with pytest.raises(ValueError):
        model.Array(bits=-np.ones(10), range_units=np.zeros(10), parasitic=0, time_constants=np.ones(10),
                    sampling=model.SAMPLING_P)
    with pytest.raises(ValueError):
        model.Switch([1.0, 0.5], [100, 100], 1e-12)


def test_hold_error_moves_both_sides_apart_by_the_table():
    # 1% of gain, and 0.2 mV more at +0.5 V than the line gives
    switch = model.Switch([0.4, 1.4], [1e-9, 1e-9], 1e-30, hold_levels=[-1.0, -0.5, 0.0, 0.5, 1.0],
                          hold_error=[-0.01, -0.005, 0.0, 0.0052, 0.01])
    held_p, held_n = switch.hold(np.array([1.4, 0.9, 1.15, 0.65]), np.array([0.4, 0.9, 0.65, 1.15]))
    assert held_p == pytest.approx([1.405, 0.9, 1.1526, 0.6475])
    assert held_n == pytest.approx([0.395, 0.9, 0.6474, 1.1525])
    # held flat beyond the table
    assert switch.hold(np.array([1.5]), np.array([0.3]))[0] == pytest.approx([1.505])


def test_hold_error_moves_the_codes():
    converter = model.ideal()
    converter.switch.hold_error = converter.switch.hold_levels * 0.01
    # 200.5 LSB held 1% larger reads as 202.5, and -200.5 LSB as -202.5
    level = np.array([200.5, -200.5]) * LSB
    assert converter.convert(0.9 + level / 2, 0.9 - level / 2).tolist() == [512 + 202, 512 - 203]


def test_hold_table_refuses_bad_values():
    with pytest.raises(ValueError, match="two levels"):
        model.Switch([0.4, 1.4], [200.0, 200.0], 1e-12, hold_levels=[0.0], hold_error=[0.0])
    with pytest.raises(ValueError, match="rise"):
        model.Switch([0.4, 1.4], [200.0, 200.0], 1e-12, hold_levels=[1.0, -1.0], hold_error=[0.0, 0.0])
    with pytest.raises(ValueError, match="two levels"):
        model.Switch([0.4, 1.4], [200.0, 200.0], 1e-12, hold_levels=[-1.0, 1.0], hold_error=[0.0])


def test_switching_points_replace_the_offset_by_level():
    comparator = model.Comparator(offset=5e-3, noise=0.0, intercept=0.0, tau=1e-15,
                                  switching_levels=[-0.9, 0.9], switching_points=[1e-3, 2e-3])
    assert comparator.threshold(np.array([-1.0, -0.9, 0.0, 0.45, 1.0])) == pytest.approx(
        [1e-3, 1e-3, 1.5e-3, 1.75e-3, 2e-3])
    assert model.Comparator(offset=5e-3, noise=0.0, intercept=0.0, tau=1e-15).threshold(np.zeros(2)) == \
        pytest.approx([5e-3, 5e-3])
    with pytest.raises(ValueError, match="levels"):
        model.Comparator(offset=0.0, noise=0.0, intercept=0.0, tau=1e-15, switching_points=[0.0, 0.0])
    with pytest.raises(ValueError, match="two rising"):
        model.Comparator(offset=0.0, noise=0.0, intercept=0.0, tau=1e-15, switching_levels=[0.9, -0.9],
                         switching_points=[0.0, 0.0])


def test_switching_points_shift_the_codes_by_level():
    # 3 LSB at the low end and none at the high end: the codes move by 3 there, by 1.5 at mid-scale
    # (rounded by where the input sits in its code) and not at all at the top
    converter = model.ideal()
    converter.comparator.switching_levels = [-0.9, 0.9]
    converter.comparator.switching_points = [3 * LSB, 0.0]
    inputs = np.array([-0.9 + 0.5 * LSB, 0.2 * LSB, 0.9 + 0.5 * LSB])
    shifted = converter.convert(0.9 + inputs / 2, 0.9 - inputs / 2)
    plain = model.ideal().convert(0.9 + inputs / 2, 0.9 - inputs / 2)
    assert (plain - shifted).tolist() == [3, 2, 0]


def test_mux_resistance_adds_in_series():
    switch = model.Switch([0.4, 1.4], [200.0, 400.0], 10e-12)
    # 1.2 kOhm more doubles the 12 ns at 0.4 V, and a first-order tracker lags a ramp by its
    # time constant times the slope
    muxed = model.Switch([0.4, 1.4], [200.0, 400.0], 10e-12, series=[1200.0, 1400.0])
    assert muxed.time_constant(np.array([0.4, 0.9, 1.4])) == pytest.approx([24e-9, 26e-9, 28e-9])
    assert muxed.lag(0.4, 1e6) == pytest.approx(0.4 - 24e-3)
    assert muxed.lag(1.4, -1e6) == pytest.approx(1.4 + 28e-3)
    assert switch.lag(0.4, 1e6) == pytest.approx(0.4 - 12e-3)


def test_mux_lag_moves_the_codes():
    converter = model.ideal()
    converter.switch = model.Switch([0.0, 2.0], [1e-9, 1e-9], 10e-12)
    # 10 ns against 1e5 V/s holds each side 1 mV late, 1.024 LSB on the difference toward zero,
    # and the mux's 1 kOhm doubles it
    level = np.array([100.5, -100.5]) * LSB
    slope = np.array([1e5, -1e5])
    plain = converter.convert(0.9 + level / 2, 0.9 - level / 2, slope, -slope)
    assert plain.tolist() == [512 + 99, 512 - 100]
    muxed = model.through_mux(converter, [1000.0, 1000.0])
    assert muxed.convert(0.9 + level / 2, 0.9 - level / 2, slope, -slope).tolist() == [512 + 98, 512 - 99]
    assert converter.switch.series.tolist() == [0.0, 0.0]


def test_zero_mux_resistance_leaves_the_codes():
    converter = model.ideal()
    converter.switch = model.Switch([0.4, 1.4], [200.0, 400.0], 10e-12, hold_levels=[-1.0, 1.0], hold_error=[-1e-3, 1e-3])
    converter.comparator.noise = 0.3 * LSB
    plain = model.sine_record(converter, 1.0, CYCLES, POINTS, seed=4)
    muxed = model.sine_record(model.through_mux(converter, [0.0, 0.0]), 1.0, CYCLES, POINTS, seed=4)
    assert muxed.tolist() == plain.tolist()
    lagged = model.sine_record(model.through_mux(converter, [200.0, 200.0]), 1.0, CYCLES, POINTS, seed=4)
    assert lagged.tolist() != plain.tolist()


@pytest.mark.parametrize("series", [[100.0], [100.0, -1.0], [100.0, np.nan]])
def test_mux_resistance_refuses_bad_values(series):
    with pytest.raises(ValueError):
        model.Switch([0.4, 1.4], [200.0, 400.0], 10e-12, series=series)


# code transitions, noise off: the ideal converter changes code at whole multiples of the LSB

@pytest.mark.parametrize("level, expected, below", [(-0.9, -461, 50), (-0.9 + 0.4 * LSB, -460, 51),
                                                    (0.45, 230, 741), (0.45 + 0.2 * LSB, 231, 742)])
def test_transition_nearest_a_level(level, expected, below):
    # -0.9 V lies 0.2 LSB above the change to code 51 and 0.8 LSB below the one to 52, and 0.45 V
    # lies 0.4 LSB above the change to 742; the other two levels are nearer the change above them
    found, code_below, code_above = model.transition(model.ideal(), level)
    assert found == pytest.approx(expected * LSB, abs=1e-8)
    assert (code_below, code_above) == (below, below + 1)


def test_transition_follows_an_offset_and_refuses_a_flat_code():
    converter = model.ideal()
    converter.comparator.offset = 0.3 * LSB
    found, _, _ = model.transition(converter, 0.45)
    assert found == pytest.approx(230.3 * LSB, abs=1e-8)
    assert model.code_window(converter, 742, 230.5 * LSB) == pytest.approx((230.3 * LSB, 231.3 * LSB), abs=1e-8)
    with pytest.raises(ValueError, match="does not read"):
        model.code_window(converter, 742, 0.0)
    # past full scale the code never changes
    with pytest.raises(ValueError, match="no code"):
        model.transition(converter, 1.5)
