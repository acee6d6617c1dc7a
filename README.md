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
`signoff run signoff/bagel_store.toml` printed for it in the CI run named
below the table. The array is drawn (layout/bagel_array.tcl), and every bench
that holds it simulates its extraction (capacitance only). The other blocks
are simulated as their schematics with estimated wire loads. Every row is
met, and both configurations ended with SIGNOFF PASS in that run.
`signoff/pending`, the list of rows and parts not yet met or built, is
empty.

| row | limit | figure | corners | circuit | met? |
|---|---|---|---|---|---|
| function_tt | 0 bits | 0 bits in 33 reads and a refresh | tt | extracted array | yes |
| function | 0 bits | 0 bits at every corner | tt ss ff sf fs | extracted array | yes |
| access_time | at most 5 ns | 3.56 ns | ss | extracted array | yes |
| access_time_stretch | at most 3 ns | 3.56 ns | ss | extracted array | no (stretch) |
| retention | 0 bits | 0 bits | ff | extracted array | yes |
| retention_stretch | at least 100 us | 7.50 ms | ff | extracted array, one column | yes (stretch) |
| sense_tt | 0 decisions, 40 samples | 0 in 40 samples | tt | schematic | yes |
| sense_ss | 0 decisions, 40 samples | 0 in 40 samples | ss | schematic | yes |
| wake_time | at most 20 ns | 5.35 (tt), 5.55 (ss), 5.25 (ff), 5.45 (sf), 5.30 ns (fs) | every corner | extracted array | yes |
| wake_function | 0 bits | 0 at every corner | every corner | extracted array | yes |
| read_current | at most 200 uA | 189.1 uA (VDD 189.1 uA, of it 113.7 uA through the header; VWL below 0.1 nA) | tt | extracted array | yes |
| standby_current | at most 1 uA | 0.203 uA with the clock running, 0.171 uA with it stopped | tt, 85 C | extracted array | yes |
| model_agreement | at most 25 % | 5.7 % (model 22.25 ms against 21.05 ms, the end of the transistor bracket 21.05 ms to 21.64 ms farther from it; model bench of commit b264625, not the CI run) | tt, 85 C | model and extracted array | yes |
| logic_bench | 0 checks | 0 failures in 15 643 Q checks and 479 refreshes | tt | RTL | yes |
| logic_reset | 0 outputs | 0 | tt | RTL | yes |
| flow_violations | 0 | 0 | slow and fast Liberty | routed controller | yes |
| flow_slack_slow | at least 0 ns | 0.009 ns | slow Liberty | routed controller | yes |
| flow_slack_fast | at least 0 ns | 0.040 ns | fast Liberty | routed controller | yes |

The project adds rows of its own in the same configuration, and the array has
a configuration of its own, signoff/bagel_array.toml (kind analog), which
requires zero DRC errors in the kit's KLayout deck and an LVS match.

| configuration | row | limit | figure | corners | met? |
|---|---|---|---|---|---|
| bagel_store | rowdec_wordlines | 0 missing or stray wordlines | 0 | every corner | yes |
| bagel_store | sense_offset | within 10 mV | -0.05 mV to 0.13 mV | every corner | yes |
| bagel_store | read_margin_low_supply | at least 100 mV | 119.2 mV | ff at 1.08 V | yes |
| bagel_store | wordline_power_down_cold | 0 errors | 0 | ff at 0 C | yes |
| bagel_array | drc, lvs | 0 errors, match | 0 errors, match | | yes |
| bagel_array | read_margin | at least 100 mV | 139.0 mV (sf) to 243.0 mV (fs) | every corner | yes |
| bagel_array | latchup_ties (LU.b) | 0 areas | 0 | | yes |
| bagel_array | wide-line spacing, four rows | 0 violations | 0 | | yes |

Four planted faults are caught: an address buffer of the row decoder wired
to the wrong pin (rowdec_wordlines, 40 wordlines at tt), the reference
column's read device drawn at the bit cell's width (lvs), one device of the
sense latch pair drawn at 0.13 um instead of 0.3 um (sense_offset, 10.2 mV at
ff to 85.6 mV at ss), and a refresh row counter that wraps after row 14
(logic_bench). The last also moves the error model at tt and 85 C: its
pair offset from 0 to 46.3 mV, its trip level from 0.663 V to 0.603 V and
its retention from 22.25 ms to 27.90 ms.

The sense bench sets the column under test 60 mV above and below rblref
through a bench source (a follower on rblref with a step behind 50 ohm),
because a cell set near threshold cannot hold a defined difference under
mismatch (about 28 mV of storage-device sigma). The column's sixteen cells,
its precharge device and wire stay in place, and the dummy column makes
rblref. Each sample prints the difference at the instant SAE rises (59.8 mV to
60.3 mV over the 80 samples) and gives no decision figure outside 55 mV to
65 mV.

The error model (model/) measures its parameters at the corner it is run at
and compares its median retention with a one-column transistor hold, which
it bisects until the bracket is at most 4 % wide, and judges the difference
against the end of the bracket farther from the model. Its spread at the
trip level holds the kT/C noise, the sense offset and the mismatch of the
cell's own devices (29.3 mV at tt and 85 C, the largest term), which brings
the retention at a bit-error probability of 1e-6 from 17.29 ms to 10.64 ms.
The figures are from `signoff sim signoff/bagel_store.toml model --corner tt
--at temp=85` on commit b264625, and the model is described under Error
model in the architecture document. `make plot-error` draws
doc/bit_error.png from a run of the model bench at tt and 85 C.

The run named here is the CI run of commit f1b6d8c on a clean clone
(`.ci/run`, 60.6 minutes on 8 cores). The block benches (bitline, cell_leak,
cell_core, rowdec, rowdec_pd, wdrv, power) are run one corner at a time with
`make sim-NAME CORNER=...` and at the crossings of the specification's ranges
with `make crossings`; their figures are in doc/design_notes.rst, which also
records the run time of each whole-macro bench. No feedback amplifier or
self-biased block is in the macro, so no stability or start-up row applies.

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
