# Flow report parser tests

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow/run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def test_route_violations_known_report():
    print("flow: one short in the report and in the metrics")
    count = flow.parse_route_violations((CASES / "flow_route_metrics_one.json").read_text(),
                                        (CASES / "flow_route_drc_one.rpt").read_text())
    assert count == 1


def test_route_violations_clean():
    assert flow.parse_route_violations('{"detailedroute__route__drc_errors": 0}', "") == 0


def test_route_violations_disagree():
    with pytest.raises(flow.FlowError):
        flow.parse_route_violations('{"detailedroute__route__drc_errors": 0}',
                                    (CASES / "flow_route_drc_one.rpt").read_text())


def test_route_violations_missing_key():
    with pytest.raises(flow.FlowError):
        flow.parse_route_violations('{"detailedroute__route__drc_errors__iter:0": 80}', "")
    with pytest.raises(flow.FlowError):
        flow.parse_route_violations("", "")


def test_slack_known_report():
    print("flow: fast corner's setup and hold from a real STA log")
    corner, setup, hold = flow.parse_slack((CASES / "flow_sta_fast.log").read_text())
    assert corner == "fast"
    assert setup == pytest.approx(799.1650)
    assert hold == pytest.approx(0.1885)


def test_slack_negative():
    text = "sta corner slow\nworst slack max -0.0250\nworst slack min 1.5\nsta done\n"
    assert flow.parse_slack(text) == ("slow", -0.025, 1.5)


@pytest.mark.parametrize("drop", ["worst slack min", "worst slack max", "sta done", "sta corner"])
def test_slack_missing_section(drop):
    text = (CASES / "flow_sta_fast.log").read_text()
    cut = "\n".join(line for line in text.splitlines() if not line.startswith(drop))
    with pytest.raises(flow.FlowError):
        flow.parse_slack(cut)


def test_slack_garbled_line():
    text = "sta corner slow\nworst slack max INF\nworst slack min 0.2\nsta done\n"
    with pytest.raises(flow.FlowError):
        flow.parse_slack(text)


def test_worst_of_two_corners_both_orders():
    slow = ("slow", 797.5, 0.40)
    fast = ("fast", 799.2, 0.19)
    assert flow.worst([slow, fast]) == (797.5, 0.19)
    assert flow.worst([fast, slow]) == (797.5, 0.19)
    with pytest.raises(flow.FlowError):
        flow.worst([])


def test_arguments_default_to_the_build_folder_with_timing():
    options = flow.arguments([])
    assert options.work == flow.WORK and not options.no_sta and options.threads == flow.THREADS


def test_arguments_route_into_a_given_folder_without_timing(tmp_path):
    print("flow: a bench's own run folder, routed only")
    options = flow.arguments(["--work", str(tmp_path / "flow"), "--no-sta", "--threads", "2"])
    assert options.work == tmp_path / "flow" and options.no_sta and options.threads == 2
