# Metal2 link

import math

from .base import Drawn, Fragment, Pin, Primitive, fmt


class Link(Primitive):
    """A bare Metal2 bar of one net, with no device.

    A route reaches only the pins that its Metal2 stubs can land on, so a net
    that has to pass from one Metal3 track to another away from any tile takes
    a link: each route drops a Via2 array onto the bar. The bar is centred on a
    grid line of the tile and keeps half of Mn.e from every tile edge.
    """

    prefix = "link"
    ports = ("a",)

    def __init__(self, w, h, tech=None):
        super().__init__(tech)
        self.params = {"w": w, "h": h}
        for label, size in (("w", w), ("h", h)):
            self.require(isinstance(size, (int, float)) and not isinstance(size, bool) and math.isfinite(size),
                         f"{label} = {size!r} is not a length in um")
        self.w, self.h = float(w), float(h)
        rule = self.tech.rule
        for label, size in (("w", self.w), ("h", self.h)):
            self.require(size >= rule("Mn.a") - 1e-9, f"{label} = {size} um is below Mn.a = {rule('Mn.a')} um")
        area = round(self.w * self.h, 6)
        self.require(area >= rule("Mn.d") - 1e-9, f"area {area} um2 is below Mn.d = {rule('Mn.d')} um2")
        self.require(self.tech.on_grid(self.w / 2) and self.tech.on_grid(self.h),
                     f"w / 2 = {self.w / 2} um or h = {self.h} um is off the {self.tech.grid} um grid")

    @property
    def name(self):
        return f"link_w{fmt(self.w)}_h{fmt(self.h)}"

    def fragment(self):
        return Fragment(self.ports, [])

    def _draw(self, canvas):
        margin = self.tech.snap(self.tech.rule("Mn.e") / 2)

        # Take an even count of pitches across, so that the bar's centre lies on a grid line
        width = round(2 * self.pitch_up(self.w / 2 + margin), 4)
        height = self.pitch_up(self.h + 2 * margin)
        bar = (round(width / 2 - self.w / 2, 4), margin, round(width / 2 + self.w / 2, 4), round(margin + self.h, 4))
        canvas.rect("Metal2", *bar)
        return Drawn(canvas.cell, width, height, [Pin("a", "Metal2", bar)])
