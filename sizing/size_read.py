#!/usr/bin/env python3
"""Print the read-path sizes that the netlists use, from build/read_tables.json (sizing/read_tables.py)."""

import json
import math
import sys
from pathlib import Path

TABLES = Path(__file__).resolve().parent.parent / "build" / "read_tables.json"

BITLINE_WIRE = 21e-15
CELLS_PER_LINE = 16
PRECHARGE_DRAIN = 0.4e-15

# WL device length of the read port. Its gate charge on the wordline is paid on every read,
# while a shorter device lets the bitline run further past the wanted swing in the gate delay after DONE.
PORT_LENGTH = 0.5

# REF is built as this many bitlines in one, one for each latch input that it carries, so that the
# kick of the latch inputs moves REF and a bitline alike. Every wordline drives a reference port of
# REF_PORTS ports' width, so REF falls at 3/8 of the rate of a bitline read as 1 on the same wordline,
# below the midpoint because the ports' mismatch spreads the 1s and not the 0s. The other port junctions
# come eight to a device.
REF_BITLINES = 16
REF_PORTS = 6
IDLE_PER_DEVICE = 8

# Every wordline carries this many replica ports on the replica bitline, so the replica trips the detector
# on the addressed wordline's own rise. Adjacent rows share their replica drains, so each port puts half
# its off capacitance on the replica bitline, and three precharge devices restore it.
REPLICA_PORTS = 6
REPLICA_PRECHARGES = 3
REFCOL = Path(__file__).resolve().parent.parent / "spice" / "bk_refcol.spice"

# The DONE detector trips about this share of VDDP below the rail.
DETECTOR_TRIP = 0.5

# After a read the precharge has the rest of the cycle; at ss the read takes up to this long.
CYCLE = 20e-9
READ_AT_SS = 8e-9
RESTORE_SWING = 0.4

SLOW_PMOS = "ss_1v40_0c"
TYPICAL = "tt_1v80_27c"


def load(path=TABLES):
    """The tables, checked for every figure that the sizing reads."""
    with open(path) as handle:
        tables = json.load(handle)
    for name in (SLOW_PMOS, TYPICAL):
        if name not in tables:
            raise ValueError(f"no {name} in the tables")
    for name, corner in tables.items():
        for key in ("vdd", "p_restore_per_um", "cin", "port"):
            if key not in corner:
                raise ValueError(f"{name}: no {key}")
        for key in ("vdd", "p_restore_per_um", "cin"):
            if not isinstance(corner[key], (int, float)) or corner[key] <= 0:
                raise ValueError(f"{name}: {key} is {corner[key]!r}")
        if len(corner["port"]) < 2:
            raise ValueError(f"{name}: port table has fewer than two lengths")
        try:
            port_points(corner)
        except KeyError as error:
            raise ValueError(f"{name}: a port table entry has no {error}") from error
        except ValueError as error:
            raise ValueError(f"{name}: {error}") from error
    return tables


def drawn_copies(device, path=REFCOL):
    """How many ports or devices one folded kit device of the netlist stands for: its m."""
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0] == device:
            sizes = dict(word.split("=") for word in words[6:] if "=" in word)
            return int(sizes.get("m", 1))
    raise ValueError(f"{Path(path).name}: no {device}")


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


def off_capacitance(corner, length):
    table = dict((point[0], point[2]) for point in port_points(corner))
    if length not in table:
        raise ValueError(f"no port of l={length} in the table")
    return table[length]


def bitline_capacitance(corner, length):
    return BITLINE_WIRE + CELLS_PER_LINE * off_capacitance(corner, length) + PRECHARGE_DRAIN + corner["cin"]


def reference_capacitance(corner, length, precharges=4):
    """REF: the wire and port junctions of REF_BITLINES bitlines, their latch inputs, and its own precharge."""
    ports = REF_BITLINES * CELLS_PER_LINE
    return (REF_BITLINES * (BITLINE_WIRE + corner["cin"]) + ports * off_capacitance(corner, length)
            + precharges * PRECHARGE_DRAIN)


def reference_rate(corner, length):
    """REF's fall rate over that of a bitline read as 1, which should be 3/8."""
    return (REF_PORTS / reference_capacitance(corner, length)) / (1 / bitline_capacitance(corner, length))


def idle_devices():
    """Wide devices that stand for REF's idle port positions."""
    idle = REF_BITLINES * CELLS_PER_LINE - REF_PORTS * CELLS_PER_LINE
    if idle % IDLE_PER_DEVICE:
        raise ValueError(f"{idle} idle positions do not split into devices of {IDLE_PER_DEVICE}")
    return idle // IDLE_PER_DEVICE


def replica_capacitance(corner, length):
    """The replica bitline: a bitline's wire, half the off capacitance of every row's replica ports, and its
    precharge drains."""
    ports = CELLS_PER_LINE * REPLICA_PORTS
    return BITLINE_WIRE + ports * off_capacitance(corner, length) / 2 + REPLICA_PRECHARGES * PRECHARGE_DRAIN


def replica_rate(corner, length):
    """The replica bitline's fall rate over that of a bitline read as 1."""
    return REPLICA_PORTS * bitline_capacitance(corner, length) / replica_capacitance(corner, length)


def drop_at_done(corner, length):
    """Fall of a bitline read as 1 when the replica reaches the detector's trip."""
    return corner["vdd"] * DETECTOR_TRIP / replica_rate(corner, length)


def precharge_width(tables, capacitance, time=CYCLE - READ_AT_SS):
    """PMOS width that restores RESTORE_SWING on a line in a tenth of the time left after the read at ss."""
    corner = tables[SLOW_PMOS]
    return capacitance * RESTORE_SWING / (corner["p_restore_per_um"] * time / 10)


def main():
    drawn = drawn_copies("XMreplica0_wl")
    if drawn != REPLICA_PORTS:
        raise ValueError(f"{REFCOL.name} has {drawn} replica ports, the sizing {REPLICA_PORTS}")
    tables = load()
    typical = tables[TYPICAL]
    bitline = bitline_capacitance(typical, PORT_LENGTH)
    reference = reference_capacitance(typical, PORT_LENGTH)
    print(f"port WL device           w=0.42 l={PORT_LENGTH} um")
    print(f"replica ports            {REPLICA_PORTS} a wordline, REF ports {REF_PORTS}, REF idle devices {idle_devices()}")
    print(f"bitline capacitance      {bitline * 1e15:.1f} fF, REF {reference * 1e15:.1f} fF at tt")
    print(f"bitline precharge        w={precharge_width(tables, bitline):.2f} um")
    for name, corner in sorted(tables.items()):
        current = current_at(corner, PORT_LENGTH)
        print(f"  {name:12s} port {current * 1e6:5.1f} uA, bitline {current / bitline_capacitance(corner, PORT_LENGTH) * 1e-9:.2f} V/ns, "
              f"replica rate {replica_rate(corner, PORT_LENGTH):.2f}, drop at DONE {drop_at_done(corner, PORT_LENGTH) * 1e3:.0f} mV, "
              f"REF rate {reference_rate(corner, PORT_LENGTH):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"size_read: {error}")
