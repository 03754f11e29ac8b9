import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from stoke import blocks, model, switch

CASES = blocks.ROOT / "tests" / "cases"
UNIT = 10e-15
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


def range_log(tmp_path, plus, minus, kind="range"):
    path = tmp_path / "run.log"
    path.write_text(f"held_plus           =  {plus:.6e}\nheld_minus          =  {minus:.6e}\npattern {kind} 0.5\n")
    return path


def test_hold_gain_is_the_gain_beyond_the_capacitors(tmp_path):
    converter = model.ideal()
    unit = converter.p.bits[0]
    for array in (converter.p, converter.n):
        array.range_units[[9, 8]] = 16 * unit
    capacitors = 1 - 32 / 1024
    # 0.1% more gain than the capacitors give, with an offset that must not count
    log = range_log(tmp_path, 0.5 * capacitors * 1.001 + 3e-3, -0.5 * capacitors * 1.001 + 3e-3)
    assert blocks.hold_gain(log, converter.p, converter.n) == pytest.approx(1e-3, rel=1e-4)
    log = range_log(tmp_path, 0.5 * capacitors * 0.998, -0.5 * capacitors * 0.998)
    assert blocks.hold_gain(log, converter.p, converter.n) == pytest.approx(-2e-3, rel=1e-4)


def test_hold_gain_refuses_a_wrong_or_broken_log(tmp_path):
    converter = model.ideal()
    with pytest.raises(ValueError, match="not a range"):
        blocks.hold_gain(range_log(tmp_path, 0.5, -0.5, kind="dc"), converter.p, converter.n)
    with pytest.raises(ValueError, match="far from"):
        blocks.hold_gain(range_log(tmp_path, -0.5, 0.5), converter.p, converter.n)
    path = tmp_path / "short.log"
    path.write_text("held_plus = 0.5\npattern range 0.5\n")
    with pytest.raises(ValueError, match="held_minus"):
        blocks.hold_gain(path, converter.p, converter.n)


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


def fake_benches(monkeypatch, array_log, mux=flat(300.0), load=1e-12):
    """blocks.simulate replaced by a writer of known logs for each deck: a switch of 200 Ohm, a hold
    gain of zero, a comparator with no noise and a fast latch."""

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
        elif name == "range.sp":
            positive, negative = blocks.arrays(array_log, CASES / "model_cdac.spice")
            gain = 1 - 0.5 * sum(each.range_units.sum() / each.total for each in (positive, negative))
            log.write_text(f"held_plus = {0.5 * gain:.9e}\nheld_minus = {-0.5 * gain:.9e}\npattern range 0.5\n")
        elif name == "offset.sp":
            log.write_text("offset trial -0.001 -0.5\noffset trial 0.001 0.5\noffset trial 0 0.5\n")
        elif name == "model_delay.sp":
            log.write_text("".join(f"delay overdrive {probe} 2.0e-08 {2e-8 + 1e-9 - 150e-12 * np.log(value):.6e}\n"
                                   for probe, value in (("20u", 20e-6), ("100u", 1e-4), ("-1m", 1e-3), ("1m", 1e-3))))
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
