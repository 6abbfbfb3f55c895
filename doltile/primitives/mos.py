# MOS finger unit

import math

from .base import Device, Drawn, Fragment, Pin, Primitive, fmt

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


class MosUnit(Primitive):
    """Fingers of one device on one Activ strip, sources and drains alternating.

    Sources join a Metal1 strap below the strip and drains a strap above it.
    The gates meet in a poly strap above the strip, which is contacted by a
    vertical Metal1 gate strip on the left side of the unit. A tied unit
    (a dummy) has all three joined.

    Two options keep the gate's Metal1 away from the drain's. With short_gate
    the gate strip stops at the poly contact (plus gate_extend) instead of
    running up beside the drain strap, and with narrow_drain the drain strap
    spans only the drain columns, not the outer source columns.
    """

    prefix = "mos unit"
    ports = ("d", "g", "s", "b")

    def __init__(self, kind, w, l, nf=1, source_strap=0.34, drain_strap=0.34,
                 gate_extend=0.0, tied=False, lift=0.0, drain_lift=0.0, short_gate=False,
                 narrow_drain=False, tech=None):
        super().__init__(tech)
        self.params = {key: value for key, value in locals().items() if key not in ("self", "tech", "__class__")}
        for option in ("short_gate", "narrow_drain"):
            if not self.params[option]:
                del self.params[option]
        self.require(kind in MODELS, f"kind '{kind}' is not nmos or pmos")
        self.require(isinstance(nf, int) and nf >= 1, f"finger count {nf} is below 1")
        self.kind, self.w, self.l, self.nf = kind, float(w), float(l), nf
        self.source_strap, self.drain_strap = float(source_strap), float(drain_strap)
        self.gate_extend = float(gate_extend)
        self.tied = tied
        self.short_gate = bool(short_gate)
        self.narrow_drain = bool(narrow_drain)
        self.require(not (tied and short_gate), "a tied unit joins its drain strap through the gate strip, "
                     "so it cannot take a short gate strip")
        self.lift, self.drain_lift = float(lift), float(drain_lift)
        self.require(min(self.lift, self.drain_lift) >= 0 and self.tech.on_grid(self.lift)
                     and self.tech.on_grid(self.drain_lift), "lifts must be positive and on the grid")

        rule = self.tech.rule
        self.finger = round(self.w / nf, 6)
        least_finger = rule("Cnt.a") + 2 * rule("Cnt.c")
        self.require(self.l >= rule("Gat.a") - 1e-9,
                     f"l = {self.l} um is below Gat.a = {rule('Gat.a')} um")
        self.require(self.finger >= least_finger - 1e-9,
                     f"finger width {self.finger} um is below {least_finger} um, "
                     "the contacted finger of Cnt.a and Cnt.c")
        self.require(self.tech.on_grid(self.finger) and self.tech.on_grid(self.l),
                     f"w / nf = {self.finger} um or l = {self.l} um is off the {self.tech.grid} um grid")
        least_strap = rule("V1.a") + 2 * rule("V1.c1")
        self.require(min(self.source_strap, self.drain_strap) >= least_strap - 1e-9,
                     f"strap height below {least_strap} um, which a Via1 needs")

    @property
    def model(self):
        return MODELS[self.kind]

    @property
    def name(self):
        tail = "_tied" if self.tied else ""
        straps = ""
        if (self.source_strap, self.drain_strap, self.gate_extend) != (0.34, 0.34, 0.0):
            straps = f"_s{fmt(self.source_strap)}_d{fmt(self.drain_strap)}_g{fmt(self.gate_extend)}"
        if self.lift or self.drain_lift:
            straps += f"_y{fmt(self.lift)}_{fmt(self.drain_lift)}"
        if self.short_gate:
            straps += "_sg"
        if self.narrow_drain:
            straps += "_nd"
        return f"{self.kind}_w{fmt(self.w)}_l{fmt(self.l)}_nf{self.nf}{straps}{tail}"

    def fragment(self):
        params = {"w": self.w, "l": self.l, "ng": self.nf}
        if self.tied:
            return Fragment(("t", "b"), [Device("M0", self.model, ("t", "t", "t", "b"), params)])
        return Fragment(self.ports, [Device("M0", self.model, ("d", "g", "s", "b"), params)])

    def columns(self):
        """Centre x of each source or drain column, from the Activ's left edge."""
        rule = self.tech.rule
        edge = rule("Cnt.c") + rule("Cnt.a") / 2
        pitch = self.l + rule("Cnt.a") + 2 * rule("Cnt.f")
        return [round(edge + i * pitch, 4) for i in range(self.nf + 1)], pitch

    def stack(self):
        """Heights of the contacts, straps, poly and gate strip, and the shift that places them in the cell."""
        rule = self.tech.rule
        cut, cut_space = rule("Cnt.a"), rule("Cnt.b")
        metal_space = rule("M1.e")
        endcap = rule("M1.c1")
        finger = self.finger

        # Contact column span, centred on the finger
        count = max(1, int(math.floor((finger - 2 * rule("Cnt.c") + cut_space) / (cut + cut_space) + 1e-9)))
        span = count * cut + (count - 1) * cut_space
        cut_low = self.tech.snap((finger - span) / 2 - self.tech.grid / 2)
        cut_high = round(cut_low + span, 4)

        # Vertical stack
        source_top = round(cut_low - endcap - metal_space, 4)
        source_bottom = round(source_top - self.source_strap, 4)
        drain_bottom = round(cut_high + endcap + metal_space + self.drain_lift, 4)
        drain_top = round(drain_bottom + self.drain_strap, 4)
        poly_low = round(finger + rule("Gat.c"), 4)
        poly_high = round(poly_low + cut + 2 * rule("Cnt.d"), 4)
        strip_top = poly_high + endcap if self.short_gate else max(drain_top, poly_high + endcap)
        gate_top = round(strip_top + self.gate_extend, 4)

        bottom_edge = min(source_bottom, -rule("Gat.c"))
        shift_y = round(self.tech.snap(rule("M1.e") - bottom_edge) + self.lift, 4)
        return {"count": count, "cut_low": cut_low, "cut_high": cut_high,
                "source_bottom": source_bottom, "source_top": source_top,
                "drain_bottom": drain_bottom, "drain_top": drain_top,
                "poly_low": poly_low, "poly_high": poly_high, "gate_top": gate_top, "shift_y": shift_y}

    def _draw(self, canvas):
        rule = self.tech.rule
        cut, cut_space = rule("Cnt.a"), rule("Cnt.b")
        metal_space = rule("M1.e")
        endcap = rule("M1.c1")
        half = cut / 2
        finger = self.finger
        columns, pitch = self.columns()
        active_right = columns[-1] + half + rule("Cnt.c")

        stack = self.stack()
        count, cut_low, cut_high = stack["count"], stack["cut_low"], stack["cut_high"]
        source_top, source_bottom = stack["source_top"], stack["source_bottom"]
        drain_bottom, drain_top = stack["drain_bottom"], stack["drain_top"]
        poly_low, poly_high, gate_top = stack["poly_low"], stack["poly_high"], stack["gate_top"]

        # Gate strip left of the Activ, clear of the first column and of the Activ
        gate_right = round(min(columns[0] - half - metal_space, -rule("Cnt.e")), 4)
        gate_width = rule("V1.a") + 2 * rule("V1.c") + 0.01
        gate_left = round(gate_right - gate_width, 4)
        gate_centre = round((gate_left + gate_right) / 2, 4)

        # Place the gate strip centre on a grid line and the stack above a margin
        margin = rule("M1.e")
        left_edge = gate_centre - half - rule("Cnt.d")
        lines = max(1, math.ceil(round((margin - left_edge + gate_centre) / self.tech.pitch, 6)))
        shift_x = lines * self.tech.pitch - gate_centre
        shift_y = stack["shift_y"]

        def x(value):
            return round(value + shift_x, 4)

        def y(value):
            return round(value + shift_y, 4)

        # Activ and implants
        canvas.rect("Activ", x(0), y(0), x(active_right), y(finger))
        if self.kind == "pmos":
            grow = rule("pSD.i")
            canvas.rect("pSD", x(-grow), y(-grow), x(active_right + grow), y(finger + grow))
            canvas.rect("NWell", x(-rule("NW.c")), y(-rule("NW.c")),
                        x(active_right + rule("NW.c")), y(finger + rule("NW.c")))

        # Gates and their strap
        for i in range(self.nf):
            gate_left_edge = columns[i] + half + rule("Cnt.f")
            canvas.rect("GatPoly", x(gate_left_edge), y(-rule("Gat.c")),
                        x(gate_left_edge + self.l), y(poly_high))
        poly_left = gate_centre - half - rule("Cnt.d")
        last_gate_right = columns[-1] - half - rule("Cnt.f")
        canvas.rect("GatPoly", x(poly_left), y(poly_low), x(last_gate_right), y(poly_high))
        canvas.rect("Cont", x(gate_centre - half), y(poly_low + rule("Cnt.d")),
                    x(gate_centre + half), y(poly_low + rule("Cnt.d") + cut))
        canvas.rect("Metal1", x(gate_left), y(source_bottom), x(gate_right), y(gate_top))

        # Source and drain columns
        for i, centre in enumerate(columns):
            for row in range(count):
                low = cut_low + row * (cut + cut_space)
                canvas.rect("Cont", x(centre - half), y(low), x(centre + half), y(low + cut))
            if i % 2 == 0:
                canvas.rect("Metal1", x(centre - half), y(source_top), x(centre + half), y(cut_high + endcap))
            else:
                canvas.rect("Metal1", x(centre - half), y(cut_low - endcap), x(centre + half), y(drain_bottom))

        # Straps across the columns
        strap_left, strap_right = columns[0] - half, columns[-1] + half
        drain_left, drain_right = strap_left, strap_right
        if self.narrow_drain:
            reach = rule("V1.a") / 2 + rule("V1.c1")
            drain_left, drain_right = columns[1] - reach, min(columns[1::2][-1] + reach, strap_right)
        canvas.rect("Metal1", x(strap_left), y(source_bottom), x(strap_right), y(source_top))
        canvas.rect("Metal1", x(drain_left), y(drain_bottom), x(drain_right), y(drain_top))

        # Dummy ties
        if self.tied:
            canvas.rect("Metal1", x(gate_right), y(source_bottom), x(strap_left), y(source_top))
            canvas.rect("Metal1", x(gate_right), y(drain_bottom), x(drain_left), y(drain_top))

        well = rule("NW.c") if self.kind == "pmos" else 0.0
        width = self.pitch_up(x(active_right + well + margin))
        height = self.pitch_up(y(max(gate_top, drain_top, finger + well) + margin))
        source = (x(strap_left), y(source_bottom), x(strap_right), y(source_top))
        drain = (x(drain_left), y(drain_bottom), x(drain_right), y(drain_top))
        gate = (x(gate_left), y(source_bottom), x(gate_right), y(gate_top))
        if self.tied:
            pins = [Pin("t", "Metal1", gate)]
        else:
            pins = [Pin("s", "Metal1", source), Pin("d", "Metal1", drain), Pin("g", "Metal1", gate)]
        geometry = {"source": source, "drain": drain, "gate": gate,
                    "active": (x(0), y(0), x(active_right), y(finger)),
                    "drain_columns": [x(c) for c in columns[1::2]],
                    "source_columns": [x(c) for c in columns[0::2]]}
        return Drawn(canvas.cell, width, height, pins, [("unit", x(active_right / 2), y(finger / 2))], geometry)
