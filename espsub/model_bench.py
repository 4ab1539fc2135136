"""Model bench: block runs at the corner, then 200 mismatch instances."""

import dataclasses
import json
import os
import sys
from pathlib import Path

import numpy as np

from . import blocks, linearity
from .model import Instance, Parameters, budget_parameters

INSTANCES = 200
SAMPLES = 1024
TONE_HZ = 4.9e6
TONE_DBFS = -1.0
LIMIT_LSB = 0.5


def tone_record(parameters):
    """Inputs and slopes of a coherent -1 dBFS tone near 4.9 MHz at one conversion a frame."""
    full_scale = 2 * (parameters.vrefp - parameters.vrefn)
    cycles, frequency, amplitude = linearity.tone(SAMPLES, parameters.sample_rate, TONE_HZ, TONE_DBFS, full_scale)
    phase = 2 * np.pi * cycles * np.arange(SAMPLES) / SAMPLES + 0.1
    return cycles, frequency, amplitude * np.sin(phase), 2 * np.pi * frequency * amplitude * np.cos(phase)


def evaluate(parameters, instances=INSTANCES):
    """Linearity yield (%), and the SNDR of every instance (dB), with fixed seeds."""
    cycles, _, vin, slope = tone_record(parameters)
    passing, sndr, worst_inl, worst_dnl = [], [], [], []
    for seed in range(instances):
        instance = Instance(parameters, np.random.default_rng(seed))
        transitions = instance.transitions()
        inl, _ = linearity.worst(linearity.inl(transitions))
        dnl, _ = linearity.worst(linearity.dnl(transitions))
        worst_inl.append(abs(inl))
        worst_dnl.append(abs(dnl))
        passing.append(abs(inl) <= LIMIT_LSB and abs(dnl) <= LIMIT_LSB)
        _, _, codes = instance.convert(vin, np.random.default_rng(100000 + seed), slope)
        sndr.append(linearity.sndr_db(codes, cycles))
        if (seed + 1) % 50 == 0:
            print(f"model: {seed + 1} of {instances} instances", flush=True)
    return 100.0 * np.mean(passing), np.array(sndr), np.array(worst_inl), np.array(worst_dnl)


def main():
    start = blocks.cpu_seconds()
    try:
        corner = blocks.corner_from_environment()
        print(f"model: block runs at {corner['corner']}, fclk {corner['fclk'] / 1e6:g} MHz", flush=True)
        figures, details = blocks.run_blocks(corner)
        parameters = Parameters.from_blocks(figures)
    except (blocks.SimulationError, OSError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Keep the parameters for the datasheet's plots
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    (folder / "parameters.json").write_text(json.dumps(dataclasses.asdict(parameters), indent=1) + "\n")

    # Report the block figures
    budget = budget_parameters()
    lsb = parameters.lsb
    segments = np.array(parameters.segments)
    print(f"segment_error_max_pct = {100 * np.max(np.abs(segments - 1)):.4f}")
    print(f"segment_sigma_pct = {100 * parameters.sigma_segment:.4f}")
    print(f"unit_capacitance_ff = {1e15 * np.mean(figures['unit_capacitance']):.4f}")
    print(f"unit_error_max_pct = {100 * np.max(np.abs(np.array(parameters.units) - 1)):.4f}")
    print(f"unit_sigma_pct = {100 * parameters.sigma_unit:.4f}")
    print(f"coupling_ff = {1e15 * np.mean(details['coupling']):.3f}")
    print(f"alpha = {details['alpha']:.4f}")
    print(f"stage1_gain = {details['gain1']:.3f}")
    print(f"beta2 = {details['beta2']:.4f}")
    print(f"stage2_gain = {details['gain2']:.3f}")
    print(f"gain_product = {details['product']:.3f}")
    print(f"offset_gain = {details['gain']:.3f}")
    print(f"stage2_offset_mv = {1e3 * details['stage2_sigma']:.4f}")
    print(f"latch_offset_mv = {1e3 * details['latch_sigma']:.4f}")
    print(f"offset_sigma_mv = {1e3 * parameters.sigma_offset:.4f}")
    print(f"sampled_noise_mv = {1e3 * parameters.sampled_noise:.4f}")
    print("comparator noise is an estimate from .noise with the autozero loops held open, not a periodic noise analysis")
    print(f"comparator_noise_estimate_mv = {1e3 * parameters.comparator_noise:.4f}")
    print(f"vr_residue_lsb = {parameters.vr_residue / lsb:.4f}")
    print(f"held_charge_lsb = {parameters.held_charge / lsb:.4f}")
    print(f"aperture lag is the sampling_lag row's limit of {budget.aperture_lag * 1e9:.2f} ns, "
          f"because the sampling-ramp bench is not rerun here")
    print(f"aperture_lag_budget_ns = {parameters.aperture_lag * 1e9:.4f}")

    # Run the instances
    yield_pct, sndr, worst_inl, worst_dnl = evaluate(parameters)
    if not np.all(np.isfinite(sndr)):
        print("error: an SNDR is not finite", file=sys.stderr)
        return 1
    print(f"inl_worst_lsb = {np.max(worst_inl):.4f}")
    print(f"dnl_worst_lsb = {np.max(worst_dnl):.4f}")
    print(f"linearity_yield_pct = {yield_pct:.2f}")
    print(f"sndr_median_db = {np.median(sndr):.3f}")
    print(f"sndr_db = {np.percentile(sndr, 1):.3f}")
    print(f"cpu_s = {blocks.cpu_seconds() - start:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
