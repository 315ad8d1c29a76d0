import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sizing import kit, size_header  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_read_current_scales_up_only():
    assert size_header.read_current(1.8) == pytest.approx(45e-6)
    assert size_header.read_current(1.95) == pytest.approx(48.75e-6)
    assert size_header.read_current(1.4) == pytest.approx(45e-6)


def test_array_current_counts_every_pair():
    assert size_header.array_current(200e-12) == pytest.approx(256e-9)
    assert size_header.array_current(200e-12, cells=16) == pytest.approx(16e-9)
    with pytest.raises(ValueError):
        size_header.array_current(-1e-12)
    with pytest.raises(ValueError):
        size_header.array_current(0.0)


def test_fingers_needed_rounds_up():
    # 1500 ohm a finger, 45 uA, 20 mV: 3.4 fingers
    assert size_header.fingers_needed(7500, 5, 45e-6, 0.02) == 4
    assert size_header.fingers_needed(7500, 5, 90e-6, 0.02) == 7
    with pytest.raises(ValueError):
        size_header.fingers_needed(7500, 5, 45e-6, 0.0)


def test_device_rows_per_micron():
    names = [("0_0", 5.0, 0.25)]
    rows = size_header.device_rows({"off_0_0": 1e-11, "on_0_0": 1e-4}, names, "tt_1v80_27c")
    assert rows[0]["leak_pa_per_um"] == pytest.approx(2.0)
    assert rows[0]["ron_ohm_um"] == pytest.approx(1000.0)


def test_device_rows_refuse_a_dead_or_missing_device():
    names = [("0_0", 5.0, 0.25)]
    with pytest.raises(ValueError):
        size_header.device_rows({"off_0_0": 1e-11, "on_0_0": -1e-4}, names, "tt_1v80_27c")
    with pytest.raises(KeyError):
        size_header.device_rows({"off_0_0": 1e-11}, names, "tt_1v80_27c")


def test_header_row_from_log():
    figures = kit.parse((CASES / "header_op.log").read_text())
    row = size_header.header_row(figures, "ff_1v95_70c", 0.3e-6, 48.75e-6)
    assert row["sleep_na"] == pytest.approx(0.032)
    assert row["array_drop_mv"] == pytest.approx(0.15)
    assert row["periphery_drop_mv"] == pytest.approx(5.8)
    assert row["periphery_ua"] == pytest.approx(48.75)


def test_header_row_refuses_garbled_log():
    figures = kit.parse((CASES / "header_op_garbled.log").read_text())
    with pytest.raises(ValueError):
        size_header.header_row(figures, "ff_1v95_70c", 0.3e-6, 48.75e-6)


def test_worst_in_either_order():
    low = {"corner": "ss_1v40_0c", "sleep_na": 0.001}
    high = {"corner": "ff_1v95_70c", "sleep_na": 0.03}
    assert size_header.worst([low, high], "sleep_na")["corner"] == "ff_1v95_70c"
    assert size_header.worst([high, low], "sleep_na")["corner"] == "ff_1v95_70c"
    with pytest.raises(ValueError):
        size_header.worst([], "sleep_na")


def test_load_ratio():
    # the load deck's sources sit in series from VDD, so both currents read positive
    assert size_header.load_ratio({"cells": 2e-10, "load": 3e-10}) == pytest.approx(1.5)
    assert size_header.load_ratio({"cells": 3e-10, "load": 2e-10}) == pytest.approx(2 / 3)
    with pytest.raises(ValueError):
        size_header.load_ratio({"cells": 2e-10})
    with pytest.raises(ValueError):
        size_header.load_ratio({"cells": 0.0, "load": 3e-10})
    with pytest.raises(ValueError):
        size_header.load_ratio({"cells": -2e-10, "load": -3e-10})


def test_ripple_deck_bursts_carry_the_average():
    deck = size_header.ripple_deck(45e-6, 1.6)
    # 2 ns in every 20 ns at ten times the average
    assert "pulse(0 0.00045 0 0.2n 0.2n 1.8n 20n)" in deck
    assert "Ven en 0 1.6" in deck
