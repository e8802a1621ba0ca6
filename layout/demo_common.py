"""Layout helpers demonstration"""

import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402

PDK_ROOT = os.environ.setdefault("PDK_ROOT", "/opt/pdk")
os.environ["PDK"] = "ihp-sg13g2"
TECH = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech"

NMOS_PITCH = 1.2
PMOS_PITCH = 1.1


def build_nmos_quad(top):
    rows = common.common_centroid_quad(top, "nmos", 1.0, 0.26, NMOS_PITCH, 0.0, 0.0)
    ring = common.guard_ring(top, common.bounding_box([row.box for row in rows]))
    lower, upper = rows
    count = sum(len(units) for row in rows for units in row.units.values())
    print(f"nmos quad: {count} units, ring {ring.outer}")

    # tie dummies and sources to the ring
    for row, side in ((lower, "bottom"), (upper, "top")):
        common.tie_dummy(top, row.dummies[0], ring, "left")
        common.tie_dummy(top, row.dummies[1], ring, "right")
        for units in row.units.values():
            for unit in units:
                for source in unit.sources:
                    common.tie_to_ring(top, source, ring, side)

    # Collect drains on Metal2 tracks inside each row; the offsets keep the
    # tracks 0.21 um clear of the stacked via pads in the gate channel.
    track = {}
    for row, offsets in ((lower, {"A": 0.2, "B": 0.75}), (upper, {"B": 0.25, "A": 0.8})):
        for name, offset in offsets.items():
            y = row.order[0].active.bottom + offset
            xs = [unit.drains[0].center().x for unit in row.units[name]]
            end = row.order[-1 if name == "A" else 0].gate.center().x
            common.wire(top, "Metal2", db.DPoint(min(xs + [end]), y), db.DPoint(max(xs + [end]), y), 0.2)
            for x in xs:
                common.via_stack(top, x, y, "Metal1", "Metal2", axis="y")
            track[(row is upper, name)] = (end, y)

    # join B drains on Metal2 at the left, A drains on Metal3 at the right
    left, low = track[(False, "B")]
    _, high = track[(True, "B")]
    db_riser = common.wire(top, "Metal2", db.DPoint(left, low), db.DPoint(left, high), 0.2)[0]
    right, low = track[(False, "A")]
    _, high = track[(True, "A")]
    common.via_stack(top, right, low, "Metal2", "Metal3", axis="y")
    common.via_stack(top, right, high, "Metal2", "Metal3", axis="y")
    da_riser = common.wire(top, "Metal3", db.DPoint(right, low), db.DPoint(right, high), 0.2)[0]

    # route gates on Metal3 tracks over the gate bars
    lower_y = lower.order[1].gate.center().y
    upper_y = upper.order[1].gate.center().y
    tracks = {}
    for name, y in (("A", lower_y), ("B", upper_y)):
        xs = [unit.gate.center().x for row in rows for unit in row.units[name]]
        tracks[name] = common.wire(top, "Metal3", db.DPoint(min(xs), y), db.DPoint(max(xs), y), 0.2)[0]
    for row, own_y, other_y, own in ((lower, lower_y, upper_y, "A"), (upper, upper_y, lower_y, "B")):
        for name, units in row.units.items():
            for unit in units:
                x = unit.gate.center().x
                if name == own:
                    common.via_stack(top, x, own_y, "Metal1", "Metal3", axis="x")
                    continue
                # cross the channel on Metal2 beside the other row's via
                x += -0.25 if row is lower else 0.25
                common.via_stack(top, x, own_y, "Metal1", "Metal2", axis="x")
                common.wire(top, "Metal2", db.DPoint(x, own_y), db.DPoint(x, other_y), 0.2)
                common.via_stack(top, x, other_y, "Metal2", "Metal3", axis="x")

    # label the nets
    common.label(top, "Metal1", side_box(ring, "left"), "vss")
    common.label(top, "Metal3", end_box(tracks["A"]), "ga")
    common.label(top, "Metal3", end_box(tracks["B"]), "gb")
    common.label(top, "Metal3", da_riser, "da")
    common.label(top, "Metal2", db_riser, "db")
    return ring


def build_pmos_row(top, y):
    row = common.matched_row(top, "pmos", ["P1", "P2", "P3"], 0.5, 0.13, PMOS_PITCH, 0.5, y)
    ring = common.nwell_ring(top, row.box)
    print(f"pmos row: {len(row.order)} devices, well {ring.outer}")

    # tie dummies and sources to the well ring
    common.tie_dummy(top, row.dummies[0], ring, "left")
    common.tie_dummy(top, row.dummies[1], ring, "right")
    units = row.order[1:-1]
    for unit in units:
        common.tie_to_ring(top, unit.sources[0], ring, "bottom")

    # Join the unit gates and bring the drains up to Metal2. A lone 0.5 um
    # drain strip is 0.08 um2, under the Metal1 minimum area, so it needs the pad.
    gates = common.bounding_box([unit.gate for unit in units])
    common.rect(top, "Metal1", gates)
    common.label(top, "Metal1", gates, "pg")
    for i, unit in enumerate(units):
        drain = unit.drains[0]
        pads = common.via_stack(top, drain.center().x, drain.bottom + 0.2, "Metal1", "Metal2")
        common.label(top, "Metal2", pads["Metal2"], f"d{i + 1}")
    common.label(top, "Metal1", side_box(ring, "left"), "vdd")
    return ring


def side_box(ring, side):
    middle = ring.inner.center().y
    if side == "left":
        return db.DBox(ring.inner.left - common.RING_WIDTH, middle - 0.15, ring.inner.left, middle + 0.15)
    return db.DBox(ring.inner.right, middle - 0.15, ring.inner.right + common.RING_WIDTH, middle + 0.15)


def end_box(box):
    return db.DBox(box.left, box.bottom, box.left + 0.4, box.top)


def count_violations(report):
    items = ElementTree.parse(report).getroot().find("items")
    counts = {}
    for item in items.findall("item"):
        rule = item.find("category").text.strip("'")
        counts[rule] = counts.get(rule, 0) + 1
    return counts


def run_drc(gds, out_dir):
    run_dir = out_dir / "drc"
    shutil.rmtree(run_dir, ignore_errors=True)
    command = [sys.executable, str(TECH / "klayout" / "tech" / "drc" / "run_drc.py"),
               f"--path={gds}", f"--run_dir={run_dir}", "--no_density", "--mp=1", "--density_thr=1"]
    print("drc:", " ".join(command))
    with open(out_dir / "drc.log", "w") as log:
        subprocess.run(command, check=False, stdout=log, stderr=subprocess.STDOUT)
    reports = sorted(run_dir.glob("*.lyrdb"))
    counts = {}
    for report in reports:
        for rule, count in count_violations(report).items():
            counts[rule] = counts.get(rule, 0) + count
    print(f"drc: {sum(counts.values())} violations in {[r.name for r in reports]} {counts}")
    return sum(counts.values()) if reports else None


def run_magic(gds, out_dir, top_name):
    work = out_dir / "magic"
    work.mkdir(exist_ok=True)
    script = work / "extract.tcl"
    script.write_text("\n".join([
        "gds read " + str(gds.resolve()),
        f"load {top_name}",
        "select top cell",
        "extract all",
        "ext2spice lvs",
        f"ext2spice -o {top_name}.spice",
        "quit -noprompt",
        "",
    ]))
    rcfile = TECH / "magic" / "ihp-sg13g2.magicrc"
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script.resolve())]
    print("magic:", " ".join(command))
    with open(work / "magic.log", "w") as log:
        subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT, check=False)
    netlist = work / f"{top_name}.spice"
    if not netlist.exists():
        print("magic: no netlist, see", work / "magic.log")
        return False
    text = netlist.read_text()
    print(text)

    # check device sizes and that the taps made no devices
    devices = [line.split() for line in text.splitlines() if line.startswith("X0 ")]
    sizes = sorted({(fields[5], fields[-2], fields[-1]) for fields in devices})
    taps = [line for line in text.splitlines() if "tap1" in line]
    print(f"magic: device cells {sizes}, tap devices {len(taps)}")
    return sizes == [("sg13_lv_nmos", "w=1u", "l=0.26u"), ("sg13_lv_pmos", "w=0.5u", "l=0.13u")] and not taps


def main():
    gds = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout_demo/demo.gds")
    out_dir = gds.parent
    out_dir.mkdir(parents=True, exist_ok=True)

    # build the test cell
    layout, top = common.new_layout("demo_common")
    nmos_ring = build_nmos_quad(top)
    build_pmos_row(top, nmos_ring.outer.top + 1.6)
    layout.write(str(gds))
    print(f"wrote {gds}: {top.dbbox()}")

    # check it with the kit's DRC and Magic
    violations = run_drc(gds, out_dir)
    extracted = run_magic(gds, out_dir, top.name)
    print("result:", "pass" if violations == 0 and extracted else "fail")
    return 0 if violations == 0 and extracted else 1


if __name__ == "__main__":
    sys.exit(main())
