# Mirror array

import re

import klayout.db as db
import pytest

from designs.vga import cells
from doltile import netlister, tiler
from doltile.placement import Placement, Ring, Route, Tile
from doltile.primitives import GuardRing, MirrorArray, MirrorDevice, PrimitiveError

PAIR = [("ma", 2, "a", True), ("oa", 2, "a")]
PAIR_ROWS = [("ma", 4, "a", True), ("oa", 4, "a")]
MIXED = [("ma", 2, "a", True), ("o1", 2, "a"), ("o2", 3, "a"), ("mb", 2, "b", True), ("o3", 4, "b")]


def fresh_layout(tech):
    layout = db.Layout()
    layout.dbu = tech.dbu
    return layout


def centroids(units):
    points = {}
    for role, x, y in units:
        points.setdefault(role, []).append((x, y))
    return {role: (sum(x for x, _ in p) / len(p), sum(y for _, y in p) / len(p)) for role, p in points.items()}


def mirror_tile(array, name="XM", x=0.0):
    nets = {port: port for port in array.ports}
    nets.update(s="vss", b="vss")
    return Tile(name, array, x, 0.0, nets)


# Fragment and netlist

def test_fragment_ports_and_devices():
    array = MirrorArray(MIXED, w=2.0, l=0.5, nf=2)
    fragment = array.fragment()
    assert fragment.ports == ("d_o1", "d_o2", "d_o3", "g_a", "g_b", "s", "b")
    assert len(fragment.devices) == 13 + 2
    by_device = {}
    for device in fragment.devices:
        by_device.setdefault(device.name.split("_")[0], []).append(device)
        assert device.model == "sg13_lv_nmos"
        assert device.params == {"w": 2.0, "l": 0.5, "ng": 2}
    assert {name: len(devices) for name, devices in by_device.items()} == {
        "Mma": 2, "Mo1": 2, "Mo2": 3, "Mmb": 2, "Mo3": 4, "MD1": 1, "MD2": 1}


def test_diode_drain_is_its_gate():
    fragment = MirrorArray(MIXED, w=2.0, l=0.5, nf=2).fragment()
    nets = {device.name: device.nets for device in fragment.devices}
    assert nets["Mma_1"] == ("g_a", "g_a", "s", "b")
    assert nets["Mmb_2"] == ("g_b", "g_b", "s", "b")
    assert nets["Mo3_1"] == ("d_o3", "g_b", "s", "b")
    assert nets["MD1"] == nets["MD2"] == ("b", "b", "b", "b")


def test_pmos_fragment():
    (device, *_) = MirrorArray(PAIR_ROWS, w=2.0, l=0.5, rows=2, kind="pmos").fragment().devices
    assert device.model == "sg13_lv_pmos"


def test_tail_mirror_netlist_repeats_instances():
    text = netlister.netlist(cells.tail_mirror())
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert len(lines) == 14 * 4 + 4
    assert len({line.split()[0] for line in lines}) == len(lines)
    for line in lines:
        assert not re.search(r"\bm\s*=", line, re.IGNORECASE), line
        assert line.endswith("sg13_lv_nmos w=4u l=0.5u ng=2")
    masters = [line for line in lines if line.startswith("XXM_Mmt_")]
    assert len(masters) == 4
    assert all(line.split()[1:5] == ["gt", "gt", "vss", "vss"] for line in masters)


# Limits

@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_kinds_accepted(kind):
    MirrorArray(PAIR, w=2.0, l=0.5, kind=kind)


def test_wrong_kind_refused():
    with pytest.raises(PrimitiveError, match="kind"):
        MirrorArray(PAIR, w=2.0, l=0.5, kind="npn")


@pytest.mark.parametrize("rows", [1, 2])
def test_rows_accepted(rows):
    MirrorArray(PAIR_ROWS, w=2.0, l=0.5, rows=rows)


@pytest.mark.parametrize("rows", [0, 3, 1.0, True])
def test_rows_refused(rows):
    with pytest.raises(PrimitiveError, match="row count"):
        MirrorArray(PAIR_ROWS, w=2.0, l=0.5, rows=rows)


@pytest.mark.parametrize("devices", [[], [("ma", 2, "a", True)]], ids=["empty", "one"])
def test_too_few_devices_refused(devices):
    with pytest.raises(PrimitiveError, match="at least two devices"):
        MirrorArray(devices, w=2.0, l=0.5)


def test_duplicate_name_refused():
    with pytest.raises(PrimitiveError, match="used twice: oa"):
        MirrorArray(PAIR + [("oa", 2, "a")], w=2.0, l=0.5)


@pytest.mark.parametrize("name", ["o-1", "1o", "dummy", "", None])
def test_bad_device_name_refused(name):
    with pytest.raises(PrimitiveError, match="device name"):
        MirrorArray([("ma", 2, "a", True), (name, 2, "a")], w=2.0, l=0.5)


def test_bad_gate_name_refused():
    with pytest.raises(PrimitiveError, match="gate group"):
        MirrorArray([("ma", 2, "a", True), ("oa", 2, "a b")], w=2.0, l=0.5)


@pytest.mark.parametrize("spec", [("ma", 2), ("ma", 2, "a", True, 1), "ma"])
def test_garbled_device_refused(spec):
    with pytest.raises(PrimitiveError, match="is not"):
        MirrorArray([spec, ("oa", 2, "a")], w=2.0, l=0.5)


def test_units_at_their_least():
    MirrorArray([MirrorDevice("ma", 1, "a", True), MirrorDevice("oa", 2, "a")], w=2.0, l=0.5)
    for units in (0, -1, 1.0, "2"):
        with pytest.raises(PrimitiveError, match="units"):
            MirrorArray([("ma", units, "a", True), ("oa", 2, "a")], w=2.0, l=0.5)


def test_one_row_takes_one_odd_device():
    MirrorArray([("ma", 3, "a", True), ("oa", 2, "a")], w=2.0, l=0.5)
    with pytest.raises(PrimitiveError, match="only one device"):
        MirrorArray([("ma", 3, "a", True), ("oa", 1, "a")], w=2.0, l=0.5)


def test_two_rows_split_every_device():
    MirrorArray([("ma", 2, "a", True), ("oa", 4, "a")], w=2.0, l=0.5, rows=2)
    with pytest.raises(PrimitiveError, match="only one device"):
        MirrorArray([("ma", 2, "a", True), ("oa", 6, "a")], w=2.0, l=0.5, rows=2)
    with pytest.raises(PrimitiveError, match="odd unit count, which two rows"):
        MirrorArray([("ma", 3, "a", True), ("oa", 4, "a")], w=2.0, l=0.5, rows=2)


def test_diode_flag_garbled_refused():
    with pytest.raises(PrimitiveError, match="diode flag"):
        MirrorArray([("ma", 2, "a", "yes"), ("oa", 2, "a")], w=2.0, l=0.5)


def test_length_below_rule_refused():
    MirrorArray(PAIR, w=2.0, l=0.13)
    with pytest.raises(PrimitiveError, match="Gat.a"):
        MirrorArray(PAIR, w=2.0, l=0.125)


def test_finger_within_latchup_reach():
    # At 19 um the contact column moves the active up by 0.165 um, so the reach jumps from 19.92 to 20.09 um
    MirrorArray(PAIR, w=18.995, l=0.13)
    with pytest.raises(PrimitiveError, match="LU.b"):
        MirrorArray(PAIR, w=19.0, l=0.13)
    with pytest.raises(PrimitiveError, match="LU.a"):
        MirrorArray(PAIR, w=19.0, l=0.13, kind="pmos")


# Pattern and centroids

@pytest.mark.parametrize("rows", [1, 2])
def test_rows_are_palindromes_with_dummy_ends(rows):
    devices = [("ma", 4, "a", True), ("o1", 4, "a"), ("o2", 6, "a"), ("mb", 8, "b", True)]
    array = MirrorArray(devices, w=2.0, l=0.5, rows=rows)
    pattern = array.pattern()
    assert len(pattern) == rows
    for row in pattern:
        assert row == row[::-1]
        assert row[0] == row[-1] == "dummy" and "dummy" not in row[1:-1]
    counts = {}
    for row in pattern:
        for role in row[1:-1]:
            counts[role] = counts.get(role, 0) + 1
    assert counts == {"ma": 4, "o1": 4, "o2": 6, "mb": 8}


def test_second_row_turns_the_first():
    array = MirrorArray([("ma", 4, "a", True), ("o1", 4, "a"), ("o2", 4, "a")], w=2.0, l=0.5, rows=2)
    first, second = array.pattern()
    half = len(first) // 2
    assert second[1:half] == first[1:half][::-1]


@pytest.mark.parametrize("rows, devices", [
    (1, MIXED),
    (2, [("ma", 4, "a", True), ("o1", 4, "a"), ("o2", 6, "a"), ("mb", 4, "b", True), ("o3", 8, "b")]),
])
def test_every_device_centroid_coincides(tech, rows, devices):
    drawn = MirrorArray(devices, w=2.0, l=0.5, nf=2, rows=rows).draw(fresh_layout(tech))
    points = centroids(drawn.units)
    x0, y0 = points["dummy"]
    for role, (x, y) in points.items():
        print(f"centroid of {role}: ({x:.4f}, {y:.4f}) um")
        assert x == pytest.approx(x0, abs=tech.grid) and y == pytest.approx(y0, abs=tech.grid)


def test_tail_mirror_centroids_in_placement_data(tech):
    placement = cells.tail_mirror()
    data = tiler.build(placement).data(placement)
    (group,) = data["groups"]
    points = centroids(group["units"])
    assert set(points) == {"mt", "mb", "dummy"} | {f"t{k}" for k in range(1, 7)} | {f"b{k}" for k in range(1, 7)}
    x0, y0 = points["mt"]
    assert all(x == pytest.approx(x0, abs=tech.grid) and y == pytest.approx(y0, abs=tech.grid)
               for x, y in points.values())

    # Mirror image of every unit about the centroid's vertical axis is a unit of the same role
    units = {(role, round(x, 3), round(y, 3)) for role, x, y in group["units"]}
    for role, x, y in group["units"]:
        assert (role, round(2 * x0 - x, 3), round(y, 3)) in units


# Drawing and pins

@pytest.mark.parametrize("rows", [1, 2])
def test_size_and_pins(tech, rows):
    array = MirrorArray([("ma", 4, "a", True), ("oa", 4, "a"), ("ob", 4, "b")], w=2.0, l=0.5, rows=rows)
    drawn = array.draw(fresh_layout(tech))
    for size in (drawn.width, drawn.height):
        assert abs(size / tech.pitch - round(size / tech.pitch)) < 1e-6
    for port in ("d_oa", "d_ob", "g_a", "g_b", "s"):
        (pin,) = drawn.pins_of(port)
        assert pin.layer == "Metal2"
        assert pin.box[1] == pytest.approx(array.pin_height - 0.145)
        assert pin.box[3] - pin.box[1] == pytest.approx(0.29)
    assert len(drawn.pins_of("b")) == 2 * rows
    assert drawn.pins_of("b")[0].box[1] == 0.0


def test_narrowest_unit_draws(tech):
    drawn = MirrorArray(PAIR_ROWS, w=0.3, l=0.13, nf=1, rows=2).draw(fresh_layout(tech))
    assert len(drawn.units) == 2 * 6


@pytest.mark.parametrize("rows", [1, 2])
def test_every_pin_reached_from_above(tech, rows):
    # Two arrays side by side, each port joined across them on the track of the pin pads
    devices = [("ma", 4, "a", True), ("oa", 4, "a"), ("ob", 4, "b")]
    array = MirrorArray(devices, w=2.0, l=0.5, rows=rows)
    width = array.draw(fresh_layout(tech)).width
    band = GuardRing("ptap", 1.0, 1.0).band
    track = round((array.pin_height + band) / tech.pitch)
    for port in ("d_oa", "d_ob", "g_a", "g_b", "s"):
        left, right = mirror_tile(array, "L"), mirror_tile(array, "R", width)

        # Put each array's source pad on a net of its own, which only the route of s joins
        left.nets["s"] = right.nets["s"] = "s"
        right.nets = {key: net if net == "vss" else net + "r" for key, net in right.nets.items()}
        right.nets[port] = left.nets[port]
        ports = sorted(set(left.nets.values()) | set(right.nets.values()))
        placement = Placement("twin", ports, [left, right], ring=Ring("ptap", "vss"),
                              routes=[Route(left.nets[port], [("L", port), ("R", port)], track)])
        print(f"route {port} across two arrays of {rows} rows on track {track}")
        tiler.build(placement)


def test_source_joins_ring_through_dummy_tie(tech):
    built = tiler.build(cells.tail_mirror())
    (net, regions), = built.routes
    assert net == "vss"
    assert regions["Metal2"].count() == 2


# Tied sources and bus pins

def test_tied_sources_join_the_body(tech):
    array = MirrorArray(PAIR, w=2.0, l=0.5, tie_source=True)
    assert "s" not in array.ports and "s" not in array.fragment().ports
    for device in array.fragment().devices:
        assert device.nets[2] == "b"
    drawn = array.draw(fresh_layout(tech))
    ties = [pin for pin in drawn.pins_of("b") if pin.layer == "Metal1"]
    slots = len(array.pattern()[0])
    print(f"{len(ties)} ties to the row edge for {slots} slots")
    assert len(ties) == slots
    assert all(pin.box[1] == 0.0 for pin in ties)


def test_tied_sources_pass_through_a_ring(tech):
    array = MirrorArray(PAIR, w=2.0, l=0.5, tie_source=True)
    nets = {"d_oa": "out", "g_a": "gate", "b": "vss"}
    placement = Placement("tied", ["out", "gate", "vss"], [Tile("XM", array, 0, 0, nets)], ring=Ring("ptap", "vss"))
    tiler.build(placement)
    lines = [line.split() for line in netlister.netlist(placement).splitlines() if line.startswith("X")]
    assert lines and all(words[3:5] == ["vss", "vss"] for words in lines)


def test_bus_pins_follow_the_pads(tech):
    plain = MirrorArray(PAIR, w=2.0, l=0.5).draw(fresh_layout(tech))
    array = MirrorArray(PAIR, w=2.0, l=0.5, bus_pins=True)
    drawn = array.draw(fresh_layout(tech))
    assert array.name != MirrorArray(PAIR, w=2.0, l=0.5).name
    for port in ("d_oa", "g_a", "s"):
        pad, bus = drawn.pins_of(port)
        assert pad == plain.pins_of(port)[0]
        assert bus.box[2] - bus.box[0] > 10 * (bus.box[3] - bus.box[1])
        assert bus.box[3] - bus.box[1] == pytest.approx(array.bus_width)


def test_strap_lands_on_a_bus_pin(tech):
    # A Metal3 track over the drain bus takes it at two columns, away from the pad
    array = MirrorArray(PAIR, w=2.0, l=0.5, bus_pins=True)
    band = GuardRing("ptap", 1.0, 1.0).band
    track = round((band + array.levels["d_oa"]) / tech.pitch)

    # Export the source pad, which no route or ring reaches here
    tile = mirror_tile(array)
    tile.nets["s"] = "s"
    placement = Placement("strap", ["d_oa", "g_a", "s", "vss"], [tile], ring=Ring("ptap", "vss"),
                          routes=[Route("d_oa", [("XM", "d_oa", 8), ("XM", "d_oa", 12)], track)])
    built = tiler.build(placement)
    (network,) = built.networks
    assert [pin.label for pin in network.pins] == ["XM.d_oa@8", "XM.d_oa@12"]
    assert all(pin.node[2] == pytest.approx(track * tech.pitch) for pin in network.pins)
