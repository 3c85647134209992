<!-- ------------------------------------------------------------------------
  README.md
  snapsense self-calibrating SRAM macro
------------------------------------------------------------------------- -->

# snapsense

snapsense is a self-calibrating 16 x 16 SRAM macro for a SKY130
microcontroller, at transistor level. It holds 32 words of 8 bits, read and
written at 50 MHz, and times its own sense enable from a replica bitline, so
the differential at its eight StrongARM sense amplifiers follows each die's
cell current under its own body bias. All cells sit in one isolated p-well.
At production test a leakage monitor measures an off-state replica array in
that p-well, two dynamic comparators bin the die, and the calibration logic
latches forward, zero or reverse body bias, which a selector of g5v0d10v5
transmission gates puts on the p-well. The precharge, mux and sense
amplifier (read_core) are drawn and simulated from their extracted layout;
the other blocks are schematics with wire loads estimated for a
pitch-matched floorplan.

The two-column slice (cells/snapsense.spice), one column pair with the same
read_core and calibration blocks and a sense enable from its testbench, is
the vehicle on which the specification's rows are characterised.

## 1 Block diagram

The diagram shows the macro's blocks and the signals between them.

```
        a4..a1 a0      clk                  we din0..7
           |    |       |                       |
   +-------+----+--+  wl_en  +-------------+    |
   | row_decoder   |<--------| se_timer    |<---+-- rbl, rwl
   | 32 wordlines  |         | (clk, we)   |--se--------------+
   +-------+-------+         +-------------+                  |
           | wle0..15, wlo0..15      ^ rbl                    |
   +-------+---------------------+   |                        |
   | column16 x16 (p-well)       +---+ replica_column         |
   +-------+---------------------+                            |
           | bl, blb x16                                      |
   +-------+------------------------------------------+      |
   | write_driver x16 | read_core x8 (drawn) <--------------+--> dout0..7
   +--------------------------------------------------+
           pw (strap rows, MIM)
           |
   +-------+---------------+          +------------------+
   | bias_selector         |<-sel_*---| bias_calibration |<-- rst_n cal
   | (vfbb, vss, vrbb)     |          +------------------+
   +-----------------------+              ^ cmp_hi cmp_lo
                              +-----------+-------+
               cal vpre ----->| leak_monitor      |--mon--> dyn_comparator x2 <-- win
                              +-------------------+         (vref_hi, vref_lo)
```

## 2 Ports and timing

The macro, snapsense_macro in cells/snapsense_macro.spice, has these ports.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vfbb, vrbb | supply | +0.3 V and -0.3 V bias rails (vss is the zero-bias rail) |
| clk | in | precharge while low, access from its rise, 50 MHz |
| a0..a4 | in | address: a4..a1 the row, a0 the word of each column pair |
| we | in | write when high |
| din0..din7 | in | write data |
| dout0..dout7 | out | read data, held from the read's sense enable until the next read's |
| rst_n, cal, win | in | logic reset (zero bias), calibrate, comparator strobe |
| vpre, vref_hi, vref_lo | in | monitor precharge 1.2 V and the bin references 1.096 V and 0.871 V |
| sel_fbb, sel_zbb, sel_rbb | out | the latched bias, for test |

A cycle lasts 20 ns, clk high for the first 10 ns. clk's rise closes the
input latches, releases the precharge and raises the addressed wordline and
the replica wordline. When the replica bitline trips its detector, sense
enable rises in all eight sense amplifiers and the wordline falls. In a
write the wordline waits until a copy of the write driver has pulled a
dummy bitline low. a0..a4, we and din are latched, and must be stable from
1.6 ns before clk's rise until 0.3 ns after it. At the worst corner (ss),
clk to wordline is 594.7 ps, wordline to sense enable 442 ps and clk to
dout 1.687 ns (signoff sim of the release, datasheet section 5). A
calibration at 27 C raises cal, raises win after the 2 us window and drops
cal 5 ns later while win is still high, and cal's falling edge latches the
bias. Before a second calibration, hold rst_n low with cal low until the
p-well has settled at zero bias (300 ns in the calibrate testbench). The
datasheet (doc/datasheet.rst, section 3) gives the full timing and the
slice's ports.

## 3 Results

The table lists the specification's rows, measured on the slice, and the
macro's main rows, with the figure at tt and the worst figure with its
corner, as in the datasheet (sections 5 and 6). All figures come from one
CI run of commit 1c80040 (.ci/run in a clean clone with an empty HOME,
1649 s on 8 cores, 125 minutes of CPU), which ended SIGNOFF PASS for
signoff/read_core.toml and SIGNOFF OPEN for signoff/snapsense.toml, open
only on the supply current row listed in signoff/pending. Extracted means read_core from its Magic extraction (capacitance only)
inside the schematic of every other block, schematic a testbench without
read_core, and model the Python model, whose decks hold the extracted core.

| Row | Limit | tt | Worst (corner) | Source |
|---|---|---|---|---|
| read_access | 4.0 ns max | 0.990 ns (85 C) | 1.192 ns (ss, 85 C) | extracted, slice |
| read_access_stretch | 3.0 ns max (stretch) | 0.990 ns (85 C) | 1.192 ns (ss, 85 C) | extracted, slice |
| bitline_differential | 100 mV min | 1658 mV (85 C) | 1486 mV (fs, 85 C) | extracted, slice |
| sa_offset_sigma | 12 mV max | 10.80 mV (40 samples, 95% bound 13.30 mV) | tt only | extracted |
| sa_resolve | 800 ps max | ss only | 669 ps (ss, 85 C) | extracted |
| bin_fbb_at_ss | 0.25 V min | ss only | 0.300 V (ss) | extracted, slice |
| bin_zbb_at_tt | -0.05 to 0.05 V | -9.1 uV (1.62 V) | -9.1 uV (1.62 V) | extracted, slice |
| bin_rbb_at_ff | -0.25 V max | ff only | -0.300 V (ff) | extracted, slice |
| read_supply_current | 50 uA max | 17.3 uA | tt only | extracted, slice |
| model_bitline_differential | 15% max | 0.30% | 0.52% (ff) | model |
| function_typical | 64 bits min | 64 | tt only | extracted, slice |
| function | 64 bits min | 64 | 64 at every corner | extracted, slice |
| logic_bench, logic_reset | 0 max | 0 failures, 0 unknowns | no corner | logic |
| flow_routed | 0 max | 0 violations | no corner | flow |
| flow_setup_slack, flow_hold_slack | 0 ns min | 1.608 ns, 0.399 ns | slow, fast Liberty | flow |
| macro_function (project) | 56 bits min | 56 | 56 at every corner and at fs, -40 C and ss, 85 C | extracted, macro |
| macro_read_access (project) | 4.0 ns max | 1.075 ns | 1.687 ns (ss) | extracted, macro |
| macro_dv_se (project) | 100 mV min | 1655 mV | 1347 mV (fs) | extracted, macro |
| macro_dv_se_3sigma (project) | 100 mV min | fs only | 1257 mV (fs, 40 samples) | extracted, timer slice |
| macro_wl_to_se (project) | 500 ps max | 293 ps | 442 ps (ss) | extracted, macro |
| macro_pwell_ripple (project) | 10 mV max | 7.61 mV | 9.57 mV (fs, -40 C) | extracted, macro |
| macro_write_undriven (project) | 80% min | 87.3% | 85.8% (sf) | extracted, macro |
| macro_setup_margin (project) | 0 ps min | 889 ps | 516 ps (ss) | extracted, macro |
| macro_supply_current (project) | 200 uA max | 218.5 uA, open | tt only | extracted, macro |
| model_timer (project) | 15% max | 2.99% | 3.85% (ff) | model |

The datasheet gives the project's other rows (the macro's write order and
margin, input setup and hold, latch, decoder, idle current and n-well rows,
the slice's p-well ripple, calibration at sf and fs, replica currents,
bitcell margins, comparator offsets, the model's mid-swing, sense-node and
misdetection rows), all met. read_core alone, in signoff/read_core.toml,
passes DRC, LVS and core_resolve. The supply current row stays in
signoff/pending after the attempts recorded in the design notes
(doc/design_notes.rst, section 10.4). The march of every address of the
macro read back 512 of 512 bits at tt (extracted read_core, commit c893547,
doc/macro_march.md).

## 4 Layout

read_core is drawn by layout/read_core.py, a klayout.db script, as 18.64 um
x 35.58 um (663 um2). The sense amplifier is mirror-symmetric about the
set-reset latch. Its input pair is split into four fingers a device, drawn
side by side with a dummy at both ends (not common centroid), and the
bitline pins of both columns sit at one pitch. signoff/read_core.toml finds
zero DRC errors (KLayout and Magic), an LVS match and a capacitance-only
extraction. The 16 x 16 array is not drawn yet. The picture is made by
`make layout-png`.

![read_core layout](doc/read_core_layout.png)

## 5 Use

The project needs ngspice 45, Yosys, Icarus Verilog, OpenROAD with the stock
flow in $FLOW_HOME, Magic, netgen, KLayout with its Python module in
$PYTHON_EXE, Python 3 with numpy, scipy and pytest (matplotlib for the
plots), the sky130A PDK under $PDK_ROOT, and `signoff`, the sign-off command
of this machine. Only a run of `signoff` that ends SIGNOFF PASS is signed
off. A run that ends SIGNOFF OPEN has every failure on the list in
signoff/pending.

The two commands are:

    make sim     # the slice at typical: march at tt, prints bits_ok (about 3 minutes)
    make test    # Python tests, then signoff run on every configuration in signoff/ (about 30 minutes on 8 cores, at one job for each 4 GB of memory; about 125 minutes of CPU)

`make test` leaves each configuration's table in
build/signoff/NAME/spec/table.md and every figure in values.csv beside it.
`make plots` draws the datasheet's model curves (doc/model_*.png) from the
model's and the misdetection's folders of the last `make test`, or runs
them where there are none. Four more whole runs stay outside CI and commit
their tables: `make macro-march` (every address of the macro at tt,
doc/macro_march.md), `make macro-calibrate` (the calibration on the macro's
p-well at ss, tt and ff, doc/macro_calibrate.md), `make crossings` (each
block's testbenches at the crossings of the ranges, doc/crossings.md) and
`make schematic` (the specification's rows with read_core as a schematic,
doc/schematic.md). Each table names the commit of its run. The last two
predate the macro and ngspice's HSPICE compatibility mode: doc/crossings.md
is from commit f9961da (SIGNOFF PASS) and doc/schematic.md from commit
367c694 (SIGNOFF FAIL, because its configuration leaves the model, logic
and flow rows unmeasured, as the table shows). Neither was run again since.

The folders hold the following. build/ is generated and not committed.

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block, the macro and the slice |
| benches | testbenches and their shared includes |
| rtl, verif, syn, flow | calibration logic, its testbenches, synthesis and the OpenROAD flow script |
| layout | read_core's klayout.db script and its picture |
| snapsense | stimulus, waveform readout and the Python model |
| signoff | sign-off configurations, the locked limits and signoff/pending |
| offline, crossings, compare | configurations that CI does not run |
| tests | pytest tests, test inputs (tests/cases) and planted faults (tests/faults) |
| doc | datasheet, design notes, design review, committed tables and plots |
