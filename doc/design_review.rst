Design review
=============

The plan was reviewed from the specification and the plan alone, before any circuit existed, by
working concrete cases through it. A second reading of the plan, with no simulation, added two
cases on the stability benches. The table keeps each failing case, its severity, what was changed, and the test or run
that covers it now. A row says plainly when its cover is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - A 2 mA second splitter cannot push the reactive current that a unit gate needs at 10 dBm
       out (about 0.5 to 0.7 mA peak a side into a Q 1.5 node), so it alone compresses by 1 to 3 dB.
     - high
     - SP2 tails of 5 mA and SP1 of 3 mA. The 1 dB is shared out per stage (units 0.6 dB, each
       SP2 0.2 dB, SP1 0.1 dB).
     - The row op1db_typical at tt (drive bench). The per-stage split is read from the drive
       bench's own waveforms and is recorded in the datasheet. The model bench's splitter sweep
       is not built yet.
   * - 2
     - The splitter input gates sit between two series capacitors with no DC path, so the
       operating point fails or falls back to a transient one with the tails collapsed.
     - medium
     - Each splitter has a gate bias replica (one input cell on a resistor that stands for the
       tail at 0.3 V) and 10 kohm res_high_po gate feeds. The input match returns its termination
       and coils to SP1's bias node.
     - tests/test_operating_point.py, at tt and at ss_cold with 1.71 V: the operating point
       converges with no transient fallback, each tail is within 5 % of its planned current and
       has at least 0.2 V across it.
   * - 3
     - Resonances move by -7 % to +8 % with the MIM corners, and four Q 1.5 sections give 2.9 to
       3.5 dB of slope across the band at ss_hot and ff_cold.
     - medium
     - Interstages at Q 1.5 or less, input match and combiner at 0.7 or less. Staggering is kept
       as the fallback.
     - The row gain_flatness at all four corners (sparams bench).
   * - 4
     - The first CPU budget left out the faults, the unit's own configuration and the true cost
       of the start-up run.
     - medium
     - A single drive search and a 250 ns start-up run. The budget holds every item.
     - The CPU time of each bench at one corner, read from the run logs, is recorded in the note on CPU time.
   * - 5
     - A symmetric supply ramp and a noiseless simulator leave a growing differential mode at
       round-off, so it never shows at the output. k from the S-parameters misses an inner loop
       too.
     - high
     - The start-up bench kicks the input by 1 mV for 50 ps in differential and common mode at
       100 ns, and prints the growth beside the level. The sparams post script prints mu beside
       k.
     - The row startup at all four corners, and tests/test_startup.py and
       tests/test_startup_post.py on synthetic decaying and growing sines. The planted fault
       that the startup row must catch is not built yet and is listed as pending.
   * - 6
     - Bias copies at L = 0.15 um and a 1:60 unit replica spread the unit currents by about 17 %
       (1 sigma).
     - medium
     - Bias mirrors at L = 1 um and a 1:14 unit replica on a 200 uA copy.
     - The row compression_mismatch (five samples at tt). The 30-sample make target for the copy
       spread is not built yet and is listed as pending.
   * - 7
     - With identical units, a mode in which two units swing in antiphase cancels at their sum,
       so the load does not damp it, the input kick does not excite it and the output does not
       show it. It passes k_dm, k_cm and the start-up row.
     - high
     - The start-up bench also kicks one gate of U1 alone with a 4 uA pulse for 50 ps, and the
       residual includes the difference of every pair of unit drains.
     - The row startup at all four corners (its figure is the largest residual of all fourteen
       modes), and tests/test_startup_post.py.
   * - 8
     - A mode that grows slowly (a time constant of 200 ns) stays below -50 dBm in the window,
       and the growth figure gated nothing.
     - medium
     - The start-up post script prints the largest growth between 180 to 200 ns and 230 to
       250 ns among the modes more than 10 dB above the floor, and the project's row
       startup_growth holds it to 0.01 dB. The floor is a sine of the deck's vntol (100 nV, so
       -130 dBm into 50 ohm).
     - The rows startup and startup_growth at every corner, and tests/test_startup_post.py (a
       4 us growth fails the row's limit, a level held by round-off passes).

Checked and found sound in the first review: the unit stack's headroom at ss_cold and 1.71 V,
stress at 1.89 V with isolated p-well cascodes, the package resonance, the combiner's ratio of
1.2, the unit load arithmetic and the drive bench's settling. The last of these did not hold on
the circuit, and the failure note on the drive search says why.
