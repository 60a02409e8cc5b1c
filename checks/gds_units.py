# ---------------------------------------------------------------------------
# gds_units.py
# Unit devices of one cell, with position and terminal nets
# ---------------------------------------------------------------------------
#
# $PYTHON_EXE checks/gds_units.py gds=FILE cell=NAME device=DEVICE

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
                      {"c": contact_nets(nets, inside.interacting(collector_area)),
                       "b": contact_nets(nets, inside.interacting(base_area)),
                       "e": emitter_net}))
    return units


# ---------------------------------------------------------------------------
# HV MOS: one device for each gate finger, its two sides sorted, since a
# finger's drain and source cannot be told apart by geometry
# ---------------------------------------------------------------------------

def mos_units(layout, cell, nets):
    activ = sg13g2.region(layout, cell, "activ")
    poly = sg13g2.region(layout, cell, "gatpoly").merged()
    contacts = sg13g2.region(layout, cell, "cont")
    gates = (poly & activ).merged()
    diffusion = (activ - poly).merged()

    units = []
    for gate in gates.each():
        box = gate.bbox()
        if box.width() <= box.height():
            strips = [pya.Box(box.left - 1, box.bottom, box.left, box.top),
                      pya.Box(box.right, box.bottom, box.right + 1, box.top)]
        else:
            strips = [pya.Box(box.left, box.bottom - 1, box.right, box.bottom),
                      pya.Box(box.left, box.top, box.right, box.top + 1)]
        sides = []
        for strip in strips:
            piece = diffusion.interacting(pya.Region(strip))
            sides.append(contact_nets(nets, contacts & piece) if not piece.is_empty() else "none")
        line = poly.interacting(pya.Region(gate))
        gate_net = contact_nets(nets, (contacts & line) - activ)
        first, second = sorted(sides)
        units.append(((box.left + box.right) / 2, (box.bottom + box.top) / 2,
                      {"d": first, "g": gate_net, "s": second}))
    return units


# ---------------------------------------------------------------------------
# cap_cmim: one device for each MIM shape, plates read at its centre
# ---------------------------------------------------------------------------

def mim_units(layout, cell, nets):
    units = []
    for plate in sg13g2.region(layout, cell, "mim").merged().each():
        point = centre(plate.bbox())
        units.append((point.x, point.y,
                      {"t": sg13g2.net_field(nets.names_at("topmetal1", point)),
                       "b": sg13g2.net_field(nets.names_at("metal5", point))}))
    return units


# ---------------------------------------------------------------------------
# rppd: one device for each resistor body, heads split along its length
# ---------------------------------------------------------------------------

def rppd_units(layout, cell, nets):
    poly = sg13g2.region(layout, cell, "gatpoly").merged()
    contacts = sg13g2.region(layout, cell, "cont")
    units = []
    for body in sg13g2.region(layout, cell, "polyres").merged().each():
        box = body.bbox()
        mid = centre(box)
        bar = poly.interacting(pya.Region(body))
        heads = contacts & bar
        if box.height() >= box.width():
            far = heads & pya.Region(pya.Box(bar.bbox().left, mid.y, bar.bbox().right, bar.bbox().top))
            near = heads & pya.Region(pya.Box(bar.bbox().left, bar.bbox().bottom, bar.bbox().right, mid.y))
        else:
            far = heads & pya.Region(pya.Box(mid.x, bar.bbox().bottom, bar.bbox().right, bar.bbox().top))
            near = heads & pya.Region(pya.Box(bar.bbox().left, bar.bbox().bottom, mid.x, bar.bbox().top))
        ends = sorted([contact_nets(nets, far), contact_nets(nets, near)])
        units.append((mid.x, mid.y, {"p": ends[0], "n": ends[1]}))
    return units


RECOGNISERS = {
    "npn13G2":      (npn13g2_units, ("c", "b", "e")),
    "sg13_hv_nmos": (mos_units,     ("d", "g", "s")),
    "sg13_hv_pmos": (mos_units,     ("d", "g", "s")),
    "cap_cmim":     (mim_units,     ("t", "b")),
    "rppd":         (rppd_units,    ("p", "n")),
}


def main():
    path = sg13g2.parameter("gds")
    name = sg13g2.parameter("cell")
    device = sg13g2.parameter("device")
    if device not in RECOGNISERS:
        raise CheckError(f"no unit recognition for device {device} (known: {', '.join(RECOGNISERS)})")
    recognise, terminals = RECOGNISERS[device]
    layout = sg13g2.read_layout(path)
    cell = sg13g2.cell_named(layout, name, path)
    nets = sg13g2.Nets(layout, cell)
    units = recognise(layout, cell, nets)
    print(f"units {name} {device} {len(units)} dbu {layout.dbu:g}")
    for x, y, found in sorted(units, key=lambda unit: (-unit[1], unit[0])):
        fields = " ".join(f"{terminal}={found[terminal]}" for terminal in terminals)
        print(f"unit {x:.1f} {y:.1f} {fields}")


sg13g2.run(TOOL, main)
