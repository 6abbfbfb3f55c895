# Metal1 strap

import klayout.db as db
import pytest

from doltile.primitives import PrimitiveError, Strap


def fresh_layout(tech):
    layout = db.Layout()
    layout.dbu = tech.dbu
    return layout


def metal1_boxes(layout, drawn, tech):
    layer = tech.layer("Metal1")
    index = layout.layer(layer.number, layer.datatype)
    region = db.Region(drawn.cell.begin_shapes_rec(index)).merged()
    return [tuple(round(value * tech.dbu, 4) for value in (box.left, box.bottom, box.right, box.top))
            for box in (polygon.bbox() for polygon in region.each())]


def test_strap_has_no_device():
    print("strap fragment: port a and no device")
    fragment = Strap(0.96, 0.72, 1.2).fragment()
    assert fragment.ports == ("a",) and fragment.devices == []


@pytest.mark.parametrize("w, low, high", [(0.48, 0.09, 0.25), (0.96, 0.72, 1.2), (2.88, 1.0, 2.5)])
def test_strap_spans_its_tile_at_low_to_high(tech, w, low, high):
    layout = fresh_layout(tech)
    drawn = Strap(w, low, high).draw(layout)
    (pin,) = drawn.pins
    print(f"strap {w} um at {low}..{high} um: tile {drawn.width} x {drawn.height} um, pin {pin.box}")
    assert pin.port == "a" and pin.layer == "Metal1"
    assert pin.box == pytest.approx((0.0, low, w, high))
    assert metal1_boxes(layout, drawn, tech) == [pin.box]

    # Whole pitches, with half of M1.b kept above the strap
    assert drawn.width == pytest.approx(w)
    assert abs(drawn.height / tech.pitch - round(drawn.height / tech.pitch)) < 1e-6
    assert drawn.height - high >= tech.rule("M1.b") / 2 - 1e-9
    assert drawn.height - tech.pitch < high + tech.rule("M1.b") / 2


# Limits, just inside and just past

@pytest.mark.parametrize("inside, past", [(0.48, 0.475), (0.96, 0.965)])
def test_width_of_whole_pitches_drawn_and_off_refused(tech, inside, past):
    print(f"strap {inside} um wide drawn, {past} um refused")
    Strap(inside, 0.72, 1.2).draw(fresh_layout(tech))
    with pytest.raises(PrimitiveError, match="whole number"):
        Strap(past, 0.72, 1.2)


def test_low_at_half_the_space_drawn_and_below_refused(tech):
    least = tech.snap(tech.rule("M1.b") / 2)
    print(f"strap from {least} um drawn, from {round(least - tech.grid, 4)} um refused")
    Strap(0.96, least, 0.72).draw(fresh_layout(tech))
    with pytest.raises(PrimitiveError, match="M1.b"):
        Strap(0.96, round(least - tech.grid, 4), 0.72)


def test_height_at_least_width_drawn_and_below_refused(tech):
    least = tech.rule("M1.a")
    print(f"strap {least} um high drawn, {round(least - tech.grid, 4)} um refused")
    Strap(0.96, 0.72, round(0.72 + least, 4)).draw(fresh_layout(tech))
    with pytest.raises(PrimitiveError, match="M1.a"):
        Strap(0.96, 0.72, round(0.72 + least - tech.grid, 4))


@pytest.mark.parametrize("field", ["low", "high"])
def test_edge_off_the_grid_refused(tech, field):
    edges = {"low": 0.72, "high": 1.2}
    Strap(0.96, **edges).draw(fresh_layout(tech))
    edges[field] = round(edges[field] + tech.grid / 2, 6)
    print(f"strap with {field} = {edges[field]} um refused")
    with pytest.raises(PrimitiveError, match="grid"):
        Strap(0.96, **edges)


@pytest.mark.parametrize("field", ["w", "low", "high"])
@pytest.mark.parametrize("size", [None, "1", float("nan"), float("inf"), True])
def test_garbled_size_refused(field, size):
    sizes = {"w": 0.96, "low": 0.72, "high": 1.2}
    sizes[field] = size
    print(f"strap with {field} = {size!r} refused")
    with pytest.raises(PrimitiveError, match="not a length"):
        Strap(**sizes)
