# ---------------------------------------------------------------------------
# wide_metal_layout.py
# Test layout for the wide-metal check: one line, neighbours
# ---------------------------------------------------------------------------
#
# $PYTHON_EXE tests/cases/wide_metal_layout.py out=FILE layer=metal2 width=0.395
#     gap="0.235 0.23" run=1.5 [length=UM] [neighbour=UM] [joined=1] [dbu=UM]

import sys

import klayout.db as pya

LAYERS = {
    "metal1":    (8, 0),
    "metal2":    (10, 0),
    "metal3":    (30, 0),
    "metal4":    (50, 0),
    "metal5":    (67, 0),
    "topmetal2": (134, 0),
}
OVERHANG = 1.0

OPTIONS = dict(word.split("=", 1) for word in sys.argv[1:])


def given(name, default=""):
    return OPTIONS.get(name, default)


def number(name, default=None):
    text = given(name)
    if text == "":
        if default is None:
            raise RuntimeError(f"no {name} given")
        return default
    return float(text)


# ---------------------------------------------------------------------------
# Layout and layer
# ---------------------------------------------------------------------------

layout = pya.Layout()
layout.dbu = number("dbu", 0.001)
top = layout.create_cell("wide_metal_case")
shapes = top.shapes(layout.layer(*LAYERS[given("layer")]))

# ---------------------------------------------------------------------------
# Wide line along x from the origin
# ---------------------------------------------------------------------------

width = number("width")
run = number("run")
length = number("length", run + 1.0)
neighbour = number("neighbour", 0.2)
shapes.insert(pya.DBox(0, 0, length, width))

# ---------------------------------------------------------------------------
# Neighbours, the first above the line and the second below
# ---------------------------------------------------------------------------

# Each neighbour starts run short of the line's east end and overhangs it,
# so the facing edges overlap over exactly run. A joined neighbour is tied to
# the line by a bridge west of its start, which leaves a notch.
gaps = [float(text) for text in given("gap").split()]
if len(gaps) > 2:
    raise RuntimeError(f"at most 2 neighbours, not {len(gaps)}")

for index, gap in enumerate(gaps):
    west = length - run
    east = length + OVERHANG
    if index == 0:
        near, far = width + gap, width + gap + neighbour
    else:
        near, far = -gap, -gap - neighbour
    shapes.insert(pya.DBox(west, near, east, far))
    if given("joined") not in ("", "0"):
        shapes.insert(pya.DBox(west - neighbour, min(0, far), west, max(width, far)))

layout.write(given("out"))
