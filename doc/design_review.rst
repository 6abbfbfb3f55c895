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
     - The gain-law study at three corners (sizing part), the trim_error and
       trim_error_mc rows (gain bench), and the calibration's unit tests
       (calibration part).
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
     - The sizing report with the parasitic allowance (sizing part) and the
       bandwidth row on the extracted netlist at every corner (whole layout
       and extraction part).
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
     - The supply_current and gain_range rows at every corner (gain bench),
       the crossings run, and the calibration's unit tests for the
       least-current choice (bias and calibration parts).
   * - 5
     - Degeneration of 25 ohm fails the gain at ss_hot. At code 15 the chain
       gives 18.13 dB at 10 ohm, 17.83 dB at 12 ohm and 15.97 dB at 25 ohm.
     - medium
     - Rs is at most 12 ohm on each side.
     - The gain_max row (gain bench) and the sizing report (sizing part).
   * - 6
     - One replica for two current densities starves the tails of stages 1
       and 2. A replica of stage 3 at 23 uA/um sets vb to 0.819 V and leaves
       the other tails, at 35 uA/um, with 0.144 V.
     - medium
     - All three pairs run at one current density, so that one replica serves
       them all.
     - The operating-point check of the sizing code, tail drain voltage at
       ss_hot and 1.08 V (sizing part).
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
     - Open. The stages are sized at ss, 125 °C and 1.08 V with bcs and with
       wcs passives before layout. The mend is chosen there, between load
       segments switched by a trim that follows the rppd spread and a pair
       sized for more gm at the same current. The crossing is then kept as a
       corner of the project's own configuration.
     - "Second review studies", Study A, and the sizing part. Listed in
       ``signoff/pending`` until mended.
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
