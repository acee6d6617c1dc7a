# bagel_store

bagel_store is a 16-word by 16-bit gain-cell eDRAM line buffer for a
column-parallel image sensor on IHP SG13G2. It reads at 100 MHz from a 1.2 V
core, holds a pixel row for 10 us at 85 C without refresh, and powers down
between frames. Each bit is a three-transistor cell with an sg13_hv_nmos write
device on a write wordline that swings to the sensor's 3.3 V rail, an
sg13_lv_nmos storage transistor whose minimum-area gate holds the bit over a
kit MIM capacitor, and an sg13_lv_nmos read device on its own read bitline. A
dummy column sets the reference for a latch sense amplifier in every column.
A small SystemVerilog controller registers the commands, gates the write
clock, refreshes one row in every 32nd cycle that the user leaves idle, and
raises READY after power-down. The datasheet is
[doc/datasheet.rst](doc/datasheet.rst).

```
          A3:0 CE WE PD CLK                         D15:0
               |                                      |
        +------v------+  ra3:0 rd wr ref    +---------v---------+
        |  bagel_ctrl |-------------------->| bagel_wdrv x16    |--> wbl0..15
        | (always-on) |--+ wclk  READY      | D flop, mux, WBL  |<-- sd0..15
        +-------------+  |                  +-------------------+
               ^ clkg    |                             | wen
        +------+------+  |  +--------------+   +-------v-------------------+
        | bagel_power |  +->| bagel_rowdec |-->| bagel_array 16 x (16 + 1) |
        | header, CLK |     | predecode,   |wwl| 3T cells, MIM, dummy col  |
        +-------------+     | RWL, LS WWL, |rwl|                           |
                            | SAE, wen     |   +--+---------------------+--+
                            +------+-------+      | rbl0..15     rblref |
                                   | sae   +------v---------------------v--+
                                   +------>| bagel_precharge, bagel_sa x16 |--> Q15:0
                                           +-------------------------------+
```

The design is described in [doc/architecture.rst](doc/architecture.rst), its
review in [doc/design_review.rst](doc/design_review.rst) and the failures met
while building it in [doc/design_notes.rst](doc/design_notes.rst).

## Pins

| pin | direction | function |
|---|---|---|
| CLK | in | clock, 100 MHz; a cycle starts at the rising edge |
| CE, WE | in | access enable and write select |
| A3..A0 | in | word address |
| D15..D0 | in | write data |
| PD | in | power-down, high at power-up; resets the controller asynchronously |
| Q15..Q0 | out | read data, valid before the next rising edge, held until the next read and through power-down |
| READY | out | high from the first rising edge that samples PD low |
| VDD | supply | core, 1.08 V to 1.32 V |
| VWL | supply | write wordline, 3.0 V to 3.6 V |
| VSS | supply | ground |

A, CE, WE and D need 1.5 ns of setup and 0.2 ns of hold at the CLK pin's
rising edge. PD changes only while CLK is low and at least 1.0 ns before the
next rising edge. A command is accepted at a rising edge at which READY is
already high. The array contents are lost in power-down.

## Results

Every row of the specification's limits is listed below with the figure that
`signoff run signoff/bagel_store.toml` printed for it in the CI run of commit
a0e8f37 on a clean clone. The array, the precharge row and the sense
amplifier are drawn (layout/bagel_array.tcl, layout/bagel_precharge.tcl,
layout/bagel_sa.tcl), and every whole-macro bench and the error model
simulate their extraction (capacitance only). The row decoder, the write
drivers and the power block are simulated as their schematics with estimated
wire loads, and the controller as its synthesised netlist of kit cells.
`signoff/pending`, the list of rows and parts not yet met or built, is empty.

| row | limit | figure | corners | circuit | met? |
|---|---|---|---|---|---|
| function_tt | 0 bits | 0 bits in 35 reads and two refreshes | tt | extracted array, precharge and sense amplifiers | yes |
| function | 0 bits | 0 bits at every corner | tt ss ff sf fs | extracted array, precharge and sense amplifiers | yes |
| access_time | at most 5 ns | 3.84 ns | ss | extracted array, precharge and sense amplifiers | yes |
| access_time_stretch | at most 3 ns | 3.84 ns | ss | extracted array, precharge and sense amplifiers | no (stretch) |
| retention | 0 bits | 0 bits | ff | extracted array, precharge and sense amplifiers | yes |
| retention_stretch | at least 100 us | 7.50 ms (failed after 11.5 ms) | ff | extracted array, precharge and sense amplifiers, one column | yes (stretch) |
| sense_tt | 0 decisions, 40 samples | 0 in 40 samples | tt | extracted array, precharge and sense amplifiers | yes |
| sense_ss | 0 decisions, 40 samples | 0 in 40 samples | ss | extracted array, precharge and sense amplifiers | yes |
| wake_time | at most 20 ns | 5.50 (tt), 5.75 (ss), 5.35 (ff), 5.60 (sf), 5.45 ns (fs) | every corner | extracted array, precharge and sense amplifiers | yes |
| wake_function | 0 bits | 0 at every corner | every corner | extracted array, precharge and sense amplifiers | yes |
| read_current | at most 200 uA | 188.5 uA (VDD 188.5 uA, of it 109.1 uA through the header; VWL below 0.1 nA), rows 5 and 10 with inverse words, ten cycles | tt | extracted array, precharge and sense amplifiers | yes |
| standby_current | at most 1 uA | 0.198 uA with the clock running, 0.165 uA with it stopped | tt, 85 C | extracted array, precharge and sense amplifiers | yes |
| model_agreement | at most 25 % | 2.75 % (model 27.12 ms against 27.89 ms, the end of the transistor bracket 27.12 ms to 27.89 ms farther from it) | tt, 85 C | model, extracted array, precharge and sense amplifiers | yes |
| logic_bench | 0 checks | 0 failures in 16 466 Q checks and 507 refreshes | tt | RTL | yes |
| logic_reset | 0 outputs | 0 | tt | RTL | yes |
| flow_violations | 0 | 0 | slow and fast Liberty | routed controller | yes |
| flow_slack_slow | at least 0 ns | 0.016 ns | slow Liberty | routed controller | yes |
| flow_slack_fast | at least 0 ns | 0.033 ns | fast Liberty | routed controller | yes |

The read_power bench reads rows 5 and 10, whose addresses differ in every
bit, holding 0x5555 and 0xaaaa, so every address, decoder, bitline, data and
Q line switches in every cycle. The sense amplifiers take their tail and
header drive from the row decoder on shared buses (sae_late, sae_late_b),
write their sense latch only in refresh cycles, and write the Q latch through
footers on rd; the row decoder fires the read wordlines in groups of four
rows (doc/architecture.rst, sense amplifier).

The access time is from the CLK pin to Q on a kit flop's D pin and 8 fF at
ss, 1.08 V and 0 C, with the address launched at the 1.5 ns setup limit. In
the same run SAE rose 2.93 ns after the CLK pin's edge, when every stored
high had taken its bitline at least 315.0 mV below rblref and every stored
low stood at least 198.5 mV above it.

The project adds rows of its own in the same configuration, and each drawn
block has a configuration of its own (kind analog), which requires zero DRC
errors in the kit's KLayout deck and an LVS match and simulates the block's
extraction. These figures are from the same CI run.

| configuration | row | limit | figure | corners | met? |
|---|---|---|---|---|---|
| bagel_store | rowdec_wordlines | 0 missing or stray wordlines | 0 | every corner | yes |
| bagel_store | sense_offset (extracted) | within 10 mV | 0.01 mV (ss) to 0.36 mV (ff) | every corner | yes |
| bagel_store | read_margin_low_supply | at least 100 mV | 114.7 mV | ff at 1.08 V | yes |
| bagel_store | wordline_power_down_cold | 0 errors | 0 | ff at 0 C | yes |
| bagel_array | drc, lvs | 0 errors, match | 0 errors, match | | yes |
| bagel_array | read_margin | at least 100 mV | 110.3 mV (ss) to 239.4 mV (ff) | every corner | yes |
| bagel_array | latchup_ties (LU.b) | 0 areas | 0 | | yes |
| bagel_array | wide-line spacing, four rows | 0 violations | 0 | | yes |
| bagel_precharge | drc, lvs | 0 errors, match | 0 errors, match | | yes |
| bagel_precharge | restore | at most 2.5 ns | 0.55 ns (ff) to 1.13 ns (ss) | every corner | yes |
| bagel_sa | drc, lvs | 0 errors, match | 0 errors, match | | yes |
| bagel_sa | sense_offset (extracted) | within 10 mV | 0.01 mV (ss) to 0.36 mV (ff) | every corner | yes |

Five planted faults are caught: an address buffer of the row decoder wired
to the wrong pin (wordline_power_down_cold, whose write to row 5 needs that
address bit), the reference column's read device drawn
at the bit cell's width (lvs of bagel_array), one device of the sense latch
pair at 0.8 um instead of 1.0 um in both the schematic and the layout script
(sense_offset, which LVS cannot see), a refresh row counter that wraps after
row 14 (logic_bench), and a refresh request that a served refresh clears
before the timer sets it (logic_bench, 334 failures). The sense pair
fault also moves the error model at tt and 85 C: its pair offset from 0 to
40.0 mV, its trip level from 0.611 V to 0.581 V and its retention from
27.12 ms to 30.10 ms (`signoff sim signoff/bagel_store.toml model --corner tt
--at temp=85` on a copy of commit 76785df with the patch applied, against the
CI run).

The sense bench sets the column under test 60 mV below and then above rblref
through a bench source (a follower on rblref with a step behind 50 ohm),
because a cell set near threshold cannot hold a defined difference under
mismatch (sigma_cell 29.0 mV at tt and 85 C in the model bench, CI run). The
column's sixteen cells, its precharge device, its drawn sense amplifier and
wire stay in place, and the dummy column makes rblref. The other fifteen
columns sit 100 mV on the other side of rblref, so their latches kick rblref
against the column under test. Each sample prints the difference at the
instant SAE rises and the split that the latch's private nodes see then, and
gives no decision figure outside 55 mV to 65 mV. A real cell holding the level
that gives 60 mV at SAE hands its latch a split of only 26.2 mV at ff and 1.08
V (bitline bench, CI run), because the sense bench's follower copies SAE's
kick on rblref onto the column under test.

The error model (model/) measures its parameters at the corner it is run at,
on the extracted cell, the extracted sense pair and one column of the
extracted blocks, and compares its median retention with a one-column
transistor hold, which it bisects until the bracket is at most 4 % wide, and
judges the difference against the end of the bracket farther from the model.
Its spread at the trip level holds the kT/C noise, the sense offset and the
mismatch of the cell's own devices (29.0 mV at tt and 85 C, the largest
term), which brings the retention at a bit-error probability of 1e-6 from
22.71 ms to 14.49 ms (CI run). The model is described under Error model in
the architecture document. `make plot-error` draws doc/bit_error.png from a
run of the model bench at tt and 85 C.

The CI run of a0e8f37 took 6677 s (111 minutes) on 8 cores of a 2.0 GHz host
and 706 CPU-minutes in all, 361 of them in the five pattern runs. Of its 1125
s of planted faults after the specification's verdict, most went to the row
decoder fault's five rowdec runs, and that fault is now caught on the one
rowdec_pd run (design notes, simulation time). The block benches (bitline,
cell_leak, cell_core, rowdec, rowdec_pd, wdrv, power) are run one corner at a
time with `make sim-NAME CORNER=...` and at the crossings of the
specification's ranges with `make crossings`; their figures are in
doc/design_notes.rst, which also records the run time of each whole-macro
bench. No feedback amplifier or self-biased block is in the macro, so no
stability or start-up row applies.

## Building and testing

The project needs the IHP SG13G2 kit under `PDK_ROOT`, Yosys with read_slang,
ngspice, Icarus Verilog, Python 3 with pytest, and `signoff`, the sign-off
command installed on the build machine, which runs the benches at every corner
and holds each figure to the specification's limits. Only a run whose last
line reads SIGNOFF PASS is signed off. A row of the specification that fails
while it stands in `signoff/pending` ends the run with SIGNOFF OPEN.

The test command, which CI runs from `.ci/run`, is

```
make check
```

It synthesises the controller to kit cells (`build/ctrl/bagel_ctrl.spice`),
draws the array, the precharge row and the sense amplifier with Magic
(`build/layout/*.gds`), runs the Python
tests and then `signoff run` on every configuration in `signoff/`. One bench
at one corner is `make sim-pattern CORNER=ss`. The project also needs Magic
and KLayout with its Python module. The datasheet's curves are drawn by
`make plots` and `make plot-error`, which run the benches that they name and
need matplotlib.

The controller is also taken through the kit's stock OpenROAD flow
(OpenROAD-flow-scripts under `FLOW_HOME`, with OpenROAD and Yosys) by
`make flow`, which works in `build/flow` and prints the detailed-route
violations of the routed block and its worst setup or hold slack at the slow
and fast Liberty corners, with a 5 % derate. Its constraints are in
`flow/constraint.sdc`, and the flow bench runs the same script in CI.

| path | contents |
|---|---|
| cells/ | one SPICE subcircuit per block; `bagel_store.spice` and `bagel_array.spice` are typed out by the scripts beside them |
| layout/ | the Magic scripts that draw the array with its reference column, the precharge row and the sense amplifier |
| crossings/ | the configuration and script that run the block benches at the crossings |
| rtl/ | the controller in SystemVerilog and its Yosys script |
| flow/ | the controller's OpenROAD flow: configuration, constraints, timing report and figure reader |
| benches/ | ngspice testbenches; the whole-macro decks are typed out by `scripts/gen_benches.py` |
| scripts/ | netlist and testbench generators, the kit-rule measurement, the layout plot and the bit-error plot |
| signoff/ | sign-off configuration, the specification's limits and the pending list |
| model/ | the error model and its block runs, the column fixture for the transistor retention, and the waveform measurements |
| tests/ | Python tests of the generators and measurements, and the planted faults (tests/faults/) |
