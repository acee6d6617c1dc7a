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

Whole-macro runs stopped with timestep too small
   The pattern and read_power benches stopped at tt with "timestep too small"
   about 2 ns after a clock edge, and shorter copies stopped in a write cycle
   and just after wake, always naming the clock pin. Gear integration failed
   at the same instant with rshunt, a smaller gmin or 50 NR iterations a
   step. Plain trapezoidal integration rang by a fraction of a millivolt from
   step to step on the 50 ohm input nodes and failed at wake. Damped
   trapezoidal integration (xmu 0.45) with a 1 nA current tolerance ran every
   case, and the whole-macro benches use it. A copy with reltol 1e-4 also ran,
   at 2.3 times the cost.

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
   The wdrv bench at sf counted four errors, because the data flop took the
   new D at both hold edges. D reached the flop only 0.07 ns after a wclk that
   was already at its 0.95 ns bound plus the 0.2 ns margin, since the delay
   cells are faster at sf than at ss while the bound is the slow corner's. D
   now passes three sg13g2_dlygate4sd3_1 cells, which leaves 0.24 ns of hold
   slack at sf and 0.42 ns at ss (wdrv, schematic).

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

Simulation time
---------------

The kit's PSP models cost about 0.1 s a time step for 3000 transistors on one
thread. A chain of 120 toggling kit flops took 284 s for 100 ns with the time
step held at 20 ps, and 36 s for 30 ns with a 0.1 ns step. The whole-macro
benches therefore use the coarsest print step that their measurements allow
and give ngspice a larger maximum step where the circuit is quiet.
