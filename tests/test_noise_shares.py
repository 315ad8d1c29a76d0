import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "noise"

spec = importlib.util.spec_from_file_location("noise_shares", ROOT / "bench" / "noise_shares.py")
noise_shares = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_shares)


def test_known_shares():
    # 0.3 mV on the first node, 0.4 mV thermal and 0.5 mV flicker on the first stage output
    result = noise_shares.shares(noise_shares.read_raw(CASES / "shares_known"))
    assert result["first"] == pytest.approx(0.18, rel=1e-6)
    assert result["stage"] == pytest.approx(0.32, rel=1e-6)
    assert result["flicker"] == pytest.approx(0.50, rel=1e-6)


def test_largest_in_both_orders(tmp_path, capsys):
    for name, plot in (("shares_known", "flicker"), ("shares_first_largest", "first")):
        for target in noise_shares.PLOTS:
            (tmp_path / f"noise_{target}").write_text((CASES / name).read_text())
        noise_shares.main(tmp_path)
        figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        expected = figures[f"share_{plot}_1hz"]
        assert figures["share_largest_1hz"] == expected
    assert float(expected) == pytest.approx(0.36 / 0.41, rel=1e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        noise_shares.main(tmp_path)


def test_garbled_file_fails():
    with pytest.raises(ValueError):
        noise_shares.read_raw(CASES / "shares_garbled")


def test_no_device_noise_fails():
    with pytest.raises(ValueError):
        noise_shares.shares(noise_shares.read_raw(CASES / "shares_no_devices"))
