#!/usr/bin/env python3
"""Write spice/bk_tile4.spice, the 4 by 4 tile's schematic, from the cell and read-port netlists."""

from pathlib import Path

ROWS = 4
COLUMNS = 4
HERE = Path(__file__).resolve().parent


def subcircuit(text, name):
    """Lines of one .subckt block, with the estimated wire loads left out."""
    lines = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        if inside and line.startswith("Cwire"):
            while lines and lines[-1].startswith("*"):
                lines.pop()
        elif inside:
            lines.append(line)
        if inside and words[:1] == [".ends"]:
            break
    if not lines or not lines[-1].startswith(".ends"):
        raise SystemExit(f"gen_tile: no complete .subckt {name}")
    return [line for index, line in enumerate(lines) if line.strip() or lines[index - 1].strip()]


def tile():
    cell = subcircuit((HERE / "bk_cell.spice").read_text(), "bk_cell")
    port = subcircuit((HERE / "bk_port.spice").read_text(), "bk_port")
    wordlines = " ".join(f"WL{row}" for row in range(ROWS))
    bitlines = " ".join(f"BL{column}" for column in range(COLUMNS))
    lines = ["* bk_tile4: 4 by 4 tile of PUF cells (written by spice/gen_tile.py, do not edit)", ""]
    lines += ["* cell, devices only; the drawn tile carries its own wires", *cell, ""]
    lines += [*port, ""]
    lines.append(f".subckt bk_tile4 VDDA VNW VSS {wordlines} {bitlines}")
    for row in range(ROWS):
        for column in range(COLUMNS):
            lines.append(f"Xcell_{row}_{column} VDDA VNW VSS WL{row} BL{column} bk_cell")
    lines.append(".ends bk_tile4")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    (HERE / "bk_tile4.spice").write_text(tile())
