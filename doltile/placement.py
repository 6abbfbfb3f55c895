# Placement data

import json
from dataclasses import dataclass, field


class PlacementError(ValueError):
    pass


@dataclass
class Tile:
    """One primitive instance at (x, y) in um, with the net on each of its ports."""
    name: str
    primitive: object
    x: float
    y: float
    nets: dict


@dataclass
class Route:
    """A net joined on a Metal3 track, reached from each pin by a Metal2 track."""
    net: str
    pins: list          # (tile name, port) pairs
    track: int          # Metal3 track number, in grid pitches from the bottom edge of the cell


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
        for route in self.routes:
            for tile_name, port in route.pins:
                tile = self.tile(tile_name)
                if tile.nets.get(port) != route.net:
                    raise PlacementError(f"{self.name}: route {route.net} reaches {tile_name}.{port}, "
                                         f"which is on net {tile.nets.get(port)}")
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
            "routes": [{"net": route.net, "pins": [list(pin) for pin in route.pins], "track": route.track}
                       for route in self.routes],
            "ring": {"kind": self.ring.kind, "net": self.ring.net} if self.ring else None,
            "group_members": [{"name": group.name, "members": dict(group.members)} for group in self.groups],
        }

    def dumps(self):
        return json.dumps(self.data(), indent=1, sort_keys=True) + "\n"
