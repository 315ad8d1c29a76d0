#!/usr/bin/env python3
"""Write spice/bk_array.spice, the 16 by 16 cell array with its wordline and bitline wire loads."""

from pathlib import Path

ROWS = 16
COLUMNS = 16

# Wire loads per line, from a cell pitch of about 6.5 um and 0.2 fF/um for met1 and met2 over the array
WORDLINE_WIRE_FF = 21
BITLINE_WIRE_FF = 21


def array():
    wordlines = " ".join(f"WL{row}" for row in range(ROWS))
    bitlines = " ".join(f"BL{column}" for column in range(COLUMNS))
    lines = [
        "* bk_array: 16 by 16 PUF cells (written by spice/gen_array.py, do not edit)",
        f".subckt bk_array VDDA VNW VSS {wordlines} {bitlines}",
        "",
        "* cells",
    ]
    for row in range(ROWS):
        for column in range(COLUMNS):
            lines.append(f"Xcell_{row}_{column} VDDA VNW VSS WL{row} BL{column} bk_cell")
    lines += ["", "* wire loads"]
    for row in range(ROWS):
        lines.append(f"Cwire_wl{row} WL{row} VSS {WORDLINE_WIRE_FF}f")
    for column in range(COLUMNS):
        lines.append(f"Cwire_bl{column} BL{column} VSS {BITLINE_WIRE_FF}f")
    lines += [".ends bk_array", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    Path(__file__).with_name("bk_array.spice").write_text(array())
