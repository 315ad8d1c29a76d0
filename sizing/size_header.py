#!/usr/bin/env python3
"""Leakage and on-resistance of the header legs over the corners, and the drops of spice/bk_header.spice."""

import argparse
import csv
import math
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sizing import kit

FINGER_WIDTHS = (1.0, 2.0, 5.0)
LENGTHS = (0.15, 0.25, 0.35, 0.5, 1.0)
DROP_PROBE = 0.02

CELLS = 256
PAIRS_PER_CELL = 5
READ_CURRENT_TT = 45e-6
REVIEW_ARRAY_CURRENT = 30e-6
DROP_LIMIT = 0.02


def diffusion(width):
    """Drain and source area and perimeter of one contacted finger, in um and um2."""
    return f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * width + 0.58:.4g} ps={2 * width + 0.58:.4g}"


def device_deck(widths=FINGER_WIDTHS, lengths=LENGTHS, cell_width=3.0, cell_length=0.5):
    """One deck body that measures every hvt finger off (Vgs = 0) and fully on at a small drop."""
    lines = ["Vsupply s 0 {vdd}"]
    names = []
    for i, width in enumerate(widths):
        for j, length in enumerate(lengths):
            name = f"{i}_{j}"
            names.append((name, width, length))
            size = f"w={width} l={length} {diffusion(width)}"
            lines += [
                f"Voff{name} s so{name} 0",
                f"Xoff{name} 0 s so{name} so{name} sky130_fd_pr__pfet_01v8_hvt {size}",
                f"Von{name} s son{name} 0",
                f"Xon{name} don{name} 0 son{name} son{name} sky130_fd_pr__pfet_01v8_hvt {size}",
                f"Vdrop{name} don{name} 0 {{vdd-{DROP_PROBE}}}",
            ]
    lines += ["Vcell sc 0 {vdd}", f"Xcell sc 0 0 0 sky130_fd_pr__nfet_01v8_lvt w={cell_width} l={cell_length} {diffusion(cell_width)}"]
    lines += [".control", "set num_threads=1", "op"]
    for name, _, _ in names:
        lines += [f'echo "off_{name} = $&i(Voff{name})"', f'echo "on_{name} = $&i(Von{name})"']
    lines += ['echo "cell_leak = $&i(Vcell)"', ".endc"]
    return "\n".join(lines), names


def device_rows(figures, names, corner):
    """Per-micron leakage and on-resistance rows for one corner."""
    rows = []
    for name, width, length in names:
        off = figures[f"off_{name}"]
        on = figures[f"on_{name}"]
        if on <= 0 or off < 0:
            raise ValueError(f"{corner}: finger {width}/{length} gave on {on} A, off {off} A")
        rows.append({
            "corner": corner,
            "finger_um": width,
            "length_um": length,
            "leak_pa_per_um": off / width * 1e12,
            "ron_ohm_um": DROP_PROBE / on * width,
        })
    return rows


def read_current(vdd):
    """Average periphery current while reading back to back at 50 MHz.

    We scale the typical budget with supply above 1.8 V and take no credit below it.
    """
    return READ_CURRENT_TT * max(1.0, vdd / 1.8)


def array_current(pair_leak, cells=CELLS, pairs=PAIRS_PER_CELL):
    """Static current of the whole array, every pair leaking as its lvt does at Vgs = 0 and full Vds."""
    if pair_leak <= 0:
        raise ValueError(f"pair leak {pair_leak} A must be positive")
    return cells * pairs * pair_leak


def header_deck(array_load, periphery_load, vddd):
    """Header sleeping with both rails at ground, then awake on the controller's EN level with each leg loaded."""
    return "\n".join([
        f".include {kit.ROOT / 'spice' / 'bk_header.spice'}",
        "Vsupply vdd 0 {vdd}",
        "Ven en 0 0",
        "Xsleep vdd en 0 0 0 bk_header",
        "Vsupply_on vddon 0 {vdd}",
        f"Ven_awake enon 0 {vddd}",
        "Xawake vddon enon vdda vddp 0 bk_header",
        f"Iarray vdda 0 {array_load}",
        f"Iperiphery vddp 0 {periphery_load}",
        ".control",
        "set num_threads=1",
        "op",
        'echo "sleep_na = $&i(Vsupply)"',
        'let array_drop = v(vddon) - v(vdda)',
        'let periphery_drop = v(vddon) - v(vddp)',
        'echo "array_drop = $&array_drop"',
        'echo "periphery_drop = $&periphery_drop"',
        ".endc",
    ])


def ripple_deck(average, vddd, burst_ns=2.0, period_ns=20.0):
    """Periphery leg and decap under one burst of read charge every cycle, at the given average."""
    peak = average * period_ns / burst_ns
    return "\n".join([
        f".include {kit.ROOT / 'spice' / 'bk_header.spice'}",
        "Vsupply vdd 0 {vdd}",
        f"Ven en 0 {vddd}",
        "Xheader vdd en vdda vddp 0 bk_header",
        f"Iread vddp 0 pulse(0 {peak:.6g} 0 0.2n 0.2n {burst_ns - 0.2:.6g}n {period_ns:.6g}n)",
        ".control",
        "set num_threads=1",
        f"tran 0.05n {40 * period_ns}n",
        f"meas tran vmean avg v(vddp) from={20 * period_ns}n to={40 * period_ns}n",
        f"meas tran vlow min v(vddp) from={20 * period_ns}n to={40 * period_ns}n",
        "let mean_drop = v(vdd)[0] - vmean",
        "let worst_drop = v(vdd)[0] - vlow",
        'echo "mean_drop = $&mean_drop"',
        'echo "worst_drop = $&worst_drop"',
        ".endc",
    ])


def header_row(figures, corner, array_load, periphery_load):
    """Sleep current and drops of the header at one corner."""
    missing = {"sleep_na", "array_drop", "periphery_drop"} - set(figures)
    if missing:
        raise ValueError(f"{corner}: header run printed no {', '.join(sorted(missing))}")
    return {
        "corner": corner,
        "sleep_na": -figures["sleep_na"] * 1e9,
        "array_ua": array_load * 1e6,
        "array_drop_mv": figures["array_drop"] * 1e3,
        "periphery_ua": periphery_load * 1e6,
        "periphery_drop_mv": figures["periphery_drop"] * 1e3,
    }


def load_deck(cells=16):
    """Sixteen cells against one bk_load, from a transient long enough for the chains to settle.

    A transient from zero (uic) is used because the operating point of many high-impedance chains at
    gmin = 1e-15 falls back to a transient one, which kit.run rejects.
    """
    spice = kit.ROOT / "spice"
    lines = [f".include {spice / name}" for name in ("bk_port.spice", "bk_cell.spice", "bk_load.spice")]
    lines += ["Vsupply vdd 0 {vdd}", "Vcells vdd vcells 0", "Vload vdd vload 0", "Xload vload vdd 0 bk_load"]
    lines += [f"Xcell{i} vcells vdd 0 0 0 bk_cell" for i in range(cells)]
    lines += [
        ".control",
        "set num_threads=1",
        "tran 10u 20m 0 10u uic",
        "meas tran cells avg i(Vcells) from=18m to=20m",
        "meas tran load avg i(Vload) from=18m to=20m",
        'echo "cells = $&cells"',
        'echo "load = $&load"',
        ".endc",
    ]
    return "\n".join(lines)


def load_ratio(figures):
    """bk_load current over that of the cells it stands for."""
    cells, load = figures.get("cells"), figures.get("load")
    if cells is None or load is None:
        raise ValueError("load run printed no cell or load current")
    if cells <= 0 or load <= 0:
        raise ValueError(f"cell current {cells} A and load current {load} A must both be positive")
    return load / cells


def worst(rows, key):
    """The row with the highest value of key."""
    if not rows:
        raise ValueError("no rows")
    return max(rows, key=lambda row: row[key])


def fingers_needed(ron_ohm_um, finger_um, current, drop):
    """Fingers in parallel that keep the drop at or under the target."""
    if current <= 0 or drop <= 0:
        raise ValueError("current and drop must be positive")
    return math.ceil(ron_ohm_um / finger_um * current / drop)


def write_csv(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell-width", type=float, default=3.0, help="the cell's NMOS width in um")
    parser.add_argument("--cell-length", type=float, default=0.5, help="the cell's NMOS length in um")
    parser.add_argument("--load", action="store_true", help="compare bk_load with 16 cells at tt and ff")
    parser.add_argument("--out", type=Path, default=kit.ROOT / "build" / "sizing")
    args = parser.parse_args(argv)

    corners = kit.corners()
    if args.load:
        if not (kit.ROOT / "spice" / "bk_cell.spice").exists():
            print("FAIL no spice/bk_cell.spice to compare bk_load with")
            return 1
        for name in ("tt_1v80_27c", "ff_1v95_70c"):
            figures = kit.run(load_deck(), corners[name])
            print(f"{name:12s} 16 cells {figures['cells'] * 1e9:8.3f} nA  bk_load ratio {load_ratio(figures):.2f}")
        return 0

    deck, names = device_deck(cell_width=args.cell_width, cell_length=args.cell_length)
    devices, headers, ripples = [], [], {}
    for name, corner in corners.items():
        figures = kit.run(deck, corner)
        devices += device_rows(figures, names, name)

        leak = -figures["cell_leak"]
        array_load = array_current(leak)
        periphery_load = read_current(corner["vdd"])
        vddd = corner["params"]["vddd"]
        figures = kit.run(header_deck(array_load, periphery_load, vddd), corner)
        headers.append(header_row(figures, name, array_load, periphery_load))

        if name in ("ss_1v40_0c", "ff_1v95_70c"):
            ripple = kit.run(ripple_deck(periphery_load, vddd), corner)
            ripples[name] = (ripple["mean_drop"] * 1e3, ripple["worst_drop"] * 1e3)

        if name == "ff_1v95_70c":
            review = kit.run(header_deck(REVIEW_ARRAY_CURRENT, periphery_load, vddd), corner)
            review_drop = review["array_drop"] * 1e3

    write_csv(args.out / "header_devices.csv", devices)
    write_csv(args.out / "header_corners.csv", headers)

    print(f"cell NMOS {args.cell_width}/{args.cell_length} um")
    for row in headers:
        print(f"{row['corner']:12s} sleep {row['sleep_na']:9.3g} nA  array {row['array_ua']:9.3g} uA "
              f"drop {row['array_drop_mv']:9.3g} mV  periphery {row['periphery_ua']:5.1f} uA "
              f"drop {row['periphery_drop_mv']:6.2f} mV")
    for name, (mean, low) in ripples.items():
        print(f"{name:12s} periphery in 2 ns bursts at 50 MHz: mean drop {mean:.2f} mV, deepest {low:.1f} mV")
    print(f"array leg at {REVIEW_ARRAY_CURRENT * 1e6:.0f} uA, ff_1v95_70c: drop {review_drop:.2f} mV")

    failures = []
    sleep = worst(headers, "sleep_na")
    if sleep["sleep_na"] > 11:
        failures.append(f"legs and driver leak {sleep['sleep_na']:.2f} nA at {sleep['corner']}")
    periphery = worst(headers, "periphery_drop_mv")
    if periphery["periphery_drop_mv"] > DROP_LIMIT * 1e3:
        failures.append(f"periphery leg drops {periphery['periphery_drop_mv']:.1f} mV at {periphery['corner']}")
    for name, (mean, _) in ripples.items():
        if mean > DROP_LIMIT * 1e3:
            failures.append(f"periphery leg drops {mean:.1f} mV on average in bursts at {name}")
    if review_drop > DROP_LIMIT * 1e3:
        failures.append(f"array leg drops {review_drop:.1f} mV at {REVIEW_ARRAY_CURRENT * 1e6:.0f} uA")
    for failure in failures:
        print("FAIL", failure)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
