import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from pa60meas.errors import MeasurementError

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "vb_out_step.py"
spec = importlib.util.spec_from_file_location("vb_out_step", SCRIPT)
vb_out_step = importlib.util.module_from_spec(spec)
spec.loader.exec_module(vb_out_step)

T_STEP = 1e-9
T_END = 4e-9


def response(tau, amplitude=5e-3, stop=T_END, lead_slope=0.0, slow=0.0, creep=0.0):
    """vb_out at 0.85 V answering a step at T_STEP with one pole, optionally a slow second one and a creep."""
    t = np.linspace(0.0, stop, int(stop / 2e-12) + 1)
    s = np.clip(t - T_STEP, 0.0, None)
    v = 0.85 + amplitude * (-np.expm1(-s / tau)) + slow * (-np.expm1(-s / 2e-9))
    v += lead_slope * np.minimum(t, T_STEP) + creep * s
    return t, v


@pytest.mark.parametrize("tau", [0.1e-9, 0.3e-9])
def test_first_order_step_reads_its_settling_and_tau(tau):
    t, v = response(tau)
    figures = vb_out_step.step_figures(t, v, T_STEP, T_END)
    assert figures["step"] == pytest.approx(5e-3, rel=1e-3)
    assert figures["settling"] == pytest.approx(tau * math.log(10), abs=10e-12)
    assert vb_out_step.first_order_tau(figures["fit"]) == pytest.approx(tau, rel=0.02)


def test_falling_step_reads_the_same():
    t, v = response(0.1e-9, amplitude=-5e-3)
    figures = vb_out_step.step_figures(t, v, T_STEP, T_END)
    assert figures["step"] == pytest.approx(-5e-3, rel=1e-3)
    assert figures["settling"] == pytest.approx(0.1e-9 * math.log(10), abs=10e-12)
    assert vb_out_step.first_order_tau(figures["fit"]) == pytest.approx(0.1e-9, rel=0.02)


def test_node_still_moving_before_the_step_fails():
    t, v = response(0.1e-9, lead_slope=2e6)
    with pytest.raises(MeasurementError, match="over the lead"):
        vb_out_step.step_figures(t, v, T_STEP, T_END)


def test_slow_tail_is_not_first_order():
    t, v = response(0.1e-9, amplitude=3e-3, slow=2e-3, stop=12e-9)
    figures = vb_out_step.step_figures(t, v, T_STEP, 12e-9)
    with pytest.raises(MeasurementError, match="not first order"):
        vb_out_step.first_order_tau(figures["fit"])


def test_unsettled_end_fails():
    t, v = response(0.1e-9, amplitude=2e-3, creep=1e6)
    with pytest.raises(MeasurementError, match="not settled"):
        vb_out_step.step_figures(t, v, T_STEP, T_END)


@pytest.mark.parametrize("amplitude", [0.0, 0.5e-3])
def test_step_too_small_fails(amplitude):
    t, v = response(0.1e-9, amplitude=amplitude)
    with pytest.raises(MeasurementError, match="less than"):
        vb_out_step.step_figures(t, v, T_STEP, T_END)


def test_trace_shorter_than_the_hold_fails():
    t, v = response(0.1e-9, stop=2.5e-9)
    with pytest.raises(MeasurementError):
        vb_out_step.step_figures(t, v, T_STEP, T_END)


def test_garbled_trace_fails():
    t, v = response(0.1e-9)
    v[len(v) // 2] = np.nan
    with pytest.raises(MeasurementError):
        vb_out_step.step_figures(t, v, T_STEP, T_END)
