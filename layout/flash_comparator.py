"""Flash comparator layout"""

import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
from common import snap  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from dahgm.design import FLASH_COMPARATOR, DesignError, load_sizing  # noqa: E402

SIZING = ROOT / "build" / "flash_comparator" / "sizing.json"
GDS = ROOT / "build" / "gds" / "flash_comparator.gds"

WIRE = 0.20
TRACK = 0.45
BAND = 0.50
# A gate via stack carries a 0.39 um Metal2 pad; tracks keep this far from its centre.
CLEAR = 0.51
STUB = 0.20
# centre distance of two Metal1 via pads along a track at their minimum space
PAD_PITCH = 0.47
# a 0.16 um strip meets the 0.09 um2 Metal1 minimum area at this length
STRIP = 0.60
PAD = 0.30
BUS = 0.22
VSS_BUS = 0.30
XA_GAP = 0.30
ROW_SPACE = 0.18
CORE_GAP = 0.22
NWELL_SPACE = 0.25
PIN = 0.40
BAR = 0.16
# An island's well reaches 0.85 um past its PMOS rows. Rows this far inside a
# side keep that well off the rail and 0.62 um from the centre island's well.
WELL_INSET = 0.25

# orient the outer via pads where a horizontal wire meets a vertical one
H1_V2 = {"Metal1": "x", "Metal2": "y"}
V1_H2 = {"Metal1": "y", "Metal2": "x"}
H2_V3 = {"Metal2": "x", "Metal3": "y"}
V2_H3 = {"Metal2": "y", "Metal3": "x"}
H1_V3 = {"Metal1": "x", "Metal3": "y"}
H1_H3 = {"Metal1": "x", "Metal3": "x"}
V1_H3 = {"Metal1": "y", "Metal3": "x"}

# design entries of the input devices, and the quads with the device that
# starts the lower row first
INPUTS = {"ip": "input_p", "in": "input_n", "rp": "reference_p", "rn": "reference_n"}
QUADS = [("ip", "in"), ("rn", "rp")]


@dataclass
class Size:
    kind: str
    w: float
    l: float
    ng: int
    units: int


@dataclass
class Outline:
    width: float
    height: float
    source: float
    drain: float
    gate_low: float
    gate_high: float
    below: float
    above: float
    box_below: float


def load_design(path):
    try:
        design = load_sizing(path)
    except DesignError as error:
        raise SystemExit(f"layout/flash_comparator.py: {error}") from None
    bits = design["trim"]["magnitude_bits"]
    sizes = {}
    for name in FLASH_COMPARATOR:
        entry = design["device"][name]
        sizes[name] = Size(kind=entry["kind"], w=entry["w"] * entry["fingers"], l=entry["l"], ng=entry["fingers"],
                           units=entry["units"])

    # refuse what this floorplan cannot draw
    for name, size in sizes.items():
        if name not in INPUTS.values() and size.units != 1:
            raise SystemExit(f"{path}: device.{name} has {size.units} units; only the inputs may have units")

    # Both quads share their pitch, columns and cs buses, so the four input
    # devices must agree in length and unit count. Only w may differ.
    first, *others = INPUTS.values()
    for name in others:
        for key, word in (("l", "length"), ("units", "unit count")):
            mine, theirs = getattr(sizes[name], key), getattr(sizes[first], key)
            if mine != theirs:
                raise SystemExit(f"{path}: device.{name} has {key} = {mine:g} but device.{first} has {key} = "
                                 f"{theirs:g}; the four input devices of the quads need one {word}")
    if sizes[first].units < 2 or sizes[first].units % 2:
        raise SystemExit(f"{path}: device.{first} and the other inputs need an even number of units for the quads")
    return sizes, bits, design["trim"]["pass_units"]


def snap_up(value):
    return snap(value + common.GRID / 2 - 1e-9)


class Block:
    def __init__(self, sizes, bits, copies):
        self.sizes = sizes
        self.bits = bits
        self.copies = copies
        self.layout, self.top = common.new_layout("flash_comparator")
        self.outlines = {}

    def outline(self, name):
        if name not in self.outlines:
            size = self.sizes[name]
            cell = common.device_cell(self.layout, size.kind, size.w, size.l, size.ng)
            active, _, strips, metal = common.device_geometry(cell)
            gate = next(box for box in metal if box.bottom >= active.top)
            poly = common.to_um(common.shapes_region(cell, "GatPoly").bbox())
            self.outlines[name] = Outline(
                width=active.width(), height=active.height(),
                source=strips[0].center().x - active.left, drain=strips[-1].center().x - active.left,
                gate_low=gate.bottom - active.top, gate_high=gate.top - active.top,
                below=active.bottom - poly.bottom, above=max(poly.top, gate.top) - active.top,
                box_below=active.bottom - cell.dbbox().bottom)
        return self.outlines[name]

    def place(self, name, x, y, flip=False, mirror=False):
        size = self.sizes[name]
        return common.place_device(self.top, size.kind, size.w, size.l, x, y, size.ng, mirror, flip)

    def pair(self, name, x, y, flip=False, mirror=False):
        # place side 1 at x and its mirror image for side 2
        width = self.outline(name).width
        left = self.place(name, x, y, flip, mirror)
        right = self.place(name, -(snap(x) + width), y, not flip, mirror)
        return left, right

    def rect(self, layer, x1, y1, x2, y2, s=1):
        x1, x2 = sorted((s * x1, s * x2))
        return common.rect(self.top, layer, db.DBox(x1, min(y1, y2), x2, max(y1, y2)))

    def hwire(self, layer, x1, x2, y, s=1, width=WIRE):
        half = width / 2
        return self.rect(layer, min(x1, x2) - half, y - half, max(x1, x2) + half, y + half, s)

    def vwire(self, layer, x, y1, y2, s=1, width=WIRE):
        half = width / 2
        return self.rect(layer, x - half, min(y1, y2) - half, x + half, max(y1, y2) + half, s)

    def via(self, x, y, bottom, top, axis=None, s=1):
        return common.via_stack(self.top, s * x, y, bottom, top, axis)


def quad_pattern(units, names):
    a, b = names
    return [a if i % 4 in (0, 3) else b for i in range(units)]


def quad_rows(block, names):
    # take the row height from the wider device of the quad
    shape = max((block.outline(INPUTS[name]) for name in names), key=lambda outline: outline.height)

    # Keep the two drain tracks of a row clear of the gate via stacks; in a
    # short unit the far track leaves the active, so the bus moves away.
    gate = shape.height + (shape.gate_low + shape.gate_high) / 2
    near = snap(min(shape.height / 2 + TRACK / 2, gate - CLEAR))
    far = near - TRACK
    gap = snap_up(max(ROW_SPACE, 0.105 + ROW_SPACE - far, TRACK - BUS / 2 - far))
    return shape, near, far, gap


def build_quads(block):
    sizes = {name: block.sizes[entry] for name, entry in INPUTS.items()}
    units, length = sizes["ip"].units, sizes["ip"].l
    widest = max(block.outline(entry).width for entry in INPUTS.values())
    pitch = snap_up(widest + common.ACTIV_SPACE + 0.05)
    span = (units + 1) * pitch + widest
    x = snap(-span / 2)
    plans = [quad_rows(block, names) for names in QUADS]
    (signal_shape, _, _, signal_gap), (reference_shape, _, _, reference_gap) = plans

    def quad(names, y):
        widths = {name: sizes[name].w for name in names}
        return common.common_centroid_quad(block.top, "nmos", widths, length, pitch, x, y, names=names,
                                           pattern=quad_pattern(units, names))

    # stack the signal quad under the reference quad with one cs bus between
    signal = quad(QUADS[0], 0.0)
    middle = max(signal_gap + reference_gap + BUS, signal_shape.below + reference_shape.below + ROW_SPACE)
    y = snap_up(signal[1].order[0].active.top + middle)
    reference = quad(QUADS[1], y)
    rows = signal + reference
    widths = ", ".join(f"{name} {sizes[name].w:g}" for name in INPUTS)
    print(f"quads: 2 x {2 * units} units of w {widths}, l {length} um at pitch {pitch}, {span:.2f} um wide")

    # draw the cs buses below, between and above the quads
    def bus(bottom):
        return block.rect("Metal1", x, bottom, x + span, bottom + BUS)

    low = bus(rows[0].order[0].active.bottom - signal_gap - BUS)

    # centre the middle bus, at least each quad's own gap from it
    signal_top, reference_bottom = rows[1].order[0].active.top, rows[2].order[0].active.bottom
    middle_bus = snap((signal_top + reference_bottom - BUS) / 2)
    mid = bus(min(max(middle_bus, signal_top + signal_gap), reference_bottom - reference_gap - BUS))
    high = bus(rows[3].order[0].active.top + reference_gap)
    buses = [low, mid, high]

    # extend every unit source to its bus
    for row, target in zip(rows, [low, mid, mid, high]):
        for units in row.units.values():
            for unit in units:
                source = unit.sources[0]
                if target.top <= source.bottom:
                    block.rect("Metal1", source.left, target.top, source.right, source.bottom)
                else:
                    block.rect("Metal1", source.left, source.top, source.right, target.bottom)

    # assign side columns from the quads outwards: signal input, reference input, s, cs,
    # then the floor nets and the outputs, and the rail
    slots = [snap(x - 0.30 - TRACK * i) for i in range(9)]
    exits = {"ip": slots[0], "in": -slots[0], "rn": slots[1], "rp": -slots[1]}
    s_column, cs_column = slots[2], slots[3]

    # Collect drains on two Metal2 tracks per row. s1 takes the track nearer the
    # gate channel in the lower rows and the farther one in the upper rows, so
    # s1 and s2 see the same neighbours.
    s_tracks = []
    for index, row in enumerate(rows):
        active = row.order[0].active
        _, near, far, _ = plans[index // 2]
        if index % 2 == 0:
            levels = [active.bottom + near, active.bottom + far]
        else:
            levels = [active.top - far, active.top - near]
        first, second = QUADS[index // 2]
        for name, y, s in ((first, levels[0], 1), (second, levels[1], -1)):
            xs = [unit.drains[0].center().x for unit in row.units[name]]
            for unit in row.units[name]:
                drain = unit.drains[0]
                bottom, top = min(drain.bottom, y - 0.105), max(drain.top, y + 0.105)

                # stretch a short strip away from the channel for the Metal1 area
                if index % 2 == 0:
                    bottom = min(bottom, top - STRIP)
                else:
                    top = max(top, bottom + STRIP)
                block.rect("Metal1", drain.left, bottom, drain.right, top)
            for drain_x in xs:
                block.via(drain_x, y, "Metal1", "Metal2", "x")
            block.hwire("Metal2", s * s_column, max(xs) if s == 1 else min(xs), y)
            block.via(s_column, y, "Metal2", "Metal3", H2_V3, s)
            s_tracks.append(y)

    # route the gates: own track over the bars, Metal2 across the channel
    channels = {}
    for lower, upper in ((rows[0], rows[1]), (rows[2], rows[3])):
        lower_y = lower.order[1].gate.center().y
        upper_y = upper.order[1].gate.center().y
        a, b = QUADS[0] if lower is rows[0] else QUADS[1]
        for row, own_y, other_y, own in ((lower, lower_y, upper_y, a), (upper, upper_y, lower_y, b)):
            for name, units in row.units.items():
                for unit in units:
                    gate_x = unit.gate.center().x
                    if name == own:
                        block.via(gate_x, own_y, "Metal1", "Metal3", "x")
                        continue
                    gate_x += -0.25 if row is lower else 0.25
                    block.via(gate_x, own_y, "Metal1", "Metal2", "x")
                    block.vwire("Metal2", gate_x, own_y, other_y)
                    block.via(gate_x, other_y, "Metal2", "Metal3", "x")

        # run each input track out of its own side of the quad
        a_xs = [unit.gate.center().x + (0.25 if row is upper else 0) for row in (lower, upper) for unit in row.units[a]]
        b_xs = [unit.gate.center().x - (0.25 if row is lower else 0) for row in (lower, upper) for unit in row.units[b]]
        block.hwire("Metal3", exits[a], max(a_xs), lower_y)
        block.hwire("Metal3", min(b_xs), exits[b], upper_y)
        channels[a], channels[b] = lower_y, upper_y

    # leave each bus at both ends for the cs columns
    for target in buses:
        y = target.center().y
        for s in (1, -1):
            block.via(x + 0.15, y, "Metal1", "Metal2", "x", s)
            block.hwire("Metal2", cs_column, x + 0.15, y, s)
            block.via(cs_column, y, "Metal2", "Metal3", H2_V3, s)
    for s in (1, -1):
        block.vwire("Metal3", cs_column, low.center().y, high.center().y, s)
    return {"rows": rows, "buses": buses, "x": x, "span": span, "exits": exits, "channels": channels,
            "s_column": s_column, "s_low": min(s_tracks), "slots": slots, "rail": slots[8]}


def plan_core(block):
    names = ["output_n", "isolation", "sign_n", "clock_in_n", "clock_out_n", "output_p", "reset_source", "latch_p", "reset_out", "sign_p", "clock_in_p", "clock_out_p"]
    widest = max(block.outline(name).width for name in names)

    # Column 5 (first clock inverter) sits on the axis; columns 0 to 3 are side 1
    # (output, isolation/reset, latch, output reset) and 7 to 10 mirror them.
    # The latch NMOS is left out of the pitch, as it spreads into the empty
    # NMOS column 3.
    pitch = max(snap_up(widest + CORE_GAP), 0.92)
    columns = [snap((i - 5) * pitch) for i in range(11)]

    # centre the tail; its drain column is the cs column of the trim
    tail = block.outline("tail")
    tail_x = snap(-tail.width / 2)
    tail_drain = snap(tail_x + tail.drain)
    cs_x = max(0.35, tail_drain)
    return {"pitch": pitch, "columns": columns, "tail_x": tail_x, "tail_drain": tail_drain, "cs_x": cs_x}


def column_left(block, name, column):
    return snap(column - block.outline(name).width / 2)


def side_rows(block):
    # Split the trim units into pieces of at most four fingers, bit 5 left,
    # two pieces to a row. Rows that face each other across a channel share
    # at most one net, as strips of two shared nets would cross on their way
    # to the tracks.
    unit = block.sizes["trim_unit"]
    pieces = {0: [1], 1: [2], 2: [4], 3: [4, 4], 4: [4, 4, 4, 4], 5: [4] * 8}
    left = [[(5, 2 * i), (5, 2 * i + 1)] for i in range(4)] + [[(1, 0), (0, 0)]]
    right = [[(4, 0), (4, 1)], [(4, 2), (4, 3)], [(3, 0), (3, 1)], [(2, 0)]]
    sides = []
    for layout in (left, right):
        rows = []
        for entries in layout:
            rows.append([("dummy", "unit_dummy")])
            for k, i in entries:
                name = f"unit{k}_{i}"
                ng = pieces[k][i]
                block.sizes[name] = Size(kind="nmos", w=unit.w * ng, l=unit.l, ng=ng, units=1)
                rows[-1].append((name, name))
            rows[-1].append(("dummy", "unit_dummy"))
        sides.append({"units": rows})
    block.sizes["unit_dummy"] = Size(kind="nmos", w=unit.w, l=unit.l, ng=1, units=1)
    width = max(row_width(block, row) for side in sides for row in side["units"])
    width = max(width, block.outline("divider_n").width, block.outline("divider_p").width + 2 * WELL_INSET)

    # put the bit switches and bias diodes in a first row of their own
    sides[0]["units"].insert(0, [("b0", "trim_bit"), ("b1", "trim_bit"), ("b5", "trim_bit"), ("db", "bias_mirror"),
                                 ("dh", "stack_diode")])
    sides[1]["units"].insert(0, [("b2", "trim_bit"), ("b3", "trim_bit"), ("b4", "trim_bit"), ("dc", "bias_cascode")])

    # fold the pass copies into fingers
    for name, entry in (("pass_mirror", "bias_mirror_in"), ("pass_diodes", "pass_diode")):
        size = block.sizes[entry]
        block.sizes[name] = Size(kind=size.kind, w=size.w * block.copies, l=size.l, ng=size.ng * block.copies,
                                 units=1)

    # Side 1 continues with the capacitors and the pass diode, and takes the
    # PMOS mirror in its n-well; side 2 continues with the replica and the
    # divider, one long device to a row. Only pd and the references then
    # cross between the sides.
    capacitors = [("cb", "bias_cap_n"), ("cc", "bias_cap_n"), ("chh", "bias_cap_n")]
    rest = fill(block, capacitors, [("dpp", "pass_diodes")], width)
    sides[0]["units"] += [capacitors] + pack(block, rest, width)
    well = [("pmo", "bias_mirror_out"), ("pmd", "bias_mirror_in"), ("pmp", "pass_mirror"), ("cp", "bias_cap_p")]
    sides[0]["wells"] = pack(block, well, width - 2 * WELL_INSET)
    sides[1]["units"].append([("rep", "replica"), ("rdg", "replica_load")])
    sides[1]["units"] += [[(f"dvn{k}", "divider_n")] for k in range(4)]
    sides[1]["wells"] = [[(f"dvp{k}", "divider_p")] for k in range(4)]
    return sides


def fill(block, row, entries, width):
    # add entries to the row while it fits, and return the rest
    rest = []
    for entry in entries:
        if not rest and row_width(block, row + [entry]) <= width:
            row.append(entry)
        else:
            rest.append(entry)
    return rest


def row_width(block, row):
    return sum(block.outline(size_name).width for _, size_name in row) + XA_GAP * (len(row) - 1)


def pack(block, entries, width):
    # fill rows in order up to the given width
    rows = []
    for entry in entries:
        if not rows or row_width(block, rows[-1] + [entry]) > width:
            rows.append([])
        rows[-1].append(entry)
    return rows


NETS = {
    "tail": ("tl", "cs", "vdd"), "stp": ("tg", "tl", "go"), "tsw": ("vss", "tg", "clkt"),
    "ckt_n": ("vss", "clkt", "clkb"), "nr3": ("vss", "go", "outp"), "nr4": ("vss", "go", "outn"),
    "cl1": ("vdd", "g1", "vc"), "ca1": ("g1", "e1", "vc"), "ka1": ("vss", "e1", "vb"),
    "st1": ("e1", "dac", "trim_sign"), "st2": ("dac", "e2", "sgb"), "ka2": ("e2", "vss", "vb"),
    "ca2": ("e2", "g2", "vc"), "cl2": ("g2", "vdd", "vc"),
    "ps1": ("g1", "s1", "vp"), "pre1": ("s1", "vdd", "clki"), "nr1": ("vdd", "nr", "outp"),
    "nr2": ("nr", "go", "outn"), "ckt_p": ("vdd", "clkt", "clkb"), "pre2": ("vdd", "s2", "clki"),
    "ps2": ("s2", "g2", "vp"), "dummy": ("vss", "vss", "vss"),
    "dc": ("vb", "vc", "vc"), "db": ("vss", "vb", "vb"), "dh": ("vc", "vh", "vh"),
    "cb": ("vss", "vss", "vb"), "cc": ("vss", "vss", "vc"), "chh": ("vss", "vss", "vh"),
    "pmo": ("vdd", "vh", "pd"), "pmd": ("vdd", "pd", "pd"), "pmp": ("vdd", "vp", "pd"), "cp": ("vdd", "vdd", "vp"),
    "dpp": ("vss", "vp", "vp"), "rep": ("rx", "pd", "vm"), "rdg": ("vss", "rx", "rx"),
}
for _k in range(6):
    NETS[f"b{_k}"] = (f"ud{_k}", "dac", f"trim{_k}")

# divider sections from vrp to vrn, gates at vdd (NMOS) and vss (PMOS)
DIVIDER = ["vrp", "dv1", "vm", "dv2", "vrn"]
for _k in range(4):
    NETS[f"dvn{_k}"] = (DIVIDER[_k], DIVIDER[_k + 1], "vdd")
    NETS[f"dvp{_k}"] = (DIVIDER[_k], DIVIDER[_k + 1], "vss")

# side 2 nets that share their side 1 partner's track in a channel
PARTNERS = {"s2": "s1", "e2": "e1", "g2": "g1"}


def strip_nets(name, ng):
    # name the net of every strip, left to right, and the gate net
    if name.startswith("unit"):
        k = name[4]
        return ["vss" if i % 2 == 0 else f"ud{k}" for i in range(ng + 1)], "vb"
    source, drain, gate = NETS[name]
    return [source if i % 2 == 0 else drain for i in range(ng + 1)], gate


def cell_extent(block, size_name, mirror):
    # give the cell's reach below and above its active
    size = block.sizes[size_name]
    cell = common.device_cell(block.layout, size.kind, size.w, size.l, size.ng)
    active, _, _, _ = common.device_geometry(cell)
    box = cell.dbbox()
    below, above = active.bottom - box.bottom, box.top - active.top
    return (above, below) if mirror else (below, above)


def stack_rows(block, rows, y, centre=0.0):
    # Place rows upwards, alternately gates up and gates down, with a channel
    # of one Metal2 track per net between rows; S/D strips and gates face them.
    count = len(rows)
    faces = [{"low": [], "high": []} for _ in range(count + 1)]
    for index, entries in enumerate(rows):
        mirror = index % 2 == 1
        sd, gate = (index + 1, index) if mirror else (index, index + 1)
        for name, size_name in entries:
            nets, gate_net = strip_nets(name, block.sizes[size_name].ng)
            faces[sd]["high" if sd == index else "low"] += nets
            faces[gate]["high" if gate == index else "low"].append(gate_net)
    channels = []
    placed = []
    for index in range(count + 1):
        low, high = faces[index]["low"], faces[index]["high"]
        order = [net for net in dict.fromkeys(low) if net not in high]
        order += [net for net in dict.fromkeys(low) if net in high]
        order += [net for net in dict.fromkeys(high) if net not in low]

        # mirror the pairs onto one track each
        paired = [net for net in order if PARTNERS.get(net) in order]
        order = [net for net in order if net not in paired]
        tracks = {net: snap(y + 0.35 + TRACK * i) for i, net in enumerate(order)}
        tracks.update({net: tracks[PARTNERS[net]] for net in paired})
        channels.append({"tracks": tracks, "ends": {}})
        y = snap(y + 0.35 + TRACK * max(len(order) - 1, 0) + 0.35)
        if index == count:
            break
        entries = rows[index]
        mirror = index % 2 == 1
        below = max(cell_extent(block, size_name, mirror)[0] for _, size_name in entries)
        above = max(cell_extent(block, size_name, mirror)[1] for _, size_name in entries)
        row = place_row(block, entries, snap_up(y + below), mirror, centre)
        placed.append(row)
        y = snap_up(max(device.active.top for _, device in row) + above)
    return placed, channels, y


def place_row(block, entries, y, mirror, centre=0.0, gap=XA_GAP):
    # centre the row on the given line
    widths = [block.outline(size_name).width for _, size_name in entries]
    x = snap(centre - (sum(widths) + gap * (len(entries) - 1)) / 2)
    row = []
    for (name, size_name), width in zip(entries, widths):
        row.append((name, block.place(size_name, x, y, mirror=mirror)))
        x = snap(x + width + gap)
    return row


def join_rows(block, placed, channels):
    # drop every strip and gate onto its net's track
    for index, row in enumerate(placed):
        mirror = index % 2 == 1
        sd, gate = (index + 1, index) if mirror else (index, index + 1)
        for name, device in row:
            nets, gate_net = strip_nets(name, device.ng)
            strips = sorted(device.sources + device.drains, key=lambda box: box.left)
            for net, strip in zip(nets, strips):
                y = channels[sd]["tracks"][net]
                x = strip.center().x
                ends = channels[sd]["ends"].setdefault(net, [])

                # Lay the pad along the track; strips of both rows can reach
                # neighbouring tracks at one x, and upright pads leave 0.16 um.
                block.rect("Metal1", strip.left, min(strip.bottom, y - 0.105), strip.right, max(strip.top, y + 0.105))
                share(block, ends, x, y)
                ends.append(x)
            x = device.gate.center().x
            y = channels[gate]["tracks"][gate_net]
            ends = channels[gate]["ends"].setdefault(gate_net, [])
            # Lay the gate's pad along the track too; the next track's pad may sit at the same x.
            stub(block, device, x, y, via=False)
            share(block, ends, x, y)
            ends.append(x)


def share(block, ends, x, y, axis="x"):
    # Facing rows may land two ends closer than two via pads allow. The later
    # end then joins every near one on Metal1 along the track instead.
    near = [end for end in ends if abs(x - end) < PAD_PITCH]
    if not near:
        block.via(x, y, "Metal1", "Metal2", axis)
        return
    block.rect("Metal1", min(x, *near) - 0.08, y - 0.145, max(x, *near) + 0.08, y + 0.145)


def draw_tracks(block, channels, columns, reach):
    # run each track over its ends, the net's column and any reach given
    for channel in channels:
        for net, y in channel["tracks"].items():
            xs = list(channel["ends"].get(net, []))
            if net in columns:
                xs.append(columns[net])
                block.via(columns[net], y, "Metal2", "Metal3", H2_V3)
            xs += reach.get(net, [])
            left, right = min(xs), max(xs)
            if right - left < 0.6:
                middle = (left + right) / 2
                left, right = middle - 0.3, middle + 0.3
            block.hwire("Metal2", left, right, y)


def build_trim(block, quads, plan):
    rows = [
        [("tail", "tail"), ("stp", "tail_stop"), ("tsw", "tail_switch"), ("ckt_n", "tail_clock_n"),
         ("nr3", "stop_n"), ("nr4", "stop_n")],
        [("cl1", "trim_clamp"), ("ca1", "trim_cascode"), ("ka1", "trim_unit"), ("st1", "trim_steer"),
         ("st2", "trim_steer"), ("ka2", "trim_unit"), ("ca2", "trim_cascode"), ("cl2", "trim_clamp")],
    ]

    # place the pass devices outermost
    wells = [[("ps1", "trim_pass"), ("pre1", "precharge"), ("nr1", "stop_p"), ("nr2", "stop_p"),
              ("ckt_p", "tail_clock_p"), ("pre2", "precharge"), ("ps2", "trim_pass")]]

    # stack the NMOS rows over the quads and the PMOS row in its own well
    placed, channels, y = stack_rows(block, rows, snap(quads["buses"][-1].top))
    join_rows(block, placed, channels)
    island = well_stack(block, wells, snap(y + 0.5), 0.0)
    nmos = [device for row in placed for _, device in row]
    print(f"trim: {len(nmos)} NMOS and {len(wells[0])} PMOS devices in the centre, "
          f"rows {placed[0][0][1].active.bottom:.2f} to {island['ring'].outer.top:.2f} um")
    return {"channels": channels, "well_channels": island["channels"], "nmos": nmos,
            "well_ring": island["ring"], "top": island["ring"].metal.bbox().top, "placed": placed}


def well_stack(block, wells, well_bottom, centre):
    # stack PMOS rows and close an n-well ring around them
    placed, channels, y = stack_rows(block, wells, snap(well_bottom + 1.0), centre)
    join_rows(block, placed, channels)

    # fill pSD across each PMOS row
    for row in placed:
        implant = db.DBox()
        for _, device in row:
            implant += device.instance.dcplx_trans * common.to_um(
                common.shapes_region(device.instance.cell, "pSD").bbox())
        common.rect(block.top, "pSD", implant)
    box = common.bounding_box([device for row in placed for _, device in row])
    box += db.DBox(box.left, well_bottom + 1.0, box.right, y)
    ring = common.nwell_ring(block.top, box, gap=0.0)
    return {"channels": channels, "ring": ring, "placed": placed}


# nets that cross the block on the floor tracks
FLOOR = ("vb", "vc", "dac", "vp", "pd", "vrp", "vrn")


def build_sides(block, quads):
    sides = side_rows(block)

    # run the floor tracks under the quads for the nets that cross the block
    low = quads["buses"][0]
    floor = {net: snap(low.bottom - 1.00 - TRACK * i) for i, net in enumerate(FLOOR)}
    start = snap(max(floor.values()) + 0.10)

    # Place a column of rows beside each quad, clear of the rails by the ring
    # and well that an n-well island adds around its rows.
    width = max([row_width(block, row) for side in sides for row in side["units"]] +
                [row_width(block, row) + 2 * WELL_INSET for side in sides for row in side["wells"]])
    centre = snap(quads["rail"] - 0.85 - width / 2)
    result = []
    for rows, s in zip(sides, (1, -1)):
        placed, channels, y = stack_rows(block, rows["units"], start, s * centre)
        join_rows(block, placed, channels)

        # start the n-well right over the last channel, which holds no device
        island = well_stack(block, rows["wells"], y, s * centre)
        devices = [device for row in placed for _, device in row]
        result.append({"channels": channels, "nmos": devices, "s": s,
                       "left": s * centre - width / 2, "right": s * centre + width / 2,
                       "well_channels": island["channels"], "well_ring": island["ring"],
                       "top": island["ring"].outer.top})
    rows = " and ".join(f"{len(side['units'])} + {len(side['wells'])}" for side in sides)
    print(f"sides: {rows} NMOS + PMOS rows, {width:.2f} um wide at {centre:.2f} um, "
          f"tops {result[0]['top']:.2f} and {result[1]['top']:.2f} um")
    return {"sides": result, "floor": floor, "bottom": start}


def riser(block, low, high, low_floor, high_ceiling, s=1):
    # Join an NMOS strip to a PMOS strip on Metal2, with each via clear of
    # its device's gate stack; short strips get stretched to reach the via.
    x = low.center().x
    y_low = max(low.top - 0.145, low_floor)
    y_high = min(high.bottom + 0.145, high_ceiling)
    block.rect("Metal1", low.left, low.bottom, low.right, max(low.top, y_low + 0.145, low.bottom + STRIP), s)
    block.rect("Metal1", high.left, min(high.bottom, y_high - 0.145, high.top - STRIP), high.right, high.top, s)
    block.via(x, y_low, "Metal1", "Metal2", "y", s)
    block.via(x, y_high, "Metal1", "Metal2", "y", s)
    block.vwire("Metal2", x, y_low, y_high, s)
    return x


def gate_stack(block, device, x, s=1):
    return block.via(x, device.gate.center().y, "Metal1", "Metal3", H1_V3, s)


def stub(block, device, x, track, s=1, via=True):
    # run a Metal1 stub from the gate bar to a Metal2 track
    y = device.gate.center().y
    block.rect("Metal1", x - STUB / 2, min(y, track), x + STUB / 2, max(y, track), s)
    if via:
        block.via(x, track, "Metal1", "Metal2", V1_H2, s)


def build_core(block, trim, plan):
    columns = plan["columns"]
    core = {}

    # stack the band tracks between the trim and the core
    names = ["trim_sign", "clki", "outp", "vdd", "outn", "clkb", "sgb"]
    core["band"] = {name: snap(trim["top"] + 0.45 + TRACK * i) for i, name in enumerate(names)}
    core["vss"] = snap_up(max(core["band"].values()) + 0.35)

    # Fence the o pair with clki on both sides; o1 and o2 swap tracks at the
    # axis, so each side holds its own net on the lower track.
    core["clki_low"] = snap(core["vss"] + VSS_BUS + 0.45)
    core["own"] = core["clki_low"] + TRACK
    core["other"] = core["own"] + TRACK
    core["clki"] = core["other"] + TRACK

    # place the upper core row, gate bars down towards the channel
    names = ["output_n", "isolation", "latch_n", "sign_n", "clock_in_n", "clock_out_n"]
    drop = max((block.outline(name).gate_low + block.outline(name).gate_high) / 2 for name in names)
    y_up = snap_up(core["clki"] + CLEAR + drop)
    core["gate_up"] = y_up - drop
    core["out_n"] = block.pair("output_n", column_left(block, "output_n", columns[0]), y_up, flip=True, mirror=True)
    core["iso"] = block.pair("isolation", column_left(block, "isolation", columns[1]), y_up, flip=True, mirror=True)

    # put the latch drain under the latch PMOS drain
    latch_p = block.outline("latch_p")
    x_latch = snap(column_left(block, "latch_p", columns[2]) + latch_p.drain - block.outline("latch_n").width / 2)
    core["latch_n"] = block.pair("latch_n", x_latch, y_up, mirror=True)
    iso, latch_n = core["iso"][0], core["latch_n"][0]
    if latch_n.active.left < iso.active.right + CORE_GAP - 1e-9:
        raise SystemExit("core: the latch NMOS overlaps the isolation device")

    # Bridge the latch sources to the isolation source over the latch drain,
    # clear of the drain's top as the o1 riser stretches it.
    drain = latch_n.drains[0]
    stretched = max(drain.top, drain.bottom + STRIP, core["gate_up"] + 0.55 + 0.145)
    bottom = snap_up(max(iso.sources[0].top, latch_n.sources[0].top, stretched) + common.METAL1_SPACE)
    core["l1_bar"] = db.DBox(iso.sources[0].left, bottom, latch_n.sources[-1].right, bottom + BAR)

    core["sign_n"] = block.place("sign_n", column_left(block, "sign_n", columns[4]), y_up, mirror=True)
    core["clock_in_n"] = block.place("clock_in_n", column_left(block, "clock_in_n", columns[5]), y_up, mirror=True)
    core["clock_out_n"] = block.place("clock_out_n", column_left(block, "clock_out_n", columns[6]), y_up, mirror=True)
    outer = columns[0] - plan["pitch"]
    core["n_dummies"] = block.pair("output_n", column_left(block, "output_n", outer), y_up, flip=True, mirror=True)
    core["dummies"] = [*core["n_dummies"]]
    core["nmos"] = [*core["dummies"], *core["out_n"], *core["iso"], *core["latch_n"],
                 core["sign_n"], core["clock_in_n"], core["clock_out_n"]]
    return core


def build_pmos(block, plan, core, ring):
    columns = plan["columns"]

    # place the PMOS row above the guard ring, gate bars up
    probe = block.outline("latch_p")
    well_bottom = ring.outer.top + NWELL_SPACE
    y_p = snap_up(well_bottom + common.NWELL_TIE_ENCLOSURE + common.RING_WIDTH + 0.20 + probe.box_below)
    core["out_p"] = block.pair("output_p", column_left(block, "output_p", columns[0]), y_p, flip=True)
    core["reset_l"] = block.pair("reset_source", column_left(block, "reset_source", columns[1]), y_p)
    core["latch_p"] = block.pair("latch_p", column_left(block, "latch_p", columns[2]), y_p)
    core["reset_o"] = block.pair("reset_out", column_left(block, "reset_out", columns[3]), y_p, flip=True)
    core["sign_p"] = block.place("sign_p", column_left(block, "sign_p", columns[4]), y_p)
    core["clock_in_p"] = block.place("clock_in_p", column_left(block, "clock_in_p", columns[5]), y_p)
    core["clock_out_p"] = block.place("clock_out_p", column_left(block, "clock_out_p", columns[6]), y_p)
    outer = columns[0] - plan["pitch"]
    dummies = block.pair("output_p", column_left(block, "output_p", outer), y_p, flip=True)
    pmos = [*dummies, *core["out_p"], *core["reset_l"], *core["latch_p"], *core["reset_o"],
            core["sign_p"], core["clock_in_p"], core["clock_out_p"]]
    core["pmos"] = pmos

    # fill pSD across the row
    implant = db.DBox()
    for device in pmos:
        implant += device.instance.dcplx_trans * common.to_um(common.shapes_region(device.instance.cell, "pSD").bbox())
    common.rect(block.top, "pSD", implant)

    # Stack o1 and o2 in the reverse order of the NMOS channel, so each sits once
    # next to a device row.
    high_gate = max(device.gate.center().y for device in pmos)
    core["p_o2"] = snap(high_gate + CLEAR)
    core["p_clki"] = core["p_o2"] + TRACK
    core["p_o1"] = core["p_clki"] + TRACK

    # close the n-well ring around row and tracks
    box = common.bounding_box(pmos)
    box += db.DBox(box.left, box.bottom, box.right, core["p_o1"] + 0.145)
    well_ring = common.nwell_ring(block.top, box)

    # tie the row dummies to the well ring
    common.tie_dummy(block.top, dummies[0], well_ring, "left")
    common.tie_dummy(block.top, dummies[1], well_ring, "right")
    return well_ring


def route_sides(block, quads, trim, core, ring, well_ring, edge):
    out_n, iso, latch_n = core["out_n"][0], core["iso"][0], core["latch_n"][0]
    out_p, reset_l, latch_p, reset_o = core["out_p"][0], core["reset_l"][0], core["latch_p"][0], core["reset_o"][0]
    floor = core["gate_up"] + 0.55
    y_mid = core["mid"]

    # draw side 1 from the side 1 devices; s = -1 draws side 2 as its mirror image
    for s in (1, -1):
        own, other = core["own"], core["other"]
        own_p, other_p = (core["p_o1"], core["p_o2"]) if s == 1 else (core["p_o2"], core["p_o1"])

        # bring the output inverter drain to the outer edge
        x_out = riser(block, out_n.drains[0], out_p.drains[0], floor, out_p.gate.center().y - 0.55, s)
        block.hwire("Metal2", edge + WIRE / 2, x_out, y_mid, s)

        # join l1: isolation and latch sources, reset drain, capacitor gate
        strip_top = min(iso.sources[0].top, latch_n.sources[0].top)
        bar = core["l1_bar"]
        block.rect("Metal1", bar.left, bar.bottom, bar.right, bar.top, s)
        for strip in (iso.sources[0], *latch_n.sources):
            block.rect("Metal1", strip.left, strip.top - 0.05, strip.right, bar.top, s)
        x_l1 = iso.sources[0].center().x
        y_l1 = strip_top - 0.145
        y_reset = reset_l.drains[0].bottom + 0.145
        block.via(x_l1, y_l1, "Metal1", "Metal2", "y", s)
        block.via(x_l1, y_reset, "Metal1", "Metal2", "y", s)
        block.vwire("Metal2", x_l1, y_l1, y_reset, s)

        # Run s1 up the quad column, past its channels and the band, and over
        # to the isolation drain; the drain sits too close for a second column.
        x_quad = quads["s_column"]
        x_s1 = iso.drains[0].center().x
        y_s1 = iso.drains[0].bottom + 0.145
        block.vwire("Metal3", x_quad, quads["s_low"], y_s1, s)
        block.hwire("Metal3", x_quad, x_s1, y_s1, s)
        block.via(x_s1, y_s1, "Metal1", "Metal3", V1_H3, s)

        # join the o1 drains and run a spine between the gate channels
        x_o1 = riser(block, latch_n.drains[0], latch_p.drains[0], floor, latch_p.gate.center().y - 0.55, s)
        joint = reset_o.drains[0]
        block.rect("Metal1", latch_p.drains[0].left, joint.bottom, joint.right, joint.bottom + 0.26, s)
        block.via(x_o1, y_mid, "Metal2", "Metal3", "y", s)
        block.via(x_o1, own, "Metal2", "Metal3", H2_V3, s)
        block.via(x_o1, own_p, "Metal2", "Metal3", H2_V3, s)
        block.vwire("Metal3", x_o1, own, own_p, s)

        # drop the output inverter gate column to its own track
        x_gate = out_n.gate.center().x
        gate_stack(block, out_n, x_gate, s)
        gate_stack(block, out_p, x_gate, s)
        block.via(x_gate, own, "Metal2", "Metal3", H2_V3, s)
        block.vwire("Metal3", x_gate, own, out_p.gate.center().y, s)

        # stub the remaining gates into the channels
        stub(block, iso, iso.gate.center().x, core["clki"], s)
        stub(block, latch_n, latch_n.gate.center().x, other, s)
        stub(block, reset_l, reset_l.gate.center().x, core["p_clki"], s)
        stub(block, reset_o, reset_o.gate.center().x, core["p_clki"], s)
        stub(block, latch_p, latch_p.gate.center().x, other_p, s)

        # tie sources to the rings
        common.tie_to_ring(block.top, block_mirror(out_n.sources[0], s), ring, "top")
        for device in (out_p, reset_l, latch_p, reset_o):
            common.tie_to_ring(block.top, block_mirror(device.sources[0], s), well_ring, "bottom")

    # run the channel tracks across both sides
    block.hwire("Metal2", core["iso"][0].gate.center().x, core["iso"][1].gate.center().x, core["clki"])
    twist(block, core)
    block.hwire("Metal2", core["reset_l"][0].gate.center().x, core["reset_l"][1].gate.center().x, core["p_clki"])
    block.hwire("Metal2", core["latch_n"][0].drains[0].center().x, core["latch_p"][1].gate.center().x, core["p_o1"])
    block.hwire("Metal2", core["latch_p"][0].gate.center().x, core["latch_n"][1].drains[0].center().x, core["p_o2"])


def twist(block, core):
    # run each half of the o pair out to the crossing
    own, other = core["own"], core["other"]
    near, far = 0.30, 0.80
    for s in (1, -1):
        block.hwire("Metal2", core["out_n"][0].gate.center().x, -near, own, s)
        block.hwire("Metal2", core["latch_n"][0].gate.center().x, near if s == -1 else -far, other, s)

    # Cross o1 over o2 on Metal3 and o2 under o1 on Metal1; only this
    # crossing breaks the mirror.
    block.via(-near, own, "Metal2", "Metal3", H2_V3)
    block.vwire("Metal3", -near, own, other)
    block.via(-near, other, "Metal2", "Metal3", H2_V3)
    block.via(-far, other, "Metal1", "Metal2", V1_H2)
    block.vwire("Metal1", -far, other, own)
    block.hwire("Metal1", -far, near, own)
    block.via(near, own, "Metal1", "Metal2", "x")

    # tie the lower clki track to the upper one at both sides
    column = core["clki_column"]
    block.hwire("Metal2", -column, column, core["clki_low"])
    for s in (1, -1):
        block.via(column, core["clki_low"], "Metal2", "Metal3", H2_V3, s)
        block.via(column, core["clki"], "Metal2", "Metal3", H2_V3, s)
        block.vwire("Metal3", column, core["clki_low"], core["clki"], s)


def ring_side(ring, s):
    # take the x of a ring's centre line on side 1 (left) or side 2 (right)
    return ring.inner.left - common.RING_WIDTH / 2 if s == 1 else ring.inner.right + common.RING_WIDTH / 2


def block_mirror(box, s):
    return box if s == 1 else db.DBox(-box.right, box.bottom, -box.left, box.top)


def route_centre(block, plan, trim, core, ring, well_ring, top_edge):
    cs_x, pitch, columns = plan["cs_x"], plan["pitch"], plan["columns"]
    floor = core["gate_up"] + 0.55
    y_mid = core["mid"]

    # drop trim_sign from the sign inverter gates to the band
    band = core["band"]
    sign_n, sign_p = core["sign_n"], core["sign_p"]
    x_sign = sign_n.gate.center().x
    block.via(x_sign, band["trim_sign"], "Metal2", "Metal3", H2_V3)
    block.vwire("Metal3", x_sign, band["trim_sign"], sign_p.gate.center().y)
    gate_stack(block, sign_n, x_sign)
    gate_stack(block, sign_p, x_sign)
    core["drops"] = {"trim_sign": x_sign}

    # route sgb from the sign inverter down to the band
    x_drop = columns[3]
    x_drain = riser(block, sign_n.drains[0], sign_p.drains[0], floor, sign_p.gate.center().y - 0.55)
    block.hwire("Metal2", x_drain, x_drop, y_mid)
    block.via(x_drop, y_mid, "Metal2", "Metal3", H2_V3)
    block.vwire("Metal3", x_drop, band["sgb"], y_mid)
    block.via(x_drop, band["sgb"], "Metal2", "Metal3", H2_V3)
    core["drops"]["sgb"] = x_drop

    # run clk down one column through both gates of the first inverter
    clock_in_n, clock_in_p = core["clock_in_n"], core["clock_in_p"]
    x_clk = clock_in_n.gate.center().x
    gate_stack(block, clock_in_n, x_clk)
    gate_stack(block, clock_in_p, x_clk)
    block.vwire("Metal3", x_clk, clock_in_n.gate.center().y, top_edge - WIRE / 2)

    # Put the second inverter's gate column over its source end, so the clkb
    # via stays 0.21 um clear of its own drain riser.
    clock_out_n, clock_out_p = core["clock_out_n"], core["clock_out_p"]
    x_clkb = snap(clock_out_n.sources[0].center().x + 0.05)
    x_first = riser(block, clock_in_n.drains[0], clock_in_p.drains[0], floor, clock_in_p.gate.center().y - 0.55)
    block.hwire("Metal2", x_first, x_clkb, y_mid)
    block.via(x_clkb, y_mid, "Metal2", "Metal3", H2_V3)
    gate_stack(block, clock_out_n, x_clkb)
    gate_stack(block, clock_out_p, x_clkb)
    block.vwire("Metal3", x_clkb, band["clkb"], clock_out_p.gate.center().y)
    block.via(x_clkb, band["clkb"], "Metal2", "Metal3", H2_V3)
    core["drops"]["clkb"] = x_clkb

    # put clki onto a spine between both gate channels
    x_spine = core["clki_column"]
    x_second = riser(block, clock_out_n.drains[0], clock_out_p.drains[0], floor,
                     clock_out_p.gate.center().y - 0.55)
    block.hwire("Metal2", x_second, x_spine, y_mid)
    for y in (y_mid, core["clki"], core["p_clki"]):
        block.via(x_spine, y, "Metal2", "Metal3", H2_V3)
    block.vwire("Metal3", x_spine, core["clki"], core["p_clki"])

    # drop clki to the band beside the spine
    block.vwire("Metal3", x_spine, band["clki"], core["clki_low"])
    block.via(x_spine, band["clki"], "Metal2", "Metal3", H2_V3)
    core["drops"]["clki"] = x_spine

    # tie the centre sources to the rings
    for device in (sign_n, clock_in_n, clock_out_n):
        common.tie_to_ring(block.top, device.sources[0], ring, "top")
    for device in (sign_p, clock_in_p, clock_out_p):
        common.tie_to_ring(block.top, device.sources[0], well_ring, "bottom")


def assign_columns(spans, fixed, pool, taken):
    # Give every other net that spans channels a free column. Column ends on
    # neighbouring band tracks come too close corner to corner, so a column
    # keeps one track clear of another.
    columns = dict(fixed)
    for net, ys in spans.items():
        if net in columns or len(ys) < 2 or net in ("vss",):
            continue
        low, high = min(ys), max(ys)
        for x in pool:
            if all(abs(x - other) > TRACK - 0.01 or max(ys2) < low - 0.5 or min(ys2) > high + 0.5
                   for other, ys2 in taken):
                columns[net] = x
                taken.append((x, ys))
                break
        else:
            raise SystemExit(f"trim: no free column for {net}")
    return columns


def channel_spans(channels):
    spans = {}
    for channel in channels:
        for net, y in channel["tracks"].items():
            spans.setdefault(net, []).append(y)
    return spans


def route_trim(block, quads, trim, sides, core, ring, well_ring, half):
    band = {"tracks": core["band"], "ends": {name: [x] for name, x in core["drops"].items()}}
    channels = trim["channels"] + trim["well_channels"] + [band]
    island = trim["well_ring"]
    slots, floor = quads["slots"], sides["floor"]

    # Fix the columns that meet other routes; those of the floor nets pass the
    # quads outside them. g1 shares vb's slot and g2 takes its mirror, above the
    # gate channel, away from the s columns.
    fixed = {"s1": quads["s_column"], "s2": -quads["s_column"], "cs": slots[3], "vp": slots[4], "vc": -slots[4],
             "dac": slots[5], "vb": slots[6], "g1": slots[6], "g2": -slots[6],
             "vdd": -slots[7], "outp": slots[8], "outn": -slots[8]}
    spans = channel_spans(channels)
    spans["s1"] = spans["s2"] = [quads["s_low"], core["vss"]]
    spans["cs"] = [quads["buses"][-1].center().y, trim["channels"][0]["tracks"]["cs"]]
    y_tie = snap(well_ring.inner.bottom + 0.50)
    for net in ("outp", "outn"):
        spans[net].append(core["mid"])
    for net in FLOOR:
        if net in spans:
            spans[net].append(floor[net])
    spans["vdd"].append(y_tie)
    taken = [(x, spans[net]) for net, x in fixed.items()]
    taken += [(x, [core["band"][net], well_ring.inner.bottom]) for net, x in core["drops"].items()]
    limit = -quads["x"] - TRACK
    pool = sorted((snap(i * TRACK) for i in range(-int(limit / TRACK), int(limit / TRACK) + 1)), key=abs)
    columns = assign_columns(spans, fixed, pool, taken)
    for net, x in columns.items():
        if net not in ("s1", "s2"):
            block.vwire("Metal3", x, min(spans[net]), max(spans[net]))

    # tie vss tracks to the rail, vdd tracks to the island ring
    x_rail = quads["rail"]
    x_island = island.inner.left - common.RING_WIDTH / 2
    for channel in trim["channels"] + trim["well_channels"]:
        if "vss" in channel["tracks"]:
            block.via(x_rail, channel["tracks"]["vss"], "Metal1", "Metal2", "x")
        if channel in trim["well_channels"] and "vdd" in channel["tracks"]:
            block.via(x_island, channel["tracks"]["vdd"], "Metal1", "Metal2", "x")
    draw_tracks(block, trim["channels"], columns, {"vss": [x_rail]})
    draw_tracks(block, trim["well_channels"], columns, {"vdd": [x_island], "vss": [x_rail]})
    draw_tracks(block, [band], columns, {})

    # join the output columns and the vdd column to the core
    for net in ("outp", "outn"):
        block.via(columns[net], core["mid"], "Metal2", "Metal3", H2_V3)

    # The vdd column ends beside the well ring, above the outn wire, so a
    # Metal1 strap reaches over to the ring's side.
    x_vdd = columns["vdd"]
    block.via(x_vdd, y_tie, "Metal1", "Metal3", H1_V3)
    block.hwire("Metal1", well_ring.inner.right, x_vdd, y_tie, width=PAD)
    print(f"trim: {len(columns)} columns in the centre")
    return columns


def route_units(block, quads, sides, centre, ring, well_ring, half):
    floor = sides["floor"]
    y_tie = snap(well_ring.inner.bottom + 0.50)
    reach = {}
    ends = {net: [x] for net, x in centre.items() if net in floor}
    for net, (x,) in ends.items():
        block.via(x, floor[net], "Metal2", "Metal3", H2_V3)

    # take the reference pins' columns down to their floor tracks
    for net, name in (("vrp", "rp"), ("vrn", "rn")):
        x = quads["exits"][name]
        ends.setdefault(net, []).append(x)
        block.via(x, floor[net], "Metal2", "Metal3", H2_V3)
    for side in sides["sides"]:
        s = side["s"]
        channels = side["channels"] + side["well_channels"]
        island = side["well_ring"]

        # Tie a ring whose rows carry no vdd to the vdd column at its top. The
        # via sits 0.05 um off the ring's centre line to keep its Metal2 pad
        # clear of the last track.
        bare = not any("vdd" in channel["tracks"] for channel in side["well_channels"])
        y_ring = snap(island.inner.top + common.RING_WIDTH / 2 + 0.05)

        # take columns inside the side, the floor nets down to the floor
        spans = channel_spans(channels)
        for net in floor:
            if net in spans:
                spans[net].append(floor[net])
        spans.setdefault("vdd", []).append(y_tie)
        if bare:
            spans["vdd"].append(y_ring)
        pool = [snap(side["right"] - 0.20 - TRACK * i) for i in range(int((side["right"] - side["left"]) / TRACK))]
        columns = assign_columns(spans, {}, pool, [])
        for net, x in columns.items():
            block.vwire("Metal3", x, min(spans[net]), max(spans[net]))
            if net in floor:
                ends.setdefault(net, []).append(x)
                block.via(x, floor[net], "Metal2", "Metal3", H2_V3)

        # tie vss tracks to the ring, vdd tracks to the island ring, codes to the edge
        x_ring = ring_side(ring, s)
        edge = s * (-half + WIRE / 2)
        for channel in side["channels"]:
            if "vss" in channel["tracks"]:
                block.via(x_ring, channel["tracks"]["vss"], "Metal1", "Metal2", "x")
        reach = {f"trim{k}": [edge] for k in range(block.bits)}
        draw_tracks(block, side["channels"], columns, dict(reach, vss=[x_ring]))
        x_island = ring_side(island, s)
        for channel in side["well_channels"]:
            if "vdd" in channel["tracks"]:
                block.via(x_island, channel["tracks"]["vdd"], "Metal1", "Metal2", "x")
            if "vss" in channel["tracks"]:
                block.via(x_ring, channel["tracks"]["vss"], "Metal1", "Metal2", "x")
        draw_tracks(block, side["well_channels"], columns, {"vdd": [x_island], "vss": [x_ring]})

        # strap the island's vdd column to the core well ring
        x_vdd = columns["vdd"]
        if bare:
            block.via(x_vdd, y_ring, "Metal1", "Metal3", H1_V3)
            block.hwire("Metal1", x_vdd, min(max(x_vdd, island.inner.left), island.inner.right), y_ring)
        block.via(x_vdd, y_tie, "Metal1", "Metal3", H1_V3)
        block.hwire("Metal1", x_vdd, well_ring.inner.left if s == 1 else well_ring.inner.right, y_tie)
        print(f"side {s}: {len(columns)} columns")

    # run the floor tracks across the block
    for net, y in floor.items():
        block.hwire("Metal2", min(ends[net]), max(ends[net]), y)


def build(sizes, bits, copies):
    block = Block(sizes, bits, copies)
    quads = build_quads(block)
    plan = plan_core(block)
    trim = build_trim(block, quads, plan)
    sides = build_sides(block, quads)
    core = build_core(block, trim, plan)
    core["clki_column"] = snap(plan["columns"][6] + plan["pitch"] / 2)
    core["quad_top"] = quads["buses"][-1].center().y

    # close the p+ guard ring around every NMOS device
    nmos = [device for row in quads["rows"] for device in row.order]
    nmos += trim["nmos"]
    nmos += core["nmos"]
    bars = [core["l1_bar"], block_mirror(core["l1_bar"], -1)]
    outer = [trim["well_ring"].outer]
    for side in sides["sides"]:
        island = side["well_ring"].outer
        outer += [island, db.DBox(-island.right, island.bottom, -island.left, island.top)]
    for side in sides["sides"]:
        nmos += side["nmos"]
    floor = db.DBox(quads["x"], min(sides["floor"].values()) - WIRE / 2, -quads["x"], sides["bottom"])
    ring = common.guard_ring(block.top, common.bounding_box(nmos + quads["buses"] + outer + bars + [floor]))
    print(f"nmos: {len(nmos)} devices, guard ring {ring.outer.width():.2f} x {ring.outer.height():.2f} um")
    well_ring = build_pmos(block, plan, core, ring)
    well = well_ring.outer
    print(f"pmos: {len(core['pmos'])} devices, n-well {well.width():.2f} x {well.height():.2f} um")

    # take the block outline, symmetric about the axis
    outline = ring.outer + well_ring.outer
    half = max(-outline.left, outline.right)
    bottom, top_edge = outline.bottom, outline.top
    core["edge"] = -half
    core["mid"] = snap((ring.metal.bbox().top + well_ring.inner.bottom - common.RING_WIDTH) / 2)

    # run a vss rail down each side of the centre
    rails = []
    for x in (quads["rail"], -quads["rail"]):
        box = block.rect("Metal1", x - 0.15, ring.inner.bottom - 0.15, x + 0.15, ring.inner.top + 0.15)
        rails.append(common.Ring(outer=box, inner=box, metal=db.DPolygon(box)))

    # Tap the substrate on each rail halfway up the trim's gate channel, as the
    # centre lies over 20 um from the guard ring (LU.b). A small closed tap
    # ring stands in for a plain tap, since the guard-ring check takes every
    # p+ tap for a ring.
    ys = trim["channels"][1]["tracks"].values()
    y_tap = snap((min(ys) + max(ys)) / 2)
    for x in (quads["rail"], -quads["rail"]):
        tap = common.guard_ring(block.top, db.DBox(x - 0.21, y_tap - 0.21, x + 0.21, y_tap + 0.21), gap=0.0)

        # Fill its hole in implant and metal, which the rules refuse as too small.
        common.rect(block.top, "pSD", tap.outer)
        common.rect(block.top, "Metal1", tap.metal.bbox())

    # run the vss bus across the centre under the lower core row
    block.rect("Metal1", quads["rail"], core["vss"], -quads["rail"], core["vss"] + VSS_BUS)

    # tie the row dummies to the rails
    pairs = [row.dummies for row in quads["rows"]] + [core["n_dummies"]]
    for left, right in pairs:
        common.tie_dummy(block.top, left, rails[0], "left")
        common.tie_dummy(block.top, right, rails[1], "right")

    route_sides(block, quads, trim, core, ring, well_ring, -half)
    route_centre(block, plan, trim, core, ring, well_ring, top_edge)
    columns = route_trim(block, quads, trim, sides, core, ring, well_ring, half)
    route_units(block, quads, sides, columns, ring, well_ring, half)

    # take the inputs down to the bottom edge
    pins = {}
    for name, net in (("ip", "vip"), ("in", "vin"), ("rn", "vrn"), ("rp", "vrp")):
        x = quads["exits"][name]
        block.vwire("Metal3", x, bottom + WIRE / 2, quads["channels"][name])
        pins[net] = ("Metal3", db.DBox(x - WIRE / 2, bottom, x + WIRE / 2, bottom + PIN))

    # label every port at the outer edge
    for side in sides["sides"]:
        for channel in side["channels"]:
            for k in range(bits):
                if f"trim{k}" in channel["tracks"]:
                    y = channel["tracks"][f"trim{k}"]
                    x = -side["s"] * half
                    pins[f"trim{k}"] = ("Metal2", db.DBox(x, y - WIRE / 2, x + side["s"] * PIN, y + WIRE / 2))
    y = core["band"]["trim_sign"]
    x = core["drops"]["trim_sign"]
    pins["trim_sign"] = ("Metal2", db.DBox(x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2))
    pins["outp"] = ("Metal2", db.DBox(-half, core["mid"] - WIRE / 2, -half + PIN, core["mid"] + WIRE / 2))
    pins["outn"] = ("Metal2", db.DBox(half - PIN, core["mid"] - WIRE / 2, half, core["mid"] + WIRE / 2))
    x_clk = core["clock_in_n"].gate.center().x
    pins["clk"] = ("Metal3", db.DBox(x_clk - WIRE / 2, top_edge - PIN, x_clk + WIRE / 2, top_edge))
    pins["vdd"] = ("Metal1", db.DBox(-0.5, well_ring.inner.top, 0.5, well_ring.inner.top + common.RING_WIDTH))
    pins["vss"] = ("Metal1", db.DBox(-0.5, ring.inner.bottom - common.RING_WIDTH, 0.5, ring.inner.bottom))
    for net, (layer, box) in pins.items():
        common.label(block.top, layer, box, net)
    print(f"block: {2 * half:.2f} x {top_edge - bottom:.2f} um, {len(pins)} pins")
    return block


def render(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    lyp = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if lyp.exists():
        view.load_layer_props(str(lyp))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 1400, 2000)


def main():
    start = time.time()
    sizing = Path(sys.argv[1]) if len(sys.argv) > 1 else SIZING
    gds = Path(sys.argv[2]) if len(sys.argv) > 2 else GDS
    sizes, bits, copies = load_design(sizing)
    print(f"sizing: {sizing}, {bits} trim bits, {copies} pass units")
    block = build(sizes, bits, copies)
    gds.parent.mkdir(parents=True, exist_ok=True)
    block.layout.write(str(gds))
    print(f"wrote {gds} in {time.time() - start:.1f} s")
    render(gds, gds.with_suffix(".png"))
    print(f"wrote {gds.with_suffix('.png')}")


if __name__ == "__main__":
    main()
