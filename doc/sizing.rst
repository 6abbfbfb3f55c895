Sizing of the gain stages
=========================

The three stages are sized by a search over the whole signal chain, simulated
with the kit's corner models, because every single lever trades gain against
bandwidth. The search picks one design for all corners. The calibration then
picks a load code and a current trim at each corner, as it will on silicon.

Every figure on this page comes from one of the runs named in its section.
The tables under ``doc/generated`` are written by ``make sizing-report`` and
the search record ``designs/vga/sizing_search.json`` by ``make
sizing-search``. Neither may be edited by hand.

The chosen design
-----------------

No design of the search meets 16.5 dB, 10.5 dB of range and 2.4 GHz together
at ss_bcs_hot within 7.8 mA. The design below is therefore the one with the
largest smallest margin to the specification's limits (16 dB, 10 dB, 2 GHz,
8 mA) at the three front corners, with 0.42 V on every pair. Its worst
figures over ss_hot, ss_bcs_hot and ff_wcs_cold are 17.32 dB, 11.10 dB of
range, 2.18 GHz and 7.45 mA, which are 8.3 %, 11 %, 9.0 % and 6.9 % inside
the limits (search record, ``best``).

.. list-table::
   :header-rows: 1

   * - Part
     - Stages 1 and 2
     - Stage 3
   * - pair, each side
     - sg13_lv_nmos 28 um, L 0.13 um, 4 units of 4 fingers of 1.75 um
     - the same
   * - tail at code 15, trim 1.0
     - 1.167 mA
     - 1.167 mA
   * - tail source
     - 16 units of 5 fingers of 5 um at L 0.5 um (400 um), 0.09 V of overdrive at ss and 125 °C
     - the same
   * - main load
     - rppd 2 um wide, two segments of 1.115 um, 330.1 ohm at bcs
     - two segments of 1.155 um, 339.5 ohm at bcs
   * - switched branches
     - three, rppd 0.5 um by 6.64 um, each with a 1 um sg13_lv_pmos switch at vdd
     - three, rppd 0.5 um by 7.0 um, 1 um switches
   * - degeneration Rs
     - rppd 23.67 um by 0.5 um between the sources, 4.5 ohm a side at wcs
     - the same
   * - neutralisation
     - cross-coupled cap_cmim of 2.9 um, gate to the opposite output
     - the same
   * - coupling into the stage
     - 4 MIM units of 12.855 um (1 pF), bottom plate on the input pin for stage 1 and on the gate for stage 2
     - the same, bottom plate on the gate
   * - gate bias
     - rhigh 0.5 um, ten segments of 9.165 um (300 kohm at tt)
     - the same

All three pairs run at one current density, so one replica sets vb for all of
them. It is one finger of a pair at a sixteenth of a tail, 73 uA at trim 1.0.
The tails are held at 0.175 V at code 15. The law's ratio of code-15 to
code-0 current is 2.2, so the code-0 tail is 0.530 mA and the tail rises by
ln(2.2)/15 = 0.0526 in natural log for each code. The nominal tails draw
7.0 mA, and the bias is counted as 0.8 mA until it is built, the replica
included, which puts trim 1.0 at 7.8 mA.

The chain testbench
-------------------

``designs/vga/chain.py`` writes the whole signal path as one ngspice deck: the
100 ohm differential source with 50 fF on each pin, the two 50 ohm rppd
terminations and their 4 pF centre-tap decoupling, three stages with their
couplings and rhigh gate-bias resistors, and the loads with their real
switches and branches. Every stage output carries 16 fF for the bleed drain
and the routing, plus the coupling plate that faces it (9.03 fF/pF for the
bottom plate and 4.93 fF/pF for the top plate, from Magic's extraction of
``cap_couple``). The outputs carry 100 fF and 25 fF each.

The tails and the bleeds are ideal current sources. The gate bias of each
current-density group is solved at code 15 so that the group's first pair
holds its tail at the chosen voltage, which is what an exact replica gives,
and is then held at every code. The bleeds draw I(15) - I(code), so the loads
carry the code-15 current at every code. The supply current is that of the
chain plus the bias allowance.

The load trim
-------------

Each load is a main rppd in parallel with three branches, each an rppd in
series with a small sg13_lv_pmos switch at vdd. Load code n switches n
branches on. The main resistor alone is the design's RL at bcs, and the three
branches bring the wcs value to 0.98 of it. The branch resistor leaves room
for the switch's on-resistance at tt (1938 ohm um at 0.13 um), and the
calibration measures RL with the switch in the path, so its spread is trimmed
out. The switches are 1 um wide, the least the search tried, because their
drain capacitance loads the output whenever a branch is off.

The first calibration step, ``doltile.calibrate.pick_load_code``, measures the
gain at 200 MHz and at 2 GHz and the supply current at code 15 for each of the
4 load codes and 8 current trims (0.75 to 1.1 of nominal). It takes the
lowest RL whose least-current trim gives at least 16.5 dB, at most 7.8 mA and
at most 3 dB of droop. Where no load code qualifies, load and trim are chosen
together by the largest smallest relative margin to 16 dB, 8 mA and 2 GHz,
and the pick never stops with an error. RL of each load code is measured at
the output pins from two DC points, 0 and 50 uA forced into outp and outn, as
a diagnostic.

The search
----------

``python -m designs.vga.search`` (``make sizing-search``, about 30 minutes on
two cores, outside CI) varies the finger width, the finger count of stages 1
and 2 and of stage 3, RL of stages 1 and 2 and of stage 3, the share of
current in stage 3, Rs (3 to 12 ohm a side at wcs), the coupling (3 to 8 MIM
units), the plate that faces the driving stage, the tail voltage (0.15 to
0.2 V), neutralisation, the law's ratio (2.1 to 2.8) and the switch width.
Each design is simulated at ss_hot with load code 3, at ss_bcs_hot with load
code 0 and at ff_wcs_cold with load code 3, at every trim, for gain and the
-3 dB frequency at code 15, the range from code 0 to code 15, the supply
current and the least pair Vds at both codes.

The run has five passes, in this order: a coordinate pass with coarse steps
from the first budget toward the targets, a pass with fine steps from its
best, 160 designs drawn at random from the coarse steps with seed 1, and two
fine passes toward the limits, one from the pick so far and one from the best
random design. It evaluated 396 designs. The front of gain against bandwidth
inside 8 mA and 0.42 V follows. At ss_bcs_hot the best bandwidth at 16.5 dB,
10.5 dB of range and 7.8 mA is 2.353 GHz, and the best gain at 2.4 GHz is
15.87 dB, so no design meets both there. At ss_hot 16.81 dB with 2.419 GHz is
reached, and at ff_wcs_cold 16.5 dB with 2.641 GHz.

.. include:: generated/front.rst

Corners and crossings
---------------------

``make sizing`` runs the chosen design through the chain at the four corners
of the configuration and at the three crossings, with the calibration's load
pick at each. It prints the target, the hand figure recomputed from the
operating point (gm, gds, Cgg, Cgd and Cdb of each pair, RL from its own
operating point, the couplings dividing against the next gate with Cgd and
the neutralisation taken with their Miller factors) and the simulated figure
side by side, and fails on any miss that ``signoff/pending`` does not list.
``make check`` runs it in CI.

Every corner and crossing reaches 16.5 dB and 10.5 dB of range within 7.8 mA,
with at least 0.47 V on every pair at every code and every tail within 2 mV
of its 0.175 V. The bandwidth reaches the 2 GHz limit everywhere but the sizing's
2.4 GHz target only at ff_cold. It is least at ss_cold (2.114 GHz), where the
calibration takes trim 0 and load code 3 and still has 20.7 dB, because
neither the trim nor the load can go lower. Each miss is listed in
``signoff/pending`` with its figure. The hand figures follow the simulation to
within 0.2 dB and 6 % of bandwidth.

.. include:: generated/chain.rst

The gain law
------------

``python -m designs.vga.sizing law`` runs the chain over the 16 codes at the
load code and trim that the calibration picks at each of the four corners,
with the tail current exponential in the code (the chosen ratio of 2.2, and
2.5 for comparison) and linear in the code with the same end points. The
exponential law stays within 0.12 to 0.17 dB of its least-squares line, and
its least step is 0.68 to 0.81 dB. The linear law leaves 0.98 to 1.02 dB, over
the 0.75 dB of the specification at every corner. A ratio of 2.5 gives 2.0 to
2.2 dB more range for 0.03 to 0.06 dB more distance, but it costs pair
headroom at code 0, which the search weighed against gain.

.. include:: generated/law.rst

Tail sources and replicas
-------------------------

The tail sources are sized from the kit's gm/ID tables (``data/gmid``, written
by ``make gmid-tables``) for 0.09 V of overdrive (VGS less Vth) at ss and
125 °C, where it is largest, at L 0.5 um and at the top trim's current. The
stage bench shows that the tail mirror's output at 0.175 V carries 0.81 to
0.88 of sixteen times its diode-connected master, whose drain sits near 0.35 V.
The bias must therefore hold the master's drain at the tail voltage, or feed
it that much more current, and this stands in ``signoff/pending`` with the
bias.

The bleed sinks are sized from the same tables at L 0.13 um and 0.5 V of
overdrive at ss and 125 °C, on the largest bleed: the code-15 tail at the top
trim less the code-0 tail, 0.70 mA. That gives 148 uA/um, so each sink is 8
fingers of 0.59 um (4.72 um) and its master one such finger. The short L and
the high overdrive keep the sink's drain small, because it loads the output at
every code. At code 0 and trim 1.0 the sink's saturation voltage is 0.375 V at
ss_hot against 0.617 V on the output, and 0.326 V against 0.623 V at ss_cold
(schematic). A sink drawn at 0.4 V of overdrive was 6.92 um wide, and with it
the extracted stage had 1.7 % less bandwidth at tt (Stage extraction, Redrawn
stage).

One replica serves every stage at the same current density, and a stage at
another density gets its own. Each replica is one finger of a pair of at least
16 fingers, so it is a sixteenth of a half stage or less, and its current is
counted in the bias, which is taken as the larger of 0.8 mA and 0.5 mA plus
the replicas.

Extraction
----------

The stage bench (``designs/vga/benches/stage.sp``, written by ``python -m
designs.vga.bench``) drives ``gain_stage`` from ideal sources into a second
``gain_stage``, whose coupling and gate are the load that stage 1 sees in the
chain. Each stage draws its own bleed sinks, mirror outputs of a master at the
pin ibleed. The bench first measures how much of its nominal share each mirror
gives (the tails against sixteen times their master, the bleeds against eight
times theirs), then feeds the masters with the currents that give the tails and
bleeds their design currents, which is what the bias must deliver. It reports
the gain at 200 MHz, the -3 dB frequency, the supply current, the pair's Vds and
the tail voltage at the code-15 and code-0 currents at every load code, all at
trim 1.0. The table below gives code 15 at load code 0, where every branch is
off, from ``studies/extraction/run.sh`` on the redrawn stage.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, schematic (dB)
     - Gain, "c" (dB)
     - Gain, "rc" (dB)
     - -3 dB, schematic (GHz)
     - -3 dB, "c" (GHz)
     - -3 dB, "rc" (GHz)
     - Pair Vds at code 0, "c" / "rc" (V)
   * - tt
     - 8.06
     - 7.90
     - 8.07
     - 5.84
     - 3.69
     - 3.46
     - 0.529 / 0.482
   * - ss_hot
     - 7.14
     - 6.98
     - 6.89
     - 5.65
     - 3.53
     - 3.41
     - 0.359 / 0.312
   * - ff_cold
     - 8.11
     - 7.94
     - 8.20
     - 6.07
     - 3.89
     - 3.60
     - 0.690 / 0.643
   * - ss_bcs_hot
     - 6.00
     - 5.81
     - 6.00
     - 6.49
     - 4.04
     - 3.80
     - 0.436 / 0.388
   * - ss_cold
     - 8.99
     - 8.85
     - 8.82
     - 5.43
     - 3.47
     - 3.30
     - 0.376 / 0.329

The extraction with resistance gives 5 to 6 % less bandwidth and about 48 mV
less pair Vds than the capacitance-only one, because the wiring of the loads
adds to RL and drops its current. The p-well of the "rc" netlist is
3 kohm/sq (the kit's Magic extraction technology gives 3000000 milliohms per
square), and with the ptap rings drawn round the pair and the mirror, every
pair device's body is 5.2 to 11.9 ohm from the vss port in the "rc" netlist of
the first layout. The substrate therefore does nothing measurable here. An
earlier note read the p-well as 3 Mohm/sq, which was a factor of 1000 too
high.

At trim 1.0 with every branch off, the pair keeps less than 0.42 V at code 0 at
ss_hot, ss_bcs_hot and ss_cold. That is not the calibrated state: at ss_hot the
chain of this sizing picks load code 3 and trim 0.9, where it keeps at least
0.46 V. The row stage_pair_headroom stays in ``signoff/pending`` until the path
bench judges the pair's Vds in the state that the calibration picks.

The mirrors give less than their nominal share: the tails 0.81 (ss_cold) to
0.88 of sixteen times their master, because the master's diode drain sits near
0.35 V and the tails at 0.175 V, and the bleeds 0.86 to 0.96 of eight times
theirs, for the same reason at L 0.13 um. The bias must hold each master's
drain at its outputs' voltage or feed it that much more (``signoff/pending``,
the bias row). At code 0 the drawn bleed sinks lower each stage's gain by
about 0.5 dB against ideal bleeds, because their output conductance joins the
load, so the chain's range grows and the gain law must be measured again with
the drawn sinks once the gain bench exists.

The tiler's own route resistance is compared once with the R elements of the
same cell's "rc" netlist, read from the file by ``studies/extraction/routes.py``
(resistance between the two groups of device terminals of a net, each group
joined):

.. list-table::
   :header-rows: 1

   * - Net
     - Path
     - "rc" netlist (ohm)
     - Tiler, typical (ohm)
     - Tiler, high end (ohm)
   * - g1p, g1n
     - coupling plate to pair gates
     - 21.6, 23.2
     - 11.2, 11.2
     - 16.8, 16.8
   * - outp, outn
     - main load to pair drains
     - 16.7, 16.4
     - 12.7, 12.6
     - 22.9, 22.9
   * - sp, sn
     - Rs head to pair sources
     - 2.36, 2.45
     - 1.09, 1.49
     - 2.32, 3.23

Magic uses the typical values, and its figure is up to twice the tiler's
typical one, because the tiler counts only the routes it draws, and not the
pair's own buses, the finger contacts, the plates or the resistor heads. The
computed allowance would therefore miss much of the wire resistance.
``gain_stage`` is signed off on "rc", which holds the wire and the p-well
resistance, and the tiler's figure stays a floor-plan guide. The Rs path of
the build, Rs with its route at the high end, is 6.82 ohm (sp) and 7.73 ohm
(sn) against 12 ohm.

On "rc" the stage holds its gain share (5.99 dB at least, against a third of
16 dB) and its tail voltage at all five corners. It misses its bandwidth share
(3.30 to 3.80 GHz against the 3.93 GHz that three equal poles need for 2 GHz),
and its pair headroom as above, both listed in ``signoff/pending``. The layout
changes that were measured, the chain of three extracted stages and the wiring
of each net are in "Stage extraction" (``studies/extraction/results.md``).

Running the sizing
------------------

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``make gmid-tables``
     - sweeps the kit's devices into ``data/gmid``
   * - ``make sizing-search``
     - runs the five passes of the search and writes the record (outside CI)
   * - ``make sizing``
     - the chain at the seven corners with the hand figures, as ``make check`` runs it
   * - ``make sizing-report``
     - writes the three tables under ``doc/generated``
   * - ``python -m designs.vga.sizing sizes``
     - prints every size of the chosen design
   * - ``python -m designs.vga.bench``
     - writes the stage bench from the sizing
   * - ``studies/extraction/run.sh``
     - the stage bench on the schematic, "c" and "rc" at the five corners
   * - ``studies/extraction/changes.py``
     - one layout of the stage: its wiring per net and the stage bench at tt
   * - ``studies/extraction/chain3.py``
     - three extracted stages in cascade at one corner
