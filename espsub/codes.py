"""Wrong codes of the code-centre bench: conversion i must return code i."""

from .waveform import CODES, MeasurementError, conversions, ideal_code, input_at, run_post


def wrong_codes(table, vdd, vrefp, vrefn):
    """(index, expected, got, input) of each conversion whose code is not its own index."""
    found = conversions(table, vdd)
    if len(found) != CODES:
        raise MeasurementError(f"{len(found)} conversions were decoded, not {CODES}")
    wrong = []
    for index, (instant, code) in enumerate(found):
        vin = input_at(table, instant)
        if ideal_code(vin, vrefp, vrefn) != index:
            raise MeasurementError(f"conversion {index} sampled {vin * 1e3:.2f} mV, which is no centre of code {index}")
        if code != index:
            wrong.append((index, index, code, vin))
    return wrong


def report(table, vdd, vrefp, vrefn):
    wrong = wrong_codes(table, vdd, vrefp, vrefn)
    for index, expected, got, vin in wrong:
        print(f"wrong code: conversion {index} at {vin * 1e3:.2f} mV gave {got}, not {expected}")
    print(f"conversions = {CODES}")
    print(f"wrong_codes = {len(wrong)}")


if __name__ == "__main__":
    run_post("codes.txt", report)
