# Second review studies

Two short ngspice studies answer two points from the second plan review. Both use the IHP SG13G2 kit models from /opt/pdk, with PSP 103 and r3_cmc loaded through the kit's .spiceinit, and ngspice 45 with one thread. `./run.sh` runs every deck one after the other. It writes logs to `logs/` and collects the printed numbers in `logs/summary.log`. Git ignores both. All numbers below come from those logs.

## Study A: one gain stage at the resistor corners

### Bench

`stage.inc` holds one stage. Each side has a single sg13_lv_nmos with w=22u l=0.13u ng=10 and its body at ground. Each drain has an rppd load with w=2u l=2.28u from vdd, and there is an ideal 20 ohm resistor between the two source nodes. `a_bench.inc` adds an ideal tail current source on each source node, 125 fF on each output, and a 1 V differential AC input around the gate bias `VB`. The gain is `vdb(outp, outn)` at 200 MHz. Vds is `v(outp) - v(sp)` at the balanced bias point.

| Deck | MOS | Resistors | Caps | Supply | Temp |
|---|---|---|---|---|---|
| a_ss_wcs.sp | mos_ss | res_wcs | cap_wcs | 1.08 V | 125 C |
| a_ss_bcs.sp | mos_ss | res_bcs | cap_wcs | 1.08 V | 125 C |
| a_tt.sp | mos_tt | res_typ | cap_typ | 1.2 V | 27 C |

a_ss_wcs.sp is the ss_hot corner of `signoff/vga.limits.toml`, so it covers both the res_wcs case and the ss_hot reference. The capacitor corner is loaded as the corner defines it but has no effect, because no kit capacitor is used and the rppd parasitics do not depend on it.

### Load resistor

The rppd model adds an end resistance of 35 ohm um divided by the width at each end. That is 17.5 ohm an end at w=2u, and it does not follow the sheet resistance corner. `r_check.sp` separates the two parts by comparing l=2.28u with l=4.56u. The corner values come from the `rload_ohm` line of each stage deck, which measures one load at 1 mA.

| Corner | Temp | Load (ohm) | End part (ohm) | Deck |
|---|---|---|---|---|
| res_typ | 27 C | 329.6 | 35.0 | r_check.sp, a_tt.sp |
| res_typ | 125 C | 332.4 | 31.8 | r_check.sp |
| res_wcs | 125 C | 362.5 | | a_ss_wcs.sp |
| res_bcs | 125 C | 302.4 | | a_ss_bcs.sp |

### Gate bias

Each deck first sweeps `VB` at 1.4 mA a tail, finds where the tail node reaches 0.2 V, and rounds up to the next 10 mV. The result is 1.01 V at ss_wcs (exact 1.0067 V), 1.00 V at ss_bcs (0.9981 V) and 0.97 V at tt (0.9600 V). With this fixed bias the tail node rises as the current falls, which takes headroom from the pair. The decks therefore run the same currents a second time with `VB` found again at each step so that the tail sits at 0.2 V. That second sweep is the best any bias circuit could do for the pair, and it is the fair basis for the headroom question.

### Gain with the fixed gate bias

Stage gain, pair Vds and tail voltage per side. The decks step 0.05 mA; every second step is shown.

| Tail (mA) | ss_wcs gain (dB) | ss_wcs Vds (V) | ss_wcs tail (V) | ss_bcs gain (dB) | ss_bcs Vds (V) | ss_bcs tail (V) | tt gain (dB) | tt Vds (V) | tt tail (V) |
|---|---|---|---|---|---|---|---|---|---|
| 0.3 | -0.19 | 0.569 | 0.403 | -1.65 | 0.594 | 0.395 | -0.03 | 0.721 | 0.380 |
| 0.4 | 1.34 | 0.560 | 0.375 | -0.10 | 0.591 | 0.368 | 1.60 | 0.714 | 0.355 |
| 0.5 | 2.47 | 0.547 | 0.351 | 1.06 | 0.584 | 0.345 | 2.81 | 0.702 | 0.334 |
| 0.6 | 3.34 | 0.532 | 0.330 | 1.96 | 0.574 | 0.324 | 3.76 | 0.687 | 0.315 |
| 0.7 | 4.02 | 0.515 | 0.311 | 2.67 | 0.563 | 0.305 | 4.53 | 0.671 | 0.299 |
| 0.8 | 4.55 | 0.496 | 0.294 | 3.25 | 0.550 | 0.288 | 5.16 | 0.653 | 0.283 |
| 0.9 | 4.97 | 0.477 | 0.277 | 3.72 | 0.536 | 0.272 | 5.69 | 0.634 | 0.269 |
| 1.0 | 5.29 | 0.456 | 0.261 | 4.10 | 0.521 | 0.257 | 6.13 | 0.615 | 0.256 |
| 1.1 | 5.52 | 0.435 | 0.246 | 4.42 | 0.505 | 0.242 | 6.50 | 0.594 | 0.243 |
| 1.2 | 5.67 | 0.414 | 0.231 | 4.67 | 0.489 | 0.228 | 6.82 | 0.573 | 0.231 |
| 1.3 | 5.71 | 0.392 | 0.217 | 4.87 | 0.472 | 0.215 | 7.08 | 0.552 | 0.220 |
| 1.4 | 5.64 | 0.370 | 0.203 | 5.00 | 0.455 | 0.202 | 7.30 | 0.530 | 0.208 |

### Gain with the tail held at 0.2 V

| Tail (mA) | ss_wcs gain (dB) | ss_wcs Vds (V) | ss_bcs gain (dB) | ss_bcs Vds (V) | tt gain (dB) | tt Vds (V) |
|---|---|---|---|---|---|---|
| 0.3 | -0.07 | 0.771 | -1.55 | 0.789 | 0.08 | 0.901 |
| 0.4 | 1.47 | 0.735 | 0.00 | 0.759 | 1.69 | 0.868 |
| 0.5 | 2.62 | 0.699 | 1.17 | 0.729 | 2.91 | 0.835 |
| 0.6 | 3.50 | 0.663 | 2.08 | 0.699 | 3.86 | 0.802 |
| 0.7 | 4.19 | 0.626 | 2.79 | 0.668 | 4.63 | 0.769 |
| 0.8 | 4.73 | 0.590 | 3.37 | 0.638 | 5.26 | 0.736 |
| 0.9 | 5.16 | 0.554 | 3.84 | 0.608 | 5.78 | 0.703 |
| 1.0 | 5.48 | 0.518 | 4.22 | 0.578 | 6.22 | 0.670 |
| 1.1 | 5.71 | 0.481 | 4.52 | 0.547 | 6.58 | 0.637 |
| 1.2 | 5.84 | 0.445 | 4.76 | 0.517 | 6.89 | 0.604 |
| 1.3 | 5.84 | 0.409 | 4.92 | 0.487 | 7.13 | 0.571 |
| 1.4 | 5.67 | 0.373 | 5.01 | 0.457 | 7.32 | 0.538 |

### Budget points

The three-stage gain is three times the stage gain. Six tails at 1.2 mA draw 7.2 mA, which with the 0.8 mA of bias circuits is exactly the 8 mA limit. Currents for a target gain and for Vds = 0.5 V are linear interpolations between the 0.05 mA steps of the tail-held sweep in the named deck.

| | ss_wcs (a_ss_wcs.sp) | ss_bcs (a_ss_bcs.sp) | tt (a_tt.sp) |
|---|---|---|---|
| Three stages at 1.2 mA, fixed bias | 17.0 dB, Vds 0.414 V | 14.0 dB, Vds 0.489 V | 20.5 dB, Vds 0.573 V |
| Three stages at 1.2 mA, tail at 0.2 V | 17.5 dB, Vds 0.445 V | 14.3 dB, Vds 0.517 V | 20.7 dB, Vds 0.604 V |
| Tail for 16.5 dB, tail at 0.2 V | 1.006 mA, Vds 0.515 V | not reached up to 1.4 mA | 0.844 mA, Vds 0.722 V |
| Tail for 16.5 dB, fixed bias | 1.090 mA, Vds 0.437 V | not reached up to 1.4 mA | 0.862 mA, Vds 0.642 V |
| Largest tail with Vds of 0.5 V, tail at 0.2 V | 1.048 mA, 16.8 dB | 1.257 mA, 14.6 dB | above 1.4 mA |
| Highest gain in the sweep, tail at 0.2 V | 17.6 dB at 1.25 mA | 15.0 dB at 1.4 mA | 22.0 dB at 1.4 mA |

At ss_bcs and 1.2 mA, the pair has gm = 7.17 mS and gds = 0.55 mS, as printed by a_ss_bcs.sp. With the 302 ohm load and 10 ohm of degeneration a side, gm (RL || ro) / (1 + gm Rs) gives 4.78 dB, close to the simulated 4.76 dB. The gain flattens at high current because the pair's output conductance rises as its Vds falls.

### Answer

No. At mos_ss, 125 C, 1.08 V with res_bcs, three stages reach 14.3 dB at 1.2 mA a tail with the tail at 0.2 V and 0.517 V on the pair. That is 1.7 dB short of the 16 dB limit and 2.2 dB short of the 16.5 dB budget. With the fixed gate bias chosen for 1.4 mA, the same point gives 14.0 dB and only 0.489 V on the pair. No current up to 1.4 mA reaches 16 dB at this corner. The stage gain tops out at 5.01 dB (15.0 dB for three) at 1.4 mA, where the pair has 0.457 V. Headroom stops at 1.257 mA (14.6 dB), which is already above the 1.2 mA budget.

The two resistor corners pull in opposite directions. res_bcs costs gain and res_wcs costs headroom. At ss_hot (res_wcs), 16.5 dB needs 1.006 mA and still leaves 0.515 V on the pair, but only if the bias holds the tail at 0.2 V. The window closes at 1.048 mA. At tt, 16.5 dB needs 0.844 mA.

## Study B: beta multiplier start-up without a start-up circuit

### Core

`b_core.inc` holds the core. M1 is one sg13_lv_nmos with w=20u l=1u ng=4, connected as a diode. M2 is four repeated instances of the same device (K = 4) with an rppd of w=1u l=24u in its source. A 1:1 sg13_lv_pmos mirror with w=10u l=1u ng=2 sits on top, with the diode on the M2 side. Zero-volt sources measure both branches, and the core current below is the resistor branch. All runs use mos_tt, res_typ and 27 C.

### Operating point

`b_op.sp` with the supply at 1.2 V. A plain .op with no nodeset lands on the working state.

| Quantity | Value |
|---|---|
| Resistor branch current | 9.890 uA |
| M1 branch current | 10.17 uA |
| Resistor | 6.24 kohm |
| gm/Id of M1 | 21.6 /V |
| gm/Id of M2 | 28.2 /V |
| v(n1), v(n2) | 0.258 V, 0.705 V |

M2 is in weak inversion and M1 is at the weak to moderate boundary. The same deck sweeps the supply from 0 V in 50 mV steps, and the DC solution follows one branch all the way. The current is 0.41 nA at 0.1 V, 0.16 uA at 0.3 V, 4.47 uA at 0.5 V, 8.97 uA at 1.0 V and 9.89 uA at 1.2 V.

### Supply ramps

The supply ramps linearly from 0 V to 1.2 V, then stays there for 10 us. The maximum step is 1 ns for the 1 us ramp and 10 ns for the 100 us ramp, which gives at least 11000 steps in each run. No time limit is set. The `_ic` decks set n1, n2, ns and the ammeter nodes to 0 V with `.ic` and start with `uic`. Since the supply is 0 V at the start, this is the same state the ordinary bias point finds, and the results agree to four digits.

| Deck | Ramp | Start | At ramp end | 1 us later | 10 us later | Reaches 5 uA at |
|---|---|---|---|---|---|---|
| b_ramp1u.sp | 1 us | bias point | 10.01 uA | 9.890 uA | 9.890 uA | 0.51 us (supply 0.61 V) |
| b_ramp1u_ic.sp | 1 us | .ic 0 V, uic | 10.01 uA | 9.890 uA | 9.890 uA | 0.51 us (supply 0.61 V) |
| b_ramp100u.sp | 100 us | bias point | 9.891 uA | 9.890 uA | 9.890 uA | 43.2 us (supply 0.52 V) |
| b_ramp100u_ic.sp | 100 us | .ic 0 V, uic | 9.891 uA | 9.890 uA | 9.890 uA | 43.2 us (supply 0.52 V) |

`b_hold.sp` tests the off state at full supply. The supply is at 1.2 V from the start. The bias point is solved with n1 held at 0 V and n2 at 1.2 V, and the transient then releases them. This deck does not use uic, so the model's internal nodes start consistent with the off state. The core current starts at 22.6 nA, is 20.5 nA after 1 us, passes 5 uA at 1.55 us, and is 9.890 uA at 11 us.

### Answer

In these simulations the core never stays near zero current. It reaches its operating point by the end of both ramps, with or without `.ic` and `uic`, and it leaves the off state at full supply within about 1.5 us. With both NMOS in weak inversion, the loop gain at small currents is about K. That makes the zero-current state unstable in a model whose subthreshold current is exponential, so this result is expected. It does not show that silicon will start. Leakage that is not controlled by the gate, mismatch in the mirror, and the hot and cold corners can create a stable off state. None of these were simulated, so the result is no reason to leave out the start-up circuit.

## What was not run

- The three-stage chain was not simulated. The three-stage gain is three times one stage driving a lumped 125 fF.
- The degeneration resistor is ideal and does not follow the resistor corner. The tails are ideal current sources, and the 0.8 mA of bias circuits is taken as given.
- No ff, sf or fs corners, cold corners, mos_ss with res_typ, mismatch, Monte Carlo or extracted parasitics were run for either study.
- Study A sweeps only to 1.4 mA a tail.
- Study B ran only at tt and 27 C, with K = 4 and one set of device sizes. K = 8 was not run.
- A hold test with `uic`, the supply at 1.2 V and n2 at 1.2 V was tried and dropped. With `uic` the PSP internal nodes start at 0 V, and the first step carried a 23 uA kick that started the core artificially. `b_hold.sp` replaces it.

## Notes on the models and method

- The r3_cmc rppd model prints "V(i2,c) voltage is greater than specified by vmax" during some bias point iterations in the stage decks. The converged load at tt (329.639 ohm in a_tt.sp) matches the stand-alone check in r_check.sp (329.638 ohm), so the warnings do not seem to affect the results.
- Because the tails are ideal, the source nodes have no DC path on the first Newton step. ngspice reports a singular matrix in some steps and falls back to gmin stepping, which converges. The bench also sets both source nodes to 0.2 V with `.nodeset` to help the first step.
- gm and gds are the PSP instance outputs of the inp-side device, read through the OSDI interface.
- A hand estimate from RL || ro and 125 fF puts the output pole between 4.5 and 5 GHz. The 200 MHz gain is therefore practically the low-frequency gain and depends little on the load value.
- mos_ss with res_bcs at 125 C is not one of the corners in `signoff/vga.limits.toml`. It was set up for this review as asked.
