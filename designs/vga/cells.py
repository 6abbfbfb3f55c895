# VGA cells signed off on their own

import math

import klayout.db as db

from designs.vga import chain, sizing
from doltile import tech as techmod
from doltile.placement import ROUTE_WIDTH, Placement, Rail, Ring, Route, Tile
from doltile.primitives import (CapArray, DacUnit, GuardRing, Link, MirrorArray, MosUnit, Pair, Resistor,
                                ResistorArray, Strap, binary_groups, enclose)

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

    Each of outn and outp runs on the Metal3 track over its own drain bus, so
    it leaves the pair on Metal3 and reaches the loads and the capacitor's
    bottom plate by Metal2 stubs to the right of the pair. The capacitor sits
    above the pair, clear of the Metal4 rails, which run under the pair and
    the loads only. The loads' dummy tie on their left edge is taken to the
    vss rail, because that edge abuts the pair, not the ring.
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
    ring = Ring("ptap", "vss")
    routes = [Route("outn", [("XP", "da"), ("XR", "a1")], track=track_through(tiles[0], "da", ring)),
              Route("outp", [("XP", "db"), ("XR", "b1"), ("XC", "bottom")], track=track_through(tiles[0], "db", ring))]
    rails = [Rail("vss", [("ring", "tie"), ("XR", "sub")], track=1), Rail("vdd", [("XR", "a2"), ("XR", "b2")], track=4)]
    return Placement("test_row", ["inp", "inn", "outp", "outn", "sp", "sn", "cp", "vdd", "vss"],
                     tiles, routes, ring=ring, rails=rails)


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

# Which coupling plate faces the stage's input pin
PLATES = ("bottom_to_input", "top_to_input")

# Rs sits this far below the pair, which leaves room for the two source tracks
SOURCE_GAP = 4.8

# Each tail strap reaches about this far past its drain bus
STRAP_REACH = 1.0

# Track widths: the gate and output tracks beside the pair, the output tracks
# above it, and the return of tail p from the link at the mirror's end
GATE_WIDTH = 0.28
LOAD_WIDTH = 0.68
RETURN_WIDTH = 0.96
RAIL_WIDTH = 0.96

# Taps on the pair's buses and on the output links, in one row of cuts, and the
# narrower tap on each bleed sink's drain, which carries at most 0.7 mA
TAP_STUB, TAP_CUTS = 2.88, 7
BLEED_STUB, BLEED_CUTS = 1.44, 3


def _grid_up(value, pitch):
    return round(math.ceil(round(value / pitch, 6)) * pitch, 4)


def _grid_down(value, pitch):
    return round(math.floor(round(value / pitch, 6)) * pitch, 4)


def _grid_near(value, pitch):
    return round(round(value / pitch) * pitch, 4)


def _cuts_in(width, tech):
    """Cuts of one row that a stub of this width holds."""
    size, space = tech.rule("V1.a"), tech.rule("V1.b")
    return int((width - 2 * tech.rule("V1.c") - size) // (size + space)) + 1


def _capacitor(units, side, mirror=False):
    """An array of units MIM squares, in as few rows of at most four as divide it."""
    rows = next(count for count in (math.ceil(units / 4), 1) if units % count == 0)
    return CapArray(w=side, l=side, columns=units // rows, rows=rows, mirror=mirror)


def _centre(drawn, port):
    """Middle of a tile's first pin shape of a port, as (x, y) in the tile."""
    box = drawn.pins_of(port)[0].box
    return round((box[0] + box[2]) / 2, 4), round((box[1] + box[3]) / 2, 4)


def stage_parts(size=None, plate="bottom_to_input"):
    """Primitives of the gain stage, sized by the sizing's stage 1 entry.

    plate names the coupling plate that faces the stage's input pin: the
    bottom plate (bottom_to_input) or the top plate (top_to_input). The other
    plate faces the pair.
    """
    if plate not in PLATES:
        raise ValueError(f"gain_stage: plate '{plate}' is not one of {', '.join(PLATES)}")
    size = size or sizing.sizes()
    stage = size["stages"][0]
    pair = stage["pair"]
    tail = stage["tail_device"]
    bleed = stage["bleed_device"]
    load = stage["load"]
    bias = size["gate_bias"]
    coupling = size["coupling"]

    # Split each tail into TAIL_UNITS units of whole fingers, and give the master one unit
    unit_fingers = math.ceil(tail["fingers"] / TAIL_UNITS)

    # Draw each main load as one segment of the sizing's two in series, heads counted
    main_ohm = load["main_segments"] * chain.rppd_ohm(load["main_w"], load["main_l"], "res_bcs")
    main_l = chain.rppd_length(main_ohm, load["main_w"], "res_bcs")

    # Face the pair with the top plate by turning the array, else with the bottom plate
    top_faces_pair = plate == "bottom_to_input"
    parts = {
        "pair": Pair("nmos", w=pair["w"], l=pair["l"], nf=pair["nf"], units=pair["units"]),
        "mirror": MirrorArray([("mt", 1, "tail", True), ("tp", TAIL_UNITS, "tail"), ("tn", TAIL_UNITS, "tail")],
                              w=round(tail["finger_w"] * unit_fingers, 4), l=tail["l"], nf=unit_fingers, rows=1,
                              tie_source=True, bus_pins=True),
        "rs": Resistor("rppd", w=stage["rs"]["w"], l=stage["rs"]["l"]),
        "bleed": MosUnit("nmos", bleed["w"], bleed["l"], bleed["fingers"]),
        "bleed_master": MosUnit("nmos", round(bleed["finger_w"] * bleed["master_fingers"], 4), bleed["l"],
                                bleed["master_fingers"]),
        "load": Resistor("rppd", w=load["main_w"], l=main_l),
        "branch": Resistor("rppd", w=load["branch_w"], l=load["branch_l"]),
        "switch": MosUnit("pmos", load["switch_w"], load["switch_l"], 1),
        "bias": Resistor(bias["kind"], w=bias["w"], l=bias["l"], segments=bias["segments"]),
        "couple_left": _capacitor(coupling["units"], coupling["unit_side"], mirror=top_faces_pair),
        "couple_right": _capacitor(coupling["units"], coupling["unit_side"], mirror=not top_faces_pair),
        "branches": load["branches"],
    }
    if stage["neutralise"]:
        side = stage["neutral_cap"]
        parts["neutral"] = CapArray(w=side["w"], l=side["l"])
        parts["neutral_mirrored"] = CapArray(w=side["w"], l=side["l"], mirror=True)
    return parts


def gain_stage(size=None, plate="bottom_to_input"):
    """Stage 1 of the amplifier: pair, tails, Rs, bleed sinks, trimmed loads, neutralisation, coupling, gate bias.

    The pair sits over the middle of the tail mirror with Rs under it, and the
    cell is mirrored about the pair's axis wherever the parts allow: the p
    side (g1p, outp, its loads) on the left and the n side on the right. Each
    gate and output leaves the pair on the track of its own bus at the near
    end, over the bleed sink that stands beside that end. The output climbs
    from its link to the main load and the branches, which stand on the
    pair's ring above that end. The gate track runs on to the coupling.
    """
    tech = techmod.default()
    pitch = tech.pitch
    scratch = db.Layout()
    parts = stage_parts(size, plate)
    neutral = "neutral" in parts
    drawn = {name: part.draw(scratch) for name, part in parts.items() if hasattr(part, "draw")}
    pair, mirror, rs = parts["pair"], parts["mirror"], parts["rs"]
    pair_drawn, rs_drawn, bias = drawn["pair"], drawn["rs"], drawn["bias"]
    bleed, master = drawn["bleed"], drawn["bleed_master"]
    band = GuardRing("ptap", pitch, pitch).band
    well_band = GuardRing("ntap", pitch, pitch).band
    half_bus = mirror.bus_width / 2
    space = tech.rule("Mn.e")
    branches = parts["branches"]
    top_port = {"bottom_to_input": ("top", "bottom"), "top_to_input": ("bottom", "top")}[plate]

    # Tap the top plate's stack with a stub twice its width, which Mn.f keeps clear of the plate. The
    # bottom plate runs up to its stack, so a stub there must keep to the stack's width.
    plate_tap = (1.92, 4) if plate == "bottom_to_input" else (0.96, 2)

    def line(x):
        return round(x / pitch)

    # Strap the mirror's drain buses, and stack the vss link and the return of tail p above them
    mirror_x = band
    mirror_top = round(2 * band + drawn["mirror"].height, 4)
    tp_y, tn_y = band + mirror.levels["d_tp"], band + mirror.levels["d_tn"]
    tp_track = round((tp_y - STRAP_REACH) / pitch)
    tp_width = round(2 * (tp_y + half_bus - tp_track * pitch), 4)
    tn_track = round((tn_y + STRAP_REACH) / pitch)
    tn_width = round(2 * (tn_track * pitch - tn_y + half_bus), 4)
    strap_top = tn_track * pitch + tn_width / 2
    link_track = math.floor((strap_top + space + half_bus) / pitch) + 1
    return_track = math.ceil(round((strap_top + space + RETURN_WIDTH / 2) / pitch, 6))
    return_top = round(return_track * pitch + RETURN_WIDTH / 2, 4)

    # Put the pair just high enough for Rs to clear the mirror's ring
    buses = {pin.port: round((pin.box[1] + pin.box[3]) / 2, 4) for pin in pair_drawn.pins if pin.layer == "Metal2"}
    pair_y = _grid_up(mirror_top + band + SOURCE_GAP, pitch)
    rs_y = round(pair_y - SOURCE_GAP, 4)
    track = {bus: line(pair_y + height) for bus, height in buses.items()}
    gates = sorted(pair_y + buses[bus] for bus in ("ga", "gb"))

    # Keep each coupling's gate-side stack clear of both gate tracks and its plate clear of the return.
    # A route's Via2 array dropped onto the stack would land among the stack's own Via2 cuts, so the
    # gate track ends beside the stack and reaches it by a short stub.
    couple = drawn["couple_left"]
    plate_pin = couple.pins_of(top_port[0])[0].box
    clear = GATE_WIDTH / 2 + space
    below = _grid_down(gates[0] - clear - plate_pin[3], pitch)
    couple_y = below if below >= return_top else _grid_up(max(return_top, gates[-1] + clear - plate_pin[1]), pitch)

    # Centre the pair over the mirror's row
    pair_x = _grid_near(mirror_x + mirror.row_right / 2 - pair_drawn.width / 2, pitch)
    axis = round(pair_x + pair_drawn.width / 2, 4)

    def mirrored(x, width):
        return round(2 * axis - x - width, 4)

    # Spread the source columns over the Rs heads, a on both sides and b between them
    head = rs_drawn.pins_of("plus")[0].box
    side_stub = max(0.96, _grid_down((head[2] - head[0]) / 5, 0.96))
    middle_stub = 2 * side_stub
    side_cuts, middle_cuts = _cuts_in(side_stub, tech), _cuts_in(middle_stub, tech)
    rs_offset = _grid_down((pair_drawn.width - rs_drawn.width) / 2, pitch)
    centre = _grid_down(rs_offset + (head[0] + head[2]) / 2, pitch)
    reach = _grid_down(rs_offset + head[2] - side_stub / 2 - centre, pitch)
    left, middle, right = (round(pair_x + centre + step * reach, 4) for step in (-1, 0, 1))

    # Stand each bleed sink beside its end of the pair, its drain strap under the output's bus, and the
    # bleed master below the p side's end, clear of the gate track
    drain = bleed.pins_of("d")[0].box
    drain_middle = (drain[1] + drain[3]) / 2
    bleed_y = {side: _grid_down(pair_y + buses[bus] - drain_middle, pitch) for side, bus in (("P", "db"), ("N", "da"))}
    tiles = [
        Tile("XP", pair, pair_x, pair_y, {"da": "outn", "db": "outp", "ga": "g1p", "gb": "g1n",
                                          "sa": "sp", "sb": "sn", "b": "vss"}),
        Tile("XM", mirror, mirror_x, band, {"d_tp": "sp", "d_tn": "sn", "g_tail": "itail", "b": "vss"}),
        Tile("RS", rs, round(pair_x + rs_offset, 4), rs_y, {"plus": "sn", "minus": "sp", "sub": "vss"}),
        Tile("BLP", parts["bleed"], round(pair_x - bleed.width, 4), bleed_y["P"],
             {"d": "outp", "g": "ibleed", "s": "vss", "b": "vss"}),
        Tile("BLN", parts["bleed"], round(pair_x + pair_drawn.width, 4), bleed_y["N"],
             {"d": "outn", "g": "ibleed", "s": "vss", "b": "vss"}),
        Tile("BLM", parts["bleed_master"], round(pair_x - master.width, 4),
             _grid_down(pair_y - master.height, pitch), {"d": "ibleed", "g": "ibleed", "s": "vss", "b": "vss"}),
    ]

    # Strap each of the pair's dummy ties to the inner edge of the pair's ring, beside the sink at that end
    enclosed = [tiles[0]] + tiles[2:]
    ring_left = min(tile.x for tile in enclosed)
    ring_right = max(tile.x + tile.primitive.draw(scratch).width for tile in enclosed)
    tie = pair_drawn.pins_of("b")[0].box
    tie_y = _grid_down(pair_y + tie[1], pitch)
    low, high = round(pair_y + tie[1] - tie_y, 4), round(pair_y + tie[3] - tie_y, 4)
    right_end = round(pair_x + pair_drawn.width, 4)
    tiles += [Tile("TP", Strap(round(pair_x - ring_left, 4), low, high), ring_left, tie_y, {"a": "vss"}),
              Tile("TN", Strap(round(ring_right - right_end, 4), low, high), right_end, tie_y, {"a": "vss"})]
    tiles.insert(2, enclose("MR", "ptap", "vss", [tiles[1]]))
    tiles.append(enclose("PR", "ptap", "vss", [tiles[0]] + tiles[3:]))
    pair_ring = tiles[-1]
    inner = pair_ring.x
    ring_drawn = pair_ring.primitive.draw(scratch)
    pair_top = round(pair_ring.y + ring_drawn.height, 4)

    # Link the return of tail p to its strap just past the mirror's ring
    margin = tech.snap(space / 2)
    link_y = _grid_down(tp_track * pitch - tp_width / 2 - tech.rule("Vn.c1") - margin, pitch)
    link = Link(w=0.96, h=_grid_up(return_top + tech.rule("Vn.c1") - link_y - margin, 2 * tech.grid))
    tiles.append(Tile("LS", link, round(2 * band + drawn["mirror"].width, 4), link_y, {"a": "sp"}))
    tail_link = tiles[-1]

    # Put each side's output link just outside the pair's ring, under the gate tracks: the
    # neutralisation's bottom plate, else a bare link. The output drops onto it from its track and
    # climbs from it to the loads, each by a Metal2 stub across the gate track, because a Via2 array
    # dropped onto a capacitor's stack would land among the stack's own cuts.
    high = pair_y + buses["ga"] - GATE_WIDTH / 2 - space
    link_column = round(inner - 3 * pitch, 4)
    if neutral:
        cap = drawn["neutral"]
        pin = cap.pins_of("bottom")[0].box
        bottom_x, _ = _centre(cap, "bottom")
        low_x = round(link_column - bottom_x, 4)
        tiles += [Tile("CNP", parts["neutral"], low_x, 0.0, {"top": "g1p", "bottom": "outp"}),
                  Tile("CNN", parts["neutral_mirrored"], mirrored(low_x, cap.width), 0.0,
                       {"top": "g1n", "bottom": "outn"})]
        links = {"outp": ("CNP", "bottom"), "outn": ("CNN", "bottom")}
    else:
        bar = Link(w=0.96, h=1.92)
        width = bar.draw(scratch).width
        pin = bar.draw(scratch).pins[0].box
        low_x = round(link_column - width / 2, 4)
        tiles += [Tile("LP", bar, low_x, 0.0, {"a": "outp"}),
                  Tile("LN", bar, mirrored(low_x, width), 0.0, {"a": "outn"})]
        links = {"outp": ("LP", "a"), "outn": ("LN", "a")}
    low_y = _grid_down(high - pin[3], pitch)
    for tile in tiles[-2:]:
        tile.y = low_y

    # Put the gate bias over the neutralisation, clear of the output's climb at the link, so that the
    # coupling can come up to the neutralisation and the gate track stays short
    bias_x = _grid_down(link_column - TAP_STUB / 2 - space - bias.width, pitch)
    bias_y = _grid_up(pair_y + buses["db"] + ROUTE_WIDTH / 2 + space, pitch)
    tiles += [Tile("BP", parts["bias"], bias_x, bias_y, {"plus": "vb", "minus": "g1p", "sub": "vss"}),
              Tile("BN", parts["bias"], mirrored(bias_x, bias.width), bias_y, {"plus": "g1n", "minus": "vb", "sub": "vss"})]

    # Flank the pair with the coupling, its gate-side plate facing the pair
    couple_x = round(min(bias_x, low_x) - couple.width, 4)
    nets = {top_port[0]: "g1p", top_port[1]: "inp"}
    tiles += [Tile("CP", parts["couple_left"], couple_x, couple_y, nets),
              Tile("CN", parts["couple_right"], mirrored(couple_x, couple.width), couple_y,
                   {port: net.replace("p", "n") for port, net in nets.items()})]

    # Stand the main load and the branches on the pair's ring over each end, the main load outermost
    load, branch = drawn["load"], drawn["branch"]
    load_tiles = {"P": [], "N": []}
    x = inner
    for name, part, width in [("RLP", "load", load.width)] + [(f"RBP{k}", "branch", branch.width)
                                                              for k in range(1, branches + 1)]:
        number = name[3:]
        nets = {"plus": "outp", "minus": "vdd" if part == "load" else f"bP{number}", "sub": "vss"}
        load_tiles["P"].append(Tile(name, parts[part], x, pair_top, nets))
        twin = name.replace("P", "N", 1) if part == "load" else f"RBN{number}"
        load_tiles["N"].append(Tile(twin, parts[part], mirrored(x, width), pair_top,
                                    {"plus": "outn", "minus": "vdd" if part == "load" else f"bN{number}",
                                     "sub": "vss"}))
        x = round(x + width, 4)
    tiles += load_tiles["P"] + load_tiles["N"]
    loads_right = x
    upper_track = line(pair_top + _centre(load, "plus")[1])

    # Put the switches in one n-well ring over the middle of the pair, P1 P2 P3 N3 N2 N1
    switch = drawn["switch"]
    count = 2 * branches
    switch_x = _grid_near(axis - count * switch.width / 2, pitch)
    if switch_x - well_band < loads_right + pitch:
        raise ValueError("gain_stage: the switches do not fit between the two sides' loads")
    switch_y = round(pair_top + pitch + well_band, 4)

    # Run vdd on Metal4 over every coupling plate and over the switches' drain tracks. Where a tall
    # coupling puts the rail over every other tile, stand the switches over the rail instead, so
    # that the cell reaches it.
    couple_rail = math.ceil(round((couple_y + couple.height + 2 * pitch) / pitch, 6))
    drain_track = math.ceil(round((switch_y + switch.height) / pitch, 6))
    rail_track = max(couple_rail, drain_track + branches + 1)
    top = max(tile.y + tile.primitive.draw(scratch).height for tile in tiles)
    if rail_track * pitch + 2 * pitch > top:
        switch_y = _grid_up(rail_track * pitch + RAIL_WIDTH / 2 + space + well_band, pitch)
        rail_track = couple_rail
    order = [("P", number) for number in range(1, branches + 1)]
    order += [("N", number) for number in range(branches, 0, -1)]
    switches = []
    for index, (side, number) in enumerate(order):
        switches.append(Tile(f"SW{side}{number}", parts["switch"], round(switch_x + index * switch.width, 4), switch_y,
                             {"d": f"b{side}{number}", "g": f"s{number}", "s": "vdd", "b": "vdd"}))
    tiles += switches
    tiles.append(enclose("NR", "ntap", "vdd", switches))
    well = tiles[-1]

    # Move everything right where the coupling reaches past the origin
    shift = _grid_up(max(0.0, -min(tile.x for tile in tiles)), pitch)
    for tile in tiles:
        tile.x = round(tile.x + shift, 4)
    left, middle, right, pair_x, axis, inner, link_column = (
        round(value + shift, 4) for value in (left, middle, right, pair_x, axis, inner, link_column))
    columns = {tile.name: tile.x for tile in tiles}
    outer = round(2 * axis - inner, 4)

    # Strap each tail's drain bus with a Via2 cluster every eight slots
    bus = mirror.slot
    strap = [line(columns["XM"] + bus * (slot + 0.5)) for slot in range(1, mirror.slots - 1, 8)]
    strap_stub, strap_cuts = 2.88, _cuts_in(2.88, tech)
    return_column = line(tail_link.x + link.draw(scratch).width / 2)

    # Fit the source tracks between Rs and the pair's source buses
    sa_y, sb_y = pair_y + buses["sa"], pair_y + buses["sb"]
    sb_track = math.floor((sa_y - half_bus - space - tech.rule("Vn.c1") - tech.rule("Vn.a") / 2) / pitch)
    sb_width = round(2 * (sb_y + half_bus - sb_track * pitch), 4)
    sa_track = math.floor((sb_track * pitch - sb_width / 2 - space - half_bus) / pitch)

    routes = [
        Route("sp", [("XM", "d_tp", c, strap_stub, strap_cuts) for c in strap]
              + [("LS", "a", return_column, 0.96, 8)], tp_track, width=tp_width),
        Route("sp", [("LS", "a", return_column, 0.96, 4), ("RS", "minus", line(right), side_stub, side_cuts)],
              return_track, width=RETURN_WIDTH),
        Route("sn", [("XM", "d_tn", c, strap_stub, strap_cuts) for c in strap]
              + [("RS", "plus", line(left), side_stub, side_cuts)], tn_track, width=tn_width),
        Route("sp", [("XP", "sa", line(left)), ("XP", "sa", line(right)), ("RS", "minus", line(left)),
                     ("RS", "minus", line(right))], sa_track, stub=side_stub, cuts=side_cuts),
        Route("sn", [("XP", "sb", line(middle)), ("RS", "plus", line(middle))], sb_track, width=sb_width,
              stub=middle_stub, cuts=middle_cuts),
        Route("vss", [("PR", "tie", line(pair_x + pitch)), ("MR", "tie", line(pair_x + pitch))], link_track),
    ]

    # Feed the bleed master's diode and both sinks' gates on a track between the two gate tracks
    master_x = columns["BLM"]
    bleed_track = (track["ga"] + track["gb"]) // 2
    routes.append(Route("ibleed", [("BLM", "g"), ("BLM", "d", line(master_x) + 2),
                                   ("BLP", "g"), ("BLN", "g")], bleed_track))

    # Tie each source to the ring on the free track nearest its strap. A Via1 fits on the ring's top
    # and bottom sides only, and on the master's narrow strap on one column, which its drain takes
    # too, so the master's track lies below its strap to keep the two stubs apart.
    busy = {"P": {bleed_track, track["ga"], track["db"]}, "N": {bleed_track, track["gb"], track["da"]}}
    for name, side in (("BLP", "P"), ("BLN", "N"), ("BLM", "P")):
        tile = next(tile for tile in tiles if tile.name == name)
        source = tile.primitive.draw(scratch).pins_of("s")[0].box
        middle = line(tile.y + (source[1] + source[3]) / 2)
        candidates = [middle - 1] if name == "BLM" else [middle, middle - 1, middle + 1, middle - 2, middle + 2]
        chosen = next(number for number in candidates if number not in busy[side])
        column = line(tile.x) + 2
        routes.append(Route("vss", [(name, "s", column), ("PR", "tie", column)], chosen))

    # Tap each gate and output bus at its own end of the pair, g1p and outp left and g1n and outn right
    near = {"P": line(pair_x + TAP_STUB / 2), "N": line(pair_x + pair_drawn.width - TAP_STUB / 2)}
    sides = {"P": ("g1p", "ga", "outp", "db", "CP", "BP", "BLP"), "N": ("g1n", "gb", "outn", "da", "CN", "BN", "BLN")}
    for side, (gate, gate_bus, out, out_bus, plate_tile, bias_tile, sink) in sides.items():
        tap = (near[side], TAP_STUB, TAP_CUTS)
        pins = [("XP", gate_bus, *tap), (plate_tile, top_port[0], None, *plate_tap),
                (bias_tile, "minus" if side == "P" else "plus")]
        if neutral:
            pins.append((f"CN{side}", "top"))
        routes.append(Route(gate, pins, track[gate_bus], width=GATE_WIDTH))

        # Run each output over its sink onto its link, and climb from there to the loads
        link_pin = links[out]
        column = line(link_column if side == "P" else 2 * axis - link_column)
        routes.append(Route(out, [("XP", out_bus, *tap), (sink, "d", None, BLEED_STUB, BLEED_CUTS),
                                  (*link_pin, column, TAP_STUB, TAP_CUTS)], track[out_bus]))
        main, *branch_tiles = load_tiles[side]
        pins = [(*link_pin, column, TAP_STUB, 2 * TAP_CUTS), (main.name, "plus", None, 1.92, 4)]
        pins += [(tile.name, "plus") for tile in branch_tiles]
        routes.append(Route(out, pins, upper_track, width=LOAD_WIDTH))

    # Join the switch gates, nested from the outside in, and each switch to its branch above them.
    # The gate tracks stay above the sources' track, which a short switch brings close.
    source_track = line(switch_y + _centre(switch, "s")[1]) + 1
    gate_track = max(line(switch_y + _centre(switch, "g")[1]) - 1, source_track + 1)
    drain_track = math.ceil(round((switch_y + switch.height) / pitch, 6))
    if gate_track + branches > drain_track:
        raise ValueError(f"gain_stage: a switch {switch.height} um tall leaves no room for {branches} gate tracks")
    for number in range(1, branches + 1):
        routes.append(Route(f"s{number}", [(f"SWP{number}", "g"), (f"SWN{number}", "g")],
                            gate_track + number - 1))
        for side in ("P", "N"):
            routes.append(Route(f"b{side}{number}", [(f"SW{side}{number}", "d"), (f"RB{side}{number}", "minus")],
                                drain_track + number - 1))

    # Gather the switch sources on a track of their own into the n-well ring
    well_drawn = well.primitive.draw(scratch)
    routes.append(Route("vdd", [(f"SW{side}{number}", "s") for side, number in order]
                        + [("NR", "tie", line(columns["NR"] + well_band))], source_track))

    # Run vb high over the middle, far from the outputs, on the highest track under the bias resistors'
    # tops that the switches and the rail leave free. The bias ends reach it through the resistors.
    bias_top = bias_y + bias.height
    taken = set(range(source_track, drain_track + branches)) | {rail_track - 1, rail_track, rail_track + 1}
    vb_track = next(number for number in range(math.floor(round(bias_top / pitch, 6)) - 1, 0, -1)
                    if number not in taken)
    routes.append(Route("vb", [("BP", "plus"), ("BN", "minus")], vb_track))

    # Run vss under the mirror's ring, and vdd on its track
    ring = next(tile for tile in tiles if tile.name == "MR")
    rail_columns = [line(ring.x + 2.4 + step * 19.2) for step in range(int((mirror.width - 2.4) // 19.2) + 1)]
    well_right = columns["NR"] + well_drawn.width - well_band
    rails = [
        Rail("vss", [("MR", "tie", c, 1.92, 4) for c in rail_columns], 1),
        Rail("vdd", [("NR", "tie", line(well_right)), ("RLP", "minus", None, 1.92, 4), ("RLN", "minus", None, 1.92, 4)],
             rail_track),
    ]
    ports = ["inp", "inn", "outp", "outn", "g1p", "g1n", "vb", "itail", "ibleed", "s1", "s2", "s3", "vdd", "vss"]
    return Placement("gain_stage", ports, tiles, routes, rails=rails)


# Degeneration: Rs a side with its route from each pair source bus tap, at the high end
DEGENERATION_LIMIT = 12.0
SOURCE_PATHS = {"sp": ("XP.sa", "RS.minus"), "sn": ("XP.sb", "RS.plus")}


# Gate route from the coupling's top plate to the pair's gate bus, at the high end
GATE_ROUTE_LIMIT = 20.0


def signal_paths(size):
    """Legs (net, from pin, to pin) of each gate, output and tail path, each leg along one route.

    A leg counts from the farthest of the pins that match its start, so a tail
    path runs from its strap's farthest cluster.
    """
    links = {"outp": "LP.a", "outn": "LN.a"}
    if size["stages"][0]["neutralise"]:
        links = {"outp": "CNP.bottom", "outn": "CNN.bottom"}
    return {
        "gate_g1p": [("g1p", "CP.", "XP.ga")],
        "gate_g1n": [("g1n", "CN.", "XP.gb")],
        "load_outp": [("outp", "RLP.plus", links["outp"]), ("outp", links["outp"], "XP.db")],
        "load_outn": [("outn", "RLN.plus", links["outn"]), ("outn", links["outn"], "XP.da")],
        "tail_sp": [("sp", "XM.d_tp", "LS.a"), ("sp", "LS.a", "RS.minus")],
        "tail_sn": [("sn", "XM.d_tn", "RS.plus")],
    }


def _least_to(route, start, ends, corner):
    """Least resistance from each pin named start to a pin named ends, from a route's pairs."""
    found = {}
    for pair in route["pairs"]:
        for here, there in ((pair["from"], pair["to"]), (pair["to"], pair["from"])):
            if here.startswith(start) and there.startswith(ends):
                value = pair["ohm" if corner == "high" else "typical_ohm"]
                found[here] = min(found.get(here, value), value)
    return found


def _worst_path(routes, net, start, end, corner):
    """The largest of the least resistances from each start pin on a net to the end pin."""
    found = {}
    for route in routes["routes"]:
        if route["net"] == net:
            found.update(_least_to(route, start, end, corner))
    if not found:
        raise ValueError(f"gain_stage: no route on {net} joins {start} to {end}")
    return max(found.values())


def stage_figures(routes, size=None):
    """The gain stage's degeneration a side, its gate and output paths and the series resistance of its routes."""
    size = size or sizing.sizes()
    rs = size["stages"][0]["rs"]
    figures = []
    for net, (start, ends) in SOURCE_PATHS.items():
        for corner, res in (("high", "res_wcs"), ("typical", "res_typ")):
            path = _worst_path(routes, net, start, ends, corner)
            side = chain.rppd_ohm(rs["w"], rs["l"], res) / 2
            figures.append({"figure": f"degeneration_{net}" + ("" if corner == "high" else "_typical"),
                            "value": round(side + path, 4), "unit": "ohm",
                            "limit": DEGENERATION_LIMIT if corner == "high" else None,
                            "about": f"Rs a side {side:.2f} ohm plus {path:.2f} ohm from each {start} tap to {ends}"})

    # Follow each gate from its coupling plate, each output from its main load and each tail from its strap
    for name, legs in signal_paths(size).items():
        for corner in ("high", "typical"):
            total = 0.0
            for net, start, end in legs:
                total += _worst_path(routes, net, start, end, corner)
            limit = GATE_ROUTE_LIMIT if name.startswith("gate") and corner == "high" else None
            figures.append({"figure": name + ("" if corner == "high" else "_typical"), "value": round(total, 4),
                            "unit": "ohm", "limit": limit,
                            "about": " to ".join([legs[0][1].rstrip(".")] + [end for _, _, end in legs])})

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
