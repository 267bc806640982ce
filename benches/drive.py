import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from rfbench import (COMPRESSION_STEP, OUTPUT_COLLECTORS, OUTPUT_EMITTERS, RF_STEP, Corner,  # noqa: E402
                     print_figures, run_levels)
from pa60meas.compression import at_output  # noqa: E402
from pa60meas.errors import MeasurementError  # noqa: E402
from trim_search import search  # noqa: E402
from pa60meas.fourier import wrap_degrees  # noqa: E402

SMALL_SIGNAL_DBM = -40.0
REFERENCE_DBM = -20.0
TARGET_DBM = 6.0
HOLD = 0.45e-9
# the adaptive bias settles with a time constant near 0.6 ns, so the trial level is held longer
TRIAL_HOLD = 1.0e-9
APPROACH_HOLD = 0.3e-9
PERIODS = 12
APPROACH_DB = 3.0
TOLERANCE_DB = 0.05
# the figures move by a few hundredths of their own units over 0.15 dB of output, and the line through
# the two nearest trials carries them across that gap (pa60meas.compression.at_output)
READ_DB = 0.15
MAX_STEPS = 5
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "pa60.limits.toml"
VCE = {"vce_p": (OUTPUT_COLLECTORS[0], OUTPUT_EMITTERS[0]), "vce_n": (OUTPUT_COLLECTORS[1], OUTPUT_EMITTERS[1])}


def corner_vdd(name):
    """Supply of a corner as the limits define it, to tell a run at another supply from the corner's own."""
    try:
        corners = tomllib.loads(LIMITS.read_text())["corner"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"cannot read the corners of {LIMITS.name}: {error}") from None
    for entry in corners:
        if entry.get("name") == name:
            return float(entry["vdd"])
    raise MeasurementError(f"no corner {name} in {LIMITS.name}")


def main():
    corner = Corner()
    # away from the corner's own supply only the peak voltage is wanted, so the small-signal level is
    # left out and the coarser step, which reads the swing about 3% low, is enough
    peak_only = abs(corner.vdd - corner_vdd(corner.name)) > 1e-6
    time_step = RF_STEP if peak_only else COMPRESSION_STEP
    code = search(corner)

    if peak_only:
        (reference,) = run_levels(corner, code, [REFERENCE_DBM], "drive_reference", HOLD, PERIODS, step=time_step)
        print(f"at {corner.vdd:g} V, away from the corner's supply, only the peak collector-emitter voltage is solved")
    else:
        small, reference = run_levels(corner, code, [SMALL_SIGNAL_DBM, REFERENCE_DBM], "drive_reference", HOLD,
                                      PERIODS)
        print(f"small-signal gain {small['gain_db']:.3f} dB, at {REFERENCE_DBM:.0f} dBm input"
              f" {reference['gain_db']:.3f} dB and {reference['phase_deg']:.2f} deg")

    def figures_of(result):
        """The bench's figures at one trial."""
        figures = {"vce_peak_v": max(result["vce_p"], result["vce_n"])}
        if not peak_only:
            pout_w = 1e-3 * 10 ** (result["pout_dbm"] / 10)
            pin_w = 1e-3 * 10 ** (result["pin_dbm"] / 10)
            figures.update({
                "gain_drop_db": small["gain_db"] - result["gain_db"],
                "ampm_deg": wrap_degrees(result["phase_deg"] - reference["phase_deg"]),
                "pae_pct": 100 * (pout_w - pin_w) / result["pdc_w"],
                "supply_ma": result["idc_a"] * 1e3,
                "pdc_mw": result["pdc_w"] * 1e3,
            })
        return figures

    # Secant on output power, each level reached from 3 dB below. The first step takes the chord from the
    # reference level, which lies between 1 and the local slope near compression. The figures are read
    # at the target on the line through the two trials nearest to it, once one lies within READ_DB: one
    # trial within TOLERANCE_DB stands alone. Two trials usually do where a search to within the tolerance
    # took three.
    steps = [(REFERENCE_DBM, reference)]
    trials = []
    level = TARGET_DBM - reference["gain_db"]
    for step in range(MAX_STEPS):
        result = run_levels(corner, code, [level - APPROACH_DB, level], f"drive{step}", [APPROACH_HOLD, TRIAL_HOLD],
                            PERIODS, peak=VCE, step=time_step)[1]
        steps.append((level, result))
        trials.append((result["pout_dbm"], figures_of(result)))
        print(f"requested {level:.3f} dBm: input {result['pin_dbm']:.3f} dBm, output {result['pout_dbm']:.3f} dBm")
        miss = abs(result["pout_dbm"] - TARGET_DBM)
        if miss <= TOLERANCE_DB or (miss <= READ_DB and len(trials) > 1):
            break
        (l0, r0), (l1, r1) = steps[-2], steps[-1]
        slope = (r1["pout_dbm"] - r0["pout_dbm"]) / (l1 - l0)
        slope = slope if slope > 0.1 else 0.1
        level += (TARGET_DBM - result["pout_dbm"]) / slope
    else:
        raise MeasurementError(f"output stayed {result['pout_dbm']:.2f} dBm after {MAX_STEPS} steps, not {TARGET_DBM}")

    if len(trials) == 1:
        figures, pout = trials[0][1], trials[0][0]
        print(f"figures from the trial at {pout:.3f} dBm output")
    else:
        figures, pout = at_output(trials, TARGET_DBM, READ_DB), TARGET_DBM
        print(f"figures read at {TARGET_DBM:g} dBm output from the two trials nearest to it")
    print(f"simulation cpu {corner.cpu_seconds:.1f} s")
    if peak_only:
        print_figures({"vce_peak_v": figures["vce_peak_v"], "pout_dbm": pout, "code": code})
        return
    print(f"supply {figures['supply_ma']:.2f} mA, dc power {figures['pdc_mw']:.2f} mW at {TARGET_DBM:.0f} dBm out")
    print_figures({
        "gain_drop_db": figures["gain_drop_db"],
        "ampm_deg": figures["ampm_deg"],
        "pae_pct": figures["pae_pct"],
        "vce_peak_v": figures["vce_peak_v"],
        "pout_dbm": pout,
        "code": code,
    })


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        raise SystemExit(str(error)) from None
