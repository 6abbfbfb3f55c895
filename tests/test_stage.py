# Gain stage layout

import math
from collections import Counter

import klayout.db as db
import pytest

from designs.vga import cells, chain, search, sizing
from doltile import netlister, tiler, wires
from doltile.primitives import CapArray

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "cap_cmim")

# Sizing points other than the chosen one, to show that the cell follows the sizing
POINTS = {
    "no_neutralisation": dict(search.START, rs=12, neutralise=False, couple_units=6, rl12=260, fingers12=24,
                              finger_w=1.25),
    "wide_pair": dict(search.START, rs=3, neutralise=True, couple_units=3, rl12=420, fingers12=40, finger_w=2.0),
}


def devices(lines):
    """(model, w, l, ng) of each kit device in SPICE lines, and the count of shorted dummies."""
    found, dummies = Counter(), 0
    for line in lines:
        words = line.split()
        model = next((word for word in words if word in MODELS), None)
        if not words or not words[0].upper().startswith("X") or model is None:
            continue
        nets = words[1:words.index(model)]
        if model != "cap_cmim" and len(set(nets)) == 1:
            dummies += 1
            continue
        params = dict(word.split("=") for word in words[words.index(model) + 1:])
        size = tuple(round(float(params[key].rstrip("u")), 4) if key in params else None for key in ("w", "l"))
        found[(model, *size, int(params["ng"]) if "ng" in params else None)] += 1
    return found, dummies


def expected(design):
    """The stage netlist of a design, with the tails, their master, the bleeds, the coupling and the gate bias.

    Each main load of the sizing's two segments is drawn as one segment of the
    same value at bcs, heads counted.
    """
    stage = design.stages[0]
    found, _ = devices(chain.stage_netlist("stage", stage, design))
    numbers = sizing.sizes(design)
    load = numbers["stages"][0]["load"]
    segment = (load["main_w"], round(load["main_l"], 4))
    found[("rppd", *segment, None)] -= 4
    single = chain.rppd_length(2 * chain.rppd_ohm(*segment, "res_bcs"), load["main_w"], "res_bcs")
    found[("rppd", load["main_w"], round(single, 4), None)] += 2
    found += Counter()
    tail = numbers["stages"][0]["tail_device"]
    fingers = math.ceil(tail["fingers"] / cells.TAIL_UNITS)
    found[("sg13_lv_nmos", round(tail["finger_w"] * fingers, 4), tail["l"], fingers)] += 2 * cells.TAIL_UNITS + 1
    bleed = numbers["stages"][0]["bleed_device"]
    found[("sg13_lv_nmos", bleed["w"], bleed["l"], bleed["fingers"])] += 2
    master = round(bleed["finger_w"] * bleed["master_fingers"], 4)
    found[("sg13_lv_nmos", master, bleed["l"], bleed["master_fingers"])] += 1
    side = numbers["coupling"]["unit_side"]
    found[("cap_cmim", side, side, None)] += 2 * numbers["coupling"]["units"]
    bias = numbers["gate_bias"]
    found[(bias["kind"], bias["w"], bias["l"], None)] += 2 * bias["segments"]
    return found


def test_device_list_matches_the_sizing():
    print("gain_stage devices against chain.stage_netlist() with tails, bleeds, coupling and gate bias")
    placement = cells.gain_stage()
    found, dummies = devices(netlister.netlist(placement).splitlines())
    want = expected(sizing.design())
    for key in sorted(set(found) | set(want), key=str):
        print(f"  {key}: layout {found[key]}, sizing {want[key]}")
    assert found == want

    # Dummies: two each beside the pair and the mirror
    assert dummies == 4


def test_tails_carry_at_least_the_sized_width():
    tail = sizing.sizes()["stages"][0]["tail_device"]
    mirror = cells.stage_parts()["mirror"]
    width = cells.TAIL_UNITS * mirror.w
    print(f"tail of {cells.TAIL_UNITS} units: {width} um against {tail['w']} um sized")
    assert width >= tail["w"] and width - mirror.w < tail["w"]


@pytest.mark.parametrize("name", sorted(POINTS))
def test_cell_follows_another_sizing_point(name):
    design = search.design_of(POINTS[name])
    size = sizing.sizes(design)
    print(f"gain_stage at the sizing point {name}")
    placement = cells.gain_stage(size)
    built = tiler.build(placement)
    found, _ = devices(netlister.netlist(placement).splitlines())
    assert found == expected(design)
    assert sorted(port for port, _, _ in built.labels) == sorted(placement.ports)


@pytest.fixture(scope="module")
def built_stage():
    placement = cells.gain_stage()
    return placement, tiler.build(placement)


def test_degeneration_within_its_limit(built_stage):
    placement, built = built_stage
    figures = {figure["figure"]: figure for figure in cells.stage_figures(wires.report(placement.name, built.networks))}
    for net in ("sp", "sn"):
        figure = figures[f"degeneration_{net}"]
        print(f"  {figure['figure']}: {figure['value']:.2f} ohm, {figure['about']}")
        assert figure["value"] <= cells.DEGENERATION_LIMIT
        assert figures[f"degeneration_{net}_typical"]["value"] < figure["value"]


def test_degeneration_without_its_route_refused(built_stage):
    placement, built = built_stage
    report = wires.report(placement.name, [network for network in built.networks if network.net != "sn"])
    with pytest.raises(ValueError, match="no route on sn"):
        cells.stage_figures(report)


def test_nothing_below_metal5_under_the_coupling_plates(built_stage):
    placement, built = built_stage
    tech = built.tech
    for name in ("CP", "CN"):
        x, y, drawn = built.tiles[name]
        left, bottom, right, top = drawn.geometry["plate"]
        plate = db.Region(db.Box(*[tech.to_dbu(value) for value in (left + x, bottom + y, right + x, top + y)]))
        for layer in ("Metal1", "Metal2", "Metal3", "Metal4"):
            index = built.layout.layer(tech.layer(layer).number, tech.layer(layer).datatype)
            region = db.Region(built.cell.begin_shapes_rec(index))
            under = region & plate
            print(f"  {name} plate: {under.area() * tech.dbu ** 2:.3f} um2 of {layer} under it")
            assert under.is_empty()


def test_every_port_labelled_on_metal(built_stage):
    placement, built = built_stage
    labelled = {port: layer for port, layer, _ in built.labels}
    assert sorted(labelled) == sorted(placement.ports)
    assert labelled["vdd"] == labelled["vss"] == "Metal4"


# Floorplan

PAIRED = [("CP", "CN"), ("CNP", "CNN"), ("BP", "BN"), ("LP", "LN"), ("RLP", "RLN"), ("TP", "TN")]
PAIRED += [(f"RBP{k}", f"RBN{k}") for k in (1, 2, 3)]


@pytest.fixture(scope="module", params=["chosen"] + sorted(POINTS))
def built_point(request):
    size = sizing.sizes() if request.param == "chosen" else sizing.sizes(search.design_of(POINTS[request.param]))
    placement = cells.gain_stage(size)
    return request.param, size, placement, tiler.build(placement)


def test_sides_mirror_about_the_pair(built_point):
    name, _, placement, built = built_point
    x, _, pair = built.tiles["XP"]
    axis = x + pair.width / 2
    print(f"{name}: pair axis at x = {axis:.2f} um")
    checked = 0
    for left, right in PAIRED:
        if left not in built.tiles:
            continue
        lx, ly, ldrawn = built.tiles[left]
        rx, ry, rdrawn = built.tiles[right]
        print(f"  {left} at ({lx}, {ly}), {right} at ({rx}, {ry})")
        assert ly == ry and ldrawn.width == rdrawn.width
        assert rx + rdrawn.width - axis == pytest.approx(axis - lx, abs=1e-4)
        assert lx + ldrawn.width <= axis <= rx
        checked += 1
    assert checked == len(PAIRED) - 1

    # The bleed sinks mirror across the axis, each at the height of its own output bus
    lx, _, ldrawn = built.tiles["BLP"]
    rx, _, rdrawn = built.tiles["BLN"]
    assert rx + rdrawn.width - axis == pytest.approx(axis - lx, abs=1e-4)


def plates_facing(name, placement, built):
    """The coupling plate on each gate net, after checking that it lies nearer the pair's ring than the other."""
    ring_x, _, ring = built.tiles["PR"]
    faces = []
    for tile_name, inner, gate in (("CP", ring_x, "g1p"), ("CN", ring_x + ring.width, "g1n")):
        tile = placement.tile(tile_name)
        x, _, drawn = built.tiles[tile_name]
        distance = {tile.nets[pin.port]: abs((pin.box[0] + pin.box[2]) / 2 + x - inner) for pin in drawn.pins}
        outer = next(net for net in distance if net != gate)
        faces.append(next(port for port, net in tile.nets.items() if net == gate))
        print(f"  {name} {tile_name}: the {faces[-1]} plate on {gate} {distance[gate]:.2f} um from the pair's ring, "
              f"{outer} {distance[outer]:.2f} um")
        assert distance[gate] < distance[outer]
    return faces


def test_coupling_plates_face_the_pair(built_point):
    name, _, placement, built = built_point
    assert plates_facing(name, placement, built) == ["top", "top"]


def test_the_other_plate_can_face_the_pair():
    placement = cells.gain_stage(plate="top_to_input")
    assert plates_facing("top_to_input", placement, tiler.build(placement)) == ["bottom", "bottom"]


def test_bleed_sinks_stand_beside_their_outputs(built_point):
    name, size, placement, built = built_point
    x, _, pair = built.tiles["XP"]
    bleed = size["stages"][0]["bleed_device"]
    for tile_name, net, edge in (("BLP", "outp", x), ("BLN", "outn", x + pair.width)):
        tile = placement.tile(tile_name)
        left, _, drawn = built.tiles[tile_name]
        print(f"  {name} {tile_name}: drain on {tile.nets['d']}, from x = {left:.2f} to {left + drawn.width:.2f} um, "
              f"pair edge at {edge:.2f} um")
        assert tile.nets["d"] == net and tile.nets["g"] == "ibleed"
        assert round(edge, 4) in (round(left, 4), round(left + drawn.width, 4))
        assert (tile.primitive.w, tile.primitive.l, tile.primitive.nf) == (bleed["w"], bleed["l"], bleed["fingers"])
        route = next(route for route in placement.routes if route.net == net and ("XP", "db" if net == "outp" else "da")
                     in [tuple(pin[:2]) for pin in route.pins])
        assert (tile_name, "d") in [tuple(pin[:2]) for pin in route.pins]


def test_unknown_plate_refused():
    with pytest.raises(ValueError, match="not one of"):
        cells.gain_stage(plate="sideways")


def test_gate_and_output_paths_short_and_equal(built_point):
    name, size, placement, built = built_point
    figures = {figure["figure"]: figure for figure in
               cells.stage_figures(wires.report(placement.name, built.networks), size)}
    for figure in ("gate_g1p", "gate_g1n", "load_outp", "load_outn"):
        print(f"  {name} {figure}: {figures[figure]['value']:.2f} ohm, {figures[figure]['about']}")
    for first, second in (("gate_g1p", "gate_g1n"), ("load_outp", "load_outn")):
        assert figures[first]["value"] == pytest.approx(figures[second]["value"], abs=0.5)
    for figure in ("gate_g1p", "gate_g1n"):
        assert figures[figure]["value"] <= cells.GATE_ROUTE_LIMIT


def test_signal_tracks_stay_at_their_own_end_of_the_pair(built_point):
    _, _, _, built = built_point
    tech = built.tech
    x, y, pair = built.tiles["XP"]
    span = db.Region(db.Box(*[tech.to_dbu(value) for value in (x, y, x + pair.width, y + pair.height)]))
    reach = tech.to_dbu(2 * cells.TAP_STUB)
    ends = {"g1p": "left", "outp": "left", "g1n": "right", "outn": "right"}
    for net, regions in built.routes:
        if net not in ends:
            continue
        over = regions["Metal3"] & span
        if over.is_empty():
            continue
        box = over.bbox()
        print(f"  {net}: Metal3 over the pair from x = {box.left * tech.dbu:.2f} to {box.right * tech.dbu:.2f} um")
        if ends[net] == "left":
            assert box.right <= tech.to_dbu(x) + reach
        else:
            assert box.left >= tech.to_dbu(x + pair.width) - reach


def test_tracks_clear_the_capacitor_stacks_of_other_nets(built_point):
    # Each MIM pin carries a Metal2 to Metal4 stack, and a track of another net across it shorts the
    # two nets. The tiler refuses one, and this looks again at every sizing point apart from the tiler.
    name, _, placement, built = built_point
    tech = built.tech
    stacks = []
    for tile in placement.tiles:
        if not isinstance(tile.primitive, CapArray):
            continue
        x, y, drawn = built.tiles[tile.name]
        for pin in drawn.pins:
            box = db.Box(*[tech.to_dbu(value) for value in (pin.box[0] + x, pin.box[1] + y, pin.box[2] + x, pin.box[3] + y)])
            stacks.append((tile.name, pin.port, tile.nets[pin.port], db.Region(box)))
    print(f"{name}: {len(stacks)} capacitor stacks against {len(built.routes)} routes and rails")
    for net, regions in built.routes:
        for tile_name, port, stack_net, region in stacks:
            if stack_net != net:
                assert regions["Metal3"].interacting(region).is_empty(), f"{net} crosses {tile_name}.{port}"


def test_every_pin_of_the_pair_reached(built_point):
    name, _, placement, built = built_point
    _, _, pair = built.tiles["XP"]
    for index, pin in enumerate(pair.pins):
        found = built.reached.get(("XP", index))
        print(f"  {name} XP.{pin.port} on {pin.layer}: reached by {found}")
        assert found


def test_dummy_ties_join_the_pair_ring_on_metal1(built_point):
    name, _, placement, built = built_point
    tech = built.tech
    index = built.layout.layer(tech.layer("Metal1").number, tech.layer("Metal1").datatype)
    metal = db.Region(built.cell.begin_shapes_rec(index)).merged()
    ring_x, ring_y, ring = built.tiles["PR"]
    sides = db.Region()
    for pin in ring.pins:
        sides.insert(db.Box(*[tech.to_dbu(value + offset) for value, offset in zip(pin.box, (ring_x, ring_y) * 2)]))
    x, y, pair = built.tiles["XP"]
    for pin in pair.pins_of("b"):
        tie = db.Box(*[tech.to_dbu(value + offset) for value, offset in zip(pin.box, (x, y) * 2)])
        piece = metal.interacting(db.Region(tie))
        joined = not piece.interacting(sides).is_empty()
        print(f"  {name} dummy tie at x = {pin.box[0] + x:.2f} um: Metal1 joins the ring {joined}")
        assert joined


def test_signal_path_without_its_route_refused(built_stage):
    placement, built = built_stage
    report = wires.report(placement.name, [network for network in built.networks if network.net != "outp"])
    with pytest.raises(ValueError, match="no route on outp"):
        cells.stage_figures(report)
