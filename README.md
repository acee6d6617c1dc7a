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
clock and raises READY after power-down.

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
`signoff run signoff/bagel_store.toml` printed for it in the CI run named in
the table, on the schematic with estimated wire loads (no block is drawn yet).
A row that is not met, or has no bench yet, is in `signoff/pending` with its
reason, and the run therefore ends with SIGNOFF OPEN.

| row | limit | figure | corners run | met? |
|---|---|---|---|---|
| function_tt | 0 bits | not measured: ngspice stops with "timestep too small" at 741.6 ns | tt | no, pending |
| function | 0 bits | not measured: same stop at every corner | tt ss ff sf fs | no, pending |
| access_time | at most 5 ns | 3.32 ns | ss | yes |
| access_time_stretch | at most 3 ns | 3.32 ns | ss | no (stretch) |
| retention | 0 bits | 0 bits | ff | yes |
| retention_stretch | at least 100 us | no bench figure yet | ff | no (stretch) |
| sense_tt | 0 decisions, 40 samples | 0 in 39 samples, 1 sample stopped in ngspice | tt | no, pending |
| sense_ss | 0 decisions, 40 samples | 0 in 36 samples, 4 samples stopped in ngspice | ss | no, pending |
| wake_time | at most 20 ns | 5.35 ns (tt), 5.25 ns (ff), 5.45 ns (sf); ss and fs stopped in ngspice | every corner | no, pending |
| wake_function | 0 bits | 0 (tt, ff, sf); ss and fs stopped in ngspice | every corner | no, pending |
| read_current | at most 200 uA | not measured: ngspice stops at 291.7 ns | tt | no, pending |
| standby_current | at most 1 uA | 0.146 uA | tt, 85 C | yes |
| model_agreement | at most 25 % | no model yet | tt, 85 C | no, pending |
| logic_bench | 0 checks | no refresh timer bench yet | tt | no, pending |
| logic_reset | 0 outputs | 0 | tt | yes |
| flow_violations | 0 | no flow script yet | tt | no, pending |
| flow_slack_slow | at least 0 ns | no flow script yet | tt | no, pending |
| flow_slack_fast | at least 0 ns | no flow script yet | tt | no, pending |

Every figure comes from `signoff run signoff/bagel_store.toml` of the commit
that holds this table, on the schematic. The block benches (bitline,
cell_leak, rowdec, rowdec_pd, wdrv, power) have no rows of their own and are
run one corner at a time with `make sim-NAME CORNER=...`; their figures are in
doc/design_notes.rst. No feedback amplifier or self-biased block is in the
macro, so no stability or start-up row applies.

## Building and testing

The project needs the IHP SG13G2 kit under `PDK_ROOT`, Yosys with read_slang,
ngspice, Icarus Verilog, Python 3 with pytest, and `signoff`, the sign-off
command installed on the build machine, which runs the benches at every corner
and holds each figure to the specification's limits. Only a run whose last
line reads SIGNOFF PASS is signed off. While rows stay in `signoff/pending` the
run ends with SIGNOFF OPEN.

The test command, which CI runs from `.ci/run`, is

```
make check
```

It synthesises the controller to kit cells (`build/ctrl/bagel_ctrl.spice`),
runs the Python tests and then `signoff run` on every configuration in
`signoff/`. One bench at one corner is `make sim-pattern CORNER=ss`.

| path | contents |
|---|---|
| cells/ | one SPICE subcircuit per block; `bagel_store.spice` and `bagel_array.spice` are typed out by the scripts beside them |
| rtl/ | the controller in SystemVerilog and its Yosys script |
| benches/ | ngspice testbenches; the whole-macro decks are typed out by `scripts/gen_benches.py` |
| scripts/ | netlist and testbench generators |
| signoff/ | sign-off configuration, the specification's limits and the pending list |
| tests/ | Python tests of the generators and measurements |
