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
LI_STRAP = 0.23      # li over a column of licons where m1 does not run
IMPLANT = 0.2        # implant beyond diffusion or tap
LVTN = 0.3           # lvtn beyond the gates
WELL = 0.3           # nwell beyond pdiff or ntap
END_CAP = 0.25       # poly beyond diffusion on the side away from the contact
PAD_GAP = 0.35       # diffusion to gate contact pad
PAD_HEIGHT = 0.45
TAP_WIDTH = 0.45
BREAK = "|"           # diffusion break inside a Row's nets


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
    pad above or below the strip, as pads[n] says ("top" or "bottom"), or pads names one side for all. A BREAK in
    nets ends the diffusion and starts another after gap, so that islands share one gate line. length may be a
    list, one entry a gate. The row keeps the x ranges of its columns so that a cell script can route over them.

    With strap set, m1 covers only that much of each column, at the end away from the pads, and a narrow li
    strap carries the rest, which keeps a drain's coupling to its gate and source low. Columns of the nets in
    bare are contacted in that foot alone.
    """

    def __init__(self, canvas, x, y, width, length, nets, pads, kind="n", lvt=True, sd=0.6, gap=0.6, strap=None,
                 bare=()):
        self.canvas, self.x, self.y, self.width, self.length = canvas, x, y, width, length
        self.nets, self.kind = nets, kind
        self.columns = []   # (net, x1, x2) of every source/drain
        self.gates = []     # (net, x1, x2, pad box) of every gate
        islands = []
        lengths = iter(length) if isinstance(length, (list, tuple)) else None
        here = start = x
        column_next = True
        for net in nets:
            if net == BREAK:
                islands.append((start, here))
                here += gap
                start, column_next = here, True
            elif column_next:
                self.columns.append((net, here, here + sd))
                here += sd
                column_next = False
            else:
                gate_length = next(lengths) if lengths else length
                self.gates.append((net, here, here + gate_length))
                here += gate_length
                column_next = True
        islands.append((start, here))
        self.right = here
        self.top = y + width

        for x1, x2 in islands:
            canvas.rect("diff", x1, y, x2, self.top)
        for net, x1, x2 in self.columns:
            if not strap:
                contacted_diffusion(canvas, x1, y, x2, self.top)
                continue
            canvas.rect("diff", x1, y, x2, self.top)
            foot = db.DBox(x1, self.top - strap, x2, self.top) if pads == "bottom" else db.DBox(x1, y, x2, y + strap)
            box = foot if net in bare else db.DBox(x1, y, x2, self.top)
            canvas.cuts("licon", box, LICON, LICON_SPACE, LICON_INSET)
            middle = (x1 + x2) / 2
            canvas.rect("li", middle - LI_STRAP / 2, box.bottom, middle + LI_STRAP / 2, box.top)
            canvas.via(foot.left, foot.bottom, foot.right, foot.top, "li", "m1")

        sides = [pads] * len(self.gates) if isinstance(pads, str) else pads
        self.gates = [(net, x1, x2, self._gate(x1, x2, side)) for (net, x1, x2), side in zip(self.gates, sides)]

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


def tap_strip(canvas, x1, y1, x2, kind="p"):
    """A straight tap with li and m1, for a tie between two rows."""
    box = contacted_diffusion(canvas, x1, y1, x2, y1 + TAP_WIDTH, base="tap", metal="m1")
    implant = "psdm" if kind == "p" else "nsdm"
    canvas.rect(implant, x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y1 + TAP_WIDTH + IMPLANT)
    return box


# ROUTING
# Each row has m2 tracks for its sources and drains on one side and for its gates on the other. Columns and
# pads reach their tracks on m1, and m3 trunks join a net's tracks across rows.
TRACK = 0.5
TRACK_PITCH = 1.0
PIN = 2.0            # shortest m3 piece for a port
TRACK_CLEAR = 0.5    # from a tap strip or a row to the nearest track
STRIP_CLEAR = 0.1    # more between the last track and the diffusion, for lvtn and the implants
STRAP = 1.0          # m1 over the foot of each column; li alone above keeps drain to source coupling low


class Router:
    """Quiet nets get the track next to their row, a free track beside it, and free slots beside their trunks."""

    def __init__(self, canvas, quiet=()):
        self.canvas, self.quiet = canvas, set(quiet)
        self.tracks = []   # [net, y1, y2, x spans]

    def track(self, net, y1):
        entry = [net, y1, y1 + TRACK, []]
        self.tracks.append(entry)
        return entry

    def drop(self, entry, x1, x2, y):
        """An m1 stub from y to a track, with its via."""
        net, y1, y2, spans = entry
        self.canvas.rect("m1", x1, min(y1, y), x2, max(y2, y))
        self.canvas.via(x1, y1, x2, y2, "m1", "m2")
        spans.append((x1, x2))

    def finish(self, left, right, top, ports=()):
        """Draw the tracks and trunks. Every port gets an m3 trunk, labelled at its middle, where the level above
        can land; a port with no track gets a short piece of its own below top."""
        quiet = self.quiet
        canvas = self.canvas
        slots = []
        x = left + TRACK
        while x + TRACK <= right:
            slots.append([x, []])
            x += TRACK_PITCH

        nets = {}
        for entry in self.tracks:
            nets.setdefault(entry[0], []).append(entry)

        trunks = []
        for net, entries in nets.items():
            if len(entries) < 2 and net not in ports:
                continue
            low = min(entry[1] for entry in entries)
            high = max(entry[2] for entry in entries)
            if high - low < PIN:
                low, high = (low + high - PIN) / 2, (low + high + PIN) / 2
            centres = [(x1 + x2) / 2 for entry in entries for x1, x2 in entry[3]]
            trunks.append((net, low, high, sum(centres) / len(centres)))
        for net in ports:
            if net not in nets:
                trunks.append((net, top - PIN, top, (left + right) / 2))

        where = {}
        for net, low, high, preferred in sorted(trunks, key=lambda trunk: (trunk[0] not in quiet, trunk[1] - trunk[2])):
            free = [slot for slot in slots
                    if all(high + TRACK_PITCH <= other_low or low - TRACK_PITCH >= other_high
                           for other_low, other_high in slot[1])]
            if not free:
                raise RuntimeError(f"no room for the trunk of {net}")
            slot = min(free, key=lambda slot: abs(slot[0] - preferred))
            index = slots.index(slot)
            for other in slots[max(0, index - 1):index + 2] if net in quiet else [slot]:
                other[1].append((low, high))
            x = slot[0]
            where[net] = x
            canvas.rect("m3", x - TRACK / 2, low, x + TRACK / 2, high)
            if net in ports:
                canvas.label("m3", net, x, (low + high) / 2)

        for net, y1, y2, spans in self.tracks:
            xs = [x for span in spans for x in span]
            if net in where:
                x = where[net]
                xs += [x - TRACK / 2, x + TRACK / 2]
                canvas.via(x - TRACK / 2, y1, x + TRACK / 2, y2, "m2", "m3")
            canvas.rect("m2", min(xs), y1, max(xs), y2)
        return where


def with_dummies(nets, length, kind="n"):
    """nets and lengths with a dummy at each end, tied to the supply. A dummy shares the end column when that
    is the supply, and stands on its own diffusion otherwise, so that LVS finds it shorted."""
    supply = "vss" if kind == "n" else "vdd"
    head = [supply, supply] if nets[0] == supply else [supply, supply, supply, BREAK]
    tail = [supply, supply] if nets[-1] == supply else [BREAK, supply, supply, supply]
    if isinstance(length, (list, tuple)):
        length = [length[0]] + list(length) + [length[-1]]
    return head + list(nets) + tail, length


def span(nets, length, sd=0.6, gap=0.6):
    columns, gates = _split(nets)
    lengths = length if isinstance(length, (list, tuple)) else [length] * len(gates)
    return len(columns) * sd + sum(lengths) + nets.count(BREAK) * gap


def routed_row(canvas, router, strip_y, x, width, length, nets, routed, kind="n", lvt=True, flip=False, bare=()):
    """A row between the tap strip at strip_y and the next one up, with its source/drain tracks on one side and
    its pads and gate tracks on the other: pads on top, or at the bottom when flipped.

    Supply columns (vss in an n row, vdd in a p row) run to the strip on their side, and supply gates, which are
    the dummies', to the strip on theirs. Other nets in routed get a track each. Returns the row and the y of
    the next strip.
    """
    supply = "vss" if kind == "n" else "vdd"
    columns, gates = _split(nets)
    drains = _unique(net for net in columns if net in routed and net != supply)
    inputs = _unique(net for net in gates if net in routed and net != supply)
    first_track = strip_y + TAP_WIDTH + TRACK_CLEAR
    tracks = {}

    def bundle(names, start, row_below):
        quiet = [net for net in names if net in router.quiet]
        loud = [net for net in names if net not in router.quiet]
        order = quiet + [None] * bool(quiet and loud) + loud
        for index, net in enumerate(order if row_below else order[::-1]):
            if net:
                tracks[net] = router.track(net, start + index * TRACK_PITCH)
        return start + len(order) * TRACK_PITCH

    if flip:
        row_y = bundle(inputs, first_track, False) + PAD_HEIGHT + PAD_GAP
        row = Row(canvas, x, row_y, width, length, nets, "bottom", kind=kind, lvt=lvt, strap=STRAP, bare=bare)
        next_strip = bundle(drains, row.top + STRIP_CLEAR + TRACK_CLEAR, True)
        foot, gate_end, supply_end = row.top - STRAP, lambda pad: pad.top, next_strip + TAP_WIDTH
        pad_end = strip_y
    else:
        row_y = bundle(drains, first_track, False) + STRIP_CLEAR
        row = Row(canvas, x, row_y, width, length, nets, "top", kind=kind, lvt=lvt, strap=STRAP, bare=bare)
        next_strip = bundle(inputs, row.top + PAD_GAP + PAD_HEIGHT + TRACK_CLEAR, True)
        foot, gate_end, supply_end = row.y + STRAP, lambda pad: pad.bottom, strip_y
        pad_end = next_strip + TAP_WIDTH

    for net, x1, x2 in row.columns:
        if net == supply:
            canvas.rect("m1", x1, supply_end, x2, foot)
        elif net in tracks:
            router.drop(tracks[net], x1, x2, foot)
    for net, x1, x2, pad in row.gates:
        if net == supply:
            canvas.rect("m1", pad.left, pad_end, pad.right, gate_end(pad))
        elif net in tracks:
            router.drop(tracks[net], pad.left, pad.right, gate_end(pad))
    return row, next_strip


def _split(nets):
    """Column nets and gate nets of a Row's list."""
    columns, gates = [], []
    column_next = True
    for net in nets:
        if net == BREAK:
            column_next = True
        elif column_next:
            columns.append(net)
            column_next = False
        else:
            gates.append(net)
            column_next = True
    return columns, gates


def _unique(nets):
    seen = []
    for net in nets:
        if net not in seen:
            seen.append(net)
    return seen
