import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from compress import compression  # noqa: E402
from rfbench import Corner, print_figures  # noqa: E402
from pa60meas.errors import MeasurementError  # noqa: E402
from trim_search import search_details  # noqa: E402


def use_listed_seed(corner, seeds):
    """Give sample k of the run the k-th listed mismatch seed, so chosen samples of another bench repeat."""
    try:
        index = int(os.environ["SIGNOFF_SEED"]) % 10000
    except (KeyError, ValueError):
        raise MeasurementError("--seeds needs a mismatch run (signoff sim --samples)") from None
    if not 1 <= index <= len(seeds):
        raise MeasurementError(f"sample {index} has no listed seed among {seeds}")
    header, count = re.subn(r"^\.option seed=\d+", f".option seed={seeds[index - 1]}", corner.header, flags=re.M)
    if count != 1:
        raise MeasurementError("the corner header has no single seed line")
    corner.header = header
    print(f"mismatch seed {seeds[index - 1]}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seeds", type=lambda text: [int(word) for word in text.split(",")])
    arguments = parser.parse_args()
    corner = Corner()
    if arguments.seeds:
        use_listed_seed(corner, arguments.seeds)

    # each mode trimmed on its own, so both start from the same quiescent current
    closed = search_details(corner, "trim_closed", adaptive=True)
    opened = search_details(corner, "trim_open", adaptive=False)
    print(f"loop closed: code {closed['code']}, output pair {closed['iq'] * 1e3:.4f} mA after trim")
    print(f"loop open: code {opened['code']}, output pair {opened['iq'] * 1e3:.4f} mA after trim")

    results = {}
    for mode, found, adaptive in (("closed", closed, True), ("open", opened, False)):
        small, up, down = compression(corner, found["code"], adaptive, f"loop_{mode}")
        results[mode] = min(up["pout_dbm"], down["pout_dbm"])
        print(f"loop {mode}: small-signal gain {small['gain_db']:.3f} dB, OP1dB {up['pout_dbm']:.3f} dBm from below,"
              f" {down['pout_dbm']:.3f} dBm from above")

    print(f"simulation cpu {corner.cpu_seconds:.1f} s")
    print_figures({
        "op1db_gain_db": results["closed"] - results["open"],
        "op1db_closed_dbm": results["closed"],
        "op1db_open_dbm": results["open"],
        "code_closed": closed["code"],
        "code_open": opened["code"],
    })


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        raise SystemExit(str(error)) from None
