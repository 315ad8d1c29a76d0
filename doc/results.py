#!/usr/bin/env python3
"""Write doc/results_table.rst, the datasheet's table of every row at every corner, from a sign-off run."""

import argparse
import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("bobkey", "bobkey_tile")
CORNERS = ("tt_1v80_27c", "ss_1v40_0c", "ff_1v95_70c", "sf_1v95_0c", "fs_1v40_70c", "tt_1v40_0c")
SOURCES = {"schematic": "schematic", "extracted": "extracted tile", "layout": "extracted tile"}


class ResultsError(Exception):
    pass


def rows_of(config):
    """The rows of one configuration, the locked ones first, in file order."""
    rows = []
    for path in (ROOT / "signoff" / f"{config}.limits.toml", ROOT / "signoff" / f"{config}.toml"):
        with open(path, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    return rows


def load_values(path):
    """Values by row and corner from a run's spec/values.csv: {row: {corner: [values]}} and each row's netlist."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path} is missing")
    values = defaultdict(lambda: defaultdict(list))
    netlists = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise ResultsError(f"{path}: columns row, where, value and netlist expected")
        for line in reader:
            corner = line["where"].split(",")[0].split()[0] if line["where"].strip() else ""
            try:
                value = float(line["value"])
            except ValueError as error:
                raise ResultsError(f"{path}: row {line['row']} has no number ({line['value']!r})") from error
            values[line["row"]][corner].append(value)
            netlists[line["row"]] = line["netlist"]
    if not values:
        raise ResultsError(f"{path} holds no value")
    return values, netlists


def figure(row, samples):
    """One cell of the table: the mean for a yield row, else the range of the samples."""
    if not samples:
        return ""
    if row.get("statistic") == "mean":
        return f"{sum(samples) / len(samples):.4g}"
    low, high = min(samples), max(samples)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "max" in row:
        return f"at most {row['max']}{unit}"
    return f"at least {row['min']}{unit}"


def margin(row, samples):
    """Distance from the worst figure to the limit over all corners, in the row's unit; negative is a miss."""
    if not samples:
        return ""
    worst = []
    for values in samples.values():
        if not values:
            continue
        level = sum(values) / len(values) if row.get("statistic") == "mean" else None
        if "max" in row:
            worst.append(row["max"] - (level if level is not None else max(values)))
        if "min" in row:
            worst.append((level if level is not None else min(values)) - row["min"])
    return f"{min(worst):.3g}" if worst else ""


def table(run, tile_run):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit", "     - Source"]
    lines += [f"     - {corner}" for corner in CORNERS]
    lines += ["     - Margin"]
    for config, folder in (("bobkey", run), ("bobkey_tile", tile_run)):
        values, netlists = load_values(Path(folder) / "spec" / "values.csv")
        for row in rows_of(config):
            name = row["name"]
            if name not in values:
                raise ResultsError(f"{folder}: no value for row {name}")
            # the testbench runs in Icarus and, for its widest gap, Verilator; the reset test in Icarus alone
            source = {"ctrl.unknown_outputs": "Icarus"}.get(row["figure"], {
                "model": "model", "ctrl": "Icarus and Verilator", "flow": "routed controller"}.get(
                row["figure"].split(".")[0], SOURCES.get(netlists[name], netlists[name])))
            lines += [f"   * - {name}", f"     - {limit(row)}", f"     - {source}"]
            lines += [f"     - {figure(row, values[name].get(corner, []))}" for corner in CORNERS]
            lines += [f"     - {margin(row, values[name])}"]
    return lines


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="build/signoff/bobkey of a sign-off run")
    parser.add_argument("--tile-run", required=True, help="build/signoff/bobkey_tile of the same run")
    parser.add_argument("--name", required=True, help="the run, as the table names it")
    parser.add_argument("--output", default=str(ROOT / "doc" / "results_table.rst"))
    options = parser.parse_args(argv[1:])
    try:
        lines = table(options.run, options.tile_run)
    except (ResultsError, OSError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    head = [f".. Written by doc/results.py from {options.name}; do not edit.", ""]
    Path(options.output).write_text("\n".join(head + lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
