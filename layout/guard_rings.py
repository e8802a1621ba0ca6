"""Guard-ring check"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

# layer numbers of the kit (number, datatype)
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0)}

# A ring is one contact wide. Its 0.16 um contacts sit on the line half a ring
# width outside its inner edge, at a pitch of at most 0.38 um.
RING_WIDTH = 0.30
CONTACT = 0.16
CONTACT_PITCH = 0.38
CONTACT_GAP = round(CONTACT_PITCH - CONTACT, 3)

# half width of the band that stands in for the centre line
BAND = 0.005

# gates listed by place in a fault
SHOWN = 4

KINDS = [
    ("p+ ring", "NMOS"),
    ("n-well ring", "PMOS"),
]


class CheckError(Exception):
    pass


def read_top(path, top_name=None):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"GDS {path} not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read GDS {path}: {str(error).splitlines()[0]}") from None

    # take the named cell, or the one top cell
    if top_name is not None:
        cell = layout.cell(top_name)
        if cell is None:
            raise CheckError(f"GDS {path} has no cell {top_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise CheckError(f"GDS {path} has {len(tops)} top cells ({names}); name one with --top")
    return layout, tops[0]


def region(layout, cell, name):
    number, datatype = LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def um(value, dbu):
    return value * dbu


def where(box, dbu):
    return f"({um(box.left, dbu):.3f}, {um(box.bottom, dbu):.3f}; {um(box.right, dbu):.3f}, {um(box.top, dbu):.3f})"


def classify(layout, cell):
    names = {name: region(layout, cell, name) for name in LAYERS}
    active, poly, implant, well = names["Activ"], names["GatPoly"], names["pSD"], names["NWell"]

    # split taps and gates by implant and well
    gates = active & poly
    taps = {
        "p+ ring": ((active & implant) - well - poly).merged(),
        "n-well ring": ((active & well) - implant - poly).merged(),
    }
    devices = {"NMOS": gates - well, "PMOS": gates & well}
    return taps, devices, names["Cont"]


def contact_gaps(ring, hole, contacts, dbu):
    # cut the line half a ring width outside the inner edge into the pieces no contact covers
    half = round(RING_WIDTH / 2 / dbu)
    band = round(BAND / dbu)
    hole = db.Region(hole)
    line = (hole.sized(half + band) - hole.sized(half - band)) & ring
    gaps = []
    for piece in (line - contacts).each():
        gaps.append((piece.area() / (2 * band) * dbu, piece.bbox()))
    return gaps


def opening(polygon, dbu):
    # close gaps of up to a micrometre and report what that fills
    step = round(0.5 / dbu)
    shape = db.Region(polygon)
    filled = shape.sized(step).sized(-step) - shape
    if filled.is_empty():
        return ""
    return f", open at {where(filled.bbox(), dbu)} um"


def check_rings(kind, taps, contacts, dbu):
    faults = []
    holes = db.Region()
    count = 0
    for polygon in taps.each():
        box = where(polygon.bbox(), dbu)
        if polygon.holes() == 0:
            faults.append(f"open {kind}: diffusion {box} um does not close{opening(polygon, dbu)}")
            print(f"{kind}: open diffusion at {box} um")
            continue
        count += 1
        ring = db.Region(polygon)
        outer = polygon.bbox()

        # measure the narrowest part of the diffusion
        narrow = ring.width_check(round(RING_WIDTH / dbu))
        width = "at least" if narrow.is_empty() else "below"
        line = f"{kind} {count}: closed, outer {um(outer.width(), dbu):.3f} x {um(outer.height(), dbu):.3f} um " \
               f"at {box}, width {width} {RING_WIDTH:.3f} um"
        if not narrow.is_empty():
            faults.append(f"{kind} {count}: narrower than {RING_WIDTH:.3f} um at {where(narrow.bbox(), dbu)} um")

        # measure the contact gaps along each inner edge
        inside = contacts & ring
        largest = (0.0, None)
        for hole_index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(hole_index)))
            holes.insert(hole)
            for gap in contact_gaps(ring, hole, contacts, dbu):
                if gap[0] > largest[0]:
                    largest = gap
                if gap[0] > CONTACT_GAP + 1e-9:
                    faults.append(f"{kind} {count}: contact gap of {gap[0]:.3f} um at {where(gap[1], dbu)} um, "
                                  f"above {CONTACT_GAP:.3f} um")
        at = f" at {where(largest[1], dbu)} um" if largest[1] is not None else ""
        print(f"{line}, {inside.count()} contacts, largest gap {largest[0]:.3f} um{at}")
    return faults, holes.merged(), count


def check(path, top_name=None):
    layout, cell = read_top(path, top_name)
    dbu = layout.dbu
    print(f"guard rings: {path}, top cell {cell.name}")
    print(f"limits: ring width at least {RING_WIDTH:.3f} um, contact gap at most {CONTACT_GAP:.3f} um "
          f"({CONTACT:.2f} um contacts at a pitch of at most {CONTACT_PITCH:.2f} um)")
    taps, devices, contacts = classify(layout, cell)
    print(f"gates: {devices['NMOS'].count()} NMOS, {devices['PMOS'].count()} PMOS")

    faults = []
    for kind, device in KINDS:
        found, holes, count = check_rings(kind, taps[kind], contacts, dbu)
        faults += found

        # every gate of the device type must lie inside a closed ring
        gates = devices[device]
        outside = gates.not_inside(holes)
        total = gates.count()
        print(f"{device} gates: {total - outside.count()} of {total} inside {count} closed {kind}(s)")
        if not outside.is_empty():
            places = [where(gate.bbox(), dbu) for gate in outside.each()]
            more = f" and {len(places) - SHOWN} more" if len(places) > SHOWN else ""
            faults.append(f"{len(places)} {device} gate(s) not inside a closed {kind}, at "
                          f"{', '.join(places[:SHOWN])} um{more}")
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser(description="Guard-ring check")
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to check (default: the one top cell)")
    args = parser.parse_args(argv)
    try:
        faults = check(args.gds, args.top)
    except CheckError as error:
        print(f"FAIL {error}")
        print("guard rings: FAIL")
        return 2
    for fault in faults:
        print(f"FAIL {fault}")
    print("guard rings: " + (f"FAIL, {len(faults)} fault(s)" if faults else "pass"))
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
