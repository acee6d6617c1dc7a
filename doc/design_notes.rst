Design notes
============

Each entry records a failure met while building the macro, its cause and the
fix.

Controller and logic
--------------------

Reset test saw unknown outputs
   The Icarus reset test first counted eight unknown controller outputs after
   100 ns with PD high. The testbench gave PD its value in the declaration,
   which raises no edge, so the RTL's asynchronous reset never fired, while
   the kit flops in the netlist reset on the level. The testbench now drives PD
   high from an initial block at time zero, as a reset source does.

Refresh timer costs read current
   The refresh timer, its request flag and the row counter took the
   controller from 334 to 900 MOS devices and the read current at tt from
   166.2 uA to 189.1 uA (read_power, signoff sim, extracted array), all of
   the rise on VDD outside the header. The timer's upper bits and the row
   counter run on kit clock gates, so only bit 0, the request flag and the
   two gates see every edge. A ripple counter would save about 4 uA by the
   Liberty figures, but its stages would be clocked from flop outputs, which
   the stock flow leaves untimed. The power-down current at tt and 85 C rose
   from 0.145 uA to 0.203 uA.

Refresh wordline check passed with a wordline missing
   The first check in the pattern bench added each wordline's verdict to a
   running count. With one vector missing, ngspice skipped that line and
   still printed 0, which a unit test that leaves out one wordline showed.
   The count is now one sum of every wordline's verdict, so a missing
   wordline leaves it undefined and no figure is printed.

Wordline peaks printed as figures
   Measuring the 32 wordline peaks with meas printed each of them, and
   signoff recorded them all as figures. The peaks now come from vecmax over
   the simulator's own time points, masked to the refresh cycle.

Refresh case could not see the sense latch
   Before the refresh between the walks, the sense latches held 0xAAAA from
   the walk up's last read (row 15), which is also row 0's content, so a
   refresh that failed to set the sense latches would still have written the
   right word back. A short deck with the request period cut to 4 cycles,
   run once at each corner and not committed, refreshed row 0 while both the
   sense latches and the data flops held another word, and read 0 errors and
   no stray wordline at all five corners. The pattern bench now reads row 1
   (0x5555) just before the idle cycle, so both the sense latches and the
   data flops hold the word that row 0 does not.

Logic bench let two slips through
   Dropping ``& ready`` from the command decode, and swapping the timer and
   serve branches of the refresh request, each gave 0 failures in the logic
   bench, because no command stood on the pins at a wake and random traffic
   never held a request through the 31 reads that make it coincide with the
   next one. The bench now wakes twice into a command (a write and a read),
   and three times, plus once after the wakes, holds a request through reads
   up to the edge before the next one falls due and then expects two
   refreshes. On copies of the controller the first slip gave 5 failures and
   the second 334, and the clean controller gives 0 failures in 16 466 Q
   checks and 507 refreshes (`signoff sim signoff/bagel_store.toml logic`,
   commit 9fc2764). The swap is planted as tests/faults/refresh_priority.patch,
   which a copy of the project with the patch applied fails with the same 334
   failures, and the planted row counter fault now gives 787.

Logic bench hung in a wake
   The first version of the wake sequence wrote a word and read straight
   after it. The read task picks only rows already written, and was called
   before the write's edge, so it searched an empty set in zero simulated
   time and the bench never ended. The wake sequences are now followed by
   mixed traffic, whose first command is a write.

Read path
---------

SAE long after the bitlines had discharged
   The first whole-macro read at tt fired SAE 0.9 ns after RWL, from a replica
   wordline and four long-channel inverters, while a stored high had already
   pulled rbl to ground within 0.7 ns and rblref had fallen to 0.2 V. The PMOS
   isolation devices then held both private nodes near one threshold above
   ground and left the latch 80 mV to decide on. The same bitline at ss lost
   1 V within 0.35 ns of RWL, so no gate chain could hit the window at every
   corner. The read device is now 0.8 um long, SAE comes from a replica
   bitline, and the latch tail follows the isolation devices by two gates.
   The access deck, run directly in ngspice at the five corners on the
   schematic with these cells, gave 0 errors and access times of 2.18 ns
   (tt), 3.30 ns (ss), 1.68 ns (ff), 2.62 ns (sf) and 2.00 ns (fs); at SAE
   rbl and rblref differed by 150 mV to 330 mV on both sides, and the latch's
   private nodes by about 150 mV at ss, sf and ff. The signoff run gave
   3.32 ns at ss.

Whole-macro runs stop with timestep too small
   The pattern and read_power benches stopped at tt with "timestep too small"
   about 2 ns after a clock edge, and shorter copies stopped in a write cycle
   and just after wake, always naming the clock pin. These attempts were made
   on a 60 ns to 90 ns copy of the failing deck, each run once:

   * gear integration with rshunt 1e12, with gmin 1e-15, or with 50 NR
     iterations a step: stopped at the same instant;
   * plain trapezoidal integration: the 50 ohm input nodes rang by a fraction
     of a millivolt from step to step and the run stopped at wake;
   * damped trapezoidal integration (xmu 0.45) with a 1 nA current tolerance:
     passed the short copies, and the whole-macro benches use it;
   * the capture flops on their own branch of the clock, or 50 fF on the
     clock pin: each passed the read_power copy that had stopped, and the
     benches now have both (the flops on their own 50 ohm branch and 17 fF of
     route on every pin);
   * gear or damped trapezoidal integration at reltol 1e-4: passed the
     short copies at 2.3 times the cost, but a whole pattern run at tt had
     not finished after 40 minutes on a loaded machine.

   With all of this the first whole signoff run still stopped in every
   pattern run (tt at 741.6 ns, ff 781.3 ns, ss 222.6 ns, sf 125.6 ns, fs
   261.6 ns), in read_power at tt, in wake at ss and fs, and in 5 of the 80
   sense samples, each time naming the clock pin and each time close to a
   sense event.

   The stop was then reproduced at the same instants and traced. It is not a
   matter of the solver or of leakage: the stopping sense sample stopped at
   the same instant with KLU and with the sparse solver, with gmin 1e-10 and
   with the kit's induced gate noise switched off. The last accepted step
   carried every sense amplifier's sae_late_b from 1.06 V to 0.13 V and its
   tail from 1.07 V to 0.03 V in one 51 ps step while the latch had begun to
   regenerate, and from that state no step converged. With the default trtol
   of 7 the step control lets such an edge through in one or two steps, and
   Newton needed 10 to 27 iterations a point there. With trtol=1 the damped
   trapezoidal rule takes 4 to 5 iterations a point, so a run costs about
   the same number of iterations a nanosecond. trtol=3 still stopped the ss
   pattern at 31.9 ns.

   Damped trapezoidal integration with trtol=1 is now the one simulator
   setting, in the configuration's [spice] options, and no deck sets its
   own. With it every stopping case that was tried ran to its end, and the
   64-cycle pattern bench ran with 0 errors at tt and ss (signoff sim, the
   schematic array).

Pattern at ss stops on the extracted array
   In the CI run of a80d21f the pattern bench at ss, with the extracted array
   and the replica loads of the drawn lines, stopped with "timestep too
   small" at 542.6 ns, 2.6 ns after the rising edge of the third read of the
   walk down, which is where SAE fires at ss. The other four corners ran to
   their end with 0 errors, and so did the same bench at ss on the schematic
   array with the earlier replica loads. As before, ngspice named the clock
   pin, and the steps just before the stop reported singular matrices at a
   write driver's select node, a cell's read-stack node and a shifter's
   internal node. Copies of the failing run, each once at ss:

   * rshunt 1e12 added to the committed options: stopped at the same instant;
   * abstol 1e-10 and vntol 1e-7: stopped earlier, at 242.7 ns, again at the
     SAE of a read;
   * gear integration with trtol=1 and reltol 1e-3: ran to its end with 0
     errors, in 98 709 iterations against about 70 000, 41 % more;
   * damped trapezoidal integration at reltol 1e-4: had not finished when the
     bench's 60-minute limit ended it.

   Fix: the pattern deck alone sets gear integration, with the reason beside
   the option, and its time-out is 80 minutes. The other benches keep the
   damped trapezoidal setting of the configuration, under which every one of
   them ran to its end at every corner. In the CI run of 5b9d71e the pattern
   ran to its end at all five corners with 0 errors.

Wake, standby and one sense sample stop after the later SAE
   In the clean-clone CI run of 9eb08b5, the first with the drawn precharge
   row, the retimed controller and row latches and the larger replica
   capacitor, three runs stopped with "timestep too small", each naming a
   clock or control pin: wake at sf at 31.48 ns (the read after the first
   write that follows the wake), standby at tt and 85 C at 421.4 ns, and
   sample 24 of the sense bench at ss at 37.34 ns. The wake deck still
   printed figures from its truncated vectors (t_ready_ns 30.05 and
   errors 0), which signoff voids because ngspice reported the stop. Copies of
   the three failing decks with gear integration and the same trtol ran to
   their end: wake at sf with READY 5.60 ns after release and 0 errors,
   standby with 0.203 uA (0.170 uA with the clock stopped), and the sense
   sample with 0 wrong decisions. Fix: the wake, standby and sense decks set
   gear integration, with the reason beside the option, as the pattern deck
   does. Gear costs about 40 % more Newton iterations in those runs.

Sense bench operating point failed at ss
   In the first sense runs at ss, 9 of 40 samples failed at the operating
   point with every node at nan, and the bench still printed wrong = 0 for
   them. Only femtoampere leakage sets the storage nodes' level, so the
   operating point had no well-defined solution; runs without the bit cells
   converged. The bench now sets the storage nodes to 0 with .ic, and every
   figure is built only from measured values, so a failed run prints none.

A weak high read as 0 at ss with the fast cell
   With the minimum-length read device and SAE from the replica wordline,
   one of 40 sense samples at ss decided wrongly (sample 26, a latch split of
   8.7 mV), because rblref sat near 0.58 V at SAE, where the isolation devices
   stop passing. A MIM capacitor on each dummy cell fixed that case, and the
   delayed latch tail made it worse (4 wrong in 13 samples) on the fast cell.
   Both were superseded by the long read device, on which the delayed tail
   passes: the bitline bench gives at least 111 mV between rbl and rblref on
   both sides at SAE at the five corners, ss at 85 C and ff at 1.08 V, and
   neither sd nor Q moves by more than 4.2 mV when SAE falls.

Offsets held through the precharge stopped the sense bench
   With the sense bench's offsets held through the low phase, the bitlines sat
   100 mV above vdd and samples stopped with "timestep too small". The offsets
   now apply only from RWL to the falling edge. A copy of the bench at
   reltol 1e-4 ran 40 of 40 samples at tt and at ss with no wrong decision
   (resolved 116 mV to 162 mV at tt and 51 mV to 56 mV at ss), at about 65 s
   a sample against 40 s; it is not the committed bench yet.

Row decoder
-----------

Power-down did not turn the wordline off at once
   With the first shifter, WWL fell 1.1 ns (tt) and 1.23 ns (sf) after PD
   rose, no sooner than the pulse timer would have ended it (rowdec_pd at tt
   and sf). PD pulled only the shifter's y node low, while WWL follows x,
   which rose through the weak 0.3/0.6 um load. At ss and 85 C the set
   device also stayed on for 465 ps until PD had passed the NOR and NAND of
   the pulse path. A shared power-down level shifter now drives an hv PMOS
   pull-up on every x node, PD is buffered on VDD, and pd_b gates the pulse,
   which brings PD to WWL low to 0.41 ns to 0.95 ns (rowdec_pd, every corner
   and ss at 85 C). Driving WWL from y through two stages was also tried: it
   turned off in 0.4 ns to 0.7 ns but turned on up to 0.55 ns later, which
   would have pushed the write end at ss and 85 C past the 5 ns low phase.
   Stronger cross-coupled loads failed at sf, where a 1.08 V NMOS gate could
   no longer flip a 0.5/0.45 um load.

Write window past the next edge at ss and 85 C
   After the power-down change, wen stayed high past the next rising edge at
   ss and 85 C, for 16 errors and a write end of 4.93 ns (rowdec). The start
   of the pulse was slowed by the series PMOS of a NOR gate (225 ps), the row
   NAND (250 ps) and a slow replica sense. A NAND3 and inverter, larger row
   gates, a new wen path and a retuned pulse timer give 4.65 ns.

Row decoder bench too weak
   The first rowdec bench walked only four rows, drove its inputs from ideal
   sources at a fixed delay and loaded pclk with 34 um of gate against 6.3 um
   in the macro. It now walks all sixteen addresses from kit flops clocked by
   the bench clock, with the real loads of every output.

Write driver and power block
----------------------------

Hold at sf with two delay cells
   With the kit-cell column, the wdrv bench at sf counted four errors, because
   the data flop took the new D at both hold edges. D reached the flop only
   0.07 ns after a wclk that was already at its 0.95 ns bound plus the 0.2 ns
   margin, since the delay cells are faster at sf than at ss while the bound
   is the slow corner's. Three sg13g2_dlygate4sd3_1 cells then left 0.24 ns
   of hold slack at sf and 0.42 ns at ss (wdrv, schematic). The hand-written
   column below replaced them.

Kit-cell write driver too costly to simulate
   The kit-cell column (three delay cells, a reset flop with its reset tied
   off, a mux, a NAND and an inverter) was 74 devices, 1184 of the macro's
   whole-macro simulation cost. It is now 34 hand-written devices: a hold
   delay of three 0.8 um inverters and a short output stage, a master-slave
   flop of pass gates with 1 um keepers, a pass-gate refresh select, and a
   NAND and four-finger inverter at the kit inv_4's strength. The wdrv bench
   ran in 15.5 s at tt against 22.7 s, at the same number of time points.

Slave not written at ss
   The first hand-written flop (30 devices) held dq high at ss, for 7 errors
   in the wdrv bench. The slave node reached only 0.34 V, because the master
   inverter's 0.3 um PMOS, through the slave's pass gate, could not overcome
   a 0.15/0.5 um slave keeper at 1.08 V and 0 C. The master inverter is now
   0.3/0.6 um, the pass PMOS 0.45 um and the keepers 1 um long.

Data window shrank at ss and 85 C
   With two long delay stages the first stage's output took about 1.5 ns to
   swing, so the 1.7 ns data window came out short and late, and the bit
   captured at the setup edge was lost (wdrv at ss with temp=85, 3 errors).
   Shorter gates did not help. Three 0.8 um stages and a short output stage
   keep the window, at four more devices.

Operating point failed for one delay sizing
   A trial two-stage delay with 1.15 um gates stopped at sf with "Transient
   op failed, timestep too small" and every node at nan. The same circuit
   with 1.2 um to 1.3 um gates converged, and so did the final netlist in
   every run. The cause was not found.

Wake missed at ss with a thick-oxide header
   The first power bench at ss brought vddp up in 9.2 ns and the bitlines in
   11.46 ns, over the 11 ns that the wake rule allows. A thick-oxide PMOS with
   1.08 V of gate drive is weak, and 1600 um of it with a three-stage
   thick-oxide driver was still too slow. The header is now a 60 um thin-oxide
   PMOS driven by one inverter, which gives 3.0 ns and 7.56 ns at ss.

Standby figure held the header's turn-off
   The same run read 283 nA in power-down at ss. The old driver needed about
   30 ns to turn the header off, so header and clamp current still flowed
   inside the measurement window. The fast driver and a window that starts
   38.5 ns after PD rises fixed it; the leak is taken between clock edges.

Droop after the header change
   With a 40 um thin-oxide header and the old 500 um2 decoupling device, the
   vddp droop at ss rose from 22 mV to 51 mV, because the gate of the large
   old header had acted as about 3 pF of decoupling. The decoupling device is
   now 750 um2 and the header 60 um, for 35 mV to 46 mV of droop under a load
   about twice the expected read current.

Slow power bench
   The power bench took 193 s at tt because it ran 200 ns at a 5 ps step. It
   now runs 165 ns at 50 ps, in 34 s, and its figures agree with a 20 ps run
   to 1.5 ps.

Controller flow
---------------

The controller is taken through the stock OpenROAD flow by flow/run.sh. One
run took 37 s of wall time with two threads on an otherwise idle machine, and
48 s to 56 s on one thread beside a CI run. The two timing sessions take about
a second of it, and two runs gave the same routed layout. The routed block
has 30 cells on a core 58 um wide, inside a die of 95 um that leaves room
for the power ring.

Power grid did not fit the core
   At 30 % utilisation the core was 41.8 um wide, and the platform's grid
   stopped with PDN-0185, because its pair of TopMetal1 straps spans 40 um
   from an offset of 13.6 um. The core is now set by 15 % utilisation.

Cells kept with dont_touch broke three steps
   Marking the RTL's delay cells, clock gate and write clock driver
   dont_touch left their supply pins out of global_connect (ODB-0383), stopped
   the tree builder from moving the clock gate's CLK pin (ODB-0370), and
   stopped hold repair with RSZ-3009 when it tried to buffer an input port
   whose only load was a kept delay cell. Without it, timing-driven global
   placement removed all eight buffers (RSZ-0026), the six delay cells and
   the write clock driver among them. The flow now runs without dont_touch,
   with timing-driven placement and port buffering off. The repair after
   global routing still replaces the ce and we delay cells with its own hold
   buffers, so the routed netlist differs from the Yosys netlist that the
   benches simulate, while meeting the same constraints.

Clock tree latency against the row decoder
   The first routed block missed the decode budget on rd by 0.09 ns at the
   slow corner, because the tree builder put three buf_2 stages, 0.33 ns,
   ahead of the registers: a root and two leaves, behind a buffer that gives
   the registers a branch apart from the clock gate. With
   -no_insertion_delay the registers and the gate share one tree, which
   left -0.04 ns with buf_2 stages. With buf_8 stages the slack is 0.016 ns
   at the slow corner (rd) and 0.048 ns at the fast one (wclk).

Array layout
------------

The array is drawn by layout/bagel_array.tcl from Magic's kit device
generators. The cell is 4.3 um by 4.3 um, the array with its reference column
and a ring of edge dummy cells 84.9 um by 77.4 um. The figures below come from
`signoff run signoff/bagel_array.toml` on the extracted layout.

Each column carries three Metal3 tracks over the whole array height, at these
offsets from the column's left edge (column c at x = 4.3 (c + 1) um, the
reference column at 73.1 um):

=====================================  ==============
track                                  x (um)
=====================================  ==============
rbl, rblref in the reference column    0.28 to 0.48
vss shield                             1.00 to 1.20
wbl, vdd in the reference column       1.50 to 1.70
=====================================  ==============

The rbl and wbl ports are labelled at the bottom edge at 0.38 um and 1.60 um.
The shields are tied to vss by Via2 onto the dummy wordline tracks of both
edge rows, and the edge columns carry the same three tracks, all on vss.
The cell's wbl via stack reaches its track through a Metal2 jog from
0.92 um to 1.75 um, between the rwl and wwl tracks.

Read margin of the array bench (`signoff run signoff/bagel_array.toml`,
this worktree's run, extracted array, rbl against rblref 0.5 ns after RWL):

======  ===========  ===========
corner  high side    low side
        (mV)         (mV)
======  ===========  ===========
tt      204.4        191.0
ss      111.0        112.9
ff      260.3        236.6
sf      126.4        132.7
fs      242.8        218.2
======  ===========  ===========

DRC and LVS are clean, every kit-rule row measures 0 and the reference
width fault fails LVS.

LVS mismatch on every capacitor
   The schematic put the storage node on the MIM top plate, but TopMetal1's
   1.64 um width and space leave no room inside the pitch to bring each
   cell's top plate down to its devices. The storage node is now the Metal5
   bottom plate and vss the TopMetal1 strip of each row, and the schematic
   names the plates in that order. The kit's cap_cmim model is a series R and
   C, so no simulation changed.

Cell larger than planned
   The plan estimated 4.0 um by 3.5 um. The Metal5 plate must reach 0.6 um
   past the MIM (MIM.c), which makes it 4.03 um square, and wide Metal5
   plates need 0.24 um between them (Mn.e), so the pitch is 4.3 um both ways.
   The extracted lines carry 15.9 fF (wwl), 17.9 fF (rwl), 15.3 fF (wbl) and
   15.4 fF (rbl and rblref) against the 11.9 fF and 9.5 fF that the schematic
   benches had assumed. The sense and bitline benches now load their lines
   with the extracted figures. The replica bitline in bagel_rowdec still
   carries the earlier 9.4 fF wire estimate, so SAE fires somewhat early
   against the drawn bitlines. The array bench still measured at least
   139 mV between rbl and rblref on both sides 0.5 ns after RWL at every
   corner (139.0 mV at sf, 141.5 mV at ss).

Neighbouring storage plates couple
   Each Metal5 plate couples about 0.76 fF to each vertical neighbour, about
   4 % of the node. A neighbour written from 1 to 0 moves a held node by about
   50 mV by this estimate. The retention and pattern benches, which run the
   extracted array, include the effect.

Substrate tie under the minimum area
   A 0.3 um square tie failed Act.d and pSD.k. The tie is now 0.7 um by
   0.3 um.

Strap vias at the bottom row
   The TopVia1 stack of the vss strap sat 0.39 um from the TopMetal1 edge
   (TV1.d) and its TopMetal1 stuck out of the bar (TM1.a). The stacks moved
   0.65 um up.

Magic exits 0 after a failed script
   A script error left an old GDS in place and a zero exit. The layout target
   now removes the GDS first and requires the script's closing line in the
   log.

Rule measurement missed a notch
   The first wide-line spacing measurement, a two-layer separation check as
   in the kit's deck, missed a notch inside one wide line. It is now a
   single-layer space check that counts only pairs whose run beside the wide
   part is above the limit.

Read bitline coupled to its write bitline
   The first drawing ran wbl 0.49 um beside rbl on Metal3 with nothing
   between, so 6.59 fF of rbl's 15.37 fF was to its own wbl and a falling
   wbl moved a floating rbl by about 0.3 V. A vss shield now runs between
   them and wbl moved right, and the reference column has the same shield
   between rblref and its vdd track. The extraction (`signoff extract
   signoff/bagel_array.toml bagel_array`, capacitance only) before, on
   fdc2e92, and after:

   ====================================  ========  ========
   line and neighbour                    before    after
                                         (fF)      (fF)
   ====================================  ========  ========
   rbl7, total                           15.37     14.98
   rbl7 to wbl7                          6.59      0.08
   rbl7 to wbl6                          0.77      0.91
   rbl7 to each rwl                      0.11      0.11
   rbl7 to each wwl                      0.04      0.04
   rbl7 to a storage node, largest       0.07      0.06
   rblref, total                         15.36     15.00
   rblref to the vdd track               6.56      0.04
   rblref to wbl15                       0.77      0.91
   rblref to each rwl                    0.11      0.11
   wbl7, total                           15.33     23.03
   wbl7 to each of its storage nodes     0.15      0.17
   ====================================  ========  ========

   No switching line now couples more than 0.91 fF to rbl or rblref, and
   rbl is back near the 15.4 fF that the replica bitline and the sense
   bench assume. wbl carries 50 % more, mostly to the shield.

Read margin lost with the shield
   With the shield 0.24 um from rbl (shield at 0.72 um, wbl at 1.16 um) rbl
   carried 23.2 fF, and the array bench gave 67.3 mV on the high side at ss
   and 79.9 mV at sf. Part of the earlier margin had come from the
   coupling itself: the bench lowers the weak-high columns' wbl 0.4 ns
   before RWL, and the precharge device cannot restore rbl in that time, so
   the unshielded layout started the weak high lower. A copy of the ss deck
   on the fdc2e92 extraction gave 160.5 mV there, with the weak-high rbl at
   0.761 V at the sample against 0.852 V with the shield. The shield moved
   to 0.52 um from rbl, which brought rbl to 14.98 fF (78.2 mV high, 145.7 mV
   low at ss), and the reference read device was narrowed from 0.3 um to
   0.22 um, which centres rblref between the weak high and the 0 at ss. A
   width of 0.25 um gave 98.2 mV and 125.7 mV at ss. The planted fault now
   draws 0.15 um against the schematic's 0.22 um.

Reference width cannot serve both read-margin rows
   With the 0.22 um reference read device the bitline bench at ff and
   1.08 V gave 86.3 mV on the low side (`signoff sim
   signoff/bagel_store.toml bitline --corner ff`, this worktree's run),
   below the 100 mV of read_margin_low_supply, which had 119.2 mV before
   the shield. The array bench at ss wants a slower rblref and this row a
   faster one. Copies of the two decks with the reference devices changed
   in the extraction gave:

   ======================  ====================  =========================
   store and read width    array, ss, high side  bitline, ff 1.08 V, low
   (um)                    (mV)                  side (mV)
   ======================  ====================  =========================
   0.4, 0.22 (drawn)       111.0                 86.3
   0.4, 0.25               98.2
   0.4, 0.26                                     103.0
   0.4, 0.30               78.2                  117.9
   0.2, 0.26               110.8                 90.0
   0.2, 0.28                                     95.8
   0.15, 0.30              96.7
   ======================  ====================  =========================

   No read width meets both, and a narrower storage device helps by only a
   few millivolts. Two effects make the rows disagree. The array bench
   samples at a fixed 0.5 ns after RWL, while SAE fires 0.90 ns after RWL
   at ss in the bitline bench, and at SAE the rising edge lifts the shared
   rblref by some 27 mV, which the bitline bench counts against the low
   side. The drawn width keeps the array row met, and read_margin_low_supply
   is open until the reference tracks the cell better over the corners.

Rule measurement split a run at a jog
   The wide-line check asked KLayout's space check for pairs with a
   projection above the run, so a run broken by a 5 nm jog in either edge
   was two short pieces and measured 0, and no test failed when the run
   condition was relaxed to any length. The check now takes every pair
   under the space, turns the part beside the wide line into a strip,
   merges touching strips and counts each piece longer than the run. Tests
   cover a line widened over 0.95 um and 1.05 um beside a long neighbour, a
   5 nm jog, and two runs apart.

Precharge layout
----------------

layout/bagel_precharge.tcl draws the seventeen devices of
cells/bagel_precharge.spice as one row at the array's pitch, 81.7 um by
4.4 um, whose origin sits at the array's origin in x. Each device lies under
its column with its drain at 0.38 um from the column's left edge, where a via
stack lifts it to the rbl track on Metal3. The track crosses the row from edge
to edge, so that the array above and the sense amplifier below meet it at the
same place, and the rbl and rblref pins are labelled at the top edge (at
4.3 (c + 1) + 0.38 um, rblref at 73.48 um). pclk runs as a Metal1 bus
along the top and vddp along the bottom, over an N+ tap strip in the row's one
NWell, which ends 0.8 um below the top edge. The row uses Metal1 to Metal3
only. It holds no substrate tie, since it has no NMOS.

wbl passes over the precharge row and the sense amplifier on Metal4, drawn
with the column's assembly. Its coupling to rbl, pclk and the sense
amplifier's nodes there is not simulated until the column is extracted as a
whole.

The extracted pclk bus carries 11.7 fF (6.0 fF of it to vddp), which replaces
the 11.9 fF wire estimate in cells/bagel_store.spice, and each rbl 0.53 fF.
`signoff run signoff/bagel_precharge.toml` (this worktree's run) is clean in
DRC and LVS and gives these restore times, from the falling clock edge to a
fully discharged rbl15 within 50 mV of vddp. The bench drives pclk through
the row decoder's two pclk inverters from a 50 ohm source with 100 ps edges,
and loads the row with the extracted array and the sixteen sense amplifier
inputs:

======  ============
corner  restore (ns)
======  ============
tt      0.765
ss      1.145
ff      0.560
sf      0.863
fs      0.776
======  ============

Sense amplifier layout
----------------------

The sense amplifier is drawn by layout/bagel_sa.tcl from Magic's kit device
generators as one column of cells/bagel_sa.spice at the 4.3 um pitch. The cell
is 4.3 um by 16.45 um, and its nwells reach 0.35 um past each side, where they
merge with the neighbour's. From the top edge the rows hold the sae_late_b bus
(Metal1), a vddp rail and the sae bus (Metal2); one row of the isolation
devices, the loads and the header; the rblref bus on Metal3 under that row;
the latch pair in two rows; the tail between the pair's lower gate lines with
sae_late on Metal3, and the set and reset inverters beside them; the sense
latch with the refresh bus between its rows; the Q latch, with its rd footers
in the nmos row; the vdd rail; and the output stage with a vss rail at the
bottom edge. Each net therefore runs between neighbouring rows only, and no
vertical lane carries a bus. The cell uses no Metal4, so the write bitline
passes over it; a Metal4 line at x = 1.5 um to 1.7 um couples 0.018 fF to bit
and 0.019 fF to ref.

==========  ==================================================
port        layer and place
==========  ==================================================
rbl         Metal3 at x = 0.38 um, entering at the top edge
rblref      Metal3 bus under the isolation row
sae         Metal2 bus near the top edge
sae_late    Metal3 bus over the tail
sae_late_b  Metal1 bus at the top edge
rd          Metal2 bus across the Q latch
refresh     Metal2 bus across the sense latch
vddp        Metal1 rails across the cell, two pieces
vdd         Metal1 rail across the cell
vss         Metal1 rails across the cell, three pieces
q           Metal2 at x = 1.895 um, at the bottom edge
sd          Metal3 at x = 4.195 um, at the bottom edge
==========  ==================================================

The rails of vddp and vss are not joined inside the cell, so its
configuration lists the supplies as joined by the level above, and the column
assembly must strap them. Benches probe bit, ref, set, reset, q_i, q_b
and sd_b inside each instance, so these nets, and tail and head, are labelled
on metal in the top cell and keep their names in the flat extraction.

The latch pair is 1.0 um by 0.3 um a side, split into 0.5 um fingers in two
rows on a common centroid: bit's fingers top left and bottom right, ref's top
right and bottom left. The row ends sit on the tail's diffusion, and a dummy
gate beside each end reaches round to the tail strap, so the dummies are
shorted, LVS drops them, and their diffusion loads neither bit nor ref, which
hang on the bitlines while sae is low. Each upper gate line takes its net from
a poly branch under the other side's drain lane, and each lower drain climbs
in Metal2 over the far gate line. The isolation pair, the loads and the header
(two 0.15 um fingers) are mirrored about the cell's centre, and a Metal3 tab
over ref's drain lane evens sae_late's coupling to the two sides, which moves
the offset by about 200 mV for each fF of difference. The Q latch's two halves
repeat each other, so q_b and q_i cross in the middle and every gate line runs
straight between its nmos and pmos rows, and each half keeps its own rd footer.

The extraction holds 46 devices against the schematic's 36: each pair side in
two fingers counted as two devices, four shorted dummies, the tail, the
header and the footers' halves in fingers. The wire below is the sum of the
extracted capacitors on each net (`signoff extract signoff/bagel_sa.toml
bagel_sa` on commit 05c5274), beside that of the first drawn cell, which the
macro's read current could not carry.

==========  =============  ===============
net         wire (fF)      first drawn
                           cell (fF)
==========  =============  ===============
bit         2.27           6.47
ref         2.30           6.59
tail        1.84           1.76
sd          1.83           7.00
q_i         1.46           2.46
sd_b        1.30           2.70
set         1.27           7.36
reset       1.28           7.20
q_b         1.28           3.93
rd          1.20           1.81
refresh     1.17
sae         1.16           3.91
sae_late_b  1.04           3.15
sae_late    0.77           2.75
head        0.65           0.89
rblref      0.60           1.36
q           0.56           0.98
rbl         0.49           1.25
==========  =============  ===============

Bit and ref are within 1.3 % of each other. The first cell also carried
sae_b (1.47 fF), set_g and reset_g (2.15 and 3.25 fF), whose devices the
present schematic no longer has.

The offsets and the bitline, read-current and model figures of the macro
with this cell are in the README and the datasheet, from the CI run.

Latch offset of -93 mV in the first drawn cell
   The first cell passed LVS but decided only beyond -82 mV to -100 mV at
   every corner (0.03 mV on the schematic at tt). Its lanes put sae_late
   beside bit for 11 um (2.9 fF) and sae beside ref for 8 um (1.7 fF), both
   switching as the latch samples. The lanes were reassigned mirror-wise
   about the centre (set beside bit, reset beside ref, the tail or sd_b
   between), which brought it within 6.6 mV at every corner.

Shorts that the layout's own check could not see
   Two Metal2 cut pads in the loads' row overlapped a neighbouring Metal2
   track, joining bit to ref and sae_late_b. Magic's DRC sees overlapping
   Metal2 of two nets as one shape; LVS found it. The drains now step down
   in Metal1 to tracks of their own.

Dummies on vss not dropped
   The pair's dummy gates first went to vss. Drain and source of each dummy
   are one node, but LVS kept the dummies and counted two nmos more than the
   schematic. Each dummy's gate now ties to that node as well.

Rails of one supply in pieces
   The rails of each row pair are not joined inside the cell, and signoff
   reported the ports vdd, vss and vddp open. The configuration lists them
   as joined by the level above.

Kit DRC after a clean Magic check
   KLayout's deck found three substrate ties under the pSD area (pSD.k,
   0.25 um2) and the Metal3 plate 0.21 um from the rbl lane where a wide
   line needs 0.24 um (M3.e). The ties grew to 0.6 um by 0.5 um or were
   removed, and the plate moved out.

rblref wire of 45 fF
   The first bus sat 0.26 um from its vddp tracks over a Metal1 plate and
   under a full-width Metal3 plate, 2.8 fF a cell. Without the Metal1 plate,
   with the Metal3 plate only where the write bitline crosses, the tracks
   0.8 um off and the vddp well ended below the bus, it is 1.30 fF a cell,
   still over the budget.

Private nodes long beside other lanes
   The first cell placed the sense latch's nmos between the pair and the set
   and reset inverters and its pmos between the loads and the isolation
   devices. Bit and ref ran as Metal3 lanes 14 um long beside the set, reset
   and sd_b lanes and carried 8.1 fF and 8.7 fF a cell. While SAE is low each
   ref node hangs on rblref, so sixteen cells put about 139 fF on rblref,
   which then fell too slowly. The low-side margin of the bitline bench at ff
   and 1.08 V fell to 41.6 mV, against 119.2 mV with the schematic sense
   amplifier. The sense latch now sits below the latch tail, its pmos in a
   vddp well of its own, and bit and ref end at the isolation devices 9 um
   from the pair.

Offset of 22 mV once the sense latch moved
   With the sense latch gone from the private span, the set and reset lanes
   ended at their inverters, and above them the sae lane faced ref and the
   sae_late lane faced bit with nothing between. The offset went to 17.9 mV
   to 26.0 mV across the corners (`signoff run -j 1 signoff/bagel_sa.toml`
   at commit 4d07415). Vddp shields in the set and reset positions, ref's
   drains moved off the vss rail and the three trims brought it within
   1.67 mV. Ngspice runs of the offset bench's deck at tt on copies of the
   extracted netlist, with one net's coupling made equal on bit and ref at a
   time, showed sae to weigh most, about 150 mV for each fF of difference,
   since it switches as the isolation devices close.

Drawn cell too costly for the macro
   The first drawn cell, 4.3 um by 27.96 um, passed DRC, LVS and its offset
   row on its own, but in every whole-macro bench read_power at tt read
   264.1 uA against the limit of 200 uA (`signoff sim -j 1
   signoff/bagel_store.toml read_power --corner tt` on commit 04fd3d1 with
   the cell's layout key), against 196 uA with the schematic cell. Its lanes
   ran most of its height, so the sae chain, the tail, the latch nodes, set,
   reset, the read gates and the sense latch switched 47 fF of wire in each
   column every read, and its ref nodes hung about 105 fF on rblref while SAE
   was low (bitline bench margin_low_mv 33.0 mV at ff and 1.08 V).

   Two earlier attempts did not mend it. A third drawing with the isolation
   devices, loads and pair in two adjacent bands left 4.3 fF to 4.9 fF on bit
   and ref (not committed). A retune of the reference read device (0.52 um)
   and the replica capacitor (4.5 um) met the bitline row at 122.0 mV, but
   the array bench with the drawn cells fell to 83.4 mV at ss and 96.2 mV at
   sf, because the latch node and the pair dummies' diffusion (about 2 um2 a
   side) loaded each rbl.

   Fix, in three parts. First, the circuit switches less in a read: the
   tail and header chain moved into the row decoder as shared buses, the
   sense latch is written only in refresh cycles, the Q latch is written
   through rd footers with no read gates, the tail, header, sense latch
   pull-ups and output stage shrank, and the read wordlines fire by groups
   of four rows. Second, the cell was redrawn in rows that follow the signal
   flow, 16.45 um tall, with the pair's dummies on the tail's diffusion, so
   bit and ref carry 2.3 fF and no other switching net more than 1.9 fF.
   Third, the replica capacitor grew from 3.9 um to 4.2 um square for the
   drawn ref nodes. These read-current figures at tt come from copies of the
   composed read_power deck (not committed), averaged from 100 ns to 140 ns:

   ==============================================================  ===========
   circuit                                                         read (uA)
   ==============================================================  ===========
   first cell's schematic, estimated sae and rd wires              196.2
   shared tail chain and refresh-gated sense latch, schematic      187.0
   the same with each cell net loaded to a drawn-wire budget       211.6
   (bit, ref, set, reset, sd, q_b 2.5 fF; others 1.5 fF)
   Q latch on rd footers without read gates                        205.1
   smaller tail, header, sense latch pull-ups and output stage     198.0
   read wordlines fired by groups of four rows                     195.6
   row decoder's tail and header drivers scaled to the buses       193.5
   ==============================================================  ===========

   A replica sense inverter cut off once SAE is latched was also tried and
   saved nothing (212.3 uA against 211.6 uA), so it was not kept. With the
   redrawn cell in every bench, read_power at tt read 186.8 uA with the
   3.9 um replica capacitor and 187.6 uA with the 4.2 um one, with 0 errors
   (signoff sim on the tree of commit 05c5274, whole window). The bitline
   bench at ff and 1.08 V gave margin_low_mv 103.3 mV with the 3.9 um
   capacitor and 114.7 mV with 4.2 um (169.6 mV and 185.7 mV at ss).

Q latch flipped by a refresh near balance
   In the plan the Q latch's two pull-downs shared one rd footer. In a
   refresh whose bitline sits near rblref, set and reset are both high for up
   to 0.85 ns (fs, 1.32 V, 85 C), and the shared footer then joins q_b and
   q_i through the two set devices. Small decks with the kit's mismatch
   models flipped Q in 59 of 200 samples at balance and 4 of 100 at 1 mV
   (design review, eighth reading). Each side now has its own footer, and
   the same decks flipped none of 200 samples. The sense latch keeps one
   footer, because sd is written again in every refresh.

Replica fired ahead of the grouped read wordlines
   With the read wordlines fired by group NANDs, the replica's own inverter
   drove one NOR input instead of seventeen and its wordline led the real
   rows, which cut the time from RWL to SAE by 6 % to 22 % and the read
   margin with it (design review, eighth reading). The replica is now driven
   through a NAND of the group size with three rows' gates as its load, and
   the rowdec bench gave RWL to SAE of 0.67 ns (tt), 1.115 ns (ss), 0.49 ns
   (ff), 0.805 ns (sf) and 0.63 ns (fs), against 0.67, 1.09, 0.495, 0.78 and
   0.635 ns before the change.

Controller's refresh output late with the sense latches on it
   With each sense latch's footer and hold devices on ref, and the
   controller's refresh port loaded to 75 fF in the flow's constraints, the
   flow gave -0.0535 ns of slack at the slow corner on that output (0.016 ns
   before). The row decoder now buffers ref into sense_refresh for the
   sixteen columns, so the controller's output keeps its load.

A cut that Magic did not paint
   A via2 painted 0.19 um wide gave no cut, so sd floated in LVS. Cuts are
   painted 0.2 um square.

PMOS of different widths on one contact
   A 0.6 um pull-up sharing a contact with a 0.3 um hold device broke Gat.d
   by 0.04 um. The sense latch pull-ups are 0.3 um, in one row with the hold
   devices.

Buses 0.21 um apart
   sae and sae_late_b on parallel Metal2 tracks 0.21 um apart coupled
   1.05 fF. sae_late_b runs on Metal1 and rblref on Metal3, since buses on
   different layers side by side couple little.

pSD steps at the cell's sides
   Steps in pSD near the sides broke pSD.b where cells abut. A MASKHINTS_PSD
   property runs the pSD of those PMOS rows out to the sides, and three
   abutted cells are DRC clean.

Negative coupling from a spacing error
   A via pad 0.045 um from q_p's source made Magic write a q_b to vdd
   coupling of -1.55 fF, which the netlist drops, so q_b read 1.27 fF in
   place of about 1.9 fF. Every metal spacing error is cleared before the
   extraction's figures are read, and the extraction is checked for
   negative capacitors.

Error model
-----------

Staircase read upset by the falling write bitlines
   The first trip staircase read row 1 in the cycle right after the write of
   row 0, and the bench's WBL fell 0.5 ns into that read. Each rbl shares
   6.6 fF of drawn wire with its wbl, so every rbl dropped by some 0.3 V and
   every column read 1 down to 0.24 V (model bench at tt and 85 C). The read
   now comes a cycle later with the clock stopped, after WBL is low. In the
   macro the write driver returns WBL low within the write cycle.

Staircase levels moved by the write above them
   The levels set with .ic were not those read, because writing row 0 raised
   every cell of row 1 by about 50 mV through the 0.75 fF between vertically
   adjacent storage plates. The trip now uses each node's level when the read
   starts.

Trip level depends on the rest of the word
   A lone high in row 0, held on transistors, still read 1 at 0.635 V, while
   the staircase, whose other bits sat near 0.65 V, put the trip at 0.664 V,
   and the model's retention came out 15 % short of the transistors'. Row 1
   with its other bits at 0 read 1 at 0.645 V. The other bits of the word move
   the trip by some 40 mV, so the transistor hold now writes a word of ones,
   the harder case for a weak high, and the staircases keep the other bits
   near the level under test.

A word of ones decays faster than a lone high
   With a word of ones the held node was 26 mV lower after 24.4 ms than a
   lone high (0.637 V against 0.663 V), and model and transistors differed
   by 18 %. Each storage plate couples 0.76 fF to each horizontal neighbour,
   and that coupling carries no charge while the whole word decays, so C_sn
   is 15.6 fF rather than 17.1 fF. The cell decks now tie the other bits of
   the word to the node, and the two agree to 5.7 %.

Narrow staircase outside the trip
   On the copy with the sense pair fault, a fine staircase over the coarse
   bracket (0.61 V to 0.68 V) read 1 in every column, since the coarse
   staircase, with its other bits spread over the whole swing, had put the
   flip too high. The narrow staircase now spans twice the coarse step and
   moves by its span, at most twice, until it holds both decisions.

Operating point slowed by initial conditions
   With .ic on all 256 storage nodes and the 64 latch nodes, the column
   fixture's operating point took 25 s of a 57 s run, at 75 ms an iteration
   against 15 ms in the transient. Skipping ngspice's first plain Newton
   attempt (option noopiter) brought it to 20 s, and .ic on only the two rows
   in use and the latches to 8.5 s, in the same 258 iterations. The other
   storage nodes are left to the operating point, which holds them near 0
   through the write devices.

Transistor bracket too wide to judge
   The transistor search bisected its 1.25 window twice, so it ended on a
   bracket 12 % wide (19.9 ms to 22.3 ms at tt and 85 C), and the judged
   figure, taken at the geometric middle, could take only four values. The
   search now bisects until the bracket is at most 4 % wide, which costs six
   column runs when the first window holds the retention and at most ten
   after two widenings. The figure is judged against the end of the bracket
   farther from the model. On commit b264625 the bracket was 21.05 ms to
   21.64 ms (2.8 %), the model 22.25 ms and the judged figure 5.7 % (model
   bench at tt and 85 C, 6 column runs of 50 s to 60 s, 6 min 56 s and
   415 CPU-seconds in all).

Cell mismatch left out of the rare-error retention
   The storage device's threshold acts on the read current one to one, and
   the model's spread held only kT/C and the sense offset (12.2 mV), so its
   retention at 1e-6 was optimistic. The spread of the cell's own trip level
   is now measured on the extracted cell: each of 200 mismatch copies of its
   storage and read devices has its storage gate servoed until it draws the
   nominal cell's read current at the trip level, with its read bitline at
   rblref's level as the latch starts. That gave 29.3 mV (mean shift
   -3.2 mV) at tt and 85 C, the same within 0.1 mV with the bitline at 0.7 V
   or 1.2 V. With it the spread is 31.7 mV and the retention at 1e-6 falls
   from 17.29 ms to 10.64 ms. The median, which is compared with the
   transistors, does not move.

Servoed trip level settled at -75 V
   The first mismatch deck put every copy's storage gate near -75 V. From
   ngspice's zero start the servo of gain 100 found an operating point at
   which gate tunnelling carried the forced read current. A .nodeset of each
   gate at the trip level and each bitline at its target gives the intended
   point, with every shift within 93 mV.

Retention deck assembled twice
   The retention bench read the committed whole-macro deck and replaced its
   second line, the include of the macro netlist, with the lines of the
   blocks and models that signoff supplies, so a change to the deck's head
   in the bench generator would have broken the bench only at run time. The
   generator's retention deck now takes its include lines as an argument, and
   the bench passes its own. The deck it builds is the same text as before.
   At ff it gave 0 errors and a largest wordline or bitline of 4.6 uV in the
   holds, and the column search 7.50 ms read correctly with the first failure
   at 11.55 ms, in 6 column runs (`signoff sim signoff/bagel_store.toml
   retention --corner ff`, commit 3ce66db). The run took 16 min 57 s and
   1018 CPU-seconds, 675 s of it in the whole macro, with other simulations
   sharing the machine.

Extractor slips the tests let through
   Three slips, each tried on a copy of model/, passed every extractor test:
   the leakage taken at mirrored levels in the decay integral, the sign of the
   pair offset flipped, and SAE taken at a falling edge. Known-answer tests
   now catch each of them: a node discharged through a resistor (t = RC
   ln(V_0/V), 5 failures), SAE rising beside a falling edge (2 failures), and
   a sense pair with one device at 0.13 um on the kit's models, whose offset
   must take the short device's side (2 failures).

Read current with every line switching
--------------------------------------

The read_power bench reads rows 5 and 10 in turn. Their addresses differ in
every bit and they hold 0x5555 and 0xaaaa, so every address, predecode,
bitline, sense and Q line moves in every cycle. The committed bench, which read
rows 0 and 1 (only A0 moving), gave 189.1 uA at tt in the last CI run. The new bench on the same
circuit gave 210.0 uA, over the 200 uA limit. Each figure below is VDD and VWL
together at tt from `signoff sim signoff/bagel_store.toml read_power --corner
tt` in this worktree, with the extracted array and the schematic periphery,
and VWL stays below 0.1 nA throughout.

A copy of the composed deck, not committed, with a 0 V source in each block's
supply, run to 145 ns and averaged over 100 ns to 140 ns, gave this split on the committed
circuit:

=======================================  ============
supply of                                current (uA)
=======================================  ============
controller (VDD)                         54.7
row decoder (vddp)                       54.9
sense amplifiers (vddp)                  37.9
sense amplifiers (VDD, read gates, Q)    22.8
precharge (vddp)                         24.2
CLK gate and power-down drivers (VDD)    14.8
write drivers and array                  below 0.1
sum                                      209.7
=======================================  ============

The row decoder alone, in a copy of its bench that reads rows 5 and 10, drew
55.4 uA: 8.8 uA for the SAE driver, 8.3 uA for the clock buffers, 7.2 uA for
fire_b into the sixteen read wordline gates, 5.9 uA for the address buffers
and predecoders, 4.4 uA each for the rows and the replica sense, 4.1 uA for the
replica read wordline, 3.7 uA for the precharge driver and 8.7 uA for the rest.
Half the clock buffers' load was the sixteen write-select latches, which a read
does not need. A deck of single kit cells at tt gave the energy per 10 ns
cycle that the controller's choices rest on: 19 fJ for a dfrbpq_1 whose clock
runs with D still, 52 fJ more for each Q toggle, 14 fJ for an lgcp_1 with its
gate low, and 22 fJ (dlygate4sd3_1) against 14 fJ (dlygate4sd1_1) for each
input edge of a delay cell, each cell's clock pin load aside.

The changes, in the order made:

============================================  ============  ===========  ========
circuit                                       read current  through the  change
                                              (uA)          header (uA)  (uA)
============================================  ============  ===========  ========
committed                                     210.01        117.46
READY and the request on a clock gate of      207.66        117.40       -2.35
their own, opened only at the edges where
either can change
row counter's gate clocked by that gate       205.83        117.42       -1.83
instead of CLK
write-select latches clocked only in write    201.41        112.89       -4.42
and refresh cycles
address delay cells dlygate4sd1_1 in place    198.57        112.89       -2.84
of dlygate4sd3_1
refresh timer from a two-bit Johnson          195.46        112.94       -3.11
counter and a gated count of eight
============================================  ============  ===========  ========

Every step read 0 errors. The address pins take the sd1 cell because their
flops see them through the row mux as well, while CE and WE, which the write
clock gate latches directly, keep the sd3 cell. The write-select
latches open when wr or ref has risen, some 0.4 ns after the edge and well
before the row select settles. After the controller changes the logic and
logic_reset benches gave 0 failures and 0 unknown outputs, and the flow gave 0
violations with a slack of 0.0157 ns at the slow corner and 0.0332 ns at the
fast one (0.0093 ns and 0.0403 ns with the first change alone). The planted refresh fault still
fails the logic bench (786 failures). With every change in, the rowdec and
rowdec_pd benches gave 0 errors at all five corners, access at ss gave
3.38 ns and 0 errors, wake at tt gave 5.50 ns and 0 errors (5.35 ns
before, since READY now passes the flag gate), standby at tt and 85 C gave
0.202 uA (0.170 uA with the clock stopped), and retention at ff gave 0 errors
through the first refresh with 7.50 ms on the column. The pattern bench at
tt, with its writes at the setup and hold limits, ran to its end with 0
errors in 33 reads both before and after the changes. It was not run at the
other corners.

The aim of 180 uA is not reached. What is left is mostly fixed by the read
itself: the four address flops toggling with their 17 fF lines (about
24 uA by the kit-cell figures), the sense amplifiers and Q drivers (60.7 uA,
of which about 11 uA charges the bench's Q loads), the precharge of sixteen
bitlines, rblref and the latch nodes that the isolation devices hand back
(24.2 uA), and the SAE, fire_b and precharge drivers. A thinner SAE and
precharge load per column, or address flops of the row decoder's own design in
place of the kit flops, are the next levers.

Block bench figures
-------------------

These come from `signoff sim signoff/bagel_store.toml BENCH --corner C` on
the commit that adds them. The bitline bench simulates the extracted array,
the others the schematic.

Cell leakage (cell_leak, schematic cell with the extracted line loads):

======  ========  ==========  ==========  ==========  ==========  =========
corner  stored    after WWL   after       step        gate leak   write
        (V)       falls (V)   10 us (V)   (mV)        (pA)        leak (pA)
======  ========  ==========  ==========  ==========  ==========  =========
tt      1.1998    1.1256      1.1251      74.1        0.66        0.0012
ss      1.0788    1.0232      1.0231      55.6        0.080       0.00002
ff      1.3199    1.2218      1.2163      98.2        6.0         0.44
sf      1.0800    0.9893      0.9892      90.7        0.12        0.00005
fs      1.3099    1.2540      1.2507      55.9        4.0         0.25
======  ========  ==========  ==========  ==========  ==========  =========

The junction leak is at most 2.2 fA. At ff the hold budget (1.32 V stored,
170 mV of coupling, 300 mV lost in 10 us) is met with a 98 mV step and 5.5 mV
lost.

The cell_core bench holds the same cell with a thin-oxide write device of
minimum size (W 0.15 um, L 0.13 um) on a wordline at VDD instead. At ff it
stored 0.895 V, leaked 0.43 nA through the write device and held 0.550 V
after 10 us, 337 mV below its level after the wordline fell.

Wake with a lone one and a lone zero (wake, schematic periphery and extracted
array): after each wake the bench writes and reads 0x0010 and its inverse, so
that fifteen latches kick rblref the same way while the sixteenth decides the
other way. signoff sim at each corner gave 0 errors and READY 5.35 ns (tt),
5.55 ns (ss), 5.25 ns (ff), 5.45 ns (sf) and 5.30 ns (fs) after PD fell.

Write driver (wdrv, hand-written column):

======  ======  ============  ============  =========  =========
corner  errors  hold margin   setup slack   WBL rise   WBL fall
                (ns)          (ns)          (ps)       (ps)
======  ======  ============  ============  =========  =========
tt      0       0.537         0.893         57.4       42.3
ss      0       0.399         0.649         82.9       61.6
ff      0       0.694         0.942         46.2       33.4
sf      0       0.268         0.784         70.6       50.2
fs      0       0.762         0.870         53.0       39.5
======  ======  ============  ============  =========  =========

Read path (bitline, extracted array, a high 100 mV below VDD):

======  ===========  ===========  ===========  ======
corner  RWL to SAE   low margin   high margin  errors
        (ns)         (mV)         (mV)
======  ===========  ===========  ===========  ======
tt      0.537        177.3        206.5        0
ss      0.900        222.7        179.5        0
ff      0.389        135.3        213.0        0
sf      0.656        160.7        178.8        0
fs      0.498        183.3        228.2        0
======  ===========  ===========  ===========  ======

Bitline bench on the shielded array (`signoff sim signoff/bagel_store.toml
bitline --corner C`, this worktree's run, extracted array and precharge row,
write drivers on sd). The row's supply of 1.08 V applies at tt too:

=======================================  ==========  ==========
figure                                   tt, 1.08 V  ss, 1.08 V
=======================================  ==========  ==========
RWL to SAE (ns)                          0.653       0.896
low margin (mV)                          126.3       160.2
high margin (mV)                         232.8       235.1
rbl step, own wbl falling (mV)           5.9         6.2
rbl step, neighbour's wbl falling (mV)   52.7        52.7
real cell, storage level (V)             0.661       0.744
real cell, rblref minus rbl at SAE (mV)  60.0        60.0
real cell, bit minus ref at SAE (mV)     -14.0       -16.1
same, 0.15 ns after SAE (mV)             -20.2       -15.4
read errors                              0           0
=======================================  ==========  ==========

The rbl steps are taken on a floating rbl with the precharge off, when wbl2
falls from VDD in 0.1 ns. The neighbour's step now dominates (0.91 fF from
wbl to the next column's rbl against 0.08 fF to its own). wbl stays low
through every read, so neither step reaches a sense amplifier in normal
operation.

The bench now takes 9.2 minutes at tt (one thread, 7.4 at ff) against 2.6
minutes before at tt. A copy of the ff deck without the level search took
2.7 minutes, so the search's four short runs, each with its own operating
point, cost about 4.7 minutes there.

Real cell split well below the bench source's
   The real-cell case searches the level of a cell in column 15 by false
   position over four short runs, until rbl15 lies 60 mV below rblref at
   the instant SAE rises, the same instant at which the sense bench reads
   its applied difference. The latch's private nodes then differ by only
   14 mV to 16 mV, against 55.7 mV to 59.6 mV at 0.15 ns after SAE in one
   sample of the sense bench at ss (`signoff sim signoff/bagel_store.toml
   sense --corner ss --samples 2`, sample 1, this worktree's run). A copy
   of the ss deck at the level found, rerun with its waveforms written,
   shows why: 0.1 ns before SAE rbl15 lay only 12.6 mV below
   rblref, and the rising SAE edge lifted the shared rblref by about 27 mV
   in 50 ps through the sixteen isolation devices, while rbl15 went on
   falling. The sense bench's follower copies that kick onto the column
   under test, so its 60 mV holds through the edge. A real cell that gives
   60 mV at the SAE instant hands the latch about a quarter of it, not
   much above the pair's offset sigma of about 11 mV. This is open: the
   sense rows judge a difference that a real cell does not deliver to the
   latch.

Crossings
---------

`make crossings` runs each block's shortest bench (rowdec, rowdec_pd, power,
bitline, cell_leak, wdrv) at six crossings of the specification's ranges:
ss at 1.08 V and 0 C and at 1.08 V and 85 C, ff at 1.08 V and 85 C and at
1.32 V and 0 C, and the kit's passives at their worst with ff transistors and
at their best with ss transistors. It writes build/crossings/table.md. The
row decoder ran at VWL 3.0 V and 3.6 V, the power-down and read paths at
3.6 V, the write driver at 3.0 V and the cell at both. Every case passed on
the commit that adds the crossing rows, except the two below before their
fixes. The nearest figures were a write window ending 4.65 ns after the
falling edge at ss, 1.08 V and 85 C (rowdec, 5 ns allowed), a write-driver
hold slack of 0.161 ns at ff and 1.08 V, and a low-side read margin of
119.2 mV at ff and 1.08 V (bitline, extracted array). The last is kept as the
row read_margin_low_supply.

Read margin at the fast, low-supply crossing
   At ff, 1.08 V and 85 C, rblref had fallen only 85 mV when SAE rose, which
   left 79 mV between a stored-low bitline and the reference. The replica
   bitline still carried the 9.4 fF wire estimate against the 15.4 fF of
   the drawn lines, so SAE fired early. With the replica loaded like the
   drawn lines, the margin is 119.2 mV on the extracted array.

Power-down bench missed its write at ff and 0 C
   The rowdec_pd bench raised PD 1.8 ns after the falling edge, when the
   write pulse to row 5 had already ended at ff and 0 C, so the bench voided
   its figures. At ss the pulse has not yet risen 1.6 ns after the edge. PD
   now rises 1.4 ns after the edge above 1.25 V and 1.8 ns below it, and WWL
   falls 0.37 ns after PD at ff and 0 C. The case is kept as the row
   wordline_power_down_cold.

Cell bench operating point at 0 C
   With the storage node on the MIM top plate, the cell bench's operating
   point failed at ss and sf, since only femtoampere leakage defines the
   floating node. The node now starts at 0 V, which changes the figures by
   less than 0.2 mV.

Testbenches
-----------

Comparisons in ngspice control lines
   A bare ``<`` or ``>`` in a control line is taken as output redirection, so
   a comparison returned its left operand and wrote a file. The benches use
   ``lt`` and ``gt``.

No round function in ngspice control lines
   The first access run stopped with "no function as round with that arity",
   because the generator had written Python's ``round`` into a control line.
   ngspice offers ``nint`` and ``floor``, and the generator now writes
   ``nint``.

Access bench saved one capture flop
   The same run counted its errors from vectors that were never saved, since
   the save line listed only the first capture flop. ngspice reported each
   missing vector and signoff voided the run, so no figure was taken from it.
   The save line now lists all sixteen.

Walk down's first read left Q alone
   The pattern's walk down began at row 15 (0x5555) right after the read of
   row 1 had left Q at 0x5555, so a read that never moved Q passed there. The
   walk down now starts at row 14 and ends at row 15, and the generator
   refuses a pattern in which two successive checked reads expect the same
   word.

Crossing timed before a glitch
   crossing() counted the samples on the starting side, so a Q or READY that
   crossed, fell back and crossed again was timed by the sum of its stretches
   on the starting side, before its last crossing. It now takes the last
   sample on the starting side before the window closes, and a unit test with
   such a glitch fails on the counting version.

Simulation time
---------------

The kit's PSP models cost about 0.1 s a time step for 3000 transistors on one
thread. A chain of 120 toggling kit flops took 284 s for 100 ns with the time
step held at 20 ps, and 36 s for 30 ns with a 0.1 ns step. The whole-macro
benches therefore use the coarsest print step that their measurements allow
and give ngspice a larger maximum step where the circuit is quiet.

Device evaluation takes about 90% of each whole-macro run, so its cost
follows the device count. As the whole-macro benches simulate it, the macro
is 4019 MOS devices (the extracted array 1026, row decoder 761, the sixteen
extracted sense amplifiers 736 with their fingers and dummies, write drivers
544, controller 916, power 19, precharge 17), and the benches add 578 for
the capture flops. The pattern bench runs 753 ns.

=====================================  ==========  ============  ===========
pattern run (ngspice rusage)           iterations  time points   analysis
                                                   (accepted)    time (s)
=====================================  ==========  ============  ===========
tt, kit-cell write driver, schematic   72 969      13 673        2232
array, signoff sim
tt, hand-written driver, schematic     70 304      13 345        1718
array, signoff sim
ss, same                               72 633      13 389        1723
tt, extracted array, CI run of         69 635      about 13 300  2139
a80d21f
ss, same, stopped at 542.6 ns          58 177      10 643        1829
tt, gear, CI run of 5b9d71e            94 842                    2741
ss, same                               98 709                    2841
ff, same                               89 169                    2619
sf, same                               95 435                    2759
fs, same                               93 141                    2717
tt, gear, 71 cycles with the setup     100 454     19 348        2823
and hold writes, signoff sim
tt, same, with the read current        97 460      18 895        2689
changes, signoff sim
=====================================  ==========  ============  ===========

A run costs about 100 Newton iterations a simulated nanosecond with damped
trapezoidal integration and about 135 with gear. The signoff sim runs shared
the 8 cores with three to six other simulations, at 24 ms an iteration, and
the CI runs with eight, at 29 to 31 ms. The aim of 20 minutes for one
pattern run on a loaded machine is therefore not met. The CI run of a80d21f
took about 53 minutes of wall time to its verdict, and the simulations in it
added up to about 340 CPU-minutes: 174 for the five pattern runs, about 80
for the 80 sense samples, 25 for wake, 12 for read_power, 8 for access, 5
each for retention and standby, and about 30 for the row decoder bench with
its fault. The CI run of 5b9d71e, with gear in the pattern bench, took
3279 s (54.7 minutes) from ``make clean`` to the verdict and 323 CPU-minutes
in all (the shell's ``times`` for its children), of which the five pattern
runs took 228 (ngspice's analysis time). The CI run of 9b913a8, with the
refresh timer (3709 MOS devices in the macro), the error model, the logic
bench, the flow and four faults, took 3669 s (61.2 minutes) and 372
CPU-minutes, with two other simulations beside it for its first 35 minutes.
The five pattern runs (70 cycles, 94 221 to 103 128 iterations) took 247 of
those CPU-minutes. The CI run of f1b6d8c, with a 71-cycle pattern and a
retention bench that also stops the clock after a refresh, took 3637 s
(60.6 minutes) and 419 CPU-minutes with nothing else on the machine; its five
pattern runs took 95 118 to 104 427 iterations and 235 CPU-minutes. That is
well over the 200
CPU-minutes that a two-core CI machine allows. The levers left are fewer
devices in the sense amplifier and the row decoder, and a cheaper sense
bench, whose samples each simulate the whole row decoder for its timing.

The clean-clone CI run of 9eb08b5, with the drawn precharge row, the pattern
writes at the setup and hold limits, the retimed controller and the sense
amplifier's own configuration, reached the verdict of bagel_store in about
66 minutes on 8 cores with one or two other simulations beside it for most
of the run. It ended in SIGNOFF FAIL (three runs stopped and one fault patch
no longer applied; see the entry on the stops after the SAE retiming), so
`make check` failed and the shell's CPU times were not printed. The five
pattern runs took 94 178 to 101 068 iterations (18 668 to 18 898 accepted
points) and 229 CPU-minutes of analysis, wake 22.5, read_power 13.8, access
6.6 and standby 2.9. Gear in the wake, standby and sense decks adds about
40 % to those three benches.

The clean-clone CI run of 76785df, with the drawn sense amplifiers in every
whole-macro bench and a 753 ns pattern, ran on a 2.0 GHz host on which one
Newton iteration of the whole macro takes 48 ms with nothing beside it and
about 57 ms with eight runs on eight cores, twice the figure above. The five
pattern runs took 95 055 to 101 266 transient iterations and 5571 s to
5853 s of analysis each, 474 CPU-minutes together; the five wake runs took
57.5 CPU-minutes, read_power 21.1, access 14.1 and standby 9.7. The run took
8314 s (139 minutes) from ``make clean`` to the verdict and 883 CPU-minutes
in all (the shell's ``times`` for its children), more than four times the
200 CPU-minutes that a two-core CI machine allows.

Pattern and read_power at their time-outs on a slower host
   The first clean-clone run of 8ecfcd0 on that host stopped all five
   pattern runs at the bench's 80 minutes, before their ends, and
   read_power took 25 of its default 30 minutes (28 412 iterations in
   1518 s). Copies of the access deck cut to 25 ns took 1276 iterations in
   70.4 s with the extracted sense amplifiers and 63.2 s with their
   schematic, so the drawn cell adds about 11 % to each iteration and the
   host the rest. Fix: the configuration sets patience = 2, which doubles
   every bench's time-out; no bench's stimulus, step or tolerance changed.

Check over CI's two hours
   The project's CI stopped the check of e1e42d7 at its limit of 7200 s, and
   the clean-clone run of 76785df on the 2.0 GHz host took 8314 s. In that run
   the five pattern runs took 93 to 98 minutes each with gear, the 80 sense
   samples 199 CPU-minutes (about 150 s each, 65 ns of six reads with gear),
   and the faults 1158 s after the verdict of the specification, most of it
   the row decoder fault's five rowdec runs, two at a time. Fix, each part run
   before it was taken:

   * The pattern deck runs with the configuration's damped trapezoidal
     integration. Copies of the CI's composed decks of 76785df (extracted
     array, precharge row and sense amplifiers) without the gear line ran to
     their ends at all five corners with 0 errors in 35 reads and 0 wordline
     errors, in 73 104 to 77 212 iterations against 95 301 to 101 779 with
     gear.
   * The sense bench reads twice in 25 ns, once on each side, with the fifteen
     neighbours on the other side of rblref, and runs with damped trapezoidal
     integration. In the CI run of 76785df its six reads (all neighbours
     alike, all opposite and checkerboard, each on both sides) resolved with
     at least 53.4 mV at tt and 54.2 mV at ss, both in a case with the
     neighbours opposite. 40 samples at tt and 40 at ss gave 0 wrong decisions
     and at least 53.9 mV and 54.6 mV resolved (`signoff sim
     signoff/bagel_store.toml sense --samples 40` on the deck of a0e8f37,
     extracted array, precharge row and sense amplifiers). Sample 24 at ss,
     which had stopped at 37.34 ns in the longer deck without gear, took 2379
     iterations, and 2854 with gear.
   * The read_power bench averages ten read cycles after four, as the
     requirement's case does, so it runs 223 ns in place of 323 ns.

   The wake deck keeps gear. A copy of its composed deck of 76785df at sf
   (extracted) without the gear line stopped again at 31.48 ns (timestep too
   small, trouble with node pd). A larger vntol was tried on a 150 ns copy of
   the pattern at tt (extracted) and saved only 5 % of the iterations at 1e-4,
   so the tolerances stay.

   The clean-clone CI run of a0e8f37, with these three changes, passed in 6677
   s and 706 CPU-minutes (the shell's ``times`` for its children). The
   specification's verdict came after 5371 s. The five pattern runs took 4220
   s to 4482 s of analysis each with eight runs on eight cores (361
   CPU-minutes together), the 80 sense samples about 50 s each, and the five
   wake runs about 13.5 minutes each. The bitline run, started when the
   pattern runs ended, was the last, at 17.4 minutes. Every row's figure
   equalled that of the run of 76785df except read_current, 188.5 uA over the
   ten cycles against 187.6 uA over twenty. The faults then took 1125 s, and
   again most of it went to the five rowdec runs of the row decoder fault, two
   at a time. That fault is therefore aimed at wordline_power_down_cold, whose
   one rowdec_pd run at ff and 0 C writes row 5 (ra2 high) and raises PD in
   the write. With the patch applied it finds wwl5 low when PD rises in both
   of its cases and prints 2 errors, in 84 s (schematic row decoder, `signoff
   sim signoff/bagel_store.toml rowdec_pd --corner ff --at temp=0` on a copy
   of a0e8f37). That takes about 17 minutes off the check, which still spends
   about 700 CPU-minutes on this host, three and a half times the 200 that a
   two-core CI machine allows.
