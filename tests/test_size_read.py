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


def test_length_for_current_inverts_current_at(tables):
    corner = tables["tt_1v80_27c"]
    assert size_read.length_for_current(corner, 10e-6) == pytest.approx(2.0, rel=1e-9)
    assert size_read.length_for_current(corner, 16e-6) == pytest.approx(1.25, rel=1e-9)


def test_length_outside_table_fails(tables):
    with pytest.raises(ValueError):
        size_read.current_at(tables["tt_1v80_27c"], 0.2)
    with pytest.raises(ValueError):
        size_read.length_for_current(tables["tt_1v80_27c"], 100e-6)


def test_capacitances(tables):
    corner = tables["tt_1v80_27c"]
    bitline = size_read.bitline_capacitance(corner, 1.0)
    assert bitline == pytest.approx(21e-15 + 16 * 0.25e-15 + 0.7e-15 + 2e-15)
    # REF on its own: one wire, eight ports, sixteen precharges and sixteen latch inputs
    own = size_read.reference_own_capacitance(corner, 1.0)
    assert own == pytest.approx(21e-15 + 8 * 0.25e-15 + 16 * (0.7e-15 + 2e-15))
    # the capacitor makes up the other fifteen wires and 248 port junctions
    assert size_read.reference_capacitor(corner, 1.0) == pytest.approx(15 * 21e-15 + 248 * 0.25e-15)


def test_reference_falls_at_half_rate(tables):
    corner = tables["tt_1v80_27c"]
    reference = size_read.reference_own_capacitance(corner, 1.0) + size_read.reference_capacitor(corner, 1.0)
    bitline_rate = size_read.current_at(corner, 1.0) / size_read.bitline_capacitance(corner, 1.0)
    reference_rate = size_read.REF_PORTS * size_read.current_at(corner, 1.0) / reference
    assert reference_rate == pytest.approx(0.5 * bitline_rate, rel=1e-9)


def test_mim_side(tables):
    corner = tables["tt_1v80_27c"]
    # the case holds 2 fF/um2 with 0.15 um of edge growth
    assert size_read.mim_side(corner, 200e-15) == pytest.approx(9.85, rel=1e-9)
    assert size_read.mim_side(corner, 800e-15) == pytest.approx(19.85, rel=1e-9)


def test_mim_that_shrinks_fails(tables):
    corner = dict(tables["tt_1v80_27c"])
    corner["mim_small"], corner["mim_large"] = corner["mim_large"], corner["mim_small"]
    with pytest.raises(ValueError):
        size_read.mim_side(corner, 200e-15)


def test_port_length_is_longest_within_budget(tables):
    # fs corner: 10 uA um / l on 27.7 fF, so 250 mV in 1.2 ns needs at least 5.8 uA, l <= 1.73
    assert size_read.port_length(tables) == 1.5


def test_replica_ports():
    assert size_read.replica_ports(1.8) == 8
    assert size_read.replica_ports(1.4) == 7


def test_precharge_width_scales_with_load_and_time(tables):
    width = size_read.precharge_width(tables, 30e-15, 3e-9)
    # 30 fF * 1 V / (20 uA/um * 1 ns)
    assert width == pytest.approx(1.5, rel=1e-9)
    assert size_read.precharge_width(tables, 60e-15, 3e-9) == pytest.approx(2 * width)
    assert size_read.precharge_width(tables, 30e-15, 6e-9) == pytest.approx(width / 2)


@pytest.mark.parametrize("case", ["read_tables_negative_current.json", "read_tables_missing_cin.json"])
def test_bad_tables_fail(case):
    with pytest.raises((ValueError, KeyError)):
        tables = size_read.load(CASES / case)
        size_read.port_length(tables)


def test_truncated_tables_fail():
    with pytest.raises(ValueError):
        size_read.load(CASES / "read_tables_truncated.json")


def test_missing_tables_fail():
    with pytest.raises(OSError):
        size_read.load(CASES / "no_such_file.json")
