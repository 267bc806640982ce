import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pa60meas import spice  # noqa: E402
from pa60meas.errors import MeasurementError  # noqa: E402
from pa60meas.trim import first_rise, read_code, window_mean  # noqa: E402

LOGIC = ROOT / "logic" / "pa60_trim.sv"
TRIM_TEMP = 27
TRIM_VDD = 1.2
TRIM_REF = 4.04e-3
# Switching the MSB leaves a tail of about 30 ns on the DAC current, so the trial at code 8 after
# code 16 took up to 178 ns to decide on the extracted core. A 90 ns clock ended a fast_cold sample one code low.
CLOCK_PERIOD = 100e-9
CLOCK_DELAY = 10e-9
T_RESET = 60e-9
T_START = 160e-9
# trim_done rises on the 28th clock after the first one (2.81 us), and the current is within 20 ppm 270 ns later
T_STOP = 3.16e-6
STEP = 10e-9
CODE_BITS = 5
IQ_WINDOW = 100e-9


def trim_deck_head(corner, title, temp=TRIM_TEMP, vdd=TRIM_VDD):
    return corner.deck_head(title, temp, vdd)


def tester_lines(trim_ref=TRIM_REF, adaptive=True):
    level = "{vdd}" if adaptive else "0"
    return f"""
vcc vcc 0 {{vdd}}
rin rf_in 0 50
rout rf_out 0 50
vadaptive adaptive_src 0 {level}
radaptive adaptive_src adaptive_en 1k

* tester reference current, sourced into the pin
itester 0 trim_ref {trim_ref}
rtester trim_ref 0 10meg
ctester trim_ref 0 20p
"""


def compile_logic(workdir):
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / "pa60_trim.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", "pa60_trim", "-o", str(image), str(LOGIC)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError("iverilog failed on pa60_trim: " + (result.stderr or result.stdout).strip())
    return image.name


def search_deck(corner, image, trim_ref=TRIM_REF, adaptive=True):
    deck = trim_deck_head(corner, "* pa60 trim search with the logic in d_cosim")
    deck += tester_lines(trim_ref, adaptive)
    deck += f"""
* tester clock, reset and start through 50 ohm with 2 ns edges
* no pin capacitance: the bridge loads nothing, and a 50 ff pin (2.5 ps) restarts the step at picoseconds after every edge
vclock clock_src 0 pulse(0 {{vdd}} {CLOCK_DELAY:.4g} 2n 2n {CLOCK_PERIOD / 2 - 2e-9:.4g} {CLOCK_PERIOD:.4g})
rclock clock_src clk 50
vreset reset_src 0 pwl(0 0 {T_RESET:.4g} 0 {T_RESET + 2e-9:.4g} {{vdd}})
rreset reset_src rst_n 50
vstart start_src 0 pwl(0 0 {T_START:.4g} 0 {T_START + 2e-9:.4g} {{vdd}})
rstart start_src trim_start 50
chigh trim_high 0 50f

* fuse inputs held low, so the search alone drives the code
vfuse fuse_src 0 0
rfuse_valid fuse_src fuse_valid 50
rfuse0 fuse_src fuse_code0 50
rfuse1 fuse_src fuse_code1 50
rfuse2 fuse_src fuse_code2 50
rfuse3 fuse_src fuse_code3 50
rfuse4 fuse_src fuse_code4 50

* logic
* one threshold, so a clock edge never passes through x (that would count as two rising edges)
alevels [clk rst_n trim_start trim_high fuse_valid fuse_code4 fuse_code3 fuse_code2 fuse_code1 fuse_code0]
+ [d_clk d_rst_n d_start d_high d_fuse_valid d_fuse4 d_fuse3 d_fuse2 d_fuse1 d_fuse0] levels_in
alogic [d_clk d_rst_n d_start d_high d_fuse_valid d_fuse4 d_fuse3 d_fuse2 d_fuse1 d_fuse0]
+ [d_code4 d_code3 d_code2 d_code1 d_code0 d_en d_done d_range] trim_logic
adrive [d_code4 d_code3 d_code2 d_code1 d_code0 d_en d_done d_range]
+ [drive4 drive3 drive2 drive1 drive0 drive_en trim_done trim_range] levels_out
.model levels_in adc_bridge in_low=0.6 in_high=0.6
.model levels_out dac_bridge out_low=0 out_high=1.2 t_rise=1n t_fall=1n
.model trim_logic d_cosim simulation="ivlng" sim_args=["{image}"]
rcode0 drive0 code0 200
rcode1 drive1 code1 200
rcode2 drive2 code2 200
rcode3 drive3 code3 200
rcode4 drive4 code4 200
rtrim_en drive_en trim_en 200
cdone trim_done 0 50f
crange trim_range 0 50f

xdut rf_in rf_out vcc 0 code0 code1 code2 code3 code4 adaptive_en trim_en trim_ref trim_high pa60

* reltol 1e-3 halves the search's cpu. The 109 searches of a whole ci run found the same codes as at
* 1e-4, and in three of them the output current after trim moved by under 1e-7 of itself.
.control
set num_threads=1
option method=gear reltol=1e-3 klu
tran {STEP:.4g} {T_STOP:.4g}
wrdata search.txt v(code0) v(code1) v(code2) v(code3) v(code4) v(trim_done) v(trim_range) v(trim_en) v(trim_high)
+ v(trim_ref) i(l.xdut.xw_out_feed.lw)
.endc
.end
"""
    return deck


def read_search(path, vdd=TRIM_VDD):
    columns = [f"code{bit}" for bit in range(CODE_BITS)] + ["done", "range", "enable", "high", "trim_ref", "iq"]
    data = spice.read_wrdata(path, columns)
    t = data["x"]
    t_done = first_rise(t, data["done"], vdd / 2)
    if t_done is None:
        raise MeasurementError("trim_done never rose in the search")
    after = t >= t_done + 20e-9
    if t[-1] - t_done < 2 * IQ_WINDOW or not (data["done"][after] > vdd / 2).all():
        raise MeasurementError("trim_done rose too late to read the code, or fell again")
    return {
        "code": read_code([data[f"code{bit}"][-1] for bit in range(CODE_BITS)], vdd),
        "t_done": t_done,
        "range": bool(data["range"][-1] > vdd / 2),
        "iq": window_mean(t, data["iq"], t[-1] - IQ_WINDOW, t[-1]),
    }


def search_details(corner, name="trim_search", trim_ref=TRIM_REF, adaptive=True):
    """Trim search at 27 C and 1.2 V on the corner's process, with the output current after it."""
    workdir = Path(corner.workdir)
    image = compile_logic(workdir)
    corner.run(search_deck(corner, image, trim_ref, adaptive), name)
    result = read_search(workdir / "search.txt")
    print(f"trim search ended at code {result['code']} at {result['t_done'] * 1e6:.3f} us,"
          f" trim_range {int(result['range'])}, output pair {result['iq'] * 1e3:.4f} mA after it")
    return result


def search(corner, name="trim_search", trim_ref=TRIM_REF, adaptive=True):
    return search_details(corner, name, trim_ref, adaptive)["code"]


# a step to code 16 settles within 0.01% in 300 ns
PHASE = 500e-9
WINDOW = 100e-9
EDGE = 2e-9


def pwl(levels, lead=0.0):
    """PWL text holding each level for one phase, with EDGE transitions starting `lead` into the phase."""
    points = [f"0 {levels[0]}"]
    for index in range(1, len(levels)):
        start = index * PHASE + lead
        points.append(f"{start:.6g} {levels[index - 1]}")
        points.append(f"{start + EDGE:.6g} {levels[index]}")
    return "pwl(" + " ".join(points) + ")"


def phases_deck(corner, phases, temp, vdd):
    """Transient through phases of (code, trim_en, tester on) at the given temperature and supply."""
    deck = trim_deck_head(corner, "* pa60 quiescent current in trim and mission modes", temp, vdd)
    high = "{vdd}"
    deck += tester_lines(0.0).replace(f"itester 0 trim_ref 0.0", "itester 0 trim_ref "
                                      + pwl([TRIM_REF if tester else 0.0 for _, _, tester in phases], 25e-9))
    for bit in range(CODE_BITS):
        levels = [high if (code >> bit) & 1 else "0" for code, _, _ in phases]
        deck += f"vcode{bit} drive{bit} 0 {pwl(levels, 50e-9)}\nrcode{bit} drive{bit} code{bit} 200\n"
    # trim_en rises after the tester starts forcing and falls before it stops
    enables = [enable for _, enable, _ in phases]
    points = ["0 " + (high if enables[0] else "0")]
    for index in range(1, len(phases)):
        if enables[index] != enables[index - 1]:
            start = index * PHASE + (50e-9 if enables[index] else 0.0)
            points.append(f"{start:.6g} " + (high if enables[index - 1] else "0"))
            points.append(f"{start + EDGE:.6g} " + (high if enables[index] else "0"))
    deck += f"vtrim_en drive_en 0 pwl({' '.join(points)})\nrtrim_en drive_en trim_en 200\nchigh trim_high 0 50f\n"
    deck += f"""
xdut rf_in rf_out vcc 0 code0 code1 code2 code3 code4 adaptive_en trim_en trim_ref trim_high pa60

.control
set num_threads=1
option method=gear reltol=1e-4 klu
tran {STEP:.4g} {len(phases) * PHASE:.6g}
wrdata phases.txt i(l.xdut.xw_out_feed.lw) i(vcc) v(trim_ref) v(xdut.xcomparator.replica_e1)
+ v(xdut.pa_out_p) v(xdut.vb_out) v(trim_high)
.endc
.end
"""
    return deck


def phase_averages(path, count, window=WINDOW):
    names = ["iq", "ivcc", "collector", "emitter", "output_collector", "vb_out", "high"]
    data = spice.read_wrdata(path, names)
    return [{name: window_mean(data["x"], data[name], (index + 1) * PHASE - window, (index + 1) * PHASE)
             for name in names} for index in range(count)]


def run_phases(corner, phases, temp, vdd, name):
    corner.run(phases_deck(corner, phases, temp, vdd), name)
    return phase_averages(Path(corner.workdir) / "phases.txt", len(phases))


if __name__ == "__main__":
    from rfbench import Corner
    try:
        search(Corner())
    except MeasurementError as error:
        raise SystemExit(str(error)) from None
