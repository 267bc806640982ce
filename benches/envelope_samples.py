import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from envelope import Segment, main  # noqa: E402

# At fast_cold vb_out moves by only a few millivolts from -20 to -8 dBm, less than its own thermal
# creep, so the 10% settling of that step is not defined. The steps therefore go from -36 dBm, where
# the loop is near idle, up to -20 dBm and down to -26 dBm, the lowest of the three drives.
# The step down is judged over the settle before that drive's injected step, so it needs no segment
# of its own. As in the envelope bench, no closed-loop step follows a release and a fall in drive together.
CLOSED = [
    Segment(-36, 0.5e-9, False),
    Segment(-20, 1.2e-9, False),
    Segment(-26, 1.0e-9, True),
    Segment(-24, 1.0e-9, True),
    Segment(-22, 1.0e-9, True),
]
OPEN = [
    Segment(-26, 0.6e-9, True),
    Segment(-24, 0.8e-9, True),
    Segment(-22, 0.8e-9, True),
]
DRIVES_DBM = (-26, -24, -22)
STEPS = {"up": 1, "down": 2}

if __name__ == "__main__":
    main((CLOSED, OPEN, DRIVES_DBM), STEPS, "envelope_samples",
         "* pa60 adaptive bias: loop gain at three drives and settling",
         {"loop_gain": "loop_gain_max", "settling": "settling_ns", "step": "settling_{}_ns"})
