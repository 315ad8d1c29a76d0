#!/usr/bin/env python3
"""Print each part's share of the chain noise from the integrated noise plots of the noise bench."""

import os
import re
import sys
from pathlib import Path

PLOTS = ("1hz", "1khz")
DEVICE = re.compile(r"v\(onoise_total\.m\.xcell\.(x[a-z0-9_]+)\.m[a-z0-9_]+(?:\.([a-z0-9]+))?\)")
TOTAL = "v(onoise_total)"

# Devices by the node that their channel noise lands on first
FIRST_NODE = ("xp0", "xn0")
STAGE_OUTPUT = ("xp1", "xn1")


def read_raw(path):
    """Names and values of a one-point ASCII raw file."""
    lines = Path(path).read_text().splitlines()
    try:
        start = lines.index("Variables:") + 1
        end = next(index for index in range(start, len(lines)) if lines[index].startswith("Values:"))
    except (ValueError, StopIteration):
        raise ValueError(f"{path}: not an ASCII raw file")
    names = []
    for line in lines[start:end]:
        fields = line.split()
        if len(fields) != 3:
            raise ValueError(f"{path}: unreadable variable line {line!r}")
        names.append(fields[1])
    values = []
    for line in lines[end + 1:]:
        if line.strip():
            values.append(float(line.split()[-1]))
    if len(values) != len(names):
        raise ValueError(f"{path}: {len(values)} values under {len(names)} names")
    return dict(zip(names, values))


def group(device):
    for prefix in FIRST_NODE:
        if device == prefix or device.startswith(prefix) and device[len(prefix):].isalpha():
            return "first"
    for prefix in STAGE_OUTPUT:
        if device == prefix or device.startswith(prefix) and device[len(prefix):].isalpha():
            return "stage"
    return "other"


def shares(vectors):
    """Power fractions of the first node, the first stage output, flicker and the rest."""
    if TOTAL not in vectors:
        raise ValueError("no total output noise")
    total = vectors[TOTAL] ** 2
    if not total > 0:
        raise ValueError("total output noise is not positive")
    parts = {"first": 0.0, "stage": 0.0, "flicker": 0.0, "other": 0.0}
    devices = {}
    for name, value in vectors.items():
        match = DEVICE.fullmatch(name)
        if not match:
            continue
        device, source = match.groups()
        if source is None:
            devices[device] = value ** 2
        elif source == "1overf":
            parts["flicker"] += value ** 2
            devices[device] = devices.get(device, 0.0)
    if not devices:
        raise ValueError("no per-device noise; the noise analysis needs a summary interval")
    for name, value in vectors.items():
        match = DEVICE.fullmatch(name)
        if match and match.group(2) is None:
            device = match.group(1)
            flicker = vectors.get(name[:-1] + ".1overf)", 0.0) ** 2
            parts[group(device)] += value ** 2 - flicker
    for name, value in vectors.items():
        if name.startswith("v(onoise_total_") and name.count("_") == 2:
            parts["other"] += value ** 2
    accounted = sum(parts.values())
    if abs(accounted - total) > 0.02 * total:
        raise ValueError(f"the parts add up to {accounted / total:.3f} of the total")
    return {key: value / total for key, value in parts.items()}


def main(folder):
    for plot in PLOTS:
        result = shares(read_raw(Path(folder) / f"noise_{plot}"))
        for key in ("first", "stage", "flicker"):
            print(f"share_{key}_{plot} = {result[key]:.4f}")
        largest = max(("first", "stage", "flicker"), key=lambda key: result[key])
        print(f"share_largest_{plot} = {result[largest]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
