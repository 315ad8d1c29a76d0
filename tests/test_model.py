import math
import random
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import bobkey_model as model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model"
HALF = 0.9


def forward(switching, gains, first):
    """Output of a linear chain of inverting stages, each about its own switching voltage."""
    node = first
    for vs, gain in zip(switching[1:], gains):
        node = vs - gain * (node - vs)
    return node


# flip chance and unstable bits

def test_known_flip_chance():
    # 1 mV against 0.5 mV rms is two sigma
    assert model.flip_chance(1e-3, 0.5e-3) == pytest.approx(0.0227501, rel=1e-5)


def test_doubled_noise_moves_the_chance():
    assert model.flip_chance(1e-3, 1e-3) == pytest.approx(0.1586553, rel=1e-5)
    assert model.flip_chance(2e-3, 1e-3) == pytest.approx(model.flip_chance(1e-3, 0.5e-3), rel=1e-12)


def test_flip_chance_ignores_the_sign():
    assert model.flip_chance(-1e-3, 0.5e-3) == model.flip_chance(1e-3, 0.5e-3)
    assert model.flip_chance(0.0, 1e-4) == pytest.approx(0.5)


def test_flip_chance_needs_noise():
    with pytest.raises(ValueError):
        model.flip_chance(1e-3, 0.0)


def test_unstable_over_a_thousand_reads():
    assert model.unstable_chance(1e-3) == pytest.approx(1 - 0.999 ** 1000, rel=1e-9)
    assert model.unstable_chance(2e-3) == pytest.approx(1 - 0.998 ** 1000, rel=1e-9)
    assert model.unstable_chance(1e-300) == pytest.approx(1e-297, rel=1e-9)
    assert model.unstable_chance(0.0) == 0.0


def test_draw_is_seeded():
    chance = 0.5
    draws = [model.draw_unstable(chance, seed) for seed in range(1, 201)]
    assert draws == [model.draw_unstable(chance, seed) for seed in range(1, 201)]
    assert draws == [random.Random(seed).random() < chance for seed in range(1, 201)]
    assert not any(model.draw_unstable(0.0, seed) for seed in range(1, 201))
    assert all(model.draw_unstable(1.0, seed) for seed in range(1, 201))


# chain offset

def test_generator_against_first_stage():
    switching = [1.371, 1.370, 1.370, 1.370, 1.370]
    assert model.chain_offset(switching, [50] * 4, 1.370) == pytest.approx(1e-3, abs=1e-12)
    switching[0], switching[1] = switching[1], switching[0]
    assert model.chain_offset(switching, [50] * 4, 1.370) == pytest.approx(-1e-3 - 2e-5, abs=1e-12)


def test_second_stage_counts_over_the_first_gain():
    switching = [1.37, 1.37, 1.38, 1.38, 1.38]
    assert model.chain_offset(switching, [50, 40, 40, 40], 1.38) == pytest.approx(2e-4, rel=1e-9)
    assert model.chain_offset(switching, [100, 40, 40, 40], 1.38) == pytest.approx(1e-4, rel=1e-9)


def test_third_stage_inverts_again():
    switching = [1.37, 1.37, 1.37, 1.38, 1.38]
    offset = model.chain_offset(switching, [10, 20, 30, 40], 1.38)
    assert offset == pytest.approx(-0.01 / 200, rel=1e-9)


def test_offset_is_the_linear_chain_trip():
    generator = random.Random(7)
    for _ in range(50):
        switching = [1.37 + generator.gauss(0, 0.011) for _ in range(5)]
        gains = [generator.uniform(20, 80) for _ in range(4)]
        offset = model.chain_offset(switching, gains, HALF)
        output = forward(switching, gains, switching[0])
        assert output - HALF == pytest.approx(math.prod(gains) * offset, rel=1e-6, abs=1e-9)
        assert (output > HALF) == (offset > 0)


# sweeps

def exponential_sweep(switching, rising=True):
    voltage = [1.2 + 0.001 * index for index in range(301)]
    sign = 1 if rising else -1
    current = [sign * 1e-11 * (math.exp((v - switching) / 0.038) - 1) for v in voltage]
    return voltage, current


@pytest.mark.parametrize("rising", [True, False])
def test_crossing_of_an_exponential(rising):
    voltage, current = exponential_sweep(1.37123, rising)
    assert model.crossing(voltage, current) == pytest.approx(1.37123, abs=1e-7)


def test_no_crossing_fails():
    voltage, current = exponential_sweep(1.6)
    with pytest.raises(ValueError):
        model.crossing(voltage, current)


def test_two_crossings_fail():
    voltage = [0.001 * index for index in range(10)]
    current = [1.0, 1.0, -1.0, -1.0, -1.0, 1.0, 1.0, 1.0, 1.0, 1.0]
    with pytest.raises(ValueError):
        model.crossing(voltage, current)


def held_sweeps(switching, transconductance, conductance):
    """Node currents of a chain whose stages are linear in input and output."""
    voltage = [1.2 + 0.001 * index for index in range(301)]
    sweeps = {}
    for name in model.SWEEPS:
        moved = {"all": None, "odd_up": 1, "odd_down": 1, "even_up": 0, "even_down": 0}[name]
        shift = model.DELTA if name.endswith("up") else -model.DELTA

        def level(node, v):
            return v + shift if moved is not None and node % 2 == moved else v

        sweep = {"v(v-sweep)": voltage}
        sweep["i(vtap0)"] = [transconductance[0] * (level(0, v) - switching[0]) for v in voltage]
        for stage in range(1, 5):
            sweep[f"i(vtap{stage})"] = [
                transconductance[stage] * (level(stage - 1, v) - switching[stage])
                + conductance[stage] * (level(stage, v) - switching[stage]) for v in voltage]
        sweeps[name] = sweep
    return sweeps


def test_switching_voltages_and_gains():
    switching = [1.370, 1.3612, 1.3755, 1.3801, 1.3649]
    transconductance = [3e-10, 3e-10, 6e-10, 3e-10, 3e-10]
    conductance = [0, 6e-12, 6e-12, 3e-12, 1.2e-11]
    sweeps = held_sweeps(switching, transconductance, conductance)
    found = model.switching_voltages(sweeps)
    assert found == pytest.approx(switching, abs=1e-9)
    assert model.stage_gains(sweeps, found) == pytest.approx([50, 100, 100, 25], rel=1e-6)


def test_gain_needs_an_inverting_stage():
    switching = [1.370, 1.3612, 1.3755, 1.3801, 1.3649]
    sweeps = held_sweeps(switching, [3e-10, 3e-10, -3e-10, 3e-10, 3e-10], [0, 6e-12, 6e-12, 6e-12, 6e-12])
    with pytest.raises(ValueError):
        model.stage_gains(sweeps, model.switching_voltages(sweeps))


# noise spectrum

def lorentzian(corner):
    frequency = [10 ** (index / 100) for index in range(-300, 901)]
    density = [1e-6 / math.sqrt(1 + (f / corner) ** 2) for f in frequency]
    return frequency, density


def test_median_of_one_pole_is_its_corner():
    assert model.median_frequency(*lorentzian(40.0)) == pytest.approx(40.0, rel=2e-3)
    assert model.median_frequency(*lorentzian(80.0)) == pytest.approx(80.0, rel=2e-3)
    assert model.correlation_time(40.0) == pytest.approx(3.9789e-3, rel=1e-4)


def test_median_of_a_silent_spectrum_fails():
    with pytest.raises(ValueError):
        model.median_frequency([1.0, 2.0, 3.0], [0.0, 0.0, 0.0])


# simulator output

def test_raw_file():
    vectors = model.read_raw(CASES / "sweep_short_raw.txt")
    assert vectors["v(v-sweep)"] == [1.3, 1.301, 1.302]
    assert vectors["i(vtap1)"] == [-1e-11, -5e-12, 3e-12]
    assert model.crossing(vectors["v(v-sweep)"], vectors["i(vtap0)"]) == pytest.approx(1.3006667, abs=1e-6)


@pytest.mark.parametrize("name", ["sweep_truncated_raw.txt", "sweep_garbled_raw.txt", "sweep_nan_raw.txt",
                                  "sweep_complex_raw.txt"])
def test_bad_raw_file_fails(name):
    with pytest.raises(ValueError):
        model.read_raw(CASES / name)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.read_raw(tmp_path / "sweep_all.raw")


def test_missing_vector_fails():
    with pytest.raises(ValueError):
        model.vector(model.read_raw(CASES / "sweep_short_raw.txt"), "i(vtap4)")


def test_sparse_log_passes():
    text = (CASES / "log_sparse.log").read_text()
    model.check_log(text)
    assert model.figures_from(text, ("pair", "first_gain_ac"))["first_gain_ac"] == 60.6985


@pytest.mark.parametrize("name", ["log_klu.log", "log_no_solver.log", "log_error.log"])
def test_bad_log_fails(name):
    with pytest.raises(RuntimeError):
        model.check_log((CASES / name).read_text())


def test_garbled_figure_fails():
    with pytest.raises(RuntimeError):
        model.figures_from((CASES / "log_garbled.log").read_text(), ("pair", "first_gain_ac"))


def test_deck_holds_every_node_and_asks_for_no_klu():
    text = model.deck("tt_1v80_27c", 1, "header.spice", "cells.spice")
    for node in range(model.NODES):
        assert f"Rtap{node} tap{node} xcell.n{node} 1e25" in text
    assert not model.KLU_OPTION.search(text)
    assert model.KLU_OPTION.search(".options klu\n")
