# ==============================================================================
# cs_array.py  Drawn switched current-source array of Yarstep
# ==============================================================================

import math
import os

import klayout.db as db

from drawing import (GRID, TRACK_W, VIA, VIA_PAD, Canvas, Device, Frame, horizontal, load_kit,
                     main, snap, vertical, write)

# ---------------------------------------------------------------- unit sizes
# These must equal the unit sizes of spice/cs_array.spice. Every pitch,
# track and strap below is derived from them.
T0_W     = 14.0
T0_L     = 2.0
SWITCH_W = 1.6
SWITCH_L = 0.3

SCHEMATIC = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice", "cs_array.spice"))

# ---------------------------------------------------------------- array plan
BINARY_WEIGHTS = [1, 2, 4, 8]
UNARY_CELLS    = 15
UNARY_WEIGHT   = 16
CELLS          = len(BINARY_WEIGHTS) + UNARY_CELLS
MATRIX         = 16
SPARE          = -1
DUMMY          = -2

# ---------------------------------------------------------------- kit limits
# The kit's PCells break for fingers under 0.3 um off the 10 nm grid, and
# fingers wider than 10 um lose the model's width dependence.
FINGER_MAX             = 10.0
SWITCH_FINGERS_PER_ROW = 8

# ---------------------------------------------------------------- spacing
TRACK_PITCH  = 0.5
HEADER_PITCH = 0.5
BUS_W        = 0.5
TIE_H        = 0.30
BAND_TIE_H   = 0.36


# ==============================================================================
# Placement of the unit matrix
# ==============================================================================

def weight(cell):
    return BINARY_WEIGHTS[cell] if cell < len(BINARY_WEIGHTS) else UNARY_WEIGHT


def unit_fingers(width):
    """Fewest fingers of at most FINGER_MAX, each on the 10 nm grid."""
    fingers = max(1, math.ceil(width / FINGER_MAX - 1e-9))
    while abs(width * 100 / fingers - round(width * 100 / fingers)) > 1e-6:
        fingers += 1
    return fingers


def image(row, column):
    return MATRIX - 1 - row, MATRIX - 1 - column


def matrix_plan():
    """Owner of each unit (row, column), row 0 at the bottom."""
    owner = [[None] * MATRIX for _ in range(MATRIX)]
    half = MATRIX // 2

    # binary cells and spare, centre 4 x 4
    upper_left = {(9, 6): 3, (8, 6): 3, (9, 7): 2, (8, 7): 1}
    upper_right = {(9, 9): 3, (8, 9): 3, (9, 8): 2, (8, 8): 0}
    for (row, column), cell in upper_left.items():
        owner[row][column] = cell
        owner[image(row, column)[0]][image(row, column)[1]] = cell
    for (row, column), cell in upper_right.items():
        owner[row][column] = cell
        mirror_row, mirror_column = image(row, column)
        owner[mirror_row][mirror_column] = SPARE if cell == 0 else cell

    # unary groups of four in the upper left quadrant
    groups = []
    for column in range(half - 2):
        groups.append([(row, column) for row in range(half, half + 4)])
        groups.append([(row, column) for row in range(half + 4, MATRIX)])
    groups.append([(row, half - 2) for row in range(half + 2, half + 6)])
    groups.append([(row, half - 1) for row in range(half + 2, half + 6)])
    groups.append([(row, column) for row in (MATRIX - 2, MATRIX - 1) for column in (half - 2, half - 1)])

    # Near groups on the left pair with far groups on the right, so that
    # every cell sees the same spread of distances from the centre.
    def distance(group):
        return sum((row - 7.5) ** 2 + (column - 7.5) ** 2 for row, column in group)

    left = sorted(groups, key=distance)
    right = [[(row, MATRIX - 1 - column) for row, column in group] for group in reversed(left)]
    for index in range(UNARY_CELLS):
        cell = len(BINARY_WEIGHTS) + index
        for row, column in left[index] + right[index]:
            owner[row][column] = cell
            mirror_row, mirror_column = image(row, column)
            owner[mirror_row][mirror_column] = cell

    # weights, and a centroid at the centre for every cell but the LSB
    units = {}
    for row in range(MATRIX):
        for column in range(MATRIX):
            units.setdefault(owner[row][column], []).append((row, column))
    for cell in range(CELLS):
        assert len(units[cell]) == weight(cell), (cell, len(units[cell]))
        if weight(cell) > 1:
            centre = [sum(position[axis] for position in units[cell]) / weight(cell) for axis in (0, 1)]
            assert centre == [7.5, 7.5], (cell, centre)
    assert len(units[SPARE]) == 1
    return owner


# ==============================================================================
# Unit device
# ==============================================================================

# ==============================================================================
# Unit T0 tiles
# ==============================================================================

class Tile:
    """Pitch and fixed positions of one unit T0 with its gate line and tie."""

    def __init__(self, device):
        self.device = device
        self.dx = 0.25
        self.dy = 0.60
        self.width = snap(device.width + 0.50)
        self.height = snap(device.height + 1.45)
        top = self.dy + device.height
        self.gate_line = (self.dy - 0.56, self.dy - 0.20)
        self.poly_bar = (self.dy - 0.58, self.dy - 0.18)
        self.tie = (top + 0.35, top + 0.35 + TIE_H)
        self.stub_y = snap(self.dy + device.height / 2, GRID)
        self.vb0_x = 0.45
        self.slots = []
        x = 1.0
        while x + TRACK_W / 2 <= self.width - 0.25:
            self.slots.append(x)
            x = snap(x + TRACK_PITCH)

    def draw(self, canvas, x0, y0, live):
        device, frame = self.device, Frame(canvas, x0, y0)
        frame.place(device, self.dx, self.dy)

        # gate line
        left = self.dx + device.gates[0][0]
        right = self.dx + device.gates[-1][1]
        frame.box("poly", left, self.poly_bar[0], right, self.poly_bar[1])
        frame.box("metal1", 0.10, self.gate_line[0], self.width - 0.10, self.gate_line[1])
        for gate_left, gate_right in device.gates:
            frame.contacts(self.dx + gate_left + 0.02, self.dx + gate_right - 0.02, sum(self.poly_bar) / 2)

        # substrate tie
        frame.box("psd", -0.03, self.tie[0] - 0.03, self.width + 0.03, self.tie[1] + 0.03)
        frame.box("activ", 0, self.tie[0], self.width, self.tie[1])
        frame.box("metal1", 0, self.tie[0], self.width, self.tie[1])
        frame.contacts(0.10, self.width - 0.10, sum(self.tie) / 2)

        # sources to the tie
        top = self.dy + device.height
        half = device.strip_w / 2
        for index, strip in enumerate(device.strips):
            if index % 2 == 0 or not live:
                frame.box("metal1", self.dx + strip - half, top, self.dx + strip + half, self.tie[0])
        if not live:
            strip = device.strips[0]
            frame.box("metal1", self.dx + strip - half, self.gate_line[1], self.dx + strip + half, self.dy)
            return
        frame.via("metal1", "metal2", self.vb0_x, sum(self.gate_line) / 2)

    def drain(self, canvas, x0, y0, track_x):
        """Drain strips of one live unit to its cell's track."""
        drains = [self.dx + strip for index, strip in enumerate(self.device.strips) if index % 2 == 1]
        y = self.stub_y
        for x in drains:
            canvas.via("metal1", "metal2", x0 + x, y0 + y)
        low = min(drains + [track_x]) - VIA_PAD / 2
        high = max(drains + [track_x]) + VIA_PAD / 2
        canvas.box("metal2", x0 + low, y0 + y - VIA_PAD / 2, x0 + high, y0 + y + VIA_PAD / 2)
        canvas.via("metal2", "metal3", x0 + track_x, y0 + y, pads=False)


# ==============================================================================
# Switch band: T1, T2 and T3 of every cell
# ==============================================================================

def pack(pieces):
    """Split (name, fingers) pieces into rows of at most SWITCH_FINGERS_PER_ROW fingers."""
    rows, row, room = [], [], SWITCH_FINGERS_PER_ROW
    for name, fingers in pieces:
        while fingers > 0:
            taken = min(fingers, room)
            row.append((name, taken))
            fingers -= taken
            room -= taken
            if room == 0:
                rows.append(row)
                row, room = [], SWITCH_FINGERS_PER_ROW
    if row:
        rows.append(row)
    return rows


class Band:
    """Rows of switch devices, one column of width pitch per cell."""

    PIECE_GAP = 0.40
    STRAPS = ["swp", "outp", "vy", "ntail", "outn", "swn"]

    def __init__(self, layout):
        self.layout = layout
        self.devices = {}
        self.rows = {}
        for cell in range(CELLS):
            dummies = UNARY_WEIGHT - weight(cell)
            self.rows[cell] = {
                "t1": pack([("t1", weight(cell))]),
                "t2": pack([("t2", weight(cell)), ("dummy", dummies)]),
                "t3": pack([("t3", weight(cell)), ("dummy", dummies)]),
            }
        self.row_count = {kind: max(len(self.rows[cell][kind]) for cell in range(CELLS)) for kind in ("t1", "t2", "t3")}
        widest = max(self.row_width(row) for cell in range(CELLS) for rows in self.rows[cell].values() for row in rows)
        self.pitch = snap(widest + 0.70)

        # sub-row geometry, local y from the tie
        self.device_y = 0.70
        top = self.device_y + SWITCH_W
        self.gate_line = (top + 0.20, top + 0.56)
        self.poly_bar = (top + 0.18, top + 0.58)
        self.row_height = snap(SWITCH_W + 1.50)
        self.rail_a = snap(self.device_y + SWITCH_W / 4, GRID)
        self.rail_b = snap(self.device_y + 3 * SWITCH_W / 4, GRID)
        assert self.rail_b - self.rail_a >= VIA_PAD + 0.21
        spread = (self.pitch - 1.0) / (len(self.STRAPS) - 1)
        self.strap_x = {name: snap(0.5 + index * spread) for index, name in enumerate(self.STRAPS)}

    def device(self, fingers):
        if fingers not in self.devices:
            self.devices[fingers] = Device(self.layout, "nmos", fingers * SWITCH_W, SWITCH_L, fingers)
        return self.devices[fingers]

    def row_width(self, row):
        return sum(self.device(fingers).width for _, fingers in row) + self.PIECE_GAP * (len(row) - 1)

    def draw_row(self, frame, row, gate_net, rail_nets, straps, span_gate):
        """One sub-row of a cell column, noting where each strap crosses it."""
        pitch = self.pitch

        # tie
        frame.box("psd", -0.03, -0.03, pitch + 0.03, BAND_TIE_H + 0.03)
        frame.box("activ", 0, 0, pitch, BAND_TIE_H)
        frame.box("metal1", 0, 0, pitch, BAND_TIE_H)
        frame.contacts(0.10, pitch - 0.10, BAND_TIE_H / 2)

        # gate line
        if span_gate:
            frame.box("metal1", 0, self.gate_line[0], pitch, self.gate_line[1])
        else:
            frame.box("metal1", 0.10, self.gate_line[0], pitch - 0.10, self.gate_line[1])
        if not row:
            return
        x = (pitch - self.row_width(row)) / 2
        x = snap(x, GRID)
        gate_left, gate_right = None, None
        for name, fingers in row:
            device = self.device(fingers)
            frame.place(device, x, self.device_y)
            half = device.strip_w / 2
            for left, right in device.gates:
                frame.contacts(x + left + 0.02, x + right - 0.02, sum(self.poly_bar) / 2)
            gate_left = x + device.gates[0][0] if gate_left is None else gate_left
            gate_right = x + device.gates[-1][1]
            for index, strip in enumerate(device.strips):
                if name == "dummy":
                    frame.box("metal1", x + strip - half, BAND_TIE_H, x + strip + half, self.device_y)
                else:
                    rail = self.rail_a if index % 2 == 0 else self.rail_b
                    frame.via("metal1", "metal2", x + strip, rail)
            x = snap(x + device.width + self.PIECE_GAP, GRID)
        frame.box("poly", gate_left, self.poly_bar[0], gate_right, self.poly_bar[1])

        # rails of the real piece, and their straps
        if any(name != "dummy" for name, _ in row):
            for rail, net in zip((self.rail_a, self.rail_b), rail_nets):
                frame.box("metal2", 0.15, rail - VIA_PAD / 2, pitch - 0.15, rail + VIA_PAD / 2)
                frame.square("via2", self.strap_x[net], rail, VIA)
                straps[net].append(frame.y(rail))
        if gate_net:
            frame.via("metal1", "metal2", self.strap_x[gate_net], sum(self.gate_line) / 2)
            frame.square("metal2", self.strap_x[gate_net], sum(self.gate_line) / 2, 0.40)
            frame.square("via2", self.strap_x[gate_net], sum(self.gate_line) / 2, VIA)
            straps[gate_net].append(frame.y(sum(self.gate_line) / 2))


# ==============================================================================
# Whole array
# ==============================================================================

def check_sizes(schematic):
    """Stop when the unit sizes above differ from the schematic's."""
    expected = {"XT0": (T0_W, T0_L), "XT1": (SWITCH_W, SWITCH_L), "XT2": (SWITCH_W, SWITCH_L), "XT3": (SWITCH_W, SWITCH_L)}
    with open(schematic) as deck:
        for line in deck:
            words = line.split()
            if not words or words[0].split("_")[0].upper() not in expected:
                continue
            values = dict(word.split("=", 1) for word in words if "=" in word)
            found = tuple(float(values[key].rstrip("u")) for key in ("w", "l"))
            if any(abs(a - b) > 1e-6 for a, b in zip(found, expected[words[0].split("_")[0].upper()])):
                raise SystemExit(f"{words[0]} in {schematic} is w={found[0]}u l={found[1]}u; set the unit sizes at the top of this script")


def draw(path):
    check_sizes(SCHEMATIC)
    load_kit()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cs_array")
    canvas = Canvas(layout, top)
    owner = matrix_plan()

    # unit devices
    tile = Tile(Device(layout, "nmos", T0_W, T0_L, unit_fingers(T0_W)))
    band = Band(layout)
    tiles = MATRIX + 2

    # ---------------------------------------------------------------- matrix
    lowest = {}
    for row in range(tiles):
        for column in range(tiles):
            inner = 1 <= row <= MATRIX and 1 <= column <= MATRIX
            cell = owner[row - 1][column - 1] if inner else DUMMY
            live = cell >= 0
            x0, y0 = column * tile.width, row * tile.height
            tile.draw(canvas, x0, y0, live)
            if live:
                lowest.setdefault((column, cell), row)

    # tracks, one slot per cell in each column
    track_x = {}
    for column in range(1, MATRIX + 1):
        present = sorted({cell for (col, cell) in lowest if col == column})
        if len(present) > len(tile.slots):
            raise SystemExit(f"column {column} needs {len(present)} tracks, the tile has {len(tile.slots)}")
        for slot, cell in zip(tile.slots, present):
            track_x[(column, cell)] = slot
    for row in range(1, MATRIX + 1):
        for column in range(1, MATRIX + 1):
            cell = owner[row - 1][column - 1]
            if cell >= 0:
                tile.drain(canvas, column * tile.width, row * tile.height, track_x[(column, cell)])

    matrix_w = tiles * tile.width
    matrix_h = tiles * tile.height

    # vb0 straps and bus
    vb0_y = -1.0
    gate_y = sum(tile.gate_line) / 2
    for column in range(1, MATRIX + 1):
        x = column * tile.width + tile.vb0_x
        vertical(canvas, "metal2", x, vb0_y, MATRIX * tile.height + gate_y)
        canvas.via("metal2", "metal3", x, vb0_y, pads=False)
    vb0_left = tile.width + tile.vb0_x
    horizontal(canvas, "metal3", vb0_y, vb0_left, MATRIX * tile.width + tile.vb0_x, BUS_W)
    canvas.label("metal3", "vb0", vb0_left, vb0_y)

    # ---------------------------------------------------------------- switch band frame
    band_w = CELLS * band.pitch
    band_x = snap((matrix_w - band_w) / 2)
    link_y = matrix_h + 0.60
    header_y = link_y + 1.20
    band_y = snap(header_y + CELLS * HEADER_PITCH + 1.50)
    joint_y = band_y - 0.60
    column_x = [band_x + cell * band.pitch for cell in range(CELLS)]

    # ---------------------------------------------------------------- avss
    tie_y = sum(tile.tie) / 2
    avss_left = min(-0.80, band_x - 1.40)
    avss_right = max(matrix_w + 0.80, band_x + band_w + 1.40)
    for x in (-0.80, matrix_w + 0.80):
        vertical(canvas, "metal2", x, tie_y, link_y, 0.40)
        for row in range(tiles):
            y = row * tile.height + tie_y
            canvas.box("metal1", min(x, 0), row * tile.height + tile.tie[0], max(x, matrix_w), row * tile.height + tile.tie[1])
            canvas.via("metal1", "metal2", x, y)
    horizontal(canvas, "metal2", link_y, avss_left, avss_right, BUS_W)
    canvas.label("metal2", "avss", -0.80, tie_y + tile.height / 2)

    # ---------------------------------------------------------------- band rows
    straps = {cell: {name: [] for name in Band.STRAPS} for cell in range(CELLS)}
    row_h = band.row_height
    t1_count, t2_count, t3_count = band.row_count["t1"], band.row_count["t2"], band.row_count["t3"]
    outp_y = band_y + t1_count * row_h + 0.60
    axis_y = outp_y + 0.60 + t2_count * row_h
    outn_y = axis_y + t3_count * row_h + 0.60
    top_y = outn_y + 1.20
    row_bases = []
    for cell in range(CELLS):
        x0 = column_x[cell]
        rows = band.rows[cell]
        for index in range(t1_count):
            frame = Frame(canvas, x0, band_y + index * row_h)
            row = rows["t1"][index] if index < len(rows["t1"]) else []
            band.draw_row(frame, row, None, ("ntail", "vy"), straps[cell], span_gate=True)
            if cell == 0:
                row_bases.append(frame)
        for index in range(t2_count):
            frame = Frame(canvas, x0, axis_y - index * row_h, mirrored=True)
            row = rows["t2"][index] if index < len(rows["t2"]) else []
            band.draw_row(frame, row, "swp", ("vy", "outp"), straps[cell], span_gate=False)
            if cell == 0:
                row_bases.append(frame)
        for index in range(t3_count):
            frame = Frame(canvas, x0, axis_y + index * row_h)
            row = rows["t3"][index] if index < len(rows["t3"]) else []
            band.draw_row(frame, row, "swn", ("vy", "outn"), straps[cell], span_gate=False)
            if cell == 0:
                row_bases.append(frame)

    # band ties to avss, T1 gates to vb1
    vb1_x = band_x - 0.60
    tie_middle = BAND_TIE_H / 2
    tie_vias = []
    for frame in row_bases:
        y = frame.y(tie_middle)
        canvas.box("metal1", band_x - 1.65, frame.y(0), band_x + band_w + 1.65, frame.y(BAND_TIE_H))
        # The ties of T2 and T3 meet at the axis and take one via.
        if any(abs(y - other) < 1.0 for other in tie_vias):
            continue
        tie_vias.append(y)
        canvas.via("metal1", "metal2", band_x - 1.40, y)
        canvas.via("metal1", "metal2", band_x + band_w + 1.40, y)
    vb1_rows = []
    for index in range(t1_count):
        y = band_y + index * row_h + sum(band.gate_line) / 2
        canvas.box("metal1", vb1_x - 0.25, band_y + index * row_h + band.gate_line[0], band_x, band_y + index * row_h + band.gate_line[1])
        canvas.via("metal1", "metal2", vb1_x, y)
        vb1_rows.append(y)
    vertical(canvas, "metal2", vb1_x, vb1_rows[0], vb1_rows[-1])
    canvas.label("metal2", "vb1", vb1_x, vb1_rows[0])
    for x in (band_x - 1.40, band_x + band_w + 1.40):
        vertical(canvas, "metal2", x, link_y, max(frame.y(tie_middle) for frame in row_bases), 0.40)

    # outputs, mirrored about the axis between T2 and T3
    for name, y in (("outp", outp_y), ("outn", outn_y)):
        horizontal(canvas, "metal4", y, band_x, band_x + band_w, BUS_W)
        canvas.label("metal4", name, band_x + 0.5, y)

    # ---------------------------------------------------------------- straps of each cell column
    header = {cell: header_y + cell * HEADER_PITCH for cell in range(CELLS)}
    for cell in range(CELLS):
        x0 = column_x[cell]
        at = {name: x0 + band.strap_x[name] for name in Band.STRAPS}
        found = straps[cell]
        vertical(canvas, "metal3", at["vy"], min(found["vy"]), max(found["vy"]))
        vertical(canvas, "metal3", at["outp"], outp_y, max(found["outp"]))
        canvas.via("metal3", "metal4", at["outp"], outp_y, pads=False)
        vertical(canvas, "metal3", at["outn"], outn_y, min(found["outn"]))
        canvas.via("metal3", "metal4", at["outn"], outn_y, pads=False)
        for gate, port in (("swp", f"swp{cell}"), ("swn", f"swn{cell}")):
            vertical(canvas, "metal3", at[gate], min(found[gate]), top_y)
            canvas.label("metal3", port, at[gate], top_y)

        # tail: band strap, riser, header and matrix tracks
        vertical(canvas, "metal3", at["ntail"], joint_y, max(found["ntail"]))
        canvas.via("metal3", "metal5", at["ntail"], joint_y)
        vertical(canvas, "metal5", at["ntail"], header[cell], joint_y)
        canvas.via("metal4", "metal5", at["ntail"], header[cell], pads=False)
        ends = [at["ntail"]]
        for (column, owner_cell), row in lowest.items():
            if owner_cell != cell:
                continue
            x = column * tile.width + track_x[(column, cell)]
            vertical(canvas, "metal3", x, row * tile.height + tile.stub_y, header[cell])
            canvas.via("metal3", "metal4", x, header[cell], pads=False)
            ends.append(x)
        horizontal(canvas, "metal4", header[cell], min(ends), max(ends))

    # ---------------------------------------------------------------- size
    box = top.dbbox()
    print(f"cs_array: {box.width():.2f} um wide, {box.height():.2f} um high, {box.width() * box.height():.0f} um2")
    print(f"unit matrix: {matrix_w:.2f} x {matrix_h:.2f} um, tile {tile.width:.2f} x {tile.height:.2f} um")
    print(f"switch band: {band_w:.2f} x {top_y - band_y:.2f} um, column {band.pitch:.2f} um")

    write(layout, path)


if __name__ == "__main__":
    main("cs_array", "draw the switched current-source array", draw)
