"""Run small ngspice decks on the SKY130 models at the specification's corners."""

import os
import re
import subprocess
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "bobkey.limits.toml"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

# an ngspice run that printed one of these failed, whatever its exit status; a failed operating point
# silently becomes a transient one, whose figures are wrong
FAILED = r"^Error|singular matrix|simulation\(s\) aborted|Transient op started|stepping failed"
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")


def corners(path=LIMITS):
    """The locked corners, by name."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def header(corner):
    """Model, temperature and supply lines for one corner, without mismatch."""
    return "\n".join([
        f".lib {LIBRARY} {corner['process']}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        ".option gmin=1e-15",
    ])


def parse(text):
    """Every 'name = number' line of an ngspice log, as floats."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def run(deck, corner, workdir=None, timeout=600):
    """Run one deck body at one corner and return its printed figures.

    A run that ngspice reports as failed, or that prints nothing, raises.
    """
    text = f"* {corner['name']}\n{header(corner)}\n{deck}\n.end\n"
    with tempfile.TemporaryDirectory(dir=workdir) as folder:
        path = Path(folder) / "run.sp"
        path.write_text(text)
        # the same compatibility mode as the sign-off runs, which otherwise read the models differently
        (Path(folder) / ".spiceinit").write_text("set ngbehavior=hsa\n")
        result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                                timeout=timeout, cwd=folder)
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(FAILED, log, re.M | re.I):
        raise RuntimeError(f"ngspice failed at {corner['name']}:\n{log[-2000:]}")
    figures = parse(log)
    if not figures:
        raise RuntimeError(f"ngspice printed no figure at {corner['name']}:\n{log[-2000:]}")
    return figures
