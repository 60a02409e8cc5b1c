# ---------------------------------------------------------------------------
# lu_b.py
# LU.b: N+ within 20 um of a substrate tie
# ---------------------------------------------------------------------------
#
# $PYTHON_EXE checks/lu_b.py gds=FILE cell=NAME [report=FILE]

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sg13g2  # noqa: E402
from sg13g2 import pya  # noqa: E402
from sg13g2 import CheckError  # noqa: E402
from sg13g2 import box_text, plural  # noqa: E402

TOOL = "lu_b"
REACH_UM = 20.0
GRID_UM = 0.001
VERTICES = 512

# Stricter than the kit's LU.b, which judges only FET N+ and asks only that an
# area touch the grown tie. Here every N+ area (HBT collectors too) must lie
# wholly inside the grown ties.


def disc(radius):
    """Polygon inscribed in a circle of radius dbu, vertices rounded inwards."""
    points = []
    for k in range(VERTICES):
        angle = 2 * math.pi * k / VERTICES
        # int() truncates towards the centre; round() first keeps the axis
        # vertices exact despite float noise.
        x = int(round(radius * math.cos(angle), 6))
        y = int(round(radius * math.sin(angle), 6))
        points.append(pya.Point(x, y))
    return pya.Polygon(points)


def grown(ties, shape):
    """Minkowski sum of the ties and a convex shape around the origin."""
    # Region.minkowski_sum took 5.5 s on the 19 ties of hbt_mirror. The ties
    # together with the shape swept along each of their edges give the same
    # region in 0.3 s.
    parts = pya.Region()
    for tie in ties.each():
        parts.insert(tie)
        for edge in tie.each_edge():
            parts.insert(shape.minkowski_sum(edge, False))
    return parts.merged()


def verdict(name, layout, nplus, ties):
    """Verdict lines and exit status for the N+ areas against the ties."""
    tie_count = plural(ties.count(), "substrate tie")
    if nplus.is_empty():
        return [f"lu_b: {name}: PASS, no N+ area outside a well ({tie_count})"], 0

    # reach of the ties
    radius = round(REACH_UM / layout.dbu)
    reach = grown(ties, disc(radius))
    failing = nplus.overlapping(nplus - reach)

    areas = plural(nplus.count(), "N+ area")
    if failing.is_empty():
        return [f"lu_b: {name}: PASS, {areas} within {REACH_UM:g} um of {tie_count}"], 0

    if ties.is_empty():
        lines = [f"lu_b: {name}: FAIL, {areas} and no contacted substrate tie"]
    else:
        lines = [f"lu_b: {name}: FAIL, {failing.count()} of {nplus.count()} N+ areas "
                 f"not within {REACH_UM:g} um of {tie_count}"]
    boxes = [polygon.bbox() for polygon in failing.each()]
    for box in sorted(boxes, key=lambda box: (box.left, box.bottom)):
        lines.append(f"  N+ area {box_text(box, layout.dbu)}: part of it lies farther than "
                     f"{REACH_UM:g} um from every substrate tie")
    return lines, 1


def main():
    path = sg13g2.parameter("gds")
    name = sg13g2.parameter("cell")
    report = sg13g2.arguments().get("report", "")
    layout = sg13g2.read_layout(path)
    cell = sg13g2.cell_named(layout, name, path)

    # Refuse a grid coarser than 1 nm. The 512-gon falls short of the circle
    # by 0.4 nm and inward rounding adds under 1.5 dbu, so the 2 nm bound on
    # the reach holds only on a fine grid.
    if layout.dbu > GRID_UM * (1 + 1e-9):
        raise CheckError(f"{path} has a database unit of {layout.dbu:g} um, coarser than {GRID_UM:g} um")

    # layers
    activ = sg13g2.region(layout, cell, "activ")
    psd = sg13g2.region(layout, cell, "psd")
    nsd_block = sg13g2.region(layout, cell, "nsd_block")
    nwell = sg13g2.region(layout, cell, "nwell")
    contacts = sg13g2.region(layout, cell, "cont")

    # N+ as the kit's nactiv, outside NWell, and contacted substrate ties
    nplus = (activ - (psd + nsd_block) - nwell).merged()
    ties = ((activ & psd) - nwell).merged().overlapping(contacts)

    lines, status = verdict(name, layout, nplus, ties)
    return sg13g2.finish(lines, status, report)


sg13g2.run(TOOL, main)
