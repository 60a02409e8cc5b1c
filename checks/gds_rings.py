# ---------------------------------------------------------------------------
# gds_rings.py
# Own guard ring of every structure instance in a GDS
# ---------------------------------------------------------------------------
#
# $PYTHON_EXE checks/gds_rings.py gds=FILE rings="NAME:TYPE:NET ..." [top=CELL]

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sg13g2  # noqa: E402
from sg13g2 import pya  # noqa: E402
from sg13g2 import CheckError  # noqa: E402

TOOL = "gds_rings"


def um(value):
    return f"{value / 1000:.3f}"


def box_text(box):
    return f"({um(box.left)}, {um(box.bottom)}; {um(box.right)}, {um(box.top)}) um"


def rings_wanted(text):
    wanted = []
    for entry in text.split():
        fields = entry.split(":")
        if len(fields) != 3 or fields[1] not in ("ptap", "ntap") or not fields[0] or not fields[2]:
            raise CheckError(f"ring entry '{entry}' is not NAME:ptap|ntap:NET")
        wanted.append(tuple(fields))
    if not wanted:
        raise CheckError("no ring to check")
    return wanted


def top_cell(layout, path):
    name = sg13g2.arguments().get("top")
    if name:
        return sg13g2.cell_named(layout, name, path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path} has {len(tops)} top cells; name one with top=CELL")
    return tops[0]


def placements(layout, top, cell):
    """Transformations of every placement of cell under top, top itself included."""
    if cell.cell_index() == top.cell_index():
        return [pya.ICplxTrans()]
    found = []
    walker = pya.RecursiveInstanceIterator(layout, top)
    walker.targets = [cell.cell_index()]
    walker.all_targets_enabled = False
    while not walker.at_end():
        found.append(walker.trans() * walker.inst_trans())
        walker.next()
    return found


def cell_region(layout, cell, keys):
    shapes = pya.Region()
    for key in keys:
        shapes += sg13g2.region(layout, cell, key)
    return shapes


def tap_of(layout, top, kind):
    activ = sg13g2.region(layout, top, "activ")
    psd = sg13g2.region(layout, top, "psd")
    nwell = sg13g2.region(layout, top, "nwell")
    if kind == "ptap":
        return (activ & psd) - nwell
    return (activ & nwell) - psd


def point_inside(polygon):
    """A point inside a ring polygon, from one of its trapezoids."""
    for piece in polygon.decompose_trapezoids():
        point = piece.bbox().center()
        if polygon.inside(point):
            return point
    raise CheckError(f"no inner point found in ring piece {polygon.bbox()}")


def edge_strips(box):
    """A strip 1 nm deep inside each side of a box."""
    return [
        ("north", pya.Region(pya.Box(box.left, box.top - 1, box.right, box.top))),
        ("east",  pya.Region(pya.Box(box.right - 1, box.bottom, box.right, box.top))),
        ("south", pya.Region(pya.Box(box.left, box.bottom, box.right, box.bottom + 1))),
        ("west",  pya.Region(pya.Box(box.left, box.bottom, box.left + 1, box.top))),
    ]


# ---------------------------------------------------------------------------
# Judgement of one placement
# ---------------------------------------------------------------------------

def judge(name, kind, net, box, devices, ring, contacts, boxes, nets):
    """Problems of one placement's ring; an empty list is a pass."""
    problems = []
    own = (ring & pya.Region(box)).merged()
    loops = []
    for piece in own.each():
        if piece.holes() == 0 or piece.bbox() != box:
            continue
        interior = pya.Region(pya.Polygon(list(piece.each_point_hull()))) - pya.Region(piece)
        if (devices - interior).is_empty():
            loops.append(piece)
    if not loops:
        missing = [side for side, strip in edge_strips(box) if not (strip - own).is_empty()]
        if missing:
            where = f"no {kind} and Metal1 along the whole {', '.join(missing)} side of {box_text(box)}"
        else:
            where = f"{kind} and Metal1 line every side of {box_text(box)} but close no loop around its devices"
        problems.append(f"no closed {kind} loop: {where}")
        return problems

    loop = loops[0]
    whole = ring.merged().interacting(pya.Region(loop))
    if not whole.bbox().inside(box) and whole.bbox() != box:
        problems.append(f"ring runs on into {box_text(whole.bbox())}, beyond its own box, so it is shared")
    for other_name, other_box in boxes:
        if other_box == box and other_name == name:
            continue
        if other_box.overlaps(box) or other_box.touches(box):
            problems.append(f"box {box_text(box)} meets {other_name} at {box_text(other_box)}, so a side is shared")

    if (contacts & pya.Region(loop)).is_empty():
        problems.append("ring holds no contact, so its tap is not tied to its Metal1")

    labels = nets.names_at("metal1", point_inside(loop))
    if not labels or net not in labels:
        found = ", ".join(sorted(labels)) if labels else "no label"
        problems.append(f"ring Metal1 is tied to {found}, not to its net {net}")
    return problems


def main():
    path = sg13g2.parameter("gds")
    wanted = rings_wanted(sg13g2.parameter("rings"))
    layout = sg13g2.read_layout(path)
    top = top_cell(layout, path)

    # placements of every structure, in top coordinates
    entries = []
    for name, kind, net in wanted:
        cell = sg13g2.cell_named(layout, name, path)
        outline = cell_region(layout, cell, ["activ"]) + sg13g2.Nets.metal1_region(layout, cell)
        if outline.is_empty():
            raise CheckError(f"cell {name} holds no Activ or Metal1")
        devices = cell_region(layout, cell, sg13g2.DEVICE_MARKERS)
        if devices.is_empty():
            raise CheckError(f"cell {name} holds no device")
        trans = placements(layout, top, cell)
        if not trans:
            raise CheckError(f"{top.name} holds no placement of {name}")
        for index, transform in enumerate(trans, start=1):
            entries.append((name, index, kind, net, outline.bbox().transformed(transform),
                            devices.transformed(transform)))

    boxes = [(f"{name} {index}", box) for name, index, kind, net, box, devices in entries]
    rings = {kind: tap_of(layout, top, kind) & sg13g2.Nets.metal1_region(layout, top) for kind in ("ptap", "ntap")}
    contacts = sg13g2.region(layout, top, "cont")
    nets = sg13g2.Nets(layout, top)

    failed = 0
    for name, index, kind, net, box, devices in entries:
        others = [(label, other) for label, other in boxes if label != f"{name} {index}"]
        problems = judge(name, kind, net, box, devices, rings[kind], contacts, others, nets)
        if problems:
            failed += 1
            print(f"ring {name} {index} FAIL")
            for problem in problems:
                print(f"  {problem}")
        else:
            print(f"ring {name} {index} PASS closed {kind} loop on all four sides of {box_text(box)}, tied to {net}, shared with no other ring")
    return 1 if failed else 0


sg13g2.run(TOOL, main)
