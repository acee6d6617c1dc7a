import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import figures  # noqa: E402


def timing_log(corner, setup, hold):
    return "\n".join([
        "Startpoint: ra0$_DFF_PP0_ (rising edge-triggered flip-flop clocked by clk)",
        "                                  0.21   slack (MET)",
        f"{corner} setup_slack_ns = {setup}",
        f"{corner} hold_slack_ns = {hold}",
        "",
    ])


def test_route_violations_read_from_metrics():
    text = json.dumps({"detailedroute__route__drc_errors__iter:0": 9, "detailedroute__route__drc_errors": 3})
    assert figures.route_violations(text) == 3


@pytest.mark.parametrize("metrics", [
    {"detailedroute__route__drc_errors__iter:0": 0},
    {"detailedroute__route__drc_errors": "0"},
    {"detailedroute__route__drc_errors": 0.0},
    {"detailedroute__route__drc_errors": -1},
    {"detailedroute__route__drc_errors": None},
])
def test_route_violations_missing_or_garbled_fail(metrics):
    with pytest.raises(ValueError):
        figures.route_violations(json.dumps(metrics))


def test_route_violations_of_truncated_json_fail():
    with pytest.raises(ValueError):
        figures.route_violations('{"detailedroute__route__drc_errors": ')


@pytest.mark.parametrize("setup, hold, worst", [
    ("0.4000", "0.1200", 0.12),
    ("0.1200", "0.4000", 0.12),
    ("-0.2000", "0.1000", -0.2),
    ("0.1000", "-0.2000", -0.2),
])
def test_corner_slack_is_worse_of_setup_and_hold(setup, hold, worst):
    assert figures.corner_slack(timing_log("slow", setup, hold), "slow") == pytest.approx(worst)


def test_corner_slack_ignores_other_corner():
    text = timing_log("fast", "0.0500", "0.0300") + timing_log("slow", "0.9000", "0.8000")
    assert figures.corner_slack(text, "fast") == pytest.approx(0.03)
    assert figures.corner_slack(text, "slow") == pytest.approx(0.8)


@pytest.mark.parametrize("text", [
    "",
    "slow setup_slack_ns = 0.4000\n",
    "slow hold_slack_ns = 0.4000\n",
    timing_log("fast", "0.4", "0.1"),
    timing_log("slow", "0.4", "abc"),
    timing_log("slow", "nan", "0.1"),
    timing_log("slow", "1000000000000000019884624838656.0000", "0.1"),
    timing_log("slow", "0.4", "0.1") + "slow hold_slack_ns = 0.3\n",
])
def test_corner_slack_missing_or_garbled_fails(text):
    with pytest.raises(ValueError):
        figures.corner_slack(text, "slow")


def test_main_prints_three_figures(tmp_path, capsys):
    route = tmp_path / "route.json"
    route.write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    slow = tmp_path / "slow.log"
    slow.write_text(timing_log("slow", "0.0812", "0.2500"))
    fast = tmp_path / "fast.log"
    fast.write_text(timing_log("fast", "0.3000", "0.0415"))
    assert figures.main(["--route", str(route), "--slow", str(slow), "--fast", str(fast)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 0",
        "slack_slow_ns = 0.0812",
        "slack_fast_ns = 0.0415",
    ]


def test_main_fails_without_the_missing_figure(tmp_path, capsys):
    route = tmp_path / "route.json"
    route.write_text(json.dumps({"detailedroute__route__drc_errors": 2}))
    slow = tmp_path / "slow.log"
    slow.write_text(timing_log("slow", "0.0812", "0.2500"))
    assert figures.main(["--route", str(route), "--slow", str(slow), "--fast", str(tmp_path / "none.log")]) == 1
    output = capsys.readouterr().out
    assert "route_violations = 2" in output
    assert "slack_fast_ns" not in output
