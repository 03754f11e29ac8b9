import shutil
from pathlib import Path

import pytest

from stoke import flow
from stoke.flow import FlowError, check_flow_slack, config_text, figures, read_drc, read_slacks

CASES = Path(__file__).parent / "cases"


def flow_folder(tmp_path):
    """A run folder laid out as the flow leaves it, from the typed-in reports."""
    results, reports, logs = flow.flow_dirs(tmp_path)
    for folder in (results, reports, logs, tmp_path / "timing"):
        folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / "flow_route_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_route.json", logs / "5_2_route.json")
    shutil.copy(CASES / "flow_final.json", logs / "6_report.json")
    shutil.copy(CASES / "flow_slow.rpt", tmp_path / "timing" / "slow.rpt")
    shutil.copy(CASES / "flow_fast.rpt", tmp_path / "timing" / "fast.rpt")
    return tmp_path


# Timing reports
def test_slacks_of_each_corner():
    assert read_slacks(CASES / "flow_slow.rpt", "slow") == (0.250, 0.818)
    assert read_slacks(CASES / "flow_fast.rpt", "fast") == (1.633, 0.229)


def test_report_of_the_other_corner_fails():
    with pytest.raises(FlowError, match="not the fast corner"):
        read_slacks(CASES / "flow_slow.rpt", "fast")
    with pytest.raises(FlowError, match="not the slow corner"):
        read_slacks(CASES / "flow_fast.rpt", "slow")


def test_missing_hold_slack_fails():
    with pytest.raises(FlowError, match="no worst min slack"):
        read_slacks(CASES / "flow_no_hold.rpt", "slow")


def test_missing_check_setup_fails():
    with pytest.raises(FlowError, match="no check_setup"):
        read_slacks(CASES / "flow_no_check_setup.rpt", "slow")


def test_unconstrained_input_fails():
    with pytest.raises(FlowError, match="missing set_input_delay"):
        read_slacks(CASES / "flow_unconstrained.rpt", "slow")


def test_garbled_slack_fails():
    with pytest.raises(FlowError, match="not a number"):
        read_slacks(CASES / "flow_garbled_slack.rpt", "slow")


def test_infinite_slack_fails(tmp_path):
    with pytest.raises(FlowError, match="not a finite slack"):
        read_slacks(CASES / "flow_untimed.rpt", "slow")
    report = tmp_path / "slow.rpt"
    report.write_text("corner slow\ncheck_setup begin\ncheck_setup end\nworst slack max 1e+30\nworst slack min 0.5\n")
    with pytest.raises(FlowError, match="not a finite slack"):
        read_slacks(report, "slow")


def test_missing_timing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing timing report"):
        read_slacks(tmp_path / "slow.rpt", "slow")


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
    assert values == {
        "drc_violations": 3,
        "setup_slack_slow_ns": 0.250,
        "hold_slack_slow_ns": 0.818,
        "setup_slack_fast_ns": 1.633,
        "hold_slack_fast_ns": 0.229,
    }


def test_swapped_corner_reports_fail(tmp_path):
    folder = flow_folder(tmp_path)
    shutil.copy(CASES / "flow_fast.rpt", folder / "timing" / "slow.rpt")
    shutil.copy(CASES / "flow_slow.rpt", folder / "timing" / "fast.rpt")
    with pytest.raises(FlowError, match="not the slow corner"):
        figures(folder)


def test_missing_corner_report_fails(tmp_path):
    folder = flow_folder(tmp_path)
    (folder / "timing" / "fast.rpt").unlink()
    with pytest.raises(FlowError, match="missing timing report"):
        figures(folder)


def test_flow_slack_must_agree():
    values = {"setup_slack_slow_ns": 0.250, "hold_slack_slow_ns": 0.818,
              "setup_slack_fast_ns": 1.633, "hold_slack_fast_ns": 0.229}
    check_flow_slack(values, CASES / "flow_final.json")
    # the flow's setup slack read as the corners' hold slack and the other way round
    swapped = dict(values, setup_slack_slow_ns=0.818, hold_slack_slow_ns=0.250)
    with pytest.raises(FlowError, match="worst setup slack"):
        check_flow_slack(swapped, CASES / "flow_final.json")


def test_final_metrics_without_slack_fail(tmp_path):
    metrics = tmp_path / "6_report.json"
    metrics.write_text('{"finish__timing__setup__ws": 0.25}')
    values = {"setup_slack_slow_ns": 0.250, "hold_slack_slow_ns": 0.818,
              "setup_slack_fast_ns": 1.633, "hold_slack_fast_ns": 0.229}
    with pytest.raises(FlowError, match="finish__timing__hold__ws"):
        check_flow_slack(values, metrics)


# Configuration
def test_corner_libraries_not_swapped(tmp_path):
    text = config_text(tmp_path, Path("/kit/lib"))
    assert "export CORNERS = slow fast\n" in text
    assert "export SLOW_LIB_FILES = /kit/lib/sky130_fd_sc_hd__ss_100C_1v60.lib\n" in text
    assert "export FAST_LIB_FILES = /kit/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib\n" in text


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
