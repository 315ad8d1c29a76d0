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
PORT_LENGTH_LIMIT = 1.5

# A bitline read as 1 has to fall 250 mV within this time at the slow NMOS corner.
PORT_FALL_BUDGET = 1.0e-9
SENSE_SWING = 0.25

# DONE should trip while a bitline read as 1 has fallen this much, leaving the rest of the
# 250 mV to the SAE delay. The detector trips near half of VDDP.
DONE_DROP = 0.15
DETECTOR_TRIP = 0.5

# The 16 latches kick REF down as SAE fires, so REF falls further than its static capacitance
# says. This trim is a first guess and is not yet fitted to the read testbench.
REF_KICK = 1.3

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
        for key in ("vdd", "p_restore_per_um", "cin"):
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


def reference_capacitance(corner, port_length):
    return bitline_capacitance(corner, port_length) + PRECHARGE_DRAIN + (CELLS_PER_LINE - 1) * corner["cin"]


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
    return math.ceil(vdd * (1 - DETECTOR_TRIP) / DONE_DROP)


def reference_length(tables, length):
    """WL device length of the REF port, so REF falls at half the rate of a bitline read as 1."""
    corner = tables[TYPICAL]
    ratio = 0.5 * reference_capacitance(corner, length) / bitline_capacitance(corner, length) / REF_KICK
    return length_for_current(corner, ratio * current_at(corner, length))


def precharge_width(tables, capacitance, window):
    """PMOS width that restores PRECHARGE_SWING in its share of the window at ss."""
    corner = tables[SLOW_PMOS]
    return capacitance * PRECHARGE_SWING / (corner["p_restore_per_um"] * window * PRECHARGE_WINDOW_SHARE)


def main():
    tables = load()
    length = port_length(tables)
    typical = tables[TYPICAL]
    bitline = bitline_capacitance(typical, length)
    reference = reference_capacitance(typical, length)
    print(f"port WL device           w=0.42 l={length:.2f} um")
    print(f"replica ports            {replica_ports(typical['vdd'])}")
    print(f"REF port WL device       w=0.42 l={reference_length(tables, length):.2f} um")
    print(f"bitline capacitance      {bitline * 1e15:.1f} fF, REF {reference * 1e15:.1f} fF at tt")
    print(f"bitline precharge        w={precharge_width(tables, bitline, 3e-9):.2f} um for a 3 ns window at ss")
    print(f"REF precharge (total)    w={precharge_width(tables, reference, 3e-9):.2f} um")
    for name, corner in sorted(tables.items()):
        current = current_at(corner, length)
        fall = bitline_capacitance(corner, length) * SENSE_SWING / current
        print(f"  {name:12s} port {current * 1e6:5.1f} uA, 250 mV fall {fall * 1e9:.2f} ns")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"size_read: {error}")
