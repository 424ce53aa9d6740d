Design review
=============

The plan was reviewed twice before any circuit existed, each time by reading and hand calculation only.
It was reviewed a third time once the first converter had run through CI, from its netlists and linearity
runs and from a reading of the revised plan. The tables keep each finding that held, the fix now in the
design, and the test or run that covers it. Rows whose covering part is not built yet say so, and stand in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 28 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With G3 = C8 the code counts down inside each block of 16 (x = 0.5 gives 15).
     - critical
     - G3 = !C8 in the encoder.
     - ``encoder`` bench, ideal circular code from x = -16 to 80; ``ramp``; planted fault ``encoder_g3_polarity``
   * - R2
     - Folders with an even number of pairs never change sign, so C4 never toggles and OU sits at 0 V above x = 64.
     - critical
     - A dummy stage, held on by the string's own 0.25 V, adds one tail current to one load of F2, K and OU.
       F1 and F3 have a fifth pair beyond the full scale in its place.
     - ``folders`` bench at every corner: rows ``folder_signs``, ``folder_symmetry``, ``overrange_flags``
   * - R3
     - Six unit devices a side on 16.5 ohm segments gave a 1.4 GHz cascade.
     - critical
     - 4 ohm segments at 7.8 mA, tap loads budgeted up to 60 fF.
     - ``bandwidth`` bench at every corner; the row is judged on the extracted core once it is drawn
   * - R4
     - The hv PMOS output pair had 1.1 to 1.3 V of gate drive, about its threshold.
     - critical
     - A further 0.5 V drop on a bypassed resistor in the follower's emitter.
     - ``comparator`` bench, printing the tail's VSD and the lowest latch VCE; row ``comparator_resolve``,
       338.5 ps at slow_cold with the encoder's 10 fF on the output, in the run of commit cb17b5f
   * - R5
     - A DCLK matched to the data path rose inside the data window, so hold margin was zero.
     - major
     - The encoder runs on the inverted, matched DCLK, which rises mid-window.
     - ``timing`` bench at slow_cold and fast_hot: rows ``dclk_setup`` and ``dclk_hold``, 492 ps and 440 ps
       at their worst in the run of commit be110d2
   * - R6
     - Three XOR levels did not fit a 1 ns stage at the slow library.
     - major
     - One gate level a stage, other bits delayed to match.
     - ``encoder`` bench latency (5 cycles); the flow's slack rows are still to come, on ``signoff/pending``
   * - R7
     - The offset budget left out the folding pairs and the comparator preamp.
     - major
     - Instance counts set by the first mismatch runs.
     - still to come: linearity with 20 seeds, trimmed
   * - R8
     - The ramp's CPU time was under-budgeted.
     - major
     - KLU and a 5 ps step limit tried before the netlist grew; ramp bench given 30 minutes.
     - CPU time and accepted steps printed by each ramp run: 17 to 20 minutes a corner, about 40,000 steps,
       in the run of commit be110d2
   * - R9
     - Z and K share one 8 LSB tolerance.
     - minor
     - 4 LSB each.
     - ``encoder`` bench with K and Z skewed together by 3.9 LSB
   * - R10
     - The latency was miscounted.
     - minor
     - Measured by the bench.
     - ``encoder`` bench, single-sample steps

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 28 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Undegenerated pairs give a folder gain near 14 and a square output, so ring crossings move by about
       0.35 LSB between 27 C and 105 C.
     - major
     - Preamp and folding pairs are degenerated, so the folded shape is set by resistors and V/R tails.
       A DC sweep of the first-cut front end (400 ohm folder loads, an ideal V/R reference, tt process)
       moved the crossings, after removing gain and offset, by 0.05 LSB at -40 C and 0.21 LSB at 105 C. The folder gain still falls by a quarter at 105 C, because
       the emitter resistors are only 1.7 times 2/gm.
     - ``linearity`` at every corner prints untrimmed DNL and INL; rows ``dnl`` and ``inl`` pending, with the
       temperature drift in their budget
   * - C2
     - A 3 % full-scale gain error is read by a four-offset trim solver as folder offsets of 0.2 to 0.3 LSB.
     - major
     - The solver fits a common offset and gain with the four folder offsets and discards both.
     - ``tests/test_trim.py``, a 3 % gain error with known offsets
   * - C3
     - Linearity and bandwidth rows could pass on the schematic although the specification judges the extracted core.
     - major
     - The benches print the judged figures only from the drawn core's extracted netlist.
     - rows ``bandwidth``, ``dnl`` and ``inl`` pending until the core is drawn

Review of the first converter
-----------------------------

The S rows come from the first converter's netlists and from the linearity bench's 20 seeds a corner, fitted
with a common offset, a gain and the four folder offsets, which is the most a perfect trim removes. The T rows
come from the review of the revised plan. The averaged core and the trim DACs that answer most of them were
built and then held back from the converter, because ngspice found no operating point for many of its decks at
105 C and the run overran its CPU budget. That work is in the history. The strings' extra segments and their
own current reference have since joined the converter, and so have trim DACs of a new design, and the rows
below say what the converter as it stands has.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 28 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With one npn13G2 a side, every pair has 3.7 mV of offset sigma, so after a perfect folder trim 19
       seeds at tt keep 0.20 LSB sigma per transition and best-fit INL of up to 0.84 LSB.
     - critical
     - Open. Unit instances and offset averaging between adjacent preamps are in the held-back core.
     - ``linearity`` bench, 20 seeds at every corner: rows ``dnl_untrimmed`` and ``inl_untrimmed``; rows
       ``dnl`` and ``inl`` pending
   * - S2
     - A trim solved at tt and held as a V/R current leaves INL of up to 1.42 LSB at slow_hot, because the
       folder offsets and the ring's slope both move with temperature.
     - major
     - The trim current is a PTAT copy of the bandgap core's current. One code is worth about 1.8 times as
       many LSB at slow_hot as at tt, against folder offsets 1.7 times larger.
     - ``linearity`` bench, 20 seeds at every corner, printing the trim's shift per code against tt; rows
       ``dnl`` and ``inl`` pending until the core is drawn
   * - S3
     - Transitions 1 and 63 sit 0.34 LSB inside their places on every seed, because F1 to F3 have no fold
       beyond the ends.
     - major
     - F1 and F3 fold beyond both ends, on pairs at x = 68 and -4 from one more string segment at each end,
       and the strings' current follows the segments' own rppd. The full-scale ramp now gives code 63 at
       fast_hot.
     - ``ramp`` bench: row ``ramp_missing_codes``; ``linearity`` bench; ``folders`` bench
   * - S4
     - 6 of 80 linearity runs stopped at their first point in the bias core, so the bench could not judge
       20 seeds.
     - major
     - The two dies that still found no operating point under any solver started up normally from a
       supply ramp, so the failures are numerical. Every command bench tries KLU with two shunt values
       and sparse LU, and a DC sweep whose first point no solver finds is taken again as a slow transient
       from a supply ramp.
     - ``linearity`` bench, 20 seeds at every corner
   * - S5
     - The comparator and timing benches fed NB from an ideal 1.2 V source and a current-controlled source.
     - minor
     - Both benches instantiate ``bias``, with the converter's nodeset on NB.
     - ``comparator`` bench: row ``comparator_resolve``; ``timing`` bench: rows ``dclk_setup`` and
       ``dclk_hold``
   * - S6
     - The schematic core reaches only 1.84 GHz at slow_cold before any wiring.
     - major
     - The comparator preamp inputs were the dominant load of the folder outputs and the ring. Their pair
       is now Nx = 2, which halves that load; the drawn core's wiring is still to come.
     - ``bandwidth`` bench, printing ``f3db_schematic_ghz``; row ``bandwidth`` pending
   * - T1
     - Four trim bits over a range of 8 sigma leave 1.2 mV of rounding, and a steered DAC with no zero code
       leaves a perfect folder one unit off.
     - critical
     - A fixed unit makes code 7 the zero. The unit (18 uA at 27 C) makes the 7 codes below the zero reach
       4 sigma of the folder offsets at tt. The solver fits a common offset and gain with the four folder
       offsets and solves the codes together through the ring's coupling between neighbouring folders.
     - ``tests/test_trim.py``, known and random offsets, printing the residual; ``linearity`` bench
   * - T2
     - With the switch gates on VDDL = 1.08 V at -40 C, the trim cells keep about 0.27 V and give 12 % less
       current than at tt, and VDDL moves the trim.
     - major
     - The switch gates swing to a rail of 2.2 to 2.4 V from VCC through ratioed hv level shifters, and the
       cells sit under cascodes biased so that their drains follow the NPTAT diode. The current stays
       within 1.43 to 1.52 % of its PTAT value at the four corners and 0.99 to 1.47 % at the eight
       crossed corners, most of it from the folder loads' contact heads.
     - ``trim_dac`` bench at every corner: row ``trim_current``
   * - T3
     - Taps one segment lower add 31 mV to every preamp's VCE, where slow_cold already reaches 1.72 V
       against the model card's 1.6 V.
     - major
     - The strings are extended without a change of level, so the preamps take the 31 mV. The highest VCE
       at slow_cold is in F2's dummy, whose taps did not move.
     - ``stress`` bench: rows ``npn_vce_anywhere`` (pending), ``npn_vce_low`` and ``npn_vce``
   * - T4
     - Two more segments lower the string's pole from 4.9 to 3.9 GHz and the trim adds load at the folder
       outputs, while only 61.5 mW remains under the power row.
     - critical
     - The margin won in S6 costs no power. The strings are extended. The trim DACs add about 5 fF a folder
       output and took the schematic's bandwidth at slow_hot from 2.36 to 2.31 GHz.
     - ``bandwidth`` bench; ``ramp`` bench: row ``analog_power``
   * - T5
     - 702 npn13G2 at the revised plan's counts would take about 33 minutes a corner in the ramp.
     - major
     - The ramp runs under the trapezoidal rule at 10 ps and reltol 1e-3, and again under Gear at 5 ps
       where that run loses its step. It prints its CPU time, steps, npn13G2 count and npn13G2-steps at
       every corner.
     - ``ramp`` bench: ``cpu_s``, ``accepted_steps``, ``npn13g2_devices`` and ``npn_steps_million``

Review of the held-back averaged converter
------------------------------------------

The U rows come from the averaged converter that was built and held back, from its notes and runs and
from the clean-clone run of the first converter. V2 and V5 come from the review of the revised plan. The
averaged converter is not in the converter yet, so most fixes stand open, and the rows say what the
converter as it stands has.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 28 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - At fast_hot the averaged front end found its operating point for 3 of 20 dies through the whole
       shunt ladder; the kit's self-heating gives NaN in Newton's first step, and states without current
       do the rest.
     - critical
     - Open. Every bench now prints how its operating points were found. With the self-heating rule and
       mid-scale nodesets on the averaged design, the whole front end was direct at tt on the nominal die
       but not at fast_hot, slow_cold or on mismatch dies.
     - ``analyses``, ``operating_points_gmin``, ``operating_points_beyond_gmin`` and ``solver_retries``
       of every bench; part ``operating_point_rule`` pending
   * - U2
     - The held-back linearity bench kept each die's tester sweep under ``build/tester`` and other runs
       read it.
     - major
     - The converter as it stands sweeps its die once a run and reads no other run's file.
     - ``linearity`` bench's code
   * - U3
     - The linearity sweeps stop at the comparators' inputs, so the comparators' own offsets are in no
       figure.
     - critical
     - Open. The deck with the comparators tracking has no operating point under the rule.
     - part ``thresholds_at_comparators`` pending
   * - U4
     - At slow_hot the averaged schematic reached 1.65 GHz and its drawn core 1.33 GHz, the comparator
       inputs making the dominant pole.
     - critical
     - Open. The comparator input pair at Nx = 2 lifted the converter to 2.57 GHz on the schematic; with
       the strings' extra segments it reaches 2.36 GHz at slow_hot in the run of commit cb17b5f.
     - ``bandwidth`` bench; rows ``bandwidth`` and ``core_bandwidth`` pending
   * - U5
     - In the averaged converter a unit of the end stage at x = -4 reached 0.13 V of VCE at slow_hot.
     - major
     - Open. A DC check found every fully steered averaged preamp below 0.35 V at the far overrange
       points, a conflict of its swing with its drops.
     - ``stress`` bench; part ``overrange_headroom`` pending
   * - U6
     - The ramp took 65 % of a 156 CPU-minute run and the averaged design's spec check 66 minutes on 8
       busy cores.
     - major
     - Every bench prints its CPU seconds: command benches their own and their ngspice runs' time, plain
       decks ngspice's analysis time.
     - ``cpu_s`` of every bench; ``.ci/run`` user time in the README
   * - U7
     - 23 of 80 averaged linearity runs gave no figure.
     - major
     - Open with U1. A run that finds no operating point fails and names its log.
     - ``linearity`` bench, 80 runs
   * - U8
     - A follower ahead of each comparator input adds its own Vbe offset and reached 1.48 to 1.55 V of VCE
       at fast_hot.
     - major
     - No follower is in the converter.
     - ``stress`` bench: row ``npn_vce``
   * - V2
     - The CPU budget did not add up: 18 million npn13G2-steps a corner is 34 CPU-minutes, 135 for four
       ramps.
     - critical
     - The ramp prints its npn13G2-steps (7.8 to 8.2 million a corner in the converter as it stands),
       and every bench its CPU seconds.
     - ``ramp`` bench: ``npn_steps_million``; ``cpu_s`` of every bench
   * - V5
     - At x = -16 an input follower without its collector drop reaches 1.695 V of VCE at slow_cold.
     - minor
     - The followers' 30 ohm collector resistor; a DC check outside signoff of the followers at x = -16 and 80 gave 0.53
       to 1.40 V at every corner.
     - part ``overrange_headroom`` pending

Crossed corners
---------------

The X rows come from each block's shortest bench run at corners that pair the device families, the supplies
and the temperature otherwise than the locked corners do (note on the crossed corners).

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 28 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - With ss MOS and wcs HBT against bcs rppd and MIM (27 C, 3.3 V), a -0.1 mV decision after a +500 mV
       one repeats the previous decision: the MIM cross capacitors cancel less of the slave's kick through
       the track pair's Cbc than at tt, where they cancel more than all of it.
     - major
     - The cross devices are twins of the slave track pair on 3 uA sinks, so the junction that cancels is
       the junction that kicks at every HBT corner (note on the comparator that held its previous decision
       at the P4 crossing).
     - ``timing_p4`` bench at that crossing: rows ``dclk_setup_p4`` and ``dclk_hold_p4``
