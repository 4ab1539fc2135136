"""Waveform tables written by ngspice's wrdata, and the converter's outputs decoded from them."""

import math
import os
import sys
from pathlib import Path

import numpy as np

BITS = 6
CODES = 2 ** BITS
PART = 8


class MeasurementError(Exception):
    """The run's output cannot give the figure."""


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds no waveform")
    names = lines[0].split()
    try:
        values = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable number ({error})") from None
    if values.ndim != 2 or values.shape[1] != len(names) or names[0] != "time":
        raise MeasurementError(f"{path}: {len(names)} names in the header do not fit the rows")
    if not np.all(np.isfinite(values)) or np.any(np.diff(values[:, 0]) <= 0):
        raise MeasurementError(f"{path}: times must rise and every value must be finite")
    return {name: values[:, column] for column, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise MeasurementError(f"the table has no column {name} (only {', '.join(table)})")
    return table[name]


def crossings(time, value, level, rising=True):
    """Times at which the waveform crosses the level in one direction, linearly interpolated."""
    above = value >= level
    starts = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - value[starts]) / (value[starts + 1] - value[starts])
    return time[starts] + fraction * (time[starts + 1] - time[starts])


def window_mean(time, values, start, end):
    """Mean of a sampled waveform over [start, end] by the trapezoid rule, with both ends interpolated."""
    inside = (time >= start) & (time <= end)
    window = np.concatenate(([start], time[inside], [end]))
    points = np.interp(window, time, values)
    return float(np.sum((points[1:] + points[:-1]) / 2 * np.diff(window)) / (end - start))


def valid_codes(table, vdd):
    """(rise of valid, code) of each valid pulse that also falls: the code is read in the middle of
    the pulse."""
    time = column(table, "time")
    half = vdd / 2
    rises = crossings(time, column(table, "v(valid)"), half, rising=True)
    falls = crossings(time, column(table, "v(valid)"), half, rising=False)
    bits = [column(table, f"v(code{bit})") for bit in range(BITS)]
    found = []
    for rise in rises:
        after = falls[falls > rise]
        if not len(after):
            continue
        middle = (rise + after[0]) / 2
        found.append((rise, sum(int(np.interp(middle, time, bits[bit]) > half) << bit for bit in range(BITS))))
    return found


def conversions(table, vdd, aperture=None):
    """(sampling instant, code) of each conversion: the code is read in the middle of its valid pulse.
    The input was taken at the last falling edge of az2 before valid rose or, given the stated aperture
    delay, that long after the last falling clock edge before that az2 edge."""
    time = column(table, "time")
    half = vdd / 2
    samples = crossings(time, column(table, "v(xdut.az2)"), half, rising=False)
    if aperture is not None:
        clock_falls = crossings(time, column(table, "v(clk)"), half, rising=False)
    found = []
    for rise, code in valid_codes(table, vdd):
        before = samples[samples < rise]
        if not len(before):
            continue
        instant = before[-1]
        if aperture is not None:
            edges = clock_falls[clock_falls < instant]
            if not len(edges):
                raise MeasurementError(f"no falling clock edge before the az2 edge at {instant:.4g} s")
            instant = edges[-1] + aperture
        found.append((instant, code))
    return found


def part_conversions(table, vdd, aperture=None):
    """The lead-in conversion and the part's own conversions, the last PART + 1 that were decoded.
    Anything decoded before them came out of reset and is not judged."""
    found = conversions(table, vdd, aperture)
    if len(found) < PART + 1:
        raise MeasurementError(f"{len(found)} conversions were decoded, not a lead-in and {PART}")
    return found[-PART - 1], found[-PART:]


def ideal_code(vin, vrefp, vrefn):
    """Code of an ideal 6-bit quantiser over 2 (vrefp - vrefn) differential full scale."""
    lsb = 2 * (vrefp - vrefn) / CODES
    return int(min(CODES - 1, max(0, math.floor(vin / lsb + CODES / 2))))


def input_at(table, instant):
    return float(np.interp(instant, column(table, "time"), column(table, "v(signal)")))


def corner_values():
    """Supply and references of the run, from the environment signoff sets."""
    try:
        return tuple(float(os.environ[name]) for name in ("SIGNOFF_VDD", "SIGNOFF_VREFP", "SIGNOFF_VREFN"))
    except KeyError as error:
        raise MeasurementError(f"{error.args[0]} is not set") from None
    except ValueError as error:
        raise MeasurementError(f"unreadable corner value ({error})") from None


def run_folder():
    if "SIGNOFF_DIR" not in os.environ:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(os.environ["SIGNOFF_DIR"])


def run_post(table_name, report):
    """Read the run's table and corner, print the report's figures, and exit 1 on any measurement error."""
    try:
        vdd, vrefp, vrefn = corner_values()
        path = run_folder() / table_name
        print(f"reading {path}")
        report(read_table(path), vdd, vrefp, vrefn)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
