import csv
import math

import pytest

from sizing import size_cell, tables

CASES = tables.kit.ROOT / "tests" / "cases"


def test_wrdata_columns():
    header, values = tables.read_columns(CASES / "wrdata_two_devices.txt")
    assert header == ["v-sweep", "i(Vm_nmos0)", "i(Vm_pmos1)"]
    assert values[1] == [0.01, 1.5e-13, -3e-12]


def test_wrdata_short_row_fails():
    with pytest.raises(ValueError):
        tables.read_columns(CASES / "wrdata_garbled.txt")


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        tables.read_columns(tmp_path / "absent.txt")


def test_junction_of_contacted_drain():
    area, perimeter = tables.junction(3.0)
    assert area == pytest.approx(0.87)
    assert perimeter == pytest.approx(6.58)


def exponential_table(path, slope_nmos, slope_pmos):
    """Weak-inversion devices with I = I0 exp(Vgs / (n Vt)) and no drain dependence."""
    rows = []
    for kind, scale, slope in (("nmos", 1e-12, slope_nmos), ("pmos", 1e-16, slope_pmos)):
        for drain in (0.1, 1.0):
            for step in range(181):
                gate = step * 0.01
                rows.append((kind, 1.0, 1.0, drain, gate, scale * math.exp(gate / slope)))
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(tables.FIELDS)
        writer.writerows(rows)


def test_balance_of_known_generator(tmp_path):
    # PMOS current 1e-16 exp(Vsg / 0.04) meets 1 pA at Vsg = 0.04 ln(1e4) = 0.368 V
    path = tmp_path / "id.csv"
    exponential_table(path, 0.03, 0.04)
    currents = size_cell.load_currents(str(path))
    node = size_cell.balance(currents[("nmos", 1.0, 1.0)], currents[("pmos", 1.0, 1.0)], 1.8)
    assert 1.8 - node == pytest.approx(0.04 * math.log(1e4), abs=2e-3)


def test_balance_moves_with_the_pmos_only(tmp_path):
    weaker = tmp_path / "weak.csv"
    stronger = tmp_path / "strong.csv"
    exponential_table(weaker, 0.03, 0.035)
    exponential_table(stronger, 0.03, 0.045)
    for first, second in ((weaker, stronger), (stronger, weaker)):
        one = size_cell.load_currents(str(first))
        two = size_cell.load_currents(str(second))
        node_one = size_cell.balance(one[("nmos", 1.0, 1.0)], one[("pmos", 1.0, 1.0)], 1.8)
        node_two = size_cell.balance(two[("nmos", 1.0, 1.0)], two[("pmos", 1.0, 1.0)], 1.8)
        # a steeper PMOS slope needs a larger source-gate voltage, so the node sits lower
        slope_one = 0.035 if first == weaker else 0.045
        slope_two = 0.045 if first == weaker else 0.035
        assert (node_one < node_two) == (slope_one > slope_two)


def test_current_table_with_wrong_header_fails(tmp_path):
    path = tmp_path / "bad.csv"
    path.write_text("device,width,length\nnmos,1,1\n")
    with pytest.raises(ValueError):
        size_cell.load_currents(str(path))


def test_uneven_gate_sweep_fails(tmp_path):
    path = tmp_path / "uneven.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(tables.FIELDS)
        for gate in (0.0, 0.01, 0.02):
            writer.writerow(("nmos", 1.0, 1.0, 0.1, gate, 1e-12))
        for gate in (0.0, 0.01):
            writer.writerow(("nmos", 1.0, 1.0, 1.0, gate, 1e-12))
    with pytest.raises(ValueError):
        size_cell.load_currents(str(path))
