"""The logic's command bench: parsing of its testbenches' output, and runs on the RTL."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import stoke.logic as logic
from stoke.logic import LogicBenchError, measure, parse

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"


def case(name):
    return (CASES / name).read_text()


def test_bench_figures_are_read_by_name():
    figures = parse(case("logic_bench_output.txt"), "sar_logic_tb")
    assert figures == {"inputs": 4711, "conversions": 4690, "codes_covered": 1021, "checks": 904888,
                       "failures": 3}


def test_reset_figures_are_read_by_name():
    figures = parse(case("logic_reset_output.txt"), "sar_logic_reset_tb")
    assert figures == {"reset_cases": 12, "reset_checks": 7663, "unknown_outputs": 4, "wrong_reset_values": 2}


def test_mux_figures_are_read_by_name():
    assert parse(case("logic_mux_bench_output.txt"), "sar_logic_mux_tb") == {
        "mux_conversions": 132, "mux_reports": 108, "mux_checks": 28439, "mux_overlaps": 106, "mux_failures": 2034}
    assert parse(case("logic_mux_reset_output.txt"), "sar_logic_mux_reset_tb") == {
        "mux_reset_cases": 10, "mux_reset_checks": 6350, "mux_unknown_outputs": 192046,
        "mux_wrong_reset_values": 5144}


OUTPUTS = {"sar_logic_tb": "logic_bench_output.txt", "sar_logic_reset_tb": "logic_reset_output.txt",
           "sar_logic_mux_tb": "logic_mux_bench_output.txt", "sar_logic_mux_reset_tb": "logic_mux_reset_output.txt"}


def test_failures_add_every_testbench(monkeypatch, tmp_path):
    monkeypatch.setattr(logic, "simulate", lambda bench, folder, rtl: case(OUTPUTS[bench]))
    figures, mismatches = measure(tmp_path)
    assert (figures["bench_failures"], figures["wrong_reset_values"]) == (3, 2)
    assert (figures["mux_failures"], figures["mux_wrong_reset_values"]) == (2034, 5144)
    assert figures["failures"] == 3 + 2 + 2034 + 5144
    assert (figures["reset_unknown_outputs"], figures["unknown_outputs"]) == (4, 4 + 192046)
    assert mismatches[0].startswith("sar_logic_tb: mismatch at 2109.00 ns")
    assert len(mismatches) == logic.SHOWN_MISMATCHES


def test_failures_of_the_mux_alone_count(monkeypatch, tmp_path):
    clean = {"sar_logic_tb": case("logic_bench_output.txt").replace("failures = 3", "failures = 0"),
             "sar_logic_reset_tb": case("logic_reset_output.txt").replace("unknown_outputs = 4", "unknown_outputs = 0")
                                                                  .replace("wrong_reset_values = 2",
                                                                           "wrong_reset_values = 0")}
    monkeypatch.setattr(logic, "simulate", lambda bench, folder, rtl: clean.get(bench) or case(OUTPUTS[bench]))
    figures, _ = measure(tmp_path)
    assert (figures["failures"], figures["unknown_outputs"]) == (2034 + 5144, 192046)


@pytest.mark.parametrize("name, bench, message", [
    ("logic_bench_garbled.txt", "sar_logic_tb", "garbled"),
    ("logic_bench_missing.txt", "sar_logic_tb", "printed no checks"),
    ("logic_bench_no_conversions.txt", "sar_logic_tb", "checked nothing: conversions"),
    ("logic_reset_no_checks.txt", "sar_logic_reset_tb", "checked nothing: reset_checks"),
    ("logic_bench_unfinished.txt", "sar_logic_tb", "did not finish"),
    ("logic_reset_output.txt", "sar_logic_tb", "did not finish"),
    ("logic_bench_output.txt", "sar_logic_reset_tb", "did not finish"),
    ("logic_mux_bench_no_reports.txt", "sar_logic_mux_tb", "checked nothing: mux_reports"),
    ("logic_mux_reset_unfinished.txt", "sar_logic_mux_reset_tb", "did not finish"),
    ("logic_bench_output.txt", "sar_logic_mux_tb", "did not finish"),
    ("logic_mux_bench_output.txt", "sar_logic_tb", "did not finish"),
])
def test_bad_output_fails(name, bench, message):
    with pytest.raises(LogicBenchError, match=message):
        parse(case(name), bench)


def test_figure_printed_twice_fails():
    with pytest.raises(LogicBenchError, match="twice"):
        parse(case("logic_bench_output.txt") + "failures = 0\n", "sar_logic_tb")


def test_stopped_simulation_fails(monkeypatch, tmp_path):
    benches = tmp_path / "benches"
    benches.mkdir()
    shutil.copy(CASES / "logic_bench_stalled.sv", benches / "sar_logic_tb.sv")
    monkeypatch.setattr(logic, "BENCH_FOLDER", benches)
    with pytest.raises(LogicBenchError, match="exit code 1"):
        measure(tmp_path / "run")


def test_compile_error_fails(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    (rtl / "sar_logic.sv").write_text("module sar_logic (input logic clk\nendmodule\n")
    with pytest.raises(LogicBenchError, match="sar_logic_tb did not compile"):
        measure(tmp_path / "run", rtl)


def test_compile_error_of_the_sequencer_fails(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    (rtl / "channel_sequencer.sv").unlink()
    with pytest.raises(LogicBenchError, match="sar_logic_mux_tb did not compile"):
        measure(tmp_path / "run", rtl)


def test_command_fails_without_icarus_or_folder(tmp_path):
    command = [sys.executable, "-m", "stoke.logic"]
    environment = {"PATH": str(tmp_path), "SIGNOFF_DIR": str(tmp_path), "PYTHONPATH": str(ROOT)}
    run = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert run.returncode != 0 and "iverilog is not installed" in run.stderr
    assert " = " not in run.stdout

    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    run = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert run.returncode != 0 and "SIGNOFF_DIR is not set" in run.stderr


def test_rtl_passes_every_testbench(tmp_path):
    figures, mismatches = measure(tmp_path)
    assert figures["failures"] == 0 and figures["unknown_outputs"] == 0, mismatches
    assert figures["conversions"] >= 1000 and figures["codes_covered"] == 1024
    assert figures["reset_checks"] > 1000 and figures["mux_reset_checks"] > 1000
    assert figures["mux_reports"] >= 100


def patched_rtl(tmp_path, fault):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    subprocess.run(["patch", "-p1", "-i", str(FAULTS / fault)], cwd=copy, check=True, capture_output=True)
    return copy / "rtl"


def test_fault_fails_the_bench(tmp_path):
    figures, _ = measure(tmp_path / "run", patched_rtl(tmp_path, "data_lsb_dropped.patch"))
    assert figures["bench_failures"] > 0 and figures["failures"] > 0
    assert figures["codes_covered"] == 512


def test_select_overlap_fails_the_bench(tmp_path):
    figures, mismatches = measure(tmp_path / "run", patched_rtl(tmp_path, "select_overlap.patch"))
    assert figures["bench_failures"] == 0 and figures["wrong_reset_values"] == 0
    assert figures["mux_failures"] > 0 and figures["mux_wrong_reset_values"] > 0
    assert figures["mux_overlaps"] > 0 and figures["failures"] > 0
