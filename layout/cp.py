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


def expect(condition, message):
    """Stops the drawing where the schematic no longer fits the placement written here."""
    if not condition:
        raise SystemExit(f"layout/cp.py: {message}")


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
        self.names = []

    def device(self, w, l, drain, gate, source, nf=1, lvt=False):
        fingers = [(gate, source, drain) if index % 2 == 0 else (gate, drain, source)
                   for index in range(nf)]
        self.pieces.append(("mos", w / nf, l, fingers, lvt))

    def add(self, device, most=8.0, nf=None):
        """A schematic device in fingers of at most `most` um, or in its own count nf."""
        drain, gate, source, body = device["nets"]
        if body != ("vss" if self.kind == "n" else "vdd"):
            raise SystemExit(f"a {self.kind} row taps its body to the rail, not to {body}")
        count = nf or int(device.get("nf", 0)) or math.ceil(device["w"] / most - 1e-9)
        lvt = device["model"].endswith("lvt")
        if count > 12 and count % 2 == 0:
            # halves with a tap between, which keeps the middle fingers near their rail
            rail = "vss" if self.kind == "n" else "vdd"
            self.device(device["w"] / 2, device["l"], drain, gate, source, count // 2, lvt)
            self.tap(rail)
            self.device(device["w"] / 2, device["l"], drain, gate, source, count // 2, lvt)
        else:
            self.device(device["w"], device["l"], drain, gate, source, nf=count, lvt=lvt)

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
                d.rect("li", centre - 0.085, y - 0.67, centre + 0.085, y - 0.3)
                d.mcon(centre, y - 0.485)
                heads.append((centre, gate, y - 0.485))
            right = cursor + len(fingers) * (SD + l) + SD
            d.rect("diff", cursor, y, right, y + w)
            spans.append((cursor, right, "mos", lvt))
            cursor = right + self.gap
        # one npc strip under every gate contact of the row, as separate ones stand too close
        d.rect("npc", x, y - 0.67, cursor - self.gap, y - 0.3)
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
CORE_PORTS = ("vdd vss up upb dn dnb stby preset vmid icp_ref iamp_ref icp0 icp1 vctrl "
              "steer rep vbn amp_en ibias_a ibias_b").split()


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
    expect(unit("XDnr")[:3] == (w, l, count) == (10, 2, 6), "the down array wants 6 + 6 fingers")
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
    expect(unit("XUpr")[:3] == (w, l, count) == (10, 1, 12), "the up array wants 12 + 12 fingers")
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

    # Code 0's six fingers stand as pairs near each end and at the middle, centred on the
    # row, and the smaller groups fill in between without being centred. The groups of one
    # and three fingers put a drain at each row end, so the end dummies
    # stand on their own diffusion.
    groups = {name: unit(name) for name in ("XRs0", "XRs1", "XRs2", "XRs3")}
    expect({group[:2] for group in groups.values()} == {(w, l)}
           and [groups[name][2] for name in sorted(groups)] == [3, 1, 2, 6],
           "the reference row wants unit fingers in groups of 3, 1, 2 and 6")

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


def placed(kind, core, names, most=8.0, taps=2):
    """A row of schematic devices in the order given, with a tap at each end and
    taps - 2 more spread between, so no diffusion is far from its rail."""
    row = Row(kind)
    rail = "vss" if kind == "n" else "vdd"
    every = max(1, math.ceil(len(names) / (taps - 1)))
    row.tap(rail)
    for index, name in enumerate(names):
        if index and index % every == 0:
            row.tap(rail)
        row.add(core[name], most)
        row.names.append(name)
    row.tap(rail)
    return row


def core_rows(core):
    """cp_core's switches, drivers and logic, bottom to top, between the sources."""
    gates = {}
    for side in ("Upn", "Upp", "Upsn", "Upsp", "Dnn", "Dnp", "Dnsn", "Dnsp"):
        gates[side] = [name for name in core if name.startswith("X" + side)
                       and name[len(side) + 1:len(side) + 2].isupper()]
    nmos = lambda names: [name for name in names if core[name]["model"].endswith("nfet_01v8")]
    pmos = lambda names: [name for name in names if "pfet" in core[name]["model"]]
    up_drive = gates["Upn"] + gates["Upp"] + gates["Upsn"] + gates["Upsp"]
    down_drive = gates["Dnn"] + gates["Dnp"] + gates["Dnsn"] + gates["Dnsp"]
    # The switches sit in one row each side, each beside its own dummy, so that a switch
    # and the dummy that takes its charge see the same neighbours.
    switches_n = ["XSupn", "XDsupn", "XTupn", "XDtupn", "XRupn", "XRdnn", "XTdnn", "XDtdnn",
                  "XSdnn", "XDsdnn", "XPren", "XGupn", "XGdnn", "XPdn", "XKupn", "XKdnn"]
    switches_p = ["XSupp", "XDsupp", "XTupp", "XDtupp", "XRupp", "XRdnp", "XTdnp", "XDtdnp",
                  "XSdnp", "XDsdnp", "XPrep", "XGupp", "XGdnp", "XPup", "XKupp", "XKdnp"]
    logic_n = ["XIenn", "XIpren", "XGrunna", "XGrunnb", "XGcana", "XGcanb", "XIcan",
               "XGccna", "XGccnb", "XIccn"]
    logic_p = ["XIenp", "XIprep", "XGrunpa", "XGrunpb", "XGcapa", "XGcapb", "XIcap",
               "XGccpa", "XGccpb", "XIccp"]
    bias_p = ["XRw0", "XRw1", "XRw2", "XRw3", "XAd", "XAa", "XAb"]
    down, up, reference = source_rows(core)
    down.names += ["XDn", "XDnr"]
    up.names += ["XUp", "XUpr"]
    reference.names += ["XRs0", "XRs1", "XRs2", "XRs3"]
    # The logic and drivers sit at the bottom and the sources and switches at the top, next
    # to the band, so that steer, rep, vctrl and the source drains have short columns.
    rows = [
        placed("n", core, logic_n),
        placed("n", core, nmos(up_drive), taps=3),
        placed("n", core, nmos(down_drive), taps=3),
        placed("p", core, pmos(down_drive), taps=4),
        placed("p", core, pmos(up_drive), taps=4),
        placed("p", core, logic_p),
        down,
        placed("n", core, switches_n, taps=3),
        placed("p", core, switches_p, taps=3),
        up,
        placed("p", core, bias_p),
        reference,
    ]
    drawn = [name for row in rows for name in row.names]
    transistors = [name for name in core if "fet" in core[name]["model"]]
    if sorted(drawn) != sorted(transistors):
        raise SystemExit(f"cp_core rows miss {set(transistors) - set(drawn)} "
                         f"or repeat {[name for name in drawn if drawn.count(name) > 1]}")
    return rows


def instances():
    """cp's children as {instance: devices}, each device's nets named as in cp.
    A child's inner net becomes INSTANCE_NET, so two children's inner nets never meet."""
    children = {}
    for line in (ROOT / "circuits" / "cp.spice").read_text().splitlines():
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        name, nets, child = words[0], words[1:-1], words[-1]
        text = (ROOT / "circuits" / f"{child}.spice").read_text()
        ports = next(line.split()[2:] for line in text.splitlines()
                     if line.lower().startswith(".subckt " + child.lower()))
        mapping = dict(zip(ports, nets))
        devices = read_devices(child)
        for device in devices.values():
            device["nets"] = [mapping.get(net, f"{name.lower()}_{net}") for net in device["nets"]]
        children[name] = devices
    return children


def pair_row(kind, devices, first, second, count, extra=()):
    """An input pair as single fingers in ABBA order, which centres the two devices on each
    other; the ends are first's drains, so the end dummies stand on their own diffusion."""
    a, b = devices[first], devices[second]
    total = int(a.get("nf", 1)) * count
    w, l = a["w"] / total, a["l"]
    expect((b["w"], b["l"]) == (a["w"], a["l"]), f"{first} and {second} differ in size")
    lvt = a["model"].endswith("lvt")
    rail = "vss" if kind == "n" else "vdd"
    fingers = []
    for index, which in enumerate("ABBA" * (total // 2)):
        drain, gate, source, _ = (a if which == "A" else b)["nets"]
        fingers.append((gate, drain, source) if index % 2 == 0 else (gate, source, drain))
    row = Row(kind)
    row.tap(rail)
    row.dummy(w, l, rail, lvt)
    row.fingers(w, l, fingers, lvt)
    row.dummy(w, l, rail, lvt)
    row.tap(rail)
    row.names += [first, second]
    for name in extra:
        row.add(devices[name])
        row.names.append(name)
    if extra:
        row.tap(rail)
    return row


def amp_rows(devices, single):
    """Op-amp rows, bottom to top: NMOS bias, pair, mirror and output, then the PMOS ones."""
    has = lambda names: [name for name in names if name in devices]
    rows = [
        placed("n", devices, has(["XIenn", "XBn", "XBnp", "XDcn", "XBcp", "XBns", "XOffn",
                                  "XOd", "XOffd", "XOsw"])),
        pair_row("n", devices, "XN1", "XN2", single, extra=["XTn"]),
        placed("n", devices, has(["XK1", "XM1", "XM2", "XK2"]), taps=3),
        placed("n", devices, has(["XOk", "XOks", "XOn"])),
        placed("p", devices, has(["XIenp", "XBp", "XBcn", "XDcp", "XOffp", "XOpark", "XOffo",
                                  "XOr", "XBs"]), taps=3),
        pair_row("p", devices, "XP1", "XP2", single, extra=["XTp"]),
        placed("p", devices, has(["XC1", "XS1", "XS2", "XC2"]), taps=3),
        placed("p", devices, ["XOg", "XOp"], most=8.0, taps=5),
    ]
    return rows


def filter_rows(devices):
    """The filter's rows in schematic order, which keeps each gate's devices together."""
    nmos = [name for name in devices if "nfet" in devices[name]["model"]]
    pmos = [name for name in devices if "pfet" in devices[name]["model"]]
    rows = []
    for kind, names in (("n", nmos), ("p", pmos)):
        for start in range(0, len(names), 12):
            rows.append(placed(kind, devices, names[start:start + 12], taps=3))
    return rows


def check_drawn(name, devices, rows, items):
    drawn = [device for row in rows for device in row.names] + list(items)
    wanted = [device for device in devices if "cwire" not in device.lower()
              and not device.lower().startswith("c")]
    missing = set(wanted) - set(drawn)
    repeated = {device for device in drawn if drawn.count(device) > 1}
    if missing or repeated:
        raise SystemExit(f"{name}: rows miss {sorted(missing)} or repeat {sorted(repeated)}")


def mim(d, x, y, device):
    """A MIM capacitor with its top plate carried to a met3 island on its right.
    Returns its right edge and the drops to the band as (x, net, y)."""
    top, bottom = device["nets"][:2]
    w, l = device["w"], device["l"]
    d.rect("capm", x, y, x + w, y + l)
    d.rect("met3", x - 0.3, y - 0.3, x + w + 0.3, y + l + 0.3)
    d.rect("met4", x + 0.1, y + 0.1, x + w + 2.6, y + l - 0.1)
    count_x, count_y = max(1, int((w - 0.8) // 1.5) + 1), max(1, int((l - 0.8) // 1.5) + 1)
    for index in range(count_x):
        for other in range(count_y):
            d.square("via3", x + 0.5 + index * (w - 1.0) / max(1, count_x - 1),
                     y + 0.5 + other * (l - 1.0) / max(1, count_y - 1), 0.2)
    island = x + w + 2.2
    d.via3(island, y + 0.5)
    return x + w + 2.6, [(x + 0.3, bottom, y - 0.3), (island, top, y + 0.5)]


def resistor(d, x, y, device):
    """A vertical p+ poly resistor with a contact head at each end, both carried down in met3.
    Returns its right edge and the drops to the band as (x, net, y)."""
    ends = device["nets"][:2]
    w, l = device["w"], device["l"]
    body = l - 0.16
    head = 2.16
    top = y + 2 * head + body
    d.rect("poly", x, y, x + w, top)
    d.rect("polyres", x, y + head - 0.08, x + w, y + head + body + 0.08)
    # rpm and psdm at least 1.27 um wide, the marker's minimum, for the narrow resistors
    grow = max(0.2, (1.4 - w) / 2)
    d.rect("rpm", x - grow, y - 0.2, x + w + grow, top + 0.2)
    d.rect("psdm", x - grow, y - 0.2, x + w + grow, top + 0.2)
    d.rect("npc", x - 0.1, y - 0.1, x + w + 0.1, top + 0.1)
    slots = max(1, int((w - 0.16 + 0.52) // 0.71))
    span = slots * 0.19 + (slots - 1) * 0.52
    drops = []
    for end, y0 in zip(ends, (y, top - head)):
        for index in range(slots):
            sx = x + (w - span) / 2 + index * 0.71
            d.rect("licon", sx, y0 + 0.08, sx + 0.19, y0 + 2.08)
            d.rect("li", sx - 0.08, y0, sx + 0.27, y0 + head)
            for step in range(4):
                d.square("mcon", sx + 0.095, y0 + 0.4 + step * 0.45, 0.17)
        cx = x + w / 2
        left = x + (w - span) / 2 - 0.03
        d.rect("met1", min(left, cx - 0.16), y0 + 0.2, max(left + span + 0.06, cx + 0.16), y0 + 1.96)
        d.square("via1", cx, y0 + 1.08, 0.15)
        d.rect("met2", cx - 0.2, y0 + 0.8, cx + 0.2, y0 + 1.36)
        if y0 == y:
            d.via2(cx, y0 + 1.08)
            drops.append((cx, end, y0 + 1.08))
        else:
            side = x + w + 1.0
            d.rect("met2", cx - 0.2, y0 + 0.93, side + 0.15, y0 + 1.23)
            d.via2(side, y0 + 1.08)
            drops.append((side, end, y0 + 1.08))
    return x + w + 1.5, drops


TRACK_PITCH = 0.9


def assemble(d):
    """cp_core, op-amp A, op-amp B and the filter side by side, each a stack of rows with its
    spine. Every net that leaves a stack, and every port, has a met4 track in the band above
    the stacks."""
    children = instances()
    core, amp_a, amp_b, scf = (children[name] for name in ("Xcore", "Xamp_a", "Xamp_b", "Xscf"))
    parts = [
        ("Xcore", core, core_rows(core)),
        ("Xamp_a", amp_a, amp_rows(amp_a, 1)),
        ("Xamp_b", amp_b, amp_rows(amp_b, 2)),
        ("Xscf", scf, filter_rows(scf)),
    ]
    items = [(name, children[part][name]) for part in ("Xcore", "Xamp_a", "Xamp_b", "Xscf")
             for name in children[part]
             if "cap_mim" in children[part][name]["model"] or "res_" in children[part][name]["model"]]
    for part, devices, rows in parts:
        check_drawn(part, devices, rows, [name for name, device in items if device in devices.values()])
    ports = (ROOT / "circuits" / "cp.spice").read_text().split(".subckt cp ")[1].split("\n")[0].split()
    part_nets = []
    for _, devices, rows in parts:
        nets = set()
        for row in rows:
            below, above = row.nets()
            nets.update(below + above)
        part_nets.append(nets)
    item_nets = {net for _, device in items for net in device["nets"][:2]}
    band_nets = set(ports) | item_nets
    for index, nets in enumerate(part_nets):
        others = set().union(*(other for count, other in enumerate(part_nets) if count != index))
        band_nets |= nets & others
    # Every stack hangs from the band, so that the short ones have short columns, and the
    # items stand under the short ones.
    heights = [stack(Drawing("measure"), 0, 0, rows, ports=sorted(nets & band_nets))[1]
               for (_, _, rows), nets in zip(parts, part_nets)]
    columns, cursor = {}, 0.0
    spines = []
    for (part, devices, rows), nets, height in zip(parts, part_nets, heights):
        external = sorted(nets & band_nets)
        found, _ = stack(d, cursor, max(heights) - height, rows, ports=external)
        for net in external:
            columns.setdefault(net, []).append(found[net])
        xs = [found[net][0] for net in found]
        spines.append((min(xs) - 1.0, max(xs) + 1.0))
        cursor = max(xs) + 3.0
    order = sorted(band_nets, key=lambda net: (net not in ports, net))
    band = max(heights) + 2.0
    track = {net: band + index * TRACK_PITCH for index, net in enumerate(order)}
    reach = {net: [] for net in order}
    for net, found in columns.items():
        for cx, low, high in found:
            d.rect("met3", cx - 0.15, high, cx + 0.15, track[net])
            d.via3(cx, track[net])
            reach[net].append(cx)
    # The items stand under the op-amps and the filter, clear of every spine, and rise to
    # the band in met3 over the rows, which use nothing above met2.
    x = spines[0][1] + 1.0
    ceiling = max(heights) - max(heights[1:]) - 3.0
    # steer's capacitor stands left of cp_core under the band, so that op-amp A's load is
    # the capacitor and little wire
    beside = [(name, device) for name, device in items if name == "XCs"]
    for name, device in beside:
        x_left = -device["w"] - 4.0
        _, drops = mim(d, x_left, band - 3.0 - device["l"], device)
        for dx, net, dy in drops:
            d.rect("met3", dx - 0.15, track[net], dx + 0.15, dy)
            d.via3(dx, track[net])
            reach[net].append(dx)
    for name, device in items:
        if (name, device) in beside:
            continue
        width = device["w"] + 4.0 if "cap_mim" in device["model"] else device["w"] + 2.0
        for left, right in spines:
            if x < right and x + width > left:
                x = right + 1.0
        # each item's top just under the stacks, which keeps its rise short
        y = ceiling - device["l"] - (1.0 if "cap_mim" in device["model"] else 5.0)
        if "cap_mim" in device["model"]:
            x, drops = mim(d, x, y, device)
        else:
            x, drops = resistor(d, x, y, device)
        x += 1.5
        expect(y > 0, f"{name} is taller than the room under the stacks")
        for dx, net, dy in drops:
            d.rect("met3", dx - 0.15, track[net], dx + 0.15, dy)
            d.via3(dx, track[net])
            reach[net].append(dx)
    for net in order:
        xs = reach[net]
        d.rect("met4", min(xs) - 0.3, track[net] - 0.2, max(xs) + 0.3, track[net] + 0.2)
        if net in ports:
            d.label("met4", min(xs), track[net], net)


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
    d = Drawing({"core": "cp_core"}.get(part, part))
    if part == "cp":
        assemble(d)
    else:
        devices = instances()["Xcore"]
        rows = core_rows(devices) if part == "core" else list(source_rows(devices))
        columns, top = stack(d, 0, 0, rows, ports=CORE_PORTS)
        for net, (cx, low, high) in columns.items():
            if net in CORE_PORTS:
                d.label("met3", cx, low, net)
    library.add(d.cell)
    library.write_gds(out)
    if picture != "-":
        plot(d.cell, picture)


if __name__ == "__main__":
    main(sys.argv)
