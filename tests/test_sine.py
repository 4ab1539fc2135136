"""Worst error, distance from the centre, power and tap-select delay of one sine part."""

import numpy as np
import pytest

from conftest import FRAME, PERIOD, VDD, frames_table
from espsub.sine import power, select_delay, worst_distance, worst_error
from espsub.waveform import MeasurementError

VREFP, VREFN = 0.85, 0.35
LSB = 1.0 / 64


def sine_inputs():
    """A lead-in and eight conversions of a -1 dBFS tone at 0.196 of the conversion rate."""
    return [0.45 * np.sin(2 * np.pi * 0.196 * index) for index in range(9)]


def ideal(vin):
    return int(min(63, max(0, np.floor(vin / LSB + 32))))


def test_ideal_codes_give_zero():
    inputs = sine_inputs()
    error, _, _ = worst_error(frames_table(inputs, [ideal(vin) for vin in inputs]), VDD, VREFP, VREFN)
    assert error == 0


@pytest.mark.parametrize("first,second", [(2, 1), (1, 2)])
def test_worst_is_the_largest_in_either_order(first, second):
    inputs = sine_inputs()
    codes = [ideal(vin) for vin in inputs]
    codes[2] += first if codes[2] < 60 else -first
    codes[7] += second if codes[7] < 60 else -second
    error, instant, _ = worst_error(frames_table(inputs, codes), VDD, VREFP, VREFN)
    assert error == 2
    frame = 2 if first == 2 else 7
    # The clock falls 1.5 periods into the frame, the last fall before az2, and the input is taken 1.2 ns later.
    assert instant == pytest.approx(2 * PERIOD + frame * FRAME + 1.5 * PERIOD + 1.2e-9, abs=0.2e-9)


def test_error_below_the_code_counts():
    inputs = [0.1] * 9
    codes = [ideal(0.1) - 3] * 9
    error, _, _ = worst_error(frames_table(inputs, codes), VDD, VREFP, VREFN)
    assert error == 3


def test_lead_in_error_is_not_counted():
    inputs = sine_inputs()
    codes = [ideal(vin) for vin in inputs]
    codes[0] = 0
    error, _, _ = worst_error(frames_table(inputs, codes), VDD, VREFP, VREFN)
    assert error == 0


@pytest.mark.parametrize("aperture,expected", [(1.2e-9, 40), (4.2e-9, 41)])
def test_input_taken_at_the_stated_instant(aperture, expected):
    """A step of one LSB 3 ns after the clock edge is seen only with the longer aperture delay."""
    inputs = [(40.5) * LSB - 0.5] * 9
    table = frames_table(inputs, [expected] * 9, aperture=aperture)
    time = table["time"]
    for index in range(9):
        edge = 2 * PERIOD + index * FRAME + 1.5 * PERIOD
        table["v(signal)"][(time >= edge + 3e-9) & (time < edge + 5e-9)] += LSB
    error, _, _ = worst_error(table, VDD, VREFP, VREFN)
    assert error == 0


@pytest.mark.parametrize("aperture", [0.0, -1e-9, 6e-9])
def test_aperture_out_of_range_fails(aperture):
    inputs = sine_inputs()
    with pytest.raises(MeasurementError):
        worst_error(frames_table(inputs, [ideal(vin) for vin in inputs], aperture=aperture), VDD, VREFP, VREFN)


def test_aperture_must_be_constant():
    inputs = sine_inputs()
    table = frames_table(inputs, [ideal(vin) for vin in inputs])
    table["v(aperture)"][100] = 2e-9
    with pytest.raises(MeasurementError):
        worst_error(table, VDD, VREFP, VREFN)


def test_missing_clock_fails():
    inputs = sine_inputs()
    table = frames_table(inputs, [ideal(vin) for vin in inputs])
    del table["v(clk)"]
    with pytest.raises(MeasurementError):
        worst_error(table, VDD, VREFP, VREFN)


def test_distance_of_an_ideal_quantiser():
    inputs = [(code + 0.3) * LSB - 0.5 for code in range(20, 29)]
    assert worst_distance(frames_table(inputs, range(20, 29)), VDD, VREFP, VREFN) == pytest.approx(0.2, abs=1e-6)


@pytest.mark.parametrize("shift", [1, -1])
def test_distance_of_a_code_off_by_one(shift):
    inputs = [(code + 0.3) * LSB - 0.5 for code in range(20, 29)]
    codes = list(range(20, 29))
    codes[4] += shift
    # 0.3 LSB above the floor is 0.2 below the centre, so one code up is 1.2 away and one down 0.8.
    expected = 1.2 if shift > 0 else 0.8
    assert worst_distance(frames_table(inputs, codes), VDD, VREFP, VREFN) == pytest.approx(expected, abs=1e-6)


def supply_table(current, volts=VDD, conversions=9):
    """frames_table with the supply and both references; the supply delivers the given current
    (negative in ngspice's sign)."""
    table = frames_table([0.0] * conversions, [32] * conversions)
    time = table["time"]
    for node, source, level in (("supply", "vsupply", volts), ("refhi", "vrefhi", 0.85), ("reflo", "vreflo", 0.35)):
        table[f"v({node})"] = np.full_like(time, level)
        table[f"i({source})"] = np.zeros_like(time)
    table["i(vsupply)"] = -current(time)
    return table


def test_power_of_a_constant_current():
    assert power(supply_table(lambda time: np.full_like(time, 1e-3)), VDD) == pytest.approx(1.2e-3, rel=1e-3)


def test_power_averages_whole_conversions():
    # A pulse of 2 mA for one clock in every 40 ns frame averages to 0.5 mA, or 0.6 mW.
    table = supply_table(lambda time: np.where(np.round(time / 0.1e-9) % 400 < 100, 2e-3, 0.0))
    assert power(table, VDD) == pytest.approx(0.6e-3, rel=0.02)


def test_power_leaves_out_the_start():
    # 10 mA before the lead-in's valid pulse must not count.
    table = supply_table(lambda time: np.where(time < 2 * PERIOD + 4 * PERIOD, 10e-3, 1e-3))
    assert power(table, VDD) == pytest.approx(1.2e-3, rel=1e-3)


def test_string_current_counts_once():
    table = supply_table(lambda time: np.zeros_like(time))
    table["i(vrefhi)"] = np.full_like(table["time"], -1e-3)
    table["i(vreflo)"] = np.full_like(table["time"], 1e-3)
    assert power(table, VDD) == pytest.approx(0.5e-3, rel=1e-3)


def test_reference_power_leaves_out_the_supply():
    table = supply_table(lambda time: np.full_like(time, 1e-3))
    table["i(vrefhi)"] = np.full_like(table["time"], -2e-3)
    table["i(vreflo)"] = np.full_like(table["time"], 2e-3)
    assert power(table, VDD, ("refhi", "reflo")) == pytest.approx(1.0e-3, rel=1e-3)
    assert power(table, VDD) == pytest.approx(2.2e-3, rel=1e-3)


def test_power_needs_the_whole_part():
    table = supply_table(lambda time: np.full_like(time, 1e-3), conversions=8)
    with pytest.raises(MeasurementError):
        power(table, VDD)


def select_table(delay):
    time = np.arange(0, 60e-9, 0.01e-9)
    clock = np.where((time % 10e-9) < 5e-9, VDD, 0.0)
    table = {"time": time, "v(clk)": clock}
    for line in range(8):
        table[f"v(xdut.sel{line})"] = np.zeros_like(time)
    table["v(xdut.sel0)"][time < 20e-9 + delay] = VDD
    table["v(xdut.sel5)"][time >= 20e-9 + delay] = VDD
    return table


@pytest.mark.parametrize("delay", [0.25e-9, 1.5e-9])
def test_select_delay_from_the_rising_clock_edge(delay):
    assert select_delay(select_table(delay), VDD) == pytest.approx(delay, abs=0.02e-9)


def test_select_that_never_moves_fails():
    table = select_table(0.25e-9)
    for line in range(8):
        table[f"v(xdut.sel{line})"][:] = 0
    with pytest.raises(MeasurementError):
        select_delay(table, VDD)
