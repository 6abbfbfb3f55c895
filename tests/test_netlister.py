# Netlister

import re

import pytest

from designs.vga import cells
from doltile import netlister
from doltile.placement import Placement, PlacementError, Tile
from doltile.primitives import Device, Fragment, MosUnit, Primitive


@pytest.mark.parametrize("make", cells.CELLS, ids=lambda make: make.__name__)
def test_no_multiplier_in_any_netlist(make):
    text = netlister.netlist(make())
    for line in text.splitlines():
        if line.upper().startswith("X"):
            assert not re.search(r"\bm\s*=", line, re.IGNORECASE), line


def test_multiplier_refused():
    device = Device("M0", "sg13_lv_nmos", ("d", "g", "s", "b"), {"w": 1.0, "l": 0.13, "ng": 1, "m": 2})
    with pytest.raises(PlacementError, match="multiplier"):
        netlister.device_line("bad", device, ["d", "g", "s", "b"])


def test_netlist_is_written_without_drawing(monkeypatch):
    def refuse(self, layout):
        raise AssertionError("the netlister drew a cell")

    monkeypatch.setattr(Primitive, "draw", refuse)
    text = netlister.netlist(cells.nmos_pair())
    assert text.count("sg13_lv_nmos") == 6


def test_unit_line():
    placement = Placement("one", ["d", "g", "s", "vss"],
                          [Tile("M1", MosUnit("nmos", w=4.0, l=0.13, nf=4), 0, 0,
                                {"d": "d", "g": "g", "s": "s", "b": "vss"})])
    lines = netlister.netlist(placement).splitlines()
    assert lines[1] == ".subckt one d g s vss"
    assert lines[2] == "XM1_M0 d g s vss sg13_lv_nmos w=4u l=0.13u ng=4"
    assert lines[3] == ".ends one"


def test_inner_nets_are_named_by_tile():
    class Chain(Primitive):
        params = {}
        name = "chain"

        def fragment(self):
            device = Device("M0", "sg13_lv_nmos", ("x", "g", "s", "b"), {"w": 1.0, "l": 0.13, "ng": 1})
            return Fragment(("g", "s", "b"), [device])

    placement = Placement("inner", ["g", "vss"], [Tile("T", Chain(), 0, 0, {"g": "g", "s": "vss", "b": "vss"})])
    assert "XT_M0 T_x g vss vss" in netlister.netlist(placement)
