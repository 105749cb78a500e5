# ==============================================================================
# mode_ctl.py  Drawn mode level shifts and park buffers
# ==============================================================================

import os

import klayout.db as db

from drawing import CONT, VIA_PAD, Canvas, Device, dbu, load_kit, main, snap, vertical, write

SCHEMATIC = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice", "mode_ctl.spice"))

# ---------------------------------------------------------------- devices
# Kind, w, l and the drain, gate and source nets, as in spice/mode_ctl.spice.
# The drawing stops where the schematic differs.
DEVICES = {
    "Xnparkset": ("nmos", 2.0,  0.13, "park_shift_b", "park_v",       "avss"),
    "Xnparkrst": ("nmos", 2.0,  0.13, "park_shift",   "park_vn",      "avss"),
    "Xpparkset": ("pmos", 0.5,  0.13, "park_shift_b", "park_shift",   "avdd"),
    "Xpparkrst": ("pmos", 0.5,  0.13, "park_shift",   "park_shift_b", "avdd"),
    "Xnparkbr":  ("nmos", 0.5,  0.13, "park_b_nor",   "park_shift",   "avss"),
    "Xnparkbf":  ("nmos", 0.5,  0.13, "park_b_nor",   "park",         "avss"),
    "Xpparkbr":  ("pmos", 2.0,  0.13, "park_b_mid",   "park_shift",   "avdd"),
    "Xpparkbf":  ("pmos", 2.0,  0.13, "park_b_nor",   "park",         "park_b_mid"),
    "Xnparkr":   ("nmos", 0.5,  0.13, "park_nor",     "park_shift_b", "avss"),
    "Xnparkf":   ("nmos", 0.5,  0.13, "park_nor",     "park_b",       "avss"),
    "Xpparkr":   ("pmos", 2.0,  0.13, "park_mid",     "park_shift_b", "avdd"),
    "Xpparkf":   ("pmos", 2.0,  0.13, "park_nor",     "park_b",       "park_mid"),
    "Xnparkd1":  ("nmos", 0.5,  0.13, "park_delay_a", "park_b_nor",   "avss"),
    "Xpparkd1":  ("pmos", 1.0,  0.13, "park_delay_a", "park_b_nor",   "avdd"),
    "Xcparkd":   ("nmos", 10.0, 1.0,  "avss",         "park_delay_r", "avss"),
    "Xnparkd2":  ("nmos", 0.5,  0.13, "park_delay",   "park_delay_r", "avss"),
    "Xpparkd2":  ("pmos", 1.0,  0.13, "park_delay",   "park_delay_r", "avdd"),
    "Xnparkb1":  ("nmos", 2.0,  0.13, "park_b_buf",   "park_b_nor",   "park_b_foot"),
    "Xnparkb1d": ("nmos", 2.0,  0.13, "park_b_foot",  "park_delay",   "avss"),
    "Xpparkb1":  ("pmos", 2.0,  0.13, "park_b_buf",   "park_b_nor",   "avdd"),
    "Xpparkb1d": ("pmos", 2.0,  0.13, "park_b_buf",   "park_delay",   "avdd"),
    "Xnparkb2":  ("nmos", 4.0,  0.13, "park_b",       "park_b_buf",   "avss"),
    "Xpparkb2":  ("pmos", 8.0,  0.13, "park_b",       "park_b_buf",   "avdd"),
    "Xnpark1":   ("nmos", 0.5,  0.13, "park_buf",     "park_nor",     "avss"),
    "Xppark1":   ("pmos", 1.0,  0.13, "park_buf",     "park_nor",     "avdd"),
    "Xnpark2":   ("nmos", 1.0,  0.13, "park",         "park_buf",     "avss"),
    "Xppark2":   ("pmos", 2.0,  0.13, "park",         "park_buf",     "avdd"),
    "Xnpdset":   ("nmos", 2.0,  0.13, "pd_shift_b",   "pwdn_v",       "avss"),
    "Xnpdrst":   ("nmos", 2.0,  0.13, "pd_shift",     "pwdn_vn",      "avss"),
    "Xppdset":   ("pmos", 0.5,  0.13, "pd_shift_b",   "pd_shift",     "avdd"),
    "Xppdrst":   ("pmos", 0.5,  0.13, "pd_shift",     "pd_shift_b",   "avdd"),
    "Xnpdb1":    ("nmos", 1.0,  0.13, "pd_b",         "pd_shift",     "avss"),
    "Xppdb1":    ("pmos", 2.0,  0.13, "pd_b",         "pd_shift",     "avdd"),
    "Xnpd1":     ("nmos", 1.0,  0.13, "pd",           "pd_b",         "avss"),
    "Xppd1":     ("pmos", 2.0,  0.13, "pd",           "pd_b",         "avdd"),
}
RESISTOR = ("Xrparkd", 0.5, 20.0, "park_delay_a", "park_delay_r")

# ---------------------------------------------------------------- rows, top to bottom
# NMOS and the resistor on the left, PMOS on the right, the nets' Metal3
# tracks between them. The two devices of a stage share a row. A number
# starts the rows below it under that height, which keeps the PMOS stacks
# off the park rails' Metal2.
ROWS = [("Xnpdset", "Xppdset"), ("Xnpdrst", "Xppdrst"), ("Xnpdb1", "Xppdb1"), ("Xnpd1", "Xppd1"), 100.60,
        ("Xnparkset", "Xpparkset"), ("Xnparkrst", "Xpparkrst"), ("Xnparkbr", "Xpparkbr"),
        ("Xnparkbf", "Xpparkbf"), ("Xnparkb1", "Xpparkb1"), ("Xnparkd1", "Xpparkd1"),
        ("Xnparkb1d", "Xpparkb1d"), ("Xnparkb2", "Xpparkb2"), ("Xnparkr", "Xpparkr"), ("Xnparkf", "Xpparkf"),
        ("Xnpark1", "Xppark1"), ("Xnpark2", "Xppark2"), ("Xnparkd2", "Xpparkd2"), ("Xcparkd",), ("Xrparkd",)]

# ---------------------------------------------------------------- tracks
# Metal3 track of every net between the columns, numbered from the left.
# Nets share a track along different stretches; park and park_b keep the
# rightmost two, because their Metal2 rails leave from them to the right.
TRACK = {
    "park_delay_r": 0, "park_delay":   0, "park_b_foot": 0, "park_b_mid": 0, "park_v": 0,
    "park_delay_a": 1, "park_shift":   1, "pd_b":        1,
    "park_buf":     2, "park_mid":     2, "park_b_nor":  2, "park_vn":    2,
    "park_nor":     3, "park_b_buf":   3, "pd":          3,
    "park_shift_b": 4, "pd_shift":     4,
    "pd_shift_b":   5,
    "pwdn_vn":      6,
    "pwdn_v":       7,
    "park_b":       8,
    "park":         9,
}
TRACK_X0    = 3.20
TRACK_PITCH = 0.50

# ---------------------------------------------------------------- frame
# The driver's frame: its bottom edge at y = 0, its park rails at these
# heights on Metal2, 0.29 um wide.
TOP   = 118.60
PARK  = {"park_b": 101.05, "park": 101.55}
RAILS = {"avss", "avdd"}
PORTS = ["park_v", "park_vn", "pwdn_v", "pwdn_vn", "pd", "pd_b"]

# ---------------------------------------------------------------- geometry
NMOS_X   = 1.00
RHIGH_X  = 1.10
AVSS_X   = 0.35
RAIL_W   = 0.50
TAP_W    = 0.30
GATE_Y   = -0.45
SOURCE_Y = 0.25
DRAIN_UP = 0.40
BELOW    = 0.90
ABOVE    = 0.60
NWELL    = (31, 0)


def check_schematic(schematic):
    """Stop when a drawn size or net differs from the schematic's."""
    found = {}
    with open(schematic) as deck:
        for line in deck:
            words = line.split()
            if words and words[0].startswith("X"):
                found[words[0]] = words
    for name, (kind, width, length, drain, gate, source) in DEVICES.items():
        words = found.pop(name, None)
        if words is None:
            raise SystemExit(f"{name} is not in {schematic}")
        values = dict(word.split("=", 1) for word in words if "=" in word)
        drawn = (drain, gate, source, "avdd" if kind == "pmos" else "avss", f"sg13_lv_{kind}", width, length)
        seen = (*words[1:6], float(values["w"].rstrip("u")), float(values["l"].rstrip("u")))
        if drawn[:5] != seen[:5] or any(abs(a - b) > 1e-6 for a, b in zip(drawn[5:], seen[5:])) or "ng" in values or "m" in values:
            raise SystemExit(f"{name} is drawn as {drawn}, the schematic has {seen}; set DEVICES in this script")
    name, width, length, first, second = RESISTOR
    words = found.pop(name, None)
    if words is None or words[1:5] != [first, second, "avss", "rhigh"]:
        raise SystemExit(f"{name} differs from {schematic}; set RESISTOR in this script")
    values = dict(word.split("=", 1) for word in words if "=" in word)
    if abs(float(values["w"]) * 1e6 - width) > 1e-6 or abs(float(values["l"]) * 1e6 - length) > 1e-6:
        raise SystemExit(f"{name} is not {width}/{length} um in {schematic}; set RESISTOR in this script")
    if found:
        raise SystemExit(f"{', '.join(sorted(found))} in {schematic} are not drawn by this script")


# ==============================================================================
# Block
# ==============================================================================

class Block:
    def __init__(self):
        load_kit()
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("mode_ctl")
        self.canvas = Canvas(self.layout, self.top)
        self.canvas.index["nwell"] = self.layout.layer(*NWELL)
        self.variants = {}
        self.terminals = {}
        self.pmos_x = snap(TRACK_X0 + TRACK_PITCH * (max(TRACK.values()) + 1) + 0.10, 0.01)
        self.avdd_x = self.pmos_x + 1.60
        self.right = snap(self.avdd_x + 1.30, 0.01)

    def device(self, kind, width, length):
        key = (kind, width, length)
        if key not in self.variants:
            self.variants[key] = Device(self.layout, kind, width, length, 1)
        return self.variants[key]

    def connect(self, net, x, y, metal):
        self.terminals.setdefault(net, []).append((x, y, metal))

    # ---------------------------------------------------------------- one transistor
    def transistor(self, name, y0):
        canvas = self.canvas
        kind, width, length, drain, gate, source = DEVICES[name]
        device = self.device(kind, width, length)
        x0 = NMOS_X if kind == "nmos" else self.pmos_x
        canvas.cell.insert(db.CellInstArray(device.cell.cell_index(), db.Trans(db.Vector(dbu(x0), dbu(y0)))))

        # gate contact below the active area
        left, right = device.gates[0]
        gate_x = x0 + (left + right) / 2
        canvas.box("poly", x0 + left, y0 + GATE_Y - 0.15, x0 + right, y0)
        canvas.square("poly", gate_x, y0 + GATE_Y, 0.30)
        canvas.square("cont", gate_x, y0 + GATE_Y, CONT)
        canvas.box("metal1", gate_x - VIA_PAD / 2, y0 + GATE_Y - 0.18, gate_x + VIA_PAD / 2, y0 + GATE_Y + 0.18)
        metal = "metal2" if kind == "nmos" else "metal4"
        self.connect(gate, gate_x, y0 + GATE_Y, metal)

        # NMOS source on the left strip, PMOS source on the right, next to their rails
        strips = [x0 + x for x in device.strips]
        source_x, drain_x = (strips[0], strips[1]) if kind == "nmos" else (strips[1], strips[0])
        rail_x = AVSS_X if kind == "nmos" else self.avdd_x
        for net, x, y in ((source, source_x, y0 + SOURCE_Y), (drain, drain_x, y0 + width + DRAIN_UP)):
            if net in RAILS:
                reach = max(strips) if net == drain else x
                low, high = sorted((rail_x, reach))
                canvas.box("metal1", low - 0.08, y0 + SOURCE_Y - 0.15, high + 0.08, y0 + SOURCE_Y + 0.15)
                continue
            if net == drain:
                canvas.box("metal1", x - 0.08, y0 + width - 0.10, x + 0.08, y0 + width + ABOVE - 0.05)
            canvas.square("metal1", x, y, VIA_PAD)
            self.connect(net, x, y, metal)

    def resistor(self, y0):
        name, width, length, first, second = RESISTOR
        cell = self.layout.create_cell("rhigh", "SG13_dev", {"w": f"{width:.2f}u", "l": f"{length:.2f}u"})
        if cell is None:
            raise SystemExit("the kit's rhigh PCell was not found")
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(dbu(RHIGH_X), dbu(y0)))))
        x = RHIGH_X + width / 2
        for net, y in ((first, y0 + length + 0.305), (second, y0 - 0.305)):
            self.canvas.box("metal1", x - width / 2 + 0.02, y - VIA_PAD / 2, x + width / 2 - 0.02, y + VIA_PAD / 2)
            self.connect(net, x, y, "metal2")

    # ---------------------------------------------------------------- rows
    def rows(self):
        """Places the rows from the top down and returns the lower edges of
        the NMOS and PMOS columns."""
        ceiling = TOP - 0.20
        for row in ROWS:
            if isinstance(row, float):
                ceiling = row
            elif row[0] == RESISTOR[0]:
                y0 = snap(ceiling - 0.70 - RESISTOR[2], 0.01)
                self.resistor(y0)
                ceiling = y0 - 1.30
            else:
                width = max(DEVICES[name][1] for name in row)
                y0 = snap(ceiling - ABOVE - width, 0.01)
                for name in row:
                    self.transistor(name, y0)
                ceiling = y0 - BELOW
                if len(row) == 2:
                    pmos_low = ceiling
        return ceiling, pmos_low

    # ---------------------------------------------------------------- rails, taps and wells
    def rails(self, nmos_low, pmos_low):
        canvas = self.canvas
        high = TOP - 0.20
        canvas.box("metal1", AVSS_X - RAIL_W / 2, nmos_low, AVSS_X + RAIL_W / 2, high)
        canvas.box("metal1", self.avdd_x - RAIL_W / 2, pmos_low, self.avdd_x + RAIL_W / 2, high)
        for x, low, tie in ((AVSS_X, nmos_low, True), (self.avdd_x, pmos_low, False)):
            canvas.box("activ", x - TAP_W / 2, low + 0.10, x + TAP_W / 2, high - 0.20)
            if tie:
                canvas.box("psd", x - TAP_W / 2 - 0.03, low + 0.07, x + TAP_W / 2 + 0.03, high - 0.07)
            y = low + 0.30
            while y < high - 0.25:
                canvas.square("cont", x, y, CONT)
                y += 0.50

        # one pSD box over every PMOS, one well over them and the avdd tap
        canvas.box("psd", self.pmos_x - 0.18, pmos_low + 0.10, self.pmos_x + 0.99, high)
        canvas.box("nwell", self.pmos_x - 0.50, pmos_low - 0.20, self.avdd_x + 0.60, high + 0.10)

    # ---------------------------------------------------------------- nets on the tracks
    def tracks(self):
        canvas = self.canvas
        spans = {}
        for net, points in self.terminals.items():
            if net not in TRACK:
                raise SystemExit(f"{net} has no track")
            x = TRACK_X0 + TRACK_PITCH * TRACK[net]
            ys = [y for _, y, _ in points]
            if net in PORTS:
                ys.append(TOP - VIA_PAD / 2)
            if net in PARK:
                ys.append(PARK[net])
            spans.setdefault(TRACK[net], []).append((min(ys), max(ys), net))
            vertical(canvas, "metal3", x, min(ys), max(ys))
            for x1, y, metal in points:
                canvas.via("metal1", metal, x1, y)
                canvas.box(metal, min(x1, x), y - VIA_PAD / 2, max(x1, x), y + VIA_PAD / 2)
                lower, upper = ("metal2", "metal3") if metal == "metal2" else ("metal3", "metal4")
                canvas.via(lower, upper, x, y)
            if net in PARK:
                canvas.via("metal2", "metal3", x, PARK[net])
                canvas.box("metal2", x, PARK[net] - VIA_PAD / 2, self.right, PARK[net] + VIA_PAD / 2)

        # nets that share a track must keep apart along it
        for index, stretches in spans.items():
            stretches.sort()
            for (_, high, net), (low, _, other) in zip(stretches, stretches[1:]):
                if low - high < 0.60:
                    raise SystemExit(f"{net} and {other} overlap on track {index}")

    # ---------------------------------------------------------------- ports
    def ports(self):
        label = self.canvas.label
        for net in PORTS:
            label("metal3", net, TRACK_X0 + TRACK_PITCH * TRACK[net], TOP - 0.15)
        for net, y in PARK.items():
            label("metal2", net, self.right - 0.15, y)
        label("metal1", "avss", AVSS_X, TOP - 0.45)
        label("metal1", "avdd", self.avdd_x, TOP - 0.45)


def draw(path):
    check_schematic(SCHEMATIC)
    block = Block()
    nmos_low, pmos_low = block.rows()
    block.rails(nmos_low, pmos_low)
    block.tracks()
    block.ports()
    box = block.top.dbbox()
    print(f"mode_ctl: {box.width():.2f} um wide, {box.height():.2f} um high, {box.width() * box.height():.0f} um2, "
          f"from x = {box.left:.2f}, y = {box.bottom:.2f}")
    write(block.layout, path)


if __name__ == "__main__":
    main("mode_ctl", "draw the mode level shifts", draw)
