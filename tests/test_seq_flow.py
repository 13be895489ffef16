import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import seq_figures as figures  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def run(capsys, metrics, drc, timing):
    status = figures.main([str(CASES / metrics), str(CASES / drc), str(CASES / timing)])
    return status, capsys.readouterr()


def test_known_answer(capsys):
    status, printed = run(capsys, "seq_route_dirty.json", "seq_route_dirty.rpt", "seq_timing")
    assert status == 0
    assert printed.out.splitlines() == [
        "route_violations = 3",
        "setup_slack_slow_ns = 6.074",
        "hold_slack_slow_ns = -0.0312",
        "setup_slack_fast_ns = 8.7455",
        "hold_slack_fast_ns = 0.1559",
    ]


def test_clean_route_takes_the_final_counts():
    assert figures.route_violations(CASES / "seq_route_clean.json", CASES / "seq_route_clean.rpt") == 0


@pytest.mark.parametrize("metrics, drc", [
    ("seq_route_garbled.json", "seq_route_clean.rpt"),
    ("seq_route_uncounted.json", "seq_route_dirty.rpt"),
    ("seq_route_missing.json", "seq_route_clean.rpt"),
    ("seq_route_clean.json", "seq_route_missing.rpt"),
    ("seq_route_dirty.json", "seq_route_clean.rpt"),
    ("seq_route_clean.json", "seq_route_dirty.rpt"),
])
def test_route_input_that_fails(metrics, drc):
    with pytest.raises(figures.FlowError):
        figures.route_violations(CASES / metrics, CASES / drc)


@pytest.mark.parametrize("report", ["seq_slack_rising.rpt", "seq_slack_falling.rpt"])
def test_worst_of_unequal_slacks_in_either_order(report):
    assert figures.worst_slack(CASES / report, "max") == 1.25


def test_negative_slack_is_the_worst():
    assert figures.worst_slack(CASES / "seq_timing/slow_hold.rpt", "min") == -0.0312


@pytest.mark.parametrize("report, delay", [
    ("seq_slack_garbled.rpt", "max"),
    ("seq_slack_disagree.rpt", "max"),
    ("seq_slack_nopath.rpt", "max"),
    ("seq_slack_unfinished.rpt", "max"),
    ("seq_slack_rising.rpt", "min"),
    ("seq_slack_missing.rpt", "max"),
])
def test_slack_report_that_fails(report, delay):
    with pytest.raises(figures.FlowError):
        figures.worst_slack(CASES / report, delay)


def test_unclean_check_fails():
    with pytest.raises(figures.FlowError):
        figures.unconstrained(CASES / "seq_check_unclean.rpt")


def test_failure_prints_no_figure(capsys):
    status, printed = run(capsys, "seq_route_clean.json", "seq_route_clean.rpt", "seq_timing_missing")
    assert status == 1
    assert printed.out == ""
    assert "seq_flow:" in printed.err
