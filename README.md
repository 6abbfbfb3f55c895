# doltile

doltile draws analog layout for the IHP SG13G2 process from small parametrised
primitives. Each primitive is a klayout.db generator that returns its cell and,
written apart from the drawing, its netlist fragment. A placement puts
primitives on a grid by abutment. The tiler draws the placement's GDS, and the
netlister writes its SPICE from the fragments alone, so that LVS compares two
independent views of the same placement.

The first block is a trimmed three-stage wideband variable-gain amplifier for
the receiver of a short-range on-off-keyed link. Its specification is the
locked table in `signoff/vga.limits.toml`.

## Set-up

On a fresh machine you need two commands, run from the repository's root:

    make
    make check

The kit is found under `$PDK_ROOT`, which defaults to `/opt/pdk`.
`make` installs the Python packages into `.venv` and builds every GDS, SPICE
netlist, placement and route resistance into `build/`, then prints a summary of
the cells.
`make check` runs the unit tests, builds every view again from source, runs
the project's layout checks and `signoff run signoff/vga.toml` on what it has
just built, and prints the pending list. CI runs `.ci/run`, which calls `make check`.

### Tools

The project needs these tools on the machine, and `make check` stops with a
message when one is missing:

| Tool | Used for |
| --- | --- |
| `signoff` | sign-off: DRC, LVS and extraction with the kit's decks, the specification rows and the faults |
| KLayout (`klayout.db` in Python) | drawing every layout |
| ngspice, Magic, Netgen, OpenVAF | simulation, extraction and LVS, called by `signoff` |
| IHP SG13G2 under `$PDK_ROOT` | layers, rules, models and decks |

Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. A run
that ends in `SIGNOFF OPEN` has failed only on items listed in
`signoff/pending`, and is not signed off.

The Python packages are pinned in `requirements.txt`. Only the packages that
the code imports are installed.

## Layout of the repository

| Path | Contents |
| --- | --- |
| `doltile/tech` | layer numbers read from the kit's KLayout layer file, rule values read from the kit's DRC deck, by rule name |
| `doltile/primitives` | MOS finger unit, common-centroid pair with dummies, rppd and rhigh resistors and the matched load array, cap_cmim array, guard rings, Metal2 link, Metal1 strap |
| `doltile/placement.py` | tiles, routes, rails, rings and common-centroid groups of a placement, and their plain data |
| `doltile/tiler.py` | draws a placement: tiles on the grid, a ring, routes on Metal2 and Metal3 tracks, Metal4 rails, port labels |
| `doltile/wires.py` | the kit's sheet and cut resistances, and the series resistance of every route and rail the tiler draws |
| `doltile/lef.py` | the LEF abstract of a built placement |
| `doltile/netlister.py` | SPICE of a placement from its netlist fragments |
| `doltile/checks` | the common-centroid symmetry check and the guard-ring enclosure check |
| `doltile/calibrate.py` | the calibration's picks: the load code and current trim from the points at gain code 15, RL at a pin from two DC points, and the gain law's line fit, distance from the line, least step and range |
| `doltile/gmid.py`, `doltile/gmid.sp` | the kit sweeps behind the gm/ID tables, and their ngspice deck |
| `doltile/sizing.py` | gm/ID lookups, first-cut stage sizing, gain and pole figures, the front and the pick of a search |
| `data/gmid` | the gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, written by `make gmid-tables` |
| `doltile/build.py` | builds every cell of a block into `build/gds`, `build/spice`, `build/placement` and `build/lef` |
| `designs/vga` | the amplifier's cells, its chain testbench, sizing search and sizing checks, and the stage bench |
| `doltile/extracted.py` | wire resistors of an extracted netlist and the resistance between two of its nodes |
| `signoff/` | the sign-off configuration, the copied limits and the pending list |
| `tests/` | unit tests; `tests/cases` holds inputs written for them |
| `doc/` | the amplifier's design description, its sizing and the design review |
| `studies/` | short simulations that answer review cases, each with its decks, a run script and its results |

## The tile grid

Tiles sit on a grid of 0.48 um, which is also the pitch of the Metal2 (vertical)
and Metal3 (horizontal) routing tracks. Every tile's width and height are whole
pitches, and the tiler refuses a tile placed off the grid, tiles that overlap,
and metal from Metal1 to TopMetal1 that meets, or comes nearer than its space,
across a tile edge unless it is a pin of one net on both sides.

Tracks are numbered in pitches from the bottom edge (Metal3) and the left edge
(Metal2) of the cell, guard ring included. A route runs on Metal2 from each pin
to its Metal3 track and along that track. Its Metal2 track is the one given
with the pin, or else the grid line nearest the pin's centre. The supplies run
on Metal4 rails across the whole cell, 0.96 um wide by default, and each pin
of the rail's net is tapped by a Metal2 stub and a Via2 and Via3 stack. The
tile name `ring` stands for the guard ring. Metal5 and TopMetal1 are kept for
the cap_cmim plates.

A route or rail carries a track width (`width`, centred on its grid line), a
stub width (`stub`) and a cut count (`cuts`), which default to 0.2 um, 0.2 um
and one cut. A pin written as `(tile, port, column, stub, cuts)` takes its own
stub and cuts, and its column may be `None`. Every via array holds exactly
`cuts` cuts in rows, filled one row at a time, and takes the wider space of
V1.b1 or Vn.b1 once it has more than 3 rows and 3 columns. A Metal2 pin that
lies under a wide track is taken by a Via2 array straight onto it, with no
stub. When a port has several pin shapes, a pin with a column takes the shape
that the column crosses nearest the track, and a pin without one takes the
first shape.

A guard ring can also be a tile, so that one cell holds several rings.
`enclose(name, kind, net, tiles)` returns a ring tile around the given tiles,
whose hole the tiler leaves to them. Its tie is a pin on each of its four
sides, the bottom first, and it is joined to its net by a route or rail like
any other pin. Note that two ring tiles that abut do not touch, because each
ring's metal stops short of the edge of its band.

A route reaches only tile pins, so a net that must pass from one track to
another away from any pin takes a link. `Link(w, h)` is a bare Metal2 bar of
one net with no device, centred on a grid line of its tile and half of Mn.e
inside its edges. Each route drops a Via2 array onto the bar, or reaches it by
a stub. The generator refuses a side below Mn.a and an area below Mn.d.

A Metal1 pin that no route can land on, such as a dummy tie under the pair's
source buses, is joined by abutment. `Strap(w, low, high)` is a bare Metal1
strap of one net across the whole width of its tile, from `low` to `high`,
which joins the pins that it abuts at its two ends. It keeps half of M1.b from
its tile's bottom and top edges, and its width must be whole pitches.

The tiler refuses a route whose Metal2 or Metal3 touches another route, or
the metal of a tile on another net or on no known net, or comes nearer than
Mn.e to any other shape on its layer. It also refuses a Metal2 track that does
not cross its pin with room for its vias, a via array that its stub or pin
cannot hold, a track or stub narrower than Mn.a, a cut count that is not a
whole number of at least one, a tile that reaches into a ring tile's band, and
rails of two nets nearer than the wide-metal space.

A tile's metal takes its net from the tile's own pins. Each pin is followed
through the tile's metals and vias from Metal1 to TopMetal1, and metal that no
pin reaches is of no known net. The Metal3 of the via stack on a capacitor's
Metal2 pin therefore carries the pin's net, and a track of another net across
the stack is refused with the tile, the layer and the net in the message.

The tile pins of each net must form one piece, because the netlister joins
every port bound to a net whether or not the layout does. Pin shapes that a
tile's own metal joins count as one. Routes and rails join the pins they land
on, and two pins of one net on one layer join where they share an edge or
overlap, which covers a ring and the ties that run out to it. The tiler refuses
the first pin outside the net's largest piece, and a pin that nothing reaches
and that carries no port label. `Built.reached` lists what reaches each pin.

Every built cell also gets a LEF abstract in `build/lef`: its size, each port on
the metal where it is labelled (the rail, where the port has one) and every
other metal shape as an obstruction. `signoff run` checks the abstracts against
the layouts.

### Route resistance

The tiler records every wire and via it draws for a route or a rail, and
`doltile.wires` adds them up along the drawn path between each pair of pins. A
straight piece counts its length over its width in squares of its metal, taken
from via centre to via centre because the end caps carry no current. A via
counts the resistance of one cut divided by its number of cuts. A route of
single cuts between two Metal1 pins has four cuts in series, which add 80 ohm
at the high end, so a low-resistance route needs wide stubs and via arrays.
Where pieces overlap or run in parallel, the path of least resistance is taken
alone, which can only overstate the value.

You find the result of each cell in `build/routes/{cell}.json`. `make` prints a
line for each cell with its largest signal route, and gives the same value in
the last column of its summary. The values are at the high end unless named
typical.

| Field | Contents |
| --- | --- |
| `routes[].kind` | `route` (Metal3 track) or `rail` (Metal4 supply rail) |
| `routes[].width`, `stub`, `cuts` | the track width, stub width and cut count of the route |
| `routes[].pairs[]` | `from`, `to`, `ohm`, `typical_ohm`, the share of each layer (`layers_ohm`) and the cuts on the path (`cuts`) |
| `routes[].pins[]` | each pin's layer, stub and cuts, its farthest pin (`far_end`, `to_far_end_ohm`) and its own metal (`pin_metal_ohm`) |
| `largest` | the signal route pair of the highest resistance in the cell |
| `figures[]` | figures of the cell's own, for `gain_stage` the degeneration a side, the gate, output and tail paths, and the largest pair of each signal route |

The pin's own metal is the pin shape from the via to its far end along its
longer side. It is given apart and not added to the pairs, because the tiler
does not know where the tile feeds the pin. The resistance covers only what
the tiler draws. It leaves out the device's own finger contacts and every wire
inside a tile (the pair's buses beyond the pin, the resistor heads, the mirror's
buses), which belong to the primitives and to Magic's extraction. No
temperature coefficient is applied, so the metals at 125 C are about a third
higher than the table (3500 ppm/K in section 2.13 of the process
specification).

The values come from the process specification
(`libs.doc/doc/SG13G2_os_process_spec.pdf`, Rev. 1.2, target and max) and
agree with the typical and `(hrhc)` variants of Magic's extraction
(`libs.tech/magic/ihp-sg13g2-extract.tech`, in milliohms). The Cont figure is
the diffusion contact. It is kept for the allowance of a stage, since the tiler
draws no Cont.

| Layer | Typical | High end | Unit | Source |
| --- | --- | --- | --- | --- |
| Metal1 | 110 | 135 | mohm/sq | section 2.13, RSMET1 |
| Metal2 to Metal5 | 88 | 103 | mohm/sq | section 2.13, RSMET2 to RSMET5 |
| TopMetal1 | 18 | 21 | mohm/sq | section 2.13, RSTM1 |
| Cont | 17 | 22 | ohm a cut | section 2.14, RCM1NSD and RCM1PSD |
| Via1 to Via4 | 9 | 20 | ohm a cut | section 2.14, RVIA1 to RVIA4 |

## Cells

These cells are built by `make` and listed in `signoff/vga.toml`. Each passes
the kit's full DRC deck, LVS with pins and device sizes, and extraction in
`signoff run` (run on this tree by `make check`).

| Cell | Contents | Ports |
| --- | --- | --- |
| `nmos_unit` | sg13_lv_nmos, 4 um, L 0.13 um, 4 fingers, in a ptap ring | d, g, s, vss |
| `pmos_unit` | sg13_lv_pmos, 4 um, L 0.13 um, 4 fingers, in an ntap ring on its n-well | d, g, s, vdd |
| `nmos_pair` | input pair, 22 um a side at L 0.13 um in two units of 5 fingers, ABBA with a dummy at each end, split sources, in a ptap ring | inp, inn, outp, outn, sp, sn, vss |
| `cap_couple` | interstage coupling, 1.000 pF at tt, 2 × 2 cap_cmim units of 12.855 um on shared plates, 32.16 × 28.32 um | a (top plate, next gate), b (bottom plate, driving output) |
| `cap_decouple` | centre-tap decoupling of the input termination, 4.00 pF at tt, 4 × 4 cap_cmim units of 12.855 um, 59.04 × 55.20 um | ct (top plate), vss (bottom plate) |
| `rppd_array` | the two load resistors of a gain stage, 329.7 ohm each (rppd, w 2 um, two segments of l 1.005 um in series), ABBA with a tied dummy at each end, in a ptap ring | a1, a2 (load a), b1, b2 (load b), vss |
| `term_res` | input termination, two 49.9 ohm rppd halves (w 6 um, l 0.885 um) from inp and inn to the centre tap, in a ptap ring | inp, inn, ctap, vss |
| `bias_res` | gate bias of one stage input, two 300 kohm rhigh resistors (w 0.5 um, ten segments of l 9.165 um in series) from gp and gn to vb, in a ptap ring | gp, gn, vb, vss |
| `tail_mirror` | tail master and code-15 bleed master (both diode-connected) with six tail and six bleed outputs, 14 sg13_lv_nmos devices of 4 units (4 um, L 0.5 um, 2 fingers, placeholder sizes) interdigitated in two rows about one centroid, a tied dummy at each row end, common source, in a ptap ring | gt, gb, tail1..tail6, bleed1..bleed6, vss |
| `dac_unit` | one DAC unit: sg13_lv_pmos mirror device (2 um, L 1 um, 2 fingers) with its series switch (1 um, L 0.13 um), placeholder sizes, in an ntap ring | out, gm, sw, vdd |
| `dac_groups` | 15 DAC units in binary groups of 1, 2, 4 and 8 about the row centre, a tied dummy unit at each end, each group's switch gates, the outputs and the mirror gates joined on Metal3 tracks, in an ntap ring | sw0..sw3, out, gm, vdd |
| `test_row` | `nmos_pair`'s pair, the loads of `rppd_array` and the coupling capacitor of `cap_couple`, joined on Metal3 tracks 11 and 13 (outn, outp) and Metal4 rails (vss on track 1, vdd on track 4), in a ptap ring | inp, inn, outp, outn, sp, sn, cp, vdd, vss |
| `gain_stage` | stage 1 of the amplifier at the sizing point: the pair, its two tails and their master, Rs, the bleed sinks and their master, the trimmed loads, the neutralisation, the input coupling and the gate bias, 222.24 × 32.64 um at the present sizing (see Gain stage) | inp, inn, outp, outn, g1p, g1n, vb, itail, ibleed, s1, s2, s3, vdd, vss |

The resistor values are those of the kit's models at res_typ and 27 C, from
the runs in `studies/resistors`. The capacitor values are those of the kit's
model at the typical corner, from the runs in `studies/capacitors`.

The test row shows that routes and rails join what the placement says. Its
LVS matches 16 devices and 9 ports, and a copy of its netlist with the
capacitor's bottom plate moved from outp to outn fails LVS.

Every transistor cell signed off alone carries its ties within 20 um of every
finger, because the latch-up rules LU.a and LU.b flag any device farther from a
tie. Bare finger cells are never listed alone.

In `tail_mirror` the master nodes gt and gb are the drains of the
diode-connected masters as well as the gates of their outputs. The DAC's
switches are PMOS, so a unit conducts when its sw pin is low, and the gain
bits g3..g0 must drive sw3..sw0 inverted.

### Input pair

The pair (`Pair`) carries its six nets on Metal2 buses across the whole row,
each on a track of the tile grid, so a route reaches a bus with a Via2 alone.
The gate and drain buses lie `BUS_SPACING` pitches (0.96 um) apart. In
Magic's extraction of the stage's pair, whose buses are 33.6 um long, two
neighbouring buses then couple by 2.2 to 2.5 fF, against about 5.7 fF at the
0.48 um pitch (see `studies/extraction/results.md`).

| Buses | Track in the tile (stage pair) | Lie over |
| --- | --- | --- |
| sa, sb | 1, 2 | the source straps |
| ga, gb | 4, 6 | the fingers and the poly strap |
| da, db | 8, 10 | the drain straps |

The gate strip of each active unit stops at its poly contact
(`MosUnit(..., short_gate=True)`), and its drain strap spans only the drain
columns (`narrow_drain=True`), so that the gate's Metal1 stays clear of the
drain's. The dummies keep the full gate strip, because it ties their drain
strap. Where a tall finger puts the poly contact above the lowest drain track,
the drain buses move up by a track, which gives `nmos_pair` its drain buses on
tracks 9 and 11.

### Mirror array and DAC unit

The mirror array (`MirrorArray`) takes its devices as (name, units, gate
group) with an optional diode flag, and places their units in one or two
palindromic rows. In two rows every device must have an even number of units.
A row can hold at most one device with an odd number of units in that row,
and that device takes the row's centre. Its ports are these:

| Port | Net |
| --- | --- |
| d_NAME | drain of device NAME, for every device that is not diode-connected |
| g_GROUP | gates of gate group GROUP, and the drains of its diode-connected devices |
| s | common source |
| b | body and the tied dummies |

Every drain and gate port has a Metal2 bus across the array. The buses leave
the array on the right and end in pin pads one track above the bus stack
(`MirrorArray.pin_height`), so a route must reach them from a track at or
above that row. The source is not joined to the body inside the array, and
you join the two with a route when they share a net, as `tail_mirror` does.

Two options serve a mirror whose outputs carry the tail current. With
`tie_source=True` every unit's source strap is run out to the row's edge like a
dummy's tie, so the sources meet the ring at every unit and the array has no
port s. With `bus_pins=True` every bus is also a pin, after its pad, so that a
route can strap the bus on Metal3 with a Via2 cluster at each column it names.

The DAC unit (`DacUnit`) carries its source on a Metal1 rail along its bottom
edge. The rail joins the rails of the neighbouring units and the ring below,
so the source must be on the ring's net. `binary_groups` tiles 2^bits - 1
units with a tied dummy at each end, and puts the unit at position p in the
group of the bit given by the trailing zeros of p + 1. Every group then lies
symmetric about the row centre.

### Gain stage

`gain_stage()` in `designs/vga/cells.py` draws stage 1 of the amplifier from the
stage 1 entry of `designs.vga.sizing.sizes()`, together with the coupling and
gate bias that sizes() gives. No size is typed into the cell, so it follows the
sizing point when that changes, and `tests/test_stage.py` builds it at two
other points as well.

The floorplan is mirrored about the axis of the pair wherever the parts allow.
The p side (g1p, outp and its branches) lies on the left and the n side on the
right, so each signal net has a twin of the same shape across the axis.

The tail mirror runs along the bottom of the cell in its own ptap ring. Each
tail is 16 units of whole fingers at the finger width and L of the sizing's
tail device, rounded up to at least its width, and the diode-connected master
is one unit at the row centre, so it carries a sixteenth of a tail. Every
unit's source is tied to the ring, and the vss rail under the ring taps it
every 19.2 um. Each drain bus is strapped by a Metal3 track 2.12 um wide, with
a Via2 cluster every eight slots. The strap of tail n (the upper bus) reaches
Rs from above. The strap of tail p lies under the other drain bus, so it can
be reached only past the end of the row. It runs on to a Metal2 link just right
of the mirror's ring, and a 0.96 um track above the ring brings it back to Rs.

The pair and Rs share a ptap ring over the middle of the mirror, with Rs under
the pair. The lower source bus (sa, net sp) drops onto the upper head of Rs on
two wide Metal2 stubs. The upper bus (sb, net sn) is taken by a Via2 row onto a
Metal3 track that covers both buses and reaches the lower head through one
wide stub.

The gates and outputs leave the pair only at its ends, each on the track of its
own bus, so no signal track runs along the pair. The nets g1p and outp leave
on the left and g1n and outn on the right. A bleed sink stands at each end of
the pair, inside its ring, with its drain strap under the track of that side's
output, which taps it on the way out. The sinks are mirror outputs of the
bleed master, one finger of the sink's finger width just under the p side's
sink, and both sink gates and the master's diode are joined on a track that
crosses the pair between the two gate buses. Each sink and the master tie
their sources to the top or bottom side of the ring, the only sides where a
Via1 fits. The sinks keep the ring away from the pair's ends, so a strap at
each end (`Strap`, tiles TP and TN) joins the dummy's Metal1 tie at that end to
the side of the ring, under the sink.

Each output runs past its sink and its ring onto the bottom plate pin of its
neutralisation MIM (or a bare link where the sizing has no neutralisation),
which lies under the gate tracks just outside the ring. A 0.68 um track climbs
from there to the main load and the three branches of that side, which stand
on the pair's ring over that end, the main load outermost. The main load is
one rppd segment whose value at bcs, heads counted, equals the sizing's two
segments in series. The six switches lie over the middle of the pair in one
ntap ring, ordered P1 P2 P3 N3 N2 N1, and three tracks above them join each
switch to the upper end of its branch.

The coupling capacitors flank the pair, each with its top plate towards the
pair, and each gate track runs straight from its tap past the neutralisation
MIM to the top plate's pin. The gate bias resistors stand over the
neutralisation MIMs, clear of the output's climb, so that the coupling comes up
to the MIM. The gate track takes the top plate's stack through a stub of twice
the stack's width and four cuts, which Mn.f keeps clear of the plate.
`gain_stage(plate="top_to_input")` turns each coupling so that its bottom
plate faces the pair instead. That plate runs up to its stack, so the stub
there keeps to the stack's width and two cuts, and the gate route then misses
its 20 ohm limit (see Stage extraction in `studies/extraction/results.md` for
the measurement of both).

The vdd rail runs on Metal4 over the coupling plates, the main loads and the
switches' tracks, and taps the main loads and the n-well ring, into which a
track of their own gathers the switch sources. Where a tall coupling would put
the rail over every other tile, the switches stand over the rail instead, so
that the cell reaches it. The vb track runs high over the middle of the cell,
far from the outputs, and each bias resistor's vb end reaches it through the
resistor on a Metal2 stub.

Nothing below Metal5 lies under a coupling plate, and Metal4 carries only the
two rails. Each coupling's pair-side stack is kept clear of both gate tracks
and reached by a short stub, because a Via2 array dropped onto the stack would
land among the stack's own Via2 cuts. The stack lies below the gate tracks
where the coupling then still clears the return of tail p, and above them
otherwise, as at today's sizing point.

A MIM's pin is its Metal2 alone, although a Metal2 to Metal4 stack stands on
it. The tiler refuses a track of another net across the stack, and
`tests/test_stage.py` also looks for one at every sizing point it builds.

| Port | Net |
| --- | --- |
| inp, inn | input pins, on the bottom plates of the coupling |
| g1p, g1n | gates of the pair and top plates of the coupling (g1p drives outn) |
| outp, outn | drains of the pair, joined to the bleed sinks, the main loads, the branches and the neutralisation |
| vb | gate bias, through the rhigh resistors to g1p and g1n |
| itail | drain and gate of the tail master, which the bias feeds |
| ibleed | drain and gate of the bleed master, which the bias feeds with the rest of the code-15 current over the bleed ratio |
| s1, s2, s3 | gates of the switches of branches 1 to 3 on both sides (a branch conducts when its gate is low) |
| vdd, vss | Metal4 rails |

The bleed sinks are sized in `designs.vga.sizing.sizes()` (`bleed_device`):
L 0.13 um and 0.5 V of overdrive at ss and 125 °C on the largest bleed, the
code-15 tail at the top trim less the code-0 tail, 0.70 mA. Each sink is 8
fingers of 0.59 um and the master one such finger, so the pin carries an
eighth of a sink's current. At code 0 the sink's saturation voltage at ss_hot
is 0.375 V against 0.617 V on the output (schematic, trim 1.0).

The build prints the degeneration of each side: Rs a side from the drawn width
plus the route from each tap on the pair's source bus to its Rs head, at the
high end, which must stay at most 12 ohm (design review, finding 15).
`tests/test_stage.py` holds it there. The build also prints each gate route
from the coupling's plate to the pair's gate bus, which must stay at most
20 ohm at the high end, each output path from the main load through its link
to the drain bus, each tail path from its farthest strap cluster to Rs, and
the largest pair of every route. At today's sizing point the build gives these
values (high end):

| Figure | Value |
| --- | --- |
| Rs a side and route from sa to Rs (sp) | 6.82 ohm (5.31 ohm typical) |
| Rs a side and route from sb to Rs (sn) | 7.73 ohm (5.71 ohm typical) |
| gate route from the coupling to the gate bus | 16.82 ohm on g1p, 16.77 ohm on g1n |
| output path from the main load to the drain bus | 22.92 ohm on outp, 22.89 ohm on outn |
| tail path from its farthest cluster to Rs | 36.16 ohm on sp (through the link), 12.67 ohm on sn |

You find the stage bench on the schematic and on both extractions, with the
wiring capacitance of each signal net, in `studies/extraction/results.md`.

Note that these figures cover only what the tiler draws. The pair's own source
bus from a tap to its units, the unit's Via1 cuts and the finger contacts are
left out. A hand count over the four units of a side (three single-cut Via1 and
twelve contacts a unit, and the 0.2 um bus to the nearer tap) gives about
2.6 ohm more a side at the high end. The drain and gate buses are tapped at
one end only, so each output and gate path also takes the pair's own bus,
0.2 um of Metal2 that measures 17 ohm end to end at the high end. The main
loads also see about 15 ohm in their vdd tap, because the Metal1 pad on the
head of a 2 um rppd holds only one row of four Via1 cuts.

## Layout checks

Two checks of the project's own cover what the sign-off does not judge: the
symmetry of every common-centroid group and the guard ring around every
transistor. You run both on the cells in `build/` with

    make check-layout

It names each cell as it goes, prints a table for each check with its worst
entry, and prints a `FAIL:` line for every problem. It exits non-zero when a
check fails or cannot read its input (a missing folder or file, an empty or
garbled file, a group that lacks a field). `make check` runs it before the
sign-off, and the faults `off_centroid` and `no_guard_ring` in
`signoff/vga.toml` must be caught by it.

| Check | Reads | Holds | Limit |
| --- | --- | --- | --- |
| symmetry | `build/placement/*.json` | every device centroid of a group lies on the group centroid, and every unit has a unit of the same role at its mirror image about the vertical axis through that centroid, or else every unit has one at its point image through it | 0.005 um, the kit's manufacturing grid |
| guard ring | `build/gds/*.gds`, and `build/spice/*.spice` for the devices to expect | every NMOS lies in a closed ptap ring on vss and every PMOS in a closed ntap ring on vdd, no farther from the ring than the latch-up rule allows | LU.b for NMOS and LU.a for PMOS, 20 um each |

### Symmetry

A group is either a primitive drawn as a common-centroid array (the pair) or a
set of whole tiles that a placement names, and its units carry the device
they belong to. The group centroid is the mean of the device centroids, so a
device of one unit weighs as much as a device of eight. The point image of a
unit at (x, y) is (2cx - x, 2cy - y) about the centroid (cx, cy). A cross-quad
(A B over B A) is point-symmetric only, and A B B A over B A A B is
mirror-symmetric only. Dummies must follow the same symmetry as the devices,
but they do not count towards a centroid. A group with fewer than two devices
fails, and so does a placement whose common-centroid tile has no group in its
data.

The table gives the largest miss of each symmetry (`mirror um`, `point um`)
and names the one that holds (`mirror`, `point` or `both`), or `none`. A group
of no symmetry fails with both misses in its message, and with the unit of the
nearer one.

### Guard ring

A device is Activ crossed by GatPoly, either n+ outside NWell (NMOS) or p+
under pSD inside NWell (PMOS), and a gate on any other diffusion fails. A ptap
ring is p+ tie Activ outside NWell and an ntap ring is n+ tie Activ inside
NWell, each contacted to Metal1. A ring is closed when its
merged Activ has a hole that contains the whole device, and the devices in one
hole form a group. The ring's net is traced from the tie through Cont, the
metals and the vias to a port label in the top cell. The distance runs from
the farthest point of the group's Activ to the ring, because the latch-up
rules count any part of the diffusion. It is found to within 0.0005 um and
rounded up, so a device less than 0.0005 um inside the limit can still fail.
A layout with no MOS device passes only when its netlist has none either.

## Sizing

The stages are sized from gm/ID tables of sg13_lv_nmos and sg13_lv_pmos,
swept with the kit's own models. The tables are committed. You write them
again, after a change of the kit's models, with

    make gmid-tables

It runs one ngspice per corner and temperature in `build/gmid`, one thread
and one run at a time, and writes `data/gmid/sg13_lv_nmos.csv` and
`data/gmid/sg13_lv_pmos.csv`. Their first line says that they are generated,
and `load_table` refuses a file without it.

| Sweep | Values |
| --- | --- |
| corner | mos_tt, mos_ss and mos_ff of `cornerMOSlv.lib` |
| temperature | -40, 27 and 125 C |
| L | 0.13, 0.18, 0.25, 0.35, 0.5, 0.75 and 1.0 um |
| VGS | 0.2 to 1.2 V in steps of 0.05 V |
| VDS | 0.6 V |
| device | W 10 um in 4 fingers, body on the source |

The PMOS source and n-well sit at 1.2 V, and its rows hold the magnitudes of
every voltage and current. Every figure is rounded to 4 significant digits.

| Column | Unit | Contents |
| --- | --- | --- |
| corner, temp_c, l_um, vgs_v, vds_v | | the sweep point |
| id_ua_per_um | uA/um | drain current over W |
| gm_id_per_v | 1/V | gm/ID |
| gm_gds | | intrinsic gain gm/gds |
| ft_ghz | GHz | gm / (2π Cgg), with Cgg as in cgg_ff_per_um |
| cgg_ff_per_um | fF/um | gate capacitance, intrinsic cgg with both overlaps (cgsol, cgdol) |
| cgd_ff_per_um | fF/um | gate-to-drain capacitance, intrinsic cgd with cgdol |
| cdb_ff_per_um | fF/um | drain junction capacitance (cjd) |
| vth_v, vdsat_v | V | threshold and saturation voltage of the model |

The model reports its intrinsic cgg and cgd without the overlaps, and
`studies/gmid` compares the sums above with an AC run.

`doltile/sizing.py` reads the tables and holds the general part of the
sizing. The amplifier's own search in `designs/vga/sizing.py` builds on it.

| Function | Result |
| --- | --- |
| `load_table(path)` | a `GmIdTable`, or a `TableError` naming the file and the line |
| `GmIdTable.lookup(corner, temp_c, l_um, gm_id)` | the figures per um at one gm/ID, with the VGS that gives it |
| `stage_gain(gm, gds, rl, rs)` | gm (RL ∥ 1/gds) / (1 + gm Rs), linear, with Rs on one side |
| `pole_hz(r, c)` | 1 / (2π r c) |
| `chain_bandwidth_hz(poles_hz)` | the -3 dB frequency of a cascade of real poles |
| `size_stage(table, corner, temp_c, l_um, gain, bandwidth_hz, load_f, rs_ohm, gm_id)` | a `StageSize` with W, current, gm, gds, RL and pole of one side, or a `SizingError` |
| `front(points, x, y)` | the points that no other point beats in both figures, in order of x |
| `margins(figures, limits)` | the relative margin of each figure to its ("min" or "max", value) limit |
| `pick(points, targets, limits)` | (point, met), the point with the largest smallest margin to the targets, or to the limits when none meets the targets |

A lookup uses the branch of a sweep above its largest gm/ID, where gm/ID
falls as VGS rises. L must be a swept length or lie between two, and gm/ID
must lie on that branch. Between sweep points gm/ID is a monotone cubic in
VGS, and the current follows its integral. Below 80 % of the largest gm/ID
of a sweep, the current of a lookup is within 2 % of a 5 mV sweep, but near
the peak it can be off by up to 14 %, so you should not size devices in deep
weak inversion from the tables.

`size_stage` takes the least width at which RL in parallel with the device's
output resistance gives the gain and, with the load, cdb and cgd, a pole at
the bandwidth. It refuses a gain-bandwidth product above f_T at the chosen
gm/ID, a gain at or above gm/gds, and a degeneration too large for the
target, and the message gives the numbers.

### The amplifier's sizing

The amplifier's stages are sized by a search over the whole signal chain,
which `doc/sizing.rst` describes with its results. The chosen design is kept
in `designs/vga/sizing_search.json`, which the search writes, and every cell
and bench takes its sizes from `designs.vga.sizing.sizes()`.

| Command | Result |
| --- | --- |
| `make sizing-search` | the five passes of the search and the record (about 30 minutes, outside CI) |
| `make sizing` | the chain at the seven corners and crossings with the calibration's load pick, the hand figures beside the simulated ones; it fails on a miss that `signoff/pending` does not list, and `make check` runs it |
| `make sizing-report` | the front, chain and gain-law tables under `doc/generated` |
| `python -m designs.vga.sizing sizes` | every size of the chosen design |
| `python -m designs.vga.bench` | the stage bench deck from the sizing (`designs/vga/benches/stage.sp`) |

The stage bench is a `[[bench]]` of `signoff/stage.toml`, which
`signoff/vga.toml` includes with the rows that hold one stage to its share of
the chain. `gain_stage` is signed off on its extraction with resistance.

## Status

What is not built or not met yet is listed in `signoff/pending`, a row each,
and `make check` prints it at the end. The amplifier's rows stay open there
until its benches run. No release is cut while the list holds a row.

## Known misses

Test cases that fail today are kept and listed in `tests/known_misses`. They
run on every test run and do not fail it.
