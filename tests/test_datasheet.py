"""Tests of the datasheet's performance table."""

import pytest

from espsub import datasheet
from espsub.waveform import MeasurementError

LIMITS = """
[[spec]]
name = "decision"
figure = "decision.decision_ns"
min = 0
max = 4.0
unit = "ns"
corners = ["tt", "ss_cold", "ff_hot"]

[[spec]]
name = "offset"
figure = "offset.offset_mv"
min = -4.0
max = 4.0
unit = "mV"

[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 34
unit = "dB"
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_worst_of_an_upper_bound_is_the_largest_in_both_orders():
    assert datasheet.worst([1.2, 3.9], 0, 4.0) == 3.9
    assert datasheet.worst([3.9, 1.2], 0, 4.0) == 3.9


def test_worst_of_a_lower_bound_is_the_smallest_in_both_orders():
    assert datasheet.worst([34.5, 40.0], 34, None) == 34.5
    assert datasheet.worst([40.0, 34.5], 34, None) == 34.5


def test_worst_of_a_symmetric_bound_is_the_largest_magnitude():
    assert datasheet.worst([1.0, -3.0], -4.0, 4.0) == -3.0
    assert datasheet.worst([-3.0, 1.0], -4.0, 4.0) == -3.0


def test_a_value_outside_has_a_negative_margin():
    assert datasheet.margin(4.5, 0, 4.0) == pytest.approx(-0.5)
    assert datasheet.margin(33.0, 34, None) == pytest.approx(-1.0)


def test_table_takes_each_corner_and_marks_a_miss(tmp_path):
    limits = datasheet.read_limits([write(tmp_path, "limits.toml", LIMITS)])
    values = write(tmp_path, "values.csv", "row,where,value,unit,netlist\n"
                   "decision,ss_cold,4.2,ns,schematic\n"
                   "offset,\"tt, 3sigma of 30 samples\",-2.0,mV,schematic\noffset,ff_hot,3.0,mV,schematic\n")
    text = datasheet.table(limits, [("run A", datasheet.read_values(values))])
    decision = text.split("* - decision")[1].split("* -")[0]
    assert "4.2 (missed)" in decision
    assert decision.count("not run") == 2
    offset = text.split("* - offset")[1].split("* -")[0]
    assert "- -2" in offset and "- 3" in offset
    assert "run A; transistors, extracted slice" in offset


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path, "values.csv", "row,where,value,unit,netlist\ndecision,ss_cold,fast,ns,schematic\n")
    with pytest.raises(MeasurementError):
        datasheet.read_values(path)


def test_wrong_header_fails(tmp_path):
    path = write(tmp_path, "values.csv", "row,value\ndecision,1.0\n")
    with pytest.raises(MeasurementError):
        datasheet.read_values(path)


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasurementError):
        datasheet.read_values(tmp_path / "absent.csv")


def test_empty_run_fails(tmp_path):
    path = write(tmp_path, "values.csv", "row,where,value,unit,netlist\n")
    with pytest.raises(MeasurementError):
        datasheet.read_values(path)


def test_offset_sigma_of_known_seeds(tmp_path):
    paths = []
    for index, value in enumerate((1.0, -1.0, 1.0, -1.0)):
        path = write(tmp_path, f"seed{index}.log", f"offset_mv = {value}\ncpu_s = 90\n")
        paths.append(path)
    mean, sigma = datasheet.offset_sigmas(paths)
    assert mean == pytest.approx(0.0)
    assert sigma == pytest.approx((4 / 3) ** 0.5)


def test_offset_of_one_seed_fails(tmp_path):
    with pytest.raises(MeasurementError):
        datasheet.offset_sigmas([write(tmp_path, "seed.log", "offset_mv = 1.0\n")])
