# Primitive base

import math
from dataclasses import dataclass, field

import klayout.db as db

from .. import tech as techmod


class PrimitiveError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    """One kit device of a netlist fragment, nets in the model's terminal order."""
    name: str
    model: str
    nets: tuple
    params: dict = field(default_factory=dict, compare=False, hash=False)


@dataclass
class Fragment:
    ports: tuple
    devices: list


@dataclass(frozen=True)
class Pin:
    port: str
    layer: str
    box: tuple   # (left, bottom, right, top) in um, cell coordinates


@dataclass
class Drawn:
    cell: db.Cell
    width: float
    height: float
    pins: list
    # Device units by group, as (device, x, y) centres in um, for the symmetry check
    units: list = field(default_factory=list)
    # Named boxes and positions that cells built on this one need
    geometry: dict = field(default_factory=dict)

    def pins_of(self, port):
        return [pin for pin in self.pins if pin.port == port]


def fmt(value):
    """Compact decimal text of a length in um."""
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text.replace("-", "m").replace(".", "p")


class Canvas:
    """Draws rectangles in um onto a cell, by kit layer name."""

    def __init__(self, layout, cell, tech):
        self.layout = layout
        self.cell = cell
        self.tech = tech

    def index(self, name, purpose="drawing"):
        layer = self.tech.layer(name, purpose)
        return self.layout.layer(layer.number, layer.datatype)

    def box(self, left, bottom, right, top):
        to = self.tech.to_dbu
        return db.Box(to(left), to(bottom), to(right), to(top))

    def rect(self, name, left, bottom, right, top, purpose="drawing"):
        if right <= left or top <= bottom:
            raise PrimitiveError(f"empty {name} rectangle ({left}, {bottom}, {right}, {top})")
        self.cell.shapes(self.index(name, purpose)).insert(self.box(left, bottom, right, top))

    def label(self, name, text, x, y, purpose="pin"):
        to = self.tech.to_dbu
        self.cell.shapes(self.index(name, purpose)).insert(db.Text(text, db.Trans(to(x), to(y))))

    def place(self, child, x, y, mirror=False):
        to = self.tech.to_dbu
        trans = db.Trans(db.Trans.M90 if mirror else db.Trans.R0, to(x), to(y))
        self.cell.insert(db.CellInstArray(child.cell_index(), trans))

    def contacts_along(self, name, left, bottom, right, top, size, space, enclosure):
        """A row or column of square cuts centred in a rectangle, at least one."""
        cuts = []
        for low, high in ((left, right), (bottom, top)):
            room = high - low - 2 * enclosure
            count = max(1, int(math.floor((room + space) / (size + space) + 1e-9)))
            span = count * size + (count - 1) * space
            start = low + self.tech.snap((high - low - span) / 2 - self.tech.grid / 2)
            cuts.append([round(start + i * (size + space), 4) for i in range(count)])
        for x in cuts[0]:
            for y in cuts[1]:
                self.rect(name, x, y, x + size, y + size)
        return cuts


class Primitive:
    """A parametrised cell: its drawing and, apart from it, its netlist fragment."""

    prefix = "cell"

    def __init__(self, tech=None):
        self.tech = tech or techmod.default()

    @property
    def name(self):
        raise NotImplementedError

    def fragment(self):
        raise NotImplementedError

    def _draw(self, canvas):
        raise NotImplementedError

    def draw(self, layout):
        """The cell in a layout, drawn once per layout."""
        cache = layout.__dict__.setdefault("_doltile_drawn", {})
        if self.name in cache:
            return cache[self.name]
        cell = layout.create_cell(self.name)
        drawn = self._draw(Canvas(layout, cell, self.tech))
        cache[self.name] = drawn
        return drawn

    def require(self, condition, message):
        if not condition:
            raise PrimitiveError(f"{self.prefix}: {message}")

    def pitch_up(self, value):
        """Round a size up to a whole number of grid pitches."""
        pitch = self.tech.pitch
        return round(math.ceil(round(value / pitch, 6)) * pitch, 4)

