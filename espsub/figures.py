"""Datasheet plots from bench runs."""

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

from . import linearity
from .model import Instance, Parameters
from .model_bench import evaluate, tone_record
from .waveform import MeasurementError, read_table

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot

    return matplotlib.pyplot


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    try:
        values = json.loads(path.read_text())
        return Parameters(**{name: tuple(value) if isinstance(value, list) else value for name, value in values.items()})
    except (json.JSONDecodeError, TypeError) as error:
        raise MeasurementError(f"{path}: {error}") from None


def read_figures(path, names):
    """The named figures that a run printed as "name = number"."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"{path}: unreadable {match.group(1)}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    return found


def ranked_instances(parameters):
    """The model bench's instances with the seeds it uses, ordered by their worst |INL| or |DNL|."""
    _, _, worst_inl, worst_dnl = evaluate(parameters)
    return sorted((max(inl, dnl), seed) for seed, (inl, dnl) in enumerate(zip(worst_inl, worst_dnl)))


def plot_linearity(parameters, target, title):
    ranked = ranked_instances(parameters)
    chosen = {"median": ranked[len(ranked) // 2], "worst": ranked[-1]}
    plot = pyplot()
    figure, axes = plot.subplots(2, 1, figsize=(7, 5), dpi=100, sharex=True)
    for label, (error, seed) in chosen.items():
        transitions = Instance(parameters, np.random.default_rng(seed)).transitions()
        axes[0].step(np.arange(1, 63), linearity.dnl(transitions), where="mid", label=f"{label} (seed {seed}, {error:.2f} LSB)")
        axes[1].plot(np.arange(1, 64), linearity.inl(transitions), marker=".", label=f"{label} (seed {seed})")
    for axis, name in zip(axes, ("DNL (LSB)", "INL (LSB)")):
        axis.axhline(0.5, color="0.6", linestyle="--")
        axis.axhline(-0.5, color="0.6", linestyle="--")
        axis.set_ylabel(name)
        axis.set_ylim(-0.6, 0.6)
    axes[0].legend(loc="upper right", fontsize=8)
    axes[0].set_title(title)
    axes[1].set_xlabel("code")
    figure.tight_layout()
    figure.savefig(target)
    print(f"figures: wrote {target} (median seed {chosen['median'][1]}, worst seed {chosen['worst'][1]})")


def plot_spectrum(parameters, target, title):
    cycles, frequency, vin, slope = tone_record(parameters)
    _, every_sndr, _, _ = evaluate(parameters)
    seed = sorted(range(len(every_sndr)), key=lambda index: (every_sndr[index], index))[len(every_sndr) // 2]
    sndr = every_sndr[seed]
    _, _, codes = Instance(parameters, np.random.default_rng(seed)).convert(vin, np.random.default_rng(100000 + seed), slope)
    values = np.asarray(codes, dtype=float)
    power = np.abs(np.fft.rfft(values - values.mean())) ** 2
    decibels = 10 * np.log10(np.maximum(power, 1e-12) / power[cycles])
    bins = np.arange(power.size) * parameters.sample_rate / values.size
    plot = pyplot()
    figure, axes = plot.subplots(figsize=(7, 3.5), dpi=100)
    axes.plot(bins[1:] / 1e6, decibels[1:], linewidth=0.8)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dB below the tone")
    axes.set_ylim(-100, 5)
    axes.set_title(f"{title}: {frequency / 1e6:.3f} MHz, SNDR {sndr:.2f} dB (seed {seed})")
    figure.tight_layout()
    figure.savefig(target)
    print(f"figures: wrote {target} (median instance, seed {seed}, {sndr:.2f} dB)")


def plot_decision(table_path, target, title, window):
    table = read_table(table_path)
    inside = (table["time"] >= window[0]) & (table["time"] <= window[1])
    if not np.any(inside):
        raise MeasurementError(f"{table_path} holds nothing between {window[0]} s and {window[1]} s")
    table = {name: values[inside] for name, values in table.items()}
    time = table["time"]
    plot = pyplot()
    figure, axes = plot.subplots(figsize=(7, 3.5), dpi=100)
    # Draw every saved node; the extracted slice names its latch nodes with underscores
    names = [name for name in table if name != "time"]
    if "v(strobe)" not in names or len(names) < 3:
        raise MeasurementError(f"{table_path} lacks the strobe or the latch outputs")
    for name in names:
        axes.plot(time * 1e9, table[name], label=name[2:-1])
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V")
    axes.legend(loc="upper right", fontsize=8)
    axes.set_title(title)
    figure.tight_layout()
    figure.savefig(target)
    print(f"figures: wrote {target}")


def power_by_block(sine_log, loop_log, startup_log, slices=7):
    """Power in mW of the preamplifiers, bias, string, the rest of the sine bench's total (switch
    drivers, phase driver, latches) and the routed control at the typical corner."""
    sine = read_figures(sine_log, ("power_mw", "reference_power_mw", "control_power_uw"))
    loop = read_figures(loop_log, ("tail1_ua", "tail2_ua"))
    startup = read_figures(startup_log, ("pbias_uw",))
    supply = 1.2
    blocks = {
        "preamplifiers": slices * (loop["tail1_ua"] + loop["tail2_ua"]) * 1e-3 * supply,
        "bias": startup["pbias_uw"] * 1e-3,
        "string": sine["reference_power_mw"],
    }
    rest = sine["power_mw"] - sum(blocks.values())
    if rest < 0:
        raise MeasurementError(f"the blocks add up to more than the sine bench's {sine['power_mw']} mW")
    blocks["switches, latches and phase driver"] = rest
    blocks["control (routed, transistors)"] = sine["control_power_uw"] * 1e-3
    return blocks


def plot_power(blocks, target, title):
    plot = pyplot()
    figure, axes = plot.subplots(figsize=(7, 3), dpi=100)
    names = list(blocks)
    axes.barh(names, [blocks[name] for name in names])
    for index, name in enumerate(names):
        axes.text(blocks[name], index, f" {blocks[name]:.2f} mW", va="center", fontsize=8)
    axes.set_xlabel("mW")
    axes.set_xlim(0, max(blocks.values()) * 1.3)
    axes.set_title(title)
    figure.tight_layout()
    figure.savefig(target)
    print(f"figures: wrote {target}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m espsub.figures")
    parser.add_argument("kind", choices=("linearity", "spectrum", "decision", "power"))
    parser.add_argument("sources", nargs="+", help="parameters.json, a decision table, or the sine, loop and startup logs")
    parser.add_argument("--output", required=True)
    parser.add_argument("--title", required=True)
    parser.add_argument("--window", default="0,1", help="start,stop in s of the decision plot")
    options = parser.parse_args(arguments)
    try:
        if options.kind == "linearity":
            plot_linearity(read_parameters(options.sources[0]), options.output, options.title)
        elif options.kind == "spectrum":
            plot_spectrum(read_parameters(options.sources[0]), options.output, options.title)
        elif options.kind == "decision":
            plot_decision(options.sources[0], options.output, options.title,
                          [float(value) for value in options.window.split(",")])
        else:
            if len(options.sources) != 3:
                raise MeasurementError("power takes the sine, loop and startup logs")
            blocks = power_by_block(*options.sources)
            for name, value in blocks.items():
                print(f"figures: {name} {value:.3f} mW")
            plot_power(blocks, options.output, options.title)
    except MeasurementError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
