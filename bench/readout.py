#!/usr/bin/env python3
"""Read back what the macro-level decks wrote and print their figures."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "spice"))
import gen_array  # noqa: E402

CELL = re.compile(r"^xarray\.xcell_(\d+)_(\d+)\.n4$")
SAMPLE_BEFORE_EDGE = 0.3e-9
READ_PERIOD = 20e-9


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
    if values.shape[1] != len(names) or not np.all(np.isfinite(values)):
        raise BenchError(f"{path}: {len(names)} names but rows of {values.shape[1]}, or a value that is not finite")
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
    values = [float(word) for word in numbers[1:]]
    return {re.sub(r"^v\((.*)\)$", r"\1", name.lower()): value for name, value in zip(names, values)}


def cell_bits(op):
    """Each cell's DC-resolved bit by (row, column), from its output against half of VDDA."""
    if "vdda" not in op:
        raise BenchError("the operating point has no vdda")
    half = op["vdda"] / 2
    bits = {}
    for name, value in op.items():
        match = CELL.match(name)
        if match:
            bits[(int(match.group(1)), int(match.group(2)))] = int(value > half)
    if not bits:
        raise BenchError("the operating point holds no cell output")
    return bits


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


def expected_row(row, cells):
    """What a read of one row must give: the cells' own bits, and the stand-ins' data elsewhere."""
    return [cells.get((row, column), gen_array.load_value(row, column)) for column in range(gen_array.COLUMNS)]


def latched_row(tran, when, level):
    return [int(value_at(tran["time"], tran[f"v(q{column})"], when) > level) for column in range(gen_array.COLUMNS)]


def macro_errors(op, tran, supply):
    """Latched bits that differ from the cells' outputs over one read of each row, row k on the k-th CLK edge."""
    cells = cell_bits(op)
    edges = rising_edges(tran["time"], tran["v(clk)"], supply / 2)
    if len(edges) < gen_array.ROWS + 1:
        raise BenchError(f"{len(edges)} CLK edges, {gen_array.ROWS + 1} needed")
    errors = 0
    for row in range(gen_array.ROWS):
        latched = latched_row(tran, edges[row + 1] - SAMPLE_BEFORE_EDGE, supply / 2)
        errors += sum(a != b for a, b in zip(latched, expected_row(row, cells)))
    return errors


def vdda_drop_mv(tran, supply, after):
    """Largest drop of the array rail below the macro supply from time after on."""
    if "v(vdda)" not in tran:
        raise BenchError("the transient has no vdda")
    late = tran["time"] >= after
    if not np.any(late):
        raise BenchError(f"no data after {after:.4g} s")
    return (supply - float(np.min(tran["v(vdda)"][late]))) * 1e3


def wake_ms(op, tran, supply, row):
    """Time from the rising EN to the first read whose latched row equals the row's DC-resolved bits."""
    enables = rising_edges(tran["time"], tran["v(en)"], supply / 2)
    if len(enables) != 1:
        raise BenchError(f"EN rose {len(enables)} times, once expected")
    enable_time = enables[0]
    cells = cell_bits(op)
    wanted = expected_row(row, cells)
    for edge in rising_edges(tran["time"], tran["v(clk)"], supply / 2):
        when = edge + READ_PERIOD - SAMPLE_BEFORE_EDGE
        if when > tran["time"][-1]:
            break
        if latched_row(tran, when, supply / 2) == wanted:
            return (when - enable_time) * 1e3
    return math.nan


def settle_ms(tran, row, enable_time):
    """Each cell's settle time: the last crossing of half of VDDA by its output, from enable on."""
    times = []
    for column in range(gen_array.COLUMNS):
        name = f"v(xarray.xcell_{row}_{column}.n4)"
        if name not in tran:
            raise BenchError(f"the transient has no {name}")
        side = tran[name] > tran["v(vdda)"] / 2
        changes = np.nonzero(side[1:] != side[:-1])[0]
        last = tran["time"][changes[-1] + 1] if len(changes) else enable_time
        times.append(max(last - enable_time, 0.0) * 1e3)
    return times


def main(argv):
    if len(argv) != 2 or argv[1] not in ("macro", "wake"):
        raise SystemExit("usage: readout.py macro|wake")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDDD"]) if "SIGNOFF_VDDD" in os.environ else None
    try:
        op = load_op(folder / "dc.raw")
        tran = load_wrdata(folder / "tran.txt")
        if supply is None:
            supply = float(np.max(tran["v(clk)"]))
        if argv[1] == "macro":
            print(f"bit_errors = {macro_errors(op, tran, supply)}")
            first_read = rising_edges(tran["time"], tran["v(clk)"], supply / 2)[0]
            print(f"vdda_drop_mv = {vdda_drop_mv(tran, float(os.environ['SIGNOFF_VDD']), first_read):.3f}")
        else:
            figure = wake_ms(op, tran, supply, gen_array.WAKE_ROW)
            if math.isnan(figure):
                raise BenchError("no read gave the DC-resolved row")
            print(f"wake_ms = {figure:.4f}")
            enable_time = rising_edges(tran["time"], tran["v(en)"], supply / 2)[0]
            times = settle_ms(tran, gen_array.WAKE_ROW, enable_time)
            for column, time in enumerate(times):
                print(f"settle_ms_{column} = {time:.4f}")
            print(f"settle_max_ms = {max(times):.4f}")
    except (BenchError, KeyError) as error:
        print(f"readout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
