import sys
from pathlib import Path
from typing import NamedTuple

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rfbench import F0, LOAD_OHMS, RF_OPTIONS, RF_STEP, Corner, fixture, rf_source, run_levels  # noqa: E402
from trim_search import search  # noqa: E402

from pa60meas import spice  # noqa: E402
from pa60meas.compression import at_compression  # noqa: E402
from pa60meas.errors import MeasurementError  # noqa: E402
from pa60meas.fourier import harmonic, power_dbm  # noqa: E402
from pa60meas.loopgain import fit_step, largest, loop_gain_from_fits, step_settling, whole_period_mean  # noqa: E402

PERIOD = 1 / F0
RAMP = 100e-12
INJECTED = 40e-6
WINDOW_PERIODS = 8
# A drive step that moves vb_out by less than this is not judged, because its 10% band would lie
# within the wobble that the period average leaves near saturation (up to 0.16 mV rms at fast_cold).
MIN_STEP = 2e-3

# The baseline of each fit is the mean of the lead, without a slope. The tails left by the previous
# drive change and release decay in 1 ns to 2 ns, and a slope taken from a short lead and carried
# across 3 ns misread the loop gain by up to its own size after a 1 ns settle.
FIT = 3e-9
LEAD = 0.3e-9
# the step is held two periods past the fit, so the period average at the fit's end sees no release
PULSE = FIT + 2 * PERIOD

# reference npn emitters, named by their labels in the drawn core
EMITTERS = ("xdut.xcore.xadaptive_er1", "xdut.xcore.xadaptive_er2")
COLUMNS = ["src", "rf_out", "vb_out", "emitter1", "emitter2"]


class Segment(NamedTuple):
    """A drive level in dBm, held for its settle after the ramp and then for the injected step if pulsed."""

    drive: float
    settle: float
    pulsed: bool


# The loop is closed in one transient and open in another. Opening it within a run leaves the
# detector bases discharging for more than 3 ns, longer than a whole open-loop segment.
#
# The release of each step leaves a slow falling tail, which a short settle would read as a fast
# closed loop. Each closed-loop step therefore follows either a drive change with no release or a
# rise in drive, whose slow tail rises and outweighs the release's. Open, the drive moves the bias
# only through the output pair's base current, and the release's fast tail shares the response's
# time constant, so it costs amplitude rather than rate.
STEPS = {"up": 1, "down": 2}

# The drives run from -20 dBm to the top of each corner, which a rising staircase finds where the gain
# is 5 dB compressed, about 1 dB under saturation. At 3 dB the inert loop of slow_hot moves vb_out by
# about 1 mV, too little to judge a settling. The staircase's short holds leave the bias unsettled.
BOTTOM_DBM = -20.0
STAIR_DBM = (-40.0, -16.0, -8.0, 0.0)
STAIR_HOLD = 0.5e-9
TOP_COMPRESSION_DB = 5.0
# the top must lie far enough above the bottom to leave three distinct drives between them
MIN_SPAN_DB = 3.0


def top_drive(corner, code, name):
    """Input level at which the closed loop's staircase is TOP_COMPRESSION_DB compressed."""
    results = run_levels(corner, code, list(STAIR_DBM), f"{name}_staircase", STAIR_HOLD, WINDOW_PERIODS,
                         step=RF_STEP)
    for level, result in zip(STAIR_DBM, results):
        print(f"staircase {level:6.1f} dBm: output {result['pout_dbm']:.2f} dBm, gain {result['gain_db']:.2f} dB")
    return top_from_staircase(STAIR_DBM, [result["gain_db"] for result in results])


def top_from_staircase(levels, gains):
    """Level where the gain lies TOP_COMPRESSION_DB below the first level's, interpolated in compression."""
    if len(levels) != len(gains) or len(levels) < 3:
        raise MeasurementError("the staircase needs a small-signal level and two more, each with its gain")
    top, _ = at_compression([(level, gain, level) for level, gain in zip(levels[1:], gains[1:])], gains[0],
                            TOP_COMPRESSION_DB)
    if top - BOTTOM_DBM < MIN_SPAN_DB:
        raise MeasurementError(f"the top drive {top:.2f} dBm lies within {MIN_SPAN_DB} dB of {BOTTOM_DBM} dBm")
    return round(top, 2)


def drive_plan(top):
    """Four drives evenly spaced in dB from BOTTOM_DBM to top, and the segments of both loops."""
    drives = tuple(round(BOTTOM_DBM + k * (top - BOTTOM_DBM) / 3, 2) for k in range(4))
    bottom, lower, upper, top = drives
    closed = [
        Segment(bottom, 0.8e-9, False),
        Segment(top, 1.2e-9, False),
        Segment(bottom, 1.2e-9, True),
        Segment(lower, 1.0e-9, True),
        Segment(upper, 1.0e-9, True),
        Segment(top, 1.0e-9, True),
    ]
    opened = [
        Segment(bottom, 0.6e-9, True),
        Segment(lower, 0.8e-9, True),
        Segment(upper, 0.8e-9, True),
        Segment(top, 0.8e-9, True),
    ]
    return closed, opened, drives


class Schedule:
    """Times of the segments of one transient."""

    def __init__(self, segments):
        self.segments = list(segments)
        holds = [s.settle + (PULSE if s.pulsed else 0.0) for s in self.segments]
        self.source, self.t_end, self.starts = rf_source([s.drive for s in self.segments], holds,
                                                         ramp=RAMP, start=RAMP)

    def t_on(self, index):
        return self.starts[index] + RAMP + self.segments[index].settle

    def pulse(self, drive):
        return next(i for i, s in enumerate(self.segments) if s.pulsed and s.drive == drive)

    def injection_pwl(self):
        points = ["0 0"]
        for index, segment in enumerate(self.segments):
            if segment.pulsed:
                t_on = self.t_on(index)
                t_off = t_on + PULSE
                points += [f"{t_on:.6e} 0", f"{t_on + 10e-12:.6e} {INJECTED:.4g}",
                           f"{t_off:.6e} {INJECTED:.4g}", f"{t_off + 10e-12:.6e} 0"]
        return "pwl(" + " ".join(points) + ")"


def check_segments(closed, opened, steps, drives):
    for mode, segments in (("closed", closed), ("open", opened)):
        for index, segment in enumerate(segments):
            if segment.settle <= 0 or (segment.pulsed and segment.settle < LEAD + PERIOD):
                raise MeasurementError(f"{mode} segment {index} settles too briefly for its step's lead")
            if segment.pulsed and segment.drive not in drives:
                raise MeasurementError(f"{mode} segment {index} pulses at {segment.drive:g} dBm, which is not measured")
        for drive in drives:
            count = sum(s.pulsed and s.drive == drive for s in segments)
            if count != 1:
                raise MeasurementError(f"drive {drive:g} dBm needs one {mode}-loop pulse, not {count}")
    for name, index in steps.items():
        if not 0 < index < len(closed):
            raise MeasurementError(f"the step {name} must lie between two closed-loop segments")
        if closed[index - 1].pulsed:
            raise MeasurementError(f"the step {name} must not start on the release of an injected step")
        rise = closed[index].drive - closed[index - 1].drive
        if (name == "up") != (rise > 0) or rise == 0:
            raise MeasurementError(f"the step {name} goes the wrong way")


def control(name, t_end):
    """Saves, transient and wrdata of an envelope run, with the columns that read_run expects."""
    return f""".save v(src) v(rf_out) v(xdut.vb_out) v({EMITTERS[0]}) v({EMITTERS[1]})
.control
set num_threads=1
{RF_OPTIONS}
tran {RF_STEP} {t_end:.4e}
wrdata {name}.txt v(src) v(rf_out) v(xdut.vb_out) v({EMITTERS[0]}) v({EMITTERS[1]})
.endc
.end
"""


def read_run(corner, name):
    data = spice.read_wrdata(Path(corner.workdir) / f"{name}.txt", COLUMNS)
    data["emitter"] = (data["emitter1"] + data["emitter2"]) / 2
    return data


def envelope_deck(corner, code, schedule, closed, name, title):
    deck = corner.deck_head(title)
    deck += fixture(corner, code, closed)
    deck += f"""
{schedule.source}rsrc src rf_in 50
rload rf_out 0 {LOAD_OHMS}

* small current step into the reference node
iinject 0 xdut.xcore.ib_output {schedule.injection_pwl()}

{control(name, schedule.t_end)}"""
    return deck


def simulate(corner, code, schedule, closed, name, title):
    mode = "closed" if closed else "open"
    corner.run(envelope_deck(corner, code, schedule, closed, f"{name}_{mode}", f"{title}, loop {mode}"),
               f"{name}_{mode}")
    return read_run(corner, f"{name}_{mode}")


def plain(error):
    """Reason of a failed measurement, with no equals sign to be read as a figure."""
    return str(error).replace("=", " is ")


def drive_powers(data, t_end):
    t = data["x"]
    source, _ = harmonic(t, data["src"], F0, t_end, WINDOW_PERIODS)
    output, _ = harmonic(t, data["rf_out"], F0, t_end, WINDOW_PERIODS)
    return power_dbm(source / 2, 50.0), power_dbm(output, LOAD_OHMS)


def fit_pulse(data, schedule, drive):
    return fit_step(data["x"], data["emitter"], schedule.t_on(schedule.pulse(drive)), FIT, PERIOD,
                    lead=LEAD, drift=False)


def describe(fit):
    return f"{fit['amplitude'] * 1e3:.3f} mV, tau {fit['tau'] * 1e9:.3f} ns, rms {100 * fit['rms']:.2f}%"


def print_largest(values, wanted, name, missing, where, scale=1.0):
    """Print the largest value as figure name if all wanted values were measured; 1 if printed, else 0."""
    if len(values) < wanted:
        print(f"{name} not measured: " + missing.format(wanted - len(values), wanted))
        return 0
    key, value = largest(values)
    print(where.format(key))
    print(f"{name} = {value * scale:.4f}")
    return 1


def loop_gains(runs, drives, name):
    """Loop gain at each drive from fitted closed and open steps; the largest if every drive has one."""
    (closed_data, closed_schedule), (open_data, open_schedule) = runs
    gains = {}
    for drive in drives:
        line = f"drive {drive:g} dBm:"
        try:
            pin, pout = drive_powers(closed_data, closed_schedule.t_on(closed_schedule.pulse(drive)))
            _, pout_open = drive_powers(open_data, open_schedule.t_on(open_schedule.pulse(drive)))
            line += f" {pin:.2f} dBm in, {pout:.2f} dBm out closed and {pout_open:.2f} dBm open;"
            closed = fit_pulse(closed_data, closed_schedule, drive)
            line += f" emitter step closed {describe(closed)};"
            opened = fit_pulse(open_data, open_schedule, drive)
            line += f" open {describe(opened)};"
            gains[f"{drive:g} dBm"] = loop_gain_from_fits(opened, closed)
        except MeasurementError as error:
            print(f"{line} loop gain not measured: {plain(error)}")
            continue
        print(f"{line} loop gain {gains[f'{drive:g} dBm']:.4f}")
    return print_largest(gains, len(drives), name, "no loop gain at {} of {} drives", "largest loop gain at {}")


def step_window(schedule, index):
    """Drive step into a segment, judged from the ramp's midpoint to the end of the segment's settle."""
    return schedule.starts[index] + RAMP / 2, schedule.starts[index] + RAMP + schedule.segments[index].settle


def settling(data, schedule, steps, name, step_name):
    """Settling of vb_out on each step, and the slowest if every step has one."""
    settles = {}
    for step, index in steps.items():
        t_step, t_last = step_window(schedule, index)
        figure = step_name.format(step)
        low, high = schedule.segments[index - 1].drive, schedule.segments[index].drive
        try:
            before = whole_period_mean(data["x"], data["vb_out"], t_step - RAMP / 2, WINDOW_PERIODS, PERIOD)
            after = whole_period_mean(data["x"], data["vb_out"], t_last, WINDOW_PERIODS, PERIOD)
            print(f"step {step} from {low:g} to {high:g} dBm: vb_out from {before:.4f} V to {after:.4f} V,"
                  f" judged over {(t_last - t_step) * 1e9:.2f} ns")
            if abs(after - before) < MIN_STEP:
                raise MeasurementError(f"the step moved vb_out by {abs(after - before) * 1e3:.2f} mV,"
                                       f" less than {MIN_STEP * 1e3:.0f} mV")
            settles[step] = step_settling(data["x"], data["vb_out"], t_step, t_last, PERIOD)
        except MeasurementError as error:
            print(f"{figure} not measured: {plain(error)}")
            continue
        print(f"{figure} = {settles[step] * 1e9:.4f}")
    return len(settles) + print_largest(settles, len(steps), name, "no settling on {} of {} steps",
                                        "slowest settling on the step {}", scale=1e9)


def run(plan, steps, name, title, figures):
    """Trim, the drive plan, the closed- and open-loop transients and their figures; the number of figures printed.

    plan is the segments of both loops and their drives, or a function of the corner and code that returns them.
    """
    corner = Corner()
    code = search(corner)
    cpu = corner.cpu_seconds
    print(f"cpu {cpu:.1f} s in the trim search")
    if callable(plan):
        plan = plan(corner, code)
        print(f"cpu {corner.cpu_seconds - cpu:.1f} s in the drive plan")
        cpu = corner.cpu_seconds
    closed, opened, drives = plan
    print("drives " + ", ".join(f"{drive:g}" for drive in drives) + " dBm")
    check_segments(closed, opened, steps, drives)

    runs = []
    for segments, mode in ((closed, True), (opened, False)):
        schedule = Schedule(segments)
        runs.append((simulate(corner, code, schedule, mode, name, title), schedule))
        print(f"cpu {corner.cpu_seconds - cpu:.1f} s in the {'closed' if mode else 'open'}-loop transient"
              f" of {schedule.t_end * 1e9:.2f} ns")
        cpu = corner.cpu_seconds
    print(f"cpu {corner.cpu_seconds:.1f} s in all")

    printed = loop_gains(runs, drives, figures["loop_gain"])
    printed += settling(*runs[0], steps, figures["settling"], figures["step"])
    return printed


def main(plan, steps, name, title, figures):
    try:
        printed = run(plan, steps, name, title, figures)
    except MeasurementError as error:
        raise SystemExit(f"{name} bench failed: {error}") from None
    if not printed:
        raise SystemExit(f"{name} bench measured no figure")


if __name__ == "__main__":
    main(lambda corner, code: drive_plan(top_drive(corner, code, "envelope")), STEPS, "envelope",
         "* pa60 adaptive bias: drive steps and injected current",
         {"loop_gain": "loop_gain", "settling": "settle_ns", "step": "settle_{}_ns"})
