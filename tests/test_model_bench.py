"""Tests of the model bench's tone and evaluation."""

import dataclasses

import numpy as np
import pytest

from espsub import model_bench
from espsub.model import budget_parameters


def quiet(**changes):
    values = dict(sigma_segment=0, sigma_unit=0, sigma_offset=0, sampled_noise=0, comparator_noise=0,
                  vr_residue=0, held_charge=0)
    values.update(changes)
    return dataclasses.replace(budget_parameters(), **values)


@pytest.mark.parametrize("fclk, cycles", [(100e6, 201), (160e6, 125)])
def test_tone_is_coherent_near_4_9_mhz(fclk, cycles):
    print(f"tone at fclk {fclk / 1e6:g} MHz")
    found, frequency, vin, slope = model_bench.tone_record(quiet(fclk=fclk))
    assert found == cycles
    assert frequency == pytest.approx(4.9e6, rel=0.01)
    assert np.max(np.abs(vin)) == pytest.approx(0.5 * 10 ** (-1 / 20), rel=1e-3)
    assert np.max(np.abs(slope)) == pytest.approx(2 * np.pi * frequency * 0.5 * 10 ** (-1 / 20), rel=1e-3)


def test_ideal_converter_gives_quantisation_sndr():
    print("five instances without mismatch or noise")
    yield_pct, sndr, worst_inl, worst_dnl = model_bench.evaluate(quiet(), instances=5)
    assert yield_pct == 100
    assert np.all(np.abs(sndr - (6.02 * 6 + 1.76 - 1)) < 0.5)
    assert np.max(worst_inl) < 1e-6 and np.max(worst_dnl) < 1e-6


def test_large_offsets_fail_the_yield():
    print("five instances with 0.5 LSB of offset sigma")
    yield_pct, _, _, worst_dnl = model_bench.evaluate(quiet(sigma_offset=0.5 / 64), instances=5)
    assert yield_pct < 50
    assert np.max(worst_dnl) > 0.5
