# Metal2 link

import math

import klayout.db as db
import pytest

from doltile import tiler, wires
from doltile.placement import Placement, Route, Tile
from doltile.primitives import Link, MosUnit, PrimitiveError


def fresh_layout(tech):
    layout = db.Layout()
    layout.dbu = tech.dbu
    return layout


def least_height(tech, w):
    """Height of the smallest bar of width w that holds Mn.d, on the grid."""
    return round(math.ceil(round(tech.rule("Mn.d") / w / tech.grid, 6)) * tech.grid, 4)


def test_link_has_no_device():
    fragment = Link(w=0.96, h=1.92).fragment()
    assert fragment.ports == ("a",) and fragment.devices == []


def test_bar_centred_on_a_grid_line_inside_its_tile(tech):
    for w, h in ((0.2, 1.0), (0.96, 1.92), (1.9, 5.0)):
        drawn = Link(w=w, h=h).draw(fresh_layout(tech))
        (pin,) = drawn.pins
        left, bottom, right, top = pin.box
        print(f"link {w} x {h} um: tile {drawn.width} x {drawn.height} um, bar {pin.box}")
        assert pin.layer == "Metal2"
        assert math.isclose(right - left, w) and math.isclose(top - bottom, h)
        centre = (left + right) / 2 / tech.pitch
        assert abs(centre - round(centre)) < 1e-6
        for size in (drawn.width, drawn.height):
            assert abs(size / tech.pitch - round(size / tech.pitch)) < 1e-6
        margin = tech.rule("Mn.e") / 2 - 1e-9
        assert min(left, bottom, drawn.width - right, drawn.height - top) >= margin


# Size limits, just inside and just past

@pytest.mark.parametrize("field", ["w", "h"])
def test_side_at_least_width_drawn_and_below_refused(tech, field):
    least = tech.rule("Mn.a")
    sizes = {"w": 1.0, "h": 1.0}
    sizes[field] = least
    Link(**sizes).draw(fresh_layout(tech))
    sizes[field] = round(least - tech.grid, 4)
    with pytest.raises(PrimitiveError, match="Mn.a"):
        Link(**sizes)


def test_area_at_least_drawn_and_below_refused(tech):
    w = tech.rule("Mn.a")
    h = least_height(tech, w)
    print(f"least bar {w} x {h} um against Mn.d = {tech.rule('Mn.d')} um2")
    Link(w=w, h=h).draw(fresh_layout(tech))
    with pytest.raises(PrimitiveError, match="Mn.d"):
        Link(w=w, h=round(h - tech.grid, 4))


@pytest.mark.parametrize("size", [None, "1", float("nan"), float("inf"), True])
def test_garbled_size_refused(size):
    with pytest.raises(PrimitiveError, match="not a length"):
        Link(w=size, h=1.0)


def test_off_grid_size_refused():
    with pytest.raises(PrimitiveError, match="grid"):
        Link(w=0.965, h=1.0)


# Two tracks joined through a link

def test_link_joins_two_tracks(tech):
    unit = MosUnit("nmos", w=1.0, l=0.13, nf=1)
    link = Link(w=0.96, h=4.0)
    tiles = [Tile("M1", unit, 0, 0, {"d": "n", "g": "g1", "s": "s1", "b": "b"}),
             Tile("L", link, 4.8, 0, {"a": "n"}),
             Tile("M2", unit, 9.6, 0, {"d": "n", "g": "g2", "s": "s2", "b": "b"})]
    drawn = link.draw(fresh_layout(tech))
    column = round((4.8 + drawn.width / 2) / tech.pitch)
    low, high = 2, 8
    routes = [Route("n", [("M1", "d"), ("L", "a", column, 0.96, 2)], low),
              Route("n", [("L", "a", column, 0.96, 2), ("M2", "d")], high)]
    placement = Placement("linked", ["n", "g1", "g2", "s1", "s2"], tiles, routes)
    built = tiler.build(placement)
    report = wires.report(placement.name, built.networks)
    legs = [route["pairs"][0]["ohm"] for route in report["routes"]]
    print(f"two legs through the link: {legs} ohm")
    assert len(legs) == 2 and all(leg > 0 for leg in legs)

    # Each track drops its own Via2 cuts onto the bar
    via2 = db.Region(built.cell.begin_shapes_rec(built.layout.layer(tech.layer("Via2").number, 0)))
    bar = db.Region(db.Box(*[tech.to_dbu(value) for value in (4.8 + drawn.pins[0].box[0], drawn.pins[0].box[1],
                                                              4.8 + drawn.pins[0].box[2], drawn.pins[0].box[3])]))
    assert via2.interacting(bar).count() == 4
