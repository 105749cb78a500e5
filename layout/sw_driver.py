# ==============================================================================
# sw_driver.py  Drawn switch driver of one cell column
# ==============================================================================

import os

import klayout.db as db

from drawing import CONT, VIA, VIA_PAD, Canvas, Device, dbu, load_kit, main, write

SCHEMATIC = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice", "sw_driver.spice"))

# ---------------------------------------------------------------- column
# The array's switch column pitch and its swp strap (cs_array.py, Band.strap_x).
PITCH = 7.14
AXIS  = PITCH / 2
SWP_X = 0.50

# ---------------------------------------------------------------- device sizes
# These must equal spice/sw_driver.spice; the script stops where they differ.
# Names of the left half, then their mirror images, then the shared devices.
SIZES = {
    "Xpupp":  ("pmos", 6.0, 0.13, 3), "Xpdpp":  ("pmos", 2.0, 0.13, 1), "Xnpdp": ("nmos", 2.0, 0.30, 1),
    "Xnpkp":  ("nmos", 1.0, 0.13, 1), "Xngp":   ("nmos", 1.0, 0.13, 1), "Xngpb": ("nmos", 0.75, 0.13, 1),
    "Xnftp":  ("nmos", 3.0, 0.13, 1), "Xpgp":   ("pmos", 2.0, 0.13, 1), "Xpgpb": ("pmos", 1.5, 0.13, 1),
    "Xpgpk":  ("pmos", 0.3, 0.13, 1), "Xpgpbk": ("pmos", 0.3, 0.13, 1), "Xpprp": ("pmos", 1.0, 0.13, 1),
    "Xpprpb": ("pmos", 1.0, 0.13, 1), "Xpws":   ("pmos", 2.0, 0.13, 1), "Xpsck": ("pmos", 2.0, 0.13, 1),
    "Xpgpr":  ("pmos", 1.0, 0.13, 1), "Xngpr":  ("nmos", 0.5, 0.13, 1), "Xnmk":  ("nmos", 0.5, 0.13, 1),
    "Xpmk":   ("pmos", 0.3, 0.30, 1), "Xnwm":   ("nmos", 1.0, 0.13, 1),
    "Xpupn":  ("pmos", 6.0, 0.13, 3), "Xpdpn":  ("pmos", 2.0, 0.13, 1), "Xnpdn": ("nmos", 2.0, 0.30, 1),
    "Xnpkn":  ("nmos", 1.0, 0.13, 1), "Xngn":   ("nmos", 1.0, 0.13, 1), "Xngnb": ("nmos", 0.75, 0.13, 1),
    "Xnftn":  ("nmos", 3.0, 0.13, 1), "Xpgn":   ("pmos", 2.0, 0.13, 1), "Xpgnb": ("pmos", 1.5, 0.13, 1),
    "Xpgnk":  ("pmos", 0.3, 0.13, 1), "Xpgnbk": ("pmos", 0.3, 0.13, 1), "Xpprn": ("pmos", 1.0, 0.13, 1),
    "Xpprnb": ("pmos", 1.0, 0.13, 1), "Xpwsb":  ("pmos", 2.0, 0.13, 1), "Xpsbck": ("pmos", 2.0, 0.13, 1),
    "Xpgnr":  ("pmos", 1.0, 0.13, 1), "Xngnr":  ("nmos", 0.5, 0.13, 1), "Xnmbk": ("nmos", 0.5, 0.13, 1),
    "Xpmbk":  ("pmos", 0.3, 0.30, 1), "Xnwmb":  ("nmos", 1.0, 0.13, 1),
    "Xnpdt":  ("nmos", 6.0, 0.30, 2), "Xnmck":  ("nmos", 1.0, 0.13, 2),
    "Xndb":   ("nmos", 0.5, 0.13, 1), "Xpdb":   ("pmos", 1.0, 0.13, 1),
    "Xcvswl": ("nmos", 40.0, 10.0, 8),
}
RELEASE = (0.5, 4.0)

# ---------------------------------------------------------------- vertical tracks
# Metal3 tracks of the left half; the right half mirrors them. A name may
# share a track with another along a different stretch of the column.
# gp runs on Metal5 above its track and comes down only where it lands.
# On Metal3, between park and gpb, it carried 7.5 fF against 5.4 fF here
# (Magic extraction of the cell), 2.3 fF of it to gpb, which switches the
# other way.
TRACK = {"swp": 0.50, "m": 0.50, "park": 1.00, "gp": 1.50, "gpr": 1.50, "gpb": 2.00, "db": 2.00,
         "s": 2.50, "d": 2.50, "park_b": 3.00}
TRACK_WIDTH = 0.20
SPINE_AVDD  = 4.14
SPINE_AVSS  = (2.50, 3.00)
SPINE_WIDTH = 0.30

# ---------------------------------------------------------------- rows, bottom to top
DECAP_Y = 0.50
# The vswl plane is cut into bands under 30 um, so that the abutted row
# needs no slits in Metal2, and the bands are joined at the axis.
PLANE   = [(0.40, 27.00), (27.60, 56.90), (57.50, 83.95)]
PLANE_LINK = 2.00
RAIL    = {"ra": 84.65, "rb": 91.90, "rc": 99.15, "rd": 105.45, "re": 110.60, "vddl": 111.50, "vssl": 116.15}
RAIL_H  = 0.50
NTAPS   = ["ra", "rc", "rd", "vddl"]
PTAPS   = ["rb", "re"]
NWELLS  = [(84.20, 87.80), (96.00, 105.90), (111.05, 113.60)]
PSD     = [(84.90, 87.50), (96.30, 98.90), (99.40, 101.00), (102.60, 105.20), (111.70, 113.30)]
PARK    = {"park_b": 101.05, "park": 101.55}
RESISTOR_Y = {"Xrs": 106.60, "Xrsb": 108.20}
TOP     = 118.60

NWELL = (31, 0)
FLAT  = (0.50, VIA_PAD)
TALL  = (VIA_PAD, 0.50)
LONG  = 0.545


# ==============================================================================
# Kit devices
# ==============================================================================

def check_sizes(schematic):
    """Stop when a drawn size differs from the schematic's."""
    found = {}
    with open(schematic) as deck:
        for line in deck:
            words = line.split()
            if len(words) < 6 or not words[0].startswith("X"):
                continue
            values = dict(word.split("=", 1) for word in words if "=" in word)
            if words[0] in SIZES:
                found[words[0]] = (words[5].split("_")[-1], float(values["w"].rstrip("u")),
                                   float(values["l"].rstrip("u")), int(values.get("ng", "1")))
            elif words[4] == "rhigh":
                size = (float(values["w"]) * 1e6, float(values["l"]) * 1e6)
                if any(abs(a - b) > 1e-6 for a, b in zip(size, RELEASE)):
                    raise SystemExit(f"{words[0]} in {schematic} is w={size[0]}u l={size[1]}u; set RELEASE in this script")
    for name, drawn in SIZES.items():
        if name not in found:
            raise SystemExit(f"{name} is not in {schematic}")
        if found[name][0] != drawn[0] or any(abs(a - b) > 1e-6 for a, b in zip(found[name][1:], drawn[1:])):
            raise SystemExit(f"{name} is drawn as {drawn}, the schematic has {found[name]}; set SIZES in this script")


# ==============================================================================
# One half of the column, or its mirror image
# ==============================================================================

class Side:
    def __init__(self, canvas, mirrored=False):
        self.canvas, self.mirrored = canvas, mirrored

    def x(self, value):
        return PITCH - value if self.mirrored else value

    def box(self, layer, x1, y1, x2, y2):
        self.canvas.box(layer, self.x(x1), y1, self.x(x2), y2)

    def rect(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def place(self, device, x, y):
        turn = db.Trans.M90 if self.mirrored else db.Trans.R0
        self.canvas.cell.insert(db.CellInstArray(device.cell.cell_index(), db.Trans(turn, db.Vector(dbu(self.x(x)), dbu(y)))))

    def stack(self, lower, upper, x, y, middle=TALL, shift=(0, 0)):
        """Vias from metal lower to metal upper at (x, y). Pads between the two
        metals are long enough for the area rule and may sit off the via."""
        order = ["metal1", "metal2", "metal3", "metal4", "metal5"]
        first, last = order.index(lower), order.index(upper)
        for level in range(first, last):
            self.rect(f"via{level + 1}", x, y, VIA, VIA)
        for level in range(first, last + 1):
            if level in (first, last):
                self.rect(order[level], x, y, VIA_PAD, VIA_PAD)
            else:
                self.rect(order[level], x + shift[0], y + shift[1], *middle)

    def wire(self, layer, x1, y1, x2, y2, width=VIA_PAD):
        """A horizontal or vertical wire, half a pad beyond each end."""
        if abs(y1 - y2) < 1e-6:
            self.box(layer, min(x1, x2) - VIA_PAD / 2, y1 - width / 2, max(x1, x2) + VIA_PAD / 2, y1 + width / 2)
        else:
            self.box(layer, x1 - width / 2, min(y1, y2) - VIA_PAD / 2, x1 + width / 2, max(y1, y2) + VIA_PAD / 2)

    def track(self, name, y1, y2):
        self.wire("metal3", TRACK[name], y1, TRACK[name], y2, width=TRACK_WIDTH)

    def raise_gp(self, y):
        """gp from its Metal3 landing up to its Metal5 track. The landing
        alone is a via pad, under the Metal3 area rule, so it is drawn tall."""
        self.stack("metal3", "metal5", TRACK["gp"], y)
        self.rect("metal3", TRACK["gp"], y, *TALL)

    def contact(self, x, y, pad=(VIA_PAD, VIA_PAD)):
        """Gate contact with its poly and Metal1 pads."""
        self.rect("poly", x, y, 0.30, 0.30)
        self.rect("cont", x, y, CONT, CONT)
        self.rect("metal1", x, y, *pad)

    def poly(self, device, x0, index, y1, y2):
        left, right = device.gates[index]
        self.box("poly", x0 + left, y1, x0 + right, y2)

    def bar(self, device, x0, y):
        """Poly bar and contacts joining every finger's gate at y."""
        first, last = x0 + device.gate(0), x0 + device.gate(len(device.gates) - 1)
        self.box("poly", first - 0.15, y - 0.15, last + 0.15, y + 0.15)
        for index in range(len(device.gates)):
            self.rect("cont", x0 + device.gate(index), y, CONT, CONT)
        self.box("metal1", first - 0.145, y - 0.145, last + 0.145, y + 0.145)

    def strip(self, x, y1, y2):
        """A source or drain strip carried on in Metal1."""
        self.box("metal1", x - 0.08, y1, x + 0.08, y2)


# ==============================================================================
# Driver cell
# ==============================================================================

class Driver:
    def __init__(self):
        load_kit()
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("sw_driver")
        self.canvas = Canvas(self.layout, self.top)
        self.canvas.index["nwell"] = self.layout.layer(*NWELL)
        self.left = Side(self.canvas)
        self.right = Side(self.canvas, mirrored=True)
        self.variants = {}

    def device(self, name, pair=False):
        """The PCell of a schematic device; a pair is two equal devices in one
        two-finger PCell, with their shared diffusion and separate gates."""
        kind, width, length, fingers = SIZES[name]
        key = (kind, width * (2 if pair else 1), length, 2 if pair else fingers)
        if key not in self.variants:
            self.variants[key] = Device(self.layout, *key)
        return self.variants[key]

    # ---------------------------------------------------------------- rails and wells
    def rails(self):
        canvas = self.canvas
        for name, y in RAIL.items():
            canvas.box("metal1", 0, y - RAIL_H / 2, PITCH, y + RAIL_H / 2)
            if name in NTAPS + PTAPS:
                canvas.box("activ", 0.25, y - 0.15, PITCH - 0.25, y + 0.15)
                canvas.contacts(0.30, PITCH - 0.30, y)
            if name in PTAPS:
                canvas.box("psd", 0.17, y - 0.18, PITCH - 0.17, y + 0.18)
        for bottom, top in NWELLS:
            canvas.box("nwell", 0, bottom, PITCH, top)
        for bottom, top in PSD:
            canvas.box("psd", 0, bottom, PITCH, top)
        for name, y in PARK.items():
            canvas.box("metal2", 0, y - VIA_PAD / 2, PITCH, y + VIA_PAD / 2)

    # ---------------------------------------------------------------- vswl decoupling
    def decoupling(self):
        canvas = self.canvas
        device = self.device("Xcvswl")
        left, right = AXIS - device.height / 2, AXIS + device.height / 2
        self.top.insert(db.CellInstArray(device.cell.cell_index(), db.Trans(db.Trans.R90, db.Vector(dbu(right), dbu(DECAP_Y)))))

        # gate contacts down both sides, to avdd
        for side in (self.left, self.right):
            for low, high in device.gates:
                side.box("poly", left - 0.45, DECAP_Y + low, left, DECAP_Y + high)
                y = DECAP_Y + low + 0.25
                while y < DECAP_Y + high - 0.2:
                    side.rect("cont", left - 0.29, y, CONT, CONT)
                    y += 0.50
            side.box("metal1", left - 0.39, DECAP_Y + device.gates[0][0], left - 0.19, RAIL["ra"])

        # channel to the vswl plane above it
        for strip in device.strips:
            y = DECAP_Y + strip
            canvas.box("metal1", left + 0.18, y - VIA_PAD / 2, right - 0.18, y + VIA_PAD / 2)
            x = left + 0.45
            while x < right - 0.4:
                canvas.square("via1", x, y, VIA)
                x += 0.50
        for bottom, top in PLANE:
            canvas.box("metal2", 0, bottom, PITCH, top)
        canvas.box("metal2", AXIS - PLANE_LINK / 2, PLANE[0][0], AXIS + PLANE_LINK / 2, PLANE[-1][1])

        # substrate ties along both edges
        top = DECAP_Y + device.width + 0.06
        for side in (self.left, self.right):
            side.box("activ", 0.20, 0.20, 0.50, top)
            side.box("psd", 0.17, 0.17, 0.53, top + 0.03)
            side.box("metal1", 0.20, 0.20, 0.50, top)
            y = 0.40
            while y < top - 0.15:
                side.rect("cont", 0.35, y, CONT, CONT)
                y += 0.50

    # ---------------------------------------------------------------- output stage
    def output(self, side):
        # The pull-up may have any odd number of fingers: its drains are the
        # odd strips, and the last one meets the pull-down's drain.
        pull_up, pull_down = self.device("Xpupp"), self.device("Xpdpp")
        side.place(pull_up, 0.31, 85.20)
        side.place(pull_down, 2.35, 85.20)
        middle = 85.20 + pull_up.height / 2
        drains = [0.31 + x for x in pull_up.strips[1::2]]
        for x in pull_up.strips[0::2]:
            side.strip(0.31 + x, RAIL["ra"], 85.20)
        side.box("metal1", drains[-1] - 0.08, middle - 0.13, 2.35 + pull_down.strips[0] + 0.08, middle + 0.13)
        for x in drains:
            side.stack("metal1", "metal2", x, middle)
        side.wire("metal2", SWP_X, middle, drains[-1], middle)
        side.stack("metal2", "metal3", SWP_X, middle)
        side.stack("metal1", "metal2", 3.01, 85.60)
        side.wire("metal2", 3.01, 85.60, AXIS, 85.60)

        # gate channel: pull-ups low, pull-downs high
        low, high = 87.55, 88.05
        for index in range(len(pull_up.gates)):
            side.poly(pull_up, 0.31, index, 85.20 + pull_up.height, low)
        side.bar(pull_up, 0.31, low)
        side.box("metal1", 0.31 + pull_up.gate(0), low - 0.145, 2.185, low + 0.145)
        side.box("metal1", 1.895, low, 2.185, high)
        side.stack("metal1", "metal3", TRACK["gp"], low)
        side.raise_gp(low)
        side.wire("metal5", TRACK["gp"], low, TRACK["gp"], 100.55, width=TRACK_WIDTH)
        side.poly(pull_down, 2.35, 0, 87.20, low)
        side.contact(2.755, low)
        side.box("metal1", 2.555, low - 0.145, 2.90, low + 0.145)
        side.stack("metal1", "metal3", 2.70, low, middle=(LONG, VIA_PAD), shift=(-0.1275, 0))
        side.wire("metal3", TRACK["gpb"], low, 2.70, low)
        side.track("gpb", low, 99.90)

        # NMOS pull-down and park
        park, sink = self.device("Xnpkp"), self.device("Xnpdp")
        side.place(park, 0.45, 88.40)
        side.place(sink, 1.55, 88.40)
        side.strip(0.60, 89.40, RAIL["rb"])
        side.box("metal1", 1.03, 88.87, 1.78, 89.13)
        side.stack("metal1", "metal2", 1.11, 89.00)
        side.wire("metal2", SWP_X, 89.00, 1.11, 89.00)
        side.stack("metal2", "metal3", SWP_X, 89.00)
        side.box("metal1", 2.30, 89.37, 2.97, 89.63)
        side.poly(sink, 1.55, 0, high, 88.40)
        side.contact(2.04, high)
        side.poly(park, 0.45, 0, high, 88.40)
        side.contact(0.855, high)
        side.box("metal1", 0.71, high - 0.145, 1.145, high + 0.145)
        side.stack("metal1", "metal3", TRACK["park"], high)
        side.track("park", high, PARK["park"])

    # ---------------------------------------------------------------- gate control
    def gate_control(self, side):
        nand_b, nand, foot = self.device("Xngpb"), self.device("Xngp"), self.device("Xnftp")
        up_b, up = self.device("Xpgpb"), self.device("Xpgp")
        side.place(nand_b, 0.35, 94.65)
        side.place(nand, 1.46, 94.40)
        side.place(foot, 2.57, 92.40)
        side.place(up_b, 0.35, 96.60)
        side.place(up, 1.46, 96.60)
        side.strip(3.23, RAIL["rb"], 92.40)
        side.strip(1.01, 98.10, RAIL["rc"])
        side.strip(1.61, 98.60, RAIL["rc"])

        # footp, and the drains of gpb and gp
        side.box("metal1", 0.93, 95.02, 1.69, 95.28)
        for x in (1.61, 2.72):
            side.stack("metal1", "metal2", x, 95.15)
        side.wire("metal2", 1.61, 95.15, 2.72, 95.15)
        side.strip(0.50, 95.40, 96.60)
        side.stack("metal1", "metal2", 0.50, 97.10)
        side.wire("metal2", 0.50, 97.10, TRACK["gpb"], 97.10)
        side.stack("metal2", "metal3", TRACK["gpb"], 97.10)
        for y in (94.65, 98.10):
            side.stack("metal1", "metal2", 2.12, y)
            side.wire("metal2", TRACK["gp"], y, 2.12, y)
            side.stack("metal2", "metal3", TRACK["gp"], y)
            side.raise_gp(y)

        # gate channel: gp low and off its column, s high, park_b low
        side.poly(nand_b, 0.35, 0, 95.40, 96.60)
        side.box("poly", 0.35 + nand_b.gates[0][0], 95.60, 1.15, 95.90)
        side.rect("cont", 1.00, 95.75, CONT, CONT)
        side.box("metal1", 0.855, 95.605, 1.645, 95.895)
        side.stack("metal1", "metal3", TRACK["gp"], 95.75, middle=FLAT)
        side.raise_gp(95.75)
        side.poly(nand, 1.46, 0, 95.40, 96.60)
        side.contact(1.865, 96.25)
        side.box("metal1", 1.72, 96.105, 2.645, 96.395)
        side.stack("metal1", "metal3", TRACK["s"], 96.25, middle=(LONG, VIA_PAD), shift=(-0.1275, 0))
        side.track("s", 96.25, 109.25)
        side.poly(foot, 2.57, 0, 95.40, 95.75)
        side.contact(2.975, 95.75)
        side.box("metal1", 2.83, 95.605, 3.145, 95.895)

    # ---------------------------------------------------------------- park keepers and release precharge
    def park(self, side):
        charge, keep = self.device("Xpprp", pair=True), self.device("Xpgpk", pair=True)
        side.place(charge, 0.35, 99.70)
        side.place(keep, 1.97, 100.40)
        side.strip(1.52, RAIL["rc"], 99.70)
        side.strip(2.63, RAIL["rc"], 100.40)
        side.strip(2.12, 99.62, 100.40)
        side.strip(3.14, 99.62, 100.40)
        side.stack("metal1", "metal3", SWP_X, 100.20)
        side.box("metal3", SWP_X - 0.12, 0, SWP_X + 0.12, 100.20)
        side.stack("metal1", "metal2", 2.12, 100.55)
        side.wire("metal2", TRACK["gp"], 100.55, 2.12, 100.55)
        side.stack("metal2", "metal3", TRACK["gp"], 100.55)
        side.raise_gp(100.55)
        side.stack("metal1", "metal2", 3.14, 99.90)
        side.wire("metal2", TRACK["gpb"], 99.90, 3.14, 99.90)
        side.stack("metal2", "metal3", TRACK["gpb"], 99.90)

        # gates to the park_b and park rails
        y = PARK["park_b"]
        for index in (0, 1):
            side.poly(charge, 0.35, index, 100.70, y)
            side.poly(keep, 1.97, index, 100.70, y)
        side.contact(0.755, y, pad=(0.32, VIA_PAD))
        side.stack("metal1", "metal2", 0.755, y)
        side.contact(1.265, y)
        side.box("metal1", 1.12, y - 0.145, 1.41, PARK["park"] + 0.145)
        side.stack("metal1", "metal2", 1.265, PARK["park"])
        side.bar(keep, 1.97, y)
        side.stack("metal1", "metal2", 2.63, y)
        side.stack("metal2", "metal3", TRACK["park"], PARK["park"])

    # ---------------------------------------------------------------- slave and hold inverter
    def slave(self, side):
        slave, hold_up, hold_down = self.device("Xpws", pair=True), self.device("Xpgpr"), self.device("Xngpr")
        side.place(slave, 0.35, 102.90)
        side.place(hold_up, 1.97, 102.90)
        side.place(hold_down, 1.97, 109.60)
        side.strip(0.50, 104.90, RAIL["rd"])
        side.strip(2.12, 103.90, RAIL["rd"])
        side.strip(2.12, 110.10, RAIL["re"])

        # s and gpr
        side.stack("metal1", "metal2", 1.52, 104.40)
        side.wire("metal2", 1.52, 104.40, TRACK["s"], 104.40)
        side.stack("metal2", "metal3", TRACK["s"], 104.40)
        for y in (103.40, 109.85):
            side.stack("metal1", "metal2", 2.63, y)
            side.wire("metal2", TRACK["gpr"], y, 2.63, y)
            side.stack("metal2", "metal3", TRACK["gpr"], y)
        side.track("gpr", 103.40, 109.85)

        # gates: m and s low, ck high and along to the axis
        side.poly(slave, 0.35, 0, 102.05, 102.90)
        side.contact(0.755, 102.05)
        side.box("metal1", 0.355, 101.905, 0.915, 102.195)
        side.stack("metal1", "metal3", TRACK["m"], 102.05, middle=FLAT)
        side.track("m", 102.05, 116.95)
        side.poly(slave, 0.35, 1, 102.55, 102.90)
        side.contact(1.265, 102.55)
        side.box("metal1", 1.12, 102.405, AXIS, 102.695)
        for y, top in ((102.05, 102.90), (109.25, 109.60)):
            side.poly(hold_up, 1.97, 0, y, top)
            side.contact(2.375, y)
            side.box("metal1", 2.23, y - 0.145, 2.645, y + 0.145)
            side.stack("metal1", "metal3", TRACK["s"], y, middle=FLAT)

    # ---------------------------------------------------------------- master
    def master(self, side):
        keep_up, keep_down, write_device = self.device("Xpmk"), self.device("Xnmk"), self.device("Xnwm")
        side.place(keep_up, 0.315, 112.70)
        side.place(keep_down, 0.40, 114.20)
        side.place(write_device, 1.60, 116.70)
        side.strip(0.465, RAIL["vddl"], 112.70)
        side.strip(0.55, 114.70, RAIL["vssl"])

        # keeper from m to mb, its gate from the m track
        side.box("poly", 0.315 + keep_up.gates[0][0], 112.82, 0.315 + keep_up.gates[0][1], 113.50)
        side.box("poly", 0.40 + keep_down.gates[0][0], 113.20, 0.40 + keep_down.gates[0][1], 114.38)
        side.rect("cont", 0.805, 113.35, CONT, CONT)
        side.box("metal1", 0.355, 113.205, 0.95, 113.495)
        side.stack("metal1", "metal3", TRACK["m"], 113.35, middle=(0.54, VIA_PAD), shift=(-0.125, 0))
        side.stack("metal1", "metal2", 1.10, 112.85)
        side.box("metal1", 0.955, 112.60, 1.245, 112.995)
        side.stack("metal1", "metal2", 1.10, 114.45)

        # write device: m, mt to the clock device, gate d
        side.stack("metal1", "metal2", 1.75, 116.95)
        side.wire("metal2", TRACK["m"], 116.95, 1.75, 116.95)
        side.stack("metal2", "metal3", TRACK["m"], 116.95)
        side.stack("metal1", "metal2", 2.26, 117.45)
        side.wire("metal2", 2.26, 117.45, AXIS, 117.45)
        side.poly(write_device, 1.60, 0, 117.70, 118.05)
        side.contact(2.005, 118.05)
        side.box("metal1", 1.86, 117.905, 2.645, 118.195)

    # ---------------------------------------------------------------- on the axis
    def axis(self):
        side, canvas = self.left, self.canvas

        # pull-down tail
        tail = self.device("Xnpdt")
        x0 = AXIS - tail.width / 2
        side.place(tail, x0, 88.40)
        side.stack("metal1", "metal2", AXIS, 88.80)
        canvas.box("metal2", AXIS - 0.15, PLANE[-1][1] - 0.10, AXIS + 0.15, 88.80)
        for x in (x0 + tail.strips[0], x0 + tail.strips[2]):
            side.stack("metal1", "metal2", x, 90.90)
        side.wire("metal2", x0 + tail.strips[0], 90.90, x0 + tail.strips[2], 90.90)
        side.box("poly", x0 + tail.gates[0][0], 87.90, x0 + tail.gates[1][1], 88.22)
        for index in (0, 1):
            side.rect("cont", x0 + tail.gate(index), 88.05, CONT, CONT)
        side.box("metal1", TRACK["park_b"] - 0.145, 87.905, x0 + tail.gate(1) + 0.145, 88.195)

        # master clock device, ck from the top edge down to the slave
        clock = self.device("Xnmck")
        x0 = AXIS - clock.width / 2
        side.place(clock, x0, 117.20)
        for index in (0, 2):
            side.strip(x0 + clock.strips[index], RAIL["vssl"], 117.20)
        side.stack("metal1", "metal2", AXIS, 117.45)
        for index in (0, 1):
            side.poly(clock, x0, index, 117.70, 118.05)
        side.bar(clock, x0, 118.05)
        for y in (118.05, 102.55):
            side.stack("metal1", "metal3", AXIS, y, middle=FLAT)
        canvas.box("metal3", AXIS - 0.12, 102.55, AXIS + 0.12, TOP)

        # release resistors, alike and side by side, each across the axis
        resistor = self.layout.create_cell("rhigh", "SG13_dev", {"w": f"{RELEASE[0]:.2f}u", "l": f"{RELEASE[1]:.2f}u"})
        if resistor is None:
            raise SystemExit("the kit's rhigh PCell was not found")
        for y in RESISTOR_Y.values():
            trans = db.Trans(db.Trans.R90, db.Vector(dbu(AXIS + RELEASE[1] / 2), dbu(y)))
            self.top.insert(db.CellInstArray(resistor.cell_index(), trans))

    # ---------------------------------------------------------------- nets across the axis
    def crossings(self):
        left, right = self.left, self.right

        # park_b to the tail and both footers. Above the footers it takes the
        # axis, so that no track runs beside s.
        left.stack("metal1", "metal3", TRACK["park_b"], 88.05, middle=(VIA_PAD, LONG), shift=(0, 0.1275))
        left.track("park_b", 88.05, 95.75)
        left.stack("metal1", "metal3", TRACK["park_b"], 95.75, middle=(LONG, VIA_PAD), shift=(0.1275, 0))
        right.stack("metal1", "metal2", TRACK["park_b"], 95.75)
        left.wire("metal2", TRACK["park_b"], 95.75, PITCH - TRACK["park_b"], 95.75)
        left.stack("metal2", "metal3", AXIS, 95.75)
        left.wire("metal3", AXIS, 95.75, AXIS, PARK["park_b"], width=TRACK_WIDTH)
        left.stack("metal2", "metal3", AXIS, PARK["park_b"])

        # Xrs from s to gnr, Xrsb from gpr to sb
        end = AXIS - RELEASE[1] / 2 - 0.28
        for name, (first, second) in (("Xrs", ("s", "gpr")), ("Xrsb", ("gpr", "s"))):
            y = RESISTOR_Y[name] + RELEASE[0] / 2
            for side, track in ((left, first), (right, second)):
                side.stack("metal1", "metal2", end, y)
                side.wire("metal2", end, y, TRACK[track], y)
                side.stack("metal2", "metal3", TRACK[track], y)

        # master keepers cross-coupled, mb on Metal2 and m on Metal4
        left.wire("metal2", 1.10, 112.85, 1.10, 115.45)
        left.wire("metal2", 1.10, 115.45, PITCH - TRACK["m"], 115.45)
        left.stack("metal2", "metal3", PITCH - TRACK["m"], 115.45)
        right.wire("metal2", 1.10, 112.85, 1.10, 114.95)
        right.stack("metal2", "metal4", 1.10, 114.95)
        left.wire("metal4", TRACK["m"], 114.95, PITCH - 1.10, 114.95)
        left.stack("metal3", "metal4", TRACK["m"], 114.95)

        # data inverter, left of the axis only; d from the top edge
        data_up, data_down = self.device("Xpdb"), self.device("Xndb")
        left.place(data_up, 1.60, 112.00)
        left.place(data_down, 1.60, 114.20)
        left.strip(2.26, RAIL["vddl"], 112.00)
        left.strip(2.26, 114.70, RAIL["vssl"])
        left.strip(1.75, 113.00, 114.20)
        left.poly(data_down, 1.60, 0, 113.00, 114.20)
        left.box("poly", 1.60 + data_down.gates[0][0], 113.70, 2.55, 114.00)
        left.rect("cont", 2.40, 113.85, CONT, CONT)
        left.box("metal1", 2.255, 113.705, 2.645, 113.995)
        for y in (113.85, 118.05):
            left.stack("metal1", "metal3", TRACK["d"], y, middle=FLAT)
        left.box("metal3", TRACK["d"] - 0.12, 113.85, TRACK["d"] + 0.12, TOP)

        # db over the axis on Metal4 to the right write device
        left.stack("metal1", "metal2", 1.75, 114.45)
        left.wire("metal2", 1.75, 114.45, TRACK["db"], 114.45)
        left.stack("metal2", "metal3", TRACK["db"], 114.45)
        left.track("db", 114.45, 116.95)
        left.stack("metal3", "metal4", TRACK["db"], 116.95)
        left.wire("metal4", TRACK["db"], 116.95, PITCH - TRACK["d"], 116.95)
        right.stack("metal3", "metal4", TRACK["d"], 116.95)
        right.track("d", 116.95, 118.05)
        right.stack("metal1", "metal3", TRACK["d"], 118.05, middle=FLAT)

        # supply spines on Metal4. The avss spine steps aside where s runs below.
        for y in (RAIL["ra"], RAIL["rc"], RAIL["rd"]):
            left.stack("metal1", "metal4", SPINE_AVDD, y)
        left.wire("metal4", SPINE_AVDD, RAIL["ra"], SPINE_AVDD, RAIL["rd"], width=SPINE_WIDTH)
        left.stack("metal1", "metal4", SPINE_AVSS[0], RAIL["rb"])
        left.stack("metal1", "metal4", SPINE_AVSS[1], RAIL["re"])
        left.wire("metal4", SPINE_AVSS[0], RAIL["rb"], SPINE_AVSS[0], 95.20, width=SPINE_WIDTH)
        left.wire("metal4", SPINE_AVSS[0], 95.20, SPINE_AVSS[1], 95.20, width=SPINE_WIDTH)
        left.wire("metal4", SPINE_AVSS[1], 95.20, SPINE_AVSS[1], RAIL["re"], width=SPINE_WIDTH)

    # ---------------------------------------------------------------- ports
    def ports(self):
        label = self.canvas.label
        label("metal3", "swp", SWP_X, 0.15)
        label("metal3", "swn", PITCH - SWP_X, 0.15)
        label("metal3", "ck", AXIS, TOP - 0.15)
        label("metal3", "d", TRACK["d"], TOP - 0.15)
        label("metal2", "vswl", AXIS, sum(PLANE[1]) / 2)
        for name, y in PARK.items():
            label("metal2", name, 0.30, y)
        for name, rail in (("avdd", "rc"), ("avss", "rb"), ("vddl", "vddl"), ("vssl", "vssl")):
            label("metal1", name, 0.30, RAIL[rail])


def draw(path):
    check_sizes(SCHEMATIC)
    driver = Driver()
    driver.rails()
    driver.decoupling()
    for side in (driver.left, driver.right):
        driver.output(side)
        driver.gate_control(side)
        driver.park(side)
        driver.slave(side)
        driver.master(side)
    driver.axis()
    driver.crossings()
    driver.ports()
    box = driver.top.dbbox()
    print(f"sw_driver: {box.width():.2f} um wide, {box.height():.2f} um high, {box.width() * box.height():.0f} um2")
    write(driver.layout, path)


if __name__ == "__main__":
    main("sw_driver", "draw the switch driver of one cell column", draw)
