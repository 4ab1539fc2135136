"""Tests of the datasheet plots' figures."""

import pytest

from espsub import figures
from espsub.waveform import MeasurementError


def logs(tmp_path, sine="power_mw = 4.4\nreference_power_mw = 0.16\ncontrol_power_uw = 120\n",
         loop="tail1_ua = 250\ntail2_ua = 100\n", startup="pbias_uw = 500\n"):
    paths = []
    for name, text in (("sine.log", sine), ("loop.log", loop), ("startup.log", startup)):
        path = tmp_path / name
        path.write_text(text)
        paths.append(path)
    return paths


def test_power_by_block_known_answer(tmp_path):
    blocks = figures.power_by_block(*logs(tmp_path))
    assert blocks["preamplifiers"] == pytest.approx(7 * 350e-3 * 1.2)
    assert blocks["bias"] == pytest.approx(0.5)
    assert blocks["string"] == pytest.approx(0.16)
    assert blocks["control (routed, transistors)"] == pytest.approx(0.12)
    assert sum(blocks.values()) == pytest.approx(4.52)


def test_blocks_above_the_total_fail(tmp_path):
    with pytest.raises(MeasurementError):
        figures.power_by_block(*logs(tmp_path, sine="power_mw = 2.0\nreference_power_mw = 0.16\ncontrol_power_uw = 120\n"))


def test_missing_figure_fails(tmp_path):
    with pytest.raises(MeasurementError):
        figures.power_by_block(*logs(tmp_path, loop="tail1_ua = 250\n"))


def test_garbled_figure_fails(tmp_path):
    with pytest.raises(MeasurementError):
        figures.power_by_block(*logs(tmp_path, startup="pbias_uw = lots\n"))


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError):
        figures.read_figures(tmp_path / "absent.log", ("power_mw",))


def test_garbled_parameters_fail(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text("{\"vrefp\": 0.85")
    with pytest.raises(MeasurementError):
        figures.read_parameters(path)
