"""Wrong codes and fine-step margin of one part of the code-centre bench."""

import numpy as np

from .waveform import PART, MeasurementError, column, crossings, ideal_code, input_at, part_conversions, run_post

SLICES = 7
SEGMENT_CODES = 8

# The stage-2 output is read as the fine strobe starts to rise, before the latch pulls on it.
STROBE_START = 0.1

# A held level must lie this far from every transition for its code to be certain.
LEVEL_CLEARANCE_LSB = 0.2


def wrong_codes(table, vdd, vrefp, vrefn):
    """(index, expected, got, input) of each conversion of the part whose code is not the centre's own.
    The lead-in conversion must sample the centre just below the part's first code, 8p, and conversion
    i of the part the centre of code 8p + i."""
    lead, found = part_conversions(table, vdd)
    lead_code = ideal_code(input_at(table, lead[0]), vrefp, vrefn)
    first = (lead_code + 1) % 64
    if first % PART:
        raise MeasurementError(f"the lead-in sampled code {lead_code}, so the part would not start at a multiple of {PART}")
    wrong = []
    for index, (instant, code) in enumerate(found):
        expected = first + index
        vin = input_at(table, instant)
        if ideal_code(vin, vrefp, vrefn) != expected:
            raise MeasurementError(f"conversion {index} sampled {vin * 1e3:.2f} mV, which is no centre of code {expected}")
        if code != expected:
            wrong.append((index, expected, code, vin))
    return wrong


def wrong_levels(table, vdd, vrefp, vrefn):
    """(index, expected, got, input) of each conversion of the part whose code is not the ideal code of
    the level that it sampled. Every level must lie LEVEL_CLEARANCE_LSB or more from a transition."""
    lsb = 2 * (vrefp - vrefn) / 64
    _, found = part_conversions(table, vdd)
    wrong = []
    for index, (instant, code) in enumerate(found):
        vin = input_at(table, instant)
        position = vin / lsb + 32
        if 0 < position < 64 and abs(position - round(position)) < LEVEL_CLEARANCE_LSB:
            raise MeasurementError(f"conversion {index} sampled {vin * 1e3:.2f} mV, too close to a transition to judge")
        expected = ideal_code(vin, vrefp, vrefn)
        if code != expected:
            wrong.append((index, expected, code, vin))
    return wrong


def fine_strobes(table, vdd):
    """Instants at which the strobe starts to rise while the arrays sit on the fine references."""
    time = column(table, "time")
    rises = crossings(time, column(table, "v(xdut.strobe)"), STROBE_START * vdd, rising=True)
    fine = column(table, "v(xdut.fine)")
    return rises[np.interp(rises, time, fine) > vdd / 2]


def fine_margins(table, vdd, vrefp, vrefn):
    """(index, slice, margin) for each deciding slice of each conversion of the part: the slices whose
    fine threshold lies within 1 LSB of the code centre (slices f and f + 1 for a fine code f). The
    margin is stage 2's differential output at the fine strobe, positive when it has the sign that the
    right fine decision needs."""
    time = column(table, "time")
    _, found = part_conversions(table, vdd)
    strobes = fine_strobes(table, vdd)
    margins = []
    for index, (instant, _) in enumerate(found):
        after = strobes[strobes > instant]
        if not len(after):
            raise MeasurementError(f"conversion {index} has no fine strobe after its sampling instant")
        strobe = after[0]
        fine = ideal_code(input_at(table, instant), vrefp, vrefn) % SEGMENT_CODES
        for number in (fine, fine + 1):
            if not 1 <= number <= SLICES:
                continue
            positive = np.interp(strobe, time, column(table, f"v(xdut.xslice{number}.out2p)"))
            negative = np.interp(strobe, time, column(table, f"v(xdut.xslice{number}.out2n)"))
            sign = 1.0 if fine >= number else -1.0
            margins.append((index, number, sign * (positive - negative)))
    if not margins:
        raise MeasurementError("no conversion had a deciding slice")
    return margins


def report(table, vdd, vrefp, vrefn, judge=wrong_codes):
    wrong = judge(table, vdd, vrefp, vrefn)
    for index, expected, got, vin in wrong:
        print(f"wrong code: conversion {index} at {vin * 1e3:.2f} mV gave {got}, not {expected}")
    margins = fine_margins(table, vdd, vrefp, vrefn)
    for index, number, margin in margins:
        print(f"fine step: conversion {index}, slice {number}, stage 2 at {margin * 1e3:.1f} mV")
    print(f"conversions = {PART}")
    print(f"wrong_codes = {len(wrong)}")
    print(f"fine_margin_mv = {min(margin for _, _, margin in margins) * 1e3:.2f}")


if __name__ == "__main__":
    run_post("codes.txt", report)
