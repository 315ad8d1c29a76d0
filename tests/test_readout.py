import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import readout  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "readout"
SUPPLY = 1.8
PERIOD = 20e-9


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


def test_rising_edges_interpolate_and_ignore_falls():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.8, 1.8, 0.0, 0.9])
    assert readout.rising_edges(time, signal, 0.9) == pytest.approx([0.5, 4.0])


def clocked(rows_latched, start=1e-6, en_at=0.2e-6, step=0.1e-9):
    """A CLK with one rising edge per read from start, Q holding each read's row until the next edge."""
    end = start + (len(rows_latched) + 1) * PERIOD
    time = np.arange(0, end, step)
    phase = np.mod(time - start, PERIOD)
    clock = np.where((time >= start) & (phase < PERIOD / 2), SUPPLY, 0.0)
    tran = {"time": time, "v(clk)": clock, "v(en)": np.where(time > en_at, SUPPLY, 0.0)}
    read = np.floor((time - start) / PERIOD).astype(int)
    for column in range(16):
        bits = np.array([rows_latched[k][column] if 0 <= k < len(rows_latched) else 0 for k in read])
        # data appears 12 ns after the edge that started the read
        late = np.mod(time - start, PERIOD) >= 12e-9
        shown = np.where(late, bits, np.roll(bits, int(PERIOD / step)))
        tran[f"v(q{column})"] = shown * SUPPLY
    return tran


def full_cells(value):
    cells = {}
    for column in range(16):
        cells[(15, column)] = value(15, column)
    for row in range(15):
        cells[(row, 15)] = value(row, 15)
    return cells


def op_from(cells):
    op = {"vdda": SUPPLY}
    for (row, column), bit in cells.items():
        op[f"xarray.xcell_{row}_{column}.n4"] = SUPPLY * bit
    return op


def test_macro_reads_match_and_count_each_wrong_bit():
    cells = full_cells(lambda row, column: (row * 7 + column * 3) % 2)
    rows = [readout.expected_row(row, cells) for row in range(16)]
    assert readout.macro_errors(op_from(cells), clocked(rows), SUPPLY) == 0

    wrong = [list(row) for row in rows]
    wrong[15][4] ^= 1
    wrong[2][15] ^= 1
    wrong[2][0] ^= 1
    assert readout.macro_errors(op_from(cells), clocked(wrong), SUPPLY) == 3


def test_macro_needs_every_read():
    cells = full_cells(lambda row, column: 1)
    rows = [readout.expected_row(row, cells) for row in range(15)]
    with pytest.raises(readout.BenchError):
        readout.macro_errors(op_from(cells), clocked(rows), SUPPLY)


def test_wake_time_is_first_correct_read_after_enable():
    cells = full_cells(lambda row, column: column % 2)
    good = readout.expected_row(15, cells)
    bad = [1 - bit for bit in good]
    tran = clocked([bad, bad, good, bad, good], start=1e-6, en_at=0.2e-6)
    # the third read starts at 1.04 us and is sampled 0.3 ns before 1.06 us
    expected = (1e-6 + 3 * PERIOD - 0.3e-9 - 0.2e-6) * 1e3
    assert readout.wake_ms(op_from(cells), tran, SUPPLY, 15) == pytest.approx(expected, rel=1e-3)


def test_wake_never_correct_is_nan():
    cells = full_cells(lambda row, column: 1)
    bad = [0] * 16
    tran = clocked([bad, bad], start=1e-6)
    assert math.isnan(readout.wake_ms(op_from(cells), tran, SUPPLY, 15))


def test_vdda_drop_takes_the_lowest_point_after_the_start():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    tran = {"time": time, "v(vdda)": np.array([0.0, 1.79, 1.70, 1.75, 1.78])}
    assert readout.vdda_drop_mv(tran, 1.8, 1.5) == pytest.approx(100.0)
    assert readout.vdda_drop_mv(tran, 1.8, 2.5) == pytest.approx(50.0)
    with pytest.raises(readout.BenchError):
        readout.vdda_drop_mv({"time": time}, 1.8, 0.0)


def test_settle_time_is_the_last_crossing_of_each_cell():
    time = np.linspace(0, 10e-3, 1001)
    tran = {"time": time, "v(vdda)": np.full_like(time, 1.8)}
    for column in range(16):
        # cell k crosses mid-rail at k/2 ms, cell 3 crosses back again at 8 ms
        crossing = column * 0.5e-3
        output = np.where(time > crossing, 1.8, 0.0)
        if column == 3:
            output = np.where(time > 8e-3, 0.0, output)
        tran[f"v(xarray.xcell_15_{column}.n4)"] = output
    times = readout.settle_ms(tran, 15, 1e-3)
    assert times[0] == pytest.approx(0.0)
    assert times[10] == pytest.approx(4.01, abs=0.02)
    assert times[3] == pytest.approx(7.01, abs=0.02)
    assert times[15] == pytest.approx(6.5, abs=0.02)
    assert max(times) == times[3]
    del tran["v(xarray.xcell_15_7.n4)"]
    with pytest.raises(readout.BenchError):
        readout.settle_ms(tran, 15, 1e-3)
