bagel_store architecture
========================

bagel_store is a 16-word by 16-bit gain-cell eDRAM line buffer on IHP SG13G2.
A word is one row of the array. The macro is synchronous to one clock of
100 MHz, reads in the high phase and writes in the low phase. Each bit is a
three-transistor cell: an sg13_hv_nmos write device on a write wordline (WWL)
that swings to VWL, an sg13_lv_nmos storage device whose gate holds the bit,
and an sg13_lv_nmos read device on the read wordline (RWL) and a single-ended
read bitline (rbl). The stored charge sits mostly on a kit MIM capacitor
stacked over the cell, because the thin storage gate tunnels. A dummy column
discharges rblref at half the rate of the weakest readable high, and a clocked
latch in each column compares rbl with rblref. PD collapses the periphery
supply vddp between frames, and the array contents are lost.

This document describes the plan as built. It differs from the first plan in
the data capture, the write window, the wake rule and the sense path, which are
marked as changed.

Pins
----

===========  =========  ======  ==============================================
pin          direction  domain  function
===========  =========  ======  ==============================================
CLK          in         VDD     clock, 100 MHz, rising edge starts a cycle
CE, WE       in         VDD     access enable and write select, sampled at the
                                rising edge
A3..A0       in         VDD     word address, sampled at the rising edge
D15..D0      in         VDD     write data, sampled at the rising edge
PD           in         VDD     power-down, high at power-up, resets the
                                controller asynchronously
Q15..Q0      out        VDD     read data, valid 5 ns after the rising edge,
                                held until the next read and through
                                power-down, undefined after power-up until the
                                first read
READY        out        VDD     high from the first rising edge that samples
                                PD low, low while PD is high
VDD          supply             core, 1.08 V to 1.32 V
VWL          supply             write wordline, 3.0 V to 3.6 V
VSS          supply             ground
===========  =========  ======  ==============================================

Input timing (changed). A, CE, WE and D need 1.5 ns of setup before the
rising edge and 0.2 ns of hold after it, both at the CLK pin. Each of these
pins passes a kit delay cell (sg13g2_dlygate4sd3_1 for CE and WE,
sg13g2_dlygate4sd1_1 for the address, which moves in every cycle of a run of
reads) before its flop or clock
gate enable, because the clock reaches the flops through the CLK gate later
than 0.2 ns at the slow corner. The CLK gate's driver keeps the CLK pin to
clkg insertion at or below 0.35 ns at ss. PD changes only while CLK is low
and at least 1.0 ns before the next rising edge, so that the controller's
asynchronous reset is released outside its flops' recovery window and the CLK
gate makes no runt pulse. A command is accepted at a rising edge at which
READY is already high, so the first access is sampled at the edge after the
one that raised READY, at least 11 ns after release.

Every input pin drives a gate first. Each Q is loaded by a kit flop's D pin
and 8 fF of wire in the benches, and that flop, clocked by CLK, is the
user's capture register that the benches check. Bench inputs come through
50 ohm with 100 ps edges: A, CE, WE and D are launched 0.2 ns after the
rising edge (the hold limit), and in the access bench at the 1.5 ns setup
limit; PD is launched at the falling edge, and in the wake bench also at the
1.0 ns setup limit.

Cycle
-----

==============  =============================  ===============================
phase           read cycle                     write cycle
==============  =============================  ===============================
rising edge     controller registers address   same; data flops clocked by
                and command, precharge off     wclk (changed)
high phase      RWL after the decode settles,  nothing in the array
                SAE self-timed, Q latch set
falling edge    RWL and SAE low, precharge on  wen rises, WBL driven from the
                                               data flop, WWL pulse starts
low phase       precharge, latch nodes reset   self-timed WWL pulse, then wen
                                               and WBL low
==============  =============================  ===============================

A refresh cycle is a read that updates only the sense latch (sd), followed in
the low phase by a write of sd back into the same row. It is described under
Refresh below.

Data capture (changed). The data flops in bagel_wdrv are clocked by wclk, a
gated copy of the controller clock made by a kit clock-gating cell
(sg13g2_lgcp_1) inside bagel_ctrl. Its enable, CE and WE and READY, is latched
while CLK is low, so the data flops capture D at the same rising edge that
samples WE, not after the registered write command appears. wclk is buffered
in the controller. The wdrv bench drives it 0.4 ns (ff) to 0.95 ns (ss)
after the CLK pin's edge. A deck of the schematic power block and controller
netlist, run once and not committed, gave 0.25 ns (ff) to 0.54 ns (ss), so
the bench's latest figures hold with margin, and an earlier wclk costs setup
slack that the bench shows at 0.65 ns or more. The flow constrains the routed
controller to the bench's latest figures. Each column's flop is a hand-written master-slave flop of pass gates
and long weak keepers, with the master open while wclk is low. D reaches it
through three long-channel inverters and a short output stage, about 1.0 ns
at tt and 1.5 ns at ss and 85 C, which keeps 0.2 ns of hold margin at every
corner. The tightest hold is at sf, where the delay stages are fast while
wclk is still slow, and the tightest setup is at ss and 85 C. A column is 34
devices, against 74 for the kit-cell column it replaced.

Write window (changed). bagel_rowdec makes one window signal, wen, for all
columns. wen rises at the falling edge of a write or refresh cycle and falls
only after a replica wordline, a copy of the level shifter and WWL driver with
the load of a real row fired in every write or refresh cycle, has been sensed
low by hv devices. wen therefore tracks the hv shifter, which is slowest at
sf, and not a logic delay. Each column drives WBL = wen and (ref ? sd : dq),
so WBL is low outside writes and in power-up, and floats with WWL held low in
power-down. The WWL pulse lasts at most 3 ns at ss and at least 1.5 ns at ff,
and the logic delay, shifter turn-on, pulse and shifter turn-off fit the 5 ns
low phase at ss and sf, so a stopped clock never leaves a wordline high or a
bitline driven.

RWL is gated by a delayed clock so that no row sees the address change, and
falls a set delay after SAE rises, so the bitlines and rblref are never fully
discharged. The row select for writing is held by a latch that
is transparent while CLK is high and closed for the whole low phase. Its
clock runs only in write and refresh cycles (wr or ref high), so a run of
reads moves none of the sixteen row latches.

Blocks
------

Each block is one hand-written SPICE file in cells/. Bus ports are written
without brackets.

===============  ============================================  ================
block            ports                                         supply
===============  ============================================  ================
bagel_array      wwl0..15 rwl0..15 wbl0..15 rbl0..15 rblref    array
                 vdd vss
bagel_rowdec     ra0..3 rd wr ref clk pd wwl0..15 rwl0..15     vddp, VWL, VDD
                 wen sae sae_late sae_late_b sense_refresh
                 pclk vddp vwl vdd vss (changed)
bagel_precharge  pclk rbl0..15 rblref vddp                     vddp
bagel_wdrv       wclk d ref sd wen wbl vddp vss                vddp
bagel_sa         rbl rblref sae sae_late sae_late_b rd         vddp, VDD
                 refresh sd q vddp vdd vss (changed)
bagel_power      clk pd clkg pdi vddp vdd vss                  VDD
bagel_ctrl       clk pd ce we a0..3 ra0..3 rd wr ref ready     VDD
                 wclk (changed)
===============  ============================================  ================

bagel_ctrl is SystemVerilog synthesised by Yosys to kit standard cells and
simulated as their transistors. Every flop is reset asynchronously by PD.
All outputs into the periphery (ra, rd, wr, ref, wclk) are low in reset.
READY is a flop with D tied high, reset by PD. It and the refresh request
are clocked through a kit clock gate that is open only while READY is low,
when the timer is due and when a request is served.

The periphery runs from vddp behind a PMOS header in bagel_power. The
controller, the CLK gate (clkg = CLK and not PD), the Q latches and drivers and
the power-down devices stay on VDD. Every VDD gate that takes a signal from the
vddp domain has a device in series that is held off in power-down (the rd
footer under each of the Q latch's set and reset devices), so no VDD gate sees
a floating input with a path through it. The D pins feed delay cells on vddp, which only see their gate.

Refresh
-------

A 5-bit timer in bagel_ctrl counts the edges of clkg from the first edge that
samples PD low. At every 32nd edge it raises a request for the row held in a
4-bit refresh counter, so with idle cycles available the sixteen rows are
refreshed every 5.12 us at 100 MHz. The request is kept until an edge at which
CE is low, because a user command takes priority, and a request that falls due
while another still waits is merged with it. The row counter advances only
when a row is served, so the rows are refreshed in order and none is skipped.
Continuous commands therefore hold off every refresh, and the retention of
10 us is the guarantee, as it is with the clock stopped. Neither READY nor any
pin shows a refresh. PD resets the timer, the request and the row counter.

In a refresh cycle the controller drives ref high, ra3..ra0 to the refresh row,
and rd and wr low. The row decoder fires RWL and SAE as in a read, and the
sense amplifiers set only their sense latches, because the Q latches are set
through gates enabled by rd, so Q keeps the last read. In the low phase the
write pulse and wen run as in a write, and each column drives sd, which its
select passes while ref is high, back into the same row. wclk does not pulse,
so the data flops keep the last written word.

The timer is a two-bit Johnson counter that divides the edges by four and
a 3-bit count clocked through a kit clock gate (sg13g2_lgcp_1) that the
Johnson counter opens at every fourth edge, so the timer is due at every 32nd
edge and no flop of it toggles at every edge. The row counter is clocked
through a second gate, enabled only when a request is served and fed from the
READY and request gate. A ripple counter would draw less, but its stages would
be clocked from flop outputs, which the stock OpenROAD flow leaves untimed.
The controller is 74 kit cells and 916 MOS devices.

Sense amplifier (changed)
-------------------------

Each column has two PMOS isolation devices between rbl and rblref and two
private nodes. While sae is low the private nodes follow rbl and rblref. sae
turns the isolation off, and the row decoder's sae_late, two gate delays
later, enables the NMOS tail (0.6 um) of a full CMOS cross-coupled latch
between the private nodes, so the sixteen latches on the shared rblref never
kick it back. sae_late_b opens the PMOS load header one gate after the tail.
The three lines are buses across the sixteen columns, driven once in
bagel_rowdec (changed), so no column carries its own delay chain. The
resolved nodes drive one inverter each and nothing else, because a gate latch
loaded directly on them gave a hysteresis of some 20 mV toward the last
decision.

The inverters' outputs, set and reset, write two static latches of the same
form (changed). Each side's pull-down is the set or reset device on a footer,
and its pull-up is a PMOS on the other latch node in series with a cut-off
PMOS on set or reset, beside which a hold PMOS on the footer's enable keeps
the latch static while the enable is low. The sense latch (sd, vddp) has one
footer on refresh, a buffered copy of ref from the row decoder, so it is
written only in refresh cycles, and a user read moves neither sd nor the
write driver's input. The Q latch (VDD, always on) has a footer on rd on each
side, so a refresh never changes Q and no read gate pulses in a read. A shared
footer would join q_b and q_i while set and reset are both high for a moment,
as they are in a refresh near balance, and could flip Q. While both private
nodes are high, between reads, set and reset are low and both latches hold.
When sae falls the private nodes are pulled up toward the precharging
bitlines, which can only raise the losing node, so neither latch is flipped.
A stored high is data 1: it discharges rbl below rblref, and sd and Q read 1.

Sense timing (changed). A PMOS isolation device passes a bitline level only
down to about one threshold above ground, near 0.65 V at ss, so at 1.08 V SAE
must rise while a stored high has taken between 0.2 V and about 0.4 V off rbl.
With a minimum-length read device a stored high discharged rbl by 1 V within
0.35 ns at ss, a window of about 0.07 ns that a chain of gates cannot hit at
every corner. The read device is therefore 0.15 um wide and 0.8 um long, which
slows the bitline about fivefold and adds nothing to the storage node's
leakage, since its gate is the read wordline. SAE comes from a replica bitline
in bagel_rowdec: three copies of the read stack, with their storage gates at
vddp, on a copy of a read bitline that carries the drains of thirteen
unselected cells, a sense amplifier input, a precharge device and a MIM
capacitor for the 15.4 fF that a drawn read bitline carries. The replica
read wordline likewise carries 17.9 fF, as a drawn one does. The read
wordlines fire by groups of four rows, through a NAND of the fire signal and
each group's high predecode (changed), so a read moves one group line of four
row gates in place of a line to all sixteen. The replica RWL is driven
through a NAND of the same size with the other three rows' gates as its
load, so it fires with the selected row and keeps its lead. The replica bitline falls at about
three times the rate of a stored high and tracks the cell current over
process, supply and temperature. A plain inverter, whose trip point near half
of vddp does not depend on a PMOS close to its threshold, senses the replica
and sets the SAE latch. The delay from that trip to SAE is counted in the
window. RWL falls a few gate delays after SAE rises, so the bitlines stop
discharging once the latch has sampled.

SAE turns the isolation devices off directly, and sae_late enables the latch
tails two gate delays later at the nearest and the farthest column alike, so
no latch draws current while it is still joined to rbl and to the shared
rblref.

Power-down and wake (changed)
-----------------------------

PD acts at once. It turns the header off, blocks CLK at the input, resets the
controller, and turns every level shifter's WWL low: an hv NMOS inside each
shifter pulls its y node low, sized to win at sf (1.08 V gate, 3.6 V rail),
and a shared power-down level shifter drives an hv PMOS that pulls each x
node to VWL, so WWL falls within 1 ns whatever vddp does. A write in
progress is abandoned. rd is low in reset before vddp decays, so Q keeps the
last read.

On release the header brings up vddp. With PD released 1.0 ns before a rising
edge, that edge raises READY and the first access is sampled 11 ns after
release, so the header is sized to settle vddp and precharge the bitlines
within 11 ns at ss. Release to READY is at most the low phase plus the
controller's clock-to-output, about 5.5 ns.

Array layout
------------

layout/bagel_array.tcl draws the array with Magic's kit device generators.
The bit cell is drawn once and arrayed at a 4.3 um pitch in both directions,
which the Metal5 plate of the storage capacitor sets (0.6 um past the MIM and
0.24 um between wide Metal5 plates). The storage node is the Metal5 bottom
plate, and a TopMetal1 strip on vss covers each row's capacitors as their
top plates. Wordlines run on Metal2 to the left edge, and the bitlines,
rblref and the reference column's vdd on Metal3 to the bottom edge. In each
column rbl runs at x + 0.28 um to 0.48 um, a vss shield at x + 1.00 um to
1.20 um and wbl at x + 1.50 um to 1.70 um, so rbl couples at most 0.91 fF to
any switching line (the neighbouring column's wbl) in the extraction. The
reference column has rblref, its shield and its vdd track in the same places.
Its read device is 0.22 um wide. The reference column sits at the data pitch with the same tracks and
neighbours as a data column, and its cells keep a write device and
capacitor tied to vss, so that the read devices see the same surroundings.
A ring of edge dummy cells, every terminal on vss, surrounds the array, and
every tile has a substrate tie. The array is 84.9 um by 77.4 um.

Drawn periphery
---------------

The periphery is drawn block by block below the array, one column slice per
column at the array's 4.3 um pitch: the precharge device next to the array
edge, then the sense amplifier, then the write driver. Each block is drawn by
a Magic script of its own from the kit's device generators and signed off in
a configuration of kind analog (DRC, LVS, capacitance extraction and one row
on the block alone).

===============  ===================  ==============================================
block            size                 configuration and row
===============  ===================  ==============================================
bagel_precharge  81.7 um by 4.4 um    signoff/bagel_precharge.toml, a discharged rbl
                                      back within 50 mV of vddp at most 2.5 ns after
                                      the falling edge
bagel_sa         4.3 um by 16.45 um   signoff/bagel_sa.toml, sense_offset within
                                      10 mV
===============  ===================  ==============================================

The precharge row uses Metal1 to Metal3 only. Its rbl and rblref tracks run
through it at the array's x positions, with the pins at its top edge, and
pclk and vddp run as Metal1 buses. wbl passes over the precharge row and the
sense amplifier on Metal4 to the write driver, drawn with the column's
assembly, so its coupling to them is not simulated until the column is
extracted as a whole.

The sense amplifier is one column in one tier, in rows that follow the signal
from the isolation devices at the top edge to the Q latch and output at the
bottom, so each net runs between neighbouring rows and the buses (sae,
sae_late, sae_late_b, rd, refresh, rblref) cross the cell on the rows of the
gates they drive. Its latch pair is split into 0.5 um fingers on a common
centroid in two rows, with the row ends and a dummy gate at each end on the
tail's diffusion, and the isolation and load pairs are mirrored about the
cell's centre. Each supply is a set of Metal1 rails that the column assembly
joins.

The macro simulates the drawn array, precharge row and sense amplifiers, and
the estimated wires of the buses that they carry are gone. The replica
bitline's capacitor is 4.2 um square, so that SAE rises when rblref is at
least 100 mV below a stored 0 at ff and 1.08 V with the shielded array's
0.22 um reference and the drawn cells' ref nodes on rblref.

Error model
-----------

The package model/ gives the probability that a stored high reads wrong
after a hold, from parameters that it measures at the corner it is run at.
The storage node decays as

.. math::

   C_{sn}(V)\,\frac{dV}{dt} = -I_{leak}(V, T)

so the hold in which it falls from the stored level V_0 to V is
t(V), the integral of C_sn / I_leak from V to V_0. A read goes wrong when the
node lies below the trip level by more than the noise frozen at the write and
the sense amplifier's offset, both referred to the node:

.. math::

   P_{error}(t) = \Phi\left(\frac{V_{trip} - V_{sn}(t)}{\sigma_{sn}}\right),
   \qquad \sigma_{sn}^2 = \sigma_{kTC}^2 + \left(\frac{\sigma_{offset}}{A_{latch}}\right)^2 + \sigma_{cell}^2

The retention t_ret is the hold at which P_error reaches 0.5. That is the
level compared with the transistors, because a transient run has neither
mismatch nor noise and therefore sits at the middle of the distribution. The
hold at 1e-6 is printed for the datasheet.

============  ==================================================  ==================
parameter     measured by                                         circuit
============  ==================================================  ==================
C_sn(V)       AC at 1 MHz on the storage node, 0.1 VDD to VDD      extracted cell
I_leak(V, T)  DC sweep of the node at 0, 25, 55 and 85 C and the   extracted cell
              corner's temperature, split into storage-gate
              tunnelling, write-device channel and its junction
V_0           level 20 ns after a write through bagel_rowdec       column fixture
sigma_kTC     .noise in the write state, 1 kHz to 10 THz           extracted cell
sigma_offset  spread of the gate-voltage difference of 200         bagel_sa pair,
              mismatch pairs at the bit-side device's current      kit mismatch models
              with VDD/2 on its gate and drain
V_trip        level between the highest that reads 0 and the      column fixture
              next that reads 1, over staircases of sixteen
              levels, one for each column
A_latch       rblref minus rbl on the latch's private nodes as     column fixture
              the tail starts, per volt of storage level
============  ==================================================  ==================

The extracted cell is the cell at row 0, column 7 cut from the extracted array
with every capacitance on its storage node. The other bits of its word are
tied to the node, because the transistor hold writes and decays a word of
ones, so their coupling drops out of C_sn. ngspice has no periodic noise
analysis, so sigma_kTC is an estimate from .noise, run on the sparse solver
because KLU breaks .noise. It agrees with the square root of kT/C to 3 %.

The column fixture is the extracted array with bagel_rowdec, bagel_precharge
and sixteen bagel_sa on their line loads, with every input through 50 ohm.
For the transistor retention it writes a word of ones into row 0, stops the
clock with WBL low and reads row 0, and the hold is correct when all sixteen
bits read 1. The search starts 1.25 times either side of the model's t_ret,
widens an end by 1.5 times, at most twice, when it misses, and then bisects
on a logarithmic scale until the bracket is at most 4 % wide (at most six
bisections). The model's error is judged against the end of the bracket
farther from the model.

The storage device's threshold acts on the read one to one, so sigma_cell is
the spread of the cell's trip level over 200 fixed-seed mismatch copies of
the extracted cell at the model's corner, each driven to the nominal cell's
read current at V_trip. The hold at 1e-6 is printed with and without it.

The trip level of a weak high depends on the other bits of the word, by some
40 mV between a word of zeros and a word near the trip level at tt and 85 C.
The staircases therefore keep the other bits close: a coarse staircase from
0.2 VDD to VDD finds the region, and a narrow one of twice the coarse step
finds the level, moving by its span at most twice until it holds both
decisions.

The figures below come from `signoff sim signoff/bagel_store.toml model
--corner tt --at temp=85` on the extracted array, precharge row and sense
amplifiers with the schematic row decoder, write drivers and power block:
without the fault from the CI run of commit 76785df, and with the planted
sense pair fault (tests/faults/sense_pair_length.patch) from a copy of that
commit with the patch applied. The leakage, C_sn and sigma_kTC come from the
extracted cell, sigma_offset and the pair offset from the extracted pair with
its fingers merged, sigma_cell from 200 mismatch copies of the extracted
cell, and the rest from the column fixture.

===============================  ===============  ========================
figure                           no fault         sense pair fault
===============================  ===============  ========================
i_leak at V_0 (pA)               0.945            0.945
of it storage gate (pA)          0.797            0.797
write-device channel (pA)        0.146            0.146
write-device junction (pA)       0.002            0.002
C_sn (fF)                        15.67            15.67
sigma_kTC (mV)                   0.579            0.579
sqrt(kT/C) (mV)                  0.562            0.562
sigma_offset (mV)                9.89             10.51
pair offset (mV)                 0.00             40.01
sigma_cell (mV)                  29.03            28.88
V_0 (V)                          1.105            1.105
V_trip (V)                       0.611            0.581
A_latch                          1.01             0.99
sigma_sn (mV)                    30.6             30.8
t_ret, model, P 0.5 (us)         27 123           30 102
t_ret, model, P 1e-6 (us)        14 494           16 734
P 1e-6 without sigma_cell (us)   22 712           25 126
last bracket (us)                27 123 - 27 890  29 274 - 30 102
difference (%)                   -2.75            2.83
===============================  ===============  ========================

The leakage at 0, 25 and 55 C, with the read path held at 85 C, gives
retentions of 171 ms, 131 ms and 78 ms at tt. The model bench took about
6 minutes at tt on one core in the `make plot-error` run on commit 8ecfcd0,
most of it in the transistor holds and staircases.

scripts/plot_error.py draws doc/bit_error.png from a run of this bench: the
model's P_error and V_sn against hold with the transistor holds on both.

Verification (changed)
----------------------

The pattern bench writes the checkerboard (0x5555 at even and 0xaaaa at odd
addresses) to all sixteen words, walks up the addresses reading each word
and writing its inverse, and walks down reading every word. Every word is
therefore read as a checkerboard and as its inverse, and a decoder that
merges two addresses fails the walk up. A read of row 1 (0x5555) and one
idle cycle follow the walk up. The idle cycle serves the refresh request
raised during the walk up, so row 0, which then holds 0xaaaa, is read into
the sense latches and written back while both the sense latches and the data
flops hold 0x5555. A write-back of the data flops, or a refresh that fails to
set the sense latches, fails the walk down, which reads every word after the
refresh. Because every even row also holds 0xaaaa, a write-back into another
row is caught by the wordline check: the bench counts a missing RWL or WWL
pulse of row 0 in that cycle, and a pulse of any other row, as errors. The
walk down reads rows 14 to 0 and then row 15, so every read changes Q, and
the generator refuses a pattern in which two reads in a row expect the same
word. Every input crosses half the supply 0.2 ns after the rising edge (the
hold limit), except that the inverse of word 7 is written with D and WE
launched at the 1.5 ns setup limit, and the read that follows the write of
word 10's inverse moves D and WE at the hold limit of that write. Both words
are read back in the walk down, so the pattern checks a write at its setup
and at its hold limit at every corner. The pattern is 65 user cycles after
wake (71 in all). The decoder is also checked on its own bench, which walks
all sixteen addresses and counts any missing or stray wordline.

The read_power bench reads rows 5 and 10 in turn, which hold 0x5555 and
0xaaaa, so every address, predecode, bitline, data and Q line switches in
every cycle.

The controller's RTL is checked in Icarus by a self-checking testbench around
a behavioural model of the macro, in which a row that is neither written nor
refreshed for 1000 cycles (10 us) reads as unknown. With fixed seeds it checks
the request every 32 edges, the wait through user commands and the service at
the first edge with CE low, the row order, that a refresh never pulses wclk
or changes Q, random reads and writes against the model, and a power-down in
the middle of the traffic with READY rising at the first edge that samples PD
low. The access bench launches its
inputs at the setup limit. The wake bench releases PD at the falling edge and
at the 1.0 ns setup limit. The retention bench runs the whole-macro deck
with its 10 us hold at ff and 85 C, and then searches the longest hold on the
column fixture of the error model alone: it reads after 100 us and 100 ms
and bisects four times on a logarithmic scale, and t_retention_us is the
longest hold that read correctly. At ff that is 7.50 ms, with the first
failure at 11.55 ms (extracted array, `signoff sim signoff/bagel_store.toml
retention --corner ff`), in about 8 CPU-minutes. The sense_offset bench bisects the difference
between rbl and rblref at which one sense amplifier decides either way, in
fourteen clocked decisions within 100 mV, and its row holds that systematic
offset within 10 mV, since the sense rows apply 60 mV against an untrimmed
sigma of about 10 mV.
