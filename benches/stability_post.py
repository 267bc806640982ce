import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pa60meas.sparams import read_four_port, stability_figures  # noqa: E402

run = Path(os.environ["SIGNOFF_DIR"])
least = {}
for code in (0, 31):
    freq, s4 = read_four_port(run / f"s_code{code}.txt")
    for name, (value, at) in stability_figures(freq, s4, 1e9, 120e9).items():
        print(f"code {code} {name} {value:.4f} at {at / 1e9:.1f} GHz")
        if name not in least or value < least[name]:
            least[name] = value

for name, value in least.items():
    print(f"{name} = {value:.6g}")
