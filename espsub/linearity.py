"""INL, DNL and SNDR of converter instances."""

import numpy as np

BITS = 6
TRANSITIONS = 2 ** BITS - 1


def _checked_transitions(transitions):
    values = np.asarray(transitions, dtype=float)
    if values.shape != (TRANSITIONS,):
        raise ValueError(f"expected {TRANSITIONS} transitions, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError("a transition is not a finite voltage")
    if np.any(np.diff(values) < 0):
        raise ValueError("transitions fall somewhere, so they are not a converter's transitions in order")
    if values[-1] <= values[0]:
        raise ValueError("transitions span no input range")
    return values


def best_fit(transitions):
    """Least-squares straight line through the transitions: offset (V) and LSB (V per code)."""
    values = _checked_transitions(transitions)
    index = np.arange(1, TRANSITIONS + 1)
    lsb, offset = np.polyfit(index, values, 1)
    return offset, lsb


def inl(transitions):
    """INL of each transition (m = 1 to 63) in LSB against the best-fit line.

    The line is the least-squares fit through all 63 transitions, and its slope is the LSB, so neither
    offset nor gain error counts as INL.
    """
    values = _checked_transitions(transitions)
    offset, lsb = best_fit(values)
    return (values - offset - lsb * np.arange(1, TRANSITIONS + 1)) / lsb


def dnl(transitions):
    """DNL of codes 1 to 62 in LSB, each code's width against the best-fit LSB, less one.

    A missing code gives -1.
    """
    values = _checked_transitions(transitions)
    _, lsb = best_fit(values)
    return np.diff(values) / lsb - 1


def worst(values):
    """The entry of largest magnitude, with its sign, and its index."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to pick the worst from")
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), index


def passes(transitions, limit=0.5):
    """True when |INL| and |DNL| are both within limit (LSB)."""
    worst_inl, _ = worst(inl(transitions))
    worst_dnl, _ = worst(dnl(transitions))
    return abs(worst_inl) <= limit and abs(worst_dnl) <= limit


def tone(samples, sample_rate, target, level_db, full_scale):
    """A coherent tone near target (Hz): its number of cycles (odd, so prime to a power of two), its
    frequency and its peak amplitude for a level in dBFS of a peak-to-peak full scale."""
    cycles = int(round(target * samples / sample_rate))
    if cycles % 2 == 0:
        cycles += 1 if target * samples / sample_rate > cycles else -1
    if not 0 < cycles < samples / 2:
        raise ValueError(f"no coherent tone near {target} Hz in {samples} samples at {sample_rate} Hz")
    amplitude = full_scale / 2 * 10 ** (level_db / 20)
    return cycles, cycles * sample_rate / samples, amplitude


def sndr_db(codes, cycles):
    """SNDR in dB of a coherently sampled tone of the given cycles in the record.

    Every bin but DC and the tone's counts as noise and distortion, so no window is used. The record
    must hold a whole number of cycles.
    """
    values = np.asarray(codes, dtype=float)
    if values.ndim != 1 or values.size < 16:
        raise ValueError(f"expected a record of at least 16 codes, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError("a code is not a finite number")
    if not (isinstance(cycles, (int, np.integer)) and 0 < cycles < values.size / 2):
        raise ValueError(f"tone of {cycles!r} cycles does not fit a record of {values.size}")

    # Weigh each one-sided bin by its count of two-sided bins
    power = np.abs(np.fft.rfft(values - values.mean())) ** 2
    power[1:] *= 2
    if values.size % 2 == 0:
        power[-1] /= 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if signal <= 0:
        raise ValueError("the tone is absent from the record")
    if rest <= 0:
        return float("inf")
    return float(10 * np.log10(signal / rest))
