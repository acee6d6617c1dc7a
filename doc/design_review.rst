Design review
=============

The plan was read against the specification three times before it was
built, a fourth time after the first whole-macro runs changed the sense
timing, and a fifth time before the corners, layout, model and refresh work. The first reading covered ordinary operation, limits and mode changes,
and the budgets. The second and third took the changed plan, in which the data
capture, the write window, the wake rule and the sense path had moved. The
fourth took the replica-bitline sense timing. The fifth took the design as
built with the plan for the corners, the layout, the error model and the
refresh timer. The table of the fifth reading also holds two repairs that
followed the first whole signoff run (5.1 and 5.2). The sixth reading took
the signed-off macro (cells, benches, the drawn array with its extraction and
rule script, the error model, the controller and its flow), the seventh the
plan for drawing the periphery, and the eighth two changes to the sense path
that brought the drawn sense amplifier into the macro. No
finding was simulated by the readers except where the table says so, so each
figure is an estimate until the named bench has run. The benches print the
figures named in the last column; the results table in the README gives what
was run and where.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1.1
     - At ff, 1.32 V and 85 C a large lv storage gate tunnels about 2 nA and
       drops a 7 fF node by 0.3 V in 2 us.
     - serious
     - Storage device at minimum gate area, charge held on a kit MIM capacitor
       stacked over the cell.
     - cell_leak at every corner (gate, write-device and junction currents,
       node after 10 us); retention
   * - 1.2
     - Continuous reads at tt clock every flop, about 2.5 uA each, and exceed
       200 uA.
     - serious
     - Data flops clocked only in write cycles (wclk), Q held by a latch with
       no clock.
     - read_power, printing VDD, vddp and VWL currents apart
   * - 1.3
     - In power-down with CLK running, kit flops in reset still draw about
       37 uA.
     - serious
     - CLK blocked at the input by an always-on gate while PD is high.
     - standby with the clock running, and the clock-stopped figure beside it
   * - 1.4
     - At power-up with PD high, or PD raised in a write's low phase, a level
       shifter can keep WWL high, and a WWL clamp fights the driver.
     - serious
     - PD turns each shifter off through an hv NMOS inside it, sized for sf;
       the write pulse is self-timed.
     - standby (from power-up with every WWL started high, and with PD raised
       in a write's low phase); rowdec_pd at every corner
   * - 1.5
     - Sixteen gate-input latches kick back the shared rblref by about 0.28 V
       against 55 mV on each rbl, and a weak 1 reads as 0.
     - serious
     - Matched isolation on both latch inputs; the rblref load of sixteen
       latch sides counted in the dummy cell.
     - sense, sixteen latches on one rblref, the fifteen neighbours on the
       other side of rblref from the column under test
   * - 1.6
     - PD raised at the falling edge of a read forces Q low before the user
       samples it.
     - serious
     - Q held by an always-on latch through power-down.
     - wake, read in the cycle that launches PD, Q checked at the next edge
   * - 1.7
     - Power-up with PD high and no clock edge leaves the controller's flops
       and READY arbitrary.
     - serious
     - PD resets the controller asynchronously and is released
       synchronously.
     - standby, started with CLK held and no initial conditions, READY
       checked low; the Icarus reset test is not built yet
   * - 1.8
     - Writing a high at ff and 3.6 V, the hv channel charge and overlap take
       0.13 to 0.17 V off the node.
     - minor
     - The hold budget takes 0.17 V for coupling.
     - cell_leak, node step at WWL fall at every corner
   * - 1.9
     - With the clock stopped after a refresh, WWL stayed high and WBL
       driven through the hold.
     - minor
     - Self-timed write pulse and write window (1.4).
     - retention, WWL and WBL low through a 100 ns stop after a write and
       through the 10 us stop after a refresh
   * - 1.10
     - At ss the bitline needs 1.2 to 1.8 ns to clear rblref by 100 mV on
       both sides, not 0.6 ns.
     - minor
     - Access budget counts 1.2 ns for the bitline; SAE delay set for the
       margin on both sides.
     - bitline at tt, ss and ff; access prints rbl minus rblref on both
       sides at SAE

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 2.1
     - The data flops were clocked from wr, which is registered at the same
       edge that samples WE, so after an idle cycle the first write of a burst
       stored the next word's data.
     - serious
     - The data flops are clocked by wclk from a kit clock-gating cell whose
       enable (CE, WE, READY) is latched while CLK is low.
     - pattern, whose writes follow idle cycles and each other with every
       input launched 0.2 ns after the edge
   * - 2.2
     - No transistor bench refreshes a row, so a write-back of the wrong
       latch side would pass every row.
     - serious
     - A refresh case in the pattern bench: row 0 is refreshed in an idle
       cycle between the walks and read in the walk down.
     - pattern, RWL and WWL of every row counted in the refresh cycle
   * - 2.3
     - A checkerboard passes with a decoder that ignores A3 to A1, because it
       has only two distinct words.
     - serious
     - The pattern bench walks the addresses up and down, reading each word
       and writing its inverse.
     - pattern
   * - 2.4
     - PD released just before a rising edge cut the header's settling time
       and released the reset inside the flops' recovery time.
     - serious
     - PD needs 1.0 ns of setup to the rising edge; the header is sized for
       release at that limit (11 ns to the first access).
     - wake, released at the falling edge and at the setup limit

Third reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 3.1
     - At ss, wclk reaches the data flops 0.76 to 1.22 ns after the CLK pin
       while a single delay cell gives D 0.78 ns, so D changed 0.2 ns after
       the edge is captured (short kit-cell runs by the reader).
     - serious
     - wclk insertion bounded at 0.95 ns at ss; enough delay cells on D to
       keep 0.2 ns of hold margin at ss, tt and ff.
     - wdrv (hold and setup cases); pattern
   * - 3.2
     - The 0.2 ns pin hold did not cover the CLK gate's insertion into the
       controller's flops at ss, and no setup time was given.
     - serious
     - A, CE and WE pass a delay cell inside the controller; CLK to clkg at
       most 0.35 ns at ss; 1.5 ns setup and 0.2 ns hold published.
     - power (t_clkg_ns); pattern at the hold limit; access at the setup
       limit
   * - 3.3
     - With RWL on until the falling edge both bitlines discharge fully; an
       NMOS-only latch lets the winning node sag, and reconnection at SAE
       fall flips the sense latch, so a refresh would write back a 0.
     - serious
     - RWL ends a few gates after SAE; full CMOS latch; the private nodes
       drive only inverters, which hold both latches while both nodes are
       high, so reconnection at SAE fall can only raise the losing node.
     - sense; pattern; the refresh case when built
   * - 3.4
     - The hv level shifter takes up to 2.3 ns to turn off at sf, so a
       logic-delay write window could end while WWL is still high.
     - minor
     - wen falls only after a replica wordline has been sensed low; WWL pulse
       at most 3 ns at ss, whole chain within the 5 ns low phase at ss and
       sf.
     - rowdec at every corner (t_wen_after_wwl_ns, t_write_end_ns)

Fourth reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 4.1
     - At 1.08 V the isolation devices stop passing rbl once it has fallen
       about 0.43 V, not 0.6 V, so the sense window at ss is 0.2 V to 0.4 V of
       bitline swing.
     - serious
     - The window is stated for 1.08 V, and the read device is 0.8 um long
       rather than 0.5 um, so the bitline falls about fivefold slower than
       with a minimum-length device.
     - access at every corner of the sense timing change (rbl against rblref
       at SAE); bitline
   * - 4.2
     - An inverter skewed to trip at 0.65 of vddp rests on a PMOS below its
       threshold at 1.08 V, and the 0.3 ns from its trip to SAE lets a stored
       high fall past the window at ss and fs.
     - serious
     - A plain inverter near half of vddp on a replica with three read stacks,
       and a larger SAE latch gate; the delay after the trip is counted in the
       window.
     - access and bitline; rowdec (t_sae_ns)
   * - 4.3
     - Isolation off and latch tail on came from one SAE edge, so at sf the
       latches drew current while still joined to the shared rblref, pushing
       every column toward a 0.
     - serious
     - The tail and the latch loads are enabled two gates after the
       isolation devices turn off.
     - sense (neighbours on the other side of rblref); wake, whose words
       after each wake are a lone one and a lone zero (0x0010 and 0xFFEF),
       at every corner
   * - 4.4
     - "Valid before the next rising edge" allowed 10 ns for Q where the
       specification allows 5 ns at ss.
     - minor
     - The pin table gives 5 ns; the access bench measures from the CLK pin
       edge to the Q crossing.
     - access
   * - 4.5
     - With PD released at the setup limit, precharge is on for only one low
       phase before the first read, so the bitlines have about 5 ns, not
       11 ns.
     - minor
     - None needed: at ss the bitlines are within 2% of VDD 7.6 ns after
       release, before the first read at 11 ns.
     - power (t_bitline_ns); wake at the setup limit
   * - 4.6
     - The sense latch's write-back is never exercised while ref is tied low,
       and refreshing only in idle cycles can starve under continuous reads.
     - minor
     - The pattern bench writes row 0 back from its sense latches. A request
       waits for a cycle without a user command, so continuous commands hold
       off every refresh and the 10 us retention is the guarantee.
     - pattern; logic, whose model loses a row after 10 us without a write
       or refresh

Fifth reading
-------------

Lines 5.3 to 5.9 are the findings numbered 11 to 17 in the review of the
corners, layout, model and refresh work, in that order.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 5.1
     - Every whole-macro transient could stop with "timestep too small" near a
       sense event (pattern at tt at 741.6 ns, read_power, wake at ss and fs,
       5 of 80 sense samples). With the default trtol of 7 the step control
       let a regenerating latch's edge through in one or two steps.
     - serious
     - Damped trapezoidal integration with trtol=1, set once in the
       configuration's simulator options. The wake and standby benches set
       gear integration, with the reason in each deck, because the damped
       trapezoidal setting stopped them at sf and at tt and 85 C.
     - every whole-macro bench and every sense sample at every corner that
       judges it, in signoff run
   * - 5.2
     - The pattern bench took 52 minutes a corner, so the five corners alone
       used about 200 CPU-minutes, the whole budget of a CI run on a
       two-core machine.
     - serious
     - Hand-written write driver (34 devices a column against 74), a pattern
       of 64 user cycles after wake, and a coarser maximum step in the
       rowdec bench.
     - pattern run time and Newton iterations, and the CI wall and CPU time,
       in the design notes
   * - 5.3
     - A decoder fault aimed at the pattern row adds a whole pattern run in
       series after every other check.
     - serious
     - The fault is aimed at the decoder's power-down bench, one run at ff
       and 0 C, whose write to row 5 needs ra2, through the project's row
       wordline_power_down_cold. Aimed at rowdec_wordlines, its five rowdec
       runs added about 19 minutes after the specification's verdict.
     - wordline_power_down_cold; the ra2 fault caught there
   * - 5.4
     - A write driver built on a latch stores the next word (open in the
       high phase) or reopens inside the WWL pulse (open in the low phase).
     - serious
     - Master-slave flop on wclk with a sized hold delay on D.
     - wdrv at every corner, D changed at the hold limit; pattern
   * - 5.5
     - A storage gate set near threshold as the 60 mV source spreads the
       applied difference over 25 to 63 mV under mismatch.
     - serious
     - The bench source stays. Each sample prints the difference applied at
       the instant SAE rises, and gives no decision figure outside 55 to
       65 mV.
     - sense at tt and ss, 40 samples each
   * - 5.6
     - Small GDS test cases committed for the rule measurements.
     - minor
     - The tests build their layouts at run time from typed rectangles.
     - tests/test_kit_rules.py
   * - 5.7
     - A schematic patch of the array as the fault that moves the model
       changes nothing once the extracted array is simulated.
     - serious
     - The model-moving fault patches a block still simulated as its
       schematic: one device of the sense latch pair drawn at 0.13 um.
     - sense_offset row with tests/faults/sense_pair_length.patch; model
       bench at tt and 85 C with and without the patch
   * - 5.8
     - A refresh case that reads only the refreshed row passes a write-back
       into the wrong row or of the wrong data.
     - serious
     - A request waits until served, and one idle cycle between the walks
       serves it, so the walk down reads every word after a refresh.
     - pattern at every corner, with the refreshed row's RWL and WWL
       checked; logic
   * - 5.9
     - A transistor retention measured on the whole macro with no bound costs
       minutes for each 100 us of hold.
     - minor
     - Measured on one column with its sense path over a bounded window.
     - model bench, four to eight runs of the column fixture at tt and 85 C

Sixth reading
-------------

Lines 6.1 to 6.14 are the findings numbered 18 to 31 in the review of the
signed-off macro, in that order.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 6.1
     - The model's agreement with the transistors. The transistor search
       started at the model's own retention and bisected a 1.25 window once,
       so the judged figure could take only four values, and 5.7 % was the
       middle of a 12 % bracket.
     - serious
     - The search bisects until the bracket is at most 4 % wide, and the
       figure is judged at the end of the bracket farther from the model.
     - model bench at tt and 85 C (t_pass_us, t_fail_us, retention_error_pct)
   * - 6.2
     - Bit-error probability of 1e-6. The storage device's threshold acts on
       the read one to one, with a sigma near 28 mV, and the model left it
       out.
     - serious
     - The spread of the cell's trip level, from a fixed-seed mismatch run of
       the extracted cell at the model's corner, is a term of the node sigma.
       The 1e-6 retention is printed with and without it.
     - model bench (t_ret_ppm_us, t_ret_ppm_no_cell_mismatch_us)
   * - 6.3
     - Extractor slips (leakage at mirrored levels, the offset's sign
       flipped, SAE taken at a falling edge) passed every extractor test.
     - serious
     - Known-answer tests: a node discharged through a resistor, a ramp with
       a rising crossing next to a falling one, and a pair offset of known
       sign on the kit models.
     - tests/test_model_extractors.py; each slip applied to a scratch copy
       fails them
   * - 6.4
     - Controller slips (the ready term dropped from the command decode, the
       timer and serve branches swapped) gave 0 failures in the logic bench.
     - serious
     - Directed sequences that wake into a command and hold a request through
       reads up to the edge before the next one. The branch swap is planted
       as a second logic fault.
     - logic; tests/faults/refresh_priority.patch caught by logic_bench
   * - 6.5
     - rbl shared 6.6 fF of its 15.4 fF with its own wbl on Metal3, 0.49 um
       apart, while rblref faced a static track.
     - serious
     - A vss shield on Metal3 between rbl and wbl in every column and beside
       rblref, with wbl moved right. The reference read device was retuned
       for the changed loads.
     - extraction of the array (coupling of rbl to any switching line below
       1.5 fF); rbl step in the bitline bench; read_margin
   * - 6.6
     - The wide-line rule's run condition could be changed to any run without
       a failing test, and a 5 nm jog split a run.
     - serious
     - Cases at a run of 0.95 um and 1.05 um, and runs measured over merged
       pieces.
     - tests/test_kit_rules.py
   * - 6.7
     - read_power switched only A0. Rows 5 and 10 with inverse data measured
       210.1 uA, over the limit.
     - serious
     - The bench reads rows 5 and 10 with inverse words. The circuit was
       mended (controller and row decoder clocking) to meet the row.
     - read_power (read_current)
   * - 6.8
     - No whole-macro bench wrote with D and WE at their setup limit.
     - serious
     - The pattern bench writes one word with D and WE at the 1.5 ns setup
       limit and one with them changing at the 0.2 ns hold limit, and reads
       both back, at every corner.
     - pattern at every corner
   * - 6.9
     - The sense bench's follower gives rbl the slope of rblref, while a real
       cell's rbl falls faster, so the isolation devices' lag was not in the
       60 mV.
     - minor
     - Each sample prints the latch's private-node split at the instant SAE
       rises. The bitline bench has a case of a real cell holding the level
       that gives 60 mV at SAE, and the split its latch sees is recorded
       beside the sense bench's.
     - sense; bitline; design notes
   * - 6.10
     - Comments that the circuit contradicted: the bit cell's read device
       length, the dummy's read device, sd loaded by a kit mux, wclk's delay
       in the write driver.
     - minor
     - Corrected. sd is loaded by a bagel_wdrv instance in the bitline and
       sense benches.
     - reading
   * - 6.11
     - The pattern's walk down first read the word that Q already held.
     - minor
     - Every read changes Q, and the generator stops if one does not.
     - pattern
   * - 6.12
     - crossing() counted samples, so a glitch back was timed early.
     - minor
     - The last crossing before the sampling instant.
     - tests/test_bench_measures.py
   * - 6.13
     - The power-down current at the worst corner was not given.
     - minor
     - The datasheet gives the ff figure beside tt.
     - standby at ff
   * - 6.14
     - The replica wordline and bitline wires are MIM capacitors, which move
       with the capacitor corner.
     - minor
     - Not changed yet. They are replaced by drawn wire when the row decoder
       is drawn.
     - open

Seventh reading
---------------

Lines 7.1 to 7.7 are the findings numbered 32 to 38 in the review of the
plan for the drawn periphery, in that order.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 7.1
     - The model bench found the sense pair by the schematic's device names,
       which Magic's extraction renames and splits into fingers.
     - serious
     - The pair is found by its nets and its fingers are merged.
     - tests/test_sense_pair.py; model bench on the extracted sense amplifier
   * - 7.2
     - The model-moving fault patched the sense amplifier's schematic, which
       is no longer simulated once the block is drawn.
     - serious
     - One pair device drawn and written at 0.8 um in place of 1.0 um in both
       the schematic and the layout script, which LVS cannot see.
     - sense_offset with tests/faults/sense_pair_length.patch; model bench
       with and without it
   * - 7.3
     - Two sense amplifiers in a cell of two columns would not match the
       one-column schematic.
     - serious
     - One column in one tier at 4.3 um.
     - bagel_sa drc and lvs
   * - 7.4
     - A run-time budget of 300 CPU-minutes does not fit a two-core machine.
     - serious
     - The budget is 200 CPU-minutes, and the writes at the setup and hold
       limits ride in the pattern while access stays at ss.
     - CI run time in the design notes
   * - 7.5
     - Run-time levers judged over a window without reads or the ss stop.
     - serious
     - Levers are judged up to 400 ns, and an integration change is run to
       the end at ss and sf.
     - open, with the run-time work
   * - 7.6
     - A real-cell case in the sense bench, every run of which is a mismatch
       sample.
     - minor
     - The case is in the bitline bench.
     - bitline
   * - 7.7
     - The precharge row had no bound, the reference-width fault had the
       width written into it, and wbl crosses cells that have no port for it.
     - minor
     - A 2.5 ns restore bound, the fault regenerated with the reference, and
       the crossing stated in the design notes.
     - bagel_precharge restore row; lvs fault of bagel_array

Eighth reading
--------------

The eighth reading took two changes to the sense path before they were
built: the tail chain shared from the row decoder with the sense latch
written only in refresh cycles, and then the Q latch on rd footers, the
smaller devices and the grouped read fire. Each reader had the specification
and the changed plan, and ran small decks of a few devices where the table
says so. Line 8.1 is a finding made on the macro as built.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 8.1
     - read_current was met on the schematic sense amplifier; the drawn cell
       drew 264 uA in the macro, which no whole-macro bench simulated.
     - serious
     - Every macro bench simulates the drawn cell, redrawn to switch less.
     - read_power; model
   * - 8.2
     - The read-current budget of the first change added up to 202 uA, and a
       recount gave 213 uA to 218 uA with the drawn-wire budgets.
     - serious
     - The second change: Q latch without read gates, smaller devices,
       grouped read fire, scaled drivers.
     - read_power
   * - 8.3
     - With the sense latch idle in reads, the pattern's one refresh wrote
       row 0 from the latches' power-up state, so a write-back that could not
       pull sd low could pass.
     - serious
     - A second refresh writes row 1 while the latches hold row 0, its
       inverse, and row 1 is read back.
     - pattern at every corner
   * - 8.4
     - The isolation devices' turn-off kicks rblref and moves the decision
       toward a 1, up to 8.6 mV at ff and 1.32 V in a deck with the wire
       budgets, which a cell on its own sources does not see.
     - minor
     - The margins are read at the latch's private nodes in the bitline
       bench, with sixteen drawn cells on rblref.
     - bitline (split_low_mv, split_high_mv)
   * - 8.5
     - A copy of each column's chain, sixteen times the size, is 15 ps to
       60 ps later than the chain it replaces, and the block benches had no
       source for sae_late and sae_late_b.
     - minor
     - The row decoder drives the buses; sense_offset takes them from a copy
       of its drivers loaded with fifteen more columns.
     - rowdec; sense_offset
   * - 8.6
     - The rowdec bench, the controller's slack with more load on ref, and
       the array's checks were not in the list.
     - minor
     - All run in CI; ref is buffered in the row decoder for the columns.
     - rowdec; flow; bagel_array
   * - 8.7
     - A shared rd footer joins q_b and q_i while set and reset are both high
       in a refresh near balance, and flipped Q in up to 59 of 200 mismatch
       samples at fs (decks of the Q latch).
     - serious
     - One footer for each side.
     - the same decks (0 of 200); wake; pattern
   * - 8.8
     - With grouped read fire the replica's wordline led the real rows, and
       RWL to SAE fell by 6 % to 22 % (decks of the row decoder).
     - serious
     - The replica is driven through a NAND of the group size with three
       rows' gates as its load.
     - rowdec (RWL to SAE); bitline
