import json
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import sar_flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases/sar_flow"


def timing(setup, hold):
    return f"liberty /kit/slow.lib\nsetup_slack_ns {setup}\nhold_slack_ns {hold}\n"


def flow_folder(tmp_path, drc=3, antenna=1, slow=timing(96.6, 1.18), fast=timing(99.4, -0.0375)):
    reports = tmp_path / "reports" / sar_flow.DESIGN
    logs = tmp_path / "logs" / sar_flow.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "route_drc.rpt", reports / "5_route_drc.rpt")
    (reports / "drt_antennas.log").write_text("Net: _040_\n" if antenna else "")
    metrics = {"detailedroute__route__drc_errors": drc, "detailedroute__antenna__violating__nets": antenna}
    (logs / "5_2_route.json").write_text(json.dumps(metrics))
    (tmp_path / "timing_slow.rpt").write_text(slow)
    (tmp_path / "timing_fast.rpt").write_text(fast)
    return tmp_path


# ROUTING
def test_drc_report_counts_each_violation():
    assert sar_flow.count_drc(CASES / "route_drc.rpt") == 3


def test_empty_drc_report_holds_none(tmp_path):
    (tmp_path / "drc.rpt").write_text("")
    assert sar_flow.count_drc(tmp_path / "drc.rpt") == 0


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(sar_flow.FlowError, match="missing"):
        sar_flow.count_drc(tmp_path / "drc.rpt")


def test_garbled_drc_report_fails(tmp_path):
    text = (CASES / "route_drc.rpt").read_text()
    (tmp_path / "drc.rpt").write_text(text.replace("\tsrcs", "srcs", 1))
    with pytest.raises(sar_flow.FlowError, match="cannot read"):
        sar_flow.count_drc(tmp_path / "drc.rpt")


def test_violations_add_drc_and_antenna(tmp_path):
    assert sar_flow.figures(flow_folder(tmp_path))["violations"] == 4


def test_route_metrics_that_disagree_with_the_report_fail(tmp_path):
    with pytest.raises(sar_flow.FlowError, match="do not agree"):
        sar_flow.figures(flow_folder(tmp_path, drc=0))


def test_listed_antenna_nets_without_a_count_fail(tmp_path):
    folder = flow_folder(tmp_path, antenna=0)
    (folder / "reports" / sar_flow.DESIGN / "drt_antennas.log").write_text("Net: _040_\n")
    with pytest.raises(sar_flow.FlowError, match="disagree"):
        sar_flow.figures(folder)


def test_missing_route_metrics_fail(tmp_path):
    folder = flow_folder(tmp_path)
    (folder / "logs" / sar_flow.DESIGN / "5_2_route.json").unlink()
    with pytest.raises(sar_flow.FlowError, match="missing"):
        sar_flow.figures(folder)


def test_missing_antenna_report_fails(tmp_path):
    folder = flow_folder(tmp_path, antenna=0)
    (folder / "reports" / sar_flow.DESIGN / "drt_antennas.log").unlink()
    with pytest.raises(sar_flow.FlowError, match="missing"):
        sar_flow.figures(folder)


# TIMING
def test_worst_slack_over_corners_in_both_orders(tmp_path):
    first, second = timing(12.5, 0.25), timing(40.0, -0.0375)
    for order, (slow, fast) in enumerate(((first, second), (second, first))):
        figures = sar_flow.figures(flow_folder(tmp_path / str(order), slow=slow, fast=fast))
        assert figures["setup_slack_ns"] == 12.5
        assert figures["hold_slack_ns"] == -0.0375


def test_corner_figures_keep_their_corner(tmp_path):
    figures = sar_flow.figures(flow_folder(tmp_path))
    assert figures["setup_slack_slow_ns"] == 96.6
    assert figures["hold_slack_fast_ns"] == -0.0375


def test_missing_corner_report_fails(tmp_path):
    folder = flow_folder(tmp_path)
    (folder / "timing_fast.rpt").unlink()
    with pytest.raises(sar_flow.FlowError, match="missing"):
        sar_flow.figures(folder)


@pytest.mark.parametrize("text", [
    "setup_slack_ns 12.5\n",
    "setup_slack_ns 12.5\nhold_slack_ns\n",
    "setup_slack_ns 12.5\nhold_slack_ns 0.2 ns\n",
    "setup_slack_ns twelve\nhold_slack_ns 0.2\n",
    "setup_slack_ns 12.5\nsetup_slack_ns 11.0\nhold_slack_ns 0.2\n",
    "setup_slack_ns 1e+30\nhold_slack_ns 0.2\n",
    "setup_slack_ns 12.5\nhold_slack_ns nan\n",
    "",
])
def test_garbled_timing_report_fails(tmp_path, text):
    (tmp_path / "timing.rpt").write_text(text)
    with pytest.raises(sar_flow.FlowError):
        sar_flow.read_slack(tmp_path / "timing.rpt")
