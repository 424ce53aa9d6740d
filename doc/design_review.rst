Design review
=============

The plan was reviewed twice before any circuit existed, each time by reading and hand calculation only.
The table keeps each finding that held, the fix now in the design, and the test or run that covers it.
Rows whose covering part is not built yet say so, and stand in ``signoff/pending``.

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
     - A dummy stage, held on by the string's own 0.25 V, adds one tail current to one load of F1, F2, F3, K and OU.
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
       274.5 ps at slow_cold in the run of commit be110d2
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
     - still to come with ``make trim``, with a pytest case of a 3 % gain error and known offsets
   * - C3
     - Linearity and bandwidth rows could pass on the schematic although the specification judges the extracted core.
     - major
     - The benches print the judged figures only from the drawn core's extracted netlist.
     - rows ``bandwidth``, ``dnl`` and ``inl`` pending until the core is drawn
