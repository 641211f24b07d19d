"""Reading of the stock flow's reports"""

import importlib.util
import shutil
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
SPEC = importlib.util.spec_from_file_location("flow_bench", HERE.parent / "benches" / "flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

CASES = HERE / "cases" / "flow"
REPORT = (CASES / "corner_slack.rpt").read_text()


def run_folder(tmp_path, report=REPORT, route=None, final=None):
    logs = tmp_path / "logs" / flow.RESULT
    reports = tmp_path / "reports" / flow.RESULT
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (reports / "6_corner_slack.rpt").write_text(report)
    (logs / "5_2_route.json").write_text(route or (CASES / "route.json").read_text())
    (logs / "6_report.json").write_text(final or (CASES / "final.json").read_text())
    return tmp_path


# known answer
def test_figures_of_a_run_folder(tmp_path):
    print("reading the hand-written run folder")
    figures = flow.read_results(run_folder(tmp_path))
    assert figures == {
        "route_violations": 0,
        "setup_slack_slow_ns": 13.1877,
        "hold_slack_slow_ns": 0.2844,
        "setup_slack_fast_ns": 14.2216,
        "hold_slack_fast_ns": 0.1265,
        "cell_count": 2354,
        "area_um2": 33512.6,
    }


def test_violations_are_counted(tmp_path):
    route = (CASES / "route.json").read_text().replace('drc_errors": 0', 'drc_errors": 17')
    assert flow.read_results(run_folder(tmp_path, route=route))["route_violations"] == 17


# worst of unequal slacks, in both orders
def test_worst_slack_in_either_order():
    for first, second in (("0.5000", "2.0000"), ("2.0000", "0.5000")):
        print(f"groups at {first} then {second}")
        text = REPORT.replace("0.2903", first).replace("0.2844", second)
        assert flow.parse_corner_slack(text)[("slow", "hold")] == 0.5


def test_negative_slack_keeps_its_sign():
    text = REPORT.replace("14.2216", "-0.0420")
    worst = flow.parse_corner_slack(text)
    assert worst[("fast", "setup")] == -0.042
    assert worst[("slow", "setup")] == 13.1877


def test_corners_and_checks_are_not_swapped():
    worst = flow.parse_corner_slack(REPORT)
    assert worst[("slow", "hold")] == 0.2844
    assert worst[("fast", "hold")] == 0.1265
    assert worst[("slow", "setup")] == 13.1877


# missing or garbled input
def test_missing_report_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "reports" / flow.RESULT / "6_corner_slack.rpt").unlink()
    with pytest.raises(flow.BenchError, match="missing report"):
        flow.read_results(folder)


def test_missing_metrics_file_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "logs" / flow.RESULT / "5_2_route.json").unlink()
    with pytest.raises(flow.BenchError, match="missing report"):
        flow.read_results(folder)


def test_garbled_line_fails():
    with pytest.raises(flow.BenchError, match="can't read"):
        flow.parse_corner_slack(REPORT.replace("0.2903", "0.29O3"))


def test_missing_corner_table_fails():
    text = REPORT[:REPORT.index("fast hold")]
    with pytest.raises(flow.BenchError, match="no fast hold table"):
        flow.parse_corner_slack(text)


def test_table_without_paths_fails():
    text = REPORT[:REPORT.index("fast hold")] + "fast hold\nNo paths found.\n"
    with pytest.raises(flow.BenchError):
        flow.parse_corner_slack(text)
    text = REPORT[:REPORT.index("fast hold")] + "fast hold\nGroup Slack\n------\n"
    with pytest.raises(flow.BenchError, match="has no paths"):
        flow.parse_corner_slack(text)


def test_infinite_slack_fails():
    with pytest.raises(flow.BenchError, match="finite"):
        flow.parse_corner_slack(REPORT.replace("0.2903", "inf"))


def test_metric_that_is_not_a_number_fails(tmp_path):
    final = (CASES / "final.json").read_text().replace("2354", '"2354 cells"')
    with pytest.raises(flow.BenchError, match="not a number"):
        flow.read_results(run_folder(tmp_path, final=final))


def test_missing_metric_fails(tmp_path):
    route = (CASES / "route.json").read_text().replace('"detailedroute__route__drc_errors": 0,\n', "")
    with pytest.raises(flow.BenchError, match="drc_errors"):
        flow.read_results(run_folder(tmp_path, route=route))


def test_garbled_metrics_file_fails(tmp_path):
    with pytest.raises(flow.BenchError, match="not JSON"):
        flow.read_results(run_folder(tmp_path, route='{"detailedroute__route__drc_errors": '))


def test_failed_flow_fails_the_bench(tmp_path, monkeypatch, capsys):
    script = tmp_path / "run.sh"
    script.write_text("echo stopping on purpose\nexit 3\n")
    monkeypatch.setattr(flow, "SCRIPT", script)
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert flow.main() == 1
    output = capsys.readouterr()
    assert "the flow failed" in output.err
    assert "slack" not in output.out
