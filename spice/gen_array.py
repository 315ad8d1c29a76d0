#!/usr/bin/env python3
"""Write the 16 by 16 array netlists: the full array and the reduced arrays that the benches use."""

from pathlib import Path

ROWS = 16
COLUMNS = 16
LOAD_CELLS = 16

# Wire loads per line, from the extracted 4 by 4 tile: 15 fF on a wordline and 5 fF on a bitline over four
# cells. The drawn cell is 22 um wide, so a wordline carries about three times the first estimate.
WORDLINE_WIRE_FF = 60
BITLINE_WIRE_FF = 21

HERE = Path(__file__).resolve().parent


def load_value(row, column):
    """Data of a read-port stand-in: a checkerboard, so that 0 and 1 both appear on every line."""
    return (row + column) % 2


def header(name, text):
    wordlines = " ".join(f"WL{row}" for row in range(ROWS))
    bitlines = " ".join(f"BL{column}" for column in range(COLUMNS))
    return [f"* {name}: {text} (written by spice/gen_array.py, do not edit)",
            f".subckt {name} VDDA VNW VSS {wordlines} {bitlines}", ""]


def wires():
    lines = ["", "* wire loads"]
    lines += [f"Cwire_wl{row} WL{row} VSS {WORDLINE_WIRE_FF}f" for row in range(ROWS)]
    lines += [f"Cwire_bl{column} BL{column} VSS {BITLINE_WIRE_FF}f" for column in range(COLUMNS)]
    return lines


def array(name, text, is_cell, port_gate):
    """One array: a cell where is_cell(row, column), else a read port whose G is port_gate(row, column)."""
    lines = header(name, text)
    missing = 0
    for row in range(ROWS):
        for column in range(COLUMNS):
            if is_cell(row, column):
                lines.append(f"Xcell_{row}_{column} VDDA VNW VSS WL{row} BL{column} bk_cell")
            else:
                gate = port_gate(row, column)
                lines.append(f"Xport_{row}_{column} {gate} WL{row} BL{column} VSS bk_port")
                missing += 1
    if missing:
        lines += ["", f"* static current of the {missing} cells left out"]
        lines += [f"Xload{index} VDDA VNW VSS bk_load" for index in range(round(missing / LOAD_CELLS))]
    lines += wires()
    lines += [f".ends {name}", ""]
    return "\n".join(lines)


# column 0 of the read data, by row, eight ones
READ_PATTERN = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 0]


def read_data(row, column):
    """Data of the read bench's array: column c is column 0 turned by 5c rows, inverted on odd columns."""
    return READ_PATTERN[(row + 5 * column) % ROWS] ^ (column % 2)


# sizes that add up when ports are folded side by side
FOLDED = ("w", "ad", "as", "pd", "ps")


def port_devices():
    """The read port's two devices from spice/bk_port.spice: pins, model and sizes, in netlist order."""
    devices = []
    for line in (HERE / "bk_port.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("XM"):
            sizes = dict(word.split("=") for word in words[6:])
            devices.append({"pins": words[1:5], "model": words[5],
                            "sizes": {key: float(value) for key, value in sizes.items()}})
    if len(devices) != 2:
        raise SystemExit(f"bk_port.spice: {len(devices)} devices, two expected")
    return devices


def lumped_idle_rows(name, text, row):
    """One row of cells, and each column's other 15 read ports folded into two wide ports per data value.

    The idle ports never see their wordlines rise in the benches that use this array, so their wordline
    gates sit on VSS, and only their bitline junctions, overlaps and leakage are kept. Folding them takes 416
    devices out of every time point and out of the netlist that ngspice expands."""
    lines = header(name, text)
    for column in range(COLUMNS):
        lines.append(f"Xcell_{row}_{column} VDDA VNW VSS WL{row} BL{column} bk_cell")
    lines += ["", "* idle ports, folded"]
    devices = port_devices()
    for column in range(COLUMNS):
        others = [other for other in range(ROWS) if other != row]
        for value, gate in ((1, "VDDA"), (0, "VSS")):
            count = sum(load_value(other, column) == value for other in others)
            if not count:
                continue
            nets = {"G": gate, "WL": "VSS", "BL": f"BL{column}", "VSS": "VSS", "MID": f"idle_{column}_{value}"}
            for index, device in enumerate(devices):
                pins = " ".join(nets[pin.upper()] for pin in device["pins"])
                sizes = " ".join(f"{key}={value * (count if key in FOLDED else 1):.4g}"
                                 for key, value in device["sizes"].items())
                lines.append(f"XMidle{index}_{column}_{value} {pins} {device['model']} {sizes}")
    missing = (ROWS - 1) * COLUMNS
    lines += ["", f"* static current of the {missing} cells left out"]
    lines += [f"Xload{index} VDDA VNW VSS bk_load" for index in range(round(missing / LOAD_CELLS))]
    lines += wires()
    lines += [f".ends {name}", ""]
    return "\n".join(lines)


def kit_devices(netlist):
    """The kit transistors of one of our cells: pins, model and sizes, in netlist order."""
    devices = []
    for line in (HERE / netlist).read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("XM"):
            devices.append({"name": words[0][1:], "pins": words[1:5], "model": words[5], "sizes": " ".join(words[6:])})
    if not devices:
        raise SystemExit(f"{netlist}: no kit transistors")
    return devices


def folded_ports(name, text, rows, port_gate):
    """Read ports on the given rows, and each column's ports on the other rows folded into one kit device
    of each kind for each gate net, with mult and m so that every port keeps its own width bin. The
    static current of the cells left out is one bk_load folded the same way.

    The other rows' wordlines never rise in the benches that use this array, so their ports sit with the
    wordline gate on VSS and keep only their bitline junctions, overlaps and leakage."""
    lines = header(name, text)
    for row in sorted(rows):
        for column in range(COLUMNS):
            lines.append(f"Xport_{row}_{column} {port_gate(row, column)} WL{row} BL{column} VSS bk_port")

    lines += ["", "* idle ports, folded"]
    port = kit_devices("bk_port.spice")
    idle = [row for row in range(ROWS) if row not in rows]
    for column in range(COLUMNS):
        gates = sorted({port_gate(row, column) for row in idle})
        for gate in gates:
            count = sum(port_gate(row, column) == gate for row in idle)
            nets = {"G": gate, "WL": "VSS", "BL": f"BL{column}", "VSS": "VSS", "MID": f"idle_{column}_{gate.lower()}"}
            for device in port:
                pins = " ".join(nets[pin.upper()] for pin in device["pins"])
                lines.append(f"X{device['name']}_{column}_{gate.lower()} {pins} {device['model']} {device['sizes']} "
                             f"mult={count} m={count}")

    loads = ROWS * COLUMNS // LOAD_CELLS
    lines += ["", f"* static current of the {ROWS * COLUMNS} cells left out, bk_load {loads} times over"]
    nets = {"VDDA": "VDDA", "VNW": "VNW", "VSS": "VSS", "MID": "load_mid"}
    for device in kit_devices("bk_load.spice"):
        pins = " ".join(nets[pin.upper()] for pin in device["pins"])
        lines.append(f"X{device['name']}_load {pins} {device['model']} {device['sizes']} mult={loads} m={loads}")
    lines += wires()
    lines += [f".ends {name}", ""]
    return "\n".join(lines)


def checkerboard(row, column):
    return "VDDA" if load_value(row, column) else "VSS"


CROSS_ROW = 15
CROSS_COLUMN = 15
WAKE_ROW = 15
POWER_ROW = 15


def cross_cell(row, column):
    """Where the macro bench's array holds a real cell."""
    return row == CROSS_ROW or column == CROSS_COLUMN


def wake_cell(row, column):
    """Where the wake bench's array holds a real cell."""
    return row == WAKE_ROW


def arrays():
    full = array("bk_array", "16 by 16 PUF cells", lambda row, column: True, None)
    cross = array("bk_array_cross", f"cells on row {CROSS_ROW} and column {CROSS_COLUMN}, read ports elsewhere",
                  cross_cell, checkerboard)
    wake_lumped = lumped_idle_rows("bk_array_wake", f"cells on row {WAKE_ROW}, the idle ports folded", WAKE_ROW)
    ones_folded = folded_ports("bk_array_ones_folded", f"read ports of row {POWER_ROW} holding ones, the others folded",
                               {POWER_ROW}, lambda row, column: "VDDA" if row == POWER_ROW else "VSS")
    return full, "\n".join([cross, wake_lumped, ones_folded])


if __name__ == "__main__":
    full, reduced = arrays()
    (HERE / "bk_array.spice").write_text(full)
    (HERE / "bk_array_bench.spice").write_text(reduced)
