import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from pa60meas.errors import MeasurementError

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


drive = load("drive")
rfbench = load("rfbench")

CORE = """* extracted
.subckt pa60_core drv_in_p drv_in_n vb_driver drv_out_p drv_out_n pa_in_p pa_in_n vb_out pa_out_p
+ pa_out_n code0 code1 code2 code3 code4 adaptive_en vcc vss
X349 drv_out_p drv_in_p vss vss npn13g2 nx=5
X367 pa_out_p pa_in_p emitter_______ vss npn13g2 nx=2
X368 pa_out_n pa_in_n emitter____ vss npn13g2 nx=2
Xoutput_XQP1 pa_out_p pa_in_p xoutput_ep1 vss npn13g2 nx=2
Xoutput_XQN1 pa_out_n pa_in_n xoutput_en1 vss npn13g2 nx=2
X98 vss xoutput_en1 vss rppd l=0.5u w=2u
Cw228 emitter_____ xoutput_ep1 1.01647e-15
.ends
.subckt pa60_trim_comparator vb_out trim_ref trim_en trim_high vcc vss
X1 pa_out_p pa_in_p other vss npn13g2 nx=2
.ends
"""


def test_every_output_emitter_is_found():
    units = drive.output_units(CORE)
    assert sorted(emitter for _, emitter in units.values()) == [
        "xdut.xcore.emitter____", "xdut.xcore.emitter_______", "xdut.xcore.xoutput_en1", "xdut.xcore.xoutput_ep1"]
    assert units["vce_emitter_______"] == ("xdut.pa_out_p", "xdut.xcore.emitter_______")
    assert units["vce_emitter____"] == ("xdut.pa_out_n", "xdut.xcore.emitter____")


SCHEMATIC = """.subckt pa60_output in_p in_n out_p out_n vss
XQP1 out_p in_p ep1 vss npn13G2 Nx=2
XQP2 out_p in_p ep2 vss npn13G2 Nx=2
XQN1 out_n in_n en1 vss npn13G2 Nx=2
XQN2 out_n in_n en2 vss npn13G2 Nx=2
.ends
.subckt pa60_core drv_in_p drv_in_n vb_driver drv_out_p drv_out_n pa_in_p pa_in_n vb_out pa_out_p
+ pa_out_n code0 code1 code2 code3 code4 adaptive_en vcc vss
xoutput pa_in_p pa_in_n pa_out_p pa_out_n vss pa60_output
.ends
"""


def test_schematic_output_emitters_are_probed_through_the_instance():
    units = drive.output_units(SCHEMATIC)
    assert sorted(emitter for _, emitter in units.values()) == [
        "xdut.xcore.xoutput.en1", "xdut.xcore.xoutput.en2", "xdut.xcore.xoutput.ep1", "xdut.xcore.xoutput.ep2"]
    assert drive.peak_pairs(units) == {"vce_p": ("xdut.pa_out_p", "xdut.xcore.xoutput.ep1"),
                                       "vce_n": ("xdut.pa_out_n", "xdut.xcore.xoutput.en1")}
    assert drive.peak_pairs(drive.output_units(CORE))["vce_p"] == ("xdut.pa_out_p", "xdut.xcore.xoutput_ep1")


@pytest.mark.parametrize("cut", ["X368 ", "Xoutput_XQP1 ", ".subckt pa60_core"])
def test_uneven_or_unlabelled_output_fails(cut):
    netlist = "\n".join(line for line in CORE.splitlines() if not line.startswith(cut))
    with pytest.raises(MeasurementError):
        drive.output_units(netlist)


def test_lowest_collector_emitter_voltage_in_the_window():
    t = np.linspace(0.0, 1e-9, 20001)
    carrier = np.cos(2 * np.pi * 60e9 * t)
    data = {"x": t, "src": 0.1 * carrier, "rf_out": 0.5 * carrier, "ivcc": np.full(t.size, -0.02),
            "c": 1.2 - 0.7 * carrier, "e1": 0.1 - 0.05 * carrier, "e2": 0.12 - 0.04 * carrier}
    # an earlier dip, outside the window, is not read
    data["c"][t < 0.5e-9] -= 0.5
    result = rfbench.measure_window(data, 1e-9, 12, trough={"one": ("c", "e1"), "two": ("c", "e2")},
                                    peak={"top": ("c", "e1")})
    assert result["one"] == pytest.approx(0.45, abs=1e-3)
    assert result["two"] == pytest.approx(0.42, abs=1e-3)
    assert result["top"] == pytest.approx(1.75, abs=1e-3)


def trial(gain, driver, phase=10.0, lows=(0.40, 0.35)):
    result = {"vce_p": 1.50, "vce_n": 1.55, "pout_dbm": 6.0, "pin_dbm": 6.0 - gain, "gain_db": gain,
              "phase_deg": phase, "pdc_w": 0.036, "idc_a": 0.03, "driver_db": driver}
    result.update({"vce_a": lows[0], "vce_b": lows[1]})
    return result


@pytest.mark.parametrize("lows", [(0.40, 0.35), (0.35, 0.40)])
def test_figures_of_a_trial(lows):
    small, reference = trial(21.0, 10.0, phase=4.0), trial(20.8, 9.9, phase=5.0)
    figures = drive.figures_of(trial(18.0, 9.5, lows=lows), small, reference, {"vce_a": (), "vce_b": ()})
    assert figures["gain_drop_db"] == pytest.approx(3.0)
    assert figures["driver_drop_db"] == pytest.approx(0.5)
    assert figures["ampm_deg"] == pytest.approx(5.0)
    assert figures["vce_min_v"] == pytest.approx(0.35)
    assert figures["vce_peak_v"] == pytest.approx(1.55)
    assert figures["supply_ma"] == pytest.approx(30.0)
    assert set(drive.figures_of(trial(18.0, 9.5))) == {"vce_peak_v"}
    with pytest.raises(MeasurementError):
        drive.figures_of(trial(18.0, 9.5), small, reference, {})


@pytest.mark.parametrize("first, second", [(-70.0, -62.0), (-62.0, -70.0)])
def test_worst_spur_of_the_two_nearest_trials(first, second):
    spurs = [(5.2, -40.0, 30e9), (5.95, first, 40e9), (6.08, second, 100e9)]
    (pout, spur, _), used = drive.worst_spur(spurs[::-1], 6.0, 2)
    assert spur == -62.0 and pout == (5.95 if first > second else 6.08)
    assert sorted(used) == [5.95, 6.08]
    (_, spur, _), used = drive.worst_spur(spurs[1:2], 6.0, 1)
    assert spur == first and used == [5.95]


def test_worst_spur_without_numbers_fails():
    with pytest.raises(MeasurementError):
        drive.worst_spur([(6.0, math.nan, 40e9), (5.9, -70.0, 30e9)], 6.0, 2)
    with pytest.raises(MeasurementError):
        drive.worst_spur([(6.0, -70.0, 40e9)], 6.0, 2)
