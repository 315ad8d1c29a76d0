#!/usr/bin/env python3
"""Print the read-path sizes that the netlists use, from build/read_tables.json (sizing/read_tables.py)."""

import json
import math
import sys
from pathlib import Path

TABLES = Path(__file__).resolve().parent.parent / "build" / "read_tables.json"

BITLINE_WIRE = 21e-15
CELLS_PER_LINE = 16
PRECHARGE_DRAIN = 0.7e-15

# The port's WL device is kept within the cell height.
PORT_LENGTH_LIMIT = 3.0

# A bitline read as 1 may take this long to fall 250 mV at the slow NMOS corner. A slow fall keeps the
# swing that the wordline-off delay adds after DONE small, and the cycle has time to spare.
PORT_FALL_BUDGET = 1.2e-9
SENSE_SWING = 0.25

# DONE should trip while a bitline read as 1 has fallen this much, leaving the rest of the
# 250 mV to the SAE delay. The detector trips about a third of VDDP below the rail.
DONE_DROP = 0.075
DETECTOR_TRIP = 0.67

# REF is built as this many bitlines in one, one for each latch input that it carries.
REF_BITLINES = 16
REF_PORTS = REF_BITLINES // 2
MIM_SIDES = (10, 20)

PRECHARGE_WINDOW_SHARE = 1 / 3
PRECHARGE_SWING = 1.0

SLOW_NMOS = "fs_1v40_70c"
SLOW_PMOS = "ss_1v40_0c"
TYPICAL = "tt_1v80_27c"


def load(path=TABLES):
    """The tables, checked for every figure that the sizing reads."""
    with open(path) as handle:
        tables = json.load(handle)
    for name in (SLOW_NMOS, SLOW_PMOS, TYPICAL):
        corner = tables[name]
        keys = ["vdd", "p_restore_per_um", "cin"] + (["mim_small", "mim_large"] if name == TYPICAL else [])
        for key in keys:
            if not isinstance(corner[key], (int, float)) or corner[key] <= 0:
                raise ValueError(f"{name}: {key} is {corner[key]!r}")
        if len(corner["port"]) < 2:
            raise ValueError(f"{name}: port table has fewer than two lengths")
    return tables


def port_points(corner):
    """(length, current, off capacitance) of the port table, shortest first."""
    points = sorted((float(length), row["ion"], row["coff"]) for length, row in corner["port"].items())
    for length, current, capacitance in points:
        if current <= 0 or capacitance <= 0:
            raise ValueError(f"port at l={length}: current {current}, capacitance {capacitance}")
    return points


def current_at(corner, length):
    """Port current at a WL device length, interpolated in 1/l between table points."""
    points = port_points(corner)
    lengths = [point[0] for point in points]
    if not lengths[0] <= length <= lengths[-1]:
        raise ValueError(f"length {length} outside the table ({lengths[0]} to {lengths[-1]})")
    for (l0, i0, _), (l1, i1, _) in zip(points, points[1:]):
        if l0 <= length <= l1:
            share = (1 / length - 1 / l0) / (1 / l1 - 1 / l0)
            return i0 + share * (i1 - i0)
    raise ValueError(f"length {length} not bracketed")


def length_for_current(corner, current):
    """WL device length that gives this port current, the inverse of current_at."""
    points = port_points(corner)
    for (l0, i0, _), (l1, i1, _) in zip(points, points[1:]):
        if min(i0, i1) <= current <= max(i0, i1):
            share = (current - i0) / (i1 - i0)
            return 1 / (1 / l0 + share * (1 / l1 - 1 / l0))
    raise ValueError(f"current {current} outside the port table")


def bitline_capacitance(corner, port_length):
    coff = dict((length, capacitance) for length, _, capacitance in port_points(corner))[port_length]
    return BITLINE_WIRE + CELLS_PER_LINE * coff + PRECHARGE_DRAIN + corner["cin"]


def reference_own_capacitance(corner, port_length):
    """REF without its capacitor: one wire, its ports, a precharge and a latch input for each bitline it stands for."""
    coff = dict((length, capacitance) for length, _, capacitance in port_points(corner))[port_length]
    return BITLINE_WIRE + REF_PORTS * coff + REF_BITLINES * (PRECHARGE_DRAIN + corner["cin"])


def reference_capacitor(corner, port_length):
    """Capacitor that brings REF to REF_BITLINES bitlines."""
    return REF_BITLINES * bitline_capacitance(corner, port_length) - reference_own_capacitance(corner, port_length)


def mim_side(corner, capacitance):
    """Side of a square MIM capacitor, from the kit's area density and edge growth at two sizes."""
    root_small, root_large = math.sqrt(corner["mim_small"]), math.sqrt(corner["mim_large"])
    density_root = (root_large - root_small) / (MIM_SIDES[1] - MIM_SIDES[0])
    if density_root <= 0:
        raise ValueError(f"MIM capacitance does not grow with area ({corner['mim_small']}, {corner['mim_large']})")
    growth = root_small / density_root - MIM_SIDES[0]
    return math.sqrt(capacitance) / density_root - growth


def port_length(tables):
    """Longest WL device within the cell limit that still makes the fall budget at the slow NMOS corner."""
    corner = tables[SLOW_NMOS]
    best = None
    for length, current, _ in port_points(corner):
        if length > PORT_LENGTH_LIMIT:
            continue
        fall = bitline_capacitance(corner, length) * SENSE_SWING / current
        if fall <= PORT_FALL_BUDGET:
            best = length
    if best is None:
        raise ValueError("no port length meets the fall budget")
    return best


def replica_ports(vdd):
    """Replica ports in parallel, so that DONE trips at DONE_DROP of bitline fall."""
    # the small allowance keeps an exact quotient from rounding up
    return math.ceil(vdd * (1 - DETECTOR_TRIP) / DONE_DROP - 1e-9)


def precharge_width(tables, capacitance, window):
    """PMOS width that restores PRECHARGE_SWING in its share of the window at ss."""
    corner = tables[SLOW_PMOS]
    return capacitance * PRECHARGE_SWING / (corner["p_restore_per_um"] * window * PRECHARGE_WINDOW_SHARE)


def main():
    tables = load()
    length = port_length(tables)
    typical = tables[TYPICAL]
    bitline = bitline_capacitance(typical, length)
    capacitor = reference_capacitor(typical, length)
    print(f"port WL device           w=0.42 l={length:.2f} um")
    print(f"replica ports            {replica_ports(typical['vdd'])}")
    print(f"REF ports                {REF_PORTS}")
    print(f"bitline capacitance      {bitline * 1e15:.1f} fF, REF {REF_BITLINES * bitline * 1e15:.1f} fF at tt")
    print(f"REF capacitor            {capacitor * 1e15:.1f} fF, MIM w=l={mim_side(typical, capacitor):.2f} um")
    print(f"bitline precharge        w={precharge_width(tables, bitline, 3e-9):.2f} um for a 3 ns window at ss")
    for name, corner in sorted(tables.items()):
        current = current_at(corner, length)
        fall = bitline_capacitance(corner, length) * SENSE_SWING / current
        print(f"  {name:12s} port {current * 1e6:5.1f} uA, 250 mV fall {fall * 1e9:.2f} ns, "
              f"REF rate over half a bitline's {REF_BITLINES * bitline_capacitance(corner, length) / (capacitor + reference_own_capacitance(corner, length)):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"size_read: {error}")
