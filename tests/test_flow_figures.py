"""Tests of flow/figures.py, the reader of the stock-flow run's route log, DRC and timing reports."""
import os
import shutil
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "flow"))
import figures  # noqa: E402

CASES = os.path.join(HERE, "cases")


def case(name):
    with open(os.path.join(CASES, name), encoding="utf-8") as f:
        return f.read()


@pytest.fixture
def sta(tmp_path):
    """A copy of the timing reports' case: setup worst 991.699 (slow), hold worst 0.253 (fast)."""
    folder = tmp_path / "sta"
    shutil.copytree(os.path.join(CASES, "flow_sta"), folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# ---- routing violations ----

def test_violations_after_the_last_iteration():
    assert figures.route_violations(case("flow_route.log"), case("flow_drc.rpt")) == 3


def test_no_violations_with_an_empty_report():
    log = case("flow_route.log").replace("Number of violations = 3.", "Number of violations = 0.")
    assert figures.route_violations(log, "") == 0


@pytest.mark.parametrize("log_edit, drc_edit", [
    (lambda t: t.replace("Number of violations = 3.", "Number of violations = 0."), None),
    (None, lambda t: t.split("violation type: Short")[0]),              # one entry short
    (lambda t: t.replace("[INFO DRT-0198] Complete detail routing.\n", ""), None),  # cut short
    (lambda t: t.replace("DRT-0199", "DRT-0000"), None),                # no count at all
    (None, lambda t: t.replace("on Layer met2", "")),                   # garbled box
    (None, lambda t: t.replace("\tsrcs: net:net83\n", "")),             # entry without sources
    (None, lambda t: t + "violation type: Short\n"),                    # truncated entry
    (None, lambda t: "Design has unrouted nets.\n"),                    # not a DRC report
])
def test_violations_reject_bad_reports(log_edit, drc_edit):
    log, drc = case("flow_route.log"), case("flow_drc.rpt")
    log = log_edit(log) if log_edit else log
    drc = drc_edit(drc) if drc_edit else drc
    with pytest.raises(figures.ReportError):
        figures.route_violations(log, drc)


# ---- timing ----

def test_slacks_of_the_case(sta):
    assert figures.sta_figures(str(sta)) == (991.699, 0.253)


def test_worst_corner_in_the_other_order(sta):
    # fast made the worst setup, slow the worst hold
    edit(sta / "setup_fast.rpt", "997.442   slack (MET)", "990.000   slack (MET)")
    edit(sta / "hold_slow.rpt", "0.820   slack (MET)", "0.100   slack (MET)")
    assert figures.sta_figures(str(sta)) == (990.0, 0.1)


def test_worst_path_in_either_place():
    text = case("flow_sta/hold_fast.rpt")
    assert figures.worst_slack(text, "fast") == 0.253
    swapped = (text.replace("2999.825   slack", "@@").replace("0.253   slack", "2999.825   slack")
               .replace("@@", "0.253   slack"))
    assert swapped != text
    assert figures.worst_slack(swapped, "fast") == 0.253


def test_violated_slack_is_negative(sta):
    edit(sta / "hold_slow.rpt", "0.820   slack (MET)", "-0.412   slack (VIOLATED)")
    assert figures.sta_figures(str(sta)) == (991.699, -0.412)


@pytest.mark.parametrize("name, old, new", [
    ("setup_slow.rpt", "991.699   slack (MET)", "991.699   slack"),           # no verdict
    ("setup_slow.rpt", "991.699   slack (MET)", "-991.699   slack (MET)"),    # sign and verdict
    ("hold_fast.rpt", "0.253   slack (MET)", "data arrival time"),          # a path's slack lost
    ("hold_fast.rpt", "Corner: fast", "Corner: slow"),                       # the wrong corner
    ("units.rpt", "time 1ns", "time 1ps"),                                   # not in ns
    ("check_setup.rpt", "", "Warning: There are 2 unconstrained endpoints.\n"),
    ("sta.log", "", "[WARNING STA-1554] instance _402_ has no Liberty cell.\n"),
])
def test_timing_rejects_bad_reports(sta, name, old, new):
    path = sta / name
    if old:
        edit(path, old, new)
    else:
        path.write_text(path.read_text() + new)
    with pytest.raises(figures.ReportError):
        figures.sta_figures(str(sta))


def test_timing_rejects_no_paths(sta):
    (sta / "setup_fast.rpt").write_text("No paths found.\n")
    with pytest.raises(figures.ReportError):
        figures.sta_figures(str(sta))


@pytest.mark.parametrize("name", ["setup_slow.rpt", "hold_fast.rpt", "units.rpt",
                                  "check_setup.rpt", "sta.log"])
def test_timing_fails_without_a_report(sta, name):
    os.remove(sta / name)
    with pytest.raises(figures.ReportError):
        figures.sta_figures(str(sta))


# ---- the command ----

def test_main_prints_the_figures(sta, capsys):
    drc = os.path.join(CASES, "flow_drc.rpt")
    log = os.path.join(CASES, "flow_route.log")
    assert figures.main(["--route-log", log, "--drc-report", drc, "--sta", str(sta)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 3", "setup_slack_ns = 991.699", "hold_slack_ns = 0.253"]


def test_main_fails_on_a_missing_report(sta, tmp_path, capsys):
    log = os.path.join(CASES, "flow_route.log")
    missing = str(tmp_path / "5_route_drc.rpt")
    assert figures.main(["--route-log", log, "--drc-report", missing, "--sta", str(sta)]) == 1
    assert capsys.readouterr().out == ""
