# ============================================================================
# test_results.py           known answers of the datasheet result tables
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))

import results


def test_values_by_row_and_corner():
    values = results.read_values(CASES / "results_extracted.csv")
    assert values[("gain", "ss_1v71_m20C")] == [16.46]
    assert values[("offset", "tt_1v80_27C")] == [57.3, -10.6, 95.0]


def test_range_and_count_over_samples():
    spec = {"min": -80, "max": 80, "samples": 10}
    assert results.cell(spec, [57.3, -10.6, 95.0]) == "-10.6 to 95, 2 of 3 met"
    assert results.cell(spec, [95.0, -10.6, 57.3]) == "-10.6 to 95, 2 of 3 met"
    assert results.cell(spec, []) == "\\-"
    assert results.cell({"max": 5}, [0.72]) == "0.72"


def test_limit_text():
    assert results.limit_text({"min": 16, "max": 26}) == "16 to 26"
    assert results.limit_text({"min": 1, "max": 1}) == "exactly 1"
    assert results.limit_text({"max": 130, "stretch": True}) == "at most 130 (stretch)"
    assert results.limit_text({"min": 60}) == "at least 60"
    assert results.limit_text({}) == "reported"


def test_missing_and_garbled_runs_fail(tmp_path):
    with pytest.raises(results.ResultError):
        results.read_values(tmp_path / "values.csv")
    with pytest.raises(results.ResultError):
        results.read_values(CASES / "results_garbled.csv")


def test_every_row_of_the_tables_is_configured():
    rows = results.read_rows("signoff/pixel.toml")
    for _, _, names in results.GROUPS:
        for name in names:
            assert name in rows
