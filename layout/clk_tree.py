# ==============================================================================
# clk_tree.py  Drawn clock receiver and balanced tree of Yarstep
# ==============================================================================

import os

import klayout.db as db

from drawing import (GRID, TRACK_W, VIA_PAD, Canvas, Device, dbu, horizontal, load_kit, main, snap,
                     vertical, write)

SCHEMATIC = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice", "clk_tree.spice"))

# ---------------------------------------------------------------- device sizes
# These must equal spice/clk_tree.spice: name, kind, width, fingers, copies.
LENGTH = 0.13
SIZES = {
    "Xnrx1":  ("nmos", 1.0, 1, 1),
    "Xprx1":  ("pmos", 1.5, 1, 1),
    "Xnrx2":  ("nmos", 3.0, 1, 1),
    "Xprx2":  ("pmos", 6.0, 1, 1),
    "Xphold": ("pmos", 20.0, 4, 1),
    "Xnhold": ("nmos", 0.3, 1, 1),
    "Xnbr":   ("nmos", 2.0, 1, 1),
    "Xpbr":   ("pmos", 4.0, 1, 1),
    "Xnlf":   ("nmos", 1.0, 1, 1),
    "Xplf":   ("pmos", 2.0, 1, 1),
    "Xndmck": ("nmos", 1.0, 1, 1),
    "Xpdmck": ("pmos", 2.0, 1, 2),
}

# ---------------------------------------------------------------- row plan
# One column of the switch pitch per driver, and a twentieth for the dummy
# leaf. Branch b feeds columns 5b to 5b + 4.
PITCH    = 7.14
COLUMNS  = 20
DRIVERS  = 19
BRANCHES = 4
FANOUT   = 5
ROW_W    = COLUMNS * PITCH
CENTRE   = ROW_W / 2

# ---------------------------------------------------------------- stage geometry
# Every inverter is drawn about its output via, with the gate via REACH to
# one side and the devices between them. The gate contact sits in the gap
# between the two devices, clear of the joined drains.
GAP      = 0.90
REACH    = 1.70
FAR_EDGE = 1.20
CONTACT  = 0.92
RAIL_W   = 0.80
TAP_H    = 0.36
WELL_IN  = 0.31

# ---------------------------------------------------------------- heights
# Leaves below the shared avdd rail, branches and receiver mirrored above it,
# each band as tall as its tallest finger. The PMOS stand a little closer to
# the avdd rail, since their pSD only has to clear the n+ tap.
def finger(name):
    kind, width, fingers, copies = SIZES[name]
    return width / fingers


LEAF_N  = max(finger("Xnlf"), finger("Xndmck"))
LEAF_P  = max(finger("Xplf"), finger("Xpdmck"))
UPPER_N = max(finger(name) for name in ("Xnrx1", "Xnrx2", "Xnhold", "Xnbr"))
UPPER_P = max(finger(name) for name in ("Xprx1", "Xprx2", "Xphold", "Xpbr"))
TO_NMOS = 0.40
TO_PMOS = 0.35

AVSS_LOW  = 0.50
LEAF_GAP  = snap(AVSS_LOW + RAIL_W / 2 + TO_NMOS + LEAF_N + GAP / 2, GRID)
TRUNK     = snap(LEAF_GAP + GAP / 2 + LEAF_P / 2, GRID)
AVDD      = snap(LEAF_GAP + GAP / 2 + LEAF_P + TO_PMOS + RAIL_W / 2, GRID)
UPPER_GAP = snap(AVDD + RAIL_W / 2 + TO_PMOS + UPPER_P + GAP / 2, GRID)
AVSS_HIGH = snap(UPPER_GAP + GAP / 2 + UPPER_N + TO_NMOS + RAIL_W / 2, GRID)
HOLD_LINE = snap(UPPER_GAP - GAP / 2 - finger("Xphold") + 0.30, GRID)
SUB_BAR   = snap(UPPER_GAP + 1.40, GRID)
TOP_BAR   = snap(UPPER_GAP + 2.70, GRID)
TOP       = snap(AVSS_HIGH + RAIL_W / 2 + 0.40, GRID)


def column_axis(column):
    return snap(PITCH / 2 + column * PITCH, GRID)


# ==============================================================================
# Kit devices
# ==============================================================================

class Kit:
    def __init__(self, layout):
        self.layout = layout
        self.devices = {}

    def __call__(self, kind, width, fingers=1):
        key = (kind, width, fingers)
        if key not in self.devices:
            self.devices[key] = Device(self.layout, kind, width, LENGTH, fingers)
        return self.devices[key]


def place(canvas, device, x, y):
    """The device with its active area's lower left corner at (x, y)."""
    position = db.Vector(dbu(x), dbu(y))
    canvas.cell.insert(db.CellInstArray(device.cell.cell_index(), db.Trans(position)))


def strip(canvas, device, x, index, *ends):
    """Source or drain strip index of a device at x, stretched over all ends."""
    half = device.strip_w / 2
    centre = x + device.strips[index]
    canvas.box("metal1", centre - half, min(ends), centre + half, max(ends))


def middle(span):
    return (span[0] + span[1]) / 2


# ==============================================================================
# Inverter about its output via
# ==============================================================================

class Inverter:
    """NMOS and PMOS on one gate line, the gap between them at gap_y.

    side = 1 puts the gate via left of the output via, side = -1 right of it.
    """

    def __init__(self, canvas, kit, out_x, gap_y, n_width, p_width, side=1, p_above=True):
        self.canvas, self.out_x, self.gap_y, self.side = canvas, out_x, gap_y, side
        self.nmos, self.pmos = kit("nmos", n_width), kit("pmos", p_width)
        self.device_x = min(self.x(-FAR_EDGE), self.x(-FAR_EDGE + self.nmos.width))
        if p_above:
            self.n_y = (gap_y - GAP / 2 - n_width, gap_y - GAP / 2)
            self.p_y = (gap_y + GAP / 2, gap_y + GAP / 2 + p_width)
        else:
            self.p_y = (gap_y - GAP / 2 - p_width, gap_y - GAP / 2)
            self.n_y = (gap_y + GAP / 2, gap_y + GAP / 2 + n_width)
        self.gate_x = self.x(-REACH)
        near = min(range(2), key=lambda index: abs(self.device_x + self.nmos.strips[index] - out_x))
        self.drain, self.source = near, 1 - near

    def x(self, local):
        return self.out_x + self.side * local

    def box(self, layer, x1, y1, x2, y2):
        self.canvas.box(layer, self.x(x1), y1, self.x(x2), y2)

    def draw(self, avss_edge, avdd_edge, gate_via=True, out_via=True, p_source=True):
        canvas, gap_y, x0 = self.canvas, self.gap_y, self.device_x
        place(canvas, self.nmos, x0, self.n_y[0])
        place(canvas, self.pmos, x0, self.p_y[0])

        # gate line through the gap, with its contact
        gate = self.nmos.gates[0]
        inner = sorted((self.n_y[0], self.n_y[1], self.p_y[0], self.p_y[1]))[1:3]
        canvas.box("poly", x0 + gate[0], inner[0], x0 + gate[1], inner[1])
        contact = self.x(-CONTACT)
        canvas.box("poly", min(contact - 0.15, x0 + gate[0]), gap_y - 0.15, max(contact + 0.15, x0 + gate[1]), gap_y + 0.15)
        canvas.square("cont", contact, gap_y, 0.16)
        self.box("metal1", -REACH - VIA_PAD / 2, gap_y - VIA_PAD / 2, -CONTACT + 0.08, gap_y + VIA_PAD / 2)

        # drains joined across the gap, and the output stub
        strip(canvas, self.nmos, x0, self.drain, *inner)
        drain_x = x0 + self.nmos.strips[self.drain] - self.side * self.nmos.strip_w / 2
        canvas.box("metal1", drain_x, gap_y - VIA_PAD / 2, self.x(VIA_PAD / 2), gap_y + VIA_PAD / 2)

        # sources to the rails
        strip(canvas, self.nmos, x0, self.source, *self.n_y, avss_edge)
        if p_source:
            strip(canvas, self.pmos, x0, self.source, *self.p_y, avdd_edge)

        if gate_via:
            canvas.via("metal1", gate_via, self.gate_x, gap_y)
        if out_via:
            canvas.via("metal1", "metal3", self.out_x, gap_y)


# ==============================================================================
# Rows of the tree
# ==============================================================================

def rails(canvas):
    """avss below the leaves and above the branches, avdd between them."""
    for centre, tap in ((AVSS_LOW, "ptap"), (AVDD, "ntap"), (AVSS_HIGH, "ptap")):
        canvas.box("metal1", 0.10, centre - RAIL_W / 2, ROW_W - 0.10, centre + RAIL_W / 2)
        canvas.box("activ", 0.30, centre - TAP_H / 2, ROW_W - 0.30, centre + TAP_H / 2)
        if tap == "ptap":
            canvas.box("psd", 0.27, centre - TAP_H / 2 - 0.03, ROW_W - 0.27, centre + TAP_H / 2 + 0.03)
        canvas.contacts(0.45, ROW_W - 0.45, centre)

    # one well under every PMOS and the avdd tap
    low = LEAF_GAP + GAP / 2 - WELL_IN
    high = UPPER_GAP - GAP / 2 + WELL_IN
    canvas.cell.shapes(canvas.layout.layer(31, 0)).insert(db.Box(dbu(0), dbu(low), dbu(ROW_W), dbu(high)))

    # the two avss rails joined at both ends
    for x in (0.50, ROW_W - 0.50):
        vertical(canvas, "metal2", x, AVSS_LOW, AVSS_HIGH, 0.40)
        canvas.via("metal1", "metal2", x, AVSS_LOW)
        canvas.via("metal1", "metal2", x, AVSS_HIGH)
    canvas.label("metal1", "avss", 1.00, AVSS_LOW)
    canvas.label("metal1", "avdd", 1.00, AVDD)


def leaves(canvas, kit):
    """Twenty alike leaves, each straight above its driver's ck port."""
    for column in range(COLUMNS):
        axis = column_axis(column)
        leaf = Inverter(canvas, kit, axis, LEAF_GAP, SIZES["Xnlf"][1], SIZES["Xplf"][1])
        leaf.draw(AVSS_LOW + RAIL_W / 2, AVDD - RAIL_W / 2, gate_via="metal2")
        vertical(canvas, "metal2", leaf.gate_x, LEAF_GAP, TRUNK)

        # port wire, one length for every leaf
        canvas.box("metal3", axis - TRACK_W / 2, 0, axis + TRACK_W / 2, LEAF_GAP)
        if column < DRIVERS:
            canvas.label("metal3", f"ck{column}", axis, 0.10)

    # Each trunk runs past its last leaf's drain, so every leaf sees the
    # same stretch of its branch above it.
    for branch in range(BRANCHES):
        first, last = column_axis(FANOUT * branch), column_axis(FANOUT * branch + FANOUT - 1)
        horizontal(canvas, "metal2", TRUNK, first - REACH, last + 0.40)


def branches(canvas, kit):
    """Branch inverters at the centre of their five leaves, fed as an H."""
    inputs = []
    for branch in range(BRANCHES):
        axis = column_axis(FANOUT * branch + FANOUT // 2)
        stage = Inverter(canvas, kit, axis - REACH, UPPER_GAP, SIZES["Xnbr"][1], SIZES["Xpbr"][1],
                         side=-1, p_above=False)
        stage.draw(AVSS_HIGH - RAIL_W / 2, AVDD + RAIL_W / 2, gate_via="metal3")

        # output down to the middle of its trunk
        vertical(canvas, "metal3", stage.out_x, TRUNK, UPPER_GAP)
        canvas.via("metal2", "metal3", stage.out_x, TRUNK)

        # input up to the H
        vertical(canvas, "metal3", stage.gate_x, UPPER_GAP, SUB_BAR)
        canvas.via("metal3", "metal4", stage.gate_x, SUB_BAR)
        inputs.append(stage.gate_x)

    # H from rx2: a bar over the middle, a leg over each half, a bar to each pair
    for left, right in ((inputs[0], inputs[1]), (inputs[2], inputs[3])):
        leg = (left + right) / 2
        horizontal(canvas, "metal4", SUB_BAR, left, right)
        vertical(canvas, "metal3", leg, SUB_BAR, TOP_BAR)
        canvas.via("metal3", "metal4", leg, SUB_BAR)
        canvas.via("metal3", "metal4", leg, TOP_BAR)
    legs = [(inputs[0] + inputs[1]) / 2, (inputs[2] + inputs[3]) / 2]
    horizontal(canvas, "metal4", TOP_BAR, legs[0], legs[1])
    assert abs(sum(legs) / 2 - CENTRE) < 1e-6
    return CENTRE


def receiver(canvas, kit, centre):
    """rx1, rx2 and the power-down hold, rx2's output at the row's centre."""
    avss_edge, avdd_edge = AVSS_HIGH - RAIL_W / 2, AVDD + RAIL_W / 2

    # rx2 drives the H from the row's centre, and rx1's output joins its gate line
    rx2 = Inverter(canvas, kit, centre, UPPER_GAP, SIZES["Xnrx2"][1], SIZES["Xprx2"][1], p_above=False)
    rx2.draw(avss_edge, avdd_edge, gate_via=False, p_source=False)
    vertical(canvas, "metal3", centre, UPPER_GAP, TOP_BAR)
    canvas.via("metal3", "metal4", centre, TOP_BAR)
    rx1 = Inverter(canvas, kit, rx2.gate_x, UPPER_GAP, SIZES["Xnrx1"][1], SIZES["Xprx1"][1], p_above=False)
    rx1.draw(avss_edge, avdd_edge, gate_via="metal3", out_via=False)
    vertical(canvas, "metal3", rx1.gate_x, UPPER_GAP, TOP - VIA_PAD / 2)
    canvas.label("metal3", "clk", rx1.gate_x, TOP - 0.10)

    # hold header and pull-down on one gate line
    header = kit("pmos", SIZES["Xphold"][1], SIZES["Xphold"][2])
    hold = kit("nmos", SIZES["Xnhold"][1])
    x0 = snap(rx1.device_x - 1.10 - header.width, GRID)
    header_y = UPPER_GAP - GAP / 2 - header.height
    hold_y = UPPER_GAP + GAP / 2
    place(canvas, header, x0, header_y)
    place(canvas, hold, x0, hold_y)
    for left, right in header.gates:
        canvas.box("poly", x0 + left, header_y + header.height, x0 + right, UPPER_GAP)
    gate = hold.gates[0]
    canvas.box("poly", x0 + gate[0], UPPER_GAP, x0 + gate[1], hold_y)
    canvas.box("poly", x0 + header.gates[0][0], UPPER_GAP - 0.15, x0 + header.gates[-1][1], UPPER_GAP + 0.15)
    contact_x = x0 + middle(header.gates[1])
    pd_x = x0 + middle(header.gates[2])
    canvas.square("cont", contact_x, UPPER_GAP, 0.16)
    canvas.box("metal1", contact_x - 0.08, UPPER_GAP - VIA_PAD / 2, pd_x + VIA_PAD / 2, UPPER_GAP + VIA_PAD / 2)
    canvas.via("metal1", "metal3", pd_x, UPPER_GAP)
    vertical(canvas, "metal3", pd_x, UPPER_GAP, TOP - VIA_PAD / 2)
    canvas.label("metal3", "pd", pd_x, TOP - 0.10)

    # header: outer strips to avdd, inner ones to rx2h and on to rx2's PMOS source
    for index in range(len(header.strips)):
        if index % 2 == 0:
            strip(canvas, header, x0, index, header_y, avdd_edge)
        else:
            canvas.via("metal1", "metal2", x0 + header.strips[index], HOLD_LINE)
    rx2_source = rx2.device_x + rx2.pmos.strips[rx2.source]
    canvas.via("metal1", "metal2", rx2_source, HOLD_LINE)
    horizontal(canvas, "metal2", HOLD_LINE, x0 + header.strips[1], rx2_source)

    # pull-down: source to avss, drain to rx2's riser
    strip(canvas, hold, x0, 0, hold_y + hold.height, avss_edge)
    drain_x = x0 + hold.strips[1]
    drain_y = hold_y + hold.height / 2
    canvas.via("metal1", "metal2", drain_x, drain_y)
    canvas.box("metal1", drain_x - VIA_PAD / 2, drain_y - 0.18, drain_x + VIA_PAD / 2, drain_y + 0.18)
    horizontal(canvas, "metal2", drain_y, drain_x, centre)
    canvas.via("metal2", "metal3", centre, drain_y, pads=False)
    canvas.square("metal2", centre, drain_y, VIA_PAD)

    # pd_b enters the block and meets nothing in it
    pd_b_x = snap(x0 - 1.0, GRID)
    vertical(canvas, "metal3", pd_b_x, TOP - 1.0, TOP - VIA_PAD / 2)
    canvas.label("metal3", "pd_b", pd_b_x, TOP - 0.10)


def dummy_load(canvas, kit):
    """The dummy leaf's latch load, beside it in its own column.

    The load sits on the leaf's output stub, so ckdummy carries little more
    wire than a live leaf's port.
    """
    axis = column_axis(COLUMNS - 1)
    nmos = kit("nmos", SIZES["Xndmck"][1])
    pmos = kit("pmos", SIZES["Xpdmck"][1] * SIZES["Xpdmck"][3], 2)
    x0 = snap(axis + 0.60, GRID)
    n_y = LEAF_GAP - GAP / 2 - nmos.height
    p_y = LEAF_GAP + GAP / 2
    place(canvas, nmos, x0, n_y)
    place(canvas, pmos, x0, p_y)

    # one gate line from the NMOS to both PMOS fingers
    canvas.box("poly", x0 + nmos.gates[0][0], n_y + nmos.height, x0 + nmos.gates[0][1], LEAF_GAP)
    for left, right in pmos.gates:
        canvas.box("poly", x0 + left, LEAF_GAP, x0 + right, p_y)
    canvas.box("poly", x0 + pmos.gates[0][0], LEAF_GAP - 0.15, x0 + pmos.gates[-1][1], LEAF_GAP + 0.15)
    contact_x = x0 + middle((pmos.gates[0][0], pmos.gates[-1][1]))
    canvas.square("cont", contact_x, LEAF_GAP, 0.16)
    canvas.box("metal1", axis, LEAF_GAP - VIA_PAD / 2, contact_x + 0.08, LEAF_GAP + VIA_PAD / 2)

    # every strip to its own rail
    for index in range(len(nmos.strips)):
        strip(canvas, nmos, x0, index, AVSS_LOW + RAIL_W / 2, n_y + nmos.height)
    for index in range(len(pmos.strips)):
        strip(canvas, pmos, x0, index, p_y, AVDD - RAIL_W / 2)


# ==============================================================================
# Whole row
# ==============================================================================

def check_sizes(schematic):
    """Stop when a size above differs from the schematic's."""
    seen = set()
    with open(schematic) as deck:
        for line in deck:
            words = line.split()
            if not words or not words[0].startswith("X") or "=" not in line:
                continue
            name = words[0] if words[0] in SIZES else words[0].rstrip("0123456789")
            if name not in SIZES:
                raise SystemExit(f"{words[0]} in {schematic} is not drawn by this script")
            values = dict(word.split("=", 1) for word in words if "=" in word)
            found = (float(values["w"].rstrip("u")), int(values.get("ng", 1)), int(values.get("m", 1)))
            length = float(values["l"].rstrip("u"))
            kind, width, fingers, copies = SIZES[name]
            if abs(found[0] - width) > 1e-6 or found[1:] != (fingers, copies) or abs(length - LENGTH) > 1e-6:
                raise SystemExit(f"{words[0]} in {schematic} is w={found[0]}u l={length}u ng={found[1]} m={found[2]}; "
                                 "set its size at the top of this script")
            seen.add(name)
    missing = set(SIZES) - seen
    if missing:
        raise SystemExit(f"{', '.join(sorted(missing))} not found in {schematic}")


def draw(path):
    check_sizes(SCHEMATIC)
    load_kit()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("clk_tree")
    canvas = Canvas(layout, top)
    kit = Kit(layout)

    rails(canvas)
    leaves(canvas, kit)
    centre = branches(canvas, kit)
    receiver(canvas, kit, centre)
    dummy_load(canvas, kit)

    box = top.dbbox()
    print(f"clk_tree: {box.width():.2f} um wide, {box.height():.2f} um high, {box.width() * box.height():.0f} um2")
    write(layout, path)


if __name__ == "__main__":
    main("clk_tree", "draw the clock receiver and tree", draw, size=(1600, 260))
