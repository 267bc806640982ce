import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pa60meas.errors import MeasurementError  # noqa: E402
from pa60meas.fourier import largest_tone, power_dbm  # noqa: E402
from pa60meas.spice import read_wrdata  # noqa: E402

NODES = ["rf_out", "out_p", "out_n", "vb_out", "vb_drv_ct", "is_pct", "is_sct", "out_pct"]
KICK = 500e-9
SETTLED = (400e-9, KICK)
# 2.5 ns is the shortest window in which largest_tone resolves 1 GHz
WINDOW = (504e-9, 506.5e-9)
BAND = (1e9, 120e9)
# eight points in a period at the top of the band
MAX_STEP = 1e-12


def bias_traces(data):
    traces = {name: data[name] for name in NODES if name not in ("rf_out", "out_p", "out_n")}
    traces["collectors_dm"] = data["out_p"] - data["out_n"]
    traces["collectors_cm"] = 0.5 * (data["out_p"] + data["out_n"])
    return traces


def measure(path):
    """Output power, the worst internal tone and report lines from a quiet.txt."""
    data = read_wrdata(path, NODES)
    t = data["x"]
    inside = (t >= WINDOW[0]) & (t <= WINDOW[1])
    if inside.sum() < 2:
        raise MeasurementError(f"{path} holds no time points in the window")
    step = float(np.max(np.diff(t[inside])))
    if step > MAX_STEP:
        raise MeasurementError(f"time step up to {step * 1e12:.3g} ps in the window, above {MAX_STEP * 1e12:g} ps")
    lines = [f"largest time step in the window {step * 1e12:.3f} ps"]

    traces = bias_traces(data)
    before = (t >= SETTLED[0]) & (t < SETTLED[1])
    if before.sum() < 2:
        raise MeasurementError(f"{path} holds no time points before the kicks")
    spread = ", ".join(f"{name} {np.ptp(trace[before]) * 1e6:.3g} uV" for name, trace in traces.items())
    lines.append(f"spread in the 100 ns before the kicks: {spread}")

    out_amp, out_freq = largest_tone(t, data["rf_out"], *WINDOW, *BAND)
    lines.append(f"rf_out largest tone {out_amp:.3g} V at {out_freq / 1e9:.2f} GHz")

    worst = None
    for name, trace in traces.items():
        amp, freq = largest_tone(t, trace, *WINDOW, *BAND)
        level = 20 * math.log10(amp)
        lines.append(f"{name} largest tone {level:.1f} dBV at {freq / 1e9:.2f} GHz")
        if worst is None or level > worst:
            worst = level
    return power_dbm(out_amp), worst, lines


def main():
    out_dbm, internal_dbv, lines = measure(Path(os.environ["SIGNOFF_DIR"]) / "quiet.txt")
    for line in lines:
        print(line)
    print(f"out_dbm = {out_dbm:.6g}")
    print(f"internal_dbv = {internal_dbv:.6g}")


if __name__ == "__main__":
    main()
