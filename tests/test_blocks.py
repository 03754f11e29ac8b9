import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from stoke import blocks, comparator, model, switch

CASES = blocks.ROOT / "tests" / "cases"
UNIT = 10e-15
LSB = 2.0 / 1024
TOTAL = 1024 * UNIT + 30e-15


def test_arrays_from_a_known_response():
    positive, negative = blocks.arrays(CASES / "model_array_log.txt", CASES / "model_cdac.spice")
    for array in (positive, negative):
        assert array.total == pytest.approx(TOTAL, rel=1e-6)
        assert array.bits == pytest.approx(UNIT * 2.0 ** np.arange(10), rel=1e-6)
        assert array.parasitic == pytest.approx(30e-15, rel=1e-3)
        # bit 9 has three units on its driver and one range unit, bit 8 one of each
        assert array.range_units[9] == pytest.approx(array.bits[9] / 4)
        assert array.range_units[8] == pytest.approx(array.bits[8] / 2)
        assert not array.range_units[:8].any()
    assert positive.time_constants[9] == pytest.approx(0.5e-9, rel=1e-3)
    assert negative.time_constants[9] == pytest.approx(0.1e-9, rel=1e-3)
    assert positive.sampling.tolist() == model.SAMPLING_P.tolist()
    assert negative.sampling.tolist() == model.SAMPLING_N.tolist()


def test_array_log_garbled_or_short_fails(tmp_path):
    lines = (CASES / "model_array_log.txt").read_text().splitlines()
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(line.replace("0.0009", "0.0o09") for line in lines))
    with pytest.raises(ValueError, match="garbled"):
        blocks.read_array(garbled)
    short = tmp_path / "short.txt"
    short.write_text("\n".join(line for line in lines if "vdacn3 " not in line))
    with pytest.raises(ValueError, match="missing"):
        blocks.read_array(short)
    with pytest.raises(ValueError):
        blocks.read_array(tmp_path / "absent.txt")


def test_unit_count_needs_the_array():
    assert blocks.array_units(CASES / "model_cdac.spice") == {
        "bottom9": 3, "rngh": 1, "bottom8": 1, "rngl": 1, **{f"bottom{bit}": 1 for bit in range(8)}, "vss": 1}
    with pytest.raises(ValueError, match="no subcircuit"):
        blocks.array_units(CASES / "model_array_log.txt")


def delay_log(tmp_path, pairs):
    path = tmp_path / "run.log"
    path.write_text("".join(f"delay overdrive {probe} 2.0e-08 {2.0e-08 + time:.6e}\n" for probe, time in pairs))
    return path


def test_regeneration_fit_known_answer(tmp_path):
    # t = 1 ns - 150 ps ln|v|
    probes = ["20u", "-20u", "100u", "-1m", "10m", "-40m"]
    values = [20e-6, 20e-6, 100e-6, 1e-3, 10e-3, 40e-3]
    pairs = [(probe, 1e-9 - 150e-12 * np.log(value)) for probe, value in zip(probes, values)]
    delays = blocks.read_delays(delay_log(tmp_path, pairs))
    assert [v for v, _ in delays] == pytest.approx([20e-6, -20e-6, 100e-6, -1e-3, 10e-3, -40e-3])
    intercept, tau = blocks.regeneration(delays)
    assert tau == pytest.approx(150e-12, rel=1e-3)
    assert intercept == pytest.approx(1e-9, rel=1e-3)


def test_regeneration_fit_keeps_to_small_overdrives():
    # 400 ps per e-fold up to 1 mV, then 100 ps
    small = [(v, 1e-9 - 400e-12 * np.log(v)) for v in (20e-6, 100e-6, 1e-3)]
    knee = small[-1][1] + 100e-12 * np.log(1e-3)
    large = [(v, knee - 100e-12 * np.log(v)) for v in (10e-3, 40e-3)]
    _, tau = blocks.regeneration(small + large)
    assert tau == pytest.approx(400e-12, rel=1e-3)
    with pytest.raises(ValueError, match="one overdrive"):
        blocks.regeneration([(20e-6, 3e-9), (-20e-6, 3.1e-9), (10e-3, 1e-9)])


def test_regeneration_refuses_bad_decisions(tmp_path):
    # faster at smaller overdrive: not a latch
    pairs = [(probe, 3e-9 + 150e-12 * np.log(value)) for probe, value in
             (("20u", 20e-6), ("1m", 1e-3), ("10m", 10e-3), ("40m", 40e-3))]
    with pytest.raises(ValueError, match="does not grow"):
        blocks.regeneration(blocks.read_delays(delay_log(tmp_path, pairs)))
    path = tmp_path / "never.log"
    path.write_text("delay overdrive 20u 2.0e-08 0\n" * 4)
    with pytest.raises(ValueError, match="no decision"):
        blocks.read_delays(path)
    path.write_text("delay overdrive 20u 2.0e-08 x\n")
    with pytest.raises(ValueError, match="garbled"):
        blocks.read_delays(path)
    path.write_text("delay overdrive 20u 2.0e-08 2.2e-08\n")
    with pytest.raises(ValueError, match="too few"):
        blocks.read_delays(path)


def test_assemble_drops_supplied_cells_and_inlines_the_rest(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "cell.sp").write_text(".subckt cell a b\nr1 a b 1k\n.ends\n")
    (tmp_path / "circuits" / "top.sp").write_text(".subckt top a\nxc a 0 cell\n.ends\n")
    (tmp_path / "benches" / "io.sp").write_text("* library at $ROOT/build/lib.so\n")
    deck = tmp_path / "benches" / "deck.sp"
    deck.write_text("title\n.include ../circuits/cell.sp\n.include ../circuits/top.sp\n.include io.sp\n"
                    ".include local.spice\nx1 n top\n.end\n")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=1.8\n")
    netlist.write_text(".subckt CELL a b\nr1 a b 2k\n.ends\n")
    text = blocks.assemble(deck, header, netlist, root=tmp_path)
    lines = text.splitlines()
    assert lines[0] == "title"
    assert lines[1] == ".param vdd=1.8"
    assert lines[2] == f".include {netlist}"
    assert "r1 a b 1k" not in text
    assert ".subckt top a" in text
    assert f"* library at {tmp_path}/build/lib.so" in text
    assert ".include local.spice" in text
    assert lines[-2:] == [".param vdd=1.8", ".end"]


def test_assemble_puts_the_corner_parameters_after_the_deck_defaults(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param vddd_offset=0\nv1 a 0 {vdd+vddd_offset}\n.control\nop\n.endc\n.end\n")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* corner\n.param vdd=1.98\n.param vddd_offset=-0.1\n.option seed=1\n")
    netlist.write_text("* no cells\n")
    lines = blocks.assemble(deck, header, netlist, root=tmp_path).splitlines()
    assert lines.index(".param vddd_offset=0") < len(lines) - 3
    assert lines[-3:] == [".param vdd=1.98", ".param vddd_offset=-0.1", ".end"]
    assert lines.count(".option seed=1") == 1


def test_simulate_needs_the_header(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(ValueError, match="SIGNOFF_HEADER is not set"):
        blocks.simulate(blocks.BENCHES / "model_delay.sp", tmp_path / "run")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_simulate_fails_on_an_ngspice_error(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* no models\n")
    netlist.write_text("* no cells\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("broken deck\nv1 a 0 1\nm1 a a 0 0 nomodel w=1 l=1\n.control\nset num_threads=1\nop\n.endc\n.end\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(ValueError, match="run.log"):
        blocks.simulate(deck, tmp_path / "run")


def test_parameters_round_trip(tmp_path):
    converter = model.ideal()
    converter.comparator.offset = 3e-3
    converter.p.parasitic = 70e-15
    blocks.save(converter, tmp_path / "parameters.json")
    again = blocks.restore(tmp_path / "parameters.json")
    assert again.comparator.offset == 3e-3
    assert again.p.parasitic == 70e-15
    assert again.n.sampling.tolist() == model.SAMPLING_N.tolist()
    (tmp_path / "bad.json").write_text("{")
    with pytest.raises(ValueError, match="cannot read"):
        blocks.restore(tmp_path / "bad.json")


HOLD_LEVELS = np.linspace(-1.0, 1.0, 9)


def hold_table(folder, held, levels=HOLD_LEVELS, supply=1.8, kind="hold", delay=blocks.HOLD_DELAY):
    """A hold deck's table and log: sample high for 375 ns in every 500 ns, and the top plates
    holding `held` from each sampling instant on (before it they sit at zero difference)."""
    folder.mkdir(parents=True, exist_ok=True)
    rows = []
    for index, value in enumerate(held):
        start = index * 500e-9
        for time, sample, difference in ((start, 0, 0.0), (start + 0.1e-9, supply, 0.0), (start + 375e-9, supply, 0.0),
                                         (start + 375.1e-9, 0, value), (start + 499.9e-9, 0, value)):
            rows.append((time, sample, 0.9 + difference / 2, 0.9 - difference / 2))
    (folder / "hold.txt").write_text("".join(f"{time:.6e} {sample:.6e} {time:.6e} {top_p:.9e} {time:.6e} {top_n:.9e}\n"
                                             for time, sample, top_p, top_n in rows))
    (folder / "run.log").write_text(f"pattern {kind} {' '.join(str(level) for level in levels)}\n")
    return folder


def ideal_with_range_units():
    converter = model.ideal()
    unit = converter.p.bits[0]
    for array in (converter.p, converter.n):
        array.range_units[[9, 8]] = 16 * unit
    return converter


def test_hold_error_is_what_the_capacitors_do_not_explain(tmp_path):
    converter = ideal_with_range_units()
    # the capacitors pass 1 - 32/1024 of the input, and the front end adds 0.1% of gain, a cubic
    # of 0.2 mV at full scale and an offset of 0.05 mV, all referred to the input
    gain = 1 - 32 / 1024
    error = 1e-3 * HOLD_LEVELS + 0.2e-3 * HOLD_LEVELS ** 3 + 0.05e-3
    levels, held = blocks.read_hold(hold_table(tmp_path / "hold", gain * (HOLD_LEVELS + error)), 1.8)
    assert levels.tolist() == pytest.approx(HOLD_LEVELS.tolist())
    found = blocks.hold_error(levels, held, converter.p, converter.n, 1.0, 0.9)
    assert found == pytest.approx(error, abs=1e-9)
    switch = model.Switch([0.4, 1.4], [1.0, 1.0], 1e-15, hold_levels=levels, hold_error=found)
    assert blocks.hold_gain(switch) == pytest.approx(1.2e-3, rel=1e-6)
    # the cubic departs from the line through the ends by 0.2 mV times x - x^3, most at 0.5 V
    assert blocks.hold_curve(switch) == pytest.approx(0.2e-3 * 0.375, rel=1e-4)


def test_hold_error_of_either_sign(tmp_path):
    converter = ideal_with_range_units()
    gain = 1 - 32 / 1024
    for error in (-2e-3 * HOLD_LEVELS, 3e-4 * np.sign(HOLD_LEVELS)):
        levels, held = blocks.read_hold(hold_table(tmp_path / "hold", gain * (HOLD_LEVELS + error)), 1.8)
        assert blocks.hold_error(levels, held, converter.p, converter.n, 1.0, 0.9) == pytest.approx(error, abs=1e-9)


def test_hold_refuses_a_wrong_or_broken_table(tmp_path):
    converter = ideal_with_range_units()
    with pytest.raises(ValueError, match="not a hold"):
        blocks.read_hold(hold_table(tmp_path / "dc", HOLD_LEVELS, kind="dc"), 1.8)
    with pytest.raises(ValueError, match="9 samples expected, found 8"):
        blocks.read_hold(hold_table(tmp_path / "short", HOLD_LEVELS[:8]), 1.8)
    with pytest.raises(ValueError, match="garbled"):
        blocks.read_hold(hold_table(tmp_path / "words", HOLD_LEVELS, levels=["-1", "x"] + [0] * 7), 1.8)
    folder = hold_table(tmp_path / "torn", HOLD_LEVELS)
    (folder / "hold.txt").write_text((folder / "hold.txt").read_text().replace("e-07 ", "e-0? ", 1))
    with pytest.raises(ValueError, match="not a numeric table"):
        blocks.read_hold(folder, 1.8)
    with pytest.raises(ValueError, match="no such file"):
        blocks.read_hold(tmp_path / "absent", 1.8)
    # the top plates moving against the input
    levels, held = blocks.read_hold(hold_table(tmp_path / "swapped", -HOLD_LEVELS), 1.8)
    with pytest.raises(ValueError, match="far from"):
        blocks.hold_error(levels, held, converter.p, converter.n, 1.0, 0.9)


def test_model_bench_needs_its_seed(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    with pytest.raises(ValueError, match="SIGNOFF_SEED is not set"):
        blocks.bench_sndr(tmp_path, 1.8)


# the block benches replaced by known logs

def ramp_table(path, resistance, load, step=0.1e-9):
    """A ramp bench's table: the source ramps through 1 kOhm and a switch of `resistance` (a
    function of its input level) into `load`, followed at each step by the exact first-order lag."""
    time = np.arange(0, 680e-9, step)
    source = np.interp(time, [0, 60e-9, 320e-9, 380e-9, 640e-9], [0.25, 0.25, 1.55, 1.55, 0.25])
    top = np.empty_like(time)
    top[0] = source[0]
    for index in range(1, len(time)):
        tau = (switch.SOURCE_RESISTANCE + resistance(top[index - 1])) * load
        top[index] = top[index - 1] + (source[index] - top[index - 1]) * -np.expm1(-step / tau)
    current = load * np.gradient(top, time)
    node = top.copy()
    for _ in range(3):
        node = top + resistance(node) * current
    source = node + switch.SOURCE_RESISTANCE * current
    sample = np.where((time > 20e-9) & (time < 660e-9), 1.8, 0.0)
    rows = np.column_stack([time, source, sample, np.zeros_like(time), node, top])
    header = "time source_voltage sample_voltage supply_charge switch_in switch_out\n"
    path.write_text(header + "".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in rows))
    return path


def flat(ohms):
    return lambda level: np.full_like(np.asarray(level, float), ohms)


# the comparator of the fake benches switches this far from its stand-alone trip point inside the
# converter, and decides in t = 1 ns - 150 ps ln|v| with a shift of its own there
SWITCHING_SHIFT = 0.4e-3
CONVERTER_DELAY = 0.2e-9


def fake_delay(overdrive):
    return 1e-9 - 150e-12 * np.log(abs(overdrive))


def switching_table(folder, decisions, supply=1.8):
    """A switching deck's table from (top-plate difference, decision, decision time) for bits 9 to 0
    of each conversion: the comparator clock rises at each decision's time in the deck, the
    latch outputs part by the supply at the decision time after it, and the decision is held."""
    rows = {}
    for index, (difference, decision, delay) in enumerate(decisions):
        conversion, bit = divmod(index, 10)
        fire = conversion * blocks.SWITCHING_CONVERSION + (6 + bit) * model.CLOCK_PERIOD + model.CLOCK_PERIOD / 2
        part = fire + delay
        out = supply if decision else 0.0
        for time, clock, parted, held in ((fire - 25e-9, 0, 0, 0), (fire - 0.05e-9, 0, 0, 0), (fire + 0.05e-9, 1, 0, 0),
                                          (part - 0.05e-9, 1, 0, 0), (part + 0.05e-9, 1, 1, 0), (fire + 5e-9, 1, 1, 1),
                                          (fire + 30e-9, 1, 1, 1), (fire + 30.2e-9, 0, 0, 1)):
            rows[time] = (0.9 + difference / 2, 0.9 - difference / 2, clock * supply,
                          parted * out, parted * (supply - out), held * out)
    lines = [" ".join(f"{time:.12e} {value:.9e}" for value in values) for time, values in sorted(rows.items())]
    (Path(folder) / "switching.txt").write_text("\n".join(lines) + "\n")


def switching_decisions(codes, trip, point=None):
    """Decisions of the set codes with the comparator switching at `point` (the trip point and the
    fake shift): 20 mV residues of each set bit's sign above D1, then D1 and D0 either side."""
    point = trip + SWITCHING_SHIFT if point is None else point
    decisions = []
    for code in codes:
        for bit in reversed(range(2, 10)):
            decided = bool((code >> bit) & 1)
            decisions.append((point + (20e-3 if decided else -20e-3), decided, 0.5e-9))
        # bits 1 and 0 of the set code differ, so D1 and D0 lie a whole LSB apart about the point
        upper = bool((code >> 1) & 1)
        first = point + (0.7e-3 if upper else -0.7e-3)
        second = first + (-1.95e-3 if upper else 1.95e-3)
        for difference in (first, second):
            decisions.append((difference, difference > point, fake_delay(difference - point) + CONVERTER_DELAY))
    return decisions


def fake_benches(monkeypatch, array_log, mux=flat(300.0), load=1e-12):
    """blocks.simulate replaced by a writer of known logs for each deck: a switch of 200 Ohm, no hold
    error, a comparator with no noise and a fast latch that switches SWITCHING_SHIFT above its
    stand-alone trip point in the converter."""

    def simulate(deck, folder, extra=None):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        log = folder / "run.log"
        name = Path(deck).name
        if name == "model_array.sp":
            log.write_text(Path(array_log).read_text())
        elif name == "model_switch.sp":
            ramp_table(folder / "switch.txt", flat(200.0), load)
            log.write_text("")
        elif name == "model_mux.sp":
            ramp_table(folder / "mux.txt", mux, load)
            log.write_text("")
        elif name == "model_hold.sp":
            positive, negative = blocks.arrays(array_log, CASES / "model_cdac.spice")
            hold_table(folder, blocks.capacitor_difference(positive, negative, HOLD_LEVELS, 1.0, 0.9))
        elif name == "offset.sp":
            log.write_text("offset trial -0.001 -0.5\noffset trial 0.001 0.5\noffset trial 0 0.5\n")
        elif name == "model_delay.sp":
            log.write_text("".join(f"{kind} overdrive {probe} 2.0e-08 {2e-8 + fake_delay(value):.6e}\n"
                                   for kind, probe, value in (("delay", "20u", 20e-6), ("delay", "-20u", -20e-6),
                                                              ("delay", "100u", 1e-4), ("delay", "-1m", -1e-3),
                                                              ("delay", "1m", 1e-3), ("delay", "-10m", -1e-2),
                                                              ("curve", "2m", 2e-3), ("curve", "-2m", -2e-3),
                                                              ("curve", "3m", 3e-3), ("curve", "-3m", -3e-3))))
        elif name == "model_switching.sp":
            codes = [int(code) for code in
                     extra["model_switching.spice"].split("set codes ")[1].split(" at")[0].split(", ")]
            trip = comparator.trip_point(comparator.read_trials(folder.parent / "offset" / "run.log"))
            switching_table(folder, switching_decisions(codes, trip))
            log.write_text("")
        elif name == "noise.sp":
            log.write_text("")
        else:
            raise AssertionError(f"no known log for {name}")
        return log

    monkeypatch.setattr(blocks, "simulate", simulate)
    monkeypatch.setattr(blocks.comparator, "noise_estimate", lambda folder, supply: {"total": 0.0})


def small_array_log(folder, scale=4000):
    """The case array with its impedance `scale` times higher: every capacitance divided by it."""
    lines = []
    for line in (CASES / "model_array_log.txt").read_text().splitlines():
        if line.startswith("impedance "):
            fields = line.split()
            line = " ".join(fields[:2] + [f"{float(value) * scale:.9g}" for value in fields[2:]])
        lines.append(line)
    path = folder / "array.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def record_snr(converter, amplitude, seeds=4):
    noise = []
    for seed in range(seeds):
        codes = model.sine_record(converter, amplitude, blocks.SINE_CYCLES, blocks.SINE_POINTS, seed=seed)
        noise.append(10 ** (-model.spectrum(codes, blocks.SINE_CYCLES)["snr_db"] / 10))
    return -10 * np.log10(np.mean(noise))


@pytest.mark.parametrize("celsius", [27.0, -20.0])
def test_ktc_noise_from_the_corner_temperature(tmp_path, monkeypatch, celsius):
    # a 2.6 fF array: kT/C of both top plates outweighs the quantization
    fake_benches(monkeypatch, small_array_log(tmp_path))
    converter = blocks.parameters(tmp_path / "run", CASES / "model_cdac.spice", 1.0, celsius, 1.8, 0.9)
    p, n = converter.p, converter.n
    assert p.total == pytest.approx(1024 * 10e-15 / 4000 + 30e-15 / 4000, rel=1e-3)
    # the range units take a quarter of the input's way to the top plates
    gain = 1 - p.range_units.sum() / p.total
    lsb = 2 * p.bits.sum() / p.total / model.CODES / gain
    amplitude = 0.95
    kelvin = celsius + 273.15
    noise = model.BOLTZMANN * kelvin * (1 / p.total + 1 / n.total) + lsb ** 2 / 12
    assert record_snr(converter, amplitude) == pytest.approx(10 * np.log10(amplitude ** 2 / 2 / noise), abs=0.2)


def test_mux_resistance_of_a_known_curve(tmp_path, monkeypatch):
    def curve(level):
        return 150 + 80 * (np.asarray(level) - 0.9) ** 2

    fake_benches(monkeypatch, CASES / "model_array_log.txt", mux=curve)
    assert blocks.mux_resistance(tmp_path / "mux") == pytest.approx(curve(switch.LEVELS), rel=1e-3)


def test_garbled_or_missing_mux_table_fails(tmp_path, monkeypatch):
    with pytest.raises(ValueError, match="garbled"):
        blocks.read_mux(CASES / "mux_garbled.txt")
    with pytest.raises(ValueError, match="missing columns"):
        blocks.read_mux(CASES / "mux_missing_column.txt")
    with pytest.raises(ValueError, match="cannot read"):
        blocks.read_mux(tmp_path / "mux.txt")

    # a bench that wrote no table fails the model bench
    fake_benches(monkeypatch, CASES / "model_array_log.txt")
    simulate = blocks.simulate

    def without_table(deck, folder, extra=None):
        log = simulate(deck, folder, extra)
        (log.parent / "mux.txt").unlink(missing_ok=True)
        return log

    monkeypatch.setattr(blocks, "simulate", without_table)
    monkeypatch.setenv("SIGNOFF_SEED", "1")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "model_cdac.spice"))
    for name, value in (("SIGNOFF_VREF", "1.0"), ("SIGNOFF_TEMP", "27"), ("SIGNOFF_VCM", "0.9")):
        monkeypatch.setenv(name, value)
    with pytest.raises(ValueError, match="mux.txt"):
        blocks.bench_sndr(tmp_path / "run", 1.8)


def test_model_bench_prints_both_records(tmp_path, monkeypatch, capsys):
    fake_benches(monkeypatch, CASES / "model_array_log.txt", mux=flat(300.0))
    monkeypatch.setenv("SIGNOFF_SEED", "1")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "model_cdac.spice"))
    for name, value in (("SIGNOFF_VREF", "1.0"), ("SIGNOFF_TEMP", "27"), ("SIGNOFF_VCM", "0.9")):
        monkeypatch.setenv(name, value)
    blocks.bench_sndr(tmp_path / "run", 1.8)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["mux_ron_max_ohm"]) == pytest.approx(300.0, rel=1e-3)
    assert float(printed["mux_ron_change_ohm"]) < 0.5
    # a flat series resistance only delays the sine, so the record keeps its SNDR
    assert float(printed["sndr_mux_db"]) == pytest.approx(float(printed["sndr_db"]), abs=0.3)
    assert (tmp_path / "run" / "parameters.json").exists()


# the comparator's switching point inside the converter

def test_switching_point_from_decision_times(tmp_path):
    curve = blocks.delay_curve([(v, fake_delay(v)) for v in (20e-6, -20e-6, 1e-4, -1e-4, 1e-3, -1e-3, 1e-2, -1e-2)])
    # set codes ending 10 and 01, with the point 0.3 mV and -0.2 mV off the trip point
    for codes, point in (([61, 962], 0.3e-3), ([962, 61], -0.2e-3)):
        switching_table(tmp_path, switching_decisions(codes, 0.0, point))
        decisions = blocks.read_switching(tmp_path, 1.8, 2)
        assert [len(each) for each in decisions] == [10, 10]
        assert decisions[0][0][2] == pytest.approx(0.5e-9, abs=1e-12)
        for each in decisions:
            assert blocks.switching_point(each, curve) == pytest.approx(point, abs=1e-7)


def test_switching_point_from_the_nearest_decisions_either_side(tmp_path):
    curve = blocks.delay_curve([(v, fake_delay(v)) for v in (1e-4, -1e-4, 1e-3, -1e-3, 1e-2, -1e-2)])
    # a point 2.5 mV off where the set code was placed: D2, D1 and D0 all decide 0, and the point
    # lies between D0 and the nearest decision of 1 above it (D3)
    point = 2.5e-3
    decisions = [(difference, difference > point, fake_delay(difference - point) + CONVERTER_DELAY)
                 for difference in (-0.8, -0.38, -0.13, -5e-3, 55e-3, 25e-3, 10e-3, 2.3e-3, -0.9e-3, 1.05e-3)]
    assert blocks.switching_point(decisions, curve) == pytest.approx(point, abs=1e-7)
    # every decision alike
    with pytest.raises(ValueError, match="every decision was 0"):
        blocks.switching_point([(difference, False, 1e-9) for difference, _, _ in decisions], curve)
    # a decision against its residue
    swapped = decisions[:8] + [(-0.9e-3, True, 1e-9), (1.05e-3, False, 1e-9)]
    with pytest.raises(ValueError, match="was 1 and on"):
        blocks.switching_point(swapped, curve)
    with pytest.raises(ValueError, match="two positive"):
        blocks.delay_curve([(1e-3, 1e-9), (-1e-3, 1e-9), (-1e-4, 2e-9)])


def test_switching_table_refuses_swapped_or_missing_decisions(tmp_path):
    decisions = switching_decisions([61, 962], 0.0, 0.0)
    curve = blocks.delay_curve([(v, fake_delay(v)) for v in (1e-4, -1e-4, 1e-3, -1e-3, 1e-2, -1e-2)])
    switching_table(tmp_path, [(difference, not decided, delay) for difference, decided, delay in decisions])
    for each in blocks.read_switching(tmp_path, 1.8, 2):
        with pytest.raises(ValueError, match="was 1 and on"):
            blocks.switching_point(each, curve)
    switching_table(tmp_path, decisions[:19])
    with pytest.raises(ValueError, match="20 decisions expected, found 19"):
        blocks.read_switching(tmp_path, 1.8, 2)
    with pytest.raises(ValueError, match="no such file"):
        blocks.read_switching(tmp_path / "absent", 1.8, 2)


def test_switching_sources_follow_the_set_code():
    text = blocks.switching_sources([0b0000111101, 0b1111000010], [-0.9, 0.9])
    lines = {line.split()[0]: line for line in text.splitlines() if not line.startswith("*")}
    start = blocks.CONTROL_DELAY * 1e9
    # P bit 9 stays at vref for the first code (D9 = 0) and leaves it at cycle 7 of the second
    assert lines["vdacp9"] == f"vdacp9 dacp9_src 0 pwl(0 {{vdd}} {1000 + 7 * 62.5 + start:.4f}n {{vdd}} " \
                              f"{1000 + 7 * 62.5 + start + 0.1:.4f}n 0 {2000 + start:.4f}n 0 {2000 + start + 0.1:.4f}n {{vdd}})"
    # N bit 0 drops while D0 is tested (cycle 15) and is back at vref for the next sampling
    assert f"{15 * 62.5 + start:.4f}n {{vdd}} {15 * 62.5 + start + 0.1:.4f}n 0" in lines["vdacn0"]
    assert f"{1000 + start:.4f}n 0 {1000 + start + 0.1:.4f}n {{vdd}}" in lines["vdacn0"]
    assert "{vcm+(-0.450000000)}" in lines["vinp"] and "{vcm+(0.450000000)}" in lines["vinn"]
    # corners every 200 ps from 0.2 ns before the clock through 5 ns of eight decisions and 8 ns
    # of the last two, in both conversions
    assert lines["vguard"].count("m ") == 2 * (8 * 26 + 2 * 41)


def test_set_code_straddles_the_last_two_decisions():
    converter = model.ideal()
    for target in (-0.9, 0.9, 0.45):
        code, level = blocks.set_code(converter, target, 0.9)
        assert code & 3 in (1, 2)
        assert model.code_at(converter, level) == code
        # the middle of the code's window: half an LSB from each edge
        assert (level / LSB) % 1 == pytest.approx(0.5, abs=1e-6)
        assert abs(level - target) < 2 * LSB


# a set code that misses the switching point of its deck's own draw
@pytest.mark.parametrize("residues", [(-64e-3, -2.1e-3, -5e-3), (-5e-3, -64e-3, -2.1e-3)])
def test_placement_moves_the_input_past_the_nearest_residue(residues):
    below = [(difference, False, 1e-9) for difference in residues]
    assert blocks.placed(below, 1e-3) == pytest.approx(3.1e-3)
    above = [(-difference, True, 1e-9) for difference in residues]
    assert blocks.placed(above, 1e-3) == pytest.approx(-3.1e-3)
    mixed = below[:2] + [(1e-3, True, 1e-9)]
    assert blocks.placed(mixed, 1e-3) == 0.0


def test_switching_converts_a_missed_set_code_again(tmp_path, monkeypatch):
    runs = []

    def simulate(deck, folder, extra=None):
        runs.append(extra["model_switching.spice"])
        folder.mkdir(parents=True, exist_ok=True)
        return folder / "run.log"

    # the deck's point lies 6 mV above the highest residue of the first placement, so the input
    # moves 3.1, 3.0 and 12.0 mV before a residue lies above it
    def read_switching(folder, supply, conversions):
        shift = float(runs[-1].split(" at ")[1].split(" V")[0]) + 0.9
        return [[(difference + shift, difference + shift > 6e-3, 1e-9) for difference in (-64e-3, -2.1e-3, -5e-3)]
                for _ in range(conversions)]

    monkeypatch.setattr(blocks, "simulate", simulate)
    monkeypatch.setattr(blocks, "read_switching", read_switching)
    monkeypatch.setattr(blocks, "set_code", lambda converter, target, vcm: (60, target))
    levels, decisions = blocks.switching(tmp_path, None, 0.9, 1.8)
    assert len(runs) == 4
    assert levels == pytest.approx([-0.9 + 18.1e-3, 0.9 + 18.1e-3], abs=1e-6)
    assert any(decided for _, decided, _ in decisions[0]) and not all(decided for _, decided, _ in decisions[0])


def test_switching_gives_up_after_its_runs(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "simulate", lambda deck, folder, extra=None: Path(folder) / "run.log")
    monkeypatch.setattr(blocks, "read_switching",
                        lambda folder, supply, conversions: [[(-1e-3, False, 1e-9)]] * conversions)
    monkeypatch.setattr(blocks, "set_code", lambda converter, target, vcm: (60, target))
    with pytest.raises(ValueError, match="after 4 runs"):
        blocks.switching(tmp_path, None, 0.9, 1.8)


def test_supply_offset_reads_the_row_setting(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDDD_OFFSET", raising=False)
    assert blocks.supply_offset() == 0.0
    monkeypatch.setenv("SIGNOFF_VDDD_OFFSET", "-0.1")
    assert blocks.supply_offset() == pytest.approx(-0.1)
    monkeypatch.setenv("SIGNOFF_VDDD_OFFSET", "low")
    with pytest.raises(ValueError, match="not a number"):
        blocks.supply_offset()
