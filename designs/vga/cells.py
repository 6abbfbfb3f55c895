# VGA cells signed off on their own

import math

import klayout.db as db

from designs.vga import chain, sizing
from doltile import tech as techmod
from doltile.placement import Placement, Rail, Ring, Route, Tile
from doltile.primitives import (CapArray, DacUnit, GuardRing, MirrorArray, MosUnit, Pair, Resistor,
                                ResistorArray, binary_groups, enclose)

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


# Gain stage: every size comes from designs.vga.sizing.sizes(), stage 1
TAIL_UNITS = 16

# Rs sits this far below the pair, which leaves room for the two source tracks
SOURCE_GAP = 4.8

# Each tail strap reaches about this far past its drain bus
STRAP_REACH = 1.0


def _grid_up(value, pitch):
    return round(math.ceil(round(value / pitch, 6)) * pitch, 4)


def _grid_down(value, pitch):
    return round(math.floor(round(value / pitch, 6)) * pitch, 4)


def _cuts_in(width, tech):
    """Cuts of one row that a stub of this width holds."""
    size, space = tech.rule("V1.a"), tech.rule("V1.b")
    return int((width - 2 * tech.rule("V1.c") - size) // (size + space)) + 1


def _capacitor(units, side):
    """An array of units MIM squares, in as few rows of at most four as divide it."""
    rows = next(count for count in (math.ceil(units / 4), 1) if units % count == 0)
    return CapArray(w=side, l=side, columns=units // rows, rows=rows)


def stage_parts(size=None):
    """Primitives of the gain stage, sized by the sizing's stage 1 entry."""
    size = size or sizing.sizes()
    stage = size["stages"][0]
    pair = stage["pair"]
    tail = stage["tail_device"]
    load = stage["load"]
    bias = size["gate_bias"]
    coupling = size["coupling"]

    # Split each tail into TAIL_UNITS units of whole fingers, and give the master one unit
    unit_fingers = math.ceil(tail["fingers"] / TAIL_UNITS)
    parts = {
        "pair": Pair("nmos", w=pair["w"], l=pair["l"], nf=pair["nf"], units=pair["units"]),
        "mirror": MirrorArray([("mt", 1, "tail", True), ("tp", TAIL_UNITS, "tail"), ("tn", TAIL_UNITS, "tail")],
                              w=round(tail["finger_w"] * unit_fingers, 4), l=tail["l"], nf=unit_fingers, rows=1,
                              tie_source=True, bus_pins=True),
        "rs": Resistor("rppd", w=stage["rs"]["w"], l=stage["rs"]["l"]),
        "loads": ResistorArray("rppd", w=load["main_w"], l=load["main_l"], segments=load["main_segments"]),
        "branch": Resistor("rppd", w=load["branch_w"], l=load["branch_l"]),
        "switch": MosUnit("pmos", load["switch_w"], load["switch_l"], 1),
        "bias": Resistor(bias["kind"], w=bias["w"], l=bias["l"], segments=bias["segments"]),
        "couple": _capacitor(coupling["units"], coupling["unit_side"]),
        "branches": load["branches"],
    }
    if stage["neutralise"]:
        parts["neutral"] = CapArray(w=stage["neutral_cap"]["w"], l=stage["neutral_cap"]["l"])
    return parts


def gain_stage(size=None):
    """Stage 1 of the amplifier: pair, tails, Rs, trimmed loads, neutralisation, coupling and gate bias.

    The tail mirror runs along the bottom, its drain buses strapped on wide
    Metal3 tracks that reach Rs from below. Rs lies under the pair in the
    pair's ring: the lower source bus drops to Rs on wide Metal2 stubs, and the
    upper one reaches it through a wide Metal3 track over both buses. The
    outputs and gates leave the pair on the tracks of their buses, and every
    part below them rises to those tracks on Metal2.
    """
    tech = techmod.default()
    pitch = tech.pitch
    scratch = db.Layout()
    parts = stage_parts(size)
    drawn = {name: part.draw(scratch) for name, part in parts.items() if hasattr(part, "draw")}
    pair, mirror, rs = parts["pair"], parts["mirror"], parts["rs"]
    band = GuardRing("ptap", pitch, pitch).band
    well_band = GuardRing("ntap", pitch, pitch).band
    half_bus = mirror.bus_width / 2
    space = tech.rule("Mn.e")

    # Place the mirror and the strap tracks of its drain buses
    mirror_x = band
    tp_y, tn_y = band + mirror.levels["d_tp"], band + mirror.levels["d_tn"]
    tp_track = round((tp_y - STRAP_REACH) / pitch)
    tp_width = round(2 * (tp_y + half_bus - tp_track * pitch), 4)
    tn_track = round((tn_y + STRAP_REACH) / pitch)
    tn_width = round(2 * (tn_track * pitch - tn_y + half_bus), 4)
    link_track = math.floor((tn_track * pitch + tn_width / 2 + space + half_bus) / pitch) + 1
    vdd_track = link_track + 3
    gate_track = vdd_track + 2

    # Stack the switches in their n-well ring under the branches
    switch, branch = drawn["switch"], drawn["branch"]
    count = 2 * parts["branches"]
    well_y = (gate_track + 1) * pitch
    branch_y = round(well_y + 2 * well_band + switch.height + pitch, 4)
    branch_pad = branch.pins[0].box
    branch_track = round((branch_y + (branch_pad[1] + branch_pad[3]) / 2) / pitch)
    column_top = round(branch_y + branch.height, 4)

    # Put the pair's drain bus on the first track above the branches, and Rs under the pair
    pair_drawn, rs_drawn = drawn["pair"], drawn["rs"]
    buses = {pin.port: round((pin.box[1] + pin.box[3]) / 2, 4) for pin in pair_drawn.pins if pin.layer == "Metal2"}
    pair_y = _grid_up(column_top + pitch - buses["da"], pitch)
    rs_y = round(pair_y - SOURCE_GAP, 4)

    # Spread the source columns over the Rs heads, a on both sides and b between them
    head = rs_drawn.pins_of("plus")[0].box
    side_stub = max(0.96, _grid_down((head[2] - head[0]) / 5, 0.96))
    middle_stub = 2 * side_stub
    side_cuts, middle_cuts = _cuts_in(side_stub, tech), _cuts_in(middle_stub, tech)
    rs_offset = _grid_down((pair_drawn.width - rs_drawn.width) / 2, pitch)
    centre = _grid_down(rs_offset + (head[0] + head[2]) / 2, pitch)
    reach = _grid_down(rs_offset + head[2] - side_stub / 2 - centre, pitch)

    # Clear the mirror's pads with the right column, which drops to the strap of tail p
    mirror_right = max(pin.box[2] for pin in drawn["mirror"].pins if pin.layer == "Metal2")
    pair_x = _grid_up(mirror_x + mirror_right + space + side_stub / 2 - centre - reach, pitch)
    left, middle, right = (round(pair_x + centre + step * reach, 4) for step in (-1, 0, 1))
    tiles = [
        Tile("XP", pair, pair_x, pair_y, {"da": "outn", "db": "outp", "ga": "g1p", "gb": "g1n",
                                          "sa": "sp", "sb": "sn", "b": "vss"}),
        Tile("XM", mirror, mirror_x, band, {"d_tp": "sp", "d_tn": "sn", "g_tail": "itail", "b": "vss"}),
        Tile("RS", rs, round(pair_x + rs_offset, 4), rs_y, {"plus": "sn", "minus": "sp", "sub": "vss"}),
    ]
    tiles.append(enclose("MR", "ptap", "vss", [tiles[1]]))
    tiles.append(enclose("PR", "ptap", "vss", [tiles[0], tiles[2]]))
    pair_ring = tiles[-1]

    # Ring the main loads beside the pair's ring
    loads = drawn["loads"]
    loads_x = round(pair_ring.x - loads.width - band, 4)
    tiles.append(Tile("XR", parts["loads"], loads_x, round(pair_ring.y + band, 4),
                      {"a1": "vdd", "a2": "outn", "b1": "vdd", "b2": "outp", "sub": "vss"}))
    tiles.append(enclose("LR", "ptap", "vss", [tiles[-1]]))
    well_x = round(tiles[-1].x - pitch - 2 * well_band - count * switch.width, 4)

    # Order the switches P1 N1 P2 N2 P3 N3, each under its branch
    sides = [(side, number) for number in range(1, parts["branches"] + 1) for side in ("P", "N")]
    switches = []
    for index, (side, number) in enumerate(sides):
        x = round(well_x + well_band + index * switch.width, 4)
        out = "outp" if side == "P" else "outn"
        switches.append(Tile(f"SW{side}{number}", parts["switch"], x, round(well_y + well_band, 4),
                             {"d": f"b{side}{number}", "g": f"s{number}", "s": "vdd", "b": "vdd"}))
        tiles.append(Tile(f"RB{side}{number}", parts["branch"], x, branch_y,
                          {"plus": f"b{side}{number}", "minus": out, "sub": "vss"}))
    tiles += switches
    tiles.append(enclose("NR", "ntap", "vdd", switches))

    # Line up neutralisation, gate bias and coupling leftwards, the coupling farthest out
    row = []
    if "neutral" in parts:
        row += [("CNN", parts["neutral"], {"top": "g1n", "bottom": "outn"}),
                ("CNP", parts["neutral"], {"top": "g1p", "bottom": "outp"})]
    row += [("BN", parts["bias"], {"plus": "vb", "minus": "g1n", "sub": "vss"}),
            ("BP", parts["bias"], {"plus": "vb", "minus": "g1p", "sub": "vss"})]
    coupling = [("CN", parts["couple"], {"top": "g1n", "bottom": "inn"}),
                ("CP", parts["couple"], {"top": "g1p", "bottom": "inp"})]

    # Move the coupling above the outputs where it is too tall to fit under them
    floor = round(gate_track * pitch + pitch, 4)
    below = column_top - drawn["couple"].height >= floor
    if below:
        row += coupling
    bias_y = _grid_down(column_top - drawn["bias"].height, pitch)
    x = tiles[-1].x
    for name, part, nets in row:
        width, height = part.draw(scratch).width, part.draw(scratch).height
        x = round(x - width - (0.96 if name in ("CNN", "BN", "CN") else 0.0), 4)
        y = bias_y if part is parts["bias"] else _grid_down(column_top - height, pitch)
        tiles.append(Tile(name, part, x, y, nets))
    if not below:
        x = pair_ring.x
        above = round(pair_y + buses["gb"] + 2 * pitch, 4)
        for name, part, nets in coupling:
            x = round(x - drawn["couple"].width - 0.96, 4)
            tiles.append(Tile(name, part, x, above, nets))
    shift = _grid_up(max(0.0, -min(tile.x for tile in tiles)), pitch)
    for tile in tiles:
        tile.x = round(tile.x + shift, 4)
    left, middle, right = (round(value + shift, 4) for value in (left, middle, right))
    pair_x = round(pair_x + shift, 4)
    columns = {tile.name: tile.x for tile in tiles}

    def line(x):
        return round(x / pitch)

    # Strap each tail's drain bus with a Via2 cluster every eight slots
    bus = mirror.slot
    strap = [line(mirror_x + shift + bus * (slot + 0.5)) for slot in range(1, mirror.slots - 1, 8)]
    strap_stub, strap_cuts = 2.88, _cuts_in(2.88, tech)

    # Fit the source tracks between Rs and the pair's source buses
    sa_y, sb_y = pair_y + buses["sa"], pair_y + buses["sb"]
    sb_track = math.floor((sa_y - half_bus - space - tech.rule("Vn.c1") - tech.rule("Vn.a") / 2) / pitch)
    sb_width = round(2 * (sb_y + half_bus - sb_track * pitch), 4)
    sa_track = math.floor((sb_track * pitch - sb_width / 2 - space - half_bus) / pitch)

    routes = [
        Route("sp", [("XM", "d_tp", c, strap_stub, strap_cuts) for c in strap]
              + [("RS", "minus", line(right), side_stub, side_cuts)], tp_track, width=tp_width),
        Route("sn", [("XM", "d_tn", c, strap_stub, strap_cuts) for c in strap]
              + [("RS", "plus", line(left), side_stub, side_cuts)], tn_track, width=tn_width),
        Route("sp", [("XP", "sa", line(left)), ("XP", "sa", line(right)), ("RS", "minus", line(left)),
                     ("RS", "minus", line(right))], sa_track, stub=side_stub, cuts=side_cuts),
        Route("sn", [("XP", "sb", line(middle)), ("RS", "plus", line(middle))], sb_track, width=sb_width,
              stub=middle_stub, cuts=middle_cuts),
        Route("vss", [("PR", "tie", line(pair_x + pitch)), ("MR", "tie", line(pair_x + pitch)),
                      ("LR", "tie", line(columns["LR"] + band))], link_track),
    ]

    # Take the outputs and gates along the tracks of their buses, each drain at three places
    taps = [line(pair_x + pair_drawn.width * share) for share in (0.1, 0.5, 0.9)]
    outputs = {"outn": "da", "outp": "db"}
    for net, bus_name in outputs.items():
        side = "P" if net == "outp" else "N"
        pins = [("XP", bus_name, c, 4.8, _cuts_in(4.8, tech)) for c in taps]
        pins += [("XR", "b2" if net == "outp" else "a2", None, 1.92, 4)]
        pins += [(f"RB{side}{number}", "minus") for number in range(1, parts["branches"] + 1)]
        if "neutral" in parts:
            pins.append((f"CN{side}", "bottom"))
        routes.append(Route(net, pins, round((pair_y + buses[bus_name]) / pitch)))
    for net, bus_name, side in (("g1p", "ga", "P"), ("g1n", "gb", "N")):
        pins = [("XP", bus_name, taps[0], 0.96, 2), (f"C{side}", "top"), (f"B{side}", "minus")]
        if "neutral" in parts:
            pins.append((f"CN{side}", "top"))
        routes.append(Route(net, pins, round((pair_y + buses[bus_name]) / pitch)))
    routes.append(Route("vb", [("BP", "plus"), ("BN", "plus")], round(bias_y / pitch) - 1))

    # Join the switch gates, and each switch to its branch
    for number in range(1, parts["branches"] + 1):
        routes.append(Route(f"s{number}", [(f"SWP{number}", "g"), (f"SWN{number}", "g")], gate_track))
    for side, number in sides:
        routes.append(Route(f"b{side}{number}", [(f"SW{side}{number}", "d"), (f"RB{side}{number}", "plus")],
                            branch_track))

    # Run vss under the mirror's ring and vdd between the mirror and the loads
    ring = next(tile for tile in tiles if tile.name == "MR")
    rail_columns = [line(ring.x + 2.4 + step * 19.2) for step in range(int((mirror.width - 2.4) // 19.2) + 1)]
    rails = [
        Rail("vss", [("MR", "tie", c, 1.92, 4) for c in rail_columns], 1),
        Rail("vdd", [(f"SW{side}{number}", "s") for side, number in sides]
             + [("NR", "tie", line(columns["NR"] + well_band + count * switch.width))]
             + [("XR", "a1", None, 1.92, 4), ("XR", "b1", None, 1.92, 4)], vdd_track),
    ]
    ports = ["inp", "inn", "outp", "outn", "g1p", "g1n", "vb", "itail", "s1", "s2", "s3", "vdd", "vss"]
    return Placement("gain_stage", ports, tiles, routes, rails=rails)


# Degeneration: Rs a side with its route from each pair source bus tap, at the high end
DEGENERATION_LIMIT = 12.0
SOURCE_PATHS = {"sp": ("XP.sa", "RS.minus"), "sn": ("XP.sb", "RS.plus")}


def _least_to(route, start, ends, corner):
    """Least resistance from each pin named start to a pin named ends, from a route's pairs."""
    found = {}
    for pair in route["pairs"]:
        for here, there in ((pair["from"], pair["to"]), (pair["to"], pair["from"])):
            if here.startswith(start) and there.startswith(ends):
                value = pair["ohm" if corner == "high" else "typical_ohm"]
                found[here] = min(found.get(here, value), value)
    return found


def stage_figures(routes, size=None):
    """The gain stage's degeneration a side and the series resistance of its signal routes."""
    size = size or sizing.sizes()
    rs = size["stages"][0]["rs"]
    figures = []
    for net, (start, ends) in SOURCE_PATHS.items():
        for corner, res in (("high", "res_wcs"), ("typical", "res_typ")):
            paths = {}
            for route in routes["routes"]:
                if route["net"] == net:
                    paths.update(_least_to(route, start, ends, corner))
            if not paths:
                raise ValueError(f"gain_stage: no route on {net} joins {start} to {ends}")
            path = max(paths.values())
            side = chain.rppd_ohm(rs["w"], rs["l"], res) / 2
            figures.append({"figure": f"degeneration_{net}" + ("" if corner == "high" else "_typical"),
                            "value": round(side + path, 4), "unit": "ohm",
                            "limit": DEGENERATION_LIMIT if corner == "high" else None,
                            "about": f"Rs a side {side:.2f} ohm plus {path:.2f} ohm from each {start} tap to {ends}"})

    # List the largest pair of every signal route
    for route in routes["routes"]:
        if route["kind"] == "route" and route["largest"]:
            largest = route["largest"]
            figures.append({"figure": f"route_{route['net']}", "value": largest["ohm"], "unit": "ohm", "limit": None,
                            "about": f"from {largest['from']} to {largest['to']}"})
    return figures


FIGURES = {"gain_stage": stage_figures}

CELLS = [nmos_unit, pmos_unit, nmos_pair, rppd_array, term_res, bias_res, cap_couple, cap_decouple, tail_mirror,
         dac_unit, dac_groups, test_row, gain_stage]
