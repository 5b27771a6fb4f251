"""Small helpers shared by the primitives and the cell generators."""

from dataclasses import dataclass, field

import klayout.db as db

from hadal_tiles.technology import LABELS, LAYERS, PINS, snap

DBU = 0.001


class LayoutError(ValueError):
    """A size or placement that cannot be drawn legally."""


@dataclass(frozen=True)
class Port:
    layer: str
    box: db.DBox

    def moved(self, transform):
        return Port(self.layer, transform * self.box)

    @property
    def center(self):
        return self.box.center()


@dataclass
class Drawn:
    """A drawn cell with its named ports, in the cell's own coordinates."""

    cell: db.Cell
    ports: dict = field(default_factory=dict)

    def __getitem__(self, name):
        return self.ports[name]


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def layer(layout, name):
    if name not in LAYERS:
        raise LayoutError(f"unknown layer {name!r}")
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def box(cell, name, left, bottom, right, top):
    """Draw one rectangle given in um, snapped to the grid, and return it."""
    left, bottom, right, top = (snap(value) for value in (left, bottom, right, top))
    if right <= left or top <= bottom:
        raise LayoutError(f"empty {name} rectangle ({left}, {bottom}, {right}, {top})")
    shape = db.DBox(left, bottom, right, top)
    cell.shapes(layer(cell.layout(), name)).insert(shape)
    return shape


def label(cell, metal, text, point):
    """Label a port on a metal, with its pin shape under the text."""
    layout = cell.layout()
    x, y = point
    cell.shapes(layout.layer(*LABELS[metal])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    half = 0.07
    cell.shapes(layout.layer(*PINS[metal])).insert(db.DBox(x - half, y - half, x + half, y + half))


def place(parent, drawn, x=0.0, y=0.0, mirror_x=False, rotation=0):
    """Instance a drawn cell and return its ports moved into the parent.

    mirror_x flips the cell about the x axis (y becomes -y) before the move.
    """
    transform = db.DCplxTrans(1.0, rotation, mirror_x, db.DVector(snap(x), snap(y)))
    parent.insert(db.DCellInstArray(drawn.cell.cell_index(), transform))
    return {name: port.moved(transform) for name, port in drawn.ports.items()}
