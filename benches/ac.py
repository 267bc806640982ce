import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from rfbench import F0, LOAD_OHMS, SOURCE_OHMS, Corner, fixture, print_figures  # noqa: E402
from pa60meas.errors import MeasurementError  # noqa: E402
from trim_search import search  # noqa: E402
from pa60meas import spice  # noqa: E402


def ac_deck(corner, code):
    deck = corner.deck_head("* pa60 small-signal gain")
    deck += fixture(corner, code)
    deck += f"""
vsrc src 0 dc 0 ac 1
rsrc src rf_in {SOURCE_OHMS}
rload rf_out 0 {LOAD_OHMS}

.control
set num_threads=1
option method=gear reltol=1e-4
save v(rf_out) i(vcc) i(l.xdut.xw_out_feed.lw) i(l.xdut.xw_is_feed.lw)
op
let supply = -i(vcc)
let output_pair = i(l.xdut.xw_out_feed.lw)
let driver = i(l.xdut.xw_is_feed.lw)
print supply output_pair driver
ac lin 241 30e9 90e9
wrdata ac.txt vr(rf_out) vi(rf_out)
.endc
.end
"""
    return deck


def transducer_gain_db(data):
    # 1 v source behind 50 ohm, so 2 v(rf_out) is the gain in voltage
    volts = data["re"] + 1j * data["im"]
    return 20 * np.log10(2 * np.abs(volts)) + 10 * np.log10(SOURCE_OHMS / LOAD_OHMS)


def band_edges(freq, gain, drop=3.0):
    peak = int(np.argmax(gain))
    level = gain[peak] - drop
    below = np.flatnonzero(gain[:peak] < level)
    above = np.flatnonzero(gain[peak:] < level)
    low = np.interp(level, [gain[below[-1]], gain[below[-1] + 1]], [freq[below[-1]], freq[below[-1] + 1]]) \
        if below.size else None
    if above.size:
        k = peak + above[0]
        high = np.interp(level, [gain[k], gain[k - 1]], [freq[k], freq[k - 1]])
    else:
        high = None
    return freq[peak], gain[peak], low, high


def main():
    corner = Corner()
    code = search(corner)
    text = corner.run(ac_deck(corner, code), "ac")
    currents = spice.measures(text, ["supply", "output_pair", "driver"])
    data = spice.read_wrdata(corner.workdir / "ac.txt", ["re", "im"])
    freq = data["x"]
    gain = transducer_gain_db(data)
    gain_60 = float(np.interp(F0, freq, gain))
    f_peak, g_peak, low, high = band_edges(freq, gain)
    edge = lambda f: "beyond the sweep" if f is None else f"{f / 1e9:.1f} GHz"  # noqa: E731
    print(f"code {code}, at the operating point: supply {currents['supply'] * 1e3:.3f} mA,"
          f" output pair {currents['output_pair'] * 1e3:.3f} mA, driver {currents['driver'] * 1e3:.3f} mA")
    print(f"peak gain {g_peak:.2f} dB at {f_peak / 1e9:.1f} GHz, 3 dB band from {edge(low)} to {edge(high)}")
    print(f"simulation cpu {corner.cpu_seconds:.1f} s")
    print_figures({"gain_db": gain_60, "code": code})


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        raise SystemExit(str(error)) from None
