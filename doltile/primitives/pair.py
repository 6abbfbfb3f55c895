# Common-centroid differential pair

import math

from .base import Device, Drawn, Fragment, Pin, Primitive, fmt
from .mos import MODELS, MosUnit

BUS_WIDTH = 0.2

# Grid pitches between neighbouring gate and drain buses
BUS_SPACING = 2


class Pair(Primitive):
    """Two matched devices a and b in one row, ABBA order, a dummy at each end.

    Every device is split into `units` units of nf fingers each. Sources and
    drains of each device are kept apart, so the pair serves split tails.
    The six nets run on horizontal Metal2 buses across the row. From the
    bottom these are sa and sb over the source straps, ga and gb over the gate
    strips, and da and db over the drain straps. The gate and drain buses lie
    BUS_SPACING pitches apart, so no signal bus has a neighbour on the next
    track. Each unit has the same vias to its buses, so both devices see the
    same wiring. The dummies tie gate, source and drain to the bulk net with
    Metal1 brought out to the left and right edges of the tile.
    """

    prefix = "pair"
    common_centroid = True
    ports = ("da", "db", "ga", "gb", "sa", "sb", "b")

    def __init__(self, kind, w, l, nf, units=2, tech=None):
        super().__init__(tech)
        self.params = {key: value for key, value in locals().items() if key not in ("self", "tech", "__class__")}
        self.require(kind in MODELS, f"kind '{kind}' is not nmos or pmos")
        self.require(isinstance(units, int) and units >= 2 and units % 2 == 0,
                     f"units per device {units} must be an even count of at least 2")
        self.require(isinstance(nf, int) and nf >= 1, f"finger count {nf} is below 1")
        self.kind, self.w, self.l, self.nf, self.units = kind, float(w), float(l), nf, units
        self.unit_w = round(self.w / units, 6)
        self.require(self.tech.on_grid(self.unit_w), f"w / units = {self.unit_w} um is off the grid")
        pitch = self.tech.pitch
        least = round(self.tech.rule("V1.a") + 2 * self.tech.rule("V1.c1"), 4)
        shape = dict(source_strap=round(pitch + least, 4), drain_strap=round(BUS_SPACING * pitch + least, 4),
                     narrow_drain=True, tech=self.tech)

        # Lift the unit so that the two source buses lie on the tracks over its source strap
        stack = MosUnit(kind, self.unit_w, self.l, nf, **shape).stack()
        source_mid = stack["shift_y"] + (stack["source_bottom"] + stack["source_top"]) / 2
        lift = round((pitch / 2 - source_mid) % pitch, 4)
        first = round((source_mid + lift) / pitch - 0.5)

        # Stack the gate buses over the sources, and reach the upper one with each active unit's short gate strip
        self.tracks = {"sa": first, "sb": first + 1, "ga": first + 1 + BUS_SPACING, "gb": first + 1 + 2 * BUS_SPACING}
        probe = MosUnit(kind, self.unit_w, self.l, nf, lift=lift, short_gate=True, **shape).stack()
        needed = self.tracks["gb"] * pitch + least / 2 - probe["shift_y"] - probe["gate_top"]
        extend = self.tech.snap(needed) if needed > 0 else 0.0
        strip_top = probe["shift_y"] + probe["gate_top"] + extend

        # Lift the drain strap under the drain buses, above the gate buses and clear of the gate strips
        drain_mid = lift + stack["shift_y"] + (stack["drain_bottom"] + stack["drain_top"]) / 2
        lowest = max(drain_mid / pitch - BUS_SPACING / 2, (strip_top + least / 2) / pitch)
        self.tracks["da"] = max(self.tracks["gb"] + BUS_SPACING, math.ceil(round(lowest, 6)))
        self.tracks["db"] = self.tracks["da"] + BUS_SPACING
        drain_lift = round((self.tracks["da"] + BUS_SPACING / 2) * pitch - drain_mid, 4)

        self.unit = MosUnit(kind, self.unit_w, self.l, nf, lift=lift, drain_lift=drain_lift, gate_extend=extend,
                            short_gate=True, **shape)
        self.dummy = MosUnit(kind, self.unit_w, self.l, nf, tied=True, lift=lift, drain_lift=drain_lift, **shape)

    @property
    def name(self):
        return f"pair_{self.kind}_w{fmt(self.w)}_l{fmt(self.l)}_nf{self.nf}_u{self.units}"

    def pattern(self):
        """Unit order along the row, dummies included."""
        return ["dummy"] + ["a", "b", "b", "a"] * (self.units // 2) + ["dummy"]

    def fragment(self):
        params = {"w": self.unit_w, "l": self.l, "ng": self.nf}
        model = MODELS[self.kind]
        devices = []
        count = {"a": 0, "b": 0, "dummy": 0}
        for role in self.pattern():
            count[role] += 1
            if role == "dummy":
                devices.append(Device(f"MD{count[role]}", model, ("b", "b", "b", "b"), params))
            else:
                nets = (f"d{role}", f"g{role}", f"s{role}", "b")
                devices.append(Device(f"M{role.upper()}{count[role]}", model, nets, params))
        return Fragment(self.ports, devices)

    def _draw(self, canvas):
        rule = self.tech.rule
        layout = canvas.layout
        unit = self.unit.draw(layout)
        geometry = unit.geometry
        dummy = self.dummy.draw(layout)
        pitch = self.tech.pitch
        via_half = rule("V1.a") / 2

        # Row of units, abutted
        offsets = []
        x = 0.0
        for role in self.pattern():
            offsets.append((role, x))
            canvas.place((dummy if role == "dummy" else unit).cell, x, 0)
            x = round(x + unit.width, 4)
        row_width = x

        # Bus heights, and the straps and strips that must hold their vias
        source, drain, gate = geometry["source"], geometry["drain"], geometry["gate"]
        buses = {net: round(track * pitch, 4) for net, track in self.tracks.items()}
        reach = via_half + rule("V1.c1")
        self.require(gate[3] >= buses["gb"] + reach - 1e-9, "gate strip too short for its buses")
        self.require(drain[1] <= buses["da"] - reach + 1e-9 and drain[3] >= buses["db"] + reach - 1e-9,
                     "drain strap does not hold both drain buses")
        self.require(dummy.height == unit.height, "dummy and unit differ in height")

        # Buses over the whole row
        bus_half = BUS_WIDTH / 2
        bus_left, bus_right = 0.0, row_width
        for net, height in buses.items():
            canvas.rect("Metal2", bus_left, height - bus_half, bus_right, height + bus_half)

        # Vias from each active unit to its own buses
        def cut(cx, cy):
            canvas.rect("Via1", cx - via_half, cy - via_half, cx + via_half, cy + via_half)

        # Keep the end vias inside the strap by the Via1 end cap
        def inside(column, strap):
            return min(max(column, strap[0] + reach), strap[2] - reach)

        for role, offset in offsets:
            if role == "dummy":
                continue
            for column in geometry["drain_columns"]:
                cut(round(offset + inside(column, drain), 4), buses["d" + role])
            for column in geometry["source_columns"]:
                cut(round(offset + inside(column, source), 4), buses["s" + role])
            gate_x = round(offset + (gate[0] + gate[2]) / 2, 4)
            cut(gate_x, buses["g" + role])

        # Dummy ties out to the tile edges
        first, last = offsets[0][1], offsets[-1][1]
        left_tie = (0.0, source[1], round(first + gate[0], 4), source[3])
        right_tie = (round(last + source[2], 4), source[1], row_width, source[3])
        canvas.rect("Metal1", *left_tie)
        canvas.rect("Metal1", *right_tie)

        # Pins on the whole of each bus and on the dummy ties
        pins = []
        for net, height in buses.items():
            pins.append(Pin(net, "Metal2", (bus_left, round(height - bus_half, 4), bus_right, round(height + bus_half, 4))))
        pins.append(Pin("b", "Metal1", left_tie))
        pins.append(Pin("b", "Metal1", right_tie))

        units = []
        for role, offset in offsets:
            active = geometry["active"]
            units.append((role, round(offset + (active[0] + active[2]) / 2, 4), round((active[1] + active[3]) / 2, 4)))
        return Drawn(canvas.cell, row_width, unit.height, pins, units)
