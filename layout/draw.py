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
    """One top cell in its own layout, and a tally of its wiring resistance."""

    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.cell = self.layout.create_cell(name)
        self.library = db.Library.library_by_name("SG13_dev")
        self.wiring = {}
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
        self.wiring[net] = self.wiring.get(net, 0.0) + ohms * share

    def cut_ohms(self, net, counts, parallel=1):
        for cut, count in counts.items():
            self.wiring[net] = self.wiring.get(net, 0.0) + CUT_OHMS[cut] / count / parallel

    def write(self):
        os.makedirs(OUTPUT, exist_ok=True)
        path = os.path.join(OUTPUT, self.name + ".gds")
        self.layout.write(path)
        bbox = self.cell.dbbox()
        print(f"{self.name}: {bbox.width():.1f} x {bbox.height():.1f} um, "
              f"{bbox.width() * bbox.height():.0f} um2, written to {path}")
        for net in sorted(self.wiring):
            print(f"{self.name}: wiring estimate, {net}: {self.wiring[net]:.3f} ohm")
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


def tracks(finger, count=3):
    """Metal2 tracks over a finger, bottom to top."""
    height = snap((finger - 0.20 - 0.30 * (count - 1)) / count)
    return [(snap(0.10 + k * (height + 0.30)), snap(0.10 + k * (height + 0.30) + height)) for k in range(count)]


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
    (True for above), with rows of contacts, and a dummy is shorted to the
    source. Metal2 tracks over the fingers carry B's drain, the source and A's
    drain, bottom to top, repeated on long fingers. reach widens a gate track
    to (x1, x2).
    Returns the Metal2 shapes as (net, box), the row's outer x, and for each net
    the count of Via1 cuts on its strips and of the strips.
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
    repeats = max(1, int(finger // 8))
    track_nets = [nets["B"][0], nets["source"], nets["A"][0]] * repeats
    track_spans = tracks(finger, len(track_nets))

    shapes = []
    for net, (t1, t2) in zip(track_nets, track_spans):
        shapes.append((net, block.box("Metal2", left, y + t1, right, y + t2)))

    # tie each strip to its track, or to every track when they share a net
    vias = {}
    for role, device in placed:
        for index, strip in enumerate(device.strips()):
            net = nets["source"] if role == "dummy" or index % 2 == 0 else nets[role][0]
            centre = strip.center().x
            count = vias.setdefault(net, [0, 0])
            count[1] += 1
            for track_net, (t1, t2) in zip(track_nets, track_spans):
                if track_net != net:
                    continue
                block.box("Metal1", centre - 0.105, y + t1, centre + 0.105, y + t2)
                cut = db.DBox(centre - 0.095, y + t1 + 0.05, centre + 0.095, y + t2 - 0.05)
                count[0] += block.cuts("Via1", cut, 0.19, 0.29)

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


def tap_strip(block, kind, x1, x2, y, length=1.0):
    """A substrate or well tie from x1 to x2, 1 um tall unless told. Returns its Metal1."""
    tap = block.place(block.device(kind, w=f"{snap(x2 - x1):g}u", l=f"{snap(length):g}u"), x1, y)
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


def resistor_ends(resistor):
    """The two Metal1 heads of a placed rppd, bottom first."""
    heads = sorted(resistor.shapes("Metal1"), key=lambda b: b.bottom)
    return heads[0], heads[-1]


# Core

def draw_core():
    block = Block("vco_core")

    # each pair device as four equal sub-devices, ABBA over BAAB, on 20 um fingers
    # Wide fingers keep the extracted netlist short: every finger is a transistor there.
    finger = 20.0
    nmos = (100, 0.2, 5)
    pmos = (100, 0.13, 5)
    nmos_dummy = (finger, 0.2, 1)
    pmos_dummy = (finger, 0.13, 1)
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
    row_pitch = finger + 1.2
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

    # transistor rows
    shapes = []
    vias = {}
    rows = []
    for y, order, device, dummy, nets, kind in [
            (n_row2, lower, nmos, nmos_dummy, n_nets, "nmos"),
            (n_row1, upper, nmos, nmos_dummy, n_nets, "nmos"),
            (p_row2, lower, pmos, pmos_dummy, p_nets, "pmos"),
            (p_row1, upper, pmos, pmos_dummy, p_nets, "pmos")]:
        rows.append((y, slots(order, device, dummy), nets, kind))
    half = snap(max(sum(0.3 + ng * (0.38 + l) for _, _, l, ng in row) + ROW_GAP * (len(row) - 1)
                    for _, row, _, _ in rows) / 2 + 0.5)

    # gate collectors beside the array, one a side
    collector = 2.0
    gatep_x = (-half - 3.0 - collector, -half - 3.0)
    gaten_x = (half + 3.0, half + 3.0 + collector)

    for y, row_slots, nets, kind in rows:
        reach = {"A": (gatep_x[0], 0), "B": (0, gaten_x[1])} if kind == "pmos" else None
        row, left, right, row_vias = mos_row(block, kind, y, row_slots, nets, reach)
        shapes += row
        for net, (cuts, strips) in row_vias.items():
            total = vias.setdefault(net, [0, 0])
            total[0] += cuts
            total[1] += strips
        if kind == "pmos":
            # one implant over the row, so neighbours leave no pSD gap
            block.box("pSD", left - 0.18, y - 0.30, right + 0.18, y + finger + 0.30)

    # taps
    taps = []
    for y in (n_tap0, n_tap1, n_tap2):
        taps.append(("vss", tap_strip(block, "ptap1", -half, half, y)))
    for y in (p_tap0, p_tap1, p_tap2):
        taps.append(("vtail", tap_strip(block, "ntap1", -half, half, y)))
    block.box("NWell", -half - 1.5, well_bottom, half + 1.5, well_top)

    # Metal3 columns: outp on the left half and outn on the right, sources between
    pattern = "SPPSNNS"
    pitch = 2 * half / len(pattern)
    width = min(2.0, pitch - 0.8)
    bottom = n_row2 - gate_zone(1)
    columns = []
    for index, kind in enumerate(pattern):
        x1 = -half + (index + 0.5) * pitch - width / 2
        x2 = x1 + width
        if kind == "S":
            columns.append(("vss", x1, x2, vss_bus[0], n_tap2 + 1.0))
            columns.append(("vtail", x1, x2, p_tap0, vtail_bus[1]))
        else:
            columns.append(("outp" if kind == "P" else "outn", x1, x2, bottom, well_top))
    columns.append(("gatep", gatep_x[0], gatep_x[1], 10.0, p_row1 + finger + gate_zone(1)))
    columns.append(("gaten", gaten_x[0], gaten_x[1], 10.0, p_row1 + finger + gate_zone(1)))
    for net, x1, x2, y1, y2 in columns:
        block.box("Metal3", x1, y1, x2, y2)
    strap_tracks(block, columns, shapes)
    strap_taps(block, columns, taps)

    # source buses on Metal4 below and above the array
    block.box("Metal4", -half, vss_bus[0], half, vss_bus[1])
    block.box("Metal4", -half, vtail_bus[0], half, vtail_bus[1])
    for net, x1, x2, y1, y2 in columns:
        if net == "vss":
            block.via("Metal3", "Metal4", x1, vss_bus[0], x2, vss_bus[1])
        elif net == "vtail":
            block.via("Metal3", "Metal4", x1, vtail_bus[0], x2, vtail_bus[1])

    # tank buses on TopMetal1 over each half, fed from their columns all the way up
    straps = {"outn": (vtail_bus[1] + 1.5, vtail_bus[1] + 4.5), "outp": (vtail_bus[1] + 6.0, vtail_bus[1] + 9.0)}
    bus_top = straps["outp"][1] + 1.0
    buses = {"outp": (-half, -0.85), "outn": (0.85, half)}
    for net, (x1, x2) in buses.items():
        block.box("TopMetal1", x1, bottom, x2, bus_top)
    stacks = {}
    lifts = 0
    for net, x1, x2, y1, y2 in columns:
        if net not in buses:
            continue
        for y, _, _, _ in rows:
            for k in range(4):
                stacks[net] = block.via("Metal3", "TopMetal1", x1, y + 1.0 + 5.0 * k, x2, y + 3.0 + 5.0 * k)
                lifts += net == "outp"

    # coupling capacitors, mirrored, bottom plates on the far drain
    mim = 54.0
    mim_y = p_tap1 + 1.0 - mim / 2
    mim_right = gatep_x[0] - 3.6
    capacitor = block.device("cmim", w=f"{mim:g}u", l=f"{mim:g}u")
    tab = (p_tap1 - 0.5, p_tap1 + 2.5)
    for side, net, plate_net, gate_x in ((-1, "gatep", "outn", gatep_x), (1, "gaten", "outp", gaten_x)):
        x0 = mim_right - mim if side < 0 else -mim_right
        block.place(capacitor, x0, mim_y)
        inner = x0 + mim if side < 0 else x0
        # Start the tab inside the plate, because larger cmim cells inset their TopMetal1.
        block.box("TopMetal1", inner + side * 2.0, tab[0], gate_x[1] if side < 0 else gate_x[0], tab[1])
        block.via("Metal3", "TopMetal1", gate_x[0], tab[0], gate_x[1], tab[1])

        # bottom plate up and across, under the near bus, into the far one
        y1, y2 = straps[plate_net]
        x1, x2 = buses[plate_net]
        block.box("Metal5", inner + side * 8.0, mim_y + mim, inner + side * 2.0, y2)
        block.box("Metal5", inner + side * 8.0, y1, x2 if side < 0 else x1, y2)
        block.via("Metal5", "TopMetal1", x1 + 0.5, y1, x2 - 0.5, y2)

    # gate bias resistors, under each collector, vbp end on the bus
    resistor = block.device("rppd", w="0.5u", l="9.5u", b="0")
    for gate_x in (gatep_x, gaten_x):
        placed = block.place(resistor, (gate_x[0] + gate_x[1]) / 2 - 0.25, 1.0)
        low, high = resistor_ends(placed)
        block.via("Metal1", "Metal3", high.left, high.bottom, high.right, high.top + 0.2)
        block.via("Metal1", "Metal4", low.left, low.bottom - 0.2, low.right, low.top)
    block.box("Metal4", gatep_x[0], vbp_bus[0], gaten_x[1], vbp_bus[1])

    # ports
    block.label("TopMetal1", "outp", buses["outp"][0], bus_top - 4.0, buses["outp"][1], bus_top)
    block.label("TopMetal1", "outn", buses["outn"][0], bus_top - 4.0, buses["outn"][1], bus_top)
    block.label("Metal4", "vtail", -2.0, vtail_bus[0], 2.0, vtail_bus[1])
    block.label("Metal4", "vss", -2.0, vss_bus[0], 2.0, vss_bus[1])
    block.label("Metal4", "vbp", -2.0, vbp_bus[0], 2.0, vbp_bus[1])

    # tank wiring: bus from its top, lifts, columns, drain tracks, cuts and strips
    track = tracks(finger, 6)[0]
    for net in ("outp", "outn"):
        x1, x2 = buses[net]
        cuts, strips = vias[net]
        block.wire_ohms(net, "TopMetal1", bus_top - bottom, x2 - x1, share=FED_AT_ONE_END)
        block.cut_ohms(net, stacks[net], parallel=lifts)
        block.wire_ohms(net, "Metal3", 2.5, width, parallel=lifts, share=FED_AT_ONE_END)
        block.wire_ohms(net, "Metal2", pitch, track[1] - track[0], parallel=len(rows) * 2 * 2,
                        share=FED_AT_ONE_END)
        block.cut_ohms(net, {"Via1": cuts})
        block.wire_ohms(net, "Metal1", finger / 2, 0.16, parallel=strips, share=FED_AT_ONE_END)
    return block


# Varactors

def draw_var():
    block = Block("vco_var")

    # each varactor as two sub-devices in rows A, B, B, A, on 20 um fingers contacted
    # at both ends; wide fingers keep the extracted netlist short
    device = (300, 1.0, 15)
    dummy = (20, 1.0, 1)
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
        slots = [("dummy",) + dummy, (role,) + device, ("dummy",) + dummy]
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
    count = 4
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
        block.wire_ohms(net, "GatPoly", finger, device[1], parallel=2 * device[2], share=FED_AT_BOTH_ENDS)
    return block


# Bank

UNIT = 12.5                   # unit MIM side
UNIT_PITCH = 14.3             # ladder row pitch
BIT_SPINES = {3: -1.65, 2: -0.55, 1: 0.55, 0: 1.65}   # Metal4 bit lines on the axis
STACK_X = (8.2, 10.7)         # Metal5-to-Metal2 stack beside the switch, each side
TIE_X = 11.2                  # substrate tie strip beside the stack, each side
MIM_X = 13.4                  # inner edge of each unit MIM
SWITCH_BAR = (0.2, 1.7)       # switch drain and source bars beyond the active
BUS_X = (28.0, 36.0)          # tank bus on TopMetal1, each side


def switch_spine(bit):
    """Centre of a bit's switch-node spine on the outp side, mirrored for outn."""
    return -(3.0 + 1.4 * (3 - bit))


def switch(block, y):
    """A unit switch centred on the tank axis with its active bottom at y.

    The drain strips meet in a Metal1 bar above the active and the source strips
    in one below it. A Metal2 finger over each strip, cut down along its length,
    halves the strip's resistance on the way to its bar. The gate stripes run on
    under the drain bar to their own poly bar. Returns the drain, source and gate
    bars and the count of Via1 cuts on one side's strips and bar.
    """
    device = block.device("nmos", w="20u", l="0.13u", ng="4")
    width = device.dbbox_per_layer(block.layer("Activ")).width()
    placed = block.place(device, -width / 2, y)
    active = placed.active()
    strips = placed.strips()
    gates = placed.gates()
    top, bottom = active.top, active.bottom
    drains, sources = strips[1::2], strips[0::2]
    drain = block.box("Metal1", strips[0].left, top + SWITCH_BAR[0], strips[-1].right, top + SWITCH_BAR[1])
    source = block.box("Metal1", strips[0].left, bottom - SWITCH_BAR[1], strips[-1].right, bottom - SWITCH_BAR[0])
    cuts = block.cuts("Via1", drain.enlarged(-0.05, -0.05), 0.19, 0.29)
    block.cuts("Via1", source.enlarged(-0.05, -0.05), 0.19, 0.29)
    for group, bar in ((drains, drain), (sources, source)):
        for strip in group:
            x = strip.center().x
            y1, y2 = (bottom + 0.1, bar.top) if bar is drain else (bar.bottom, top - 0.1)
            block.box("Metal1", x - 0.105, min(y1, bottom), x + 0.105, max(y2, top))
            block.box("Metal2", x - 0.125, y1, x + 0.125, y2)
            count = block.cuts("Via1", db.DBox(x - 0.095, bottom + 0.15, x + 0.095, top - 0.15), 0.19, 0.29)
            cuts += count if bar is drain else 0

    # run the gates under the drain bar to a poly bar of their own
    poly = top + SWITCH_BAR[1] + 0.25
    for gate in gates:
        block.box("GatPoly", gate.left, top, gate.right, poly)
    block.box("GatPoly", gates[0].left - 0.10, poly, gates[-1].right + 0.10, poly + 0.42)
    for gate in gates:
        x = snap(gate.center().x - 0.08)
        block.box("Cont", x, poly + 0.13, x + 0.16, poly + 0.29)
    gate = block.box("Metal1", snap(gates[0].center().x - 0.08) - 0.05, poly + 0.06,
                     snap(gates[-1].center().x - 0.08) + 0.21, poly + 0.36)
    block.cuts("Via1", db.DBox(gate.left + 0.05, gate.bottom + 0.055, gate.right - 0.05, gate.top - 0.055), 0.19, 0.29)
    return drain, source, gate, cuts


def span(side, x1, x2):
    """An x range given for the outn side, mirrored to the outp side when side < 0."""
    return (-x2, -x1) if side < 0 else (x1, x2)


def unit_mims(block, y, dummy=False):
    """The unit's two MIMs, mirrored about the tank axis.

    An active pair takes its top plates out to the tank buses and its bottom
    plates in towards the switch. A dummy pair has each capacitor shorted, top
    plate to bottom plate, onto the substrate tie strips, so LVS drops it and it
    loads nothing.
    """
    capacitor = block.device("cmim", w=f"{UNIT:g}u", l=f"{UNIT:g}u")
    tie = (TIE_X + 0.08, TIE_X + 0.92)
    for side in (-1, 1):
        placed = block.place(capacitor, span(side, MIM_X, MIM_X + UNIT)[0], y)
        plate = placed.shapes("TopMetal1")[0]
        if dummy:
            inner = plate.left if side > 0 else -plate.right
            x1, x2 = span(side, tie[0], MIM_X + 0.4)
            block.box("Metal5", x1, y + 3.0, x2, y + 9.5)
            x1, x2 = span(side, tie[0], inner + 0.1)
            block.box("TopMetal1", x1, y + 3.0, x2, y + 9.5)
            x1, x2 = span(side, tie[0] + 0.42, MIM_X - 0.5)
            block.cuts("TopVia1", db.DBox(x1, y + 3.5, x2, y + 9.0), 0.42, 0.42)
            x1, x2 = span(side, *tie)
            block.via("Metal1", "Metal5", x1, y + 3.0, x2, y + 9.5)
        else:
            x1, x2 = span(side, STACK_X[0], MIM_X + 0.4)
            block.box("Metal5", x1, y + 0.9, x2, y + 9.3)
            outer = plate.right if side > 0 else -plate.left
            x1, x2 = span(side, outer - 0.1, BUS_X[0])
            block.box("TopMetal1", x1, y + 4.75, x2, y + 7.75)


def inverter(block, x, y):
    """A bit inverter with its gate on x and its supplies at the row's tie strips.

    The NMOS sits 1.6 um above y, the PMOS above it in the well. Returns the
    input pad and the output strap on Metal1.
    """
    nmos = block.device("nmos", w="1u", l="0.13u", ng="1")
    pmos = block.device("pmos", w="2u", l="0.13u", ng="1")
    low = block.place(nmos, x - 0.405, y + 1.6)
    high = block.place(pmos, x - 0.405, y + 4.6)

    # one gate, contacted to the left between the devices
    block.box("GatPoly", x - 0.065, y + 2.7, x + 0.065, y + 4.5)
    block.box("GatPoly", x - 1.1, y + 3.35, x + 0.065, y + 3.85)
    block.box("Cont", x - 0.93, y + 3.52, x - 0.77, y + 3.68)
    pad = block.box("Metal1", x - 1.1, y + 3.3, x - 0.6, y + 3.9)

    # sources to the ties, drains joined
    source, drain = low.strips()
    block.box("Metal1", source.left, y + 0.5, source.right, source.top)
    source, _ = high.strips()
    block.box("Metal1", source.left, source.bottom, source.right, y + 7.8)
    output = block.box("Metal1", drain.left, drain.bottom, drain.right, y + 6.6)
    strap = block.box("Metal1", drain.left - 0.07, y + 3.1, drain.right + 0.07, y + 4.1)
    return pad, strap


PAD_WIDTH = 96.0              # padding drain, across the columns
PAD_HEIGHT = 88.0             # padding drain, along the columns
PAD_COLUMN = 3.0              # Metal1 column pitch over the drain
PAD_TIES = (10, 21)           # columns given over to a substrate tie finger
PAD_NOTCH = 4.35              # tie finger 1 um wide, 1.675 um to the n+ each side
PAD_SPINE = 3.0               # n+ that joins the drain's fingers at the top


def padding(block, side, inner, bottom):
    """One side's fixed padding: an NMOS whose drain is a comb of n+.

    The drain is a 96 x 88 um rectangle from inner off the tank axis and from
    bottom, with the transistor on its far edge, gate and source on vss. Two
    substrate tie fingers run up into it from the bottom, so that it is three
    fingers of n+ 28.65-29.3 um wide, joined by a 3 um spine at the top, and no
    part of it lies more than 16.66 um from a tie (make latchup; the kit allows
    20 um). The notches leave 7708.5 um2 and 708 um of edge. They are 0.15 um
    wider than the fingers need, and the 26 um2 of junction that costs matches
    the 22 fF a side that the fingers' metal adds to vss in extraction. A ring
    of ties goes round it all. The Metal2 straps stop at the notches, clear of
    the tie fingers, and TopMetal1 fingers over the drain join the tank bus.
    Returns the ring's strips and fingers, and the wiring figures for the tally.
    """
    device = block.device("nmos", w="10u", l="0.13u", ng="1")
    width = device.dbbox_per_layer(block.layer("Activ")).width()
    centre = bottom + PAD_HEIGHT / 2
    x_square = -inner - PAD_WIDTH if side < 0 else inner
    if side < 0:
        placed = block.place(device, x_square - width, centre - 5.0)
        source, _ = placed.strips()
    else:
        placed = block.place(device, x_square + PAD_WIDTH, centre - 5.0)
        _, source = placed.strips()

    # the comb: fingers between the notches, and the spine over them
    grid = [x_square + PAD_COLUMN / 2 + PAD_COLUMN * i for i in range(int(PAD_WIDTH / PAD_COLUMN))]
    notches = [grid[i] for i in PAD_TIES]
    columns = [x for i, x in enumerate(grid) if i not in PAD_TIES]
    edges = [x_square] + [x for c in notches for x in (c - PAD_NOTCH / 2, c + PAD_NOTCH / 2)] + [x_square + PAD_WIDTH]
    fingers = list(zip(edges[0::2], edges[1::2]))
    spine = bottom + PAD_HEIGHT - PAD_SPINE
    for x1, x2 in fingers:
        block.box("Activ", x1, bottom, x2, spine)
    block.box("Activ", x_square, spine, x_square + PAD_WIDTH, bottom + PAD_HEIGHT)

    # contact the fingers on a 3 um grid
    for x in columns:
        block.box("Metal1", x - 0.13, bottom + 0.2, x + 0.13, bottom + PAD_HEIGHT - 0.2)
        block.cuts("Cont", db.DBox(x - 0.08, bottom + 0.3, x + 0.08, bottom + PAD_HEIGHT - 0.3), 0.16, 0.20)

    # strap the columns on Metal2 and lift the straps into a TopMetal1 sheet
    rows = 14
    pitch = (PAD_HEIGHT - 2.0) / rows
    stacks = 0
    for j in range(rows):
        y = bottom + 1.0 + j * pitch + (pitch - 2.0) / 2
        for x1, x2 in fingers:
            block.box("Metal2", max(x1, x_square + 0.5), y, min(x2, x_square + PAD_WIDTH - 0.5), y + 2.0)
        for x in columns:
            block.cuts("Via1", db.DBox(x - 0.095, y + 0.05, x + 0.095, y + 1.95), 0.19, 0.29)
        for k in range(5):
            x = x_square + 4.0 + k * (PAD_WIDTH - 12.0) / 4
            stack = block.via("Metal2", "TopMetal1", x, y, x + 4.0, y + 2.0)
            stacks += 1
        # one TopMetal1 finger a strap, because a sheet this wide would need slits
        block.box("TopMetal1", x_square, y - 1.0, x_square + PAD_WIDTH, y + 3.0)

    # gate and source to the ring, contacted beyond the source strip, clear of the drain
    gate = placed.gates()[0]
    active = placed.active()
    block.box("GatPoly", gate.left, gate.top - 0.1, gate.right, active.top + 1.2)
    x = source.center().x + side * 0.4
    x1, x2 = sorted((gate.center().x, x))
    block.box("GatPoly", x1 - 0.2, active.top + 0.8, x2 + 0.2, active.top + 1.2)
    block.box("Cont", x - 0.08, active.top + 0.92, x + 0.08, active.top + 1.08)
    x1, x2 = sorted((x + side * 0.25, source.center().x))
    block.box("Metal1", x1, active.top + 0.85, x2, active.top + 1.15)
    block.box("Metal1", source.left, source.top - 0.2, source.right, active.top + 1.15)
    far = side * (inner + PAD_WIDTH + width + 2.0)
    block.box("Metal1", min(source.left, far), source.bottom, max(source.right, far), source.bottom + 2.0)

    # ring of substrate ties
    near = side * (inner - 2.0)
    low, high = bottom - 3.0, bottom + PAD_HEIGHT + 2.0
    ring = [tap_strip(block, "ptap1", x - 0.5, x + 0.5, low, length=high + 1.0 - low) for x in (near, far)]
    for y in (low, high):
        strip = tap_strip(block, "ptap1", min(near, far) + 1.1, max(near, far) - 1.1, y)
        block.box("Metal1", min(near, far) - 0.42, strip.bottom, max(near, far) + 0.42, strip.top)
        ring.append(strip)

    # tie fingers up the notches, from 0.6 um above the ring's bottom strip, joined
    # to it on Metal1, to as far below the spine as they stand off the n+ beside them
    start, end = low + 1.6, spine - (PAD_NOTCH / 2 - 0.5)
    bottom_strip = ring[2]
    for c in notches:
        finger = tap_strip(block, "ptap1", c - 0.5, c + 0.5, start, length=end - start)
        block.box("Metal1", finger.left, bottom_strip.bottom, finger.right, finger.bottom + 1.0)
        ring.append(finger)
    return ring, stack, stacks, rows


def draw_bank():
    block = Block("vco_bank")

    # bits from the bottom row up, a dummy unit at each end; bit 0 sits on the centre
    sequence = [None, 3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3, None]
    resistor_length = {3: 10, 2: 20, 1: 40, 0: 80}
    inverter_x = {3: -7.5, 2: -2.5, 1: 2.5, 0: 7.5}
    top = len(sequence) * UNIT_PITCH
    spine_bottom = -2.87
    base = -100.0

    # ladder rows
    leads = []
    spine_top = {}
    for row, bit in enumerate(sequence):
        y = row * UNIT_PITCH
        unit_mims(block, y, dummy=bit is None)
        if bit is None:
            continue
        drain, source, gate, cuts = switch(block, y + 2.6)
        low, high = source.bottom, drain.top
        block.box("Metal2", -STACK_X[1], low, -2.6, high)
        block.box("Metal2", -2.6, drain.bottom, drain.right, drain.top)
        block.box("Metal2", 2.6, low, STACK_X[1], high)
        block.box("Metal2", source.left, source.bottom, 2.6, source.top)
        block.box("Metal2", -2.0, gate.bottom, 2.0, gate.top)
        leads.append((f"swp{bit}", db.DBox(-STACK_X[1], low, -2.6, high)))
        leads.append((f"swn{bit}", db.DBox(2.6, low, STACK_X[1], high)))
        for side in (-1, 1):
            x1, x2 = span(side, *STACK_X)
            stack = block.via("Metal2", "Metal5", x1, low, x2, high)
        x = BIT_SPINES[bit]
        block.via("Metal2", "Metal4", x - 0.3, gate.bottom, x + 0.3, gate.top)
        spine_top[bit] = high
        lead = (drain, cuts, low, high)

    # substrate tie strips beside the stacks
    ties = []
    for side in (-1, 1):
        x1, _ = span(side, TIE_X, TIE_X + 1.0)
        ties.append(tap_strip(block, "ptap1", x1, x1 + 1.0, -85.0, length=top + 85.0))

    # switch-node spines on Metal3, each only as high as its own bit's top unit
    columns = []
    for bit in range(4):
        x = switch_spine(bit)
        for side, net in ((-1, f"swp{bit}"), (1, f"swn{bit}")):
            x1, x2 = span(side, -x - 0.25, -x + 0.25)
            columns.append((net, x1, x2, spine_bottom, spine_top[bit]))
            block.box("Metal3", x1, spine_bottom, x2, spine_top[bit])
    strap_tracks(block, columns, leads)

    # switch-node bias resistors under the spines, bit 0 outermost
    resistor_ends_y = {}
    for bit, length in resistor_length.items():
        x = switch_spine(bit)
        for side in (-1, 1):
            centre = x if side < 0 else -x
            resistor = block.device("rppd", w="0.5u", l=f"{length}u", b="0")
            placed = block.place(resistor, centre - 0.25, -3.0 - length)
            low, high = resistor_ends(placed)
            block.via("Metal1", "Metal3", high.left, high.bottom, high.right, high.top + 0.3)
            block.via("Metal1", "Metal2", low.left, low.bottom - 0.3, low.right, low.top)
            resistor_ends_y[bit] = (low.bottom - 0.3, low.top)

    # inverters, supplies and the bias lines
    block.box("NWell", -11.0, base + 3.6, 11.0, base + 10.1)
    supply = tap_strip(block, "ntap1", -9.5, 9.5, base + 7.6)
    substrate = tap_strip(block, "ptap1", -12.5, 12.5, base)
    for tie in ties:
        block.box("Metal1", tie.left, substrate.bottom, tie.right, tie.bottom + 1.0)
    for bit, x in inverter_x.items():
        pad, strap = inverter(block, x, base)
        y1, y2 = resistor_ends_y[bit]
        reach = -switch_spine(bit) + 0.25
        x1, x2 = min(-reach, strap.left - 0.2), max(reach, strap.right + 0.2)
        block.box("Metal2", x1, y1, x2, y2)
        block.via("Metal1", "Metal3", strap.left, strap.bottom, strap.right, strap.top)
        block.box("Metal3", strap.left, strap.bottom, strap.right, y2)
        block.cuts("Via2", db.DBox(strap.left + 0.05, y1 + 0.05, strap.right - 0.05, y2 - 0.05), 0.19, 0.29)
        block.via("Metal1", "Metal4", pad.left, pad.bottom, pad.right, pad.top)
        spine = BIT_SPINES[bit]
        jog = base + (14.0 if bit in (3, 0) else 12.5)
        block.box("Metal4", spine - 0.3, jog, spine + 0.3, spine_top[3] + 1.5)
        block.box("Metal4", min(spine - 0.3, pad.left), jog, max(spine + 0.3, pad.right), jog + 0.6)
        block.box("Metal4", pad.left, pad.bottom, pad.right, jog + 0.6)
        block.label("Metal4", f"b{bit}", spine - 0.3, 4.0, spine + 0.3, 6.0)

    # fixed padding below the ladder, one square a side, under the tank buses
    for side in (-1, 1):
        ring, pad_stack, pad_stacks, pad_rows = padding(block, side, 16.5, base + 4.0)
        for strip in ring[:2]:
            block.box("Metal1", strip.left, substrate.bottom, strip.right, strip.bottom + 1.0)
        block.box("Metal1", min(ring[0].left, -12.5), substrate.bottom, max(ring[0].right, 12.5), substrate.top)

    # tank buses, down over the padding
    for side, net in ((-1, "outp"), (1, "outn")):
        x1, x2 = span(side, *BUS_X)
        block.box("TopMetal1", x1, base + 4.0, x2, top)
        block.label("TopMetal1", net, x1, top / 2 - 4.0, x2, top / 2 + 4.0)

    # ports
    block.label("Metal1", "vdd", -2.0, supply.bottom, 2.0, supply.top)
    block.label("Metal1", "vss", -2.0, substrate.bottom, 2.0, substrate.top)

    # tank wiring: the bus from its middle, then both sides of one unit's path to its switch
    for net in ("outp", "outn"):
        block.wire_ohms(net, "TopMetal1", (top - base) / 2, BUS_X[1] - BUS_X[0], parallel=2, share=FED_AT_ONE_END)
    drain, cuts, low, high = lead
    for _ in range(2):
        block.wire_ohms("unit path", "TopMetal1", BUS_X[0] - MIM_X - UNIT, 3.0)
        block.wire_ohms("unit path", "Metal5", MIM_X - STACK_X[1], high - low)
        block.cut_ohms("unit path", stack)
        block.wire_ohms("unit path", "Metal2", STACK_X[1] - 2.6, high - low)
        block.wire_ohms("unit path", "Metal2", drain.width(), drain.height(), share=FED_AT_ONE_END)
        block.cut_ohms("unit path", {"Via1": cuts})
        block.wire_ohms("unit path", "Metal2", 5.0, 0.25, parallel=2, share=FED_AT_ONE_END)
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
    for draw in (draw_core, draw_bank, draw_var):
        path = draw().write()
        if folder:
            snapshot(path, folder)


main()
