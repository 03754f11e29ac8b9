"""Command bench of the SAR logic: the core's and the multiplexed mode's testbenches and reset tests in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BENCH_FOLDER = ROOT / "benches"

CORE = ("sar_logic.sv",)
MUX = ("sar_logic.sv", "channel_sequencer.sv", "sar_logic_mux.sv")

# RTL of each testbench, the figures it prints before its last line, and those that must not be zero
SOURCES = {
    "sar_logic_tb": CORE,
    "sar_logic_reset_tb": CORE,
    "sar_logic_mux_tb": MUX,
    "sar_logic_mux_reset_tb": MUX,
}
FIGURES = {
    "sar_logic_tb": ("inputs", "conversions", "codes_covered", "checks", "failures"),
    "sar_logic_reset_tb": ("reset_cases", "reset_checks", "unknown_outputs", "wrong_reset_values"),
    "sar_logic_mux_tb": ("mux_conversions", "mux_reports", "mux_checks", "mux_overlaps", "mux_failures"),
    "sar_logic_mux_reset_tb": ("mux_reset_cases", "mux_reset_checks", "mux_unknown_outputs",
                               "mux_wrong_reset_values"),
}
NONZERO = {
    "sar_logic_tb": ("inputs", "conversions", "checks"),
    "sar_logic_reset_tb": ("reset_cases", "reset_checks"),
    "sar_logic_mux_tb": ("mux_conversions", "mux_reports", "mux_checks"),
    "sar_logic_mux_reset_tb": ("mux_reset_cases", "mux_reset_checks"),
}
PRINTED = ("inputs", "conversions", "codes_covered", "checks", "bench_failures", "reset_cases", "reset_checks",
           "wrong_reset_values", "reset_unknown_outputs", "mux_conversions", "mux_reports", "mux_checks",
           "mux_overlaps", "mux_failures", "mux_reset_cases", "mux_reset_checks", "mux_wrong_reset_values",
           "mux_unknown_outputs", "failures", "unknown_outputs")
SHOWN_MISMATCHES = 5


class LogicBenchError(ValueError):
    pass


def parse(text, bench):
    """Figures printed as 'name = count' by a testbench that reached its last line."""
    names = FIGURES[bench]
    figures = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in names:
            continue
        match = re.fullmatch(r"(\w+) = (\d+)", line.strip())
        if not match:
            raise LogicBenchError(f"{bench} printed a garbled line: {line!r}")
        if match[1] in figures:
            raise LogicBenchError(f"{bench} printed {match[1]} twice")
        figures[match[1]] = int(match[2])

    if not re.search(rf"(?m)^end of {bench}$", text):
        raise LogicBenchError(f"{bench} did not finish")
    missing = [name for name in names if name not in figures]
    if missing:
        raise LogicBenchError(f"{bench} printed no {', '.join(missing)}")
    empty = [name for name in NONZERO[bench] if figures[name] == 0]
    if empty:
        raise LogicBenchError(f"{bench} checked nothing: {', '.join(empty)} is 0")
    return figures


def simulate(bench, folder, rtl=RTL):
    """Compile and run one testbench on the RTL in the folder rtl, and return what it printed."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise LogicBenchError(f"{tool} is not installed")

    binary = folder / f"{bench}.vvp"
    sources = [str(Path(rtl) / name) for name in SOURCES[bench]] + [str(BENCH_FOLDER / f"{bench}.sv")]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *sources], capture_output=True, text=True)
    (folder / f"{bench}.compile.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not binary.exists():
        raise LogicBenchError(f"{bench} did not compile: {(build.stdout + build.stderr).strip()[-800:]}")

    run = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)
    output = run.stdout + run.stderr
    (folder / f"{bench}.log").write_text(output)
    if run.returncode != 0:
        raise LogicBenchError(f"{bench} stopped with exit code {run.returncode}: {output.strip()[-800:]}")
    return output


def measure(folder, rtl=RTL):
    """Every testbench on the RTL; failures and unknown_outputs add up those of every testbench."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    mismatches = []
    for bench in FIGURES:
        output = simulate(bench, folder, rtl)
        figures |= parse(output, bench)
        mismatches += [f"{bench}: {line}" for line in output.splitlines() if re.match(r"(mismatch|case \d+) at ", line)]

    figures["bench_failures"] = figures["failures"]
    figures["reset_unknown_outputs"] = figures["unknown_outputs"]
    figures["failures"] = (figures["bench_failures"] + figures["wrong_reset_values"] + figures["mux_failures"]
                           + figures["mux_wrong_reset_values"])
    figures["unknown_outputs"] = figures["reset_unknown_outputs"] + figures["mux_unknown_outputs"]
    return figures, mismatches[:SHOWN_MISMATCHES]


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise LogicBenchError("SIGNOFF_DIR is not set")
        figures, mismatches = measure(folder)
    except LogicBenchError as error:
        raise SystemExit(f"stoke.logic: {error}")

    for line in mismatches:
        print(line, file=sys.stderr)
    for name in PRINTED:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main()
