"""Guard-ring check cases"""

import sys
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0), "NWell": (31, 0)}
PITCH = 0.36
CONTACT = 0.16
WIDTH = 0.30

# centre lines of the two rings, each side a whole number of pitches
P_LINE = db.DBox(0.0, 0.0, 7.20, 5.40)
N_LINE = db.DBox(0.0, 7.20, 7.20, 10.80)


def box(cell, name, left, bottom, right, top):
    cell.shapes(cell.layout().layer(*LAYERS[name])).insert(db.DBox(left, bottom, right, top))


def annulus(line, width):
    # keep the inner edge half the drawn width inside the line
    outer = width - WIDTH / 2
    polygon = db.DPolygon(line.enlarged(outer, outer))
    polygon.insert_hole(line.enlarged(-WIDTH / 2, -WIDTH / 2))
    return polygon


def contact_centres(line):
    # walk the corners and both sides of the centre line at the pitch
    xs = [round(line.left + i * PITCH, 3) for i in range(round(line.width() / PITCH) + 1)]
    ys = [round(line.bottom + i * PITCH, 3) for i in range(round(line.height() / PITCH) + 1)]
    centres = [(x, y) for x in xs for y in (line.bottom, line.top)]
    centres += [(x, y) for y in ys[1:-1] for x in (line.left, line.right)]
    return centres


def ring(cell, line, implant, width=WIDTH, drop=(), shift=None):
    layout = cell.layout()
    polygon = annulus(line, width)
    for name in ("Activ", "Metal1"):
        cell.shapes(layout.layer(*LAYERS[name])).insert(polygon)
    if implant == "pSD":
        doping = db.DPolygon(line.enlarged(width - WIDTH / 2 + 0.05, width - WIDTH / 2 + 0.05))
        doping.insert_hole(line.enlarged(-WIDTH / 2 - 0.05, -WIDTH / 2 - 0.05))
        cell.shapes(layout.layer(*LAYERS["pSD"])).insert(doping)
    else:
        cell.shapes(layout.layer(*LAYERS["NWell"])).insert(line.enlarged(width / 2 + 0.24, width / 2 + 0.24))

    # leave out the dropped contacts and move the shifted one
    half = CONTACT / 2
    for x, y in contact_centres(line):
        if (x, y) in drop:
            continue
        if shift and (x, y) == shift[0]:
            x, y = x + shift[1][0], y + shift[1][1]
        box(cell, "Cont", x - half, y - half, x + half, y + half)


def nmos(cell, x, y):
    box(cell, "Activ", x, y, x + 1.0, y + 0.6)
    box(cell, "GatPoly", x + 0.4, y - 0.2, x + 0.6, y + 0.8)


def pmos(cell, x, y):
    nmos(cell, x, y)
    box(cell, "pSD", x - 0.1, y - 0.1, x + 1.1, y + 0.7)


def block(name="block", p_ring=True, **change):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    if p_ring:
        ring(cell, P_LINE, "pSD", change.get("p_width", WIDTH), shift=change.get("p_shift"))
    ring(cell, N_LINE, "NWell", drop=change.get("n_drop", ()))
    nmos(cell, 1.0, 1.0)
    nmos(cell, 4.0, 2.5)
    pmos(cell, 2.0, 8.5)
    return layout, cell


def write(layout, name):
    path = HERE / f"{name}.gds"
    layout.write(str(path))
    print(f"wrote {path.name}")


def cut(cell, name, left, bottom, right, top):
    index = cell.layout().layer(*LAYERS[name])
    shapes = cell.shapes(index)
    kept = db.Region(shapes) - db.Region(db.DBox(left, bottom, right, top).to_itype(cell.layout().dbu))
    shapes.clear()
    shapes.insert(kept)


def main():
    # a closed ring of each kind around its devices
    layout, _ = block()
    write(layout, "closed")

    # open the p+ diffusion by one grid step
    layout, cell = block()
    cut(cell, "Activ", 3.000, -0.20, 3.005, 0.20)
    write(layout, "gap_one_step")

    # leave one NMOS device outside the p+ ring on each side in turn
    for side, (x, y) in {"left": (-2.0, 2.0), "right": (8.0, 2.0), "bottom": (3.0, -1.5),
                         "top": (3.0, 5.8)}.items():
        layout, cell = block()
        nmos(cell, x, y)
        write(layout, f"nmos_outside_{side}")

    # leave one PMOS device outside the n-well ring, in a well of its own
    layout, cell = block()
    pmos(cell, 8.5, 8.5)
    box(cell, "NWell", 8.0, 8.0, 10.0, 9.6)
    write(layout, "pmos_outside")

    # drop one contact of the n-well ring, a gap of one pitch plus a contact
    layout, _ = block(n_drop=[(0.0, 9.0)])
    write(layout, "nwell_missing_contact")

    # move one p+ contact so that one gap is at the 0.22 um limit, then a grid step past it
    layout, _ = block(p_shift=((2.16, 0.0), (0.02, 0.0)))
    write(layout, "contact_gap_at_limit")
    layout, _ = block(p_shift=((2.16, 0.0), (0.025, 0.0)))
    write(layout, "contact_gap_past_limit")

    # drop one contact on one side and two on the other, in both orders
    one, two = [(0.0, 9.0)], [(7.2, 8.64), (7.2, 9.0)]
    layout, _ = block(n_drop=one + two)
    write(layout, "gaps_larger_right")
    layout, _ = block(n_drop=[(0.0, 8.64), (0.0, 9.0), (7.2, 9.0)])
    write(layout, "gaps_larger_left")

    # narrow the p+ ring by one grid step
    layout, _ = block(p_width=WIDTH - 0.005)
    write(layout, "ring_past_width")

    # cross the p+ ring with poly, and leave its implant off a short span
    layout, cell = block()
    box(cell, "GatPoly", 3.0, -0.3, 3.2, 0.3)
    write(layout, "poly_across_ring")
    layout, cell = block()
    cut(cell, "pSD", 3.0, -0.3, 3.5, 0.3)
    write(layout, "implant_cut")

    # draw NMOS devices with no p+ ring
    layout, _ = block(p_ring=False)
    write(layout, "no_p_ring")

    # put two top cells in one file
    layout, _ = block()
    layout.create_cell("spare")
    write(layout, "two_tops")

    # write a file with no cell and a garbled file
    layout = db.Layout()
    write(layout, "empty")
    (HERE / "garbled.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 8)
    print("wrote garbled.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
