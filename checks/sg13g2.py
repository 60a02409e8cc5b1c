# ---------------------------------------------------------------------------
# sg13g2.py
# SG13G2 layers and flat net tracing for the own checks
# ---------------------------------------------------------------------------

import sys

try:
    import klayout.db as pya
except ImportError:
    import pya

# ---------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ---------------------------------------------------------------------------

LAYERS = {
    "activ":      (1, 0),
    "activ_mask": (1, 20),
    "gatpoly":    (5, 0),
    "cont":       (6, 0),
    "nsd_block":  (7, 21),
    "psd":        (14, 0),
    "trans":      (26, 0),
    "thickgateox": (44, 0),
    "nwell":      (31, 0),
    "emwind":     (33, 0),
    "mim":        (36, 0),
    "polyres":    (128, 0),
}

# layers whose shapes mark a device that a guard ring must enclose
DEVICE_MARKERS = ["trans", "emwind", "gatpoly", "mim", "polyres"]

# conductors bottom up, each with the via above it and its label layer
STACK = [
    ("metal1",    (8, 0),   (8, 25),   "via1",    (19, 0)),
    ("metal2",    (10, 0),  (10, 25),  "via2",    (29, 0)),
    ("metal3",    (30, 0),  (30, 25),  "via3",    (49, 0)),
    ("metal4",    (50, 0),  (50, 25),  "via4",    (66, 0)),
    ("metal5",    (67, 0),  (67, 25),  "topvia1", (125, 0)),
    ("topmetal1", (126, 0), (126, 25), "topvia2", (133, 0)),
    ("topmetal2", (134, 0), (134, 25), None,      None),
]


class CheckError(Exception):
    pass


def fail(tool, message):
    sys.stderr.write(f"{tool}: {message}\n")
    sys.exit(2)


def run(tool, main):
    """Run a check's main and exit with its status; status 2 for any error."""
    try:
        status = main()
    except CheckError as error:
        fail(tool, error)
    except Exception as error:  # a crash must never read as a pass or a plain fail
        fail(tool, f"crashed: {type(error).__name__}: {error}")
    sys.exit(status or 0)


def finish(lines, status, report):
    """Write the report of a passing cell, then print the verdict; return the status.

    The report comes first, so that a report which cannot be written never
    leaves a PASS line behind.
    """
    if status == 0 and report:
        try:
            with open(report, "w") as file:
                file.write("\n".join(lines) + "\n")
        except OSError as error:
            raise CheckError(f"cannot write {report}: {error.strerror}")
    print("\n".join(lines))
    return status


def box_text(box, dbu):
    box = box.to_dtype(dbu)
    return f"({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f}) um"


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def arguments():
    """NAME=VALUE words of the command line."""
    given = {}
    for word in sys.argv[1:]:
        if "=" not in word:
            raise CheckError(f"argument '{word}' is not NAME=VALUE")
        name, value = word.split("=", 1)
        given[name] = value
    return given


def parameter(name, default=None):
    value = arguments().get(name, default)
    if value is None or value == "":
        raise CheckError(f"no {name} given ({name}=...)")
    return value


# ---------------------------------------------------------------------------
# Layout reading
# ---------------------------------------------------------------------------

def read_layout(path):
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {str(error).split(' in Layout.read')[0]}")
    if layout.top_cells() == []:
        raise CheckError(f"{path} holds no cell")
    return layout


def cell_named(layout, name, path):
    cell = layout.cell(name)
    if cell is None:
        raise CheckError(f"{path} holds no cell {name}")
    return cell


def region(layout, cell, key):
    layer, datatype = LAYERS[key]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return pya.Region()
    return pya.Region(cell.begin_shapes_rec(index))


# ---------------------------------------------------------------------------
# Flat nets with their labels
# ---------------------------------------------------------------------------

class Nets:
    """Metal1 to TopMetal2 traced through their vias on a flattened cell."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        cell.flatten(-1, True)
        self.l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(layout, cell, []))
        self.conductors = {}
        texts = []
        below = None
        for name, drawing, label, via, via_layer in STACK:
            conductor = self.l2n.make_polygon_layer(layout.layer(*drawing), name)
            self.l2n.connect(conductor)
            if below is not None:
                self.l2n.connect(below, conductor)
            text = self.l2n.make_text_layer(layout.layer(*label), name + "_text")
            self.l2n.connect(conductor, text)
            texts.append((conductor, layout.layer(*label)))
            self.conductors[name] = conductor
            if via is not None:
                below = self.l2n.make_polygon_layer(layout.layer(*via_layer), via)
                self.l2n.connect(conductor, below)
        self.l2n.extract_netlist()

        # label strings of every net, by net id
        self.labels = {}
        for conductor, label_layer in texts:
            for shape in cell.shapes(label_layer).each():
                if not shape.is_text():
                    continue
                text = shape.text
                net = self.l2n.probe_net(conductor, pya.Point(text.x, text.y))
                if net is None:
                    continue
                self.labels.setdefault(net.cluster_id, set()).add(text.string)

    @staticmethod
    def metal1_region(layout, cell):
        index = layout.find_layer(*STACK[0][1])
        if index is None:
            return pya.Region()
        return pya.Region(cell.begin_shapes_rec(index))

    def net_at(self, conductor, point):
        """The net of a conductor at a point, or None where there is none."""
        return self.l2n.probe_net(self.conductors[conductor], point)

    def names_at(self, conductor, point):
        """Label strings of the net at a point: None for no metal, an empty set for no label."""
        net = self.net_at(conductor, point)
        if net is None:
            return None
        return self.labels.get(net.cluster_id, set())


def net_field(names):
    """One field for a terminal: none (no metal), ? (no label), or the labels joined by commas."""
    if names is None:
        return "none"
    if not names:
        return "?"
    return ",".join(sorted(names))
