import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from rfbench import Corner, print_figures  # noqa: E402
from pa60meas.errors import MeasurementError  # noqa: E402
from trim_search import TRIM_VDD, run_phases, search_details  # noqa: E402


def main():
    corner = Corner()
    found = search_details(corner)
    code = found["code"]
    (hot_or_cold,) = run_phases(corner, [(code, False, False)], corner.temp, TRIM_VDD, "drift_quiescent")
    print(f"code {code} trimmed at 27 C, output pair {found['iq'] * 1e3:.4f} mA there and"
          f" {hot_or_cold['iq'] * 1e3:.4f} mA at {corner.temp:g} C")
    print(f"simulation cpu {corner.cpu_seconds:.1f} s")
    print_figures({"iq_drift_pct": (hot_or_cold["iq"] / found["iq"] - 1) * 100})


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        raise SystemExit(str(error)) from None
