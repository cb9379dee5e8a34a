import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "flow"))
import ctrl_flow  # noqa: E402

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 4.
[INFO DRT-0199]   Number of violations = {route}.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0002] Found {nets} net violations.
[INFO ANT-0001] Found {pins} pin violations.
"""

FINISH = """\
finish max_slew_violation_count
--------------------------------------------------------------------------
max slew violation count {slew}

max fanout violation count 0

max cap violation count 0
"""


def flow_tree(root, route=0, nets=0, pins=0, slew=0, drc="0", corners=None):
    reports = root / "reports" / ctrl_flow.RUN
    logs = root / "logs" / ctrl_flow.RUN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (logs / "5_2_route.log").write_text(ROUTE_LOG.format(route=route, nets=nets, pins=pins))
    (reports / "5_route_drc.rpt").write_text("violation type: Short\n" * route)
    (reports / "6_drc_count.rpt").write_text(drc + "\n")
    (reports / "6_finish.rpt").write_text(FINISH.format(slew=slew))
    if corners is None:
        corners = "corner slow setup_ns 7.5000 hold_ns 0.7000\ncorner fast setup_ns 0.2000 hold_ns 9.0000\n"
    (reports / "6_corners.rpt").write_text(corners)
    return root


def test_clean_run_reads_zero_and_the_worse_check_at_each_corner(tmp_path):
    values = ctrl_flow.figures(flow_tree(tmp_path))
    assert values["violations"] == 0
    assert values["slow_slack_ns"] == pytest.approx(0.7)
    assert values["fast_slack_ns"] == pytest.approx(0.2)


def test_every_kind_of_violation_counts_and_the_last_route_pass_is_read(tmp_path):
    values = ctrl_flow.figures(flow_tree(tmp_path, route=2, nets=1, pins=5, slew=3, drc="7"))
    assert values["route_drc"] == 2
    assert values["antenna_nets"] == 1
    assert values["violations"] == 2 + 7 + 1 + 5 + 3


def test_negative_slack_is_kept(tmp_path):
    corners = "corner slow setup_ns -0.3000 hold_ns 0.1000\ncorner fast setup_ns 1.0000 hold_ns -0.0500\n"
    values = ctrl_flow.figures(flow_tree(tmp_path, corners=corners))
    assert values["slow_slack_ns"] == pytest.approx(-0.3)
    assert values["fast_slack_ns"] == pytest.approx(-0.05)


@pytest.mark.parametrize(
    "damage",
    [
        lambda reports, logs: (reports / "6_corners.rpt").unlink(),
        lambda reports, logs: (reports / "6_corners.rpt").write_text("corner slow setup_ns 7.5 hold_ns 0.7\n"),
        lambda reports, logs: (reports / "6_drc_count.rpt").write_text("none\n"),
        lambda reports, logs: (reports / "6_finish.rpt").write_text("max slew violation count 0\n"),
        lambda reports, logs: (logs / "5_2_route.log").write_text("[INFO DRT-0198] Complete detail routing.\n"),
        lambda reports, logs: (reports / "5_route_drc.rpt").write_text("violation type: Short\n"),
    ],
)
def test_missing_or_garbled_report_fails(tmp_path, damage):
    root = flow_tree(tmp_path)
    damage(root / "reports" / ctrl_flow.RUN, root / "logs" / ctrl_flow.RUN)
    with pytest.raises(ctrl_flow.ReportError):
        ctrl_flow.figures(root)
