import json
import shutil
from pathlib import Path

import pytest

from knitratio import flow

CASES = Path(__file__).parent / "cases" / "flow"
FINISH = (CASES / "finish.rpt").read_text()


def work_tree(tmp_path, finish=FINISH, finish_metrics=None, drc="route_drc.rpt", route_metrics=None):
    """A WORK_HOME holding the four files that the figures come from."""
    logs = tmp_path / "logs" / flow.PLATFORM / flow.DESIGN / "base"
    reports = tmp_path / "reports" / flow.PLATFORM / flow.DESIGN / "base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (reports / "6_finish.rpt").write_text(finish)
    shutil.copy(CASES / "power_typical.rpt", tmp_path / "power_typical.rpt")
    shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    for name, case, values in (
        ("6_report.json", "finish.json", finish_metrics),
        ("5_2_route.json", "route.json", route_metrics),
    ):
        if values is None:
            shutil.copy(CASES / case, logs / name)
        else:
            (logs / name).write_text(json.dumps(values))
    return tmp_path, logs, reports


def metrics(case, **changes):
    values = json.loads((CASES / case).read_text())
    values.update(changes)
    return {key: value for key, value in values.items() if value is not None}


# known answers

def test_clean_run(tmp_path):
    work, _, _ = work_tree(tmp_path)
    assert flow.figures(work) == {"route_violations": 0, "setup_slack_ns": 9.64485, "hold_slack_ns": 0.120622,
                                  "power_typ_uw": 5.56, "idd_typ_ua": 4.6333}


def test_main_prints_the_figures(tmp_path, capsys):
    work, _, _ = work_tree(tmp_path)
    assert flow.main([str(work)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 0",
        "setup_slack_ns = 9.64485",
        "hold_slack_ns = 0.120622",
        "power_typ_uw = 5.56",
        "idd_typ_ua = 4.6333",
    ]


def test_violations_left_by_the_router(tmp_path):
    two = metrics("route.json", **{"detailedroute__route__drc_errors": 2})
    work, _, _ = work_tree(tmp_path, drc="route_drc_two.rpt", route_metrics=two)
    assert flow.figures(work)["route_violations"] == 2


def test_negative_slack_is_kept(tmp_path):
    finish = FINISH.replace("0.12   slack (MET)", "-0.03   slack (VIOLATED)")
    work, _, _ = work_tree(tmp_path, finish, metrics("finish.json", finish__timing__hold__ws=-0.0312))
    assert flow.figures(work)["hold_slack_ns"] == -0.0312


# worst of the corners

def two_paths(first, second):
    path = "Startpoint: a\nCorner: {}\n\n                                  {}   slack (MET)\n\n"
    return path.format(*first) + path.format(*second)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_path_over_corners_in_either_order(order):
    paths = [("slow", "0.45"), ("fast", "0.12")]
    if order:
        paths.reverse()
    assert flow.worst_path(two_paths(*paths), "case") == (0.12, "fast")


@pytest.mark.parametrize("order", [0, 1])
def test_worst_setup_at_slow_in_either_order(order):
    paths = [("slow", "3.25"), ("fast", "7.50")]
    if order:
        paths.reverse()
    assert flow.worst_path(two_paths(*paths), "case") == (3.25, "slow")


def test_reg_to_reg_section_is_not_read():
    body = flow.section(FINISH, "report_checks -path_delay max", "case")
    assert flow.worst_path(body, "case") == (9.64, "slow")


def test_one_corner_timed_fails(tmp_path):
    finish = FINISH.replace("Corner: fast\nGroup", "Group")
    work, _, _ = work_tree(tmp_path, finish)
    with pytest.raises(flow.FlowError, match="corner fast not timed"):
        flow.figures(work)


def test_worst_path_at_another_corner_fails(tmp_path):
    finish = FINISH.replace("Path Type: min\nCorner: fast", "Path Type: min\nCorner: typ")
    work, _, _ = work_tree(tmp_path, finish)
    with pytest.raises(flow.FlowError, match="at corner typ"):
        flow.figures(work)


# missing reports

REPORTS = ["reports/6_finish.rpt", "logs/6_report.json", "reports/5_route_drc.rpt", "logs/5_2_route.json"]


@pytest.mark.parametrize("name", REPORTS)
def test_missing_report_fails(tmp_path, name):
    work, logs, reports = work_tree(tmp_path)
    folder, file = name.split("/")
    ((logs if folder == "logs" else reports) / file).unlink()
    with pytest.raises(flow.FlowError, match="can't read"):
        flow.figures(work)
    assert flow.main([str(work)]) == 1


def test_missing_run_fails(tmp_path):
    assert flow.main([str(tmp_path / "never_run")]) == 1


# garbled or missing figures

@pytest.mark.parametrize("key", ["finish__timing__setup__ws", "finish__timing__hold__ws"])
def test_missing_slack_metric_fails(tmp_path, key):
    work, _, _ = work_tree(tmp_path, finish_metrics=metrics("finish.json", **{key: None}))
    with pytest.raises(flow.FlowError, match=f"no {key}"):
        flow.figures(work)


@pytest.mark.parametrize("value", ["0.12", None, True, float("nan")])
def test_slack_metric_not_a_number_fails(tmp_path, value):
    bad = metrics("finish.json")
    bad["finish__timing__hold__ws"] = value
    work, _, _ = work_tree(tmp_path, finish_metrics=bad)
    with pytest.raises(flow.FlowError):
        flow.figures(work)


def test_missing_violation_metric_fails(tmp_path):
    missing = metrics("route.json", **{"detailedroute__route__drc_errors": None})
    work, _, _ = work_tree(tmp_path, route_metrics=missing)
    with pytest.raises(flow.FlowError, match="no detailedroute__route__drc_errors"):
        flow.figures(work)


def test_metrics_not_json_fails(tmp_path):
    work, logs, _ = work_tree(tmp_path)
    (logs / "6_report.json").write_text('{"finish__timing__setup__ws": 9.6')
    with pytest.raises(flow.FlowError, match="not JSON"):
        flow.figures(work)


def test_garbled_slack_in_report_fails(tmp_path):
    work, _, _ = work_tree(tmp_path, FINISH.replace("0.12   slack (MET)", "0.1x   slack (MET)"))
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.figures(work)


def test_path_without_slack_fails(tmp_path):
    work, _, _ = work_tree(tmp_path, FINISH.replace("0.16   slack (MET)", "0.16"))
    with pytest.raises(flow.FlowError, match="without its corner or slack"):
        flow.figures(work)


@pytest.mark.parametrize("title", ["report_checks -path_delay min", "report_checks -path_delay max", "report_power"])
def test_missing_section_fails(tmp_path, title):
    work, _, _ = work_tree(tmp_path, FINISH.replace(f"finish {title}\n", "finish something else\n"))
    with pytest.raises(flow.FlowError, match="no section"):
        flow.figures(work)


def test_report_and_metric_disagree_fails(tmp_path):
    work, _, _ = work_tree(tmp_path, finish_metrics=metrics("finish.json", finish__timing__setup__ws=9.5))
    with pytest.raises(flow.FlowError, match="worst path"):
        flow.figures(work)


def test_drc_report_and_router_count_disagree_fails(tmp_path):
    work, _, _ = work_tree(tmp_path, drc="route_drc_two.rpt")
    with pytest.raises(flow.FlowError, match="lists 2 violations, but the router counted 0"):
        flow.figures(work)


def test_garbled_drc_report_fails(tmp_path):
    work, _, reports = work_tree(tmp_path)
    (reports / "5_route_drc.rpt").write_text("violation typ: Short\n")
    with pytest.raises(flow.FlowError, match="not a line of a DRC report"):
        flow.figures(work)


@pytest.mark.parametrize("damage", ["missing", "two", "garbled", "no_vcd", "unannotated", "none_annotated"])
def test_bad_power_report_fails(tmp_path, damage):
    work, _, _ = work_tree(tmp_path)
    report = work / "power_typical.rpt"
    text = report.read_text()
    if damage == "missing":
        report.unlink()
    elif damage == "two":
        report.write_text(text + text)
    elif damage == "garbled":
        report.write_text(text.replace("5.56e-06 100.0%", "5.56x-06 100.0%"))
    elif damage == "no_vcd":
        # report_power on activities that were never read from a VCD
        report.write_text("\n".join(line for line in text.splitlines() if not line.startswith(("Annotated", "vcd", "unannotated"))))
    elif damage == "unannotated":
        report.write_text(text.replace("unannotated     0", "unannotated    12"))
    else:
        report.write_text(text.replace("Annotated 472", "Annotated 0").replace("vcd           472", "vcd             0"))
    with pytest.raises(flow.FlowError):
        flow.figures(work)
