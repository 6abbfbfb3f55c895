# Resistor values

These runs give the values of the resistors that the cells `rppd_array`, `term_res` and `bias_res` draw. They use the kit's ngspice models (`rppd` and `rhigh` in resistors_mod.lib, with r3_cmc loaded through the kit's .spiceinit), ngspice 45 with one thread, and 27 C. Each resistor is driven by its own 0.1 V source and its value is the voltage over the current at the operating point. `./run.sh` runs every deck one after the other, writes logs to `logs/` and collects the numbers in `logs/summary.log`. Git ignores both. All numbers below come from those logs.

`sizes.inc` holds the resistors as the cells draw them, and `typ.sp`, `bcs.sp` and `wcs.sp` load it at the corners res_typ, res_bcs and res_wcs of cornerRES.lib. `candidates.sp` runs the lengths one grid step (0.005 um) or two on either side of the chosen ones at res_typ.

## Values

| Resistor | Drawn | res_typ (ohm) | res_bcs (ohm) | res_wcs (ohm) |
|---|---|---|---|---|
| load (`rppd_array`, a and b each) | rppd, w 2 um, two segments of l 1.005 um in series | 329.7 | 303.8 | 355.7 |
| termination half (`term_res`, each) | rppd, w 6 um, one segment of l 0.885 um | 49.94 | 46.11 | 53.77 |
| gate bias half (`bias_res`, each) | rhigh, w 0.5 um, ten segments of l 9.165 um in series | 299 971 | 225 779 | 374 164 |

The load sits 0.1 % below the 330 ohm of the first budget. One grid step is about 0.4 % of the load, 0.4 % of the termination and 0.05 % of the bias resistor.

| Candidate at res_typ | Value (ohm) |
|---|---|
| load, two segments of l 1.0 um | 328.45 |
| load, two segments of l 1.01 um | 331.03 |
| termination half, l 0.88 um | 49.72 |
| termination half, l 0.89 um | 50.16 |
| one bias segment, l 9.16 um | 29 981 |
| one bias segment, l 9.17 um | 30 013 |

## Body and heads

A segment at l and one at 2 l give the part that does not scale with length, which is the two heads (the model's end resistance, 35 ohm um for rppd and 80 ohm um for rhigh at each end, divided by w). It does not move with the corner.

| Segment | Value at res_typ (ohm) | Heads (ohm) |
|---|---|---|
| rppd, w 2 um, l 1.005 um | 164.87 | 35.00 |
| rhigh, w 0.5 um, l 9.165 um | 29 997 | 320.0 |

A hand calculation of sheet resistance times squares plus heads, with the drawn w, gives 260 x 1.005 / 2 + 35 = 165.65 ohm for the rppd segment, 0.5 % above the model. For the rhigh segment it gives 1360 x 9.165 / 0.5 + 320 = 25 249 ohm, 16 % below the model, because the model narrows an rhigh body by 0.08 um (w - 0.04 um in the subcircuit and xw = -0.04 um in r3_cmc). With that width, 1360 x 9.165 / 0.42 + 320 = 29 997 ohm. The rppd model widens its body by 0.012 um in the same way. The sheet resistances are those of res_typ in cornerRES.lib (260 and 1360 ohm per square). Take values from the model run, not from the sheet figure.
