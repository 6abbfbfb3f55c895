# Stage extraction

The stage bench (`designs/vga/benches/stage.sp`) drives `gain_stage` into a
second `gain_stage` and measures the gain at 200 MHz and the -3 dB frequency at
codes 15 and 0 and every load code. It feeds the tail and bleed masters at
their pins with the currents that give the tails and bleeds their design
currents. It runs on the schematic, on Magic's capacitance-only extraction
("c", `c.toml` in this folder) and on its extraction with resistance ("rc", on
which `signoff/vga.toml` signs the stage off). The gap between the schematic
and the extracted rows is the cost of the layout's wiring.

## Running the study

Run `make` first, so that `build/` holds the cells. Then run `./run.sh` in this
folder. It runs the three stage benches at tt, ss_hot, ff_cold, ss_bcs_hot and
ss_cold one after the other, copies the "c" and "rc" netlists of the stage at
tt to `logs/`, and prints the rows, the wiring capacitance of each signal net,
and the resistance of the gate, load and source paths in the "rc" netlist
beside the tiler's figure (`routes.py`). With `--parts`, `wiring.py` also
extracts the stage's pair alone in its ptap ring and `cap_couple` alone, so
that you can see what the primitives carry before any route is drawn. The logs
and the netlists stay in `logs/` (ignored by git).

The wiring capacitance of a net is the sum of every capacitor of the "c"
netlist on that net, each capacitor counted on both of its nets
(`doltile.extracted.capacitance`).

To measure one layout of the stage, run `PYTHONPATH=. .venv/bin/python
studies/extraction/changes.py NAME` from the repository's root. It builds the
stage as drawn (or a variant given by `--variant`, or a `gain_stage` from
another build folder given by `--built`), extracts it with capacitance only for
the wiring of each net, runs the stage bench at tt on its extraction with
resistance, and prints one row of the table below. With `--bleeds ideal` the
bench draws the bleed current by ideal sources at the outputs, for a stage that
has no bleed sinks.

To run three extracted stages in cascade, run `PYTHONPATH=. .venv/bin/python
studies/extraction/chain3.py --corner ss_hot`. It drives the first stage from
ideal sources, puts 100 fF on each output pin of the third, feeds the masters
as the stage bench does, and prints the gain and the -3 dB frequency at codes
15 and 0 with load code 0 (every branch off) and load code 3. `--layout`,
`--schematic` and `--bleeds ideal` take another build of the stage.

To compare bus stacks of the pair, run `PYTHONPATH=. .venv/bin/python
studies/extraction/stacks.py` from the repository's root. It draws the stage's
pair with each candidate stack, extracts each alone in its ptap ring, and
prints the wiring of the four signal nets with the couplings between them.
Name candidates on the command line to run only those.

## Redrawn stage

The stage was redrawn around its output node, with its bleed sinks drawn in
the cell (see Gain stage in the README). Each layout below was measured with
`changes.py` at tt, all at the sizing point of the search's record. The first
layout is the one signed off before the redraw, built from its own checkout
and measured with ideal bleeds. "Redrawn, no sinks" is the redrawn cell with
the bleed sinks, their master and their routes taken out by `changes.py`,
measured with ideal bleeds, so that the first two rows differ by the floorplan
alone and the next by the sinks alone. The node is the capacitance that the
stage bench's first output sees from wiring: outp of the driving stage, and
inp and g1p of the next stage, less twice the coupling's own capacitance from
inp to g1p outside the MIM. The bandwidth columns are at load code 0, where
every branch is off.

| Layout | inp (fF) | g1p (fF) | outp (fF) | node (fF) | gain (dB) | -3 dB, code 15 (GHz) | -3 dB, code 0 (GHz) | pair Vds, code 0 (V) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| first layout | 15.97 | 25.75 | 18.46 | 51.25 | 8.03 | 3.553 | 3.387 | 0.478 |
| redrawn, no sinks | 15.57 | 26.01 | 14.53 | 47.24 | 8.08 | 3.605 | 3.442 | 0.474 |
| redrawn, with sinks (drawn) | 15.57 | 27.81 | 15.99 | 50.50 | 8.07 | 3.463 | 3.479 | 0.482 |
| drawn, bottom plate to the pair | 10.55 | 32.69 | 15.99 | 50.43 | 8.02 | 3.476 | 3.492 | 0.482 |
| drawn, vb track back over the pair | 15.56 | 27.76 | 17.43 | 51.87 | 8.07 | 3.433 | 3.448 | 0.482 |

The redraw moved the loads from one matched array over the pair's middle to one
main load and three branches over each end of the pair, took the vb track from
just above the pair to the top of the cell, put the gate bias over the
neutralisation so that the coupling comes 5.76 um nearer, and tapped the
coupling's stack with four cuts. Together these took 3.9 fF off outp and
4.0 fF off the node, for 1.5 % more bandwidth at code 15. Of these changes
only the vb track was measured on its own: the last row moves it back to the
top edge of the pair's ring, where the first layout ran it over the pair,
which puts 1.4 fF back on outp and costs 0.9 % of bandwidth. The other three
were measured together.

The node's parts alone carry about 34.6 fF: the pair alone 9.63 fF on outp and
10.92 fF on g1p, the coupling alone 13.57 and 9.47 fF on its two plates, less
twice the 4.5 fF between them (`wiring.py --parts`, run by `run.sh` on this
tree). The routes of the first layout therefore added 16.7 fF and those of the
redrawn cell 12.6 fF without the sinks, against the budget of 8 fF, which is
not met. The remaining routes were not broken down further by part.

The bleed sinks add 1.5 fF of wiring on outp and 1.8 fF on g1p (the bleed
track between the gate buses couples 2.1 fF to g1p and 1.1 fF to g1n), and
2.7 fF of device capacitance on each output at code 15, where they are off
(Cgd overlap 1.81 fF and drain junction 0.88 fF, from the kit's model at the
operating point). That costs 3.9 % of bandwidth at code 15. At code 0, where
each sink carries 0.64 mA, its output conductance lowers the stage's output
resistance, which gives 1.1 % more bandwidth and 0.51 dB less gain a stage
than ideal bleeds (3.86 against 4.38 dB at code 0). The sinks were first drawn
at 0.4 V of overdrive (6.92 um) with seven cuts on their drain. In runs of
`changes.py` on earlier, uncommitted states of the cell, those sinks cost 5.0 %
at code 15 (3.387 against 3.564 GHz without them), and redrawing them at 0.5 V
with three cuts gained 1.7 % (3.420 to 3.478 GHz).

Turning each coupling so that its bottom plate faces the pair (row four) puts
the lighter top plate on the input pin. The node stays within 0.1 fF, the
bandwidth rises by 0.4 % and the gain falls by 0.05 dB, because the heavier
plate now hangs on the gate and divides the signal. Its bottom plate runs up
to its stack, so the gate track takes it with two cuts only, and the gate route
is then 21.6 ohm against the limit of 20 ohm. The stage keeps its top plate
towards the pair.

The pair was not redrawn as a cross-quad. With four units a device and a dummy
at each row end, two rows of a cross-quad hold six slots each against ten in
one row, so each bus would be 0.6 of today's length, not half. Even if the
pair's whole wiring shrank in that ratio, the node would lose about 8.2 fF,
about 6 % of the 133 fF that the bandwidth test of `tests/test_stage_bench.py`
counts on it at tt, while the upper row's sources would have to be
brought down to Rs within the 12 ohm of degeneration. The finger width that
sets the row's length is a variable of the re-sizing, which will weigh it with
the drawn wiring in its chain.

### Three stages in cascade

`chain3.py` at ss_hot on the "rc" extraction, with 100 fF on each output pin:

| Layout | Load code | Gain, code 15 (dB) | -3 dB, code 15 (GHz) | Gain, code 0 (dB) | -3 dB, code 0 (GHz) |
| --- | --- | --- | --- | --- | --- |
| first layout, ideal bleeds | 0 | 20.47 | 1.715 | 10.63 | 1.604 |
| first layout, ideal bleeds | 3 | 18.69 | 1.922 | 8.43 | 1.817 |
| redrawn, no sinks, ideal bleeds | 0 | 20.72 | 1.727 | 10.98 | 1.613 |
| redrawn, no sinks, ideal bleeds | 3 | 19.07 | 1.937 | 8.90 | 1.831 |
| redrawn, with sinks | 0 | 20.68 | 1.666 | 9.18 | 1.658 |
| redrawn, with sinks | 3 | 19.03 | 1.867 | 7.31 | 1.862 |

At ss_cold the redrawn chain with its sinks gives 1.618 and 1.600 GHz (codes
15 and 0) at load code 0, and 1.836 and 1.823 GHz at load code 3.

The redrawn stage with its sinks costs 2.9 % at code 15 against the first
layout with ideal bleeds, and gains 3.4 % at code 0, so its least bandwidth
over the two codes is 1.658 GHz against 1.604 GHz. Every figure stays below
the specification's 2 GHz, and the redraw alone cannot close the gap. The
negative-capacitance cells and the re-sizing with the drawn wiring are the
next steps. The drawn sinks also widen the chain's range from 9.8 to 11.5 dB
at load code 0, because their output conductance lowers the gain at code 0.

## First layout


Three layouts were measured at the same sizing point (the record in
`designs/vga/sizing_search.json`), all at tt. The first floorplan placed the
pair and Rs at the right end of the mirror and the coupling at the far left,
with every signal on long Metal3 tracks along the top of the cell. The
mirrored floorplan centres the pair over the mirror, puts the coupling beside
the pair and the loads above it, and taps each gate and drain bus at its own
end of the pair only. It was measured first with the pair's six buses on
neighbouring tracks (0.48 um pitch) and then with the spaced buses that the
pair has now. The schematic gives 6.77 dB and 6.69 GHz, and the row
stage_bandwidth asks for at least 3.93 GHz.

| Layout | Gain, "c" (dB) | Gain, "rc" (dB) | -3 dB, "c" (GHz) | -3 dB, "rc" (GHz) |
| --- | --- | --- | --- | --- |
| first floorplan | 6.17 | 6.38 | 2.49 | 2.33 |
| mirrored floorplan, buses at 0.48 um | 6.57 | 6.91 | 3.61 | 3.41 |
| mirrored floorplan, spaced buses | 6.63 | 6.97 | 4.02 | 3.79 |

The "c" row now meets stage_bandwidth, and the "rc" row still misses it by
0.14 GHz. Only tt was run. The other corners and the chain benches were not
run on the extracted stage.

| Net | First floorplan (fF) | Buses at 0.48 um (fF) | Spaced buses (fF) | Pair alone, 0.48 um (fF) | Pair alone, spaced (fF) | Coupling alone (fF) |
| --- | --- | --- | --- | --- | --- | --- |
| inp | 15.07 | 15.82 | 15.97 | | | 13.57 |
| inn | 15.00 | 16.64 | 16.35 | | | 13.57 |
| g1p | 70.84 | 33.93 | 25.21 | 18.36 | 10.45 | 9.47 |
| g1n | 55.53 | 29.27 | 25.08 | 14.19 | 10.24 | 9.47 |
| outp | 43.31 | 26.12 | 17.94 | 16.88 | 9.17 | |
| outn | 31.19 | 20.57 | 18.56 | 12.49 | 9.83 | |
| sp | 202.95 | 218.16 | 216.99 | 14.25 | 14.37 | |
| sn | 172.89 | 175.66 | 175.36 | 13.94 | 15.03 | |

With the buses at 0.48 um, the pair's gate bus ga lay beside both gb (5.7 fF
from g1p to g1n) and db (5.7 fF from g1p to outp), and the drain buses lay
beside each other (6.1 fF). Because ga and db sat in the middle of the stack,
g1p and outp carried about 4 fF more than g1n and outn. With the spaced buses
the pair carries 8 fF less on g1p, 4 fF less on g1n, 7.7 fF less on outp and
2.7 fF less on outn, and the two sides of each pair of nets lie within 0.7 fF
of each other, in the pair alone and in the stage.

Each 1 pF coupling carries 4.9 fF from its top plate to the substrate, 4.5 fF
from its top plate to its bottom plate outside the MIM, and 9.0 fF from its
bottom plate to the substrate. None of these is in the schematic. In the bench
every output also carries the next stage's input net and, through its
coupling, the next stage's gate net, so the output of a stage sees the wiring
of three nets (outp, the next inp and the next g1p). The routes of the
mirrored floorplan add about 5 fF to each gate net and about 9 fF to each
output net over what the pair and the coupling carry alone. Of that, about
2 fF lies between g1p and outp and as much between g1n and outn, the two nets
that leave the pair at the same end. There the output drops onto its link
under the gate track, and the gate track passes under the neutralisation MIM.
Another 2.1 to 2.5 fF lies between each output and vb, whose track runs just
above the pair.

The source nets are dominated by the tail straps of the mirror, and sp also
lies over the mirror's gate bus (66 fF to itail). sp gained 15 fF over the
first floorplan because of the return of tail p from its link and the longer
strap that reaches the link.

## Bus stacks

These stacks of the stage's pair were extracted alone with `stacks.py`. The
tracks count from the bottom of the pair's tile, and sa and sb lie on tracks 1
and 2 in every stack. A shield is a vss bus cut onto the gate strips of both
dummies. "Short" is a gate strip that stops at the
poly contact, and "narrow" a drain strap over the drain columns only.

| Stack | Tracks | Height (um) | g1p | g1n | outp | outn | g1p-g1n | outp-outn | Gate to own drain |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| pitch | da 7, db 8, ga 9, gb 10 | 5.28 | 18.36 | 14.19 | 16.88 | 12.49 | 5.72 | 6.08 | 1.44, 1.37 |
| shields | da 7, vss 8, db 9, ga 10, vss 11, gb 12 | 6.24 | 19.08 | 14.91 | 17.81 | 13.42 | 0.23 | 0.57 | 1.81, 1.75 |
| gates_over, narrow | da 7, db 9, ga 11, gb 13 | 6.72 | 11.39 | 10.77 | 9.33 | 8.43 | 2.17 | 2.43 | 1.07, 1.02 |
| gates_under_full | ga 4, gb 6, da 8, db 10 | 5.28 | 12.05 | 11.85 | 11.01 | 11.65 | 2.20 | 2.66 | 1.83, 1.91 |
| gates_under_short | ga 4, gb 6, da 8, db 10 | 5.28 | 10.50 | 10.30 | 10.07 | 10.77 | 2.18 | 2.84 | 0.78, 0.80 |
| three_pitches, short, narrow | ga 4, gb 7, da 10, db 13 | 6.72 | 9.82 | 8.97 | 9.23 | 9.24 | 1.44 | 1.92 | 0.71, 0.76 |
| drawn (short, narrow) | ga 4, gb 6, da 8, db 10 | 5.28 | 10.45 | 10.24 | 9.17 | 9.83 | 2.18 | 2.51 | 0.73, 0.74 |

All figures are in fF. The last column gives g1p to outn and g1n to outp.

Shields remove the coupling between the two drains and between the two gates,
but each bus then lies 0.28 um from a vss bus, so the total on every net rises.
A source bus cannot serve as the shield, because the source buses must lie over
the source straps below the fingers. Spacing the buses by two pitches costs
nothing in height when the gate buses lie under the drain buses, over the
fingers, because the drain strap then takes the tracks that the gate buses
used to hold. The gate strip must then stop at its poly contact, or it runs
beside the taller drain strap and the gate-to-drain coupling of each device
grows to 1.8 fF. On a gate that coupling counts about (1 + A) times, where A
is the stage's gain of about 2 in this bench. Three pitches save little more and
make the pair 1.44 um taller, so the pair keeps two.

Note that with the gate tracks below the drain tracks, each output of the
stage drops past its gate track onto a link below the signal tracks (see Gain
stage in the README). The bench rows above were run on that floorplan.

## Four corners and the route resistance

The tables of the stage bench at the four corners, and of the route
resistance against the "rc" netlist, are in "Sizing of the gain stages",
section Extraction, from the run of `./run.sh` at the sizing point of the
search's record. The tables above were run at tt only, before that sizing
point was chosen.

