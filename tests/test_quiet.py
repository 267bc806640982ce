import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from pa60meas.errors import MeasurementError

spec = importlib.util.spec_from_file_location("quiet_post", Path(__file__).resolve().parent.parent / "benches" / "quiet_post.py")
quiet_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(quiet_post)


def quiet_time(fine_step=0.5e-12):
    coarse = np.arange(400e-9, 500e-9, 1e-9)
    fine = np.arange(500e-9, quiet_post.WINDOW[1] + fine_step / 2, fine_step)
    return np.concatenate((coarse, fine))


def write_quiet(path, t, tones):
    """wrdata columns for every node: bias level, a settling tail, a little noise and the given tones."""
    bias = {"rf_out": 0.0, "out_p": 1.18, "out_n": 1.18, "vb_out": 0.89, "vb_drv_ct": 0.82,
            "is_pct": 1.19, "is_sct": 0.89, "out_pct": 1.19}
    rng = np.random.default_rng(5)
    columns = []
    for name in quiet_post.NODES:
        v = bias[name] + 1e-4 * np.exp(-(t - t[0]) / 50e-9) + 1e-8 * rng.standard_normal(t.size)
        for amplitude, freq in tones.get(name, []):
            v = v + amplitude * np.cos(2 * np.pi * freq * t + 0.4)
        columns += [t, v]
    np.savetxt(path, np.column_stack(columns))
    return path


def test_known_tones(tmp_path):
    path = write_quiet(tmp_path / "quiet.txt", quiet_time(), {"rf_out": [(1e-3, 60e9)], "is_pct": [(3e-3, 40e9)]})
    out_dbm, internal_dbv, lines = quiet_post.measure(path)
    assert out_dbm == pytest.approx(-50.0, abs=0.3)
    assert internal_dbv == pytest.approx(20 * math.log10(3e-3), abs=0.3)
    assert any(line.startswith("is_pct largest tone") and "40.0" in line for line in lines)


def test_worst_internal_tone_in_either_order(tmp_path):
    first = write_quiet(tmp_path / "first.txt", quiet_time(),
                        {"out_p": [(1e-3, 90e9)], "out_n": [(-1e-3, 90e9)], "vb_out": [(0.5e-3, 20e9)]})
    second = write_quiet(tmp_path / "second.txt", quiet_time(),
                         {"out_p": [(0.1e-3, 90e9)], "out_n": [(-0.1e-3, 90e9)], "vb_out": [(4e-3, 20e9)]})
    assert quiet_post.measure(first)[1] == pytest.approx(20 * math.log10(2e-3), abs=0.3)
    assert quiet_post.measure(second)[1] == pytest.approx(20 * math.log10(4e-3), abs=0.3)


def test_collectors_split_into_differential_and_common_mode():
    t = quiet_time()
    tone = np.cos(2 * np.pi * 60e9 * t)
    data = {name: np.full_like(t, 1.0) for name in quiet_post.NODES}
    data["out_p"] = 1.18 + 1e-3 * tone
    data["out_n"] = 1.18 - 1e-3 * tone
    traces = quiet_post.bias_traces(data)
    assert np.max(np.abs(traces["collectors_dm"])) == pytest.approx(2e-3, rel=1e-6)
    assert np.ptp(traces["collectors_cm"]) < 1e-12


def test_coarse_step_in_window_fails(tmp_path):
    path = write_quiet(tmp_path / "quiet.txt", quiet_time(fine_step=2e-12), {"rf_out": [(1e-3, 60e9)]})
    with pytest.raises(MeasurementError, match="time step"):
        quiet_post.measure(path)


def test_trace_ending_before_window_fails(tmp_path):
    t = quiet_time()
    path = write_quiet(tmp_path / "quiet.txt", t[t < 505e-9], {})
    with pytest.raises(MeasurementError):
        quiet_post.measure(path)


def test_trace_starting_at_the_kicks_fails(tmp_path):
    t = quiet_time()
    path = write_quiet(tmp_path / "quiet.txt", t[t >= quiet_post.KICK], {})
    with pytest.raises(MeasurementError, match="before the kicks"):
        quiet_post.measure(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        quiet_post.measure(tmp_path / "quiet.txt")


@pytest.mark.parametrize("garble", ["text", "columns"])
def test_garbled_file_fails(tmp_path, garble):
    path = write_quiet(tmp_path / "quiet.txt", quiet_time(), {})
    rows = path.read_text().splitlines()
    if garble == "text":
        rows[20] = "simulation interrupted"
    else:
        rows = [" ".join(row.split()[:-2]) for row in rows]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasurementError):
        quiet_post.measure(path)
