# VGA cells signed off on their own

from doltile.placement import Placement, Ring, Tile
from doltile.primitives import CapArray, MosUnit, Pair

# Input pair of a gain stage: 22 um a side at minimum length
PAIR_W = 22.0
PAIR_L = 0.13
PAIR_FINGERS = 5

# MIM unit of the coupling and decoupling capacitors, 0.2499 pF at tt
CAP_UNIT = 12.855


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


def cap_couple():
    """Interstage coupling of 1 pF.

    Port b is the bottom plate and goes to the driving stage's output, whose
    load budget counts the plate's capacitance to substrate. Port a is the
    top plate and goes to the next stage's gate.
    """
    array = CapArray(w=CAP_UNIT, l=CAP_UNIT, columns=2, rows=2)
    return Placement("cap_couple", ["a", "b"], [Tile("C1", array, 0, 0, {"top": "a", "bottom": "b"})])


def cap_decouple():
    """Decoupling of the termination's centre tap, 4 pF, bottom plate on vss."""
    array = CapArray(w=CAP_UNIT, l=CAP_UNIT, columns=4, rows=4)
    return Placement("cap_decouple", ["ct", "vss"], [Tile("C1", array, 0, 0, {"top": "ct", "bottom": "vss"})])


CELLS = [nmos_unit, pmos_unit, nmos_pair, cap_couple, cap_decouple]
