import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "plots"
GENERATORS = ["offsets", "wake", "read"]


def generate(name, run, tmp_path, *options):
    command = [sys.executable, str(ROOT / "doc" / "plots" / f"{name}.py"), "--run", str(run),
               "--png", str(tmp_path / f"{name}.png"), "--commit", "0000000", *options]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


def fails_with(result, text):
    assert result.returncode == 1, result.stdout + result.stderr
    assert text in result.stderr


@pytest.mark.parametrize("name", GENERATORS)
def test_missing_folder(name, tmp_path):
    fails_with(generate(name, tmp_path / "nothing", tmp_path), "is missing")
    assert not (tmp_path / f"{name}.png").exists()


@pytest.mark.parametrize("name", GENERATORS)
def test_folder_without_spec(name, tmp_path):
    fails_with(generate(name, tmp_path, tmp_path), "not a signoff output folder")


def test_offsets_three_samples(tmp_path):
    result = generate("offsets", CASES / "chain_three_samples", tmp_path)
    assert result.returncode == 0, result.stderr
    caption = (tmp_path / "offsets.txt").read_text().splitlines()
    assert caption[0].startswith("Written by doc/plots/offsets.py")
    assert "--samples 3 " in caption[2]
    assert caption[-1] == "Commit: 0000000"
    assert (tmp_path / "offsets.png").stat().st_size < 100_000


@pytest.mark.parametrize("case, text", [
    ("chain_garbled_value", "value '6x.7' is not a number"),
    ("chain_missing_corner", "0 flipped_bits rows at fs_1v40_70c"),
    ("chain_missing_offset", "prints no offset_mv"),
])
def test_offsets_bad_run(case, text, tmp_path):
    fails_with(generate("offsets", CASES / case, tmp_path), text)


def test_offsets_too_few_logs(tmp_path):
    shutil.copytree(CASES / "chain_three_samples", tmp_path / "run")
    shutil.rmtree(tmp_path / "run" / "spec" / "chain" / "tt_1v80_27c_sample_3")
    fails_with(generate("offsets", tmp_path / "run", tmp_path), "2 chain logs at tt_1v80_27c")


def test_wake_garbled(tmp_path):
    fails_with(generate("wake", CASES / "wake_garbled", tmp_path), "unreadable number")


def test_wake_wrong_corner(tmp_path):
    fails_with(generate("wake", CASES / "wake_garbled", tmp_path, "--corner", "tt_1v80_27c"),
               "no wake run at tt_1v80_27c")


def test_read_garbled(tmp_path):
    fails_with(generate("read", CASES / "read_garbled", tmp_path), "ragged rows")


def test_read_without_waves(tmp_path):
    shutil.copytree(CASES / "read_garbled", tmp_path / "run")
    (tmp_path / "run" / "spec" / "read" / "ss_1v40_0c_sample_1" / "waves.txt").unlink()
    fails_with(generate("read", tmp_path / "run", tmp_path), "run again with --rerun")


def test_read_rerun_disagrees(tmp_path):
    shutil.copytree(CASES / "read_garbled", tmp_path / "run")
    folder = tmp_path / "run" / "spec" / "read" / "ss_1v40_0c_sample_1"
    (folder / "waves.txt").write_text((folder / "waves.txt").read_text().splitlines()[0] + "\n0 0 0 1.4 0 1.4 1.4\n")
    (folder / "waves.log").write_text((folder / "run.log").read_text().replace("9.2", "9.3"))
    fails_with(generate("read", tmp_path / "run", tmp_path), "prints other figures")
