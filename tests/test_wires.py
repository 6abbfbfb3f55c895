# Route resistance

import json

import pytest

from doltile import tiler, wires
from doltile.placement import Placement, Rail, Route, Tile
from doltile.primitives import Drawn, Fragment, Pin, Primitive
from doltile.primitives.base import fmt
from doltile.tech import kit_path

PAD = (0.96, 0.72, 1.92, 1.2)
BAR = (1.34, 0.48, 1.54, 3.36)


class PinTile(Primitive):
    """A test tile of one pin shape, 2.88 by 3.84 um."""

    def __init__(self, layer, box, tech=None):
        super().__init__(tech)
        self.layer = layer
        self.box = box
        self.params = {"layer": layer, "box": list(box)}

    @property
    def name(self):
        return f"pin_{self.layer}_" + "_".join(fmt(value) for value in self.box)

    def fragment(self):
        return Fragment(("a",), [])

    def _draw(self, canvas):
        canvas.rect(self.layer, *self.box)
        return Drawn(canvas.cell, 2.88, 3.84, [Pin("a", self.layer, self.box)])


def row(xs, shapes=None, track=6, rail=False):
    shapes = shapes or [("Metal1", PAD)] * len(xs)
    tiles = [Tile(f"T{i}", PinTile(layer, box), x, 0, {"a": "n"}) for i, (x, (layer, box)) in enumerate(zip(xs, shapes))]
    pins = [(tile.name, "a") for tile in tiles]
    placement = Placement("row", ["n"], tiles)
    if rail:
        placement.rails.append(Rail("n", pins, track=track))
    else:
        placement.routes.append(Route("n", pins, track=track))
    return placement


def only_network(placement):
    (network,) = tiler.build(placement).networks
    return network


def test_straight_route_against_hand_calculation():
    # Columns at 1.44 and 11.04 um, pins at y 0.96 um, track 6 at y 2.88 um
    network = only_network(row([0, 9.6]))
    stub, trunk = 2.88 - 0.96, 11.04 - 1.44
    high = 4 * 20.0 + 2 * stub / 0.2 * 0.103 + trunk / 0.2 * 0.103
    typical = 4 * 9.0 + 2 * stub / 0.2 * 0.088 + trunk / 0.2 * 0.088
    print(f"hand: {high:.4f} ohm high, {typical:.4f} ohm typical")
    assert high == pytest.approx(86.9216)
    assert network.between(0, 1) == pytest.approx(high, rel=1e-6)
    assert network.between(0, 1, "typical") == pytest.approx(typical, rel=1e-6)
    assert network.between(1, 0) == pytest.approx(high, rel=1e-6)

    # Split by layer and count the cuts
    (pair,) = wires.summary(network)["pairs"]
    assert pair["layers_ohm"] == pytest.approx({"Via1": 40.0, "Via2": 40.0, "Metal2": 1.9776, "Metal3": 4.944})
    assert pair["cuts"] == {"Via1": 2, "Via2": 2}


def test_pin_metal_is_kept_apart():
    # The pad is 0.96 by 0.48 um with the via at its centre, so one square from via to end
    network = only_network(row([0, 9.6]))
    pins = wires.summary(network)["pins"]
    assert [pin["pin_metal_ohm"] for pin in pins] == pytest.approx([0.135, 0.135])
    assert pins[0]["to_far_end_ohm"] == pytest.approx(86.9216)


def test_route_of_three_pins_takes_each_pair_along_the_track():
    network = only_network(row([0, 4.8, 9.6]))
    near = 4 * 20.0 + 2 * 1.92 / 0.2 * 0.103 + 4.8 / 0.2 * 0.103
    assert network.between(0, 1) == pytest.approx(near, rel=1e-6)
    assert network.between(1, 2) == pytest.approx(near, rel=1e-6)
    assert network.between(0, 2) == pytest.approx(86.9216, rel=1e-6)
    summary = wires.summary(network)
    assert len(summary["pairs"]) == 3
    assert summary["pins"][0]["far_end"] == "T2.a"
    assert summary["largest"]["ohm"] == pytest.approx(86.9216)


def test_metal2_pin_under_the_track_takes_a_via2_alone():
    # Track 4 at y 1.92 um crosses the bar, so that pin has no stub and no Via1
    network = only_network(row([0, 9.6], shapes=[("Metal2", BAR), ("Metal1", PAD)], track=4))
    expected = 3 * 20.0 + (1.92 - 0.96) / 0.2 * 0.103 + 9.6 / 0.2 * 0.103
    assert network.between(0, 1) == pytest.approx(expected, rel=1e-6)
    (pair,) = wires.summary(network)["pairs"]
    assert pair["cuts"] == {"Via1": 1, "Via2": 2}

    # Take the bar from the via at y 1.92 um to its top at 3.36 um
    assert network.pins[0].metal.ohms() == pytest.approx(1.44 / 0.2 * 0.103)


def test_rail_counts_its_via3_and_metal4():
    network = only_network(row([0, 9.6], rail=True))
    assert network.kind == "rail"
    expected = 6 * 20.0 + 2 * 1.92 / 0.2 * 0.103 + 9.6 / 0.96 * 0.103
    assert network.between(0, 1) == pytest.approx(expected, rel=1e-6)
    report = wires.report("row", [network])
    assert report["largest"] is None


def test_parallel_cuts_divide():
    one = wires.Piece("Via1", ("Metal1", 0, 0), ("Metal2", 0, 0), cuts=1)
    two = wires.Piece("Via1", ("Metal1", 0, 0), ("Metal2", 0, 0), cuts=2)
    assert one.ohms() == pytest.approx(20.0)
    assert two.ohms() == pytest.approx(10.0)
    assert wires.Piece("Cont", ("Activ", 0, 0), ("Metal1", 0, 0), cuts=4).ohms("typical") == pytest.approx(4.25)


@pytest.mark.parametrize("layer", ["Metal9", "GatPoly", None, ""])
def test_unknown_or_missing_metal_refused(layer):
    piece = wires.Piece(layer, ("x", 0, 0), ("x", 1, 0), length=1.0, width=0.2)
    with pytest.raises(wires.WireError, match="no layer|neither a metal nor a cut"):
        piece.ohms()


def test_unknown_metal_in_a_route_refused():
    network = wires.Network("n", "route")
    network.add_pin("A", "Metal2", (0, 0, 0.2, 1), (0.1, 0.5))
    network.add_pin("B", "Metal2", (2, 0, 2.2, 1), (2.1, 0.5))
    network.add(wires.Piece("Metal9", ("Metal2", 0.1, 0.5), ("Metal2", 2.1, 0.5), 2.0, 0.2))
    with pytest.raises(wires.WireError, match="Metal9"):
        network.between(0, 1)


def test_unknown_layer_in_tables_refused():
    with pytest.raises(wires.WireError, match="no sheet resistance for layer 'Metal9'"):
        wires.sheet("Metal9")
    with pytest.raises(wires.WireError, match="no cut resistance for layer 'Via9'"):
        wires.cut("Via9")
    with pytest.raises(wires.WireError, match="corner 'ss'"):
        wires.sheet("Metal1", "ss")


@pytest.mark.parametrize("length, width, cuts, layer", [(1.0, 0.0, 0, "Metal2"), (-1.0, 0.2, 0, "Metal2"),
                                                        (0.0, 0.0, 0, "Via2"), (0.0, 0.0, 1.5, "Via2")])
def test_garbled_piece_refused(length, width, cuts, layer):
    piece = wires.Piece(layer, ("x", 0, 0), ("x", 1, 0), length=length, width=width, cuts=cuts)
    with pytest.raises(wires.WireError):
        piece.ohms()


def test_pins_without_a_path_refused():
    network = wires.Network("n", "route")
    network.add_pin("A", "Metal2", (0, 0, 0.2, 1), (0.1, 0.5))
    network.add_pin("B", "Metal2", (2, 0, 2.2, 1), (2.1, 0.5))
    with pytest.raises(wires.WireError, match="no drawn path"):
        network.between(0, 1)


def test_route_file_names_the_largest_route(tmp_path):
    built = tiler.build(row([0, 4.8, 9.6]))
    data = wires.write(tmp_path / "row.json", "row", built.networks)
    read = json.loads((tmp_path / "row.json").read_text())
    assert read == json.loads(json.dumps(data))
    assert read["largest"]["net"] == "n"
    assert read["largest"]["ohm"] == pytest.approx(86.9216)
    assert (read["largest"]["from"], read["largest"]["to"]) == ("T0.a", "T2.a")


def magic_values():
    """Resistances of the kit's Magic extraction in milliohms, by variant line."""
    path = kit_path() / wires.MAGIC
    text = path.read_text()
    assert "Resistances are in milliohms per square" in text
    values, variant = {}, None
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["variants"]:
            variant = fields[1]
        elif variant and len(fields) == 3 and fields[0] in ("resist", "contact") and fields[2].isdigit():
            values.setdefault(variant, {})[fields[1]] = int(fields[2])
    return values


def test_table_agrees_with_magic():
    values = magic_values()
    typical, high = values["(),(lvs)"], values["(hrhc),(hrlc)"]
    names = {"Metal1": "(allm1)/metal1", "Metal2": "(allm2)/metal2", "Metal3": "(allm3)/metal3",
             "Metal4": "(allm4)/metal4", "Metal5": "(allm5)/metal5", "TopMetal1": "(allm6)/metal6",
             "Cont": "alldiffcont", "Via1": "via1", "Via2": "via2", "Via3": "via3", "Via4": "via4"}
    for layer, key in names.items():
        value = wires.SHEET.get(layer) or wires.CUT[layer]
        print(f"{layer}: {value.typical} and {value.high} mohm against Magic {typical[key]} and {high[key]}")
        assert (value.typical, value.high) == (typical[key], high[key]), layer


def test_wide_route_with_via_arrays_against_hand_calculation():
    # Stubs and track 0.96 um wide, two cuts in every via array
    placement = row([0, 9.6])
    route = placement.routes[0]
    route.width, route.stub, route.cuts = 0.96, 0.96, 2
    network = only_network(placement)
    stub, trunk = 2.88 - 0.96, 11.04 - 1.44
    high = 4 * 20.0 / 2 + 2 * stub / 0.96 * 0.103 + trunk / 0.96 * 0.103
    typical = 4 * 9.0 / 2 + 2 * stub / 0.96 * 0.088 + trunk / 0.96 * 0.088
    print(f"hand: {high:.4f} ohm high, {typical:.4f} ohm typical")
    assert high == pytest.approx(41.442)
    assert network.between(0, 1) == pytest.approx(high, rel=1e-6)
    assert network.between(0, 1, "typical") == pytest.approx(typical, rel=1e-6)

    # The route file records the width, the stubs and the cuts on the path
    summary = wires.summary(network)
    assert (summary["width"], summary["stub"], summary["cuts"]) == (0.96, 0.96, 2)
    assert [(pin["stub"], pin["cuts"]) for pin in summary["pins"]] == [(0.96, 2), (0.96, 2)]
    (pair,) = summary["pairs"]
    assert pair["cuts"] == {"Via1": 4, "Via2": 4}


def test_rail_taps_with_via_arrays():
    placement = row([0, 9.6], rail=True)
    rail = placement.rails[0]
    rail.stub, rail.cuts = 0.96, 2
    network = only_network(placement)
    expected = 6 * 20.0 / 2 + 2 * 1.92 / 0.96 * 0.103 + 9.6 / 0.96 * 0.103
    assert network.between(0, 1) == pytest.approx(expected, rel=1e-6)
