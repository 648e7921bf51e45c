"""Drawing of the clamped pump cp on sky130, placed and wired for this block."""
import math
import pathlib
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "rpm": (86, 20), "polyres": (66, 13),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
GRID = 0.005

# contact rows and bus pitch
SD = 0.5           # source or drain strip between gates, room for one licon column
STRIP = 0.26       # met1 strip over a diffusion column, wide enough for a via1
BUS = 0.3          # met2 bus width
BUS_PITCH = 0.6


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, kind = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))

    def label(self, layer, x, y, text):
        number, kind = LAYERS[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABELS[layer][0],
                                  texttype=LABELS[layer][1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    # contact stacks
    def via1(self, x, y):
        self.square("via1", x, y, 0.15)
        self.rect("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.rect("met2", x - 0.16, y - 0.15, x + 0.16, y + 0.15)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)
        self.rect("met2", x - 0.15, y - 0.185, x + 0.15, y + 0.185)
        self.rect("met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def via3(self, x, y):
        self.square("via3", x, y, 0.2)
        self.rect("met3", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
        self.rect("met4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def mcon(self, x, y):
        self.square("mcon", x, y, 0.17)
        self.rect("met1", x - 0.115, y - 0.145, x + 0.115, y + 0.145)

    def licon_column(self, x, y0, y1, enclosure, mcons=True):
        """licon column centred on x over y0..y1, with its li strip; returns the li extent."""
        count = max(1, int((y1 - y0 - 2 * enclosure + 0.17) // 0.34))
        span = count * 0.34 - 0.17
        start = (y0 + y1) / 2 - span / 2
        for index in range(count):
            self.square("licon", x, start + index * 0.34 + 0.085, 0.17)
        self.rect("li", x - 0.085, start - 0.08, x + 0.085, start + span + 0.08)
        if mcons:
            count = max(1, int((span + 0.16 - 0.17 + 0.19) // 0.36))
            first = start - 0.08 + (span + 0.16 - (count * 0.36 - 0.19)) / 2 + 0.085
            for index in range(count):
                self.square("mcon", x, first + index * 0.36, 0.17)
            self.rect("met1", x - STRIP / 2, first - 0.145, x + STRIP / 2,
                      first + (count - 1) * 0.36 + 0.145)
        return start, start + span


def read_devices(name):
    """Devices of one subcircuit in circuits/NAME.spice as {instance: fields}. The drawing
    takes every size and net from here, so a patched schematic reaches the layout too."""
    devices, inside = {}, False
    for line in (ROOT / "circuits" / f"{name}.spice").read_text().splitlines():
        words = line.split("$")[0].split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == name
            continue
        if words[0].lower().startswith(".ends"):
            inside = False
            continue
        if not inside or words[0][0] not in "xX":
            continue
        values = {key: float(value) for key, value in
                  (word.split("=") for word in words if "=" in word)}
        terminals = [word for word in words[1:] if "=" not in word]
        model = terminals.pop()
        devices[words[0]] = dict(model=model, nets=terminals, **values)
    return devices


class Row:
    """Devices side by side on one baseline. Sources and drains rise to the channel above and
    gates drop to the channel below, so a row sets nothing about its neighbours but its nets."""

    def __init__(self, kind, gap=0.6):
        self.kind = kind
        self.gap = gap
        self.pieces = []

    def device(self, w, l, drain, gate, source, nf=1, lvt=False):
        fingers = [(gate, source, drain) if index % 2 == 0 else (gate, drain, source)
                   for index in range(nf)]
        self.pieces.append(("mos", w / nf, l, fingers, lvt))

    def add(self, device, most=4.0, nf=None):
        """A schematic device in fingers of at most `most` um, or in its own count nf."""
        drain, gate, source, _ = device["nets"]
        count = nf or int(device.get("nf", 0)) or math.ceil(device["w"] / most - 1e-9)
        self.device(device["w"], device["l"], drain, gate, source, nf=count,
                    lvt=device["model"].endswith("lvt"))

    def fingers(self, w, l, fingers, lvt=False):
        self.pieces.append(("mos", w, l, fingers, lvt))

    def dummy(self, w, l, rail, lvt=False):
        """A dummy on its own diffusion, every terminal on the rail, which LVS drops."""
        self.pieces.append(("mos", w, l, [(rail, rail, rail)], lvt))

    def tap(self, rail):
        self.pieces.append(("tap", rail))

    def height(self):
        return max(piece[1] for piece in self.pieces if piece[0] == "mos")

    def width(self):
        total = 0
        for piece in self.pieces:
            if piece[0] == "tap":
                total += 0.41 + self.gap
            else:
                total += len(piece[3]) * (SD + piece[2]) + SD + self.gap
        return total - self.gap

    def nets(self):
        below, above = [], []
        for piece in self.pieces:
            if piece[0] == "tap":
                above.append(piece[1])
                continue
            for gate, left, right in piece[3]:
                below.append(gate)
                above += [left, right]
        return below, above

    def draw(self, d, x, y):
        """Returns the strips rising (x, net, y) and the gate heads (x, net, y)."""
        rising, heads = [], []
        height = self.height()
        cursor = x
        spans = []
        for piece in self.pieces:
            if piece[0] == "tap":
                left, right = cursor, cursor + 0.41
                d.rect("tap", left, y, right, y + height)
                d.licon_column((left + right) / 2, y, y + height, 0.12)
                rising.append(((left + right) / 2, piece[1], y))
                spans.append((left, right, "tap", False))
                cursor = right + self.gap
                continue
            _, w, l, fingers, lvt = piece
            nets = [fingers[0][1]]
            for gate, source, drain in fingers:
                if source != nets[-1]:
                    raise ValueError(f"shared diffusion joins {nets[-1]} and {source}")
                nets.append(drain)
            for index, net in enumerate(nets):
                centre = cursor + SD / 2 + index * (SD + l)
                d.licon_column(centre, y, y + w, 0.06)
                rising.append((centre, net, y))
            for index, (gate, _, _) in enumerate(fingers):
                gx = cursor + SD + index * (SD + l)
                centre = gx + l / 2
                head = max(l, 0.27)
                d.rect("poly", gx, y - 0.3, gx + l, y + w + 0.13)
                d.rect("poly", centre - head / 2, y - 0.65, centre + head / 2, y - 0.3)
                d.square("licon", centre, y - 0.485, 0.17)
                d.rect("npc", centre - head / 2 - 0.1, y - 0.67, centre + head / 2 + 0.1, y - 0.3)
                d.rect("li", centre - 0.085, y - 0.67, centre + 0.085, y - 0.3)
                d.mcon(centre, y - 0.485)
                heads.append((centre, gate, y - 0.485))
            right = cursor + len(fingers) * (SD + l) + SD
            d.rect("diff", cursor, y, right, y + w)
            spans.append((cursor, right, "mos", lvt))
            cursor = right + self.gap
        # implants meet halfway across each gap
        own, other = ("nsdm", "psdm") if self.kind == "n" else ("psdm", "nsdm")
        for index, (left, right, what, lvt) in enumerate(spans):
            grow_left = self.gap / 2 if index else 0.2
            grow_right = self.gap / 2 if index < len(spans) - 1 else 0.2
            d.rect(own if what == "mos" else other, left - grow_left, y - 0.2,
                   right + grow_right, y + height + 0.2)
            if lvt:
                d.rect("lvtn", left - max(grow_left, 0.18), y - 0.25,
                       right + max(grow_right, 0.18), y + height + 0.2)
        if self.kind == "p":
            d.rect("nwell", x - 0.4, y - 0.45, cursor - self.gap + 0.4, y + height + 0.4)
        self.right = cursor - self.gap
        return rising, heads


class Channel:
    """Horizontal met2 tracks, one a net, between the row below and the row above."""

    def __init__(self, nets):
        self.nets = list(dict.fromkeys(nets))

    def height(self):
        return BUS_PITCH * len(self.nets) + 0.3

    def track(self, net):
        return self.y + 0.3 + BUS_PITCH * self.nets.index(net) + BUS / 2 - 0.15

    def draw(self, d, y, rising, heads, spine):
        """Rising strips come from below and gate heads from above, never both in one channel,
        so that no strip crosses a stub. spine maps a net to its met3 column."""
        assert not (rising and heads)
        self.y = y
        reach = {}
        for x, net, bottom in rising:
            if net not in self.nets:
                continue
            top = self.track(net)
            d.rect("met1", x - STRIP / 2, bottom, x + STRIP / 2, top + 0.16)
            d.via1(x, top)
            reach.setdefault(net, []).append(x)
        for x, net, head in heads:
            if net not in self.nets:
                continue
            bottom = self.track(net)
            d.rect("met1", x - 0.115, bottom - 0.16, x + 0.115, head)
            d.via1(x, bottom)
            reach.setdefault(net, []).append(x)
        for net, xs in reach.items():
            if net in spine:
                xs = xs + [spine[net]]
                d.via2(spine[net], self.track(net))
            d.rect("met2", min(xs) - 0.16, self.track(net) - BUS / 2,
                   max(xs) + 0.16, self.track(net) + BUS / 2)
        return {net: self.track(net) for net in reach}


SPINE_PITCH = 0.8


def stack(d, x, y, rows, spine_x=None, ports=()):
    """Rows bottom to top, each with its gate channel below and its strip channel above.
    A net met in more than one channel, or named in ports, gets a met3 column in the spine
    at spine_x. Returns the columns as {net: (x, bottom, top)} and the stack's top."""
    plan = []
    for row in rows:
        below, above = row.nets()
        plan.append((Channel(below), row, Channel(above)))
    count = {}
    for below, _, above in plan:
        for net in below.nets + above.nets:
            count[net] = count.get(net, 0) + 1
    shared = [net for net in count if count[net] > 1 or net in ports]
    if spine_x is None:
        spine_x = x + max(row.width() for row in rows) + 1.0
    spine = {net: spine_x + 0.3 + SPINE_PITCH * index for index, net in enumerate(shared)}
    tracks = {}
    cursor = y
    for below, row, above in plan:
        baseline = cursor + below.height() + 0.75
        rising, heads = row.draw(d, x, baseline)
        for net, ty in below.draw(d, cursor, [], heads, spine).items():
            tracks.setdefault(net, []).append(ty)
        cursor = baseline + row.height() + 0.45
        for net, ty in above.draw(d, cursor, rising, [], spine).items():
            tracks.setdefault(net, []).append(ty)
        cursor += above.height() + 0.3
    columns = {}
    for net, cx in spine.items():
        low, high = min(tracks[net]), max(tracks[net])
        d.rect("met3", cx - 0.15, low - 0.165, cx + 0.15, max(high + 0.165, low + 0.8))
        columns[net] = (cx, low, high)
    return columns, cursor


def source_rows(core):
    """Rows of the up, down, replica and reference sources, common-centroid with end dummies."""
    def unit(name):
        device = core[name]
        drain, gate, source, _ = device["nets"]
        count = int(device.get("nf", 1))
        return device["w"] / count, device["l"], count, drain, gate, source

    # ABBA by single fingers centres the down source and its replica on each other. Six
    # fingers each cannot be paired with a shared drain, so both row ends are drains and
    # the end dummies stand on their own diffusion.
    w, l, count, *main = unit("XDn")
    replica = unit("XDnr")[3:]
    assert unit("XDnr")[:3] == (w, l, count) == (10, 2, 6)
    rail = main[2]
    fingers = []
    for index, which in enumerate("ABBAABBAABBA"):
        drain, gate, source = main if which == "A" else replica
        fingers.append((gate, drain, source) if index % 2 == 0 else (gate, source, drain))
    down = Row("n")
    down.tap(rail)
    down.dummy(w, l, rail)
    # A tap at the middle keeps every diffusion within the latch-up distance, with dummies
    # either side so that the middle fingers see the same edge as the outer ones.
    down.fingers(w, l, fingers[:6])
    down.dummy(w, l, rail)
    down.tap(rail)
    down.dummy(w, l, rail)
    down.fingers(w, l, fingers[6:])
    down.dummy(w, l, rail)
    down.tap(rail)

    # Pairs in ABBA order centre the up source and its replica, and a pair shares its drain,
    # so the row ends on vdd and the end dummies share that diffusion.
    w, l, count, *main = unit("XUp")
    replica = unit("XUpr")[3:]
    assert unit("XUpr")[:3] == (w, l, count) == (10, 1, 12)
    rail = main[2]
    dummy = (rail, rail, rail)
    fingers = []
    for which in "ABBAABBAABBA":
        drain, gate, source = main if which == "A" else replica
        fingers += [(gate, source, drain), (gate, drain, source)]
    up = Row("p")
    up.tap(rail)
    up.fingers(w, l, [dummy] + fingers[:12] + [dummy])
    up.tap(rail)
    up.fingers(w, l, [dummy] + fingers[12:] + [dummy])
    up.tap(rail)

    # The six code-0 fingers sit as pairs at both ends and the middle, the rest between.
    # The groups of one and three fingers put a drain at each row end, so the end dummies
    # stand on their own diffusion.
    groups = {name: unit(name) for name in ("XRs0", "XRs1", "XRs2", "XRs3")}
    assert {group[:2] for group in groups.values()} == {(w, l)}
    assert [groups[name][2] for name in sorted(groups)] == [3, 1, 2, 6]

    def pair(name):
        _, _, _, drain, gate, source = groups[name]
        return [(gate, source, drain), (gate, drain, source)]

    first, last = groups["XRs0"], groups["XRs1"]
    fingers = [(first[4], first[3], first[5])]
    for name in ("XRs3", "XRs0", "XRs3", "XRs2", "XRs3"):
        fingers += pair(name)
    fingers.append((last[4], last[5], last[3]))
    reference = Row("p")
    reference.tap(rail)
    reference.dummy(w, l, rail)
    reference.fingers(w, l, fingers[:7] + [dummy])
    reference.tap(rail)
    reference.fingers(w, l, [dummy] + fingers[7:])
    reference.dummy(w, l, rail)
    reference.tap(rail)
    return down, up, reference


COLOURS = [("nwell", "#e8e0c8"), ("diff", "#5aa05a"), ("tap", "#5aa05a"), ("poly", "#d04040"),
           ("li", "#a070c0"), ("met1", "#4070d0"), ("met2", "#d0a030"), ("met3", "#30b0b0"),
           ("met4", "#808080"), ("capm", "#404040")]


def plot(cell, path):
    """A small picture of the drawing, layer by layer, for the docs."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    from matplotlib.collections import PolyCollection
    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = pyplot.subplots(figsize=(6, 6 * (y1 - y0) / (x1 - x0)), dpi=150)
    for name, colour in COLOURS:
        number, kind = LAYERS[name]
        shapes = [polygon.points for polygon in cell.polygons
                  if polygon.layer == number and polygon.datatype == kind]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                           alpha=0.55))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{cell.name}, {x1 - x0:.0f} x {y1 - y0:.0f} um")
    figure.tight_layout()
    figure.savefig(path)


def main(argv):
    out, picture = argv[1], argv[2]
    part = argv[3] if len(argv) > 3 else "cp"
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    d = Drawing(part)
    core = read_devices("cp_core")
    if part in ("sources", "cp"):
        columns, top = stack(d, 0, 0, list(source_rows(core)), ports=(
            "ddn", "ddnr", "dup", "dupr", "up_gate", "down_gate", "vbn",
            "icp_ref", "rs0", "rs1", "rs2", "rs3", "vdd", "vss"))
        for net, (cx, low, high) in columns.items():
            d.label("met3", cx, low, net)
    library.add(d.cell)
    library.write_gds(out)
    if picture != "-":
        plot(d.cell, picture)


if __name__ == "__main__":
    main(sys.argv)
