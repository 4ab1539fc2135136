"""Bisection and decision reading of the agreement bench."""

import pytest

from espsub.agreement import (Bisection, bisect, coarse_transitions, fine_transitions, read_decisions,
                              slice_netlist, steps_needed, worst_difference)
from espsub.waveform import MeasurementError

LSB = 1.0 / 64
LEVELS = "1.2 0.0 1.2 1.19 0.01 1.2 0.0 0.0"


class Comparators:
    """Seven ideal slices with their own thresholds, read as the deck reports them."""

    def __init__(self, thresholds):
        self.thresholds = thresholds
        self.stops = []

    def frame(self, inputs, stop_time):
        self.stops.append(stop_time)
        levels = " ".join("1.2" if vin > threshold else "0" for vin, threshold in zip(inputs, self.thresholds))
        return read_decisions(f"decisions {stop_time + 1e-11:.6e} 1.2 {levels}", stop_time)


def test_steps_follow_the_resolution():
    assert steps_needed(2.0, 1 / 32) == 6
    assert steps_needed(2.0, 1 / 64) == 7
    assert steps_needed(1.0, 1 / 32) == 5


def test_bisection_finds_a_known_threshold():
    threshold = 3.3e-3
    bisection = Bisection(0.0, 2 * LSB)
    for _ in range(steps_needed(2.0, 1 / 32)):
        bisection.update(bisection.probe > threshold)
    assert bisection.error == pytest.approx(LSB / 32)
    assert abs(bisection.probe - threshold) <= bisection.error
    assert not bisection.at_edge


def test_bisection_flags_a_threshold_beyond_the_window():
    for threshold in (-0.05, 0.05):
        bisection = Bisection(0.0, 2 * LSB)
        for _ in range(6):
            bisection.update(bisection.probe > threshold)
        assert bisection.at_edge


def test_seven_slices_bisected_at_once():
    thresholds = [(k - 4) * 0.125 + offset for k, offset in zip(range(1, 8), (2e-3, -7e-3, 0, 11e-3, -1e-4, 5e-3, -20e-3))]
    bisections = [Bisection((k - 4) * 0.125, 2 * LSB) for k in range(1, 8)]
    comparators = Comparators(thresholds)
    stops = [1e-7 + step * 4e-8 for step in range(6)]
    bisect(comparators, bisections, stops, "test")
    assert comparators.stops == stops
    for bisection, threshold in zip(bisections, thresholds):
        assert abs(bisection.probe - threshold) <= LSB / 32
        assert not bisection.at_edge


def test_transitions_of_each_step():
    assert coarse_transitions() == [8, 16, 24, 32, 40, 48, 56]
    assert fine_transitions(4) == [33, 34, 35, 36, 37, 38, 39]
    assert fine_transitions(0) == list(range(1, 8))


def test_decisions_read_in_slice_order():
    assert read_decisions(f"decisions 1.2e-7 {LEVELS}", 1.2e-7) == [False, True, True, False, True, False, False]


def test_decision_line_with_a_level_between_rails_fails():
    with pytest.raises(MeasurementError):
        read_decisions("decisions 1.2e-7 1.2 0.0 1.2 0.6 0.0 1.2 0.0 0.0", 1.2e-7)


@pytest.mark.parametrize("line", [
    "",
    "decisions",
    f"decision 1.2e-7 {LEVELS}",
    "decisions 1.2e-7 1.2 0.0 1.2 1.2 0.0 1.2 0.0",
    "decisions 1.2e-7 1.2 0.0 1.2 1.2 0.0 1.2 0.0 0.0 0.0",
    "decisions 1.2e-7 1.2 0.0 1.2 x 0.0 1.2 0.0 0.0",
    "decisions 1.2e-7 nan 0.0 1.2 1.2 0.0 1.2 0.0 0.0",
    "decisions 1.2e-7 0 0.0 0.0 0.0 0.0 0.0 0.0 0.0",
])
def test_garbled_decision_line_fails(line):
    with pytest.raises(MeasurementError):
        read_decisions(line, 1.2e-7)


def test_stop_short_of_its_time_fails():
    with pytest.raises(MeasurementError):
        read_decisions(f"decisions 0.9e-7 {LEVELS}", 1.2e-7)
    with pytest.raises(MeasurementError):
        read_decisions(f"decisions 1.4e-7 {LEVELS}", 1.2e-7)


def test_worst_difference_in_both_orders():
    model = [0.0, 0.125, 0.25]
    measured = [0.5 * LSB, 0.125 - 0.2 * LSB, 0.25 + 0.1 * LSB]
    assert worst_difference(measured, model, LSB) == (0, pytest.approx(0.5))
    index, difference = worst_difference(measured[::-1], model[::-1], LSB)
    assert (index, difference) == (2, pytest.approx(0.5))
    index, difference = worst_difference([0.0, 0.125 - 0.7 * LSB], [0.0, 0.125], LSB)
    assert (index, difference) == (1, pytest.approx(-0.7))


def test_worst_difference_needs_matching_lists():
    with pytest.raises(MeasurementError):
        worst_difference([0.0, 0.1], [0.0], LSB)
    with pytest.raises(MeasurementError):
        worst_difference([], [], LSB)


NETLIST = """* cells
.subckt comparator_slice a b vdd vss
m1 a b vss vss nmos
.ends comparator_slice
.subckt ladder top bottom
r1 top bottom 200
.ends ladder
"""


def test_slice_taken_alone():
    assert slice_netlist(NETLIST) == ".subckt comparator_slice a b vdd vss\nm1 a b vss vss nmos\n.ends comparator_slice\n"


@pytest.mark.parametrize("text", [
    "",
    NETLIST.replace(".ends comparator_slice\n", ""),
    NETLIST + NETLIST,
    NETLIST.replace("m1 a b", ".subckt inner x\nm1 a b"),
])
def test_slice_missing_or_garbled_fails(text):
    with pytest.raises(MeasurementError):
        slice_netlist(text)
