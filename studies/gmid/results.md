# gm/ID table checks

The gm/ID tables in `data/gmid` take their capacitances from the operating-point values of the kit's PSP model, and the sizing code reads them back by interpolation. Two short ngspice runs check both steps at mos_tt and 27 C.

## Running the study

Run `make` first, because the comparison uses the project's `.venv`. Then run `./run.sh` in this folder. It runs `caps.sp` and `dense.sp` one after the other with ngspice 45 and one thread, writes the logs and the dense sweep to `logs/` (ignored by git), runs `compare.py` and prints `logs/summary.log`. All numbers below come from that file.

## Capacitances

`caps.sp` biases sg13_lv_nmos and sg13_lv_pmos (W 10 um, ng 4, L 0.13 um) at |VGS| 0.7 V and |VDS| 0.6 V, with the PMOS source and n-well at 1.2 V. One copy of each device is driven with 1 V AC at the gate and another at the drain, and every other terminal sits at AC ground. Each capacitance is the imaginary part of the source current over 2πf at 100 MHz, and it is compared with the sum of operating-point values that the tables use.

| Capacitance | Sum of model values | NMOS model (fF) | NMOS AC (fF) | PMOS model (fF) | PMOS AC (fF) |
| --- | --- | --- | --- | --- | --- |
| gate | cgg + cgsol + cgdol | 13.814 | 13.814 | 12.829 | 12.838 |
| gate, intrinsic only | cgg | 4.342 | | 4.223 | |
| gate to drain | cgd + cgdol | 4.693 | 4.693 | 4.079 | 4.079 |
| drain | cdd + cgdol + cjd | 6.523 | 6.702 | 5.776 | 5.780 |

The intrinsic cgg is about a third of what the gate presents, so the overlaps cgsol and cgdol must be added, as the `cgg_ff_per_um` column does. With them the NMOS gate matches the AC figure to the printed digits and the PMOS gate to within 0.07 %. The gate-to-drain sum matches for both devices, although the intrinsic cgd is +0.077 fF for the NMOS and -0.075 fF for the PMOS at this bias.

The NMOS drain presents 0.18 fF (2.7 %) more than cdd + cgdol + cjd. The deck steps the gate to find where this comes from:

| VGS (V) | ID (mA) | Model sum (fF) | AC less the sum (fF) |
| --- | --- | --- | --- |
| 0 | 0.0000 | 6.001 | 0.000 |
| 0.4 | 0.0107 | 6.276 | 0.011 |
| 0.7 | 0.520 | 6.523 | 0.178 |
| 1.0 | 2.279 | 6.883 | 0.377 |

The remainder grows with the current and is absent when the device is off, so it is not part of the junction. The `cdb_ff_per_um` column holds cjd alone. When you add `cdb_ff_per_um` and `cgd_ff_per_um` for the load of a drain, as `size_stage` does, you leave out the intrinsic cdd (0.067 fF here) and this remainder, together about 4 % of the drain at 0.7 V.

## Lookups

`dense.sp` sweeps both devices at L 0.13 um and 0.5 um from 0.2 V to 1.2 V in steps of 5 mV. `compare.py` looks up the gm/ID of every point that lies on the branch above the largest gm/ID, and compares the current per um and VGS with the dense sweep. The points are split at 80 % of the largest gm/ID of their sweep.

| Device | L (um) | gm/ID | Points | Worst current error (%) | At VGS (V) | Worst VGS error (mV) |
| --- | --- | --- | --- | --- | --- | --- |
| sg13_lv_nmos | 0.13 | above 80 % of the peak | 31 | +6.12 | 0.255 | 2.13 |
| sg13_lv_nmos | 0.13 | below | 158 | +1.39 | 0.410 | 0.80 |
| sg13_lv_nmos | 0.5 | above 80 % of the peak | 14 | -6.52 | 0.225 | 2.42 |
| sg13_lv_nmos | 0.5 | below | 187 | +1.62 | 0.270 | 0.65 |
| sg13_lv_pmos | 0.13 | above 80 % of the peak | 31 | -12.34 | 0.280 | 4.97 |
| sg13_lv_pmos | 0.13 | below | 158 | +1.43 | 0.415 | 0.66 |
| sg13_lv_pmos | 0.5 | above 80 % of the peak | 32 | -14.22 | 0.225 | 4.98 |
| sg13_lv_pmos | 0.5 | below | 168 | +1.90 | 0.365 | 0.77 |

Below 80 % of the peak the current of a lookup is within 2 % of the dense sweep. Near the peak gm/ID hardly changes with VGS, so a small error in gm/ID becomes a large error in current, and the 50 mV steps of the tables cannot resolve the curve. Lookups there are off by up to 14 %. Only tt at 27 C was compared, and the other corners and temperatures were not run.
