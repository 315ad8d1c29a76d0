#!/usr/bin/env python3
"""Plot one read's bitlines, REF, SAE and wordline from a read bench run into doc/read.png."""

import argparse
import os
import re
import subprocess
import sys

import numpy as np

import common

sys.path.insert(0, str(common.ROOT))
from sizing.kit import FAILED  # noqa: E402

CORNER = "ss_1v40_0c"
WAVES = "waves"
WINDOW_NS = (-1.0, 20.0)
TIMEOUT_S = 3600
SAVED = re.compile(r"^\.save\s+(.+)$", re.M)
PROBES = {
    "zero": re.compile(r"^meas tran bl0_sae find (v\(\S+\)) at=", re.M),
    "one": re.compile(r"^meas tran bl1_sae find (v\(\S+\)) at=", re.M),
    "ref": re.compile(r"^meas tran ref_sae find (v\(\S+\)) at=", re.M),
    "wordline": re.compile(r"^meas tran twl when (v\([^)]+\))=", re.M),
    "sae": re.compile(r"^meas tran tsae when (v\([^)]+\))=\S+ rise=1 td=\$&(tclk\d+)", re.M),
}


def deck_probes(deck):
    if not deck.is_file():
        raise common.PlotError(f"{deck} is missing")
    text = deck.read_text()
    probes = {}
    for name, pattern in PROBES.items():
        match = pattern.search(text)
        if not match:
            raise common.PlotError(f"{deck} has no measurement that names the {name} line")
        probes[name] = match.groups()
    saved = SAVED.search(text)
    if not saved:
        raise common.PlotError(f"{deck} has no .save line")
    return text, probes, saved.group(1).split()


def rerun(run, folder):
    """Run a copy of the deck with the saved vectors written out, as signoff ran it, and check its figures.

    The read bench writes no waveforms, so we add a wrdata at the end of its control section. The copy must
    print exactly the figures of the original run, or it did not see the same circuit."""
    text, _, saved = deck_probes(run / "run.sp")
    head, found, tail = text.rpartition("\n.endc")
    if not found:
        raise common.PlotError(f"{run / 'run.sp'} has no .endc")
    writes = ["set wr_singlescale", "set wr_vecnames", f"wrdata {WAVES}.txt " + " ".join(saved)]
    (run / f"{WAVES}.sp").write_text(head + "\n" + "\n".join(writes) + found + tail)
    (run / f"{WAVES}.txt").unlink(missing_ok=True)

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder / "spice"), OMP_NUM_THREADS="1")
    try:
        with open(run / f"{WAVES}.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", f"{WAVES}.sp"], cwd=run, env=environment, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        (run / f"{WAVES}.txt").unlink(missing_ok=True)
        raise common.PlotError(f"ngspice ran over {TIMEOUT_S} s on {run / WAVES}.sp") from None
    output = (run / f"{WAVES}.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(FAILED, output, re.M | re.I):
        (run / f"{WAVES}.txt").unlink(missing_ok=True)
        raise common.PlotError(f"ngspice failed on {run / WAVES}.sp, see {run / WAVES}.log")
    if not same_figures(run):
        (run / f"{WAVES}.txt").unlink(missing_ok=True)
        raise common.PlotError(f"{run / WAVES}.log prints other figures than {run / 'run.log'}")


def same_figures(run):
    return figure_lines(run / "run.log") == figure_lines(run / f"{WAVES}.log")


def figure_lines(log):
    if not log.is_file():
        raise common.PlotError(f"{log} is missing; run again with --rerun to write it")
    return [line.split() for line in log.read_text(errors="replace").splitlines() if common.FIGURE.match(line)]


def load_waves(path):
    if not path.is_file():
        raise common.PlotError(f"{path} is missing; run again with --rerun to write it")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise common.PlotError(f"{path} holds no data")
    names = [name.lower() for name in lines[0]]
    short = [number for number, line in enumerate(lines[1:], start=2) if len(line) != len(names)]
    if short:
        raise common.PlotError(f"{path}: {len(names)} names but ragged rows (line {short[0]})")
    try:
        values = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise common.PlotError(f"{path}: unreadable number ({error})") from None
    if not np.all(np.isfinite(values)):
        raise common.PlotError(f"{path}: a value that is not finite")
    return {name: values[:, index] for index, name in enumerate(names)}


def read_run(folder, corner, sample, simulate):
    runs = common.bench_runs(folder, "read")
    run = common.one_run(runs, "read", corner, sample)
    if simulate:
        rerun(run, folder)
    _, probes, _ = deck_probes(run / "run.sp")
    waves = load_waves(run / f"{WAVES}.txt")
    if not same_figures(run):
        raise common.PlotError(f"{run / WAVES}.log prints other figures than {run / 'run.log'}")
    for name in [probe[0] for probe in probes.values()] + ["time"]:
        if name not in waves:
            raise common.PlotError(f"{run / WAVES}.txt has no {name}")
    found = common.figures(run / "run.log")
    clock = probes["sae"][1]
    for name in [clock, "tsae", "read_ns", "access_ns", "restore_ns", "bl0_margin_mv", "bl1_margin_mv"]:
        if name not in found:
            raise common.PlotError(f"{run / 'run.log'} prints no {name}")
    return runs, run, waves, probes, found[clock], found


def draw(waves, probes, clock, sense):
    figure, (lines, timing) = common.new_figure(1, 2, sharex=True, gridspec_kw={"height_ratios": [1.6, 1]})
    time_ns = (waves["time"] - clock) * 1e9
    shown = (time_ns >= WINDOW_NS[0]) & (time_ns <= WINDOW_NS[1])

    def trace(axes, probe, label, colour, style="-"):
        axes.plot(time_ns[shown], waves[probe][shown], style, color=colour, linewidth=1.1, label=label)

    trace(lines, probes["zero"][0], f"bitline read as 0 ({probes['zero'][0][2:-1].upper()})", "#2c6fb0")
    trace(lines, probes["one"][0], f"bitline read as 1 ({probes['one'][0][2:-1].upper()})", "#c0392b")
    trace(lines, probes["ref"][0], "REF", "black", "--")
    lines.set_ylabel("Voltage (V)")
    lines.legend(loc="lower right", fontsize=8, frameon=False)

    trace(timing, probes["wordline"][0], f"wordline ({probes['wordline'][0][2:-1].upper()})", "#6a8e23")
    trace(timing, probes["sae"][0], "SAE", "#8e44ad")
    for axes in (lines, timing):
        axes.axvline((sense - clock) * 1e9, color="grey", linestyle=":", linewidth=0.9)
    timing.set_xlim(*WINDOW_NS)
    timing.set_xlabel("Time from CLK rising (ns)")
    timing.set_ylabel("Voltage (V)")
    timing.legend(loc="upper right", fontsize=8, frameon=False)

    figure.tight_layout()
    return figure


def plot(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="signoff output folder of a read run")
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--sample", type=int, default=1)
    parser.add_argument("--rerun", action="store_true",
                        help=f"first run {WAVES}.sp, a copy of the deck that writes {WAVES}.txt, in the run's folder")
    parser.add_argument("--png", default=str(common.ROOT / "doc" / "read.png"))
    parser.add_argument("--commit", help="commit the run was made on, when its tree had uncommitted changes")
    arguments = parser.parse_args(argv)

    folder = common.run_folder(arguments.run)
    runs, run, waves, probes, clock, found = read_run(folder, arguments.corner, arguments.sample, arguments.rerun)
    figure = draw(waves, probes, clock, found["tsae"])
    where = run.relative_to(folder)
    caption = [f"The last of the read bench's five back-to-back reads at {arguments.corner}, mismatch sample "
               f"{arguments.sample}, from the rising CLK edge that starts it. When SAE rises (dotted), the bitline "
               f"read as 0 stands {found['bl0_margin_mv']:.0f} mV above REF and the bitline read as 1 stands "
               f"{found['bl1_margin_mv']:.0f} mV below it (bl0_margin_mv and bl1_margin_mv), and the row is "
               f"latched {found['access_ns']:.2f} ns after the edge (access_ns). With the previous read's restore "
               f"of {found['restore_ns']:.2f} ns this gives the read cycle of {found['read_ns']:.2f} ns (read_ns).",
               "The read bench writes no waveforms, so they come from a second run of the same deck. After the "
               f"command below, {where}/run.sp was copied to {where}/{WAVES}.sp with `set wr_singlescale`, "
               f"`set wr_vecnames` and a `wrdata {WAVES}.txt` of the deck's saved vectors added before its "
               f"`.endc`. The copy was run with `ngspice -b {WAVES}.sp` in that folder, with "
               f"SPICE_USERINIT_DIR={folder}/spice and OMP_NUM_THREADS=1 as signoff sets them "
               "(doc/plots/read.py --rerun), and printed exactly the figures of the first run.",
               *common.describe(folder, "read", runs, arguments.commit)]
    common.save(figure, arguments.png, "doc/plots/read.py", caption)


if __name__ == "__main__":
    sys.exit(common.main(plot))
