"""Datasheet performance table from sign-off runs."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from .waveform import MeasurementError

CORNERS = ("tt", "ss_cold", "ff_hot")
COLUMNS = ("row", "where", "value", "unit", "netlist")

# What each row's bench simulates
# signoff labels a run "schematic" whenever part of it is, so the view is stated here by row.
VIEWS = {
    "codes_every_corner": "transistors, extracted slice",
    "function_typical": "transistors, extracted slice",
    "power": "transistors, extracted slice",
    "offset": "transistors, extracted slice",
    "decision": "transistors, extracted slice",
    "loop_stability": "transistors, schematic",
    "bias_startup": "transistors, schematic",
    "held_charge": "transistors, extracted slice",
    "sampling_lag": "transistors, two extracted slices and five schematic arrays",
    "sampling_spread": "transistors, two extracted slices and five schematic arrays",
    "linearity_yield": "model",
    "sndr": "model",
    "agreement": "transistors, extracted slice, and model",
    "logic_bench": "RTL",
    "logic_reset": "RTL",
    "flow_setup": "routed netlist",
    "flow_hold": "routed netlist",
    "flow_routing": "routed layout",
    "linearity_40msps": "model",
    "sndr_stretch": "model",
    "codes_duty_45": "transistors, extracted slice",
    "codes_duty_55": "transistors, extracted slice",
    "flow_coarse_setup": "routed netlist",
}


def read_limits(paths):
    """Rows of the limits files, in their order, with their bounds."""
    rows = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise MeasurementError(f"{path} is missing")
        try:
            content = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise MeasurementError(f"{path}: {error}") from None
        for spec in content.get("spec", []):
            rows[spec["name"]] = spec
    if not rows:
        raise MeasurementError("the limits files hold no [[spec]] row")
    return rows


def read_values(path):
    """Figures of one run's spec/values.csv, as (row, corner, value, unit)."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != COLUMNS:
            raise MeasurementError(f"{path}: the header is not {','.join(COLUMNS)}")
        figures = []
        for number, line in enumerate(reader, start=2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise MeasurementError(f"{path}, line {number}: unreadable value {line['value']!r}") from None
            if not math.isfinite(value) or not line["row"] or not line["where"]:
                raise MeasurementError(f"{path}, line {number}: incomplete figure")
            corner = re.split(r"[\s,]+", line["where"].strip())[0]
            figures.append((line["row"], corner, value, line["unit"]))
    if not figures:
        raise MeasurementError(f"{path} holds no figure")
    return figures


def margin(value, low, high):
    """Distance of a value inside its bounds; negative outside them.
    A lower bound of 0 beside an upper one only keeps the sign, so only the upper bound counts then."""
    distances = []
    if high is not None:
        distances.append(high - value)
    if low is not None and not (low == 0 and high is not None and high > 0):
        distances.append(value - low)
    return min(distances) if distances else 0.0


def worst(values, low, high):
    """The value with the least margin; the first such one on a tie."""
    if not values:
        raise MeasurementError("no value to choose from")
    return min(values, key=lambda value: margin(value, low, high))


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    unit = spec.get("unit", "")
    if low is not None and high is not None:
        if low == high:
            return f"{high:g} {unit}"
        if low == -high:
            return f"within ±{high:g} {unit}"
        if low == 0:
            return f"{high:g} {unit} or less"
        return f"{low:g} to {high:g} {unit}"
    if high is not None:
        return f"{high:g} {unit} or less"
    return f"{low:g} {unit} or more"


def value_text(value):
    return f"{value:.4g}"


def table(limits, runs):
    """An RST list-table: each row's worst figure at each corner, with the run and view that made it."""
    found = {}
    for label, figures in runs:
        for row, corner, value, _ in figures:
            found.setdefault((row, corner), (label, []))[1].append(value)
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Limit",
    ]
    lines += [f"     - {corner}" for corner in CORNERS]
    lines += ["     - Run and view"]
    for name, spec in limits.items():
        cells = []
        labels = []
        for corner in CORNERS:
            if corner not in spec.get("corners", CORNERS):
                cells.append("")
                continue
            if (name, corner) not in found:
                cells.append("not run")
                continue
            label, values = found[(name, corner)]
            chosen = worst(values, spec.get("min"), spec.get("max"))
            outside = margin(chosen, spec.get("min"), spec.get("max")) < 0
            cells.append(value_text(chosen) + (" (missed)" if outside else ""))
            if label not in labels:
                labels.append(label)
        title = spec["name"] + (" (stretch)" if spec.get("stretch") else "")
        view = VIEWS.get(name, "not stated")
        lines += [f"   * - {title}", f"     - {limit_text(spec)}"]
        lines += [f"     - {cell}" for cell in cells]
        lines += [f"     - {'; '.join(labels) or 'no run'}; {view}"]
    return "\n".join(lines) + "\n"


def offset_sigmas(log_paths):
    """Mean and sigma (mV) of the offset_mv figures printed by one corner's seeds."""
    from .figures import read_figures

    values = np.array([read_figures(path, ("offset_mv",))["offset_mv"] for path in log_paths])
    if values.size < 2:
        raise MeasurementError(f"{values.size} seeds give no sigma")
    return float(values.mean()), float(values.std(ddof=1))


def offset_table(model_logs, offset_logs, label_model, label_offset):
    """An RST list-table of the model's offset sigma beside the seeds' sigma at each corner."""
    from .figures import read_figures

    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Model, from the operating point (mV)",
        "     - Seeds, sigma (mV)",
        "     - Seeds, mean magnitude plus 3 sigma (mV)",
    ]
    for corner in CORNERS:
        model = read_figures(model_logs[corner], ("offset_sigma_mv",))["offset_sigma_mv"]
        mean, sigma = offset_sigmas(offset_logs[corner])
        lines += [f"   * - {corner}", f"     - {model:.3f}", f"     - {sigma:.3f}", f"     - {abs(mean) + 3 * sigma:.3f}"]
    lines += ["", f"The model's sigma is from {label_model}; the seeds' from {label_offset} "
              f"({len(offset_logs[CORNERS[0]])} seeds a corner)."]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m espsub.datasheet")
    parser.add_argument("--limits", action="append", required=True, help="a limits file, in row order")
    parser.add_argument("--run", action="append", required=True, metavar="LABEL=VALUES_CSV",
                        help="a run's label and its spec/values.csv; earlier runs win a row")
    parser.add_argument("--output", required=True)
    parser.add_argument("--offset-runs", nargs=2, metavar=("MODEL_SPEC", "OFFSET_SPEC"),
                        help="spec folders of a model run and a 30-seed offset run at the three corners")
    parser.add_argument("--offset-output")
    parser.add_argument("--offset-labels", nargs=2, default=("the model bench", "the offset bench"))
    options = parser.parse_args(arguments)
    try:
        if options.offset_runs:
            model_spec, offset_spec = (Path(folder) for folder in options.offset_runs)
            model_logs = {corner: model_spec / "model" / corner / "command.log" for corner in CORNERS}
            offset_logs = {corner: sorted((offset_spec / "offset").glob(f"{corner}_sample_*/run.log")) for corner in CORNERS}
            text = offset_table(model_logs, offset_logs, *options.offset_labels)
            header = ".. Generated by python3 -m espsub.datasheet (make datasheet) from the runs that it names. Do not edit.\n\n"
            Path(options.offset_output).write_text(header + text)
            print(f"datasheet: wrote {options.offset_output}")
        limits = read_limits(options.limits)
        runs = []
        taken = set()
        for entry in options.run:
            label, separator, path = entry.partition("=")
            if not separator or not label or not path:
                raise MeasurementError(f"--run {entry!r} is not LABEL=VALUES_CSV")
            print(f"datasheet: reading {path}")
            figures = [figure for figure in read_values(path) if figure[0] not in taken]
            taken.update(figure[0] for figure in figures)
            runs.append((label, figures))
        text = table(limits, runs)
    except MeasurementError as error:
        sys.exit(f"error: {error}")
    header = ".. Generated by python3 -m espsub.datasheet (make datasheet) from the runs named in the table. Do not edit.\n\n"
    Path(options.output).write_text(header + text)
    print(f"datasheet: wrote {options.output}")


if __name__ == "__main__":
    main()
