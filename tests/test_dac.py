# DAC unit and binary groups

import re

import klayout.db as db
import pytest

from designs.vga import cells
from doltile import netlister, tiler
from doltile.primitives import DacUnit, MosUnit, PrimitiveError, binary_groups
from doltile.primitives.dac import bit_of

UNIT = {"w": 2.0, "l": 1.0, "switch_w": 1.0, "switch_l": 0.13, "nf": 2}


def fresh_layout(tech):
    layout = db.Layout()
    layout.dbu = tech.dbu
    return layout


# Unit cell

@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_unit_fragment(kind):
    fragment = DacUnit(kind, **UNIT).fragment()
    assert fragment.ports == ("out", "gm", "sw", "s", "b")
    mirror, switch = fragment.devices
    assert mirror.model == switch.model == f"sg13_lv_{kind}"
    assert mirror.nets == ("x", "gm", "s", "b")
    assert switch.nets == ("out", "sw", "x", "b")
    assert mirror.params == {"w": 2.0, "l": 1.0, "ng": 2}
    assert switch.params == {"w": 1.0, "l": 0.13, "ng": 1}


def test_tied_unit_fragment():
    fragment = DacUnit("pmos", **UNIT, tied=True).fragment()
    assert fragment.ports == ("b",)
    assert {device.nets for device in fragment.devices} == {("b", "b", "b", "b")}


def test_unit_pins(tech):
    unit = DacUnit("pmos", **UNIT)
    drawn = unit.draw(fresh_layout(tech))
    for size in (drawn.width, drawn.height):
        assert abs(size / tech.pitch - round(size / tech.pitch)) < 1e-6
    pins = {pin.port: pin for pin in drawn.pins}
    assert set(pins) == {"s", "gm", "sw", "out"}
    assert all(pin.layer == "Metal1" for pin in pins.values())
    assert pins["s"].box == (0.0, 0.0, drawn.width, unit.rail)
    assert pins["gm"].box[2] < pins["out"].box[0] and pins["out"].box[2] < pins["sw"].box[0]


def test_unit_wrong_kind_refused():
    with pytest.raises(PrimitiveError, match="kind"):
        DacUnit("npn", **UNIT)


def test_unit_lengths_below_rule_refused():
    DacUnit("pmos", 2.0, 0.13, 1.0, 0.13)
    with pytest.raises(PrimitiveError, match="Gat.a"):
        DacUnit("pmos", 2.0, 0.125, 1.0, 0.13)
    with pytest.raises(PrimitiveError, match="Gat.a"):
        DacUnit("pmos", 2.0, 0.5, 1.0, 0.125)


def test_unit_fingers_below_contact_refused():
    DacUnit("pmos", 0.3, 0.5, 0.3, 0.13)
    with pytest.raises(PrimitiveError, match="finger width"):
        DacUnit("pmos", 0.295, 0.5, 0.3, 0.13)
    with pytest.raises(PrimitiveError, match="finger width"):
        DacUnit("pmos", 0.3, 0.5, 0.58, 0.13, switch_nf=2)


def test_unit_within_latchup_reach():
    DacUnit("pmos", 18.76, 0.5, 0.3, 0.13)
    with pytest.raises(PrimitiveError, match="LU.a"):
        DacUnit("pmos", 18.765, 0.5, 0.3, 0.13)


# Binary groups

def test_positions_of_four_bits():
    bits = [bit_of(position, 4) for position in range(15)]
    assert [p for p, bit in enumerate(bits) if bit == 0] == [7]
    assert [p for p, bit in enumerate(bits) if bit == 1] == [3, 11]
    assert [p for p, bit in enumerate(bits) if bit == 2] == [1, 5, 9, 13]
    assert [p for p, bit in enumerate(bits) if bit == 3] == list(range(0, 15, 2))


@pytest.mark.parametrize("bits", [1, 2, 3, 4, 5])
def test_group_counts_are_binary(bits):
    placement = binary_groups("dac", DacUnit("pmos", **UNIT), bits=bits)
    (group,) = placement.groups
    roles = list(group.members.values())
    assert roles[0] == roles[-1] == "dummy" and roles.count("dummy") == 2
    for bit in range(bits):
        assert roles.count(f"bit{bit}") == 2 ** bit


def test_group_centroids_at_row_centre(tech):
    placement = cells.dac_groups()
    built = tiler.build(placement)
    (group,) = built.data(placement)["groups"]
    points = {}
    for role, x, y in group["units"]:
        points.setdefault(role, []).append((x, y))
    assert {role: len(units) for role, units in points.items()} == {
        "dummy": 2, "bit0": 1, "bit1": 2, "bit2": 4, "bit3": 8}
    xs = [x for _, x, _ in group["units"]]
    centre = (min(xs) + max(xs)) / 2
    for role, units in points.items():
        x = sum(x for x, _ in units) / len(units)
        print(f"centroid of {role}: {x:.4f} um, row centre {centre:.4f} um")
        assert x == pytest.approx(centre, abs=tech.grid)
        assert {y for _, y in units} == {units[0][1]}


def test_group_routes():
    placement = cells.dac_groups()
    routes = {route.net: route for route in placement.routes}
    assert set(routes) == {"gm", "out", "sw1", "sw2", "sw3"}
    assert len({route.track for route in placement.routes}) == 5
    assert sorted(tile for tile, _ in routes["sw1"].pins) == ["U11", "U3"]
    assert sorted(int(tile[1:]) for tile, _ in routes["sw2"].pins) == [1, 5, 9, 13]
    assert sorted(int(tile[1:]) for tile, _ in routes["sw3"].pins) == list(range(0, 15, 2))
    assert len(routes["out"].pins) == len(routes["gm"].pins) == 15
    assert placement.ports == ["sw0", "sw1", "sw2", "sw3", "out", "gm", "vdd"]
    assert placement.ring.kind == "ntap" and placement.ring.net == "vdd"


def test_group_netlist_repeats_instances():
    text = netlister.netlist(cells.dac_groups())
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert len(lines) == 2 * 17
    assert len({line.split()[0] for line in lines}) == len(lines)
    for line in lines:
        assert not re.search(r"\bm\s*=", line, re.IGNORECASE), line
    mirrors = [line.split() for line in lines if line.split()[0].endswith("_M0") and line.startswith("XU")]
    assert len(mirrors) == 15
    assert all(fields[2:5] == ["gm", "vdd", "vdd"] for fields in mirrors)
    switch_gates = sorted(line.split()[2] for line in lines if line.startswith("XU") and line.split()[0].endswith("_M1"))
    assert switch_gates == ["sw0"] + ["sw1"] * 2 + ["sw2"] * 4 + ["sw3"] * 8


def test_nmos_groups_sink_to_vss():
    placement = binary_groups("sink", DacUnit("nmos", **UNIT), bits=2)
    assert placement.ring.kind == "ptap" and placement.ports[-1] == "vss"
    tiler.build(placement)


def test_one_bit_has_no_routes():
    placement = binary_groups("one", DacUnit("pmos", **UNIT), bits=1)
    assert placement.routes == [] and len(placement.tiles) == 3
    tiler.build(placement)


@pytest.mark.parametrize("bits", [0, -1, 2.0, True])
def test_bits_below_one_refused(bits):
    with pytest.raises(PrimitiveError, match="bit count"):
        binary_groups("dac", DacUnit("pmos", **UNIT), bits=bits)


def test_bits_within_track_count():
    # The least unit is 4.32 um high, which with its ring leaves 14 tracks: 12 switch routes, out and gm
    unit = DacUnit("pmos", 0.3, 0.13, 0.3, 0.13)
    binary_groups("dac", unit, bits=13)
    with pytest.raises(PrimitiveError, match="15 Metal3 tracks, and the unit.s row holds 14"):
        binary_groups("dac", unit, bits=14)


@pytest.mark.parametrize("unit", [DacUnit("pmos", **UNIT, tied=True), MosUnit("pmos", 1.0, 0.13)],
                         ids=["tied", "mos"])
def test_groups_need_an_active_unit(unit):
    with pytest.raises(PrimitiveError, match="active DacUnit"):
        binary_groups("dac", unit)


@pytest.mark.parametrize("make", [cells.dac_unit, cells.dac_groups], ids=lambda make: make.__name__)
def test_cells_build(make):
    placement = make()
    built = tiler.build(placement)
    print(f"{placement.name}: {built.width} x {built.height} um")
