import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pa60meas.fourier import largest_tone, power_dbm  # noqa: E402
from pa60meas.spice import read_wrdata  # noqa: E402

NODES = ["rf_out", "out_p", "out_n", "vb_out", "vb_drv_ct", "is_pct", "is_sct", "out_pct"]
WINDOW = (1.504e-6, 1.509e-6)
BAND = (1e9, 120e9)

data = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "quiet.txt", NODES)
t = data["x"]
traces = {name: data[name] for name in NODES if name not in ("rf_out", "out_p", "out_n")}
traces["collectors_dm"] = data["out_p"] - data["out_n"]
traces["collectors_cm"] = 0.5 * (data["out_p"] + data["out_n"])

out_amp, out_freq = largest_tone(t, data["rf_out"], *WINDOW, *BAND)
print(f"rf_out largest tone {out_amp:.3g} V at {out_freq / 1e9:.2f} GHz")

worst = None
for name, trace in traces.items():
    amp, freq = largest_tone(t, trace, *WINDOW, *BAND)
    level = 20 * math.log10(amp)
    print(f"{name} largest tone {level:.1f} dBV at {freq / 1e9:.2f} GHz")
    if worst is None or level > worst:
        worst = level

print(f"out_dbm = {power_dbm(out_amp):.6g}")
print(f"internal_dbv = {worst:.6g}")
