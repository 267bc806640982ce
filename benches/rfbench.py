import math
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pa60meas import spice  # noqa: E402
from pa60meas.errors import MeasurementError  # noqa: E402
from pa60meas.fourier import harmonic, power_dbm, wrap_degrees  # noqa: E402

F0 = 60e9
TOP = ROOT / "spice" / "pa60.spice"
SOURCE_OHMS = 50.0
LOAD_OHMS = 50.0

RF_OPTIONS = "option method=trap reltol=1e-3 klu"

# At 1 ps the 60 GHz gain reads about 0.3 dB low against 0.25 ps, which moves time constants and
# settling little. Near the 1 dB point the gain falls only 0.18 dB per dB of drive, so there the same
# error read OP1dB 0.4 dB low at tt, and compression is stepped at 0.25 ps.
RF_STEP = "1p"
COMPRESSION_STEP = "0.25p"

# differential nets read by the benches
DRIVER_COLLECTORS = ("xdut.drv_out_p", "xdut.drv_out_n")
OUTPUT_COLLECTORS = ("xdut.pa_out_p", "xdut.pa_out_n")
# emitters of the first output unit on each side, named by their labels in the drawn core
OUTPUT_EMITTERS = ("xdut.xcore.xoutput_ep1", "xdut.xcore.xoutput_en1")


class Corner:
    def __init__(self):
        try:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
            self.workdir = Path(os.environ["SIGNOFF_DIR"])
        except (KeyError, OSError) as error:
            raise SystemExit(f"not run by signoff: {error}") from None
        self.cpu_seconds = 0.0

    def deck_head(self, title, temp=None, vdd=None):
        lines = [title, self.header.rstrip()]
        if temp is not None:
            lines.append(f".temp {temp}")
        if vdd is not None:
            lines.append(f".param vdd={vdd}")
        lines.append(f".include {self.netlist}")
        lines.append(f".include {TOP}")
        return "\n".join(lines) + "\n"

    def run(self, deck, name):
        start = time.process_time()
        before = os.times()
        text = spice.run(deck, self.workdir, name)
        after = os.times()
        self.cpu_seconds += (after.children_user - before.children_user) + (time.process_time() - start)
        return text


def code_sources(code, vdd_expr="{vdd}"):
    if not 0 <= code <= 31:
        raise MeasurementError(f"code {code} out of range")
    lines = []
    for bit in range(5):
        level = vdd_expr if (code >> bit) & 1 else "0"
        lines.append(f"vcode{bit} drive{bit} 0 {level}")
        lines.append(f"rcode{bit} drive{bit} code{bit} 200")
    return "\n".join(lines)


def source_amplitude(level_dbm):
    """Open-circuit amplitude of a source behind SOURCE_OHMS that makes this available power."""
    return math.sqrt(8 * SOURCE_OHMS * 10 ** (level_dbm / 10) * 1e-3)


def level_starts(count, hold, ramp, start):
    holds = list(hold) if np.ndim(hold) else [hold] * count
    if len(holds) != count:
        raise MeasurementError("one hold a level, or one for all")
    return holds, start + np.concatenate(([0.0], np.cumsum([ramp + h for h in holds])))


def rf_source(levels_dbm, hold, ramp=100e-12, start=100e-12):
    """Source lines for a 60 GHz sine whose envelope steps through available powers.

    Only the envelope is a PWL, and a B source multiplies it by the carrier. A PWL
    carrier puts a breakpoint on every sample, and ngspice restarts at first order
    with a tenth of the step after each one, which more than doubles the run time.
    Returns the lines (nodes src and 0), the end time and the start of each level.
    """
    holds, starts = level_starts(len(levels_dbm), hold, ramp, start)
    points = ["0 0", f"{start:.6e} 0"]
    for t0, h, level in zip(starts, holds, levels_dbm):
        amplitude = source_amplitude(level)
        points += [f"{t0 + ramp:.6e} {amplitude:.6e}", f"{t0 + ramp + h:.6e} {amplitude:.6e}"]
    lines = (f"venvelope envelope 0 pwl({' '.join(points)})\n"
             f"bsource src 0 v = v(envelope) * sin(2 * pi * {F0:.6g} * (time - {start:.6e}))\n")
    return lines, starts[-1], list(starts[:-1])


def fixture(corner, code, adaptive=True):
    """Supply, code pins, mode pins and the dut, with rf_in and rf_out left to the bench.

    adaptive is a mode (True closes the loop) or the text of a source for adaptive_en.
    """
    level = adaptive if isinstance(adaptive, str) else ("{vdd}" if adaptive else "0")
    return f"""
vcc vcc 0 {{vdd}}
{code_sources(code)}
vadaptive adaptive_src 0 {level}
radaptive adaptive_src adaptive_en 1k
vtrim trim_src 0 0
rtrim trim_src trim_en 200
rref trim_ref 0 1meg
chigh trim_high 0 50f
xdut rf_in rf_out vcc 0 code0 code1 code2 code3 code4 adaptive_en trim_en trim_ref trim_high pa60
"""


def rf_deck(corner, code, levels_dbm, hold, adaptive=True, nodes=(), step=COMPRESSION_STEP, vectors=None,
            name="rf", title="* pa60 rf transient"):
    """Deck of one transient through the input levels, saving vectors (by default the source, the output,
    the supply current and the nodes) into name.txt."""
    source, t_end, starts = rf_source(levels_dbm, hold)
    saves = list(vectors) if vectors else ["v(src)", "v(rf_out)", "i(vcc)"] + [f"v({node})" for node in nodes]
    deck = corner.deck_head(title)
    deck += fixture(corner, code, adaptive)
    deck += f"""
{source}rsrc src rf_in {SOURCE_OHMS}
rload rf_out 0 {LOAD_OHMS}

.control
set num_threads=1
{RF_OPTIONS}
save {" ".join(saves)}
tran {step} {t_end:.4e}
wrdata {name}.txt {" ".join(saves)}
.endc
.end
"""
    return deck, list(starts[1:]) + [t_end], ["src", "rf_out", "ivcc"] + list(nodes)


def measure_window(data, t_end, periods, differential=None, peak=None, trough=None):
    """Fundamental powers, gain and phase over whole periods ending at t_end.

    differential: dict of name to a node pair, read as the pair's fundamental
    against the source in dB; peak: dict of name to a node pair, read as the
    largest difference of the pair over the window; trough: the same, read as
    the smallest difference.
    """
    t = data["x"]
    src_amp, src_phase = harmonic(t, data["src"], F0, t_end, periods)
    out_amp, out_phase = harmonic(t, data["rf_out"], F0, t_end, periods)
    pin = power_dbm(src_amp / 2, SOURCE_OHMS)
    pout = power_dbm(out_amp, LOAD_OHMS)
    mask = (t >= t_end - periods / F0) & (t <= t_end)
    if mask.sum() < 3:
        raise MeasurementError(f"fewer than 3 samples in the window ending at {t_end:.4g} s")
    supply = -np.trapezoid(data["ivcc"][mask], t[mask]) / (t[mask][-1] - t[mask][0])
    result = {
        "pin_dbm": pin,
        "pout_dbm": pout,
        "gain_db": pout - pin,
        "phase_deg": wrap_degrees(out_phase - src_phase),
        "idc_a": supply,
    }
    for name, (plus, minus) in (differential or {}).items():
        amp, _ = harmonic(t, data[plus] - data[minus], F0, t_end, periods)
        result[name] = 20 * math.log10(amp / src_amp)
    for name, (high, low) in (peak or {}).items():
        result[name] = float(np.max(data[high][mask] - data[low][mask]))
    for name, (high, low) in (trough or {}).items():
        result[name] = float(np.min(data[high][mask] - data[low][mask]))
    return result


def run_levels(corner, code, levels_dbm, name, hold=0.5e-9, periods=18, adaptive=True,
               differential=None, peak=None, step=COMPRESSION_STEP, trough=None, last=None):
    """One transient through the input levels; a measurement at the end of each hold.

    last: function of the traces and the end of the last hold, whose figures join the last result.
    """
    nodes = []
    for pair in [*(differential or {}).values(), *(peak or {}).values(), *(trough or {}).values()]:
        nodes += [node for node in pair if node not in nodes]
    deck, windows, columns = rf_deck(corner, code, levels_dbm, hold, adaptive, nodes, step)
    corner.run(deck, name)
    data = spice.read_wrdata(corner.workdir / "rf.txt", columns)
    results = []
    for t_end in windows:
        result = measure_window(data, t_end, periods, differential, peak, trough)
        result["pdc_w"] = result["idc_a"] * corner.vdd
        results.append(result)
    if last:
        results[-1].update(last(data, windows[-1]))
    return results


def print_figures(figures):
    for name, value in figures.items():
        if value is None or not math.isfinite(value):
            raise SystemExit(f"figure {name} is not a number")
        print(f"{name} = {value:.6g}")
