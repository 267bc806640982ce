import os
import subprocess
from pathlib import Path

import numpy as np

from .errors import MeasurementError

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
osdi {kit}/libs.tech/ngspice/osdi/mosvar.osdi
osdi {kit}/libs.tech/ngspice/osdi/psp103.osdi
osdi {kit}/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi {kit}/libs.tech/ngspice/osdi/r3_cmc.osdi
"""


def run(deck, workdir, name, timeout=1800):
    """Run an ngspice deck in batch mode; raise on any error."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    (workdir / ".spiceinit").write_text(SPICEINIT.format(kit=kit))
    (workdir / f"{name}.sp").write_text(deck)
    with open(workdir / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir,
                                stdout=log, stderr=subprocess.STDOUT, timeout=timeout)
    text = (workdir / f"{name}.log").read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line]
    if result.returncode != 0 or bad:
        raise MeasurementError(f"ngspice failed on {name}: " + "; ".join(bad[:3] or [f"exit {result.returncode}"]))
    return text


def load_table(path, kind="data"):
    """Numbers of a whitespace table as a 2-D array; fails on a missing or unreadable file."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"missing {kind} file {path}")
    try:
        return np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"unreadable {kind} file {path}: {error}") from None


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of (x, y) pairs into named arrays."""
    path = Path(path)
    data = load_table(path)
    if data.shape[0] < 2 or data.shape[1] != 2 * len(columns):
        raise MeasurementError(f"{path} has shape {data.shape}, expected {2 * len(columns)} columns")
    # a breakpoint can be written twice at one time; the later row holds the accepted point
    repeated = np.diff(data[:, 0]) == 0
    data = data[np.concatenate((~repeated, [True]))]
    out = {"x": data[:, 0]}
    for i, name in enumerate(columns):
        out[name] = data[:, 2 * i + 1]
    return out


def measures(text, names):
    """Values of named meas or print results in an ngspice log."""
    found = {}
    for line in text.splitlines():
        parts = line.replace("=", " = ").split()
        if len(parts) >= 3 and parts[1] == "=" and parts[0].lower() in names:
            try:
                found[parts[0].lower()] = float(parts[2])
            except ValueError:
                continue
    missing = [n for n in names if n not in found]
    if missing:
        raise MeasurementError("missing measures: " + ", ".join(missing))
    return found
