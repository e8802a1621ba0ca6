"""SG13G2 layout helpers"""

import math
import os
import shutil
import sys
import tempfile
from dataclasses import dataclass, field

import klayout.db as db

GRID = 0.005
DBU = 0.001

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
}

# Magic reads texts on X/2 as ports and the KLayout LVS deck attaches texts on X/25 to nets.
PIN_DATATYPE = 2
TEXT_DATATYPE = 25

CONT = 0.16
# Ring contacts sit near CONT_PITCH, at pitches from the 0.18 um spacing
# rule of 0.16 um contacts (0.34 um) up to the pitch that the guard-ring
# check holds (0.38 um).
CONT_PITCH = 0.36
CONT_MIN_PITCH = 0.34
CONT_MAX_PITCH = 0.38
CONT_POLY_ENCLOSURE = 0.07
CONT_METAL_ENDCAP = 0.05
ACTIV_SPACE = 0.21
METAL1_SPACE = 0.18
PSD_ENCLOSURE = 0.05
NWELL_TIE_ENCLOSURE = 0.24
RING_WIDTH = 0.30

VIA = 0.19
METALS = ["Metal1", "Metal2", "Metal3"]
# side enclosure and endcap of a via by the metal below / above it
VIA_ENCLOSURE = {
    ("Via1", "Metal1"): (0.01, 0.05),
    ("Via1", "Metal2"): (0.005, 0.05),
    ("Via2", "Metal2"): (0.005, 0.05),
    ("Via2", "Metal3"): (0.005, 0.05),
}
# square pads that also meet the minimum metal area (0.09 / 0.144 um2)
AREA_PAD = {"Metal1": 0.31, "Metal2": 0.39, "Metal3": 0.39}


@dataclass
class Device:
    instance: db.Instance
    kind: str
    w: float
    l: float
    ng: int
    box: db.DBox
    active: db.DBox
    gate: db.DBox
    channels: list = field(default_factory=list)
    sources: list = field(default_factory=list)
    drains: list = field(default_factory=list)


@dataclass
class Ring:
    outer: db.DBox
    inner: db.DBox
    metal: db.DPolygon


@dataclass
class Row:
    units: dict
    dummies: list
    order: list
    box: db.DBox


def snap(value):
    return round(value / GRID) * GRID


def snap_box(box):
    return db.DBox(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))


def load_pdk():
    library = db.Library.library_by_name("SG13_dev")
    if library is not None:
        return library

    # put the kit's python packages on the path
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    python = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "klayout", "python")
    for path in (python, os.path.join(python, "pycell4klayout-api", "source", "python")):
        if path not in sys.path:
            sys.path.insert(0, path)

    # The kit writes preprocessed modules to fixed names in the temp dir, so
    # concurrent builds would overwrite each other; give each import its own dir.
    private = tempfile.mkdtemp(prefix="sg13g2_pycell_")
    saved = tempfile.tempdir
    tempfile.tempdir = private
    try:
        import sg13g2_pycell_lib  # noqa: F401
    finally:
        tempfile.tempdir = saved
        shutil.rmtree(private, ignore_errors=True)

    # register the technology so the layout can name it
    if not db.Technology.has_technology("sg13g2"):
        technology = db.Technology()
        technology.load(os.path.join(pdk, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyt"))
        db.Technology.register_technology(technology)
    return db.Library.library_by_name("SG13_dev")


def new_layout(top_name):
    load_pdk()
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    return layout, layout.create_cell(top_name)


def layer(layout, name, datatype=None):
    number, drawing = LAYERS[name]
    return layout.layer(number, drawing if datatype is None else datatype)


def rect(cell, name, box):
    box = snap_box(box)
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def shapes_region(cell, name):
    return db.Region(cell.begin_shapes_rec(layer(cell.layout(), name))).merged()


def to_um(box):
    return db.DBox(box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU)


def um_string(value):
    return f"{round(value, 3):g}u"


def device_name(kind, w, l, ng):
    def token(value):
        return f"{round(value, 3):g}".replace(".", "p")

    return f"{kind}_w{token(w)}_l{token(l)}_ng{ng}"


def device_geometry(cell):
    active = shapes_region(cell, "Activ")
    poly = shapes_region(cell, "GatPoly")
    channels = sorted((to_um(polygon.bbox()) for polygon in (active & poly).each()), key=lambda box: box.left)
    metal = [to_um(polygon.bbox()) for polygon in shapes_region(cell, "Metal1").each()]
    strips = sorted((box for box in metal if not active.interacting(db.Region(box.to_itype(DBU))).is_empty()),
                    key=lambda box: box.left)
    return to_um(active.bbox()), channels, strips, metal


def device_cell(layout, kind, w, l, ng=1):
    name = device_name(kind, w, l, ng)
    cell = layout.cell(name)
    if cell is not None:
        return cell

    # refuse widths the kit's PCells draw without contacts
    finger = round(w * 1000 / ng, 6)
    if abs(finger - round(finger / 10) * 10) > 1e-6:
        raise ValueError(f"{name}: finger width {finger} nm is not on the 10 nm grid")

    # Flatten the kit PCell into a plainly named cell, so the GDS carries no
    # library proxy and Magic's netlist gets readable subcircuit names.
    load_pdk()
    cell = layout.create_cell(name)
    pcell = layout.create_cell(kind, "SG13_dev", {"w": um_string(w), "l": um_string(l), "ng": str(ng)})
    if pcell is None:
        raise RuntimeError(f"SG13_dev has no PCell {kind}")
    cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans()))
    cell.flatten(True)

    active, channels, strips, _ = device_geometry(cell)
    contacts = shapes_region(cell, "Cont")
    if len(channels) != ng or len(strips) != ng + 1:
        raise RuntimeError(f"{name}: PCell drew {len(channels)} gates and {len(strips)} contact strips")
    for strip in strips:
        if contacts.interacting(db.Region(strip.to_itype(DBU))).is_empty():
            raise RuntimeError(f"{name}: PCell drew a contact strip without contacts")

    # add the gate contact above the channel
    bar_bottom = snap(max(max(strip.top for strip in strips), active.top) + METAL1_SPACE)
    cont_bottom = bar_bottom + CONT_METAL_ENDCAP
    cont_top = cont_bottom + CONT
    bar_top = cont_top + CONT_METAL_ENDCAP
    half_head = CONT / 2 + CONT_POLY_ENCLOSURE
    first = snap(channels[0].center().x)
    last = snap(channels[-1].center().x)
    rect(cell, "GatPoly", db.DBox(first - half_head, cont_bottom - CONT_POLY_ENCLOSURE,
                                  last + half_head, cont_top + CONT_POLY_ENCLOSURE))
    for channel in channels:
        center = snap(channel.center().x)
        rect(cell, "GatPoly", db.DBox(channel.left, active.top, channel.right, cont_bottom))
        rect(cell, "Cont", db.DBox(center - CONT / 2, cont_bottom, center + CONT / 2, cont_top))
    rect(cell, "Metal1", db.DBox(strips[0].left, bar_bottom, strips[-1].right, bar_top))
    return cell


def place_device(cell, kind, w, l, x, y, ng=1, mirror=False, flip=False):
    layout = cell.layout()
    device = device_cell(layout, kind, w, l, ng)
    active, _, _, _ = device_geometry(device)

    # put the lower left of the active area at (x, y)
    x, y = snap(x), snap(y)
    orientation = {(False, False): db.DTrans.R0, (True, False): db.DTrans.M0,
                   (False, True): db.DTrans.M90, (True, True): db.DTrans.R180}[(mirror, flip)]
    dx = x + active.right if flip else x - active.left
    dy = y + active.top if mirror else y - active.bottom
    instance = cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(orientation, dx, dy)))
    return device_terminals(instance, kind, w, l, ng)


def device_terminals(instance, kind, w, l, ng):
    device = instance.cell
    trans = instance.dcplx_trans
    active, channels, strips, metal = device_geometry(device)
    gate = next(box for box in metal if box.bottom >= active.top)
    return Device(
        instance=instance, kind=kind, w=w, l=l, ng=ng,
        box=trans * device.dbbox(),
        active=trans * active,
        gate=trans * gate,
        channels=[trans * box for box in channels],
        sources=[trans * box for box in strips[0::2]],
        drains=[trans * box for box in strips[1::2]],
    )


def bounding_box(items):
    box = db.DBox()
    for item in items:
        box += item.box if isinstance(item, Device) else item
    return box


def ring_contacts(cell, middle):
    # place contacts on the centre line, one on every corner
    def positions(start, stop):
        steps = round((stop - start) / GRID)
        count = contact_intervals(steps)
        if count is None:
            raise ValueError(f"ring side of {stop - start:.3f} um cannot take contacts at "
                             f"{CONT_MIN_PITCH} to {CONT_MAX_PITCH} um")
        return [snap(start + math.floor(i * steps / count + 0.5) * GRID) for i in range(count + 1)]

    half = CONT / 2
    for x in positions(middle.left, middle.right):
        for y in (middle.bottom, middle.top):
            rect(cell, "Cont", db.DBox(x - half, y - half, x + half, y + half))
    for y in positions(middle.bottom, middle.top)[1:-1]:
        for x in (middle.left, middle.right):
            rect(cell, "Cont", db.DBox(x - half, y - half, x + half, y + half))


def contact_intervals(steps):
    # Return the count of intervals nearest CONT_PITCH that split a side of
    # this many grid steps into pitches from CONT_MIN_PITCH to CONT_MAX_PITCH,
    # or None.
    low, high = round(CONT_MIN_PITCH / GRID), round(CONT_MAX_PITCH / GRID)
    fewest, most = max(1, -(-steps // high)), steps // low
    if fewest > most:
        return None
    return min(max(round(steps * GRID / CONT_PITCH), fewest), most)


def ring_length(length, step=GRID):
    # lengthen a ring side, in steps, until contact_intervals can split it
    steps = round(length / GRID)
    while contact_intervals(steps) is None:
        steps += round(step / GRID)
    return steps * GRID


def ring_polygon(outer, inner):
    polygon = db.DPolygon(snap_box(outer))
    polygon.insert_hole(snap_box(inner))
    return polygon


def tap_ring(cell, box, gap, width, grow):
    layout = cell.layout()
    inner = snap_box(box.enlarged(gap, gap))

    # Grow the ring, sideways alike and vertically on the side that grow
    # names, until the contacts can keep their pitch along every side. Sides
    # of 3.06 um or more always split, so only short sides grow.
    grow_x = snap(ring_length(inner.width() + width, 2 * GRID) - inner.width() - width)
    grow_y = snap(ring_length(inner.height() + width) - inner.height() - width)
    left = snap(grow_x / 2)
    down, up = (grow_y, 0.0) if grow == "down" else (0.0, grow_y)
    inner = db.DBox(inner.left - left, inner.bottom - down, inner.right + grow_x - left, inner.top + up)
    outer = inner.enlarged(width, width)
    metal = ring_polygon(outer, inner)
    cell.shapes(layer(layout, "Activ")).insert(metal)
    cell.shapes(layer(layout, "Metal1")).insert(metal)
    ring_contacts(cell, inner.enlarged(width / 2, width / 2))
    return inner, outer, metal


def guard_ring(cell, box, gap=0.25, width=RING_WIDTH, grow="down"):
    inner, outer, metal = tap_ring(cell, box, gap, width, grow)

    # dope the tap ring p+
    implant = ring_polygon(outer.enlarged(PSD_ENCLOSURE, PSD_ENCLOSURE),
                           inner.enlarged(-PSD_ENCLOSURE, -PSD_ENCLOSURE))
    cell.shapes(layer(cell.layout(), "pSD")).insert(implant)
    return Ring(outer=implant.bbox(), inner=inner, metal=metal)


def nwell_ring(cell, box, gap=0.20, width=RING_WIDTH, grow="up"):
    inner, outer, metal = tap_ring(cell, box, gap, width, grow)

    # cover devices and ring with one well
    well = rect(cell, "NWell", outer.enlarged(NWELL_TIE_ENCLOSURE, NWELL_TIE_ENCLOSURE))
    return Ring(outer=well, inner=inner, metal=metal)


def matched_row(cell, kind, labels, w, l, pitch, x, y, ng=1, mirror=False):
    # take one width for the row or one per label, and the widest for the dummies
    widths = dict(w) if isinstance(w, dict) else {label: w for label in labels}
    widths["dummy"] = max(widths[label] for label in labels)
    actives = {}
    for label in ["dummy"] + list(labels):
        device = device_cell(cell.layout(), kind, widths[label], l, ng)
        active, _, _, _ = device_geometry(device)
        if pitch < active.width() + ACTIV_SPACE - 1e-9:
            raise ValueError(f"pitch {pitch} is below {active.width() + ACTIV_SPACE:.3f} for {device.name}")
        actives[label] = active

    # Place dummy, units, dummy at a fixed pitch. y is the lower edge of the
    # widest active; a narrower unit keeps its gate edge on the row's line.
    units = {}
    order = []
    for i, label in enumerate(["dummy"] + list(labels) + ["dummy"]):
        rise = 0.0 if mirror else actives["dummy"].height() - actives[label].height()
        placed = place_device(cell, kind, widths[label], l, x + i * snap(pitch), y + rise, ng, mirror)
        order.append(placed)
        if label != "dummy":
            units.setdefault(label, []).append(placed)
    box = bounding_box(order)

    # PCell pSD regions of neighbours can leave gaps narrower than pSD.b; fill them
    if kind == "pmos":
        dummy = device_cell(cell.layout(), kind, widths["dummy"], l, ng)
        implant = shapes_region(dummy, "pSD").bbox()
        first = order[0].instance.dcplx_trans * to_um(implant)
        last = order[-1].instance.dcplx_trans * to_um(implant)
        rect(cell, "pSD", first + last)
    return Row(units=units, dummies=[order[0], order[-1]], order=order, box=box)


def common_centroid_quad(cell, kind, w, l, pitch, x, y, ng=1, row_gap=0.40, names=("A", "B"), pattern=None):
    # take one width or one per name, and the row outline from the wider device
    a, b = names
    widths = dict(w) if isinstance(w, dict) else {a: w, b: w}
    device = device_cell(cell.layout(), kind, max(widths[a], widths[b]), l, ng)
    active, _, _, metal = device_geometry(device)
    gate = next(box for box in metal if box.bottom >= active.top)

    # cross the rows: the upper row swaps the lower row's A and B
    lower = list(pattern) if pattern is not None else [a, b, b, a]
    swapped = [b if label == a else a for label in lower]

    # mirror the upper row so both gate bars face the middle channel
    rise = gate.top - active.bottom
    upper = snap(y + rise + row_gap + gate.top - active.top)
    lower_row = matched_row(cell, kind, lower, widths, l, pitch, x, y, ng)
    upper_row = matched_row(cell, kind, swapped, widths, l, pitch, x, upper, ng, mirror=True)
    return [lower_row, upper_row]


def tie_to_ring(cell, box, ring, side):
    # stretch a Metal1 strap from the box across the ring's metal
    outer = ring.metal.bbox()
    if side == "left":
        strap = db.DBox(outer.left, box.bottom, box.right, box.top)
    elif side == "right":
        strap = db.DBox(box.left, box.bottom, outer.right, box.top)
    elif side == "bottom":
        strap = db.DBox(box.left, outer.bottom, box.right, box.top)
    elif side == "top":
        strap = db.DBox(box.left, box.bottom, box.right, outer.top)
    else:
        raise ValueError(f"unknown side {side}")
    return rect(cell, "Metal1", strap)


def tie_dummy(cell, device, ring, side):
    # short gate, source and drain with one plate between strips and gate bar
    strips = device.sources + device.drains
    left = min(box.left for box in strips + [device.gate])
    right = max(box.right for box in strips + [device.gate])
    if device.gate.bottom >= device.active.top:
        plate = db.DBox(left, device.active.top - 0.1, right, device.gate.top)
    else:
        plate = db.DBox(left, device.gate.bottom, right, device.active.bottom + 0.1)
    rect(cell, "Metal1", plate)
    return tie_to_ring(cell, plate, ring, side)


def wire(cell, name, start, end, width):
    half = snap(width / 2)
    start = db.DPoint(snap(start.x), snap(start.y))
    end = db.DPoint(snap(end.x), snap(end.y))

    # run horizontally first, then vertically
    corner = db.DPoint(end.x, start.y)
    boxes = []
    for head, tail in ((start, corner), (corner, end)):
        if head != tail or not boxes:
            box = db.DBox(min(head.x, tail.x) - half, min(head.y, tail.y) - half,
                          max(head.x, tail.x) + half, max(head.y, tail.y) + half)
            boxes.append(rect(cell, name, box))
    return boxes


def via_stack(cell, x, y, bottom="Metal1", top="Metal2", axis=None):
    x, y = snap(x), snap(y)
    low, high = METALS.index(bottom), METALS.index(top)
    if high <= low:
        raise ValueError(f"via stack from {bottom} to {top}")

    # cut one via per level
    half = VIA / 2
    vias = [f"Via{i + 1}" for i in range(low, high)]
    for via in vias:
        rect(cell, via, db.DBox(x - half, y - half, x + half, y + half))

    # Outer pads may rely on a wire along axis for their endcap and area;
    # inner pads stand alone, so they get the full area pad. A dict gives
    # each outer metal its own axis, for a wire that turns at the via.
    pads = {}
    for metal in METALS[low:high + 1]:
        along_axis = axis.get(metal) if isinstance(axis, dict) else axis
        if along_axis is None or metal not in (bottom, top):
            size = AREA_PAD[metal]
            pads[metal] = db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2)
            continue
        side, endcap = 0.0, 0.0
        for via in vias:
            if (via, metal) in VIA_ENCLOSURE:
                side = max(side, VIA_ENCLOSURE[(via, metal)][0])
                endcap = max(endcap, VIA_ENCLOSURE[(via, metal)][1])
        along, across = half + endcap, half + side
        if along_axis == "x":
            pads[metal] = db.DBox(x - along, y - across, x + along, y + across)
        else:
            pads[metal] = db.DBox(x - across, y - along, x + across, y + along)
    return {metal: rect(cell, metal, box) for metal, box in pads.items()}


def label(cell, name, box, text):
    if name not in METALS:
        raise ValueError(f"labels go on Metal1..Metal3, not {name}")
    layout = cell.layout()
    number, _ = LAYERS[name]
    box = snap_box(box)

    # write pin shape and text for Magic, text for KLayout LVS
    pin = layout.layer(number, PIN_DATATYPE)
    cell.shapes(pin).insert(box)
    anchor = db.DTrans(snap(box.center().x), snap(box.center().y))
    cell.shapes(pin).insert(db.DText(text, anchor))
    cell.shapes(layout.layer(number, TEXT_DATATYPE)).insert(db.DText(text, anchor))
    return box
