#!/usr/bin/env python3
"""Plot the chain's offset spread and its bit statistics by corner into doc/offsets.png."""

import argparse
import sys
import tomllib

import numpy as np

import common

TYPICAL = "tt_1v80_27c"


def read_run(folder):
    runs = common.bench_runs(folder, "chain")
    rows = common.values(folder)
    statistics = {}
    for corner in common.CORNERS:
        flipped, flipped_count = common.row_value(rows, "flipped_bits", corner)
        ones, ones_count = common.row_value(rows, "fraction_of_ones", corner)
        statistics[corner] = (flipped, ones, flipped_count)

    common.one_run(runs, "chain", TYPICAL, 1)
    samples = runs[TYPICAL]
    offsets = np.array([common.figure(samples[number] / "run.log", "offset_mv") for number in sorted(samples)])
    expected = statistics[TYPICAL][2]
    if len(offsets) != expected:
        raise common.PlotError(f"{len(offsets)} chain logs at {TYPICAL}, but values.csv counts {expected} samples")
    return runs, offsets, statistics


def limits():
    with open(common.ROOT / "signoff" / "bobkey.limits.toml", "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    return rows["flipped_bits"]["max"], (rows["fraction_of_ones"]["min"], rows["fraction_of_ones"]["max"])


def draw(offsets, statistics):
    flipped_limit, ones_limits = limits()
    figure, (spread, corners) = common.new_figure(2, gridspec_kw={"width_ratios": [1, 1.3]})

    sigma = np.std(offsets, ddof=1)
    spread.hist(offsets, bins=24, color="#5c8ab8", edgecolor="white")
    spread.axvline(0, color="black", linewidth=0.8)
    spread.set_xlabel(f"Input-referred offset at {TYPICAL} (mV)")
    spread.set_ylabel("Samples")
    spread.text(0.03, 0.97, f"{len(offsets)} samples\nmean {np.mean(offsets):.2f} mV\nsigma {sigma:.2f} mV",
                transform=spread.transAxes, va="top", fontsize=8)

    positions = np.arange(len(common.CORNERS))
    flipped = [statistics[corner][0] for corner in common.CORNERS]
    ones = [statistics[corner][1] for corner in common.CORNERS]
    width = 0.38
    corners.bar(positions - width / 2, flipped, width, color="#d9822b", label="Flipped bits")
    corners.bar(positions + width / 2, ones, width, color="#5c8ab8", label="Ones")
    for position, value in zip(positions, flipped):
        corners.text(position - width / 2, value + 1, f"{value:.1f}", ha="center", fontsize=7)
    for position, value in zip(positions, ones):
        corners.text(position + width / 2, value + 1, f"{value:.1f}", ha="center", fontsize=7)
    corners.axhline(flipped_limit, color="#d9822b", linestyle="--", linewidth=0.8)
    for limit in ones_limits:
        corners.axhline(limit, color="#5c8ab8", linestyle="--", linewidth=0.8)
    corners.set_xticks(positions, common.CORNERS, rotation=20, fontsize=8)
    corners.set_ylim(0, 75)
    corners.set_ylabel("Share of bits (%)")
    corners.legend(loc="upper right", fontsize=8, frameon=False, ncol=2)

    figure.tight_layout()
    return figure


def plot(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="signoff output folder of a chain run")
    parser.add_argument("--png", default=str(common.ROOT / "doc" / "offsets.png"))
    parser.add_argument("--commit", help="commit the run was made on, when its tree had uncommitted changes")
    arguments = parser.parse_args(argv)

    folder = common.run_folder(arguments.run)
    runs, offsets, statistics = read_run(folder)
    figure = draw(offsets, statistics)
    flipped_limit, ones_limits = limits()
    caption = [f"Left, the cell chain's input-referred offset (offset_mv of the chain bench) at {TYPICAL} over "
               f"{len(offsets)} mismatch samples. A positive offset reads as 1. Right, the bits flipped against "
               "1.8 V and 27 C on the same process (flipped_bits) and the fraction of ones (fraction_of_ones) at "
               f"each corner over the same samples, with their limits dashed (at most {flipped_limit:g}% flipped, "
               f"{ones_limits[0]:g} to {ones_limits[1]:g}% ones).",
               *common.describe(folder, "chain", runs, arguments.commit)]
    common.save(figure, arguments.png, "doc/plots/offsets.py", caption)


if __name__ == "__main__":
    sys.exit(common.main(plot))
