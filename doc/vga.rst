Wideband variable-gain amplifier
================================

The amplifier is a fully differential chain of three source-degenerated
common-source stages. Its gain is set by the tail current of the stages, as in
the three-stage 60 GHz amplifier of "Design and prototype of a 60 GHz variable
gain RF amplifier with 90 nm CMOS" (section 2). Because the kit has no
inductor or transmission-line models, the stages are loaded by rppd resistors
and coupled by cap_cmim capacitors instead of matched lines.

This page describes the design as planned. The cells built so far are listed
in the README, and every part not built yet stands in ``signoff/pending``.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - inp, inn
     - input
     - differential RF input, terminated on chip in 100 ohm
   * - outp, outn
     - output
     - differential output, DC-coupled from stage 3, for up to 100 fF on each pin
   * - g3..g0
     - input
     - gain code, CMOS levels, g3 is the MSB
   * - t2..t0
     - input
     - trim code of the reference current, CMOS levels
   * - vdd
     - supply
     - 1.2 V nominal, 1.08 to 1.32 V
   * - vss
     - supply
     - ground and the only substrate tie

Signal path
-----------

The input pins are terminated by two 50 ohm rppd resistors in series, whose
centre tap is decoupled to vss by a cap_cmim, so that no DC current flows from
the driver. Each stage is an sg13_lv_nmos pair in ABBA order with a dummy at
each end (the ``nmos_pair`` cell), with rppd loads to vdd. Each source has its
own tail current source, and the degeneration resistor Rs (at most 12 ohm on
each side) lies between the two sources, so that it carries no DC current.
Stages 1 and 2 drive the next stage through 1 pF cap_cmim couplings, and each
gate is biased through about 300 kohm of rhigh, which puts each high-pass
corner near 0.5 MHz. Metal4 and the lower metals are kept out from under the
coupling plates.

Each stage output carries a bleed sink that draws the part of the code-15 tail
current that the present code does not use. The loads therefore carry the same
current at every code, and the output common mode does not move when the code
changes. The sinks are drawn in each stage beside its outputs, short and at a
high overdrive so that their drains stay small, as mirror outputs of a bleed
master that the bias feeds.

Bias and gain law
-----------------

A constant-gm reference with a start-up circuit sets the reference current
Iref. A 3-bit trim scales Iref in binary-weighted PMOS mirror units from about
0.75 to 1.1 of nominal. The tail current is exponential in the gain code, so
that the gain in dB is a straight line against the code. A weak-inversion
translinear pair makes the exponent: the gate of its output device is raised
by Vc = code·Iu·Rc across an rppd level shift, and its drain current,
Iref·exp(Vc/(n·UT)), drives the tail master. The 4-bit DAC is tiled from
identical unit cells in groups of 1, 2, 4 and 8.

The DAC's unit current Iu comes from a weak-inversion constant-gm core of its
own. That core has a stable state at zero current, in which every code gives
the code-0 tail current. It must therefore have a start-up circuit of its own,
and the startup bench reports Iu after the supply ramp as well as Iref, after a
ramp of 1 us and after a ramp of 100 us (rows bias_startup_iu and
bias_startup_slow).

Calibration
-----------

At every corner and mismatch sample the calibration measures the midband gain
and the supply current at every trim and gain code, fits a least-squares line
to the gain in dB at each trim, and picks the least-current trim that gives at
least 16.5 dB at code 15, 10.5 dB of range, 0.6 dB of largest distance from
the line and at most 7.8 mA. Where no trim meets all four, it picks the trim
with the largest smallest margin, and the specification rows show the miss.

The model bench calibrates the extracted netlist only. It applies that trim
code to the Verilog-A view too, so that a view whose gain is off by a trim step
cannot hide the error behind a trim of its own, and it compares both views at
every trim code and gain code (row model_gain_trims).

Corners
-------

The specification's corners are tt, ss_hot (ss, wcs passives, 1.08 V, 125 °C)
and ff_cold (ff, bcs passives, 1.32 V, -40 °C). Before the corners count as
closed, the shortest bench runs at the crossings that the supply and
temperature ranges allow: ss at -40 °C and 1.08 V, ff at 125 °C and 1.08 V, ss
with bcs passives and ff with wcs passives.

The crossing of ss transistors with bcs resistors at 125 °C and 1.08 V is the
hardest. There the loads are 0.83 of their wcs value, and one stage of the
first budget gives only 4.76 dB at the 1.2 mA a tail that the supply limit
allows, or 14.3 dB for three stages. A 2-bit load trim (r1..r0), which the
calibration sets from gain at the pins, brings the loads back, and the
crossing is the corner ss_bcs_hot of the project's own configuration. ss
transistors with wcs passives at -40 °C and 1.08 V (ss_cold) give the least
bandwidth in the sizing's chain, so that crossing is a corner of the project's
own configuration too, and every bench runs at five corners. The sizing and its
results at every corner and crossing are in "Sizing of the gain stages".
