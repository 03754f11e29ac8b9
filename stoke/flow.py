"""Logic of the multiplexed mode through the stock OpenROAD flow on sky130hd, with slack at four corners."""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "sar_logic_mux"
SOURCES = tuple(ROOT / "rtl" / name for name in ("sar_logic.sv", "channel_sequencer.sv", "sar_logic_mux.sv"))
SDC = ROOT / "rtl" / "sar_logic_mux.sdc"
PLATFORM = "sky130hd"
THREADS = 2

# The kit's slow cells are slower cold than hot at 1.60 V, so both temperatures are timed at each
# supply, and the slow and fast figures take the worse corner of their pair.
CORNER_LIBS = {
    "ss_n40C_1v60": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "ss_100C_1v60": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "ff_n40C_1v95": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
    "ff_100C_1v95": "sky130_fd_sc_hd__ff_100C_1v95.lib",
}
PAIRS = {
    "slow": ("ss_n40C_1v60", "ss_100C_1v60"),
    "fast": ("ff_n40C_1v95", "ff_100C_1v95"),
}

# The kit's flip-flops with a set pin take 1.2 ns to 1.9 ns from clock to a rising Q into 8 fF at
# ss_n40C_1v60, and dfrbp's inverted output 1.1 ns, against 0.8 ns for dfrtp. That is too much for
# the 2.5 ns budget of the array controls, so these are kept out and synthesis builds a register
# that resets to 1 from dfrtp and two inverters.
SLOW_FLIP_FLOPS = tuple(f"sky130_fd_sc_hd__{name}" for name in (
    "dfstp_1", "dfstp_2", "dfstp_4", "dfsbp_1", "dfsbp_2", "dfbbp_1", "dfbbn_1", "dfbbn_2", "dfrbp_1", "dfrbp_2"))

# The flow times every corner in one session, so its worst slack may differ a little from ours
SLACK_AGREEMENT = 0.05


def slack_name(kind, corner):
    # signoff records figure names in lower case, so they are printed that way
    return f"{kind}_slack_{corner.lower()}_ns"


# The pairs' figures are the locked rows, and each corner's own follow for the datasheet.
FIGURES = (("drc_violations",)
           + tuple(slack_name(kind, pair) for pair in PAIRS for kind in ("setup", "hold"))
           + tuple(slack_name(kind, corner) for corner in CORNER_LIBS for kind in ("setup", "hold")))


class FlowError(Exception):
    pass


def library_dir():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise FlowError("PDK_ROOT is not set")
    path = Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    for name in CORNER_LIBS.values():
        if not (path / name).is_file():
            raise FlowError(f"missing Liberty {path / name}")
    return path


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow's Makefile")
    return Path(home)


def flow_dirs(run_dir):
    """(results, reports, logs) of the one design in a run folder."""
    tail = Path(PLATFORM) / DESIGN / "base"
    return run_dir / "results" / tail, run_dir / "reports" / tail, run_dir / "logs" / tail


def hook_scripts():
    """Tcl sourced by the flow's own steps, keyed by the hook variable."""
    # conb_1 beside some cells breaks npc.2 in the GDS, so it gets a site of padding on each side
    # before every legalisation. Each step is a session of its own and forgets the padding.
    padding = "set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1\n"
    return {
        "PRE_DETAIL_PLACE_TCL": padding,
        "PRE_CTS_TCL": padding,
        "PRE_GLOBAL_ROUTE_TCL": padding,
    }


def config_text(run_dir, libs):
    # The flow reads each corner's Liberty from <CORNER>_LIB_FILES, the name in capitals.
    corners = "".join(f"export {corner.upper()}_LIB_FILES = {libs / lib}\n" for corner, lib in CORNER_LIBS.items())
    hooks = "".join(f"export {name} = {run_dir / 'hooks' / name.lower()}.tcl\n" for name in hook_scripts())
    return f"""\
export DESIGN_NAME = {DESIGN}
export PLATFORM = {PLATFORM}

export VERILOG_FILES = {' '.join(str(source) for source in SOURCES)}
export SDC_FILE = {SDC}
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export DONT_USE_CELLS += {' '.join(SLOW_FLIP_FLOPS)}

export CORNERS = {' '.join(CORNER_LIBS)}
{corners}export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.3

{hooks}"""


def write_run_folder(run_dir, libs):
    # A stale result must never be read as this run's, so the flow starts from nothing.
    for name in ("results", "logs", "reports", "objects", "timing", "hooks"):
        shutil.rmtree(run_dir / name, ignore_errors=True)
    (run_dir / "hooks").mkdir(parents=True, exist_ok=True)
    for name, text in hook_scripts().items():
        (run_dir / "hooks" / f"{name.lower()}.tcl").write_text(text)
    config = run_dir / "config.mk"
    config.write_text(config_text(run_dir, libs))
    return config


MAKE_VARIABLES = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")


def run_flow(run_dir, config):
    home = flow_home()
    # Yosys's abc hangs under a long TMPDIR. make runs from the run folder, so that a file that a
    # tool drops in its working directory stays out of the flow's own installation. A parallel
    # make above us (make -j2 test) would hand the flow its jobserver, and the flow's own
    # Makefile races under -j, so its make starts clean of the caller's flags.
    environment = {key: value for key, value in os.environ.items() if key not in MAKE_VARIABLES}
    environment.update(TMPDIR="/tmp", NUM_CORES=str(THREADS))
    command = ["make", "-C", str(run_dir), "-f", str(home / "Makefile"), f"DESIGN_CONFIG={config}",
               f"WORK_HOME={run_dir}", f"FLOW_HOME={home}", "finish"]
    with open(run_dir / "flow.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        tail = (run_dir / "flow.log").read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"the flow failed, see {run_dir / 'flow.log'}:\n" + "\n".join(tail))


def timing_script(corner, lib, results, report):
    """OpenSTA session at one corner: the routed design with only that corner's Liberty loaded."""
    checks = "-no_input_delay -no_output_delay -unconstrained_endpoints -multiple_clock -no_clock -loops"
    return f"""\
read_liberty {lib}
read_db {results / '6_final.odb'}
read_spef {results / '6_final.spef'}
read_sdc {SDC}
set_propagated_clock [all_clocks]

sta::redirect_file_begin {report}
sta::report_line "corner {corner}"
sta::report_line "check_setup begin"
check_setup -verbose {checks}
sta::report_line "check_setup end"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_checks -path_delay max -format full_clock_expanded -fields {{slew cap}} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {{slew cap}} -digits 3
sta::redirect_file_end
"""


def run_timing(run_dir, libs):
    # The flow's final report gives one worst slack over all corners, so each corner is timed
    # again here on the routed design with the SPEF that the flow extracted (one nominal
    # extraction serves every corner) and the committed SDC with its derates.
    results, _, _ = flow_dirs(run_dir)
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {name}")
    # the same binary as the flow's own default OPENROAD_EXE
    openroad = flow_home().parent / "tools" / "install" / "OpenROAD" / "bin" / "openroad"
    if not openroad.is_file():
        raise FlowError(f"missing {openroad}")
    folder = run_dir / "timing"
    folder.mkdir(exist_ok=True)
    for corner, lib in CORNER_LIBS.items():
        report = folder / f"{corner}.rpt"
        report.unlink(missing_ok=True)
        script = folder / f"{corner}.tcl"
        script.write_text(timing_script(corner, libs / lib, results, report))
        command = [str(openroad), "-no_splash", "-no_init", "-threads", str(THREADS), "-exit", str(script)]
        with open(folder / f"{corner}.log", "w") as log:
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, cwd=folder)
        if result.returncode != 0:
            raise FlowError(f"OpenSTA failed at the {corner} corner, see {folder / (corner + '.log')}")


def read_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: '{text}' is not a number") from None
    if not abs(value) < 1e20:
        raise FlowError(f"{where}: {text} is not a finite slack, so nothing was timed")
    return value


def read_slacks(path, corner):
    """(setup, hold) worst slack in ns from one corner's timing report."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing timing report {path}")
    lines = path.read_text().splitlines()
    if f"corner {corner}" not in lines:
        raise FlowError(f"{path} is not the {corner} corner's report")
    try:
        begin, end = lines.index("check_setup begin"), lines.index("check_setup end")
    except ValueError:
        raise FlowError(f"{path} has no check_setup section") from None
    problems = [line for line in lines[begin + 1:end] if line.strip()]
    if problems:
        raise FlowError(f"{path}: the constraints leave paths unchecked: {problems[0]}")

    slacks = {}
    for line in lines:
        if line.startswith("worst slack"):
            match = re.fullmatch(r"worst slack (max|min) (\S+)", line.strip())
            if not match:
                raise FlowError(f"{path}: unreadable line '{line}'")
            if match[1] in slacks:
                raise FlowError(f"{path}: two worst {match[1]} slacks")
            slacks[match[1]] = read_number(match[2], f"{path}, worst slack {match[1]}")
    for kind in ("max", "min"):
        if kind not in slacks:
            raise FlowError(f"{path} has no worst {kind} slack")
    return slacks["max"], slacks["min"]


def read_drc(report, metrics):
    """Violations left by detailed routing: the route DRC report, checked against the route metrics."""
    report, metrics = Path(report), Path(metrics)
    if not report.is_file():
        raise FlowError(f"missing route DRC report {report}")
    if not metrics.is_file():
        raise FlowError(f"missing route metrics {metrics}")
    count = 0
    for number, line in enumerate(report.read_text().splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif not (not line.strip() or re.match(r"\s+srcs:", line) or re.match(r"\s+bbox = .* on Layer \S+", line)):
            raise FlowError(f"{report}, line {number}: unreadable '{line}'")
    try:
        values = json.loads(metrics.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{metrics}: {error}") from None
    key = "detailedroute__route__drc_errors"
    if not isinstance(values, dict) or key not in values:
        raise FlowError(f"{metrics} has no {key}")
    if not isinstance(values[key], int) or values[key] < 0:
        raise FlowError(f"{metrics}: {key} is {values[key]!r}")
    # An empty report is the detailed router's way of saying zero, so the metric must agree.
    if values[key] != count:
        raise FlowError(f"{report} lists {count} violations and {metrics} counts {values[key]}")
    return count


def worse_of_pair(values, pair):
    """Setup and hold figures of a pair of corners, each the lower of the two."""
    if pair not in PAIRS:
        raise FlowError(f"no corner pair named {pair}")
    picked = {}
    for kind in ("setup", "hold"):
        names = [slack_name(kind, corner) for corner in PAIRS[pair]]
        missing = [name for name in names if name not in values]
        if missing:
            raise FlowError(f"no {missing[0]} for the {pair} pair")
        picked[slack_name(kind, pair)] = min(values[name] for name in names)
    return picked


def check_flow_slack(values, metrics):
    """The flow's own worst slack over all corners must be the lowest of the corners' figures."""
    metrics = Path(metrics)
    if not metrics.is_file():
        raise FlowError(f"missing final metrics {metrics}")
    try:
        flow = json.loads(metrics.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{metrics}: {error}") from None
    for kind in ("setup", "hold"):
        key = f"finish__timing__{kind}__ws"
        if not isinstance(flow, dict) or not isinstance(flow.get(key), (int, float)):
            raise FlowError(f"{metrics} has no number under {key}")
        worst = min(values[slack_name(kind, corner)] for corner in CORNER_LIBS)
        if abs(worst - flow[key]) > SLACK_AGREEMENT:
            raise FlowError(f"the flow's worst {kind} slack is {flow[key]:.3f} ns and the corners give {worst:.3f} ns")


def figures(run_dir):
    _, reports, logs = flow_dirs(run_dir)
    values = {"drc_violations": read_drc(reports / "5_route_drc.rpt", logs / "5_2_route.json")}
    for corner in CORNER_LIBS:
        setup, hold = read_slacks(run_dir / "timing" / f"{corner}.rpt", corner)
        values[slack_name("setup", corner)] = setup
        values[slack_name("hold", corner)] = hold
    for pair in PAIRS:
        values.update(worse_of_pair(values, pair))
    check_flow_slack(values, logs / "6_report.json")
    return values


def figure_lines(values):
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise FlowError(f"no figure {missing[0]}")
    return [f"{name} = {values[name]:d}" if name == "drc_violations" else f"{name} = {values[name]:.3f}"
            for name in FIGURES]


def main(argv):
    if len(argv) > 1:
        raise SystemExit("usage: python3 -m stoke.flow [RUN_FOLDER]")
    if argv:
        run_dir = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        run_dir = Path(os.environ["SIGNOFF_DIR"])
    else:
        run_dir = ROOT / "build" / "flow"
    run_dir = run_dir.resolve()
    run_dir.mkdir(parents=True, exist_ok=True)

    start = time.monotonic()
    try:
        libs = library_dir()
        config = write_run_folder(run_dir, libs)
        run_flow(run_dir, config)
        run_timing(run_dir, libs)
        lines = figure_lines(figures(run_dir))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    print(f"flow and timing took {(time.monotonic() - start) / 60:.1f} min in {run_dir}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
