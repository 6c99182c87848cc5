import json
import pathlib
import shutil

import pytest

from flow import results

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "flow"


def make_work(tmp_path, corner_slack="6_corner_slack.rpt", final="6_report.json", route="5_2_route.json"):
    reports = tmp_path / "reports" / results.DESIGN
    logs = tmp_path / "logs" / results.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if corner_slack:
        shutil.copy(CASES / corner_slack, reports / "6_corner_slack.rpt")
    if final:
        shutil.copy(CASES / final, logs / "6_report.json")
    if route:
        shutil.copy(CASES / route, logs / "5_2_route.json")
    return tmp_path


def edit_json(path, key, value):
    data = json.loads(path.read_text())
    if value is None:
        del data[key]
    else:
        data[key] = value
    path.write_text(json.dumps(data))


# known answer

def test_known_answer(tmp_path):
    figures = results.read(make_work(tmp_path))
    assert figures["slack_slow_ns"] == pytest.approx(-0.0420, abs=1e-6)
    assert figures["slack_fast_ns"] == pytest.approx(0.3125, abs=1e-6)
    assert figures["violations"] == 4


def test_printed_figures(tmp_path, capsys):
    assert results.main([str(make_work(tmp_path))]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "slack_slow_ns = -0.0420",
        "slack_fast_ns = 0.3125",
        "violations = 4",
    ]


def test_clean_route_counts_zero(tmp_path):
    work = make_work(tmp_path)
    route = work / "logs" / results.DESIGN / "5_2_route.json"
    edit_json(route, "detailedroute__route__drc_errors", 0)
    edit_json(route, "detailedroute__antenna__violating__nets", 0)
    assert results.read(work)["violations"] == 0


# missing reports

@pytest.mark.parametrize("missing", ["corner_slack", "final", "route"])
def test_missing_report_fails(tmp_path, capsys, missing):
    work = make_work(tmp_path, **{missing: None})
    assert results.main([str(work)]) != 0
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("key", ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"])
def test_missing_route_count_fails(tmp_path, key):
    work = make_work(tmp_path)
    edit_json(work / "logs" / results.DESIGN / "5_2_route.json", key, None)
    with pytest.raises(results.ReportError):
        results.read(work)


def test_missing_corner_line_fails(tmp_path):
    work = make_work(tmp_path)
    report = work / "reports" / results.DESIGN / "6_corner_slack.rpt"
    report.write_text("".join(line for line in report.read_text().splitlines(True)
                              if not line.startswith("fast setup")))
    with pytest.raises(results.ReportError, match="fast"):
        results.read(work)


# garbled reports

def test_garbled_corner_report_fails(tmp_path, capsys):
    assert results.main([str(make_work(tmp_path, corner_slack="6_corner_slack_garbled.rpt"))]) != 0
    assert capsys.readouterr().out == ""


def test_truncated_metrics_fail(tmp_path):
    with pytest.raises(results.ReportError, match="not JSON"):
        results.read(make_work(tmp_path, route="5_2_route_truncated.json"))


def test_text_in_a_count_fails(tmp_path):
    work = make_work(tmp_path)
    edit_json(work / "logs" / results.DESIGN / "5_2_route.json", "detailedroute__route__drc_errors", "N/A")
    with pytest.raises(results.ReportError):
        results.read(work)


def test_worst_slack_from_another_run_fails(tmp_path):
    work = make_work(tmp_path)
    edit_json(work / "logs" / results.DESIGN / "6_report.json", "finish__timing__setup__ws", 0.0369)
    with pytest.raises(results.ReportError, match="neither corner"):
        results.read(work)
