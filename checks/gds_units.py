# ---------------------------------------------------------------------------
# gds_units.py
# Unit devices of one cell, with position and terminal nets
# ---------------------------------------------------------------------------
#
# $PYTHON_EXE checks/gds_units.py gds=FILE cell=NAME device=npn13G2

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sg13g2  # noqa: E402
from sg13g2 import pya  # noqa: E402
from sg13g2 import CheckError  # noqa: E402

TOOL = "gds_units"


def centre(box):
    return pya.Point((box.left + box.right) // 2, (box.bottom + box.top) // 2)


def contact_nets(nets, contacts):
    """Label fields of the Metal1 over each contact, merged into one field."""
    found = set()
    for contact in contacts.each():
        names = nets.names_at("metal1", centre(contact.bbox()))
        found.add(sg13g2.net_field(names))
    if not found:
        return "none"
    if len(found) > 1:
        return ",".join(sorted(found))
    return found.pop()


# ---------------------------------------------------------------------------
# npn13G2: one unit for each emitter window inside a TRANS marker
# ---------------------------------------------------------------------------

def npn13g2_units(layout, cell, nets):
    emitters = sg13g2.region(layout, cell, "emwind")
    trans = sg13g2.region(layout, cell, "trans")
    activ = sg13g2.region(layout, cell, "activ")
    activ_mask = sg13g2.region(layout, cell, "activ_mask")
    nsd_block = sg13g2.region(layout, cell, "nsd_block")
    contacts = sg13g2.region(layout, cell, "cont")

    units = []
    for emitter in emitters.each():
        window = pya.Region(emitter)
        marker = trans.interacting(window)
        if marker.count() != 1:
            raise CheckError(f"emitter window at {emitter.bbox().center()} lies in {marker.count()} TRANS markers, not one")
        inside = contacts & marker
        collector_area = ((activ & marker) - nsd_block - activ_mask - window)
        base_area = ((nsd_block & marker) - activ_mask - activ - window)
        window_box = emitter.bbox()
        emitter_net = sg13g2.net_field(nets.names_at("metal1", centre(emitter.bbox())))
        units.append(((window_box.left + window_box.right) / 2, (window_box.bottom + window_box.top) / 2,
                      contact_nets(nets, inside.interacting(collector_area)),
                      contact_nets(nets, inside.interacting(base_area)),
                      emitter_net))
    return units


RECOGNISERS = {
    "npn13G2": npn13g2_units,
}


def main():
    path = sg13g2.parameter("gds")
    name = sg13g2.parameter("cell")
    device = sg13g2.parameter("device")
    if device not in RECOGNISERS:
        raise CheckError(f"no unit recognition for device {device} (known: {', '.join(RECOGNISERS)})")
    layout = sg13g2.read_layout(path)
    cell = sg13g2.cell_named(layout, name, path)
    nets = sg13g2.Nets(layout, cell)
    units = RECOGNISERS[device](layout, cell, nets)
    print(f"units {name} {device} {len(units)} dbu {layout.dbu:g}")
    for x, y, c, b, e in sorted(units, key=lambda unit: (-unit[1], unit[0])):
        print(f"unit {x:.1f} {y:.1f} c={c} b={b} e={e}")


sg13g2.run(TOOL, main)
