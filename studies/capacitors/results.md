# Capacitor cells

Both capacitors of the amplifier are built from one MIM unit of 12.855 um by
12.855 um. The coupling capacitor `cap_couple` holds 2 × 2 units and the
centre-tap decoupling capacitor `cap_decouple` holds 4 × 4. The units of each
cell share one Metal5 bottom plate and one TopMetal1 top plate. Each unit is
one cap_cmim instance in the netlist, top plate first.

## Running the study

Run `make` first, because the decks read the netlists that it writes to
`build/spice`. Then run `./run.sh` in this folder. It runs `cap_typ.sp`,
`cap_wcs.sp` and `cap_bcs.sp` one after the other with ngspice 45 and one
thread, writes the logs to `logs/` (ignored by git), and prints
`logs/summary.log`.

Each deck loads the kit's capacitor corner from `cornerCAP.lib`, drives the
top plate of each cell with 1 V AC against a grounded bottom plate, and takes
the capacitance as the imaginary part of the source current over 2πf at 1 MHz.
The 55 mohm series resistor of the model has no measurable effect there.

## Results

| Corner | cap_couple (pF) | cap_decouple (pF) |
| --- | --- | --- |
| cap_typ | 0.99973 | 3.99893 |
| cap_wcs | 1.09888 | 4.39554 |
| cap_bcs | 0.90058 | 3.60233 |
| hand figure, cap_typ | 0.99973 | 3.99893 |

The hand figure uses the coefficients of the kit's model. In
`capacitors_mod.lib` the model `cmim_core` has CJ = cap_carea and
CJSW = 40E-18, and `cornerCAP.lib` sets cap_carea = 1.5E-15 at cap_typ. The
subcircuit passes w/sf and l/sf with sf = 1E-6, so the two coefficients act
per um2 and per um of perimeter. One unit is therefore

    C = 1.5E-15 × 12.855 × 12.855 + 2 × 40E-18 × (12.855 + 12.855) = 249.93 fF

of which 2.06 fF is the perimeter term. The simulated values agree with the hand
figure to the printed digits. The wcs and bcs corners scale cap_carea by 1.1
and 0.9 and leave CJSW unchanged. Magic's LVS extraction estimates a MIM with
the same coefficients (1500 aF/um2 and 40 aF/um in `ihp-sg13g2-extract.tech`).

## Area and plate parasitics

The parasitic capacitances below are the `Cw` elements of the netlists that
`signoff run signoff/vga.toml --only drc,lvs,pex` extracted with Magic
(parasitics "c"). The cells have no substrate tie, so the substrate is the
node that signoff names untied_substrate and grounds.

| Cell | Tile (um) | MIM area (um2) | Top plate to substrate (fF) | Bottom plate to substrate (fF) | Plate to plate (fF) |
| --- | --- | --- | --- | --- | --- |
| cap_couple | 32.16 × 28.32 | 661.0 | 4.93 | 9.03 | 4.54 |
| cap_decouple | 59.04 × 55.20 | 2644.0 | 9.10 | 27.7 | 14.2 |

The plate-to-plate part comes mostly from TopMetal1 over Metal5 in the gaps
between the units. It adds about 0.5 % to the coupling capacitance.

The bottom plate of `cap_couple` is placed on the driving stage's output
(port b), where its 9 fF falls inside the 8 to 10 fF that the stage budget
counts for it. The top plate (port a) goes to the next stage's gate. For
`cap_decouple` the bottom plate is on vss, which shorts its substrate
capacitance. Its 4 pF is about 40 ohm at 1 GHz and 20 ohm at 2 GHz.
