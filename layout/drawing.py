# ==============================================================================
# drawing.py  Layers, shapes and PCell loading shared by the block scripts
# ==============================================================================
"""The few drawing steps that every block script repeats: the kit's layer
numbers, boxes on the 5 nm grid, vias with their landing pads, contact rows,
labelled ports, a frame that can be mirrored about its base, the kit's PCell
library and a PNG render. Placement and wiring stay in each block's script."""

import os
import sys
import tempfile

import klayout.db as db

GRID    = 0.005
VIA     = 0.19
VIA_PAD = 0.29
TRACK_W = 0.24
PIN     = 0.20
CONT    = 0.16

LAYERS = {
    "activ":   (1, 0),
    "poly":    (5, 0),
    "cont":    (6, 0),
    "psd":     (14, 0),
    "metal1":  (8, 0),
    "via1":    (19, 0),
    "metal2":  (10, 0),
    "via2":    (29, 0),
    "metal3":  (30, 0),
    "via3":    (49, 0),
    "metal4":  (50, 0),
    "via4":    (66, 0),
    "metal5":  (67, 0),
}
VIA_BETWEEN = {("metal1", "metal2"): "via1", ("metal2", "metal3"): "via2",
               ("metal3", "metal4"): "via3", ("metal4", "metal5"): "via4"}
METAL_ORDER = ["metal1", "metal2", "metal3", "metal4", "metal5"]
METAL_NUMBER = {metal: LAYERS[metal][0] for metal in METAL_ORDER}


def dbu(value):
    return int(round(value / GRID)) * int(round(GRID * 1000))


def snap(value, step=0.01):
    return round(value / step) * step


def load_kit():
    """Registers the kit's SG13_dev PCell library."""
    root = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
    sys.path.insert(0, root)
    sys.path.insert(0, os.path.join(root, "pycell4klayout-api", "source", "python"))

    # The library writes its preprocessed modules to one fixed name in the
    # temporary folder and deletes them, so two scripts loading it at once
    # delete each other's file. Each load gets a folder of its own.
    with tempfile.TemporaryDirectory(prefix="sg13g2_pycells_") as folder:
        tempfile.tempdir = folder
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library
        finally:
            tempfile.tempdir = None


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        self.cell.shapes(self.index[layer]).insert(db.Box(dbu(left), dbu(bottom), dbu(right), dbu(top)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, lower, upper, x, y, pads=True):
        """Vias from metal lower to metal upper at (x, y), with landing pads."""
        first, last = METAL_ORDER.index(lower), METAL_ORDER.index(upper)
        for level in range(first, last):
            self.square(VIA_BETWEEN[(METAL_ORDER[level], METAL_ORDER[level + 1])], x, y, VIA)
        if pads:
            for level in range(first, last + 1):
                size = VIA_PAD if level in (first, last) else 0.4
                self.square(METAL_ORDER[level], x, y, size)

    def contacts(self, x1, x2, y, pitch=0.5):
        count = max(1, int((x2 - x1 - CONT) / pitch) + 1)
        start = (x1 + x2) / 2 - (count - 1) * pitch / 2
        for index in range(count):
            self.square("cont", snap(start + index * pitch, GRID), y, CONT)

    def label(self, metal, name, x, y, size=PIN):
        number = METAL_NUMBER[metal]
        text = db.Text(name, db.Trans(db.Vector(dbu(x), dbu(y))))
        self.cell.shapes(self.layout.layer(number, 25)).insert(text)
        self.cell.shapes(self.layout.layer(number, 2)).insert(
            db.Box(dbu(x - size / 2), dbu(y - size / 2), dbu(x + size / 2), dbu(y + size / 2)))
        self.cell.shapes(self.layout.layer(number, 2)).insert(text)


class Frame:
    """Local coordinates of one row of devices, optionally mirrored about its base."""

    def __init__(self, canvas, x0, y0, mirrored=False):
        self.canvas, self.x0, self.y0, self.mirrored = canvas, x0, y0, mirrored

    def y(self, local):
        return self.y0 - local if self.mirrored else self.y0 + local

    def box(self, layer, x1, y1, x2, y2):
        self.canvas.box(layer, self.x0 + x1, self.y(y1), self.x0 + x2, self.y(y2))

    def square(self, layer, x, y, size):
        self.canvas.square(layer, self.x0 + x, self.y(y), size)

    def via(self, lower, upper, x, y):
        self.canvas.via(lower, upper, self.x0 + x, self.y(y))

    def contacts(self, x1, x2, y):
        self.canvas.contacts(self.x0 + x1, self.x0 + x2, self.y(y))

    def place(self, device, x, y):
        mirror = db.Trans.M0 if self.mirrored else db.Trans.R0
        position = db.Vector(dbu(self.x0 + x), dbu(self.y(y)))
        self.canvas.cell.insert(db.CellInstArray(device.cell.cell_index(), db.Trans(mirror, position)))


def vertical(canvas, layer, x, y1, y2, width=TRACK_W):
    low, high = sorted((y1, y2))
    canvas.box(layer, x - width / 2, low - VIA_PAD / 2, x + width / 2, high + VIA_PAD / 2)


def horizontal(canvas, layer, y, x1, x2, width=TRACK_W):
    low, high = sorted((x1, x2))
    canvas.box(layer, low - VIA_PAD / 2, y - width / 2, high + VIA_PAD / 2, y + width / 2)


def write(layout, path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(path, options)


def render(gds, png, width=600, height=800):
    """A PNG of the GDS with the kit's layer colours."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, width, height)


class Device:
    """One variant of the kit's nmos or pmos PCell and the geometry that it drew."""

    def __init__(self, layout, kind, width, length, fingers):
        finger = width / fingers
        if finger < 0.3 and abs(finger * 100 - round(finger * 100)) > 1e-6:
            raise SystemExit(f"finger of {finger} um is under 0.3 um and off the 10 nm grid")
        self.cell = layout.create_cell(kind, "SG13_dev", {
            "model": f"sg13_lv_{kind}", "w": f"{width:.3f}u", "l": f"{length:.3f}u", "ng": fingers})
        if self.cell is None:
            raise SystemExit(f"the kit's {kind} PCell was not found")
        self.fingers = fingers

        def boxes(spec):
            region = db.Region(self.cell.begin_shapes_rec(layout.layer(*spec))).merged()
            return sorted((shape.bbox() for shape in region.each()), key=lambda box: box.left)

        active = boxes(LAYERS["activ"])[0]
        self.width = active.width() / 1000
        self.height = active.height() / 1000
        self.strips = [(box.left + box.right) / 2000 for box in boxes(LAYERS["metal1"])]
        self.strip_w = boxes(LAYERS["metal1"])[0].width() / 1000
        self.gates = [(box.left / 1000, box.right / 1000) for box in boxes(LAYERS["poly"])]
        assert len(self.strips) == fingers + 1 and len(self.gates) == fingers

    def gate(self, index):
        left, right = self.gates[index]
        return (left + right) / 2


def main(cell, description, draw, size=(600, 800)):
    """Draws the block into --output, or renders that GDS into --render."""
    import argparse

    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--output", default=f"build/layout/{cell}.gds")
    parser.add_argument("--render", metavar="PNG", help="render the GDS given by --output into PNG, without drawing")
    arguments = parser.parse_args()
    if arguments.render:
        render(arguments.output, arguments.render, *size)
    else:
        draw(arguments.output)
