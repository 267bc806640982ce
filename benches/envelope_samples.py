import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from envelope import INJECTED, PERIOD, RAMP, control, read_run  # noqa: E402
from rfbench import F0, LOAD_OHMS, Corner, fixture, rf_source  # noqa: E402
from trim_search import search  # noqa: E402

from pa60meas.errors import MeasurementError  # noqa: E402
from pa60meas.fourier import harmonic, power_dbm  # noqa: E402
from pa60meas.loopgain import largest, loop_gain, pulse_step, step_settling, whole_period_mean  # noqa: E402

# Nominal loop gain at fast_cold in this deck: 0.25, 0.35 and 0.30 at -26, -24 and -22 dBm of drive,
# and about 0.1 at -21 dBm, where the output nears saturation. At this corner vb_out moves by only a few
# millivolts from -20 to -8 dBm, less than its own thermal creep, so the 10% settling of that step
# is not defined. The steps therefore go from -36 dBm, where the loop is near idle, up to -20 dBm
# and down to the drive of highest loop gain.
LOW_DBM = -36
HIGH_DBM = -20
DRIVES_DBM = (-26, -24, -22)

WINDOW_PERIODS = 8
EDGE = 100e-12
# a 1 ps step loses 0.8 dB of gain at fast_cold and reads the loop gain 0.07 low
STEP = "0.5p"

# Closed, the emitters keep rising for about 1 ns after the pulse starts and fall as slowly after
# it ends, so a 0.6 ns pulse read the loop gain at -24 dBm 0.09 low against 1.5 ns. Open, they
# settle within 0.6 ns.
CLOSED = (1.2e-9, 0.8e-9)
OPEN = (0.6e-9, 0.6e-9)

# level, hold after its ramp, and the delay, length and wait after of the injected pulse
SEGMENTS = [
    (LOW_DBM, 0.6e-9, None),
    (HIGH_DBM, 1.2e-9, None),
    (-24, 3.6e-9, 1.6e-9, *CLOSED),
    (-22, 2.8e-9, 0.8e-9, *CLOSED),
    (-26, 3.0e-9, 1.0e-9, *CLOSED),
    (-26, 2.7e-9, 1.5e-9, *OPEN),
    (-24, 1.6e-9, 0.4e-9, *OPEN),
    (-22, 1.6e-9, 0.4e-9, *OPEN),
]
STEP_UP, STEP_DOWN = 1, 2

# The loop opens at the start of this segment and cannot close again within the run, because the
# detector bias recharges through a large resistor. The first open drive equals the last closed
# one, so the opening is the only change there.
OPENS = 5

LEVELS = [segment[0] for segment in SEGMENTS]
HOLDS = [segment[1] for segment in SEGMENTS]


def pulse_times(starts, index):
    _, _, delay, pulse, after = SEGMENTS[index]
    t_on = starts[index] + RAMP + delay
    return t_on, t_on + pulse, t_on + pulse + after


def drive_segments():
    """Closed and open segment of each drive, in the order of DRIVES_DBM."""
    pairs = []
    for drive in DRIVES_DBM:
        pulsed = [i for i, segment in enumerate(SEGMENTS) if segment[0] == drive and segment[2] is not None]
        closed = [i for i in pulsed if i < OPENS]
        opened = [i for i in pulsed if i >= OPENS]
        if len(closed) != 1 or len(opened) != 1:
            raise MeasurementError(f"drive {drive} dBm needs one closed and one open pulse")
        pairs.append((drive, closed[0], opened[0]))
    return pairs


def check_segments():
    for index, segment in enumerate(SEGMENTS):
        if len(segment) not in (3, 5) or (len(segment) == 3) != (segment[2] is None):
            raise MeasurementError(f"segment {index} needs a level and a hold, and for a pulse its three times")
        if segment[2] is not None and sum(segment[2:]) > segment[1] + 1e-15:
            raise MeasurementError(f"segment {index}: the pulse and the wait after it overrun the hold")
    if SEGMENTS[STEP_UP][2] is not None or LEVELS[STEP_UP] <= LEVELS[STEP_UP - 1]:
        raise MeasurementError("the step up must rise into a segment without a pulse")
    if LEVELS[STEP_DOWN] >= LEVELS[STEP_UP] or SEGMENTS[STEP_DOWN][2] is None:
        raise MeasurementError("the step down must fall into a drive with a pulse")
    if LEVELS[OPENS] != LEVELS[OPENS - 1]:
        raise MeasurementError("the loop must open at the drive it was last measured at")
    drive_segments()


def injection_pwl(starts):
    points = ["0 0"]
    for index, segment in enumerate(SEGMENTS):
        if segment[2] is None:
            continue
        t_on, t_off, _ = pulse_times(starts, index)
        points += [f"{t_on:.6e} 0", f"{t_on + 10e-12:.6e} {INJECTED:.4g}",
                   f"{t_off:.6e} {INJECTED:.4g}", f"{t_off + 10e-12:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def samples_deck(corner, code, name):
    source, t_end, starts = rf_source(LEVELS, HOLDS, ramp=RAMP, start=RAMP)
    t_open = starts[OPENS]
    adaptive = f"pwl(0 {{vdd}} {t_open:.6e} {{vdd}} {t_open + EDGE:.6e} 0)"
    deck = corner.deck_head("* pa60 adaptive bias: loop gain at three drives and settling, one transient")
    deck += fixture(corner, code, adaptive)
    deck += f"""
{source}rsrc src rf_in 50
rload rf_out 0 {LOAD_OHMS}

* small current step into the reference node
iinject 0 xdut.xcore.ib_output {injection_pwl(starts)}

{control(name, STEP, t_end)}"""
    return deck, t_end, starts


def drive_figures(data, starts, index):
    t = data["x"]
    t_on, t_off, t_end = pulse_times(starts, index)
    source, _ = harmonic(t, data["src"], F0, t_on, WINDOW_PERIODS)
    output, _ = harmonic(t, data["rf_out"], F0, t_on, WINDOW_PERIODS)
    return {
        "pin_dbm": power_dbm(source / 2, 50.0),
        "pout_dbm": power_dbm(output, LOAD_OHMS),
        "step": pulse_step(t, data["emitter"], t_on, t_off, t_end, WINDOW_PERIODS, PERIOD),
        "iq_ma": 1e3 * whole_period_mean(t, data["iq"], t_on, WINDOW_PERIODS, PERIOD),
    }


def step_window(starts, index):
    """Drive step into a segment, from the ramp's midpoint to the end of the segment or its pulse."""
    t_step = starts[index] + RAMP / 2
    if SEGMENTS[index][2] is None:
        return t_step, starts[index + 1]
    return t_step, pulse_times(starts, index)[0]


def main():
    check_segments()
    corner = Corner()
    code = search(corner)
    trim_cpu = corner.cpu_seconds

    name = "envelope_samples"
    deck, t_end, starts = samples_deck(corner, code, name)
    corner.run(deck, name)
    data = read_run(corner, name)

    gains = {}
    for drive, closed_index, open_index in drive_segments():
        closed = drive_figures(data, starts, closed_index)
        opened = drive_figures(data, starts, open_index)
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
        t_step, t_last = step_window(starts, index)
        before = whole_period_mean(data["x"], data["vb_out"], t_step - RAMP / 2, WINDOW_PERIODS, PERIOD)
        after = whole_period_mean(data["x"], data["vb_out"], t_last, WINDOW_PERIODS, PERIOD)
        settles[step] = step_settling(data["x"], data["vb_out"], t_step, t_last, PERIOD)
        print(f"step {step} from {LEVELS[index - 1]} to {LEVELS[index]} dBm: vb_out from {before:.4f} V"
              f" to {after:.4f} V, judged over {(t_last - t_step) * 1e9:.2f} ns")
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
