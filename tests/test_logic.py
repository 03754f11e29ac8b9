"""SAR logic in Icarus and through its d_cosim interface in ngspice."""

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build" / "logic"
LIBRARY = BUILD / "sar_logic_cosim.so"
SOURCES = [ROOT / "rtl" / "sar_logic.sv", ROOT / "rtl" / "sar_logic_cosim.sv"]
MUX_BUILD = ROOT / "build" / "logic_mux"
MUX_LIBRARY = MUX_BUILD / "sar_logic_mux_cosim.so"
MUX_SOURCES = [ROOT / "rtl" / name for name in ("sar_logic.sv", "channel_sequencer.sv", "sar_logic_mux.sv",
                                                 "sar_logic_mux_cosim.sv")]

PERIOD = 62.5e-9
VDD = 1.8
CODES = [718, 305]
SAMPLE_P = 0b10_0000_0000
SAMPLE_N = 0b01_1111_1111
EDGES = 34
OUTPUT_DELAY = 3e-9


def build_library(build=BUILD, library=LIBRARY, sources=SOURCES, top="sar_logic_cosim"):
    """Build a d_cosim library as `make logic` does, when it is missing or older than its RTL."""
    newest = max(source.stat().st_mtime for source in sources)
    if library.exists() and library.stat().st_mtime >= newest:
        return
    for tool in ("ngspice", "verilator"):
        assert shutil.which(tool), f"{tool} is not installed, so the logic library cannot be built"
    shutil.rmtree(build / "_obj_dir", ignore_errors=True)
    (build / ".so").unlink(missing_ok=True)
    build.mkdir(parents=True, exist_ok=True)
    command = ["ngspice", "vlnggen", "--", "-j", "2", "--top-module", top,
               *[os.path.relpath(source, build) for source in sources]]
    with tempfile.TemporaryDirectory() as home:
        run = subprocess.run(command, cwd=build, env=os.environ | {"HOME": home},
                             capture_output=True, text=True, timeout=300)
    (build / "build.log").write_text(run.stdout + run.stderr)
    # vlnggen exits 0 after a failed compile and names the library after a .v source, so an
    # .sv build leaves a bare ".so"
    assert (build / ".so").exists(), f"vlnggen built no library, see {build / 'build.log'}"
    (build / ".so").replace(library)


def read_waveforms(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.exists():
        raise FileNotFoundError(f"{path} was not written")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if header[:1] != ["time"] or any(name not in header for name in names):
        raise ValueError(f"{path} lacks columns {[name for name in names if name not in header]}")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows or any(len(row) != len(header) for row in rows):
        raise ValueError(f"{path} has truncated rows")
    table = np.array(rows, dtype=float)
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path} holds non-finite values or a time axis that does not increase")
    return {name: table[:, header.index(name)] for name in ["time", *names]}


def crossings(time, voltage, rising):
    """Times where a signal crosses half the supply in one direction, by linear interpolation."""
    above = voltage > VDD / 2
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    fraction = (VDD / 2 - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def level(waves, name, when):
    """Logic level of a node at a time, which must be a clean rail."""
    voltage = np.interp(when, waves["time"], waves[name])
    assert voltage < 0.2 * VDD or voltage > 0.8 * VDD, f"{name} at {voltage:.3f} V at {when * 1e9:.2f} ns"
    return int(voltage > VDD / 2)


def word(waves, prefix, when):
    return sum(level(waves, f"{prefix}{bit}", when) << bit for bit in range(10))


def expected_arrays(cycle, code):
    """dacp and dacn for a cycle of a conversion whose decisions are code."""
    if cycle < 7:
        return SAMPLE_P, SAMPLE_N
    under_test = 15 - cycle
    decided = ~((1 << (under_test + 1)) - 1) & 0x3FF
    dacp = (~code & decided) | (1 << under_test)
    dacn = (code & decided) | ((1 << under_test) - 1)
    return dacp, dacn


def test_expected_arrays_follow_the_convention():
    assert expected_arrays(6, 0b1111111111) == (SAMPLE_P, SAMPLE_N)
    assert expected_arrays(7, 0b1000000000) == (0b01_0000_0000, 0b10_1111_1111)
    assert expected_arrays(7, 0b0000000000) == (0b11_0000_0000, 0b00_1111_1111)
    assert expected_arrays(15, 0b1011001110) == (0b0100110001, 0b1011001110)


def test_rtl_sequence_in_icarus(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    binary = tmp_path / "logic_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(SOURCES[0]), str(CASES / "logic_tb.sv")],
                   check=True, capture_output=True, text=True, timeout=60)
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=60)
    figures = dict(re.findall(r"(?m)^(checks|failures) = (\d+)$", run.stdout))
    assert figures.get("failures") == "0", run.stdout
    assert figures.get("checks") == "157", run.stdout


@pytest.fixture(scope="module")
def library():
    build_library()
    return LIBRARY


def test_vlnggen_port_order(library):
    outputs = (BUILD / "_obj_dir" / "outputs.h").read_text()
    inputs = (BUILD / "_obj_dir" / "inputs.h").read_text()
    assert re.findall(r"VL_DATA\((.*)\)", outputs) == ["16,array_n,10,0", "16,array_p,10,0", "16,code,10,0"]
    assert re.findall(r"VL_DATA\((.*)\)", inputs) == ["8,in_bits,2,0"]


def run_case(folder, interface, case, names):
    """Run a case deck beside its interface netlist and read the waveforms that it writes."""
    text = (ROOT / "benches" / interface).read_text()
    (folder / interface).write_text(re.sub(r"\$ROOT\b", str(ROOT), text))
    shutil.copy(CASES / case, folder)
    run = subprocess.run(["ngspice", "-b", case], cwd=folder, capture_output=True, text=True, timeout=180)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert not re.search(r"(?im)^error|cannot open", run.stdout + run.stderr), run.stdout[-2000:]
    return read_waveforms(folder / case.replace(".sp", ".txt"), names)


@pytest.fixture(scope="module")
def waves(library, tmp_path_factory):
    names = ["clk", "cmp", "sample", "cmp_en", "valid",
             *[f"{prefix}{bit}" for prefix in ("dacp", "dacn", "data") for bit in range(10)]]
    result = run_case(tmp_path_factory.mktemp("logic_cosim"), "sar_logic_io.sp", "logic_cosim.sp", names)
    assert result["time"][-1] > 2.09e-6, "the transient stopped early"
    return result


def clock_edges(waves):
    edges = crossings(waves["time"], waves["clk"], rising=True)
    assert len(edges) == EDGES
    assert np.allclose(np.diff(edges), PERIOD, atol=1e-12)
    return edges


def test_pulse_lengths(waves):
    time = waves["time"]
    # the first conversion after reset reports no valid
    for name, cycles, pulses in (("sample", 6, 2), ("cmp_en", 10, 2), ("valid", 1, 1)):
        rises = crossings(time, waves[name], rising=True)
        falls = crossings(time, waves[name], rising=False)
        complete = [(rise, falls[falls > rise][0]) for rise in rises if np.any(falls > rise)]
        assert len(complete) == pulses, f"{name} has {len(complete)} complete pulses"
        for rise, fall in complete:
            assert abs(fall - rise - cycles * PERIOD) < 1e-9, f"{name} high for {(fall - rise) * 1e9:.2f} ns"


def test_outputs_follow_the_rising_edge(waves):
    edges = clock_edges(waves)
    for name in ["sample", "cmp_en", "valid", *[f"{prefix}{bit}" for prefix in ("dacp", "dacn", "data")
                                                for bit in range(10)]]:
        for rising in (True, False):
            for change in crossings(waves["time"], waves[name], rising):
                assert np.any(edges <= change), f"{name} moves before the first rising edge"
                delay = change - edges[edges <= change][-1]
                assert 0 < delay < OUTPUT_DELAY, f"{name} moves {delay * 1e9:.2f} ns after a rising edge"


def test_arrays_and_code_each_cycle(waves):
    edges = clock_edges(waves)
    for edge, start in enumerate(edges):
        cycle, conversion = edge % 16, edge // 16
        late = start + 0.9 * PERIOD
        code = CODES[conversion] if conversion < len(CODES) else None
        assert level(waves, "sample", late) == (cycle < 6)
        assert level(waves, "cmp_en", late) == (cycle >= 6)
        assert level(waves, "valid", late) == (cycle == 0 and conversion > 1)
        if cycle < 7 or code is not None:
            assert (word(waves, "dacp", late), word(waves, "dacn", late)) == expected_arrays(cycle, code), \
                f"arrays in cycle {cycle} of conversion {conversion}"
        assert word(waves, "data", late) == (CODES[conversion - 1] if conversion else 0)


def test_data_at_valid(waves):
    rises = crossings(waves["time"], waves["valid"], rising=True)
    codes = [word(waves, "data", rise + PERIOD / 2) for rise in rises]
    assert codes == CODES[1:]


# Multiplexed mode: channels 5 and 30 enabled, reset released before the second rising edge
MUX_RISES = {5: [7, 39], 30: [23, 55]}
MUX_FALLS = {5: [22, 54], 30: [38]}
MUX_SAMPLED = [None, 5, 30, 5]
MUX_REPORTS = [(31, 5), (47, 30), (63, 5)]
MUX_EDGES = 66


@pytest.fixture(scope="module")
def mux_library():
    build_library(MUX_BUILD, MUX_LIBRARY, MUX_SOURCES, "sar_logic_mux_cosim")
    return MUX_LIBRARY


def test_vlnggen_port_order_of_the_mux_wrapper(mux_library):
    outputs = (MUX_BUILD / "_obj_dir" / "outputs.h").read_text()
    inputs = (MUX_BUILD / "_obj_dir" / "inputs.h").read_text()
    assert re.findall(r"VL_DATA\((.*)\)", outputs) == [
        "8,channel,4,0", "16,array_n,10,0", "16,array_p,10,0", "16,code,10,0",
        "16,select_0_10,10,0", "16,select_11_21,10,0", "16,select_22_32,10,0"]
    # a 32-bit input has no size in its macro
    assert re.findall(r"VL_DATA\((.*)\)", inputs) == ["8,in_bits,2,0", ",ch_enable,31,0"]


@pytest.fixture(scope="module")
def mux_waves(mux_library, tmp_path_factory):
    names = ["clk", "cmp", "sample", "valid", *[f"data{bit}" for bit in range(10)],
             *[f"channel{bit}" for bit in range(5)], *[f"sel{index}" for index in range(33)]]
    result = run_case(tmp_path_factory.mktemp("logic_mux_cosim"), "sar_logic_mux_io.sp", "logic_mux_cosim.sp",
                      names)
    assert result["time"][-1] > 4.09e-6, "the transient stopped early"
    return result


def mux_edges(waves):
    """Rising edges after the release of reset; the first edge of the clock comes while rst_n is low."""
    edges = crossings(waves["time"], waves["clk"], rising=True)
    assert len(edges) == MUX_EDGES
    assert np.allclose(np.diff(edges), PERIOD, atol=1e-12)
    return edges[1:]


def edge_of(edges, change):
    """Index of the rising edge that a change of an output follows."""
    assert np.any(edges <= change), f"a change at {change * 1e9:.2f} ns before the first edge after reset"
    index = int(np.flatnonzero(edges <= change)[-1])
    assert 0 < change - edges[index] < OUTPUT_DELAY, f"a change {(change - edges[index]) * 1e9:.2f} ns after an edge"
    return index


def channel_word(waves, when):
    return sum(level(waves, f"channel{bit}", when) << bit for bit in range(5))


def test_select_edges(mux_waves):
    edges = mux_edges(mux_waves)
    for index in range(33):
        voltage = mux_waves[f"sel{index}"]
        rises = [edge_of(edges, change) for change in crossings(mux_waves["time"], voltage, rising=True)]
        falls = [edge_of(edges, change) for change in crossings(mux_waves["time"], voltage, rising=False)]
        assert (rises, falls) == (MUX_RISES.get(index, []), MUX_FALLS.get(index, [])), f"sel{index}"
        if index not in MUX_RISES:
            assert np.all(voltage < 0.2 * VDD), f"sel{index} leaves ground"


def test_selects_break_before_make(mux_waves):
    high = np.array([mux_waves[f"sel{index}"] > VDD / 2 for index in range(33)])
    assert np.max(np.sum(high, axis=0)) == 1
    falls = np.sort(np.concatenate([crossings(mux_waves["time"], mux_waves[f"sel{index}"], rising=False)
                                    for index in range(33)]))
    for index in range(33):
        for rise in crossings(mux_waves["time"], mux_waves[f"sel{index}"], rising=True):
            before = falls[falls < rise]
            if before.size:
                assert rise - before[-1] > PERIOD - 0.5e-9, f"sel{index} rises {(rise - before[-1]) * 1e9:.2f} ns after a fall"


def test_sampled_channel_is_selected(mux_waves):
    instants = crossings(mux_waves["time"], mux_waves["sample"], rising=False)
    assert len(instants) == len(MUX_SAMPLED)
    for instant, channel in zip(instants, MUX_SAMPLED):
        selected = [index for index in range(33) if level(mux_waves, f"sel{index}", instant) == 1]
        assert selected == ([] if channel is None else [channel]), f"at {instant * 1e9:.2f} ns"


def test_channel_and_data_of_each_report(mux_waves):
    edges = mux_edges(mux_waves)
    rises = crossings(mux_waves["time"], mux_waves["valid"], rising=True)
    reports = [(edge_of(edges, rise), channel_word(mux_waves, rise + PERIOD / 2)) for rise in rises]
    assert reports == MUX_REPORTS
    for edge, _ in MUX_REPORTS:
        # bit b was decided at the edge b cycles before the report's, and bit 0 at the report's own
        want = sum(level(mux_waves, "cmp", edges[edge - bit]) << bit for bit in range(10))
        assert word(mux_waves, "data", edges[edge] + PERIOD / 2) == want

    # channel and data change only with a rising valid
    for name in [*[f"channel{bit}" for bit in range(5)], *[f"data{bit}" for bit in range(10)]]:
        for rising in (True, False):
            for change in crossings(mux_waves["time"], mux_waves[name], rising):
                assert edge_of(edges, change) in [edge for edge, _ in MUX_REPORTS], f"{name} moves without valid"
    assert channel_word(mux_waves, edges[MUX_REPORTS[0][0]] - PERIOD / 2) == 0
