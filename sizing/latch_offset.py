#!/usr/bin/env python3
"""Count wrong sense-latch decisions over mismatch seeds, a design study outside sign-off.

Sixteen copies of one sense latch share REF and an SAE driven as in bk_timing (an inv_2 and 30 fF of wire).
Each run makes two decisions: the first with BL 150 mV on one side of REF, the second with BL a given margin
on the other side, which is the read that the latch's memory of its last decision works against. BL (25 fF)
and REF (100 fF) are set from sources through ideal switches that open just before SAE rises, so that they
float during the decision as they do behind the precharge; this is a study deck, not a bench of the macro. The
kit's mismatch is on (its continuous models with MC_MM_SWITCH=1), one seed a run, unless --nominal is given.
The study prints, for each corner, margin and direction, how many of the decisions went wrong.

    python3 -m sizing.latch_offset [--sense spice/bk_sense.spice] [--corners fs_1v40_70c ss_1v40_0c]
"""

import argparse
import os
import re
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sizing import kit

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
COMBINED = PDK / "libs.tech/combined"
CELLS = PDK / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LATCHES = 16
REF_LEVEL_BELOW_VDD = 0.12      # REF at SAE in the macro bench sits about this far below VDDP
FIRST_STEP = 0.15               # BL against REF in the decision before the one counted


def header(corner, seed, mismatch=True):
    process = corner["process"]
    return "\n".join([
        f".param MC_MM_SWITCH={int(mismatch)}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
        ".param process_mc_factor=1", ".param mismatch_factor=1",
        f".include {COMBINED}/continuous/parameters_fet_{process}.spice",
        f".include {COMBINED}/continuous/parameters_res_nom.spice",
        f".include {COMBINED}/continuous/parameters_cap_nom.spice",
        f".include {COMBINED}/continuous/models_global.spice",
        f".include {COMBINED}/continuous/models_fet.spice",
        f".include {COMBINED}/corners/{process}.spice",
        f".include {COMBINED}/corners/{process}/specialized_cells.spice",
        f".include {COMBINED}/rescap/res_typical__cap_typical.spice",
        f".option seed={seed} gmin=1e-15",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        f".include {CELLS}",
    ])


def deck(sense, corner, seed, margin, direction, mismatch=True):
    """direction +1: BL was below REF and now stands margin above it (a 0 read after a 1); -1 the reverse."""
    vdd = corner["vdd"]
    ref = vdd - REF_LEVEL_BELOW_VDD
    before = ref - direction * FIRST_STEP
    after = ref + direction * margin
    lines = [header(corner, seed, mismatch), sense,
             "VDDP vddp 0 {vdd}",
             # done_b falls at 1 ns and 7 ns; SAE follows through the kit inverter
             f"Vdone done_b 0 PWL(0 {vdd} 1n {vdd} 1.1n 0 4n 0 4.1n {vdd} 7n {vdd} 7.1n 0)",
             "Xsae done_b 0 0 vddp vddp sae sky130_fd_sc_hd__inv_2",
             "Cwire sae 0 30f",
             # BL and REF float from just before SAE rises, as they do once the precharge is off
             "Vfloat hold 0 PWL(0 1 6.8n 1 6.9n 0)", ".model float sw vt=0.5 ron=100 roff=1e15",
             f"Vref refs 0 {ref}", "Sref refs ref hold 0 float", "Cref ref 0 100f"]
    for k in range(LATCHES):
        lines += [f"Vbl{k} bls{k} 0 PWL(0 {before} 5n {before} 5.2n {after})",
                  f"Sbl{k} bls{k} bl{k} hold 0 float", f"Cbl{k} bl{k} 0 25f",
                  f"Xs{k} vddp 0 bl{k} ref sae q{k} bk_sense"]
    lines += [".option method=gear", ".tran 10p 10n",
              *[f".meas tran q{k} find v(q{k}) at=10n" for k in range(LATCHES)],
              ".control", "set num_threads=1", "run", ".endc"]
    return "\n".join(lines)


def run_one(args):
    sense, corner, seed, margin, direction, mismatch = args
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "run.sp"
        path.write_text(f"* latch study\n{deck(sense, corner, seed, margin, direction, mismatch)}\n.end\n")
        (Path(folder) / ".spiceinit").write_text("set ngbehavior=hsa\n")
        result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder,
                                timeout=600)
    log = result.stdout + result.stderr
    figures = kit.parse(log)
    values = [figures.get(f"q{k}") for k in range(LATCHES)]
    if result.returncode != 0 or None in values or re.search(kit.FAILED, log, re.M | re.I):
        raise RuntimeError(f"latch run failed: {corner['name']} seed {seed}\n{result.stdout[-1500:]}")
    wanted_one = direction < 0
    return sum((value > corner["vdd"] / 2) != wanted_one for value in values)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--sense", default=str(kit.ROOT / "spice/bk_sense.spice"))
    parser.add_argument("--corners", nargs="+", default=["fs_1v40_70c", "ss_1v40_0c"])
    parser.add_argument("--margins", nargs="+", type=float, default=[0.04, 0.08, 0.12])
    parser.add_argument("--seeds", type=int, default=10)
    parser.add_argument("-j", type=int, default=4)
    parser.add_argument("--nominal", action="store_true", help="no mismatch, one run for each margin")
    options = parser.parse_args()
    sense = re.sub(r"^\.end\s*$", "", Path(options.sense).read_text(), flags=re.M)
    table = kit.corners()
    if options.nominal:
        options.seeds = 1
    jobs = [(sense, table[name], seed, margin, direction, not options.nominal)
            for name in options.corners for margin in options.margins for direction in (1, -1)
            for seed in range(1, options.seeds + 1)]
    with ThreadPoolExecutor(options.j) as pool:
        wrong = list(pool.map(run_one, jobs))
    totals = {}
    for (sense_text, corner, seed, margin, direction, mismatch), count in zip(jobs, wrong):
        key = (corner["name"], margin, "0 after 1" if direction > 0 else "1 after 0")
        totals[key] = totals.get(key, 0) + count
    decisions = LATCHES * options.seeds
    for (name, margin, case), count in totals.items():
        print(f"{name} margin {margin * 1000:.0f} mV {case}: {count} of {decisions} wrong")


if __name__ == "__main__":
    main()
