"""Tests of the error and noise model."""

import dataclasses

import numpy as np
import pytest

from espsub import linearity, model
from espsub.model import Instance, Parameters, budget_parameters

LSB = 1.0 / 64


def quiet(**changes):
    values = dict(sigma_segment=0, sigma_unit=0, sigma_offset=0, sampled_noise=0, comparator_noise=0,
                  vr_residue=0, held_charge=0)
    values.update(changes)
    return dataclasses.replace(budget_parameters(), **values)


def ideal():
    return -0.5 + LSB * np.arange(1, 64)


def test_nominal_instance_is_ideal():
    print("nominal instance without held charge")
    assert np.max(np.abs(Instance.nominal(quiet()).transitions() - ideal())) < 1e-9


def test_decisions_of_one_conversion():
    print("one conversion in code 37")
    instance = Instance.nominal(quiet())
    coarse, fine, code = instance.decide(-0.5 + 37.5 * LSB)
    assert list(coarse) == [1, 1, 1, 1, 0, 0, 0]
    assert list(fine) == [1, 1, 1, 1, 1, 0, 0]
    assert code == 37


def test_offset_moves_both_decisions_of_its_slice():
    print("slice 3 offset by +0.4 LSB")
    instance = Instance.nominal(quiet())
    instance.offsets[2] = 0.4 * LSB
    instance._derive()
    shift = instance.transitions() - ideal()
    moved = [3 + 8 * segment for segment in range(8)] + [24]
    for index in range(63):
        expected = 0.4 * LSB if index + 1 in moved else 0.0
        assert shift[index] == pytest.approx(expected, abs=1e-9)


def test_wide_segment_moves_the_taps():
    print("segment 3 ten per cent wide")
    parameters = quiet(segments=(1, 1, 1.1, 1, 1, 1, 1, 1))
    instance = Instance.nominal(parameters)
    total = 8.1
    tap = lambda index: 0.35 + 0.5 * (index + (0.1 if index >= 3 else 0)) / total
    coarse = [tap(k) - tap(8 - k) for k in range(1, 8)]
    transitions = instance.transitions()
    assert transitions[[8 * k - 1 for k in range(1, 8)]] == pytest.approx(coarse, abs=1e-9)

    # Fine steps in the wide segment are ten per cent wider on the P side only
    wide = transitions[17:23]
    step_p = 0.5 * 1.1 / total / 8
    step_n = 0.5 / total / 8
    assert np.diff(wide) == pytest.approx(step_p + step_n, rel=1e-6)


def test_large_unit_moves_its_fine_thresholds():
    print("one 2C unit of slice 2's P array 10 per cent large")
    instance = Instance.nominal(quiet())
    instance.units_p[1, 4] *= 1.1
    instance._derive()
    total = 8.1
    transitions = instance.transitions()

    # Slice 2 connects only the 2C group to vr2, so its share rises from 2/8 to 2.1/8.1
    segment = 0.0625
    expected = (2.1 / total - 2 / 8) * segment
    for coarse in range(8):
        assert transitions[8 * coarse + 1] - ideal()[8 * coarse + 1] == pytest.approx(expected, rel=5e-3)
        assert transitions[8 * coarse] == pytest.approx(ideal()[8 * coarse], abs=1e-9)


def test_held_charge_follows_the_coarse_decision():
    print("held charge of 0.2 LSB")
    instance = Instance.nominal(quiet(held_charge=0.2 * LSB))
    shift = (instance.transitions() - ideal()) / LSB
    # Segment 2: slices 1 and 2 decided 1 in the coarse step and move down, the rest move up
    assert shift[17] == pytest.approx(-0.2) and shift[18] == pytest.approx(0.2)
    assert shift[15] == pytest.approx(0.0)


def test_vr_residue_pulls_towards_the_previous_segment():
    print("vr residue of 0.7 LSB after a full step")
    instance = Instance.nominal(quiet(vr_residue=0.7 * LSB))
    centre = lambda code: -0.5 + (code + 0.5) * LSB
    assert list(instance.convert([centre(59)])[2]) == [59]

    # Coming up from segment 0 the buses still lie low, and so do the fine thresholds
    assert list(instance.convert([centre(0), centre(59)])[2]) == [0, 60]
    assert list(instance.convert([centre(59)], previous=0)[2]) == [60]
    assert list(instance.convert([centre(59)], previous=7)[2]) == [59]

    # Coming down from segment 7 they lie high
    assert list(instance.convert([centre(59), centre(1)])[2]) == [59, 0]
    assert list(instance.convert([centre(59), centre(1)], settled=True)[2]) == [59, 1]


def test_noise_is_drawn_only_with_a_generator():
    print("noise of 1 LSB rms at a transition")
    instance = Instance.nominal(quiet(sampled_noise=0.7 * LSB, comparator_noise=0.7 * LSB))
    vin = np.full(2000, ideal()[20])
    assert set(instance.convert(vin)[2]) == {21}
    codes = instance.convert(vin, np.random.default_rng(3))[2]
    assert 0.4 < np.mean(codes == 21) < 0.6


def test_budget_instances_mostly_pass():
    print("200 budget instances")
    parameters = budget_parameters()
    passing = [linearity.passes(Instance(parameters, np.random.default_rng(seed)).transitions()) for seed in range(200)]
    assert np.mean(passing) > 0.9


def test_from_blocks():
    print("parameters from block figures")
    figures = dict(vrefp=0.85, vrefn=0.35, fclk=1e8, temperature=27, taps=np.linspace(0.35, 0.85, 9),
                   segment_sigma=0.0025, unit_sigma=0.004, unit_capacitance=[10e-15] * 8, offset_sigma=1e-3,
                   comparator_noise=0.3e-3, vr_residue=0.2e-3)
    parameters = Parameters.from_blocks(figures)
    assert parameters.sampled_noise == pytest.approx(np.sqrt(2 * 1.380649e-23 * 300.15 / 48e-15), rel=1e-6)
    wide = Parameters.from_blocks(dict(figures, array_share=0.3))
    assert wide.sampled_noise == pytest.approx(parameters.sampled_noise * np.sqrt(2), rel=1e-6)
    with pytest.raises(ValueError):
        Parameters.from_blocks(dict(figures, array_share=1.5))
    assert parameters.segments == pytest.approx([1.0] * 8)
    assert parameters.held_charge == pytest.approx(0.1 * LSB)
    for name in ("taps", "offset_sigma"):
        with pytest.raises(KeyError):
            Parameters.from_blocks({key: value for key, value in figures.items() if key != name})
    with pytest.raises(ValueError):
        Parameters.from_blocks(dict(figures, taps=np.linspace(0.85, 0.35, 9)))
    with pytest.raises(ValueError):
        Parameters.from_blocks(dict(figures, offset_sigma=float("nan")))


@pytest.mark.parametrize("decisions, segment", [
    ([0, 0, 0, 0, 0, 0, 0], 0),
    ([1, 1, 1, 0, 0, 0, 0], 3),
    ([1, 1, 1, 1, 1, 1, 1], 7),
    ([1, 0, 1, 1, 0, 0, 0], 4),
    ([1, 1, 0, 1, 0, 0, 0], 3),
    ([0, 1, 0, 0, 0, 0, 0], 1),
    ([0, 1, 1, 1, 1, 1, 1], 7),
])
def test_coarse_segment_mends_a_single_bubble(decisions, segment):
    assert model.coarse_segment(decisions) == segment


def test_coarse_segment_reports_a_wide_bubble_as_the_code_does():
    assert model.coarse_segment([1, 0, 0, 1, 1, 0, 0]) == 1 | 5


def test_coarse_segment_refuses_garbled_decisions():
    with pytest.raises(ValueError):
        model.coarse_segment([1, 1, 0])
    with pytest.raises(ValueError):
        model.coarse_segment([1, 2, 0, 0, 0, 0, 0])
