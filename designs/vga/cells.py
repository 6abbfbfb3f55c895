# VGA cells signed off on their own

from doltile.placement import Placement, Ring, Route, Tile
from doltile.primitives import DacUnit, GuardRing, MirrorArray, MosUnit, Pair, binary_groups

# Input pair of a gain stage: 22 um a side at minimum length
PAIR_W = 22.0
PAIR_L = 0.13
PAIR_FINGERS = 5

# Tail mirror and DAC sizes are placeholders until the sizing code picks them
MIRROR_UNIT_W = 4.0
MIRROR_L = 0.5
MIRROR_FINGERS = 2
MIRROR_UNITS = 4
STAGE_TAILS = 6
DAC_MIRROR = {"w": 2.0, "l": 1.0, "nf": 2}
DAC_SWITCH = {"switch_w": 1.0, "switch_l": 0.13, "switch_nf": 1}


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


def tail_mirror():
    devices = [("mt", MIRROR_UNITS, "tail", True)]
    devices += [(f"t{k}", MIRROR_UNITS, "tail") for k in range(1, STAGE_TAILS + 1)]
    devices += [("mb", MIRROR_UNITS, "bleed", True)]
    devices += [(f"b{k}", MIRROR_UNITS, "bleed") for k in range(1, STAGE_TAILS + 1)]
    array = MirrorArray(devices, w=MIRROR_UNIT_W, l=MIRROR_L, nf=MIRROR_FINGERS, rows=2)
    nets = {"g_tail": "gt", "g_bleed": "gb", "s": "vss", "b": "vss"}
    nets.update({f"d_t{k}": f"tail{k}" for k in range(1, STAGE_TAILS + 1)})
    nets.update({f"d_b{k}": f"bleed{k}" for k in range(1, STAGE_TAILS + 1)})
    ports = ["gt", "gb"] + [f"tail{k}" for k in range(1, STAGE_TAILS + 1)]
    ports += [f"bleed{k}" for k in range(1, STAGE_TAILS + 1)] + ["vss"]

    # Join the sources to the ring through a dummy tie, on the track of the pin pads
    band = GuardRing("ptap", 1.0, 1.0).band
    track = round((array.pin_height + band) / array.tech.pitch)
    return Placement("tail_mirror", ports, [Tile("XM", array, 0, 0, nets)],
                     routes=[Route("vss", [("XM", "s"), ("XM", "b")], track)], ring=Ring("ptap", "vss"))


def dac_unit():
    unit = DacUnit("pmos", **DAC_MIRROR, **DAC_SWITCH)
    nets = {"out": "out", "gm": "gm", "sw": "sw", "s": "vdd", "b": "vdd"}
    return Placement("dac_unit", ["out", "gm", "sw", "vdd"], [Tile("U", unit, 0, 0, nets)], ring=Ring("ntap", "vdd"))


def dac_groups():
    return binary_groups("dac_groups", DacUnit("pmos", **DAC_MIRROR, **DAC_SWITCH), bits=4)


CELLS = [nmos_unit, pmos_unit, nmos_pair, tail_mirror, dac_unit, dac_groups]
