#!/usr/bin/env python3
"""Coupling from every wordline and bitline to every cell's first nodes, read from an extracted netlist."""

import os
import re
import sys
from collections import defaultdict
from pathlib import Path

LINE = re.compile(r"^(wl|bl)\d+$", re.IGNORECASE)
FIRST_NODE = re.compile(r"^xcell_(\d+)_(\d+)_(n0|n1)$", re.IGNORECASE)
RAILS = {"vss", "vdda", "vnw", "0", "gnd"}
SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnum]?)f?$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def value_of(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"capacitor value {text!r} is not a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2).lower(), 1.0)


def net_of(name):
    """A net's own name; resistance extraction splits a net into NAME__1, NAME__2 and so on."""
    return name.split("__")[0].lower()


def read(path):
    """Netlist lines with continuations joined, and the nets that devices touch."""
    text = Path(path).read_text()
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def couplings(path, cells):
    """Coupling in farads of every (line, first node) pair of the given (row, column) cells."""
    lines = read(path)
    pairs = defaultdict(float)
    device_nets = set()
    coupled = set()
    lines_present = set()
    capacitors = 0
    for line in lines:
        words = line.split()
        kind = words[0][0].upper()
        if kind == "C":
            if len(words) < 4:
                raise NetlistError(f"capacitor line too short: {line!r}")
            a, b = net_of(words[1]), net_of(words[2])
            value = value_of(words[3])
            capacitors += 1
            lines_present.update(net for net in (a, b) if LINE.match(net))
            for line_net, node in ((a, b), (b, a)):
                if LINE.match(line_net) and node not in RAILS:
                    coupled.add(line_net)
                if LINE.match(line_net) and FIRST_NODE.match(node):
                    pairs[(line_net, node)] += value
        elif kind in "XM":
            device_nets.update(net_of(word) for word in words[1:] if "=" not in word)
    lines_present.update(net for net in device_nets if LINE.match(net))
    if capacitors == 0:
        raise NetlistError(f"{path}: no capacitors, so the netlist holds no extracted parasitics")
    expected = {f"xcell_{row}_{column}_{node}" for row, column in cells for node in ("n0", "n1")}
    missing = sorted(expected - device_nets)
    if missing:
        raise NetlistError(f"{path}: first nodes missing from the devices: {' '.join(missing[:4])}")
    # Lines that couple to no signal at all mean an extraction without coupling capacitors, which would
    # read as a perfect zero.
    uncoupled = sorted(lines_present - coupled)
    if not lines_present or uncoupled:
        raise NetlistError(f"{path}: no coupling extracted for {' '.join(uncoupled) or 'any wordline or bitline'}")
    return dict(pairs)


def worst(pairs):
    """The largest coupling and its pair, or zero with no pair when nothing couples."""
    if not pairs:
        return 0.0, None
    pair = max(pairs, key=pairs.get)
    return pairs[pair], pair


def main(argv):
    path = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_NETLIST", "")
    rows = int(os.environ.get("TILE_ROWS", "4"))
    columns = int(os.environ.get("TILE_COLUMNS", "4"))
    if not path:
        print("coupling: no netlist given", file=sys.stderr)
        return 1
    try:
        pairs = couplings(path, [(row, column) for row in range(rows) for column in range(columns)])
    except (OSError, NetlistError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    for node in ("n0", "n1"):
        value, pair = worst({key: c for key, c in pairs.items() if key[1].endswith(node)})
        print(f"coupling_{node}_max_af = {value / 1e-18:.3f}")
    value, pair = worst(pairs)
    if pair:
        print(f"coupling: worst pair {pair[0]} to {pair[1]}")
    print(f"coupling_max_af = {value / 1e-18:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
