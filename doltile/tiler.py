# Tiler

import json
import math
from dataclasses import dataclass, field

import klayout.db as db

from . import tech as techmod
from . import wires
from .placement import RING, PlacementError
from .primitives import GuardRing

ROUTE_WIDTH = 0.2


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
    for i, first in enumerate(names):
        x1, y1, a = drawn[first]
        for second in names[i + 1:]:
            x2, y2, b = drawn[second]
            if x1 < x2 + b.width - 1e-6 and x2 < x1 + a.width - 1e-6 and y1 < y2 + b.height - 1e-6 and y2 < y1 + a.height - 1e-6:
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
    return built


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


def _pin_box(built, placement, tile_name, port):
    if tile_name == RING:
        if built.ring is None:
            raise TilerError(f"{placement.name}: a rail reaches the ring, but the placement has none")
        pin = built.ring.pins_of("tie")[0]
        return pin.layer, pin.box
    x, y, drawn = built.tiles[tile_name]
    pins = drawn.pins_of(port)
    if not pins:
        raise TilerError(f"{placement.name}: tile {tile_name} has no pin shape for port {port}")
    pin = pins[0]
    left, bottom, right, top = pin.box
    return pin.layer, (round(left + x, 4), round(bottom + y, 4), round(right + x, 4), round(top + y, 4))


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
    if len(pin) == 3:
        label += f"@{pin[2]}"
    taken = {terminal.label for terminal in network.pins}
    if label in taken:
        label += f"#{len(network.pins)}"
    return label


def _stub(built, placement, net, pin, track_y, tech, network):
    """Metal2 from a pin to a track height, with a Via1 where the pin is Metal1 and a Via2 on the track.

    The pieces it draws go into the route's network, from the via on the pin
    up to the Metal3 node on the track.
    """
    rule = tech.rule
    pitch = tech.pitch
    half = rule("V1.a") / 2
    tile_name, port = pin[:2]
    layer, (left, bottom, right, top) = _pin_box(built, placement, tile_name, port)
    if layer not in ("Metal1", "Metal2"):
        raise TilerError(f"{placement.name}: pin {tile_name}.{port} is on {layer}, not Metal1 or Metal2")

    # Grid line through the pin with room for a via: the given column, or the nearest to its centre
    margin = half + (rule("V1.c") if layer == "Metal1" else rule("Mn.c"))
    lines = list(range(math.ceil((left + margin) / pitch - 1e-6), math.floor((right - margin) / pitch + 1e-6) + 1))
    if len(pin) == 3:
        if pin[2] not in lines:
            raise TilerError(f"{placement.name}: Metal2 track {pin[2]} of {net} does not cross pin {tile_name}.{port} "
                             "with room for a via")
        column = pin[2]
    elif lines:
        centre = (left + right) / 2 / pitch
        column = min(lines, key=lambda line: (abs(line - centre), line))
    else:
        raise TilerError(f"{placement.name}: pin {tile_name}.{port} is crossed by no Metal2 track")
    x = round(column * pitch, 4)
    y = round((bottom + top) / 2, 4)
    label = _pin_label(network, pin)
    box = (left, bottom, right, top)
    up = wires.Piece("Via2", wires.node("Metal2", x, track_y), wires.node("Metal3", x, track_y), cuts=1)
    if layer == "Metal1":
        if top - bottom < rule("V1.a") + 2 * rule("V1.c1") - 1e-6:
            raise TilerError(f"{placement.name}: pin {tile_name}.{port} is too low for a Via1")
        _rect(built, tech, "Via1", x - half, y - half, x + half, y + half)
        network.add(wires.Piece("Via1", wires.node("Metal1", x, y), wires.node("Metal2", x, y), cuts=1))

    # Via2 straight onto a Metal2 pin that the track crosses
    if layer == "Metal2" and bottom + rule("Vn.c") - 1e-6 <= track_y - half and track_y + half <= top - rule("Vn.c") + 1e-6:
        _rect(built, tech, "Via2", x - half, track_y - half, x + half, track_y + half)
        network.add_pin(label, layer, box, (x, track_y))
        network.add(up)
        return x, (round(x - half, 4), round(track_y - half, 4), round(x + half, 4), round(track_y + half, 4))

    # Stub with end caps, long enough for the area rule
    least = rule("Mn.d") / ROUTE_WIDTH
    low, high = min(y, track_y) - half - rule("Vn.c1"), max(y, track_y) + half + rule("Vn.c1")
    if high - low < least:
        high = low + tech.snap(least)
    stub = (round(x - ROUTE_WIDTH / 2, 4), round(low, 4), round(x + ROUTE_WIDTH / 2, 4), round(high, 4))
    _rect(built, tech, "Metal2", *stub)
    _rect(built, tech, "Via2", x - half, track_y - half, x + half, track_y + half)

    # Count the stub from via centre to via centre, since its end caps carry no current
    network.add_pin(label, layer, box, (x, y))
    network.add(wires.Piece("Metal2", wires.node("Metal2", x, y), wires.node("Metal2", x, track_y),
                            round(abs(track_y - y), 4), ROUTE_WIDTH))
    network.add(up)
    return x, stub


def _route(built, placement, route, tech):
    """Metal2 up or down from each pin to the Metal3 track, then along it."""
    rule = tech.rule
    if len(route.pins) < 2:
        raise TilerError(f"{placement.name}: route {route.net} joins fewer than two pins")
    track_y = _track_y(built, placement, route.net, route.track, tech)
    half = rule("Vn.a") / 2
    network = wires.Network(route.net, "route")
    xs, stubs = [], []
    for pin in route.pins:
        x, stub = _stub(built, placement, route.net, pin, track_y, tech, network)
        xs.append(x)
        stubs.append(stub)

    # Metal3 along the track
    least = rule("Mn.d") / ROUTE_WIDTH
    left, right = min(xs) - half - rule("Vn.c1"), max(xs) + half + rule("Vn.c1")
    if right - left < least:
        right = left + tech.snap(least)
    trunk = (round(left, 4), round(track_y - ROUTE_WIDTH / 2, 4), round(right, 4), round(track_y + ROUTE_WIDTH / 2, 4))
    _rect(built, tech, "Metal3", *trunk)
    built.routes.append((route.net, {"Metal2": _region(tech, stubs), "Metal3": _region(tech, [trunk])}))
    network.add_track("Metal3", track_y, xs, ROUTE_WIDTH)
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
    half = rule("Vn.a") / 2
    pad_half = max(half + rule("Vn.c1"), tech.snap(math.sqrt(rule("Mn.d")) / 2))
    network = wires.Network(rail.net, "rail")
    xs, stubs, pads = [], [], []
    for pin in rail.pins:
        x, stub = _stub(built, placement, rail.net, pin, track_y, tech, network)
        xs.append(x)
        stubs.append(stub)
        pads.append((round(x - pad_half, 4), round(track_y - pad_half, 4), round(x + pad_half, 4), round(track_y + pad_half, 4)))
        _rect(built, tech, "Metal3", *pads[-1])
        _rect(built, tech, "Via3", x - half, track_y - half, x + half, track_y + half)
        network.add(wires.Piece("Via3", wires.node("Metal3", x, track_y), wires.node("Metal4", x, track_y), cuts=1))
    _rect(built, tech, "Metal4", 0, low, built.width, high)
    network.add_track("Metal4", track_y, xs, rail.width)
    built.networks.append(network)
    built.routes.append((rail.net, {"Metal2": _region(tech, stubs), "Metal3": _region(tech, pads)}))
    built.rails[rail.net] = ("Metal4", (0.0, low, built.width, high))


def _check_routes(built, placement, tech):
    """No route touches another net, and every route keeps its space on Metal2 and Metal3."""
    space = tech.to_dbu(tech.rule("Mn.e"))
    for layer_name in ("Metal2", "Metal3"):
        everything = db.Region(built.cell.begin_shapes_rec(_layer(built, tech, layer_name))).merged()
        foreign_pins = []
        for tile in placement.tiles:
            x, y, drawn = built.tiles[tile.name]
            for pin in drawn.pins:
                if pin.layer == layer_name:
                    box = db.Box(*[tech.to_dbu(v) for v in (pin.box[0] + x, pin.box[1] + y, pin.box[2] + x, pin.box[3] + y)])
                    foreign_pins.append((tile.nets[pin.port], box))
        for net, regions in built.routes:
            mine = everything.interacting(regions[layer_name])
            clash = [other for other, other_regions in built.routes
                     if other != net and not mine.interacting(other_regions[layer_name]).is_empty()]
            clash += [pin_net for pin_net, box in foreign_pins
                      if pin_net != net and not mine.interacting(db.Region(box)).is_empty()]
            if clash:
                raise TilerError(f"{placement.name}: route {net} on {layer_name} touches net {sorted(set(clash))[0]}")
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
