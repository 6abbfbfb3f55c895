# Tiler

import math

import klayout.db as db
import pytest

from doltile import tiler
from doltile.placement import Group, Placement, PlacementError, Rail, Ring, Route, Tile
from doltile.primitives import CapArray, Drawn, Fragment, GuardRing, MosUnit, Pair, Pin, Primitive, enclose
from doltile.primitives import Strap as BareStrap


PAIR_NETS = {"da": "da", "db": "db", "ga": "ga", "gb": "gb", "sa": "sa", "sb": "sb", "b": "vss"}


def unit_tile(name, x, y, nets=None):
    unit = MosUnit("nmos", w=2.0, l=0.13, nf=2)
    return Tile(name, unit, x, y, nets or {"d": f"{name}_d", "g": f"{name}_g", "s": "vss", "b": "vss"})


def two_units(tech, second_x=None, **placement):
    first = unit_tile("M1", 0, 0)
    width = first.primitive.draw(db.Layout()).width
    second = unit_tile("M2", width if second_x is None else second_x, 0)
    ports = placement.pop("ports", ["M1_d", "M1_g", "M2_d", "M2_g", "vss"])
    return Placement("row", ports, [first, second], **placement)


def own_sources(placement):
    """Each unit's source on a net of its own, exported in place of a shared vss."""
    for tile in placement.tiles:
        tile.nets["s"] = f"{tile.name}_s"

    # Drop vss where no ring carries it, since a unit's body has no pin
    kept = [port for port in placement.ports if port != "vss" or placement.ring]
    placement.ports = kept + [f"{tile.name}_s" for tile in placement.tiles]
    return placement


def tapped_sources(tech):
    """Two units in a vss ring, both sources tapped with the ring on a vss rail."""
    return railed(tech, [Rail("vss", [("ring", "tie"), ("M1", "s"), ("M2", "s")], track=1)])


def test_abutted_tiles_accepted(tech):
    built = tiler.build(own_sources(two_units(tech)))
    assert built.width == pytest.approx(2 * built.tiles["M1"][2].width)


def test_off_grid_tile_refused(tech):
    placement = two_units(tech, second_x=5.0)
    with pytest.raises(tiler.TilerError, match="off the"):
        tiler.build(placement)


def test_overlapping_tiles_refused(tech):
    placement = two_units(tech, second_x=tech.pitch)
    with pytest.raises(tiler.TilerError, match="overlap"):
        tiler.build(placement)


def test_unbound_port_refused(tech):
    placement = two_units(tech)
    del placement.tiles[0].nets["g"]
    with pytest.raises(tiler.TilerError, match="unbound"):
        tiler.build(placement)


def test_unknown_port_refused():
    placement = Placement("one", ["d"], [unit_tile("M1", 0, 0)])
    placement.tiles[0].nets["x"] = "d"
    with pytest.raises(PlacementError, match="no ports"):
        placement.check()


def test_duplicate_tile_names_refused(tech):
    placement = two_units(tech)
    placement.tiles[1].name = "M1"
    with pytest.raises(tiler.TilerError, match="twice"):
        tiler.build(placement)


def test_ports_are_labelled_in_top_cell(tech):
    built = tiler.build(tapped_sources(tech))
    texts = set()
    for index in built.layout.layer_indexes():
        for shape in built.cell.shapes(index).each():
            if shape.is_text():
                texts.add(shape.text.string)
    assert texts == {"M1_d", "M1_g", "M2_d", "M2_g", "vss"}


def test_ring_moves_array_by_its_band(tech):
    built = tiler.build(tapped_sources(tech))
    x, y, _ = built.tiles["M1"]
    assert x == pytest.approx(y) and x > 0


def test_route_joins_two_gates(tech):
    placement = own_sources(two_units(tech, ports=["M1_d", "M2_d", "gate", "vss"]))
    placement.tiles[0].nets["g"] = "gate"
    placement.tiles[1].nets["g"] = "gate"
    placement.routes.append(Route("gate", [("M1", "g"), ("M2", "g")], track=2))
    built = tiler.build(placement)
    metal3 = db.Region(built.cell.begin_shapes_rec(built.layout.layer(30, 0)))
    assert metal3.count() == 1
    vias = db.Region(built.cell.begin_shapes_rec(built.layout.layer(19, 0)))
    assert vias.count() == 2


def test_routes_on_one_track_refused(tech):
    placement = two_units(tech, ports=["gate", "drain", "vss"])
    for tile in placement.tiles:
        tile.nets.update({"g": "gate", "d": "drain"})
    placement.routes.append(Route("gate", [("M1", "g"), ("M2", "g")], track=2))
    placement.routes.append(Route("drain", [("M1", "d"), ("M2", "d")], track=2))
    with pytest.raises(tiler.TilerError, match="touches|nearer"):
        tiler.build(placement)


def test_route_to_wrong_net_refused(tech):
    placement = two_units(tech)
    placement.routes.append(Route("M1_g", [("M1", "g"), ("M2", "g")], track=2))
    with pytest.raises(tiler.TilerError, match="on net"):
        tiler.build(placement)


def test_route_track_outside_cell_refused(tech):
    placement = two_units(tech, ports=["M1_d", "M2_d", "gate", "vss"])
    placement.tiles[0].nets["g"] = placement.tiles[1].nets["g"] = "gate"
    placement.routes.append(Route("gate", [("M1", "g"), ("M2", "g")], track=400))
    with pytest.raises(tiler.TilerError, match="outside"):
        tiler.build(placement)


def test_route_across_pair_bus_refused(tech):
    # A Metal2 stub from a bus up to a track above crosses the other buses
    pair = Pair("nmos", w=4.0, l=0.13, nf=1)
    nets = dict(PAIR_NETS)
    tile = Tile("P", pair, 0, 0, nets)
    drawn = pair.draw(db.Layout())
    (gate_bus,) = drawn.pins_of("ga")
    track = int((gate_bus.box[1] + gate_bus.box[3]) / 2 / tech.pitch)
    placement = Placement("p", list(nets.values()), [tile],
                          routes=[Route("sa", [("P", "sa"), ("P", "sa")], track=track)])
    with pytest.raises(tiler.TilerError, match="touches"):
        tiler.build(placement)


def twin_pairs(right_nets):
    pair = Pair("nmos", w=4.0, l=0.13, nf=1)
    width = pair.draw(db.Layout()).width
    ports = sorted(set(PAIR_NETS.values()) | set(right_nets.values()))
    return Placement("twin", ports, [Tile("P1", pair, 0, 0, dict(PAIR_NETS)), Tile("P2", pair, width, 0, right_nets)])


def test_abutting_buses_of_two_nets_refused(tech):
    # Two pairs side by side: their Metal2 buses meet at the shared edge
    right = {port: net if net == "vss" else net + "2" for port, net in PAIR_NETS.items()}
    with pytest.raises(tiler.TilerError, match="meet on Metal2"):
        tiler.build(twin_pairs(right))


def test_abutting_ties_of_one_net_accepted(tech):
    # Check the abutment alone, because nothing can reach the ties between the pairs
    placement = twin_pairs(dict(PAIR_NETS))
    layout = db.Layout()
    layout.dbu = tech.dbu
    drawn = {tile.name: (tile.x, tile.y, tile.primitive.draw(layout)) for tile in placement.tiles}
    print("two pairs of one set of nets side by side, abutment only")
    tiler._check_abutment(placement, drawn, layout, tech)


def test_ties_between_two_pairs_refused_as_a_loose_piece(tech):
    print("two pairs of one set of nets side by side in a vss ring")
    placement = twin_pairs(dict(PAIR_NETS))
    placement.ring = Ring("ptap", "vss")
    message = refusal(placement)
    assert "pin P1.b" in message and "by no route, rail, ring or abutting pin" in message


def test_placement_data_holds_boxes_and_units(tech, tmp_path):
    placement = own_sources(two_units(tech))
    built = tiler.build(placement)
    data = built.data(placement)
    assert [entry["name"] for entry in data["tiles"]] == ["M1", "M2"]
    assert data["tiles"][1]["box"][0] == pytest.approx(data["tiles"][0]["box"][2])
    assert data["tiles"][0]["primitive"] == "MosUnit"
    built.write(tmp_path / "row.gds", tmp_path / "row.json", placement)
    assert (tmp_path / "row.gds").stat().st_size > 0


def test_placement_data_holds_centroid_groups(tech):
    pair = Pair("nmos", w=4.0, l=0.13, nf=1)
    placement = Placement("p", sorted(set(PAIR_NETS.values())), [Tile("P", pair, 0, 0, dict(PAIR_NETS))],
                          ring=Ring("ptap", "vss"))
    data = tiler.build(placement).data(placement)
    (group,) = data["groups"]
    assert group["name"] == "P"
    assert [unit[0] for unit in group["units"]] == ["dummy", "a", "b", "b", "a", "dummy"]


def test_placement_group_takes_tile_roles(tech):
    placement = own_sources(two_units(tech, groups=[Group("mirror", {"M1": "master", "M2": "out"})]))
    data = tiler.build(placement).data(placement)
    (group,) = data["groups"]
    assert [unit[0] for unit in group["units"]] == ["master", "out"]
    assert group["units"][1][1] > group["units"][0][1]


def test_group_of_unknown_tile_refused(tech):
    placement = two_units(tech, groups=[Group("mirror", {"M1": "master", "M9": "out"})])
    with pytest.raises(tiler.TilerError, match="no tile named M9"):
        tiler.build(placement)


def gate_route_placement(tech, pins, track=2):
    placement = own_sources(two_units(tech, ports=["M1_d", "M2_d", "gate", "vss"]))
    placement.tiles[0].nets["g"] = placement.tiles[1].nets["g"] = "gate"
    placement.routes.append(Route("gate", pins, track=track))
    return placement


def metal2_columns(built, tech):
    stubs = db.Region(built.cell.begin_shapes_rec(built.layout.layer(10, 0)))
    return sorted(round(box.center().x * tech.dbu / tech.pitch, 6) for box in (polygon.bbox() for polygon in stubs.each())
                  if box.width() == tech.to_dbu(tiler.ROUTE_WIDTH))


def test_route_takes_given_metal2_column(tech):
    free = metal2_columns(tiler.build(gate_route_placement(tech, [("M1", "g"), ("M2", "g")])), tech)
    built = tiler.build(gate_route_placement(tech, [("M1", "g"), ("M2", "g", int(free[1]))]))
    assert metal2_columns(built, tech) == free


def test_route_column_off_the_pin_refused(tech):
    placement = gate_route_placement(tech, [("M1", "g", 0), ("M2", "g")])
    with pytest.raises(tiler.TilerError, match="does not cross pin M1.g"):
        tiler.build(placement)


def test_route_pin_of_three_fields_only(tech):
    placement = gate_route_placement(tech, [("M1", "g", 2, 3), ("M2", "g")])
    with pytest.raises(tiler.TilerError, match="not \\(tile, port\\)"):
        tiler.build(placement)


def railed(tech, rails):
    placement = two_units(tech, ring=Ring("ptap", "vss"), ports=["M1_d", "M1_g", "M2_d", "M2_g", "vss"])
    placement.rails = rails
    return placement


def test_rail_spans_the_cell_on_metal4(tech):
    built = tiler.build(own_sources(railed(tech, [Rail("vss", [("ring", "tie")], track=1)])))
    metal4 = list(db.Region(built.cell.begin_shapes_rec(built.layout.layer(50, 0))).each())
    assert len(metal4) == 1
    box = metal4[0].bbox()
    assert (box.left, box.right) == (0, tech.to_dbu(built.width))
    assert box.height() == tech.to_dbu(0.96)
    assert db.Region(built.cell.begin_shapes_rec(built.layout.layer(49, 0))).count() == 1
    assert ("vss", "Metal4", (0.0, 0.0, built.width, 0.96)) in built.labels


def test_rail_taps_every_pin(tech):
    placement = railed(tech, [Rail("vss", [("ring", "tie"), ("M1", "s"), ("M2", "s")], track=1)])
    for tile in placement.tiles:
        tile.nets["s"] = "vss"
    built = tiler.build(placement)
    assert db.Region(built.cell.begin_shapes_rec(built.layout.layer(49, 0))).count() == 3


def test_rail_to_wrong_net_refused(tech):
    with pytest.raises(tiler.TilerError, match="on net M1_d"):
        tiler.build(railed(tech, [Rail("vss", [("M1", "d")], track=1)]))


def test_rail_outside_cell_refused(tech):
    with pytest.raises(tiler.TilerError, match="leaves the cell"):
        tiler.build(railed(tech, [Rail("vss", [("ring", "tie")], track=1, width=1.44)]))


def test_rails_too_near_refused(tech):
    placement = railed(tech, [Rail("vss", [("ring", "tie")], track=1), Rail("M1_d", [("M1", "d")], track=3)])
    with pytest.raises(tiler.TilerError, match="nearer than"):
        tiler.build(placement)


def test_rails_of_two_nets_at_their_space_accepted(tech):
    # 1.44 um apart, 0.96 um wide: the rails keep 0.48 um between them
    placement = railed(tech, [Rail("vss", [("ring", "tie")], track=1), Rail("M1_d", [("M1", "d")], track=4)])
    tiler.build(own_sources(placement))


def test_rail_to_missing_ring_refused(tech):
    placement = two_units(tech)
    placement.rails = [Rail("vss", [("ring", "tie")], track=1)]
    with pytest.raises(tiler.TilerError, match="on net None"):
        tiler.build(placement)


def test_track_over_a_bus_takes_it_with_a_via_alone(tech):
    # The drain bus da lies on a track, so no Metal2 stub crosses the other buses
    pair = Pair("nmos", w=4.0, l=0.13, nf=1)
    drawn = pair.draw(db.Layout())
    (bus,) = drawn.pins_of("da")
    band = GuardRing("ptap", 1.0, 1.0).band
    track = round((band + (bus.box[1] + bus.box[3]) / 2) / tech.pitch, 6)
    assert track == int(track)
    unit = MosUnit("nmos", w=2.0, l=0.13, nf=2)

    # Ring the pair so that both dummy ties reach vss, and keep the unit's source apart
    inner = Tile("P", pair, band, band, dict(PAIR_NETS))
    placement = Placement("p", sorted(set(PAIR_NETS.values()) | {"u_g", "u_s"}),
                          [inner, enclose("R", "ptap", "vss", [inner]),
                           Tile("U", unit, round(drawn.width + 2 * band, 4), band,
                                {"d": "da", "g": "u_g", "s": "u_s", "b": "vss"})],
                          routes=[Route("da", [("P", "da"), ("U", "d")], track=int(track))])
    built = tiler.build(placement)
    assert db.Region(built.cell.begin_shapes_rec(built.layout.layer(29, 0))).count() == 2


def test_every_pair_bus_lies_on_a_track(tech):
    for w, nf in ((4.0, 1), (22.0, 5), (3.0, 2)):
        drawn = Pair("nmos", w=w, l=0.13, nf=nf).draw(db.Layout())
        for pin in drawn.pins:
            if pin.layer == "Metal2":
                centre = (pin.box[1] + pin.box[3]) / 2 / tech.pitch
                assert centre == pytest.approx(round(centre)), (w, nf, pin.port)


class EdgeMetal(Primitive):
    """A test tile with one metal bar across its whole width."""

    ports = ("a",)

    def __init__(self, layer, tech=None):
        super().__init__(tech)
        self.layer = layer
        self.params = {"layer": layer}

    @property
    def name(self):
        return f"edge_{self.layer}"

    def fragment(self):
        return Fragment(self.ports, [])

    def _draw(self, canvas):
        canvas.rect(self.layer, 0, 0.96, 2.88, 2.88)
        return Drawn(canvas.cell, 2.88, 3.84, [Pin("a", "Metal2", (1.44, 0.96, 2.4, 2.88))])


@pytest.mark.parametrize("layer", ["Metal4", "Metal5", "TopMetal1"])
def test_upper_metal_meeting_a_neighbour_refused(tech, layer):
    tiles = [Tile("E1", EdgeMetal(layer), 0, 0, {"a": "a"}), Tile("E2", EdgeMetal(layer), 2.88, 0, {"a": "b"})]
    with pytest.raises(tiler.TilerError, match=f"meet on {layer}"):
        tiler.build(Placement("edge", ["a", "b"], tiles))


def test_top_plate_near_a_neighbour_refused(tech):
    # The capacitor keeps only half of TM1.b between its top plate and its edge
    cap = CapArray(w=5.0, l=5.0)
    tiles = [Tile("E", EdgeMetal("TopMetal1"), 0, 0, {"a": "a"}), Tile("C", cap, 2.88, 0, {"top": "t", "bottom": "b"})]
    with pytest.raises(tiler.TilerError, match="meet on TopMetal1"):
        tiler.build(Placement("edge", ["a", "t", "b"], tiles))


def test_capacitor_arrays_abut(tech):
    cap = CapArray(w=5.0, l=5.0)
    width = cap.draw(db.Layout()).width
    tiles = [Tile("C1", cap, 0, 0, {"top": "a", "bottom": "b"}), Tile("C2", cap, width, 0, {"top": "c", "bottom": "d"})]
    tiler.build(Placement("caps", ["a", "b", "c", "d"], tiles))


# Wide tracks, stubs and via arrays

class Pad(Primitive):
    """A test tile of one pin of a given layer and box, 3.84 by 4.8 um."""

    ports = ("a",)

    def __init__(self, layer, box, tech=None):
        super().__init__(tech)
        self.layer, self.box = layer, box
        self.params = {"layer": layer, "box": list(box)}

    @property
    def name(self):
        return f"pad_{self.layer}_" + "_".join(str(value).replace(".", "p") for value in self.box)

    def fragment(self):
        return Fragment(self.ports, [])

    def _draw(self, canvas):
        canvas.rect(self.layer, *self.box)
        return Drawn(canvas.cell, 3.84, 4.8, [Pin("a", self.layer, self.box)])


PAD = ("Metal1", (0.96, 0.72, 1.92, 1.2))


def pad_route(pads=(PAD, PAD), **route):
    tiles = [Tile(f"T{i}", Pad(*pad), 3.84 * 3 * i, 0, {"a": "n"}) for i, pad in enumerate(pads)]
    pins = route.pop("pins", None) or [(tile.name, "a") for tile in tiles]
    return Placement("pads", ["n"], tiles, routes=[Route("n", pins, route.pop("track", 6), **route)])


def layer_boxes(built, number):
    region = db.Region(built.cell.begin_shapes_rec(built.layout.layer(number, 0)))
    return [polygon.bbox() for polygon in region.each()]


def test_wide_route_draws_its_width_and_cuts(tech):
    built = tiler.build(pad_route(width=0.96, stub=0.96, cuts=2))
    (trunk,) = layer_boxes(built, 30)
    assert trunk.height() == tech.to_dbu(0.96)
    assert len(layer_boxes(built, 19)) == 4 and len(layer_boxes(built, 29)) == 4
    stubs = layer_boxes(built, 10)
    assert [stub.width() for stub in stubs] == [tech.to_dbu(0.96)] * 2


def test_cuts_that_fit_the_stub_accepted(tech):
    # A stub 0.96 um wide holds two cuts of 0.19 um at 0.22 um, and not three
    tiler.build(pad_route(stub=0.96, cuts=2))
    with pytest.raises(tiler.TilerError, match="room for 3 cuts"):
        tiler.build(pad_route(stub=0.96, cuts=3))


@pytest.mark.parametrize("field", ["width", "stub"])
def test_route_below_least_width_refused(tech, field):
    tiler.build(pad_route(**{field: 0.2}))
    with pytest.raises(tiler.TilerError, match="below Mn.a"):
        tiler.build(pad_route(**{field: 0.19}))


@pytest.mark.parametrize("cuts", [0, 1.5, True])
def test_cut_count_not_a_count_refused(tech, cuts):
    with pytest.raises(tiler.TilerError, match="not a count"):
        tiler.build(pad_route(cuts=cuts))


def test_pin_of_five_fields_sets_its_own_stub_and_cuts(tech):
    built = tiler.build(pad_route(pins=[("T0", "a", None, 0.96, 2), ("T1", "a")]))
    assert len(layer_boxes(built, 19)) == 3
    assert sorted(stub.width() for stub in layer_boxes(built, 10)) == [tech.to_dbu(0.2), tech.to_dbu(0.96)]


def test_large_array_takes_the_wider_space(tech):
    # Sixteen cuts on a Metal2 pad under a wide track: four rows of four at Vn.b1
    pad = ("Metal2", (0.48, 0.48, 2.88, 3.36))
    built = tiler.build(pad_route(pads=(pad, PAD), track=4, width=2.88, stub=2.4, cuts=16,
                                  pins=[("T0", "a", 3), ("T1", "a", None, 0.2, 1)]))
    cuts = layer_boxes(built, 29)
    on_pad = sorted((box for box in cuts if box.right <= tech.to_dbu(2.88)), key=lambda box: (box.bottom, box.left))
    assert len(on_pad) == 16
    step = on_pad[1].left - on_pad[0].left
    print(f"cut pitch {step * tech.dbu:.3f} um")
    assert step == tech.to_dbu(tech.rule("Vn.a") + tech.rule("Vn.b1"))


def test_track_past_the_cell_edge_refused(tech):
    with pytest.raises(tiler.TilerError, match="leaves the cell"):
        tiler.build(pad_route(track=9, width=1.92))


# Ring tiles

def ringed(tech, inset=0.0):
    unit = MosUnit("nmos", w=2.0, l=0.13, nf=2)
    band = GuardRing("ptap", 1.0, 1.0).band
    inner = Tile("M1", unit, band + inset, band, {"d": "d", "g": "g", "s": "s", "b": "vss"})
    ring = enclose("R", "ptap", "vss", [Tile("M1", unit, band, band, {})])
    return Placement("ringed", ["d", "g", "s", "vss"], [ring, inner])


def test_tile_inside_a_ring_tile_accepted(tech):
    built = tiler.build(ringed(tech))
    x, y, _ = built.tiles["R"]
    assert (x, y) == (0.0, 0.0)


def test_tile_reaching_into_a_ring_band_refused(tech):
    with pytest.raises(tiler.TilerError, match="overlap"):
        tiler.build(ringed(tech, inset=-tech.pitch))


def test_ring_tile_side_nearest_the_track_is_tapped(tech):
    placement = ringed(tech)
    ring = placement.tiles[0]
    height = ring.primitive.draw(db.Layout()).height
    track = int(round(height / tech.pitch)) - 1
    placement.tiles[1].nets["s"] = "vss"
    placement.routes.append(Route("vss", [("R", "tie", 2), ("M1", "s")], track))
    placement.ports = ["d", "g", "vss"]
    built = tiler.build(placement)
    (via,) = [box for box in layer_boxes(built, 19) if box.left == tech.to_dbu(2 * tech.pitch) - tech.to_dbu(0.095)]
    print(f"Via1 on the ring at y {via.center().y * tech.dbu:.3f} um of {height} um")
    assert via.center().y * tech.dbu > height / 2


# Tile metal of other nets

def cap_between_pads(tech, net, track, width=tiler.ROUTE_WIDTH, pins=None):
    """A cap_cmim array between two pads of one net, with a route of that net on the given track."""
    cap = CapArray(w=5.0, l=5.0)
    cap_width = cap.draw(db.Layout()).width
    tiles = [Tile("T0", Pad(*PAD), 0, 0, {"a": net}), Tile("C", cap, 3.84, 0, {"top": "t", "bottom": "b"}),
             Tile("T1", Pad(*PAD), round(3.84 + cap_width, 4), 0, {"a": net})]
    route = Route(net, pins or [("T0", "a"), ("T1", "a")], track, width=width)
    return Placement("cap_pads", sorted({net, "t", "b"}), tiles, routes=[route])


def stack_box(tech):
    """The top plate's stack in the tile, from its Metal2 pin, checked against the tile's own Metal3."""
    layout = db.Layout()
    drawn = CapArray(w=5.0, l=5.0).draw(layout)
    (pin,) = drawn.pins_of("top")
    layer = tech.layer("Metal3")
    metal3 = db.Region(drawn.cell.begin_shapes_rec(layout.layer(layer.number, layer.datatype))).merged()
    assert any(polygon.bbox() == db.Box(*[tech.to_dbu(value) for value in pin.box]) for polygon in metal3.each())
    return pin.box


def test_track_across_a_capacitor_stack_refused(tech):
    box = stack_box(tech)
    track = round((box[1] + box[3]) / 2 / tech.pitch)
    assert box[1] < track * tech.pitch < box[3]
    with pytest.raises(tiler.TilerError) as refused:
        tiler.build(cap_between_pads(tech, "g", track))
    message = str(refused.value)
    print(message)
    assert "route g on Metal3 touches" in message
    assert "net t in tile C" in message and "net b in tile C" in message


def space_above_stack(tech, nearer):
    """Track and width whose lower edge lies Mn.e above the stack, less `nearer` um."""
    box = stack_box(tech)
    space = tech.rule("Mn.e")
    track = math.ceil((box[3] + space + tiler.ROUTE_WIDTH / 2) / tech.pitch)
    width = round(2 * (track * tech.pitch - box[3] - space + nearer), 4)
    print(f"track {track} at {track * tech.pitch:.2f} um, {width} um wide, stack top {box[3]} um, Mn.e {space} um")
    return track, width


def test_track_at_the_space_from_a_stack_accepted(tech):
    track, width = space_above_stack(tech, 0.0)
    built = tiler.build(cap_between_pads(tech, "g", track, width))
    (trunk,) = [polygon.bbox() for polygon in built.routes[0][1]["Metal3"].each()]
    assert trunk.bottom - tech.to_dbu(stack_box(tech)[3]) == tech.to_dbu(tech.rule("Mn.e"))


def test_track_a_grid_step_inside_the_space_from_a_stack_refused(tech):
    track, width = space_above_stack(tech, tech.grid)
    with pytest.raises(tiler.TilerError, match=f"route g on Metal3 comes nearer than {tech.rule('Mn.e')} um"):
        tiler.build(cap_between_pads(tech, "g", track, width))


def test_track_onto_its_own_stack_accepted(tech):
    box = stack_box(tech)
    track = round((box[1] + box[3]) / 2 / tech.pitch)
    placement = cap_between_pads(tech, "t", track, pins=[("T0", "a"), ("C", "top")])
    placement.tiles[2].nets["a"] = "spare"
    placement.ports.append("spare")
    built = tiler.build(placement)
    (trunk,) = [polygon.bbox() for polygon in built.routes[0][1]["Metal3"].each()]
    assert trunk.right > tech.to_dbu(3.84 + box[0])


class Strap(Primitive):
    """A test tile of a Metal1 pin and a Metal2 bar on it through one Via1, 3.84 by 3.84 um."""

    ports = ("a",)

    @property
    def name(self):
        return "strap"

    @property
    def params(self):
        return {}

    def fragment(self):
        return Fragment(self.ports, [])

    def _draw(self, canvas):
        canvas.rect("Metal1", 0.24, 0.72, 0.72, 1.68)
        canvas.rect("Via1", 0.385, 1.105, 0.575, 1.295)
        canvas.rect("Metal2", 0.24, 1.0, 3.6, 1.4)
        return Drawn(canvas.cell, 3.84, 3.84, [Pin("a", "Metal1", (0.24, 0.72, 0.72, 1.68))])


def test_stub_across_traced_metal2_of_another_net_refused(tech):
    # The bar is no pin, and reaches the pin only through the tile's Via1
    tiles = [Tile("T0", Pad(*PAD), 0, 0, {"a": "n"}), Tile("S", Strap(), 0, 4.8, {"a": "s"}),
             Tile("T1", Pad(*PAD), 3.84 * 3, 0, {"a": "n"})]
    placement = Placement("strap", ["n", "s"], tiles, routes=[Route("n", [("T0", "a"), ("T1", "a")], 16)])
    with pytest.raises(tiler.TilerError, match="route n on Metal2 touches net s in tile S"):
        tiler.build(placement)


def test_track_across_metal_of_no_known_net_refused(tech):
    # The bar reaches no pin, since the tile's only pin is a Metal2 box with nothing drawn under it
    tiles = [Tile("T0", Pad(*PAD), 0, 0, {"a": "n"}), Tile("E", EdgeMetal("Metal3"), 3.84, 0, {"a": "e"}),
             Tile("T1", Pad(*PAD), 3.84 * 2, 0, {"a": "n"})]
    placement = Placement("floating", ["n", "e"], tiles, routes=[Route("n", [("T0", "a"), ("T1", "a")], 4)])
    with pytest.raises(tiler.TilerError, match="route n on Metal3 touches metal of no known net in tile E"):
        tiler.build(placement)


# Nets in one piece

def end_strap():
    """A Metal1 strap across a tile of 0.96 um, from 0.72 to 1.2 um."""
    return BareStrap(0.96, 0.72, 1.2)


def net_row(tiles, ports=("n",)):
    """Tiles of one pin each, all on net n, from (name, primitive, x)."""
    return Placement("pieces", list(ports), [Tile(name, primitive, x, 0, {"a": "n"}) for name, primitive, x in tiles])


def refusal(placement):
    with pytest.raises(tiler.TilerError) as refused:
        tiler.build(placement)
    message = str(refused.value)
    print(message)
    return message


def test_net_in_two_pieces_refused_naming_the_stray_pin(tech):
    print("two sources on vss with nothing between them")
    message = refusal(two_units(tech))
    assert "pin M2.s on Metal1" in message
    assert "joined to the other pins of net vss by no route, rail, ring or abutting pin" in message


def pad_beside_strap(x, shift=0.0):
    """A strap and a pad of one net, the pad's pin at its tile's left edge moved right by shift."""
    pad = Pad("Metal1", (shift, 0.72, round(shift + 0.96, 4), 1.2))
    return net_row([("A", end_strap(), 0.0), ("B", pad, x)])


def test_pin_abutting_a_pin_of_its_net_accepted(tech):
    print("pad pin abutting the strap's end")
    built = tiler.build(pad_beside_strap(0.96))
    assert built.reached[("B", 0)] == ["pin A.a"]


@pytest.mark.parametrize("step", ["pitch", "grid"])
def test_pin_a_step_from_a_pin_of_its_net_refused(tech, step):
    # Move the pin inside its tile for the grid step, since a tile off the pitch is refused first
    placement = pad_beside_strap(0.96 + tech.pitch) if step == "pitch" else pad_beside_strap(0.96, tech.grid)
    print(f"pad pin one {step} step from the strap's end")
    assert "pin B.a" in refusal(placement)


def test_pins_meeting_at_a_corner_alone_refused(tech):
    print("pad pin on the strap's top right corner")
    corner = Pad("Metal1", (0.0, 1.2, 0.96, 1.68))
    assert "pin B.a" in refusal(net_row([("A", end_strap(), 0.0), ("B", corner, 0.96)]))

    # Share one grid step of edge
    low = round(1.2 - tech.grid, 4)
    edge = Pad("Metal1", (0.0, low, 0.96, round(low + 0.48, 4)))
    print(f"pad pin from {low} um, sharing {tech.grid} um of the strap's end")
    tiler.build(net_row([("A", end_strap(), 0.0), ("B", edge, 0.96)]))


@pytest.mark.parametrize("order", ["larger first", "smaller first"])
def test_smaller_piece_refused_in_either_order(tech, order):
    # The port label lands on C when it comes first, and C is still the stray
    larger = [("A", end_strap(), 0.0), ("B", end_strap(), 0.96)]
    smaller = [("C", end_strap(), 2.88)]
    tiles = larger + smaller if order == "larger first" else smaller + larger
    print(f"two abutting straps and one apart, {order}")
    assert "pin C.a" in refusal(net_row(tiles))


def test_lone_pin_needs_a_port_label(tech):
    print("one strap on a net of its own, unlabelled and then a port")
    message = refusal(net_row([("A", end_strap(), 0.0)], ports=()))
    assert "pin A.a" in message and "joins no other pin of net" in message and "no port label" in message
    built = tiler.build(net_row([("A", end_strap(), 0.0)]))
    assert built.reached[("A", 0)] == ["port n"]


def test_ring_tile_reached_on_one_side_accepted(tech):
    placement = ringed(tech)
    height = placement.tiles[0].primitive.draw(db.Layout()).height
    track = int(round(height / tech.pitch)) - 1
    placement.tiles[1].nets["s"] = "vss"
    placement.routes.append(Route("vss", [("R", "tie", 2), ("M1", "s")], track))
    placement.ports = ["d", "g"]
    print(f"ring tile tapped on one side from track {track}, vss no port")
    built = tiler.build(placement)
    landed = [box for _, tile_name, _, box in built.landed if tile_name == "R"]
    assert len(landed) == 1
    assert [built.reached[("R", side)] for side in range(4)] == [["route vss"]] * 4


def test_pins_reached_by_a_route_alone_accepted(tech):
    print("two pads joined by a route, their net no port")
    placement = pad_route()
    placement.ports = []
    built = tiler.build(placement)
    assert built.reached[("T0", 0)] == built.reached[("T1", 0)] == ["route n"]


def test_reached_names_every_join(tech):
    # A strap abuts the second pad, which sits at its tile's right edge
    edge = Pad("Metal1", (2.88, 0.72, 3.84, 1.2))
    tiles = [Tile("T0", Pad(*PAD), 0, 0, {"a": "n"}), Tile("T1", edge, 11.52, 0, {"a": "n"}),
             Tile("S", end_strap(), 15.36, 0, {"a": "n"})]
    built = tiler.build(Placement("joins", ["n"], tiles, routes=[Route("n", [("T0", "a"), ("T1", "a")], 6)]))
    for key, joins in sorted(built.reached.items()):
        print(f"{key[0]} pin {key[1]}: {joins}")
    assert built.reached == {("T0", 0): ["port n", "route n"], ("T1", 0): ["pin S.a", "route n"],
                             ("S", 0): ["pin T1.a"]}


def test_tile_named_ring_refused(tech):
    print("loose vss pad in a tile named ring, inside a vss ring")
    tiles = [Tile("ring", Pad(*PAD), 0, 0, {"a": "vss"})]
    assert "kept for the placement's guard ring" in refusal(Placement("named", ["vss"], tiles, ring=Ring("ptap", "vss")))


def test_route_landing_only_on_its_own_pin_refused(tech):
    # Both ends of the route land on the one pad, so the route joins the pad to nothing
    print("lone pad strapped to itself by a route, its net no port")
    pad = Pad("Metal1", (0.96, 0.72, 2.88, 1.2))
    placement = Placement("looped", [], [Tile("T0", pad, 0, 0, {"a": "n"})],
                          routes=[Route("n", [("T0", "a", 3), ("T0", "a", 5)], 6)])
    assert "pin T0.a" in refusal(placement)
