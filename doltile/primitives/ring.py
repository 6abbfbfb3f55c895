# Guard rings

import klayout.db as db

from ..placement import Tile
from .base import Drawn, Fragment, Pin, Primitive, PrimitiveError, fmt

# Band from the enclosed edge outward, in um: Metal1 from 0, Activ between these
ACTIVE_INNER = 0.24
ACTIVE_OUTER = 0.54


class GuardRing(Primitive):
    """A closed tie ring around a width by height region.

    A ptap ring (substrate tie on vss) has pSD over its Activ. An ntap ring
    (n-well tie on vdd) has NWell under the whole region and the ring. The
    ring's Metal1 starts at the enclosed edge, so that Metal1 brought to the
    edge of the enclosed tiles joins the ring. Each side is a pin of port
    tie, the bottom side first.
    """

    prefix = "guard ring"
    ports = ("tie",)

    def __init__(self, kind, width, height, tech=None):
        super().__init__(tech)
        self.params = {key: value for key, value in locals().items() if key not in ("self", "tech", "__class__")}
        self.require(kind in ("ptap", "ntap"), f"kind '{kind}' is not ptap or ntap")
        self.kind = kind
        self.width, self.height = float(width), float(height)
        least = self.tech.rule("Act.a")
        self.require(min(self.width, self.height) >= least - 1e-9,
                     f"enclosed region {self.width} x {self.height} um is below Act.a = {least} um")
        self.require(self.tech.on_grid(self.width) and self.tech.on_grid(self.height),
                     "enclosed region is off the manufacturing grid")
        rule = self.tech.rule
        if kind == "ptap":
            outer = ACTIVE_OUTER + rule("pSD.c1") + rule("M1.e")
        else:
            outer = ACTIVE_OUTER + rule("NW.e") + rule("NW.d")
        self.band = self.pitch_up(outer)

    @property
    def name(self):
        return f"{self.kind}_ring_{fmt(self.width)}x{fmt(self.height)}"

    def fragment(self):
        return Fragment(self.ports, [])

    def _draw(self, canvas):
        rule = self.tech.rule
        band, width, height = self.band, self.width, self.height
        inner = (band, band, band + width, band + height)

        def frame(layer, near, far):
            left, bottom, right, top = inner
            canvas.rect(layer, left - far, bottom - far, right + far, bottom - near)
            canvas.rect(layer, left - far, top + near, right + far, top + far)
            canvas.rect(layer, left - far, bottom - near, left - near, top + near)
            canvas.rect(layer, right + near, bottom - near, right + far, top + near)

        frame("Activ", ACTIVE_INNER, ACTIVE_OUTER)
        frame("Metal1", 0, ACTIVE_OUTER)
        if self.kind == "ptap":
            frame("pSD", ACTIVE_INNER - rule("pSD.c1"), ACTIVE_OUTER + rule("pSD.c1"))
        else:
            grow = ACTIVE_OUTER + rule("NW.e")
            canvas.rect("NWell", band - grow, band - grow, band + width + grow, band + height + grow)

        # Contacts: full rows along the bottom and top, the sides in between
        cut, space, enclosure = rule("Cnt.a"), rule("Cnt.b"), rule("Cnt.c")
        left, bottom, right, top = inner
        for low, high in ((bottom - ACTIVE_OUTER, bottom - ACTIVE_INNER), (top + ACTIVE_INNER, top + ACTIVE_OUTER)):
            canvas.contacts_along("Cont", left - ACTIVE_OUTER, low, right + ACTIVE_OUTER, high, cut, space, enclosure)
        inset = space - enclosure
        for low, high in ((left - ACTIVE_OUTER, left - ACTIVE_INNER), (right + ACTIVE_INNER, right + ACTIVE_OUTER)):
            canvas.contacts_along("Cont", low, bottom - ACTIVE_INNER + inset, high, top + ACTIVE_INNER - inset,
                                  cut, space, enclosure)

        # Pin every side, the bottom first
        size = 2 * band
        outer = ACTIVE_OUTER
        sides = [(left - outer, bottom - outer, right + outer, bottom), (left - outer, top, right + outer, top + outer),
                 (left - outer, bottom, left, top), (right, bottom, right + outer, top)]
        pins = [Pin("tie", "Metal1", tuple(round(value, 4) for value in side)) for side in sides]
        return Drawn(canvas.cell, round(width + size, 4), round(height + size, 4), pins)


def enclose(name, kind, net, tiles, tech=None):
    """A ring tile around the bounding box of some placed tiles, its tie on a net.

    The tiles must leave the ring's band free on every side; the tiler
    refuses a tile that reaches into the band.
    """
    if not tiles:
        raise PrimitiveError(f"guard ring: ring {name} encloses no tiles")
    scratch = db.Layout()
    boxes = []
    for tile in tiles:
        drawn = tile.primitive.draw(scratch)
        boxes.append((tile.x, tile.y, round(tile.x + drawn.width, 4), round(tile.y + drawn.height, 4)))
    left, bottom = min(box[0] for box in boxes), min(box[1] for box in boxes)
    right, top = max(box[2] for box in boxes), max(box[3] for box in boxes)
    ring = GuardRing(kind, round(right - left, 4), round(top - bottom, 4), tech=tech)
    return Tile(name, ring, round(left - ring.band, 4), round(bottom - ring.band, 4), {"tie": net})
