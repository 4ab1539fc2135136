"""Worst code error, power and tap-select delay of the sine bench."""

import numpy as np

from .waveform import BITS, MeasurementError, column, conversions, crossings, ideal_code, input_at, run_post

CONVERSIONS = 64
SUPPLIES = ("supply", "refhi", "reflo")
SOURCES = {"supply": "vsupply", "refhi": "vrefhi", "reflo": "vreflo"}


def worst_error(table, vdd, vrefp, vrefn):
    """Largest |code - ideal code| in LSB, over the conversions, and where it was."""
    found = conversions(table, vdd)
    if len(found) < CONVERSIONS:
        raise MeasurementError(f"only {len(found)} conversions were decoded, not {CONVERSIONS}")
    errors = [(abs(code - ideal_code(input_at(table, instant), vrefp, vrefn)), instant, code) for instant, code in found[:CONVERSIONS]]
    return max(errors)


def power(table, vdd):
    """Power in W delivered by the supply and both reference sources, averaged over whole conversions
    (from the first rising edge of valid to the last)."""
    time = column(table, "time")
    rises = crossings(time, column(table, "v(valid)"), vdd / 2, rising=True)
    if len(rises) < 2:
        raise MeasurementError("fewer than two valid pulses, so no whole conversion to average over")
    delivered = sum(-column(table, f"v({node})") * column(table, f"i({SOURCES[node]})") for node in SUPPLIES)
    inside = (time >= rises[0]) & (time <= rises[-1])
    window = np.concatenate(([rises[0]], time[inside], [rises[-1]]))
    values = np.interp(window, time, delivered)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(window)) / (rises[-1] - rises[0]))


def select_delay(table, vdd):
    """Longest delay from a rising clock edge to a change of any tap select."""
    time = column(table, "time")
    clock = crossings(time, column(table, "v(clk)"), vdd / 2, rising=True)
    delays = []
    for line in range(2 ** (BITS // 2)):
        select = column(table, f"v(xdut.sel{line})")
        for edge in np.concatenate([crossings(time, select, vdd / 2, rising) for rising in (True, False)]):
            before = clock[clock < edge]
            if len(before):
                delays.append(edge - before[-1])
    if not delays:
        raise MeasurementError("no tap select changed")
    return max(delays)


def report(table, vdd, vrefp, vrefn):
    error, instant, code = worst_error(table, vdd, vrefp, vrefn)
    print(f"worst conversion: code {code} for {input_at(table, instant) * 1e3:.2f} mV sampled at {instant * 1e9:.3f} ns")
    print(f"worst_error_lsb = {error}")
    print(f"power_mw = {power(table, vdd) * 1e3:.4f}")
    print(f"tap_select_delay_ns = {select_delay(table, vdd) * 1e9:.4f}")


if __name__ == "__main__":
    run_post("sine.txt", report)
