import math
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from rfbench import (COMPRESSION_STEP, DRIVER_COLLECTORS, F0, OUTPUT_COLLECTORS, OUTPUT_EMITTERS,  # noqa: E402
                     RF_STEP, Corner, print_figures, run_levels)
from pa60meas.compression import at_output  # noqa: E402
from pa60meas.errors import MeasurementError  # noqa: E402
from trim_search import search  # noqa: E402
from pa60meas.fourier import spur_dbc, wrap_degrees  # noqa: E402

SMALL_SIGNAL_DBM = -40.0
REFERENCE_DBM = -20.0
TARGET_DBM = 6.0
HOLD = 0.45e-9
# the adaptive bias settles with a time constant near 0.6 ns, so the trial level is held longer
TRIAL_HOLD = 1.0e-9
APPROACH_HOLD = 0.3e-9
PERIODS = 12
APPROACH_DB = 3.0
TOLERANCE_DB = 0.05
# the figures move by a few hundredths of their own units over 0.15 dB of output, and the line through
# the two nearest trials carries them across that gap (pa60meas.compression.at_output)
READ_DB = 0.15
MAX_STEPS = 5
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "pa60.limits.toml"
SCHEMATIC_EMITTERS = ("xdut.xcore.xoutput.ep1", "xdut.xcore.xoutput.en1")
DRIVER = {"driver_db": DRIVER_COLLECTORS}
# The spur is read over the last 30 periods (0.5 ns) of the trial hold, where the bias moves slowest.
# At 2 GHz resolution the Blackman-Harris main lobe reaches 8 GHz from each harmonic, and the sidebands
# of the settling bias stay inside it. Every harmonic, DC included, is guarded by 10 GHz, which is also
# why the band starts at 10 GHz and not at 1 GHz.
SPUR_PERIODS = 30
SPUR_GUARD = 10e9
SPUR_BAND = (10e9, 170e9)


def corner_vdd(name):
    """Supply of a corner as the limits define it, to tell a run at another supply from the corner's own."""
    try:
        corners = tomllib.loads(LIMITS.read_text())["corner"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"cannot read the corners of {LIMITS.name}: {error}") from None
    for entry in corners:
        if entry.get("name") == name:
            return float(entry["vdd"])
    raise MeasurementError(f"no corner {name} in {LIMITS.name}")


def joined_lines(netlist):
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(netlist):
    """Pins and instance lines of every subcircuit, in lower case."""
    cells = {}
    body = None
    for line in joined_lines(netlist):
        words = line.lower().split()
        if words[:1] == [".subckt"] and len(words) > 1:
            body = cells.setdefault(words[1], ([word for word in words[2:] if "=" not in word], []))[1]
        elif words[:1] == [".ends"]:
            body = None
        elif body is not None and words and words[0].startswith("x") and len(words) >= 5:
            body.append(words)
    return cells


def output_units(netlist):
    """Collector and emitter probes of every output transistor of the core, keyed by emitter.

    Only the first emitter of each side carries a label in the extracted core, so the others are found
    by their collectors. The schematic keeps the output pair in its own subcircuit, whose nets are probed
    through the instance (xdut.xcore.xoutput.ep1).
    """
    cells = subcircuits(netlist)
    collectors = {node.rpartition(".")[2]: node for node in OUTPUT_COLLECTORS}
    prefix = OUTPUT_EMITTERS[0].rpartition(".")[0]
    units = {}
    for words in cells.get("pa60_core", ([], []))[1]:
        model = [word for word in words if "=" not in word][-1]
        if model == "npn13g2" and words[1] in collectors:
            units[f"vce_{words[3]}"] = (collectors[words[1]], f"{prefix}.{words[3]}")
        elif model in cells and model != "pa60_core":
            pins, body = cells[model]
            nets = dict(zip(pins, words[1:]))
            for inner in body:
                inner_model = [word for word in inner if "=" not in word][-1]
                if inner_model == "npn13g2" and nets.get(inner[1]) in collectors:
                    units[f"vce_{words[0]}_{inner[3]}"] = (collectors[nets[inner[1]]],
                                                           f"{prefix}.{words[0]}.{inner[3]}")

    sides = [sum(collector == node for collector, _ in units.values()) for node in OUTPUT_COLLECTORS]
    emitters = {emitter for _, emitter in units.values()}
    labelled = any(emitters.issuperset(pair) for pair in (OUTPUT_EMITTERS, SCHEMATIC_EMITTERS))
    if sides[0] < 1 or sides[0] != sides[1] or not labelled:
        raise MeasurementError(f"the netlist holds {sides[0]} and {sides[1]} output transistors a side,"
                               f" without both labelled emitters")
    return units


def peak_pairs(units):
    """The peak collector-emitter voltage is read on the labelled first unit of each side."""
    emitters = {emitter for _, emitter in units.values()}
    labels = OUTPUT_EMITTERS if emitters.issuperset(OUTPUT_EMITTERS) else SCHEMATIC_EMITTERS
    return {"vce_p": (OUTPUT_COLLECTORS[0], labels[0]), "vce_n": (OUTPUT_COLLECTORS[1], labels[1])}


def spur_of(data, t_end):
    level, freq = spur_dbc(data["x"], data["rf_out"], F0, t_end, SPUR_PERIODS, *SPUR_BAND, SPUR_GUARD)
    return {"spur_dbc": level, "spur_hz": freq}


def worst_spur(spurs, target, count):
    """The largest spur of the count trials nearest to target; spurs holds (pout_dbm, dbc, hz)."""
    for spur in spurs:
        if not all(math.isfinite(value) for value in spur):
            raise MeasurementError(f"spur of the trial at {spur[0]} dBm output is not a number")
    used = sorted(spurs, key=lambda spur: abs(spur[0] - target))[:count]
    if len(used) < count:
        raise MeasurementError(f"{count} trials are needed for the spur, {len(used)} given")
    return max(used, key=lambda spur: spur[1]), [spur[0] for spur in used]


def figures_of(result, small=None, reference=None, units=()):
    """The bench's figures at one trial; without the small-signal result, the peak voltage alone."""
    figures = {"vce_peak_v": max(result["vce_p"], result["vce_n"])}
    if small is None:
        return figures
    if not units:
        raise MeasurementError("no output transistor to read the lowest collector-emitter voltage from")
    pout_w = 1e-3 * 10 ** (result["pout_dbm"] / 10)
    pin_w = 1e-3 * 10 ** (result["pin_dbm"] / 10)
    figures.update({
        "gain_drop_db": small["gain_db"] - result["gain_db"],
        "ampm_deg": wrap_degrees(result["phase_deg"] - reference["phase_deg"]),
        "pae_pct": 100 * (pout_w - pin_w) / result["pdc_w"],
        "supply_ma": result["idc_a"] * 1e3,
        "pdc_mw": result["pdc_w"] * 1e3,
        "vce_min_v": min(result[name] for name in units),
        "driver_drop_db": small["driver_db"] - result["driver_db"],
    })
    return figures


def main():
    corner = Corner()
    # away from the corner's own supply only the peak voltage is wanted, so the small-signal level is
    # left out and the coarser step, which reads the swing about 3% low, is enough
    peak_only = abs(corner.vdd - corner_vdd(corner.name)) > 1e-6
    time_step = RF_STEP if peak_only else COMPRESSION_STEP
    code = search(corner)
    units = output_units(corner.netlist.read_text())
    vce = peak_pairs(units)

    if peak_only:
        small, units, more = None, {}, {}
        (reference,) = run_levels(corner, code, [REFERENCE_DBM], "drive_reference", HOLD, PERIODS, step=time_step)
        print(f"at {corner.vdd:g} V, away from the corner's supply, only the peak collector-emitter voltage is solved")
    else:
        # saving every output emitter adds a few columns to the trial traces and no solver work
        more = {"differential": DRIVER, "trough": units, "last": spur_of}
        small, reference = run_levels(corner, code, [SMALL_SIGNAL_DBM, REFERENCE_DBM], "drive_reference", HOLD,
                                      PERIODS, differential=DRIVER)
        print(f"small-signal gain {small['gain_db']:.3f} dB, at {REFERENCE_DBM:.0f} dBm input"
              f" {reference['gain_db']:.3f} dB and {reference['phase_deg']:.2f} deg")
        print(f"collector-emitter voltage read on {len(units)} output transistors")

    # Secant on output power, each level reached from 3 dB below. The first step takes the chord from the
    # reference level, which lies between 1 and the local slope near compression. The figures are read
    # at the target on the line through the two trials nearest to it, once one lies within READ_DB: one
    # trial within TOLERANCE_DB stands alone. Two trials usually do where a search to within the tolerance
    # took three.
    steps = [(REFERENCE_DBM, reference)]
    trials = []
    spurs = []
    level = TARGET_DBM - reference["gain_db"]
    for step in range(MAX_STEPS):
        result = run_levels(corner, code, [level - APPROACH_DB, level], f"drive{step}", [APPROACH_HOLD, TRIAL_HOLD],
                            PERIODS, peak=vce, step=time_step, **more)[1]
        steps.append((level, result))
        trials.append((result["pout_dbm"], figures_of(result, small, reference, units)))
        print(f"requested {level:.3f} dBm: input {result['pin_dbm']:.3f} dBm, output {result['pout_dbm']:.3f} dBm")
        if not peak_only:
            spurs.append((result["pout_dbm"], result["spur_dbc"], result["spur_hz"]))
            lowest = min(units, key=lambda name: result[name])
            print(f"  lowest collector-emitter voltage {result[lowest]:.4f} V on {units[lowest][1]},"
                  f" largest spur {result['spur_dbc']:.2f} dBc at {result['spur_hz'] / 1e9:.2f} GHz")
        miss = abs(result["pout_dbm"] - TARGET_DBM)
        if miss <= TOLERANCE_DB or (miss <= READ_DB and len(trials) > 1):
            break
        (l0, r0), (l1, r1) = steps[-2], steps[-1]
        slope = (r1["pout_dbm"] - r0["pout_dbm"]) / (l1 - l0)
        slope = slope if slope > 0.1 else 0.1
        level += (TARGET_DBM - result["pout_dbm"]) / slope
    else:
        raise MeasurementError(f"output stayed {result['pout_dbm']:.2f} dBm after {MAX_STEPS} steps, not {TARGET_DBM}")

    if len(trials) == 1:
        figures, pout = trials[0][1], trials[0][0]
        print(f"figures from the trial at {pout:.3f} dBm output")
    else:
        figures, pout = at_output(trials, TARGET_DBM, READ_DB), TARGET_DBM
        print(f"figures read at {TARGET_DBM:g} dBm output from the two trials nearest to it")
    print(f"simulation cpu {corner.cpu_seconds:.1f} s")
    if peak_only:
        print_figures({"vce_peak_v": figures["vce_peak_v"], "pout_dbm": pout, "code": code})
        return
    # a spur does not follow a line between trials, so the higher of the two trials read stands for it
    (_, spur, spur_hz), used = worst_spur(spurs, TARGET_DBM, min(len(trials), 2))
    print(f"supply {figures['supply_ma']:.2f} mA, dc power {figures['pdc_mw']:.2f} mW at {TARGET_DBM:.0f} dBm out")
    print(f"largest spur {spur:.2f} dBc at {spur_hz / 1e9:.2f} GHz, highest over the trials at "
          + " and ".join(f"{value:.3f}" for value in used) + " dBm output")
    print_figures({
        "gain_drop_db": figures["gain_drop_db"],
        "ampm_deg": figures["ampm_deg"],
        "pae_pct": figures["pae_pct"],
        "vce_peak_v": figures["vce_peak_v"],
        "pout_dbm": pout,
        "code": code,
        "vce_min_v": figures["vce_min_v"],
        "driver_drop_db": figures["driver_drop_db"],
        "supply_ma": figures["supply_ma"],
        "spur_dbc": spur,
    })


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        raise SystemExit(str(error)) from None
