"""Parallel fingers of an extracted slice, merged"""

import re
import sys
from collections import OrderedDict

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

# The kit draws its 2 nm length and 4 nm width mismatch once an instance, so merged fingers share one
# draw. Only long fingers, where that is 0.2% or less, and the array switches, whose mismatch no
# threshold sees, are merged; merging every finger took the offset bench at ff_hot from 2.34 mV to
# 4.31 mV.
MERGED_LENGTH = 1e-6
SWITCH_GATES = {"sample", "sample_b", "coarse", "coarse_b", "fine", "fine_b"}
JUNCTION = ("as", "ad", "ps", "pd")


def value(text):
    """A SPICE number with an optional scale suffix."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    number, suffix = match.groups()
    return float(number) * (SCALE[suffix.lower()] if suffix else 1.0)


def parameters(words):
    """name=value words in their order, as strings."""
    result = OrderedDict()
    for word in words:
        if "=" not in word:
            raise ValueError(f"expected name=value, found {word!r}")
        name, text = word.split("=", 1)
        result[name.lower()] = text
    return result


# Fingers with the same four nets, model, width and length carry the same current at every time
# point, so PSP's mult evaluates them once. Junction charge is linear in area and perimeter at one
# bias, so the instance takes its fingers' mean. The kit's threshold and mobility mismatch has a
# sigma over sqrt(m w l), the spread of m fingers drawn one by one; its length and width mismatch
# does not, which is why only long fingers and switches are merged (above).
class Group:
    """Parallel fingers of one transistor, in the way round of the first finger."""

    def __init__(self, name, nets, model, fixed):
        self.name, self.nets, self.model, self.fixed = name, nets, model, fixed
        self.junction = {key: 0.0 for key in JUNCTION}
        self.count = 0

    def add(self, drain, params):
        same_way = drain == self.nets[0]
        for key in JUNCTION:
            # a finger turned round brings its source area to the group's drain and back
            source_key = key if same_way else {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}[key]
            self.junction[key] += value(params.get(source_key, "0"))
        self.count += 1

    def line(self):
        drain, gate, source, bulk = self.nets
        junction = " ".join(f"{key}={self.junction[key] / self.count:.6g}" for key in ("ad", "pd", "as", "ps"))
        fixed = " ".join(f"{key}={text}" for key, text in self.fixed)
        return f"{self.name} {drain} {gate} {source} {bulk} {self.model} {junction} {fixed} m={self.count}"


def merge(text):
    """The netlist with parallel fingers merged, and what was merged and left out.
    A device with all four terminals on one net, and a MIM unit with both plates on one net, carry
    no current and are left out. MIM units and parasitic capacitors are written as they came."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise ValueError("continuation lines are not read; the extractor writes one device a line")
    out, groups, counts = [], OrderedDict(), {"mos": 0, "merged": 0, "dropped_mos": 0, "dropped_mim": 0}
    body_at = None
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "Xx":
            if words[:1] and words[0].lower() == ".ends":
                body_at = len(out)
            out.append(line)
            continue
        model_index = next((i for i, word in enumerate(words) if "=" in word), len(words)) - 1
        model = words[model_index].lower()
        nets = words[1:model_index]
        if model in MOS_MODELS:
            if len(nets) != 4:
                raise ValueError(f"a transistor with {len(nets)} terminals: {line!r}")
            counts["mos"] += 1
            if len(set(nets)) == 1:
                counts["dropped_mos"] += 1
                continue
            params = parameters(words[model_index + 1:])
            if "m" in params or "ng" in params:
                raise ValueError(f"a finger already multiplied: {line!r}")
            drain, gate, source, bulk = nets
            fixed = tuple((key, text) for key, text in params.items() if key not in JUNCTION)
            key = (model, frozenset((drain, source)), gate, bulk, fixed)
            if value(params["l"]) < MERGED_LENGTH * (1 - 1e-6) and gate not in SWITCH_GATES:
                key = key + (words[0],)
            if key not in groups:
                groups[key] = Group(words[0], (drain, gate, source, bulk), model, fixed)
                out.append(groups[key])
            groups[key].add(drain, params)
        elif model == "cap_cmim":
            if len(nets) != 2:
                raise ValueError(f"a MIM unit with {len(nets)} plates: {line!r}")
            if nets[0] == nets[1]:
                counts["dropped_mim"] += 1
                continue
            out.append(line)
        else:
            raise ValueError(f"a device that this script does not know: {line!r}")
    if body_at is None:
        raise ValueError("the netlist has no .ends")
    counts["merged"] = len(groups)
    return "\n".join(item.line() if isinstance(item, Group) else item for item in out) + "\n", counts


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: merge_parallel.py EXTRACTED MERGED")
    with open(argv[1]) as source:
        text = source.read()
    merged, counts = merge(text)
    header = (f"* Generated by layout/merge_parallel.py from {argv[1]}: {counts['mos']} MOS fingers written as "
              f"{counts['merged']} instances, {counts['dropped_mos']} all-terminal-shorted dummies and "
              f"{counts['dropped_mim']} shorted MIM units left out\n")
    with open(argv[2], "w") as sink:
        sink.write(header + merged)
    print(header[2:].strip())


if __name__ == "__main__":
    main(sys.argv)
