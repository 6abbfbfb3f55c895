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
| `rppd_array` | the two load resistors of a gain stage, 329.7 ohm each (rppd, w 2 um, two segments of l 1.005 um in series), ABBA with a tied dummy at each end, in a ptap ring | a1, a2 (load a), b1, b2 (load b), vss |
| `term_res` | input termination, two 49.9 ohm rppd halves (w 6 um, l 0.885 um) from inp and inn to the centre tap, in a ptap ring | inp, inn, ctap, vss |
| `bias_res` | gate bias of one stage input, two 300 kohm rhigh resistors (w 0.5 um, ten segments of l 9.165 um in series) from gp and gn to vb, in a ptap ring | gp, gn, vb, vss |

The resistor values are those of the kit's models at res_typ and 27 C, from
the runs in `studies/resistors`.

Every transistor cell signed off alone carries its ties within 20 um of every
finger, because the latch-up rules LU.a and LU.b flag any device farther from a
tie. Bare finger cells are never listed alone.

## Status

What is not built or not met yet is listed in `signoff/pending`, a row each,
and `make check` prints it at the end. The amplifier's rows stay open there
until its benches run. No release is cut while the list holds a row.

## Known misses

Test cases that fail today are kept and listed in `tests/known_misses`. They
run on every test run and do not fail it.
