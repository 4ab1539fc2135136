"""Block runs that give the error model its figures."""

import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
SLICE = "comparator_slice"
ARRAY_GROUPS = ("bottom4", "bottom2", "bottom1", "bottomt")
GROUP_UNITS = (4, 2, 1, 1)
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")
FAILURES = ("simulation(s) aborted", "timestep too small", "unknown model type", "no such device", "transient op")

# Hold each autozero switch near 30 Mohm in the noise run, which opens its loop well below the noise
# band and still outweighs the leakage that would otherwise set the stage inputs
SWITCH_CONDUCTANCE = 3e-8
HOLD_STEPS = [index * 0.02 for index in range(-5, 31)]


class SimulationError(RuntimeError):
    """A block run failed or left a figure unread."""


def spice_number(text):
    """A SPICE number with its scale suffix, such as 2.58u or 1meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: float
    length: float

    @property
    def channel(self):
        return frozenset((self.drain, self.source))

    @property
    def kind(self):
        return "pmos" if "pmos" in self.model else "nmos"


@dataclass(frozen=True)
class Capacitor:
    name: str
    plus: str
    minus: str
    width: float
    length: float
    value: float


def subcircuit_lines(text, name):
    """Lines of one .subckt, with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line)
    inside = False
    body = []
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name:
            inside = True
        elif inside and words[0].lower().startswith(".ends"):
            return body
        elif inside:
            body.append(line)
    raise SimulationError(f"the netlist has no complete .subckt {name}")


def parameters_of(words):
    return {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}


def read_slice(text):
    """Transistors, kit capacitors and wire capacitors of the extracted slice."""
    transistors, capacitors, wires = [], [], []
    for line in subcircuit_lines(text, SLICE):
        words = line.split()
        name = words[0].lower()
        values = parameters_of(words)
        if name.startswith("x") and len(words) > 5 and words[5].startswith("sg13_lv_"):
            # A merged instance of m fingers counts their whole width; its probes already sum them
            fingers = spice_number(values.get("m", "1"))
            transistors.append(Transistor(name, *(word.lower() for word in words[1:5]), words[5],
                                          spice_number(values["w"]) * fingers, spice_number(values["l"])))
        elif name.startswith("x") and len(words) > 3 and words[3] == "cap_cmim":
            capacitors.append(Capacitor(name, words[1].lower(), words[2].lower(), spice_number(values["w"]),
                                        spice_number(values["l"]), math.nan))
        elif name.startswith("c") and len(words) >= 4:
            wires.append(Capacitor(name, words[1].lower(), words[2].lower(), math.nan, math.nan, spice_number(words[3])))
    if not transistors or not capacitors:
        raise SimulationError("the slice netlist holds no sg13_lv transistor or cap_cmim")
    return transistors, capacitors, wires


def array_units(capacitors):
    """The slice's unit capacitors by side and group, in the model's order (4C units, 2C, C, terminating C)."""
    units = {}
    for side in "pn":
        ordered = []
        for group, count in zip(ARRAY_GROUPS, GROUP_UNITS):
            bottom = f"xarray{side}_{group}"
            found = sorted((unit for unit in capacitors if {unit.plus, unit.minus} == {f"top{side}", bottom}),
                           key=lambda unit: unit.name)
            if len(found) != count:
                raise SimulationError(f"expected {count} units between top{side} and {bottom}, found {len(found)}")
            ordered += found
        units[side] = ordered
    return units


def kit_parameter(path, pattern, what):
    match = re.search(pattern, path.read_text(), re.S)
    if not match:
        raise SimulationError(f"{path.name} gives no {what}")
    return float(match.group(1))


def rppd_mismatch():
    """Local mismatch of rppd from the kit's r3_cmc card: rsh (% um), w and l (um^1.5)."""
    path = KIT_MODELS / "resistors_mod_mismatch.lib"
    block = re.search(r"\.subckt rppd .*?\.ends rppd", path.read_text(), re.S)
    if not block:
        raise SimulationError(f"{path.name} holds no rppd subcircuit")
    values = {}
    for key in ("smm_rsh", "smm_w", "smm_l"):
        match = re.search(rf"\+\s*{key}\s*=\s*([0-9.eE+-]+)", block.group(0))
        if not match:
            raise SimulationError(f"{path.name} gives rppd no {key}")
        values[key] = float(match.group(1))
    return values


def strip_sigma(width, length, mismatch):
    """Relative sigma of one rppd strip of the given drawn size (m), by the r3_cmc mismatch equations.

    The end resistance does not vary, so taking the body alone overstates the sigma a little.
    """
    width_um, length_um = width * 1e6, length * 1e6
    sheet = 0.01 * mismatch["smm_rsh"] / math.sqrt(width_um * length_um)
    across = mismatch["smm_w"] / math.sqrt(length_um) / width_um
    along = mismatch["smm_l"] / math.sqrt(width_um) / length_um
    return math.sqrt(sheet ** 2 + across ** 2 + along ** 2)


def cmim_mismatch():
    """Relative sigma of cap_cmim area capacitance for 1 um2, from the kit's mismatch card."""
    return kit_parameter(KIT_MODELS / "capacitors_mod_mismatch.lib",
                         r"\.subckt cap_cmim .*?cap_carea_mm='agauss\(1,\s*([0-9.eE+-]+)", "cap_cmim area mismatch")


def mos_mismatch():
    """Pelgrom coefficients of sg13_lv: threshold (V m) and current factor (m), NMOS and PMOS."""
    path = KIT_MODELS / "sg13g2_moslv_mismatch.lib"
    values = {}
    for kind in ("nmos", "pmos"):
        values[kind] = (kit_parameter(path, rf"sg13g2_lv_{kind}_delvto_mm\s*=\s*([0-9.eE+-]+)", f"{kind} delvto") * 1e-6,
                        kit_parameter(path, rf"sg13g2_lv_{kind}_factuo_mm\s*=\s*([0-9.eE+-]+)", f"{kind} factuo") * 1e-6)
    return values


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run_deck(name, text, directory, expected):
    """Run one deck in ngspice and return its figures; every expected name must be printed."""
    directory = Path(directory)
    deck = directory / f"{name}.sp"
    log = directory / f"{name}.log"
    deck.write_text(text)
    print(f"{name}: running ngspice", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, capture_output=True, text=True,
                            env=dict(os.environ, ROOT=str(ROOT)))
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or any(sign in lowered for sign in FAILURES):
            raise SimulationError(f"{name}: {line.strip()} (see {log})")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    missing = [key for key in expected if key not in figures]
    if missing:
        raise SimulationError(f"{name}: no value for {', '.join(missing[:5])} (see {log})")
    bad = [key for key in expected if not math.isfinite(figures[key])]
    if bad:
        raise SimulationError(f"{name}: {', '.join(bad[:5])} is not a number (see {log})")
    return figures


def header(corner):
    return f"* espsub model block run\n.include {corner['header']}\n"


def ladder_run(corner, directory):
    """String nodes from an operating point, and each segment's sigma from its strips."""
    ladder = ROOT / "spice/ladder.spice"
    lines = subcircuit_lines(ladder.read_text(), "ladder")
    nodes = ["vrefn"] + [f"tap{index}" for index in range(1, 8)] + ["vrefp"]

    # Collect the strips of each segment
    mismatch = rppd_mismatch()
    segments = []
    for low, high in zip(nodes[:-1], nodes[1:]):
        strips = []
        for line in lines:
            words = line.split()
            if len(words) > 4 and words[4] == "rppd" and {words[1].lower(), words[2].lower()} == {low, high}:
                values = parameters_of(words)
                strips.append((spice_number(values["w"]), spice_number(values["l"])))
        if not strips:
            raise SimulationError(f"the ladder has no rppd strip between {low} and {high}")
        segments.append(strips)

    # Combine parallel strips by their conductance shares
    sigmas = []
    for strips in segments:
        conductances = [width / length for width, length in strips]
        total = sum(conductances)
        sigmas.append(math.sqrt(sum((share / total * strip_sigma(width, length, mismatch)) ** 2
                                    for share, (width, length) in zip(conductances, strips))))

    deck = header(corner) + f""".include {ladder}
vrefp_source refp_source 0 {corner['vrefp']}
rrefp refp_source vrefp 5
vrefn_source refn_source 0 {corner['vrefn']}
rrefn refn_source vrefn 5
xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 ladder
.control
set num_threads=1
op
""" + "".join(f"echo node{index} = $&v({node})\n" for index, node in enumerate(nodes)) + ".endc\n.end\n"
    figures = run_deck("ladder", deck, directory, [f"node{index}" for index in range(9)])
    return [figures[f"node{index}"] for index in range(9)], max(sigmas), [len(strips) for strips in segments]


def capacitor_run(corner, directory, capacitors):
    """Capacitance of every array unit and both coupling capacitors at 1 MHz, each from its own source."""
    units = array_units(capacitors)
    coupling = sorted((unit for unit in capacitors if {unit.plus, unit.minus} in ({"first1p", "second2p"}, {"first1n", "second2n"})),
                      key=lambda unit: unit.name)
    if len(coupling) != 2:
        raise SimulationError(f"expected two coupling capacitors, found {len(coupling)}")
    measured = units["p"] + units["n"] + coupling

    lines = []
    for index, unit in enumerate(measured):
        lines.append(f"v{index} drive{index} 0 dc 0 ac 1\nx{index} drive{index} 0 cap_cmim w={unit.width} l={unit.length}\n")
    deck = header(corner) + "".join(lines) + """.control
set num_threads=1
ac lin 1 1meg 1meg
""" + "".join(f"let capacitance{index} = imag(-i(v{index}))\necho capacitance{index} = $&capacitance{index}\n"
            for index in range(len(measured))) + ".endc\n.end\n"
    figures = run_deck("capacitors", deck, directory, [f"capacitance{index}" for index in range(len(measured))])
    values = [figures[f"capacitance{index}"] / (2 * math.pi * 1e6) for index in range(len(measured))]
    if min(values) <= 0:
        raise SimulationError("a capacitor reads zero or negative at 1 MHz")
    return {"p": values[:8], "n": values[8:16], "coupling": values[16:]}, units


def slice_deck(corner, holds=None):
    """The slice with its bias, input through 200 ohm and every reference at mid-string.

    Without holds the slice tracks. holds gives the gate levels of the az1 and az2 switches as
    (NMOS gate, PMOS gate) pairs, and the input then comes from one differential source for .noise.
    """
    middle = (corner["vrefp"] + corner["vrefn"]) / 2
    vdd = corner["vdd"]
    if holds:
        source = f"""vdifference difference 0 dc 0 ac 1
esourcep sourcep 0 vol='{corner['vcm']} + v(difference) / 2'
esourcen sourcen 0 vol='{corner['vcm']} - v(difference) / 2'
"""
    else:
        source = f"vsourcep sourcep 0 {corner['vcm']}\nvsourcen sourcen 0 {corner['vcm']}\n"
    first, second = (holds["az1"], holds["az2"]) if holds else ((vdd, 0), (vdd, 0))
    levels = dict(sample=vdd, sample_b=0, coarse=0, coarse_b=vdd, fine=0, fine_b=vdd, az1=first[0], az1_b=first[1],
                  az2=second[0], az2_b=second[1], equalise=0, equalise_b=vdd, strobe=0)
    controls = "".join(f"v{node} {node}_source 0 {level}\nr{node} {node}_source {node} 100\n" for node, level in levels.items())
    references = "".join(f"r{node} middle {node} 500\n" for node in ("tapp", "tapn", "vr1p", "vr2p", "vr1n", "vr2n"))
    return header(corner) + f""".include {corner['netlist']}
.include {ROOT / 'spice/bias.spice'}
vsupply supply 0 {vdd}
rsupply supply vdd 1
xbias vbn vbp vdd 0 bias
{source}rsourcep sourcep vinp 200
rsourcen sourcen vinn 200
vmiddle middle 0 {middle}
{references}{controls}xdut vinp vinn tapp tapn vr2p vr1p vr1p vr1p vr2n vr1n vr1n vr1n sample sample_b coarse coarse_b fine fine_b
+ az1 az1_b az2 az2_b equalise equalise_b strobe vbn vbp dout vdd 0 {SLICE}
cdout dout 0 20f
"""


def device_path(transistor):
    return f"@n.xdut.{transistor.name}.n{transistor.model}"


def operating_point_run(corner, directory, transistors):
    """gm, gds, ids, cgg and cgd of every transistor of the slice in tracking."""
    quantities = ("gm", "gds", "ids", "cgg", "cgd")
    prints = "".join(f"echo {transistor.name}_{quantity} = $&{device_path(transistor)}[{quantity}]\n"
                     for transistor in transistors for quantity in quantities)
    nodes = ("topp", "topn", "first1p", "first1n", "second2p", "second2n", "out2p", "out2n")
    deck = slice_deck(corner) + """.control
set num_threads=1
op
""" + "".join(f"echo v_{node} = $&v(xdut.{node})\n" for node in nodes) + prints + ".endc\n.end\n"
    expected = [f"v_{node}" for node in nodes] + [f"{transistor.name}_{quantity}" for transistor in transistors for quantity in quantities]
    figures = run_deck("operating_point", deck, directory, expected)
    return figures


def switch_devices(transistors, gates, node):
    return [device for device in transistors if device.gate in gates and node in device.channel]


def hold_levels(corner, directory, point, transistors):
    """Gate overdrives at which each autozero switch conducts about SWITCH_CONDUCTANCE.

    Both devices of a switch get the same overdrive x about the tracking level, so the NMOS gate sits at
    v + x and the PMOS gate at v - x. The slice is swept through x with its loops closed.
    """
    vdd = corner["vdd"]
    levels = {"az1": point["v_topp"], "az2": point["v_second2p"]}
    groups = {"az1": switch_devices(transistors, {"az1", "az1_b"}, "topp"),
              "az2": switch_devices(transistors, {"az2", "az2_b"}, "second2p")}
    if not groups["az1"] or not groups["az2"]:
        raise SimulationError("found no autozero switch on topp or second2p")

    lines = []
    for step, overdrive in enumerate(HOLD_STEPS):
        for name, level in levels.items():
            lines.append(f"alter v{name} dc = {min(vdd, level + overdrive)}")
            lines.append(f"alter v{name}_b dc = {max(0.0, level - overdrive)}")
        lines.append("op")
        for name, group in groups.items():
            total = " + ".join(f"{device_path(device)}[gds]" for device in group)
            lines.append(f"let conductance = {total}")
            lines.append(f"echo {name}_{step} = $&conductance")
    deck = slice_deck(corner) + ".control\nset num_threads=1\n" + "\n".join(lines) + "\n.endc\n.end\n"
    figures = run_deck("holds", deck, directory, [f"{name}_{step}" for name in groups for step in range(len(HOLD_STEPS))])

    # Pick the overdrive nearest the target on a log scale
    holds = {}
    for name, level in levels.items():
        candidates = [(abs(math.log(max(figures[f"{name}_{step}"], 1e-30) / SWITCH_CONDUCTANCE)), overdrive)
                      for step, overdrive in enumerate(HOLD_STEPS)]
        miss, overdrive = min(candidates)
        if miss > math.log(10):
            raise SimulationError(f"no overdrive of the {name} switch gives {SWITCH_CONDUCTANCE} S "
                                  f"(nearest {figures[f'{name}_{HOLD_STEPS.index(overdrive)}']} S)")
        holds[name] = (min(vdd, level + overdrive), max(0.0, level - overdrive))
    return holds


def noise_run(corner, directory, point, transistors):
    """Input-referred comparator noise from .noise with both autozero loops open.

    Each switch is held at about 30 Mohm, which keeps the stages at their tracking levels against
    leakage and opens the loops well below the band. The output noise of stage 2 is integrated from the
    autozero's corner upwards and divided by the gain there. Autozero removes noise slower than the
    2.5 clocks from the sampling instant to the fine strobe, so the band starts at fclk / (2 pi 2.5).
    The figure is an estimate, because ngspice has no periodic noise analysis, and the latch's own
    noise is left out.
    """
    corner_hz = corner["fclk"] / (2 * math.pi * 2.5)
    holds = hold_levels(corner, directory, point, transistors)
    deck = slice_deck(corner, holds) + f""".control
set num_threads=1
op
echo hold_first1p = $&v(xdut.first1p)
echo hold_first1n = $&v(xdut.first1n)
echo hold_out2p = $&v(xdut.out2p)
echo hold_out2n = $&v(xdut.out2n)
noise v(xdut.out2p, xdut.out2n) vdifference dec 50 {corner_hz} 1e11
setplot noise1
let gain = onoise_spectrum / inoise_spectrum
let low_gain = gain[0]
echo low_gain = $&low_gain
let lowest = vecmin(onoise_spectrum)
echo lowest_density = $&lowest
setplot noise2
echo output_noise = $&onoise_total
.endc
.end
"""
    figures = run_deck("noise", deck, directory, ["hold_first1p", "hold_first1n", "hold_out2p", "hold_out2n",
                                                   "low_gain", "lowest_density", "output_noise"])

    # Refuse a negative or empty density, which a fully-on switch's noise model can give
    if figures["low_gain"] <= 0 or figures["output_noise"] <= 0 or figures["lowest_density"] <= 0:
        raise SimulationError(f"noise: gain {figures['low_gain']}, output noise {figures['output_noise']} and "
                              f"lowest density {figures['lowest_density']} must be positive")

    # Check both stages stay balanced and near their tracking common mode
    for positive, negative in (("first1p", "first1n"), ("out2p", "out2n")):
        if abs(figures[f"hold_{positive}"] - figures[f"hold_{negative}"]) > 0.01:
            raise SimulationError(f"noise: {positive} and {negative} are off balance with the loops open")
        if abs(figures[f"hold_{positive}"] - point[f"v_{positive}"]) > 0.05:
            raise SimulationError(f"noise: {positive} moved from {point[f'v_{positive}']} V in tracking to "
                                  f"{figures[f'hold_{positive}']} V with the loops open")
    return figures["output_noise"] / figures["low_gain"], figures["low_gain"]


def settling_run(corner, directory):
    """Differential vr error at the fine strobe after the select steps from code 0 to code 7.

    The select leaves the control 100 ps after a rising edge (the simulated control's delay) and the
    fine strobe rises on the next one, so the buses have one clock period less that delay. On the same
    edge the fourteen arrays leave their taps for the buses, each with its own preset. Their top plates
    are held at the common mode, which draws more charge from the buses than the floating plates do.
    """
    vdd = corner["vdd"]
    start = 10e-9
    edge = 0.1e-9
    strobe = start + 1 / corner["fclk"] - 0.1e-9

    def step(node, before, after, delay=0.0):
        return (f"v{node} {node}_source 0 pwl(0 {before} {start + delay} {before} {start + delay + edge} {after})\n"
                f"r{node} {node}_source {node} 100\n")

    controls = step("sel0", vdd, 0) + step("sel7", 0, vdd)
    controls += "".join(f"vsel{index} sel{index} 0 0\n" for index in range(1, 7))
    controls += step("coarse", vdd, 0) + step("coarse_b", 0, vdd)
    controls += step("fine", 0, vdd, 0.2e-9) + step("fine_b", vdd, 0, 0.2e-9)
    controls += f"vsample sample 0 0\nvsample_b sample_b 0 {vdd}\n"

    arrays = []
    for slice_index in range(1, 8):
        taps = {"p": f"tap{slice_index}", "n": f"tap{8 - slice_index}"}
        for side in "pn":
            references = " ".join(f"vr{2 if slice_index >> bit & 1 else 1}{side}" for bit in (2, 1, 0))
            arrays.append(f"xarray{slice_index}{side} common vin{side} {taps[side]} {references} vr1{side} sample sample_b "
                          f"coarse coarse_b fine fine_b vdd 0 cap_array")

    deck = header(corner) + f""".include {ROOT / 'spice/ladder.spice'}
.include {ROOT / 'spice/tap_mux.spice'}
.include {ROOT / 'spice/cap_array.spice'}
vsupply supply 0 {vdd}
rsupply supply vdd 1
vrefp_source refp_source 0 {corner['vrefp']}
rrefp refp_source vrefp 5
vrefn_source refn_source 0 {corner['vrefn']}
rrefn refn_source vrefn 5
vcommon common_source 0 {corner['vcm']}
rcommon common_source common 10
vinputp vinp_source 0 {corner['vcm']}
rinputp vinp_source vinp 200
vinputn vinn_source 0 {corner['vcm']}
rinputn vinn_source vinn 200
xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 ladder
{controls}xmux vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 vrefp sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ vr1p vr2p vr1n vr2n vdd 0 tap_mux
cvr1p vr1p 0 0.35p
cvr2p vr2p 0 0.35p
cvr1n vr1n 0 0.35p
cvr2n vr2n 0 0.35p
""" + "\n".join(arrays) + f"""
.control
set num_threads=1
save v(vr1p) v(vr2p) v(vr1n) v(vr2n)
tran 5p {strobe + 20e-9}
let last = length(v(vr1p)) - 1
let lower = v(vr1p) - v(vr1n)
let upper = v(vr2p) - v(vr2n)
meas tran lower_strobe find lower at={strobe}
meas tran upper_strobe find upper at={strobe}
let lower_error = abs(lower_strobe - lower[last])
let upper_error = abs(upper_strobe - upper[last])
echo lower_error = $&lower_error
echo upper_error = $&upper_error
.endc
.end
"""
    figures = run_deck("settling", deck, directory, ["lower_error", "upper_error"])
    return max(figures["lower_error"], figures["upper_error"])


def held_charge_deck(corner):
    """The project's held-charge bench on this corner's header and slice netlist, the other blocks
    from their schematics."""
    lines = []
    for line in (ROOT / "benches/held_charge.sp").read_text().splitlines():
        words = line.split()
        if words[:1] == [".include"]:
            name = Path(words[1]).name
            if name == f"{SLICE}.spice":
                line = f".include {corner['netlist']}"
            elif words[1].startswith("../spice/"):
                line = f".include {ROOT / 'spice' / name}"
            else:
                line = f".include {ROOT / 'benches' / name}"
        elif words[:1] == [".param"] and words[1].startswith("vdd="):
            continue
        lines.append(line)
    if not lines or not lines[0].startswith("*"):
        raise SimulationError("the held-charge bench has no title line")
    return "\n".join([lines[0], f".include {corner['header']}"] + lines[1:]) + "\n"


def held_charge_run(corner, directory):
    """Signed shift of the fine threshold after a full-scale coarse overdrive with the input below the
    slice's pair."""
    figures = run_deck("held_charge", held_charge_deck(corner), directory, ["quiet_mv", "overdriven_mv"])
    return (figures["overdriven_mv"] - figures["quiet_mv"]) * 1e-3


def stage_gain(transistors, point, inputs, outputs, tail):
    """Small-signal gain of one preamplifier from its operating point: the pair's gm on output x over
    every conductance at x, with devices across both outputs counted twice and the autozero switches
    left out, as they are open in a decision."""
    pair = [device for device in transistors if device.gate in inputs and device.channel & set(outputs) and tail in device.channel]
    gains = []
    for output in outputs:
        transconductance = sum(point[f"{device.name}_gm"] for device in pair if output in device.channel)
        conductance = 0.0
        for device in transistors:
            if output not in device.channel:
                continue
            if device in pair:
                conductance += point[f"{device.name}_gds"]
                continue
            other = next(iter(device.channel - {output}), output)
            if other in inputs:
                continue
            if other in outputs:
                conductance += 2 * (point[f"{device.name}_gds"] + (point[f"{device.name}_gm"] if device.gate in outputs else 0.0))
            else:
                conductance += point[f"{device.name}_gds"] + (point[f"{device.name}_gm"] if device.gate == output else 0.0)
        if transconductance <= 0 or conductance <= 0:
            raise SimulationError(f"no gain read at {output}: gm {transconductance}, conductance {conductance}")
        gains.append(transconductance / conductance)
    return sum(gains) / len(gains), pair


def grouped(devices):
    """Fingers of one device (same terminals, model and length) merged: summed width and members."""
    groups = {}
    for device in devices:
        key = (device.channel, device.gate, device.bulk, device.model, device.length)
        groups.setdefault(key, []).append(device)
    return list(groups.values())


def offset_sigma(transistors, wires, point, capacitances, gain):
    """Comparator offset sigma at the array input from the operating point and the kit's Pelgrom data.

    Stage 1's offset is stored by stage 2, so it cancels. Every device that drives a stage-2 output
    adds its threshold and current-factor mismatch, referred to stage 2's input by its gm over the
    pair's, and A2/(1+A2) of that reaches the latch. The latch pairs have no operating point in a
    decision, so they count at unit gain. The sum is divided by gain, the small-signal gain G from the
    array input to the latch input. The product alpha A1 beta2 A2 from the operating point and the
    node capacitances is returned beside it as a check; it leaves out the switches' junctions.
    """
    coefficients = mos_mismatch()

    def device_sigma(group):
        area = sum(device.width for device in group) * group[0].length * 1e12
        threshold, factor = coefficients[group[0].kind]
        gm = sum(point[f"{device.name}_gm"] for device in group)
        current = sum(abs(point[f"{device.name}_ids"]) for device in group)
        return math.hypot(threshold * 1e6, factor * 1e6 * current / gm if gm > 0 else 0.0) / math.sqrt(area), gm

    # Read both stages' gains
    gain1, pair1 = stage_gain(transistors, point, {"topp", "topn"}, ("first1p", "first1n"), "xstage1_tail")
    gain2, pair2 = stage_gain(transistors, point, {"second2p", "second2n"}, ("out2p", "out2n"), "xstage2_tail")

    # Refer stage 2's devices to its input
    variance2 = 0.0
    for output in ("out2p", "out2n"):
        pair_gm = sum(point[f"{device.name}_gm"] for device in pair2 if output in device.channel)
        drivers = [device for device in transistors if output in device.channel
                   and not (device.channel - {output}) & {"second2p", "second2n", "out2p", "out2n"}]
        for group in grouped(drivers):
            sigma, gm = device_sigma(group)
            variance2 += (sigma * gm / pair_gm) ** 2
    stage2 = math.sqrt(variance2)

    # Add the latch pairs at unit gain
    latch_nodes = {"xlatch_outp", "xlatch_outn", "xlatch_nodep", "xlatch_noden", "xlatch_tail", "vdd"}
    latch = [device for device in transistors if device.gate in {"out2p", "out2n", "xlatch_outp", "xlatch_outn"}
             and device.channel <= latch_nodes and device.channel & {"xlatch_outp", "xlatch_outn", "xlatch_nodep", "xlatch_noden"}]
    if len(grouped(latch)) != 6:
        raise SimulationError(f"expected the latch's six pair devices, found {len(grouped(latch))} groups")
    latch_sigma = math.sqrt(sum(device_sigma(group)[0] ** 2 for group in grouped(latch)))

    # Divide by the array and coupling shares
    def node_capacitance(node, pair, gain):
        wire = sum(capacitor.value for capacitor in wires if node in (capacitor.plus, capacitor.minus))
        gates = sum(point[f"{device.name}_cgg"] + gain * point[f"{device.name}_cgd"] for device in pair if device.gate == node)
        return wire + gates

    array = sum(capacitances["p"])
    alpha = array / (array + node_capacitance("topp", pair1, gain1))
    coupling = capacitances["coupling"][0]
    beta2 = coupling / (coupling + node_capacitance("second2p", pair2, gain2))
    at_latch = math.hypot(gain2 / (1 + gain2) * stage2, latch_sigma)
    return dict(offset_sigma=at_latch / gain, alpha=alpha, gain1=gain1, beta2=beta2, gain2=gain2,
                product=alpha * gain1 * beta2 * gain2, gain=gain, stage2_sigma=stage2, latch_sigma=latch_sigma)


def corner_from_environment():
    """The corner as signoff passes it to a command bench."""
    names = dict(vdd="SIGNOFF_VDD", temp="SIGNOFF_TEMP", vrefp="SIGNOFF_VREFP", vrefn="SIGNOFF_VREFN",
                 vcm="SIGNOFF_VCM", fclk="SIGNOFF_FCLK", header="SIGNOFF_HEADER", netlist="SIGNOFF_NETLIST",
                 directory="SIGNOFF_DIR", corner="SIGNOFF_CORNER")
    missing = [variable for variable in names.values() if not os.environ.get(variable)]
    if missing:
        raise SimulationError(f"signoff sets no {', '.join(missing)}")
    corner = {key: os.environ[variable] for key, variable in names.items()}
    for key in ("vdd", "temp", "vrefp", "vrefn", "vcm", "fclk"):
        corner[key] = float(corner[key])
    for key in ("header", "netlist", "directory"):
        if not Path(corner[key]).exists():
            raise SimulationError(f"{corner[key]} is missing")
    return corner


def run_blocks(corner):
    """Every block run at one corner, as the figures Parameters.from_blocks reads, and the details."""
    directory = Path(corner["directory"])
    transistors, capacitors, wires = read_slice(Path(corner["netlist"]).read_text())

    taps, segment_sigma, strips = ladder_run(corner, directory)
    capacitances, units = capacitor_run(corner, directory, capacitors)
    point = operating_point_run(corner, directory, transistors)
    comparator_noise, gain = noise_run(corner, directory, point, transistors)
    offset = offset_sigma(transistors, wires, point, capacitances, gain)
    residue = settling_run(corner, directory)
    held = held_charge_run(corner, directory)

    unit_sigma = max(cmim_mismatch() / math.sqrt(unit.width * unit.length * 1e12) for unit in units["p"] + units["n"])
    per_unit = [(p + n) / 2 for p, n in zip(capacitances["p"], capacitances["n"])]
    figures = dict(vrefp=corner["vrefp"], vrefn=corner["vrefn"], fclk=corner["fclk"], temperature=corner["temp"],
                   taps=taps, segment_sigma=segment_sigma, unit_sigma=unit_sigma, unit_capacitance=per_unit,
                   offset_sigma=offset["offset_sigma"], comparator_noise=comparator_noise, vr_residue=residue,
                   held_charge=held, array_share=offset["alpha"])
    details = dict(offset, strips=strips, coupling=capacitances["coupling"])
    return figures, details


if __name__ == "__main__":
    try:
        figures, details = run_blocks(corner_from_environment())
    except (SimulationError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    for key, value in {**figures, **details}.items():
        print(f"{key}: {value}")
