# Placement data

import json
from dataclasses import dataclass, field


class PlacementError(ValueError):
    pass


def pin_fields(pin, stub=None, cuts=None):
    """(tile, port, column, stub, cuts) of a route pin, with the route's stub and cuts where the pin gives none."""
    if not isinstance(pin, (tuple, list)) or len(pin) not in (2, 3, 5):
        raise PlacementError(f"pin {pin} is not (tile, port), (tile, port, column) "
                             "or (tile, port, column, stub, cuts)")
    tile, port, column, own_stub, own_cuts = (list(pin) + [None, None, None])[:5]
    return tile, port, column, stub if own_stub is None else own_stub, cuts if own_cuts is None else own_cuts


@dataclass
class Tile:
    """One primitive instance at (x, y) in um, with the net on each of its ports."""
    name: str
    primitive: object
    x: float
    y: float
    nets: dict


RING = "ring"


ROUTE_WIDTH = 0.2


@dataclass
class Route:
    """A net joined on a Metal3 track, reached from each pin by a Metal2 track.

    A pin is (tile name, port), or (tile name, port, column) to fix its Metal2
    track, or (tile name, port, column, stub, cuts) to give that pin its own
    stub width and cut count (column may be None). Tracks are counted in grid
    pitches from the cell's bottom edge (Metal3) and left edge (Metal2), guard
    ring included.

    width is the Metal3 track's width about its grid line, stub the width of
    each Metal2 stub, and cuts the number of cuts in every via array.
    """
    net: str
    pins: list
    track: int
    width: float = ROUTE_WIDTH
    stub: float = ROUTE_WIDTH
    cuts: int = 1


@dataclass
class Rail:
    """A supply net on a Metal4 rail across the whole cell, tapped from each pin.

    Pins are given as for a route; the tile name "ring" stands for the guard
    ring. Each pin reaches the rail by a Metal2 stub and a Via2 and Via3 stack,
    stub wide and of cuts cuts in each array.
    """
    net: str
    pins: list
    track: int
    width: float = 0.96
    stub: float = ROUTE_WIDTH
    cuts: int = 1


@dataclass
class Ring:
    kind: str           # ptap or ntap
    net: str


@dataclass
class Group:
    """Tiles that form one common-centroid group, each standing for one device (its role)."""
    name: str
    members: dict       # tile name -> role; "dummy" marks a dummy tile


@dataclass
class Placement:
    name: str
    ports: list
    tiles: list
    routes: list = field(default_factory=list)
    ring: Ring = None
    groups: list = field(default_factory=list)
    rails: list = field(default_factory=list)

    def tile(self, name):
        for tile in self.tiles:
            if tile.name == name:
                return tile
        raise PlacementError(f"{self.name}: no tile named {name}")

    def check(self):
        """Names, port bindings and exported nets agree."""
        names = [tile.name for tile in self.tiles]
        duplicate = {name for name in names if names.count(name) > 1}
        if duplicate:
            raise PlacementError(f"{self.name}: tile names used twice: {', '.join(sorted(duplicate))}")
        if RING in names:
            raise PlacementError(f"{self.name}: the tile name {RING} is kept for the placement's guard ring")
        nets = set()
        for tile in self.tiles:
            ports = set(tile.primitive.fragment().ports)
            bound = set(tile.nets)
            if ports - bound:
                raise PlacementError(f"{self.name}: tile {tile.name} leaves ports {sorted(ports - bound)} unbound")
            if bound - ports:
                raise PlacementError(f"{self.name}: tile {tile.name} has no ports {sorted(bound - ports)}")
            nets.update(tile.nets.values())
        if self.ring:
            nets.add(self.ring.net)
        for route in self.routes + self.rails:
            for pin in route.pins:
                if not isinstance(pin, (tuple, list)) or len(pin) not in (2, 3, 5):
                    raise PlacementError(f"{self.name}: route {route.net} has a pin {pin} that is not (tile, port), "
                                         "(tile, port, column) or (tile, port, column, stub, cuts)")
                tile_name, port = pin[:2]
                if tile_name == RING and isinstance(route, Rail):
                    found = self.ring.net if self.ring and port == "tie" else None
                else:
                    found = self.tile(tile_name).nets.get(port)
                if found != route.net:
                    raise PlacementError(f"{self.name}: route {route.net} reaches {tile_name}.{port}, "
                                         f"which is on net {found}")
        for group in self.groups:
            for tile_name in group.members:
                self.tile(tile_name)
        unknown = [port for port in self.ports if port not in nets]
        if unknown:
            raise PlacementError(f"{self.name}: ports {unknown} are on no tile")
        return self

    def data(self):
        """The placement as plain data."""
        return {
            "name": self.name,
            "ports": list(self.ports),
            "tiles": [{"name": tile.name, "primitive": type(tile.primitive).__name__,
                       "params": tile.primitive.params, "x": tile.x, "y": tile.y, "nets": tile.nets}
                      for tile in self.tiles],
            "routes": [{"net": route.net, "pins": [list(pin) for pin in route.pins], "track": route.track,
                        "width": route.width, "stub": route.stub, "cuts": route.cuts}
                       for route in self.routes],
            "rails": [{"net": rail.net, "pins": [list(pin) for pin in rail.pins], "track": rail.track,
                       "width": rail.width, "stub": rail.stub, "cuts": rail.cuts} for rail in self.rails],
            "ring": {"kind": self.ring.kind, "net": self.ring.net} if self.ring else None,
            "group_members": [{"name": group.name, "members": dict(group.members)} for group in self.groups],
        }

    def dumps(self):
        return json.dumps(self.data(), indent=1, sort_keys=True) + "\n"
