import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from rfbench import RF_STEP, Corner, measure_window, print_figures, rf_deck, run_levels  # noqa: E402
from pa60meas import spice  # noqa: E402
from pa60meas.errors import MeasurementError  # noqa: E402
from trim_search import search  # noqa: E402

TARGET_DBM = 6.0
REFERENCE_DBM = -20.0
HOLD = 0.45e-9
APPROACH_DB = 3.0
APPROACH_HOLD = 0.3e-9
# the RF benches judge their trial level 1 ns into its hold
SHORT = 1.0e-9
LONG = 30e-9
PERIODS = 12
# a few thermal time constants of the npn13G2 (about 5 ns), and the end
MARKS = (SHORT, 2e-9, 5e-9, 10e-9, 20e-9, LONG)
RAMP = 100e-12


def main():
    corner = Corner()
    code = search(corner)

    # input level for 6 dBm out from one short trial, stepped as the long run
    (reference,) = run_levels(corner, code, [REFERENCE_DBM], "thermal_reference", HOLD, PERIODS, step=RF_STEP)
    level = TARGET_DBM - reference["gain_db"]
    trial = run_levels(corner, code, [level - APPROACH_DB, level], "thermal_trial", [APPROACH_HOLD, SHORT],
                       PERIODS, step=RF_STEP)[1]
    level += TARGET_DBM - trial["pout_dbm"]
    print(f"drive {level:.3f} dBm requested for {TARGET_DBM:g} dBm out, from a trial at {trial['pout_dbm']:.3f} dBm out")

    # one long hold at that drive, read at each mark
    deck, windows, columns = rf_deck(corner, code, [level - APPROACH_DB, level], [APPROACH_HOLD, LONG],
                                     step=RF_STEP)
    corner.run(deck, "thermal_long")
    data = spice.read_wrdata(corner.workdir / "rf.txt", columns)
    t_level = windows[-1] - LONG - RAMP
    readings = {}
    for mark in MARKS:
        readings[mark] = measure_window(data, t_level + RAMP + mark, PERIODS)
        result = readings[mark]
        print(f"{mark * 1e9:5.1f} ns into the hold: output {result['pout_dbm']:.3f} dBm, gain {result['gain_db']:.3f} dB,"
              f" phase {result['phase_deg']:.2f} deg, supply {result['idc_a'] * 1e3:.2f} mA")

    short, long = readings[SHORT], readings[LONG]
    print(f"simulation cpu {corner.cpu_seconds:.1f} s")
    print_figures({
        "gain_error_db": short["gain_db"] - long["gain_db"],
        "phase_error_deg": short["phase_deg"] - long["phase_deg"],
        "supply_error_pct": (short["idc_a"] / long["idc_a"] - 1) * 100,
    })


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        raise SystemExit(f"thermal window bench failed: {error}") from None
