import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import coupling  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "coupling"
CELLS = [(0, 0), (0, 1)]


def test_known_answer_sums_both_orders_and_skips_other_nodes():
    pairs = coupling.couplings(CASES / "two_cells.spice", CELLS)
    assert pairs[("bl0", "xcell_0_1_n0")] == pytest.approx(4.5e-18)
    assert pairs[("bl1", "xcell_0_0_n0")] == pytest.approx(0.8e-18)
    assert not any(node.endswith("n4") for _, node in pairs)
    value, pair = coupling.worst(pairs)
    assert value == pytest.approx(4.5e-18)
    assert pair == ("bl0", "xcell_0_1_n0")


def test_worst_follows_the_larger_value():
    value, pair = coupling.worst(coupling.couplings(CASES / "two_cells_swapped.spice", CELLS))
    assert value == pytest.approx(6.0e-18)
    assert pair == ("wl0", "xcell_0_0_n1")


def test_prints_attofarads(monkeypatch, capsys):
    monkeypatch.setenv("TILE_ROWS", "1")
    monkeypatch.setenv("TILE_COLUMNS", "2")
    assert coupling.main(["coupling", str(CASES / "two_cells.spice")]) == 0
    printed = capsys.readouterr().out
    assert "coupling_max_af = 4.500" in printed
    assert "coupling_n1_max_af = 2.500" in printed


@pytest.mark.parametrize("name", ["garbled_value.spice", "no_capacitors.spice", "missing_cell.spice", "no_coupling.spice",
                                  "absent.spice"])
def test_bad_netlist_fails(monkeypatch, name):
    monkeypatch.setenv("TILE_ROWS", "1")
    monkeypatch.setenv("TILE_COLUMNS", "2")
    assert coupling.main(["coupling", str(CASES / name)]) == 1
