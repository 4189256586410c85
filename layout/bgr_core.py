"""Layout of bgr_core from the kit's PCells.

The script places the devices of cells/bgr_core.spice row by row, takes each device's size and nets from
its instance line, and wires every terminal with a vertical Metal2 stub to a Metal3 track of its net beside
the row. Nets that reach more than one row run on vertical Metal4 spines at the left edge.

    python3 layout/bgr_core.py OUT.gds
"""

import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "cells", "bgr_core.spice")

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal3.label": (30, 25), "Metal4.label": (50, 25),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4"]
VIAS = ["Via1", "Via2", "Via3"]

VIA = 0.19
PAD = 0.39          # metal around every via and contact, 0.1 um on each side
TRACK = 0.39        # Metal3 tracks and Metal4 spines
PITCH = 0.8         # track and spine pitch, 0.41 um apart
GATE_PAD_Y = 0.5    # gate contact above the active area
DRAIN_PAD_Y = -0.5  # source and drain vias below it

PORTS = ("VDD VSS GP GC VCP A B C SUMMED PTAT IBIAS DRIVE0 DRIVE1 DRIVE2 DRIVE3 DRIVE4").split()

# npn13G2 array, row 0 at the top. A and a are stack A's upper and lower units, U and L stack B's,
# d the dummies. Each level is point-symmetric about the centre, so A and B share one centroid.
ARRAY = """
d d d d d d d d
d U L U L U L d
d L U L U L U d
d U L A a U L d
d L U a A L U d
d U L U L U L d
d L U L U L U d
d d d d d d d d
"""
NPN_PITCH = (7.2, 7.6)
# A substrate tie runs between the two middle rows. With ties only above and below, the collectors of
# the middle rows lay up to 28.6 um from a tie against LU.b's 20 um.
NPN_MIDDLE_GAP = 2.0
# Metal3 tracks across each array row, offsets from the unit's origin
NPN_TRACKS = {"VSS": -2.75, "PTAT": -1.75, "bm": -0.75, "am": 0.25, "B": 1.25, "A": 2.25}

# Mirror rows as finger sequences with their finger width in um, dummies as None. M6 and M7 take
# 5 um fingers and their cascodes 3.5 um, so that each device has an even count and a common centroid.
PTAT_ROW = [None, "XMP1", "XMP2", "XMP3", "XMP4", "XMP4", "XMP3", "XMP2", "XMP1", None]
PTAT_CASCODE_ROW = [None, "XMC1", "XMC2", "XMC3", "XMC4", "XMC4", "XMC3", "XMC2", "XMC1", None]
CTAT_CASCODE_HALF = ["XMC6", "XMC7", "XMC7", "XMC6", "XMC6", "XMC7", "XMC7", "XMC6", "XMC6", "XMC7"]
MIRROR_ROWS = [
    (PTAT_CASCODE_ROW, 10.0),
    (PTAT_ROW, 10.0),
    ([None] + ["XMP6", "XMP7"] * 5 + [None], 5.0),
    ([None] + ["XMP7", "XMP6"] * 5 + [None], 5.0),
    ([None] + CTAT_CASCODE_HALF + CTAT_CASCODE_HALF[::-1] + [None], 3.5),
]

SWITCH_ROW = ["XMT0", "XMT1", "XMT2", "XMT3", "XMT4"]
TRIM_RESISTORS = ["XR1", "XRT4", "XRT3", "XRT2", "XRS2", "XRT1", "XRS1", "XRT0", "XRS0"]
OTHER_RESISTORS = ["XRD6", "XRD7", "XR2", "XR3"]


def read_netlist(path):
    """Instance lines of the subcircuit: name -> (nets, model, parameters)."""
    models = {"npn13G2", "rppd", "sg13_hv_nmos", "sg13_hv_pmos"}
    devices = {}
    for line in open(path):
        line = line.split(";")[0].strip()
        if not line or line[0] not in "Xx":
            continue
        words = line.split()
        model = next(word for word in words if word in models)
        at = words.index(model)
        params = dict(word.split("=") for word in words[at + 1:])
        devices[words[0]] = (words[1:at], model, params)
    return devices


def microns(value):
    return float(re.sub("u$", "", value))


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("bgr_core")
        self.layer = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.bands = []
        self.taps = []
        self.spine_x = {}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layer[layer]).insert(
            db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, name, params, x, y):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        return cell

    def via(self, x, y, lower, upper):
        """Vias with their pads from metal index lower to upper (1 is Metal1)."""
        for level in range(lower, upper):
            self.square(VIAS[level - 1], x, y, VIA)
            self.square(METALS[level - 1], x, y, PAD)
            self.square(METALS[level], x, y, PAD)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layer[layer]).insert(db.DText(text, db.DTrans(x, y)))


class Band:
    """Metal3 tracks beside a row, one a net. Terminals reach them by Metal2 stubs."""

    def __init__(self, drawing, tracks):
        self.drawing = drawing
        self.y = dict(tracks)
        self.x = {net: [] for net in tracks}
        drawing.bands.append(self)

    def stub(self, net, x, y, metal=1):
        """A terminal at (x, y) on Metal1 or Metal2 down or up to its track."""
        track = self.y[net]
        if metal == 1:
            self.drawing.via(x, y, 1, 2)
        self.drawing.box("Metal2", x - PAD / 2, y, x + PAD / 2, track)
        self.drawing.via(x, track, 2, 3)
        self.x[net].append(x)


def band_nets(nets):
    return list(dict.fromkeys(nets))


def stacked(nets, y_first, step):
    """Tracks one pitch apart from y_first, upward for a positive step."""
    return {net: y_first + step * i for i, net in enumerate(nets)}


def lower_rise(count):
    """Height from a band's bottom edge to the row's origin, for count tracks below the row."""
    return 1.0 + (count - 1) * PITCH + 0.8


def check_fingers(devices):
    """Every mirror device's fingers add up to its width in the netlist."""
    drawn = {}
    for row, finger in MIRROR_ROWS:
        for name in filter(None, row):
            drawn[name] = drawn.get(name, 0.0) + finger
    for name, width in drawn.items():
        wanted = microns(devices[name][2]["w"])
        if abs(width - wanted) > 1e-6:
            raise SystemExit(f"{name}: fingers add up to {width} um, the netlist has {wanted} um")


def mos_row(drawing, devices, row, width, x0, cursor):
    """Single-finger pmosHV side by side; fingers of one device share its nets, dummies sit on VDD."""
    lengths = {microns(devices[name][2]["l"]) for name in row if name}
    assert len(lengths) == 1, row
    length = lengths.pop()
    active = 0.3 + length + 0.38
    gap = 0.6

    fingers = []
    for name in row:
        if name is None:
            fingers.append(("VDD", "VDD", "VDD"))
        else:
            drain, gate, source, _ = devices[name][0]
            fingers.append((source, gate, drain))
    lower_nets = band_nets([n for s, g, d in fingers for n in (s, d)])
    upper_nets = band_nets([g for s, g, d in fingers])
    y0 = cursor + lower_rise(len(lower_nets))
    lower = Band(drawing, stacked(lower_nets, y0 - 1.0, -PITCH))
    upper = Band(drawing, stacked(upper_nets, y0 + width + 1.2, PITCH))

    x = x0
    for source, gate, drain in fingers:
        drawing.place("pmosHV", {"w": f"{width}u", "l": f"{length}u", "ng": 1}, x, y0)
        gate_x = x + 0.34 + length / 2
        drawing.box("GatPoly", x + 0.34, y0 + width, x + 0.34 + length, y0 + width + 0.8)
        drawing.square("Cont", gate_x, y0 + width + GATE_PAD_Y, 0.16)
        upper.stub(gate, gate_x, y0 + width + GATE_PAD_Y)
        for net, strip in ((source, x + 0.15), (drain, x + active - 0.15)):
            drawing.box("Metal1", strip - 0.08, y0 + DRAIN_PAD_Y, strip + 0.08, y0)
            lower.stub(net, strip, y0 + DRAIN_PAD_Y)
        x += active + gap
    right = x - gap

    drawing.box("pSD", x0 - 0.18, y0 - 0.4, right + 0.18, y0 + width + 0.4)
    drawing.box("ThickGateOx", x0 - 0.62, y0 - 0.62, right + 0.62, y0 + width + 1.2)
    return right, y0 + width + 1.2 + (len(upper_nets) - 1) * PITCH + 0.8


def switch_row(drawing, devices, x0, cursor):
    """Trim switches as their two-finger PCells, sources outside."""
    fingers = []
    for name in SWITCH_ROW:
        (drain, gate, source, _), _, params = devices[name]
        fingers.append((drain, gate, source, params))
    lower_nets = band_nets([n for f in fingers for n in (f[2], f[0])])
    upper_nets = band_nets([f[1] for f in fingers])
    width_max = max(microns(f[3]["w"]) / int(f[3]["ng"]) for f in fingers)
    y0 = cursor + lower_rise(len(lower_nets))
    lower = Band(drawing, stacked(lower_nets, y0 - 1.0, -PITCH))
    upper = Band(drawing, stacked(upper_nets, y0 + width_max + 1.2, PITCH))

    x = x0
    for drain, gate, source, params in fingers:
        length = microns(params["l"])
        count = int(params["ng"])
        width = microns(params["w"]) / count
        drawing.place("nmosHV", {"w": params["w"], "l": params["l"], "ng": count}, x, y0)
        pitch = length + 0.38
        # the strap joins the fingers clear of the active area (Gat.d)
        drawing.box("GatPoly", x + 0.34, y0 + width + 0.18, x + 0.34 + count * pitch - 0.38, y0 + width + 0.8)
        gate_x = x + 0.15 + pitch * count / 2
        drawing.square("Cont", gate_x, y0 + width + GATE_PAD_Y, 0.16)
        upper.stub(gate, gate_x, y0 + width + GATE_PAD_Y)
        for i in range(count + 1):
            strip = x + 0.15 + i * pitch
            drawing.box("Metal1", strip - 0.08, y0 + DRAIN_PAD_Y, strip + 0.08, y0)
            lower.stub(source if i % 2 == 0 else drain, strip, y0 + DRAIN_PAD_Y)
        x += 0.3 + count * pitch + 1.5
    right = x - 1.5
    drawing.box("ThickGateOx", x0 - 0.62, y0 - 0.62, right + 0.62, y0 + width_max + 1.2)
    return right, y0 + width_max + 1.2 + (len(upper_nets) - 1) * PITCH + 0.8


def resistor_row(drawing, devices, names, x0, cursor):
    """Serpentines side by side with a grounded dummy strip at each end; pads reach down to the band."""
    entries = [("dummy", devices[names[0]])] + [(name, devices[name]) for name in names] \
        + [("dummy", devices[names[-1]])]
    nets = band_nets(["VSS"] + [n for name, (nodes, _, _) in entries[1:-1] for n in nodes[:2]])
    y0 = cursor + 1.2 + (len(nets) - 1) * PITCH + 0.8
    band = Band(drawing, stacked(nets, y0 - 1.2, -PITCH))

    x = x0
    top = y0
    for name, (nodes, _, params) in entries:
        if name == "dummy":
            params = {"w": params["w"], "l": params["l"], "b": "0"}
            nodes = ["VSS", "VSS"]
        cell = drawing.place("rppd", {"w": params["w"], "l": params["l"], "b": int(params["b"])}, x + 0.2, y0)
        pins = db.Region(cell.begin_shapes_rec(drawing.layout.layer(8, 2)))
        pins = sorted((pin.bbox() for pin in pins.each()), key=lambda box: (box.bottom, box.left))
        for net, pin in zip(nodes[:2], pins):
            centre = pin.center().to_dtype(drawing.layout.dbu)
            pin_x, pin_y = x + 0.2 + centre.x, y0 + centre.y
            if pin_y > y0 + 1.0 and pins[0].center().x == pin.center().x and nodes[0] != nodes[1]:
                # a single stripe: the far pad's stub passes beside the near one
                drawing.via(pin_x, pin_y, 1, 2)
                pin_x += 0.95
                drawing.box("Metal2", pin_x - 0.95, pin_y - PAD / 2, pin_x + PAD / 2, pin_y + PAD / 2)
                band.stub(net, pin_x, pin_y, metal=2)
                continue
            band.stub(net, pin_x, pin_y)
        box = cell.dbbox()
        x += box.width() + 1.0
        top = max(top, y0 + box.top)
    return x - 1.0, top


def npn_array(drawing, devices, x0, y0):
    """The 8 x 8 array with its lower left corner at (x0, y0)."""
    units = {code: [] for code in "AaUL"}
    collectors = {devices[name][0][0] for name in devices if devices[name][1] == "npn13G2"}
    for name, (nodes, model, _) in devices.items():
        if model != "npn13G2":
            continue
        upper = nodes[2] in collectors
        if name.startswith("XQA"):
            units["A" if upper else "a"].append(name)
        else:
            units["U" if upper else "L"].append(name)

    # units take the places of their code in reading order; the PCell's origin is its emitter,
    # 3.35 um from its left edge and 3.33 um above its bottom edge
    rows = [line.split() for line in ARRAY.strip().splitlines()]
    dx, dy = NPN_PITCH
    half = len(rows) // 2
    for i, row in enumerate(rows):
        y = y0 + (len(rows) - 1 - i) * dy + 3.33 + (NPN_MIDDLE_GAP if i < half else 0.0)
        used = set()
        stubs = []
        for j, code in enumerate(row):
            x = x0 + j * dx + 3.35
            if code == "d":
                nodes, params = ["VSS", "VSS", "VSS", "VSS"], {"Nx": "1"}
            else:
                nodes, _, params = devices[units[code].pop(0)]
            drawing.place("npn13G2", {"Nx": int(params["Nx"])}, x, y)
            collector, base, emitter, _ = nodes
            assert collector == base
            stubs.append((x, y, collector, emitter))
            used.update((collector, emitter))
        band = Band(drawing, {net: y + offset for net, offset in NPN_TRACKS.items() if net in used})
        for x, y, collector, emitter in stubs:
            # emitter Metal2 straight to its track
            band.stub(emitter, x, y - 0.5 if band.y[emitter] < y else y + 0.5, metal=2)
            # collector tied to base on Metal1 beside the emitter
            track = band.y[collector]
            drawing.box("Metal1", x + 0.9, y - 1.26, x + 2.35, y - 1.02)
            drawing.box("Metal1", x + 0.9, y + 1.01, x + 2.35, y + 1.25)
            drawing.box("Metal1", x + 1.95, min(y - 1.26, track - 0.2), x + 2.35, max(y + 1.25, track + 0.2))
            band.stub(collector, x + 2.15, track)
    assert not any(units.values()), units

    # middle tie, centred in the widened space between the halves
    space_bottom = y0 + (half - 1) * dy + 7.11
    space_top = y0 + half * dy + NPN_MIDDLE_GAP
    tap_strip(drawing, "ptap1", x0, x0 + len(rows[0]) * dx, (space_bottom + space_top) / 2 - 0.39, "VSS")
    return x0 + len(rows[0]) * dx, y0 + len(rows) * dy + NPN_MIDDLE_GAP


def tap_strip(drawing, kind, x0, x1, y, net):
    """A ptap1 or ntap1 strip from x0 to x1, tied on Metal1 to its net's spine."""
    width = x1 - x0
    if kind == "ptap1":
        drawing.place("ptap1", {"w": f"{width:.2f}u", "l": "0.78u"}, x0, y)
        centre = y + 0.39
    else:
        drawing.place("ntap1", {"w": f"{width:.2f}u", "l": "1u"}, x0, y)
        centre = y + 0.5
    drawing.taps.append((net, centre, x0))


def finish(drawing, x_limit):
    """Spines for nets on more than one band, then every track, the tap ties and the port labels."""
    spans = {}
    for band in drawing.bands:
        for net, y in band.y.items():
            spans.setdefault(net, []).append(y)
    for net, y, _ in drawing.taps:
        spans.setdefault(net, []).append(y)
    spans = {net: ys for net, ys in spans.items() if len(ys) > 1 or net in ("VSS", "VDD")}

    # supplies outermost, then nets whose runs do not overlap share a column
    columns = [[], []]
    for net in sorted(spans, key=lambda net: (net not in ("VSS", "VDD"), min(spans[net]), net)):
        low, high = min(spans[net]) - 1.0, max(spans[net]) + 1.0
        if net in ("VSS", "VDD"):
            column = ("VSS", "VDD").index(net)
        else:
            column = next((i for i in range(2, len(columns))
                           if all(high < a or low > b for a, b in columns[i])), len(columns))
            if column == len(columns):
                columns.append([])
        columns[column].append((low, high))
        drawing.spine_x[net] = 1.0 + column * PITCH
    assert 1.0 + len(columns) * PITCH < x_limit, len(columns)

    for band in drawing.bands:
        band.span = {}
        for net, y in band.y.items():
            xs = list(band.x[net])
            if net in drawing.spine_x:
                xs.append(drawing.spine_x[net])
                drawing.via(drawing.spine_x[net], y, 3, 4)
            left, right = min(xs), max(xs)
            if right - left < 2.0:
                right = left + 2.0
            drawing.box("Metal3", left - PAD / 2, y - TRACK / 2, right + PAD / 2, y + TRACK / 2)
            band.span[net] = (left, right)

    for net, y, x0 in drawing.taps:
        x = drawing.spine_x[net]
        drawing.box("Metal1", x - PAD / 2, y - 0.25, x0 + 1.0, y + 0.25)
        drawing.via(x, y, 1, 4)

    for net, ys in spans.items():
        x = drawing.spine_x[net]
        drawing.box("Metal4", x - TRACK / 2, min(ys) - PAD / 2, x + TRACK / 2, max(ys) + PAD / 2)

    for net in PORTS:
        if net in drawing.spine_x:
            ys = spans[net]
            drawing.label("Metal4.label", net, drawing.spine_x[net], (min(ys) + max(ys)) / 2)
            continue
        band = next(band for band in drawing.bands if net in band.y)
        left, right = band.span[net]
        drawing.label("Metal3.label", net, (left + right) / 2, band.y[net])


def load_kit():
    """Register the kit's PCell library SG13_dev."""
    sys.path.append(KIT)
    sys.path.append(os.path.join(KIT, "pycell4klayout-api", "source", "python"))
    import sg13g2_pycell_lib  # noqa: F401


def build(out):
    load_kit()
    devices = read_netlist(NETLIST)
    check_fingers(devices)
    drawing = Drawing()
    x0 = 14.0

    # trim switches between substrate ties, then the R1 string they short
    tap_strip(drawing, "ptap1", x0, x0 + 20.0, 0.5, "VSS")
    _, cursor = switch_row(drawing, devices, x0, 2.0)
    tap_strip(drawing, "ptap1", x0, x0 + 20.0, cursor + 0.5, "VSS")
    _, cursor = resistor_row(drawing, devices, TRIM_RESISTORS, x0, cursor + 2.0)

    # npn array between substrate ties
    tap_strip(drawing, "ptap1", x0, x0 + 8 * NPN_PITCH[0], cursor + 1.0, "VSS")
    right, cursor = npn_array(drawing, devices, x0, cursor + 3.0)
    tap_strip(drawing, "ptap1", x0, right, cursor + 0.3, "VSS")

    # mirror rows in one NWell, each above a well tie, cascodes of stacks A and B first
    well_bottom = cursor + 2.5
    cursor = well_bottom + 1.0
    right = x0
    for row, finger in MIRROR_ROWS:
        length = microns(devices[next(name for name in row if name)][2]["l"])
        tap_strip(drawing, "ntap1", x0, x0 + len(row) * (length + 1.28) - 0.6, cursor, "VDD")
        row_right, cursor = mos_row(drawing, devices, row, finger, x0, cursor + 1.5)
        right = max(right, row_right)
    drawing.box("NWell", x0 - 1.5, well_bottom, right + 1.5, cursor)

    # R2, R3 and the CTAT degeneration above the well
    resistor_row(drawing, devices, OTHER_RESISTORS, x0, cursor + 2.0)

    finish(drawing, x0 - 1.5)
    drawing.layout.write(out)


if __name__ == "__main__":
    build(sys.argv[1])
