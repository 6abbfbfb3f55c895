# Mirror array

import math
import re
from dataclasses import dataclass

import klayout.db as db

from .base import Device, Drawn, Fragment, Pin, Primitive, PrimitiveError, fmt
from .mos import MODELS, MosUnit
from .ring import ACTIVE_INNER

NAME = re.compile(r"[A-Za-z][A-Za-z0-9]*$")
LATCHUP_RULE = {"nmos": "LU.b", "pmos": "LU.a"}


@dataclass(frozen=True)
class MirrorDevice:
    name: str
    units: int
    gate: str
    diode: bool = False


def _device(spec):
    if isinstance(spec, MirrorDevice):
        return spec
    if not isinstance(spec, (tuple, list)) or len(spec) not in (3, 4):
        raise PrimitiveError(f"mirror: device {spec!r} is not (name, units, gate) or (name, units, gate, diode)")
    return MirrorDevice(*spec)


def spread(counts):
    """Names in an order that spreads each name's count evenly over the sequence."""
    total = sum(count for _, count in counts)
    placed = {name: 0 for name, _ in counts}
    order = []
    for step in range(1, total + 1):
        name = max(counts, key=lambda item: item[1] * step - placed[item[0]] * total)[0]
        placed[name] += 1
        order.append(name)
    return order


class MirrorArray(Primitive):
    """Identical MOS units of several devices, interdigitated about one centroid.

    Each row is a palindrome with a tied dummy at each end. In two rows the
    upper row is the lower one turned by 180 degrees about the centre of the
    bus stack that both rows share. Every unit carries a gate strip and a drain
    riser of the same length through the whole stack, and takes a via on each
    at its own bus. Sources join a Metal2 bus over the source straps.

    The buses leave the row on the right in a staircase and rise to a pin pad
    each, one grid column apart, so every pin is reached from above. The
    dummies are tied to the body by Metal1 run out to the outer edge of their
    row, where the ring of the placement joins them.

    With tie_source every unit's source is run out to the row edge in the same
    way, and the array has no port s. With bus_pins each bus is also a pin,
    after its pad, so a route can strap it along its length.
    """

    prefix = "mirror"
    common_centroid = True

    def __init__(self, devices, w, l, nf=1, rows=1, kind="nmos", tie_source=False, bus_pins=False, tech=None):
        super().__init__(tech)
        self.require(kind in MODELS, f"kind '{kind}' is not nmos or pmos")
        self.require(rows in (1, 2) and type(rows) is int, f"row count {rows} is not 1 or 2")
        self.require(isinstance(devices, (list, tuple)) and len(devices) >= 2,
                     "a mirror needs at least two devices")
        self.devices = [_device(spec) for spec in devices]
        self.require(isinstance(tie_source, bool) and isinstance(bus_pins, bool),
                     "tie_source and bus_pins must be true or false")
        self.kind, self.w, self.l, self.nf, self.rows = kind, float(w), float(l), nf, rows
        self.tie_source, self.bus_pins = tie_source, bus_pins
        self.params = {"devices": [[d.name, d.units, d.gate, d.diode] for d in self.devices],
                       "w": self.w, "l": self.l, "nf": nf, "rows": rows, "kind": kind}
        if tie_source or bus_pins:
            self.params.update(tie_source=tie_source, bus_pins=bus_pins)
        self._check_devices()

        # Gate groups in order of first use
        self.gates = []
        for device in self.devices:
            if device.gate not in self.gates:
                self.gates.append(device.gate)
        self.drains = [device.name for device in self.devices if not device.diode]
        source = [] if tie_source else ["s"]
        self.ports = tuple([f"d_{name}" for name in self.drains] + [f"g_{gate}" for gate in self.gates] + source + ["b"])

        self._plan()

    def _check_devices(self):
        names = []
        for device in self.devices:
            self.require(isinstance(device.name, str) and NAME.match(device.name) and device.name != "dummy",
                         f"device name {device.name!r} is not a name of letters and digits")
            self.require(isinstance(device.gate, str) and NAME.match(device.gate),
                         f"gate group {device.gate!r} of {device.name} is not a name of letters and digits")
            self.require(isinstance(device.units, int) and not isinstance(device.units, bool) and device.units >= 1,
                         f"device {device.name} has {device.units} units, below 1")
            self.require(isinstance(device.diode, bool), f"diode flag of {device.name} is not true or false")
            names.append(device.name)
        twice = sorted({name for name in names if names.count(name) > 1})
        self.require(not twice, f"device names used twice: {', '.join(twice)}")

        # Each row is a palindrome, so only one device may sit at its centre
        per_row = [device.units // self.rows for device in self.devices]
        if self.rows == 2:
            odd = [d.name for d in self.devices if d.units % 2]
            self.require(not odd, f"devices {', '.join(odd)} have an odd unit count, which two rows cannot split")
        centre = [d.name for d, count in zip(self.devices, per_row) if count % 2]
        self.require(len(centre) <= 1,
                     f"devices {', '.join(centre)} have an odd unit count in a row; only one device can hold its centre")

    def pattern(self):
        """Unit roles along each row, left to right, dummies included."""
        per_row = [(d.name, d.units // self.rows) for d in self.devices]
        half = spread([(name, count // 2) for name, count in per_row if count >= 2])
        centre = [name for name, count in per_row if count % 2]
        rows = []
        for row in range(self.rows):
            side = half if row == 0 else half[::-1]
            rows.append(["dummy"] + side + centre + side[::-1] + ["dummy"])
        return rows

    @property
    def name(self):
        devices = "_".join(f"{d.name}{d.units}{d.gate}{'d' if d.diode else ''}" for d in self.devices)
        options = ("_ts" if self.tie_source else "") + ("_bp" if self.bus_pins else "")
        return f"mirror_{self.kind}_w{fmt(self.w)}_l{fmt(self.l)}_nf{self.nf}_r{self.rows}_{devices}{options}"

    def fragment(self):
        model = MODELS[self.kind]
        params = {"w": self.w, "l": self.l, "ng": self.nf}
        by_name = {device.name: device for device in self.devices}
        count = {}
        devices = []
        for row in self.pattern():
            for role in row:
                count[role] = count.get(role, 0) + 1
                if role == "dummy":
                    devices.append(Device(f"MD{count[role]}", model, ("b", "b", "b", "b"), params))
                    continue
                device = by_name[role]
                gate = f"g_{device.gate}"
                drain = gate if device.diode else f"d_{device.name}"
                source = "b" if self.tie_source else "s"
                devices.append(Device(f"M{role}_{count[role]}", model, (drain, gate, source, "b"), params))
        return Fragment(self.ports, devices)

    def _plan(self):
        """Unit cells, slot pitch, bus heights and access columns, in array um."""
        tech = self.tech
        rule = tech.rule
        pitch = tech.pitch
        self.via_half = rule("V1.a") / 2
        self.via_reach = round(self.via_half + rule("V1.c1"), 4)
        self.bus_width = rule("Mn.a")
        self.riser_width = round(rule("V1.a") + 2 * rule("V1.c") + 0.01, 4)
        space = rule("M1.e")

        # Probe unit for the geometry below its gate strip
        probe = MosUnit(self.kind, self.w, self.l, self.nf, tech=tech)
        scratch = db.Layout()
        scratch.dbu = tech.dbu
        geometry = probe.draw(scratch).geometry
        active = geometry["active"]
        source, drain, gate = geometry["source"], geometry["drain"], geometry["gate"]

        # Slot centred on the active, so a turned unit lands on the same axis
        self.slot = round(active[0] + active[2], 4)
        self.centre_x = round(self.slot / 2, 4)

        # Lower source bus on a track through the source strap
        strap_middle = (source[1] + source[3]) / 2
        self.source_track = round(math.ceil(round(strap_middle / pitch, 6)) * pitch, 4)
        self.y0 = tech.snap(self.source_track - strap_middle)

        # Stack above the drain strap, clear of it for the turned row's risers
        drain_top = self.y0 + drain[3]
        first = math.ceil(round((drain_top + space + self.via_reach) / pitch, 6))
        stack = len(self.gates) + len(self.drains)
        self.levels = {}
        for index, net in enumerate([f"g_{gate}" for gate in self.gates] + [f"d_{name}" for name in self.drains]):
            self.levels[net] = round((first + index) * pitch, 4)
        self.stack_low = round(first * pitch, 4)
        self.stack_high = round((first + stack - 1) * pitch, 4)
        self.reach_top = round(self.stack_high + self.via_reach, 4)
        self.pin_height = round(self.stack_high + pitch, 4)
        self.pad_reach = round(rule("Vn.a") / 2 + rule("Vn.c1"), 4)

        # Final unit with its gate strip up to the top bus
        extend = round(self.reach_top - self.y0 - gate[3], 4)
        self.unit = MosUnit(self.kind, self.w, self.l, self.nf, gate_extend=extend, tech=tech)
        self.dummy = MosUnit(self.kind, self.w, self.l, self.nf, gate_extend=extend, tied=True, tech=tech)

        # Drain riser between the gate strip and the slot centre
        half_riser = self.riser_width / 2
        low = max(gate[2] + space + half_riser, drain[0] + half_riser)
        high = min(self.centre_x - space / 2 - half_riser, drain[2] - half_riser)
        self.riser_x = tech.snap((low + high) / 2 - tech.grid / 2)

        # Latch-up reach from the far edge of each finger to the ring along its row's outer edge
        reach = round(self.y0 + active[3] + ACTIVE_INNER, 4)
        limit = rule(LATCHUP_RULE[self.kind])
        self.require(reach <= limit + 1e-9,
                     f"finger edge lies {reach} um from the ring's tie, past "
                     f"{LATCHUP_RULE[self.kind]} = {limit} um")

        # Access columns to the right of the slots
        self.slots = len(self.pattern()[0])
        self.row_right = round(self.slots * self.slot, 4)
        first_column = math.ceil(round((self.row_right - gate[0] + space + half_riser) / pitch, 6))
        columns = list(range(first_column, first_column + stack + self.rows))
        self.joiner = round(columns.pop(0) * pitch, 4) if self.rows == 2 else None
        order = sorted(self.levels, key=lambda net: -self.levels[net]) + ["s"]
        self.columns = {net: round(column * pitch, 4) for net, column in zip(order, columns)}
        right = max(self.columns.values()) + self.bus_width / 2 + rule("Mn.e")
        self.width = self.pitch_up(right)

    def _draw(self, canvas):
        tech = self.tech
        rule = tech.rule
        layout = canvas.layout
        unit = self.unit.draw(layout)
        dummy = self.dummy.draw(layout)
        geometry = unit.geometry
        source, gate, active = geometry["source"], geometry["gate"], geometry["active"]
        drain = geometry["drain"]
        slot, y0 = self.slot, self.y0
        half_bus = self.bus_width / 2
        mirror_y = round(self.stack_low + self.stack_high, 4)
        if self.rows == 2:
            height = mirror_y
        else:
            height = self.pitch_up(max(y0 + unit.height, self.pin_height + self.pad_reach + rule("Mn.e")))

        def place(x, y, row):
            """Array position of a unit point, turned for the upper row."""
            if row == 0:
                return round(x, 4), round(y + y0, 4)
            return round(slot - x, 4), round(mirror_y - y - y0, 4)

        def rect(layer, x1, y1, x2, y2, offset, row):
            ax, ay = place(x1, y1, row)
            bx, by = place(x2, y2, row)
            canvas.rect(layer, min(ax, bx) + offset, min(ay, by), max(ax, bx) + offset, max(ay, by))

        def via(x, y):
            half = self.via_half
            canvas.rect("Via1", round(x - half, 4), round(y - half, 4), round(x + half, 4), round(y + half, 4))

        reach = self.via_reach

        def inside(column, strap):
            return min(max(column, strap[0] + reach), strap[2] - reach)

        # Units, risers and vias, slot by slot
        by_name = {device.name: device for device in self.devices}
        source_tracks = [self.source_track, round(mirror_y - self.source_track, 4)]
        units, ties = [], []
        for row, roles in enumerate(self.pattern()):
            for index, role in enumerate(roles):
                offset = round(index * slot, 4)
                cell = dummy if role == "dummy" else unit
                if row == 0:
                    canvas.place(cell.cell, offset, y0)
                else:
                    trans = db.Trans(db.Trans.R180, tech.to_dbu(offset + slot), tech.to_dbu(mirror_y - y0))
                    canvas.cell.insert(db.CellInstArray(cell.cell.cell_index(), trans))
                cx, cy = place((active[0] + active[2]) / 2, (active[1] + active[3]) / 2, row)
                units.append((role, round(cx + offset, 4), cy))

                if role == "dummy" or self.tie_source:
                    edge = 0.0 if row == 0 else height
                    ax, ay = place(source[0], source[3], row)
                    bx, _ = place(source[2], source[3], row)
                    box = (round(min(ax, bx) + offset, 4), round(min(ay, edge), 4),
                           round(max(ax, bx) + offset, 4), round(max(ay, edge), 4))
                    canvas.rect("Metal1", *box)
                    ties.append(box)
                if role == "dummy":
                    continue

                device = by_name[role]
                gate_net = f"g_{device.gate}"
                drain_net = gate_net if device.diode else f"d_{device.name}"
                rect("Metal1", self.riser_x - self.riser_width / 2, drain[1],
                     self.riser_x + self.riser_width / 2, self.reach_top - y0, offset, row)
                x, _ = place(self.riser_x, 0, row)
                via(x + offset, self.levels[drain_net])
                x, _ = place((gate[0] + gate[2]) / 2, 0, row)
                via(x + offset, self.levels[gate_net])
                for column in geometry["source_columns"]:
                    x, _ = place(inside(column, source), 0, row)
                    via(x + offset, source_tracks[row])

        # Stack buses and the lower source bus, each ending at its access column. Each pad holds
        # a Via2 with its end caps, so a track through the pad row can land on it directly.
        start = slot
        pins, bus_boxes = {}, {}
        pad = self.pad_reach
        buses = dict(self.levels, s=self.source_track)
        for net, y in buses.items():
            column = self.columns[net]
            canvas.rect("Metal2", start, y - half_bus, column + half_bus, y + half_bus)
            canvas.rect("Metal2", column - half_bus, y - half_bus, column + half_bus, self.pin_height + pad)
            pins[net] = Pin(net, "Metal2", (round(column - half_bus, 4), round(self.pin_height - pad, 4),
                                            round(column + half_bus, 4), round(self.pin_height + pad, 4)))
            bus_boxes[net] = (start, round(y - half_bus, 4), round(column + half_bus, 4), round(y + half_bus, 4))

        # Upper source bus, joined down to the lower one on Metal1
        if self.rows == 2:
            top = source_tracks[1]
            canvas.rect("Metal2", start, top - half_bus, self.joiner + half_bus, top + half_bus)

            # Give the end via its Metal2 end caps across the bus. The deck's M2.c1 has no entry
            # in the rule file, and its value equals Vn.c1.
            cap = self.via_half + rule("Vn.c1")
            canvas.rect("Metal2", self.joiner - half_bus, top - cap, self.joiner + half_bus, top + cap)
            half = self.riser_width / 2
            canvas.rect("Metal1", self.joiner - half, self.source_track - reach, self.joiner + half, top + reach)
            via(self.joiner, self.source_track)
            via(self.joiner, top)

        # Give the source pad and bus to the body when the sources are tied
        ordered = [pins[net] for net in self.ports if net in pins]
        ordered += [Pin("b", "Metal1", box) for box in ties]
        if self.tie_source:
            ordered.append(Pin("b", "Metal2", pins["s"].box))
        if self.bus_pins:
            ordered += [Pin("b" if net == "s" and self.tie_source else net, "Metal2", box)
                        for net, box in bus_boxes.items()]
        return Drawn(canvas.cell, self.width, height, ordered, units)
