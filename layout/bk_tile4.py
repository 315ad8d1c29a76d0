#!/usr/bin/env python3
"""Draw the 4 by 4 PUF tile into build/gds/bk_tile4.gds."""

import sys
from pathlib import Path

import gdstk

# read port, as in spice/bk_port.spice (XMB on the wordline, XMG on the cell output)
PORT_WORDLINE_W = 0.42
PORT_WORDLINE_L = 0.5
PORT_GATE_W = 0.42
PORT_GATE_L = 0.15

# chain devices, as in spice/bk_cell.spice
PMOS_W = 0.42
PMOS_L = 0.6
NMOS_W = 3.0
NMOS_L = 0.5
NMOS_FINGERS = 4
STAGES = 5
DUMMIES = 3

ROWS = 4
COLUMNS = 4

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5)}

GRID = 0.005
CONTACT = 0.17
CONTACT_SPACE = 0.17
MCON_SPACE = 0.19
VIA = 0.15

# Vertical plan of a cell, bottom to top: VSS rail over the substrate tap, NMOS gate bar, NMOS fingers,
# drain bar (level A), gate pads and chain wires (level B), PMOS row, VDDA rail, VNW rail over the
# well tap, wordline.
HEIGHT = 8.10
VSS_RAIL = (0.10, 0.53)
PTAP = (0.15, 0.48)
TAP_INSET = 0.135               # half the 0.27 um diffusion spacing, over the 0.125 um psdm enclosure
GATE_BAR = (0.62, 1.00)
NMOS_BOTTOM = 1.20
DRAIN_BAR = (4.40, 4.57)
LEVEL_B = (4.75, 4.92)
PMOS_BOTTOM = 5.16
NWELL_BOTTOM = 4.70
VDDA_RAIL = (5.75, 6.15)
NTAP = (6.40, 6.80)
VNW_RAIL = (6.35, 6.85)
NWELL_TOP = 7.00
# The wordline keeps 0.45 um from the VNW rail and 0.7 um from the next row's VSS rail. At 0.2 um gaps it
# carried 22 fF over four cells, and 15 fF here.
WORDLINE = (7.30, 7.50)

# Horizontal plan: five stage columns, then the read port with the bitline and the VSS strap. The VDDA and
# VNW straps run over the last stage, whose output is the only chain node beneath them.
MARGIN = 0.25
END = 0.30                      # outer source length of the NMOS, and PMOS source and drain length
INNER = 0.28                    # shared NMOS source or drain between two gates
NMOS_SPAN = 2 * END + (NMOS_FINGERS - 1) * INNER + NMOS_FINGERS * NMOS_L
PITCH = NMOS_SPAN - END         # neighbouring stages share their outer VSS source
PMOS_SPAN = 2 * END + PMOS_L
MAIN_X = 0.15                   # stage PMOS within its column
DUMMY_X = MAIN_X + PMOS_SPAN + 0.30
PORT_X = MARGIN + (STAGES - 1) * PITCH + NMOS_SPAN + 0.97
PORT_NPC_RIGHT = -0.30          # right edge of the npc over the port's XMG pad, from PORT_X
STRAP = 0.30
STRAP_SPACE = 0.30
BITLINE_X = PORT_X + PORT_GATE_W / 2
VSS_STRAP_X = PORT_X + 0.92
WIDTH = VSS_STRAP_X + STRAP + 0.25


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), *LAYERS[layer]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def column_of(cell, layer, x, y0, y1, size, space):
    """Contacts centred on x, as many as fit between y0 and y1."""
    count = max(1, int((y1 - y0 + space) // (size + space)))
    used = count * size + (count - 1) * space
    start = y0 + (y1 - y0 - used) / 2
    for index in range(count):
        y = start + index * (size + space) + size / 2
        square(cell, layer, x, snap(y), size)


def row_of(cell, layer, y, x0, x1, size, space):
    count = max(1, int((x1 - x0 + space) // (size + space)))
    used = count * size + (count - 1) * space
    start = x0 + (x1 - x0 - used) / 2
    for index in range(count):
        x = start + index * (size + space) + size / 2
        square(cell, layer, snap(x), y, size)


def pmos():
    """One 0.42/0.6 PMOS with its gate pad below the channel; source left, drain right."""
    cell = gdstk.Cell("bk_tile4_pmos")
    top = PMOS_BOTTOM + PMOS_W
    middle = (PMOS_BOTTOM + top) / 2
    box(cell, "diff", 0, PMOS_BOTTOM, PMOS_SPAN, top)
    box(cell, "poly", END, LEVEL_B[0] - 0.08, END + PMOS_L, top + 0.13)
    box(cell, "licon", END + PMOS_L / 2 - CONTACT / 2, LEVEL_B[0], END + PMOS_L / 2 + CONTACT / 2, LEVEL_B[1])
    box(cell, "npc", END + PMOS_L / 2 - CONTACT / 2 - 0.1, LEVEL_B[0] - 0.1,
        END + PMOS_L / 2 + CONTACT / 2 + 0.1, LEVEL_B[1] + 0.1)
    for x in (END / 2 + 0.01, PMOS_SPAN - END / 2 - 0.01):
        square(cell, "licon", x, middle, CONTACT)
    return cell


def nmos():
    """Four NMOS fingers in S D S D S, gates tied to the bar below; sources run down to the VSS rail."""
    cell = gdstk.Cell("bk_tile4_nmos")
    top = NMOS_BOTTOM + NMOS_W
    box(cell, "diff", 0, NMOS_BOTTOM, NMOS_SPAN, top)
    x = END
    for finger in range(NMOS_FINGERS):
        box(cell, "poly", x, GATE_BAR[0], x + NMOS_L, top + 0.13)
        x += NMOS_L + INNER
    box(cell, "poly", -0.005, GATE_BAR[0], NMOS_SPAN + 0.005, GATE_BAR[1])
    for index, x in enumerate(nmos_contacts()):
        column_of(cell, "licon", x, NMOS_BOTTOM + 0.06, top - 0.06, CONTACT, CONTACT_SPACE)
        if index % 2 == 0:
            box(cell, "li", x - CONTACT / 2, PTAP[0], x + CONTACT / 2, top)
            square(cell, "licon", x, (GATE_BAR[0] + GATE_BAR[1]) / 2, CONTACT)
        else:
            box(cell, "li", x - CONTACT / 2, NMOS_BOTTOM, x + CONTACT / 2, DRAIN_BAR[1])
    return cell


def nmos_contacts():
    centres = [END / 2]
    x = END
    for finger in range(NMOS_FINGERS):
        x += NMOS_L
        if finger < NMOS_FINGERS - 1:
            centres.append(x + INNER / 2)
            x += INNER
    centres.append(x + END / 2)
    return centres


def stage(nmos_cell, pmos_cell):
    """NMOS fingers and the stage PMOS with their common output: the generator, and every amplifier stage."""
    cell = gdstk.Cell("bk_tile4_stage")
    cell.add(gdstk.Reference(nmos_cell))
    cell.add(gdstk.Reference(pmos_cell, (MAIN_X, 0)))
    drains = nmos_contacts()[1::2]
    box(cell, "li", drains[0] - CONTACT / 2, DRAIN_BAR[0], drains[-1] + CONTACT / 2, DRAIN_BAR[1])
    drain = MAIN_X + PMOS_SPAN - END / 2 - 0.01
    middle = PMOS_BOTTOM + PMOS_W / 2
    box(cell, "li", drain - CONTACT / 2, DRAIN_BAR[0], drain + CONTACT / 2, middle + CONTACT / 2 + 0.08)
    source = MAIN_X + END / 2 + 0.01
    supply_li(cell, source)
    return cell


def supply_li(cell, x):
    """A PMOS source or drain taken up to the VDDA rail."""
    middle = PMOS_BOTTOM + PMOS_W / 2
    top = (VDDA_RAIL[0] + VDDA_RAIL[1]) / 2 + CONTACT / 2
    box(cell, "li", x - CONTACT / 2, middle - CONTACT / 2 - 0.08, x + CONTACT / 2, top)
    square(cell, "mcon", x, (VDDA_RAIL[0] + VDDA_RAIL[1]) / 2, CONTACT)


def dummy(pmos_cell):
    """A PMOS drawn like the stage PMOS, source and drain on VDDA, gate on the stage output."""
    cell = gdstk.Cell("bk_tile4_dummy")
    cell.add(gdstk.Reference(pmos_cell))
    supply_li(cell, END / 2 + 0.01)
    supply_li(cell, PMOS_SPAN - END / 2 - 0.01)
    return cell


def port():
    """The read port as one strip: VSS contact, XMG on the cell output, XMB on the wordline, bitline contact."""
    cell = gdstk.Cell("bk_tile4_port")
    if abs(PORT_WORDLINE_W - PORT_GATE_W) > 1e-9:
        raise SystemExit("bk_tile4: the port strip is drawn for equal widths of XMB and XMG")
    width = PORT_GATE_W
    middle = width / 2
    bottom = 0.80
    gate_low = bottom + END
    gate_high = gate_low + PORT_GATE_L
    wordline_low = gate_high + 0.25
    wordline_high = wordline_low + PORT_WORDLINE_L
    top = wordline_high + END
    box(cell, "diff", 0, bottom, width, top)
    box(cell, "nsdm", -0.125, bottom - 0.125, width + 0.125, top + 0.125)

    # VSS contact, down to the rail
    square(cell, "licon", middle, bottom + 0.065 + CONTACT / 2, CONTACT)
    box(cell, "li", middle - CONTACT / 2, PTAP[0], middle + CONTACT / 2, bottom + 0.065 + CONTACT + 0.08)

    # XMG, pad to the left for the cell output
    pad_y = (gate_low + gate_high) / 2
    box(cell, "poly", -0.65, gate_low, width + 0.13, gate_high)
    box(cell, "poly", -0.65, pad_y - 0.17, -0.32, pad_y + 0.17)
    square(cell, "licon", -0.485, pad_y, CONTACT)
    box(cell, "npc", -0.67, pad_y - 0.185, PORT_NPC_RIGHT, pad_y + 0.185)
    box(cell, "li", -0.57, pad_y - 0.165, -0.40, LEVEL_B[1])

    # XMB, pad to the right near its top for the wordline
    box(cell, "poly", -0.13, wordline_low, width + 0.13, wordline_high)
    pad_top = wordline_high
    box(cell, "poly", width + 0.13, pad_top - 0.38, width + 0.46, pad_top)
    licon_y = pad_top - 0.13 - CONTACT / 2
    square(cell, "licon", width + 0.295, licon_y, CONTACT)
    box(cell, "npc", width + 0.11, licon_y - 0.185, width + 0.48, licon_y + 0.185)
    mcon_y = (WORDLINE[0] + WORDLINE[1]) / 2
    box(cell, "li", width + 0.21, licon_y - CONTACT / 2 - 0.08, width + 0.38, mcon_y + CONTACT / 2)
    square(cell, "mcon", width + 0.295, mcon_y, CONTACT)
    box(cell, "met1", width + 0.15, mcon_y - 0.115, width + 0.44, mcon_y + 0.115)

    # bitline contact up to met2
    contact_y = top - 0.065 - CONTACT / 2
    square(cell, "licon", middle, contact_y, CONTACT)
    box(cell, "li", middle - CONTACT / 2, contact_y - 0.165, middle + CONTACT / 2, contact_y + 0.165)
    square(cell, "mcon", middle, contact_y, CONTACT)
    box(cell, "met1", middle - 0.145, contact_y - 0.2, middle + 0.145, contact_y + 0.2)
    square(cell, "via", middle, contact_y, VIA)
    return cell


def bk_cell():
    pmos_cell = pmos()
    nmos_cell = nmos()
    stage_cell = stage(nmos_cell, pmos_cell)
    dummy_cell = dummy(pmos_cell)
    port_cell = port()
    cell = gdstk.Cell("bk_tile4_cell")
    columns = [MARGIN + k * PITCH for k in range(STAGES)]
    for x in columns:
        cell.add(gdstk.Reference(stage_cell, (x, 0)))
    for k in range(1, DUMMIES + 1):
        cell.add(gdstk.Reference(dummy_cell, (columns[k] + DUMMY_X, 0)))
    cell.add(gdstk.Reference(port_cell, (PORT_X, 0)))

    # chain wires at level B: each stage output runs right to its own dummy gate and the next stage's gate
    pad = END + PMOS_L / 2
    drain = PMOS_SPAN - END / 2 - 0.01
    box(cell, "li", columns[0] + MAIN_X + pad - CONTACT / 2 - 0.08, LEVEL_B[0],
        columns[0] + MAIN_X + drain, LEVEL_B[1])
    for k in range(STAGES - 1):
        box(cell, "li", columns[k] + MAIN_X + drain - CONTACT / 2, LEVEL_B[0],
            columns[k + 1] + MAIN_X + pad + CONTACT / 2 + 0.08, LEVEL_B[1])
    box(cell, "li", columns[-1] + MAIN_X + drain - CONTACT / 2, LEVEL_B[0], PORT_X - 0.40, LEVEL_B[1])

    # implants and wells of the chain
    left = columns[0]
    right = columns[-1] + NMOS_SPAN
    box(cell, "nsdm", left - 0.125, NMOS_BOTTOM - 0.125, right + 0.125, NMOS_BOTTOM + NMOS_W + 0.125)
    # npc encloses the gate-bar contacts by 0.1 um; it runs on to the port's XMG pad, whose npc would
    # otherwise stand 0.265 um off, under the 0.27 um spacing.
    middle = (GATE_BAR[0] + GATE_BAR[1]) / 2
    first = nmos_contacts()[0]
    box(cell, "npc", left + first - CONTACT / 2 - 0.1, middle - CONTACT / 2 - 0.1,
        PORT_X + PORT_NPC_RIGHT, middle + CONTACT / 2 + 0.1)
    box(cell, "lvtn", left - 0.18, NMOS_BOTTOM - 0.18, right + 0.18, NMOS_BOTTOM + NMOS_W + 0.18)
    pmos_left = left + MAIN_X
    pmos_right = columns[-1] + MAIN_X + PMOS_SPAN
    box(cell, "psdm", pmos_left - 0.125, PMOS_BOTTOM - 0.125, pmos_right + 0.125, PMOS_BOTTOM + PMOS_W + 0.125)
    box(cell, "nwell", pmos_left - 0.18, NWELL_BOTTOM, pmos_right + 0.18, NWELL_TOP)

    # well tap under VNW
    box(cell, "tap", pmos_left, NTAP[0], pmos_right, NTAP[1])
    box(cell, "nsdm", pmos_left - 0.125, NTAP[0] - 0.125, pmos_right + 0.125, NTAP[1] + 0.125)
    tap_y = (NTAP[0] + NTAP[1]) / 2
    row_of(cell, "licon", tap_y, pmos_left + 0.12, pmos_right - 0.12, CONTACT, CONTACT_SPACE)
    box(cell, "li", pmos_left + 0.04, tap_y - 0.17, pmos_right - 0.04, tap_y + 0.17)
    row_of(cell, "mcon", tap_y, pmos_left + 0.12, pmos_right - 0.12, CONTACT, MCON_SPACE)

    # substrate tap under VSS, the cell's only substrate tie; it stops TAP_INSET short of the cell's sides so
    # that psdm encloses it at the array's ends and neighbouring taps keep the diffusion spacing
    box(cell, "tap", TAP_INSET, PTAP[0], WIDTH - TAP_INSET, PTAP[1])
    box(cell, "psdm", 0, PTAP[0] - 0.125, WIDTH, PTAP[1] + 0.125)
    tap_y = (PTAP[0] + PTAP[1]) / 2
    row_of(cell, "licon", tap_y, TAP_INSET + 0.12, WIDTH - TAP_INSET - 0.12, CONTACT, CONTACT_SPACE)
    box(cell, "li", 0, PTAP[0], WIDTH, PTAP[1])
    row_of(cell, "mcon", tap_y, 0.12, WIDTH - 0.12, CONTACT, MCON_SPACE)

    # rails, abutting left and right
    for low, high in (VSS_RAIL, VDDA_RAIL, VNW_RAIL, WORDLINE):
        box(cell, "met1", 0, low, WIDTH, high)

    # bitline and supply straps, abutting top and bottom
    box(cell, "met2", BITLINE_X - 0.13, 0, BITLINE_X + 0.13, HEIGHT)
    strap_x = columns[-1] + DUMMY_X + 0.05
    for low, high in (VDDA_RAIL, VNW_RAIL):
        box(cell, "met2", strap_x, 0, strap_x + STRAP, HEIGHT)
        square(cell, "via", strap_x + STRAP / 2, (low + high) / 2, VIA)
        strap_x += STRAP + STRAP_SPACE
    box(cell, "met2", VSS_STRAP_X, 0, VSS_STRAP_X + STRAP, HEIGHT)
    square(cell, "via", VSS_STRAP_X + STRAP / 2, (VSS_RAIL[0] + VSS_RAIL[1]) / 2, VIA)

    # The wordline's li drop to XMB coupled about 10 aF into the next cell's n0, so a VSS li line
    # under the VSS strap stands between them.
    shield_x = VSS_STRAP_X + STRAP / 2
    box(cell, "li", shield_x - CONTACT / 2, PTAP[0], shield_x + CONTACT / 2, WORDLINE[1])
    return cell


def tile():
    library = gdstk.Library("bk_tile4", unit=1e-6, precision=1e-9)
    cell = bk_cell()
    top = gdstk.Cell("bk_tile4")
    for row in range(ROWS):
        for column in range(COLUMNS):
            top.add(gdstk.Reference(cell, (column * snap(WIDTH), row * HEIGHT)))

    # port labels
    for row in range(ROWS):
        y = row * HEIGHT + (WORDLINE[0] + WORDLINE[1]) / 2
        label(top, "met1", f"WL{row}", 1.0, y)
    for column in range(COLUMNS):
        label(top, "met2", f"BL{column}", column * snap(WIDTH) + BITLINE_X, HEIGHT / 2)
    label(top, "met1", "VSS", 1.0, (VSS_RAIL[0] + VSS_RAIL[1]) / 2)
    label(top, "met1", "VDDA", 1.0, (VDDA_RAIL[0] + VDDA_RAIL[1]) / 2)
    label(top, "met1", "VNW", 1.0, (VNW_RAIL[0] + VNW_RAIL[1]) / 2)

    library.add(top, *top.dependencies(True))
    return library


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABELS[layer][0], texttype=LABELS[layer][1]))


def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/gds/bk_tile4.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    tile().write_gds(str(target))


if __name__ == "__main__":
    main()
