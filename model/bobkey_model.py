#!/usr/bin/env python3
"""Model of one cell's bit and read noise from its switching voltages, stage gains and .noise."""

import math
import os
import random
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sizing.kit import FAILED, parse  # noqa: E402

READS = 1000
SWEEP_SPAN = 0.15
SWEEP_STEP = 1e-3
DELTA = 2e-3
NOISE_BAND = (1.0, 10e6)
SERVO_LOOP = 100
NODES = 5
SWEEPS = ("all", "odd_up", "odd_down", "even_up", "even_down")
SOLVER = re.compile(r"^Using (\S+).* as Direct Linear Solver", re.M)
KLU_OPTION = re.compile(r"^\s*\.options?\b.*\bklu\b", re.M | re.I)

# Every chain node has its own holding source behind a resistor that is 1 ohm while the pairs are
# measured and 1e25 ohm otherwise, so one circuit (one mismatch draw) serves the free chain, the
# held sweeps and the noise. The servo brings the free chain to balance for the noise: it feeds n0
# from n1 - n2 through a 1e12 s time constant, so it sets the operating point and is gone at 1 Hz.
DECK = """model: one cell at {corner}, sample {seed}
.include {header}
.include {netlist}

* supplies, wordline low
Vdda vdda 0 {{vdd}}
Vnw vnw 0 {{vdd}}
Vbl bl 0 {{vdd}}
Xcell vdda vnw 0 0 bl bk_cell

* node holds
Vsweep sweep 0 0
Vodd odd 0 0
Veven even 0 0
{holds}
* balance servo and noise input
Vservo_gain servo_gain 0 0
Eerror error 0 xcell.n1 xcell.n2 1
Rservo error servo 1
Cservo servo 0 1e12
Bservo 0 xcell.n0 I = v(servo_gain) * v(servo)
Iprobe 0 xcell.n0 dc 0 ac 1

.control
set num_threads=1
set filetype=ascii

* free chain
op
write free.raw v(vdda) v(xcell.n0) v(xcell.n4)
let supply = v(vdda)
let free_n0 = v(xcell.n0)
let pair = abs(@m.xcell.xp0.msky130_fd_pr__pfet_01v8[id])
echo "pair = $&pair"
let low = free_n0 - {span}
let high = free_n0 + {span}
if low lt 0
  let low = 0
end
if high gt supply
  let high = supply
end
set low = "$&low"
set high = "$&high"
* servo transconductance 100 times the generator's gm, its current over about 40 mV
let servo = {servo_loop} * pair / 0.04
set servo = "$&servo"

* every node held
{close}
dc Vsweep $low $high {step}
write sweep_all.raw {currents}
alter Vodd dc = {delta}
dc Vsweep $low $high {step}
write sweep_odd_up.raw {currents}
alter Vodd dc = -{delta}
dc Vsweep $low $high {step}
write sweep_odd_down.raw {currents}
alter Vodd dc = 0
alter Veven dc = {delta}
dc Vsweep $low $high {step}
write sweep_even_up.raw {currents}
alter Veven dc = -{delta}
dc Vsweep $low $high {step}
write sweep_even_down.raw {currents}
alter Veven dc = 0

* free chain at balance
{open}
alter Vservo_gain dc = $servo
op
write balance.raw v(xcell.n0) v(xcell.n1) v(xcell.n2)
ac lin 1 0.1 0.1
let first_gain_ac = mag(v(xcell.n1)) / mag(v(xcell.n0))
echo "first_gain_ac = $&first_gain_ac"
noise v(xcell.n1) Iprobe dec 20 {band_low} {band_high}
write noise_total.raw onoise_total
setplot previous
write noise_spectrum.raw onoise_spectrum
.endc
.end
"""


def holds():
    lines = []
    for node in range(NODES):
        parity = "even" if node % 2 == 0 else "odd"
        lines += [f"Bhold{node} hold{node} 0 V = v(sweep) + v({parity})",
                  f"Vtap{node} hold{node} tap{node} 0",
                  f"Rtap{node} tap{node} xcell.n{node} 1e25"]
    return "\n".join(lines) + "\n"


def deck(corner, seed, header, netlist):
    return DECK.format(
        corner=corner, seed=seed, header=header, netlist=netlist, holds=holds(),
        span=SWEEP_SPAN, step=SWEEP_STEP, delta=DELTA, servo_loop=SERVO_LOOP,
        band_low=NOISE_BAND[0], band_high=NOISE_BAND[1],
        currents=" ".join(f"i(vtap{node})" for node in range(NODES)),
        close="\n".join(f"alter Rtap{node} = 1" for node in range(NODES)),
        open="\n".join(f"alter Rtap{node} = 1e25" for node in range(NODES)))


# simulator output

def read_raw(path):
    """Vectors of an ASCII raw file with real values, by name."""
    lines = Path(path).read_text().splitlines()
    try:
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        end = lines.index("Values:")
    except (StopIteration, ValueError, IndexError):
        raise ValueError(f"{path}: not an ASCII raw file")
    if not any(line == "Flags: real" for line in lines[:start]):
        raise ValueError(f"{path}: not a real-valued raw file")
    names = []
    for line in lines[start:end]:
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise ValueError(f"{path}: unreadable variable line {line!r}")
        names.append(fields[1])
    tokens = " ".join(lines[end + 1:]).split()
    width = len(names) + 1
    if points < 1 or len(tokens) != points * width:
        raise ValueError(f"{path}: {len(tokens)} numbers for {points} points of {len(names)} vectors")
    vectors = {name: [] for name in names}
    for point in range(points):
        row = tokens[point * width:(point + 1) * width]
        if row[0] != str(point):
            raise ValueError(f"{path}: point {point} is numbered {row[0]}")
        for name, token in zip(names, row[1:]):
            value = float(token)
            if not math.isfinite(value):
                raise ValueError(f"{path}: {name} is {token} at point {point}")
            vectors[name].append(value)
    return vectors


def check_log(log):
    """Raise unless ngspice ran every analysis, and ran it on Sparse rather than KLU."""
    if re.search(FAILED, log, re.M | re.I):
        raise RuntimeError("ngspice reported a failed analysis")
    solvers = set(SOLVER.findall(log))
    if not solvers:
        raise RuntimeError("ngspice named no linear solver")
    if solvers != {"SPARSE"}:
        raise RuntimeError(f"the analyses ran on {', '.join(sorted(solvers))}; KLU breaks .noise")


def vector(vectors, name, path=""):
    if name not in vectors:
        raise ValueError(f"{path} holds no {name}")
    return vectors[name]


def single(path, name):
    return vector(read_raw(path), name, path)[0]


def figures_from(log, names):
    figures = parse(log)
    missing = [name for name in names if name not in figures]
    if missing:
        raise RuntimeError(f"ngspice printed no {', '.join(missing)}")
    return figures


# switching voltages and gains

def crossing(voltage, current):
    """The one voltage at which a held node's current changes sign, by cubic interpolation."""
    signs = [value > 0 for value in current]
    changes = [index for index in range(1, len(signs)) if signs[index] != signs[index - 1]]
    if len(changes) != 1:
        raise ValueError(f"the node current changes sign {len(changes)} times over the sweep")
    index = changes[0]
    first = max(0, min(index - 2, len(voltage) - 4))
    xs = voltage[first:first + 4]
    ys = current[first:first + 4]
    if len(xs) < 2:
        raise ValueError("too few sweep points around the crossing")
    low, high = voltage[index - 1], voltage[index]
    for _ in range(60):
        middle = (low + high) / 2
        if (lagrange(xs, ys, middle) > 0) == (current[index] > 0):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def lagrange(xs, ys, x):
    total = 0.0
    for i, (xi, yi) in enumerate(zip(xs, ys)):
        term = yi
        for j, xj in enumerate(xs):
            if j != i:
                term *= (x - xj) / (xi - xj)
        total += term
    return total


def interpolate(voltage, values, at):
    for index in range(1, len(voltage)):
        if voltage[index - 1] <= at <= voltage[index]:
            share = (at - voltage[index - 1]) / (voltage[index] - voltage[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise ValueError(f"{at} V lies outside the sweep")


def node_current(sweep, node):
    return vector(sweep, f"i(vtap{node})", "a sweep")


def switching_voltages(sweeps):
    """Each pair's switching voltage, where its held output node carries no current."""
    voltage = vector(sweeps["all"], "v(v-sweep)", "the sweep")
    return [crossing(voltage, node_current(sweeps["all"], node)) for node in range(NODES)]


def slope(sweeps, node, moved, at):
    """Change of node's held current with the nodes of the parity of moved, at a voltage."""
    parity = "even" if moved % 2 == 0 else "odd"
    up, down = sweeps[f"{parity}_up"], sweeps[f"{parity}_down"]
    difference = [(a - b) / (2 * DELTA) for a, b in zip(node_current(up, node), node_current(down, node))]
    return interpolate(vector(up, "v(v-sweep)", "the sweep"), difference, at)


def stage_gains(sweeps, switching):
    """Magnitude of each stage's gain at its switching point: gm over output conductance."""
    gains = []
    for stage in range(1, NODES):
        at = switching[stage]
        transconductance = slope(sweeps, stage, stage - 1, at)
        conductance = slope(sweeps, stage, stage, at)
        if not transconductance > 0 or not conductance > 0:
            raise ValueError(f"stage {stage} has no inverting gain at its switching point")
        gains.append(transconductance / conductance)
    return gains


# the chain

def chain_offset(switching, gains, half):
    """First-node offset of the chain against its trip point; positive reads as 1.

    Each stage inverts, so a later stage's switching voltage counts with alternating sign, divided by
    the gain in front of it. The last term brings the output to half the supply.
    """
    vs0, vs1, vs2, vs3, vs4 = switching
    a1, a2, a3, a4 = gains
    return ((vs0 - vs1)
            + (vs2 - vs1) / a1
            - (vs3 - vs2) / (a1 * a2)
            + (vs4 - vs3) / (a1 * a2 * a3)
            - (half - vs4) / (a1 * a2 * a3 * a4))


def flip_chance(offset, noise):
    """Chance that one read differs from the majority, Gaussian noise against the offset."""
    if not noise > 0:
        raise ValueError("the noise must be positive")
    return 0.5 * math.erfc(abs(offset) / (noise * math.sqrt(2)))


def unstable_chance(chance, reads=READS):
    """Chance of at least one flip over independent reads."""
    return -math.expm1(reads * math.log1p(-chance))


def draw_unstable(chance, seed):
    """Whether this sample's cell flips over the reads: the closed form against a seeded uniform."""
    return random.Random(seed).random() < chance


def median_frequency(frequency, density):
    """Frequency that splits the noise power of the band in half; for one pole it is the corner."""
    if len(frequency) != len(density) or len(frequency) < 2:
        raise ValueError("the spectrum needs at least two points")
    power = [value * value for value in density]
    cumulative = [0.0]
    for index in range(1, len(frequency)):
        width = frequency[index] - frequency[index - 1]
        if not width > 0:
            raise ValueError("the spectrum's frequencies must rise")
        cumulative.append(cumulative[-1] + width * (power[index] + power[index - 1]) / 2)
    half = cumulative[-1] / 2
    if not half > 0:
        raise ValueError("the spectrum carries no noise")
    for index in range(1, len(frequency)):
        if cumulative[index] >= half:
            share = (half - cumulative[index - 1]) / (cumulative[index] - cumulative[index - 1])
            return frequency[index - 1] + share * (frequency[index] - frequency[index - 1])
    raise ValueError("no median in the spectrum")


def correlation_time(corner):
    return 1 / (2 * math.pi * corner)


def evaluate(folder, figures, seed):
    """Every printed figure from one run's raw files and echoed values."""
    sweeps = {name: read_raw(folder / f"sweep_{name}.raw") for name in SWEEPS}
    lengths = {len(vector(sweep, "v(v-sweep)", name)) for name, sweep in sweeps.items()}
    if len(lengths) != 1:
        raise ValueError("the sweeps have different lengths")

    switching = switching_voltages(sweeps)
    gains = stage_gains(sweeps, switching)
    supply = single(folder / "free.raw", "v(vdda)")
    offset = chain_offset(switching, gains, supply / 2)

    # noise at balance, referred to the first node through the first stage's gain at that point
    balance = read_raw(folder / "balance.raw")
    first, second = (vector(balance, f"v(xcell.n{node})", "balance.raw")[0] for node in (1, 2))
    if abs(first - second) > 0.02:
        raise ValueError("the servo did not bring the second stage to its switching point")
    gain_ac = figures["first_gain_ac"]
    if not gain_ac > 1:
        raise ValueError(f"first stage gain at balance is {gain_ac}")
    noise = single(folder / "noise_total.raw", "v(onoise_total)") / gain_ac
    spectrum = read_raw(folder / "noise_spectrum.raw")
    corner = median_frequency(vector(spectrum, "frequency", "noise_spectrum.raw"),
                              vector(spectrum, "onoise_spectrum", "noise_spectrum.raw"))

    pair = figures["pair"]
    chance = flip_chance(offset, noise)
    unstable = draw_unstable(unstable_chance(chance), seed)
    model_bit = offset > 0
    output = single(folder / "free.raw", "v(xcell.n4)")
    if 0.25 * supply < output < 0.75 * supply:
        raise ValueError(f"the free chain's output sits at {output:.3f} V, between the rails")
    transistor_bit = output > supply / 2

    return {
        "agree_pct": 100 * (model_bit == transistor_bit),
        "unstable_pct": 100 * unstable,
        "offset_mv": 1e3 * offset,
        "noise_uv": 1e6 * noise,
        "margin_sigma": abs(offset) / noise,
        "flip_chance": chance,
        "unstable_chance": unstable_chance(chance),
        "model_bit": int(model_bit),
        "transistor_bit": int(transistor_bit),
        "vout_v": output,
        "pair_pa": 1e12 * pair,
        "vs0_v": switching[0],
        "generator_shift_uv": 1e6 * (single(folder / "free.raw", "v(xcell.n0)") - switching[0]),
        **{f"mismatch{stage}_mv": 1e3 * (switching[stage] - switching[0]) for stage in range(1, NODES)},
        "gain_first": gains[0],
        **{f"gain{stage}": gains[stage - 1] for stage in range(2, NODES)},
        "gain_first_balance": gain_ac,
        "trip_error_uv": 1e6 * (vector(balance, "v(xcell.n0)", "balance.raw")[0] - (switching[0] - offset)),
        "corner_hz": corner,
        "correlation_ms": 1e3 * correlation_time(corner),
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    seed = int(os.environ["SIGNOFF_SEED"])
    text = deck(os.environ["SIGNOFF_CORNER"], seed, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    included = "\n".join(Path(os.environ[name]).read_text() for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    if KLU_OPTION.search(text + included):
        raise RuntimeError("the noise deck asks for KLU, which breaks .noise")
    (folder / "model.sp").write_text(text)

    result = subprocess.run(["ngspice", "-b", "model.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=600)
    log = result.stdout + result.stderr
    (folder / "model.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}")
    check_log(log)
    names = ("pair", "first_gain_ac")
    figures = figures_from(log, names)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    values = evaluate(folder, figures, seed)
    values["cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print("noise_uv is an estimate from .noise over 1 Hz to 10 MHz at the balanced operating point; "
          "ngspice has no periodic noise analysis and its devices are silent in transient")
    print("unstable_pct compares the closed form 1-(1-p)^1000 with a uniform draw seeded by the sample")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, KeyError, ValueError, RuntimeError, subprocess.SubprocessError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
