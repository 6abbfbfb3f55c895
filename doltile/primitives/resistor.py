# Poly resistors

import math

from .base import Device, Drawn, Fragment, Pin, Primitive, fmt

KINDS = ("rppd", "rhigh")

# Rule names of each kind, by what they bound
RULES = {
    "rppd": {"width": "Rppd.a", "implant": "Rppd.b", "contact": "Rppd.c", "block": "Rppd.d", "length": "Rppd.e"},
    "rhigh": {"width": "Rhi.a", "implant": "Rhi.c", "contact": "Rhi.d", "block": "Rhi.e", "length": "Rhi.f"},
}

# Height of a head's Metal1 pad and of a join strap, in um: a Via1 with its
# end caps fits with 0.025 um to spare on each side
PAD = 0.34


class SegmentRow(Primitive):
    """Straight resistor segments side by side in one row, each its own kit device.

    Each segment is a PolyRes body of w by l under SalBlock, between two
    GatPoly heads. Each head carries one row of contacts exactly the kit's
    SalBlock-to-Cont distance from the body, and a Metal1 pad over them.
    SalBlock, the implant (pSD, and nSD as well for rhigh) and EXTBlock are
    one rectangle each over the whole row. Segments are joined in series by
    Metal1: neighbours through a strap at pad height, farther columns through
    a strap beyond the pads, one level out for each join nested inside.
    """

    prefix = "resistor"

    def __init__(self, kind, w, l, tech=None):
        super().__init__(tech)
        self.require(kind in KINDS, f"kind '{kind}' is not rppd or rhigh")
        self.kind, self.w, self.l = kind, float(w), float(l)
        names = RULES[kind]
        least_w, least_l = self.tech.rule(names["width"]), self.tech.rule(names["length"])
        self.require(self.w >= least_w - 1e-9, f"w = {self.w} um is below {names['width']} = {least_w} um")
        self.require(self.l >= least_l - 1e-9,
                     f"l = {self.l} um is below {names['length']} = {least_l} um, the least SalBlock length")
        self.require(self.tech.on_grid(self.l), f"l = {self.l} um is off the {self.tech.grid} um grid")

        # Heads are centred on routing tracks, which needs w / 2 on the grid
        self.require(self.tech.on_grid(self.w / 2),
                     f"w = {self.w} um is not a multiple of {2 * self.tech.grid:g} um, so its heads cannot be centred")

    @property
    def model(self):
        return self.kind

    def device_params(self):
        return {"w": self.w, "l": self.l}

    # Row plan

    def plan(self, columns, joins, ties=()):
        """Place `columns` segments and their joins, and size the tile.

        joins holds (side, first, last) with side "top" or "bottom"; ties
        lists the columns whose heads are tied out to the nearer tile edge.
        """
        rule = self.tech.rule
        names = RULES[self.kind]
        self.columns = columns
        self.head = round(rule(names["contact"]) + rule("Cnt.a") + rule("Cnt.d"), 4)
        self.pad_inner = round(rule(names["contact"]) - rule("M1.c1"), 4)
        self.strap_space = rule("M1.e")
        self.side = max(rule("Sal.c"), rule(names["implant"]), rule(names["block"]))
        self.end = max(rule(names["implant"]), rule(names["block"]))
        self.implant_margin = self.tech.snap(max(rule("Sal.b"), rule("EXTB.b"), rule("EXTB.c"), rule("pSD.b")) / 2)
        self.column_pitch = self.pitch_up(self.w + max(rule("M1.e"), rule("Gat.b")))
        self.joins = self.levels(joins)
        self.ties = tuple(ties)

        # Extents beyond the body on each side
        implant_out = self.head + self.end + self.implant_margin
        reach = {}
        for side in ("top", "bottom"):
            outermost = max([level for join, level in self.joins.items() if join[0] == side], default=0)
            metal_out = self.pad_inner + PAD + outermost * (PAD + self.strap_space) + rule("M1.e")
            reach[side] = max(implant_out, metal_out)

        # Column centres on routing tracks
        pitch = self.tech.pitch
        left = self.side + self.implant_margin
        self.x0 = round(math.ceil(round((left + self.w / 2) / pitch, 6)) * pitch - self.w / 2, 4)
        self.y0 = self.tech.snap(reach["bottom"])
        last = self.column(columns - 1)
        self.width = self.pitch_up(last + self.w + left)
        self.height = self.pitch_up(self.y0 + self.l + reach["top"])

    def levels(self, joins):
        """Strap level of each join: nested joins lie nearer the pads."""
        levels = {}
        for join in sorted(joins, key=lambda join: join[2] - join[1]):
            side, first, last = join
            self.require(first < last, f"join from column {first} to {last} runs backwards")
            inner, crossing = [], []
            for other, level in levels.items():
                if other[0] != side:
                    continue
                if first < other[1] and other[2] < last:
                    inner.append(level)
                elif not (other[2] < first or last < other[1]):
                    crossing.append(other)
            self.require(not crossing, f"{side} join {(first, last)} shares or crosses columns with {crossing[:1]}")

            # Neighbours join at pad height, a join over other columns passes beyond their pads
            if inner:
                levels[join] = 1 + max(inner)
            else:
                levels[join] = 0 if last == first + 1 else 1
        return levels

    def column(self, index):
        """Left edge of a column's body."""
        return round(self.x0 + index * self.column_pitch, 4)

    def pad(self, index, side):
        """A column's Metal1 pad at one end, in tile coordinates."""
        left = self.column(index)
        if side == "bottom":
            top = round(self.y0 - self.pad_inner, 4)
            return (left, round(top - PAD, 4), round(left + self.w, 4), top)
        bottom = round(self.y0 + self.l + self.pad_inner, 4)
        return (left, bottom, round(left + self.w, 4), round(bottom + PAD, 4))

    def strap(self, side, level):
        """Bottom and top of the strap row at a level beyond the pads."""
        offset = self.pad_inner + level * (PAD + self.strap_space)
        if side == "bottom":
            top = round(self.y0 - offset, 4)
            return round(top - PAD, 4), top
        bottom = round(self.y0 + self.l + offset, 4)
        return bottom, round(bottom + PAD, 4)

    # Drawing

    def draw_row(self, canvas):
        rule = self.tech.rule
        names = RULES[self.kind]
        w, l, y0 = self.w, self.l, self.y0
        first, last = self.column(0), round(self.column(self.columns - 1) + w, 4)

        # Shared layers over the whole row
        canvas.rect("SalBlock", first - rule("Sal.c"), y0, last + rule("Sal.c"), y0 + l)
        low, high = round(y0 - self.head - self.end, 4), round(y0 + l + self.head + self.end, 4)
        canvas.rect("pSD", first - self.side, low, last + self.side, high)
        if self.kind == "rhigh":
            canvas.rect("nSD", first - self.side, low, last + self.side, high)
        canvas.rect("EXTBlock", first - self.side, low, last + self.side, high)

        # Bodies, heads, contacts and pads
        cut, space, enclosure = rule("Cnt.a"), rule("Cnt.b"), rule("Cnt.d")
        gap = rule(names["contact"])
        for index in range(self.columns):
            left = self.column(index)
            right = round(left + w, 4)
            canvas.rect("PolyRes", left, y0, right, y0 + l)
            canvas.rect("GatPoly", left, y0 - self.head, right, y0)
            canvas.rect("GatPoly", left, y0 + l, right, y0 + l + self.head)
            canvas.contacts_along("Cont", left, y0 - gap - cut - enclosure, right, y0 - gap + enclosure,
                                  cut, space, enclosure)
            canvas.contacts_along("Cont", left, y0 + l + gap - enclosure, right, y0 + l + gap + cut + enclosure,
                                  cut, space, enclosure)
            for side in ("bottom", "top"):
                canvas.rect("Metal1", *self.pad(index, side))

        # Series joins
        for (side, first_column, last_column), level in self.joins.items():
            left = self.column(first_column)
            right = round(self.column(last_column) + w, 4)
            if level == 0:
                pad = self.pad(first_column, side)
                canvas.rect("Metal1", left, pad[1], right, pad[3])
                continue
            low, high = self.strap(side, level)
            canvas.rect("Metal1", left, low, right, high)
            for column in (first_column, last_column):
                pad = self.pad(column, side)
                x = self.column(column)
                if side == "bottom":
                    canvas.rect("Metal1", x, low, x + w, pad[3])
                else:
                    canvas.rect("Metal1", x, pad[1], x + w, high)

        # Ties out to the nearer tile edge, both heads joined along it so that
        # a route or rail to either head ties the dummy where no ring abuts
        tie_pins = []
        for column in self.ties:
            bottom, top = self.pad(column, "bottom"), self.pad(column, "top")
            if self.column(column) < self.width / 2:
                edge = (0.0, bottom[1], self.column(column), top[3])
                heads = [(0.0, pad[1], pad[2], pad[3]) for pad in (bottom, top)]
            else:
                edge = (round(self.column(column) + w, 4), bottom[1], self.width, top[3])
                heads = [(pad[0], pad[1], self.width, pad[3]) for pad in (bottom, top)]
            for box in heads + [edge]:
                canvas.rect("Metal1", *box)
            tie_pins += heads
        return tie_pins

    def centre(self, index):
        return round(self.column(index) + self.w / 2, 4), round(self.y0 + self.l / 2, 4)


def chain(columns):
    """Joins of a series chain through columns, starting at the bottom of the first.

    Returns the joins and the side at which the chain ends.
    """
    joins = []
    for step, (first, second) in enumerate(zip(columns, columns[1:])):
        side = "top" if step % 2 == 0 else "bottom"
        joins.append((side, min(first, second), max(first, second)))
    end = "bottom" if len(columns) % 2 == 0 else "top"
    return joins, end


class Resistor(SegmentRow):
    """One resistor of `segments` equal segments in series, folded into a row.

    The ends are plus (bottom of the first column) and minus (bottom of the
    last column for an even count, top for an odd one), and sub is the
    substrate under the body, which has no pin of its own.
    """

    ports = ("plus", "minus", "sub")

    def __init__(self, kind, w, l, segments=1, tech=None):
        self.params = {key: value for key, value in locals().items() if key not in ("self", "tech", "__class__")}
        super().__init__(kind, w, l, tech)
        self.require(isinstance(segments, int) and segments >= 1, f"segment count {segments} is below 1")
        self.segments = segments
        joins, self.end_side = chain(list(range(segments)))
        self.plan(segments, joins)

    @property
    def name(self):
        return f"{self.kind}_w{fmt(self.w)}_l{fmt(self.l)}_s{self.segments}"

    def fragment(self):
        nets = ["plus"] + [f"j{i}" for i in range(1, self.segments)] + ["minus"]
        devices = [Device(f"R{i + 1}", self.model, (nets[i], nets[i + 1], "sub"), self.device_params())
                   for i in range(self.segments)]
        return Fragment(self.ports, devices)

    def _draw(self, canvas):
        self.draw_row(canvas)
        pins = [Pin("plus", "Metal1", self.pad(0, "bottom")),
                Pin("minus", "Metal1", self.pad(self.segments - 1, self.end_side))]
        units = [("segment", *self.centre(i)) for i in range(self.segments)]
        return Drawn(canvas.cell, self.width, self.height, pins, units)


class ResistorArray(SegmentRow):
    """Two matched resistors a and b interleaved in one row, a dummy at each end.

    Each resistor is `segments` equal segments in series, in the order
    ABBA repeated, so both share one centroid. Both chains start and end at
    the bottom pads (a1, a2, b1, b2). The dummies' heads are tied to sub with
    Metal1 brought out to a strip along the left and right tile edges.
    """

    prefix = "resistor array"
    common_centroid = True
    ports = ("a1", "a2", "b1", "b2", "sub")

    def __init__(self, kind, w, l, segments=2, tech=None):
        self.params = {key: value for key, value in locals().items() if key not in ("self", "tech", "__class__")}
        super().__init__(kind, w, l, tech)
        self.require(isinstance(segments, int) and segments >= 2 and segments % 2 == 0,
                     f"segments per resistor {segments} must be an even count of at least 2")
        self.segments = segments
        order = self.pattern()
        self.members = {role: [i for i, r in enumerate(order) if r == role] for role in ("a", "b")}
        joins = []
        for role in ("a", "b"):
            joins += chain(self.members[role])[0]
        self.plan(len(order), joins, ties=(0, len(order) - 1))

    @property
    def name(self):
        return f"{self.kind}_array_w{fmt(self.w)}_l{fmt(self.l)}_s{self.segments}"

    def pattern(self):
        """Segment order along the row, dummies included."""
        return ["dummy"] + ["a", "b", "b", "a"] * (self.segments // 2) + ["dummy"]

    def fragment(self):
        devices = []
        for role in ("a", "b"):
            nets = [f"{role}1"] + [f"{role}j{i}" for i in range(1, self.segments)] + [f"{role}2"]
            devices += [Device(f"R{role.upper()}{i + 1}", self.model, (nets[i], nets[i + 1], "sub"), self.device_params())
                        for i in range(self.segments)]
        devices += [Device(f"RD{i + 1}", self.model, ("sub", "sub", "sub"), self.device_params()) for i in range(2)]
        return Fragment(self.ports, devices)

    def _draw(self, canvas):
        ties = self.draw_row(canvas)
        pins = []
        for role in ("a", "b"):
            first, last = self.members[role][0], self.members[role][-1]
            pins.append(Pin(f"{role}1", "Metal1", self.pad(first, "bottom")))
            pins.append(Pin(f"{role}2", "Metal1", self.pad(last, "bottom")))
        pins += [Pin("sub", "Metal1", box) for box in ties]
        units = [(role, *self.centre(i)) for i, role in enumerate(self.pattern())]
        return Drawn(canvas.cell, self.width, self.height, pins, units)
