bagel_store datasheet
=====================

bagel_store is a 16-word by 16-bit line buffer on IHP SG13G2 for a
column-parallel image sensor. It stores each bit as charge in a
three-transistor gain cell, reads a word in one 100 MHz cycle from a 1.2 V
core, holds the data for at least 10 us at 85 C without refresh, and powers
down between frames. The write wordlines swing to the sensor's 3.3 V rail. A
refresh controller rewrites one row in every 32nd cycle that the user leaves
idle.

Organisation
------------

========================  ===================================================
array                     16 rows by 16 columns, and a reference column of 16
                          dummy cells
bit cell                  sg13_hv_nmos write device (W 0.3 um, L 1.0 um),
                          sg13_lv_nmos storage device (W 0.15 um, L 0.13 um),
                          sg13_lv_nmos read device (W 0.15 um, L 0.8 um),
                          cap_cmim storage capacitor (2.83 um square, about
                          12 fF)
cell pitch                4.3 um by 4.3 um
array with edge dummies   84.9 um by 77.4 um (layout/bagel_array.tcl)
sense amplifier           one latch per column with matched isolation devices
                          on rbl and rblref, no trim; 4.3 um by 16.45 um
                          (layout/bagel_sa.tcl)
controller                bagel_ctrl, synthesised to the kit's standard cells
========================  ===================================================

.. image:: array_layout.png
   :width: 60%

Pins
----

========  =========  =====================================================
pin       direction  function
========  =========  =====================================================
CLK       in         clock, 100 MHz; a cycle starts at the rising edge
CE, WE    in         access enable and write select
A3..A0    in         word address
D15..D0   in         write data
PD        in         power-down, high at power-up; resets the controller
                     asynchronously
Q15..Q0   out        read data, valid before the next rising edge, held
                     until the next read and through power-down
READY     out        high from the first rising edge that samples PD low
VDD       supply     core, 1.08 V to 1.32 V
VWL       supply     write wordline, 3.0 V to 3.6 V
VSS       supply     ground
========  =========  =====================================================

Operating range
---------------

==================  =========  =========  =========
parameter           min        typ        max
==================  =========  =========  =========
VDD                 1.08 V     1.20 V     1.32 V
VWL                 3.0 V      3.3 V      3.6 V
temperature         0 C        25 C       85 C
CLK frequency                  100 MHz
==================  =========  =========  =========

Operation
---------

A read or write is accepted at a rising edge of CLK with CE high and READY
high. A, CE, WE and D need 1.5 ns of setup and 0.2 ns of hold at the CLK
pin.

In a read cycle the controller registers the address at the rising edge, the
read wordline rises once the decode has settled, and a replica row and
bitline time the sense enable (SAE). Each column's latch compares its read
bitline with rblref, the line that the reference column discharges at about
half the rate of a stored high, and sets the Q latch. Q is valid 3.84 ns
after the rising edge at the CLK pin at ss, 1.08 V and 0 C, with the address
at the 1.5 ns setup limit and Q on a kit flop's D pin and 8 fF (access bench,
CI run, extracted array, precharge row and sense amplifiers), and stays until
the next read. At the falling edge the read wordline falls and the bitlines
are precharged.

In a write cycle the data flops take D at the rising edge. At the falling
edge the write window opens, the write bitlines are driven from the flops,
and a self-timed pulse raises the write wordline to VWL for 1.54 ns (ff)
to 2.02 ns (ss) (rowdec bench in the CI run, schematic row decoder). The
bitlines return low after the wordline has fallen, so a stopped clock never
leaves a wordline high or a bitline driven.

A refresh cycle reads a row into the sense latches only, without touching Q,
and writes it back in the low phase. The controller raises a refresh request
every 32 cycles for the next of the sixteen rows and serves it in the first
cycle with CE low, so a user command always takes priority. With the clock
running and at least one idle cycle in 32, every row is rewritten every
512 cycles (5.12 us at 100 MHz). With the clock stopped no refresh happens,
and the data is held for the specified 10 us.

While PD is high the core header is off, CLK is blocked at the input, the
controller is held in reset and every write wordline is held low. The array
contents are lost, and Q keeps the last word read. PD must change only while
CLK is low and at least 1.0 ns before the next rising edge. READY rises at
the first rising edge that samples PD low, 5.35 ns to 5.75 ns after PD falls
(wake bench at every corner, CI run, extracted array, precharge row and
sense amplifiers).

.. image:: read_waveforms.png
   :width: 80%

The read above is the first read of the bitline bench at tt (`make plots`
on commit 8ecfcd0, extracted array, precharge row and sense amplifiers):
column 1 holds a high 100 mV below VDD and column 0 a low.
rbl1 falls faster than rblref, rbl0 stays at the precharge level, and both
latches resolve when SAE rises.

The bit cell
------------

bagel_store takes the three-transistor dynamic cell of cell-based gate-array
work (Cell-Based Array for Deep Sub-Micron Technologies, sections 2.2.4 and
3.2.3), with its write access, storage and read access transistors and its
separate read and write bitlines. A gate array builds that cell from its
uniform core transistors, with one oxide, one length and a write wordline at
the core supply. Three things are changed here.

Write device oxide and length
   The write device is a thick-oxide sg13_hv_nmos with a 1.0 um channel, set
   against the subthreshold leakage of a hot cell. It leaks 0.44 pA from a
   stored high at ff and 85 C, against 6.0 pA of gate leakage of the storage
   device (cell_leak bench, ff, schematic cell). The same cell with a
   thin-oxide write device of minimum size on a wordline at VDD, as a gate
   array of core transistors would build it, leaks 0.43 nA through that
   device and loses 337 mV of its stored level in 10 us at ff and 85 C
   (cell_core bench, ff, schematic cell). The storage device stays at the
   minimum gate area of the thin oxide, because its gate current grows with
   area, and the MIM capacitor above the cell gives the node its 12 fF.

Write wordline level
   A wordline at VDD leaves the stored high a threshold below VDD: 0.895 V
   from 1.32 V for the thin-oxide device above (cell_core bench, ff), and the
   thick-oxide device's threshold is larger still. The write wordline
   therefore swings to VWL (3.0 V to 3.6 V), which passes the full VDD to the
   node: 1.0788 V at ss (1.08 V) and 1.3199 V at ff (1.32 V) before the
   wordline falls (cell_leak bench, schematic cell). The charge that the
   write device returns when its wordline falls takes 56 mV (ss) to 98 mV
   (ff) from it.

Reference level of the read bitline
   The read bitline is single ended. A stored high turns on the storage
   device and discharges the precharged line, and a stored low leaves it
   high, so the sense latch needs a level between the two that tracks the
   read current over process, supply and temperature. The reference column
   is a column of dummy cells at the data pitch, with the same line length
   and neighbours, whose storage device is wider and tied to VDD. Loaded by
   the sixteen latch inputs and a wider precharge device, rblref falls at
   about half the rate of a stored high. A vss shield runs between each
   read bitline and its write bitline, and beside rblref, so no switching
   line couples more than 0.91 fF into either. The array bench on the
   extracted array gives at least 110 mV between rbl and rblref on both
   sides at every corner (CI run), and in the macro with the drawn sense
   amplifiers SAE waits until rblref is 114.7 mV below a stored low at ff
   and 1.08 V (bitline bench, CI run).

.. image:: hold_ff.png
   :width: 80%

Bit errors against hold time
----------------------------

The error model (model/, described in the architecture document) gives the
probability that a stored high reads as 0 after a hold. The node decays
through the storage device's gate, the write device's channel and its
junction. The level at which the read turns is spread by the noise frozen on
the node at the write (kT/C), by the sense amplifier's untrimmed offset
referred to the node, and by the mismatch of the cell's own storage and read
devices. The parameters come from simulations of the extracted cell, the
sense amplifier pair and one column that the model bench runs at the corner
it is given.

The figures below come from the model bench at tt and 85 C in the CI run of
commit a0e8f37 (extracted array, precharge row and sense amplifiers).

==================================  ====================  =================
parameter at tt and 85 C            value                 circuit
==================================  ====================  =================
leakage of a stored high, I_leak    0.94 pA               extracted cell
storage capacitance, C_sn           15.7 fF               extracted cell
kT/C noise, sigma_kTC               0.58 mV (.noise       extracted cell
                                    estimate)
sense offset, sigma_offset          9.9 mV                extracted pair
cell trip spread, sigma_cell        29.0 mV               extracted cell,
                                                          200 mismatch
                                                          copies
trip level, V_trip                  0.611 V               column
retention at P = 0.5                27.12 ms              model
retention at P = 1e-6               14.49 ms              model
retention at P = 1e-6 without the   22.71 ms              model
cell's mismatch
retention measured, last hold read  27.12 ms              column on
correctly                                                 transistors
retention measured, first hold      27.89 ms              column on
read wrongly                                              transistors
==================================  ====================  =================

The transistor search bisects until its bracket is at most 4 % wide (2.8 %
in this run, six column runs). The model's retention is judged against the
end of the bracket farther from it, 27.89 ms, and lies 2.75 % below it. The
cell's mismatch (sigma_cell, the storage level at which each of 200 mismatch
copies of the extracted cell draws the nominal cell's read current at the
trip level) is the largest term of the spread, so it brings the retention at
1e-6 from 22.71 ms to 14.49 ms and leaves the median unchanged. At ff and
85 C a stored high in a column on transistors still read correctly after
7.5 ms and failed after 11.5 ms (retention bench, ff, CI run), so the
10 us of the specification and the 100 us stretch goal are both held with a
wide margin.

.. image:: bit_error.png
   :width: 80%

The curves above are drawn by `make plot-error` from a run of the same bench
on commit 8ecfcd0 (extracted array, precharge row and sense amplifiers),
whose circuits are those of the CI run and whose figures are the same.

Results
-------

Every figure below names the run that made it and the circuit it was
simulated on: extracted (the drawn array, precharge row and sense
amplifiers, capacitance extracted, with the other blocks as schematics), the
schematic, the routed controller or the model. The CI run is the run of
``.ci/run`` on a clean clone of commit a0e8f37.

===============================  ===========  =========================  ====================  ==================
quantity                         limit        figure                     run                   circuit
===============================  ===========  =========================  ====================  ==================
checkerboard and inverse,        0 errors     0 at tt, ss, ff, sf, fs    CI run, pattern       extracted
35 reads and two
refreshes
access time, CLK to Q            5 ns         3.84 ns at ss              CI run, access        extracted
retention, stored high after     0 errors     0 at ff                    CI run, retention     extracted
10 us
longest hold read correctly      100 us       7.5 ms at ff               CI run, retention     extracted,
(stretch)                                                                                      one column
sense, 60 mV from rblref, 40     0 wrong      0 at tt and at ss          CI run, sense         extracted
mismatch samples
sense amplifier offset           10 mV        0.01 mV (ss) to 0.36 mV    CI run, sense_offset  extracted sense
                                              (ff)                       in bagel_store and    amplifier
                                                                         bagel_sa
wake, PD low to READY            20 ns        5.35 ns (ff) to 5.75 ns    CI run, wake          extracted
                                              (ss)
read current, both rails         200 uA       188.5 uA at tt, every      CI run, read_power    extracted
                                              line switching
power-down current, 85 C         1 uA (tt)    0.198 uA at tt             CI run, standby       extracted
                                              (0.165 uA, clock stopped)
                                              1.15 uA at ff              standby at ff,        extracted
                                              (1.11 uA, clock stopped)   76785df
read margin, rbl to rblref       100 mV       110.3 mV (ss) to           CI run, bagel_array   extracted array
                                              239.4 mV (ff)
read margin at 1.08 V, ff        100 mV       114.7 mV                   CI run, bitline       extracted
precharge of a discharged rbl    2.5 ns       0.55 ns (ff) to 1.13 ns    CI run,               extracted
                                              (ss)                       bagel_precharge       precharge row
model against transistors,       25 %         2.75 % against 27.89 ms    CI run, model at tt   model, extracted
retention at tt and 85 C                      (bracket 27.12 ms to       and 85 C
                                              27.89 ms)
controller logic bench           0 failures   0 in 16 466 Q checks and   CI run, logic         RTL
                                              507 refreshes
controller, route violations     0            0                          CI run, flow          routed controller
controller slack, slow / fast    0 ns         0.016 ns / 0.033 ns        CI run, flow          routed controller
===============================  ===========  =========================  ====================  ==================

The 3 ns stretch goal for access time is not met (3.84 ns at ss). The
power-down limit is stated at tt and 85 C. At ff, whose corner is at 85 C,
the macro draws 1.15 uA in power-down with the clock running and 1.11 uA with
it stopped (`signoff sim signoff/bagel_store.toml standby --corner ff` on
commit 76785df, extracted array, precharge row and sense amplifiers). The
figures of the block benches, at every corner and at the crossings of the
operating range, are in the design notes.
