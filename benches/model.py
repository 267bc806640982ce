import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from compress import bracket  # noqa: E402
from rfbench import (COMPRESSION_STEP, DRIVER_COLLECTORS, F0, LOAD_OHMS, ROOT, SOURCE_OHMS,  # noqa: E402
                     Corner, rf_deck, run_levels)
from trim_search import run_phases, search  # noqa: E402
from pa60meas import model_fit, spice  # noqa: E402
from pa60meas.compression import at_compression, one_db_point  # noqa: E402
from pa60meas.errors import MeasurementError  # noqa: E402
from pa60meas.fourier import harmonic, power_dbm, wrap_degrees  # noqa: E402
from pa60meas.loopgain import whole_period_mean  # noqa: E402

MODEL_SOURCES = [ROOT / "model" / "pa60_model.sv", ROOT / "model" / "tb_pa60_model.sv"]
FIGURES = ("op1db_error_db", "psat_dbm", "oip3_dbm", "adaptive_gain_db")

# Both staircases step at 0.25 ps, because the model's 1 dB point rests on their gains, and at 1 ps
# the gain near compression reads low enough to move OP1dB by 0.4 dB at tt.
STAIRCASE_DBM = [-40.0, -30.0, -26.0, -23.0, -20.0, -17.0, -14.0, -11.0, -8.0, -5.0]
# the adaptive bias settles with a time constant near 0.6 ns, so closed-loop levels are held longer
CLOSED_HOLDS = [0.45e-9] + [1.0e-9] * (len(STAIRCASE_DBM) - 1)
OPEN_HOLDS = [0.45e-9] * len(STAIRCASE_DBM)
PERIODS = 12
DAC_OFFSETS = (-8, -4, 0, 4, 8)
VECTORS = {
    "src": "v(src)",
    "rf_out": "v(rf_out)",
    "ivcc": "i(vcc)",
    "driver_p": f"v({DRIVER_COLLECTORS[0]})",
    "driver_n": f"v({DRIVER_COLLECTORS[1]})",
    "vb_out": "v(xdut.vb_out)",
    "ipair": "i(l.xdut.xw_out_feed.lw)",
    "idriver": "i(l.xdut.xw_is_feed.lw)",
}

# transistor 1 dB point, as the compress bench reaches it from below
APPROACH_DB = 3.0
APPROACH_HOLD = 0.3e-9
TRIAL_HOLD = 1.0e-9
TOLERANCE_DB = 0.1
MAX_STEPS = 6
# the model's input 1 dB point lies within about 0.3 dB of the transistors' (model_agreement), so a
# bracket of 0.5 dB either side usually holds it with an end inside the tolerance
BRACKET_HALF_WIDTH_DB = 0.5

# the drive bench's output level and phase reference
DRIVE_POUT_DBM = 6.0
DRIVE_REFERENCE_DBM = -20.0

# two-tone level of each tone below the model's input 1 dB point
TONE_BACKOFF_DB = 15.0
TONE_BINS = (-1, 1, -3, 3)
WINDOW = 256


def plain(error):
    return str(error).replace("=", " is ")


def staircase_deck(corner, code, holds, adaptive, name):
    deck, windows, _ = rf_deck(corner, code, STAIRCASE_DBM, holds, adaptive, step=COMPRESSION_STEP,
                               vectors=VECTORS.values(), name=name,
                               title=f"* pa60 model characterization, loop {'closed' if adaptive else 'open'}")
    return deck, windows


def measure_level(data, t_end):
    t = data["x"]
    source, source_phase = harmonic(t, data["src"], F0, t_end, PERIODS)
    driver, driver_phase = harmonic(t, data["driver_p"] - data["driver_n"], F0, t_end, PERIODS)
    output, output_phase = harmonic(t, data["rf_out"], F0, t_end, PERIODS)

    def mean(name):
        return whole_period_mean(t, data[name], t_end, PERIODS, 1 / F0)

    pin = power_dbm(source / 2, SOURCE_OHMS)
    pout = power_dbm(output, LOAD_OHMS)
    return {
        "pin_dbm": pin, "pout_dbm": pout, "gain_db": pout - pin,
        "input_v": source / 2, "driver_v": driver, "output_v": output,
        "phase_deg": wrap_degrees(output_phase - source_phase),
        "driver_phase_deg": wrap_degrees(driver_phase - source_phase),
        "pair_phase_deg": wrap_degrees(output_phase - driver_phase),
        "vb_out": mean("vb_out"), "supply_a": -mean("ivcc"), "pair_a": mean("ipair"), "driver_a": mean("idriver"),
    }


def staircase(corner, code, adaptive):
    mode = "closed" if adaptive else "open"
    name = f"model_{mode}"
    deck, windows = staircase_deck(corner, code, CLOSED_HOLDS if adaptive else OPEN_HOLDS, adaptive, name)
    corner.run(deck, name)
    data = spice.read_wrdata(corner.workdir / f"{name}.txt", list(VECTORS))
    levels = [measure_level(data, t_end) for t_end in windows]
    print(f"loop {mode}: input dBm, output dBm, gain dB, phase deg, driver mV, vb_out V, supply mA, pair mA")
    for level in levels:
        print(f"  {level['pin_dbm']:7.2f} {level['pout_dbm']:7.2f} {level['gain_db']:7.3f} {level['phase_deg']:8.2f}"
              f" {level['driver_v'] * 1e3:7.1f} {level['vb_out']:7.4f} {level['supply_a'] * 1e3:7.2f}"
              f" {level['pair_a'] * 1e3:7.2f}")
    return levels


def dac_codes(corner, code):
    codes = sorted({min(31, max(0, code + offset)) for offset in DAC_OFFSETS})
    phases = run_phases(corner, [(c, False, False) for c in codes], corner.temp, corner.vdd, "model_dac")
    print("bias dac at the corner: code, vb_out V, output pair mA, supply mA")
    for c, phase in zip(codes, phases):
        print(f"  {c:2d} {phase['vb_out']:.5f} {phase['iq'] * 1e3:.4f} {-phase['ivcc'] * 1e3:.4f}")
    return {"codes": codes, "vb_out": [p["vb_out"] for p in phases], "pair_a": [p["iq"] for p in phases],
            "supply_a": [-p["ivcc"] for p in phases]}


def column(levels, key):
    return np.array([level[key] for level in levels])


def relative_phase(levels, key, reference):
    return np.array([reference + wrap_degrees(level[key] - reference) for level in levels])


def fit_stage_phase(params, prefix, levels, key, amplitude, swing, shift):
    """A stage's phase as an even polynomial in its drive plus a term in the bias shift, into params; its rms."""
    phase = relative_phase(levels, key, levels[0][key])
    coefficients, rms = model_fit.fit_even(amplitude, phase, swing, constant=True, shift=shift)
    for name, value in zip(("", "_2", "_4", "_6", "_SLOPE"), coefficients):
        params[f"{prefix}_PHASE{name}"] = value
    return rms


def fit_parameters(closed, opened, dac, code, vdd):
    """Fitted values of the model, by the name of each parameter in the package pa60_fit."""
    both = closed + opened
    idle = closed[0]["vb_out"]
    shift = column(both, "vb_out") - idle
    a_in, a_d, a_out = column(both, "input_v"), column(both, "driver_v"), column(both, "output_v")
    swings = {"INPUT_SWING": float(a_in.max()), "DRIVER_SWING": float(a_d.max()), "PAIR_SWING": float(a_out.max())}
    params = dict({"VDD": vdd, "CODE_TRIM": code}, **swings)
    report = []

    # driver, loaded by the output pair
    driver = model_fit.fit_driver(a_in, shift, a_d)
    params.update(DRIVER_GAIN=driver["gain"], DRIVER_SATURATION=driver["saturation"],
                  DRIVER_SMOOTHNESS=driver["smoothness"], DRIVER_EXPANSION=driver["expansion"],
                  DRIVER_KNEE=driver["expansion_knee"], DRIVER_GAIN_SLOPE=driver["gain_slope"])
    phase_rms = fit_stage_phase(params, "DRIVER", both, "driver_phase_deg", a_in, swings["INPUT_SWING"], shift)
    report.append(f"driver: gain {driver['gain']:.4g} rising by {driver['expansion']:.3f} past"
                  f" {driver['expansion_knee'] * 1e3:.1f} mV, saturation {driver['saturation']:.4g} V, p"
                  f" {driver['smoothness']:.3f}, gain slope {driver['gain_slope']:.3g} per V, rms {driver['rms_db']:.3f} dB,"
                  f" phase rms {phase_rms:.2f} deg")

    # output pair against its bias, its knee following the quiescent current that the dac sets against vb_out
    knee_slope = float(np.polyfit(dac["vb_out"], np.log(dac["pair_a"]), 1)[0])
    pair = model_fit.fit_pair(a_d, shift, a_out, knee_slope)
    params.update(PAIR_GAIN=pair["gain"], PAIR_KNEE=pair["knee"], PAIR_SMOOTHNESS=pair["smoothness"],
                  PAIR_SLOPE=pair["slope"], PAIR_GAIN_SLOPE=pair["gain_slope"], PAIR_KNEE_SLOPE=pair["knee_slope"],
                  PAIR_SATURATION=pair["saturation"], PAIR_HARDNESS=pair["hardness"])
    phase_rms = fit_stage_phase(params, "PAIR", both, "pair_phase_deg", a_d, swings["DRIVER_SWING"], shift)
    report.append(f"output pair: gain {pair['gain']:.4g}, knee {pair['knee']:.4g} V, p {pair['smoothness']:.3f},"
                  f" slope {pair['slope']:.3f}, gain slope {pair['gain_slope']:.3g} per V, knee slope"
                  f" {pair['knee_slope']:.3g} per V, saturation {pair['saturation']:.4g} V, hardness"
                  f" {pair['hardness']:.3f}, rms {pair['rms_db']:.3f} dB, phase rms {phase_rms:.2f} deg")

    # adaptive bias: the base-current sag on the pair's drive with the loop open, and the detector's lift on top
    sag_orders = (2, 4, 6, 8)
    sag, sag_rms = model_fit.fit_even(column(opened, "driver_v"), column(opened, "vb_out") - opened[0]["vb_out"],
                                      swings["DRIVER_SWING"], orders=sag_orders)
    sag_closed = model_fit.even_value(column(closed, "driver_v"), swings["DRIVER_SWING"], sag, sag_orders)
    lift, lift_rms = model_fit.fit_even(column(closed, "output_v"), column(closed, "vb_out") - idle - sag_closed,
                                        swings["PAIR_SWING"])
    params.update(SAG_2=sag[0], SAG_4=sag[1], SAG_6=sag[2], SAG_8=sag[3], LIFT_2=lift[0], LIFT_4=lift[1],
                  LIFT_6=lift[2])
    report.append(f"adaptive bias: sag rms {sag_rms * 1e3:.3f} mV, lift rms {lift_rms * 1e3:.3f} mV, vb_out idle"
                  f" {idle:.4f} V closed and {opened[0]['vb_out']:.4f} V open")

    # bias dac and supply
    _, params["DAC_SHIFT_1"], params["DAC_SHIFT_2"] = model_fit.fit_codes(dac["codes"], dac["vb_out"], code)
    _, params["PAIR_IDLE_1"], params["PAIR_IDLE_2"] = model_fit.fit_codes(dac["codes"], dac["pair_a"], code)
    rest = np.array(dac["supply_a"]) - np.array(dac["pair_a"])
    _, params["REST_IDLE_1"], params["REST_IDLE_2"] = model_fit.fit_codes(dac["codes"], rest, code)
    supply_orders = (2, 4)
    (params["PAIR_IDLE"], params["PAIR_CURRENT_2"], params["PAIR_CURRENT_4"]), pair_rms = model_fit.fit_even(
        column(closed, "output_v"), column(closed, "pair_a"), swings["PAIR_SWING"], constant=True, orders=supply_orders)
    (params["DRIVER_IDLE"], params["DRIVER_CURRENT_2"], params["DRIVER_CURRENT_4"]), driver_rms = model_fit.fit_even(
        a_d, column(both, "driver_a"), swings["DRIVER_SWING"], constant=True, orders=supply_orders)
    params["REST_IDLE"] = closed[0]["supply_a"] - closed[0]["pair_a"] - closed[0]["driver_a"]
    rest_drive = column(closed, "supply_a") - column(closed, "pair_a") - column(closed, "driver_a")
    report.append(f"supply: pair rms {pair_rms * 1e3:.3f} mA, driver rms {driver_rms * 1e3:.3f} mA,"
                  f" rest {rest_drive.min() * 1e3:.2f} mA to {rest_drive.max() * 1e3:.2f} mA over the closed staircase")
    return params, report


def write_package(params, path):
    lines = ["package pa60_fit;"]
    for name, value in params.items():
        if not math.isfinite(value):
            raise MeasurementError(f"fitted {name} is not a number")
        if isinstance(value, int):
            lines.append(f"  parameter int {name} = {value};")
        else:
            lines.append(f"  parameter real {name} = {value:.9e};")
    lines.append("endpackage")
    path.write_text("\n".join(lines) + "\n")


def run_model(workdir, params):
    write_package(params, workdir / "pa60_fit.sv")
    image = workdir / "pa60_model.vvp"
    commands = [["iverilog", "-g2012", "-o", str(image), str(workdir / "pa60_fit.sv")] + [str(s) for s in MODEL_SOURCES],
                ["vvp", "-n", str(image)]]
    with open(workdir / "model.log", "w") as log:
        for command in commands:
            result = subprocess.run(command, cwd=workdir, stdout=log, stderr=subprocess.STDOUT, timeout=600)
            if result.returncode != 0:
                raise MeasurementError(f"{command[0]} failed on the model, exit {result.returncode} (model.log)")
    columns = ["code", "adaptive", "pin_dbm", "pout_dbm", "gain_db", "phase_deg", "pdc_w", "pae_pct"]
    sweeps = {case: model_fit.read_table(workdir / f"sweep_{case}.txt", columns)
              for case in ("trim", "low", "high", "open")}
    two_tone = model_fit.read_table(workdir / "two_tone.txt", ["tone_dbm", "sample", "out_i", "out_q"])
    return sweeps, two_tone


def write_curves(workdir, sweeps):
    columns = ["code", "adaptive", "pin_dbm", "pout_dbm", "gain_db", "phase_deg", "pdc_w", "pae_pct"]
    lines = ["# " + " ".join(columns)]
    for sweep in sweeps.values():
        for row in zip(*(sweep[name] for name in columns)):
            lines.append(f"{int(row[0])} {int(row[1])} " + " ".join(f"{value:.6g}" for value in row[2:]))
    (workdir / "model_curves.txt").write_text("\n".join(lines) + "\n")


def write_staircases(workdir, closed, opened):
    keys = ["pin_dbm", "pout_dbm", "gain_db", "phase_deg", "driver_v", "output_v", "vb_out", "supply_a"]
    lines = ["# adaptive " + " ".join(keys)]
    for adaptive, levels in ((1, closed), (0, opened)):
        lines += [f"{adaptive} " + " ".join(f"{level[key]:.6g}" for key in keys) for level in levels]
    (workdir / "transistor_staircases.txt").write_text("\n".join(lines) + "\n")


def compare(sweep, levels, mode, vdd):
    """Model less transistors at each staircase level."""
    print(f"model less transistors, loop {mode}: input dBm, gain dB, phase deg, supply")
    pin = sweep["pin_dbm"]
    reference = levels[0]["phase_deg"] - np.interp(levels[0]["pin_dbm"], pin, sweep["phase_deg"])
    for level in levels:
        gain = np.interp(level["pin_dbm"], pin, sweep["gain_db"]) - level["gain_db"]
        phase = wrap_degrees(np.interp(level["pin_dbm"], pin, sweep["phase_deg"]) + reference - level["phase_deg"])
        supply = np.interp(level["pin_dbm"], pin, sweep["pdc_w"]) / (vdd * level["supply_a"]) - 1
        print(f"  {level['pin_dbm']:7.2f} {gain:7.3f} {phase:7.2f} {supply * 1e2:6.1f}%")


def oip3(two_tone, ip1db_dbm):
    levels = np.unique(two_tone["tone_dbm"])
    level = levels[np.argmin(np.abs(levels - (ip1db_dbm - TONE_BACKOFF_DB)))]
    rows = two_tone["tone_dbm"] == level
    samples = two_tone["out_i"][rows] + 1j * two_tone["out_q"][rows]
    if samples.size != WINDOW or np.any(two_tone["sample"][rows] != np.arange(WINDOW)):
        raise MeasurementError(f"the two-tone window at {level} dBm is not {WINDOW} samples")
    amplitudes = model_fit.tone_amplitudes(np.arange(WINDOW), samples, [k / WINDOW for k in TONE_BINS])
    powers = [power_dbm(a, LOAD_OHMS) for a in amplitudes]
    intercept, side = model_fit.oip3_db(powers[:2], powers[2:])
    print(f"two tones of {level:.1f} dBm each: output {powers[0]:.2f} and {powers[1]:.2f} dBm, products"
          f" {powers[2]:.2f} and {powers[3]:.2f} dBm, intercept from the {side} side")
    return intercept


def transistor_op1db(corner, code, small, center):
    """OP1dB of the transistors from below, bracketed around the model's input 1 dB point."""
    trials = {}

    def gain_at(level):
        result = run_levels(corner, code, [level - APPROACH_DB, level], f"model_trial{len(trials)}",
                            [APPROACH_HOLD, TRIAL_HOLD], PERIODS)[1]
        trials[level] = result
        print(f"transistors: {level:.3f} dBm requested, gain {result['gain_db']:.3f} dB, output"
              f" {result['pout_dbm']:.3f} dBm")
        return result["gain_db"], result["pout_dbm"]

    low, high, known = bracket(gain_at, center, small["gain_db"], BRACKET_HALF_WIDTH_DB)
    one_db_point(gain_at, low, high, small["gain_db"], TOLERANCE_DB, MAX_STEPS, known, accept_known_end=True)
    return at_compression([(t["pin_dbm"], t["gain_db"], t["pout_dbm"]) for t in trials.values()], small["gain_db"])


def main():
    corner = Corner()
    workdir = Path(corner.workdir)
    figures, missing = {}, {}

    try:
        code = search(corner)
        closed = staircase(corner, code, True)
        opened = staircase(corner, code, False)
        dac = dac_codes(corner, code)
        (workdir / "characterization.json").write_text(json.dumps(
            {"code": code, "vdd": corner.vdd, "closed": closed, "open": opened, "dac": dac}, indent=1))
        write_staircases(workdir, closed, opened)
        print(f"simulation cpu {corner.cpu_seconds:.1f} s after the characterization")
        params, report = fit_parameters(closed, opened, dac, code, corner.vdd)
        for line in report:
            print(line)
        sweeps, two_tone = run_model(workdir, params)
        write_curves(workdir, sweeps)
    except MeasurementError as error:
        for name in FIGURES:
            print(f"{name} not measured: {plain(error)}")
        raise SystemExit("model bench failed before its figures") from None

    compare(sweeps["trim"], closed, "closed", corner.vdd)
    compare(sweeps["open"], opened, "open", corner.vdd)

    def attempt(name, measure):
        try:
            figures[name] = measure()
        except MeasurementError as error:
            missing[name] = plain(error)

    model_point = {}
    for case in ("trim", "open", "low", "high"):
        try:
            model_point[case] = model_fit.compression_point(sweeps[case]["pin_dbm"], sweeps[case]["pout_dbm"])
            print(f"model at code {int(sweeps[case]['code'][0])}, loop {'open' if case == 'open' else 'closed'}:"
                  f" 1 dB point at {model_point[case][0]:.3f} dBm input, {model_point[case][1]:.3f} dBm output")
        except MeasurementError as error:
            print(f"model {case}: no 1 dB point, {plain(error)}")
    for case in ("trim", "open"):
        sweep = sweeps[case]
        try:
            rising = np.flatnonzero(np.diff(sweep["pout_dbm"]) <= 0)
            end = int(rising[0]) + 1 if rising.size else sweep["pout_dbm"].size
            at = float(np.interp(DRIVE_POUT_DBM, sweep["pout_dbm"][:end], sweep["pin_dbm"][:end]))
            ampm = model_fit.am_pm_deg(sweep["pin_dbm"], sweep["phase_deg"], at, DRIVE_REFERENCE_DBM)
        except MeasurementError as error:
            print(f"model {case}: no figures at {DRIVE_POUT_DBM:.0f} dBm output, {plain(error)}")
            continue
        print(f"model loop {'open' if case == 'open' else 'closed'}: at {DRIVE_POUT_DBM:.0f} dBm output and"
              f" {at:.2f} dBm input gain drop {sweep['gain_db'][0] - (DRIVE_POUT_DBM - at):.2f} dB, AM-PM from"
              f" {DRIVE_REFERENCE_DBM:.0f} dBm input {ampm:.2f} deg, PAE"
              f" {np.interp(at, sweep['pin_dbm'], sweep['pae_pct']):.1f}%")

    def no_point(case):
        if case not in model_point:
            raise MeasurementError(f"the model's {case} sweep has no 1 dB point")
        return model_point[case]

    attempt("psat_dbm", lambda: float(np.max(sweeps["trim"]["pout_dbm"])))
    attempt("oip3_dbm", lambda: oip3(two_tone, no_point("trim")[0]))
    attempt("adaptive_gain_db", lambda: no_point("trim")[1] - no_point("open")[1])

    def error_db():
        pin, pout = transistor_op1db(corner, code, closed[0], no_point("trim")[0])
        print(f"transistors: 1 dB point at {pin:.3f} dBm input, {pout:.3f} dBm output, from below")
        print(f"model: 1 dB point at {no_point('trim')[0]:.3f} dBm input, {no_point('trim')[1]:.3f} dBm output")
        return no_point("trim")[1] - pout

    attempt("op1db_error_db", error_db)
    print(f"simulation cpu {corner.cpu_seconds:.1f} s")
    for name in FIGURES:
        if name in figures and math.isfinite(figures[name]):
            print(f"{name} = {figures[name]:.6g}")
        else:
            print(f"{name} not measured: {missing.get(name, 'not a number')}")
    if len(figures) < len(FIGURES):
        raise SystemExit(f"{len(FIGURES) - len(figures)} model figures not measured")


if __name__ == "__main__":
    main()
