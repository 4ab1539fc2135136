"""Worst code error, distance from the code centre, power and tap-select delay of one part of the sine bench."""

import numpy as np

from .control_power import control_power
from .waveform import BITS, MeasurementError, column, crossings, ideal_code, input_at, part_conversions, run_folder, run_post, window_mean

SUPPLIES = ("supply", "refhi", "reflo")
REFERENCES = ("refhi", "reflo")
SOURCES = {"supply": "vsupply", "refhi": "vrefhi", "reflo": "vreflo"}


def stated_aperture(table):
    """The stated aperture delay in s, which the deck writes as a constant column."""
    values = column(table, "v(aperture)")
    if not np.all(np.isfinite(values)) or np.ptp(values) > 1e-15 or not 0 < values[0] < 5e-9:
        raise MeasurementError("the aperture column must hold one delay between 0 and 5 ns")
    return float(values[0])


def worst_error(table, vdd, vrefp, vrefn):
    """Largest |code - ideal code| in LSB over the part's conversions, with its instant and code.
    Each conversion is judged against the input at its stated sampling instant."""
    _, found = part_conversions(table, vdd, stated_aperture(table))
    errors = [(abs(code - ideal_code(input_at(table, instant), vrefp, vrefn)), instant, code) for instant, code in found]
    return max(errors)


def worst_distance(table, vdd, vrefp, vrefn):
    """Largest distance in LSB from the input at a sampling instant to the centre of the code returned.
    An ideal quantiser gives at most 0.5 inside the full scale."""
    _, found = part_conversions(table, vdd, stated_aperture(table))
    lsb = 2 * (vrefp - vrefn) / 2 ** BITS
    return max(abs(input_at(table, instant) / lsb + 2 ** (BITS - 1) - 0.5 - code) for instant, code in found)


def power_window(table, vdd):
    """The part's whole conversions: from the rising edge of valid of the lead-in to that of the last
    conversion."""
    time = column(table, "time")
    lead, found = part_conversions(table, vdd)
    rises = crossings(time, column(table, "v(valid)"), vdd / 2, rising=True)
    rises = rises[rises > lead[0]]
    if len(rises) < len(found) + 1:
        raise MeasurementError("valid did not rise once for every conversion of the part, so no whole conversion to average over")
    return rises[0], rises[len(found)]


def power(table, vdd, nodes=SUPPLIES):
    """Power in W delivered by the given sources (the supply and both references unless told),
    averaged over the part's whole conversions."""
    time = column(table, "time")
    start, end = power_window(table, vdd)
    delivered = sum(-column(table, f"v({node})") * column(table, f"i({SOURCES[node]})") for node in nodes)
    return window_mean(time, delivered, start, end)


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
    print(f"aperture_delay_ns = {stated_aperture(table) * 1e9:.4f}")
    error, instant, code = worst_error(table, vdd, vrefp, vrefn)
    print(f"worst conversion: code {code} for {input_at(table, instant) * 1e3:.2f} mV sampled at {instant * 1e9:.3f} ns")
    print(f"worst_error_lsb = {error}")
    print(f"worst_distance_lsb = {worst_distance(table, vdd, vrefp, vrefn):.4f}")
    converter = power(table, vdd)
    print(f"power_mw = {converter * 1e3:.4f}")
    control, differing, cpu = control_power(table, vdd, run_folder(), *power_window(table, vdd))
    print(f"control_power_uw = {control * 1e6:.2f}")
    print(f"control_codes_differing = {differing}")
    print(f"control_run_cpu_s = {cpu:.2f}")
    print(f"macro_power_mw = {(converter + control) * 1e3:.4f}")
    print(f"reference_power_mw = {power(table, vdd, REFERENCES) * 1e3:.4f}")
    print(f"tap_select_delay_ns = {select_delay(table, vdd) * 1e9:.4f}")


if __name__ == "__main__":
    run_post("sine.txt", report)
