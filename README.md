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
netlist and placement into `build/`, then prints a summary of the cells.
`make check` runs the unit tests, builds every view again from source, runs
`signoff run signoff/vga.toml` on what it has just built, and prints the
pending list. CI runs `.ci/run`, which calls `make check`.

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
| `doltile/primitives` | MOS finger unit, common-centroid pair with dummies, guard rings |
| `doltile/placement.py` | tiles, routes and rings of a placement, and their plain data |
| `doltile/tiler.py` | draws a placement: tiles on the grid, a ring, routes on Metal2 and Metal3 tracks, port labels |
| `doltile/netlister.py` | SPICE of a placement from its netlist fragments |
| `doltile/build.py` | builds every cell of a block into `build/gds`, `build/spice` and `build/placement` |
| `designs/vga` | the amplifier's cells |
| `signoff/` | the sign-off configuration, the copied limits and the pending list |
| `tests/` | unit tests; `tests/cases` holds inputs written for them |
| `doc/` | the amplifier's design description and the design review |
| `studies/` | short simulations that answer review cases, each with its decks, a run script and its results |

## The tile grid

Tiles sit on a grid of 0.48 um, which is also the pitch of the Metal2 (vertical)
and Metal3 (horizontal) routing tracks. Every tile's width and height are whole
pitches, and the tiler refuses a tile placed off the grid, tiles that overlap,
and metal that meets across a tile edge unless it is a pin of one net on both
sides. A route runs on Metal2 from each pin to its assigned Metal3 track and
along that track. The tiler refuses a route that touches another net or comes
nearer to it than the Metal2 and Metal3 space.

## Cells

These cells are built by `make` and listed in `signoff/vga.toml`. Each passes
the kit's full DRC deck, LVS with pins and device sizes, and extraction in
`signoff run` (run on this tree by `make check`).

| Cell | Contents | Ports |
| --- | --- | --- |
| `nmos_unit` | sg13_lv_nmos, 4 um, L 0.13 um, 4 fingers, in a ptap ring | d, g, s, vss |
| `pmos_unit` | sg13_lv_pmos, 4 um, L 0.13 um, 4 fingers, in an ntap ring on its n-well | d, g, s, vdd |
| `nmos_pair` | input pair, 22 um a side at L 0.13 um in two units of 5 fingers, ABBA with a dummy at each end, split sources, in a ptap ring | inp, inn, outp, outn, sp, sn, vss |
| `tail_mirror` | tail master and code-15 bleed master (both diode-connected) with six tail and six bleed outputs, 14 sg13_lv_nmos devices of 4 units (4 um, L 0.5 um, 2 fingers, placeholder sizes) interdigitated in two rows about one centroid, a tied dummy at each row end, common source, in a ptap ring | gt, gb, tail1..tail6, bleed1..bleed6, vss |
| `dac_unit` | one DAC unit: sg13_lv_pmos mirror device (2 um, L 1 um, 2 fingers) with its series switch (1 um, L 0.13 um), placeholder sizes, in an ntap ring | out, gm, sw, vdd |
| `dac_groups` | 15 DAC units in binary groups of 1, 2, 4 and 8 about the row centre, a tied dummy unit at each end, each group's switch gates, the outputs and the mirror gates joined on Metal3 tracks, in an ntap ring | sw0..sw3, out, gm, vdd |

Every transistor cell signed off alone carries its ties within 20 um of every
finger, because the latch-up rules LU.a and LU.b flag any device farther from a
tie. Bare finger cells are never listed alone.

In `tail_mirror` the master nodes gt and gb are the drains of the
diode-connected masters as well as the gates of their outputs. The DAC's
switches are PMOS, so a unit conducts when its sw pin is low, and the gain
bits g3..g0 must drive sw3..sw0 inverted.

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

The DAC unit (`DacUnit`) carries its source on a Metal1 rail along its bottom
edge. The rail joins the rails of the neighbouring units and the ring below,
so the source must be on the ring's net. `binary_groups` tiles 2^bits - 1
units with a tied dummy at each end, and puts the unit at position p in the
group of the bit given by the trailing zeros of p + 1. Every group then lies
symmetric about the row centre.

## Status

What is not built or not met yet is listed in `signoff/pending`, a row each,
and `make check` prints it at the end. The amplifier's rows stay open there
until its benches run. No release is cut while the list holds a row.

## Known misses

Test cases that fail today are kept and listed in `tests/known_misses`. They
run on every test run and do not fail it.
