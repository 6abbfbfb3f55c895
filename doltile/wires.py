# Route resistance

import heapq
import json
from dataclasses import dataclass, field

CORNERS = ("typical", "high")

SPEC = "libs.doc/doc/SG13G2_os_process_spec.pdf"
MAGIC = "libs.tech/magic/ihp-sg13g2-extract.tech"


class WireError(ValueError):
    pass


@dataclass(frozen=True)
class Value:
    """Typical and high-end resistance of one layer in milliohms, and where both were read."""
    typical: int
    high: int
    source: str


# Sheet resistance in mohm/sq. The process specification gives target and max
# in section 2.13 (RSMET1 to RSMET5, RSTM1). Magic's extraction gives the same
# figures as "resist (allmN)/metalN" in its variants () and (hrhc), where its
# metal6 is TopMetal1.
SHEET = {
    "Metal1": Value(110, 135, f"{SPEC} 2.13 RSMET1; {MAGIC} resist (allm1)/metal1"),
    "Metal2": Value(88, 103, f"{SPEC} 2.13 RSMET2; {MAGIC} resist (allm2)/metal2"),
    "Metal3": Value(88, 103, f"{SPEC} 2.13 RSMET3; {MAGIC} resist (allm3)/metal3"),
    "Metal4": Value(88, 103, f"{SPEC} 2.13 RSMET4; {MAGIC} resist (allm4)/metal4"),
    "Metal5": Value(88, 103, f"{SPEC} 2.13 RSMET5; {MAGIC} resist (allm5)/metal5"),
    "TopMetal1": Value(18, 21, f"{SPEC} 2.13 RSTM1; {MAGIC} resist (allm6)/metal6"),
}

# Resistance of one cut in mohm, as Magic's "contact" lines give it in the same
# two variants. Section 2.14 of the process specification gives the same target
# and max in ohm a cut. Cont is the diffusion contact (RCM1NSD, RCM1PSD), the
# larger of the two Cont figures. Note that the high-end via is 20 ohm, more
# than twice the typical 9 ohm.
CUT = {
    "Cont": Value(17000, 22000, f"{SPEC} 2.14 RCM1NSD, RCM1PSD; {MAGIC} contact alldiffcont"),
    "Via1": Value(9000, 20000, f"{SPEC} 2.14 RVIA1; {MAGIC} contact via1"),
    "Via2": Value(9000, 20000, f"{SPEC} 2.14 RVIA2; {MAGIC} contact via2"),
    "Via3": Value(9000, 20000, f"{SPEC} 2.14 RVIA3; {MAGIC} contact via3"),
    "Via4": Value(9000, 20000, f"{SPEC} 2.14 RVIA4; {MAGIC} contact via4"),
}


def _corner(corner):
    if corner not in CORNERS:
        raise WireError(f"corner '{corner}' is not one of {', '.join(CORNERS)}")
    return corner


def sheet(layer, corner="high"):
    """Sheet resistance of a metal in ohm/sq."""
    if layer not in SHEET:
        raise WireError(f"no sheet resistance for layer '{layer}'; metals are {', '.join(SHEET)}")
    return getattr(SHEET[layer], _corner(corner)) / 1000


def cut(layer, corner="high"):
    """Resistance of one Cont or via cut in ohm."""
    if layer not in CUT:
        raise WireError(f"no cut resistance for layer '{layer}'; cuts are {', '.join(CUT)}")
    return getattr(CUT[layer], _corner(corner)) / 1000


@dataclass(frozen=True)
class Piece:
    """A straight wire or a via array between two nodes, each node (layer, x, y) in um."""
    layer: str
    start: tuple
    end: tuple
    length: float = 0.0
    width: float = 0.0
    cuts: int = 0

    def ohms(self, corner="high"):
        if not self.layer:
            raise WireError(f"piece from {self.start} to {self.end} has no layer")
        if self.layer in CUT:
            if not isinstance(self.cuts, int) or self.cuts < 1:
                raise WireError(f"{self.layer} at {self.start} has {self.cuts} cuts")
            return cut(self.layer, corner) / self.cuts
        if self.layer in SHEET:
            if not self.width > 0 or not self.length >= 0:
                raise WireError(f"{self.layer} piece from {self.start} to {self.end} is "
                                f"{self.length} um long and {self.width} um wide")
            return self.length / self.width * sheet(self.layer, corner)
        raise WireError(f"piece from {self.start} to {self.end} is on layer '{self.layer}', "
                        "which is neither a metal nor a cut")


def node(layer, x, y):
    return (layer, round(x, 4), round(y, 4))


@dataclass
class Terminal:
    """A pin of a route: its node, its own metal from the via to the pin's far end, and its stub and cuts."""
    label: str
    layer: str
    node: tuple
    metal: Piece
    stub: float = None
    cuts: int = None


@dataclass
class Network:
    """The wires and vias that the tiler drew for one route or rail, with its track width, stub width and cuts."""
    net: str
    kind: str
    pins: list = field(default_factory=list)
    pieces: list = field(default_factory=list)
    width: float = None
    stub: float = None
    cuts: int = None

    def add(self, piece):
        if piece.start != piece.end:
            self.pieces.append(piece)

    def add_pin(self, label, layer, box, at, stub=None, cuts=None):
        """A pin, with its own metal taken along its longer side from the via at (x, y)."""
        left, bottom, right, top = box
        x, y = at
        if right - left >= top - bottom:
            metal = Piece(layer, at, at, max(x - left, right - x), top - bottom)
        else:
            metal = Piece(layer, at, at, max(y - bottom, top - y), right - left)
        self.pins.append(Terminal(label, layer, node(layer, x, y), metal, stub, cuts))

    def add_track(self, layer, y, xs, width):
        """A straight track through the given points, one piece between neighbours."""
        points = sorted({round(x, 4) for x in xs})
        for low, high in zip(points, points[1:]):
            self.add(Piece(layer, node(layer, low, y), node(layer, high, y), high - low, width))

    def path(self, first, second, corner="high"):
        """Pieces on the path of least resistance between two pin nodes."""
        links = {}
        for piece in self.pieces:
            links.setdefault(piece.start, []).append((piece.end, piece))
            links.setdefault(piece.end, []).append((piece.start, piece))

        # Walk out from the first node, cheapest first
        best = {first: 0.0}
        came = {}
        queue = [(0.0, 0, first)]
        order = 1
        while queue:
            total, _, here = heapq.heappop(queue)
            if here == second:
                break
            if total > best.get(here, float("inf")):
                continue
            for there, piece in links.get(here, []):
                step = total + piece.ohms(corner)
                if step < best.get(there, float("inf")):
                    best[there] = step
                    came[there] = (here, piece)
                    heapq.heappush(queue, (step, order, there))
                    order += 1
        if second not in best:
            raise WireError(f"route {self.net}: no drawn path from {first} to {second}")

        # Trace back to the first node
        pieces = []
        here = second
        while here != first:
            here, piece = came[here]
            pieces.append(piece)
        return pieces[::-1]

    def between(self, first, second, corner="high"):
        """Series resistance in ohm between two pins, given by index."""
        return sum(piece.ohms(corner) for piece in self.path(self.pins[first].node, self.pins[second].node, corner))


def _by_layer(pieces, corner):
    split = {}
    for piece in pieces:
        split[piece.layer] = split.get(piece.layer, 0.0) + piece.ohms(corner)
    return {layer: round(value, 4) for layer, value in sorted(split.items())}


def summary(network):
    """Every pin pair of a route with its resistance at both corners and the cuts on its path."""
    pins = [{"pin": pin.label, "layer": pin.layer, "stub": pin.stub, "cuts": pin.cuts,
             "pin_metal_ohm": round(pin.metal.ohms("high"), 4),
             "pin_metal_typical_ohm": round(pin.metal.ohms("typical"), 4)} for pin in network.pins]
    pairs, far = [], {}
    for i in range(len(network.pins)):
        for j in range(i + 1, len(network.pins)):
            path = network.path(network.pins[i].node, network.pins[j].node)
            cuts = {}
            for piece in path:
                if piece.layer in CUT:
                    cuts[piece.layer] = cuts.get(piece.layer, 0) + piece.cuts
            pair = {"from": network.pins[i].label, "to": network.pins[j].label,
                    "ohm": round(network.between(i, j, "high"), 4),
                    "typical_ohm": round(network.between(i, j, "typical"), 4),
                    "layers_ohm": _by_layer(path, "high"), "cuts": cuts}
            pairs.append(pair)
            for here, there in ((i, j), (j, i)):
                if here not in far or pair["ohm"] > far[here][1]:
                    far[here] = (there, pair["ohm"])

    # Farthest pin from each pin, along the drawn path
    for i, pin in enumerate(pins):
        if i in far:
            pin["far_end"] = network.pins[far[i][0]].label
            pin["to_far_end_ohm"] = far[i][1]
    largest = max(pairs, key=lambda pair: pair["ohm"]) if pairs else None
    return {"net": network.net, "kind": network.kind, "width": network.width, "stub": network.stub,
            "cuts": network.cuts, "pins": pins, "pairs": pairs, "largest": largest}


def report(cell, networks):
    """Route resistances of one built cell, and its largest signal route at the high end."""
    routes = [summary(network) for network in networks]
    largest = None
    for route in routes:
        if route["kind"] == "route" and route["largest"]:
            if largest is None or route["largest"]["ohm"] > largest["ohm"]:
                largest = dict(route["largest"], net=route["net"])
    return {"cell": cell, "unit": "ohm", "corner": "high", "routes": routes, "largest": largest}


def save(path, data):
    with open(path, "w") as stream:
        json.dump(data, stream, indent=1, sort_keys=True)
        stream.write("\n")


def write(path, cell, networks):
    data = report(cell, networks)
    save(path, data)
    return data
