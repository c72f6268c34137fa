# Varirail drawn core
import math
import os
import sys
import time
from pathlib import Path

import klayout.db as db

# Device sizes: name: (w in um, fingers[, l in um]); XRB is (w, bends, l), XC is (side, count)
POWER_STAGE = {
    "XM1": (10320, 6000), "XM2": (9480, 6000), "XM3": (6000, 1200), "XM4N": (11550, 2310),
    "XM4P": (6000, 1200), "XM5": (6000, 1200), "XR1": (1.72, 1), "XR2": (1.58, 1),
    "XS1": (300, 30), "XI1P": (2, 1), "XI1N": (1, 1), "XH1": (2, 1),
    "XS2": (80, 8), "XI2P": (2, 1), "XI2N": (1, 1), "XH2": (1, 1),
}
VMAX_SEL = {
    "XRB": (0.5, 20, 200),
    "XNB1": (1, 1, 4), "XNB2": (1, 1, 4), "XPA": (10, 2, 1), "XPB": (10, 2, 1),
    "XNA1": (1, 1, 4), "XNA2": (1, 1, 4), "XNA3": (1, 1, 4), "XNS1": (1, 1, 4), "XNS2": (1, 1, 4),
    "XNH1": (1, 1, 4), "XNH2": (1, 1, 4), "XNHS": (1, 1),
    "XI1P": (1, 1), "XI1N": (1, 1), "XI2P": (4, 1), "XI2N": (2, 1), "XI3P": (16, 4), "XI3N": (6, 2),
    "XI4P": (100, 20), "XI4N": (40, 8), "XI5P": (4, 1), "XI5N": (2, 1), "XI6P": (24, 4), "XI6N": (10, 2),
    "XI7P": (100, 20), "XI7N": (40, 8), "XSIN": (8000, 1600), "XSOUT": (8000, 1600),
    "XC": (70, 14),
}
DRIVERS = {
    "driver_g1": {"XP1": (2.5, 1), "XN1": (1, 1), "XP2": (19.5, 4), "XN2": (7.8, 2),
                  "XP3": (152.2, 31), "XN3": (60.8, 13), "XP4": (1187.6, 238), "XN4": (475.2, 96)},
    "driver_g2": {"XP1": (2.5, 1), "XN1": (1, 1), "XP2": (19, 4), "XN2": (7.6, 2),
                  "XP3": (144.4, 29), "XN3": (57.7, 12), "XP4": (1097.8, 220), "XN4": (439.1, 88)},
    "driver_g3": {"XP1": (2.5, 1), "XN1": (1, 1), "XP2": (16.9, 4), "XN2": (6.8, 2),
                  "XP3": (114.5, 23), "XN3": (45.8, 10), "XP4": (773.5, 155), "XN4": (309.4, 62)},
    "driver_g4n": {"XP1": (2.5, 1), "XN1": (1, 1), "XP2": (19.9, 4), "XN2": (8, 2),
                   "XP3": (158.7, 32), "XN3": (63.6, 13), "XP4": (1264.9, 254), "XN4": (505.9, 102)},
    "driver_g4p": {"XP1": (2.5, 1), "XN1": (1, 1), "XP2": (16.9, 4), "XN2": (6.8, 2),
                   "XP3": (114.5, 23), "XN3": (45.8, 10), "XP4": (773.5, 155), "XN4": (309.4, 62)},
    "driver_g5": {"XP1": (2.5, 1), "XN1": (1, 1), "XP2": (16.9, 4), "XN2": (6.8, 2),
                  "XP3": (114.5, 23), "XN3": (45.8, 10), "XP4": (773.5, 155), "XN4": (309.4, 62)},
}
LEVEL_SHIFT = {
    "XEP": (1, 1), "XEN": (1, 1), "XNA": (12, 3), "XNB": (12, 3), "XT": (24, 6),
    "XPA": (2, 1), "XPB": (2, 1), "XOFF": (4, 1), "XOP": (2, 1), "XON": (2, 1), "XOBP": (2, 1), "XOBN": (2, 1),
}

# Fingers in one row of an array
ROW_FINGERS = {"small": 60, "switch": 240}

ROOT = Path(__file__).resolve().parent.parent
KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")

# Load the kit's PCells without KLayout; the kit is read-only, so write no bytecode
sys.dont_write_bytecode = True
sys.path[:0] = [str(KLAYOUT), str(KLAYOUT / "pycell4klayout-api" / "source" / "python")]
sys.modules["pya"] = db
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
# Cut to the metal above: name, size, space, enclosure (nm)
CUTS = {
    "Metal1": ("Via1", 190, 290, 50), "Metal2": ("Via2", 190, 290, 50), "Metal3": ("Via3", 190, 290, 50),
    "Metal4": ("Via4", 190, 290, 50), "Metal5": ("TopVia1", 420, 420, 420), "TopMetal1": ("TopVia2", 900, 1060, 500),
}


def nm(um):
    """A length in um, on the 5 nm grid, in nm."""
    return 5 * round(um * 200)


class Block:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.pcells = {}

    def box(self, layer, x0, y0, x1, y1):
        box = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(box)
        return box

    def rect(self, layer, box):
        return self.box(layer, box.left, box.bottom, box.right, box.top)

    def cuts(self, metal, box):
        """An array of cuts from metal to the one above, inside box."""
        name, size, space, enclosure = CUTS[metal]
        if box.empty():
            return
        inner = box.enlarged(-enclosure, -enclosure)
        pitch = size + space
        spans = []
        # Align cuts to one grid, so that the arrays of two rows that share a line coincide
        for lo, hi in ((inner.left, inner.right), (inner.bottom, inner.top)):
            first = -(-lo // pitch) * pitch
            places = list(range(first, hi - size + 1, pitch))
            spans.append(places or ([lo + 5 * ((hi - lo - size) // 10)] if hi - lo >= size else []))
        for x in spans[0]:
            for y in spans[1]:
                self.box(name, x, y, x + size, y + size)

    def stack(self, box, bottom, top):
        """Metal box from layer bottom to top, with cuts between."""
        first, last = METALS.index(bottom), METALS.index(top)
        for metal in METALS[first:last + 1]:
            self.box(metal, box.left, box.bottom, box.right, box.top)
        for metal in METALS[first:last]:
            self.cuts(metal, box)

    def label(self, layer, text, box):
        number = LAYERS[layer][0]
        centre = box.center()
        self.top.shapes(self.layout.layer(number, 25)).insert(db.Text(text, centre.x, centre.y))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", {key: value if key == "ng" else str(value) for key, value in params.items()})
        return self.pcells[key]

    def write(self):
        folder = ROOT / "build" / "layout"
        folder.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(folder / f"{self.name}.gds"))


# Row lines below the active (nm), on the source side; the drain side is above
POLY_BAR = (-550, -150)
GATE_CUT = (-440, -280)
GATE_PAD = (-510, -210)
SOURCE_PAD = (-1050, -760)
TAP = (-1600, -1280)
TAP_MIDDLE = -1440
SPINE = (700, 1100)


def strips(left, right, width, gap):
    """Source and drain straps in turn over a row from left to right: (net, x0, x1)."""
    span = right - left + 260
    count = max(2, (span + gap) // (width + gap))
    width = min(width, 5 * ((span - min(gap, 300)) // 10))
    pitch = (span - width) // (count - 1)
    return [("SD"[n % 2], left - 130 + 5 * (n * pitch // 5), left - 130 + 5 * (n * pitch // 5) + width) for n in range(count)]


class Row:
    """One PCell row of fingers, mirrored about its origin where sign is -1."""

    def __init__(self, block, kind, finger, count, x, origin, sign, length=0.45, drain_band=400):
        self.block, self.origin, self.sign = block, origin, sign
        cell = block.pcell(f"{kind}mosHV", w=f"{finger * count / 1000:.3f}u", l=f"{length:g}u", ng=count)
        block.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.R0 if sign > 0 else db.Trans.M0, x, origin)))
        layout = block.layout
        centres = sorted(x + s.bbox().center().x for s in cell.shapes(layout.layer(*LAYERS["Metal1"])).each())
        gates = sorted(s.bbox() for s in cell.shapes(layout.layer(*LAYERS["GatPoly"])).each())
        active = db.Region(cell.shapes(layout.layer(*LAYERS["Activ"]))).bbox()
        sources, drains = centres[0::2], centres[1::2]
        self.left, self.right, self.finger = x + active.left, x + active.right, active.height()
        top = self.finger

        # join the gates
        self.put("GatPoly", x + gates[0].left, POLY_BAR[0], max(x + gates[-1].right, drains[-1] + 155), POLY_BAR[1])
        for c in drains:
            self.put("Cont", c - 80, GATE_CUT[0], c + 80, GATE_CUT[1])
            self.put("Metal1", c - 155, GATE_PAD[0], c + 155, GATE_PAD[1])
            self.put("Via1", c - 95, GATE_PAD[0] + 55, c + 95, GATE_PAD[1] - 55)
        self.gate = self.put("Metal2", self.left - SPINE[1], GATE_PAD[0], drains[-1] + 155, GATE_PAD[1])

        # bring out sources and drains
        for c in sources:
            self.put("Metal1", c - 80, SOURCE_PAD[0], c + 80, 0)
            self.put("Metal1", c - 130, SOURCE_PAD[0], c + 130, SOURCE_PAD[1])
            self.put("Via1", c - 95, SOURCE_PAD[0] + 50, c + 95, SOURCE_PAD[1] - 50)
        for c in drains:
            self.put("Metal1", c - 130, top, c + 130, top + 290)
            self.put("Via1", c - 95, top + 50, c + 95, top + 240)
        self.source = self.put("Metal2", self.left - 130, SOURCE_PAD[0], self.right + 130, SOURCE_PAD[1])
        self.drain = self.put("Metal2", self.left - 130, top, self.right + 130, top + drain_band)
        block.cuts("Metal2", self.source)
        block.cuts("Metal2", self.at(self.left - 130, top, self.right + 130, top + 290))

        # tap the body
        self.put("Activ", self.left, TAP[0] + 10, self.right, TAP[1] - 10)
        for c in range(-(-(self.left + 70) // 360) * 360, self.right - 229, 360):
            self.put("Cont", c, TAP[0] + 80, c + 160, TAP[1] - 80)
        if kind == "n":
            self.put("pSD", self.left - 180, TAP[0] - 170, self.right + 180, TAP[1] + 170)
        self.body = self.put("Metal2", self.left, TAP[0], self.right + SPINE[1], TAP[1])
        block.cuts("Metal1", self.put("Metal1", self.left, TAP[0], self.right, TAP[1]))

        # cover each half with a Metal3 bus
        self.buses = [("S", self.put("Metal3", self.left - 130, TAP[0], self.right + 130, 5 * (top // 10) - 150)),
                      ("D", self.put("Metal3", self.left - 130, 5 * (top // 10) + 150, self.right + 130, top + drain_band))]
        self.edges = sorted([self.y(TAP[0] - 170), self.y(top + max(drain_band, 290))])

    def y(self, local):
        return self.origin + self.sign * local

    def at(self, x0, y0, x1, y1):
        return db.Box(x0, min(self.y(y0), self.y(y1)), x1, max(self.y(y0), self.y(y1)))

    def put(self, layer, x0, y0, x1, y1):
        return self.block.rect(layer, self.at(x0, y0, x1, y1))


class Mos:
    """A transistor as stacked rows, with gate and body spines on Metal3 and source and drain straps on Metal4."""

    def __init__(self, block, kind, w, fingers, length=0.45, x=0, y=0, per_row=ROW_FINGERS["small"],
                 drain_band=400, strap=(300, 300), span=None, tied=False):
        self.kind = kind
        finger = nm(w / fingers)
        count = math.ceil(fingers / per_row)
        split = [fingers // count + (n < fingers % count) for n in range(count)]
        self.rows, origin = [], y
        for n, each in enumerate(split):
            sign = 1 if n % 2 == 0 else -1
            if n:
                origin += 2 * finger + 2 * drain_band if sign < 0 else -2 * TAP_MIDDLE
            self.rows.append(Row(block, kind, finger, each, x, origin, sign, length, drain_band))
        left, right = self.rows[0].left, span and x + span or max(row.right for row in self.rows)
        bottom, top = self.rows[0].edges[0], max(row.edges[1] for row in self.rows)
        self.buses = [(net, box) for row in self.rows for net, box in row.buses]

        # collect gates and taps on spines
        self.gate = block.box("Metal3", left - SPINE[1], bottom, left - SPINE[0], top)
        self.body = block.box("Metal3", right + SPINE[0], bottom, right + SPINE[1], top)
        for row in self.rows:
            reach = block.box("Metal2", row.body.left, row.body.bottom, right + SPINE[1], row.body.top)
            block.cuts("Metal2", row.gate & self.gate)
            block.cuts("Metal2", reach & self.body)
            # tie the body to the source bus where they share a net
            if tied:
                block.cuts("Metal2", db.Box(row.left, row.body.bottom, row.right, row.body.top))

        # strap sources and drains
        self.straps = [(net, block.box("Metal4", x0, bottom, x1, top)) for net, x0, x1 in strips(left, right, *strap)] if strap else []
        for net, strip in self.straps:
            for own, bus in self.buses:
                if own == net:
                    block.cuts("Metal3", strip & bus)

        # draw oxide and well
        self.box = db.Box(left - SPINE[1], bottom, right + SPINE[1], top)
        actives = db.Box(left, bottom + 170, right, top).enlarged(800, 800)
        block.rect("ThickGateOx", actives)
        if kind == "p":
            block.rect("NWell", actives)


def place(block, devices, sizes, x=0, y=0, gap=1000, apart=2500, options=None, **common):
    """Transistors side by side: (name, kind, (drain, gate, source, body)). Returns {name: Mos} and the terminals."""
    options = options or {}
    placed, terminals, last = {}, [], None
    for name, kind, nets in devices:
        w, fingers, *length = sizes[name]
        if last:
            x += gap if (kind, nets[3]) == last else apart
        probe = Mos(block, kind, w, fingers, *length, x=x, y=y, **(common | options.get(name, {})))
        placed[name] = probe
        x = probe.box.right + SPINE[1]
        last = (kind, nets[3])
        drain, gate, source, body = nets
        terminals += [(gate, "Metal3", probe.gate), (body, "Metal3", probe.body)]
        terminals += [(source if net == "S" else drain, "Metal4", strip) for net, strip in probe.straps]
    return placed, terminals


def tracks(block, terminals, base, widths=None, space=500, label=()):
    """A Metal5 track for each net above base, and each terminal brought up to it. Returns {net: track}."""
    widths = widths or {}
    found = {}
    for net, _, box in terminals:
        found[net] = found.get(net, db.Box()) + box
    lines, y = {}, base
    for net, span in found.items():
        width = widths.get(net, 400)
        lines[net] = block.box("Metal5", span.left - 300, y, span.right + 300, y + width)
        y += width + space
    for net, layer, box in terminals:
        line = lines[net]
        block.box(layer, box.left, min(box.bottom, line.bottom), box.right, max(box.top, line.top))
        joint = db.Box(box.left, line.bottom, box.right, line.top)
        block.stack(joint, layer, "Metal5")
    for net in label:
        block.label("Metal5", net, lines[net])
    return lines


def level_shift():
    block = Block("level_shift")

    # order the devices to keep A and B short
    devices = [
        ("XEN", "n", ("EN", "OFF", "VSS", "VSS")), ("XT", "n", ("TAIL", "EN", "VSS", "VSS")),
        ("XOBN", "n", ("OUTB", "B", "VSS", "VSS")), ("XOFF", "n", ("B", "OFF", "VSS", "VSS")),
        ("XNB", "n", ("B", "INB", "TAIL", "VSS")), ("XNA", "n", ("A", "IN", "TAIL", "VSS")),
        ("XON", "n", ("OUT", "A", "VSS", "VSS")),
        ("XOP", "p", ("OUT", "A", "VHI", "VHI")), ("XPA", "p", ("A", "B", "VHI", "VHI")),
        ("XPB", "p", ("B", "A", "VHI", "VHI")), ("XOBP", "p", ("OUTB", "B", "VHI", "VHI")),
        ("XEP", "p", ("EN", "OFF", "VDDL", "VDDL")),
    ]
    placed, terminals = place(block, devices, LEVEL_SHIFT, strap=(300, 4000))

    # wire every net on its own track
    base = max(probe.box.top for probe in placed.values()) + 1000
    tracks(block, terminals, base, widths={"VHI": 1000, "VSS": 1000},
           label=["IN", "INB", "OFF", "OUT", "OUTB", "VDDL", "VHI", "VSS"])
    return block


def driver(name):
    block = Block(name)

    # place NMOS then PMOS, the output stages side by side
    stages = [("IN", "S1"), ("S1", "S2"), ("S2", "S3"), ("S3", "OUT")]
    devices = [(f"XN{n + 1}", "n", (out, gate, "VSS", "VSS")) for n, (gate, out) in enumerate(stages)]
    devices += [(f"XP{n + 1}", "p", (out, gate, "VHI", "VHI")) for n, (gate, out) in reversed(list(enumerate(stages)))]
    placed, terminals = place(block, devices, DRIVERS[name], strap=(600, 400))

    # wire every net on its own track
    base = max(probe.box.top for probe in placed.values()) + 1000
    tracks(block, terminals, base, widths={"OUT": 3000, "VHI": 3000, "VSS": 3000}, label=["IN", "OUT", "VHI", "VSS"])
    return block


def vmax_sel():
    block = Block("vmax_sel")

    # place the bias, comparator, select logic and switches
    # Keep every device on SENSE side by side and its track low. Its 0.16 uA bias cannot slew long wiring, and
    # 0.13 pF there moved the release of VMAX from 60 mV to 400 mV below VIN.
    devices = [(f"XNB{n}", "n", ("BIAS", "BIAS", "PGND", "PGND")) for n in (1, 2)]
    devices += [(f"XNA{n}", "n", ("GATE", "BIAS", "PGND", "PGND")) for n in (1, 2, 3)]
    devices += [(f"XNH{n}", "n", ("HYST", "BIAS", "PGND", "PGND")) for n in (1, 2)]
    devices += [("XNHS", "n", ("SENSE", "SENSEB", "HYST", "PGND"))]
    devices += [(f"XNS{n}", "n", ("SENSE", "BIAS", "PGND", "PGND")) for n in (1, 2)]
    devices += [("XI1N", "n", ("SENSEB", "SENSE", "PGND", "PGND")), ("XI1P", "p", ("SENSEB", "SENSE", "VMAX", "VMAX"))]
    devices += [("XPB", "p", ("SENSE", "GATE", "VOUT", "VOUT")), ("XPA", "p", ("GATE", "GATE", "VIN", "VIN"))]
    chain = [("XI2", "SEL", "SENSEB"), ("XI3", "SELB", "SEL"), ("XI4", "GIN", "SELB"),
             ("XI5", "OUTA", "SEL"), ("XI6", "OUTB", "OUTA"), ("XI7", "GOUT", "OUTB")]
    devices += [(name + "N", "n", (out, gate, "PGND", "PGND")) for name, out, gate in chain]
    devices += [(name + "P", "p", (out, gate, "VMAX", "VMAX")) for name, out, gate in chain]
    devices += [("XSIN", "p", ("VMAX", "GIN", "VIN", "VMAX")), ("XSOUT", "p", ("VMAX", "GOUT", "VOUT", "VMAX"))]
    switch = {"per_row": ROW_FINGERS["switch"], "strap": (1000, 600)}
    placed, terminals = place(block, devices, VMAX_SEL, x=24000, options={"XSIN": switch, "XSOUT": switch})
    base = max(probe.box.top for probe in placed.values()) + 1000

    # join SENSE just above the small devices, below the tracks that clear the switches
    low = max(probe.box.top for name, probe in placed.items() if name not in ("XSIN", "XSOUT")) + 1000
    tracks(block, [terminal for terminal in terminals if terminal[0] == "SENSE"], low)
    terminals = [terminal for terminal in terminals if terminal[0] != "SENSE"]

    # stand the bias resistor at the left
    w, bends, length = VMAX_SEL["XRB"]
    resistor = block.pcell("rhigh", w=f"{w:g}u", l=f"{length:g}u", b=bends)
    shift = db.Vector(2000, base + 12000 - resistor.bbox().top)
    block.top.insert(db.CellInstArray(resistor.cell_index(), db.Trans(shift)))
    ends = sorted((s.bbox().moved(shift) for s in resistor.shapes(block.layout.layer(*LAYERS["Metal1"])).each()),
                  key=lambda box: box.bottom)
    for net, end, outward in zip(("VIN", "BIAS"), ends, (-1, 1)):
        pad = db.Box(end.left, end.bottom if outward > 0 else end.top - 460, end.right, end.bottom + 460 if outward > 0 else end.top)
        block.stack(pad, "Metal1", "Metal3")
        terminals.append((net, "Metal3", pad))

    # wire every net on its own track
    lines = tracks(block, terminals, base, widths={"VIN": 3000, "VOUT": 3000, "VMAX": 3000, "PGND": 3000},
                   label=["VIN", "VOUT", "VMAX", "PGND"])

    # place the hold capacitors below
    side, count = VMAX_SEL["XC"]
    capacitor = block.pcell("cmim", w=f"{side:g}u", l=f"{side:g}u")
    pitch = nm(side) + 3000
    corner = db.Point(resistor.bbox().right + shift.x + 4000, min(probe.box.bottom for probe in placed.values()) - 5000 - 2 * pitch)
    plates, columns = db.Box(), []
    for n in range(count):
        place_at = corner + db.Vector((n // 2) * pitch, (n % 2) * pitch)
        block.top.insert(db.CellInstArray(capacitor.cell_index(), db.Trans(place_at)))
        plates += db.Box(place_at.x + 350, place_at.y + 350, place_at.x + nm(side) - 350, place_at.y + nm(side) - 350)
        if n % 2:
            columns.append(place_at.x + nm(side) // 2)

    # tie the bottom plates to PGND left of the transistors
    bottom = block.rect("Metal5", plates.enlarged(950, 950))
    ground = lines["PGND"]
    link = block.box("Metal4", bottom.left, bottom.top - 2000, bottom.left + 1000, ground.top)
    block.cuts("Metal4", link & bottom)
    block.box("Metal5", link.left, ground.bottom, ground.left, ground.top)
    block.cuts("Metal4", db.Box(link.left, ground.bottom, link.right, ground.top))

    # tie the top plates to VMAX
    # Keep each TopMetal2 strip at 20 um, under the 30 um above which the kit asks for slits.
    joint = db.Box(lines["VMAX"].right - 3000, lines["VMAX"].bottom, lines["VMAX"].right, lines["VMAX"].top)
    block.stack(joint, "Metal5", "TopMetal2")
    bar = block.box("TopMetal2", columns[0] - 10000, plates.top - 20000, joint.right, plates.top)
    block.box("TopMetal2", joint.left, bar.bottom, joint.right, joint.top)
    for x in columns:
        strip = block.box("TopMetal2", x - 10000, plates.bottom, x + 10000, plates.top)
        for n in range(2):
            block.cuts("TopMetal1", strip & db.Box(plates.left, plates.bottom + n * pitch, plates.right, plates.bottom + n * pitch + nm(side) - 700))
    return block


def switch(block, name, kind, x, y, span, tied, replica=None):
    """A power switch as rows of fingers; a replica, where given, takes a row of its own halfway up."""
    w, fingers = POWER_STAGE[name]
    finger, per_row = nm(w / fingers), ROW_FINGERS["switch"]
    common = {"x": x, "per_row": per_row, "strap": None, "span": span, "tied": tied}
    if not replica:
        parts = [Mos(block, kind, w, fingers, y=y, **common)]
        return parts, None
    # The replica row shares the tap line of the half below and keeps 0.6 um from the half above.
    lower = 2 * (math.ceil(fingers / per_row) // 4) * per_row
    parts = [Mos(block, kind, finger * lower / 1000, lower, y=y, **common)]
    origin = parts[0].rows[-1].origin - 2 * TAP_MIDDLE
    size, count = POWER_STAGE[replica]
    copy = Row(block, kind, nm(size / count), count, x + 5 * ((span - 1130) // 10), origin, 1)
    parts.append(Mos(block, kind, finger * (fingers - lower) / 1000, fingers - lower,
                     y=copy.edges[1] + 600 - TAP[0] + 170, **common))
    block.box("Metal3", parts[0].gate.left, parts[0].gate.top, parts[0].gate.right, parts[1].gate.bottom)
    block.box("Metal3", parts[0].body.left, parts[0].body.top, parts[0].body.right, parts[1].body.bottom)
    return parts, copy


def power_stage():
    block = Block("power_stage")
    left = 90000
    arrays = [("XM5", "p", "LX2", "G5", "VIN", "VMAX", None), ("XM4P", "p", "LX2", "G4P", "VOUT", "VMAX", None),
              ("XM4N", "n", "LX2", "G4N", "VOUT", "PGND", None), ("XM3", "n", "LX2", "G3", "PGND", "PGND", None),
              ("XM2", "n", "LX1", "G2", "PGND", "PGND", "XR2"), ("XM1", "p", "LX1", "G1", "VIN", "VIN", "XR1")]

    # stack the switches from XM5 up
    y, span, built = 0, None, {}
    for name, kind, drain, gate, source, body, replica in arrays:
        parts, copy = switch(block, name, kind, left, y, span, source == body, replica)
        span = span or parts[0].rows[0].right - left
        box = db.Box()
        for part in parts:
            box += part.box
        well = box.enlarged(-SPINE[1] + 800, 0)
        block.rect("ThickGateOx", well)
        if kind == "p":
            block.rect("NWell", well)
        block.label("Metal3", gate, parts[0].gate)
        buses = [(net, bus) for part in parts for net, bus in part.buses]
        if copy:
            buses.append(("S", block.box("Metal3", left - 130, copy.y(TAP[0]), left + span + 130, copy.y(5 * (copy.finger // 10) - 150))))
        buses = [(net, shape.bbox()) for net in "SD" for shape in db.Region([bus for own, bus in buses if own == net]).merged().each()]
        built[name] = dict(parts=parts, copy=copy, box=box, buses=buses, nets={"S": source, "D": drain})
        y = box.top + 3000 - TAP[0] + 170

    # join the body spines of XM4N to XM3 and XM4P to XM5
    for lower, upper in (("XM5", "XM4P"), ("XM4N", "XM3")):
        a, b = built[lower]["parts"][-1].body, built[upper]["parts"][0].body
        block.box("Metal3", a.left, a.top, a.right, b.bottom)
    block.label("Metal3", "VMAX", built["XM5"]["parts"][0].body)

    # strap drains across each bridge and sources across each switch
    groups = {"LX1": db.Box(), "LX2": db.Box()}
    for entry in built.values():
        groups[entry["nets"]["D"]] += entry["box"]
    for net, x0, x1 in strips(left, left + span, 4000, 2000):
        for name, entry in built.items():
            box = groups[entry["nets"]["D"]] if net == "D" else entry["box"]
            strap = db.Box(x0, box.bottom, x1, box.top)
            for metal in ("Metal4", "Metal5", "TopMetal1"):
                block.rect(metal, strap)
            for own, bus in entry["buses"]:
                if own == net:
                    for metal in ("Metal3", "Metal4", "Metal5"):
                        block.cuts(metal, strap & bus)
            entry.setdefault(net, []).append(strap)
    for net, box in groups.items():
        strap = next(strap for strap in built["XM1" if net == "LX1" else "XM3"]["D"])
        block.label("TopMetal1", net, strap)

    # collect sources on TopMetal2 combs
    combs = {"VIN": db.Box(left - 23000, built["XM5"]["box"].bottom, left - 3000, built["XM1"]["box"].top)}
    right = left + span + SPINE[1] + 3000
    for net, names in (("PGND", ("XM3", "XM2")), ("VOUT", ("XM4N", "XM4P"))):
        reach = built[names[0]]["box"] + built[names[1]]["box"]
        combs[net] = db.Box(right, reach.bottom, right + 20000, reach.top)
    for net, comb in combs.items():
        block.rect("TopMetal2", comb)
        block.label("TopMetal2", net, comb)
    # The fingers run the width of the array, so the kit's TM2.bR asks 5 um between them: at most 20 um each (the
    # slit limit is 30 um), 5 um apart, and 1 um inside their switch, whose neighbour stands 3 um away.
    for name, entry in built.items():
        comb, box = combs[entry["nets"]["S"]], entry["box"]
        inner = box.enlarged(0, -1000)
        count = max(1, -(-(inner.height() + 5000) // 25000))
        height = min(20000, 5 * ((inner.height() - 5000 * (count - 1)) // count // 5))
        pitch = 5 * ((inner.height() - height) // max(1, count - 1) // 5)
        for n in range(count):
            bottom = inner.bottom + n * pitch
            finger = block.box("TopMetal2", min(comb.right, left - 130), bottom, max(comb.left, left + span + 130), bottom + height)
            for strap in entry["S"]:
                block.cuts("TopMetal1", strap & finger)

    # place the sense switches left of XM1 and XM2
    senses = {
        "XM1": ["SNSH", ("XI1N", "n", ("G1B", "G1", "PGND", "PGND")), ("XS1", "p", ("SNSH", "G1", "LX1", "VIN")),
                ("XI1P", "p", ("G1B", "G1", "VIN", "VIN")), ("XH1", "p", ("SNSH", "G1B", "VIN", "VIN"))],
        "XM2": ["SNSL", ("XS2", "n", ("SNSL", "G2", "LX1", "PGND")), ("XI2N", "n", ("G2B", "G2", "PGND", "PGND")),
                ("XH2", "n", ("SNSL", "G2B", "PGND", "PGND")), ("XI2P", "p", ("G2B", "G2", "VIN", "VIN"))],
    }
    lines = {}
    for name, (sense, *devices) in senses.items():
        trial, _ = place(Block("trial"), devices, POWER_STAGE)
        x = left - 12000 - max(probe.box.right for probe in trial.values())
        placed, terminals = place(block, devices, POWER_STAGE, x=x, y=built[name]["box"].bottom + 3000)
        base = max(probe.box.top for probe in placed.values()) + 1000
        lines[name] = tracks(block, terminals, base, label=[sense])

    # feed the sense gates from the switch spines
    for name in senses:
        gate = built[name]["parts"][0].gate
        line = lines[name]["G1" if name == "XM1" else "G2"]
        block.box("Metal5", line.right, line.bottom, gate.right, line.top)
        block.stack(db.Box(gate.left, line.bottom, gate.right, line.top), "Metal3", "Metal5")

    # link Kelvin taps, supplies and replica gates
    # Each Kelvin tap leaves a drain line inside the array, so no strap current flows in it.
    one, two = built["XM1"], built["XM2"]
    links = [
        ([lines["XM1"]["LX1"]], [one["parts"][1].rows[0].drain]),
        ([lines["XM2"]["LX1"]], [two["parts"][1].rows[0].drain]),
        ([lines["XM1"]["VIN"], lines["XM2"]["VIN"]], [one["parts"][1].rows[2].source, two["copy"].gate]),
        ([lines["XM1"]["PGND"], lines["XM2"]["PGND"]], [two["parts"][1].rows[2].source, one["copy"].gate]),
    ]
    for n, (ends, wires) in enumerate(links):
        x1 = left - 2000 - 2000 * n
        spots = [db.Box(x1 - 1000, end.bottom, x1, end.top) for end in ends + wires]
        block.box("Metal4", x1 - 1000, min(spot.bottom for spot in spots), x1, max(spot.top for spot in spots))
        for end, spot in zip(ends, spots):
            block.box("Metal5", end.right, end.bottom, x1, end.top)
            block.cuts("Metal4", spot)
        for wire, spot in zip(wires, spots[len(ends):]):
            block.box("Metal2", spot.left, wire.bottom, wire.left, wire.top)
            block.stack(spot, "Metal2", "Metal4")

    # bring the replica drains out
    for entry, net in ((one, "REPH"), (two, "REPL")):
        drain = entry["copy"].drain
        block.label("Metal2", net, block.box("Metal2", drain.left, drain.bottom, left + span + 3000, drain.top))
    return block


BLOCKS = {"level_shift": level_shift, "vmax_sel": vmax_sel, "power_stage": power_stage}
BLOCKS |= {name: lambda name=name: driver(name) for name in DRIVERS}


def picture(name, path):
    """A PNG of the written block, all levels shown, with the kit's colours."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(ROOT / "build" / "layout" / f"{name}.gds"))
    view.load_layer_props(str(KLAYOUT.parent / "tech" / "sg13g2.lyp"))
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    scale = 900 / max(box.width(), box.height())
    width, height = round(box.width() * scale) + 20, round(box.height() * scale) + 20
    view.resize(width, height)
    view.zoom_fit()
    view.save_image(str(path), width, height)


def main(arguments):
    pictures = "--pictures" in arguments
    names = [name for name in arguments if name != "--pictures"] or list(BLOCKS)
    for name in names:
        start = time.time()
        print(f"layout: drawing {name}", flush=True)
        block = BLOCKS[name]()
        block.write()
        box = block.top.dbbox()
        print(f"layout: {name} is {box.width():.1f} x {box.height():.1f} um, {time.time() - start:.1f} s", flush=True)
        if pictures:
            path = ROOT / "doc" / f"layout_{name}.png"
            picture(name, path)
            print(f"layout: wrote {path.relative_to(ROOT)}, {path.stat().st_size // 1024} kB", flush=True)


if __name__ == "__main__":
    main(sys.argv[1:])
