import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import results  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "results"
READ = {"name": "read_cycle", "figure": "read.read_ns", "unit": "ns", "max": 20}
FLIPS = {"name": "flipped_bits", "figure": "chain.flip_pct", "unit": "%", "max": 8, "statistic": "mean"}
ONES = {"name": "fraction_of_ones", "figure": "chain.one_pct", "unit": "%", "min": 40, "max": 60,
        "statistic": "mean"}


def test_values_by_row_and_corner():
    values, netlists = results.load_values(CASES / "values_simple.csv")
    assert values["read_cycle"]["tt_1v80_27c"] == [4.9, 5.1]
    assert values["read_cycle"]["ss_1v40_0c"] == [13.0]
    assert netlists["flipped_bits"] == "schematic"
    # a yield row names its corner before the sample count
    assert values["flipped_bits"]["ss_1v40_0c"] == [0.5]


def test_range_for_samples_and_mean_for_a_yield():
    assert results.figure(READ, [5.1, 4.9]) == "4.9 to 5.1"
    assert results.figure(READ, [4.9, 5.1]) == "4.9 to 5.1"
    assert results.figure(READ, [4.9]) == "4.9"
    assert results.figure(FLIPS, [0.0, 100.0, 0.0, 0.0]) == "25"
    assert results.figure(READ, [9.998, 0.998]) == "0.998 to 9.998"


def test_margin_takes_the_worst_corner_in_either_order():
    assert results.margin(READ, {"tt": [4.9, 5.1], "ss": [13.0]}) == "7"
    assert results.margin(READ, {"ss": [13.0], "tt": [5.1, 4.9]}) == "7"
    # a yield row: 25% flipped against at most 8% is 17 points over
    assert results.margin(FLIPS, {"tt": [0.0, 100.0, 0.0, 0.0]}) == "-17"
    # both bounds: 45% ones is 5 points above the floor, 58% only 2 below the ceiling
    assert results.margin(ONES, {"tt": [0.0, 100.0], "ss": [100.0] * 29 + [0.0] * 21}) == "2"


def test_limit_words():
    assert results.limit(READ) == "at most 20 ns"
    assert results.limit(ONES) == "40 to 60 %"
    assert results.limit({"min": 97, "unit": "%"}) == "at least 97 %"


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(results.ResultsError):
        results.load_values(tmp_path / "absent.csv")
    with pytest.raises(results.ResultsError):
        results.load_values(CASES / "values_garbled.csv")
    with pytest.raises(results.ResultsError):
        results.load_values(CASES / "values_no_columns.csv")
    empty = tmp_path / "empty.csv"
    empty.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(results.ResultsError):
        results.load_values(empty)
