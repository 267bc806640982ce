import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from rfbench import DRIVER_COLLECTORS, Corner, print_figures, run_levels  # noqa: E402
from pa60meas.errors import MeasurementError  # noqa: E402
from trim_search import search  # noqa: E402
from pa60meas.compression import at_compression, one_db_point  # noqa: E402

SMALL_SIGNAL_DBM = -40.0
SWEEP_DBM = [-30.0, -24.0, -18.0, -12.0, -6.0]
HOLD = 0.45e-9
# the adaptive bias settles with a time constant near 0.6 ns, so each trial level is held longer
TRIAL_HOLD = 1.0e-9
APPROACH_HOLD = 0.3e-9
PERIODS = 12
APPROACH_DB = 3.0
TOLERANCE_DB = 0.1
# From above, the 1 dB point lies within about 0.2 dB of input of the one from below (up/down row), and
# 0.3 dB either side of it changes the compression by about 0.06 dB, so both ends of this bracket
# usually lie within the tolerance and the point is interpolated between them with no third trial.
DOWN_HALF_WIDTH_DB = 0.3
MAX_STEPS = 6
DRIVER = {"driver_db": DRIVER_COLLECTORS}
# 10 dB above the 1 dB point the output still rose 0.65 dB per dB of drive at tt and slow_cold, so the
# saturated trial lies 20 dB above it
SATURATION_DB = 20.0


def bracket(gain_at, center, small_signal_gain, half_width=1.0, shifts=3):
    """Levels either side of the 1 dB point near center, with what gain_at returned at each."""
    low, high = center - half_width, center + half_width
    at_low, at_high = gain_at(low), gain_at(high)
    for _ in range(shifts):
        if small_signal_gain - at_low[0] >= 1.0:
            low, high, at_high = low - 2 * half_width, low, at_low
            at_low = gain_at(low)
        elif small_signal_gain - at_high[0] <= 1.0:
            low, high, at_low = high, high + 2 * half_width, at_high
            at_high = gain_at(high)
        else:
            return low, high, (at_low, at_high)
    raise MeasurementError(f"no bracket of the 1 dB point near {center:.2f} dBm")


def compression(corner, code, adaptive=True, tag="compress"):
    """Small-signal gain and the 1 dB point reached from below and from above."""

    # small-signal gain and a coarse bracket, sweeping up
    sweep = run_levels(corner, code, [SMALL_SIGNAL_DBM] + SWEEP_DBM, f"{tag}_sweep", HOLD, PERIODS,
                       adaptive=adaptive, differential=DRIVER)
    small = sweep[0]
    print(f"{tag}: requested dBm, input dBm, output dBm, gain dB, phase deg, supply mA")
    for level, result in zip([SMALL_SIGNAL_DBM] + SWEEP_DBM, sweep):
        print(f"{level:6.1f} {result['pin_dbm']:7.2f} {result['pout_dbm']:7.2f} {result['gain_db']:7.2f}"
              f" {result['phase_deg']:8.2f} {result['idc_a'] * 1e3:7.2f}")
    compressed = [k for k, result in enumerate(sweep) if k and small["gain_db"] - result["gain_db"] > 1.0]
    if not compressed or compressed[0] < 2:
        raise MeasurementError("the sweep does not bracket the 1 dB point")
    high = compressed[0]
    levels = [SMALL_SIGNAL_DBM] + SWEEP_DBM
    drops = [small["gain_db"] - sweep[k]["gain_db"] for k in (high - 1, high)]
    estimate = levels[high - 1] + (1.0 - drops[0]) * (levels[high] - levels[high - 1]) / (drops[1] - drops[0])

    # the 1 dB point, reached from below and then from above
    points = {}
    for direction, approach in (("up", -APPROACH_DB), ("down", APPROACH_DB)):
        trials = {}

        def gain_at(level):
            name = f"{tag}_{direction}{len(trials)}"
            result = run_levels(corner, code, [level + approach, level], name, [APPROACH_HOLD, TRIAL_HOLD], PERIODS,
                                adaptive=adaptive, differential=DRIVER)[1]
            trials[level] = result
            print(f"{tag} {direction}: {level:.3f} dBm requested, gain {result['gain_db']:.3f} dB,"
                  f" output {result['pout_dbm']:.3f} dBm")
            return result["gain_db"], result["pout_dbm"]

        # the sweep's short holds leave the bias unsettled, so each direction measures its own bracket;
        # from above it is centred on the requested level of the point found from below
        if direction == "up":
            low, high, known = bracket(gain_at, estimate, small["gain_db"])
        else:
            low, high, known = bracket(gain_at, points["up"]["requested"], small["gain_db"], DOWN_HALF_WIDTH_DB)
        # interpolation across the 2 dB bracket from below misreads the point by a few hundredths of a dB,
        # so only the narrow bracket from above may end on a known trial
        level, _, steps = one_db_point(gain_at, low, high, small["gain_db"], TOLERANCE_DB, MAX_STEPS, known,
                                       accept_known_end=direction == "down")

        # the search stops within its tolerance, so the point itself comes from the trials either side
        pin, pout = at_compression([(trial["pin_dbm"], trial["gain_db"], trial["pout_dbm"])
                                    for trial in trials.values()], small["gain_db"])
        requested, _ = at_compression([(trial_level, trial["gain_db"], trial_level)
                                       for trial_level, trial in trials.items()], small["gain_db"])
        points[direction] = dict(trials[level], level=level, requested=requested, pin_dbm=pin, pout_dbm=pout)
        print(f"{tag} {direction}: 1 dB point at {pin:.3f} dBm input, {pout:.3f} dBm output, interpolated"
              f" after {steps} steps from the trial at {trials[level]['pout_dbm']:.3f} dBm output")

    return small, points["up"], points["down"]


def saturation(corner, code, level):
    """Windows at the approach level and at a drive deep in saturation, reached as the trials are."""
    return run_levels(corner, code, [level - APPROACH_DB, level], "compress_saturation",
                      [APPROACH_HOLD, TRIAL_HOLD], PERIODS)


def main():
    corner = Corner()
    code = search(corner)
    small, up, down = compression(corner, code)

    # saturated output
    level = up["requested"] + SATURATION_DB
    before = corner.cpu_seconds
    approach, saturated = saturation(corner, code, level)
    saturation_cpu = corner.cpu_seconds - before
    print(f"saturation: {level:.3f} dBm requested, {saturated['pin_dbm']:.3f} dBm input,"
          f" {saturated['pout_dbm']:.3f} dBm output, gain {saturated['gain_db']:.3f} dB"
          f" ({small['gain_db'] - saturated['gain_db']:.2f} dB below small-signal),"
          f" supply {saturated['idc_a'] * 1e3:.2f} mA")
    # the approach window closes 0.3 ns after the ramp from zero drive, before the bias loop has
    # settled, so this rise also holds the bias change between the two windows
    print(f"saturation: output rose {saturated['pout_dbm'] - approach['pout_dbm']:.3f} dB over the last"
          f" {saturated['pin_dbm'] - approach['pin_dbm']:.2f} dB of drive, supply"
          f" {approach['idc_a'] * 1e3:.2f} mA in the approach window")
    print(f"saturation trial cpu {saturation_cpu:.1f} s")

    driver_drop = small["driver_db"] - up["driver_db"]
    print(f"small-signal gain {small['gain_db']:.3f} dB at {small['pin_dbm']:.2f} dBm input")
    print(f"driver gain {small['driver_db']:.2f} dB small-signal, {up['driver_db']:.2f} dB at the 1 dB point")
    print(f"supply {up['idc_a'] * 1e3:.2f} mA at the 1 dB point")
    print(f"simulation cpu {corner.cpu_seconds:.1f} s")
    print_figures({
        "op1db_dbm": min(up["pout_dbm"], down["pout_dbm"]),
        "op1db_up_dbm": up["pout_dbm"],
        "op1db_down_dbm": down["pout_dbm"],
        "updown_db": up["pout_dbm"] - down["pout_dbm"],
        "ip1db_dbm": up["pin_dbm"],
        "psat_dbm": saturated["pout_dbm"],
        "driver_drop_db": driver_drop,
        "code": code,
    })


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        raise SystemExit(str(error)) from None
