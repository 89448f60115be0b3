# ============================================================================
# test_sar_logic.py             known answers for the search logic reports
# ============================================================================

import os
import sys

import pytest

HERE  = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "tb"))
sys.path.insert(0, os.path.join(HERE, "..", "flow"))
import sar_bench  # noqa: E402
import sar_flow   # noqa: E402


def case_text(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# ----------------------------------------------------------------------------
# Testbench summary
# ----------------------------------------------------------------------------

def test_clean_summary():
    figures = sar_bench.read_summary(case_text("sar_bench_clean.log"))
    assert figures == {"failures": 0, "x_outputs": 0}


def test_failed_summary_is_a_figure():
    figures = sar_bench.read_summary(case_text("sar_bench_failed.log"), returncode=1)
    assert figures == {"failures": 12, "x_outputs": 3}


def test_nonzero_exit_after_clean_summary_fails():
    with pytest.raises(sar_bench.BenchError):
        sar_bench.read_summary(case_text("sar_bench_clean.log"), returncode=1)


@pytest.mark.parametrize("name", ["sar_bench_cut.log", "sar_bench_garbled.log"])
def test_broken_summary_fails(name):
    with pytest.raises(sar_bench.BenchError):
        sar_bench.read_summary(case_text(name))


def test_repeated_summary_fails():
    text = case_text("sar_bench_clean.log") + case_text("sar_bench_failed.log")
    with pytest.raises(sar_bench.BenchError):
        sar_bench.read_summary(text, returncode=1)


# ----------------------------------------------------------------------------
# Route metrics
# ----------------------------------------------------------------------------

def test_route_violations():
    assert sar_flow.read_route_violations(os.path.join(CASES, "sar_flow_route_clean.json")) == 0
    assert sar_flow.read_route_violations(os.path.join(CASES, "sar_flow_route_dirty.json")) == 7


@pytest.mark.parametrize("name", ["sar_flow_route_cut.json", "sar_flow_route_nokey.json",
                                  "sar_flow_route_missing.json"])
def test_broken_route_metrics_fail(name):
    with pytest.raises(sar_flow.FlowError):
        sar_flow.read_route_violations(os.path.join(CASES, name))


# ----------------------------------------------------------------------------
# Slack report
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["sar_flow_slack_slow_first.rpt", "sar_flow_slack_fast_first.rpt"])
def test_worst_slack_in_either_order(name):
    setup, hold = sar_flow.read_slack(os.path.join(CASES, name))
    assert setup == pytest.approx(29.7835, abs=1e-4)
    assert hold  == pytest.approx(0.2776, abs=1e-4)


def test_negative_slack_keeps_its_column():
    setup, hold = sar_flow.read_slack(os.path.join(CASES, "sar_flow_slack_negative.rpt"))
    assert setup == pytest.approx(-1.25, abs=1e-4)
    assert hold  == pytest.approx(-0.03, abs=1e-4)

    setup, hold = sar_flow.read_slack(os.path.join(CASES, "sar_flow_slack_swapped.rpt"))
    assert setup == pytest.approx(-0.03, abs=1e-4)
    assert hold  == pytest.approx(-1.25, abs=1e-4)


@pytest.mark.parametrize("name", ["sar_flow_slack_one_corner.rpt", "sar_flow_slack_garbled.rpt",
                                  "sar_flow_slack_nan.rpt", "sar_flow_slack_missing.rpt"])
def test_broken_slack_report_fails(name):
    with pytest.raises(sar_flow.FlowError):
        sar_flow.read_slack(os.path.join(CASES, name))
