"""Tests of the routed control's power run: its input waveforms, corner header and code check."""

import numpy as np
import pytest

from espsub.control_power import PWL_TOLERANCE, breakpoints, corner_header, output_codes
from espsub.waveform import MeasurementError


def test_breakpoints_stay_within_twice_the_tolerance():
    time = np.linspace(0, 40e-9, 4001)
    value = 1.2 / (1 + np.exp(-(time - 10e-9) / 50e-12)) + 1e-3 * np.sin(time / 3e-9)
    kept = breakpoints(time, value)
    copy = np.interp(time, time[kept], value[kept])
    assert np.max(np.abs(copy - value)) <= 2 * PWL_TOLERANCE
    assert len(kept) < len(time) / 20


def test_breakpoints_keep_both_ends_of_a_flat_wave():
    time = np.linspace(0, 1e-9, 11)
    assert breakpoints(time, np.zeros(11)) == [0, 10]


def test_corner_header_takes_the_lines_before_the_cells(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* run at tt\n.lib models.lib mos_tt\n.option reltol=1e-3\n.temp 27\n.param vdd=1.2\n"
                    ".include cells.spice\n.lib other.lib late\n")
    assert corner_header(deck) == [".lib models.lib mos_tt", ".option reltol=1e-3", ".temp 27"]


def test_corner_header_without_models_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* run\n.temp 27\n.include cells.spice\n")
    with pytest.raises(MeasurementError):
        corner_header(deck)


def test_codes_read_in_the_middle_of_each_valid_pulse():
    time = np.array([0, 1, 1.1, 2, 2.1, 5, 5.1, 6, 6.1, 9]) * 1e-9
    valid = np.array([0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2, 0, 0])
    bits = {f"v(code{bit})": np.zeros(10) for bit in range(6)}
    bits["v(code0)"][:5] = 1.2
    bits["v(code5)"][5:] = 1.2
    table = {"time": time, "v(valid)": valid, **bits}
    assert output_codes(table, 1.2, 0, 10e-9) == [1, 32]
    assert output_codes(table, 1.2, 3e-9, 10e-9) == [32]


def test_power_counts_the_supply_and_the_charge_into_the_pins(tmp_path):
    from espsub.control_power import INPUTS, average_power
    time = np.linspace(0, 10e-9, 11)
    columns = {"v(vdd)": np.full(11, 1.2), "i(vcontrol)": np.full(11, -10e-6)}
    for node in INPUTS:
        columns[f"i(vin_{node})"] = np.zeros(11)
    # The clock source charges its pin at 2 uA and takes the charge back at 2 uA, in turn.
    columns["i(vin_clk)"] = np.where(np.arange(11) % 2 == 0, -2e-6, 2e-6)
    path = tmp_path / "control_power.txt"
    names = ["time"] + list(columns)
    rows = [" ".join(f"{value:.6e}" for value in [time[index]] + [columns[name][index] for name in columns]) for index in range(11)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    power, _ = average_power(path, 0, 10e-9)
    assert power == pytest.approx(1.2 * 10e-6 + 1.2 * 1e-6, rel=1e-9)


def test_pwl_starts_at_its_own_time_zero():
    from espsub.control_power import pwl
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    value = np.array([0.0, 0.0, 1.2, 1.2])
    text = pwl(time, value, 1.5e-9)
    pairs = [float(word) for word in text[4:-1].split()]
    assert pairs[:2] == [0.0, pytest.approx(0.6)]
    assert pairs[-2:] == [pytest.approx(1.5e-9), 1.2]


def test_run_starts_before_reset_is_released():
    from espsub.control_power import LEAD, run_start
    time = np.linspace(0, 100e-9, 1001)
    table = {"time": time, "v(rst_n)": np.where(time > 70.2e-9, 1.2, 0.0)}
    assert run_start(table, 1.2) == pytest.approx(70.2e-9 - LEAD, abs=0.2e-9)
    with pytest.raises(MeasurementError):
        run_start({"time": time, "v(rst_n)": np.zeros(1001)}, 1.2)
