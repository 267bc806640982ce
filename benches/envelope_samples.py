import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from envelope import INJECTED, LEVELS_DBM, PERIOD, RAMP, control, read_run  # noqa: E402
from rfbench import F0, LOAD_OHMS, Corner, fixture, rf_source  # noqa: E402
from trim_search import search  # noqa: E402

from pa60meas.errors import MeasurementError  # noqa: E402
from pa60meas.fourier import harmonic, power_dbm  # noqa: E402
from pa60meas.loopgain import largest, loop_gain, pulse_step, step_settling, whole_period_mean  # noqa: E402

# drives around the peak of the nominal loop gain at fast_cold (-15 dBm in the envelope bench)
DRIVES_DBM = (-18, -15, -12)
LOW, HIGH = LEVELS_DBM[0], LEVELS_DBM[1]

PULSE = 0.6e-9
AFTER = 0.6e-9
WINDOW_PERIODS = 8
EDGE = 100e-12

# The loop is closed from the start: LOW, a step up and a step down, then the drives with a pulse
# injected in each. The loop then opens, and the drives repeat in reverse order. It cannot close
# again within the run, because the detector bias recharges through a large resistor.
LEVELS = [LOW, HIGH, LOW, *DRIVES_DBM, *reversed(DRIVES_DBM)]
SETTLES = [None, None, None, 1.0e-9, 1.0e-9, 1.0e-9, 1.5e-9, 0.4e-9, 0.4e-9]
HOLDS = [1.2e-9, 1.0e-9, 1.4e-9, 2.2e-9, 2.2e-9, 2.2e-9, 2.7e-9, 1.6e-9, 1.6e-9]
STEP_UP, STEP_DOWN = 1, 2
FIRST_CLOSED = 3
T_OPEN = FIRST_CLOSED + len(DRIVES_DBM)
INJECTED_LEVELS = [index for index, settle in enumerate(SETTLES) if settle]


def injection_pwl(starts):
    points = ["0 0"]
    for index in INJECTED_LEVELS:
        t_on = starts[index] + RAMP + SETTLES[index]
        t_off = t_on + PULSE
        points += [f"{t_on:.6e} 0", f"{t_on + 10e-12:.6e} {INJECTED:.4g}",
                   f"{t_off:.6e} {INJECTED:.4g}", f"{t_off + 10e-12:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def samples_deck(corner, code, name):
    source, t_end, starts = rf_source(LEVELS, HOLDS, ramp=RAMP, start=RAMP)
    t_open = starts[T_OPEN]
    adaptive = f"pwl(0 {{vdd}} {t_open:.6e} {{vdd}} {t_open + EDGE:.6e} 0)"
    deck = corner.deck_head("* pa60 adaptive bias: loop gain at three drives and settling, one transient")
    deck += fixture(corner, code, adaptive)
    deck += f"""
{source}rsrc src rf_in 50
rload rf_out 0 {LOAD_OHMS}

* small current step into the reference node
iinject 0 xdut.xcore.ib_output {injection_pwl(starts)}

{control(name, "1p", t_end)}"""
    return deck, t_end, starts


def drive_figures(data, starts, index):
    t = data["x"]
    t_on = starts[index] + RAMP + SETTLES[index]
    t_off = t_on + PULSE
    source, _ = harmonic(t, data["src"], F0, t_on, WINDOW_PERIODS)
    output, _ = harmonic(t, data["rf_out"], F0, t_on, WINDOW_PERIODS)
    return {
        "pin_dbm": power_dbm(source / 2, 50.0),
        "pout_dbm": power_dbm(output, LOAD_OHMS),
        "step": pulse_step(t, data["emitter"], t_on, t_off, t_off + AFTER, WINDOW_PERIODS, PERIOD),
        "iq_ma": 1e3 * whole_period_mean(t, data["iq"], t_on, WINDOW_PERIODS, PERIOD),
    }


def main():
    corner = Corner()
    code = search(corner)
    trim_cpu = corner.cpu_seconds

    name = "envelope_samples"
    deck, t_end, starts = samples_deck(corner, code, name)
    corner.run(deck, name)
    data = read_run(corner, name)

    gains = {}
    for offset, drive in enumerate(DRIVES_DBM):
        closed = drive_figures(data, starts, FIRST_CLOSED + offset)
        opened = drive_figures(data, starts, len(LEVELS) - 1 - offset)
        gain = loop_gain(opened["step"], closed["step"])
        gains[f"{drive} dBm"] = gain
        print(f"drive {drive} dBm: {closed['pin_dbm']:.2f} dBm in, {closed['pout_dbm']:.2f} dBm out,"
              f" output pair {closed['iq_ma']:.3f} mA closed and {opened['iq_ma']:.3f} mA open,"
              f" emitter step {closed['step'] * 1e3:.4f} mV closed and {opened['step'] * 1e3:.4f} mV open,"
              f" loop gain {gain:.4f}")
    worst_drive, worst_gain = largest(gains)
    print(f"largest loop gain at {worst_drive}")
    print(f"loop_gain_max = {worst_gain:.4f}")

    settles = {}
    for index, step in ((STEP_UP, "up"), (STEP_DOWN, "down")):
        t_step = starts[index] + RAMP / 2
        settles[step] = step_settling(data["x"], data["vb_out"], t_step, starts[index + 1], PERIOD)
        print(f"settling_{step}_ns = {settles[step] * 1e9:.4f}")
    worst_step, worst_settle = largest(settles)
    print(f"slowest settling on the step {worst_step}")
    print(f"settling_ns = {worst_settle * 1e9:.4f}")
    print(f"cpu {trim_cpu:.1f} s in the trim search and {corner.cpu_seconds - trim_cpu:.1f} s"
          f" in the envelope transient of {t_end * 1e9:.1f} ns")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        raise SystemExit(f"envelope_samples bench failed: {error}") from None
