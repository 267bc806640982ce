import importlib.util
import math
import sys
from pathlib import Path

import pytest

from pa60meas.errors import MeasurementError

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
spec = importlib.util.spec_from_file_location("envelope", BENCHES / "envelope.py")
envelope = importlib.util.module_from_spec(spec)
spec.loader.exec_module(envelope)

LEVELS = (-40.0, -16.0, -8.0, 0.0)


def test_top_lies_where_the_gain_is_five_db_down():
    # compression 2, 4 and 8 dB: 5 dB lies a quarter of the way from -8 to 0 dBm
    assert envelope.top_from_staircase(LEVELS, [20.0, 18.0, 16.0, 12.0]) == pytest.approx(-6.0)


def test_top_does_not_depend_on_the_order_of_the_levels():
    levels = (-40.0, 0.0, -8.0, -16.0)
    assert envelope.top_from_staircase(levels, [20.0, 12.0, 16.0, 18.0]) == pytest.approx(-6.0)


def test_a_staircase_short_of_five_db_fails():
    with pytest.raises(MeasurementError):
        envelope.top_from_staircase(LEVELS, [20.0, 19.0, 18.0, 16.0])


def test_a_top_near_the_bottom_drive_fails():
    # 5 dB already at -17.6 dBm, within 3 dB of -20 dBm
    with pytest.raises(MeasurementError):
        envelope.top_from_staircase((-40.0, -18.0, -16.0), [20.0, 15.5, 13.0])


def test_a_missing_or_garbled_gain_fails():
    with pytest.raises(MeasurementError):
        envelope.top_from_staircase(LEVELS, [20.0, 18.0, 16.0])
    with pytest.raises(MeasurementError):
        envelope.top_from_staircase(LEVELS, [20.0, 18.0, math.nan, 12.0])


def test_the_plan_spaces_four_drives_evenly_and_passes_its_own_check():
    closed, opened, drives = envelope.drive_plan(-8.0)
    assert drives == pytest.approx((-20.0, -16.0, -12.0, -8.0))
    envelope.check_segments(closed, opened, envelope.STEPS, drives)
    assert closed[1].drive == -8.0 and closed[2].drive == -20.0
