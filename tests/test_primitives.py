# Primitive generators

import klayout.db as db
import pytest

from doltile.placement import Tile
from doltile.primitives import GuardRing, MosUnit, Pair, PrimitiveError, enclose
from doltile.primitives.pair import BUS_SPACING


def whole_pitches(value, pitch):
    return abs(value / pitch - round(value / pitch)) < 1e-6


def fresh_layout(tech):
    layout = db.Layout()
    layout.dbu = tech.dbu
    return layout


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_mos_unit_at_its_minimum(tech, kind):
    unit = MosUnit(kind, w=0.3, l=0.13, nf=1)
    drawn = unit.draw(fresh_layout(tech))
    assert {pin.port for pin in drawn.pins} == {"d", "g", "s"}
    assert whole_pitches(drawn.width, tech.pitch) and whole_pitches(drawn.height, tech.pitch)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_mos_unit_length_below_rule_refused(kind):
    with pytest.raises(PrimitiveError, match="Gat.a"):
        MosUnit(kind, w=1.0, l=0.125, nf=1)


def test_mos_unit_finger_below_contact_refused():
    with pytest.raises(PrimitiveError, match="finger width"):
        MosUnit("nmos", w=0.295, l=0.13, nf=1)
    with pytest.raises(PrimitiveError, match="finger width"):
        MosUnit("nmos", w=1.18, l=0.13, nf=4)


@pytest.mark.parametrize("count", [0, -1, 1.5])
def test_mos_unit_finger_count_below_one_refused(count):
    with pytest.raises(PrimitiveError, match="finger count"):
        MosUnit("nmos", w=1.0, l=0.13, nf=count)


def test_mos_unit_wrong_kind_refused():
    with pytest.raises(PrimitiveError, match="kind"):
        MosUnit("npn", w=1.0, l=0.13, nf=1)


def test_mos_unit_off_grid_refused():
    with pytest.raises(PrimitiveError, match="grid"):
        MosUnit("nmos", w=1.001, l=0.13, nf=1)


def test_mos_unit_strap_below_via_refused():
    with pytest.raises(PrimitiveError, match="strap"):
        MosUnit("nmos", w=1.0, l=0.13, nf=1, source_strap=0.28)


def test_short_gate_strip_stops_below_the_drain_strap(tech):
    full = MosUnit("nmos", w=2.0, l=0.13, nf=2, drain_lift=0.48).draw(fresh_layout(tech)).geometry
    short = MosUnit("nmos", w=2.0, l=0.13, nf=2, drain_lift=0.48, short_gate=True).draw(fresh_layout(tech)).geometry
    print(f"gate strip top {full['gate'][3]:.3f} um full, {short['gate'][3]:.3f} um short, "
          f"drain strap from {short['drain'][1]:.3f} um")
    assert full["gate"][3] >= full["drain"][3]
    assert short["gate"][3] < short["drain"][1]


def test_short_gate_strip_takes_its_extension(tech):
    plain = MosUnit("nmos", w=2.0, l=0.13, nf=2, short_gate=True).stack()
    raised = MosUnit("nmos", w=2.0, l=0.13, nf=2, short_gate=True, gate_extend=0.2).stack()
    assert raised["gate_top"] == pytest.approx(plain["gate_top"] + 0.2)


def test_tied_unit_with_short_gate_refused():
    MosUnit("nmos", w=1.0, l=0.13, nf=1, tied=True)
    MosUnit("nmos", w=1.0, l=0.13, nf=1, short_gate=True)
    with pytest.raises(PrimitiveError, match="tied unit"):
        MosUnit("nmos", w=1.0, l=0.13, nf=1, tied=True, short_gate=True)


@pytest.mark.parametrize("nf", [1, 2, 3, 4])
def test_narrow_drain_strap_spans_the_drain_columns(tech, nf):
    wide = MosUnit("nmos", w=nf * 1.0, l=0.13, nf=nf).draw(fresh_layout(tech)).geometry
    narrow = MosUnit("nmos", w=nf * 1.0, l=0.13, nf=nf, narrow_drain=True).draw(fresh_layout(tech)).geometry
    reach = tech.rule("V1.a") / 2 + tech.rule("V1.c1")
    columns = narrow["drain_columns"]
    print(f"nf {nf}: drain strap {narrow['drain'][0]:.3f} to {narrow['drain'][2]:.3f} um, "
          f"drain columns {columns[0]:.3f} to {columns[-1]:.3f} um")
    assert narrow["source"] == wide["source"]
    assert narrow["drain"][0] == pytest.approx(columns[0] - reach)
    assert narrow["drain"][2] <= min(columns[-1] + reach, wide["drain"][2]) + 1e-9
    assert narrow["drain"][0] > wide["drain"][0]


def test_mos_unit_fragment():
    fragment = MosUnit("nmos", w=4.0, l=0.13, nf=4).fragment()
    assert fragment.ports == ("d", "g", "s", "b")
    (device,) = fragment.devices
    assert device.model == "sg13_lv_nmos"
    assert device.nets == ("d", "g", "s", "b")
    assert device.params == {"w": 4.0, "l": 0.13, "ng": 4}


def test_tied_unit_joins_every_terminal():
    (device,) = MosUnit("pmos", w=1.0, l=0.13, nf=2, tied=True).fragment().devices
    assert device.model == "sg13_lv_pmos"
    assert device.nets == ("t", "t", "t", "b")


def test_pair_fragment():
    pair = Pair("nmos", w=22.0, l=0.13, nf=5, units=2)
    fragment = pair.fragment()
    assert len(fragment.devices) == 2 * 2 + 2
    dummies = [device for device in fragment.devices if device.name.startswith("MD")]
    assert len(dummies) == 2
    for dummy in dummies:
        assert set(dummy.nets) == {"b"}
    side_a = [device for device in fragment.devices if device.name.startswith("MA")]
    side_b = [device for device in fragment.devices if device.name.startswith("MB")]
    assert len(side_a) == len(side_b) == 2
    assert {tuple(sorted(device.params.items())) for device in side_a + side_b} == {(("l", 0.13), ("ng", 5), ("w", 11.0))}
    assert sum(device.params["w"] for device in side_a) == pytest.approx(22.0)
    assert {device.nets for device in side_a} == {("da", "ga", "sa", "b")}
    assert {device.nets for device in side_b} == {("db", "gb", "sb", "b")}


def test_pair_order_is_common_centroid(tech):
    pair = Pair("nmos", w=8.0, l=0.13, nf=2, units=4)
    assert pair.pattern() == ["dummy"] + list("abbaabba") + ["dummy"]
    drawn = pair.draw(fresh_layout(tech))
    centres = {}
    for role, x, y in drawn.units:
        centres.setdefault(role, []).append((x, y))
    mean = {role: sum(x for x, _ in points) / len(points) for role, points in centres.items()}
    assert mean["a"] == pytest.approx(mean["b"], abs=tech.grid)
    assert mean["dummy"] == pytest.approx(mean["a"], abs=tech.grid)


@pytest.mark.parametrize("units", [1, 3, 0])
def test_pair_odd_units_refused(units):
    with pytest.raises(PrimitiveError, match="units"):
        Pair("nmos", w=8.0, l=0.13, nf=2, units=units)


def test_pair_finger_count_below_one_refused():
    with pytest.raises(PrimitiveError, match="finger count"):
        Pair("nmos", w=8.0, l=0.13, nf=0)


def test_pair_length_below_rule_refused():
    with pytest.raises(PrimitiveError, match="Gat.a"):
        Pair("nmos", w=8.0, l=0.12, nf=2)


def test_pair_buses_are_pins(tech):
    drawn = Pair("nmos", w=4.0, l=0.13, nf=1).draw(fresh_layout(tech))
    for port in ("da", "db", "ga", "gb", "sa", "sb"):
        (pin,) = drawn.pins_of(port)
        assert pin.layer == "Metal2"
    assert len(drawn.pins_of("b")) == 2


PAIRS = [("nmos", 24.0, 4, 4), ("nmos", 22.0, 5, 2), ("nmos", 4.0, 1, 2), ("nmos", 8.0, 2, 4),
         ("nmos", 0.6, 1, 2), ("pmos", 4.0, 1, 2)]


@pytest.mark.parametrize("kind, w, nf, units", PAIRS)
def test_pair_buses_keep_their_spacing(tech, kind, w, nf, units):
    drawn = Pair(kind, w=w, l=0.13, nf=nf, units=units).draw(fresh_layout(tech))
    heights = {pin.port: (pin.box[1] + pin.box[3]) / 2 for pin in drawn.pins if pin.layer == "Metal2"}
    order = sorted(heights, key=heights.get)
    print(f"{kind} w {w} nf {nf}: " + ", ".join(f"{port} {heights[port]:.2f}" for port in order))
    assert order == ["sa", "sb", "ga", "gb", "da", "db"]
    for lower, upper in zip(order[1:], order[2:]):
        assert heights[upper] - heights[lower] >= BUS_SPACING * tech.pitch - 1e-9, (lower, upper)


@pytest.mark.parametrize("kind, w, nf, units", PAIRS)
def test_pair_gate_strips_clear_of_drain_straps(tech, kind, w, nf, units):
    pair = Pair(kind, w=w, l=0.13, nf=nf, units=units)
    geometry = pair.unit.draw(fresh_layout(tech)).geometry
    drawn = pair.draw(fresh_layout(tech))
    (bus,) = drawn.pins_of("gb")
    print(f"{kind} w {w} nf {nf}: gate strip top {geometry['gate'][3]:.3f} um, "
          f"drain strap from {geometry['drain'][1]:.3f} um")
    assert geometry["gate"][3] <= geometry["drain"][1] + 1e-9
    assert geometry["gate"][3] >= bus.box[3]


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_ring_below_rule_refused(kind):
    with pytest.raises(PrimitiveError, match="Act.a"):
        GuardRing(kind, 0.145, 5.0)
    GuardRing(kind, 0.15, 5.0)


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_ring_size(tech, kind):
    ring = GuardRing(kind, 4.8, 2.4)
    drawn = ring.draw(fresh_layout(tech))
    assert drawn.width == pytest.approx(4.8 + 2 * ring.band)
    assert drawn.height == pytest.approx(2.4 + 2 * ring.band)
    assert whole_pitches(ring.band, tech.pitch)


def test_ring_wrong_kind_refused():
    with pytest.raises(PrimitiveError, match="kind"):
        GuardRing("nwell", 4.8, 2.4)


def test_pair_after_its_unit_drawn_alone(tech):
    # The pair's unit cell is cached by name, so the pair must not rely on drawing it itself
    layout = fresh_layout(tech)
    pair = Pair("nmos", w=4.0, l=0.13, nf=1)
    MosUnit("nmos", w=2.0, l=0.13, nf=1, source_strap=pair.unit.source_strap, drain_strap=pair.unit.drain_strap,
            gate_extend=pair.unit.gate_extend).draw(layout)
    drawn = pair.draw(layout)
    assert len(drawn.pins_of("da")) == 1


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_ring_ties_on_every_side(tech, kind):
    ring = GuardRing(kind, 4.8, 2.4)
    drawn = ring.draw(fresh_layout(tech))
    bottom, top, left, right = drawn.pins_of("tie")
    assert bottom.box[3] == pytest.approx(ring.band) and top.box[1] == pytest.approx(ring.band + 2.4)
    assert left.box[2] == pytest.approx(ring.band) and right.box[0] == pytest.approx(ring.band + 4.8)


def test_enclose_rings_its_tiles(tech):
    unit = MosUnit("nmos", w=2.0, l=0.13, nf=2)
    width = unit.draw(fresh_layout(tech)).width
    tiles = [Tile("M1", unit, 1.44, 0.96, {}), Tile("M2", unit, round(1.44 + width, 4), 0.96, {})]
    ring = enclose("R", "ptap", "vss", tiles)
    assert (ring.x, ring.y) == (0.48, 0.0)
    assert ring.primitive.width == pytest.approx(2 * width)
    assert ring.nets == {"tie": "vss"}


def test_enclose_nothing_refused():
    with pytest.raises(PrimitiveError, match="encloses no tiles"):
        enclose("R", "ptap", "vss", [])
