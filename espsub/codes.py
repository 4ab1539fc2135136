"""Wrong codes of one part of the code-centre bench."""

from .waveform import PART, MeasurementError, ideal_code, input_at, part_conversions, run_post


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


def report(table, vdd, vrefp, vrefn):
    wrong = wrong_codes(table, vdd, vrefp, vrefn)
    for index, expected, got, vin in wrong:
        print(f"wrong code: conversion {index} at {vin * 1e3:.2f} mV gave {got}, not {expected}")
    print(f"conversions = {PART}")
    print(f"wrong_codes = {len(wrong)}")


if __name__ == "__main__":
    run_post("codes.txt", report)
