# ==============================================================================
# bias_gen.py  Drawn bias generator of Yarstep
# ==============================================================================

import os

import klayout.db as db

from drawing import (LAYERS, VIA, VIA_PAD, Canvas, Device, horizontal, load_kit, main, snap,
                     vertical, write)

SCHEMATIC = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice", "bias_gen.spice"))

# ---------------------------------------------------------------- device sizes
# w, l, ng and m of every transistor, and w and l of every passive, as in
# spice/bias_gen.spice. The drawing stops when the schematic differs.
MOS = {
    "Xref1":    (3.2,  0.3,  2, 2),
    "Xref0":    (14.0, 2.0,  2, 2),
    "Xnmir":    (14.0, 2.0,  2, 2),
    "Xpdio":    (16.0, 1.0,  2, 2),
    "Xpvb1":    (16.0, 1.0,  2, 1),
    "Xcasdio":  (0.48, 0.6,  1, 1),
    "Xpinv":    (16.0, 1.0,  2, 4),
    "Xninv":    (8.0,  0.5,  1, 1),
    "Xnsense":  (18.0, 0.5,  2, 1),
    "Xfollow":  (2.0,  0.13, 1, 3),
    "Xsink":    (10.0, 1.4,  1, 16),
    "Xcvbs":    (10.0, 10.0, 1, 4),
    "Xcvb0":    (10.0, 10.0, 1, 80),
    "Xcvb1":    (10.0, 10.0, 1, 50),
    "Xoffref":  (2.0,  0.13, 1, 1),
    "Xoffvbp":  (1.0,  0.13, 1, 1),
    "Xoffvb1":  (1.0,  0.13, 1, 1),
    "Xfgatep":  (0.5,  0.13, 1, 1),
    "Xfgaten":  (0.5,  0.13, 1, 1),
    "Xoffvswl": (2.0,  0.13, 1, 1),
}
PASSIVES = {
    "Xlink":    (1.0,  1.0),
    "Xrdeg":    (4.0,  3.0),
    "Xrsense":  (0.5,  200.0),
    "Xrvbs":    (0.5,  40.0),
    "Xcsense":  (26.0, 26.0),
    "Xcinject": (22.0, 22.0),
}
PMOS = {"Xpdio", "Xpvb1", "Xpinv", "Xoffvbp", "Xfgatep"}

# Straight PCell segments in series, since Magic reads a bent resistor longer
# than its PCell's l. LVS merges the segments before the compare.
RSENSE_SEGMENTS = 4
RVBS_SEGMENTS   = 2

# ---------------------------------------------------------------- layers beyond drawing.py
NWELL     = (31, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)

# ---------------------------------------------------------------- plan
TIE_H         = 0.30
RAIL_W        = VIA_PAD
TRUNK_W       = 0.30
POWER_W       = 0.80
CORE_X        = 10.0
DECAP_X       = 47.0
DECAP_COLUMNS = 10
VB0_ROWS      = 8
VB1_ROWS      = 5

# Metal3 trunks to the left of the core, one a net. Every connection into the
# channel is a Metal2 line (Metal4 from the MIMs) at a height of its own.
TRUNKS = {"vb0": 0.6, "vb1": 1.2, "vbp": 1.8, "inverted": 2.4, "sense": 3.0, "pd": 3.6,
          "pd_b": 4.2, "fgate": 4.8, "vswl": 5.4, "vbs": 6.0, "avdd": 7.0, "avss": 8.2}


# ==============================================================================
# Devices
# ==============================================================================

class Part:
    """A placed transistor, in absolute coordinates, active area from (x, y)."""

    def __init__(self, canvas, mos, x, y):
        self.canvas, self.mos, self.x, self.y = canvas, mos, x, y
        canvas.cell.insert(db.CellInstArray(mos.cell.cell_index(), db.Trans(db.Vector(round(x * 1000), round(y * 1000)))))
        self.strips = [x + strip for strip in mos.strips]
        self.gates = [(x + left, x + right) for left, right in mos.gates]
        self.top = y + mos.height
        self.right = x + mos.width

    def even(self):
        return self.strips[0::2]

    def odd(self):
        return self.strips[1::2]

    def gate(self):
        """Poly bar and contacts under every gate; the Metal1 line is the caller's."""
        left = min(self.gates[0][0], (self.gates[0][0] + self.gates[0][1]) / 2 - 0.15)
        right = max(self.gates[-1][1], (self.gates[-1][0] + self.gates[-1][1]) / 2 + 0.15)
        self.canvas.box("poly", left, self.y - 0.58, right, self.y - 0.18)
        for gate_left, gate_right in self.gates:
            self.canvas.contacts(gate_left + 0.02, gate_right - 0.02, self.y - 0.38)

    def up(self, strip, to):
        half = self.mos.strip_w / 2
        self.canvas.box("metal1", strip - half, self.top, strip + half, to)

    def down(self, strip):
        """Strip to the gate line below, for a diode."""
        half = self.mos.strip_w / 2
        self.canvas.box("metal1", strip - half, self.y - 0.20, strip + half, self.y)


def gate_line(canvas, x1, x2, y):
    """Metal1 line under devices whose active area starts at y; returns its centre."""
    canvas.box("metal1", x1, y - 0.56, x2, y - 0.20)
    return y - 0.38


def rail(canvas, strips, y, x1=None, x2=None):
    """Via1 on each strip at y and a Metal2 rail over them, stretched to x1 and x2."""
    for x in strips:
        canvas.via("metal1", "metal2", x, y)
    low = min(strips + ([x1] if x1 is not None else []))
    high = max(strips + ([x2] if x2 is not None else []))
    horizontal(canvas, "metal2", y, low, high, RAIL_W)


def ptie(canvas, x1, x2, y):
    canvas.box("psd", x1 - 0.03, y - 0.03, x2 + 0.03, y + TIE_H + 0.03)
    canvas.box("activ", x1, y, x2, y + TIE_H)
    canvas.box("metal1", x1, y, x2, y + TIE_H)
    canvas.contacts(x1 + 0.10, x2 - 0.10, y + TIE_H / 2)
    return y + TIE_H / 2


def ntie(canvas, x1, x2, y):
    canvas.box("activ", x1, y, x2, y + TIE_H)
    canvas.box("metal1", x1, y, x2, y + TIE_H)
    canvas.contacts(x1 + 0.10, x2 - 0.10, y + TIE_H / 2)
    return y + TIE_H / 2


class Passive:
    """A placed resistor or MIM PCell and its Metal1 pins, in absolute coordinates."""

    def __init__(self, canvas, name, params, x, y):
        self.cell = canvas.layout.create_cell(name, "SG13_dev", params)
        if self.cell is None:
            raise SystemExit(f"the kit's {name} PCell was not found")
        canvas.cell.insert(db.CellInstArray(self.cell.cell_index(), db.Trans(db.Vector(round(x * 1000), round(y * 1000)))))
        region = db.Region(self.cell.begin_shapes_rec(canvas.layout.layer(*LAYERS["metal1"]))).merged()
        pins = sorted((shape.bbox() for shape in region.each()), key=lambda box: (box.bottom, box.left))
        self.pins = [db.DBox(x + box.left / 1000, y + box.bottom / 1000, x + box.right / 1000, y + box.top / 1000) for box in pins]


# ==============================================================================
# Decoupling units
# ==============================================================================

class Tile:
    """One 10/10 um decoupling unit with its gate line and substrate tie."""

    def __init__(self, mos):
        self.mos = mos
        self.dx = 0.16
        self.dy = 0.60
        self.width = snap(mos.width + 0.32)
        self.height = snap(mos.height + 1.45)
        self.gate_y = self.dy - 0.38
        self.tie_y = self.dy + mos.height + 0.35
        self.strap_x = 0.45

    def draw(self, canvas, x0, y0, span=False):
        part = Part(canvas, self.mos, x0 + self.dx, y0 + self.dy)
        part.gate()
        if span:
            gate_line(canvas, x0, x0 + self.width, part.y)
        else:
            gate_line(canvas, x0 + 0.10, x0 + self.width - 0.10, part.y)
        ptie(canvas, x0, x0 + self.width, y0 + self.tie_y)
        for strip in part.strips:
            part.up(strip, y0 + self.tie_y)
        return part


# ==============================================================================
# Block
# ==============================================================================

def check_sizes(schematic):
    """Stop when a size above differs from the schematic's."""
    found = {}
    with open(schematic) as deck:
        for line in deck:
            words = line.split()
            if not words or not words[0].startswith("X"):
                continue
            values = dict(word.split("=", 1) for word in words if "=" in word)
            found[words[0]] = values
    for name, (width, length, fingers, multiplier) in MOS.items():
        values = found.get(name, {})
        drawn = (float(values.get("w", "0").rstrip("u")), float(values.get("l", "0").rstrip("u")),
                 int(values.get("ng", 1)), int(values.get("m", 1)))
        if drawn != (width, length, fingers, multiplier):
            raise SystemExit(f"{name} in {schematic} is w, l, ng, m = {drawn}; set its size at the top of this script")
    for name, (width, length) in PASSIVES.items():
        values = found.get(name, {})
        drawn = (float(values.get("w", "0").rstrip("u")), float(values.get("l", "0").rstrip("u")))
        if drawn != (width, length):
            raise SystemExit(f"{name} in {schematic} is w, l = {drawn}; set its size at the top of this script")
    extra = set(found) - set(MOS) - set(PASSIVES)
    if extra:
        raise SystemExit(f"{schematic} holds devices that this script does not draw: {sorted(extra)}")


class Block:
    """The drawing: the canvas, the device variants and the trunk heights reached."""

    def __init__(self, layout, top):
        self.layout = layout
        self.canvas = Canvas(layout, top)
        for name, spec in (("nwell", NWELL), ("topvia1", TOPVIA1), ("topmetal1", TOPMETAL1)):
            self.canvas.index[name] = layout.layer(*spec)
        self.variants = {}
        self.reach = {net: [] for net in TRUNKS}

    def mos(self, name, units=1):
        """The PCell of device name, drawn as `units` equal pieces."""
        width, length, fingers, multiplier = MOS[name]
        kind = "pmos" if name in PMOS else "nmos"
        pieces = fingers * multiplier // units
        key = (kind, width * multiplier / units, length, pieces)
        if key not in self.variants:
            self.variants[key] = Device(self.layout, kind, width * multiplier / units, length, pieces)
        return self.variants[key]

    def to_trunk(self, net, y, x):
        """Metal2 line from x to the net's trunk."""
        horizontal(self.canvas, "metal2", y, TRUNKS[net], x, RAIL_W)
        self.canvas.square("via2", TRUNKS[net], y, VIA)
        self.reach[net].append(y)

    def to_trunk_metal4(self, net, y, x):
        horizontal(self.canvas, "metal4", y, TRUNKS[net], x, RAIL_W)
        self.canvas.square("via3", TRUNKS[net], y, VIA)
        self.reach[net].append(y)

    def jog(self, x, y1, y2):
        """Metal2 from a via1 at (x, y1) to y2."""
        self.canvas.via("metal1", "metal2", x, y1)
        vertical(self.canvas, "metal2", x, y1, y2, RAIL_W)

    def tie_to_avss(self, y):
        self.canvas.via("metal1", "metal2", CORE_X - 0.15, y)
        self.to_trunk("avss", y, CORE_X - 0.15)

    # ---------------------------------------------------------------- reference
    def reference(self, y):
        """Xlink, Xnmir, Xref0, Xref0, Xnmir, Xref1, Xcasdio; Xoffref and Xoffvb1 above."""
        canvas = self.canvas
        link = Passive(canvas, "rsil", {"w": f"{PASSIVES['Xlink'][0]}u", "l": f"{PASSIVES['Xlink'][1]}u"}, CORE_X, y)

        unit = self.mos("Xref0", units=2)
        assert self.mos("Xnmir", units=2) is unit
        units = [Part(canvas, unit, CORE_X + 1.6 + index * 5.6, y) for index in range(4)]
        mirror, reference = [units[0], units[3]], [units[1], units[2]]
        cascode = Part(canvas, self.mos("Xref1"), snap(units[-1].right + 0.64), y)
        diode = Part(canvas, self.mos("Xcasdio"), snap(cascode.right + 0.6), y)
        upper = y + 3.0
        shunt_ref = Part(canvas, self.mos("Xoffref"), snap(diode.right + 0.7), upper)
        shunt_vb1 = Part(canvas, self.mos("Xoffvb1"), snap(shunt_ref.right + 0.7), upper)
        for part in units + [cascode, diode, shunt_ref, shunt_vb1]:
            part.gate()

        # vb0: the T0 gates and the link
        vb0_y = gate_line(canvas, CORE_X - 0.30, units[-1].right + 0.10, y)
        canvas.via("metal1", "metal2", CORE_X - 0.15, vb0_y)
        self.to_trunk("vb0", vb0_y, CORE_X - 0.15)

        # vb1: cascode and diode gates, the diode's drain and the vb1 shunt
        vb1_y = gate_line(canvas, cascode.x - 0.10, diode.right + 0.10, y)
        diode.down(diode.strips[1])
        low = y - 1.0
        self.jog(cascode.x + 0.05, vb1_y, low)
        self.jog(shunt_vb1.strips[1], upper + 0.5, low)
        self.to_trunk("vb1", low, shunt_vb1.strips[1])

        # nref, iref and vbp
        rail(canvas, [part.strips[1] for part in reference] + cascode.even(), y + 0.4)
        iref_y = y + 1.2
        canvas.via("metal1", "metal2", link.pins[1].center().x, iref_y)
        rail(canvas, cascode.odd(), iref_y, x1=0.0, x2=shunt_ref.strips[1])
        self.jog(shunt_ref.strips[1], upper + 1.0, iref_y)
        self.canvas.label("metal2", "iref", 0.3, iref_y)
        vbp_y = y + 4.5
        rail(canvas, [part.strips[1] for part in mirror], vbp_y)
        self.to_trunk("vbp", vbp_y, mirror[0].strips[1])

        # pd: both shunts
        pd_y = gate_line(canvas, shunt_ref.x - 0.30, shunt_vb1.right + 0.10, upper)
        canvas.via("metal1", "metal2", shunt_ref.x - 0.15, pd_y)
        self.to_trunk("pd", pd_y, shunt_ref.x - 0.15)

        # avss tie over the row
        tie_y = y + unit.height + 0.35
        tie = ptie(canvas, CORE_X - 0.30, shunt_vb1.right + 0.30, tie_y)
        for part in units:
            for strip in part.even():
                part.up(strip, tie_y)
        for part in (diode, shunt_ref, shunt_vb1):
            part.up(part.strips[0], tie_y)
        self.tie_to_avss(tie)
        return tie_y + TIE_H

    # ---------------------------------------------------------------- MIMs and the sense resistor
    def capacitor(self, name, x, y, top_net, bottom_net):
        """A MIM with its bottom plate and top plate brought out to the left on Metal4."""
        canvas = self.canvas
        width, length = PASSIVES[name]
        Passive(canvas, "cmim", {"w": f"{width}u", "l": f"{length}u"}, x, y)

        # bottom plate: a Metal5 tab and Via4
        canvas.box("metal5", x - 1.60, y + 1.00, x - 0.50, y + 2.00)
        canvas.square("via4", x - 1.20, y + 1.50, VIA)
        canvas.square("metal4", x - 1.20, y + 1.50, VIA_PAD)
        self.to_trunk_metal4(bottom_net, y + 1.50, x - 1.20)

        # top plate: TopMetal1 out past the bottom plate, TopVia1 to a Metal5 island
        canvas.box("topmetal1", x - 4.00, y + 8.00, x + 1.50, y + 9.80)
        via_x, via_y = x - 3.37, y + 8.90
        canvas.square("topvia1", via_x, via_y, 0.42)
        canvas.square("metal5", via_x, via_y, 1.00)
        canvas.square("via4", via_x, via_y, VIA)
        canvas.square("metal4", via_x, via_y, VIA_PAD)
        self.to_trunk_metal4(top_net, via_y, via_x)

    def feedforward_passives(self, y):
        """Xcinject, Xcsense stacked, and Xrsense beside them; returns the top."""
        canvas = self.canvas
        cap_x = CORE_X + 0.6
        inject_y = y + 3.0
        self.capacitor("Xcinject", cap_x, inject_y, "inverted", "vb0")
        sense_y = snap(inject_y + PASSIVES["Xcinject"][1] + 1.8)
        self.capacitor("Xcsense", cap_x, sense_y, "avdd", "sense")

        width, length = PASSIVES["Xrsense"]
        resistor_x = snap(cap_x + PASSIVES["Xcsense"][0] + 1.8)
        resistor = Passive(canvas, "rhigh", {
            "w": f"{width}u", "l": f"{length / RSENSE_SEGMENTS}u", "b": 0,
            "NumberOfSegments": RSENSE_SEGMENTS, "SegmentConnection": "Serial", "SegmentSpacing": "2u"},
            resistor_x, inject_y + 0.6)
        ends = [pin for pin in resistor.pins if pin.width() < 1.0]
        assert len(ends) == 2, ends
        first, last = sorted(ends, key=lambda pin: pin.left)
        upper, lower = y + 1.6, y + 0.8
        self.jog(first.center().x, first.center().y, upper)
        self.to_trunk("sense", upper, first.center().x)
        self.jog(last.center().x, last.center().y, lower)
        self.to_trunk("inverted", lower, last.center().x)
        return sense_y + PASSIVES["Xcsense"][1] + 0.6

    # ---------------------------------------------------------------- feedforward pair
    def feedforward(self, y):
        """Xninv and Xnsense side by side, Xrdeg beside the sense device."""
        canvas = self.canvas
        load = Part(canvas, self.mos("Xninv"), CORE_X + 0.6, y)
        sense = Part(canvas, self.mos("Xnsense"), snap(load.right + 0.6), y)
        load.gate()
        sense.gate()

        # the load is a diode on inverted
        gate_line(canvas, load.x - 0.10, load.right + 0.10, y)
        load.down(load.strips[1])
        inverted_y = y + 0.75 * sense.mos.height
        rail(canvas, [load.strips[1], sense.strips[1]], inverted_y)
        self.to_trunk("inverted", inverted_y, load.strips[1])

        sense_y = gate_line(canvas, sense.x - 0.10, sense.right + 0.10, y)
        canvas.via("metal1", "metal2", sense.right, sense_y)
        self.to_trunk("sense", sense_y, sense.right)

        # degeneration: bottom pin on the sources, top pin to the tie
        width, length = PASSIVES["Xrdeg"]
        degeneration_y = y + 0.25 * sense.mos.height
        resistor_x = snap(sense.right + 1.4)
        resistor = Passive(canvas, "rhigh", {"w": f"{width}u", "l": f"{length}u", "b": 0}, resistor_x, degeneration_y + 0.28)
        bottom, top = resistor.pins
        rail(canvas, sense.even(), degeneration_y, x2=bottom.left + 0.5)
        canvas.via("metal1", "metal2", bottom.left + 0.5, degeneration_y)

        tie_y = y + sense.mos.height + 0.35
        tie = ptie(canvas, CORE_X - 0.30, top.right + 0.30, tie_y)
        load.up(load.strips[0], tie_y)
        canvas.box("metal1", top.left + 0.2, top.bottom, top.left + 0.8, tie_y)
        self.tie_to_avss(tie)
        return tie_y + TIE_H

    # ---------------------------------------------------------------- pmos row
    def pmos_row(self, y):
        """Xpdio twice, Xpvb1, Xpinv four times, Xoffvbp and Xfgatep in one NWell."""
        canvas = self.canvas
        names = ["Xpdio"] * MOS["Xpdio"][3] + ["Xpvb1"] * MOS["Xpvb1"][3] + ["Xpinv"] * MOS["Xpinv"][3]
        parts = []
        x = CORE_X
        for name in names:
            part = Part(canvas, self.mos(name, units=MOS[name][3]), x, y)
            parts.append((name, part))
            x = snap(part.right + 0.54)
        shunt = Part(canvas, self.mos("Xoffvbp"), snap(x + 0.2), y)
        gate_p = Part(canvas, self.mos("Xfgatep"), snap(shunt.right + 0.7), y)
        for _, part in parts:
            part.gate()
        shunt.gate()
        gate_p.gate()

        # vbp: every gate of the row, the diodes' drains and the shunt
        vbp_y = gate_line(canvas, CORE_X - 0.30, parts[-1][1].right + 0.10, y)
        canvas.via("metal1", "metal2", CORE_X - 0.15, vbp_y)
        self.to_trunk("vbp", vbp_y, CORE_X - 0.15)
        drains = {"Xpdio": y + 1.5, "Xpvb1": y + 3.0, "Xpinv": y + 4.5}
        nets = {"Xpdio": "vbp", "Xpvb1": "vb1", "Xpinv": "inverted"}
        for name, rail_y in drains.items():
            strips = [part.strips[1] for kind, part in parts if kind == name]
            extra = shunt.strips[1] if name == "Xpdio" else None
            rail(canvas, strips, rail_y, x2=extra)
            self.to_trunk(nets[name], rail_y, strips[0])
        self.jog(shunt.strips[1], y + 0.5, drains["Xpdio"])

        # shunt and inverter gates
        pd_b_y = gate_line(canvas, shunt.x - 0.10, shunt.right + 0.10, y)
        self.jog(shunt.x, pd_b_y, y - 1.0)
        self.to_trunk("pd_b", y - 1.0, shunt.x)
        pd_y = gate_line(canvas, gate_p.x - 0.10, gate_p.right + 0.10, y)
        self.jog(gate_p.right, pd_y, y - 1.6)
        self.to_trunk("pd", y - 1.6, gate_p.right)

        # fgate from the pull-up, over the row
        fgate_y = y + 6.0
        self.jog(gate_p.strips[1], y + 0.25, fgate_y)
        self.to_trunk("fgate", fgate_y, gate_p.strips[1])

        # avdd tie and NWell
        tie_y = y + parts[0][1].mos.height + 0.45
        right = gate_p.right + 0.30
        tie = ntie(canvas, CORE_X - 0.30, right, tie_y)
        for _, part in parts:
            for strip in part.even():
                part.up(strip, tie_y)
        shunt.up(shunt.strips[0], tie_y)
        gate_p.up(gate_p.strips[0], tie_y)
        canvas.via("metal1", "metal2", CORE_X - 0.15, tie)
        self.to_trunk("avdd", tie, CORE_X - 0.15)
        canvas.box("nwell", CORE_X - 0.54, y - 0.31, right + 0.24, tie_y + TIE_H + 0.24)

        # one pSD over the row, because the PCells' own pieces sit closer than pSD.b
        canvas.box("psd", CORE_X - 0.18, y - 0.30, gate_p.right + 0.18, y + parts[0][1].mos.height + 0.30)
        return tie_y + TIE_H + 0.24

    # ---------------------------------------------------------------- vswl follower and sink
    def rail_driver(self, y):
        """Xsink, Xfollow, Xoffvswl and Xfgaten."""
        canvas = self.canvas
        sink = Part(canvas, self.mos("Xsink"), CORE_X, y)
        follower = Part(canvas, self.mos("Xfollow"), snap(sink.right + 0.72), y)
        shunt = Part(canvas, self.mos("Xoffvswl"), snap(follower.right + 0.67), y)
        gate_n = Part(canvas, self.mos("Xfgaten"), snap(shunt.right + 0.69), y)
        for part in (sink, follower, shunt, gate_n):
            part.gate()

        # vbs to the sink
        vbs_y = gate_line(canvas, CORE_X - 0.30, sink.right + 0.10, y)
        canvas.via("metal1", "metal2", CORE_X - 0.15, vbs_y)
        self.to_trunk("vbs", vbs_y, CORE_X - 0.15)

        # vswl: sink drains, follower sources and the shunt's drain
        vswl_y = y + 5.0
        joint = snap(sink.right + 0.32)
        rail(canvas, sink.odd(), vswl_y, x2=joint)
        self.to_trunk("vswl", vswl_y, sink.odd()[0])
        rail(canvas, follower.even(), y + 1.5, x1=joint, x2=shunt.strips[1])
        canvas.via("metal1", "metal2", shunt.strips[1], y + 1.5)
        vertical(canvas, "metal2", joint, y + 1.5, vswl_y, RAIL_W)

        # avdd to the follower's drains
        avdd_y = y + 0.5
        rail(canvas, follower.odd(), avdd_y)
        self.to_trunk("avdd", avdd_y, follower.odd()[-1])

        # fgate: the follower's gate and the pull-down's drain
        fgate_y = y - 1.0
        follower_gate = gate_line(canvas, follower.x - 0.10, follower.right + 0.10, y)
        self.jog(follower.right - 0.05, follower_gate, fgate_y)
        self.jog(gate_n.strips[1], y + 0.25, fgate_y)
        self.to_trunk("fgate", fgate_y, gate_n.strips[1])

        # pd to the shunt and the pull-down
        pd_y = gate_line(canvas, shunt.x - 0.10, gate_n.right + 0.75, y)
        self.jog(gate_n.right + 0.60, pd_y, y - 1.6)
        self.to_trunk("pd", y - 1.6, gate_n.right + 0.60)

        tie_y = y + sink.mos.height + 0.35
        tie = ptie(canvas, CORE_X - 0.30, gate_n.right + 0.90, tie_y)
        for strip in sink.even():
            sink.up(strip, tie_y)
        shunt.up(shunt.strips[0], tie_y)
        gate_n.up(gate_n.strips[0], tie_y)
        self.tie_to_avss(tie)
        return tie_y + TIE_H

    # ---------------------------------------------------------------- sink gate filter
    def sink_filter(self, y):
        """Xcvbs as a 2 x 2 block of units and Xrvbs beside it."""
        canvas = self.canvas
        tile = Tile(self.mos("Xcvbs", units=MOS["Xcvbs"][3]))
        for row in range(2):
            y0 = y + row * tile.height
            for column in range(2):
                tile.draw(canvas, CORE_X + column * tile.width, y0, span=True)
            canvas.box("metal1", CORE_X - 0.30, y0 + tile.gate_y - 0.18, CORE_X, y0 + tile.gate_y + 0.18)
            canvas.via("metal1", "metal2", CORE_X - 0.15, y0 + tile.gate_y)
            self.to_trunk("vbs", y0 + tile.gate_y, CORE_X - 0.15)
            canvas.box("metal1", CORE_X - 0.30, y0 + tile.tie_y, CORE_X, y0 + tile.tie_y + TIE_H)
            self.tie_to_avss(y0 + tile.tie_y + TIE_H / 2)

        width, length = PASSIVES["Xrvbs"]
        resistor_x = snap(CORE_X + 2 * tile.width + 1.2)
        resistor = Passive(canvas, "rppd", {
            "w": f"{width}u", "l": f"{length / RVBS_SEGMENTS}u", "b": 0,
            "NumberOfSegments": RVBS_SEGMENTS, "SegmentConnection": "Serial", "SegmentSpacing": "2u"},
            resistor_x, y + tile.gate_y + 0.28)
        ends = sorted((pin for pin in resistor.pins if pin.width() < 1.0), key=lambda pin: pin.left)
        assert len(ends) == 2, ends
        near, far = ends
        canvas.box("metal1", CORE_X + 2 * tile.width, y + tile.gate_y - 0.18, near.right, y + tile.gate_y + 0.18)
        vb0_y = y - 0.45
        self.jog(far.center().x, far.center().y, vb0_y)
        self.to_trunk("vb0", vb0_y, far.center().x)
        return y + 2 * tile.height

    # ---------------------------------------------------------------- vb0 and vb1 decoupling
    def decoupling(self, y, bus_low, core_top):
        """Xcvb0 in the lower rows and Xcvb1 in the upper rows, one Metal2 strap a column."""
        canvas = self.canvas
        tile = Tile(self.mos("Xcvb0", units=MOS["Xcvb0"][3]))
        assert self.mos("Xcvb1", units=MOS["Xcvb1"][3]) is tile.mos
        rows = VB0_ROWS + VB1_ROWS
        assert VB0_ROWS * DECAP_COLUMNS == MOS["Xcvb0"][3] and VB1_ROWS * DECAP_COLUMNS == MOS["Xcvb1"][3]
        width = DECAP_COLUMNS * tile.width
        bus_high = snap(max(core_top, y + rows * tile.height) + 1.2)
        for row in range(rows):
            for column in range(DECAP_COLUMNS):
                x0, y0 = DECAP_X + column * tile.width, y + row * tile.height
                tile.draw(canvas, x0, y0)
                canvas.via("metal1", "metal2", x0 + tile.strap_x, y0 + tile.gate_y)

        # straps: vb0 down to the lower bus, vb1 up to the upper bus
        top_vb0 = y + (VB0_ROWS - 1) * tile.height + tile.gate_y
        first_vb1 = y + VB0_ROWS * tile.height + tile.gate_y
        for column in range(DECAP_COLUMNS):
            x = DECAP_X + column * tile.width + tile.strap_x
            vertical(canvas, "metal2", x, bus_low, top_vb0, RAIL_W)
            canvas.via("metal2", "metal4", x, bus_low)
            vertical(canvas, "metal2", x, first_vb1, bus_high, RAIL_W)
            canvas.via("metal2", "metal4", x, bus_high)

        # avss straps at both sides of the ties
        left, right = DECAP_X - 0.60, DECAP_X + width + 0.60
        ties = [y + row * tile.height + tile.tie_y + TIE_H / 2 for row in range(rows)]
        for x in (left, right):
            vertical(canvas, "metal2", x, ties[0], ties[-1], 0.40)
            for row, tie in enumerate(ties):
                y0 = y + row * tile.height + tile.tie_y
                canvas.box("metal1", min(x, DECAP_X) - 0.15, y0, max(x, DECAP_X + width) + 0.15, y0 + TIE_H)
                canvas.via("metal1", "metal2", x, tie)
        return left, right, ties[0], bus_high


def draw(path):
    check_sizes(SCHEMATIC)
    load_kit()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bias_gen")
    block = Block(layout, top)
    canvas = block.canvas

    # ---------------------------------------------------------------- core, bottom to top
    bus_low = 1.0
    avss_low = 2.2
    decap_y = 3.0
    y = block.reference(6.0)
    y = block.feedforward_passives(y)
    y = block.feedforward(snap(y + 2.5))
    y = block.pmos_row(snap(y + 2.5))
    y = block.rail_driver(snap(y + 2.4))
    y = block.sink_filter(snap(y + 1.4))

    # ---------------------------------------------------------------- decoupling and buses
    left, right, first_tie, bus_high = block.decoupling(decap_y, bus_low, y)
    port_x = snap(right + 1.0)

    horizontal(canvas, "metal4", bus_low, TRUNKS["vb0"], port_x, RAIL_W)
    canvas.square("via3", TRUNKS["vb0"], bus_low, VIA)
    block.reach["vb0"].append(bus_low)
    canvas.via("metal3", "metal4", port_x, bus_low)
    canvas.square("metal3", port_x, bus_low, 0.40)
    canvas.label("metal3", "vb0", port_x, bus_low)

    horizontal(canvas, "metal4", bus_high, TRUNKS["vb1"], port_x, RAIL_W)
    canvas.square("via3", TRUNKS["vb1"], bus_high, VIA)
    block.reach["vb1"].append(bus_high)
    canvas.via("metal2", "metal4", port_x, bus_high)
    canvas.square("metal2", port_x, bus_high, 0.40)
    canvas.label("metal2", "vb1", port_x, bus_high)

    # avss from the trunk to the decoupling's left strap
    horizontal(canvas, "metal2", avss_low, TRUNKS["avss"], left, 0.40)
    canvas.square("via2", TRUNKS["avss"], avss_low, VIA)
    block.reach["avss"].append(avss_low)
    vertical(canvas, "metal2", left, avss_low, first_tie, 0.40)

    # ---------------------------------------------------------------- trunks and top ports
    top_edge = snap(bus_high + 1.5)
    for net in ("vswl", "pd", "pd_b", "avdd", "avss"):
        block.reach[net].append(top_edge)
    for net, x in TRUNKS.items():
        width = POWER_W if net in ("avdd", "avss") else TRUNK_W
        vertical(canvas, "metal3", x, min(block.reach[net]), max(block.reach[net]), width)
    for net in ("vswl", "pd", "pd_b", "avdd", "avss"):
        canvas.label("metal3", net, TRUNKS[net], top_edge - 0.2)

    # ---------------------------------------------------------------- size
    box = top.dbbox()
    print(f"bias_gen: {box.width():.2f} um wide, {box.height():.2f} um high, {box.width() * box.height():.0f} um2")
    write(layout, path)


if __name__ == "__main__":
    main("bias_gen", "draw the bias generator", draw)
