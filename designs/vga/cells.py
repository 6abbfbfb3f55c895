# VGA cells signed off on their own

import klayout.db as db

from doltile import tech as techmod
from doltile.placement import Placement, Rail, Ring, Route, Tile
from doltile.primitives import (CapArray, DacUnit, GuardRing, MirrorArray, MosUnit, Pair, Resistor,
                                ResistorArray, binary_groups)

# Input pair of a gain stage: 22 um a side at minimum length
PAIR_W = 22.0
PAIR_L = 0.13
PAIR_FINGERS = 5

# MIM unit of the coupling and decoupling capacitors, 0.2499 pF at tt
CAP_UNIT = 12.855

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


# Resistor sizes, with their values at res_typ and 27 C from studies/resistors
# (the kit's ngspice models):
#   load      rppd w 2 um, two segments of l 1.005 um in series      329.7 ohm
#   term      rppd w 6 um, one segment of l 0.885 um                  49.94 ohm
#   bias      rhigh w 0.5 um, ten segments of l 9.165 um in series   300.0 kohm
LOAD_W, LOAD_L, LOAD_SEGMENTS = 2.0, 1.005, 2
TERM_W, TERM_L = 6.0, 0.885
BIAS_W, BIAS_L, BIAS_SEGMENTS = 0.5, 9.165, 10


def track_through(tile, port, ring):
    """Metal3 track nearest the middle of a tile's pin, once the ring is around it."""
    drawn = tile.primitive.draw(db.Layout())
    (pin, *_) = drawn.pins_of(port)
    band = GuardRing(ring.kind, drawn.width, drawn.height).band
    middle = band + tile.y + (pin.box[1] + pin.box[3]) / 2
    return round(middle / techmod.Tech.pitch)


def rppd_array():
    # Loads a (a1 to a2) and b (b1 to b2) of one stage, interleaved ABBA between dummies
    array = ResistorArray("rppd", w=LOAD_W, l=LOAD_L, segments=LOAD_SEGMENTS)
    nets = {"a1": "a1", "a2": "a2", "b1": "b1", "b2": "b2", "sub": "vss"}
    return Placement("rppd_array", ["a1", "a2", "b1", "b2", "vss"],
                     [Tile("XR", array, 0, 0, nets)], ring=Ring("ptap", "vss"))


def term_res():
    # Two 50 ohm halves from inp and inn to the centre tap, which is joined on Metal3
    half = Resistor("rppd", w=TERM_W, l=TERM_L)
    ring = Ring("ptap", "vss")
    width = half.draw(db.Layout()).width
    tiles = [Tile("RP", half, 0, 0, {"plus": "inp", "minus": "ctap", "sub": "vss"}),
             Tile("RN", half, width, 0, {"plus": "inn", "minus": "ctap", "sub": "vss"})]
    route = Route("ctap", [("RP", "minus"), ("RN", "minus")], track_through(tiles[0], "minus", ring))
    return Placement("term_res", ["inp", "inn", "ctap", "vss"], tiles, [route], ring=ring)


def bias_res():
    # Gate bias of one stage input: gp and gn each reach vb through 300 kohm of rhigh
    half = Resistor("rhigh", w=BIAS_W, l=BIAS_L, segments=BIAS_SEGMENTS)
    ring = Ring("ptap", "vss")
    width = half.draw(db.Layout()).width
    tiles = [Tile("RP", half, 0, 0, {"plus": "gp", "minus": "vb", "sub": "vss"}),
             Tile("RN", half, width, 0, {"plus": "vb", "minus": "gn", "sub": "vss"})]
    route = Route("vb", [("RP", "minus"), ("RN", "plus")], track_through(tiles[0], "minus", ring))
    return Placement("bias_res", ["gp", "gn", "vb", "vss"], tiles, [route], ring=ring)


def test_row():
    """A pair with its loads and one coupling capacitor, joined on tracks.

    The drain buses lie on tracks 10 and 11, so outn and outp leave the pair
    on Metal3 and reach the loads and the capacitor's bottom plate by Metal2
    stubs to the right of the pair. The capacitor sits above the pair, clear
    of the Metal4 rails, which run under the pair and the loads only. The
    loads' dummy tie on their left edge is taken to the vss rail, because
    that edge abuts the pair, not the ring.
    """
    pair = Pair("nmos", w=PAIR_W, l=PAIR_L, nf=PAIR_FINGERS, units=2)
    loads = ResistorArray("rppd", w=LOAD_W, l=LOAD_L, segments=LOAD_SEGMENTS)
    cap = CapArray(w=CAP_UNIT, l=CAP_UNIT, columns=2, rows=2)
    pair_size = pair.draw(db.Layout())
    tiles = [
        Tile("XP", pair, 0, 0, {"da": "outn", "db": "outp", "ga": "inp", "gb": "inn", "sa": "sp", "sb": "sn", "b": "vss"}),
        Tile("XR", loads, pair_size.width, 0, {"a1": "outn", "a2": "vdd", "b1": "outp", "b2": "vdd", "sub": "vss"}),
        Tile("XC", cap, 0, pair_size.height, {"top": "cp", "bottom": "outp"}),
    ]
    routes = [Route("outn", [("XP", "da"), ("XR", "a1")], track=10),
              Route("outp", [("XP", "db"), ("XR", "b1"), ("XC", "bottom")], track=11)]
    rails = [Rail("vss", [("ring", "tie"), ("XR", "sub")], track=1), Rail("vdd", [("XR", "a2"), ("XR", "b2")], track=4)]
    return Placement("test_row", ["inp", "inn", "outp", "outn", "sp", "sn", "cp", "vdd", "vss"],
                     tiles, routes, ring=Ring("ptap", "vss"), rails=rails)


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


CELLS = [nmos_unit, pmos_unit, nmos_pair, rppd_array, term_res, bias_res, cap_couple, cap_decouple, tail_mirror,
         dac_unit, dac_groups, test_row]
