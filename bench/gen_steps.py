#!/usr/bin/env python3
"""Write bench/wake_steps.spice, the breakpoint train that limits the time step in the wake bench's reads."""

import argparse
from pathlib import Path

HERE = Path(__file__).resolve().parent

# every read starts tgap after the last, and the train runs from just before its first CLK edge until the flops
# have taken the row on the second and the readout has sampled them
BEFORE_NS = 1
AFTER_NS = 27
SPACING_NS = 1.0

# a pulse has four corners a period: its start, the end of its rise, the start and the end of its fall
CORNERS = 4


def sources(spacing_ns, before_ns, after_ns):
    """Pulse sources in series, each repeating every tgap, whose corners fall every spacing_ns over the window."""
    corners = round((before_ns + after_ns) / spacing_ns) + 1
    count = -(-corners // CORNERS)
    lines = []
    for index in range(count):
        start = index * CORNERS * spacing_ns - before_ns
        delay = f"{{tgap {'+' if start >= 0 else '-'} {abs(start):g}n}}"
        upper = "step" if index == count - 1 else f"step{index + 1}"
        lower = f"step{index}" if index else "0"
        width = f"{spacing_ns:g}n"
        lines.append(f"Vstep{index} {upper} {lower} PULSE(0 1 {delay} {width} {width} {width} {{tgap}})")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spacing", type=float, default=SPACING_NS, help="breakpoint spacing in ns")
    parser.add_argument("--output", type=Path, default=HERE / "wake_steps.spice")
    arguments = parser.parse_args()
    spacing = arguments.spacing
    lines = ["* wake_steps: breakpoint train around every read of the wake bench (written by bench/gen_steps.py)",
             f"* ngspice has no maximum step for part of a run, so pulse corners every {spacing:g} ns from "
             f"{BEFORE_NS} ns before",
             f"* each read to {AFTER_NS} ns after it keep the step short there, and the still clock between reads",
             "* keeps it long. Each pulse gives four corners and repeats every read gap."]
    lines += sources(spacing, BEFORE_NS, AFTER_NS)
    lines.append("Rstep step 0 1meg")
    arguments.output.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
