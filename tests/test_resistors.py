# Resistor generators

import os
import re
import shutil
import subprocess

import klayout.db as db
import pytest

from designs.vga import cells
from doltile import netlister, tiler
from doltile import tech as techmod
from doltile.placement import Placement, Ring, Route, Tile
from doltile.primitives import GuardRing, PrimitiveError, Resistor, ResistorArray

GENERATORS = [Resistor, ResistorArray]
LEAST = {"rppd": ("Rppd.a", "Rppd.e"), "rhigh": ("Rhi.a", "Rhi.f")}

# End resistance of one head, rzspec in the kit's resistors_mod.lib: 35e-6 ohm m
# for rppd, which is 35 ohm um
RPPD_HEAD_OHM_UM = 35.0


def fresh_layout(tech):
    layout = db.Layout()
    layout.dbu = tech.dbu
    return layout


def whole_pitches(value, pitch):
    return abs(value / pitch - round(value / pitch)) < 1e-6


# Fragments and netlists

def test_single_segment_fragment():
    fragment = Resistor("rppd", w=6.0, l=0.885).fragment()
    assert fragment.ports == ("plus", "minus", "sub")
    (device,) = fragment.devices
    assert device.model == "rppd"
    assert device.nets == ("plus", "minus", "sub")
    assert device.params == {"w": 6.0, "l": 0.885}


def test_folded_resistor_is_one_chain():
    fragment = Resistor("rhigh", w=0.5, l=9.165, segments=10).fragment()
    devices = fragment.devices
    assert len(devices) == 10
    assert {device.model for device in devices} == {"rhigh"}
    assert devices[0].nets[0] == "plus" and devices[-1].nets[1] == "minus"
    for first, second in zip(devices, devices[1:]):
        assert first.nets[1] == second.nets[0]
    assert {device.nets[2] for device in devices} == {"sub"}
    inner = [device.nets[1] for device in devices[:-1]]
    assert len(set(inner)) == 9 and not set(inner) & set(fragment.ports)


def test_array_fragment():
    fragment = ResistorArray("rppd", w=2.0, l=1.005, segments=4).fragment()
    assert fragment.ports == ("a1", "a2", "b1", "b2", "sub")
    by_role = {}
    for device in fragment.devices:
        by_role.setdefault(device.name[:2], []).append(device)
    assert sorted(by_role) == ["RA", "RB", "RD"]
    for role in ("a", "b"):
        chain = by_role["R" + role.upper()]
        assert len(chain) == 4
        assert chain[0].nets[0] == f"{role}1" and chain[-1].nets[1] == f"{role}2"
        for first, second in zip(chain, chain[1:]):
            assert first.nets[1] == second.nets[0]
    assert [device.nets for device in by_role["RD"]] == [("sub", "sub", "sub")] * 2
    assert {tuple(sorted(device.params.items())) for device in fragment.devices} == {(("l", 1.005), ("w", 2.0))}


def test_term_res_netlist():
    lines = netlister.netlist(cells.term_res()).splitlines()
    assert lines[1] == ".subckt term_res inp inn ctap vss"
    assert "XRP_R1 inp ctap vss rppd w=6u l=0.885u" in lines
    assert "XRN_R1 inn ctap vss rppd w=6u l=0.885u" in lines


def test_bias_res_netlist():
    text = netlister.netlist(cells.bias_res())
    assert text.count(" rhigh w=0.5u l=9.165u") == 20
    assert "XRP_R1 gp RP_j1 vss rhigh" in text
    assert "XRP_R10 RP_j9 vb vss rhigh" in text
    assert "XRN_R1 vb RN_j1 vss rhigh" in text
    assert "XRN_R10 RN_j9 gn vss rhigh" in text


def test_rppd_array_netlist():
    lines = netlister.netlist(cells.rppd_array()).splitlines()
    assert lines[1] == ".subckt rppd_array a1 a2 b1 b2 vss"
    assert "XXR_RA1 a1 XR_aj1 vss rppd w=2u l=1.005u" in lines
    assert "XXR_RA2 XR_aj1 a2 vss rppd w=2u l=1.005u" in lines
    assert sum(" vss vss vss rppd " in line for line in lines) == 2


# Size limits

@pytest.mark.parametrize("generator", GENERATORS)
@pytest.mark.parametrize("kind", ["rppd", "rhigh"])
def test_least_width(tech, generator, kind):
    rule = LEAST[kind][0]
    least = tech.rule(rule)
    drawn = generator(kind, w=least, l=1.0).draw(fresh_layout(tech))
    assert whole_pitches(drawn.width, tech.pitch) and whole_pitches(drawn.height, tech.pitch)
    with pytest.raises(PrimitiveError, match=re.escape(rule)):
        generator(kind, w=round(least - 0.01, 4), l=1.0)


@pytest.mark.parametrize("generator", GENERATORS)
@pytest.mark.parametrize("kind", ["rppd", "rhigh"])
def test_least_length(tech, generator, kind):
    rule = LEAST[kind][1]
    least = tech.rule(rule)
    drawn = generator(kind, w=1.0, l=least).draw(fresh_layout(tech))
    assert whole_pitches(drawn.width, tech.pitch) and whole_pitches(drawn.height, tech.pitch)
    with pytest.raises(PrimitiveError, match=re.escape(rule)):
        generator(kind, w=1.0, l=round(least - tech.grid, 4))


@pytest.mark.parametrize("generator", GENERATORS)
def test_wrong_kind_refused(generator):
    with pytest.raises(PrimitiveError, match="kind"):
        generator("rsil", w=1.0, l=1.0)


@pytest.mark.parametrize("generator", GENERATORS)
def test_width_that_cannot_be_centred_refused(generator):
    with pytest.raises(PrimitiveError, match="multiple"):
        generator("rppd", w=1.005, l=1.0)
    generator("rppd", w=1.01, l=1.0)


@pytest.mark.parametrize("generator", GENERATORS)
def test_length_off_grid_refused(generator):
    with pytest.raises(PrimitiveError, match="grid"):
        generator("rppd", w=1.0, l=1.0025)


@pytest.mark.parametrize("segments", [0, -1, 1.5])
def test_segment_count_below_one_refused(segments):
    with pytest.raises(PrimitiveError, match="segment count"):
        Resistor("rppd", w=1.0, l=1.0, segments=segments)


@pytest.mark.parametrize("segments", [0, 1, 3])
def test_array_odd_segments_refused(segments):
    with pytest.raises(PrimitiveError, match="even count"):
        ResistorArray("rppd", w=1.0, l=1.0, segments=segments)


def test_crossing_joins_refused():
    row = Resistor("rppd", w=1.0, l=1.0, segments=2)
    with pytest.raises(PrimitiveError, match="crosses"):
        row.levels([("top", 0, 3), ("top", 2, 5)])
    with pytest.raises(PrimitiveError, match="crosses"):
        row.levels([("bottom", 0, 3), ("bottom", 3, 4)])
    assert row.levels([("top", 0, 3), ("top", 1, 2), ("top", 4, 5)]) == {("top", 1, 2): 0, ("top", 4, 5): 0, ("top", 0, 3): 1}


# Drawing

@pytest.mark.parametrize("segments", [2, 4, 6])
def test_array_order_is_common_centroid(tech, segments):
    array = ResistorArray("rppd", w=2.0, l=1.005, segments=segments)
    assert array.common_centroid
    assert array.pattern() == ["dummy"] + list("abba") * (segments // 2) + ["dummy"]
    drawn = array.draw(fresh_layout(tech))
    centres = {}
    for role, x, y in drawn.units:
        centres.setdefault(role, []).append((x, y))
    assert len(centres["a"]) == len(centres["b"]) == segments and len(centres["dummy"]) == 2
    mean = {role: (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
            for role, points in centres.items()}
    assert mean["a"] == pytest.approx(mean["b"], abs=tech.grid)
    assert mean["dummy"] == pytest.approx(mean["a"], abs=tech.grid)


def test_array_groups_in_placement_data(tech):
    placement = cells.rppd_array()
    record = tiler.build(placement).data(placement)
    (group,) = record["groups"]
    assert group["name"] == "XR"
    roles = [role for role, _, _ in group["units"]]
    assert roles == ResistorArray("rppd", w=cells.LOAD_W, l=cells.LOAD_L, segments=cells.LOAD_SEGMENTS).pattern()


def test_bodies_are_drawn_at_their_size(tech):
    layout = fresh_layout(tech)
    resistor = Resistor("rhigh", w=0.5, l=9.165, segments=10)
    bodies = body_boxes(resistor, layout, tech)
    assert len(bodies) == 10
    assert {(round(box.width() * tech.dbu, 4), round(box.height() * tech.dbu, 4)) for box in bodies} == {(0.5, 9.165)}


def test_array_pins_reached_by_routes(tech):
    # Two arrays one above the other with each end joined to its twin on a track of its own.
    # Both arrays span the ring, so that every dummy tie meets a side of it.
    array = ResistorArray("rppd", w=2.0, l=1.005, segments=2)
    height = array.draw(db.Layout()).height
    lift = round(GuardRing("ptap", 1.0, 1.0).band / tech.pitch)
    nets = {"a1": "a1", "a2": "a2", "b1": "b1", "b2": "b2", "sub": "vss"}
    tiles = [Tile("X1", array, 0, 0, dict(nets)), Tile("X2", array, 0, height, dict(nets))]
    routes = [Route(port, [("X1", port), ("X2", port)], track)
              for track, port in enumerate(("a1", "a2", "b1", "b2"), 2 + lift)]
    built = tiler.build(Placement("twins", ["a1", "a2", "b1", "b2", "vss"], tiles, routes, ring=Ring("ptap", "vss")))
    assert len(built.routes) == 4


def test_folded_pins_at_the_bottom_for_an_even_count(tech):
    drawn = Resistor("rhigh", w=0.5, l=2.0, segments=4).draw(fresh_layout(tech))
    (plus,), (minus,) = drawn.pins_of("plus"), drawn.pins_of("minus")
    assert plus.box[1] == pytest.approx(minus.box[1])
    drawn = Resistor("rhigh", w=0.5, l=2.0, segments=3).draw(fresh_layout(tech))
    (plus,), (minus,) = drawn.pins_of("plus"), drawn.pins_of("minus")
    assert minus.box[1] > plus.box[3]


# Value against the kit's model

def body_boxes(primitive, layout, tech):
    drawn = primitive.draw(layout)
    layer = tech.layer("PolyRes")
    index = layout.layer(layer.number, layer.datatype)
    return [shape.box for shape in drawn.cell.shapes(index).each()]


def sheet_resistance(kind, corner="res_typ"):
    """Sheet resistance in ohm per square from the kit's cornerRES.lib."""
    path = techmod.kit_path() / "libs.tech/ngspice/models/cornerRES.lib"
    text = path.read_text()
    section = re.search(rf"^\.LIB {corner}\n(.*?)^\.ENDL", text, re.MULTILINE | re.DOTALL)
    assert section, f"{path} has no {corner} section"
    value = re.search(rf"\.param rsh_{kind}\s*=\s*([0-9.eE+-]+)", section.group(1))
    assert value, f"{path} gives no rsh_{kind} in {corner}"
    return float(value.group(1))


def simulate(fragment, folder):
    """Resistance from plus to minus of a fragment at res_typ and 27 C, by ngspice."""
    assert shutil.which("ngspice"), "ngspice is not on PATH, so the kit's model cannot be run"
    kit = techmod.kit_path()
    shutil.copy(kit / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    lines = ["* drawn resistor at res_typ", ".lib cornerRES.lib res_typ", ".temp 27", "VR plus 0 dc 0.1"]
    for device in fragment.devices:
        nets = [{"minus": "0", "sub": "0"}.get(net, net) for net in device.nets]
        lines.append(netlister.device_line(device.name, device, nets))
    lines += [".control", "set num_threads=1", "op", "let r = -v(plus)/i(vr)", 'echo "r_ohm $&r"', ".endc", ".end"]
    (folder / "drawn.sp").write_text("\n".join(lines) + "\n")
    env = {"PDK_ROOT": str(kit.parent), "PDK": kit.name, "PATH": os.environ.get("PATH", "")}
    run = subprocess.run(["ngspice", "-b", "drawn.sp"], cwd=folder, env=env, capture_output=True, text=True, timeout=120)
    found = re.search(r"^r_ohm ([0-9.eE+-]+)", run.stdout, re.MULTILINE)
    assert found, f"ngspice gave no value:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}"
    return float(found.group(1))


def test_load_value_against_kit_model(tech, tmp_path):
    # The load of rppd_array as one chain: sheet x squares + two heads per segment, from the drawn bodies
    resistor = Resistor("rppd", w=cells.LOAD_W, l=cells.LOAD_L, segments=cells.LOAD_SEGMENTS)
    sheet = sheet_resistance("rppd")
    hand = 0.0
    for box in body_boxes(resistor, fresh_layout(tech), tech):
        width, length = box.width() * tech.dbu, box.height() * tech.dbu
        hand += sheet * length / width + 2 * RPPD_HEAD_OHM_UM / width
    simulated = simulate(resistor.fragment(), tmp_path)
    print(f"load: hand {hand:.1f} ohm, kit model {simulated:.1f} ohm")
    assert simulated == pytest.approx(hand, rel=0.02)
    assert simulated == pytest.approx(330, rel=0.02)
