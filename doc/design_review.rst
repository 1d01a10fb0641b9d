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
       bench's own waveforms and is recorded in the datasheet. The fit runs of `make curve`
       sweep each splitter into its real load and record its compression against its gate
       amplitude.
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
     - The start-up bench kicks the input by 1 mV for 50 ps in differential and common mode,
       now at 140 ns (row 22), and prints the growth beside the level. The sparams post script prints mu beside
       k.
     - The row startup at all four corners, and tests/test_startup.py and
       tests/test_startup_post.py on synthetic decaying and growing sines. The planted fault
       crossed_unit_feedback, which the startup row catches at every corner.
   * - 6
     - Bias copies at L = 0.15 um and a 1:60 unit replica spread the unit currents by about 17 %
       (1 sigma).
     - medium
     - Bias mirrors at L = 1 um and a 1:14 unit replica on a 200 uA copy.
     - The row compression_mismatch (five samples at tt), and `make mismatch`, which records
       the copy and unit spread over 30 samples.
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

Review after the first circuit
------------------------------

The first circuit was run at the crossings of the specification's ranges (process tt, ss, ff, sf
and fs, -40 and 85 C, low and high passives, 1.71 and 1.89 V), and the revised plan was reviewed
from the specification, the plan and those runs alone. The changes that followed are sizes within
the plan's blocks (the unit's input pair and replica, the unit bias copies, the splitter tails and
their supply filters), new benches, and the netlist through which the drawn unit enters the
benches, so the topology of the plan stands. Row 18 was found while the unit was drawn, after
the review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 9
     - At ff, 85 C, 1.71 V with low passives, a point that no locked corner covers, the gain
       was 11.9 dB against 12 and the compression 1.86 dB. fs and sf there missed the compression
       too. The loss is mobility and the low resistor corner in the interstage damping, not the
       operating point.
     - high
     - Every crossing where a row failed on the first circuit (eight of the seventeen) is a
       corner of signoff/horizon_quad.toml. The splitter tails went to 4 and 6.5 mA, which
       lifted the gain at the hot crossings by about 3.5 dB. Every signal-path MOSFET keeps
       0.1 V above its saturation voltage.
     - Every row at the eight crossing corners in CI. `make crossings` runs the other nine
       crossings. tests/test_operating_point.py at every corner of the configuration.
   * - 10
     - ff_cold and ss_hot at 1.71 V compressed 1.36 and 1.00 dB. The loss is third order from
       low levels, not clipping, and a second-harmonic trap at the unit drains made it worse.
     - high
     - Unit input pair at 200 um on 1.9 mA a side, near its third-order null, and unit bias
       copies at 175 uA. The project's target is 0.75 dB at the worst point.
     - The compression row at every corner. doc/compression_attempts.md keeps the per-stage
       split of the drive bench's waveforms before and after each attempt.
   * - 11
     - More splitter tail current costs about 0.23 PAE points per mA at 1.89 V, so a tail
       increase that fixes the splitters' share could take PAE below 10 % at the hot crossings.
     - high
     - The tails were set from a sweep at the worst crossing at both supply ends (1.0, 1.26
       and 1.41 times), after the unit bias was chosen.
     - Attempt 7 of doc/compression_attempts.md, and the pae row at every corner.
   * - 12
     - The 100-cycle window of the drive bench carried about 0.1 dB of unit gate bias settling,
       which the compression figure did not show.
     - medium
     - Unit gate feeds at 5 kohm in place of 10 kohm. The drive bench prints each run's
       landing error and the settling left in its window (the fundamental's change from the
       window's first 20 cycles to its last 20), and a compression bound that adds the
       settling.
     - The drive bench's landing_db, settling_db and compression_bound_db at every corner, and
       tests/test_settling.py.
   * - 13
     - A unit driven alone into the combiner sees about 30 ohm a side, not the 120 ohm of even
       mode, so a model fitted from that run reads about 12 dB low.
     - medium
     - The unit bench loads one unit with its share of the combiner in even mode (its feed
       coils and series caps, half a sum node's shunt cap, twice its section coil, into 100
       ohm a side).
     - The unit_compression row of signoff/hq_unit.toml. The model's unit block run is a
       two-port that the cascade closes with the combiner's even-mode share, and its fit comes
       from the branch run in even mode. The model bench prints the stage ratios beside the
       chain's .ac at every corner, and `make curve` records the model's curve against the
       transistors' at tt and ff_hot_high.
   * - 14
     - A single capacitor from a unit drain to its opposite gate cannot close a loop, and once
       the unit is drawn a patch to its schematic is not simulated at all.
     - medium
     - The start-up fault is a crossed pair of 100 fF MIM caps on all four units in the top
       level, sized by a sweep from 50 to 300 fF at tt.
     - The crossed_unit_feedback fault entry, caught by the startup row. The sweep is in
       doc/startup_fault_sweep.md.
   * - 15
     - With the crossings as corners, every row and every fault reruns at each of them, which
       could pass the 30 minute aim on 8 cores.
     - medium
     - Only the eight crossings where a row failed are corners. The faults aim at the
       startup row and at LVS.
     - The CPU time of each bench at one corner on the extracted unit, in doc/cpu_time.md.
   * - 16
     - When no mode of the start-up bench is above the floor, the growth figure was the largest
       growth among modes held at round-off (a mode at -260 dBm read +3.6 dB).
     - low
     - The post script prints the number of modes above the floor, and a growth of -999 dB
       when there is none.
     - tests/test_startup_post.py.
   * - 17
     - The first circuit with a crossed pair of 100 to 300 fF oscillated at about +22 dBm, but
       the start-up post script exited non-zero on growth, so signoff recorded a run that could
       not be measured rather than a failed row.
     - medium
     - The post script exits non-zero only when it cannot measure. The growth is judged by the
       project's row startup_growth (at most 0.01 dB among the modes above the floor).
     - The rows startup and startup_growth at every corner, and the crossed_unit_feedback
       fault entry.
   * - 18
     - Magic extracts each finger of the unit as a device of its own (162 MOSFETs a unit), and
       one drive run at tt took about 200 s of CPU with that netlist against 13 s for the
       schematic. The twelve corners with their start-up runs and the fault would take several
       CPU hours.
     - medium
     - The models configuration simulates Magic's netlist with each device's parallel fingers
       merged (layout/merge_fingers.py), which keeps every extracted capacitor and each device's
       total width, area and perimeter. On the unit bench the two netlists agree within 0.03 dB.
       In the whole circuit at tt the units expanded 0.17 dB less with the merged netlist. The
       cause was the simulator's tolerance (row 21). At reltol 1e-5 the compression row at tt
       and 1.8 V reads 0.091 dB with Magic's own netlist and 0.089 dB with the merged one.
     - tests/test_merge_fingers.py, the unit row of signoff/hq_unit.toml on Magic's own netlist,
       and the comparison in doc/cpu_time.md.
   * - 19
     - ngspice 45 hung in the .sp analysis of the 10-port combiner (ten minutes of CPU before it
       was stopped) and took 14 s of CPU for 8 of its ports against 0.6 s for 6, so the
       combiner's block run could not serve the model bench at every corner.
     - medium
     - The combiner's block run is made in groups of three port pairs, with the pairs left out
       closed in the ports' 25 ohm, and the whole 5-port is assembled from them. An entry that
       two groups hold must agree within 1e-6.
     - tests/test_model_network.py (assembly from groups, disagreeing parts, a missing entry,
       every two pairs in one group), and the model bench at every corner.
   * - 20
     - Two tones 24.5 MHz either side of the carrier at -16 dBm each give the transistors an IM3
       of -29.9 dBc at tt, with 6.5 dB between the lower and upper products, while the
       memoryless model gives -34.6 dBc. At -10 dBm each the two agree within 1.2 dB. With the
       tones 2.45 MHz either side, the transistors give -32.2 dBc with 2.3 dB between the
       products. These are the figures at reltol 1e-6; at 1e-3 the asymmetry read 7.2 and 5.6 dB.
     - low
     - None in the circuit. The datasheet states the model's IM3 as memoryless and gives the
       transistors' figures where they were run. The gap to the model shrinks from 4.7 to 2.4 dB
       and the asymmetry from 6.5 to 2.3 dB as the tones close in, which fits memory in the
       AC-coupled bias networks (7 to 17 ns), but the runs made do not settle the cause.
     - `make twotone` at -16 dBm with both spacings and at -10 dBm (doc/records).

Checked and found sound in the second review: the deep n-well islands against the n-well rules,
that signoff's KLayout deck sets no largest MIM and no rule against a MIM over devices, netgen
merging the common-centroid fingers, the combiner's even-mode load of 120 ohm at the MIM
corners, and the stress budget of 1.74 V.

Review of the signed-off circuit
--------------------------------

The signed-off circuit was rerun on a clean clone, its waveforms and netlists were read, and the
drive bench was rerun at tt at tighter simulator tolerances and on Magic's own netlist. The
changes that followed are the simulator's tolerance in every configuration and a start-up path
for the slowest bias node, with the benches that show both.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 21
     - At ngspice's default reltol of 1e-3 the drive bench at tt read the gain at 10 dBm 0.18 dB
       above the small-signal gain with 0.27 dB of settling in its window, and 0.09 dB below it
       at 1e-4. At 1e-4 a tenfold tighter reltol moved the compression by 0.002 dB, but half the
       step moved it by 0.019 dB, and finer steps moved the gain by up to 0.15 dB. At 1e-5 both
       checks move it by 0.002 dB or less. Magic's own netlist read 0.2 dB apart from the merged
       one at 1e-3 and agrees within 0.002 dB at 1e-5.
     - high
     - Every configuration sets reltol through [vars] and [spice]: 1e-5 for the models
       configuration, which the sweeps include, and 1e-5 for signoff/hq_unit.toml. Every record,
       table and plot was remade at the new tolerance. The curve and two-tone records run at
       1e-6, because their 1 dB points and third-order products moved up to 0.015 dB with half
       the step at 1e-5. The failure note on the transient tolerance keeps the runs.
     - `make convergence` reruns the drive, start-up, unit, curve and two-tone benches at tt
       with a tenfold tighter reltol and with half the step, and doc/records/convergence.md
       holds the change of each figure. tests/test_convergence.py tests its comparison.
   * - 22
     - SP1's gate bias node charges both 8 pF input caps through the terminations, about 18 pF
       behind 8.7 kohm from a 50 uA copy. At the start-up kick (100 ns) it stood at 23 mV of its
       1.28 V at tt, so the kick and both windows met an SP1 that was off, and no loop through
       SP1 could show growth. The master line of hq_bias, loaded by every copy's gate, took
       about 150 ns to come down after the ramp, and the SP2 bias nodes settled with about 40 ns.
     - high
     - The gate and unit copies sit on a second line of hq_bias, pulled by four times the
       reference. Each splitter's replica sits on a light node, and a buffer (NMOS pair, PMOS
       mirror, pass device) copies it onto the bias node with 2 to 3 mA while the node is low.
       A 130 ohm and 1.9 pF damper on each bias node keeps k_cm above 1. The kick moves to
       140 ns, after the drawn unit's cascode gate divider has settled. The failure note on the
       start-up bias keeps the runs.
     - The start-up bench prints bias_error_mv, the largest difference of 40 bias nodes from
       their operating point just before the kick, and the project's row startup_bias_error
       holds it to 10 mV at every corner. The buffers' phase margin was measured once with the
       loop broken at the pair's input (79 to 96 degrees for SP1, 64 to 94 degrees for SP2 at six
       corners). No row gates the margin itself. A buffer that oscillated would hold its node
       away from the operating point at the kick and fail the bias row.

Review of the power ladder plan
-------------------------------

The plan for the power ladder was reviewed from the specification and the built netlists before
the ladder was put on transistors, and again after the converged figures, with short trial runs
on copies of hq_bias and the top level. The ladder goes beyond the specification, so its rows are
the project's own.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 23
     - Level 0 was planned as U1's bias step tied to bias_en, which is high at every level, so
       levels 0 and 1 would drive the same enables and the step would read 0 dB. Stepping U1's
       bias whenever bias_en is high would leave level 3 1.2 dB low instead.
     - high
     - U1's copy in hq_bias is a quarter that runs whenever U1 is on and three quarters that
       the enable unit_1_low turns off, through a NOR of its own. unit_1_low is high at level 0
       only.
     - ladder_step at the five ladder corners at both supply ends, on the step from level 1 to
       level 0.
   * - 24
     - SP2b's gate bias node (about 4.5 pF on a 50 uA copy) needs about 100 ns at ss_cold to
       bring SP2b's tail within 10 % from cold, the whole time of a level step.
     - medium
     - SP2b's gate copy stays on with bias_en, and branch_b_en switches only its tail copy.
       Copies switch in their drains, so the shared line is not discharged.
     - step_settling on the step from level 2 to level 3 at ss_cold.
   * - 25
     - A planted fault that grounds an off unit's cascode gate lies inside the drawn unit, whose
       schematic is no longer simulated. Swapping the enables of U3 and U4 changes no level.
     - low
     - The fault swaps unit_en[1] and unit_en[2] at the inputs of hq_bias's enable buffers, so
       level 2 runs U1 and an undriven U3.
     - The fault entry ladder_enable_swap, caught by ladder_step (level 2 11.3 to 11.8 dB below
       level 3 at the four locked corners in the last CI run).
   * - 26
     - The splitters' bias buffers took their tail and sink from the tail reference. Holding
       SP2b's tail reference at vss to turn it off also turned off its buffer, and at tt the
       bias node rose to 1.79 V (1.28 V at its operating point) and came back at 1 V/us after
       the release, still 0.19 V high 300 ns later.
     - high
     - Each buffer draws from a 25 uA copy of its own on the second line of hq_bias, which stays
       on with bias_en. The failure note on the start-up bias keeps the runs.
     - step_bias_error at tt, ff_cold and ss_cold, which includes SP2b's bias node, replica,
       buffer drive and gates in the step from level 2 to level 3 and back.
   * - 27
     - The buffers are feedback amplifiers whose phase margin had been measured once outside CI
       with the loop broken at the pair's input, and no row held it.
     - medium
     - A 0 V probe in each buffer's sense line, and a buffer loop bench that measures each
       loop's return ratio in .ac by Tian's method (series and shunt injection at the probe)
       with the loop closed on its real bias node.
     - buffer_phase_margin, at least 60 degrees at every corner of the configuration at level 3
       and level 2. tests/test_buffer_loop.py tests the arithmetic and the margins on known loops
       and on an ideal loop in ngspice.
   * - 28
     - The bias buffers, their damper and the second bias line had no planted case, so a slip on
       that path passed unless a locked row happened to catch it.
     - medium
     - A planted fault leaves the damper out of every splitter's bias node.
     - The fault entry splitter_damper_missing, caught by k_cm (below 1 near 300 MHz at six of
       the twelve corners in a sweep, at ss_hot among the locked corners).
   * - 29
     - The models configuration gave "no logic cells" as its reason for having no Liberty view,
       which the level controller will make false.
     - low
     - The locked reason now says that logic is judged by its own testbench, reset test and flow
       script. signoff/horizon_quad.limits.toml holds the new copy.
     - `signoff lock` in CI.
   * - 30
     - A trial of level 2 to level 3 with the copies opened in their drains dropped the second
       line 27 mV for about 5 ns and raised the splitter replicas 92 mV, which the buffers'
       12.5 uA sinks took about 40 ns to pull back.
     - low
     - Every switched copy steers its current between its stage and a dummy diode of the
       stage's size, through PMOS switches, so its drain stays near 1 V either way. The buffers'
       sinks are 50 uA, with the isolation resistor at about 190 ohm and SP2's bias cap at
       10 pF to hold the phase margin. The failure note on the ladder's switched copies keeps
       the runs.
     - step_bias_error at tt, ff_cold and ss_cold, from 20 ns after each change.
   * - 31
     - Found by the ladder bench after the ladder was built: at level 2 at ss_cold and 1.89 V
       the drains of U1 and U2 swung from 0.54 to 3.08 V and a cascode saw 2.24 V across drain
       and source. The units' second-harmonic common-mode current rang the two sums of the
       combiner against each other through both sections, a mode that the load does not damp
       and that only one pair driving excites.
     - high
     - 150 ohm between the two sums of each side, as in a Wilkinson combiner. It carries
       nothing while both pairs drive alike. The failure note on the second harmonic between the
       sums keeps the runs.
     - ladder_stress at the five ladder corners at both supply ends, every level.
   * - 32
     - Found in the first whole CI run with the ladder: the new switching in hq_bias nearly
       doubled the CPU of every transient (a 120-cycle run at tt took 20.6 s against 11.5 s
       before, with the same number of time points), and with the ladder bench at both supply
       ends, the step bench and the start-up rows at every level, the run passed 45 minutes on 8
       cores against the aim of 30.
     - medium
     - hq_bias lost 18 MOSFETs (one inverter per unit enable, NMOS spills, resistor dummies).
       The ladder rows run at each corner's own supply, and `make ladder` records both supply
       ends. The step transients last 260 ns and the level start-up runs 80 ns, at levels 0 to
       2. The crossings other than ff_hot_low moved to signoff/horizon_quad_crossings.toml with
       copies of the sparams and drive rows and no faults, as the plan foresaw for this case.
     - The CPU of each bench and the whole run's time in doc/cpu_time.md.

The level controller and its ramp
---------------------------------

The level controller was built from the plan's section on it, verified in Icarus and through the
stock flow, and then run in ngspice with the whole circuit. These rows were found on the way.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 33
     - Found by the ramp bench at tt: U1 coming on at level 0 from off left the output near
       -42 dBm for about 55 ns and 0.5 dB short of its static level when the controller moved
       on after its ramp step of 125 ns. U1's quarter copy charges the unit's mirror node and
       gate feeds from vss. A run from the bias-only state put it within 0.2 dB after 119 ns
       (ff_cold) to 167 ns (ss_hot). The step bench had only changed between levels.
     - high
     - The controller holds the first unit at level 0 for FIRST_STEP, seven clocks (218.75 ns),
       about 1.37 times the slowest first unit in the ramp (160 ns at ss_cold), and every later
       level for the ramp step of four. The ramp bench judges each level over
       its last 25 ns. The failure note on the first unit keeps the runs.
     - ramp_settling at the four locked corners and ff_hot_low, and the controller's
       testbench, which holds the first step's timing.
   * - 34
     - Found by the controller's testbench: after each reset release ready rose for one clock
       from the reset value of the input register, while tx_en asked for level 3 and every
       enable was off.
     - low
     - A register holds ready low until the first request after reset is registered.
     - controller_failures, and a test that puts the old line back and counts its two failures.
   * - 35
     - Found in the first ramp run: with any XSPICE device in the circuit ngspice lowers trtol
       from 7 to 1 ("Reducing trtol to 1 for xspice 'A' devices"), so the ramp stepped under a
       tighter truncation limit than the static runs against whose outputs it is judged. It had
       not finished after 22 CPU minutes at tt. With xtrtol at 7 a 520 ns cut of the same deck
       took 175 s.
     - medium
     - The ramp deck sets xtrtol to 7, so the ramp and its static runs step alike.
     - The CPU of the ramp bench in doc/cpu_time.md.
   * - 36
     - The ramp bench costs about 14 CPU minutes a corner at five corners. Beside the ladder and
       step benches, which make the same static runs and two of its changes, and the ladder's
       fault, which reran the ladder bench at four corners, CI would pass its 30 minutes.
     - medium
     - The ramp bench makes the ladder bench's drive search and static runs itself and prints
       its figures, so the ladder rows read the ramp bench, and its level changes include every
       change that the step bench made. The step bench is gone and the ladder bench runs only
       in `make ladder`. The ladder's enable swap is caught by the model's row at every level
       in seconds (13.7 dB at level 2 at tt).
     - The ramp rows and the ladder rows at their corners, and the fault entry on
       model_level_error.
   * - 37
     - Found by the ramp bench: with branch_b_en low, SP2b's tail reference rises on its 2 uA
       trickle for some 300 ns after bias_en comes up, 120 mV over the first unit's step at tt,
       and the bias error read it as a held node.
     - low
     - SP2b's tail and its filtered supply count as held only while its tail is on. They set
       nothing while it is off, and the change from level 2 to 3 judges the tail's return.
     - ramp_bias_error at tt, ff_cold and ss_cold.
   * - 38
     - The controller's bias wait must cover the slowest bias node at ss_cold. The start-up
       deck at ss_cold, with its bias nodes written out, put the units' and SP1's gates within
       10 mV of their operating points 129 ns after the supply ramp starts.
     - medium
     - BIAS_WAIT of six clocks, 187.5 ns from bias_en, about 1.45 times that time.
     - ramp_bias_error from 20 ns after the first unit comes on, at tt, ff_cold and ss_cold.
   * - 39
     - Found by the first two CI runs with the ramp bench: ramp_stress read 2.13 V at ff_hot_low
       and 2.03 V at ff_cold across SP1's and SP2a's tail copies in hq_bias, then 2.08 V across
       SP2b's. With bias_en low a copy's drain that reaches its stage through a PMOS switch
       floats, and the master line's fall at bias_en pulled it to -0.43 V. The gate copies'
       replica nodes dipped to -0.15 V, 2.05 V across a copy at 1.89 V, a supply at which no
       bench runs the ramp.
     - high
     - A weak NMOS keeper on SP1's and SP2a's tail copies, an NMOS beside the PMOS switches that
       carry SP2b's tail copy and trickle while branch_b_en is low, and about 0.3 pF on each
       replica node (failure note on the bias copy drains). Cut runs of the ramp at ff_hot_low
       read 1.73 V at 1.71 V and 1.91 V at 1.89 V.
     - ramp_stress at the four locked corners and ff_hot_low.
   * - 40
     - Found by the third CI run with the ramp bench: the planted start-up fault's run at ss_cold
       stopped with "Timestep too small" at a corner of the PWL kick, so the startup row gave no
       value there and the fault was not counted as caught. With 20 ps edges a level start-up at
       tt stopped at its own kick corner instead.
     - medium
     - The kick is a raised cosine with the same area and no corner (failure note on the start-up
       kick).
     - The start-up fault's entry, the startup rows and ladder_startup_growth.
   * - 41
     - hq_bias's buffer copies' drains float while bias_en is low, and its rise on a settled die
       puts over 2.0 V across them at 1.89 V and 85 C.
     - medium
     - Unchanged. The specification's limit binds at 10 dBm output.
     - None.
