"""Transitions bisected on transistors against the model."""

import math
import os
import string
import subprocess
import sys
from pathlib import Path

import numpy as np

from .blocks import cpu_seconds
from .waveform import CODES, MeasurementError, corner_values, run_folder

SLICES = 7
READ_DELAY = 2e-9
TEMPLATE = Path(__file__).resolve().parent.parent / "benches" / "agreement.sp"

# Segment 4 (codes 32 to 39) is held for the fine step. Its vr buses sit on the middle taps, where the
# string's source resistance is highest and the mux gates conduct least, so the charge that the arrays
# draw at each fine connection settles slowest there.
SEGMENT = 4

# Window about the model's transition, and the largest error of a result
# One LSB either side is four times the row's 0.25 LSB, so a transition outside it fails the row all
# the same, and five halvings instead of six reach the same resolution.
WINDOW_LSB = 1.0
RESOLUTION_LSB = 1 / 32

# The first frame after reset still carries the start-up of the bias and both autozero loops.
# In the offset bench at ss_cold, frame 1 of a lone slice sat within 0.09 mV (0.006 LSB) of its settled threshold.
SETTLING_FRAMES = 1


class Bisection:
    """Bracket of one transition, halved by each decision taken at its middle."""

    def __init__(self, centre, half_width):
        self.window = (centre - half_width, centre + half_width)
        self.low, self.high = self.window

    @property
    def probe(self):
        return (self.low + self.high) / 2

    def update(self, above):
        if above:
            self.high = self.probe
        else:
            self.low = self.probe

    @property
    def error(self):
        """Largest distance of the probe from the transition."""
        return (self.high - self.low) / 2

    @property
    def at_edge(self):
        return self.low == self.window[0] or self.high == self.window[1]


def steps_needed(half_width, resolution):
    """Halvings that bring the probe's error from the whole window down to the resolution."""
    if half_width <= 0 or resolution <= 0:
        raise ValueError("window and resolution must be positive")
    return max(0, math.ceil(math.log2(half_width / resolution - 1e-12)))


def read_decisions(line, stop_time, count=SLICES):
    """Decisions from a line 'decisions TIME VDD DOUT1 ... DOUTn' that the deck echoes at a stop.
    A dout between 20% and 80% of the supply, or a stop short of its time, cannot be read."""
    words = line.split()
    if len(words) != count + 3 or words[0] != "decisions":
        raise MeasurementError(f"unreadable decision line: {line!r}")
    try:
        time, vdd, *levels = (float(word) for word in words[1:])
    except ValueError:
        raise MeasurementError(f"unreadable number in the decision line: {line!r}") from None
    if not all(math.isfinite(value) for value in [time, vdd, *levels]) or vdd <= 0:
        raise MeasurementError(f"no supply or no finite values in the decision line: {line!r}")
    if not stop_time <= time < stop_time + 1e-9:
        raise MeasurementError(f"the simulation stopped at {time:.4g} s, not just after {stop_time:.4g} s")
    decisions = []
    for slice_number, level in enumerate(levels, start=1):
        if level > 0.8 * vdd:
            decisions.append(True)
        elif level < 0.2 * vdd:
            decisions.append(False)
        else:
            raise MeasurementError(f"slice {slice_number} holds dout at {level:.3f} V of {vdd:.3f} V at {time:.4g} s")
    return decisions


def worst_difference(measured, model, lsb):
    """(index, difference in LSB) of the largest absolute difference."""
    measured, model = np.asarray(measured, float), np.asarray(model, float)
    if measured.shape != model.shape or not measured.size:
        raise MeasurementError(f"{measured.size} transitions measured against {model.size} of the model")
    difference = (measured - model) / lsb
    index = int(np.argmax(np.abs(difference)))
    return index, float(difference[index])


def coarse_transitions():
    """Transition m of slice k's coarse decision, from code 8k - 1 to 8k."""
    return [8 * k for k in range(1, SLICES + 1)]


def fine_transitions(segment=SEGMENT):
    """Transition m of slice j's fine decision with the mux on the segment, from code 8c + j - 1 to 8c + j."""
    return [8 * segment + j for j in range(1, SLICES + 1)]


def slice_netlist(text, name="comparator_slice"):
    """The one subcircuit out of a netlist of several, from its .subckt line to its .ends."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise MeasurementError(f"the netlist holds {len(starts)} definitions of {name}, not one")
    for index in range(starts[0] + 1, len(lines)):
        words = lines[index].lower().split()
        if words[:1] == [".subckt"]:
            raise MeasurementError(f"{name} holds a nested .subckt at line {index + 1}")
        if words[:1] == [".ends"]:
            return "\n".join(lines[starts[0]:index + 1]) + "\n"
    raise MeasurementError(f"{name} has no .ends")


def model_transitions(folder):
    """The nominal model's 63 transitions at the run's corner, transition m at index m - 1, with its
    parameters from the model's own block runs in a folder of their own."""
    try:
        from . import blocks
        from .model import Instance, Parameters
    except ImportError as error:
        raise MeasurementError(f"the model or its block runs cannot be loaded ({error})") from None

    # Give the block runs the slice alone
    # They include the other cells from their schematics, and a second definition of one would clash.
    corner = blocks.corner_from_environment()
    directory = folder / "blocks"
    directory.mkdir(exist_ok=True)
    netlist = directory / "comparator_slice.spice"
    netlist.write_text(slice_netlist(Path(corner["netlist"]).read_text()))
    corner.update(directory=str(directory), netlist=str(netlist))

    print("agreement: the model's block runs", flush=True)
    figures, _ = blocks.run_blocks(corner)
    parameters = Parameters.from_blocks(figures)
    print(f"agreement: block runs done at {cpu_seconds():.1f} s of CPU; model held charge "
          f"{parameters.held_charge * 1e3:.3f} mV, vr residue {parameters.vr_residue * 1e3:.3f} mV "
          "(not acting at DC)", flush=True)
    transitions = np.asarray(Instance.nominal(parameters).transitions(), float)
    if transitions.shape != (CODES - 1,) or not np.all(np.isfinite(transitions)):
        raise MeasurementError(f"the model gave {transitions.size} transitions, not {CODES - 1} finite ones")
    return transitions


class Ngspice:
    """One ngspice in pipe mode, driven a command block at a time."""

    def __init__(self, deck, log):
        self.log = open(log, "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(deck)], cwd=deck.parent, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.blocks = 0
        self.started = False

    def command(self, *lines):
        """Send the lines and return what ngspice printed up to a marker echoed after them."""
        self.blocks += 1
        marker = f"agreement_marker_{self.blocks}"
        self.process.stdin.write("\n".join(lines + (f"echo {marker}",)) + "\n")
        self.process.stdin.flush()
        printed = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            printed.append(line.rstrip("\n"))
        else:
            raise MeasurementError(f"ngspice ended with exit code {self.process.wait()}")
        self.log.flush()
        failures = [line for line in printed if "error" in line.lower() or "too small" in line.lower()
                    or "aborted" in line.lower()]
        if failures:
            raise MeasurementError(f"ngspice: {failures[0].strip()}")
        return printed

    def variables(self, *names):
        """Values of the deck's .csparam variables."""
        printed = self.command("echo values " + " ".join(f"$&{name}" for name in names))
        for line in printed:
            words = line.split()
            if words[:1] == ["values"] and len(words) == len(names) + 1:
                try:
                    return [float(word) for word in words[1:]]
                except ValueError:
                    break
        raise MeasurementError(f"ngspice gave no values for {', '.join(names)}")

    def frame(self, inputs, stop_time):
        """Apply the inputs, run on to the stop time, and return the seven decisions held there."""
        alters = [f"alter vstep{k} dc = {value:.9e}" for k, value in enumerate(inputs, start=1)]
        read = ["let last = length(time) - 1", "let stopped = time[last]", "let supply = v(vdd)[last]"]
        read += [f"let level{k} = v(dout{k})[last]" for k in range(1, SLICES + 1)]
        shown = " ".join(f"$&level{k}" for k in range(1, SLICES + 1))
        printed = self.command(*alters, "delete all", f"stop when time > {stop_time:.9e}",
                               "resume" if self.started else "run", *read,
                               f"echo decisions $&stopped $&supply {shown}")
        self.started = True
        lines = [line for line in printed if line.startswith("decisions")]
        if len(lines) != 1:
            raise MeasurementError(f"no decision line at {stop_time:.4g} s")
        return read_decisions(lines[0], stop_time)

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait()
        self.log.close()


def write_deck(folder, starts, frames, segment=SEGMENT):
    parameters = [f".param segment={segment} frames={frames}"]
    parameters += [f".param start{k}={value:.9e}" for k, value in enumerate(starts, start=1)]
    deck = string.Template(TEMPLATE.read_text()).substitute(
        header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        parameters="\n".join(parameters))
    path = folder / "agreement.sp"
    path.write_text(deck)
    return path


def bisect(simulator, bisections, stop_times, label):
    """One frame a step for all seven, each step's inputs applied at the stop before it."""
    for step, stop_time in enumerate(stop_times):
        print(f"agreement: {label} step {step + 1} of {len(stop_times)}", flush=True)
        decisions = simulator.frame([each.probe for each in bisections], stop_time)
        for each, above in zip(bisections, decisions):
            each.update(above)


def measure(folder, model, lsb):
    """Bisect the coarse and then the fine transitions, and return both lists of bisections."""
    half_width = WINDOW_LSB * lsb
    coarse = [Bisection(model[m - 1], half_width) for m in coarse_transitions()]
    fine = [Bisection(model[m - 1], half_width) for m in fine_transitions()]
    steps = steps_needed(WINDOW_LSB, RESOLUTION_LSB)

    # Write the deck for every frame of the search
    deck = write_deck(folder, [each.probe for each in coarse], SETTLING_FRAMES + 2 * steps)
    simulator = Ngspice(deck, folder / "ngspice.log")
    try:
        first_frame, frame, period, duty = simulator.variables(
            "first_frame_time", "frame_time", "period_time", "duty_value")

        # Read coarse decisions in state 2 and fine ones in state 3
        # The coarse dout is read after its strobe, and the next input then moves while the arrays
        # sit on their references. The fine dout is read after the fine strobe, so the next input
        # moves 8 ns before tracking ends. The SR latch holds dout from each strobe to the next.
        starts = [first_frame + (SETTLING_FRAMES + step) * frame for step in range(2 * steps)]
        coarse_stops = [start + period + READ_DELAY for start in starts[:steps]]
        fine_stops = [start + (2 + duty) * period + READ_DELAY for start in starts[steps:]]

        print(f"agreement: reset and {SETTLING_FRAMES} frames, then the seven coarse transitions", flush=True)
        bisect(simulator, coarse, coarse_stops, "coarse")
        print(f"agreement: segment {SEGMENT} held on the mux, the seven fine transitions", flush=True)
        bisect(simulator, fine, fine_stops, "fine")
    finally:
        simulator.close()
    return coarse, fine


def report(coarse, fine, model, lsb):
    """Print each transition beside the model's, and the worst difference."""
    transitions = coarse_transitions() + fine_transitions()
    bisections = coarse + fine
    kinds = ["coarse"] * SLICES + ["fine"] * SLICES
    print(f"{'m':>3} {'decision':>9} {'slice':>5} {'bisected mV':>12} {'model mV':>9} {'difference LSB':>15}")
    for m, kind, each in zip(transitions, kinds, bisections):
        slice_number = m // 8 if kind == "coarse" else m % 8
        note = "  beyond the window" if each.at_edge else ""
        print(f"{m:>3} {kind:>9} {slice_number:>5} {each.probe * 1e3:>12.3f} {model[m - 1] * 1e3:>9.3f} "
              f"{(each.probe - model[m - 1]) / lsb:>15.3f}{note}")
    beyond = [m for m, each in zip(transitions, bisections) if each.at_edge]
    if beyond:
        print(f"agreement: transitions {beyond} lie {WINDOW_LSB} LSB or more from the model's, "
              "so their differences are lower bounds")
    index, difference = worst_difference([each.probe for each in bisections],
                                         [model[m - 1] for m in transitions], lsb)
    print(f"agreement: worst is transition {transitions[index]} ({kinds[index]}), {difference:+.3f} LSB")
    print(f"window_lsb = {WINDOW_LSB}")
    print(f"resolution_lsb = {max(each.error for each in bisections) / lsb:.4f}")
    print(f"worst_lsb = {abs(difference):.4f}")


def main():
    try:
        vdd, vrefp, vrefn = corner_values()
        lsb = 2 * (vrefp - vrefn) / CODES
        folder = run_folder()
        if "SIGNOFF_HEADER" not in os.environ or "SIGNOFF_NETLIST" not in os.environ:
            raise MeasurementError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's files")
        model = model_transitions(folder)
        print(f"agreement: corner {os.environ.get('SIGNOFF_CORNER', '?')}, {vdd} V, "
              f"window +-{WINDOW_LSB} LSB about the model, resolution {RESOLUTION_LSB:.4f} LSB", flush=True)
        coarse, fine = measure(folder, model, lsb)
        report(coarse, fine, model, lsb)
    except (MeasurementError, RuntimeError, KeyError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.1f}")
        sys.exit(1)
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
