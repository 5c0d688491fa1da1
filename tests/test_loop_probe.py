import numpy as np
import pytest

from heron.data import MeasurementError
from heron.loop_probe import insert, loop_gain, phase_margin

FREQUENCY = np.logspace(3, 10, 701)


def two_poles(dc_gain, first, second):
    s = 1j * FREQUENCY
    return dc_gain / ((1 + s / first) * (1 + s / second))


def test_single_pole_has_ninety_degrees():
    margin, crossing = phase_margin(FREQUENCY, two_poles(1000, 1e4, 1e15))
    assert margin == pytest.approx(90, abs=0.5)
    assert crossing == pytest.approx(1e7, rel=0.02)


def test_two_equal_gain_poles_give_the_textbook_margin():
    # Second pole at the first's unity-gain frequency: crossover at 0.786 of it, 51.8 degrees
    margin, crossing = phase_margin(FREQUENCY, two_poles(1000, 1e4, 1e7))
    assert margin == pytest.approx(51.8, abs=0.3)
    assert crossing == pytest.approx(0.786e7, rel=0.02)
    margin, _ = phase_margin(FREQUENCY, two_poles(1000, 1e4, 1e9))
    assert margin > 85


def test_positive_feedback_and_weak_loops_fail():
    with pytest.raises(MeasurementError, match="positive feedback"):
        phase_margin(FREQUENCY, -two_poles(1000, 1e4, 1e9))
    with pytest.raises(MeasurementError, match="does not regulate"):
        phase_margin(FREQUENCY, two_poles(0.5, 1e4, 1e9))
    with pytest.raises(MeasurementError, match="does not fall"):
        phase_margin(FREQUENCY, two_poles(1e9, 1e2, 1e15))


def test_double_injection_recovers_a_known_loop():
    # Transconductance g from the device side y pulling current out of the driving side x, which has
    # Rx to ground; the device side has Zy. Solved by hand for both injection runs.
    g, rx = 10e-3, 1e3
    zy = 1 / (1 / 5e3 + 1j * FREQUENCY * 2 * np.pi * 1e-12)
    expected = g / (1 / rx + 1 / zy)
    # voltage run: vy = vx + 1, and KCL at x gives vx/rx + g vy + vy/zy = 0
    vy = (1 / rx) / (1 / rx + g + 1 / zy)
    vx = vy - 1
    # current run: 1 A into x, vx = vy, and the source carries the device side's -vy/zy
    v = 1 / (1 / rx + g + 1 / zy)
    current = -v / zy
    assert loop_gain(vx, vy, current) == pytest.approx(expected, rel=1e-9)


SCHEMATIC = """
.subckt top a b vdd vss
xblock a b vdd vss block
.ends top
.subckt block in out vdd vss
xamp out in inner vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xload inner out vss sky130_fd_pr__res_high_po w=1 l=1
.ends block
"""

EXTRACTED = """
.subckt top a b vdd vss
X0 b a xblock_inner vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
X1 xblock_inner a b vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
X2 b b xblock_inner vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 xblock_inner b vss sky130_fd_pr__res_high_po_1p00 l=1
.ends top
"""


def test_probe_in_a_hierarchical_netlist():
    text, holder, forward, back, source = insert(SCHEMATIC, "loop", "top", "block", "xblock", "xamp", "gate", SCHEMATIC)
    assert (holder, forward, back, source) == ("block", "in_loop", "in", "vloop")
    assert "xamp out in_loop inner vss" in text
    assert "vloop in_loop in dc 0 ac {vac_loop}" in text
    assert "iloop 0 in dc 0 ac {iac_loop}" in text


def test_probe_in_an_extracted_netlist_takes_every_finger_and_no_other_device():
    text, holder, forward, back, _ = insert(EXTRACTED, "loop", "top", "block", "xblock", "xamp", "gate", SCHEMATIC)
    assert (holder, forward, back) == ("top", "a_loop", "a")
    assert "X0 b a_loop xblock_inner vss" in text
    assert "X1 xblock_inner a_loop b vss" in text
    assert "X2 b b xblock_inner vss" in text


def test_a_missing_device_fails():
    with pytest.raises(MeasurementError, match="no instance xgone"):
        insert(SCHEMATIC, "loop", "top", "block", "xblock", "xgone", "gate", SCHEMATIC)
    with pytest.raises(MeasurementError, match="not found"):
        insert(EXTRACTED.replace("X0 b a", "X0 b q").replace("X1 xblock_inner a", "X1 xblock_inner q"),
               "loop", "top", "block", "xblock", "xamp", "gate", SCHEMATIC)
    with pytest.raises(MeasurementError, match="no subcircuit top"):
        insert("* empty\n", "loop", "top", "block", "xblock", "xamp", "gate", SCHEMATIC)


def test_double_injection_at_the_driver_recovers_the_same_loop():
    # The loop of the test above, broken with the driving side x as the probe's device side
    g, rx = 10e-3, 1e3
    zy = 1 / (1 / 5e3 + 1j * FREQUENCY * 2 * np.pi * 1e-12)
    expected = g / (1 / rx + 1 / zy)
    # voltage run: vx = vy + 1, the source's current vy/zy leaves x
    vy = -(1 / rx) / (1 / rx + g + 1 / zy)
    vx = vy + 1
    # current run: 1 A into y, vx = vy, and the source carries what x's side gives up
    v = 1 / (1 / rx + g + 1 / zy)
    current = -v * (1 / rx + g)
    assert loop_gain(vy, vx, current, at_driver=True) == pytest.approx(expected, rel=1e-9)


def test_ratios_that_cannot_be_turned_over_fail():
    # at the driver a zero return voltage, or a probe current of exactly -1 A, has no inverse
    with pytest.raises(MeasurementError, match="turned over"):
        loop_gain(0.0, 1.0, 0.5, at_driver=True)
    with pytest.raises(MeasurementError, match="turned over"):
        loop_gain(0.5, 1.0, -1.0, at_driver=True)
    # tv = 1 and ti = -3 cancel the denominator
    with pytest.raises(MeasurementError, match="cancel"):
        loop_gain(-1.0, 1.0, 0.5)
