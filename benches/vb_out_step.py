import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rfbench import F0, LOAD_OHMS, SOURCE_OHMS, Corner, fixture  # noqa: E402
from trim_search import search  # noqa: E402

from pa60meas import spice  # noqa: E402
from pa60meas.errors import MeasurementError  # noqa: E402
from pa60meas.loopgain import fit_step, step_settling, whole_period_mean  # noqa: E402

PERIOD = 1 / F0
INJECTED = 40e-6
EDGE = 10e-12
T_STEP = 1e-9
HOLD = 3e-9
LEAD = 0.3e-9
FINAL = 0.5e-9
MAX_RMS = 0.05
# a smaller step would put its 10% band near the error that reltol=1e-3 leaves on a 0.9 V node
MIN_STEP = 1e-3
# The lead's two halves must agree within a fifth of the 10% band, or the node was still moving.
LEAD_DRIFT = 0.02
# 2 ps resolves a 0.1 ns time constant to well under 1%, and no carrier has to be followed
STEP = "2p"
OPTIONS = "option method=trap reltol=1e-3 klu"


def step_deck(corner, code):
    deck = corner.deck_head("* pa60 vb_out open-loop settling on a 40 ua step into ib_output")
    deck += fixture(corner, code, False)
    deck += f"""
rsource rf_in 0 {SOURCE_OHMS}
rload rf_out 0 {LOAD_OHMS}

* current step into the reference node
iinject 0 xdut.xcore.ib_output pwl(0 0 {T_STEP:.6e} 0 {T_STEP + EDGE:.6e} {INJECTED:.4g})

.control
set num_threads=1
{OPTIONS}
save v(xdut.vb_out)
tran {STEP} {T_STEP + HOLD:.6e}
wrdata vb_out_step.txt v(xdut.vb_out)
.endc
.end
"""
    return deck


def step_figures(t, v, t_step, t_end, period=PERIOD, lead=LEAD):
    """Step size, 10% settling and first-order fit of v after a step at t_step held to t_end."""
    early = whole_period_mean(t, v, t_step - lead / 2, int(round(lead / 2 / period)), period)
    before = whole_period_mean(t, v, t_step, int(round(lead / 2 / period)), period)
    after = whole_period_mean(t, v, t_end, int(round(FINAL / period)), period)
    step = after - before
    if abs(step) < MIN_STEP:
        raise MeasurementError(f"the step moved the node by {abs(step) * 1e3:.3g} mV,"
                               f" less than {MIN_STEP * 1e3:.0f} mV")
    if abs(before - early) > LEAD_DRIFT * abs(step):
        raise MeasurementError(f"the node moved by {abs(before - early) * 1e3:.3g} mV over the lead,"
                               f" more than {LEAD_DRIFT * 100:.0f}% of the {abs(step) * 1e3:.3g} mV step")
    settling = step_settling(t, v, t_step, t_end, period, lead)
    fit = fit_step(t, v, t_step, t_end - t_step - 2 * period, period, lead=lead, drift=False)
    return {"step": step, "settling": settling, "fit": fit}


def first_order_tau(fit, max_rms=MAX_RMS):
    if fit["rms"] > max_rms:
        raise MeasurementError(f"the response is not first order: rms residual {fit['rms']:.3f} of its amplitude")
    if fit["rate"] <= 0:
        raise MeasurementError("the fitted response does not settle")
    return fit["tau"]


def main():
    corner = Corner()
    try:
        code = search(corner)
        corner.run(step_deck(corner, code), "vb_out_step")
        data = spice.read_wrdata(Path(corner.workdir) / "vb_out_step.txt", ["vb_out"])
        figures = step_figures(data["x"], data["vb_out"], T_STEP, T_STEP + HOLD)
    except MeasurementError as error:
        raise SystemExit(f"vb_out_step bench failed: {error}") from None
    print(f"cpu {corner.cpu_seconds:.1f} s in all")

    fit = figures["fit"]
    print(f"fit over {(HOLD - 2 * PERIOD) * 1e9:.2f} ns: {fit['amplitude'] * 1e3:.3f} mV,"
          f" rms residual {100 * fit['rms']:.2f}% of it")
    print(f"step_mv = {figures['step'] * 1e3:.4f}")
    print(f"settling_ns = {figures['settling'] * 1e9:.4f}")
    try:
        tau = first_order_tau(fit)
    except MeasurementError as error:
        raise SystemExit(f"tau_ns not measured: {error}") from None
    print(f"tau_ns = {tau * 1e9:.4f}")


if __name__ == "__main__":
    main()
