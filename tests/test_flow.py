import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def violations(folder):
    return (flow.route_violations(folder, folder), flow.antenna_violations(folder, folder),
            flow.layout_drc_violations(folder))


def test_clean_reports_count_zero():
    assert violations(CASES / "flow_clean") == (0, 0, 0)


def test_every_violation_is_counted():
    assert violations(CASES / "flow_dirty") == (2, 1, 2)


@pytest.mark.parametrize("missing", ["5_route_drc.rpt", "5_2_route.log", "drt_antennas.log",
                                     "6_drc.lyrdb"])
def test_missing_report_fails(tmp_path, missing):
    shutil.copytree(CASES / "flow_clean", tmp_path, dirs_exist_ok=True)
    (tmp_path / missing).unlink()
    with pytest.raises(flow.FlowError):
        violations(tmp_path)


def test_router_count_must_match_its_report(tmp_path):
    shutil.copytree(CASES / "flow_dirty", tmp_path, dirs_exist_ok=True)
    (tmp_path / "5_route_drc.rpt").write_text("")
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path, tmp_path)


def test_antenna_count_must_match_its_report(tmp_path):
    shutil.copytree(CASES / "flow_dirty", tmp_path, dirs_exist_ok=True)
    (tmp_path / "drt_antennas.log").write_text("")
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(tmp_path, tmp_path)


def test_log_without_counts_fails(tmp_path):
    shutil.copytree(CASES / "flow_clean", tmp_path, dirs_exist_ok=True)
    (tmp_path / "5_2_route.log").write_text("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path, tmp_path)
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(tmp_path, tmp_path)


@pytest.mark.parametrize("text", ["<report-database>\n <items>\n", "<report-database/>\n", ""])
def test_broken_drc_database_fails(tmp_path, text):
    (tmp_path / "6_drc.lyrdb").write_text(text)
    with pytest.raises(flow.FlowError):
        flow.layout_drc_violations(tmp_path)


def test_slacks_are_read_once_each():
    assert flow.read_slacks("setup_slack_ns = -0.5962\nhold_slack_ns = 0.1550\n", "slow") == {
        "setup": -0.5962, "hold": 0.155}


@pytest.mark.parametrize("text", [
    "setup_slack_ns = 1.0\n",
    "setup_slack_ns = 1.0\nhold_slack_ns = 0.2\nhold_slack_ns = 0.3\n",
    "setup_slack_ns = 1.0\nhold_slack_ns = soon\n",
    "setup_slack_ns = 1000000000000000019884624838656.0000\nhold_slack_ns = 0.2\n",
])
def test_missing_or_unbounded_slack_fails(text):
    with pytest.raises(flow.FlowError):
        flow.read_slacks(text, "slow")


def test_synthesis_cell_count(tmp_path):
    (tmp_path / "synth_stat.txt").write_text(
        "       17        - port bits\n       67  925.888 cells\n"
        "        1    7.507   sky130_fd_sc_hd__a21o_1\n")
    assert flow.synthesis_cells(tmp_path) == 67
    (tmp_path / "synth_stat.txt").write_text("       17        - port bits\n")
    with pytest.raises(flow.FlowError):
        flow.synthesis_cells(tmp_path)
