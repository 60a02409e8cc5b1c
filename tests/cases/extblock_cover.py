# ---------------------------------------------------------------------------
# extblock_cover.py
# rppd bars covered by EXTBlock with the Rppd.d margin
# ---------------------------------------------------------------------------
#
# $PYTHON_EXE tests/cases/extblock_cover.py gds=FILE cell=NAME [strip=1]
# prints "covered N of M"; strip=1 first deletes every EXTBlock shape

import sys

import klayout.db as pya

MARGIN_UM = 0.18

options = dict(word.split("=", 1) for word in sys.argv[1:])
layout = pya.Layout()
layout.read(options["gds"])
cell = layout.cell(options["cell"])
cell.flatten(-1, True)


def region(layer, datatype):
    index = layout.find_layer(layer, datatype)
    return pya.Region() if index is None else pya.Region(cell.begin_shapes_rec(index))


if options.get("strip") == "1":
    index = layout.find_layer(111, 0)
    if index is not None:
        cell.shapes(index).clear()

extblock = region(111, 0)
bars = (region(5, 0) + region(128, 0)).merged().interacting(region(128, 0))
margin = round(MARGIN_UM / layout.dbu)
covered = sum(1 for bar in bars.each() if (pya.Region(bar).sized(margin) - extblock).is_empty())
print(f"covered {covered} of {bars.count()}")
