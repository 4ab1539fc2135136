"""Supply power of the routed control, run on transistors with the clock, reset and decisions of a
converter run.

The converter benches run the control in d_cosim, which draws nothing from vdd. This runs the
control as the stock flow routed it (flow/spice_view.py: the kit's standard-cell transistor netlists,
each net with its capacitance from the flow's SPEF) on its own supply at the run's corner, driven by
the waveforms that the converter run gave its clock, reset and dout inputs, with 20 fF on every
output, and averages its power over the window that the converter's power is taken over.

The sources that drive its inputs stand in for the phase driver's clock buffer, the reset pin's driver
and the slices' SR latches. The converter run counts those drivers' own supply current, but not the
charge into the control's input pins, so the charge that each source delivers into its pin is
counted as drawn from vdd, as a driver's pull-up would draw it.
"""

import os
import resource
import subprocess
from pathlib import Path

import numpy as np

from .waveform import MeasurementError, crossings, read_table, valid_codes, window_mean

ROOT = Path(__file__).resolve().parent.parent
VIEW = ROOT / "build" / "flow" / "espsub_control_routed.spice"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
OUTPUTS = (["enable_track", "enable_coarse", "enable_fine", "enable_reference"]
           + [f"sel{bit}" for bit in range(8)] + [f"code{bit}" for bit in range(6)] + ["valid"])
# The converter table's column for each control input
INPUTS = {"rst_n": "v(rst_n)", "clk": "v(xdut.clk_buf)", **{f"dout{k}": f"v(xdut.dout{k})" for k in range(1, 8)}}
OUTPUT_LOAD = 20e-15
# The routed control's outputs move at its own clock to output, while the converter run's move at the
# routed control's slow-corner figure (converter_frame.inc), so valid pulses are paired within this.
PAIRING = 4e-9
# The inputs' waveforms are copied to within twice this. Every point kept is a breakpoint that the run
# must step on; at 50 mV a sine part's inputs keep about 980 points against 2,900 at 5 mV, and the
# control's power moved by 0.2 uW.
PWL_TOLERANCE = 0.05
# The run starts this long before reset is released, with every register held in reset.
LEAD = 10e-9


def breakpoints(time, value, tolerance=PWL_TOLERANCE):
    """Indices of a piecewise-linear copy of the waveform: a sample is kept, with the one before it,
    once it has moved more than the tolerance from the last one kept, so the copy stays within twice
    the tolerance of every sample."""
    kept = [0]
    for index in range(1, len(time)):
        if abs(value[index] - value[kept[-1]]) > tolerance:
            if kept[-1] != index - 1:
                kept.append(index - 1)
            kept.append(index)
    if kept[-1] != len(time) - 1:
        kept.append(len(time) - 1)
    return kept


def pwl(time, value, begin):
    """The waveform from begin on, as a PWL source whose time zero is begin."""
    later = time > begin
    shifted = np.concatenate(([0.0], time[later] - begin))
    values = np.concatenate(([np.interp(begin, time, value)], value[later]))
    pairs = " ".join(f"{shifted[index]:.6e} {values[index]:.5f}" for index in breakpoints(shifted, values))
    return f"pwl({pairs})"


def run_start(table, vdd):
    """LEAD before the converter run releases reset, or its start."""
    releases = crossings(table["time"], table["v(rst_n)"], vdd / 2, rising=True)
    if not len(releases):
        raise MeasurementError("reset is never released in the converter run")
    return max(0.0, releases[0] - LEAD)


def corner_header(run_deck):
    """The corner's model, option and temperature lines that signoff wrote at the head of the converter
    run's deck, before its cells."""
    lines = []
    for line in Path(run_deck).read_text().splitlines():
        if line.strip().lower() == ".include cells.spice":
            break
        if line.lower().startswith((".lib", ".include", ".option", ".temp")):
            lines.append(line)
    if not any(line.lower().startswith(".lib") for line in lines) or not any(line.lower().startswith(".temp") for line in lines):
        raise MeasurementError(f"{run_deck} holds no corner's model library and temperature before its cells")
    return lines


def deck(table, vdd, header, begin, stop):
    """The control's run from begin to stop of the converter run, with its own time zero at begin."""
    time = table["time"]
    lines = ["* espsub routed control on a converter run's clock, reset and decisions",
             f"* time zero is {begin:.6e} s of the converter run", *header,
             f".include {CELLS}", f".include {VIEW}", "",
             f"vcontrol vdd 0 {vdd}"]
    for node, name in INPUTS.items():
        if name not in table:
            raise MeasurementError(f"the converter table has no column {name}")
        lines.append(f"vin_{node} {node} 0 {pwl(time, table[name], begin)}")
    lines.append("xcontrol " + " ".join(INPUTS) + " " + " ".join(OUTPUTS) + " vdd 0 espsub_control_routed")
    lines += [f"cload_{node} {node} 0 {OUTPUT_LOAD:g}" for node in OUTPUTS]
    lines += [
        "* KLU, and a step limit of 1 ns between the inputs' edges",
        ".options klu",
        f".tran 0.1n {stop - begin:.6e} 0 1n",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save vdd i(vcontrol) valid " + " ".join(f"code{bit}" for bit in range(6))
        + " " + " ".join(f"i(vin_{node})" for node in INPUTS),
        "run",
        "wrdata control_power.txt v(vdd) i(vcontrol) v(valid) " + " ".join(f"v(code{bit})" for bit in range(6))
        + " " + " ".join(f"i(vin_{node})" for node in INPUTS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def average_power(path, start, end, begin=0.0):
    """Average power over [start, end] of a run whose time zero was begin, and its table on the
    converter run's time."""
    table = read_table(path)
    table["time"] = table["time"] + begin
    time = table["time"]
    if time[-1] < end:
        raise MeasurementError(f"the control run ended at {time[-1]:.4g} s, before {end:.4g} s")
    # A source's current is positive into its positive node, so it delivers -i.
    delivered = -table["v(vdd)"] * table["i(vcontrol)"]
    for node in INPUTS:
        delivered = delivered + table["v(vdd)"] * np.maximum(-table[f"i(vin_{node})"], 0.0)
    return window_mean(time, delivered, start, end), table


def output_codes(table, vdd, start, end):
    """Codes read in the middle of each valid pulse that rises within [start, end]."""
    return [code for rise, code in valid_codes(table, vdd) if start - 1e-12 <= rise <= end + 1e-12]


def control_power(table, vdd, folder, start, end):
    """Supply power in W of the routed control over [start, end], run in folder/control_power, the
    number of codes in that window that differ from the converter run's, and the run's CPU time in s."""
    if not VIEW.is_file():
        raise MeasurementError(f"{VIEW} is missing; make flow writes the routed control's view")
    if not CELLS.is_file():
        raise MeasurementError(f"{CELLS} is missing")
    work = Path(folder) / "control_power"
    work.mkdir(exist_ok=True)
    begin = run_start(table, vdd)
    (work / "control_power.sp").write_text(deck(table, vdd, corner_header(Path(folder) / "run.sp"), begin, table["time"][-1]))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(work / "control_power.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "control_power.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    if result.returncode != 0:
        raise MeasurementError(f"the control's transistor run exited with {result.returncode} (log {work / 'control_power.log'})")
    power, run = average_power(work / "control_power.txt", start, end, begin)
    own = output_codes(run, vdd, start - PAIRING, end + PAIRING)
    converter = output_codes(table, vdd, start - PAIRING, end + PAIRING)
    if not converter or len(own) != len(converter):
        raise MeasurementError(f"the routed control gave {len(own)} valid pulses in the window, the converter run {len(converter)}")
    return power, sum(a != b for a, b in zip(own, converter)), cpu
