import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from ac import band_edges, transducer_gain_db  # noqa: E402
from rfbench import F0, LOAD_OHMS, SOURCE_OHMS, TOP, Corner, code_sources, print_figures  # noqa: E402
from trim_search import TRIM_TEMP, TRIM_VDD  # noqa: E402
from pa60meas import spice  # noqa: E402
from pa60meas.errors import MeasurementError  # noqa: E402
from pa60meas.trim import window_mean  # noqa: E402

TARGET = 8.0e-3
CODES = 32
PHASE = 150e-9
EDGE = 2e-9
WINDOW = 50e-9
TRIM_PINS = ("trim_en", "trim_ref", "trim_high")


def shell(path):
    """The top level's coils, feeds and decoupling around the core, without the comparator.

    The core's own configuration lists pa60_core alone, so the comparator and its trim pins
    are left out of the top level's text and the core comes from the extracted netlist.
    """
    lines = []
    for line in TOP.read_text().splitlines():
        words = line.split()
        if not words:
            lines.append(line)
            continue
        if words[0].lower() == ".include" and "pa60_core" in line:
            continue
        if words[0].lower() == "xcomparator":
            continue
        if words[0].lower() == ".subckt" and words[1] == "pa60":
            line = " ".join(word for word in words if word not in TRIM_PINS)
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")
    return path


def head(corner, title, shell_path, temp=None, vdd=None):
    lines = [title, corner.header.rstrip()]
    if temp is not None:
        lines.append(f".temp {temp}")
    if vdd is not None:
        lines.append(f".param vdd={vdd}")
    lines += [f".include {corner.netlist}", f".include {shell_path}"]
    return "\n".join(lines) + "\n"


def code_pwl(bit):
    points = ["0 0"]
    for code in range(1, CODES):
        start = code * PHASE
        before = "{vdd}" if ((code - 1) >> bit) & 1 else "0"
        after = "{vdd}" if (code >> bit) & 1 else "0"
        points.append(f"{start:.6g} {before}")
        points.append(f"{start + EDGE:.6g} {after}")
    return "pwl(" + " ".join(points) + ")"


def sweep_deck(corner, shell_path):
    deck = head(corner, "* pa60_core output pair idle current against code", shell_path, TRIM_TEMP, TRIM_VDD)
    deck += "\nvcc vcc 0 {vdd}\nrin rf_in 0 50\nrout rf_out 0 50\n"
    deck += "vadaptive adaptive_src 0 {vdd}\nradaptive adaptive_src adaptive_en 1k\n"
    for bit in range(5):
        deck += f"vcode{bit} drive{bit} 0 {code_pwl(bit)}\nrcode{bit} drive{bit} code{bit} 200\n"
    deck += f"""xdut rf_in rf_out vcc 0 code0 code1 code2 code3 code4 adaptive_en pa60

.control
set num_threads=1
option method=gear reltol=1e-4
tran 2n {CODES * PHASE:.6g}
wrdata sweep.txt i(l.xdut.xw_out_feed.lw)
.endc
.end
"""
    return deck


def ac_deck(corner, shell_path, code):
    deck = head(corner, "* pa60_core small-signal gain in the top level's coils", shell_path)
    deck += f"""
vcc vcc 0 {{vdd}}
{code_sources(code)}
vadaptive adaptive_src 0 {{vdd}}
radaptive adaptive_src adaptive_en 1k
xdut rf_in rf_out vcc 0 code0 code1 code2 code3 code4 adaptive_en pa60
vsrc src 0 dc 0 ac 1
rsrc src rf_in {SOURCE_OHMS}
rload rf_out 0 {LOAD_OHMS}

.control
set num_threads=1
option method=gear reltol=1e-4
save v(rf_out) i(l.xdut.xw_out_feed.lw)
op
let output_pair = i(l.xdut.xw_out_feed.lw)
print output_pair
ac lin 241 30e9 90e9
wrdata ac.txt vr(rf_out) vi(rf_out)
.endc
.end
"""
    return deck


def nearest_code(t, current):
    means = [window_mean(t, current, (code + 1) * PHASE - WINDOW, (code + 1) * PHASE) for code in range(CODES)]
    code = int(np.argmin([abs(value - TARGET) for value in means]))
    return code, means


def main():
    corner = Corner()
    shell_path = shell(corner.workdir / "pa60_shell.spice")
    corner.run(sweep_deck(corner, shell_path), "sweep")
    data = spice.read_wrdata(corner.workdir / "sweep.txt", ["iq"])
    code, means = nearest_code(data["x"], data["iq"])
    print(f"output pair idle current at 27 C and 1.2 V: {means[0] * 1e3:.3f} mA at code 0,"
          f" {means[-1] * 1e3:.3f} mA at code 31, {means[code] * 1e3:.3f} mA at code {code}")

    text = corner.run(ac_deck(corner, shell_path, code), "ac")
    current = spice.measures(text, ["output_pair"])["output_pair"]
    ac = spice.read_wrdata(corner.workdir / "ac.txt", ["re", "im"])
    gain = transducer_gain_db(ac)
    f_peak, g_peak, _, _ = band_edges(ac["x"], gain)
    print(f"output pair {current * 1e3:.3f} mA at the corner's operating point,"
          f" peak gain {g_peak:.2f} dB at {f_peak / 1e9:.1f} GHz")
    print(f"simulation cpu {corner.cpu_seconds:.1f} s")
    print_figures({"code": code, "gain_db": float(np.interp(F0, ac["x"], gain))})


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        raise SystemExit(str(error)) from None
