import argparse
import math
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from rfbench import F0, Corner, print_figures  # noqa: E402
from pa60meas import spice  # noqa: E402
from pa60meas.errors import MeasurementError  # noqa: E402
from pa60meas.lines import insert_lines  # noqa: E402
from ac import ac_deck, transducer_gain_db  # noqa: E402
from compress import compression  # noqa: E402
from line_sweep import LINE_UM  # noqa: E402
from trim_search import search  # noqa: E402

PEAK_BAND = (40e9, 80e9)


def gain_peak(freq, gain, band=PEAK_BAND):
    """Frequency and gain of the largest gain inside band, refined by a parabola through the three
    samples around it."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if freq.ndim != 1 or freq.shape != gain.shape:
        raise MeasurementError("frequency and gain are not two columns of equal length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise MeasurementError("the ac sweep holds a value that is not a number")
    if freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise MeasurementError("the ac sweep's frequencies do not rise")

    inside = np.flatnonzero((freq >= band[0]) & (freq <= band[1]))
    if inside.size < 3:
        raise MeasurementError(f"fewer than 3 ac points from {band[0] / 1e9:g} to {band[1] / 1e9:g} GHz")
    k = inside[int(np.argmax(gain[inside]))]

    # a largest value on the band's edge is no peak, so it is reported as a failure
    if k in (inside[0], inside[-1]):
        raise MeasurementError(f"the gain has no peak from {band[0] / 1e9:g} to {band[1] / 1e9:g} GHz"
                               f" (largest at {freq[k] / 1e9:.2f} GHz)")

    ghz = freq[k - 1:k + 2] / 1e9
    a, b, c = np.polyfit(ghz - ghz[1], gain[k - 1:k + 2], 2)
    if a >= 0:
        return float(freq[k]), float(gain[k])
    offset = -b / (2 * a)
    return float((ghz[1] + offset) * 1e9), float(c - b * b / (4 * a))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--scale", type=float, required=True,
                        help="inductance of the drawn neutralization lines as a multiple, 0 for none")
    args = parser.parse_args()
    if not math.isfinite(args.scale) or args.scale < 0:
        raise MeasurementError(f"line scale must be a finite number of at least 0, got {args.scale}")

    # signoff's own netlist in the run folder is cells.spice, so the copy takes another name
    corner = Corner()
    netlist = corner.workdir / "bench_cells.spice"
    shutil.copyfile(corner.netlist, netlist)
    if args.scale:
        netlist.write_text(insert_lines(netlist.read_text(), LINE_UM, scale=args.scale))
    corner.netlist = netlist.resolve()
    print(f"netlist {corner.netlist}, lines at {args.scale:g} times the drawn inductance")

    code = search(corner)

    # small-signal sweep
    corner.run(ac_deck(corner, code), "ac")
    data = spice.read_wrdata(corner.workdir / "ac.txt", ["re", "im"])
    gain = transducer_gain_db(data)
    if not np.all(np.isfinite(gain)):
        raise MeasurementError("the ac gain holds a value that is not a number")
    gain_60 = float(np.interp(F0, data["x"], gain))
    peak_hz, peak_db = gain_peak(data["x"], gain)
    print(f"code {code}, ac gain {gain_60:.2f} dB at 60 GHz, peak {peak_db:.2f} dB at {peak_hz / 1e9:.2f} GHz")

    # compression from below and above
    small, up, down = compression(corner, code)
    print(f"simulation cpu {corner.cpu_seconds:.1f} s")
    print_figures({
        "ac_gain_60_db": gain_60,
        "ac_peak_ghz": peak_hz / 1e9,
        "ac_peak_db": peak_db,
        "compress_gain_db": small["gain_db"],
        "op1db_up_dbm": up["pout_dbm"],
        "op1db_down_dbm": down["pout_dbm"],
        "updown_db": up["pout_dbm"] - down["pout_dbm"],
        "ip1db_dbm": up["pin_dbm"],
        "driver_drop_db": small["driver_db"] - up["driver_db"],
        "code": code,
    })


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        raise SystemExit(f"lines rf bench failed: {error}") from None
