import math

import klayout.db as kdb

from .rules import GRID, LAYERS

DBU = 0.001


def to_dbu(value):
    return int(round(value / DBU))


def snap_up(value):
    """Round a computed coordinate up to the next grid step."""
    return math.ceil(round(value / GRID, 6)) * GRID


def snap_down(value):
    return math.floor(round(value / GRID, 6)) * GRID


class Box:
    """A rectangle in um."""

    def __init__(self, left, bottom, right, top):
        self.left, self.bottom, self.right, self.top = left, bottom, right, top

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    @property
    def centre(self):
        return ((self.left + self.right) / 2, (self.bottom + self.top) / 2)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.left - dx, self.bottom - dy, self.right + dx, self.top + dy)

    def union(self, other):
        return Box(min(self.left, other.left), min(self.bottom, other.bottom),
                   max(self.right, other.right), max(self.top, other.top))

    def moved(self, dx, dy):
        return Box(self.left + dx, self.bottom + dy, self.right + dx, self.top + dy)

    def dbox(self):
        return kdb.Box(to_dbu(self.left), to_dbu(self.bottom), to_dbu(self.right), to_dbu(self.top))


class Canvas:
    """A klayout.db cell drawn in um on the kit's layers."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.extent = None

    def layer(self, name):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype)

    def rect(self, layer, box):
        self.cell.shapes(self.layer(layer)).insert(box.dbox())
        if not layer.endswith("_label"):
            self.extent = box if self.extent is None else self.extent.union(box)
        return box

    def label(self, metal, box, net):
        """Pin shape and text for a port on li, met1 or met2."""
        self.rect(f"{metal}_pin", box)
        x, y = box.centre
        text = kdb.Text(net, kdb.Trans(to_dbu(snap_down(x)), to_dbu(snap_down(y))))
        self.cell.shapes(self.layer(f"{metal}_label")).insert(text)

    def note(self, text, x, y):
        """A text on the kit's text layer, which the layout checks read."""
        self.cell.shapes(self.layer("text")).insert(kdb.Text(text, kdb.Trans(to_dbu(snap_down(x)), to_dbu(snap_down(y)))))

    def cuts(self, layer, box, size, space):
        """As many square cuts as fit in box, centred on the grid."""
        placed = []
        columns = max(0, int(math.floor(round((box.width + space) / (size + space), 6))))
        rows = max(0, int(math.floor(round((box.height + space) / (size + space), 6))))
        pitch = size + space
        left = box.left + snap_down((box.width - (columns * pitch - space)) / 2)
        bottom = box.bottom + snap_down((box.height - (rows * pitch - space)) / 2)
        for i in range(columns):
            for j in range(rows):
                cut = Box(left + i * pitch, bottom + j * pitch,
                          left + i * pitch + size, bottom + j * pitch + size)
                placed.append(self.rect(layer, cut))
        return placed

    def insert(self, cell, extent, dx=0.0, dy=0.0):
        """Place a child cell whose drawn extent is known."""
        self.cell.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(to_dbu(dx), to_dbu(dy))))
        shifted = extent.moved(dx, dy)
        self.extent = shifted if self.extent is None else self.extent.union(shifted)

    def area_um2(self):
        # six places, because corners on the 5 nm grid give areas in steps of 25e-6 um2
        return round(self.extent.width * self.extent.height, 6)
