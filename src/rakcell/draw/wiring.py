# ==============================================================================
# wiring.py : nets drawn as boxes, via stacks and escapes
# ==============================================================================
# Lengths in um. Every wire is drawn through a Wiring so that each box keeps
# its net, and a box of one net that comes within a layer's spacing of a box
# of another net on the same layer is refused before the kit's decks run.

import klayout.db as db

from rakcell import kit

# least spacing a layer's wires keep here, the wide-line value where one applies
SPACE = {
    "Metal1":    kit.METAL1_WIDE_SPACE,
    "Metal2":    kit.METAL_WIDE_SPACE,
    "Metal3":    kit.METAL_WIDE_SPACE,
    "Metal4":    kit.METAL_WIDE_SPACE,
    "Metal5":    kit.METAL_WIDE_SPACE,
    "TopMetal1": kit.TOPMETAL1_SPACE,
    "TopMetal2": kit.TOPMETAL2_WIDE_SPACE,
}

PAD = 0.50      # via stack pad for a single cut column


class WiringError(ValueError):
    """Two nets' wires too close on one layer, or an escape with no room."""


class Wiring:
    def __init__(self, canvas):
        self.canvas = canvas
        self.boxes  = []        # (net, layer, (x0, y0, x1, y1))

    # --------------------------------------------------------------------------
    # Drawing
    # --------------------------------------------------------------------------

    def rect(self, net, layer, x0, y0, x1, y1):
        box = (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.canvas.rect(layer, *box)
        self.boxes.append((net, layer, box))
        return box

    def stack(self, net, bottom, top, x0, y0, x1, y1):
        """Pads from BOTTOM to TOP over one box, joined by cut arrays."""
        box = (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.canvas.via_stack(bottom, top, *box)
        metals = kit.METALS[kit.METALS.index(bottom):kit.METALS.index(top) + 1]
        for metal in metals:
            grow = 0.0
            if metal == "TopMetal1":
                short = min(box[2] - box[0], box[3] - box[1])
                grow  = max(kit.TOPVIA1_ENCLOSE - kit.TOPVIA1_METAL5_ENCLOSE, (kit.TOPMETAL1_WIDTH - short) / 2)
            self.boxes.append((net, metal, (box[0] - grow, box[1] - grow, box[2] + grow, box[3] + grow)))
        return box

    def pin(self, net, layer, x0, y0, x1, y1):
        self.canvas.pin(layer, net, x0, y0, x1, y1)

    # --------------------------------------------------------------------------
    # Own check
    # --------------------------------------------------------------------------

    def clashes(self):
        """Pairs of boxes of unlike nets that break a layer's spacing."""
        found = []
        by_layer = {}
        for net, layer, box in self.boxes:
            by_layer.setdefault(layer, []).append((net, box))
        for layer, items in by_layer.items():
            space = SPACE.get(layer, 0.0)
            items.sort(key=lambda item: item[1][0])
            for i, (net, a) in enumerate(items):
                for other, b in items[i + 1:]:
                    if b[0] >= a[2] + space:
                        break
                    if other == net:
                        continue
                    if _gap(a, b) < space - 1e-9:
                        found.append((layer, net, a, other, b))
        return found

    def check(self):
        found = self.clashes()
        if found:
            layer, net, a, other, b = found[0]
            raise WiringError(f"{len(found)} wiring clashes; first on {layer}: {net} {_text(a)} "
                              f"against {other} {_text(b)}")


def _gap(a, b):
    dx = max(b[0] - a[2], a[0] - b[2], 0.0)
    dy = max(b[1] - a[3], a[1] - b[3], 0.0)
    if dx == 0.0 and dy == 0.0:
        return -1.0
    return max(dx, dy) if min(dx, dy) == 0.0 else (dx * dx + dy * dy) ** 0.5


def _text(box):
    return "(" + ", ".join(f"{v:.3f}" for v in box) + ")"


# ------------------------------------------------------------------------------
# Shapes of placed cells
# ------------------------------------------------------------------------------

def region(layout, cell, name, purpose=kit.DRAWING):
    """Merged shapes of layer NAME under CELL, all levels, in database units."""
    index = layout.find_layer(*kit.layer(name, purpose))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def free(layout, cell, name, box, space):
    """True when BOX (um) keeps SPACE from every shape of layer NAME under CELL."""
    dbu  = layout.dbu
    grow = int(round(space / dbu)) - 1
    probe = db.Region(db.Box(*(int(round(v / dbu)) for v in box))).sized(max(grow, 0))
    return (region(layout, cell, name) & probe).is_empty()


def pins(layout, cell):
    """{net: [(layer name, (x0, y0, x1, y1))]} of CELL's own pin shapes, in um."""
    names = {number: name for name, number in kit.LAYERS.items()}
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != kit.PIN or info.layer not in names:
            continue
        labels = [shape.dtext for shape in cell.shapes(layout.layer(info.layer, kit.TEXT)).each() if shape.is_text()]
        for shape in cell.shapes(index).each():
            box = shape.dbbox()
            for text in labels:
                if box.contains(db.DPoint(text.x, text.y)):
                    found.setdefault(text.string, []).append(
                        (names[info.layer], (box.left, box.bottom, box.right, box.top)))
                    break
    return found
