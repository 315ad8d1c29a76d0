import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import readout  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "readout"
SUPPLY = 1.8
PERIOD = 20e-9
STEP = 1e-9
# the flops' outputs and Q change this long after the CLK edge that moves them
DELAY = 2e-9


def step_wave(time, events, initial):
    """A signal that holds each value from its event time on."""
    wave = np.full_like(time, float(initial))
    for when, value in sorted(events):
        wave[time >= when] = value
    return wave


def clock(time, edges):
    events = []
    for edge in edges:
        events += [(edge, SUPPLY), (edge + PERIOD / 2, 0.0)]
    return step_wave(time, events, 0.0)


def flops(tran, captures, rows, prefix="v(xio.taken"):
    """Each capture edge puts its row on the outputs named prefix0 to prefix15."""
    for column in range(16):
        events = [(edge + DELAY, SUPPLY * row[column]) for edge, row in zip(captures, rows)]
        tran[f"{prefix}{column})"] = step_wave(tran["time"], events, 0.0)


def full_cells(value):
    cells = {}
    for column in range(16):
        cells[(15, column)] = value(15, column)
    for row in range(15):
        cells[(row, 15)] = value(row, 15)
    return cells


def op_from(cells, level=SUPPLY):
    op = {"vdda": SUPPLY}
    for (row, column), bit in cells.items():
        op[f"xarray.xcell_{row}_{column}.n4"] = level * bit
    return op


def cell_waves(tran, cells, value=None):
    """Every cell output held at its DC level, or at value(row, column) where that is given."""
    for (row, column), bit in cells.items():
        level = SUPPLY * bit if value is None else value(row, column)
        tran[f"v(xarray.xcell_{row}_{column}.n4)"] = np.full_like(tran["time"], level)


def macro_case(rows, start=1e-6, order=None):
    """Back-to-back reads from start: RE and RA launched half a period before edge k read row order[k], and
    the flops take it on edge k + 1. A slow edge with RE low comes first, as in the wake."""
    order = list(range(len(rows))) if order is None else order
    edges = [start + k * PERIOD for k in range(len(rows) + 1)]
    time = np.arange(0, edges[-1] + PERIOD, STEP)
    tran = {"time": time, "v(clk)": clock(time, [start / 2] + edges), "v(vdda)": np.full_like(time, SUPPLY),
            "v(en)": step_wave(time, [(0.2e-6, SUPPLY)], 0.0),
            "v(re)": step_wave(time, [(start - PERIOD / 2, SUPPLY), (edges[-1] - PERIOD / 2, 0.0)], 0.0)}
    for bit in range(4):
        events = [(edge - PERIOD / 2, SUPPLY * ((row >> bit) & 1)) for edge, row in zip(edges, order)]
        tran[f"v(ra{bit})"] = step_wave(time, events, 0.0)
    flops(tran, edges[1:], rows)
    return tran


def expected_rows(cells):
    return [readout.expected_row(row, cells, readout.gen_array.cross_cell) for row in range(16)]


def wake_tran(rows, enable=0.5e-6, gap=5e-6):
    """One read every gap: the first edge starts it, the second a period later takes its row."""
    starts = [gap * (k + 1) for k in range(len(rows))]
    captures = [start + PERIOD for start in starts]
    time = np.arange(0, captures[-1] + 2 * PERIOD, STEP)
    tran = {"time": time, "v(clk)": clock(time, sorted(starts + captures)),
            "v(en)": step_wave(time, [(enable, SUPPLY)], 0.0), "v(vdda)": np.full_like(time, SUPPLY)}
    flops(tran, captures, rows)
    return tran


def test_op_file_gives_cell_bits():
    op = readout.load_op(CASES / "dc_op.txt")
    assert readout.cell_bits(op) == {(15, 0): 1, (15, 1): 0, (3, 15): 1}


def test_short_op_file_fails():
    with pytest.raises(readout.BenchError):
        readout.load_op(CASES / "dc_op_short.txt")


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(readout.BenchError):
        readout.load_wrdata(tmp_path / "absent.txt")
    with pytest.raises(readout.BenchError):
        readout.load_wrdata(CASES / "tran_garbled.txt")
    with pytest.raises(readout.BenchError):
        readout.load_op(tmp_path / "absent.raw")


def test_rising_edges_interpolate_and_ignore_falls():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.8, 1.8, 0.0, 0.9])
    assert readout.rising_edges(time, signal, 0.9) == pytest.approx([0.5, 4.0])


def test_macro_counts_each_wrong_bit_the_flops_took():
    cells = full_cells(lambda row, column: (row * 7 + column * 3) % 2)
    rows = expected_rows(cells)
    tran = macro_case(rows)
    cell_waves(tran, cells)
    assert readout.macro_errors(op_from(cells), tran, SUPPLY) == 0

    wrong = [list(row) for row in rows]
    wrong[15][4] ^= 1
    wrong[2][15] ^= 1
    wrong[2][0] ^= 1
    tran = macro_case(wrong)
    cell_waves(tran, cells)
    assert readout.macro_errors(op_from(cells), tran, SUPPLY) == 3


def test_macro_judges_the_flops_not_q():
    cells = full_cells(lambda row, column: 1)
    wrong = [[1 - bit for bit in row] for row in expected_rows(cells)]
    tran = macro_case(wrong)
    cell_waves(tran, cells)
    # Q right all along, but the flops took the opposite
    for column in range(16):
        tran[f"v(q{column})"] = np.full_like(tran["time"], SUPPLY)
    assert readout.macro_errors(op_from(cells), tran, SUPPLY) == 256


def test_macro_expects_the_stand_ins_data_off_the_cross():
    cells = full_cells(lambda row, column: 1)
    rows = expected_rows(cells)
    assert rows[15] == [1] * 16
    assert [row[15] for row in rows] == [1] * 16
    assert rows[3][4] == readout.gen_array.load_value(3, 4)
    assert rows[3][5] == readout.gen_array.load_value(3, 5) != rows[3][4]


def test_a_cell_missing_from_the_operating_point_fails():
    cells = full_cells(lambda row, column: 1)
    del cells[(7, 15)]
    with pytest.raises(readout.BenchError):
        readout.expected_row(7, cells, readout.gen_array.cross_cell)
    # the row without that cell still reads
    assert readout.expected_row(6, cells, readout.gen_array.cross_cell)[15] == 1
    rows = [readout.expected_row(row, full_cells(lambda row, column: 1), readout.gen_array.cross_cell)
            for row in range(16)]
    tran = macro_case(rows)
    cell_waves(tran, cells)
    with pytest.raises(readout.BenchError):
        readout.macro_errors(op_from(cells), tran, SUPPLY)


def test_macro_needs_every_row_once_and_in_order():
    cells = full_cells(lambda row, column: 1)
    rows = expected_rows(cells)
    for tran in (macro_case(rows[:15]), macro_case(rows, order=[0, 1, 2, 4, 3] + list(range(5, 16)))):
        cell_waves(tran, cells)
        with pytest.raises(readout.BenchError):
            readout.macro_errors(op_from(cells), tran, SUPPLY)
    tran = macro_case(rows)
    cell_waves(tran, cells)
    del tran["v(xio.taken9)"]
    with pytest.raises(readout.BenchError):
        readout.macro_errors(op_from(cells), tran, SUPPLY)
    tran = macro_case(rows)
    cell_waves(tran, cells)
    del tran["v(ra2)"]
    with pytest.raises(readout.BenchError):
        readout.macro_errors(op_from(cells), tran, SUPPLY)


def test_unsettled_reads_count_cells_on_the_wrong_side_at_their_read():
    cells = full_cells(lambda row, column: column % 2)
    tran = macro_case(expected_rows(cells))
    # cells (15, 3) and (4, 15) should both end high, but sit below mid-rail when read
    cell_waves(tran, cells, lambda row, column: {(15, 3): 0.4, (4, 15): 0.5}.get((row, column),
                                                                                 SUPPLY * cells[(row, column)]))
    records = readout.macro_reads(op_from(cells), tran, SUPPLY)
    assert readout.unsettled_reads(records) == 2
    cell = next(record for record in records if (record["row"], record["column"]) == (15, 3))
    assert cell["read_v"] == pytest.approx(0.4)
    assert cell["dc_v"] == pytest.approx(SUPPLY)


def test_wake_time_is_the_first_read_the_flops_take_right():
    cells = full_cells(lambda row, column: column % 2)
    good = readout.expected_row(15, cells, readout.gen_array.wake_cell)
    bad = [1 - bit for bit in good]
    tran = wake_tran([bad, bad, good, bad, good])
    # third read captured at 15.02 us, EN at 0.5 us
    assert readout.wake_ms(op_from(cells), tran, SUPPLY, 15) == pytest.approx(14.52e-3, abs=2e-6)


def test_wake_judges_the_flops_not_q():
    cells = full_cells(lambda row, column: 1)
    good = readout.expected_row(15, cells, readout.gen_array.wake_cell)
    tran = wake_tran([[0] * 16, [0] * 16])
    for column in range(16):
        tran[f"v(q{column})"] = np.full_like(tran["time"], SUPPLY * good[column])
    assert readout.wake_ms(op_from(cells), tran, SUPPLY, 15) is None


def test_wake_miss_prints_the_window_end(capsys):
    cells = full_cells(lambda row, column: 1)
    tran = wake_tran([[0] * 16, [0] * 16])
    cell_waves(tran, cells)
    readout.report_wake(op_from(cells), tran, SUPPLY)
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    # last time point 10.06 us, EN at 0.5 us
    assert float(figures["wake_ms"]) == pytest.approx(9.56e-3, abs=1e-4)
    assert "no read" in out


def test_wake_needs_read_pairs():
    cells = full_cells(lambda row, column: 1)
    tran = wake_tran([[1] * 16, [1] * 16])
    tran["v(clk)"] = np.where(tran["time"] > 10.01e-6, 0.0, tran["v(clk)"])
    with pytest.raises(readout.BenchError):
        readout.wake_ms(op_from(cells), tran, SUPPLY, 15)


def settle_case(crossings, late=None):
    """Row 15 outputs: cell k rises through mid-rail at crossings[k], and cell late[0] falls back at late[1]."""
    time = np.linspace(0, 10e-3, 1001)
    tran = {"time": time, "v(vdda)": np.full_like(time, 1.8)}
    cells = {}
    for column, crossing in enumerate(crossings):
        output = np.where(time > crossing, 1.8, 0.0)
        if late and column == late[0]:
            output = np.where(time > late[1], 0.0, output)
        tran[f"v(xarray.xcell_15_{column}.n4)"] = output
        cells[(15, column)] = int(output[-1] > 0.9)
    return tran, op_from(cells)


def test_settle_time_is_the_last_crossing_of_each_cell():
    tran, op = settle_case([column * 0.5e-3 for column in range(16)], late=(3, 8e-3))
    times = readout.settle_ms(op, tran, 15, 1e-3)
    assert times[0] == pytest.approx(0.0)
    assert times[10] == pytest.approx(4.01, abs=0.02)
    assert times[3] == pytest.approx(7.01, abs=0.02)
    assert times[15] == pytest.approx(6.5, abs=0.02)
    assert max(times) == times[3]

    # the slowest cell picked in the other order
    tran, op = settle_case([(15 - column) * 0.5e-3 for column in range(16)], late=(12, 9e-3))
    times = readout.settle_ms(op, tran, 15, 1e-3)
    assert max(times) == times[12] == pytest.approx(8.01, abs=0.02)

    del tran["v(xarray.xcell_15_7.n4)"]
    with pytest.raises(readout.BenchError):
        readout.settle_ms(op, tran, 15, 1e-3)


def test_cell_on_the_wrong_side_at_the_end_gets_the_window_end():
    tran, op = settle_case([column * 0.5e-3 for column in range(16)])
    op["xarray.xcell_15_5.n4"] = 0.0
    times = readout.settle_ms(op, tran, 15, 1e-3)
    assert times[5] == pytest.approx(9.0)
    assert times[6] == pytest.approx(2.01, abs=0.02)


def test_vdda_drop_takes_the_lowest_point_after_the_start():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    tran = {"time": time, "v(vdda)": np.array([0.0, 1.79, 1.70, 1.75, 1.78])}
    assert readout.vdda_drop_mv(tran, 1.8, 1.5) == pytest.approx(100.0)
    assert readout.vdda_drop_mv(tran, 1.8, 2.5) == pytest.approx(50.0)
    with pytest.raises(readout.BenchError):
        readout.vdda_drop_mv({"time": time}, 1.8, 0.0)


def test_main_fails_without_its_inputs(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.delenv("SIGNOFF_VDDD", raising=False)
    assert readout.main(["readout.py", "wake"]) == 1
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    assert readout.main(["readout.py", "wake"]) == 1
    (tmp_path / "dc.raw").write_text((CASES / "dc_op.txt").read_text())
    (tmp_path / "tran.txt").write_text((CASES / "tran_garbled.txt").read_text())
    assert readout.main(["readout.py", "macro"]) == 1
