#!/usr/bin/env python3
"""Read back what the macro-level decks wrote and print their figures."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "spice"))
import gen_array  # noqa: E402

CELL = re.compile(r"^xarray\.xcell_(\d+)_(\d+)\.n4$")
# the flops are sampled this long after the edge that clocked them, well before the next edge
SAMPLE_AFTER_CAPTURE = 5e-9
# the two CLK edges of one wake read are a period apart, the reads themselves a wake gap apart
PAIR_SPACING_LIMIT = 1e-6


class BenchError(Exception):
    pass


def load_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BenchError(f"{path} holds no data")
    names = [name.lower() for name in lines[0]]
    try:
        values = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise BenchError(f"{path}: unreadable number ({error})") from error
    if values.ndim != 2 or values.shape[1] != len(names) or not np.all(np.isfinite(values)):
        raise BenchError(f"{path}: {len(names)} names but ragged rows, or a value that is not finite")
    return {name: values[:, index] for index, name in enumerate(names)}


def load_op(path):
    """Node voltages of an ASCII raw file written after an operating point."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    text = path.read_text()
    head, _, body = text.partition("Values:")
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+\s*$", head.partition("Variables:")[2], re.M)
    numbers = body.split()
    if not names or len(numbers) != len(names) + 1:
        raise BenchError(f"{path}: {len(names)} variables but {len(numbers)} values")
    try:
        values = [float(word) for word in numbers[1:]]
    except ValueError as error:
        raise BenchError(f"{path}: unreadable number ({error})") from error
    return {re.sub(r"^v\((.*)\)$", r"\1", name.lower()): value for name, value in zip(names, values)}


def cell_outputs(op):
    """Each cell's DC output voltage by (row, column)."""
    outputs = {}
    for name, value in op.items():
        match = CELL.match(name)
        if match:
            outputs[(int(match.group(1)), int(match.group(2)))] = value
    if not outputs:
        raise BenchError("the operating point holds no cell output")
    return outputs


def cell_bits(op):
    """Each cell's DC-resolved bit by (row, column), from its output against half of VDDA."""
    if "vdda" not in op:
        raise BenchError("the operating point has no vdda")
    half = op["vdda"] / 2
    return {cell: int(value > half) for cell, value in cell_outputs(op).items()}


def rising_edges(time, signal, level):
    """Times at which signal crosses level upwards, interpolated."""
    above = signal >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, signal, when):
    if when < time[0] or when > time[-1]:
        raise BenchError(f"no data at {when:.4g} s")
    return float(np.interp(when, time, signal))


def expected_row(row, bits, is_cell):
    """What a read of one row must give: each cell's own bit where is_cell(row, column), and the stand-ins'
    data elsewhere. A cell that the operating point does not hold fails."""
    wanted = []
    for column in range(gen_array.COLUMNS):
        if not is_cell(row, column):
            wanted.append(gen_array.load_value(row, column))
        elif (row, column) in bits:
            wanted.append(bits[(row, column)])
        else:
            raise BenchError(f"the operating point has no output of cell {row} {column}")
    return wanted


def taken_row(tran, when, level):
    """The row held by the controller-side flops at one instant."""
    row = []
    for column in range(gen_array.COLUMNS):
        name = f"v(xio.taken{column})"
        if name not in tran:
            raise BenchError(f"the transient has no {name}")
        row.append(int(value_at(tran["time"], tran[name], when) > level))
    return row


def enable_time(tran, supply):
    enables = rising_edges(tran["time"], tran["v(en)"], supply / 2)
    if len(enables) != 1:
        raise BenchError(f"EN rose {len(enables)} times, once expected")
    return float(enables[0])


def macro_reads(op, tran, supply):
    """One record per bit of the 16 reads, row k read on the k-th rising CLK edge with RE high and taken by
    the controller-side flops on the next edge. The rows must come 0 to 15 once each, in order.

    Each record holds the bit expected and the bit taken, and for a real cell its DC output and its output
    on the edge that started its read."""
    outputs = cell_outputs(op)
    bits = cell_bits(op)
    for name in ("v(clk)", "v(re)", *(f"v(ra{index})" for index in range(4))):
        if name not in tran:
            raise BenchError(f"the transient has no {name}")
    time = tran["time"]
    edges = rising_edges(time, tran["v(clk)"], supply / 2)
    reads = [(index, edge) for index, edge in enumerate(edges) if value_at(time, tran["v(re)"], edge) > supply / 2]
    rows = [sum(int(value_at(time, tran[f"v(ra{bit})"], edge) > supply / 2) << bit for bit in range(4))
            for _, edge in reads]
    if rows != list(range(gen_array.ROWS)):
        raise BenchError(f"the reads gave rows {rows}, 0 to 15 once each expected")
    if reads[-1][0] + 1 >= len(edges):
        raise BenchError("no CLK edge takes the last read's row")
    records = []
    for (index, edge), row in zip(reads, rows):
        taken = taken_row(tran, edges[index + 1] + SAMPLE_AFTER_CAPTURE, supply / 2)
        wanted = expected_row(row, bits, gen_array.cross_cell)
        for column in range(gen_array.COLUMNS):
            record = {"row": row, "column": column, "expected": wanted[column], "taken": taken[column],
                      "start": edge}
            if gen_array.cross_cell(row, column):
                name = f"v(xarray.xcell_{row}_{column}.n4)"
                if name not in tran:
                    raise BenchError(f"the transient has no {name}")
                record["dc_v"] = outputs[(row, column)]
                record["read_v"] = value_at(time, tran[name], edge)
                record["read_vdda"] = value_at(time, tran["v(vdda)"], edge)
            records.append(record)
    return records


def macro_errors(op, tran, supply):
    """Latched bits that differ from the cells' outputs over one read of each row."""
    return sum(record["taken"] != record["expected"] for record in macro_reads(op, tran, supply))


def unsettled_reads(records):
    """Read cells whose output, when the read started, stood on the other side of mid-rail from its DC bit."""
    count = 0
    for record in records:
        if "read_v" in record:
            count += int((record["read_v"] > record["read_vdda"] / 2) != record["expected"])
    return count


def write_reads(records, path):
    lines = ["row column expected taken dc_v read_v"]
    for record in records:
        if "read_v" in record:
            lines.append(f"{record['row']} {record['column']} {record['expected']} {record['taken']} "
                         f"{record['dc_v']:.6g} {record['read_v']:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


def vdda_drop_mv(tran, supply, after):
    """Largest drop of the array rail below the macro supply from time after on."""
    if "v(vdda)" not in tran:
        raise BenchError("the transient has no vdda")
    late = tran["time"] >= after
    if not np.any(late):
        raise BenchError(f"no data after {after:.4g} s")
    return (supply - float(np.min(tran["v(vdda)"][late]))) * 1e3


def wake_reads(tran, supply):
    """Each wake read as (start, capture): the CLK edge that starts it and the one that takes its row."""
    edges = rising_edges(tran["time"], tran["v(clk)"], supply / 2)
    if len(edges) == 0 or len(edges) % 2:
        raise BenchError(f"{len(edges)} CLK edges, pairs expected")
    starts, captures = edges[0::2], edges[1::2]
    if np.any(captures - starts > PAIR_SPACING_LIMIT) or np.any(starts[1:] - captures[:-1] < PAIR_SPACING_LIMIT):
        raise BenchError("the CLK edges do not come in read pairs")
    return list(zip(starts, captures))


def wake_ms(op, tran, supply, row):
    """Time from the rising EN to the first read whose taken row equals the row's DC-resolved bits.

    None when no read in the window gives that row."""
    enabled = enable_time(tran, supply)
    wanted = expected_row(row, cell_bits(op), gen_array.wake_cell)
    for start, capture in wake_reads(tran, supply):
        if taken_row(tran, capture + SAMPLE_AFTER_CAPTURE, supply / 2) == wanted:
            return (capture - enabled) * 1e3
    return None


def window_end_ms(tran, supply):
    return (tran["time"][-1] - enable_time(tran, supply)) * 1e3


def settle_ms(op, tran, row, enabled):
    """Each cell's settle time: the last crossing of half of VDDA by its output, from enable on.

    A cell that ends on the other side from its DC-resolved bit has not settled, and gets the window's end."""
    bits = cell_bits(op)
    end = (tran["time"][-1] - enabled) * 1e3
    times = []
    for column in range(gen_array.COLUMNS):
        name = f"v(xarray.xcell_{row}_{column}.n4)"
        if name not in tran or (row, column) not in bits:
            raise BenchError(f"no output of cell {row} {column}")
        side = tran[name] > tran["v(vdda)"] / 2
        if int(side[-1]) != bits[(row, column)]:
            times.append(end)
            continue
        changes = np.nonzero(side[1:] != side[:-1])[0]
        last = tran["time"][changes[-1] + 1] if len(changes) else enabled
        times.append(max(last - enabled, 0.0) * 1e3)
    return times


def report_macro(op, tran, supply, vdd, folder):
    records = macro_reads(op, tran, supply)
    write_reads(records, folder / "reads.txt")
    errors = sum(record["taken"] != record["expected"] for record in records)
    print(f"bit_errors = {errors}")
    print(f"unsettled_reads = {unsettled_reads(records)}")
    first_read = min(record["start"] for record in records)
    print(f"vdda_drop_mv = {vdda_drop_mv(tran, vdd, first_read):.3f}")


def report_wake(op, tran, supply):
    figure = wake_ms(op, tran, supply, gen_array.WAKE_ROW)
    if figure is None:
        figure = window_end_ms(tran, supply)
        print(f"wake: no read in the {figure:.1f} ms window gave the DC-resolved row")
    print(f"wake_ms = {figure:.4f}")
    times = settle_ms(op, tran, gen_array.WAKE_ROW, enable_time(tran, supply))
    for column, time in enumerate(times):
        print(f"settle_ms_{column} = {time:.4f}")
    print(f"settle_max_ms = {max(times):.4f}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("macro", "wake"):
        raise SystemExit("usage: readout.py macro|wake")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        supply = float(os.environ["SIGNOFF_VDDD"])
        op = load_op(folder / "dc.raw")
        tran = load_wrdata(folder / "tran.txt")
        if argv[1] == "macro":
            report_macro(op, tran, supply, float(os.environ["SIGNOFF_VDD"]), folder)
        else:
            report_wake(op, tran, supply)
    except (BenchError, KeyError, ValueError) as error:
        print(f"readout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
