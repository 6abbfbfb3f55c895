# Gain stage layout

import math
from collections import Counter

import klayout.db as db
import pytest

from designs.vga import cells, chain, search, sizing
from doltile import netlister, tiler, wires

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
    """The stage netlist of a design, with the tails, their master, the coupling and the gate bias."""
    stage = design.stages[0]
    found, _ = devices(chain.stage_netlist("stage", stage, design))
    numbers = sizing.sizes(design)
    tail = numbers["stages"][0]["tail_device"]
    fingers = math.ceil(tail["fingers"] / cells.TAIL_UNITS)
    found[("sg13_lv_nmos", round(tail["finger_w"] * fingers, 4), tail["l"], fingers)] += 2 * cells.TAIL_UNITS + 1
    side = numbers["coupling"]["unit_side"]
    found[("cap_cmim", side, side, None)] += 2 * numbers["coupling"]["units"]
    bias = numbers["gate_bias"]
    found[(bias["kind"], bias["w"], bias["l"], None)] += 2 * bias["segments"]
    return found


def test_device_list_matches_the_sizing():
    print("gain_stage devices against chain.stage_netlist() with tails, coupling and gate bias")
    placement = cells.gain_stage()
    found, dummies = devices(netlister.netlist(placement).splitlines())
    want = expected(sizing.design())
    for key in sorted(set(found) | set(want), key=str):
        print(f"  {key}: layout {found[key]}, sizing {want[key]}")
    assert found == want

    # Dummies: two each beside the pair, the mirror and the main loads
    assert dummies == 6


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
