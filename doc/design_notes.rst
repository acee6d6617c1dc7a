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
follows the device count. The macro is now 3143 MOS devices (array 800, row
decoder 725, sense amplifiers 704, write drivers 544, controller 334, power
19, precharge 17) against 3783 with the kit-cell write driver, and the
whole-macro benches add 578 for the capture flops. The pattern bench is
69 cycles (703 ns) against 101.

=====================================  ==========  ============  ===========
pattern run (ngspice rusage)           iterations  time points   analysis
                                                   (accepted)    time (s)
=====================================  ==========  ============  ===========
tt, kit-cell write driver, schematic   72 969      13 673        2232
array, signoff sim
tt, hand-written driver, schematic     70 304      13 345        1718
array, signoff sim
ss, same                               72 633      13 389        1723
tt, extracted array, CI run of a80d21f 69 635      about 13 300  2139
ss, same, stopped at 542.6 ns          58 177      10 643        1829
tt, gear, CI run of 5b9d71e            94 842                    2741
ss, same                               98 709                    2841
ff, same                               89 169                    2619
sf, same                               95 435                    2759
fs, same                               93 141                    2717
tt, gear, 71 cycles with the setup     100 454     19 348        2823
and hold writes, signoff sim
tt, same, read current changes in      97 460      18 895        2689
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

