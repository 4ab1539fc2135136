# Comparator slice layout

import argparse
import os
import sys

KIT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api/source/python")]

# Keep the kit's bytecode out of the kit, even when the script is run without make
sys.pycache_prefix = sys.pycache_prefix or os.path.abspath("build/pycache")

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# Capacitor arrays
UNIT_SIDE = 2.58
COUPLE_SIDE = 6.0
UNIT_PITCH = 4.2
ARRAY_CORE = [["t", "4", "4", "2"],
              ["2", "4", "4", "1"]]
UNIT_OFFSETS = [0.9, 1.7] + [0.3 + 0.05 * step for step in range(40)]

# Array switches, width of the n device per group (the p device is twice as wide)
# Input, tap and fine switches are alike; each fine switch goes to its group's reference pin.
SWITCH_WIDTH = {"4": 6.0, "2": 3.0, "1": 1.5, "t": 1.5}
SWITCH_FINGERS = {"4": 2, "2": 1, "1": 1, "t": 1}
SWITCH_LENGTH = 0.13

# Preamplifier stages
STAGE1 = {"wpair": 10.0, "lpair": 0.3, "tails": 32, "injects": 17, "loads": 4, "wload": 4.0, "lload": 0.5,
          "wswitch": 1.0, "lswitch": 0.25, "wsink": 8.0, "lsink": 0.13}
STAGE2 = {"wpair": 8.0, "lpair": 0.5, "tails": 14, "injects": 8, "loads": 1, "wload": 4.0, "lload": 0.5,
          "wswitch": 2.0, "lswitch": 0.13, "wsink": 4.0, "lsink": 0.13}
PAIR_FINGER = 2.0
TAIL_FINGER = 9.71
TAIL_LENGTH = 1.0
INJECT_FINGER = 8.0
INJECT_LENGTH = 1.0
EQUALISE_N = 1.0
EQUALISE_P = 2.0
CLAMP_N = 4.0

# Latch
LATCH_TAIL = 16.0
LATCH_PAIR_FINGER = 6.0
LATCH_PAIR_PATTERN = "abbaabba"
LATCH_CROSS_N = 8.0
LATCH_CROSS_P = 8.0
LATCH_LENGTH = 0.25
LATCH_RESET = 1.0
LATCH_SENSE_P = 0.5
LATCH_SENSE_N = 0.3
LATCH_NOR_P = 1.0
LATCH_NOR_N = 0.3
LATCH_BUFFER_A = (0.5, 0.3)
LATCH_BUFFER_B = (2.0, 1.0)
LATCH_CLOCK_A = (2.0, 1.0)
LATCH_CLOCK_B = (4.0, 4.0)
MIN_LENGTH = 0.13

# Layers
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "Metal3.pin": (30, 2),
}

# Track pitch per band; the core tracks are spread to cut side coupling between its sensitive nets
TRACK_PITCH = {"p": 0.42, "n": 0.42, "stage1": 0.84, "stage2": 0.84, "latch": 0.84}

# Gate column offset per band; the latch takes a wider one to keep drain and gate drops of the cross pair apart
SPREAD = {"p": 0.5, "n": 0.5, "stage1": 0.5, "stage2": 0.5, "latch": 1.0}

PORTS = ("vinp vinn tapp tapn reference4p reference2p reference1p vr1p reference4n reference2n reference1n vr1n "
         "sample sample_b coarse coarse_b fine fine_b az1 az1_b az2 az2_b equalise equalise_b strobe "
         "vbn vbp dout vdd vss").split()


class Builder:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("comparator_slice")
        self.layer = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.pcells = {}
        self.drops = {}
        self.labelled = set()
        self.free = lambda net, x: True
        self.sources = {}

    def box(self, layer, x0, y0, x1, y1, cell=None):
        (cell or self.top).shapes(self.layer[layer]).insert(
            db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, half, cell=None):
        self.box(layer, x - half, y - half, x + half, y + half, cell)

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.pcells[key]

    def place(self, cell, x, y, mirror=False, flipped_width=None):
        if flipped_width is None:
            trans = db.DCplxTrans(1.0, 0.0, mirror, x, y)
        else:
            trans = db.DCplxTrans(1.0, 180.0, not mirror, x + flipped_width, y)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def drop(self, net, x, y, metal):
        self.drops.setdefault(net, []).append((x, y, metal))

    def source(self, net, x, y):
        self.square("Via4", x, y, 0.095)
        self.sources[net] = (x, y)

    def choose(self, net, frame, candidates, y, taken=()):
        """First local x whose drop to the channel meets no other Metal4."""
        for local in candidates:
            if all(abs(local - other) >= 0.45 for other in taken):
                x, _ = frame(local, y)
                if self.free(net, x):
                    return local
        raise SystemExit(f"comparator_slice: no clear column for {net}")


def shapes_of(builder, cell, layer):
    result = set()
    for item in cell.begin_shapes_rec(builder.layer[layer]):
        result.add(item.shape().dbox.transformed(item.dtrans()))
    return sorted(result, key=lambda box: (box.left, box.bottom))


class Row:
    """Transistors side by side, actives on one baseline, the channel on the gate side."""

    def __init__(self, builder, kind, spread=0.5):
        self.builder = builder
        self.spread = spread
        self.kind = kind
        self.rail = "vdd" if kind == "pmos" else "vss"
        self.items = []

    def add(self, w, l, d, g, s, ng=1, flip=False):
        self.items.append((w, l, ng, d, g, s, flip))

    def dummy(self, w, l, flip=False):
        self.add(w, l, self.rail, self.rail, self.rail, flip=flip)

    def pair(self, w, l, first, second, pattern, flip=False):
        # Interdigitate two devices finger by finger, with a dummy at each end
        self.dummy(w, l, flip)
        for letter in pattern:
            d, g, s = first if letter == "a" else second
            self.add(w, l, d, g, s, flip=flip)
        self.dummy(w, l, flip)

    def gap(self, width, axis=False):
        self.items.append(("gap", width, axis))

    def advance(self, index):
        """Width taken by one item, with room where a flipped device meets an upright one."""
        item = self.items[index]
        if item[0] == "gap":
            return item[1]
        _, centres, _ = self.footprint(item)
        before = self.items[index - 1] if index > 0 else None
        turn = before is not None and before[0] != "gap" and before[6] and not item[6]
        return centres[-1] + self.spread + 0.35 + (0.6 if turn else 0.0)

    def axis(self):
        """Distance from the row's start to the middle of its axis gap."""
        total = 0.0
        for index, item in enumerate(self.items):
            if item[0] == "gap" and item[2]:
                return total + item[1] / 2
            total += self.advance(index)
        return self.width() / 2

    def footprint(self, item):
        w, l, ng, *_ = item
        cell = self.builder.pcell(self.kind, {"w": f"{w * ng:.3f}u", "l": f"{l:.3f}u", "ng": ng})
        stripes = [box for box in shapes_of(self.builder, cell, "Metal1") if abs(box.bottom) < 1e-6]
        centres = sorted({round(box.center().x, 3) for box in stripes})
        gates = sorted({(round(box.left, 3), round(box.right, 3)) for box in shapes_of(self.builder, cell, "GatPoly")})
        return cell, centres, gates

    def width(self):
        return sum(self.advance(index) for index in range(len(self.items)))

    def build(self, x_start, base, rail_gap):
        b = self.builder
        mirror = self.kind == "nmos"
        sign = -1.0 if mirror else 1.0
        height = self.height()
        rail_y = height + rail_gap
        x = x_start

        # Place fingers and their terminal straps
        for number, item in enumerate(self.items):
            if item[0] == "gap":
                x += item[1]
                continue
            w, l, ng, d, g, s, flip = item
            cell, centres, gates = self.footprint(item)
            extent = centres[-1] + self.spread + 0.35
            x += self.advance(number) - extent

            def at(local_x, local_y):
                return x + (extent - local_x if flip else local_x), base + sign * local_y

            # Strap rail-sourced drains, one drop
            drains = centres[1::2]
            strapped = ng > 1 and s == self.rail and d != self.rail
            middle = drains[len(drains) // 2]
            if strapped:
                x0, y0 = at(drains[0] - 0.14, 0.005)
                x1, y1 = at(drains[-1] + 0.14, 0.545)
                b.box("Metal2", x0, y0, x1, y1)

            for index, centre in enumerate(centres):
                net = s if index % 2 == 0 else d
                if net == self.rail:
                    px, py = at(centre, w)
                    _, ry = at(centre, rail_y)
                    b.box("Metal1", px - 0.08, py, px + 0.08, ry)
                    continue
                px, py = at(centre, 0.15)
                x0, y0 = at(centre - 0.105, 0.005)
                x1, y1 = at(centre + 0.105, 0.455)
                b.box("Metal1", x0, y0, x1, y1)
                if strapped and centre != middle:
                    b.square("Via1", px, py, 0.095)
                else:
                    self.stack(px, py, sign)

            column = centres[-1] + self.spread
            gate_centre = (gates[-1][0] + gates[-1][1]) / 2
            for left, right in gates:
                x0, y0 = at(left, 0.0)
                x1, y1 = at(right, -0.58)
                b.box("GatPoly", x0, y0, x1, y1)
            x0, y0 = at(gates[0][0], -0.22)
            x1, y1 = at(max(gates[-1][1], gate_centre + 0.15), -0.58)
            b.box("GatPoly", x0, y0, x1, y1)
            x0, y0 = at(gate_centre - 0.15, -0.22)
            b.box("GatPoly", x0, y0, x1, y1)
            cx, cy = at(gate_centre, -0.4)
            b.square("Cont", cx, cy, 0.08)
            x0, y0 = at(gate_centre - 0.13, -0.27)
            x1, y1 = at(column + 0.145, -0.53)
            b.box("Metal1", x0, y0, x1, y1)
            gx, gy = at(column, -0.4)
            self.stack(gx, gy, -sign)
            b.place(cell, x, base, mirror, extent if flip else None)
            for index, centre in enumerate(centres):
                net = s if index % 2 == 0 else d
                if net != self.rail and not (strapped and centre != middle):
                    b.drop(net, *at(centre, 0.15), self.metal())
            b.drop(g, gx, gy, self.metal())
            x += extent

        # Draw the rail, taps and links
        left, right = x_start - 1.2, x + 0.9
        _, r0 = at(0, rail_y)
        _, r1 = at(0, rail_y + 0.8)
        b.box("Metal1", left, r0, right, r1)
        tap = b.pcell("ntap1" if self.kind == "pmos" else "ptap1", {"w": f"{right - left - 0.4:.2f}u", "l": "0.78u"})
        tap_box = tap.dbbox()
        b.place(tap, left + 0.2 - tap_box.left, (r0 + r1) / 2 - tap_box.center().y)
        for link in (left + 0.4, right - 0.4):
            ly = (r0 + r1) / 2
            self.stack(link, ly, sign)
            b.drop(self.rail, link, ly, self.metal())
        if self.kind == "pmos":
            b.box("NWell", left - 0.4, base - 0.8, right + 0.4, r1 + 0.6)
            b.box("pSD", x_start - 0.2, base - 0.3, x, base + height + 0.3)
        return left, right, max(r0, r1)

    def height(self):
        return max(item[0] for item in self.items if item[0] != "gap")

    def metal(self):
        return "Metal2" if self.kind == "pmos" else "Metal4"

    def stack(self, x, y, away):
        # Stretch the landing pads away from the channel to meet the minimum metal areas
        b = self.builder
        pad = (x - 0.14, y - 0.145 * away, x + 0.14, y + 0.395 * away)
        b.square("Via1", x, y, 0.095)
        b.box("Metal2", *pad)
        if self.kind == "nmos":
            b.square("Via2", x, y, 0.095)
            b.box("Metal3", *pad)
            b.square("Via3", x, y, 0.095)
            b.box("Metal4", x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def local_box(builder, layer, frame, x0, y0, x1, y1):
    gx0, gy0 = frame(x0, y0)
    gx1, gy1 = frame(x1, y1)
    builder.box(layer, gx0, gy0, gx1, gy1)


def capacitor_array(b, side, left, bottom, flip):
    """Place one array, its dummy ring tied to the top plate, and its bottom-plate drops."""
    columns, rows = len(ARRAY_CORE[0]) + 2, len(ARRAY_CORE) + 2
    span = (columns - 1) * UNIT_PITCH + UNIT_SIDE
    top_net = "top" + side

    def frame(x, y):
        return (left + span - x if flip else left + x), bottom + y

    unit = b.pcell("cmim", {"w": f"{UNIT_SIDE}u", "l": f"{UNIT_SIDE}u"})

    # Place the units, core in the middle
    chosen = {}
    for row in range(rows):
        for column in range(columns):
            ux = column * UNIT_PITCH
            uy = row * UNIT_PITCH
            gx, gy = frame(ux + UNIT_SIDE if flip else ux, uy)
            b.place(unit, gx, gy)
            core = 0 < row < rows - 1 and 0 < column < columns - 1
            if not core:
                continue
            group = ARRAY_CORE[row - 1][column - 1]
            net = f"bottom{group}_{side}"
            taken = [chosen[column]] if column in chosen else []
            offset = b.choose(net, lambda x, y: frame(ux + x, y), UNIT_OFFSETS, uy - 0.3, taken)
            chosen[column] = offset
            vx, vy = frame(ux + offset, uy - 0.3)
            b.square("Via4", vx, vy, 0.095)
            b.box("Metal4", vx - 0.1, vy - 0.145, vx + 0.1, vy + 0.145)
            b.drop(f"bottom{group}_{side}", vx, vy, "Metal4")

    # Join the dummy bottom plates
    outer = (-2.0, -2.0, span + 2.0, (rows - 1) * UNIT_PITCH + UNIT_SIDE + 2.0)
    local_box(b, "Metal5", frame, outer[0], outer[1], -0.4, outer[3])
    local_box(b, "Metal5", frame, span + 0.4, outer[1], outer[2], outer[3])
    local_box(b, "Metal5", frame, outer[0], outer[1], outer[2], -0.4)
    local_box(b, "Metal5", frame, outer[0], outer[3] - 1.6, outer[2], outer[3])

    # Strap all top plates, dummies included
    for row in range(rows):
        centre = row * UNIT_PITCH + UNIT_SIDE / 2
        local_box(b, "TopMetal1", frame, outer[0], centre - 0.82, outer[2], centre + 0.82)
        for x in (-1.2, span + 1.2):
            vx, vy = frame(x, centre)
            b.square("TopVia1", vx, vy, 0.21)
    local_box(b, "TopMetal1", frame, outer[0], 0.0, 0.5, (rows - 1) * UNIT_PITCH + UNIT_SIDE)
    local_box(b, "TopMetal1", frame, span - 0.5, 0.0, outer[2], (rows - 1) * UNIT_PITCH + UNIT_SIDE)

    # Take the top plate out
    b.source(top_net, *frame(span + 1.2, -1.2))


def coupling_capacitor(b, top_net, bottom_net, left, bottom, flip):
    side = COUPLE_SIDE

    def frame(x, y):
        return (left + side - x if flip else left + x), bottom + y

    cell = b.pcell("cmim", {"w": f"{side}u", "l": f"{side}u"})
    gx, gy = frame(side if flip else 0.0, 0.0)
    b.place(cell, gx, gy)

    b.source(bottom_net, *frame(1.0, -0.3))

    # Land the top plate on Metal5
    local_box(b, "TopMetal1", frame, side - 2.1, -2.42, side - 0.46, 1.0)
    local_box(b, "Metal5", frame, side - 3.2, -2.3, side + 0.4, -0.9)
    vx, vy = frame(side - 1.28, -1.6)
    b.square("TopVia1", vx, vy, 0.21)
    b.source(top_net, *frame(side - 1.28, -2.1))


def pack_tracks(drops, nets, occupied, start=0):
    """Put each net on the lowest free track from start, sharing a track only where spans leave a gap."""
    track = {}
    for net in sorted(nets, key=lambda net: net_span(drops, net)[0]):
        left, right = net_span(drops, net)
        index = start
        while any(left < end + 0.8 and begin < right + 0.8 for begin, end in occupied.get(index, [])):
            index += 1
        occupied.setdefault(index, []).append((left, right))
        track[net] = index
    return track


def track_index(track, net, x):
    """Track of a net at x; a twisted pair holds one track left of the axis and another right of it."""
    index = track[net]
    return index if isinstance(index, int) else index[0 if x < 0 else 1]


def net_span(drops, net):
    xs = [x for x, _, _ in drops[net]]
    return min(xs), max(xs)


def vertical_clash(drops, track, bottom, points, net, pitch):
    """True when a Metal4 drop from above would meet a Metal4 rising from below."""
    for x, y, metal in points:
        ty = bottom + track_index(track, net, x) * pitch
        for other, others in drops.items():
            for ox, start, ometal in others:
                oy = bottom + track_index(track, other, ox) * pitch
                if ometal == "Metal4" and start < oy and abs(ox - x) < 0.45 and oy > ty - 0.6:
                    return True
    return False


def draw_channel(b, track, bottom, pitch):
    for net, points in b.drops.items():
        for x, y, metal in points:
            ty = bottom + track_index(track, net, x) * pitch
            b.box(metal, x - 0.1, min(y, ty) - 0.145, x + 0.1, max(y, ty) + 0.145)
            b.square("Via2" if metal == "Metal2" else "Via3", x, ty, 0.095)
        left = [x for x, _, _ in points if x < 0]
        right = [x for x, _, _ in points if x >= 0]
        if isinstance(track[net], int) or not left or not right:
            # Keep every track at least a pin long
            xs = left + right
            ty = bottom + track_index(track, net, xs[0]) * pitch
            b.box("Metal3", min(xs) - 0.145, ty - 0.1, max(max(xs), min(xs) + 0.71) + 0.145, ty + 0.1)
        else:
            twist(b, track[net], bottom, pitch, min(left), max(right))
        if net in PORTS and net not in b.labelled:
            b.labelled.add(net)
            x = min(x for x, _, _ in points)
            ty = bottom + track_index(track, net, x) * pitch
            b.box("Metal3.pin", x - 0.145, ty - 0.1, x + 0.855, ty + 0.1)
            b.top.shapes(b.layer["Metal3.pin"]).insert(db.DText(net, db.DTrans(db.DVector(x + 0.355, ty))))


def twist(b, tracks, bottom, pitch, start, stop):
    """Swap a pair's tracks at the axis: the lower-left net steps up on Metal4, the other hops over on Metal5."""
    left_y, right_y = (bottom + index * pitch for index in tracks)
    if left_y < right_y:
        b.box("Metal3", start - 0.145, left_y - 0.1, -0.455, left_y + 0.1)
        b.box("Metal3", -0.745, right_y - 0.1, stop + 0.145, right_y + 0.1)
        b.box("Metal4", -0.7, left_y - 0.145, -0.5, right_y + 0.145)
        b.square("Via3", -0.6, left_y, 0.095)
        b.square("Via3", -0.6, right_y, 0.095)
    else:
        b.box("Metal3", start - 0.145, left_y - 0.1, -1.055, left_y + 0.1)
        b.box("Metal3", 1.055, right_y - 0.1, stop + 0.145, right_y + 0.1)
        b.square("Via3", -1.2, left_y, 0.095)
        b.square("Metal4", -1.2, left_y, 0.19)
        b.square("Via4", -1.2, left_y, 0.095)
        b.box("Metal5", -1.4, left_y - 0.15, 1.4, left_y + 0.15)
        b.square("Via4", 1.2, left_y, 0.095)
        b.box("Metal4", 1.1, right_y - 0.145, 1.3, left_y + 0.145)
        b.square("Via3", 1.2, right_y, 0.095)


def array_switches(side, kind):
    """Bottom-plate switches of one array, group by group, as (w, l, d, g, s, ng)."""
    pmos = kind == "pmos"
    scale = 2.0 if pmos else 1.0
    items = []
    for group in ("4", "2", "1", "t"):
        bottom = f"bottom{group}_{side}"
        reference = f"reference{group}{side}" if group != "t" else f"vr1{side}"
        w = SWITCH_WIDTH[group] * scale
        fingers = SWITCH_FINGERS[group]
        items.append((w / fingers, SWITCH_LENGTH, bottom, "sample_b" if pmos else "sample", "vin" + side, fingers))
        items.append((w / fingers, SWITCH_LENGTH, bottom, "coarse_b" if pmos else "coarse", "tap" + side, fingers))
        items.append((w / fingers, SWITCH_LENGTH, bottom, "fine_b" if pmos else "fine", reference, fingers))
    return items


def switch_band(side, row):
    """Array P's switches; array N's drawn as their mirror image."""
    if side == "p":
        for item in array_switches("p", row.kind):
            row.add(*item)
    else:
        for item in reversed(array_switches("n", row.kind)):
            row.add(*item, True)


def preamp(nrow, prow, name, inp, inn, outp, outn, az, az_b, sizes):
    tail = name + "_tail"
    sink = name + "_sink"
    tails, injects, loads = sizes["tails"], sizes["injects"], sizes["loads"]
    wload, lload = sizes["wload"], sizes["lload"]
    half = max(1, round(sizes["wpair"] / PAIR_FINGER / 2))
    finger = sizes["wpair"] / (2 * half)
    pattern = "abba" * (half // 2) + "ab" * (half % 2)
    lpair = sizes["lpair"]
    wswitch, lswitch = sizes["wswitch"], sizes["lswitch"]
    first = (outn, inp, tail)
    second = (outp, inn, tail)

    # Input pair in two interdigitated halves, the right half the mirror image of the left
    nrow.add(TAIL_FINGER, TAIL_LENGTH, tail, "vbn", "vss", tails // 2)
    nrow.add(sizes["wsink"], MIN_LENGTH, sink, "equalise", "vss")
    nrow.add(sizes["wsink"], sizes["lsink"], outp, outp, sink)
    nrow.add(wswitch, lswitch, inp, az, outn)
    nrow.add(CLAMP_N, MIN_LENGTH, outp, outp, outn)
    nrow.pair(finger, lpair, first, second, pattern)
    nrow.add(EQUALISE_N / 2, MIN_LENGTH, outp, "equalise", outn)
    nrow.gap(TWIST_GAP, axis=True)
    nrow.add(EQUALISE_N / 2, MIN_LENGTH, outn, "equalise", outp, flip=True)
    nrow.pair(finger, lpair, second, first, pattern[::-1], True)
    nrow.add(CLAMP_N, MIN_LENGTH, outn, outn, outp, flip=True)
    nrow.add(wswitch, lswitch, inn, az, outp, flip=True)
    nrow.add(sizes["wsink"], sizes["lsink"], outn, outn, sink, flip=True)
    nrow.add(sizes["wsink"], MIN_LENGTH, sink, "equalise", "vss", flip=True)
    nrow.add(TAIL_FINGER, TAIL_LENGTH, tail, "vbn", "vss", tails - tails // 2, True)

    # Place loads and injection
    # injects counts 4u halves, so an odd count ends in one 4u finger beside the 8u ones.
    prow.add(wswitch, lswitch, inp, az_b, outn)
    prow.add(INJECT_FINGER, INJECT_LENGTH, outp, "vbp", "vdd", injects // 2)
    if injects % 2:
        prow.add(INJECT_FINGER / 2, INJECT_LENGTH, outp, "vbp", "vdd")
    prow.add(wload, lload, outp, outp, "vdd", loads)
    prow.add(EQUALISE_P / 2, MIN_LENGTH, outp, "equalise_b", outn)
    prow.gap(TWIST_GAP, axis=True)
    prow.add(EQUALISE_P / 2, MIN_LENGTH, outn, "equalise_b", outp, flip=True)
    prow.add(wload, lload, outn, outn, "vdd", loads, True)
    if injects % 2:
        prow.add(INJECT_FINGER / 2, INJECT_LENGTH, outn, "vbp", "vdd", flip=True)
    prow.add(INJECT_FINGER, INJECT_LENGTH, outn, "vbp", "vdd", injects // 2, True)
    prow.add(wswitch, lswitch, inn, az_b, outp, flip=True)


def latch(nrow, prow):
    net = {name: "latch_" + name for name in
           "tail nodep noden outp outn set reset setmid resetmid q qb qn clock strobe_b".split()}
    n, p = nrow, prow
    cross_n = ((net["outn"], net["outp"], net["nodep"]), (net["outp"], net["outn"], net["noden"]))
    cross_p = ((net["outn"], net["outp"], "vdd"), (net["outp"], net["outn"], "vdd"))
    pair = ((net["nodep"], "out2p", net["tail"]), (net["noden"], "out2n", net["tail"]))

    # Place the strobe buffer at the set end
    n.add(LATCH_CLOCK_A[1], MIN_LENGTH, net["strobe_b"], "strobe", "vss")
    n.add(LATCH_CLOCK_B[1], MIN_LENGTH, net["clock"], net["strobe_b"], "vss")
    p.add(LATCH_CLOCK_A[0], MIN_LENGTH, net["strobe_b"], "strobe", "vdd")
    p.add(LATCH_CLOCK_B[0], MIN_LENGTH, net["clock"], net["strobe_b"], "vdd", 2)

    # Place the set side, then its mirror image as the reset side
    # The cross pairs, sense inverters and output resets sit at the axis, so the latch outputs stay short.
    for flip in (False, True):
        names = (("reset", "resetmid", "q", "qb", "outp", "noden") if flip
                 else ("set", "setmid", "qb", "q", "outn", "nodep"))
        side = {key: net[name] for key, name in zip(("outside", "mid", "hold", "held", "out", "node"), names)}
        group_n = [
            lambda: n.add(LATCH_NOR_N, MIN_LENGTH, side["hold"], side["outside"], "vss", flip=flip),
            lambda: n.add(LATCH_NOR_N, MIN_LENGTH, side["hold"], side["held"], "vss", flip=flip),
            lambda: n.add(LATCH_TAIL / 2, MIN_LENGTH, net["tail"], net["clock"], "vss", flip=flip),
            lambda: n.pair(LATCH_PAIR_FINGER, LATCH_LENGTH, pair[0], pair[1], LATCH_PAIR_PATTERN, flip),
            lambda: n.add(LATCH_SENSE_N, MIN_LENGTH, side["outside"], side["out"], "vss", flip=flip),
            lambda: n.pair(LATCH_CROSS_N / 2, LATCH_LENGTH, cross_n[0], cross_n[1], "ab", flip),
        ]
        group_p = [
            lambda: p.add(LATCH_NOR_P, MIN_LENGTH, side["mid"], side["outside"], "vdd", flip=flip),
            lambda: p.add(LATCH_NOR_P, MIN_LENGTH, side["hold"], side["held"], side["mid"], flip=flip),
            lambda: p.add(LATCH_RESET, MIN_LENGTH, side["node"], net["clock"], "vdd", flip=flip),
            lambda: p.add(LATCH_SENSE_P, MIN_LENGTH, side["outside"], side["out"], "vdd", flip=flip),
            lambda: p.add(LATCH_RESET, MIN_LENGTH, side["out"], net["clock"], "vdd", flip=flip),
            lambda: p.pair(LATCH_CROSS_P / 2, LATCH_LENGTH, cross_p[0], cross_p[1], "ab", flip),
        ]
        if flip:
            n.gap(TWIST_GAP, axis=True)
            p.gap(TWIST_GAP, axis=True)
        for place in (group_n[::-1] if flip else group_n) + (group_p[::-1] if flip else group_p):
            place()

    # Place the output buffer at the reset end
    n.add(LATCH_BUFFER_A[1], MIN_LENGTH, net["qn"], net["q"], "vss", flip=True)
    n.add(LATCH_BUFFER_B[1], MIN_LENGTH, "dout", net["qn"], "vss", flip=True)
    p.add(LATCH_BUFFER_A[0], MIN_LENGTH, net["qn"], net["q"], "vdd", flip=True)
    p.add(LATCH_BUFFER_B[0], MIN_LENGTH, "dout", net["qn"], "vdd", flip=True)


BOTTOM_NETS = [f"bottom{group}_{side}" for side in "pn" for group in "421t"]
BUS_NETS = ["sample", "sample_b", "coarse", "coarse_b", "fine", "fine_b", "vdd", "vss"]
SENSITIVE_PAIRS = {"stage1": [("topp", "topn"), ("first1p", "first1n")],
                   "stage2": [("second2p", "second2n"), ("out2p", "out2n")],
                   "latch": [("out2p", "out2n"), ("latch_outp", "latch_outn"), ("latch_nodep", "latch_noden")]}
CORE_BANDS = ("stage1", "stage2", "latch")

# Columns beside the core, counted outwards: mirrored pairs, the bias pair shielding them from the
# equaliser clocks, which run on the left only
COLUMN_PAIRS = [("out2p", "out2n"), ("second2p", "second2n"), ("first1p", "first1n"), ("topp", "topn"), ("vbn", "vbp")]
COLUMN_SHARED = ["equalise", "equalise_b"]
COLUMN_PITCH = 0.6

# Room at the middle of every core row where each sensitive pair swaps tracks
TWIST_GAP = 3.6


def assign_tracks(drops, top=(), pairs=()):
    """Twisted sensitive pairs on the lowest tracks, the rest above, capacitor nets on top."""
    occupied, track = {}, {}
    for first, second in pairs:
        left = min(net_span(drops, first)[0], net_span(drops, second)[0])
        right = max(net_span(drops, first)[1], net_span(drops, second)[1])
        index = 0
        while any(occupied.get(index + step) for step in (0, 1)):
            index += 2
        occupied[index] = occupied[index + 1] = [(left, right)]
        track[first] = (index, index + 1)
        track[second] = (index + 1, index)
    count = max(occupied) + 1 if occupied else 0
    rest = [net for net in drops if net not in track and net not in top]
    track.update(pack_tracks(drops, rest, occupied, count))
    count = max(occupied) + 1 if occupied else 0
    for net in top:
        track[net] = count
        count += 1
    return track, count


def m4_segments(bands):
    segments = []
    for drops, track, channel, pitch in bands:
        for net, points in drops.items():
            for x, y, metal in points:
                ty = channel + track_index(track, net, x) * pitch
                if metal == "Metal4":
                    segments.append((net, x, min(y, ty) - 0.145, max(y, ty) + 0.145))
    return segments


def check_m4(segments):
    """Stop on two Metal4 verticals closer than the spacing rule."""
    ordered = sorted(segments, key=lambda item: item[1])
    for index, (net, x, low, high) in enumerate(ordered):
        for other, ox, olow, ohigh in ordered[index + 1:]:
            if ox - x >= 0.41:
                break
            same_column = other == net and abs(ox - x) < 1e-6
            if not same_column and olow < high + 0.21 and low < ohigh + 0.21:
                raise SystemExit(f"comparator_slice: Metal4 of {net} and {other} meet near x = {x:.2f}")


def build(track_counts):
    b = Builder()
    names = ("p", "n") + CORE_BANDS

    # Fill the rows of every band
    rows = {name: (Row(b, "nmos", SPREAD[name]), Row(b, "pmos", SPREAD[name])) for name in names}
    for side in ("p", "n"):
        for row in rows[side]:
            switch_band(side, row)
    preamp(*rows["stage1"], "stage1", "topn", "topp", "first1p", "first1n", "az1", "az1_b", STAGE1)
    preamp(*rows["stage2"], "stage2", "second2p", "second2n", "out2p", "out2n", "az2", "az2_b", STAGE2)
    latch(*rows["latch"])

    # Centre the core bands on the axis, columns beside them, switch bands outside
    core_half = max(max(row.axis(), row.width() - row.axis()) for name in CORE_BANDS for row in rows[name]) + 1.5
    columns = {}
    for index, (left_net, right_net) in enumerate(COLUMN_PAIRS):
        columns[left_net] = -core_half - COLUMN_PITCH * index
        columns[right_net] = core_half + COLUMN_PITCH * index
    for index, net in enumerate(COLUMN_SHARED):
        columns[net] = -core_half - COLUMN_PITCH * (len(COLUMN_PAIRS) + index)
    core_bus = -core_half - COLUMN_PITCH * (len(COLUMN_PAIRS) + len(COLUMN_SHARED))
    edge = -core_bus + len(CORE_BANDS) * COLUMN_PITCH + 0.5 * len(BUS_NETS) + 2.0
    origin = {name: {row.kind: -row.axis() for row in rows[name]} for name in CORE_BANDS}
    origin["p"] = {row.kind: -edge - row.width() for row in rows["p"]}
    origin["n"] = {row.kind: edge for row in rows["n"]}
    bus_x = {"p": (-edge + 1.5, 0.5), "n": (edge - 1.5, -0.5)}

    # Place the switch bands and the stacked core bands
    channel, bands, tops = {}, {}, {}
    for index, name in enumerate(names):
        nrow, prow = rows[name]
        if name in ("p", "n") or name == CORE_BANDS[0]:
            base = 0.0
        else:
            below = CORE_BANDS[CORE_BANDS.index(name) - 1]
            base = tops[below] + 3.4 + nrow.height()
        channel[name] = base + 1.2
        b.drops = {}
        nrow.build(origin[name]["nmos"], base, 0.6)
        _, _, tops[name] = prow.build(origin[name]["pmos"],
                                      channel[name] + track_counts[index] * TRACK_PITCH[name] + 1.0, 0.8)
        bands[name] = b.drops

    # Tie the shared nets of every band along a Metal5 bus under the rows
    bus_top = -max(row.height() for row, _ in rows.values()) - 3.2
    for index, net in enumerate(BUS_NETS):
        y = bus_top - 0.6 * index
        xs = []
        for name in names:
            if net not in bands[name]:
                continue
            if name in bus_x:
                start, step = bus_x[name]
                x = start + step * index
            else:
                x = (core_bus - COLUMN_PITCH * CORE_BANDS.index(name)) * (1 if net == "vdd" else -1)
            bands[name][net].append((x, y, "Metal4"))
            b.square("Via4", x, y, 0.095)
            xs.append(x)
        b.box("Metal5", min(xs) - 0.2, y - 0.15, max(xs) + 0.2, y + 0.15)

    # Claim the columns between core bands; their far ends are set once the tracks are known
    links = []
    for net, x in columns.items():
        users = [name for name in CORE_BANDS if net in bands[name]]
        for lower, upper in zip(users, users[1:]):
            links.append((net, x, lower, upper))
            bands[lower][net].append((x, 0.0, "Metal4"))
            bands[upper][net].append((x, 0.0, "Metal4"))

    # Claim the columns from the capacitors above
    zone = tops[CORE_BANDS[-1]] + 1.5
    switch_top = max(tops["p"], tops["n"])
    array_bottom = switch_top + 5.0
    zone_y = {"first1p": zone, "first1n": zone, "second2p": zone + 1.5, "second2n": zone + 1.5,
              "topp": array_bottom - 3.2, "topn": array_bottom - 3.2}
    target = {"first1p": "stage1", "first1n": "stage1", "topp": "stage1", "topn": "stage1",
              "second2p": "stage2", "second2n": "stage2"}
    for net, name in target.items():
        bands[name][net].append((columns[net], zone_y[net], "Metal4"))

    # Give each channel its tracks
    tracks = {side: assign_tracks(bands[side], [net for net in BOTTOM_NETS if net in bands[side]]) for side in "pn"}
    for name in CORE_BANDS:
        tracks[name] = assign_tracks(bands[name], pairs=SENSITIVE_PAIRS[name])

    def track_y(name, net, x):
        return channel[name] + track_index(tracks[name][0], net, x) * TRACK_PITCH[name]

    # Set the far ends of the columns between core bands
    for net, x, lower, upper in links:
        for name, other in ((lower, upper), (upper, lower)):
            points = bands[name][net]
            points[points.index((x, 0.0, "Metal4"))] = (x, track_y(other, net, x), "Metal4")

    # Place the arrays over their switches and the coupling capacitors over the core
    b.drops = {}

    def free(net, x):
        band = net[-1]
        return not vertical_clash(bands[band], tracks[band][0], channel[band], [(x, 0.0, "Metal4")], net,
                                  TRACK_PITCH[band])

    b.free = free
    span = (len(ARRAY_CORE[0]) + 1) * UNIT_PITCH + UNIT_SIDE
    switch_width = max(row.width() for row in rows["p"])
    capacitor_array(b, "p", -edge - switch_width / 2 - span / 2, array_bottom, False)
    capacitor_array(b, "n", edge + switch_width / 2 - span / 2, array_bottom, True)
    cap_bottom = zone + 1.5 + 4.0
    coupling_capacitor(b, "second2p", "first1p", -1.5 - COUPLE_SIDE, cap_bottom, False)
    coupling_capacitor(b, "second2n", "first1n", 1.5, cap_bottom, True)
    for net, points in b.drops.items():
        bands[net[-1]].setdefault(net, []).extend(points)

    # Route capacitor nets on Metal5
    for net, y in zone_y.items():
        sx, sy = b.sources[net]
        column = columns[net]
        b.box("Metal4", sx - 0.1, y - 0.145, sx + 0.1, sy + 0.145)
        b.square("Via4", sx, y, 0.095)
        b.square("Via4", column, y, 0.095)
        b.box("Metal5", min(sx, column) - 0.2, y - 0.2, max(sx, column) + 0.2, y + 0.2)

    # Check Metal4, then draw channels
    segments = m4_segments((bands[name], tracks[name][0], channel[name], TRACK_PITCH[name]) for name in names)
    segments += [(net, x, zone_y[net] - 0.145, y + 0.145) for net, (x, y) in b.sources.items()]
    check_m4(segments)
    for name in names:
        b.drops = bands[name]
        draw_channel(b, tracks[name][0], channel[name], TRACK_PITCH[name])
    return b, tuple(tracks[name][1] for name in names)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/gds/comparator_slice.gds")
    parser.add_argument("--png")
    args = parser.parse_args()

    # Size the channels, then draw
    print("comparator_slice: sizing the channels")
    _, tracks = build((60,) * 5)
    builder, counts = build(tracks)
    assert counts == tracks
    os.makedirs(os.path.dirname(args.gds), exist_ok=True)
    builder.layout.write(args.gds)
    box = builder.top.dbbox()
    print(f"comparator_slice: {tracks} tracks, {box.width():.2f} x {box.height():.2f} um, wrote {args.gds}")
    if args.png:
        snapshot(args.gds, args.png)


def snapshot(gds, png):
    import klayout.lay as lay

    # Draw a small picture
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    colours = {"Activ": 0x2e8b57, "GatPoly": 0xc0392b, "NWell": 0xd0d0d0, "Metal1": 0x2c3e90, "Metal2": 0x8e44ad,
               "Metal3": 0x16a085, "Metal4": 0xd35400, "Metal5": 0x7f8c8d, "TopMetal1": 0xb8860b}
    view.clear_layers()
    for name, colour in colours.items():
        layer, datatype = LAYERS[name]
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 1 if name in ("NWell", "Metal5", "TopMetal1") else 0
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    view.save_image(png, 1200, int(1200 * box.height() / box.width()))
    print(f"comparator_slice: wrote {png}")


if __name__ == "__main__":
    main()
