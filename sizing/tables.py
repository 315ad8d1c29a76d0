#!/usr/bin/env python3
"""Write drain-current and capacitance tables of the cell's devices to build/tables/."""

import argparse
import csv
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sizing import kit

NMOS = "sky130_fd_pr__nfet_01v8_lvt"
PMOS = "sky130_fd_pr__pfet_01v8"

NMOS_WIDTHS = (0.42, 0.84, 1.5, 3.0)
NMOS_LENGTHS = (0.15, 0.25, 0.5, 1.0, 2.0)
PMOS_WIDTHS = (0.42, 0.84, 1.5)
PMOS_LENGTHS = (0.15, 0.35, 0.5, 0.6, 0.7, 1.0, 2.0, 4.0)

DRAIN_VOLTAGES = (0.05, 0.1, 0.2, 0.3, 0.5, 0.8, 1.1, 1.4)
GATE_STEP = 0.01
CAP_FREQUENCY = 1e6
CAP_GATE_VOLTAGES = (0.0, 0.5)

# contacted source or drain, from gate edge to diffusion edge
CONTACTED_LENGTH = 0.29

OUTPUT = kit.ROOT / "build" / "tables"
FIELDS = ("device", "width", "length", "vds", "vgs", "id")
CAP_FIELDS = ("device", "width", "length", "vgs", "cdd", "cgg")


def junction(width, length=CONTACTED_LENGTH):
    """Area and perimeter of one drain or source, in um2 and um."""
    return width * length, 2 * (width + length)


def geometry(width):
    area, perimeter = junction(width)
    return f"ad={area:.4f} as={area:.4f} pd={perimeter:.4f} ps={perimeter:.4f}"


def devices():
    for width in NMOS_WIDTHS:
        for length in NMOS_LENGTHS:
            yield "nmos", width, length
    for width in PMOS_WIDTHS:
        for length in PMOS_LENGTHS:
            yield "pmos", width, length


def deck(corner, folder):
    """Deck body that sweeps every device and writes one file per drain voltage."""
    vdd = corner["vdd"]
    lines = [
        "* drive, magnitudes are source-referred for both polarities",
        f"Vsupply top 0 {vdd}",
        "Vgate gate 0 0",
        "Vdrain drain 0 0.5",
        "Egate_p pgate top gate 0 -1",
        "Edrain_p pdrain top drain 0 -1",
    ]
    names = []
    for index, (kind, width, length) in enumerate(devices()):
        name = f"{kind}{index}"
        names.append(name)
        if kind == "nmos":
            lines.append(f"Vm_{name} drain d_{name} 0")
            lines.append(f"Vg_{name} gate g_{name} 0")
            lines.append(f"X{name} d_{name} g_{name} 0 0 {NMOS} w={width} l={length} {geometry(width)}")
        else:
            lines.append(f"Vm_{name} d_{name} pdrain 0")
            lines.append(f"Vg_{name} g_{name} pgate 0")
            lines.append(f"X{name} d_{name} g_{name} top top {PMOS} w={width} l={length} {geometry(width)}")

    currents = " ".join(f"i(Vm_{name})" for name in names)
    top = vdd - 1e-6
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    for drain in DRAIN_VOLTAGES:
        if drain > vdd:
            continue
        lines += [
            f"alter Vdrain dc = {drain}",
            f"dc Vgate 0 {top:.6f} {GATE_STEP}",
            f"wrdata {folder}/dc_{drain:.2f}.txt {currents}",
            "destroy all",
        ]

    # capacitances at Vgs = 0 (the NMOS bias) and 0.5 V (the PMOS near balance), drain at 0.7 V
    lines.append("alter Vdrain dc = 0.7")
    for gate in CAP_GATE_VOLTAGES:
        lines += [
            f"alter Vgate dc = {gate}",
            "alter @Vgate[acmag] = 0",
            "alter @Vdrain[acmag] = 1",
            f"ac lin 1 {CAP_FREQUENCY} {CAP_FREQUENCY}",
            f"wrdata {folder}/cdd_{gate:.2f}.txt {' '.join(f'imag(i(Vm_{name}))' for name in names)}",
            "destroy all",
            "alter @Vdrain[acmag] = 0",
            "alter @Vgate[acmag] = 1",
            f"ac lin 1 {CAP_FREQUENCY} {CAP_FREQUENCY}",
            f"wrdata {folder}/cgg_{gate:.2f}.txt {' '.join(f'imag(i(Vg_{name}))' for name in names)}",
            "destroy all",
        ]
    lines += [
        f'echo "devices = {len(names)}"',
        ".endc",
    ]
    return "\n".join(lines), names


def read_columns(path):
    """Numeric columns of an ngspice wrdata file with vector names."""
    text = Path(path).read_text().split("\n")
    header = text[0].split()
    rows = [line.split() for line in text[1:] if line.strip()]
    if not rows:
        raise ValueError(f"{path}: no data")
    for row in rows:
        if len(row) != len(header):
            raise ValueError(f"{path}: row of {len(row)} values under {len(header)} names")
    values = [[float(value) for value in row] for row in rows]
    return header, values


def tabulate(corner_name, folder, names):
    """Turn one corner's raw files into rows of the current table and the capacitance table."""
    specs = list(devices())
    rows = []
    for drain in DRAIN_VOLTAGES:
        path = folder / f"dc_{drain:.2f}.txt"
        if not path.exists():
            continue
        header, values = read_columns(path)
        for row in values:
            gate = row[0]
            for index, (kind, width, length) in enumerate(specs):
                current = abs(row[1 + index])
                rows.append((kind, width, length, drain, round(gate, 4), current))

    scale = 2 * math.pi * CAP_FREQUENCY
    caps = []
    for gate in CAP_GATE_VOLTAGES:
        _, drain_ac = read_columns(folder / f"cdd_{gate:.2f}.txt")
        _, gate_ac = read_columns(folder / f"cgg_{gate:.2f}.txt")
        for index, (kind, width, length) in enumerate(specs):
            cdd = abs(drain_ac[0][1 + index]) / scale
            cgg = abs(gate_ac[0][1 + index]) / scale
            caps.append((kind, width, length, gate, cdd, cgg))
    return rows, caps


def write(corner_name, rows, caps, output=OUTPUT):
    output.mkdir(parents=True, exist_ok=True)
    with open(output / f"id_{corner_name}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FIELDS)
        writer.writerows(rows)
    with open(output / f"cap_{corner_name}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(CAP_FIELDS)
        writer.writerows(caps)


def one_corner(corner):
    folder = OUTPUT / "raw" / corner["name"]
    folder.mkdir(parents=True, exist_ok=True)
    body, names = deck(corner, folder)
    kit.run(body, corner)
    rows, caps = tabulate(corner["name"], folder, names)
    write(corner["name"], rows, caps)
    return corner["name"], len(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", help="one corner (default: all)")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    table = kit.corners()
    chosen = [table[name] for name in arguments.corner] if arguments.corner else list(table.values())
    with ThreadPoolExecutor(arguments.jobs) as pool:
        for name, count in pool.map(one_corner, chosen):
            print(f"{name}: {count} points")


if __name__ == "__main__":
    main()
