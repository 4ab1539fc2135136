"""Logic bench of the conversion control."""

import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import model
from .blocks import cpu_seconds

BENCH = Path("build/logic/bench/control_bench")
RESET_TEST = Path("build/logic/control_reset.vvp")
SEED = 20261222


class LogicError(Exception):
    """A step of the logic bench did not run to its end."""


def thermometer(decisions):
    """Decisions of slices 1 to 7 as the bench reads them, slice 7 first (dout[6] down to dout[0])."""
    bits = [int(bit) for bit in decisions]
    if len(bits) != 7 or any(bit not in (0, 1) for bit in bits):
        raise LogicError(f"a thermometer needs seven decisions of 0 or 1, not {decisions}")
    return "".join(str(bit) for bit in reversed(bits))


def conversions(parameters):
    """(coarse, fine, code) for the model's conversions: every code centre up and down, inputs beyond
    full scale, a mismatch instance with noise, an instance whose large offsets leave bubbles, and every
    coarse thermometer with a single bubble."""
    lsb = (parameters.vrefp - parameters.vrefn) * 2 / 64
    centres = [(code + 0.5) * lsb - 32 * lsb for code in range(64)]
    nominal = model.Instance.nominal(parameters)
    rows = [nominal.decide(vin) for vin in centres + centres[::-1] + [-40 * lsb, 40 * lsb]]

    rng = np.random.default_rng(SEED)
    drawn = model.Instance(parameters, rng)
    rows += [drawn.decide(vin, rng) for vin in rng.uniform(-33 * lsb, 33 * lsb, 64)]

    bubbly = model.Instance(dataclasses.replace(parameters, sigma_offset=1.5 * lsb), rng)
    rows += [bubbly.decide(vin, rng) for vin in rng.uniform(-33 * lsb, 33 * lsb, 64)]
    rows += single_bubbles(rng)
    return rows


def single_bubbles(rng):
    """Every coarse thermometer with one slice wrong that is no longer a thermometer, each with a
    fine thermometer drawn from rng and the code that the control's decoding gives."""
    thermometers = [tuple([1] * count + [0] * (model.SLICES - count)) for count in range(model.SEGMENTS)]
    bubbles = []
    for decisions in thermometers:
        for wrong in range(model.SLICES):
            flipped = list(decisions)
            flipped[wrong] ^= 1
            if tuple(flipped) not in thermometers and flipped not in bubbles:
                bubbles.append(flipped)
    rows = []
    for coarse in bubbles:
        fine = np.array(thermometers[int(rng.integers(0, model.SEGMENTS))])
        code = model.SEGMENTS * int(model.coarse_segment(coarse)) + int(fine.sum())
        rows.append((np.array(coarse), fine, code))
    return rows


def write_vectors(path, rows):
    with open(path, "w") as stream:
        stream.write("# coarse fine code, slice 7 first, written by espsub.logic from the model\n")
        for coarse, fine, code in rows:
            if not 0 <= int(code) < 64:
                raise LogicError(f"the model gave code {code}")
            stream.write(f"{thermometer(coarse)} {thermometer(fine)} {int(code)}\n")


def figure(text, name):
    """The one integer printed as 'name = N'."""
    found = re.findall(rf"^{name} = (\S+)$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise LogicError(f"expected one '{name} = N' line, found {len(found)}")
    try:
        return int(found[0])
    except ValueError:
        raise LogicError(f"'{name} = {found[0]}' is not a count") from None


def run(command):
    """Run one step and relay its output; a non-zero exit is an error."""
    result = subprocess.run(command, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited with {result.returncode}")
    return result.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic/run"))
    folder.mkdir(parents=True, exist_ok=True)

    # Build the bench and the reset test from the RTL
    print("logic: building the bench and the reset test", flush=True)
    run(["make", "--no-print-directory", "logic"])

    # Write the model's conversions
    vectors = folder / "control_vectors.txt"
    rows = conversions(model.budget_parameters())
    write_vectors(vectors, rows)
    print(f"logic: {len(rows)} conversions from the model in {vectors}", flush=True)

    # Run the bench and the reset test
    print("logic: running the Verilator bench", flush=True)
    bench_output = run([str(BENCH), f"+vectors={vectors}", "+verilator+seed+1"])
    figure(bench_output, "failures")
    print("logic: running the Icarus reset test", flush=True)
    reset_output = run(["vvp", "-n", str(RESET_TEST)])
    figure(reset_output, "reset_unknowns")

    # Report CPU time
    print(f"cpu_s = {cpu_seconds():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
