# ---------------------------------------------------------------------------
# wide_metal.py
# Spacing to wide lines on Metal1 to TopMetal2
# ---------------------------------------------------------------------------
#
# $PYTHON_EXE checks/wide_metal.py gds=FILE cell=NAME [report=FILE]

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sg13g2  # noqa: E402
from sg13g2 import pya  # noqa: E402
from sg13g2 import CheckError  # noqa: E402
from sg13g2 import box_text, plural  # noqa: E402

TOOL = "wide_metal"

# Each rule asks for a space of at least SPACE to the part of a line wider
# than WIDTH, where the facing edges run parallel over more than RUN.
# Metal1 has no run condition, so any overlap in projection counts. The
# kit's M1.e asks for a run above 1 um, so this rule is stricter.
METAL = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
RULES = [
    # layers            space   width   run (um)
    (METAL[:1],         0.22,   0.30,   0.0),
    (METAL[1:],         0.24,   0.39,   1.0),
    (METAL,             0.60,  10.0,   10.0),
    (["TopMetal2"],     5.00,   5.00,  50.0),
]

DRAWING = {name: drawing for name, drawing, *_ in sg13g2.STACK}


def layers():
    """Judged layers in stack order."""
    names = {name.lower(): name for rule_layers, *_ in RULES for name in rule_layers}
    return [names[name] for name, *_ in sg13g2.STACK if name in names]


def steps(value, dbu, path, what):
    """A rule value in database units; refused where the grid cannot hold it."""
    count = value / dbu
    if abs(count - round(count)) > 1e-6:
        raise CheckError(f"{path} has a database unit of {dbu:g} um, which does not "
                         f"divide {what} of {value:g} um")
    return int(round(count))


def metal(layout, cell, name):
    index = layout.find_layer(*DRAWING[name.lower()])
    if index is None:
        return pya.Region()
    return pya.Region(cell.begin_shapes_rec(index))


# ---------------------------------------------------------------------------
# One rule on one layer
# ---------------------------------------------------------------------------

def judge(drawn, half, space, run):
    """Wide part of the layer and the edge pairs that break the rule, in database units."""
    # An opening by half the width keeps what is wider than the width. A line
    # exactly that wide shrinks to nothing, which gives the strict 'wider'.
    wide = (drawn.sized(-half).sized(half) & drawn).merged()

    # Shielding stays off. A wide part's edge lies on its own metal edge, and
    # KLayout takes that edge for a shield, so two wide lines facing each
    # other would pass with it on.
    pairs = drawn.separation_check(wide, space, False, pya.Metrics.Projection,
                                   None, run + 1, None, False)
    return wide, pairs


def violations(name, space, width, run, pairs, dbu):
    """One line per place, since both wide lines of a pair give the same place."""
    places = {}
    for pair in pairs.each():
        box = pair.bbox()
        key = (box.left, box.bottom, box.right, box.top)
        facing = min(pair.first.length(), pair.second.length()) * dbu
        gap = pair.distance() * dbu
        if key not in places or gap < places[key][0]:
            places[key] = (gap, facing, box)

    lines = []
    for key in sorted(places):
        gap, facing, box = places[key]
        line = (f"  {name} {box_text(box, dbu)}: space {gap:.3f} um under {space:g} um "
                f"to a line wider than {width:g} um, facing over {facing:.3f} um")
        if run > 0:
            line += f" (run above {run:g} um)"
        lines.append(line)
    return lines


# ---------------------------------------------------------------------------
# Verdict
# ---------------------------------------------------------------------------

def verdict(name, layout, cell, path):
    """Verdict lines and exit status for every rule on every layer it names."""
    dbu = layout.dbu
    grid = [(steps(width / 2, dbu, path, "half the width"), steps(space, dbu, path, "a space"),
             steps(run, dbu, path, "a run")) for _, space, width, run in RULES]

    counts = []
    failing = []
    for layer in layers():
        drawn = metal(layout, cell, layer)
        if drawn.is_empty():
            continue
        wide_counts = []
        for (rule_layers, space, width, run), limits in zip(RULES, grid):
            if layer not in rule_layers:
                continue
            wide, pairs = judge(drawn, *limits)
            wide_counts.append((wide.count(), width))
            failing += violations(layer, space, width, run, pairs, dbu)

        # layer summary, the wider classes only where a line was found
        count, width = wide_counts[0]
        summary = f"{layer} {count}"
        if count > 0 and len(wide_counts) > 1:
            summary += " (" + ", ".join(f"{more} over {over:g} um"
                                         for more, over in wide_counts[1:]) + ")"
        counts.append(summary)

    if failing:
        return [f"{TOOL}: {name}: FAIL, {plural(len(failing), 'spacing violation')}"] + failing, 1
    if not counts:
        return [f"{TOOL}: {name}: PASS, no metal on {', '.join(layers())}"], 0
    return [f"{TOOL}: {name}: PASS, wide lines {', '.join(counts)}"], 0


def main():
    path = sg13g2.parameter("gds")
    name = sg13g2.parameter("cell")
    report = sg13g2.arguments().get("report", "")
    layout = sg13g2.read_layout(path)
    cell = sg13g2.cell_named(layout, name, path)

    lines, status = verdict(name, layout, cell, path)
    return sg13g2.finish(lines, status, report)


sg13g2.run(TOOL, main)
