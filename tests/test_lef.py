# LEF writer

import re

import klayout.db as db
import pytest

from designs.vga import cells
from doltile import lef, tiler
from doltile.placement import Placement, Rail, Ring, Tile
from doltile.primitives import MosUnit


def unit_cell(**placement):
    unit = MosUnit("nmos", w=2.0, l=0.13, nf=2)
    nets = {"d": "d", "g": "g", "s": "s", "b": "vss"}
    return Placement("unit", ["d", "g", "s", "vss"], [Tile("M1", unit, 0, 0, nets)], ring=Ring("ptap", "vss"), **placement)


def rects(text, section):
    """Rectangles by layer inside one PIN or the OBS block."""
    block = re.search(rf"^    {section}\n(.*?)^    END", text, re.S | re.M).group(1)
    found, layer = {}, None
    for line in block.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            found.setdefault(layer, []).append(tuple(float(value) for value in words[1:5]))
    return found


def test_size_and_pins(tech):
    placement = unit_cell()
    built = tiler.build(placement)
    text = lef.abstract(built, placement, tech)
    assert f"SIZE {built.width:.3f} BY {built.height:.3f} ;" in text
    assert re.findall(r"^    PIN (\w+)", text, re.M) == ["d", "g", "s", "vss"]
    assert "USE GROUND ;" in text.split("PIN vss")[1]
    for port, layer, box in built.labels:
        assert rects(text, f"PIN {port}")[layer] == [tuple(round(value, 3) for value in box)]


def test_obstruction_and_pins_cover_every_metal(tech):
    placement = unit_cell()
    built = tiler.build(placement)
    text = lef.abstract(built, placement, tech)
    covered = {}
    for section in ["OBS"] + [f"PIN {port}" for port in placement.ports]:
        for layer, boxes in rects(text, section).items():
            region = covered.setdefault(layer, db.Region())
            for box in boxes:
                region.insert(db.Box(*[tech.to_dbu(value) for value in box]))
    for layer_name in ("Metal1", "Metal2"):
        layer = tech.layer(layer_name)
        drawn = db.Region(built.cell.begin_shapes_rec(built.layout.layer(layer.number, layer.datatype)))
        assert (drawn - covered.get(layer_name, db.Region())).is_empty(), layer_name


def test_pin_rectangle_is_not_obstructed(tech):
    placement = unit_cell()
    built = tiler.build(placement)
    obstruction = rects(lef.abstract(built, placement, tech), "OBS")
    port, layer, box = built.labels[0]
    pin = db.Region(db.Box(*[tech.to_dbu(value) for value in box]))
    blocked = db.Region()
    for value in obstruction[layer]:
        blocked.insert(db.Box(*[tech.to_dbu(number) for number in value]))
    assert (pin & blocked).is_empty()


def test_rail_is_the_supply_pin_on_metal4(tech):
    placement = unit_cell(rails=[Rail("vss", [("ring", "tie")], track=1)])
    built = tiler.build(placement)
    pins = rects(lef.abstract(built, placement, tech), "PIN vss")
    assert list(pins) == ["Metal4"]


def test_unlabelled_port_refused(tech):
    placement = unit_cell()
    built = tiler.build(placement)
    built.labels = [label for label in built.labels if label[0] != "g"]
    with pytest.raises(lef.LefError, match="'g'"):
        lef.abstract(built, placement, tech)


def test_no_labels_refused(tech):
    placement = unit_cell()
    built = tiler.build(placement)
    built.labels = []
    with pytest.raises(lef.LefError, match="no port is labelled"):
        lef.abstract(built, placement, tech)


@pytest.mark.parametrize("make", cells.CELLS, ids=lambda make: make.__name__)
def test_every_cell_has_an_abstract(make, tech):
    placement = make()
    text = lef.abstract(tiler.build(placement), placement, tech)
    assert text.rstrip().endswith("END LIBRARY")
