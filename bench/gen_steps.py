#!/usr/bin/env python3
"""Write bench/wake_steps.spice, the breakpoint train that limits the time step in the wake bench's reads."""

from pathlib import Path

HERE = Path(__file__).resolve().parent

# every read starts tgap after the last; RE rises half a cycle before it and the capture edge comes one cycle after
BEFORE_NS = 12
AFTER_NS = 45
SPACING_NS = 0.2


def train():
    """PWL points of one read period, repeated: a breakpoint every SPACING_NS around each read, none between."""
    points = []
    level = 0
    steps_after = round(AFTER_NS / SPACING_NS)
    steps_before = round(BEFORE_NS / SPACING_NS)
    for k in range(steps_after + 1):
        points.append((f"{k * SPACING_NS:.1f}n", level))
        level ^= 1
    for k in range(steps_before, -1, -1):
        points.append((f"{{tgap - {k * SPACING_NS:.1f}n}}", level))
        level ^= 1
    points[-1] = (points[-1][0], 0)
    return points


def main():
    points = train()
    lines = ["* wake_steps: breakpoint train around every read of the wake bench (written by bench/gen_steps.py)",
             "* ngspice has no maximum step for part of a run, so a breakpoint every 0.2 ns from 12 ns before each",
             "* read to 45 ns after it keeps the step short there, and the still clock between reads keeps it long.",
             "Vstep step 0 PWL("]
    for time, level in points:
        lines.append(f"+ {time} {level}")
    lines.append("+ r=0)")
    lines.append("Rstep step 0 1meg")
    (HERE / "wake_steps.spice").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
