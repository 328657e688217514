"""Drawing helpers for the lumquad analog cells on SKY130, in um."""

from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

# Cut between a layer and the one above: (cut, size, space, enclosure on every side)
CUTS = {
    ("li", "m1"): ("mcon", 0.17, 0.19, 0.06),
    ("m1", "m2"): ("via1", 0.15, 0.17, 0.085),
    ("m2", "m3"): ("via2", 0.20, 0.20, 0.085),
    ("m3", "m4"): ("via3", 0.20, 0.20, 0.09),
}
METALS = ["li", "m1", "m2", "m3", "m4"]

LICON = 0.17
LICON_SPACE = 0.17
LICON_INSET = 0.09   # covers the diffusion's 0.06 and li's 0.08
IMPLANT = 0.2        # implant beyond diffusion or tap
LVTN = 0.3           # lvtn beyond the gates
WELL = 0.3           # nwell beyond pdiff or ntap
END_CAP = 0.25       # poly beyond diffusion on the side away from the contact
PAD_GAP = 0.35       # diffusion to gate contact pad
PAD_HEIGHT = 0.45
TAP_WIDTH = 0.45


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box)
        return box

    def label(self, metal, text, x, y):
        self.cell.shapes(self.layout.layer(*LABELS[metal])).insert(db.DText(text, x, y))

    def cuts(self, layer, box, size, space, inset):
        """Fill box, less inset, with a centred array of square cuts."""
        width, height = box.width() - 2 * inset - 0.01, box.height() - 2 * inset - 0.01
        columns = max(1, int((width + space) // (size + space)))
        rows = max(1, int((height + space) // (size + space)))
        pitch = size + space
        x0 = box.center().x - ((columns - 1) * pitch + size) / 2
        y0 = box.center().y - ((rows - 1) * pitch + size) / 2
        for column in range(columns):
            for row in range(rows):
                x, y = x0 + column * pitch, y0 + row * pitch
                self.rect(layer, snap(x), snap(y), snap(x) + size, snap(y) + size)

    def via(self, x1, y1, x2, y2, lower, upper):
        """Metal pads on every layer from lower to upper, joined by cut arrays."""
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        levels = METALS[METALS.index(lower):METALS.index(upper) + 1]
        for metal in levels:
            self.rect(metal, box.left, box.bottom, box.right, box.top)
        for below, above in zip(levels, levels[1:]):
            cut, size, space, inset = CUTS[(below, above)]
            self.cuts(cut, box, size, space, inset)
        return box

    def pin(self, metal, text, x1, y1, x2, y2):
        """A labelled piece of metal."""
        box = self.rect(metal, x1, y1, x2, y2)
        self.label(metal, text, box.center().x, box.center().y)

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


def snap(value, grid=0.005):
    return round(value / grid) * grid


def contacted_diffusion(canvas, x1, y1, x2, y2, base="diff", metal="m1"):
    """Licon column over a diffusion or tap box, with li and metal straps over its whole length."""
    box = canvas.rect(base, x1, y1, x2, y2)
    canvas.cuts("licon", box, LICON, LICON_SPACE, LICON_INSET)
    canvas.rect("li", x1, y1, x2, y2)
    if metal != "li":
        canvas.via(x1, y1, x2, y2, "li", metal)
    return box


class Row:
    """A diffusion strip of gates in series: nets alternate source/drain, gate, source/drain, ...

    Every source/drain column gets a licon, li and m1 strap the height of the strip. Each gate gets a contact
    pad above or below the strip, as pads[n] says ("top" or "bottom"). The row keeps the x ranges of its
    columns so that a cell script can route over them.
    """

    def __init__(self, canvas, x, y, width, length, nets, pads, kind="n", lvt=True, sd=0.6, straps=None):
        self.canvas, self.x, self.y, self.width, self.length = canvas, x, y, width, length
        self.nets, self.kind = nets, kind
        self.columns = []   # (net, x1, x2) of every source/drain
        self.gates = []     # (net, x1, x2, pad box) of every gate
        here = x
        for index, net in enumerate(nets):
            if index % 2 == 0:
                self.columns.append((net, here, here + sd))
                here += sd
            else:
                self.gates.append((net, here, here + length))
                here += length
        self.right = here
        self.top = y + width

        canvas.rect("diff", x, y, self.right, self.top)
        for net, x1, x2 in self.columns:
            strap_x1, strap_x2 = x1, x2
            contacted_diffusion(canvas, strap_x1, y, strap_x2, self.top)

        drawn = []
        for (net, x1, x2), side in zip(self.gates, pads):
            drawn.append((net, x1, x2, self._gate(x1, x2, side)))
        self.gates = drawn

        implant = "nsdm" if kind == "n" else "psdm"
        bottom = min([y] + [pad.bottom for *_, pad in self.gates])
        top = max([self.top] + [pad.top for *_, pad in self.gates])
        canvas.rect(implant, x - IMPLANT, bottom - IMPLANT, self.right + IMPLANT, top + IMPLANT)
        if lvt:
            canvas.rect("lvtn", x - LVTN, y - END_CAP - LVTN, self.right + LVTN, self.top + END_CAP + LVTN)

    def _gate(self, x1, x2, side):
        canvas = self.canvas
        if side == "top":
            pad_y1 = self.top + PAD_GAP
            pad_y2 = pad_y1 + PAD_HEIGHT
            canvas.rect("poly", x1, self.y - END_CAP, x2, pad_y2)
        else:
            pad_y2 = self.y - PAD_GAP
            pad_y1 = pad_y2 - PAD_HEIGHT
            canvas.rect("poly", x1, pad_y1, x2, self.top + END_CAP)
        pad = db.DBox(x1, pad_y1, x2, pad_y2)
        canvas.cuts("licon", pad, LICON, LICON_SPACE, 0.14)
        canvas.rect("npc", x1 - 0.1, pad_y1 - 0.1, x2 + 0.1, pad_y2 + 0.1)
        canvas.rect("li", x1, pad_y1, x2, pad_y2)
        canvas.via(x1 + 0.2, pad_y1, x2 - 0.2, pad_y2, "li", "m1")
        return db.DBox(x1 + 0.2, pad_y1, x2 - 0.2, pad_y2)

    def column(self, net):
        return [(x1, x2) for name, x1, x2 in self.columns if name == net]

    def gate(self, net):
        return [(x1, x2, pad) for name, x1, x2, pad in self.gates if name == net]


def tap_ring(canvas, x1, y1, x2, y2, kind="p", width=TAP_WIDTH):
    """A closed tap ring whose inner edge is the box given, with li and m1 over it.

    An n ring also draws its nwell over the whole box, since it ties a PMOS well.
    """
    outer = (x1 - width, y1 - width, x2 + width, y2 + width)
    implant = "psdm" if kind == "p" else "nsdm"
    sides = [
        (outer[0], outer[1], outer[2], y1),
        (outer[0], y2, outer[2], outer[3]),
        (outer[0], y1, x1, y2),
        (x2, y1, outer[2], y2),
    ]
    for left, bottom, right, top in sides:
        for layer in ("tap", "li", "m1"):
            canvas.rect(layer, left, bottom, right, top)
        canvas.rect(implant, left - IMPLANT, bottom - IMPLANT, right + IMPLANT, top + IMPLANT)

    # Cuts stop short of the corners, where the sides' arrays would meet
    for index, (left, bottom, right, top) in enumerate(sides):
        if index < 2:
            box = db.DBox(left + 0.2, bottom, right - 0.2, top)
        else:
            box = db.DBox(left, bottom + 0.3, right, top - 0.3)
        canvas.cuts("licon", box, LICON, LICON_SPACE, LICON_INSET)
        canvas.cuts("mcon", box, 0.17, 0.19, 0.06)

    if kind == "n":
        canvas.rect("nwell", outer[0] - WELL, outer[1] - WELL, outer[2] + WELL, outer[3] + WELL)
    return db.DBox(*outer)
