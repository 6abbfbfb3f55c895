Design review
=============

The plan of the amplifier was reviewed before any design work by reviewers
who saw only the requirements and the plan, and who worked concrete cases
through it at the worst corner with real loads. Each finding below gives the
failing case, its severity, the fix taken into the design, and the test or run
that covers it. Where that test belongs to a part that is not built yet, the
part is named and the case stands in ``signoff/pending`` until it runs.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A tail current linear in the code (I = Iu·(B + code)) cannot meet the
       distance from the least-squares line and the gain range together. With
       square-law pairs B = 11 gives 11.2 dB of range at 0.85 dB from the
       line, and the kit's devices give 1.2 to 1.37 dB. B = 16 gives 0.72 dB
       but only 9.9 dB of range, and the trim moves the distance by under
       0.03 dB.
     - high
     - The tail current is made exponential in the code by a weak-inversion
       translinear pair whose gate is raised by the DAC current through an
       rppd level shift. The DAC unit current comes from an untrimmed
       weak-inversion constant-gm copy, so the slope holds over temperature
       and resistor corners. A steering DAC with a translinear divider is the
       fallback.
     - The gain-law study of the sizing document (``python -m
       designs.vga.sizing law``) at tt, ss_hot, ff_cold and ss_bcs_hot, which
       compares the exponential law with a linear one. The trim_error and
       trim_error_mc rows belong to the gain bench, and the line fit's tests
       are in ``tests/test_calibrate.py``.
   * - 2
     - A bare transistor cell breaks the latch-up rules. The MOS unit, the
       pair and the mirror array without ties put fingers more than 20 um from
       a ptap or ntap, which LU.b and LU.a flag.
     - high
     - Every transistor cell signed off alone carries its ptap or ntap ties
       within 20 um, and bare finger cells are never listed alone.
     - DRC on the kit's full deck in ``signoff run`` for ``nmos_unit``,
       ``pmos_unit`` and ``nmos_pair``, which CI runs now. Later transistor
       cells are covered as they are listed.
   * - 3
     - The bandwidth after extraction has about 20 fF of margin on each stage
       output. A 1 pF cap_cmim adds 8 to 10 fF of bottom plate, and up to
       49 fF with Metal4 under it. 20 fF more on each output takes the chain
       from 2.38 to 1.98 GHz at tt and below 2 GHz at ss_hot.
     - high
     - Metal4 and the lower metals are kept out from under the coupling
       plates. The sizing adds 25 fF to every stage output and targets at
       least 2.4 GHz at ss_hot before layout. A capacitor across Rs may add a
       zero.
     - The chain testbench of the sizing, which puts 16 fF of routing and
       bleed plus the coupling's plate on every stage output, 25 fF in all for
       1 pF with its bottom plate on the driver (chain table of the sizing
       document). The stage bench on the extracted gain_stage. The bandwidth
       row on the extracted amplifier belongs to the whole layout.
   * - 4
     - The constant-gm current at ss_hot breaks headroom, range and the
       supply limit. The reference gives 1.22 to 1.41 times its tt current at
       ss_hot and 1.6 to 2.1 times at ss with bcs passives. The pairs keep only
       0.33 to 0.41 V, the range falls to 8.4 to 10.7 dB, and the supply
       reaches 7.9 mA (9 to 12 mA at the crossing). The replica current was
       missing from the total.
     - high
     - The reference devices are drawn at the pair's L in moderate
       inversion. The trim scales Iref from about 0.75 to 1.1. The
       calibration takes the least-current trim that meets its guard bands,
       7.8 mA of supply current among them. I·RL is held to 0.38 V at ss_hot,
       and the replica is in the budget. Holding 16.5 dB at ss_hot needs about
       1.3 times the tt tail current, which leaves 0.2 mA against 8 mA, the
       tightest budget of the block.
     - The supply and range columns of the sizing's chain table at every
       corner and crossing, with ideal tails and the bias taken as 0.8 mA,
       and the least-current choice in ``tests/test_calibrate.py``. The
       supply_current and gain_range rows belong to the gain bench.
   * - 5
     - Degeneration of 25 ohm fails the gain at ss_hot. At code 15 the chain
       gives 18.13 dB at 10 ohm, 17.83 dB at 12 ohm and 15.97 dB at 25 ohm.
     - medium
     - Rs is at most 12 ohm on each side.
     - The search's steps of Rs, 3 to 12 ohm a side at wcs, and
       ``tests/test_vga_sizing.py`` (the degeneration width gives Rs at
       wcs). The gain_max row belongs to the gain bench.
   * - 6
     - One replica for two current densities starves the tails of stages 1
       and 2. A replica of stage 3 at 23 uA/um sets vb to 0.819 V and leaves
       the other tails, at 35 uA/um, with 0.144 V.
     - medium
     - All three pairs run at one current density, so that one replica serves
       them all.
     - The least tail column of the sizing's chain table at every corner,
       with one gate bias for each current density, and the stage bench's
       stage_tail_headroom row.
   * - 7
     - A code step starves the next stage for 27 to 34 ns. From code 0 to 15
       a stage output falls by 0.20 V (0.28 V at ss_hot), the coupling passes
       the step to the next gates with 20 ns of time constant, the tails fall
       to about 0 V and that stage's current collapses.
     - medium
     - A bleed sink of I(15) - I(code) on each stage output holds the load
       current, and with it the output common mode, at every code.
     - The settle bench, with a check that every tail stays in saturation
       through the step (remaining benches part).
   * - 8
     - A 20 kohm by 1 pF coupling closes the OOK eye. Three high-pass sections
       of 20 ns move the baseline of a 32 ns PRBS7 burst by 0.6 of the swing,
       which leaves an eye of 30 to 34 %.
     - low
     - The gates are biased through about 300 kohm of rhigh, 0.5 MHz for each
       coupling, which the bleed sinks allow because no common-mode step has
       to recover.
     - The ook bench and its ook_eye row (remaining benches part).

Second review
-------------

The second review read the plan and the specification without simulating. Each
case was then run in the shortest simulation that shows it, where one exists
before the part is built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - The DAC's unit current comes from a weak-inversion constant-gm core
       that has no start-up circuit, and such a core is also stable at zero
       current. With Iref started and Iu at zero, Vc is zero at every code,
       the tails stay at the code-0 current and the gain is about 4.6 dB at
       all codes. The bias_startup row measures Iref alone, and every other
       bench starts from a solved operating point, so the block would pass
       dead.
     - high
     - The Iu core gets a start-up circuit of its own. The startup bench
       also reports Iu after the ramp, and runs a slow ramp of 100 us as well
       as the 1 us ramp.
     - The rows bias_startup_iu and bias_startup_slow of the project's own
       configuration (bias part). The zero-current state was not shown in
       simulation: a K = 4 core without start-up, at tt, reached its current
       by the end of 1 us and 100 us ramps, and left a held-off state at full
       supply within 1.55 us ("Second review studies", Study B). Simulation
       does not show that silicon starts, so the start-up circuit and the rows
       stay.
   * - 10
     - Slow transistors with low-value resistors cannot meet the gain and
       the supply current together. At ss, 125 °C and 1.08 V with bcs
       resistors, one stage of the planned size (22 um pairs, 330 ohm loads,
       10 ohm of degeneration, ideal tails) gives 4.76 dB at 1.2 mA a tail,
       so three stages give 14.3 dB against 16 dB at the tail current that the
       8 mA limit allows. No tail current up to 1.4 mA reaches 16 dB, and the
       pair falls below 0.5 V above 1.26 mA ("Second review studies",
       Study A).
     - high
     - A 2-bit load trim against the rppd spread, chosen by the calibration
       from gain at the pins, and the crossing kept as the corner ss_bcs_hot
       of the project's own configuration.
     - "Second review studies", Study A. The load trim and the corner
       ss_bcs_hot of ``signoff/vga.toml``, and the ss_bcs_hot row of the
       sizing's chain table. Listed in ``signoff/pending`` until every row
       holds there.
   * - 11
     - The model_gain row lets each view pick its own trim. The model bench
       runs the gain bench, calibration included, on the Verilog-A view and
       on the extracted netlist. A view that is 0.8 dB low at every trim is
       moved one trim step up by its own search and reports about 0 dB of
       error, while a user who drives both views with the same pins sees
       0.8 dB.
     - medium
     - The model bench calibrates the extracted netlist only, applies its
       trim code to both views, and compares every one of the 8 trim codes
       at each of the 16 gain codes, reporting the largest difference.
     - The row model_gain_trims of the project's own configuration (hand-over
       views part).

Review of the load trim
-----------------------

The second review's crossing was answered by a 2-bit load trim, a calibration
in two steps, the corner ss_bcs_hot of the project's own configuration and a
section on extraction. One reviewer read that change against the whole plan.
A later reviewer read the change that made the sizing a search over the chain
and chose the load code by gain at the pins (findings 17 to 21).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The switched-off load branches add 15 to 34 fF to every stage
       output. A switch of a twentieth of a 5.8 kohm branch is a 10 um
       sg13_lv_pmos with 5.9 fF of drain when off, and its pole with the
       branch lies near 4.6 GHz, so most of it loads the output at 2 GHz.
       With every branch off, as bcs passives select, the hand model gives
       1.87 GHz at ss_bcs_hot with branches of the least width.
     - high
     - Small switches (2 um, about a fifth of the branch at tt, trimmed out
       by the calibration), branches at the least rppd width, and the
       bandwidth held with every branch off and its capacitance counted.
     - The chain testbench of the sizing, whose loads carry their switches
       and branches, at ss_bcs_hot, where the calibration takes load code 0
       (chain table of the sizing document). The stage bench at every load
       code on the extracted gain_stage.
   * - 13
     - The reference still follows the rppd spread that the load trim
       removes: the beta multiplier's rppd goes from 286 to 234 ohm/sq, so
       Iref rises 1.22 to 1.49 times at bcs and the supply reaches 6.7 to
       9.3 mA.
     - high
     - The reference resistor is a scaled copy of the load array, switched by
       the same load code.
     - The bias part: its operating-point report at every load code and the
       supply_current row at ss_bcs_hot and ff_cold. Not built yet.
   * - 14
     - The load step of the calibration needs a load current that the
       extracted netlist and the Verilog-A view cannot give. Idd/6 reads RL
       12 % low at ss_hot, and the design current reads it 30 to 90 % high at
       the untrimmed ss_bcs_hot point.
     - medium
     - The load code is chosen from gain and supply current at the pins.
       RL is measured at the output pins from two DC points with 0 and 50 uA
       forced into outp and outn, as a diagnostic.
     - ``tests/test_calibrate.py``: the pin measurement against a known
       resistor and an ideal current source, and the load pick's cases. The
       RL column of the sizing's chain table. The model bench's comparison
       belongs to the hand-over views part.
   * - 15
     - The extraction section misread the p-well resistance (3 kohm/sq, not
       3 Mohm/sq) and left contacts and vias out of the wire allowance. Two
       via cuts and the finger contacts add about 5 ohm a side against Rs of
       at most 12 ohm.
     - medium
     - The choice between "rc" and "c" is made on the stage by measurement,
       and the route resistance of the stage includes every contact and via
       at its high-end value.
     - The stage part: the route resistance of ``doltile/wires.py`` and its
       tests, the Rs path figure of the gain_stage build, and the extraction
       study of the sizing document.
   * - 16
     - The failing crossing would join CI only once it passed, so CI at three
       corners would pass with a known failing case held out.
     - medium
     - ss_bcs_hot is a [[corner]] of ``signoff/vga.toml``, and its misses are
       listed in ``signoff/pending`` until met.
     - ``signoff run`` at four corners, and the ss_bcs_hot row of the
       sizing's chain table, which ``make check`` runs.
   * - 17
     - The gain range falls below 10 dB at ss_hot near the headroom limit.
       Tails from 0.545 to 1.2 mA (ratio 2.2) with bleeds and a fixed vb give
       9.47 dB of range, and the pair has 0.352 V at code 0.
     - high
     - The exponent's span is a variable of the search (2.1 to 2.8), the
       range is taken at every corner with vb set at code 15 and the bleeds
       in place, and the pair's Vds is held at every code.
     - The range and least pair Vds columns of the sizing's chain table, at
       every corner and crossing, and the gain-law study.
   * - 18
     - Replicas at a quarter of a half stage break the bias budget once stages
       run at different densities: two replicas take 0.645 mA and ss_hot
       reaches about 8.15 mA.
     - high
     - One replica a current density, drawn as one finger of a pair of at
       least 16 fingers, and every replica counted in the search's supply.
     - ``tests/test_vga_sizing.py`` (one replica a density, replicas in the
       supply in both orders) and the supply column of the chain table.
   * - 19
     - The load step gives up bandwidth without measuring it, and has no
       rule when no code qualifies, so half_tail_mirror would stop the
       calibration with an error and hide the failed gain row.
     - high
     - A 2 GHz point beside each of the 32 points, the lowest RL meeting
       16.5 dB, 7.8 mA and 3 dB of droop, and, where none does, load and trim
       chosen together by the largest smallest relative margin, never an
       error.
     - ``tests/test_calibrate.py``: an empty feasible set, ties, both orders
       and each guard just inside and just past. The half_tail_mirror fault
       belongs to the bias and gain bench parts.
   * - 20
     - The model bench can compare two views on different load codes, about
       0.6 dB apart, because one load step moves the supply by 6 to 13 %.
     - medium
     - The extracted netlist's load code and trim code are applied to both
       views.
     - The model_gain and model_gain_trims rows of the hand-over views part.
       Not built yet.
   * - 21
     - The lowest load code buys no bandwidth at ff with wcs passives, where
       the pre-layout chain gives 2.19 to 2.36 GHz at 16.5 dB, so a front
       reported only at the ss corners would miss it.
     - medium
     - The front is also reported at ff with wcs passives, -40 °C and 1.32 V.
     - The front at ff_wcs_cold in the sizing document and its row of the
       chain table.

Review of the bandwidth after extraction
----------------------------------------

A chain of three rc-extracted ``gain_stage`` cells of the first layout gave
1.66 and 1.59 GHz (codes 15 and 0) at ss_hot with every load branch off,
against 2.45 GHz on the schematic. The plan answered with a wiring budget for
the interstage node, a redrawn stage with its bleed sinks, the signal path laid
out whole, and a sizing search with the drawn wiring in its chain. One reviewer
read that change against the whole plan, with hand calculations and a pole
model fitted to the extracted chain.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - The node budget was set below what the coupling and the pair carry
       alone. The parts extracted alone put 32.8 fF on each interstage node
       (bottom plate 9.0, top plate through the coupling 4.6, drain buses 9.5,
       next gate buses 9.7) against a budget of 25 fF, and ss_hot with load
       code 3 then gives about 2.07 GHz at code 15 and 1.98 GHz at code 0.
     - high
     - The node is budgeted from its parts (about 33 fF) with at most 8 fF of
       routes on top, and the 2.4 GHz target rests on the re-sizing with the
       drawn node in its chain, not on the budget.
     - The wiring per net of each layout change in the extraction study
       (``studies/extraction/changes.py``), and the chain of three extracted
       stages (``studies/extraction/chain3.py``). The re-sizing and the path
       bench belong to later parts.
   * - 23
     - Ideal bleeds leave the bleed drains out of every bandwidth figure. As a
       mirror output at the tail mirror's unit size (16 um, L 0.5 um) the
       bleed adds about 12 fF to each output, which takes a 25 fF node from
       2.06 to about 1.89 GHz at ss_hot, code 0.
     - high
     - Each stage draws its two bleed sinks beside its outputs, at L 0.13 um
       and 0.5 V of overdrive at ss and 125 °C, as mirror outputs of a bleed
       master at the pin ibleed, so that the stage's extraction carries their
       drains.
     - The stage bench on the extracted ``gain_stage`` at every corner of
       ``signoff/vga.toml``, whose bleed master is fed at the pin (rows
       stage_bandwidth and stage_pair_headroom), and the extraction study's
       rows with and without the sinks.
   * - 24
     - The load pick guards bandwidth at the limit, and at code 15 only. The
       pick accepts 3 dB of droop at 2 GHz at code 15, which is the limit
       itself, while code 0 has 4 to 6 % less bandwidth.
     - medium
     - The droop guard is at most 2.5 dB at 2 GHz at codes 15 and 0, in the
       load step and the trim step alike.
     - The calibration's unit tests with a case just past the guard at code 0,
       and the path_bandwidth and bandwidth rows. Both belong to the path and
       calibration parts and are not built yet.
   * - 25
     - The corner of least bandwidth was in neither the corners nor the
       front. The sizing's chain gives 2.114 GHz at ss_cold, the least of
       seven, and a path that just meets 2 GHz at ss_hot would give about
       1.94 GHz there, unseen by CI.
     - medium
     - ss_cold is a corner of ``signoff/vga.toml`` and of the search's front.
       ff with wcs passives at -40 °C stays a crossing and becomes a corner if
       the path misses a row there.
     - ``signoff run`` at five corners, in which the stage bench runs at
       ss_cold. The search's front at ss_cold belongs to the re-sizing.
   * - 26
     - A capacitor across Rs buys about 3 % of bandwidth. At ss_hot gm·Rs is
       about 0.033, so the zero and its pole lie 3 % apart, and a zero at
       1 GHz needs 18 pF a stage.
     - medium
     - The lever is dropped. The next levers are negative-capacitance cells
       on the interstage nodes or DC coupling between the stages, chosen by a
       study on the extracted chain and reviewed first.
     - None needed. The study of the remaining levers belongs to the part
       that adds the negative-capacitance cells.

No requirement was eased by these reviews.
