import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from rfbench import ROOT, Corner  # noqa: E402
from pa60meas import spice  # noqa: E402
from pa60meas.errors import MeasurementError  # noqa: E402
from pa60meas.lines import insert_lines  # noqa: E402

# crossed collector lines as drawn, keyed by (base net, collector net) of the capacitor each one feeds
LINE_UM = {
    ("pa_in_n", "pa_out_p"): 26.6,
    ("pa_in_p", "pa_out_n"): 27.9,
    ("drv_in_n", "drv_out_p"): 29.4,
    ("drv_in_p", "drv_out_n"): 30.7,
}

# the first case has no line, so it repeats the stability bench
CASES = (
    ("extracted", None, 1.0, 0.0),
    ("line_0p5", 0.5, 1.0, 0.0),
    ("line_1p0", 1.0, 1.0, 0.0),
    ("line_1p5", 1.5, 1.0, 0.0),
    ("line_1p0_cap_0p9", 1.0, 0.9, 0.0),
    ("line_1p0_cap_1p1", 1.0, 1.1, 0.0),

    # shorter crossings, and the capacitance window at half the drawn inductance
    ("line_0p6", 0.6, 1.0, 0.0),
    ("line_0p7", 0.7, 1.0, 0.0),
    ("line_0p8", 0.8, 1.0, 0.0),
    ("line_0p5_cap_0p9", 0.5, 0.9, 0.0),
    ("line_0p5_cap_1p1", 0.5, 1.1, 0.0),

    # damping study, resistance in ohms added to each drawn line
    ("line_1p0_r3", 1.0, 1.0, 3.0),
    ("line_1p0_r6", 1.0, 1.0, 6.0),
    ("line_1p0_r12", 1.0, 1.0, 12.0),
    ("line_1p0_r24", 1.0, 1.0, 24.0),
    ("line_1p0_r12_cap_0p85", 1.0, 0.85, 12.0),
    ("line_1p0_r12_cap_1p15", 1.0, 1.15, 12.0),
)

FIGURES = ("k_dm_min", "mu_dm_min", "k_cm_min", "mu_cm_min")
CODE_LINE = re.compile(r"^code (0|31) (\w+) (\S+) at (\S+) GHz$")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


def stability_deck(title, header, netlist):
    body = (ROOT / "benches" / "stability.sp").read_text().splitlines()[1:]
    lines = [title, header.rstrip(), f".include {netlist}"]
    lines += [line.replace("$ROOT", str(ROOT)) for line in body]
    return "\n".join(lines) + "\n"


def read_post(text):
    """Least figure over both codes with its frequency, from the stability post script's output."""
    per_code = {}
    least = {}
    for line in text.splitlines():
        if match := CODE_LINE.match(line):
            code, name, value, ghz = match.groups()
            per_code[(int(code), name)] = (float(value), float(ghz))
        elif match := FIGURE_LINE.match(line):
            least[match.group(1)] = float(match.group(2))
        else:
            raise MeasurementError(f"unparsed line from the stability post script: {line!r}")
    result = {}
    for name in FIGURES:
        codes = [per_code[(code, name)] for code in (31, 0) if (code, name) in per_code]
        if len(codes) != 2 or name not in least:
            raise MeasurementError(f"stability post script gave no {name} for both codes")
        value, ghz = min(codes, key=lambda pair: pair[0])
        code = (31, 0)[codes.index((value, ghz))]
        if abs(value - least[name]) > 6e-5 * max(1.0, abs(value)):
            raise MeasurementError(f"{name} {least[name]} disagrees with its per-code value {value}")
        result[name] = (least[name], ghz, code)
    return result


def main():
    corner = Corner()
    extracted = corner.workdir / "extracted.spice"
    shutil.copyfile(corner.netlist, extracted)
    text = extracted.read_text()

    figures = {}
    cpu = 0.0
    for case, scale, area, resistance in CASES:
        folder = corner.workdir / case
        folder.mkdir(exist_ok=True)
        if scale is None:
            netlist = extracted
        else:
            netlist = folder / "cells.spice"
            netlist.write_text(insert_lines(text, LINE_UM, scale=scale, area=area, resistance=resistance))
        deck = stability_deck(f"* pa60 line sweep, {case}, {corner.name}", corner.header, netlist.resolve())
        before = os.times().children_user
        spice.run(deck, folder, "stability")
        cpu += os.times().children_user - before

        post = subprocess.run([sys.executable, str(ROOT / "benches" / "stability_post.py")], cwd=ROOT,
                              env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)
        if post.returncode != 0:
            raise MeasurementError(f"stability post script failed on {case}: {post.stderr.strip()[-300:]}")
        result = read_post(post.stdout)

        for name, (value, ghz, code) in result.items():
            print(f"case {case}: {name} {value:.4f} at {ghz:.1f} GHz, code {code}")
            figures[f"{case}_{name}"] = value
            figures[f"{case}_{name.removesuffix('_min')}_ghz"] = ghz

    print(f"simulation cpu {cpu:.1f} s")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        raise SystemExit(f"line sweep bench failed: {error}") from None
