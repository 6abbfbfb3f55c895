# VGA cells signed off on their own

from doltile.placement import Placement, Ring, Tile
from doltile.primitives import MosUnit, Pair

# Input pair of a gain stage: 22 um a side at minimum length
PAIR_W = 22.0
PAIR_L = 0.13
PAIR_FINGERS = 5


def nmos_unit():
    unit = MosUnit("nmos", w=4.0, l=0.13, nf=4)
    return Placement("nmos_unit", ["d", "g", "s", "vss"],
                     [Tile("M1", unit, 0, 0, {"d": "d", "g": "g", "s": "s", "b": "vss"})],
                     ring=Ring("ptap", "vss"))


def pmos_unit():
    unit = MosUnit("pmos", w=4.0, l=0.13, nf=4)
    return Placement("pmos_unit", ["d", "g", "s", "vdd"],
                     [Tile("M1", unit, 0, 0, {"d": "d", "g": "g", "s": "s", "b": "vdd"})],
                     ring=Ring("ntap", "vdd"))


def nmos_pair():
    pair = Pair("nmos", w=PAIR_W, l=PAIR_L, nf=PAIR_FINGERS, units=2)
    nets = {"da": "outn", "db": "outp", "ga": "inp", "gb": "inn", "sa": "sp", "sb": "sn", "b": "vss"}
    return Placement("nmos_pair", ["inp", "inn", "outp", "outn", "sp", "sn", "vss"],
                     [Tile("XP", pair, 0, 0, nets)], ring=Ring("ptap", "vss"))


CELLS = [nmos_unit, pmos_unit, nmos_pair]
