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


def test_reference_falls_near_three_eighths(tables):
    corner = tables["tt_1v80_27c"]
    # sixteen bitlines in one less twelve precharge drains, so slightly over 3/8
    rate = size_read.reference_rate(corner, 1.0)
    assert rate == pytest.approx(6 * 27.4 / (16 * 27.4 - 12 * 0.4), rel=1e-9)
    assert 0.375 < rate < 0.38


def test_reference_rate_grows_with_fewer_precharges(tables):
    corner = tables["tt_1v80_27c"]
    many = size_read.reference_capacitance(corner, 1.0, precharges=16)
    few = size_read.reference_capacitance(corner, 1.0, precharges=1)
    assert many - few == pytest.approx(15 * 0.4e-15)


def test_length_missing_from_table_fails(tables):
    with pytest.raises(ValueError):
        size_read.bitline_capacitance(tables["tt_1v80_27c"], 0.7)


def test_idle_devices_match_the_netlist():
    # REF's idle port positions are one kit device in bk_refcol, with m for the devices of eight
    assert size_read.idle_devices() == size_read.drawn_copies("XMref_idle")


def test_idle_devices_that_do_not_divide_fail(monkeypatch):
    monkeypatch.setattr(size_read, "IDLE_PER_DEVICE", 7)
    with pytest.raises(ValueError, match="do not split"):
        size_read.idle_devices()


def test_replica_ports_match_the_netlist():
    # every wordline's replica ports are one kit device with m
    for row in range(16):
        assert size_read.REPLICA_PORTS == size_read.drawn_copies(f"XMreplica{row}_wl")


def test_missing_device_fails(tmp_path):
    netlist = tmp_path / "refcol.spice"
    netlist.write_text("* no replica here\n.subckt x A\n.ends x\n")
    with pytest.raises(ValueError, match="no XMreplica0_wl"):
        size_read.drawn_copies("XMreplica0_wl", netlist)


def test_replica_capacitance(tables):
    corner = tables["tt_1v80_27c"]
    # wire, 96 ports at half their 0.25 fF, three precharge drains
    assert size_read.replica_capacitance(corner, 1.0) == pytest.approx(21e-15 + 96 * 0.125e-15 + 3 * 0.4e-15)


def test_drop_at_done_falls_with_more_replica_ports(tables, monkeypatch):
    corner = tables["tt_1v80_27c"]
    monkeypatch.setattr(size_read, "DETECTOR_TRIP", 0.5)
    monkeypatch.setattr(size_read, "REPLICA_PORTS", 4)
    four = size_read.drop_at_done(corner, 1.0)
    monkeypatch.setattr(size_read, "REPLICA_PORTS", 6)
    six = size_read.drop_at_done(corner, 1.0)
    # 0.9 V over the rate: ports times 27.4 fF over 22.2 + ports x 2 fF
    assert four == pytest.approx(0.9 * (22.2 + 4 * 2) / (4 * 27.4), rel=1e-9)
    assert six == pytest.approx(0.9 * (22.2 + 6 * 2) / (6 * 27.4), rel=1e-9)
    assert six < four


def test_precharge_width_scales_with_load_and_time(tables):
    width = size_read.precharge_width(tables, 30e-15, 10e-9)
    # 30 fF * 0.4 V / (20 uA/um * 1 ns)
    assert width == pytest.approx(0.6, rel=1e-9)
    assert size_read.precharge_width(tables, 60e-15, 10e-9) == pytest.approx(2 * width)
    assert size_read.precharge_width(tables, 30e-15, 20e-9) == pytest.approx(width / 2)


def test_negative_current_fails():
    with pytest.raises(ValueError, match=r"fs_1v40_70c: port at l=1\.0: current -1e-06"):
        size_read.load(CASES / "read_tables_negative_current.json")


def test_missing_cin_fails():
    with pytest.raises(ValueError, match="ss_1v40_0c: no cin"):
        size_read.load(CASES / "read_tables_missing_cin.json")


def test_truncated_tables_fail():
    with pytest.raises(ValueError):
        size_read.load(CASES / "read_tables_truncated.json")


def test_missing_tables_fail():
    with pytest.raises(OSError):
        size_read.load(CASES / "no_such_file.json")


def test_replica_precharges_match_the_netlist():
    text = size_read.REFCOL.read_text()
    drawn = sum(1 for line in text.splitlines() if line.split()[:1] and line.split()[0].startswith("Xreplica_pre"))
    assert drawn == size_read.REPLICA_PRECHARGES
