# Tiler

import json
import math
from dataclasses import dataclass, field

import klayout.db as db

from . import tech as techmod
from . import wires
from .placement import RING, ROUTE_WIDTH, PlacementError, pin_fields
from .primitives import GuardRing

# Cut size, space, and space in an array of more than 3 by 3, by via layer
VIA_RULES = {"Via1": ("V1.a", "V1.b", "V1.b1"), "Via2": ("Vn.a", "Vn.b", "Vn.b1")}

# Each via with the metals below and above it, Metal1 to TopMetal1
VIA_STACK = [("Metal1", "Via1", "Metal2"), ("Metal2", "Via2", "Metal3"), ("Metal3", "Via3", "Metal4"),
             ("Metal4", "Via4", "Metal5"), ("Metal5", "TopVia1", "TopMetal1")]
ROUTE_LAYERS = ("Metal2", "Metal3")


class TilerError(ValueError):
    pass


@dataclass
class Built:
    layout: db.Layout
    cell: db.Cell
    width: float
    height: float
    tiles: dict          # tile name -> (x, y, drawn) in top-cell um
    ring: object = None  # drawn ring, at the origin
    routes: list = field(default_factory=list)
    rails: dict = field(default_factory=dict)    # net -> (layer, box) of its rail
    labels: list = field(default_factory=list)   # (port, layer, box) as labelled
    networks: list = field(default_factory=list)  # wires.Network of every route and rail
    tech: object = None
    landed: list = field(default_factory=list)   # (network index, tile, layer, box) of each pin a route reaches
    reached: dict = field(default_factory=dict)  # (tile, pin index) -> what joins that pin shape to its net

    def data(self, placement):
        """Placement data with the drawn positions and sizes."""
        record = placement.data()
        for entry in record["tiles"]:
            x, y, drawn = self.tiles[entry["name"]]
            entry["box"] = [x, y, round(x + drawn.width, 4), round(y + drawn.height, 4)]
            entry["units"] = [[role, round(x + ux, 4), round(y + uy, 4)] for role, ux, uy in drawn.units]
        record["size"] = [self.width, self.height]
        record["groups"] = self.groups(placement)
        return record

    def groups(self, placement):
        """Common-centroid groups with every unit's centre in top-cell um.

        A tile whose primitive is a common-centroid array is a group of its
        own, its units named by device. A placement group names whole tiles,
        and each unit of a member tile takes the tile's role.
        """
        groups = []
        for tile in placement.tiles:
            if getattr(tile.primitive, "common_centroid", False):
                x, y, drawn = self.tiles[tile.name]
                groups.append({"name": tile.name,
                               "units": [[role, round(x + ux, 4), round(y + uy, 4)] for role, ux, uy in drawn.units]})
        for group in placement.groups:
            units = []
            for tile_name, role in group.members.items():
                x, y, drawn = self.tiles[tile_name]
                units += [[role, round(x + ux, 4), round(y + uy, 4)] for _, ux, uy in drawn.units]
            groups.append({"name": group.name, "units": units})
        return groups

    def write(self, gds_path, data_path, placement):
        self.layout.write(str(gds_path))
        with open(data_path, "w") as stream:
            json.dump(self.data(placement), stream, indent=1, sort_keys=True)
            stream.write("\n")


def _multiple(value, pitch):
    return abs(value / pitch - round(value / pitch)) < 1e-6


def build(placement, tech=None):
    """Draw a placement: tiles by abutment on the grid, a ring, routes on tracks, port labels."""
    tech = tech or techmod.default()
    try:
        placement.check()
    except PlacementError as error:
        raise TilerError(str(error)) from None
    pitch = tech.pitch
    layout = db.Layout()
    layout.dbu = tech.dbu
    top = layout.create_cell(placement.name)

    # Tiles on the grid, abutted, never overlapping
    drawn = {}
    for tile in placement.tiles:
        if not (_multiple(tile.x, pitch) and _multiple(tile.y, pitch)):
            raise TilerError(f"{placement.name}: tile {tile.name} at ({tile.x}, {tile.y}) um is off the "
                             f"{pitch} um grid")
        if tile.x < 0 or tile.y < 0:
            raise TilerError(f"{placement.name}: tile {tile.name} lies below or left of the origin")
        cell = tile.primitive.draw(layout)
        if not (_multiple(cell.width, pitch) and _multiple(cell.height, pitch)):
            raise TilerError(f"{placement.name}: tile {tile.name} is {cell.width} x {cell.height} um, "
                             f"not whole grid pitches")
        drawn[tile.name] = (tile.x, tile.y, cell)
    names = list(drawn)
    holes = {tile.name: _hole(tile, drawn[tile.name]) for tile in placement.tiles
             if isinstance(tile.primitive, GuardRing)}
    for i, first in enumerate(names):
        x1, y1, a = drawn[first]
        for second in names[i + 1:]:
            x2, y2, b = drawn[second]
            if x1 < x2 + b.width - 1e-6 and x2 < x1 + a.width - 1e-6 and y1 < y2 + b.height - 1e-6 and y2 < y1 + a.height - 1e-6:
                if _inside((x2, y2, x2 + b.width, y2 + b.height), holes.get(first)) \
                        or _inside((x1, y1, x1 + a.width, y1 + a.height), holes.get(second)):
                    continue
                raise TilerError(f"{placement.name}: tiles {first} and {second} overlap")
    _check_abutment(placement, drawn, layout, tech)
    width = round(max(x + c.width for x, y, c in drawn.values()), 4)
    height = round(max(y + c.height for x, y, c in drawn.values()), 4)

    # Ring around the array, which moves the array up and right by the ring's band
    offset = 0.0
    ring = None
    if placement.ring:
        ring_primitive = GuardRing(placement.ring.kind, width, height, tech=tech)
        ring = ring_primitive.draw(layout)
        offset = ring_primitive.band
        top.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans(0, 0)))
    placed = {}
    for name, (x, y, cell) in drawn.items():
        px, py = round(x + offset, 4), round(y + offset, 4)
        top.insert(db.CellInstArray(cell.cell.cell_index(), db.Trans(tech.to_dbu(px), tech.to_dbu(py))))
        placed[name] = (px, py, cell)
    built = Built(layout, top, round(width + 2 * offset, 4), round(height + 2 * offset, 4), placed, ring, tech=tech)

    for route in placement.routes:
        _route(built, placement, route, tech)
    for rail in placement.rails:
        if rail.net in built.rails:
            raise TilerError(f"{placement.name}: net {rail.net} has two rails")
        _rail(built, placement, rail, tech)
    _check_routes(built, placement, tech)
    _check_rails(built, placement, tech)
    _label(built, placement, tech)
    _check_reached(built, placement, tech)
    return built


def _hole(tile, placed):
    """The region that a ring tile encloses, in placement um."""
    x, y, _ = placed
    band = tile.primitive.band
    return (round(x + band, 4), round(y + band, 4), round(x + band + tile.primitive.width, 4),
            round(y + band + tile.primitive.height, 4))


def _inside(box, hole):
    if hole is None:
        return False
    return hole[0] - 1e-6 <= box[0] and hole[1] - 1e-6 <= box[1] and box[2] <= hole[2] + 1e-6 and box[3] <= hole[3] + 1e-6


def _check_abutment(placement, drawn, layout, tech):
    """Metal that meets across a tile edge must be pins of one net on both sides."""
    tiles = {tile.name: tile for tile in placement.tiles}
    names = list(drawn)
    for layer_name, space in (("Metal1", "M1.e"), ("Metal2", "Mn.e"), ("Metal3", "Mn.e"), ("Metal4", "Mn.e"),
                              ("Metal5", "Mn.e"), ("TopMetal1", "TM1.b")):
        layer = tech.layer(layer_name)
        index = layout.layer(layer.number, layer.datatype)
        reach = tech.to_dbu(tech.rule(space)) - 1
        shapes, pins = {}, {}
        for name in names:
            x, y, cell = drawn[name]
            move = db.Trans(tech.to_dbu(x), tech.to_dbu(y))
            shapes[name] = db.Region(cell.cell.begin_shapes_rec(index)).merged().transformed(move)
            pins[name] = [(tiles[name].nets[pin.port], db.Region(db.Box(*[tech.to_dbu(v) for v in pin.box])).transformed(move))
                          for pin in cell.pins if pin.layer == layer_name]
        for i, first in enumerate(names):
            for second in names[i + 1:]:
                near = shapes[second].interacting(shapes[first].sized(reach))
                for polygon in near.each():
                    piece = db.Region(polygon)
                    facing = shapes[first].interacting(piece.sized(reach))
                    nets = {net for net, box in pins[second] if not piece.interacting(box).is_empty()}
                    nets_first = {net for facing_polygon in facing.each()
                                  for net, box in pins[first] if not db.Region(facing_polygon).interacting(box).is_empty()}
                    if len(nets) != 1 or nets != nets_first:
                        raise TilerError(f"{placement.name}: tiles {first} and {second} meet on {layer_name} "
                                         f"with nets {sorted(nets_first) or ['unnamed']} and {sorted(nets) or ['unnamed']}")


def _pin_shapes(built, placement, tile_name, port):
    """Every pin shape of a tile's port as (layer, box) in top-cell um, the first one first."""
    if tile_name == RING:
        if built.ring is None:
            raise TilerError(f"{placement.name}: a rail reaches the ring, but the placement has none")
        return [(pin.layer, pin.box) for pin in built.ring.pins_of("tie")]
    x, y, drawn = built.tiles[tile_name]
    pins = drawn.pins_of(port)
    if not pins:
        raise TilerError(f"{placement.name}: tile {tile_name} has no pin shape for port {port}")
    return [(pin.layer, _moved(pin.box, x, y)) for pin in pins]


def _moved(box, x, y):
    """A tile's box in top-cell um, rounded as every pin shape the tiler compares."""
    return (round(box[0] + x, 4), round(box[1] + y, 4), round(box[2] + x, 4), round(box[3] + y, 4))


def _pin_box(built, placement, tile_name, port):
    return _pin_shapes(built, placement, tile_name, port)[0]


def _layer(built, tech, name, purpose="drawing"):
    layer = tech.layer(name, purpose)
    return built.layout.layer(layer.number, layer.datatype)


def _rect(built, tech, name, left, bottom, right, top, purpose="drawing"):
    to = tech.to_dbu
    built.cell.shapes(_layer(built, tech, name, purpose)).insert(db.Box(to(left), to(bottom), to(right), to(top)))


def _region(tech, boxes):
    to = tech.to_dbu
    region = db.Region()
    for box in boxes:
        region.insert(db.Box(*[to(value) for value in box]))
    return region


def _track_y(built, placement, net, track, tech):
    if not isinstance(track, int) or track < 0:
        raise TilerError(f"{placement.name}: route {net} has track {track}, not a whole track number")
    track_y = round(track * tech.pitch, 4)
    if not 0 < track_y < built.height:
        raise TilerError(f"{placement.name}: track {track} of {net} lies outside the cell")
    return track_y


def _pin_label(network, pin):
    label = ".".join(str(part) for part in pin[:2])
    if len(pin) >= 3 and pin[2] is not None:
        label += f"@{pin[2]}"
    taken = {terminal.label for terminal in network.pins}
    if label in taken:
        label += f"#{len(network.pins)}"
    return label


def _fit(room, size, space):
    if room < size - 1e-9:
        return 0
    return int(math.floor((room - size) / (size + space) + 1e-9)) + 1


def _array(tech, layer, cuts, centre, room):
    """Boxes of `cuts` cuts in rows about a centre, inside room (width, height), or None where they do not fit.

    Rows are filled first. An array of more than 3 by 3 cuts takes the wider space.
    """
    size, space, wide = (tech.rule(name) for name in VIA_RULES[layer])
    for gap in (space, wide):
        across = min(cuts, _fit(room[0], size, gap))
        if not across:
            return None
        rows = math.ceil(cuts / across)
        if rows > _fit(room[1], size, gap):
            return None
        if rows <= 3 or across <= 3 or gap == wide:
            break
    step = size + gap
    cx, cy = centre
    boxes = []
    for row in range(rows):
        count = min(across, cuts - row * across)
        y = cy + (row - (rows - 1) / 2) * step
        for column in range(count):
            x = cx + (column - (count - 1) / 2) * step
            left, bottom = tech.snap(x - size / 2 - tech.grid / 2), tech.snap(y - size / 2 - tech.grid / 2)
            boxes.append((left, bottom, round(left + size, 4), round(bottom + size, 4)))
    return boxes


def _span(boxes):
    return (min(box[0] for box in boxes), min(box[1] for box in boxes),
            max(box[2] for box in boxes), max(box[3] for box in boxes))


def _encloses(metal, inner, side, end):
    """A metal box holds a via array with end caps on two opposite sides and the side rule on the others."""
    x = min(inner[0] - metal[0], metal[2] - inner[2])
    y = min(inner[1] - metal[1], metal[3] - inner[3])
    return (x >= end - 1e-9 and y >= side - 1e-9) or (y >= end - 1e-9 and x >= side - 1e-9)


def _centre(low, high):
    return (low + high) / 2


@dataclass
class Reach:
    """How one pin joins its track: the x of its Metal3 node, its Via2 cuts, and its Metal2 (stub or cuts)."""
    x: float
    cuts: list
    stub: tuple


def _direct(tech, box, x, stub, band, cuts):
    """A Via2 array straight onto a Metal2 pin under the track, or None."""
    rule = tech.rule
    low, high = band
    region = (max(box[0], x - stub / 2), max(box[1], low), min(box[2], x + stub / 2), min(box[3], high))
    if region[2] <= region[0] or region[3] <= region[1]:
        return None
    centre = (_centre(region[0], region[2]), _centre(region[1], region[3]))
    for end_y in (rule("Vn.c"), rule("Vn.c1")):
        room = (region[2] - region[0] - 2 * rule("Vn.c"), region[3] - region[1] - 2 * end_y)
        boxes = _array(tech, "Via2", cuts, centre, room)
        if boxes and _encloses(box, _span(boxes), rule("Vn.c"), rule("Vn.c1")):
            return boxes
    return None


def _landing(tech, layer, box, x, stub, cuts):
    """The Via1 array under a stub on a Metal1 pin, or [] for a Metal2 pin, or None where the stub cannot land."""
    rule = tech.rule
    if layer == "Metal2":
        margin = min(stub / 2, rule("Vn.a") / 2 + rule("Mn.c"))
        return [] if box[0] + margin <= x + 1e-9 and x + margin <= box[2] + 1e-9 else None
    left = max(box[0] + rule("V1.c"), x - stub / 2 + rule("Mn.c"))
    right = min(box[2] - rule("V1.c"), x + stub / 2 - rule("Mn.c"))
    if right <= left:
        return None
    room = (right - left, box[3] - box[1] - 2 * rule("V1.c1"))
    return _array(tech, "Via1", cuts, (_centre(left, right), _centre(box[1], box[3])), room)


def _reach(built, placement, net, pin, track_y, band_width, stub_width, cut_count, tech, network):
    """Join one pin to its track: straight down with a Via2 array where its Metal2 lies under the
    track, else by a Metal2 stub with a Via1 array on a Metal1 pin and a Via2 array on the track.

    Every piece drawn goes into the route's network, from the pin's node up to the Metal3 node on the track.
    """
    rule = tech.rule
    pitch = tech.pitch
    tile_name, port, column, stub, cuts = pin_fields(pin, stub_width, cut_count)
    if not (isinstance(cuts, int) and not isinstance(cuts, bool) and cuts >= 1):
        raise TilerError(f"{placement.name}: route {net} asks for {cuts} cuts at {tile_name}.{port}, "
                         "not a count of at least 1")
    if not (isinstance(stub, (int, float)) and stub >= rule("Mn.a") - 1e-9 and tech.on_grid(stub / 2)):
        raise TilerError(f"{placement.name}: route {net} has a stub of {stub} um at {tile_name}.{port}, "
                         f"below Mn.a or not a multiple of {2 * tech.grid:g} um")
    band = (round(track_y - band_width / 2, 4), round(track_y + band_width / 2, 4))
    shapes = [shape for shape in _pin_shapes(built, placement, tile_name, port) if shape[0] in ("Metal1", "Metal2")]
    if not shapes:
        layer = _pin_box(built, placement, tile_name, port)[0]
        raise TilerError(f"{placement.name}: pin {tile_name}.{port} is on {layer}, not Metal1 or Metal2")

    # Leave room for the Via2 array at the foot of a stub
    up_room = (stub - 2 * rule("Mn.c"), band_width - 2 * rule("Mn.c"))

    def options(layer, box, line):
        x = round(line * pitch, 4)
        if layer == "Metal2":
            direct = _direct(tech, box, x, stub, band, cuts)
            if direct:
                return ("direct", direct)
        landing = _landing(tech, layer, box, x, stub, cuts)
        if landing is None:
            return None
        up = _array(tech, "Via2", cuts, (x, track_y), up_room)
        return ("stub", landing, up) if up else None

    # Take the given column on the shape nearest the track, else the first shape's line nearest its centre
    chosen = None
    if column is not None:
        found = [(abs(_centre(box[1], box[3]) - track_y), index, layer, box) for index, (layer, box) in enumerate(shapes)
                 if options(layer, box, column)]
        if not found:
            raise TilerError(f"{placement.name}: Metal2 track {column} of {net} does not cross pin {tile_name}.{port} "
                             "with room for its vias")
        _, _, layer, box = min(found)
        chosen = (layer, box, column)
    else:
        layer, box = shapes[0]
        first, last = math.floor(box[0] / pitch) - 1, math.ceil(box[2] / pitch) + 1
        centre = _centre(box[0], box[2]) / pitch
        lines = [line for line in range(first, last + 1) if options(layer, box, line)]
        if not lines:
            if layer == "Metal1" and box[3] - box[1] < rule("V1.a") + 2 * rule("V1.c1") - 1e-6:
                raise TilerError(f"{placement.name}: pin {tile_name}.{port} is too low for a Via1")
            raise TilerError(f"{placement.name}: pin {tile_name}.{port} is crossed by no Metal2 track "
                             f"with room for {cuts} cut{'s' if cuts > 1 else ''}")
        chosen = (layer, box, min(lines, key=lambda line: (abs(line - centre), line)))
    layer, box, column = chosen
    x = round(column * pitch, 4)
    option = options(layer, box, column)
    label = _pin_label(network, pin)

    # Record the landing under the index that the route's network takes once all its pins are drawn
    built.landed.append((len(built.networks), tile_name, layer, box))

    # Drop a Via2 array straight onto a Metal2 pin under the track
    if option[0] == "direct":
        cuts_box = _span(option[1])
        for cut in option[1]:
            _rect(built, tech, "Via2", *cut)
        ax, ay = round(_centre(cuts_box[0], cuts_box[2]), 4), round(_centre(cuts_box[1], cuts_box[3]), 4)
        network.add_pin(label, layer, box, (ax, ay), stub, cuts)
        network.add(wires.Piece("Via2", wires.node("Metal2", ax, ay), wires.node("Metal3", ax, ay), cuts=len(option[1])))
        network.add(wires.Piece("Metal3", wires.node("Metal3", ax, ay), wires.node("Metal3", ax, track_y),
                                round(abs(ay - track_y), 4), round(cuts_box[2] - cuts_box[0], 4)))
        return Reach(ax, option[1], cuts_box)

    # Draw the stub past both via arrays by their end caps, long enough for the area rule
    _, landing, up = option
    y = round(_centre(box[1], box[3]), 4)
    up_box = _span(up)
    cap = rule("Vn.c1")
    if landing:
        land_box = _span(landing)
        y = round(_centre(land_box[1], land_box[3]), 4)
        pin_low, pin_high = land_box[1] - rule("V1.c1"), land_box[3] + rule("V1.c1")
    else:
        reach = min(rule("Vn.a") / 2 + cap, (box[3] - box[1]) / 2)
        pin_low, pin_high = y - reach, y + reach
    low, high = min(pin_low, up_box[1] - cap), max(pin_high, up_box[3] + cap)
    least = rule("Mn.d") / stub
    if high - low < least:
        high = low + tech.snap(least)
    stub_box = (round(x - stub / 2, 4), round(low, 4), round(x + stub / 2, 4), round(high, 4))
    _rect(built, tech, "Metal2", *stub_box)
    for cut in up:
        _rect(built, tech, "Via2", *cut)
    for cut in landing:
        _rect(built, tech, "Via1", *cut)

    # Count the stub from via centre to via centre, since its end caps carry no current
    network.add_pin(label, layer, box, (x, y), stub, cuts)
    if landing:
        network.add(wires.Piece("Via1", wires.node("Metal1", x, y), wires.node("Metal2", x, y), cuts=len(landing)))
    network.add(wires.Piece("Metal2", wires.node("Metal2", x, y), wires.node("Metal2", x, track_y),
                            round(abs(track_y - y), 4), stub))
    network.add(wires.Piece("Via2", wires.node("Metal2", x, track_y), wires.node("Metal3", x, track_y), cuts=len(up)))
    return Reach(x, up, stub_box)


def _route(built, placement, route, tech):
    """Metal2 up or down from each pin to the Metal3 track, then along it."""
    rule = tech.rule
    if len(route.pins) < 2:
        raise TilerError(f"{placement.name}: route {route.net} joins fewer than two pins")
    track_y = _track_y(built, placement, route.net, route.track, tech)
    width = route.width
    if not (isinstance(width, (int, float)) and width >= rule("Mn.a") - 1e-9 and tech.on_grid(width / 2)):
        raise TilerError(f"{placement.name}: route {route.net} is {width} um wide, below Mn.a or not a multiple "
                         f"of {2 * tech.grid:g} um")
    if not (track_y - width / 2 >= -1e-9 and track_y + width / 2 <= built.height + 1e-9):
        raise TilerError(f"{placement.name}: route {route.net} on track {route.track} leaves the cell")
    network = wires.Network(route.net, "route", width=width, stub=route.stub, cuts=route.cuts)
    reaches = [_reach(built, placement, route.net, pin, track_y, width, route.stub, route.cuts, tech, network)
               for pin in route.pins]

    # Run Metal3 along the track past every Via2 array
    cuts = _span([cut for reach in reaches for cut in reach.cuts])
    least = rule("Mn.d") / width
    left, right = cuts[0] - rule("Vn.c1"), cuts[2] + rule("Vn.c1")
    if right - left < least:
        right = left + tech.snap(least)
    trunk = (round(left, 4), round(track_y - width / 2, 4), round(right, 4), round(track_y + width / 2, 4))
    _rect(built, tech, "Metal3", *trunk)
    stubs = [reach.stub for reach in reaches]
    built.routes.append((route.net, {"Metal2": _region(tech, stubs), "Metal3": _region(tech, [trunk])}))
    network.add_track("Metal3", track_y, [reach.x for reach in reaches], width)
    built.networks.append(network)


def _rail(built, placement, rail, tech):
    """A Metal4 rail across the cell, tapped from each pin through a Metal3 pad and a Via3."""
    rule = tech.rule
    if not rail.pins:
        raise TilerError(f"{placement.name}: rail {rail.net} taps no pin")
    track_y = _track_y(built, placement, rail.net, rail.track, tech)
    low, high = round(track_y - rail.width / 2, 4), round(track_y + rail.width / 2, 4)
    if rail.width < rule("Mn.a") - 1e-9 or not tech.on_grid(rail.width / 2):
        raise TilerError(f"{placement.name}: rail {rail.net} is {rail.width} um wide, below Mn.a or off the grid")
    if low < 0 or high > built.height:
        raise TilerError(f"{placement.name}: rail {rail.net} on track {rail.track} leaves the cell")
    pad_half = max(rule("Vn.a") / 2 + rule("Vn.c1"), tech.snap(math.sqrt(rule("Mn.d")) / 2))
    network = wires.Network(rail.net, "rail", width=rail.width, stub=rail.stub, cuts=rail.cuts)
    xs, stubs, pads = [], [], []
    for pin in rail.pins:
        reach = _reach(built, placement, rail.net, pin, track_y, rail.width, rail.stub, rail.cuts, tech, network)
        x = reach.x
        xs.append(x)
        stubs.append(reach.stub)

        # Pad the cuts on Metal3, and stack the Via3 cuts on the Via2 cuts
        cuts = _span(reach.cuts)
        cap = rule("Vn.c1")
        pads.append((round(min(x - pad_half, cuts[0] - cap), 4), round(min(track_y - pad_half, cuts[1] - cap), 4),
                     round(max(x + pad_half, cuts[2] + cap), 4), round(max(track_y + pad_half, cuts[3] + cap), 4)))
        _rect(built, tech, "Metal3", *pads[-1])
        for cut in reach.cuts:
            _rect(built, tech, "Via3", *cut)
        network.add(wires.Piece("Via3", wires.node("Metal3", x, track_y), wires.node("Metal4", x, track_y),
                                cuts=len(reach.cuts)))
    _rect(built, tech, "Metal4", 0, low, built.width, high)
    network.add_track("Metal4", track_y, xs, rail.width)
    built.networks.append(network)
    built.routes.append((rail.net, {"Metal2": _region(tech, stubs), "Metal3": _region(tech, pads)}))
    built.rails[rail.net] = ("Metal4", (0.0, low, built.width, high))


def _metal_and_cuts(layout, cell, tech):
    """A drawn cell's own metals from Metal1 to TopMetal1, merged, and its via cuts, by layer name."""
    metal, cuts = {}, {}
    for name in [VIA_STACK[0][0]] + [upper for _, _, upper in VIA_STACK]:
        layer = tech.layer(name)
        metal[name] = db.Region(cell.begin_shapes_rec(layout.layer(layer.number, layer.datatype))).merged()
    for _, via, _ in VIA_STACK:
        layer = tech.layer(via)
        cuts[via] = db.Region(cell.begin_shapes_rec(layout.layer(layer.number, layer.datatype)))
    return metal, cuts


def _grow(metal, cuts, boxes):
    """The metal that some boxes touch, followed through the vias until no via adds a piece, by layer."""
    reached = {name: metal[name].interacting(boxes[name]) for name in metal}
    count = sum(region.count() for region in reached.values())
    while True:
        for lower, via, upper in VIA_STACK:
            joining = cuts[via].interacting(reached[lower]) + cuts[via].interacting(reached[upper])
            for name in (lower, upper):
                reached[name] = metal[name].interacting(reached[name] + joining)
        grown = sum(region.count() for region in reached.values())
        if grown == count:
            return reached
        count = grown


def _trace(layout, cell, pins, tech):
    """A drawn cell's own metal on the route layers, by port, and the part that reaches no pin.

    Each pin is followed through the cell's own metals and vias from Metal1 to
    TopMetal1, and its box counts as metal of its port even where nothing is drawn.
    Returns ({port: {layer: region}}, {layer: region}) in the cell's dbu.
    """
    metal, cuts = _metal_and_cuts(layout, cell, tech)
    traced = {}
    for port in dict.fromkeys(pin.port for pin in pins):
        boxes = {name: _region(tech, [pin.box for pin in pins if pin.port == port and pin.layer == name])
                 for name in metal}
        reached = _grow(metal, cuts, boxes)
        traced[port] = {name: reached[name] + boxes[name] for name in ROUTE_LAYERS}

    # Keep what no pin reaches apart
    unknown = {}
    for name in ROUTE_LAYERS:
        known = db.Region()
        for regions in traced.values():
            known += regions[name]
        unknown[name] = metal[name] - known
    return traced, unknown


def _placed(built, placement):
    """(name, nets, (x, y, drawn)) of every tile, and of the placement's ring as tile ring."""
    placed = [(tile.name, tile.nets, built.tiles[tile.name]) for tile in placement.tiles]
    if built.ring is not None:
        placed.append((RING, {"tie": placement.ring.net}, (0.0, 0.0, built.ring)))
    return placed


def _tile_metal(built, placement, tech):
    """Every tile's own metal on the route layers as (tile, net, region) in top-cell dbu.

    The net is None for metal that reaches no pin, or only the pin of a port that the tile leaves unbound.
    """
    placed = _placed(built, placement)
    cache = built.layout.__dict__.setdefault("_doltile_traced", {})
    found = {name: [] for name in ROUTE_LAYERS}
    for tile_name, nets, (x, y, drawn) in placed:
        index = drawn.cell.cell_index()
        if index not in cache:
            cache[index] = _trace(built.layout, drawn.cell, drawn.pins, tech)
        traced, unknown = cache[index]
        move = db.Trans(tech.to_dbu(x), tech.to_dbu(y))

        # Join the ports of one net
        for name in ROUTE_LAYERS:
            by_net = {None: unknown[name].dup()}
            for port, regions in traced.items():
                by_net.setdefault(nets.get(port), db.Region()).insert(regions[name])
            for net, region in by_net.items():
                if not region.is_empty():
                    found[name].append((tile_name, net, region.transformed(move)))
    return found


def _check_routes(built, placement, tech):
    """No route touches another net or unknown tile metal, and every route keeps its space on Metal2 and Metal3."""
    space = tech.to_dbu(tech.rule("Mn.e"))
    tile_metal = _tile_metal(built, placement, tech)
    for layer_name in ROUTE_LAYERS:
        everything = db.Region(built.cell.begin_shapes_rec(_layer(built, tech, layer_name))).merged()
        for net, regions in built.routes:
            mine = everything.interacting(regions[layer_name])
            clash = [other for other, other_regions in built.routes
                     if other != net and not mine.interacting(other_regions[layer_name]).is_empty()]
            if clash:
                raise TilerError(f"{placement.name}: route {net} on {layer_name} touches net {sorted(set(clash))[0]}")

            # Refuse tile metal of another net, or of none that a pin gives
            touched = [(tile_name, other) for tile_name, other, region in tile_metal[layer_name]
                       if other != net and not mine.interacting(region).is_empty()]
            if touched:
                named = [f"net {other} in tile {tile_name}" if other is not None
                         else f"metal of no known net in tile {tile_name}" for tile_name, other in touched]
                raise TilerError(f"{placement.name}: route {net} on {layer_name} touches {' and '.join(named)}")
            near = mine.separation_check(everything - mine, space)
            if not near.is_empty():
                raise TilerError(f"{placement.name}: route {net} on {layer_name} comes nearer than "
                                 f"{tech.rule('Mn.e')} um to another shape")


def _check_rails(built, placement, tech):
    """Rails of two nets keep the wide-metal space on Metal4."""
    space = tech.rule("Mn.e")
    rails = sorted(built.rails.items(), key=lambda item: item[1][1][1])
    for (lower, (_, low_box)), (upper, (_, high_box)) in zip(rails, rails[1:]):
        if high_box[1] - low_box[3] < space - 1e-6:
            raise TilerError(f"{placement.name}: rails {lower} and {upper} are nearer than {space} um on Metal4")


def _label(built, placement, tech):
    """Each port named on its metal in the top cell: on its rail if it has one, else on a tile pin or the ring."""
    for port in placement.ports:
        found = built.rails.get(port)
        for tile in placement.tiles:
            if found:
                break
            for name, net in tile.nets.items():
                if net == port and built.tiles[tile.name][2].pins_of(name):
                    found = _pin_box(built, placement, tile.name, name)
                    break
        if found is None and placement.ring and placement.ring.net == port:
            found = _pin_box(built, placement, RING, "tie")
        if found is None:
            raise TilerError(f"{placement.name}: port {port} has no pin shape to label")
        layer, (left, bottom, right, top) = found
        _rect(built, tech, layer, left, bottom, right, top, purpose="pin")
        text = db.Text(port, db.Trans(tech.to_dbu((left + right) / 2), tech.to_dbu((bottom + top) / 2)))
        built.cell.shapes(_layer(built, tech, layer, "pin")).insert(text)
        built.labels.append((port, layer, (left, bottom, right, top)))


def _joined_pins(layout, cell, pins, tech):
    """A group number for each pin shape of a drawn cell, shared by shapes that the cell's own metal joins."""
    metal, cuts = _metal_and_cuts(layout, cell, tech)
    grown = []
    for pin in pins:
        boxes = {name: _region(tech, [pin.box]) if name == pin.layer else db.Region() for name in metal}
        reached = _grow(metal, cuts, boxes)
        grown.append({name: reached[name] + boxes[name] for name in metal})

    # Number the groups by their first shape
    groups = list(range(len(pins)))
    for index, reached in enumerate(grown):
        for earlier in range(index):
            if groups[earlier] == earlier and any(not reached[name].interacting(grown[earlier][name]).is_empty()
                                                  for name in metal):
                groups[index] = earlier
                break
    return groups


def _touch(first, second):
    """Two boxes in um share an area or a length of edge, not a corner alone."""
    left, bottom = max(first[0], second[0]), max(first[1], second[1])
    right, top = min(first[2], second[2]), min(first[3], second[3])
    return right >= left - 1e-6 and top >= bottom - 1e-6 and (right - left > 1e-6 or top - bottom > 1e-6)


def _check_reached(built, placement, tech):
    """Every net's tile pin shapes form one piece, joined by routes, rails, rings and abutting pins of the net.

    Pin shapes that a tile's own metal joins count as one. A piece of a single
    tile's group is accepted alone only where it carries a port label. Records
    what reaches each shape in built.reached.
    """
    shapes = []
    placed = _placed(built, placement)
    cache = built.layout.__dict__.setdefault("_doltile_joined", {})
    for tile_name, nets, (x, y, drawn) in placed:
        index = drawn.cell.cell_index()
        if index not in cache:
            cache[index] = _joined_pins(built.layout, drawn.cell, drawn.pins, tech)
        for number, pin in enumerate(drawn.pins):
            shapes.append({"tile": tile_name, "index": number, "port": pin.port, "net": nets.get(pin.port),
                           "layer": pin.layer, "box": _moved(pin.box, x, y),
                           "group": (tile_name, cache[index][number])})

    parent = {}

    def find(item):
        while parent.setdefault(item, item) != item:
            item = parent[item]
        return item

    def join(first, second):
        parent[find(first)] = find(second)

    # Join each tile's groups through the routes and rails that land on them, and through abutting pins
    joins = {shape["group"]: [] for shape in shapes}
    for network, tile_name, layer, box in built.landed:
        for shape in shapes:
            if shape["tile"] == tile_name and shape["layer"] == layer and shape["box"] == tuple(box):
                joins[shape["group"]].append(f"{built.networks[network].kind} {built.networks[network].net}")
                join(shape["group"], ("network", network))
    labelled = []
    for port, layer, box in built.labels:
        for shape in shapes:
            if shape["net"] == port and shape["layer"] == layer and shape["box"] == tuple(box):
                joins[shape["group"]].append(f"port {port}")
                labelled.append(shape["group"])
        if built.rails.get(port) == (layer, tuple(box)):
            labelled += [("network", index) for index, network in enumerate(built.networks)
                         if network.kind == "rail" and network.net == port]
    for i, first in enumerate(shapes):
        for second in shapes[i + 1:]:
            if first["tile"] != second["tile"] and first["layer"] == second["layer"] and first["net"] is not None \
                    and first["net"] == second["net"] and _touch(first["box"], second["box"]):
                joins[first["group"]].append(f"pin {second['tile']}.{second['port']}")
                joins[second["group"]].append(f"pin {first['tile']}.{first['port']}")
                join(first["group"], second["group"])

    # Take the piece with the most shapes as the net's own, and refuse the first shape outside it. A
    # piece of one tile's group needs a port label, since a route that lands on it alone joins nothing.
    labelled = {find(item) for item in labelled}
    pieces = {}
    for shape in shapes:
        pieces.setdefault(shape["net"], {}).setdefault(find(shape["group"]), []).append(shape)
    for net, found in pieces.items():
        main = max(found.values(), key=len)
        for root, piece in found.items():
            shape = piece[0]
            alone = len({member["group"] for member in piece}) == 1 and root not in labelled
            where = f"{placement.name}: pin {shape['tile']}.{shape['port']} on {shape['layer']} at {shape['box']} um"
            if piece is not main:
                raise TilerError(f"{where} is joined to the other pins of net {net} by no route, rail, ring or "
                                 "abutting pin")
            if alone:
                raise TilerError(f"{where} joins no other pin of net {net} and carries no port label")
    for shape in shapes:
        built.reached[(shape["tile"], shape["index"])] = sorted(set(joins[shape["group"]]))
