# MIM capacitor array

import math
import re
import shutil
import subprocess

import klayout.db as db
import pytest

from designs.vga import cells
from doltile import netlister, tiler
from doltile.placement import Placement, Route, Tile
from doltile.primitives import CapArray, PrimitiveError
from doltile.tech import kit_path

# cap_cmim at cap_typ: CJ = cap_carea (cornerCAP.lib) and CJSW (capacitors_mod.lib).
# The model divides w and l by sf = 1e-6, so these are F per um2 and F per um.
AREA_CAP = 1.5e-15
PERIMETER_CAP = 40e-18

LOWER_LAYERS = ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4")


def hand_capacitance(w, l, count):
    return count * (AREA_CAP * w * l + 2 * PERIMETER_CAP * (w + l))


def fresh_layout(tech):
    layout = db.Layout()
    layout.dbu = tech.dbu
    return layout


def region(layout, cell, tech, name):
    layer = tech.layer(name)
    return db.Region(cell.begin_shapes_rec(layout.layer(layer.number, layer.datatype))).merged()


def plate_area(layout, cell, tech):
    """Every MIM unit's box grown by the bottom plate's enclosure, merged."""
    grow = tech.to_dbu(tech.rule("Mim.c"))
    return region(layout, cell, tech, "MIM").sized(grow).merged()


# Fragment and netlist

def test_fragment_has_one_instance_per_unit_top_plate_first():
    fragment = CapArray(w=5.0, l=4.0, columns=3, rows=2).fragment()
    assert fragment.ports == ("top", "bottom")
    assert len(fragment.devices) == 6
    for device in fragment.devices:
        assert device.model == "cap_cmim"
        assert device.nets == ("top", "bottom")
        assert device.params == {"w": 5.0, "l": 4.0}


@pytest.mark.parametrize("make, nets, count", [(cells.cap_couple, "a b", 4), (cells.cap_decouple, "ct vss", 16)],
                         ids=["cap_couple", "cap_decouple"])
def test_cell_netlist_repeats_the_unit(make, nets, count):
    lines = [line for line in netlister.netlist(make()).splitlines() if line.startswith("X")]
    print(f"{make.__name__}: {len(lines)} instances")
    assert len(lines) == count
    for line in lines:
        assert re.fullmatch(rf"X\S+ {nets} cap_cmim w=12\.855u l=12\.855u", line), line


# Size limits, just inside and just past

def smallest_square(tech):
    side = math.ceil(round(math.sqrt(tech.rule("Mim.f")) / tech.grid, 6)) * tech.grid
    return round(side, 4)


def inside_cases(tech):
    least, grid = tech.rule("Mim.a"), tech.grid
    wide = round(least + 4 * grid, 4)
    square = smallest_square(tech)
    largest = round(math.sqrt(tech.rule("Mim.g")), 4)
    return [(least, wide), (wide, least), (square, square), (largest, largest)]


def past_cases(tech):
    least, grid = tech.rule("Mim.a"), tech.grid
    wide = round(least + 4 * grid, 4)
    square = round(smallest_square(tech) - grid, 4)
    largest = round(math.sqrt(tech.rule("Mim.g")), 4)
    return [(round(least - grid, 4), wide, "MIM.a"), (wide, round(least - grid, 4), "MIM.a"),
            (square, square, "MIM.f"), (largest, round(largest + grid, 4), "MIM.g")]


@pytest.mark.parametrize("case", range(4), ids=["w", "l", "least_area", "largest_area"])
def test_unit_just_inside_limit_is_drawn(tech, case):
    w, l = inside_cases(tech)[case]
    print(f"unit {w} x {l} um")
    layout = fresh_layout(tech)
    drawn = CapArray(w=w, l=l, columns=2, rows=1).draw(layout)
    for size in (drawn.width, drawn.height):
        assert abs(size / tech.pitch - round(size / tech.pitch)) < 1e-6
    boxes = [polygon.bbox() for polygon in region(layout, drawn.cell, tech, "MIM").each()]
    assert len(boxes) == 2
    vmim = region(layout, drawn.cell, tech, "Vmim")
    for box in boxes:
        assert box.width() == tech.to_dbu(w) and box.height() == tech.to_dbu(l)
        assert not vmim.interacting(db.Region(box)).is_empty()


@pytest.mark.parametrize("case", range(4), ids=["w", "l", "least_area", "largest_area"])
def test_unit_just_past_limit_is_refused(tech, case):
    w, l, rule = past_cases(tech)[case]
    print(f"unit {w} x {l} um, expect {rule}")
    with pytest.raises(PrimitiveError, match=re.escape(rule)):
        CapArray(w=w, l=l)


@pytest.mark.parametrize("columns, rows", [(0, 1), (1, 0), (1.5, 1), (True, 1), ("2", 1)])
def test_bad_count_refused(columns, rows):
    with pytest.raises(PrimitiveError, match="whole count"):
        CapArray(w=5.0, l=5.0, columns=columns, rows=rows)


@pytest.mark.parametrize("size", [None, "5", float("nan"), float("inf")])
def test_garbled_size_refused(size):
    with pytest.raises(PrimitiveError, match="not a length"):
        CapArray(w=size, l=5.0)


def test_off_grid_size_refused():
    with pytest.raises(PrimitiveError, match="grid"):
        CapArray(w=5.002, l=5.0)


# Drawn cells

@pytest.mark.parametrize("make", [cells.cap_couple, cells.cap_decouple], ids=lambda make: make.__name__)
def test_nothing_below_metal5_under_the_plates(tech, make):
    built = tiler.build(make())
    plate = plate_area(built.layout, built.cell, tech)
    assert not plate.is_empty()
    for name in LOWER_LAYERS:
        under = region(built.layout, built.cell, tech, name) & plate
        print(f"{make.__name__}: {name} under the plates: {under.area() * tech.dbu ** 2:.3f} um2")
        assert under.is_empty(), name

    # Both plates cover every unit
    units = region(built.layout, built.cell, tech, "MIM")
    for name in ("Metal5", "TopMetal1"):
        assert (units - region(built.layout, built.cell, tech, name)).is_empty(), name


def test_pins_beside_the_plate_reached_by_routes(tech):
    array = CapArray(w=12.855, l=12.855, columns=2, rows=2)
    drawn = array.draw(fresh_layout(tech))
    plate = db.Region(db.Box(*[tech.to_dbu(value) for value in drawn.geometry["plate"]]))
    for pin in drawn.pins:
        assert pin.layer == "Metal2"
        assert plate.interacting(db.Region(db.Box(*[tech.to_dbu(value) for value in pin.box]))).is_empty()

    # Two arrays side by side, joined plate to plate on tracks below them
    lift = 3 * tech.pitch
    tiles = [Tile("C1", array, 0, lift, {"top": "x", "bottom": "y"}),
             Tile("C2", array, drawn.width, lift, {"top": "x", "bottom": "y"})]
    routes = [Route("x", [("C1", "top"), ("C2", "top")], 1), Route("y", [("C1", "bottom"), ("C2", "bottom")], 2)]
    built = tiler.build(Placement("two_caps", ["x", "y"], tiles, routes))
    plates = plate_area(built.layout, built.cell, tech)
    for name in ("Metal2", "Metal3"):
        assert (region(built.layout, built.cell, tech, name) & plates).is_empty(), name


# Mirrored array

def test_mirrored_array_is_the_plain_one_turned(tech):
    plain = CapArray(w=12.855, l=12.855, columns=2, rows=2)
    turned = CapArray(w=12.855, l=12.855, columns=2, rows=2, mirror=True)
    assert turned.name != plain.name and "mirror" not in plain.params
    assert turned.fragment() == plain.fragment()
    layout = fresh_layout(tech)
    first, second = plain.draw(layout), turned.draw(layout)
    assert (first.width, first.height) == (second.width, second.height)
    flip = db.Trans(db.Trans.M90, tech.to_dbu(first.width), 0)
    for name in ("MIM", "Vmim", "Metal2", "Via2", "Metal5", "TopVia1", "TopMetal1"):
        print(f"{name}: the turned array against the plain one turned")
        assert (region(layout, first.cell, tech, name).transformed(flip) ^ region(layout, second.cell, tech, name)).is_empty()

    # The top plate's pin moves to the right, and the plate box with it
    pins = {pin.port: pin.box for pin in second.pins}
    assert pins["top"][0] > pins["bottom"][2]
    plate = first.geometry["plate"]
    assert second.geometry["plate"] == (round(first.width - plate[2], 4), plate[1], round(first.width - plate[0], 4),
                                         plate[3])


@pytest.mark.parametrize("mirror", [1, "yes", None])
def test_mirror_not_a_flag_refused(mirror):
    with pytest.raises(PrimitiveError, match="true or false"):
        CapArray(w=5.0, l=5.0, mirror=mirror)


# Capacitance

def test_capacitance_against_hand_figure(tech, tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH, so the capacitance cannot be simulated")
    models = kit_path() / "libs.tech/ngspice/models/cornerCAP.lib"
    if not models.is_file():
        pytest.fail(f"kit model file {models} is missing")

    deck = tmp_path / "cap.sp"
    deck.write_text("\n".join([
        "cap_couple at cap_typ",
        f".lib {models} cap_typ",
        netlister.netlist(cells.cap_couple()),
        "V1 a 0 dc 0 ac 1",
        "X1 a 0 cap_couple",
        ".control",
        "set num_threads=1",
        "ac lin 1 1meg 1meg",
        "let c = -imag(i(v1))/(2*pi*frequency)",
        "echo \"capacitance $&c\"",
        ".endc",
        ".end", ""]))
    print("ngspice: cap_couple at cap_typ, 1 MHz")
    run = subprocess.run([ngspice, "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    found = re.search(r"^capacitance (\S+)", run.stdout, re.M)
    assert found, f"ngspice printed no capacitance:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}"
    simulated = float(found.group(1))
    hand = hand_capacitance(cells.CAP_UNIT, cells.CAP_UNIT, 4)
    print(f"simulated {simulated * 1e12:.4f} pF, hand {hand * 1e12:.4f} pF")
    assert simulated == pytest.approx(hand, rel=0.01)
    assert simulated == pytest.approx(1e-12, rel=0.01)
