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


def device_deck(widths=FINGER_WIDTHS, lengths=LENGTHS):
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
    lines += ["Vcell sc 0 {vdd}", f"Xcell sc 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 {diffusion(1.0)}"]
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


def array_current(leak_per_um, cell_width_um, cells=CELLS, pairs=PAIRS_PER_CELL):
    """Static current of the whole array from the lvt leak of every pair."""
    if leak_per_um < 0 or cell_width_um <= 0:
        raise ValueError("cell leak and width must be positive")
    return cells * pairs * leak_per_um * cell_width_um


def header_deck(array_load, periphery_load):
    """Header sleeping with both rails at ground, then awake with each leg loaded."""
    return "\n".join([
        f".include {kit.ROOT / 'spice' / 'bk_header.spice'}",
        "Vsupply vdd 0 {vdd}",
        "Ven en 0 0",
        "Xsleep vdd en 0 0 0 bk_header",
        "Vsupply_on vddon 0 {vdd}",
        "Xawake vddon vddon vdda vddp 0 bk_header",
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
    parser.add_argument("--cell-width", type=float, default=1.0, help="the cell's NMOS width in um")
    parser.add_argument("--out", type=Path, default=kit.ROOT / "build" / "sizing")
    args = parser.parse_args(argv)

    corners = kit.corners()
    deck, names = device_deck()
    devices, headers = [], []
    for name, corner in corners.items():
        figures = kit.run(deck, corner)
        devices += device_rows(figures, names, name)

        leak = -figures["cell_leak"]
        array_load = array_current(leak, args.cell_width)
        periphery_load = read_current(corner["vdd"])
        figures = kit.run(header_deck(array_load, periphery_load), corner)
        headers.append(header_row(figures, name, array_load, periphery_load))

        if name == "ff_1v95_70c":
            review = kit.run(header_deck(REVIEW_ARRAY_CURRENT, periphery_load), corner)
            review_drop = review["array_drop"] * 1e3

    write_csv(args.out / "header_devices.csv", devices)
    write_csv(args.out / "header_corners.csv", headers)

    print(f"cell NMOS width {args.cell_width} um")
    for row in headers:
        print(f"{row['corner']:12s} sleep {row['sleep_na']:8.3f} nA  array {row['array_ua']:8.3f} uA "
              f"drop {row['array_drop_mv']:7.3f} mV  periphery {row['periphery_ua']:5.1f} uA "
              f"drop {row['periphery_drop_mv']:6.2f} mV")
    print(f"array leg at {REVIEW_ARRAY_CURRENT * 1e6:.0f} uA, ff_1v95_70c: drop {review_drop:.2f} mV")

    failures = []
    sleep = worst(headers, "sleep_na")
    if sleep["sleep_na"] > 11:
        failures.append(f"legs and driver leak {sleep['sleep_na']:.2f} nA at {sleep['corner']}")
    periphery = worst(headers, "periphery_drop_mv")
    if periphery["periphery_drop_mv"] > DROP_LIMIT * 1e3:
        failures.append(f"periphery leg drops {periphery['periphery_drop_mv']:.1f} mV at {periphery['corner']}")
    if review_drop > DROP_LIMIT * 1e3:
        failures.append(f"array leg drops {review_drop:.1f} mV at {REVIEW_ARRAY_CURRENT * 1e6:.0f} uA")
    for failure in failures:
        print("FAIL", failure)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
