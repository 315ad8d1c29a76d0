"""Run folders, captions and figure files shared by the datasheet plot generators."""

import csv
import datetime
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/bobkey.toml"
CORNERS = ["tt_1v80_27c", "ss_1v40_0c", "ff_1v95_70c", "sf_1v95_0c", "fs_1v40_70c"]
VALUES_COLUMNS = ["row", "where", "value", "unit", "netlist"]
RUN_NAME = re.compile(r"^(?P<corner>.+?)(?:_sample_(?P<sample>\d+))?$")
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")
SOURCEPATH = re.compile(r"sourcepath\s*=\s*\(\s*\$sourcepath\s+'([^']+)'\s*\)")
WIDTH_IN, HEIGHT_IN, DPI = 8.0, 5.0, 100
PNG_LIMIT = 100_000


class PlotError(Exception):
    pass


def run_folder(path):
    folder = Path(path)
    if not folder.is_dir():
        raise PlotError(f"run folder {folder} is missing")
    if not (folder / "spec").is_dir():
        raise PlotError(f"{folder} holds no spec folder, so it is not a signoff output folder")
    return folder.resolve()


def bench_runs(folder, bench):
    """Every run folder of one bench, by corner and then by sample (0 for a run without mismatch)."""
    parent = folder / "spec" / bench
    if not parent.is_dir():
        raise PlotError(f"{folder} holds no {bench} runs (no spec/{bench})")
    runs = {}
    for child in sorted(parent.iterdir()):
        match = RUN_NAME.match(child.name)
        if not child.is_dir() or not match:
            continue
        runs.setdefault(match["corner"], {})[int(match["sample"] or 0)] = child
    if not runs:
        raise PlotError(f"spec/{bench} in {folder} holds no run folders")
    for corner, samples in runs.items():
        numbers = sorted(samples)
        if numbers != [0] and numbers != list(range(1, len(numbers) + 1)):
            raise PlotError(f"{bench} at {corner}: samples {numbers[0]} to {numbers[-1]} with gaps")
    return runs


def one_run(runs, bench, corner, sample):
    if corner not in runs:
        raise PlotError(f"no {bench} run at {corner} (the folder has {', '.join(sorted(runs))})")
    if sample not in runs[corner]:
        raise PlotError(f"no {bench} run of sample {sample} at {corner}")
    return runs[corner][sample]


def figures(log):
    """Every 'name = number' line of a run's log; a name printed twice keeps its last value."""
    if not log.is_file():
        raise PlotError(f"{log} is missing")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def figure(log, name):
    found = figures(log)
    if name not in found:
        raise PlotError(f"{log} prints no {name}")
    return found[name]


def values(folder):
    """The rows of spec/values.csv, each with its value as a float."""
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != VALUES_COLUMNS:
            raise PlotError(f"{path}: columns {reader.fieldnames}, {VALUES_COLUMNS} expected")
        rows = []
        for line, row in enumerate(reader, start=2):
            if None in row or None in row.values():
                raise PlotError(f"{path}, line {line}: not {len(VALUES_COLUMNS)} fields")
            try:
                row["value"] = float(row["value"])
            except ValueError:
                raise PlotError(f"{path}, line {line}: value {row['value']!r} is not a number") from None
            rows.append(row)
    return rows


def row_value(rows, name, corner):
    """One row's value at one corner, with the sample count that its 'where' names."""
    found = [row for row in rows if row["row"] == name and row["where"].split(",")[0].strip() == corner]
    if len(found) != 1:
        raise PlotError(f"values.csv holds {len(found)} {name} rows at {corner}, one expected")
    match = re.search(r"of (\d+) samples", found[0]["where"])
    return found[0]["value"], int(match.group(1)) if match else 0


def project_root(folder):
    init = folder / "spice" / ".spiceinit"
    if not init.is_file():
        raise PlotError(f"{init} is missing, so the run's project tree is unknown")
    match = SOURCEPATH.search(init.read_text())
    if not match:
        raise PlotError(f"{init} names no project tree in its sourcepath")
    return Path(match.group(1))


def run_commit(folder, runs):
    """The last commit of the run's project tree made before its first deck was written.

    signoff records no commit, so we take it from the tree's history. A run made on a tree with
    uncommitted changes needs --commit, since nothing in the folder shows them."""
    root = project_root(folder)
    decks = [run / "run.sp" for samples in runs.values() for run in samples.values() if (run / "run.sp").is_file()]
    if not decks:
        raise PlotError(f"{folder} holds no run.sp")
    start = datetime.datetime.fromtimestamp(min(deck.stat().st_mtime for deck in decks), datetime.timezone.utc)
    result = subprocess.run(["git", "-C", str(root), "log", "-1", "--format=%H", f"--before={start.isoformat()}"],
                            capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise PlotError(f"no commit of {root} before {start:%Y-%m-%d %H:%M:%S} UTC: {result.stderr.strip()}")
    return result.stdout.strip()


def command(folder, bench, runs):
    """The command that made the folder, rebuilt from its contents.

    signoff keeps no copy of it. -j is left out, since it sets only how many runs go at once."""
    if (folder / "report.json").is_file():
        return f"signoff run {CONFIG}"
    order = [corner for corner in CORNERS if corner in runs] + sorted(set(runs) - set(CORNERS))
    samples = max(max(numbers) for numbers in runs.values())
    return f"signoff sim {CONFIG} {bench} --corner {','.join(order)} --samples {samples} --out {folder}"


def describe(folder, bench, runs, commit=None):
    """Caption lines naming the run: command, corners, samples and commit."""
    counts = sorted({len(samples) if 0 not in samples else 0 for samples in runs.values()})
    order = [corner for corner in CORNERS if corner in runs] + sorted(set(runs) - set(CORNERS))
    line = command(folder, bench, runs)
    label = "Command (without its -j option)" if line.startswith("signoff sim") else "Command"
    return [f"{label}: {line}",
            f"Corners: {', '.join(order)}",
            f"Samples: {' or '.join(str(count) for count in counts)} at each corner"
            + (" (0 is the run without mismatch)" if 0 in counts else ""),
            f"Commit: {commit or run_commit(folder, runs)}"]


def new_figure(columns=1, rows=1, **options):
    return plt.subplots(rows, columns, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, **options)


def save(figure_, png, generator, caption):
    """Write the PNG and its caption file beside it, and print the caption."""
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    figure_.savefig(png, dpi=DPI)
    plt.close(figure_)
    size = png.stat().st_size
    if size > PNG_LIMIT:
        raise PlotError(f"{png} is {size} bytes, over {PNG_LIMIT}")
    text = "\n".join([f"Written by {generator} together with {png.name}."] + caption) + "\n"
    png.with_suffix(".txt").write_text(text)
    print(text, end="")


def main(plot, argv=None):
    """Run one generator and turn its failures into a message and exit status 1."""
    try:
        plot(argv)
    except PlotError as error:
        print(f"{Path(sys.argv[0]).name}: {error}", file=sys.stderr)
        return 1
    return 0
