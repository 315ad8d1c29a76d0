import math
from pathlib import Path

import pytest

from sizing import size_read

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def tables():
    return size_read.load(CASES / "read_tables_simple.json")


def test_current_interpolates_in_inverse_length(tables):
    corner = tables["tt_1v80_27c"]
    # the case table is exactly 20 uA um / l, so 1/l interpolation is exact
    assert size_read.current_at(corner, 1.2) == pytest.approx(20e-6 / 1.2, rel=1e-9)
    assert size_read.current_at(corner, 2.5) == pytest.approx(8e-6, rel=1e-9)


def test_length_outside_table_fails(tables):
    with pytest.raises(ValueError):
        size_read.current_at(tables["tt_1v80_27c"], 0.2)
    with pytest.raises(ValueError):
        size_read.current_at(tables["tt_1v80_27c"], 4.0)


def test_capacitances(tables):
    corner = tables["tt_1v80_27c"]
    bitline = size_read.bitline_capacitance(corner, 1.0)
    assert bitline == pytest.approx(21e-15 + 16 * 0.25e-15 + 0.4e-15 + 2e-15)
    # REF: sixteen wires and latch inputs, 256 port junctions and four precharges
    reference = size_read.reference_capacitance(corner, 1.0)
    assert reference == pytest.approx(16 * (21e-15 + 2e-15) + 256 * 0.25e-15 + 4 * 0.4e-15)


def test_reference_falls_near_half_rate(tables):
    corner = tables["tt_1v80_27c"]
    # sixteen bitlines in one less twelve precharge drains, so slightly over one half
    rate = size_read.reference_rate(corner, 1.0)
    assert rate == pytest.approx(8 * 27.4 / (16 * 27.4 - 12 * 0.4), rel=1e-9)
    assert 0.5 < rate < 0.51


def test_reference_rate_grows_with_fewer_precharges(tables):
    corner = tables["tt_1v80_27c"]
    many = size_read.reference_capacitance(corner, 1.0, precharges=16)
    few = size_read.reference_capacitance(corner, 1.0, precharges=1)
    assert many - few == pytest.approx(15 * 0.4e-15)


def test_length_missing_from_table_fails(tables):
    with pytest.raises(ValueError):
        size_read.bitline_capacitance(tables["tt_1v80_27c"], 0.7)


def test_idle_devices():
    # 256 positions, a reference port eight ports wide on each of 16 wordlines, eight positions a device
    assert size_read.idle_devices() == 16


def test_drop_at_done():
    assert size_read.drop_at_done(1.8) == pytest.approx(1.8 * 0.5 / 4)
    assert size_read.drop_at_done(1.4) < size_read.drop_at_done(1.8)


def test_precharge_width_scales_with_load_and_time(tables):
    width = size_read.precharge_width(tables, 30e-15, 10e-9)
    # 30 fF * 0.4 V / (20 uA/um * 1 ns)
    assert width == pytest.approx(0.6, rel=1e-9)
    assert size_read.precharge_width(tables, 60e-15, 10e-9) == pytest.approx(2 * width)
    assert size_read.precharge_width(tables, 30e-15, 20e-9) == pytest.approx(width / 2)


@pytest.mark.parametrize("case", ["read_tables_negative_current.json", "read_tables_missing_cin.json"])
def test_bad_tables_fail(case):
    with pytest.raises((ValueError, KeyError)):
        tables = size_read.load(CASES / case)
        size_read.bitline_capacitance(tables["fs_1v40_70c"], 1.0)


def test_truncated_tables_fail():
    with pytest.raises(ValueError):
        size_read.load(CASES / "read_tables_truncated.json")


def test_missing_tables_fail():
    with pytest.raises(OSError):
        size_read.load(CASES / "no_such_file.json")
