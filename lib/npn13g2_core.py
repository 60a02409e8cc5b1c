# ---------------------------------------------------------------------------
# npn13g2_core.py
# Kit npn13G2 PCell (Nx = 1) written to GDS
# ---------------------------------------------------------------------------
#
# Run as: klayout -zz -r lib/npn13g2_core.py -rd out=build/kit/npn13g2_core.gds
# with KLAYOUT_PATH pointing at the kit's klayout folder.

import sys
import pya

CELL = "npn13G2_core"


def fail(message):
    sys.stderr.write(f"felqo: npn13g2_core: {message}\n")
    sys.exit(1)


out_path = globals().get("out")
if not out_path:
    fail("no output path given (-rd out=FILE)")

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    fail("PCell library SG13_dev not found; is KLAYOUT_PATH set to the kit's klayout folder?")
if library.layout().pcell_declaration("npn13G2") is None:
    fail("library SG13_dev has no PCell npn13G2")

layout = pya.Layout()
layout.technology_name = "sg13g2"
variant = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 1})
if variant is None:
    fail("PCell npn13G2 did not instantiate")

# flatten into a plain cell of our own name
core = layout.create_cell(CELL)
core.copy_tree(variant)
for index in [c.cell_index() for c in layout.each_cell() if c.cell_index() != core.cell_index()]:
    layout.delete_cell(index)

# emitter window check
emitter = pya.Region(core.begin_shapes_rec(layout.layer(33, 0)))
if emitter.count() != 1:
    fail(f"expected one emitter window, found {emitter.count()}")
box = emitter.bbox()
if (box.left, box.bottom, box.right, box.top) != (-35, -450, 35, 450):
    fail(f"emitter window is {box}, not (-35,-450;35,450); hbt_unit is drawn about it")

# hbt_unit's jogs and tie strips are placed against this outline
outline = core.bbox()
if (outline.left, outline.bottom, outline.right, outline.top) != (-3350, -3330, 3350, 3780):
    fail(f"core outline is {outline}, not (-3350,-3330;3350,3780); hbt_unit is drawn against it")

options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(out_path, options)
print(f"npn13g2_core: wrote {CELL} ({core.bbox().width()} by {core.bbox().height()} nm) to {out_path}")
