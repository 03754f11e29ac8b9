"""The logic's command bench: parsing of both testbenches' output, and runs on the RTL."""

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
FAULT = ROOT / "tests" / "faults" / "data_lsb_dropped.patch"


def case(name):
    return (CASES / name).read_text()


def test_bench_figures_are_read_by_name():
    figures = parse(case("logic_bench_output.txt"), "sar_logic_tb")
    assert figures == {"inputs": 4711, "conversions": 4690, "codes_covered": 1021, "checks": 904888,
                       "failures": 3}


def test_reset_figures_are_read_by_name():
    figures = parse(case("logic_reset_output.txt"), "sar_logic_reset_tb")
    assert figures == {"reset_cases": 12, "reset_checks": 7663, "unknown_outputs": 4, "wrong_reset_values": 2}


def test_failures_add_wrong_reset_values(monkeypatch, tmp_path):
    outputs = {"sar_logic_tb": case("logic_bench_output.txt"), "sar_logic_reset_tb": case("logic_reset_output.txt")}
    monkeypatch.setattr(logic, "simulate", lambda bench, folder, rtl: outputs[bench])
    figures, mismatches = measure(tmp_path)
    assert (figures["bench_failures"], figures["wrong_reset_values"], figures["failures"]) == (3, 2, 5)
    assert figures["unknown_outputs"] == 4
    assert mismatches[0].startswith("mismatch at 2109.00 ns")
    assert len(mismatches) == logic.SHOWN_MISMATCHES


@pytest.mark.parametrize("name, bench, message", [
    ("logic_bench_garbled.txt", "sar_logic_tb", "garbled"),
    ("logic_bench_missing.txt", "sar_logic_tb", "printed no checks"),
    ("logic_bench_no_conversions.txt", "sar_logic_tb", "checked nothing: conversions"),
    ("logic_reset_no_checks.txt", "sar_logic_reset_tb", "checked nothing: reset_checks"),
    ("logic_bench_unfinished.txt", "sar_logic_tb", "did not finish"),
    ("logic_reset_output.txt", "sar_logic_tb", "did not finish"),
    ("logic_bench_output.txt", "sar_logic_reset_tb", "did not finish"),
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
    rtl = tmp_path / "sar_logic.sv"
    rtl.write_text("module sar_logic (input logic clk\nendmodule\n")
    with pytest.raises(LogicBenchError, match="did not compile"):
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


def test_rtl_passes_both_testbenches(tmp_path):
    figures, mismatches = measure(tmp_path)
    assert figures["failures"] == 0 and figures["unknown_outputs"] == 0, mismatches
    assert figures["conversions"] >= 1000 and figures["codes_covered"] == 1024
    assert figures["reset_checks"] > 1000


def test_fault_fails_the_bench(tmp_path):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl" / "sar_logic.sv", copy / "rtl")
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, check=True, capture_output=True)
    figures, _ = measure(tmp_path / "run", copy / "rtl" / "sar_logic.sv")
    assert figures["bench_failures"] > 0 and figures["failures"] > 0
    assert figures["codes_covered"] == 512
