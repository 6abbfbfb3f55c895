# DAC unit and binary groups

import klayout.db as db

from ..placement import Group, Placement, Ring, Route, Tile
from .base import Device, Drawn, Fragment, Pin, Primitive, PrimitiveError, fmt
from .mirror import LATCHUP_RULE
from .mos import MODELS, MosUnit
from .ring import ACTIVE_INNER, GuardRing

SUPPLY = {"pmos": ("ntap", "vdd"), "nmos": ("ptap", "vss")}


class DacUnit(Primitive):
    """A mirror device with its switch in series, for tiling in a row.

    The mirror device sits at the bottom with its gate strip on the left, and
    the switch above it is flipped so that its gate strip is on the right. A
    Metal1 rail along the bottom edge carries the source and meets the rails
    of the neighbouring units and the ring below. Only the mirror device is
    reported for the centroid, because the switch sets no current.
    """

    prefix = "dac unit"

    def __init__(self, kind, w, l, switch_w, switch_l, nf=1, switch_nf=1, tied=False, tech=None):
        super().__init__(tech)
        self.params = {key: value for key, value in locals().items() if key not in ("self", "tech", "__class__")}
        self.require(kind in MODELS, f"kind '{kind}' is not nmos or pmos")
        self.kind, self.tied = kind, tied
        self.w, self.l, self.nf = float(w), float(l), nf
        self.switch_w, self.switch_l, self.switch_nf = float(switch_w), float(switch_l), switch_nf
        self.mirror = MosUnit(kind, self.w, self.l, nf, tied=tied, tech=self.tech)
        self.switch = MosUnit(kind, self.switch_w, self.switch_l, switch_nf, tied=tied, tech=self.tech)
        self.ports = ("b",) if tied else ("out", "gm", "sw", "s", "b")
        self._plan()

    @property
    def name(self):
        tail = "_tied" if self.tied else ""
        return (f"dac_{self.kind}_w{fmt(self.w)}_l{fmt(self.l)}_nf{self.nf}"
                f"_sw{fmt(self.switch_w)}_l{fmt(self.switch_l)}_nf{self.switch_nf}{tail}")

    def tied_copy(self):
        return DacUnit(self.kind, self.w, self.l, self.switch_w, self.switch_l, self.nf, self.switch_nf,
                       tied=True, tech=self.tech)

    def fragment(self):
        model = MODELS[self.kind]
        mirror = {"w": self.w, "l": self.l, "ng": self.nf}
        switch = {"w": self.switch_w, "l": self.switch_l, "ng": self.switch_nf}
        if self.tied:
            return Fragment(self.ports, [Device("M0", model, ("b", "b", "b", "b"), mirror),
                                         Device("M1", model, ("b", "b", "b", "b"), switch)])
        return Fragment(self.ports, [Device("M0", model, ("x", "gm", "s", "b"), mirror),
                                     Device("M1", model, ("out", "sw", "x", "b"), switch)])

    def _plan(self):
        """Heights of the rail, the mirror device and the switch, in unit um."""
        rule = self.tech.rule
        scratch = db.Layout()
        scratch.dbu = self.tech.dbu
        mirror = self.mirror.draw(scratch)
        switch = self.switch.draw(scratch)
        self.rail = self.tech.snap(rule("V1.a") + 2 * rule("V1.c1"))
        self.switch_y = round(self.rail + mirror.height, 4)
        self.width = max(mirror.width, switch.width)
        self.height = self.pitch_up(self.switch_y + switch.height)

        # Latch-up reach of each active to the ring below or above
        limit = rule(LATCHUP_RULE[self.kind])
        actives = [(self.rail, mirror.geometry["active"]), (self.switch_y, switch.geometry["active"])]
        for (base, active), device in zip(actives, ("mirror device", "switch")):
            reach = round(min(base + active[3], self.height - base - active[1]) + ACTIVE_INNER, 4)
            self.require(reach <= limit + 1e-9,
                         f"{device} active lies {reach} um from the ring's tie, past "
                         f"{LATCHUP_RULE[self.kind]} = {limit} um")

    def _draw(self, canvas):
        width, rail = self.width, self.rail
        mirror = self.mirror.draw(canvas.layout)
        switch = self.switch.draw(canvas.layout)
        top = self.switch_y
        canvas.place(mirror.cell, 0, rail)
        canvas.place(switch.cell, width, top, mirror=True)

        def flipped(box, y):
            return (round(width - box[2], 4), round(box[1] + y, 4), round(width - box[0], 4), round(box[3] + y, 4))

        def raised(box, y):
            return (box[0], round(box[1] + y, 4), box[2], round(box[3] + y, 4))

        # Source rail and its drop to the mirror's source strap
        canvas.rect("Metal1", 0, 0, width, rail)
        source = raised(mirror.geometry["source"], rail)
        canvas.rect("Metal1", source[0], 0, source[2], source[3])

        # Bridge from the mirror's drain strap to the switch's source strap
        drain = raised(mirror.geometry["drain"], rail)
        switch_source = flipped(switch.geometry["source"], top)
        canvas.rect("Metal1", drain[0], drain[1], switch_source[2], switch_source[3])

        rail_box = (0.0, 0.0, width, rail)
        active = raised(mirror.geometry["active"], rail)
        units = [("mirror", round((active[0] + active[2]) / 2, 4), round((active[1] + active[3]) / 2, 4))]
        if self.tied:
            return Drawn(canvas.cell, width, self.height, [Pin("b", "Metal1", rail_box)], units)
        pins = [Pin("s", "Metal1", rail_box),
                Pin("gm", "Metal1", raised(mirror.geometry["gate"], rail)),
                Pin("sw", "Metal1", flipped(switch.geometry["gate"], top)),
                Pin("out", "Metal1", flipped(switch.geometry["drain"], top))]
        return Drawn(canvas.cell, width, self.height, pins, units)


def bit_of(position, bits):
    """Bit whose unit sits at a row position, the LSB at the centre."""
    number = position + 1
    zeros = (number & -number).bit_length() - 1
    return bits - 1 - zeros


def binary_groups(name, unit, bits=4):
    """Binary-weighted groups of DAC units in one row with a tied dummy at each end.

    Position p of the 2**bits - 1 units belongs to the bit set by the trailing
    zeros of p + 1, so that every group is symmetric about the row centre.
    """
    if not isinstance(unit, DacUnit) or unit.tied:
        raise PrimitiveError("dac groups: the unit must be an active DacUnit")
    if type(bits) is not int or bits < 1:
        raise PrimitiveError(f"dac groups: bit count {bits} is below 1")
    ring_kind, supply = SUPPLY[unit.kind]
    pitch = unit.tech.pitch
    scratch = db.Layout()
    scratch.dbu = unit.tech.dbu
    drawn = unit.draw(scratch)

    # Tracks next to each pin row, in the top cell's pitches
    band = GuardRing(ring_kind, pitch, pitch, tech=unit.tech).band
    lines = int(round((drawn.height + 2 * band) / pitch))
    routed = ["gm"] + [f"sw{bit}" for bit in reversed(range(1, bits))] + ["out"] if bits > 1 else []
    if len(routed) > lines - 1:
        raise PrimitiveError(f"dac groups: {bits} bits need {len(routed)} Metal3 tracks, "
                             f"and the unit's row holds {lines - 1}")
    tracks = {}
    for net in routed:
        box = drawn.pins_of("sw" if net.startswith("sw") else net)[0].box
        wanted = int(round(((box[1] + box[3]) / 2 + band) / pitch))
        free = [track for track in range(1, lines) if track not in tracks.values()]
        tracks[net] = min(free, key=lambda track: (abs(track - wanted), track))

    # Units in a row, a tied dummy at each end
    dummy = unit.tied_copy()
    width = drawn.width
    count = 2 ** bits - 1
    tiles = [Tile("DL", dummy, 0.0, 0.0, {"b": supply})]
    members = {"DL": "dummy"}
    pins = {net: [] for net in routed}
    for position in range(count):
        bit = bit_of(position, bits)
        tile = f"U{position}"
        tiles.append(Tile(tile, unit, round((position + 1) * width, 4), 0.0,
                          {"out": "out", "gm": "gm", "sw": f"sw{bit}", "s": supply, "b": supply}))
        members[tile] = f"bit{bit}"
        for net in ("gm", f"sw{bit}", "out"):
            if net in pins:
                pins[net].append((tile, "sw" if net.startswith("sw") else net))
    tiles.append(Tile("DR", dummy, round((count + 1) * width, 4), 0.0, {"b": supply}))
    members["DR"] = "dummy"
    routes = [Route(net, pins[net], tracks[net]) for net in routed]

    ports = [f"sw{bit}" for bit in range(bits)] + ["out", "gm", supply]
    return Placement(name, ports, tiles, routes=routes, ring=Ring(ring_kind, supply),
                     groups=[Group(name, members)])
