#!/usr/bin/env python3
"""Plot the wake-up of row 15's cell outputs from one wake bench run into doc/wake.png."""

import argparse
import re
import sys

import numpy as np

import common

sys.path.insert(0, str(common.ROOT / "bench"))
import readout  # noqa: E402

CORNER = "ss_1v40_0c"
VDDD = re.compile(r"^\.param vddd=(\S+)\s*$", re.M)


def read_run(folder, corner, sample):
    runs = common.bench_runs(folder, "wake")
    run = common.one_run(runs, "wake", corner, sample)
    deck = run / "run.sp"
    if not deck.is_file():
        raise common.PlotError(f"{deck} is missing")
    match = VDDD.search(deck.read_text())
    if not match:
        raise common.PlotError(f"{deck} sets no vddd")
    supply = float(match.group(1))
    wake_ms = common.figure(run / "post.log", "wake_ms")
    found = "wake: no read in the" not in (run / "post.log").read_text(errors="replace")
    try:
        tran = readout.load_wrdata(run / "tran.txt")
        bits = readout.cell_bits(readout.load_op(run / "dc.raw"))
        enabled = readout.enable_time(tran, supply)
        reads = readout.wake_reads(tran, supply)
        traces = {}
        for column in range(readout.gen_array.COLUMNS):
            name = f"v(xarray.xcell_{readout.gen_array.WAKE_ROW}_{column}.n4)"
            if name not in tran:
                raise readout.BenchError(f"the transient has no {name}")
            traces[column] = (tran[name], bits[(readout.gen_array.WAKE_ROW, column)])
    except (readout.BenchError, KeyError) as error:
        raise common.PlotError(f"{run}: {error}") from None
    return runs, run, tran, enabled, reads, traces, wake_ms if found else None


def draw(tran, enabled, reads, traces, wake_ms):
    figure, axes = common.new_figure()
    time_ms = (tran["time"] - enabled) * 1e3
    colours = {1: "#c0392b", 0: "#2c6fb0"}
    for column, (trace, bit) in traces.items():
        axes.plot(time_ms, trace, color=colours[bit], linewidth=0.8, alpha=0.8)
    axes.plot(time_ms, tran["v(vdda)"] / 2, color="grey", linestyle="--", linewidth=0.8, label="VDDA / 2")
    axes.plot([], [], color=colours[1], label="cells resolving to 1")
    axes.plot([], [], color=colours[0], label="cells resolving to 0")

    starts = [(start - enabled) * 1e3 for start, _ in reads]
    axes.vlines(starts, 0.96, 1.0, transform=axes.get_xaxis_transform(), color="black", linewidth=0.8,
                label="reads of row 15")
    if wake_ms is not None:
        axes.axvline(wake_ms, color="black", linewidth=1.2, linestyle=":",
                     label=f"first correct row, {wake_ms:.1f} ms")
    axes.set_xlim(time_ms[0], time_ms[-1] * 1.02)
    axes.set_xlabel("Time from EN rising (ms)")
    axes.set_ylabel("Cell output n4 (V)")
    axes.legend(loc="upper left", bbox_to_anchor=(0.3, 0.88), fontsize=8, frameon=False)
    figure.tight_layout()
    return figure


def plot(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="signoff output folder of a wake run")
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--sample", type=int, default=1)
    parser.add_argument("--png", default=str(common.ROOT / "doc" / "wake.png"))
    parser.add_argument("--commit", help="commit the run was made on, when its tree had uncommitted changes")
    arguments = parser.parse_args(argv)

    folder = common.run_folder(arguments.run)
    runs, run, tran, enabled, reads, traces, wake_ms = read_run(folder, arguments.corner, arguments.sample)
    figure = draw(tran, enabled, reads, traces, wake_ms)
    ones = sum(bit for _, bit in traces.values())
    spacing = (f", one every {np.median(np.diff([start for start, _ in reads])) * 1e3:.2g} ms"
               if len(reads) > 1 else "")
    found = (f"the first read that returned the row's DC-resolved bits came {wake_ms:.2f} ms after EN (wake_ms)"
             if wake_ms is not None else "no read in the window returned the row's DC-resolved bits")
    caption = [f"Wake-up of the 16 cell outputs of row 15 (xarray.xcell_15_*.n4) at {arguments.corner}, "
               f"mismatch sample {arguments.sample}, from EN rising after a long sleep. Red traces belong to the "
               f"{ones} cells whose DC operating point resolves to 1, blue to the others. Ticks on top mark the "
               f"reads of row 15{spacing}, and {found}. The bench stops at that read. "
               f"From {run.relative_to(folder)}/tran.txt of the run below.",
               *common.describe(folder, "wake", runs, arguments.commit)]
    common.save(figure, arguments.png, "doc/plots/wake.py", caption)


if __name__ == "__main__":
    sys.exit(common.main(plot))
