# Metal1 strap

import math

from .base import Drawn, Fragment, Pin, Primitive, fmt


class Strap(Primitive):
    """A bare Metal1 strap of one net across the whole width of its tile, with no device.

    The strap joins the Metal1 pins that it abuts at its two ends, such as a
    dummy tie at the edge of a pair and the inner edge of a guard ring. It
    runs from low to high in the tile and keeps half of M1.b from the tile's
    bottom and top edges. The tiler refuses metal that meets it across a tile
    edge unless that metal is a pin of the strap's net.
    """

    prefix = "strap"
    ports = ("a",)

    def __init__(self, w, low, high, tech=None):
        super().__init__(tech)
        self.params = {"w": w, "low": low, "high": high}
        for label, size in self.params.items():
            self.require(isinstance(size, (int, float)) and not isinstance(size, bool) and math.isfinite(size),
                         f"{label} = {size!r} is not a length in um")
        self.w, self.low, self.high = float(w), float(low), float(high)
        rule = self.tech.rule
        pitch = self.tech.pitch
        self.require(self.w >= pitch - 1e-9 and abs(self.w / pitch - round(self.w / pitch)) < 1e-6,
                     f"w = {self.w} um is not a whole number of {pitch} um pitches")
        self.margin = self.tech.snap(rule("M1.b") / 2)
        self.require(self.low >= self.margin - 1e-9,
                     f"low = {self.low} um leaves less than half of M1.b below the strap")
        self.require(self.high - self.low >= rule("M1.a") - 1e-9,
                     f"strap {round(self.high - self.low, 4)} um high is below M1.a = {rule('M1.a')} um")
        self.require(self.tech.on_grid(self.low) and self.tech.on_grid(self.high),
                     f"low = {self.low} um or high = {self.high} um is off the {self.tech.grid} um grid")

    @property
    def name(self):
        return f"strap_w{fmt(self.w)}_{fmt(self.low)}_{fmt(self.high)}"

    def fragment(self):
        return Fragment(self.ports, [])

    def _draw(self, canvas):
        height = self.pitch_up(self.high + self.margin)
        bar = (0.0, self.low, self.w, self.high)
        canvas.rect("Metal1", *bar)
        return Drawn(canvas.cell, self.w, height, [Pin("a", "Metal1", bar)])
