import pytest

from lufdex import flow

ROUTE = """[INFO DRT-0199]   Number of violations = 17.
[INFO DRT-0199]   Number of violations = 0.
"""

SLACK = """slow setup 13.93
slow hold 0.31
fast setup 14.45
fast hold 0.09
"""


def _write(tmp_path, folder, name, text):
    path = tmp_path / folder / flow.DESIGN / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_last_violation_count(tmp_path):
    _write(tmp_path, "logs", "5_2_route.log", ROUTE)
    assert flow.route_violations(tmp_path) == 0


def test_route_log_without_count(tmp_path):
    _write(tmp_path, "logs", "5_2_route.log", "[INFO DRT-0195] Start detailed routing.\n")
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path)


def test_missing_route_log(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path)


def test_corner_slacks(tmp_path):
    _write(tmp_path, "reports", "corner_slack.rpt", SLACK)
    slacks = flow.corner_slacks(tmp_path)
    assert slacks[("fast", "hold")] == pytest.approx(0.09)
    assert slacks[("slow", "setup")] == pytest.approx(13.93)


@pytest.mark.parametrize("text", [
    SLACK.replace("fast hold 0.09\n", ""),
    SLACK + "fast hold unknown\n",
    SLACK.replace("0.09", "1e+30"),
    "",
])
def test_bad_slack_report(tmp_path, text):
    _write(tmp_path, "reports", "corner_slack.rpt", text)
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(tmp_path)
