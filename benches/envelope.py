import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rfbench import F0, LOAD_OHMS, Corner, fixture, rf_pwl  # noqa: E402
from trim_search import search  # noqa: E402

from pa60meas import spice  # noqa: E402
from pa60meas.errors import MeasurementError  # noqa: E402
from pa60meas.fourier import harmonic, largest_tone, power_dbm  # noqa: E402
from pa60meas.loopgain import largest, loop_gain, pulse_step, step_settling, whole_period_mean  # noqa: E402

PERIOD = 1 / F0
RAMP = 100e-12
HOLD = 2.8e-9
INJECT_ON = 1.2e-9
INJECT_OFF = 2.0e-9
WINDOW_PERIODS = 12
INJECTED = 40e-6

# the first two levels give the step up and the step down, the rest fill in the drive range;
# -8 dBm in gives about 10 dBm out at tt, within 0.5 dB of saturation
LEVELS_DBM = [-20, -8, -20, -15, -11]
STEP_NAMES = {1: "up", 2: "down"}

# reference npn emitters, named by their labels in the drawn core
EMITTERS = ("xdut.xcore.xadaptive_er1", "xdut.xcore.xadaptive_er2")
COLUMNS = ["src", "rf_out", "vb_out", "emitter1", "emitter2", "iq"]


def level_start(index):
    return RAMP + index * (RAMP + HOLD)


def injection_pwl():
    """One pulse of injected current in each level, after the bias has settled from the drive step."""
    points = ["0 0"]
    for index in range(len(LEVELS_DBM)):
        t_on = level_start(index) + RAMP + INJECT_ON
        t_off = level_start(index) + RAMP + INJECT_OFF
        points += [f"{t_on:.6e} 0", f"{t_on + 10e-12:.6e} {INJECTED:.4g}",
                   f"{t_off:.6e} {INJECTED:.4g}", f"{t_off + 10e-12:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def control(name, step, t_end):
    """Saves, transient and wrdata of an envelope run, with the columns that read_run expects."""
    return f""".save v(src) v(rf_out) v(xdut.vb_out) v({EMITTERS[0]}) v({EMITTERS[1]}) l.xdut.xw_out_feed.lw#branch
.control
set num_threads=1
* with reltol=1e-4 the output pair's self-heating stalls the step near 0 dBm of drive
option method=gear reltol=1e-3
tran {step} {t_end:.4e}
wrdata {name}.txt v(src) v(rf_out) v(xdut.vb_out) v({EMITTERS[0]}) v({EMITTERS[1]})
+ l.xdut.xw_out_feed.lw#branch
.endc
.end
"""


def read_run(corner, name):
    data = spice.read_wrdata(Path(corner.workdir) / f"{name}.txt", COLUMNS)
    data["emitter"] = data["emitter1"] + data["emitter2"]
    return data


def envelope_deck(corner, code, closed, name):
    pwl, t_end, _ = rf_pwl(LEVELS_DBM, HOLD, ramp=RAMP, start=RAMP)
    deck = corner.deck_head("* pa60 adaptive bias: drive steps and injected current at constant drive")
    deck += f"""
{fixture(corner, code, closed)}
vsrc src 0 pwl({pwl})
rsrc src rf_in 50
rload rf_out 0 {LOAD_OHMS}

* small current step into the reference node
iinject 0 xdut.xcore.ib_output {injection_pwl()}

{control(name, "0.5p", t_end)}"""
    return deck


def simulate(corner, code, closed):
    name = "envelope_closed" if closed else "envelope_open"
    corner.run(envelope_deck(corner, code, closed, name), name)
    return read_run(corner, name)


def level_figures(data, index):
    """Drive, output power and the emitter's response to the injected pulse in one level."""
    t = data["x"]
    t_on = level_start(index) + RAMP + INJECT_ON
    t_off = level_start(index) + RAMP + INJECT_OFF
    t_end = level_start(index) + RAMP + HOLD
    source, _ = harmonic(t, data["src"], F0, t_on, WINDOW_PERIODS)
    output, _ = harmonic(t, data["rf_out"], F0, t_on, WINDOW_PERIODS)
    return {
        "pin_dbm": power_dbm(source / 2, 50.0),
        "pout_dbm": power_dbm(output, LOAD_OHMS),
        "step": pulse_step(t, data["emitter"], t_on, t_off, t_end, WINDOW_PERIODS, PERIOD),
        "vb_out": whole_period_mean(t, data["vb_out"], t_on, WINDOW_PERIODS, PERIOD),
        "iq_ma": 1e3 * whole_period_mean(t, data["iq"], t_on, WINDOW_PERIODS, PERIOD),
    }


def settling(data, index):
    """Settling of the period-averaged vb_out after the drive step into a level, from the ramp's midpoint."""
    t_step = level_start(index) + RAMP / 2
    t_on = level_start(index) + RAMP + INJECT_ON
    return step_settling(data["x"], data["vb_out"], t_step, t_on, PERIOD)


def spurious_tone(data, index):
    """Largest tone on rf_out from 30 GHz to 55 GHz at the end of a level, away from the carrier."""
    t_end = level_start(index) + RAMP + HOLD
    return largest_tone(data["x"], data["rf_out"], t_end - 0.8e-9, t_end, 30e9, 55e9)


def main():
    corner = Corner()
    code = search(corner)

    closed = simulate(corner, code, closed=True)
    opened = simulate(corner, code, closed=False)

    gains = {}
    for index, level in enumerate(LEVELS_DBM):
        on = level_figures(closed, index)
        off = level_figures(opened, index)
        gain = loop_gain(off["step"], on["step"])
        gains[f"level {index} at {level} dBm"] = gain
        tone, frequency = spurious_tone(closed, index)
        print(f"level {index}: {on['pin_dbm']:.2f} dBm in, {on['pout_dbm']:.2f} dBm out,"
              f" output pair {on['iq_ma']:.3f} mA closed and {off['iq_ma']:.3f} mA open,"
              f" vb_out {on['vb_out']:.4f} V closed and {off['vb_out']:.4f} V open,"
              f" emitter step {on['step'] * 1e3:.4f} mV closed and {off['step'] * 1e3:.4f} mV open,"
              f" loop gain {gain:.4f}, spurious tone on rf_out {tone * 1e3:.1f} mV at {frequency / 1e9:.1f} GHz")
    worst_level, worst_gain = largest(gains)
    print(f"largest loop gain at {worst_level}")
    print(f"loop_gain = {worst_gain:.4f}")

    settles = {}
    for index, name in STEP_NAMES.items():
        settles[name] = settling(closed, index)
        print(f"settle_{name}_ns = {settles[name] * 1e9:.4f}")
    worst_step, worst_settle = largest(settles)
    print(f"slowest settling on the step {worst_step}")
    print(f"settle_ns = {worst_settle * 1e9:.4f}")
    print(f"ngspice and measurement cpu {corner.cpu_seconds:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        raise SystemExit(f"envelope bench failed: {error}") from None
