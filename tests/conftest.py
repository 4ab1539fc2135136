"""Synthetic waveform tables for the measurement tests."""

import numpy as np
import pytest

VDD = 1.2
PERIOD = 10e-9
FRAME = 4 * PERIOD


def frames_table(inputs, codes, step=0.1e-9, vdd=VDD, aperture=1.2e-9):
    """A table as wrdata writes it: the clock falls half a period after each whole period, az2 falls
    2.3 ns into state 1, valid is high in state 3 with the code, and the aperture column holds the
    stated delay. Frame k starts at 2 PERIOD + k FRAME; the signal column follows the given inputs,
    held a frame each."""
    end = 2 * PERIOD + FRAME * (len(inputs) + 1)
    time = np.arange(0, end, step)
    table = {"time": time}
    table["v(clk)"] = np.where(np.mod(time, PERIOD) < PERIOD / 2, vdd, 0.0)
    table["v(aperture)"] = np.full_like(time, aperture)
    table["v(signal)"] = np.zeros_like(time)
    table["v(xdut.az2)"] = np.full_like(time, vdd)
    table["v(valid)"] = np.zeros_like(time)
    for bit in range(6):
        table[f"v(code{bit})"] = np.zeros_like(time)
    for index, (vin, code) in enumerate(zip(inputs, codes)):
        start = 2 * PERIOD + index * FRAME
        table["v(signal)"][time >= start - 5e-9] = vin
        sampled = (time >= start + 2 * PERIOD + 2.3e-9) & (time < start + 4 * PERIOD)
        table["v(xdut.az2)"][sampled] = 0
        valid = (time >= start + 4 * PERIOD + 0.3e-9) & (time < start + 5 * PERIOD + 0.3e-9)
        table["v(valid)"][valid] = vdd
        for bit in range(6):
            if (code >> bit) & 1:
                table[f"v(code{bit})"][time >= start + 4 * PERIOD + 0.3e-9] = vdd
            else:
                table[f"v(code{bit})"][time >= start + 4 * PERIOD + 0.3e-9] = 0
    return table


def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, rows, fmt="%.8e")


@pytest.fixture
def centres():
    lsb = 1.0 / 64
    return [(code + 0.5) * lsb - 0.5 for code in range(64)]
