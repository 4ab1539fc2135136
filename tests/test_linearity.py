"""Tests of the INL, DNL and SNDR measurements."""

import numpy as np
import pytest

from espsub import linearity

LSB = 1.0 / 64


def ideal():
    return -0.5 + LSB * np.arange(1, 64)


def test_ideal_quantiser_is_flat():
    print("ideal quantiser: INL and DNL")
    assert np.max(np.abs(linearity.inl(ideal()))) < 1e-9
    assert np.max(np.abs(linearity.dnl(ideal()))) < 1e-9
    offset, lsb = linearity.best_fit(ideal())
    assert lsb == pytest.approx(LSB)
    assert offset == pytest.approx(-0.5)
    assert linearity.passes(ideal())


@pytest.mark.parametrize("shift", [0.3, -0.3])
def test_one_transition_moved(shift):
    print(f"transition 20 moved by {shift} LSB")
    transitions = ideal()
    transitions[19] += shift * LSB
    dnl = linearity.dnl(transitions)
    assert dnl[18] == pytest.approx(shift, abs=0.01)
    assert dnl[19] == pytest.approx(-shift, abs=0.01)
    assert np.max(np.abs(np.delete(dnl, [18, 19]))) < 0.01
    worst, index = linearity.worst(linearity.inl(transitions))
    assert index == 19
    assert worst == pytest.approx(shift, abs=0.01)
    assert linearity.passes(transitions)


def test_missing_code():
    print("code 40 missing")
    transitions = ideal()
    transitions[39] = transitions[40]
    worst, index = linearity.worst(linearity.dnl(transitions))
    assert index == 39
    assert worst == pytest.approx(-1, abs=0.02)
    assert not linearity.passes(transitions)


def test_wide_code_fails_the_limit():
    print("code 10 0.6 LSB wide of ideal")
    transitions = ideal()
    transitions[10:] += 0.6 * LSB
    assert linearity.worst(linearity.dnl(transitions))[0] == pytest.approx(0.6, abs=0.02)
    assert not linearity.passes(transitions)


@pytest.mark.parametrize("values, expected", [([0.2, -0.4, 0.1], (-0.4, 1)), ([-0.2, 0.4, -0.1], (0.4, 1)),
                                              ([0.3, -0.1], (0.3, 0)), ([-0.1, 0.3], (0.3, 1))])
def test_worst_in_both_orders(values, expected):
    print(f"worst of {values}")
    assert linearity.worst(values) == pytest.approx(expected)


@pytest.mark.parametrize("garbled", [ideal()[:-1], np.append(ideal(), 0.6), np.where(np.arange(63) == 5, np.nan, ideal()),
                                     ideal()[::-1], np.zeros(63), "transitions"])
def test_garbled_transitions_fail(garbled):
    print("garbled transitions must raise")
    with pytest.raises(ValueError):
        linearity.inl(garbled)
    with pytest.raises(ValueError):
        linearity.dnl(garbled)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        linearity.worst([])
    with pytest.raises(ValueError):
        linearity.worst([0.1, np.nan])


def test_coherent_tone():
    print("tone near 4.9 MHz at 25 MS/s")
    cycles, frequency, amplitude = linearity.tone(1024, 25e6, 4.9e6, -1, 1.0)
    assert cycles == 201
    assert frequency == pytest.approx(4.907e6, rel=1e-3)
    assert amplitude == pytest.approx(0.5 * 10 ** (-1 / 20))


def test_sndr_of_a_known_harmonic():
    print("tone with a second harmonic 40 dB down")
    count, cycles = 1024, 201
    phase = 2 * np.pi * cycles * np.arange(count) / count
    record = 20 * np.sin(phase) + 0.2 * np.sin(2 * phase + 0.3) + 31.5
    assert linearity.sndr_db(record, cycles) == pytest.approx(40.0, abs=0.01)


def test_sndr_of_an_ideal_quantiser_with_noise():
    print("ideal 6-bit quantiser, -1 dBFS, with 0.3 LSB of rms noise")
    rng = np.random.default_rng(7)
    count = 4096
    cycles, _, amplitude = linearity.tone(count, 25e6, 4.9e6, -1, 64.0)
    vin = amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count) + 0.3 * rng.standard_normal(count)
    codes = np.clip(np.floor(vin + 32), 0, 63)
    expected = 10 * np.log10(amplitude ** 2 / 2 / (1 / 12 + 0.09))
    assert linearity.sndr_db(codes, cycles) == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("record, cycles", [(np.ones(8), 1), (np.arange(64.0), 40), (np.arange(64.0), 0),
                                            (np.append(np.arange(63.0), np.inf), 5), (np.arange(64.0), 5.0),
                                            (np.full(64, 3.0), 5)])
def test_garbled_record_fails(record, cycles):
    print("garbled record must raise")
    with pytest.raises(ValueError):
        linearity.sndr_db(record, cycles)
