"""Tests of the flow script's figures."""

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("flow_run", Path(__file__).parent.parent / "flow" / "run.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

REPORT = """figure setup_slack_slow_ns {setup_slow}
figure hold_slack_slow_ns 0.3
figure setup_slack_fast_ns {setup_fast}
figure hold_slack_fast_ns 0.1
figure coarse_setup_slack_55_ns -0.5
""" + "".join(f"figure clock_to_output {port} {1.0 + index / 100}\n" for index, port in enumerate(flow.WINDOW_OUTPUTS)) \
  + "".join(f"figure clock_to_output_55 {port} {1.5 - index / 100}\n" for index, port in enumerate(flow.SELECT_OUTPUTS))

POWER = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Total                  2.10e-04   7.09e-05   1.20e-07   2.81e-04 100.0%
"""


@pytest.mark.parametrize("slow, fast", [(-0.2, 0.5), (0.5, -0.2)])
def test_worst_setup_slack_in_either_order(slow, fast):
    summary = flow.summarise(flow.figures(REPORT.format(setup_slow=slow, setup_fast=fast)))
    assert summary["setup_slack_ns"] == -0.2
    assert summary["hold_slack_ns"] == 0.1


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_window_outputs_in_either_order(order):
    found = flow.figures(REPORT.format(setup_slow=1, setup_fast=1))
    ports = flow.WINDOW_OUTPUTS
    delays = [found[f"clock_to_output {port}"] for port in ports][::order]
    found.update({f"clock_to_output {port}": delay for port, delay in zip(ports, delays)})
    summary = flow.summarise(found)
    assert summary["sel_clock_to_output_ns"] == pytest.approx(1.07 if order == 1 else 1.11)
    assert summary["enable_clock_to_output_ns"] == pytest.approx(1.11 if order == 1 else 1.03)


def test_missing_corner_fails():
    text = REPORT.format(setup_slow=1, setup_fast=1).replace("figure setup_slack_fast_ns 1\n", "")
    with pytest.raises(flow.FlowError):
        flow.summarise(flow.figures(text))


def test_coarse_slack_at_55_percent_duty():
    summary = flow.summarise(flow.figures(REPORT.format(setup_slow=1, setup_fast=1)))
    assert summary["coarse_setup_slack_55_ns"] == -0.5


def test_missing_coarse_slack_fails():
    text = REPORT.format(setup_slow=1, setup_fast=1).replace("figure coarse_setup_slack_55_ns -0.5\n", "")
    with pytest.raises(flow.FlowError):
        flow.summarise(flow.figures(text))


@pytest.mark.parametrize("value", ["nan-ish", "nan"])
def test_garbled_figure_fails(value):
    with pytest.raises(flow.FlowError):
        flow.figures(f"figure setup_slack_slow_ns {value}\n")


def test_power_in_watts():
    assert flow.total_power(POWER) == pytest.approx(2.81e-4)


def test_missing_power_table_fails():
    with pytest.raises(flow.FlowError):
        flow.total_power("no table here\n")


def test_latest_select_at_55_percent_duty():
    summary = flow.summarise(flow.figures(REPORT.format(setup_slow=1, setup_fast=1)))
    assert summary["sel_clock_to_output_55_ns"] == pytest.approx(1.5)


def test_missing_select_at_55_percent_duty_fails():
    text = REPORT.format(setup_slow=1, setup_fast=1).replace("figure clock_to_output_55 sel[7] 1.43\n", "")
    with pytest.raises(flow.FlowError):
        flow.summarise(flow.figures(text))
