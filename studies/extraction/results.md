# Stage extraction

The stage bench (`designs/vga/benches/stage.sp`) drives `gain_stage` into a
second `gain_stage` and measures the gain at 200 MHz and the -3 dB frequency at
code 15 and load code 0. It runs on the schematic, on Magic's capacitance-only
extraction ("c", the project's configuration) and on its extraction with
resistance ("rc", `rc.toml` in this folder). The gap between the schematic and
the extracted rows is the cost of the layout's wiring.

## Running the study

Run `make` first, so that `build/` holds the cells. Then run `./run.sh` in this
folder. It runs the three stage benches at tt one after the other, copies the
"c" netlist of the stage to `logs/`, and prints the rows and the wiring
capacitance of each signal net. With `--parts`, `wiring.py` also extracts the
stage's pair alone in its ptap ring and `cap_couple` alone, so that you can
see what the primitives carry before any route is drawn. The logs and the
netlists stay in `logs/` (ignored by git).

The wiring capacitance of a net is the sum of every capacitor of the "c"
netlist on that net, each capacitor counted on both of its nets.

## Results

The first floorplan placed the pair and Rs at the right end of the mirror and
the coupling at the far left, with every signal on long Metal3 tracks along
the top of the cell. The present floorplan centres the pair over the mirror,
puts the coupling beside the pair and the loads above it, and taps each gate
and drain bus at its own end of the pair only. Both were measured at the same
sizing point (the record in `designs/vga/sizing_search.json`).

| Netlist | Gain, first (dB) | Gain, present (dB) | -3 dB, first (GHz) | -3 dB, present (GHz) |
| --- | --- | --- | --- | --- |
| schematic | 6.77 | 6.77 | 6.69 | 6.69 |
| extracted "c" | 6.17 | 6.57 | 2.49 | 3.61 |
| extracted "rc" | 6.38 | 6.91 | 2.33 | 3.41 |

| Net | First floorplan (fF) | Present floorplan (fF) | Pair alone (fF) | Coupling alone (fF) |
| --- | --- | --- | --- | --- |
| inp | 15.07 | 15.82 | | 13.57 |
| inn | 15.00 | 16.64 | | 13.57 |
| g1p | 70.84 | 33.93 | 18.36 | 9.47 |
| g1n | 55.53 | 29.27 | 14.19 | 9.47 |
| outp | 43.31 | 26.12 | 16.88 | |
| outn | 31.19 | 20.57 | 12.49 | |
| sp | 202.95 | 218.16 | 14.25 | |
| sn | 172.89 | 175.66 | 13.94 | |

The routes of the present floorplan add about 6 fF to each gate net and 8 to
9 fF to each output net, over what the pair and the coupling carry alone. Most
of what remains belongs to the primitives. The pair's six buses run at the
0.48 um pitch over its whole width, so the gate bus ga lies beside both gb
(5.7 fF from g1p to g1n) and db (5.7 fF from g1p to outp), and the drain buses
lie beside each other (6.1 fF). Each 1 pF coupling carries 4.9 fF from its top
plate to the substrate, 4.5 fF from its top plate to its bottom plate outside
the MIM, and 9.0 fF from its bottom plate to the substrate. None of these is in
the schematic. In the bench every output also carries the next stage's input
net and, through its coupling, the next stage's gate net, so the output of a
stage sees the wiring of three nets (outp, the next inp and the next g1p), and
the pair and the coupling alone account for most of each.

The nets g1p and outp carry more than g1n and outn because the pair's bus
order puts ga and db in the middle of the stack. The source nets are dominated
by the tail straps of the mirror, and sp also lies over the mirror's gate bus
(66 fF to itail). sp gains 15 fF over the first floorplan because of the
return of tail p from its link and the longer strap that reaches the link.
