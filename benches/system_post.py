import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pa60meas.errors import MeasurementError  # noqa: E402
from pa60meas.fourier import harmonic, power_dbm  # noqa: E402
from pa60meas.spice import read_wrdata  # noqa: E402
from pa60meas.trim import first_rise, read_code  # noqa: E402

F0 = 60e9
RF_START = 3.06e-6
PERIODS = 24
VDD_LOGIC = 1.2

run = Path(os.environ["SIGNOFF_DIR"])
columns = ["src", "rf_out", "done", "range"] + [f"code{bit}" for bit in range(5)]
data = read_wrdata(run / "system.txt", columns)
t = data["x"]

# trim must have finished before the rf window
t_done = first_rise(t, data["done"], VDD_LOGIC / 2)
if t_done is None:
    raise MeasurementError("trim_done never rose")
if t_done > RF_START or not (data["done"][t > t_done] > VDD_LOGIC / 2).all():
    raise MeasurementError(f"trim_done rose at {t_done * 1e6:.3f} us, after the rf start, or fell again")
code = read_code([data[f"code{bit}"][-1] for bit in range(5)], VDD_LOGIC)
print(f"trim_done at {t_done * 1e6:.3f} us, code {code}, trim_range {int(data['range'][-1] > VDD_LOGIC / 2)}")

t_end = t[-1]
src_amp, _ = harmonic(t, data["src"], F0, t_end, PERIODS)
out_amp, _ = harmonic(t, data["rf_out"], F0, t_end, PERIODS)
pin = power_dbm(src_amp / 2)
pout = power_dbm(out_amp)
print(f"input {pin:.2f} dBm available, output {pout:.2f} dBm")

usage = (run / "system_rusage.txt").read_text()
seconds = re.search(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", usage)
if not seconds:
    raise MeasurementError("ngspice wrote no analysis time")

print(f"gain_db = {pout - pin:.6g}")
print(f"code = {code}")
print(f"analysis_s = {float(seconds.group(1)):.4g}")
