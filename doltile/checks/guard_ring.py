# Guard-ring enclosure check

import heapq
import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..tech import TechError
from . import CellResult, CheckError, read_input

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

# Ring kind, net and latch-up rule that each device kind needs
NEEDS = {"nmos": ("ptap", "vss", "LU.b"), "pmos": ("ntap", "vdd", "LU.a")}

# Conductors from a tie up the stack, each touching the next
CHAIN = ["tie", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3",
         "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1"]
LABELLED = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# The distance search stops within this much of the true figure, in um,
# and gives up after this many boxes rather than run on
TOLERANCE = 0.0005
BOX_LIMIT = 200000

GDS_HEADER = b"\x00\x06\x00\x02"


@dataclass
class Device:
    kind: str
    polygon: db.Polygon     # its Activ, in database units
    gates: int


@dataclass
class RingGroup:
    cell: str
    kind: str               # nmos or pmos
    ring: str               # where the ring lies, or "none"
    limit: float
    rule: str
    net: str = "-"
    devices: int = 0
    gates: int = 0
    distance: float = None  # um, from the farthest Activ point of the group to the ring
    device: str = ""        # where the farthest point lies
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems


def expected_devices(path):
    """Count of each MOS kind in a cell's SPICE netlist."""
    text = read_input(path, "netlist").decode(errors="replace")
    counts = {kind: 0 for kind in MODELS}
    subcircuit = False
    for line in text.splitlines():
        tokens = line.lower().split()
        if not tokens or tokens[0].startswith("*"):
            continue
        subcircuit |= tokens[0] == ".subckt"
        for kind, model in MODELS.items():
            if model in tokens:
                counts[kind] += 1
    if not subcircuit:
        raise CheckError(f"netlist file {path} holds no .subckt")
    return counts


def read_layout(path):
    data = read_input(path, "GDS")
    if not data.startswith(GDS_HEADER):
        raise CheckError(f"GDS file {path} is garbled: it does not start with a GDS header record")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"GDS file {path} is garbled: {str(error).splitlines()[0]}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise CheckError(f"GDS file {path} has {len(tops)} top cells ({names}), not one")
    return layout, tops[0]


def _point(layout, x, y):
    return f"({x * layout.dbu:.3f}, {y * layout.dbu:.3f})"


def _where(layout, box):
    return f"{_point(layout, box.left, box.bottom)}-{_point(layout, box.right, box.top)}"


def _segment_distance(px, py, x1, y1, x2, y2):
    dx, dy = x2 - x1, y2 - y1
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((px - x1) * dx + (py - y1) * dy) / length))
    return math.hypot(px - x1 - t * dx, py - y1 - t * dy)


def farthest(boxes, edges, tolerance=TOLERANCE, limit=BOX_LIMIT):
    """Largest distance from a point of the boxes to the nearest edge, as (lower, upper, point).

    The distance to one edge is convex, so over a box it peaks at a corner;
    the least of those corner peaks over all edges bounds the box from above.
    Boxes are split until no bound exceeds the best point found by more
    than the tolerance.
    """
    def distance(x, y):
        return min(_segment_distance(x, y, *edge) for edge in edges)

    def bound(box):
        left, bottom, right, top = box
        corners = ((left, bottom), (left, top), (right, bottom), (right, top))
        return min(max(_segment_distance(x, y, *edge) for x, y in corners) for edge in edges)

    best, best_point = -1.0, None
    heap = []

    def add(box):
        nonlocal best, best_point
        left, bottom, right, top = box
        for x, y in ((left + right) / 2, (bottom + top) / 2), (left, bottom), (right, top), (left, top), (right, bottom):
            value = distance(x, y)
            if value > best:
                best, best_point = value, (x, y)
        heapq.heappush(heap, (-bound(box), box))

    for box in boxes:
        add(box)
    count = len(heap)
    while heap:
        upper = -heap[0][0]
        if upper <= best + tolerance:
            return best, max(best, upper), best_point
        _, (left, bottom, right, top) = heapq.heappop(heap)
        middle_x, middle_y = (left + right) / 2, (bottom + top) / 2
        across = [(left, bottom, middle_x, top), (middle_x, bottom, right, top)]
        along = [(left, bottom, right, middle_y), (left, middle_y, right, top)]

        # Split the way that lets one half drop out soonest, else across the longer side
        across_bounds = sorted(map(bound, across))
        along_bounds = sorted(map(bound, along))
        if across_bounds != along_bounds:
            halves = across if across_bounds < along_bounds else along
        else:
            halves = across if right - left >= top - bottom else along
        for half in halves:
            add(half)
        count += 2
        if count > limit:
            raise CheckError(f"the distance search passed {limit} boxes without settling")
    return best, best, best_point


class GuardRingCheck:
    """Devices, tie rings and their nets in the flattened top cell of one GDS."""

    def __init__(self, path, tech=None):
        if tech is None:
            from .. import tech as techmod
            tech = techmod.default()
        self.tech = tech
        self.path = Path(path)
        self.layout, self.top = read_layout(path)
        self.cell = self.top.name
        self.dbu = self.layout.dbu
        self.regions = {}
        for name in ("Activ", "GatPoly", "NWell", "pSD") + tuple(CHAIN[1:]):
            self.regions[name] = self._region(name)

        # Split Activ by implant and well, so that a tie butted to a device stays a tie
        activ, nwell, psd = self.regions["Activ"], self.regions["NWell"], self.regions["pSD"]
        self.gate_region = (self.regions["GatPoly"] & activ).merged()
        n_plus, p_plus = activ - psd, activ & psd
        self.device_shapes = {"nmos": (n_plus - nwell).merged(), "pmos": (p_plus & nwell).merged()}
        self.ties = {"ptap": (p_plus - nwell).merged().not_overlapping(self.gate_region),
                     "ntap": (n_plus & nwell).merged().not_overlapping(self.gate_region)}
        self.regions["tie"] = (self.ties["ptap"] + self.ties["ntap"]).merged()

        self.labels = self._labels()

    def _region(self, name):
        layer = self.tech.layer(name)
        index = self.layout.find_layer(layer.number, layer.datatype)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def _labels(self):
        """Port names on the pin layers of the top cell, with their metal."""
        labels = []
        for name in LABELLED:
            try:
                layer = self.tech.layer(name, "pin")
            except TechError:
                continue
            index = self.layout.find_layer(layer.number, layer.datatype)
            if index is None:
                continue
            for shape in self.top.shapes(index).each():
                if shape.is_text():
                    disp = shape.text.trans.disp
                    labels.append((shape.text.string, name, db.Box(disp.x - 1, disp.y - 1, disp.x + 1, disp.y + 1)))
        return labels

    def devices(self):
        """Every n+ Activ shape outside NWell and p+ shape inside it that a gate crosses."""
        found, problems = [], []
        for kind, shapes in self.device_shapes.items():
            for polygon in shapes.overlapping(self.gate_region).each():
                gates = self.gate_region & db.Region(polygon)
                found.append(Device(kind, polygon, gates.count()))

        # Refuse gates on any other diffusion, which would escape the check
        stray = self.gate_region - self.device_shapes["nmos"] - self.device_shapes["pmos"]
        for polygon in stray.each():
            problems.append(f"{self.cell}: the gate at {_where(self.layout, polygon.bbox())} lies on Activ that is "
                            "neither n+ outside NWell nor p+ inside it")
        return found, problems

    def rings(self, kind):
        """Every hole of a tie polygon of one kind, as (name, tie polygon, hole polygon)."""
        holes = []
        for polygon in self.ties[kind].each():
            for index in range(polygon.holes()):
                hole = db.Polygon(list(polygon.each_point_hole(index)))
                name = f"{kind} ring {_where(self.layout, polygon.bbox())}"
                if polygon.holes() > 1:
                    name += f" hole {index + 1}"
                holes.append((name, polygon, hole))
        return holes

    def net(self, polygon):
        """Port names that reach a tie polygon through contacts, metals and vias."""
        reached = {"tie": db.Region(polygon)}
        changed = True
        while changed:
            changed = False
            for lower, upper in zip(CHAIN, CHAIN[1:]):
                for source, target in ((lower, upper), (upper, lower)):
                    if source not in reached:
                        continue
                    found = self.regions[target].overlapping(reached[source])
                    if found.count() > reached.get(target, db.Region()).count():
                        reached[target] = found
                        changed = True
        names = {text for text, metal, box in self.labels
                 if metal in reached and not reached[metal].interacting(db.Region(box)).is_empty()}
        contacted = "Cont" in reached and "Metal1" in reached
        return sorted(names), contacted

    def distance(self, devices, hole):
        """Largest distance from the devices' Activ to the ring, in um, and where it lies."""
        dbu = self.dbu
        points = list(hole.each_point_hull())
        edges = [(a.x * dbu, a.y * dbu, b.x * dbu, b.y * dbu)
                 for a, b in zip(points, points[1:] + points[:1])]
        boxes = []
        for device in devices:
            for piece in device.polygon.decompose_trapezoids():
                box = piece.bbox()
                boxes.append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
        _, upper, (x, y) = farthest(boxes, edges)
        return upper, f"({x:.3f}, {y:.3f})"

    def check(self, expected=None):
        result = CellResult(self.cell, str(self.path))
        devices, problems = self.devices()
        result.problems += problems

        # Compare with the devices the netlist holds
        kinds = {device.kind for device in devices}
        if expected is None:
            if not devices:
                result.problems.append(f"{self.cell}: the layout holds no MOS device")
        else:
            for kind, count in expected.items():
                if count and kind not in kinds:
                    result.problems.append(f"{self.cell}: the netlist has {count} {MODELS[kind]} devices, "
                                           f"and the layout has no {kind.upper()} gate")

        # Place every device in the innermost ring hole of the kind it needs
        rings = {kind: self.rings(kind) for kind in ("ptap", "ntap")}
        grouped = {}
        for device in devices:
            ring_kind = NEEDS[device.kind][0]
            shape = db.Region(device.polygon)
            holes = [ring for ring in rings[ring_kind] if not shape.inside(db.Region(ring[2])).is_empty()]
            ring = min(holes, key=lambda ring: ring[2].area()) if holes else None
            key = (device.kind, ring[0] if ring else "")
            grouped.setdefault(key, {"devices": [], "ring": ring})["devices"].append(device)

        for (kind, _), entry in sorted(grouped.items(), key=lambda item: item[0]):
            ring_kind, net, rule = NEEDS[kind]
            members, ring = entry["devices"], entry["ring"]
            group = RingGroup(self.cell, kind, ring[0] if ring else "none", self.tech.rule(rule), rule,
                              devices=len(members), gates=sum(device.gates for device in members))
            result.groups.append(group)
            first = _where(self.layout, members[0].polygon.bbox())
            if ring is None:
                other = "ntap" if ring_kind == "ptap" else "ptap"
                inside_other = any(not db.Region(device.polygon).inside(db.Region(hole)).is_empty()
                                   for device in members for _, _, hole in rings[other])
                article = "an" if other == "ntap" else "a"
                also = f", only in {article} {other} ring" if inside_other else ""
                count = f"{len(members)} {kind.upper()} devices lie" if len(members) > 1 else f"1 {kind.upper()} device lies"
                group.problems.append(f"{self.cell}: {count} in no closed {ring_kind} ring{also} (the first at {first})")
                continue

            # Trace the ring's net to the port labels
            names, contacted = self.net(ring[1])
            group.net = ",".join(names) or "none"
            if not contacted:
                group.problems.append(f"{self.cell}: the {ring[0]} has no contact to Metal1")
            elif names != [net]:
                found = f"on net {group.net}" if names else "on no labelled net"
                group.problems.append(f"{self.cell}: the {ring[0]} is {found}, not {net}")

            # Measure the farthest device point from the ring
            try:
                group.distance, group.device = self.distance(members, ring[2])
            except CheckError as error:
                group.problems.append(f"{self.cell}: {ring[0]}: {error}")
                continue
            if group.distance > group.limit + 1e-9:
                group.problems.append(f"{self.cell}: the {kind.upper()} Activ at {group.device} is "
                                      f"{group.distance:.3f} um from the {ring[0]}, beyond {rule} = {group.limit} um")
        return result


def check_file(path, expected=None, tech=None):
    """Every device group of one GDS file."""
    try:
        return GuardRingCheck(path, tech).check(expected)
    except CheckError as error:
        return CellResult(Path(path).stem, str(path), problems=[str(error)])


def worst(results):
    """The measured group with the least room to its limit."""
    measured = [group for cell in results for group in cell.groups if group.distance is not None]
    return min(measured, key=lambda group: group.limit - group.distance, default=None)


def table(results):
    lines = [f"{'cell':<16} {'kind':<5} {'ring':<42} {'net':<6} {'devices':>7} {'gates':>5} "
             f"{'distance um':>11} {'limit um':>8}  result"]
    for cell in results:
        if not cell.groups:
            verdict = "FAIL" if cell.problems else "pass (no MOS devices)"
            lines.append(f"{cell.cell:<16} {'-':<5} {'-':<42} {'-':<6} {0:>7} {0:>5} {'-':>11} {'-':>8}  {verdict}")
        for group in cell.groups:
            distance = "-" if group.distance is None else f"{group.distance:.3f}"
            verdict = "pass" if group.passed and not cell.problems else "FAIL"
            lines.append(f"{cell.cell:<16} {group.kind:<5} {group.ring:<42} {group.net:<6} {group.devices:>7} "
                         f"{group.gates:>5} {distance:>11} {group.limit:>8}  {verdict}")
    largest = worst(results)
    if largest is None:
        lines.append("worst: no ring measured")
    else:
        lines.append(f"worst: {largest.cell} {largest.ring}, {largest.kind.upper()} Activ at {largest.device} "
                     f"{largest.distance:.3f} um from the ring (limit {largest.rule} = {largest.limit} um)")
    return "\n".join(lines)
