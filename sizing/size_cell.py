#!/usr/bin/env python3
"""Print the sizes of bk_cell and its bias, gain, capacitance and wake-up at every corner."""

import argparse
import csv
import functools
import sys
from pathlib import Path

import numpy as np

from sizing import kit
from sizing.tables import OUTPUT, junction

BOLTZMANN_OVER_Q = 8.617e-5

# chosen sizes, um; the NMOS is drawn as fingers of this width
NMOS_WIDTH = 3.0
NMOS_LENGTH = 0.5
NMOS_FINGERS = 4
PMOS_WIDTH = 0.42
PMOS_LENGTH = 0.6

# A shared drain carries half the junction area of an end drain, which is about 0.37 fF of the
# 2.1 fF that a 3 um finger shows alone.
SHARED_DRAIN = 0.82

# first-node MIM capacitor, um, and its area capacitance in F/um2 at the typical corner
MIM_SIDE = 1.0
MIM_DELTA = 0.15
MIM_AREA_CAP = 2e-15

# internal wire of one stage output, F
STAGE_WIRE = 0.5e-15

# slope factor of the weak-inversion PMOS, used for the first node settling
SLOPE = 1.3

REQUIRED_HEADROOM = 0.2
REQUIRED_GAIN = 20


class Table:
    """Drain current of one device size over gate and drain voltage, magnitudes only."""

    def __init__(self, drains, gates, currents):
        order = np.argsort(drains)
        self.drains = np.asarray(drains, float)[order]
        self.gates = np.asarray(gates, float)
        self.log_currents = np.log(np.maximum(np.asarray(currents, float)[order], 1e-30))
        if len(self.drains) < 2 or len(self.gates) < 3:
            raise ValueError("a device table needs two drain voltages and three gate voltages")

    def current(self, gate, drain):
        """Log-interpolated in gate voltage, linear in log current against drain voltage."""
        along_gate = np.array([np.interp(gate, self.gates, row) for row in self.log_currents])
        if drain <= self.drains[-1]:
            return float(np.exp(np.interp(drain, self.drains, along_gate)))
        slope = (along_gate[-1] - along_gate[-2]) / (self.drains[-1] - self.drains[-2])
        return float(np.exp(along_gate[-1] + slope * (drain - self.drains[-1])))


class Scaled:
    """A table of one finger standing for several fingers in parallel."""

    def __init__(self, table, fingers):
        self.table = table
        self.fingers = fingers

    def current(self, gate, drain):
        return self.fingers * self.table.current(gate, drain)


@functools.lru_cache(maxsize=None)
def load_currents(path):
    """Tables by (device, width, length) from one id_CORNER.csv file."""
    raw = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or "id" not in reader.fieldnames:
            raise ValueError(f"{path}: not a current table")
        for row in reader:
            key = (row["device"], float(row["width"]), float(row["length"]))
            drain = float(row["vds"])
            raw.setdefault(key, {}).setdefault(drain, {})[float(row["vgs"])] = float(row["id"])
    if not raw:
        raise ValueError(f"{path}: empty")
    tables = {}
    for key, by_drain in raw.items():
        drains = sorted(by_drain)
        gates = sorted(by_drain[drains[0]])
        for drain in drains:
            if sorted(by_drain[drain]) != gates:
                raise ValueError(f"{path}: {key} has an uneven gate sweep at {drain} V")
        currents = [[by_drain[drain][gate] for gate in gates] for drain in drains]
        tables[key] = Table(drains, gates, currents)
    return tables


@functools.lru_cache(maxsize=None)
def load_caps(path):
    """(device, width, length, gate voltage) to (cdd, cgg) in F from one cap_CORNER.csv file."""
    caps = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or "cdd" not in reader.fieldnames:
            raise ValueError(f"{path}: not a capacitance table")
        for row in reader:
            key = (row["device"], float(row["width"]), float(row["length"]), float(row["vgs"]))
            caps[key] = (float(row["cdd"]), float(row["cgg"]))
    if not caps:
        raise ValueError(f"{path}: empty")
    return caps


def balance(nmos, pmos, vdd):
    """First-node voltage where the diode PMOS current equals the Vgs = 0 NMOS leak."""
    def excess(node):
        source_gate = vdd - node
        return pmos.current(source_gate, source_gate) - nmos.current(0.0, node)

    low, high = 1e-3, vdd - 1e-3
    if excess(low) < 0 or excess(high) > 0:
        raise ValueError("the generator has no balance inside the supply")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def stage_gain(nmos, pmos, vdd, node, step=2e-3):
    """Small-signal gain of one pair biased at the generator's balance."""
    source_gate = vdd - node
    gm = (pmos.current(source_gate + step, source_gate) - pmos.current(source_gate - step, source_gate)) / (2 * step)
    gds_p = (pmos.current(source_gate, source_gate + step) - pmos.current(source_gate, source_gate - step)) / (2 * step)
    gds_n = (nmos.current(0.0, node + step) - nmos.current(0.0, node - step)) / (2 * step)
    return gm / (gds_p + gds_n)


def mim_capacitance(side=MIM_SIDE):
    return MIM_AREA_CAP * (side + MIM_DELTA) ** 2


def corner_report(corner, sizes, folder=OUTPUT):
    nmos_key = ("nmos", sizes["nmos_width"], sizes["nmos_length"])
    pmos_key = ("pmos", sizes["pmos_width"], sizes["pmos_length"])
    currents = load_currents(str(Path(folder) / f"id_{corner['name']}.csv"))
    caps = load_caps(str(Path(folder) / f"cap_{corner['name']}.csv"))
    if nmos_key not in currents or pmos_key not in currents:
        raise KeyError(f"{corner['name']}: size not in the tables")
    nmos, pmos = currents[nmos_key], currents[pmos_key]
    vdd = corner["vdd"]

    fingers = sizes.get("fingers", 1)
    nmos = Scaled(nmos, fingers)
    node = balance(nmos, pmos, vdd)
    current = nmos.current(0.0, node)
    gain = stage_gain(nmos, pmos, vdd, node)

    sharing = SHARED_DRAIN if fingers > 1 else 1.0
    nmos_drain = fingers * sharing * caps[nmos_key + (0.0,)][0]
    pmos_drain, pmos_gate = caps[pmos_key + (0.5,)]
    output = nmos_drain + pmos_drain + pmos_gate + STAGE_WIRE
    first = output + sizes["mim"]

    thermal = BOLTZMANN_OVER_Q * (corner["temp"] + 273.15)
    fall = output * (vdd - node) / current
    settle = first * SLOPE * thermal / current
    return {
        "corner": corner["name"],
        "node_v": node,
        "pmos_vds": vdd - node,
        "nmos_vds": node,
        "current_pa": current * 1e12,
        "gmin_ratio": current / (1e-15 * vdd),
        "gain": gain,
        "output_ff": output * 1e15,
        "first_ff": first * 1e15,
        "fall_ms": fall * 1e3,
        "settle_ms": settle * 1e3,
        "wake_ms": (2 * fall + settle) * 1e3,
    }


def scan(corner_names, folder=OUTPUT):
    """Every tabulated size pair with its worst headroom, gain and wake-up over the corners."""
    table = kit.corners()
    keys = load_currents(str(Path(folder) / f"id_{corner_names[0]}.csv")).keys()
    nmos_sizes = sorted(key[1:] for key in keys if key[0] == "nmos")
    pmos_sizes = sorted(key[1:] for key in keys if key[0] == "pmos")
    results = []
    for nmos_width, nmos_length in nmos_sizes:
        for pmos_width, pmos_length in pmos_sizes:
            sizes = dict(nmos_width=nmos_width, nmos_length=nmos_length,
                         pmos_width=pmos_width, pmos_length=pmos_length, mim=mim_capacitance())
            try:
                rows = [corner_report(table[name], sizes, folder) for name in corner_names]
            except ValueError:
                continue
            headroom = min(min(row["pmos_vds"], row["nmos_vds"]) for row in rows)
            results.append((headroom, min(row["gain"] for row in rows),
                            max(row["wake_ms"] for row in rows), sizes, rows))
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--scan", action="store_true", help="rank every tabulated size pair")
    parser.add_argument("--tables", default=str(OUTPUT))
    arguments = parser.parse_args()
    table = kit.corners()
    names = list(table)

    if arguments.scan:
        results = scan(names, arguments.tables)
        results.sort(key=lambda item: -item[0])
        print(f"{'Wn':>5} {'Ln':>5} {'Wp':>5} {'Lp':>5} {'headroom':>9} {'gain':>6} {'wake_ms':>8}")
        for headroom, gain, wake, sizes, _ in results:
            print(f"{sizes['nmos_width']:5.2f} {sizes['nmos_length']:5.2f} {sizes['pmos_width']:5.2f} "
                  f"{sizes['pmos_length']:5.2f} {headroom:9.3f} {gain:6.1f} {wake:8.2f}")
        return 0

    sizes = dict(nmos_width=NMOS_WIDTH, nmos_length=NMOS_LENGTH, pmos_width=PMOS_WIDTH,
                 pmos_length=PMOS_LENGTH, mim=mim_capacitance(), fingers=NMOS_FINGERS)
    print(f"nfet_01v8_lvt {NMOS_FINGERS} x w={NMOS_WIDTH} l={NMOS_LENGTH}, pfet_01v8 w={PMOS_WIDTH} l={PMOS_LENGTH}, "
          f"MIM {MIM_SIDE} x {MIM_SIDE} um ({sizes['mim'] * 1e15:.1f} fF)")
    columns = ("corner", "pmos_vds", "nmos_vds", "current_pa", "gmin_ratio", "gain",
               "output_ff", "first_ff", "fall_ms", "settle_ms", "wake_ms")
    print(" ".join(f"{name:>11}" for name in columns))
    failed = False
    for name in names:
        row = corner_report(table[name], sizes, arguments.tables)
        print(" ".join(f"{row[key]:>11}" if key == "corner" else f"{row[key]:11.3g}" for key in columns))
        failed |= min(row["pmos_vds"], row["nmos_vds"]) < REQUIRED_HEADROOM or row["gain"] < REQUIRED_GAIN
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
