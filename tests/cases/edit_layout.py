# ---------------------------------------------------------------------------
# edit_layout.py
# Planted layout faults made from a built tiling
# ---------------------------------------------------------------------------
#
# $PYTHON_EXE tests/cases/edit_layout.py edit=EDIT gds=IN out=OUT cell=NAME ...
#   move     x=NM y=NM dx=NM dy=NM   move the unit placed at (x, y); its Metal2
#            [unit=CELL]             tracks are kept in place as well, so that
#                                    the row stays wired through the gap
#                                    (unit cell: hbt_unit unless named)
#   drop     side=n|s|e|w            delete the straight ring segment of a side
#   untie                            delete the vias that tie the ring to its exit
#   uncontact                        delete every contact of the ring's tap
#   abut     with=GDS gap=UM [drop=1] place the cell of GDS to the right, its
#                                    ring gap um from ours (negative: overlap);
#                                    drop=1 deletes both rungs of the overlap

import sys

import klayout.db as pya

options = dict(word.split("=", 1) for word in sys.argv[1:])
layout = pya.Layout()
layout.read(options["gds"])
cell = layout.cell(options["cell"])
edit = options["edit"]


def segments(owner):
    """Straight ring segments placed in owner, as (instance, Activ box)."""
    found = []
    for instance in owner.each_inst():
        name = instance.cell.name
        if name.startswith("guard_") and "_corner" not in name:
            found.append((instance, instance.bbox(layout.layer(1, 0))))
    return found


def side_segment(owner, side):
    pieces = segments(owner)
    pick = {
        "n": lambda item: item[1].top,
        "s": lambda item: -item[1].bottom,
        "e": lambda item: item[1].right,
        "w": lambda item: -item[1].left,
    }[side]
    horizontal = side in ("n", "s")
    pieces = [item for item in pieces if (item[1].width() > item[1].height()) == horizontal]
    return max(pieces, key=pick)[0]


if edit == "move":
    at = pya.Point(int(options["x"]), int(options["y"]))
    moved = 0
    for instance in cell.each_inst():
        if instance.cell.name == options.get("unit", "hbt_unit") and instance.trans.disp == pya.Vector(at.x, at.y):
            tracks = pya.Region(instance.cell.begin_shapes_rec(layout.layer(10, 0)))
            cell.shapes(layout.layer(10, 0)).insert(tracks.transformed(instance.trans))
            instance.transform(pya.Trans(int(options["dx"]), int(options["dy"])))
            moved += 1
    if moved != 1:
        sys.exit(f"edit_layout: {moved} units at {at}")

elif edit == "drop":
    side_segment(cell, options["side"]).delete()

elif edit == "untie":
    ring = pya.Region()
    for instance, box in segments(cell):
        ring.insert(box)
    for layer in ((19, 0), (29, 0)):
        shapes = cell.shapes(layout.layer(*layer))
        doomed = [shape for shape in shapes.each() if not (pya.Region(shape.polygon) & ring).is_empty()]
        for shape in doomed:
            shapes.erase(shape)

elif edit == "uncontact":
    for instance in cell.each_inst():
        if instance.cell.name.startswith("guard_"):
            instance.cell.clear(layout.layer(6, 0))

elif edit == "abut":
    options_read = pya.LoadLayoutOptions()
    options_read.cell_conflict_resolution = pya.LoadLayoutOptions.RenameCell
    before = {item.cell_index() for item in layout.each_cell()}
    layout.read(options["with"], options_read)
    other = [item for item in layout.top_cells() if item.cell_index() not in before][0]
    east = side_segment(cell, "e").bbox(layout.layer(1, 0)).right
    west = side_segment(other, "w").bbox(layout.layer(1, 0)).left
    shift = east - west + int(round(float(options["gap"]) * 1000))
    top = layout.create_cell("abutted")
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))
    top.insert(pya.CellInstArray(other.cell_index(), pya.Trans(shift, 0)))
    if options.get("drop") == "1":
        side_segment(cell, "e").delete()
        side_segment(other, "w").delete()

else:
    sys.exit(f"edit_layout: unknown edit {edit}")

layout.write(options["out"])
