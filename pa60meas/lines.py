import math
import re

from .errors import MeasurementError

HENRY_PER_UM = 1e-12
LINE_Q = 15.0
LINE_FREQUENCY = 60e9
CORE = "pa60_core"
CAPACITOR = "cap_cmim"

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


def spice_number(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise MeasurementError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise MeasurementError(f"{what} must be a positive finite number, got {value!r}")
    return float(value)


def core_span(lines):
    starts = [i for i, line in enumerate(lines)
              if line.split()[:1] and line.split()[0].lower() == ".subckt"
              and len(line.split()) >= 2 and line.split()[1].lower() == CORE]
    if not starts:
        raise MeasurementError(f"no {CORE} subcircuit in the netlist")
    if len(starts) > 1:
        raise MeasurementError(f"{CORE} is defined {len(starts)} times")
    for i in range(starts[0] + 1, len(lines)):
        words = lines[i].split()
        if words and words[0].lower() == ".subckt":
            break
        if words and words[0].lower() == ".ends":
            return starts[0], i
    raise MeasurementError(f"{CORE} subcircuit has no .ends")


def logical_lines(lines, start, end):
    """Instance lines of the subcircuit body as (first, last) index pairs, continuation lines joined."""
    spans = []
    for i in range(start + 1, end):
        if lines[i].startswith("+") and spans:
            spans[-1][1] = i
        elif lines[i].strip() and not lines[i].lstrip().startswith("*"):
            spans.append([i, i])
    return spans


def scaled_sizes(words, area):
    """Instance words with w and l each scaled by the square root of area."""
    side = math.sqrt(area)
    out = []
    found = set()
    for word in words:
        key, sep, value = word.partition("=")
        if sep and key.lower() in ("w", "l"):
            out.append(f"{key}={spice_number(value) * side:.6g}")
            found.add(key.lower())
        else:
            out.append(word)
    if found != {"w", "l"}:
        raise MeasurementError(f"capacitor {words[0]} has no w and l to scale")
    return out


def insert_lines(text, lengths, scale=1.0, area=1.0, resistance=0.0):
    """Netlist text with a lossy line inductance in series with each listed capacitor of pa60_core.

    lengths maps (far net, line net) to the line length in um. The line goes on the line net's side
    whatever the instance's pin order. area scales the capacitance of every listed capacitor, and
    resistance in ohms is added to the loss of every line.
    """
    scale = positive(scale, "inductance scale")
    area = positive(area, "capacitance scale")
    if (isinstance(resistance, bool) or not isinstance(resistance, (int, float))
            or not math.isfinite(resistance) or resistance < 0):
        raise MeasurementError(f"series resistance must be a finite number of at least 0, got {resistance!r}")
    if not lengths:
        raise MeasurementError("no capacitor listed")
    for pair, length in lengths.items():
        if len(pair) != 2 or pair[0] == pair[1]:
            raise MeasurementError(f"capacitor key {pair!r} is not two different nets")
        positive(length, f"line length of {pair}")

    lines = text.splitlines()
    start, end = core_span(lines)
    spans = logical_lines(lines, start, end)
    instances = []
    for first, last in spans:
        words = " ".join([lines[first]] + [line[1:] for line in lines[first + 1:last + 1]]).split()
        instances.append((first, last, words))

    # names already taken in the subcircuit
    elements = {words[0].lower() for _, _, words in instances}
    nets = {word.lower() for _, _, words in instances for word in words[1:] if "=" not in word}
    nets.update(word.lower() for word in lines[start].split()[2:] if "=" not in word)

    edits = {}
    for (far, near), length in lengths.items():
        found = [(first, last, words) for first, last, words in instances
                 if len(words) >= 4 and words[0][0].lower() == "x" and words[3].lower() == CAPACITOR
                 and {words[1].lower(), words[2].lower()} == {far.lower(), near.lower()}]
        if not found:
            raise MeasurementError(f"no {CAPACITOR} between {far} and {near} in {CORE}")
        if len(found) > 1:
            names = ", ".join(words[0] for _, _, words in found)
            raise MeasurementError(f"{len(found)} capacitors between {far} and {near}: {names}")
        first, last, words = found[0]
        if first in edits:
            raise MeasurementError(f"capacitor {words[0]} is listed twice")

        name = words[0]
        inductor, resistor = f"L{name}_line", f"R{name}_line"
        middle, end_node = f"{name}_line_mid", f"{name}_line_end"
        for new, taken in ((inductor, elements), (resistor, elements), (middle, nets), (end_node, nets)):
            if new.lower() in taken:
                raise MeasurementError(f"{new} already exists in {CORE}")
            taken.add(new.lower())

        henry = length * HENRY_PER_UM * scale
        ohm = 2 * math.pi * LINE_FREQUENCY * henry / LINE_Q + resistance
        pin = 1 if words[1].lower() == near.lower() else 2
        capacitor = list(words)
        capacitor[pin] = end_node
        if area != 1.0:
            capacitor = scaled_sizes(capacitor, area)
        edits[first] = (last, [f"{inductor} {words[pin]} {middle} {henry:.6g}",
                               f"{resistor} {middle} {end_node} {ohm:.6g}",
                               " ".join(capacitor)])

    out = []
    i = 0
    while i < len(lines):
        if i in edits:
            last, replacement = edits[i]
            out.extend(replacement)
            i = last + 1
        else:
            out.append(lines[i])
            i += 1
    return "\n".join(out) + ("\n" if text.endswith("\n") else "")
