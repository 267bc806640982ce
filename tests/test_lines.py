import math

import pytest

from pa60meas.errors import MeasurementError
from pa60meas.lines import insert_lines, spice_number

NETLIST = """* two neutralization capacitors, the second with its pins the other way round
.subckt pa60_core in_p in_n out_p out_n vss
X1 in_p out_n cap_cmim l=4u w=4u
X2 out_p in_n cap_cmim l=4u w=4u
Cw1 in_p out_n 4.4e-16
X3 out_p vss cap_cmim l=20u w=20u
R1 out_p vss 1k
X5 in_n out_p rppd w=0.5u l=2u
.ends pa60_core
.subckt pa60_trim_comparator in_p out_n
X1 in_p out_n cap_cmim w=4e-6 l=4e-6 m=1
.ends pa60_trim_comparator
"""

LENGTHS = {("in_p", "out_n"): 20.0, ("in_n", "out_p"): 30.0}


def core_elements(text):
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(".subckt pa60_core"))
    end = next(i for i in range(start, len(lines)) if lines[i].startswith(".ends"))
    return {line.split()[0]: line.split()[1:] for line in lines[start + 1:end]}


def line_loss(henry):
    return 2 * math.pi * 60e9 * henry / 15


def test_series_line_values_and_topology():
    elements = core_elements(insert_lines(NETLIST, LENGTHS))
    for name, far, near, length in (("X1", "in_p", "out_n", 20.0), ("X2", "in_n", "out_p", 30.0)):
        inductor = elements[f"L{name}_line"]
        resistor = elements[f"R{name}_line"]
        assert inductor[0] == near
        assert float(inductor[2]) == pytest.approx(length * 1e-12, rel=1e-6)
        assert resistor[0] == inductor[1]
        assert float(resistor[2]) == pytest.approx(line_loss(length * 1e-12), rel=1e-6)
        assert set(elements[name][:2]) == {far, resistor[1]}
        assert elements[name][2] == "cap_cmim"
    # the instance keeps its own pin order
    assert elements["X1"][0] == "in_p"
    assert elements["X2"][1] == "in_n"


def test_other_elements_untouched():
    text = insert_lines(NETLIST, LENGTHS)
    elements = core_elements(text)
    assert elements["Cw1"] == ["in_p", "out_n", "4.4e-16"]
    assert elements["X3"] == ["out_p", "vss", "cap_cmim", "l=20u", "w=20u"]
    assert "X1 in_p out_n cap_cmim w=4e-6 l=4e-6 m=1" in text
    assert elements["X5"] == ["in_n", "out_p", "rppd", "w=0.5u", "l=2u"]
    assert len(elements) == 6 + 4


def test_longer_line_and_scale_give_more_inductance():
    short = core_elements(insert_lines(NETLIST, {("in_p", "out_n"): 20.0}))
    long = core_elements(insert_lines(NETLIST, {("in_p", "out_n"): 30.0}))
    assert float(long["LX1_line"][2]) > float(short["LX1_line"][2])
    half = core_elements(insert_lines(NETLIST, LENGTHS, scale=0.5))
    assert float(half["LX2_line"][2]) == pytest.approx(15e-12, rel=1e-6)
    assert float(half["RX2_line"][2]) == pytest.approx(line_loss(15e-12), rel=1e-6)


def test_series_resistance_adds_to_loss():
    elements = core_elements(insert_lines(NETLIST, LENGTHS, resistance=6.0))
    assert float(elements["RX1_line"][2]) == pytest.approx(line_loss(20e-12) + 6.0, rel=1e-6)
    assert float(elements["RX2_line"][2]) == pytest.approx(line_loss(30e-12) + 6.0, rel=1e-6)
    assert float(elements["LX2_line"][2]) == pytest.approx(30e-12, rel=1e-6)
    assert insert_lines(NETLIST, LENGTHS, resistance=0) == insert_lines(NETLIST, LENGTHS)


@pytest.mark.parametrize("resistance", [-1.0, float("nan"), float("inf"), "6", None, True])
def test_bad_resistance_fails(resistance):
    with pytest.raises(MeasurementError):
        insert_lines(NETLIST, LENGTHS, resistance=resistance)


def test_capacitance_scale_sets_area():
    elements = core_elements(insert_lines(NETLIST, LENGTHS, area=1.1))
    for name in ("X1", "X2"):
        sizes = dict(word.split("=") for word in elements[name][3:])
        assert spice_number(sizes["w"]) * spice_number(sizes["l"]) == pytest.approx(16e-12 * 1.1, rel=1e-5)
    assert elements["X3"][3:] == ["l=20u", "w=20u"]


def test_missing_capacitor_fails():
    with pytest.raises(MeasurementError):
        insert_lines(NETLIST, {("in_p", "out_p"): 20.0})


def test_duplicate_capacitor_fails():
    doubled = NETLIST.replace("Cw1", "X4 out_n in_p cap_cmim l=4u w=4u\nCw1")
    with pytest.raises(MeasurementError):
        insert_lines(doubled, LENGTHS)
    with pytest.raises(MeasurementError):
        insert_lines(NETLIST, {("in_p", "out_n"): 20.0, ("out_n", "in_p"): 20.0})


@pytest.mark.parametrize("length", [0.0, -20.0, float("nan"), float("inf"), "20", None, True])
def test_bad_length_fails(length):
    with pytest.raises(MeasurementError):
        insert_lines(NETLIST, {("in_p", "out_n"): length})


@pytest.mark.parametrize("scale", [0.0, -1.0, float("nan")])
def test_bad_scale_fails(scale):
    with pytest.raises(MeasurementError):
        insert_lines(NETLIST, LENGTHS, scale=scale)


@pytest.mark.parametrize("text", [
    "",
    "X1 in_p out_n cap_cmim l=4u w=4u\n",
    NETLIST.replace(".ends pa60_core", "").replace(".ends pa60_trim_comparator", ""),
    NETLIST.replace("pa60_core", "pa60_other"),
    "\x00\x17 garbled \n .subckt\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(MeasurementError):
        insert_lines(text, LENGTHS)


def test_unreadable_size_fails():
    with pytest.raises(MeasurementError):
        insert_lines(NETLIST.replace("l=4u w=4u\nX2", "l=4u w=four\nX2"), LENGTHS, area=0.9)
