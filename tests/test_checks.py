# Layout checks

import klayout.db as db
import pytest

from doltile import build as buildmod
from doltile.checks import CheckError, guard_ring, problems, symmetry
from doltile.checks.__main__ import main as check_layout

GRID = 0.005
BAND = 0.3


def case(cases, name):
    return cases / "checks" / f"{name}.json"


def problems_of(result):
    return result.problems + [text for group in result.groups for text in group.problems]


# Symmetry on placement data

def test_exact_pair_passes(cases):
    result = symmetry.check_file(case(cases, "pair_exact"), GRID)
    print(symmetry.table([result], GRID))
    assert result.passed
    assert result.groups[0].offset == pytest.approx(0.0)
    assert result.groups[0].devices == ["a", "b"]


def test_centroid_offset_at_the_grid_passes(cases):
    result = symmetry.check_file(case(cases, "offset_inside"), GRID)
    print(symmetry.table([result], GRID))
    assert result.passed
    assert result.groups[0].offset == pytest.approx(0.005)


def test_centroid_offset_past_the_grid_fails(cases):
    result = symmetry.check_file(case(cases, "offset_past"), GRID)
    print(symmetry.table([result], GRID))
    assert not result.passed
    assert result.groups[0].offset == pytest.approx(0.01)
    assert any("centroids do not meet" in text for text in problems_of(result))


def test_mirror_miss_at_the_grid_passes(cases):
    result = symmetry.check_file(case(cases, "mirror_inside"), GRID)
    assert result.passed
    assert result.groups[0].mirror == pytest.approx(0.005)


def test_mirror_miss_past_the_grid_fails(cases):
    result = symmetry.check_file(case(cases, "mirror_past"), GRID)
    messages = problems_of(result)
    print("\n".join(messages))
    assert result.groups[0].mirror == pytest.approx(0.01)
    assert result.groups[0].symmetry == "none"
    assert any("neither mirror- nor point-symmetric" in text and "dummy unit" in text for text in messages)
    assert not any("centroids do not meet" in text for text in messages)


def test_cross_quad_passes(cases):
    # A B over B A shares one centroid and is point-symmetric, not mirror-symmetric
    result = symmetry.check_file(case(cases, "cross_quad"), GRID)
    print(symmetry.table([result], GRID))
    assert result.groups[0].offset == pytest.approx(0.0)
    assert result.passed
    assert result.groups[0].symmetry == "point"


# Moving one a unit of the cross-quad by d moves the group centroid by d / 4,
# so every point image then misses its partner by d / 2
def test_point_miss_just_inside_the_grid_passes(cases):
    result = symmetry.check_file(case(cases, "cross_quad_inside"), GRID)
    print(symmetry.table([result], GRID))
    assert result.passed
    group = result.groups[0]
    assert group.point == pytest.approx(0.0049)
    assert group.mirror > GRID
    assert group.symmetry == "point"


def test_point_miss_just_past_the_grid_fails(cases):
    result = symmetry.check_file(case(cases, "cross_quad_past"), GRID)
    messages = problems_of(result)
    print("\n".join(messages))
    group = result.groups[0]
    assert group.point == pytest.approx(0.0051)
    assert group.offset <= GRID
    assert group.symmetry == "none"
    assert len(messages) == 1
    assert "neither mirror- nor point-symmetric" in messages[0]
    assert f"{group.mirror:.4f} um" in messages[0] and "0.0051 um" in messages[0]


def test_centroids_meet_without_either_symmetry_fails(cases):
    # a a b b b a over b b a a a b: both centroids at (6, 2), and neither image holds
    result = symmetry.check_file(case(cases, "rows_no_symmetry"), GRID)
    messages = problems_of(result)
    print(symmetry.table([result], GRID))
    print("\n".join(messages))
    group = result.groups[0]
    assert group.offset == pytest.approx(0.0)
    assert group.mirror == pytest.approx(2.0) and group.point == pytest.approx(2.0)
    assert group.symmetry == "none"
    assert any("neither mirror- nor point-symmetric" in text for text in messages)
    assert not any("centroids do not meet" in text for text in messages)


def test_mirror_symmetry_alone_passes(cases):
    # A B B A over B A A B is mirror-symmetric, and its point image swaps the roles
    result = symmetry.check_file(case(cases, "abba_baab"), GRID)
    print(symmetry.table([result], GRID))
    assert result.passed
    group = result.groups[0]
    assert group.symmetry == "mirror"
    assert group.mirror == pytest.approx(0.0) and group.point == pytest.approx(2.0)


def test_mirror_and_point_symmetry_both_pass(cases):
    result = symmetry.check_file(case(cases, "abba_both"), GRID)
    table = symmetry.table([result], GRID)
    print(table)
    assert result.passed
    group = result.groups[0]
    assert group.symmetry == "both"
    assert group.mirror == pytest.approx(0.0) and group.point == pytest.approx(0.0)
    assert "symmetry" in table.splitlines()[0] and " both " in table.splitlines()[1]


@pytest.mark.parametrize("name, nearer", [("abba_baab_past", "mirror"), ("cross_quad_past", "point")])
def test_nearer_miss_whichever_symmetry(cases, name, nearer):
    result = symmetry.check_file(case(cases, name), GRID)
    messages = problems_of(result)
    print("\n".join(messages))
    group = result.groups[0]
    assert not result.passed
    assert group.nearer == nearer
    assert min(group.mirror, group.point) > GRID
    assert any(f"nearer miss is the {nearer} image" in text for text in messages)


@pytest.mark.parametrize("name", ["one_device", "dummies_only"])
def test_group_below_two_devices_fails(cases, name):
    result = symmetry.check_file(case(cases, name), GRID)
    assert any("needs at least two" in text for text in problems_of(result))


@pytest.mark.parametrize("name", ["two_groups_small_first", "two_groups_large_first"])
def test_worst_group_whichever_comes_first(cases, name):
    results = [symmetry.check_file(case(cases, name), GRID)]
    print(symmetry.table(results, GRID))
    largest = symmetry.worst(results)
    assert largest.group == "XQ"
    assert largest.offset == pytest.approx(0.05)
    assert [group.offset for group in results[0].groups if group.group == "XP"] == [pytest.approx(0.02)]


def test_worst_group_across_files(cases):
    for names in (["offset_past", "two_groups_small_first"], ["two_groups_small_first", "offset_past"]):
        results = symmetry.check_files([case(cases, name) for name in names], GRID)
        largest = symmetry.worst(results)
        assert (largest.cell, largest.group) == ("two_groups_small_first", "XQ")


@pytest.mark.parametrize("name, message", [
    ("missing_units", "has no 'units' field"),
    ("missing_coordinate", "is not [role, x, y]"),
    ("missing_group", "calls for groups XP"),
    ("garbled", "garbled JSON"),
    ("empty", "is empty"),
    ("not_there", "does not exist"),
])
def test_bad_placement_fails_with_a_message(cases, name, message):
    result = symmetry.check_file(case(cases, name), GRID)
    print(problems_of(result))
    assert not result.passed
    assert any(message in text for text in problems_of(result))


def test_cell_without_groups_passes(cases):
    result = symmetry.check_file(case(cases, "no_groups"), GRID)
    assert result.passed and result.groups == []


def test_no_placement_files_refused():
    with pytest.raises(CheckError, match="no placement files"):
        symmetry.check_files([], GRID)


# Guard rings on layouts drawn here

class Sketch:
    """A top cell drawn in um on the kit's layers."""

    def __init__(self, tech, name="sketch"):
        self.tech = tech
        self.layout = db.Layout()
        self.layout.dbu = tech.dbu
        self.top = self.layout.create_cell(name)

    def rect(self, name, left, bottom, right, top, purpose="drawing"):
        layer = self.tech.layer(name, purpose)
        index = self.layout.layer(layer.number, layer.datatype)
        to = self.tech.to_dbu
        self.top.shapes(index).insert(db.Box(to(left), to(bottom), to(right), to(top)))

    def label(self, name, text, x, y):
        layer = self.tech.layer(name, "pin")
        index = self.layout.layer(layer.number, layer.datatype)
        self.top.shapes(index).insert(db.Text(text, db.Trans(self.tech.to_dbu(x), self.tech.to_dbu(y))))

    def mos(self, kind, x, y):
        """A one-finger device with its Activ centred on (x, y)."""
        self.rect("Activ", x - 0.5, y - 0.25, x + 0.5, y + 0.25)
        self.rect("GatPoly", x - 0.065, y - 0.43, x + 0.065, y + 0.43)
        if kind == "pmos":
            self.rect("pSD", x - 0.8, y - 0.55, x + 0.8, y + 0.55)
            self.rect("NWell", x - 0.9, y - 0.65, x + 0.9, y + 0.65)

    def ring(self, kind, left, bottom, right, top, net=None, gap=False):
        """A tie ring whose inner edge is the given box, with a gap on its right side when asked."""
        outer = (left - BAND, bottom - BAND, right + BAND, top + BAND)
        sides = [(outer[0], outer[1], outer[2], bottom), (outer[0], top, outer[2], outer[3]),
                 (outer[0], bottom, left, top)]
        if gap:
            middle = (bottom + top) / 2
            sides += [(right, bottom, outer[2], middle - 0.5), (right, middle + 0.5, outer[2], top)]
        else:
            sides.append((right, bottom, outer[2], top))
        for side in sides:
            self.rect("Activ", *side)
            self.rect("Metal1", *side)
            if kind == "ptap":
                self.rect("pSD", side[0] - 0.03, side[1] - 0.03, side[2] + 0.03, side[3] + 0.03)
            centre_x, centre_y = (side[0] + side[2]) / 2, (side[1] + side[3]) / 2
            self.rect("Cont", centre_x - 0.08, centre_y - 0.08, centre_x + 0.08, centre_y + 0.08)
        if kind == "ntap":
            self.rect("NWell", outer[0] - 0.3, outer[1] - 0.3, outer[2] + 0.3, outer[3] + 0.3)
        if net:
            self.label("Metal1", net, (left + right) / 2, bottom - BAND / 2)

    def write(self, path):
        self.layout.write(str(path))
        return path


def ringed(tech, kind="nmos", hole=4.0, net=None, gap=False, ring_kind=None):
    """One device centred in a square ring hole of the given side."""
    sketch = Sketch(tech)
    ring_kind = ring_kind or guard_ring.NEEDS[kind][0]
    net = guard_ring.NEEDS[kind][1] if net is None else net
    sketch.ring(ring_kind, 1.0, 1.0, 1.0 + hole, 1.0 + hole, net=net, gap=gap)
    sketch.mos(kind, 1.0 + hole / 2, 1.0 + hole / 2)
    return sketch


def ring_check(tech, path, expected=None):
    result = guard_ring.check_file(path, expected, tech)
    print(guard_ring.table([result]))
    for text in problems_of(result):
        print(text)
    return result


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_device_in_its_ring_passes(tech, tmp_path, kind):
    result = ring_check(tech, ringed(tech, kind).write(tmp_path / "one.gds"))
    assert result.passed
    group = result.groups[0]
    assert (group.kind, group.net, group.devices) == (kind, guard_ring.NEEDS[kind][1], 1)
    assert group.distance == pytest.approx(2.0, abs=0.001)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_ring_just_inside_the_latch_up_limit_passes(tech, tmp_path, kind):
    result = ring_check(tech, ringed(tech, kind, hole=39.98).write(tmp_path / "inside.gds"))
    assert result.passed
    assert result.groups[0].distance == pytest.approx(19.99, abs=0.001)
    assert result.groups[0].limit == 20.0


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_ring_just_past_the_latch_up_limit_fails(tech, tmp_path, kind):
    result = ring_check(tech, ringed(tech, kind, hole=40.02).write(tmp_path / "past.gds"))
    rule = guard_ring.NEEDS[kind][2]
    assert result.groups[0].distance == pytest.approx(20.01, abs=0.001)
    assert any(f"beyond {rule} = 20.0 um" in text for text in problems_of(result))


def test_ring_with_a_gap_fails(tech, tmp_path):
    result = ring_check(tech, ringed(tech, gap=True).write(tmp_path / "gap.gds"))
    assert any("1 NMOS device lies in no closed ptap ring" in text for text in problems_of(result))


def test_ring_on_the_wrong_net_fails(tech, tmp_path):
    result = ring_check(tech, ringed(tech, net="vdd").write(tmp_path / "wrong.gds"))
    assert any("is on net vdd, not vss" in text for text in problems_of(result))


def test_ring_without_a_label_fails(tech, tmp_path):
    sketch = ringed(tech, net="")
    result = ring_check(tech, sketch.write(tmp_path / "unlabelled.gds"))
    assert any("on no labelled net" in text for text in problems_of(result))


def test_label_reached_through_vias_counts(tech, tmp_path):
    sketch = ringed(tech, net="")
    sketch.rect("Via1", 2.9, 0.77, 3.1, 0.97)
    sketch.rect("Metal2", 2.8, 0.0, 3.2, 1.0)
    sketch.label("Metal2", "vss", 3.0, 0.2)
    result = ring_check(tech, sketch.write(tmp_path / "via.gds"))
    assert result.passed


def test_pmos_in_a_ptap_ring_fails(tech, tmp_path):
    result = ring_check(tech, ringed(tech, "pmos", ring_kind="ptap", net="vss").write(tmp_path / "pmos.gds"))
    assert any("1 PMOS device lies in no closed ntap ring, only in a ptap ring" in text
               for text in problems_of(result))


def test_gate_on_unknown_diffusion_fails(tech, tmp_path):
    sketch = ringed(tech, "pmos")
    layer = tech.layer("pSD")
    sketch.top.shapes(sketch.layout.layer(layer.number, layer.datatype)).clear()
    result = ring_check(tech, sketch.write(tmp_path / "no_psd.gds"))
    assert any("neither n+ outside NWell nor p+ inside it" in text for text in problems_of(result))


def test_device_outside_every_ring_fails(tech, tmp_path):
    sketch = ringed(tech)
    sketch.mos("nmos", 20.0, 3.0)
    result = ring_check(tech, sketch.write(tmp_path / "outside.gds"))
    assert [group.ring for group in result.groups if not group.passed] == ["none"]


@pytest.mark.parametrize("order", [(4.0, 8.0), (8.0, 4.0)])
def test_worst_ring_whichever_comes_first(tech, tmp_path, order):
    sketch = Sketch(tech)
    left = 1.0
    for hole in order:
        sketch.ring("ptap", left, 1.0, left + hole, 1.0 + hole, net="vss")
        sketch.mos("nmos", left + hole / 2, 1.0 + hole / 2)
        left += hole + 2.0
    result = ring_check(tech, sketch.write(tmp_path / "two.gds"))
    assert result.passed and len(result.groups) == 2
    largest = guard_ring.worst([result])
    assert largest.distance == pytest.approx(4.0, abs=0.001)


def test_no_device_where_the_netlist_has_some_fails(tech, tmp_path):
    sketch = Sketch(tech)
    sketch.ring("ptap", 1.0, 1.0, 5.0, 5.0, net="vss")
    path = sketch.write(tmp_path / "empty_ring.gds")
    result = ring_check(tech, path, {"nmos": 2, "pmos": 0})
    assert any("the netlist has 2 sg13_lv_nmos devices" in text for text in problems_of(result))
    result = ring_check(tech, path)
    assert any("holds no MOS device" in text for text in problems_of(result))
    assert ring_check(tech, path, {"nmos": 0, "pmos": 0}).passed


def test_bad_layout_fails_with_a_message(tech, tmp_path):
    good = ringed(tech).write(tmp_path / "good.gds")
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(good.read_bytes()[:200])
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("this is not a layout\n")
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    for path, message in ((tmp_path / "not_there.gds", "does not exist"), (empty, "is empty"),
                          (garbled, "garbled"), (truncated, "garbled")):
        result = ring_check(tech, path)
        assert not result.passed
        assert any(message in text for text in result.problems), path.name


def test_netlist_counts_and_refusals(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* cell\n.subckt cell a b vss\nXM1 a b vss vss sg13_lv_nmos w=1u l=0.13u ng=1\n"
                       "* XM2 a b vss vss sg13_lv_pmos\n.ends cell\n")
    assert guard_ring.expected_devices(netlist) == {"nmos": 1, "pmos": 0}
    with pytest.raises(CheckError, match="does not exist"):
        guard_ring.expected_devices(tmp_path / "not_there.spice")
    netlist.write_text("XM1 a b vss vss sg13_lv_nmos\n")
    with pytest.raises(CheckError, match="no .subckt"):
        guard_ring.expected_devices(netlist)


def test_distance_search_on_a_rectangle():
    edges = [(0, 0, 0, 3), (0, 3, 10, 3), (10, 3, 10, 0), (10, 0, 0, 0)]
    lower, upper, _ = guard_ring.farthest([(1.0, 0.5, 9.0, 2.5)], edges)
    assert lower <= 1.5 <= upper <= 1.5 + guard_ring.TOLERANCE
    lower, upper, point = guard_ring.farthest([(0.5, 0.5, 1.0, 1.0)], edges)
    assert upper == pytest.approx(1.0, abs=guard_ring.TOLERANCE) and point == (1.0, 1.0)


# Both checks on the project's own cells

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    print(f"building the VGA cells into {out}")
    buildmod.build_cells("designs.vga.cells", out)
    return out


def test_built_cells_pass_both_checks(built, tech):
    names = sorted(path.stem for path in (built / "gds").glob("*.gds"))
    assert {"nmos_unit", "pmos_unit", "nmos_pair"} <= set(names)
    placements = symmetry.check_files(sorted((built / "placement").glob("*.json")), tech.grid)
    print(symmetry.table(placements, tech.grid))
    assert all(result.passed for result in placements)
    pair = [result for result in placements if result.cell == "nmos_pair"][0]
    assert [group.group for group in pair.groups] == ["XP"]
    layouts = [guard_ring.check_file(built / "gds" / f"{name}.gds",
                                     guard_ring.expected_devices(built / "spice" / f"{name}.spice"), tech)
               for name in names]
    print(guard_ring.table(layouts))
    assert all(result.passed for result in layouts), problems(layouts)
    assert all(group.distance < group.limit for result in layouts for group in result.groups)


def test_check_layout_passes_on_the_built_cells(built, capsys):
    assert check_layout(["--build", str(built)]) == 0
    assert "check-layout: PASS" in capsys.readouterr().out


def test_check_layout_refuses_an_empty_or_missing_build(tmp_path, capsys):
    assert check_layout(["--build", str(tmp_path / "not_there")]) == 1
    assert "does not exist" in capsys.readouterr().err
    for folder in ("placement", "gds", "spice"):
        (tmp_path / folder).mkdir()
    assert check_layout(["--build", str(tmp_path)]) == 1
    assert "holds no .json file" in capsys.readouterr().err


def copy_build_without(built, target, stem, left_out):
    """A copy of the built views with one cell's file left out of one folder."""
    for folder in ("placement", "gds", "spice"):
        (target / folder).mkdir()
        for path in (built / folder).iterdir():
            if path.stem != stem or folder != left_out:
                (target / folder / path.name).write_bytes(path.read_bytes())


def test_check_layout_refuses_a_cell_without_its_layout(built, tmp_path, capsys):
    copy_build_without(built, tmp_path, "nmos_pair", "gds")
    assert check_layout(["--build", str(tmp_path)]) == 1
    assert "nmos_pair: build/placement has it and build/gds does not" in capsys.readouterr().out


def test_check_layout_refuses_a_missing_netlist(built, tmp_path, capsys):
    copy_build_without(built, tmp_path, "pmos_unit", "spice")
    assert check_layout(["--build", str(tmp_path)]) == 1
    assert "pmos_unit.spice does not exist" in capsys.readouterr().out

