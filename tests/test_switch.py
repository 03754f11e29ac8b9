import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from stoke import switch
from stoke.settling import load

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CURRENT = 15e-6


def known_resistance(level):
    return 150 + 80 * (level - 0.9) ** 2


def ramp_table(offset=0.3e-3):
    """A long sample pulse with the input ramping 0.25 V to 1.55 V and back at a fixed current.

    Both ramps carry the same `offset` across the switch, which the measurement must cancel.
    """
    time = np.arange(0, 900e-9, 0.1e-9)
    source = np.interp(time, [0, 100e-9, 360e-9, 420e-9, 680e-9, 900e-9], [0.25, 0.25, 1.55, 1.55, 0.25, 0.25])
    current = CURRENT * np.sign(np.round(np.gradient(source, time)))
    node = source - switch.SOURCE_RESISTANCE * current
    sample = np.where((time > 20e-9) & (time < 880e-9), 1.8, 0.0)
    return {
        "time": time,
        "sample_voltage": sample,
        "source_voltage": source,
        "switch_in": node,
        "switch_out": node - known_resistance(node) * current - offset,
    }


def test_resistance_of_a_known_curve():
    measured = switch.resistance(ramp_table())
    assert measured == pytest.approx(known_resistance(switch.LEVELS), rel=1e-3)
    assert measured.max() - measured.min() == pytest.approx(80 * 0.5 ** 2, rel=1e-2)


def capacitance_table(capacitance, leakage=0.0):
    """The top plate follows the source exactly; the input carries its charge plus a leakage."""
    data = ramp_table()
    data["switch_out"] = data["source_voltage"].copy()
    current = capacitance * np.gradient(data["switch_out"], data["time"]) + leakage
    data["switch_in"] = data["source_voltage"] - switch.SOURCE_RESISTANCE * current
    return data


@pytest.mark.parametrize("capacitance", [3e-12, 6e-12])
def test_load_capacitance_of_a_known_ramp(capacitance):
    measured = switch.load_capacitance(capacitance_table(capacitance, leakage=2e-6))
    assert measured == pytest.approx(capacitance, rel=1e-3)


def test_load_capacitance_needs_the_top_plate_to_ramp():
    data = capacitance_table(3e-12)
    data["switch_out"] = np.clip(data["switch_out"], 0.25, 1.0)
    with pytest.raises(ValueError, match="does not ramp across"):
        switch.load_capacitance(data)
    with pytest.raises(ValueError, match="charge does not follow"):
        switch.load_capacitance(capacitance_table(-3e-12))


def test_resistance_needs_a_ramp_over_the_range():
    data = ramp_table()
    data["switch_in"] = np.clip(data["switch_in"], 0.3, 1.2)
    with pytest.raises(ValueError, match="does not cover"):
        switch.resistance(data)


def test_devices_read_only_the_switch(tmp_path):
    found = switch.devices(CASES / "switch_cells.spice")
    assert found == [("XM1", "sample_b", "sample", "vdda", "vdda"), ("XM3", "out", "gate", "in", "vss")]
    found = switch.devices(CASES / "switch_cells.spice", "sample_switch_range")
    assert found == [("XM1", "sample_b", "sample", "vdda", "vdda"), ("XM3", "out", "gate", "in", "vss")]
    with pytest.raises(ValueError, match="no subcircuit"):
        switch.devices(CASES / "switch_cells.spice", "cdac")
    with pytest.raises(ValueError, match="cannot read"):
        switch.devices(tmp_path / "absent.spice")


def stress_table(first, second):
    time = np.linspace(0, 5e-6, 11)
    data = {"time": time, "switch_a": np.zeros(11), "switch_b": np.zeros(11), "switch_vss": np.zeros(11)}
    data["switch_a"][3] = first
    data["switch_b"][6] = second
    return data


@pytest.mark.parametrize("first, second", [(2.1, 1.7), (1.7, 2.1)])
def test_stress_finds_each_device_worst_in_either_order(first, second):
    mos = [("XM1", "a", "vss", "vss", "vss"), ("XM2", "vss", "b", "vss", "vss")]
    result = switch.stress(stress_table(first, second), mos)
    assert result["XM1"][0] == pytest.approx(first)
    assert result["XM1"][1:3] == ("gate vss to drain a", pytest.approx(1.5e-6))
    assert result["XM2"][0] == pytest.approx(second)
    assert result["XM2"][1:3] == ("gate b to source vss", pytest.approx(3e-6))
    assert result["XM2"][3] == pytest.approx(second)
    if first > second:
        worst = ("XM1", first, "gate vss to drain a", 1.5e-6)
    else:
        worst = ("XM2", second, "gate b to source vss", 3e-6)
    assert switch.closest(result) == pytest.approx(worst)


@pytest.mark.parametrize("first, second, pair", [(1.2, 1.9, "gate b to source vss"),
                                                 (1.9, 1.2, "drain a to source vss")])
def test_stress_names_the_pair_in_either_order(first, second, pair):
    data = stress_table(first, second)
    data["switch_a"][6] = data["switch_b"][3] = 0.3
    result = switch.stress(data, [("XM1", "a", "b", "vss", "vss")])
    assert result["XM1"][:2] == (pytest.approx(1.9), pair)


def test_stress_ignores_the_ramp_and_names_unsaved_nets():
    data = stress_table(1.0, 1.0)
    data["switch_a"][-1] = 3.0
    assert switch.stress(data, [("XM1", "a", "vss", "vss", "vss")])["XM1"][0] == pytest.approx(1.0)
    with pytest.raises(ValueError, match="XM1: net c"):
        switch.stress(data, [("XM1", "c", "vss", "vss", "vss")])


def both_switches_table(main, second):
    """Main XM3's gate and the range switch's XM3 gate each carry one spike."""
    time = np.linspace(0, 5e-6, 11)
    data = {"time": time}
    for prefix in ("switch_", "range_"):
        for net in ("sample_b", "sample", "vdda", "out", "gate", "in", "vss"):
            data[prefix + net] = np.zeros(11)
    data["switch_gate"][2] = main
    data["range_gate"][4] = second
    return data


@pytest.mark.parametrize("main, second", [(2.2, 1.9), (1.9, 2.2)])
def test_switch_stress_covers_both_switches_in_either_order(main, second):
    result = switch.switch_stress(both_switches_table(main, second), CASES / "switch_cells.spice")
    assert sorted(result) == ["xrange_high.XM1", "xrange_high.XM3", "xswitch.XM1", "xswitch.XM3"]
    assert result["xswitch.XM3"][:3] == (pytest.approx(main), "gate gate to source in", pytest.approx(1e-6))
    assert result["xrange_high.XM3"][:3] == (pytest.approx(second), "gate gate to source in", pytest.approx(2e-6))
    worst = ("xswitch.XM3", main, 1e-6) if main > second else ("xrange_high.XM3", second, 2e-6)
    name, value, _, at = switch.closest(result)
    assert (name, value, at) == (worst[0], pytest.approx(worst[1]), pytest.approx(worst[2]))


def test_switch_stress_needs_the_range_switch(tmp_path):
    cells = tmp_path / "cells.spice"
    text = (CASES / "switch_cells.spice").read_text()
    cells.write_text(text[:text.index(".subckt sample_switch_range")])
    with pytest.raises(ValueError, match="no subcircuit sample_switch_range"):
        switch.switch_stress(both_switches_table(1.0, 1.0), cells)
    data = both_switches_table(1.0, 1.0)
    del data["range_in"]
    with pytest.raises(ValueError, match="XM3: net in was not saved"):
        switch.switch_stress(data, CASES / "switch_cells.spice")


@pytest.mark.parametrize("main, second", [(-0.4e-3, 0.7e-3), (0.7e-3, -0.4e-3)])
def test_worse_first_track_error_in_either_order(main, second):
    side = "range" if abs(second) > abs(main) else "main"
    assert switch.worse({"main": main, "range": second}) == (side, pytest.approx(0.7e-3))


def test_first_track_error_and_power():
    time = np.arange(0, 2.6e-6, 1e-9)
    sample = np.zeros_like(time)
    for start in (25e-9, 1025e-9, 1525e-9, 2025e-9):
        sample[(time >= start) & (time < start + 375e-9)] = 1.8
    source = np.full_like(time, 0.9)
    out = np.where(time < 400e-9, 0.9 - 2e-3, 0.9)
    range_out = np.where(time < 400e-9, 0.9 + 0.5e-3, 0.9)
    data = {"time": time, "sample_voltage": sample, "source_voltage": source, "switch_out": out,
            "range_out": range_out, "supply_charge": 2e-7 * time, "range_charge": 0.5e-7 * time}
    assert switch.first_track_error(data) == pytest.approx(-2e-3)
    assert switch.first_track_error(data, "range_out") == pytest.approx(0.5e-3)
    assert switch.supply_power(data, vdd=1.8) == pytest.approx(1.8 * 2e-7)
    assert switch.supply_power(data, vdd=1.8, charge="range_charge") == pytest.approx(1.8 * 0.5e-7)


def bench_table(capacitance):
    """Four tracking phases at 1 MS/s and a long one with the ramps, through the known curve."""
    time = np.arange(0, 4.9e-6, 0.5e-9)
    sample = np.zeros_like(time)
    for start, stop in ((25e-9, 400e-9), (1025e-9, 1400e-9), (2025e-9, 2400e-9), (3025e-9, 3400e-9),
                        (4025e-9, 4875e-9)):
        sample[(time >= start) & (time < stop)] = 1.8
    source = np.interp(time, [0, 3700e-9, 3705e-9, 4100e-9, 4360e-9, 4420e-9, 4680e-9],
                       [0.9, 0.9, 0.25, 0.25, 1.55, 1.55, 0.25])
    current = capacitance * np.gradient(source, time)
    node = source - switch.SOURCE_RESISTANCE * current
    table = {
        "time": time,
        "source_voltage": source,
        "sample_voltage": sample,
        "supply_charge": 2e-7 * time,
        "switch_in": node,
        "switch_out": node - known_resistance(node) * current,
        "switch_sample": sample,
        "switch_sample_b": 1.8 - sample,
        "switch_gate": sample,
        "switch_vdda": np.full_like(time, 1.8),
        "switch_vss": np.zeros_like(time),
        "range_charge": 0.5e-7 * time,
    }
    for net in ("sample", "sample_b", "gate", "vdda", "vss"):
        table["range_" + net] = table["switch_" + net].copy()

    # the range switch at a twentieth of the load and four times the resistance
    current = capacitance / 20 * np.gradient(source, time)
    table["range_in"] = source - switch.SOURCE_RESISTANCE * current
    table["range_out"] = table["range_in"] - 4 * known_resistance(table["range_in"]) * current
    return table


def figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if not line.startswith("#"))}


def run_report(folder, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    np.savetxt(folder / "switch.txt", rows, header=" ".join(names), comments="")
    (folder / "cells.spice").write_text((CASES / "switch_cells.spice").read_text())
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8")
    return subprocess.run([sys.executable, "-m", "stoke.switch"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


@pytest.mark.parametrize("capacitance, product", [(10e-12, 200), (5e-12, 100)])
def test_report_prints_the_known_product(tmp_path, capacitance, product):
    result = run_report(tmp_path, bench_table(capacitance))
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["ron_change_ohm"] == pytest.approx(20, rel=2e-2)
    assert printed["array_pf"] == pytest.approx(capacitance * 1e12, rel=1e-2)
    assert printed["ron_array_ps"] == pytest.approx(product, rel=3e-2)
    assert printed["range_pf"] == pytest.approx(capacitance * 1e12 / 20, rel=1e-2)
    assert printed["range_ron_array_ps"] == pytest.approx(product / 5, rel=3e-2)
    assert "# closest to the limit: xswitch.XM1 (sample_switch) gate sample to source vdda" in result.stdout
    assert printed["switch_uw"] == pytest.approx(0.36, rel=1e-3)
    assert printed["range_power_uw"] == pytest.approx(0.09, rel=1e-3)
    assert printed["junction_reverse_max_v"] >= 0 and printed["junction_forward_max_v"] >= 0
    assert "# largest reverse junction: x" in result.stdout


@pytest.mark.parametrize("main, second", [(2.3, 2.0), (2.0, 2.3)])
def test_report_prints_the_worse_terminal_voltage_of_both_switches(tmp_path, main, second):
    table = bench_table(10e-12)
    spike = (table["time"] > 1.0e-6) & (table["time"] < 1.01e-6)
    table["switch_gate"][spike] = table["switch_in"][spike] + main
    table["range_gate"][spike] = table["range_in"][spike] + second
    result = run_report(tmp_path, table)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["terminal_main_v"] == pytest.approx(main, abs=1e-4)
    assert printed["terminal_range_v"] == pytest.approx(second, abs=1e-4)
    assert printed["terminal_max_v"] == pytest.approx(max(main, second), abs=1e-4)
    if main > second:
        assert "# closest to the limit: xswitch.XM3 (sample_switch) gate gate to" in result.stdout
    else:
        assert "# closest to the limit: xrange_high.XM3 (sample_switch_range) gate gate to" in result.stdout


@pytest.mark.parametrize("main, second", [(0.3e-3, -0.8e-3), (-0.8e-3, 0.3e-3)])
def test_report_prints_the_worse_first_tracking_error(tmp_path, main, second):
    table = bench_table(10e-12)
    first = table["time"] < 400e-9
    table["switch_out"][first] += main
    table["range_out"][first] += second
    result = run_report(tmp_path, table)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["first_track_main_mv"] == pytest.approx(abs(main) * 1e3, abs=2e-4)
    assert printed["first_track_range_mv"] == pytest.approx(abs(second) * 1e3, abs=2e-4)
    assert printed["first_track_error_mv"] == pytest.approx(0.8, abs=2e-4)
    side = "range" if abs(second) > abs(main) else "main"
    assert f"# first tracking phase: worse on the {side} switch" in result.stdout


def test_report_without_the_range_switch_fails(tmp_path):
    table = bench_table(10e-12)
    del table["range_out"]
    result = run_report(tmp_path, table)
    assert result.returncode != 0
    assert "missing columns range_out" in result.stderr
    assert "terminal_max_v" not in result.stdout


def test_report_without_the_ramp_fails(tmp_path):
    table = bench_table(10e-12)
    late = table["time"] > 4.1e-6
    table["source_voltage"][late] = 0.25
    table["switch_in"][late] = table["switch_out"][late] = 0.25
    result = run_report(tmp_path, table)
    assert result.returncode != 0
    assert "ron_array_ps" not in result.stdout


def test_missing_and_garbled_files(tmp_path):
    with pytest.raises(ValueError, match="non-finite"):
        load(CASES / "switch_garbled.txt", switch.COLUMNS)
    with pytest.raises(ValueError, match="line 3 has 5 fields"):
        load(CASES / "switch_truncated.txt", switch.COLUMNS)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    (tmp_path / "cells.spice").write_text((CASES / "switch_cells.spice").read_text())
    result = subprocess.run([sys.executable, "-m", "stoke.switch"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "switch.txt: cannot read" in result.stderr
    assert "ron_max_ohm" not in result.stdout


def range_resistance(level):
    return 600 + 400 * (level - 0.9) ** 2


def alone_table(main_capacitance, range_capacitance):
    """Both switches on the same ramp, each through its own curve into its own load."""
    time = np.arange(0, 1.95e-6, 0.5e-9)
    sample = np.where(((time > 25e-9) & (time < 400e-9)) | ((time > 1025e-9) & (time < 1900e-9)), 1.8, 0.0)
    source = np.interp(time, [0, 700e-9, 705e-9, 1300e-9, 1560e-9, 1620e-9, 1880e-9],
                       [0.9, 0.9, 0.25, 0.25, 1.55, 1.55, 0.25])
    table = {"time": time, "source_voltage": source, "sample_voltage": sample}
    for name, capacitance, curve in (("main", main_capacitance, known_resistance),
                                     ("range", range_capacitance, range_resistance)):
        current = capacitance * np.gradient(source, time)
        node = source - switch.SOURCE_RESISTANCE * current
        table[f"{name}_in"] = node
        table[f"{name}_out"] = node - curve(node) * current
    return table


def run_alone(folder, table):
    names = list(table)
    np.savetxt(folder / "switch_alone.txt", np.column_stack([table[name] for name in names]),
               header=" ".join(names), comments="")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8")
    return subprocess.run([sys.executable, "-m", "stoke.switch", "alone"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


@pytest.mark.parametrize("main_capacitance, range_capacitance", [(10e-12, 0.4e-12), (0.4e-12, 10e-12)])
def test_alone_prints_each_switch_its_own_product(tmp_path, main_capacitance, range_capacitance):
    result = run_alone(tmp_path, alone_table(main_capacitance, range_capacitance))
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["main_ron_change_ohm"] == pytest.approx(20, rel=2e-2)
    assert printed["range_ron_change_ohm"] == pytest.approx(100, rel=2e-2)
    assert printed["main_load_pf"] == pytest.approx(main_capacitance * 1e12, rel=1e-2)
    assert printed["range_load_pf"] == pytest.approx(range_capacitance * 1e12, rel=1e-2)
    assert printed["main_ron_load_ps"] == pytest.approx(20 * main_capacitance * 1e12, rel=3e-2)
    assert printed["range_ron_load_ps"] == pytest.approx(100 * range_capacitance * 1e12, rel=3e-2)


def test_alone_fails_on_a_switch_that_does_not_track(tmp_path):
    table = alone_table(10e-12, 0.4e-12)
    table["range_out"] = np.clip(table["range_out"], 0.25, 1.0)
    result = run_alone(tmp_path, table)
    assert result.returncode != 0
    assert "range switch: top plate does not ramp across" in result.stderr
    assert "ron_load_ps" not in result.stdout


def test_alone_fails_on_a_missing_column_or_file(tmp_path):
    table = alone_table(10e-12, 0.4e-12)
    del table["range_out"]
    result = run_alone(tmp_path, table)
    assert result.returncode != 0
    assert "missing columns range_out" in result.stderr
    (tmp_path / "switch_alone.txt").unlink()
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, "-m", "stoke.switch", "alone"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "switch_alone.txt: cannot read" in result.stderr


def test_extracted_devices_take_their_schematic_names():
    reference = [("XM3", "out", "gate", "in", "vss"), ("XM12", "gate", "vdda", "stack", "vss"),
                 ("XM7", "bottom", "gate", "in", "vss")]
    extracted = [("X8", "stack", "vdda", "gate", "vss"), ("X16", "out", "gate", "in", "vss"),
                 ("X4", "bottom", "gate", "in", "vdda"), ("X5", "a", "b", "c", "vss")]
    named = switch.schematic_names(extracted, reference)
    assert named == [("XM12", "gate", "vdda", "stack", "vss"), ("XM3", "out", "gate", "in", "vss"),
                     ("X4", "bottom", "gate", "in", "vdda"), ("X5", "a", "b", "c", "vss")]


def test_split_or_doubled_devices_keep_their_own_names():
    reference = [("XM3", "out", "gate", "in", "vss")]
    extracted = [("X1", "out", "gate", "in", "vss"), ("X2", "in", "gate", "out", "vss")]
    assert switch.schematic_names(extracted, reference) == extracted
    doubled = reference + [("XM30", "in", "gate", "out", "vss")]
    assert switch.schematic_names(extracted[:1], doubled) == extracted[:1]


def test_report_names_an_extracted_device_as_the_schematic_does(tmp_path):
    cells = (CASES / "switch_cells.spice").read_text().replace("XM1 sample_b sample vdda vdda", "X7 vdda sample sample_b vdda")
    table = bench_table(10e-12)
    names = list(table)
    np.savetxt(tmp_path / "switch.txt", np.column_stack([table[name] for name in names]),
               header=" ".join(names), comments="")
    (tmp_path / "cells.spice").write_text(cells)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, "-m", "stoke.switch"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "# closest to the limit: xswitch.XM1 (sample_switch) gate sample to source vdda" in result.stdout


def junction_table(drain, source):
    """One NMOS and one PMOS over three points: the NMOS drain and the PMOS source move."""
    time = np.array([0.0, 1e-6, 2e-6])
    return {"time": time, "switch_d": np.array([0.0, drain, 0.0]), "switch_s": np.array([1.8, 1.8, 1.8 + source]),
            "switch_vss": np.zeros(3), "switch_well": np.full(3, 1.8), "switch_g": np.zeros(3)}


@pytest.mark.parametrize("drain, source", [(2.9, 0.4), (1.2, 0.7)])
def test_junctions_take_each_polarity_the_right_way(drain, source):
    mos = [("XN", "d", "g", "vss", "vss"), ("XP", "vss", "g", "s", "well")]
    result = switch.junctions(junction_table(drain, source), mos, ["n", "p"])
    # NMOS: drain above its bulk is reverse bias; PMOS: source above its well is forward bias
    assert result["XN"][0] == pytest.approx(drain)
    assert result["XP"][1] == pytest.approx(source)
    assert result["XP"][2] == pytest.approx(2e-6)
    # the PMOS drain at vss sits 1.8 V below its well, reversed
    assert result["XP"][0] == pytest.approx(1.8)
    swapped = switch.junctions(junction_table(drain, source), mos, ["p", "n"])
    assert swapped["XN"][1] == pytest.approx(drain)


def test_junctions_refuse_missing_types_and_nets():
    mos = [("XN", "d", "g", "vss", "vss")]
    with pytest.raises(ValueError, match="1 device types for 2 devices"):
        switch.junctions(junction_table(1.0, 0.1), mos * 2, ["n"])
    with pytest.raises(ValueError, match="unknown device type"):
        switch.junctions(junction_table(1.0, 0.1), mos, ["x"])
    with pytest.raises(ValueError, match="net q was not saved"):
        switch.junctions(junction_table(1.0, 0.1), [("XN", "q", "g", "vss", "vss")], ["n"])


def test_kinds_follow_the_device_order():
    assert switch.kinds(CASES / "switch_cells.spice", "sample_switch") == ["p", "n"]
    assert switch.kinds(CASES / "switch_cells.spice", "sample_switch_range") == ["p", "n"]
