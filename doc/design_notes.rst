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
