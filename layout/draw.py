# Tank block layouts

import os

import klayout.db as db

OUTPUT = "build/layout"
GRID = 0.005

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
PIN_PURPOSE = 2
TEXT_PURPOSE = 25

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# cut above each metal: name, size, space, enclosure below, enclosure above
CUTS = {
    "Metal1": ("Via1", 0.19, 0.29, 0.05, 0.05),
    "Metal2": ("Via2", 0.19, 0.29, 0.05, 0.05),
    "Metal3": ("Via3", 0.19, 0.29, 0.05, 0.05),
    "Metal4": ("Via4", 0.19, 0.29, 0.05, 0.05),
    "Metal5": ("TopVia1", 0.42, 0.42, 0.10, 0.42),
}

# typical sheet resistance (ohm/sq) and cut resistance (ohm), from the kit's ITF
SHEET = {"GatPoly": 7.0, "Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088,
         "Metal5": 0.088, "TopMetal1": 0.018}
CUT_OHMS = {"Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2}

# share of a wire's end-to-end resistance when its load is spread evenly along it
FED_AT_ONE_END = 1 / 3
FED_AT_BOTH_ENDS = 1 / 12


def snap(value):
    return round(value / GRID) * GRID


class Block:
    """One top cell in its own layout, and a tally of its tank wiring."""

    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.cell = self.layout.create_cell(name)
        self.library = db.Library.library_by_name("SG13_dev")
        self.tank = {}
        print(f"{name}: drawing")

    def layer(self, name, purpose=None):
        number, drawing = LAYERS[name]
        return self.layout.layer(number, drawing if purpose is None else purpose)

    def box(self, name, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layer(name)).insert(box)
        return box

    def device(self, name, **params):
        declaration = self.library.layout().pcell_declaration(name)
        values = {p.name: p.default for p in declaration.get_parameters()}
        values.update(params)
        return self.layout.create_cell(name, "SG13_dev", values)

    def place(self, device, x, y):
        self.cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(snap(x), snap(y))))
        return Placed(self, device, snap(x), snap(y))

    def cuts(self, cut, box, size, space):
        """Fill a box with a centred array of square cuts and return their count."""
        columns = int((box.width() + space) / (size + space) + 1e-6)
        rows = int((box.height() + space) / (size + space) + 1e-6)
        if columns < 1 or rows < 1:
            raise ValueError(f"{self.name}: no room for {cut} in {box}")
        x0 = snap(box.left + (box.width() - columns * size - (columns - 1) * space) / 2)
        y0 = snap(box.bottom + (box.height() - rows * size - (rows - 1) * space) / 2)
        for i in range(columns):
            for j in range(rows):
                x = x0 + i * (size + space)
                y = y0 + j * (size + space)
                self.box(cut, x, y, x + size, y + size)
        return columns * rows

    def via(self, lower, upper, x1, y1, x2, y2):
        """Stack cuts from one metal to another over a box, with a pad on each metal."""
        first, last = METALS.index(lower), METALS.index(upper)
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        counts = {}
        for index in range(first, last + 1):
            self.box(METALS[index], box.left, box.bottom, box.right, box.top)
        for index in range(first, last):
            cut, size, space, below, above = CUTS[METALS[index]]
            inset = max(below, above)
            counts[cut] = self.cuts(cut, box.enlarged(-inset, -inset), size, space)
        return counts

    def label(self, metal, text, x1, y1, x2, y2):
        """Mark a port with a pin shape and a text on the metal's own purposes."""
        box = db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
        self.cell.shapes(self.layer(metal, PIN_PURPOSE)).insert(box)
        text_shape = db.DText(text, db.DTrans(snap(box.center().x), snap(box.center().y)))
        self.cell.shapes(self.layer(metal, TEXT_PURPOSE)).insert(text_shape)

    def wire_ohms(self, net, metal, length, width, parallel=1, share=1.0):
        """Add a wire to the tally, scaled by share for a load spread along it."""
        ohms = SHEET[metal] * length / width / parallel
        self.tank[net] = self.tank.get(net, 0.0) + ohms * share

    def cut_ohms(self, net, counts, parallel=1):
        for cut, count in counts.items():
            self.tank[net] = self.tank.get(net, 0.0) + CUT_OHMS[cut] / count / parallel

    def write(self):
        os.makedirs(OUTPUT, exist_ok=True)
        path = os.path.join(OUTPUT, self.name + ".gds")
        self.layout.write(path)
        bbox = self.cell.dbbox()
        print(f"{self.name}: {bbox.width():.1f} x {bbox.height():.1f} um, "
              f"{bbox.width() * bbox.height():.0f} um2, written to {path}")
        for net in sorted(self.tank):
            print(f"{self.name}: tank wiring estimate, {net}: {self.tank[net]:.3f} ohm")
        return path


class Placed:
    """A PCell instance, with its shapes in the parent's coordinates."""

    def __init__(self, block, cell, x, y):
        self.block, self.cell, self.x, self.y = block, cell, x, y

    def shapes(self, name):
        found = {}
        iterator = self.cell.begin_shapes_rec(self.block.layer(name))
        while not iterator.at_end():
            shape = iterator.shape()
            if not shape.is_text():
                box = shape.dbbox().transformed(iterator.dtrans()).moved(self.x, self.y)
                found[(box.left, box.bottom, box.right, box.top)] = box
            iterator.next()
        return sorted(found.values(), key=lambda b: (b.left, b.bottom))

    def active(self):
        return max(self.shapes("Activ"), key=lambda b: b.area())

    def strips(self):
        """Source and drain Metal1 strips, left to right."""
        height = self.active().height()
        return [b for b in self.shapes("Metal1") if b.height() >= height - 1e-6]

    def gates(self):
        return self.shapes("GatPoly")


# Transistor rows

ROW_GAP = 0.60     # active to active between sub-devices
BAR_START = 0.18   # poly bar beyond the active edge
STRAP_START = 0.30 # Metal1 and Metal2 over the bar
CONTACT_PITCH = 0.34


def gate_zone(rows):
    """Outer edge of the poly bar and of its strap, for this many contact rows."""
    return 0.45 + (rows - 1) * CONTACT_PITCH + 0.08 + 0.07


def tracks(finger):
    """Three Metal2 tracks over a finger, bottom to top."""
    height = snap((finger - 0.80) / 3)
    return [(snap(0.10 + k * (height + 0.30)), snap(0.10 + k * (height + 0.30) + height)) for k in range(3)]


def gate_bar(block, device, above, rows=1):
    """Join a sub-device's gate stripes with poly and contact them to Metal1."""
    active = device.active()
    gates = device.gates()
    edge = gate_zone(rows)
    sign = 1 if above else -1
    base = active.top if above else active.bottom
    block.box("GatPoly", gates[0].left - 0.10, base + sign * BAR_START, gates[-1].right + 0.10, base + sign * edge)
    for row in range(rows):
        centre = base + sign * (0.45 + row * CONTACT_PITCH)
        for gate in gates:
            x = snap(gate.center().x - 0.08)
            block.box("Cont", x, snap(centre - 0.08), x + 0.16, snap(centre - 0.08) + 0.16)
    x1 = snap(gates[0].center().x - 0.08) - 0.05
    x2 = snap(gates[-1].center().x - 0.08) + 0.16 + 0.05
    m1, m2 = sorted((base + sign * STRAP_START, base + sign * edge))
    block.box("Metal1", x1, m1, x2, m2)
    return x1, x2, m1, m2


def mos_row(block, kind, y, slots, nets, reach=None, rows=1, sides=None):
    """Draw a row of sub-devices centred on x = 0 with their active bottom at y.

    slots lists (role, w, l, ng) with role "A", "B" or "dummy". A gates are joined
    above the row and B gates below it, unless sides gives each role its own
    (True for above), with rows of contacts, and a dummy is shorted to the source. Metal2 tracks over the fingers carry B's drain, the
    source and A's drain, bottom to top. reach widens a gate track to (x1, x2).
    Returns the Metal2 shapes as (net, box), the row's outer x, and the count of
    Via1 cuts on each net's strips.
    """
    devices = [block.device(kind, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng)) for _, w, l, ng in slots]
    widths = [d.dbbox_per_layer(block.layer("Activ")).width() for d in devices]
    x = -(sum(widths) + ROW_GAP * (len(slots) - 1)) / 2
    placed = []
    for (role, *_), device, width in zip(slots, devices, widths):
        origin = device.dbbox_per_layer(block.layer("Activ")).left
        placed.append((role, block.place(device, x - origin, y)))
        x += width + ROW_GAP
    left = placed[0][1].active().left
    right = placed[-1][1].active().right
    finger = placed[0][1].active().height()
    track_nets = [nets["B"][0], nets["source"], nets["A"][0]]
    track_spans = tracks(finger)

    shapes = []
    for net, (t1, t2) in zip(track_nets, track_spans):
        shapes.append((net, block.box("Metal2", left, y + t1, right, y + t2)))

    # tie each strip to its track, or to every track when they share a net
    vias = {}
    for role, device in placed:
        for index, strip in enumerate(device.strips()):
            net = nets["source"] if role == "dummy" or index % 2 == 0 else nets[role][0]
            centre = strip.center().x
            for track_net, (t1, t2) in zip(track_nets, track_spans):
                if track_net != net:
                    continue
                block.box("Metal1", centre - 0.105, y + t1, centre + 0.105, y + t2)
                cut = db.DBox(centre - 0.095, y + t1 + 0.05, centre + 0.095, y + t2 - 0.05)
                vias[net] = vias.get(net, 0) + block.cuts("Via1", cut, 0.19, 0.29)

    # join the gates
    sides = sides or {"A": (True,), "B": (False,)}
    bars = {}
    for role, device in placed:
        if role == "dummy":
            x1, x2, m1, m2 = gate_bar(block, device, above=True)
            strips = device.strips()
            block.box("Metal1", strips[0].left, device.active().top - 0.20, strips[-1].right, m2)
            continue
        for above in sides[role]:
            bars.setdefault((role, above), []).append(gate_bar(block, device, above=above, rows=rows))
    for (role, above), group in sorted(bars.items()):
        x1 = min(b[0] for b in group)
        x2 = max(b[1] for b in group)
        if reach and role in reach:
            x1, x2 = min(x1, reach[role][0]), max(x2, reach[role][1])
        m1, m2 = group[0][2], group[0][3]
        shapes.append((nets[role][1], block.box("Metal2", x1, m1, x2, m2)))
        for b in group:
            block.cuts("Via1", db.DBox(b[0] + 0.05, m1 + 0.055, b[1] - 0.05, m2 - 0.055), 0.19, 0.29)
    return shapes, left, right, vias


def tap_strip(block, kind, x1, x2, y):
    """A substrate or well tie, 1 um tall, from x1 to x2. Returns its Metal1."""
    tap = block.place(block.device(kind, w=f"{x2 - x1:g}u", l="1u"), x1, y)
    metal = min(tap.shapes("Metal1"), key=lambda b: b.height())
    return metal


def strap_taps(block, columns, taps):
    """Bring each tap strip up to the source columns that cross it."""
    for net, metal in taps:
        for column_net, x1, x2, y1, y2 in columns:
            if column_net == net and y1 <= metal.bottom and metal.top <= y2:
                box = db.DBox(max(x1, metal.left), metal.bottom, min(x2, metal.right), metal.top)
                block.box("Metal2", box.left, box.bottom, box.right, box.top)
                block.cuts("Via1", box.enlarged(-0.05, -0.05), 0.19, 0.29)
                block.cuts("Via2", box.enlarged(-0.05, -0.05), 0.19, 0.29)


def strap_tracks(block, columns, shapes):
    """Drop Via2 wherever a Metal3 column meets a Metal2 shape of its own net."""
    for net, box in shapes:
        for column_net, x1, x2, y1, y2 in columns:
            if column_net != net or not (y1 <= box.bottom and box.top <= y2):
                continue
            left, right = max(x1, box.left), min(x2, box.right)
            if right - left > 0.3:
                block.cuts("Via2", db.DBox(left + 0.05, box.bottom + 0.05, right - 0.05, box.top - 0.05), 0.19, 0.29)


# Core

def draw_core():
    block = Block("vco_core")

    # each pair device as four equal sub-devices, ABBA over BAAB
    nmos = (80, 0.2, 16)
    pmos = (100, 0.13, 20)
    nmos_dummy = (10, 0.2, 2)
    pmos_dummy = (10, 0.13, 2)
    upper = ["dummy", "A", "B", "B", "A", "dummy"]
    lower = ["dummy", "B", "A", "A", "B", "dummy"]

    def slots(order, device, dummy):
        return [(role,) + (dummy if role == "dummy" else device) for role in order]

    n_nets = {"A": ("outp", "outn"), "B": ("outn", "outp"), "source": "vss"}
    p_nets = {"A": ("outp", "gatep"), "B": ("outn", "gaten"), "source": "vtail"}

    # vertical plan, bottom up
    vbp_bus = (0.0, 1.5)
    vss_bus = (2.5, 5.5)
    tap_pitch = 1.0 + 1.2
    row_pitch = 5.0 + 1.2
    n_tap0 = 7.0
    n_row2 = n_tap0 + tap_pitch
    n_tap1 = n_row2 + row_pitch
    n_row1 = n_tap1 + tap_pitch
    n_tap2 = n_row1 + row_pitch
    well_bottom = n_tap2 + 1.0 + 2.0
    p_tap0 = well_bottom + 1.5
    p_row2 = p_tap0 + tap_pitch
    p_tap1 = p_row2 + row_pitch
    p_row1 = p_tap1 + tap_pitch
    p_tap2 = p_row1 + row_pitch
    well_top = p_tap2 + 1.0 + 1.5
    vtail_bus = (well_top + 1.0, well_top + 4.0)
    outn_bus = (vtail_bus[1] + 2.0, vtail_bus[1] + 8.0)
    outp_bus = (outn_bus[1] + 2.0, outn_bus[1] + 8.0)

    # gate collectors beside the array, one a side
    half = 25.0
    collector = 2.0
    gatep_x = (-half - 3.0 - collector, -half - 3.0)
    gaten_x = (half + 3.0, half + 3.0 + collector)

    # transistor rows
    shapes = []
    vias = {}
    for y, order, device, dummy, nets, kind in [
            (n_row2, lower, nmos, nmos_dummy, n_nets, "nmos"),
            (n_row1, upper, nmos, nmos_dummy, n_nets, "nmos"),
            (p_row2, lower, pmos, pmos_dummy, p_nets, "pmos"),
            (p_row1, upper, pmos, pmos_dummy, p_nets, "pmos")]:
        reach = {"A": (gatep_x[0], 0), "B": (0, gaten_x[1])} if kind == "pmos" else None
        row, left, right, row_vias = mos_row(block, kind, y, slots(order, device, dummy), nets, reach)
        shapes += row
        for net, count in row_vias.items():
            vias[net] = vias.get(net, 0) + count
        if kind == "pmos":
            # one implant over the row, so neighbours leave no pSD gap
            block.box("pSD", left - 0.18, y - 0.30, right + 0.18, y + 5.30)
    span = half

    # taps
    taps = []
    for y in (n_tap0, n_tap1, n_tap2):
        taps.append(("vss", tap_strip(block, "ptap1", -span, span, y)))
    for y in (p_tap0, p_tap1, p_tap2):
        taps.append(("vtail", tap_strip(block, "ntap1", -span, span, y)))
    block.box("NWell", -span - 1.5, well_bottom, span + 1.5, well_top)

    # Metal3 columns: source, outp, outn, ... mirrored about the tank axis with outp and outn swapped
    pattern = "SPNSPNSPNSPNS"
    pitch = 2 * span / len(pattern)
    width = 2.0
    bottom = n_row2 - gate_zone(1)
    columns = []
    for index, kind in enumerate(pattern):
        x1 = -span + (index + 0.5) * pitch - width / 2
        x2 = x1 + width
        if kind == "S":
            columns.append(("vss", x1, x2, vss_bus[0], n_tap2 + 1.0))
            columns.append(("vtail", x1, x2, p_tap0, vtail_bus[1]))
        elif kind == "P":
            columns.append(("outp", x1, x2, bottom, outp_bus[1]))
        else:
            columns.append(("outn", x1, x2, bottom, outn_bus[1]))
    columns.append(("gatep", gatep_x[0], gatep_x[1], 10.0, p_row1 + 5.0 + gate_zone(1)))
    columns.append(("gaten", gaten_x[0], gaten_x[1], 10.0, p_row1 + 5.0 + gate_zone(1)))
    for net, x1, x2, y1, y2 in columns:
        block.box("Metal3", x1, y1, x2, y2)
    strap_tracks(block, columns, shapes)
    strap_taps(block, columns, taps)

    # buses
    block.box("Metal4", -span, vss_bus[0], span, vss_bus[1])
    block.box("Metal4", -span, vtail_bus[0], span, vtail_bus[1])
    stacks = {"outp": None, "outn": None}
    for net, x1, x2, y1, y2 in columns:
        if net == "vss":
            block.via("Metal3", "Metal4", x1, vss_bus[0], x2, vss_bus[1])
        elif net == "vtail":
            block.via("Metal3", "Metal4", x1, vtail_bus[0], x2, vtail_bus[1])
        elif net in stacks:
            bus = outp_bus if net == "outp" else outn_bus
            stacks[net] = block.via("Metal3", "TopMetal1", x1, bus[0], x2, bus[1])

    # coupling capacitors, mirrored, bottom plates on the far drain
    mim = 44.0
    mim_y = 3.0
    mim_right = gatep_x[0] - 3.6
    capacitor = block.device("cmim", w=f"{mim:g}u", l=f"{mim:g}u")
    tab = (p_tap1 - 0.5, p_tap1 + 2.5)
    for side, net, plate_net, gate_x in ((-1, "gatep", "outn", gatep_x), (1, "gaten", "outp", gaten_x)):
        x0 = mim_right - mim if side < 0 else -mim_right
        block.place(capacitor, x0, mim_y)
        inner = x0 + mim if side < 0 else x0
        outer = x0 if side < 0 else x0 + mim
        block.box("TopMetal1", inner, tab[0], gate_x[1] if side < 0 else gate_x[0], tab[1])
        block.via("Metal3", "TopMetal1", gate_x[0], tab[0], gate_x[1], tab[1])
        strap = (inner + side * 8.0, inner + side * 2.0)
        block.box("Metal5", strap[0], mim_y + mim, strap[1], outp_bus[1] if plate_net == "outp" else outn_bus[1])
        bus = outp_bus if plate_net == "outp" else outn_bus
        block.via("Metal5", "TopMetal1", strap[0], bus[0], strap[1], bus[1])

    # tank buses, each from its own capacitor strap across the array
    block.box("TopMetal1", mim_right - 8.0, outn_bus[0], span, outn_bus[1])
    block.box("TopMetal1", -span, outp_bus[0], -mim_right + 8.0, outp_bus[1])

    # gate bias resistors, under each collector, vbp end on the bus
    resistor = block.device("rppd", w="0.5u", l="9.5u", b="0")
    for gate_x in (gatep_x, gaten_x):
        x = (gate_x[0] + gate_x[1]) / 2 - 0.25
        body = 1.0
        block.place(resistor, x, body)
        block.via("Metal1", "Metal3", x + 0.02, body + 9.63, x + 0.48, body + 10.13)
        block.via("Metal1", "Metal4", x + 0.02, body - 0.63, x + 0.48, body - 0.13)
    block.box("Metal4", gatep_x[0], vbp_bus[0], gaten_x[1], vbp_bus[1])

    # ports
    block.label("TopMetal1", "outp", -span, outp_bus[0], -span + 6.0, outp_bus[1])
    block.label("TopMetal1", "outn", span - 6.0, outn_bus[0], span, outn_bus[1])
    block.label("Metal4", "vtail", -2.0, vtail_bus[0], 2.0, vtail_bus[1])
    block.label("Metal4", "vss", -2.0, vss_bus[0], 2.0, vss_bus[1])
    block.label("Metal4", "vbp", -2.0, vbp_bus[0], 2.0, vbp_bus[1])

    # tank wiring: bus, stacks, columns, drain tracks, cuts and strips
    for net, bus in (("outp", outp_bus), ("outn", outn_bus)):
        count = pattern.count("P")
        block.wire_ohms(net, "TopMetal1", 2 * span, bus[1] - bus[0], share=FED_AT_ONE_END)
        block.cut_ohms(net, stacks[net], parallel=count)
        block.wire_ohms(net, "Metal3", bus[1] - bottom, width, parallel=count, share=FED_AT_ONE_END)
        block.wire_ohms(net, "Metal2", 3 * pitch / 2, tracks(5.0)[0][1] - tracks(5.0)[0][0], parallel=4 * 2 * count, share=FED_AT_ONE_END)
        block.cut_ohms(net, {"Via1": vias[net]})
        block.wire_ohms(net, "Metal1", 5.0, 0.16, parallel=vias[net] // 3, share=FED_AT_ONE_END)
    return block


# Varactors

def resistor_ends(resistor):
    """The two Metal1 heads of a placed rppd, bottom first."""
    heads = sorted(resistor.shapes("Metal1"), key=lambda b: b.bottom)
    return heads[0], heads[-1]


def draw_var():
    block = Block("vco_var")

    # each varactor as four sub-devices in rows A, B, B, A, gates contacted at both ends
    device = (150, 1.0, 15)
    dummy = (20, 1.0, 2)
    order = ["A", "B", "B", "A"]
    nets = {"A": ("vtune", "gatep"), "B": ("vtune", "gaten"), "source": "vtune"}
    contact_rows = 3
    finger = device[0] / device[2]
    zone = gate_zone(contact_rows)

    # vertical plan, bottom up
    vss_tap = 0.0
    vbvar_bus = (2.0, 3.5)
    vtune_bus = (4.5, 7.5)
    well_bottom = 9.0
    gap = zone + 0.6
    taps_y = [well_bottom + 1.5]
    rows_y = []
    for _ in order:
        rows_y.append(taps_y[-1] + 1.0 + gap)
        taps_y.append(rows_y[-1] + finger + gap)
    well_top = taps_y[-1] + 1.0 + 1.5

    # rows
    shapes = []
    gate_tracks = []
    for y, role in zip(rows_y, order):
        slots = [("dummy",) + dummy, (role,) + device, (role,) + device, ("dummy",) + dummy]
        row, left, right, _ = mos_row(block, "pmos", y, slots, nets, rows=contact_rows,
                                      sides={role: (True, False)})
        shapes += row
        gate_tracks += [(net, box) for net, box in row if net != "vtune"]
        block.box("pSD", left - 0.18, y - 0.30, right + 0.18, y + finger + 0.30)
    half = snap(max(-left, right) + 0.5)

    # well ties and the substrate tie
    taps = [("vtune", tap_strip(block, "ntap1", -half, half, y)) for y in taps_y]
    block.box("NWell", -half - 1.5, well_bottom, half + 1.5, well_top)
    substrate = tap_strip(block, "ptap1", -half - 6.0, half + 6.0, vss_tap)

    # vtune columns down to their bus
    count = 7
    pitch = 2 * half / count
    width = 2.0
    columns = []
    for index in range(count):
        x1 = -half + (index + 0.5) * pitch - width / 2
        columns.append(("vtune", x1, x1 + width, vtune_bus[0], taps_y[-1] + 1.0))
        block.box("Metal3", x1, vtune_bus[0], x1 + width, taps_y[-1] + 1.0)
        block.via("Metal3", "Metal4", x1, vtune_bus[0], x1 + width, vtune_bus[1])
    block.box("Metal4", -half, vtune_bus[0], half, vtune_bus[1])
    strap_tracks(block, columns, shapes)
    strap_taps(block, columns, taps)

    # gate tracks up to a Metal5 strap over each row, between the vtune columns
    stacks = 0
    stack = {}
    slots = [(x1 + width + 0.6, x1 + pitch - 0.6) for _, x1, _, _, _ in columns[:-1]]
    for net, track in gate_tracks:
        for x1, x2 in slots:
            stack = block.via("Metal2", "Metal5", x1, track.bottom, x2, track.top)
            stacks += net == "gatep"
    straps = {}

    # coupling capacitors, a column a side with their plates merged
    mims = 3
    mim = 70.0
    spacing = 1.0
    plate_gap = 8.0
    height = mims * mim + (mims - 1) * spacing
    mim_y = snap((vss_tap + well_top) / 2 - height / 2)
    capacitor = block.device("cmim", w=f"{mim:g}u", l=f"{mim:g}u")
    for side, tank in ((-1, "outp"), (1, "outn")):
        x0 = -half - plate_gap - mim if side < 0 else half + plate_gap
        plates = []
        for k in range(mims):
            plates.append(block.place(capacitor, x0, mim_y + k * (mim + spacing)).shapes("TopMetal1")[0])
        # join the top plates across the gaps
        for below, above in zip(plates, plates[1:]):
            block.box("TopMetal1", below.left, below.top - 1.0, below.right, above.bottom + 1.0)
        centre = (x0 + mim / 2, mim_y + height / 2)
        block.label("TopMetal1", tank, centre[0] - 5.0, centre[1] - 5.0, centre[0] + 5.0, centre[1] + 5.0)

    # one Metal5 strap a row, from its gate tracks into its own side's plates
    for y, role in zip(rows_y, order):
        net = nets[role][1]
        inner = -half - plate_gap if net == "gatep" else half + plate_gap
        outer = half if net == "gatep" else -half
        straps[net] = block.box("Metal5", inner, y - zone, outer, y + finger + zone)

    # gate bias resistors under the straps' ends, vbvar end down to its bus
    resistor = block.device("rppd", w="1u", l="5.8u", b="0")
    for side, row in ((-1, 0), (1, 1)):
        x = side * (half + 3.0) - 0.5
        placed = block.place(resistor, x, rows_y[row] + 2.0)
        low, high = resistor_ends(placed)
        block.via("Metal1", "Metal5", high.left, high.bottom, high.right, high.top + 0.2)
        block.via("Metal1", "Metal4", low.left, low.bottom - 0.2, low.right, low.top)
        block.box("Metal4", low.left, vbvar_bus[0], low.right, low.top)
    block.box("Metal4", -half - 4.0, vbvar_bus[0], half + 4.0, vbvar_bus[1])

    # ports
    block.label("Metal4", "vtune", -2.0, vtune_bus[0], 2.0, vtune_bus[1])
    block.label("Metal4", "vbvar", -2.0, vbvar_bus[0], 2.0, vbvar_bus[1])
    block.label("Metal1", "vss", -2.0, substrate.bottom, 2.0, substrate.top)

    # varactor branch: straps, stacks, gate tracks and poly
    for net in ("gatep", "gaten"):
        strap = straps[net].height()
        block.wire_ohms(net, "Metal5", plate_gap, strap, parallel=2)
        block.wire_ohms(net, "Metal5", 2 * half, strap, parallel=2, share=FED_AT_ONE_END)
        block.cut_ohms(net, stack, parallel=stacks)
        block.wire_ohms(net, "Metal2", pitch / 2, zone - STRAP_START, parallel=2 * stacks, share=FED_AT_ONE_END)
        block.wire_ohms(net, "GatPoly", finger, device[1], parallel=4 * device[2], share=FED_AT_BOTH_ENDS)
    return block


# Pictures

def snapshot(path, folder):
    """Save a small picture of a written block for the documents."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(path, 0)
    properties = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    name = os.path.splitext(os.path.basename(path))[0]
    picture = os.path.join(folder, f"layout_{name}.png")
    view.save_image(picture, 900, 600)
    print(f"{name}: picture written to {picture}")


def main():
    folder = globals().get("snapshot_folder")
    for draw in (draw_core, draw_var):
        path = draw().write()
        if folder:
            snapshot(path, folder)


main()
