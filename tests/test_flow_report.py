# ==============================================================================
# test_flow_report.py  -  slack and violation figures of the register flow
# ==============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from flow_report import ReportError, count_klayout_drc, count_route_drc, figures, main  # noqa: E402


def timing(setup_slow=199.9, hold_slow=199.8, setup_fast=199.95, hold_fast=199.85, antenna=0, unrouted=0):
    return (f"slack setup slow = {setup_slow} (12 paths)\n"
            f"slack hold slow = {hold_slow} (12 paths)\n"
            f"slack setup fast = {setup_fast} (12 paths)\n"
            f"slack hold fast = {hold_fast} (12 paths)\n"
            "[INFO ANT-0002] Found 0 net violations.\n"
            f"antenna_nets = {antenna}\n"
            f"unrouted_nets = {unrouted}\n")


def lyrdb(*rules):
    items = "".join(f"  <item><category>'{rule}'</category><cell>top</cell><values><value>box</value></values></item>\n"
                    for rule in rules)
    return f"<?xml version='1.0'?>\n<report-database>\n <categories/>\n <items>\n{items} </items>\n</report-database>\n"


ROUTE_DRC = """violation type: Short
    srcs: net1 net2
    bbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2
violation type: Cut Spacing
    srcs: net3
    bbox = ( 5, 6 ) - ( 7, 8 ) on Layer Via1
"""


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_clean_block():
    result = figures(timing(), "", lyrdb())
    assert result["worst_slack_ns"] == pytest.approx(199.8)
    assert result["worst_key"] == ("hold", "slow")
    assert result["violations"] == 0


def test_violations_add_up():
    result = figures(timing(antenna=2, unrouted=1), ROUTE_DRC, lyrdb("M1.b", "M1.b", "V1.a"))
    assert result["route_drc"] == 2
    assert result["klayout_rules"] == {"M1.b": 2, "V1.a": 1}
    assert result["violations"] == 2 + 1 + 2 + 3


def test_negative_slack_kept_with_its_sign():
    result = figures(timing(setup_slow=-0.25), "", lyrdb())
    assert result["worst_slack_ns"] == pytest.approx(-0.25)


# ------------------------------------------------------------------------------
# Worst of unequal values, in both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("slow, fast, worst, corner", [
    (0.3, 0.6, 0.3, "slow"),
    (0.6, 0.3, 0.3, "fast"),
])
def test_worst_corner_either_way(slow, fast, worst, corner):
    result = figures(timing(setup_slow=slow, setup_fast=fast, hold_slow=5, hold_fast=5), "", lyrdb())
    assert result["worst_slack_ns"] == pytest.approx(worst)
    assert result["worst_key"] == ("setup", corner)


@pytest.mark.parametrize("setup, hold, worst, check", [
    (0.2, 0.4, 0.2, "setup"),
    (0.4, 0.2, 0.2, "hold"),
])
def test_worst_check_either_way(setup, hold, worst, check):
    result = figures(timing(setup_slow=setup, hold_slow=hold, setup_fast=9, hold_fast=9), "", lyrdb())
    assert result["worst_slack_ns"] == pytest.approx(worst)
    assert result["worst_key"] == (check, "slow")


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    "",
    timing().replace("slack hold fast = 199.85 (12 paths)\n", ""),
    timing().replace("slack hold fast = 199.85 (12 paths)\n", "no hold path at fast\n"),
    timing().replace("199.85", "INF"),
    timing().replace("199.85", "nan"),
    timing() + "slack setup slow = 1.0\n",
    timing().replace("antenna_nets = 0\n", ""),
    timing().replace("unrouted_nets = 0", "unrouted_nets = some"),
])
def test_garbled_timing_fails(text):
    with pytest.raises(ReportError):
        figures(text, "", lyrdb())


def test_garbled_drc_reports_fail():
    with pytest.raises(ReportError):
        count_route_drc("route ended early\n")
    with pytest.raises(ReportError):
        count_klayout_drc("<report-database><items>")
    with pytest.raises(ReportError):
        count_klayout_drc("<other/>")
    with pytest.raises(ReportError):
        count_klayout_drc("<report-database/>")


def test_missing_file_fails(tmp_path, capsys):
    report = tmp_path / "report.log"
    report.write_text(timing())
    status = main(["--timing", str(report), "--route-drc", str(tmp_path / "none.rpt"),
                   "--klayout-drc", str(tmp_path / "none.lyrdb")])
    assert status == 1
    assert "flow_report:" in capsys.readouterr().err


def test_figures_printed(tmp_path, capsys):
    (tmp_path / "report.log").write_text(timing(hold_fast=0.125))
    (tmp_path / "route.rpt").write_text("")
    (tmp_path / "drc.lyrdb").write_text(lyrdb())
    status = main(["--timing", str(tmp_path / "report.log"), "--route-drc", str(tmp_path / "route.rpt"),
                   "--klayout-drc", str(tmp_path / "drc.lyrdb")])
    output = capsys.readouterr().out
    assert status == 0
    assert "worst_slack_ns = 0.1250" in output
    assert "violations = 0" in output
