# ------------------------------------------------------------------------------
# layout.py   Drawing helpers over klayout.db
# ------------------------------------------------------------------------------

import math

import klayout.db as kdb


class Drawing:
    """A cell being drawn, with coordinates in um snapped to the kit's grid."""

    def __init__(self, layout, kit, name):
        self.layout = layout
        self.kit = kit
        self.cell = layout.create_cell(name)
        self.rule = kit.RULES

    # --------------------------------------------------------------------------
    # Grid and layers
    # --------------------------------------------------------------------------

    def dbu(self, value):
        return int(round(snap(value, self.kit.GRID) / self.kit.DBU))

    def layer(self, name):
        return self.layout.layer(*self.kit.LAYERS[name])

    def pin_layer(self, name):
        return self.layout.layer(*self.kit.PIN_LAYERS[name])

    # --------------------------------------------------------------------------
    # Shapes
    # --------------------------------------------------------------------------

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        shape = kdb.Box(self.dbu(left), self.dbu(bottom), self.dbu(right), self.dbu(top))
        if shape.width() <= 0 or shape.height() <= 0:
            raise ValueError(f"empty {layer} box in {self.cell.name}: {x1} {y1} {x2} {y2}")
        self.cell.shapes(self.layer(layer)).insert(shape)
        return shape

    def centred_box(self, layer, x, y, width, height):
        return self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def ring(self, layer, x1, y1, x2, y2, width):
        """Closed rectangular ring whose outer edge is the given box."""
        self.box(layer, x1, y1, x2, y1 + width)
        self.box(layer, x1, y2 - width, x2, y2)
        self.box(layer, x1, y1, x1 + width, y2)
        self.box(layer, x2 - width, y1, x2, y2)

    def cut_array(self, layer, x1, y1, x2, y2, size, spacing, enclosure_x, enclosure_y=None):
        """Largest centred array of square cuts inside a box, keeping an
        enclosure on each axis. Returns the array's extent."""
        enclosure_y = enclosure_x if enclosure_y is None else enclosure_y
        columns = cut_count(x2 - x1 - 2 * enclosure_x, size, spacing)
        rows = cut_count(y2 - y1 - 2 * enclosure_y, size, spacing)
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for {layer} in {self.cell.name} box {x1} {y1} {x2} {y2}")
        pitch = size + spacing
        span_x = columns * pitch - spacing
        span_y = rows * pitch - spacing
        left = snap((x1 + x2) / 2 - span_x / 2, self.kit.GRID)
        bottom = snap((y1 + y2) / 2 - span_y / 2, self.kit.GRID)
        for column in range(columns):
            for row in range(rows):
                x = left + column * pitch
                y = bottom + row * pitch
                self.box(layer, x, y, x + size, y + size)
        return left, bottom, left + span_x, bottom + span_y

    def label(self, metal, text, x1, y1, x2, y2):
        """Port: a pin shape and its text on the pin datatype of a metal."""
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        pin = self.pin_layer(metal)
        shape = kdb.Box(self.dbu(left), self.dbu(bottom), self.dbu(right), self.dbu(top))
        self.cell.shapes(pin).insert(shape)
        centre = shape.center()
        self.cell.shapes(pin).insert(kdb.Text(text, kdb.Trans(centre.x, centre.y)))

    def place(self, child, x, y):
        self.cell.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(self.dbu(x), self.dbu(y))))

    def boundary(self):
        box = self.cell.bbox()
        self.cell.shapes(self.layer("boundary")).insert(box)
        return box


def snap(value, grid):
    return round(round(value / grid) * grid, 6)


def snap_up(value, grid):
    return round(math.ceil(round(value / grid, 6)) * grid, 6)


def snap_down(value, grid):
    return round(math.floor(round(value / grid, 6)) * grid, 6)


def cut_count(span, size, spacing):
    # Round first: a box exactly one cut wide can come out a hair short in
    # floating point and lose its only cut.
    span = round(span, 6)
    if span < size:
        return 0
    return int(math.floor((span - size) / (size + spacing) + 1e-9)) + 1
