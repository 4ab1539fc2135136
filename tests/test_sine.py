"""Worst error, power and tap-select delay of the sine bench."""

import numpy as np
import pytest

from conftest import VDD, frames_table
from espsub.sine import power, select_delay, worst_error
from espsub.waveform import MeasurementError

VREFP, VREFN = 0.85, 0.35
LSB = 1.0 / 64


def sine_inputs():
    return [0.45 * np.sin(2 * np.pi * 0.196 * index) for index in range(64)]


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
    codes[5] += first if codes[5] < 60 else -first
    codes[40] += second if codes[40] < 60 else -second
    error, instant, _ = worst_error(frames_table(inputs, codes), VDD, VREFP, VREFN)
    assert error == 2
    assert instant == pytest.approx((4 + 4 * (5 if first == 2 else 40)) * 1e-8 + 2.3e-9, abs=0.2e-9)


def test_error_below_the_code_counts():
    inputs = [0.1] * 64
    codes = [ideal(0.1) - 3] * 64
    error, _, _ = worst_error(frames_table(inputs, codes), VDD, VREFP, VREFN)
    assert error == 3


def supply_table(current, volts=VDD, frames=4):
    """valid rises every 40 ns; the supply source delivers the given current (negative in ngspice's sign)."""
    steps = np.arange(0, (frames + 1) * 400)
    time = steps * 0.1e-9
    valid = np.where(steps % 400 < 100, VDD, 0.0)
    table = {"time": time, "v(valid)": valid}
    for node, source, level in (("supply", "vsupply", volts), ("refhi", "vrefhi", 0.85), ("reflo", "vreflo", 0.35)):
        table[f"v({node})"] = np.full_like(time, level)
        table[f"i({source})"] = np.zeros_like(time)
    table["i(vsupply)"] = -current(time)
    return table


def test_power_of_a_constant_current():
    assert power(supply_table(lambda time: np.full_like(time, 1e-3)), VDD) == pytest.approx(1.2e-3, rel=1e-3)


def test_power_averages_whole_conversions():
    # A pulse of 2 mA for 10 ns in every 40 ns frame averages to 0.5 mA, or 0.6 mW.
    table = supply_table(lambda time: np.where(np.round(time / 0.1e-9) % 400 < 100, 2e-3, 0.0))
    assert power(table, VDD) == pytest.approx(0.6e-3, rel=0.02)


def test_string_current_counts_once():
    table = supply_table(lambda time: np.zeros_like(time))
    table["i(vrefhi)"] = np.full_like(table["time"], -1e-3)
    table["i(vreflo)"] = np.full_like(table["time"], 1e-3)
    assert power(table, VDD) == pytest.approx(0.5e-3, rel=1e-3)


def test_power_needs_two_conversions():
    table = supply_table(lambda time: np.full_like(time, 1e-3), frames=1)
    table["v(valid)"][table["time"] > 20e-9] = 0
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
