import re
import shutil
from pathlib import Path

import pytest

from stoke import flow
from stoke.flow import (FlowError, check_flow_slack, config_text, figure_lines, figures, read_drc, read_slacks,
                        worse_of_pair)

CASES = Path(__file__).parent / "cases"
CORNERS = ("ss_n40C_1v60", "ss_100C_1v60", "ff_n40C_1v95", "ff_100C_1v95")

# slack of each corner in the typed-in reports, from a routed run
CORNER_SLACKS = {
    "setup_slack_ss_n40c_1v60_ns": 0.376, "hold_slack_ss_n40c_1v60_ns": 0.865,
    "setup_slack_ss_100c_1v60_ns": 0.470, "hold_slack_ss_100c_1v60_ns": 0.827,
    "setup_slack_ff_n40c_1v95_ns": 1.655, "hold_slack_ff_n40c_1v95_ns": 0.232,
    "setup_slack_ff_100c_1v95_ns": 1.630, "hold_slack_ff_100c_1v95_ns": 0.244,
}


def flow_folder(tmp_path):
    """A run folder laid out as the flow leaves it, from the typed-in reports."""
    results, reports, logs = flow.flow_dirs(tmp_path)
    for folder in (results, reports, logs, tmp_path / "timing"):
        folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / "flow_route_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_route.json", logs / "5_2_route.json")
    shutil.copy(CASES / "flow_final.json", logs / "6_report.json")
    for corner in CORNERS:
        shutil.copy(CASES / f"flow_{corner}.rpt", tmp_path / "timing" / f"{corner}.rpt")
    return tmp_path


# Timing reports
def test_slacks_of_each_corner():
    assert read_slacks(CASES / "flow_ss_n40C_1v60.rpt", "ss_n40C_1v60") == (0.376, 0.865)
    assert read_slacks(CASES / "flow_ss_100C_1v60.rpt", "ss_100C_1v60") == (0.470, 0.827)
    assert read_slacks(CASES / "flow_ff_n40C_1v95.rpt", "ff_n40C_1v95") == (1.655, 0.232)
    assert read_slacks(CASES / "flow_ff_100C_1v95.rpt", "ff_100C_1v95") == (1.630, 0.244)


def test_report_of_the_other_corner_fails():
    with pytest.raises(FlowError, match="not the ss_n40C_1v60 corner"):
        read_slacks(CASES / "flow_ss_100C_1v60.rpt", "ss_n40C_1v60")
    with pytest.raises(FlowError, match="not the ss_100C_1v60 corner"):
        read_slacks(CASES / "flow_ss_n40C_1v60.rpt", "ss_100C_1v60")
    with pytest.raises(FlowError, match="not the ff_100C_1v95 corner"):
        read_slacks(CASES / "flow_ff_n40C_1v95.rpt", "ff_100C_1v95")


def test_missing_hold_slack_fails():
    with pytest.raises(FlowError, match="no worst min slack"):
        read_slacks(CASES / "flow_no_hold.rpt", "ss_n40C_1v60")


def test_missing_check_setup_fails():
    with pytest.raises(FlowError, match="no check_setup"):
        read_slacks(CASES / "flow_no_check_setup.rpt", "ss_n40C_1v60")


def test_unconstrained_input_fails():
    with pytest.raises(FlowError, match="missing set_input_delay"):
        read_slacks(CASES / "flow_unconstrained.rpt", "ss_n40C_1v60")


def test_garbled_slack_fails():
    with pytest.raises(FlowError, match="not a number"):
        read_slacks(CASES / "flow_garbled_slack.rpt", "ss_n40C_1v60")


def test_infinite_slack_fails(tmp_path):
    with pytest.raises(FlowError, match="not a finite slack"):
        read_slacks(CASES / "flow_untimed.rpt", "ss_n40C_1v60")
    report = tmp_path / "ss_n40C_1v60.rpt"
    report.write_text("corner ss_n40C_1v60\ncheck_setup begin\ncheck_setup end\n"
                      "worst slack max 1e+30\nworst slack min 0.5\n")
    with pytest.raises(FlowError, match="not a finite slack"):
        read_slacks(report, "ss_n40C_1v60")


def test_missing_timing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing timing report"):
        read_slacks(tmp_path / "ss_n40C_1v60.rpt", "ss_n40C_1v60")


# Worse corner of each pair
def pair_values(cold_setup, hot_setup, cold_hold, hot_hold):
    return {
        "setup_slack_ss_n40c_1v60_ns": cold_setup, "setup_slack_ss_100c_1v60_ns": hot_setup,
        "hold_slack_ss_n40c_1v60_ns": cold_hold, "hold_slack_ss_100c_1v60_ns": hot_hold,
        "setup_slack_ff_n40c_1v95_ns": cold_setup + 1, "setup_slack_ff_100c_1v95_ns": hot_setup + 1,
        "hold_slack_ff_n40c_1v95_ns": cold_hold + 1, "hold_slack_ff_100c_1v95_ns": hot_hold + 1,
    }


def test_pair_takes_the_lower_slack_in_either_order():
    values = pair_values(cold_setup=-0.020, hot_setup=0.250, cold_hold=0.818, hot_hold=0.400)
    assert worse_of_pair(values, "slow") == {"setup_slack_slow_ns": -0.020, "hold_slack_slow_ns": 0.400}
    assert worse_of_pair(values, "fast") == {"setup_slack_fast_ns": 0.980, "hold_slack_fast_ns": 1.400}
    values = pair_values(cold_setup=0.250, hot_setup=-0.020, cold_hold=0.400, hot_hold=0.818)
    assert worse_of_pair(values, "slow") == {"setup_slack_slow_ns": -0.020, "hold_slack_slow_ns": 0.400}
    assert worse_of_pair(values, "fast") == {"setup_slack_fast_ns": 0.980, "hold_slack_fast_ns": 1.400}


def test_pair_without_one_corner_fails():
    values = pair_values(cold_setup=0.1, hot_setup=0.2, cold_hold=0.3, hot_hold=0.4)
    del values["hold_slack_ff_100c_1v95_ns"]
    worse_of_pair(values, "slow")
    with pytest.raises(FlowError, match="no hold_slack_ff_100c_1v95_ns for the fast pair"):
        worse_of_pair(values, "fast")


# Route DRC
def test_drc_violations_counted():
    assert read_drc(CASES / "flow_route_drc.rpt", CASES / "flow_route.json") == 3


def test_empty_drc_report_is_clean(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text('{"detailedroute__route__drc_errors": 0}')
    assert read_drc(report, metrics) == 0


def test_drc_report_against_metrics_fails(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    with pytest.raises(FlowError, match="lists 0 violations"):
        read_drc(report, CASES / "flow_route.json")


def test_garbled_drc_report_fails():
    with pytest.raises(FlowError, match="line 6: unreadable"):
        read_drc(CASES / "flow_route_drc_garbled.rpt", CASES / "flow_route.json")


def test_route_metrics_without_count_fail():
    with pytest.raises(FlowError, match="no detailedroute__route__drc_errors"):
        read_drc(CASES / "flow_route_drc.rpt", CASES / "flow_route_no_count.json")


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing route DRC report"):
        read_drc(tmp_path / "5_route_drc.rpt", CASES / "flow_route.json")


# Whole run folder
def test_figures_name_each_corner(tmp_path):
    values = figures(flow_folder(tmp_path))
    # the slow pair's setup comes from the cold corner and its hold from the hot one, the fast
    # pair's the other way round
    assert values == dict(
        CORNER_SLACKS,
        drc_violations=3,
        setup_slack_slow_ns=0.376,
        hold_slack_slow_ns=0.827,
        setup_slack_fast_ns=1.630,
        hold_slack_fast_ns=0.232,
    )


def test_printed_figures(tmp_path):
    lines = figure_lines(figures(flow_folder(tmp_path)))
    # the locked rows' names come first and never change
    assert lines[:5] == ["drc_violations = 3", "setup_slack_slow_ns = 0.376", "hold_slack_slow_ns = 0.827",
                         "setup_slack_fast_ns = 1.630", "hold_slack_fast_ns = 0.232"]
    assert "setup_slack_ss_n40c_1v60_ns = 0.376" in lines
    assert "hold_slack_ff_100c_1v95_ns = 0.244" in lines
    assert len(lines) == 13


def test_printed_figures_need_every_corner():
    values = dict(CORNER_SLACKS, drc_violations=0, setup_slack_slow_ns=0.376, hold_slack_slow_ns=0.827,
                  setup_slack_fast_ns=1.630, hold_slack_fast_ns=0.232)
    del values["setup_slack_ss_100c_1v60_ns"]
    with pytest.raises(FlowError, match="no figure setup_slack_ss_100c_1v60_ns"):
        figure_lines(values)


def test_swapped_corner_reports_fail(tmp_path):
    folder = flow_folder(tmp_path)
    shutil.copy(CASES / "flow_ss_100C_1v60.rpt", folder / "timing" / "ss_n40C_1v60.rpt")
    shutil.copy(CASES / "flow_ss_n40C_1v60.rpt", folder / "timing" / "ss_100C_1v60.rpt")
    with pytest.raises(FlowError, match="not the ss_n40C_1v60 corner"):
        figures(folder)


@pytest.mark.parametrize("corner", CORNERS)
def test_missing_corner_report_fails(tmp_path, corner):
    folder = flow_folder(tmp_path)
    (folder / "timing" / f"{corner}.rpt").unlink()
    with pytest.raises(FlowError, match=f"missing timing report .*{corner}.rpt"):
        figures(folder)


def test_garbled_slack_in_one_corner_fails(tmp_path):
    folder = flow_folder(tmp_path)
    shutil.copy(CASES / "flow_garbled_slack.rpt", folder / "timing" / "ss_n40C_1v60.rpt")
    with pytest.raises(FlowError, match="not a number"):
        figures(folder)


def test_unreadable_slack_line_fails(tmp_path):
    folder = flow_folder(tmp_path)
    report = folder / "timing" / "ff_100C_1v95.rpt"
    report.write_text(report.read_text().replace("worst slack min 0.244", "worst slack min 0.244 ns"))
    with pytest.raises(FlowError, match="unreadable line 'worst slack min 0.244 ns'"):
        figures(folder)


def test_flow_slack_must_agree():
    check_flow_slack(CORNER_SLACKS, CASES / "flow_final.json")
    # the flow's setup slack read as the corners' hold slack and the other way round
    swapped = dict(CORNER_SLACKS, setup_slack_ss_n40c_1v60_ns=0.865, hold_slack_ss_n40c_1v60_ns=0.376)
    with pytest.raises(FlowError, match="worst setup slack"):
        check_flow_slack(swapped, CASES / "flow_final.json")


def test_flow_slack_counts_every_corner(tmp_path):
    # a flow that saw only the hot slow corner and the cold fast one
    metrics = tmp_path / "6_report.json"
    metrics.write_text('{"finish__timing__setup__ws": 0.470, "finish__timing__hold__ws": 0.232}')
    with pytest.raises(FlowError, match="worst setup slack is 0.470 ns and the corners give 0.376 ns"):
        check_flow_slack(CORNER_SLACKS, metrics)


def test_final_metrics_without_slack_fail(tmp_path):
    metrics = tmp_path / "6_report.json"
    metrics.write_text('{"finish__timing__setup__ws": 0.376}')
    with pytest.raises(FlowError, match="finish__timing__hold__ws"):
        check_flow_slack(CORNER_SLACKS, metrics)


# Configuration
def test_corner_libraries_not_swapped(tmp_path):
    text = config_text(tmp_path, Path("/kit/lib"))
    assert "export CORNERS = ss_n40C_1v60 ss_100C_1v60 ff_n40C_1v95 ff_100C_1v95\n" in text
    assert "export SS_N40C_1V60_LIB_FILES = /kit/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib\n" in text
    assert "export SS_100C_1V60_LIB_FILES = /kit/lib/sky130_fd_sc_hd__ss_100C_1v60.lib\n" in text
    assert "export FF_N40C_1V95_LIB_FILES = /kit/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib\n" in text
    assert "export FF_100C_1V95_LIB_FILES = /kit/lib/sky130_fd_sc_hd__ff_100C_1v95.lib\n" in text


def test_routes_the_multiplexed_mode(tmp_path):
    text = config_text(tmp_path, Path("/kit/lib"))
    assert "export DESIGN_NAME = sar_logic_mux\n" in text
    files = next(line for line in text.splitlines() if line.startswith("export VERILOG_FILES = ")).split(" = ")[1]
    assert [Path(name).name for name in files.split()] == ["sar_logic.sv", "channel_sequencer.sv", "sar_logic_mux.sv"]
    assert all(Path(name).is_file() for name in files.split())
    assert f"export SDC_FILE = {flow.ROOT / 'rtl' / 'sar_logic_mux.sdc'}\n" in text
    assert flow.flow_dirs(tmp_path)[0] == tmp_path / "results" / "sky130hd" / "sar_logic_mux" / "base"


def test_constraints_name_the_top_and_every_port():
    sdc = (flow.ROOT / "rtl" / "sar_logic_mux.sdc").read_text()
    assert "current_design sar_logic_mux\n" in sdc
    maxima = {ports: float(value) for value, ports in
              re.findall(r"(?m)^set_(?:in|out)put_delay -clock clk -max (\S+) \[get_ports (.*)\]$", sdc)}
    assert maxima == {"cmp": 37.0, "rst_n": 12.5, "{ch_enable[*]}": 12.5, "{sample cmp_en dacp[*] dacn[*]}": 60.0,
                      "{select[*]}": 50.0, "{data[*] valid channel[*]}": 12.5}
    minima = re.findall(r"(?m)^set_(?:in|out)put_delay -clock clk -min \S+ \[get_ports (.*)\]$", sdc)
    assert sorted(minima) == sorted(maxima)


def test_timing_reads_the_committed_constraints(tmp_path):
    script = flow.timing_script("ss_n40C_1v60", Path("/kit/lib/ss.lib"), tmp_path, tmp_path / "ss.rpt")
    assert f"read_sdc {flow.ROOT / 'rtl' / 'sar_logic_mux.sdc'}\n" in script


def test_set_flip_flops_kept_out(tmp_path):
    line = next(line for line in config_text(tmp_path, Path("/kit/lib")).splitlines()
                if line.startswith("export DONT_USE_CELLS += "))
    cells = line.split("+= ")[1].split()
    assert {"sky130_fd_sc_hd__dfstp_1", "sky130_fd_sc_hd__dfsbp_1", "sky130_fd_sc_hd__dfbbp_1"} <= set(cells)
    assert "sky130_fd_sc_hd__dfrtp_1" not in cells


def test_missing_kit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert flow.main([str(tmp_path / "run")]) == 1
    assert "missing Liberty" in capsys.readouterr().err


def test_missing_flow_fails(tmp_path, monkeypatch, capsys):
    libs = tmp_path / "kit" / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    libs.mkdir(parents=True)
    for name in flow.CORNER_LIBS.values():
        (libs / name).write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow.main([str(tmp_path / "run")]) == 1
    assert "FLOW_HOME" in capsys.readouterr().err


def test_the_flow_runs_clean_of_a_parallel_make_above_it(tmp_path, monkeypatch):
    home = tmp_path / "flow"
    home.mkdir()
    # a stand-in for the flow's Makefile that writes down the flags its make was started with
    (home / "Makefile").write_text("finish:\n\t@echo \"flags=[$(MAKEFLAGS)] level=[$(MAKELEVEL)]\" > seen.txt\n")
    monkeypatch.setenv("FLOW_HOME", str(home))
    monkeypatch.setenv("MAKEFLAGS", "j2 --jobserver-auth=3,4")
    monkeypatch.setenv("MAKELEVEL", "2")
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    flow.run_flow(run_dir, run_dir / "config.mk")
    seen = (run_dir / "seen.txt").read_text()
    # make lists the command line's variables after "--"; no option may come before them
    assert re.search(r"flags=\[\s*(--.*)?\] level=\[0\]", seen), seen
    assert "jobserver" not in seen
