# ---------------------------------------------------------------------------
# lu_b_layout.py
# Test layout for LU.b: one tie, N+ areas around it
# ---------------------------------------------------------------------------
#
# $PYTHON_EXE tests/cases/lu_b_layout.py out=FILE areas="19.9 5"
#     [diagonal=1] [uncontacted=1] [nwell=1] [psd=1]

import math
import sys

import klayout.db as pya

TIE_HALF = 5.0
AREA_SIZE = 1.0
DIRECTIONS = [(1, 0), (0, 1), (-1, 0), (0, -1)]
QUADRANTS = [(1, 1), (-1, 1), (-1, -1), (1, -1)]


OPTIONS = dict(word.split("=", 1) for word in sys.argv[1:])


def given(name):
    return OPTIONS.get(name, "")


def option(name):
    return given(name) not in ("", "0")


# ---------------------------------------------------------------------------
# Layout and layers
# ---------------------------------------------------------------------------

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("lu_b_case")
shapes = {
    "activ": top.shapes(layout.layer(1, 0)),
    "cont":  top.shapes(layout.layer(6, 0)),
    "psd":   top.shapes(layout.layer(14, 0)),
    "nwell": top.shapes(layout.layer(31, 0)),
}

# ---------------------------------------------------------------------------
# Substrate tie at the origin
# ---------------------------------------------------------------------------

tie = pya.DBox(-TIE_HALF, -TIE_HALF, TIE_HALF, TIE_HALF)
shapes["activ"].insert(tie)
shapes["psd"].insert(tie)
if not option("uncontacted"):
    shapes["cont"].insert(pya.DBox(-0.08, -0.08, 0.08, 0.08))

# ---------------------------------------------------------------------------
# N+ areas, the far side of each at its distance from the tie
# ---------------------------------------------------------------------------

# Along an axis the distance is counted from the tie edge, on a diagonal from
# the tie corner. Each area takes its own direction, so four at most.
distances = [float(text) for text in given("areas").split()]
if len(distances) > len(DIRECTIONS):
    raise RuntimeError(f"at most {len(DIRECTIONS)} areas, not {len(distances)}")

for index, distance in enumerate(distances):
    if option("diagonal"):
        sx, sy = QUADRANTS[index]
        far = TIE_HALF + round(distance / math.sqrt(2), 3)
        far_x, far_y = sx * far, sy * far
        near_x, near_y = far_x - sx * AREA_SIZE, far_y - sy * AREA_SIZE
    else:
        dx, dy = DIRECTIONS[index]
        far = TIE_HALF + distance
        near = far - min(AREA_SIZE, distance / 2)
        side = AREA_SIZE / 2
        if dx != 0:
            far_x, near_x = dx * far, dx * near
            far_y, near_y = -side, side
        else:
            far_y, near_y = dy * far, dy * near
            far_x, near_x = -side, side
    box = pya.DBox(near_x, near_y, far_x, far_y)
    shapes["activ"].insert(box)
    if option("psd"):
        shapes["psd"].insert(box)
    if option("nwell"):
        shapes["nwell"].insert(box.enlarged(0.5, 0.5))

layout.write(given("out"))
