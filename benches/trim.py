import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from rfbench import Corner, print_figures  # noqa: E402
from pa60meas.errors import MeasurementError  # noqa: E402
from trim_search import run_phases, search_details  # noqa: E402

TARGET = 8.0e-3
MID_CODE = 16


def main():
    corner = Corner()
    found = search_details(corner)
    code = found["code"]
    mission, trimming, untrimmed = run_phases(
        corner, [(code, False, False), (code, True, True), (MID_CODE, False, False)],
        corner.temp, corner.vdd, "trim_quiescent")

    print(f"code {code}, trim_range {int(found['range'])}")
    print(f"output pair {mission['iq'] * 1e3:.4f} mA in mission mode, {trimming['iq'] * 1e3:.4f} mA with trim_en high,"
          f" {(trimming['iq'] / mission['iq'] - 1) * 100:+.3f} % between the modes")
    print(f"replica vce {trimming['collector'] - trimming['emitter']:.4f} V, replica collector"
          f" {(trimming['collector'] - trimming['output_collector']) * 1e3:+.2f} mV from the output collectors")
    print(f"vb_out {mission['vb_out']:.4f} V in mission mode, {trimming['vb_out']:.4f} V with trim_en high")
    print(f"untrimmed output pair {untrimmed['iq'] * 1e3:.4f} mA at code {MID_CODE}")
    print(f"supply current {-mission['ivcc'] * 1e3:.3f} mA in mission mode")
    print(f"simulation cpu {corner.cpu_seconds:.1f} s")
    print_figures({
        "iq_error_pct": (mission["iq"] / TARGET - 1) * 100,
        "untrimmed_error_pct": (untrimmed["iq"] / TARGET - 1) * 100,
        "pdc_mw": -mission["ivcc"] * corner.vdd * 1e3,
    })


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        raise SystemExit(str(error)) from None
