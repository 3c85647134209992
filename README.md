<!-- ------------------------------------------------------------------------
  README.md
  snapsense read-path IP
------------------------------------------------------------------------- -->

# snapsense

snapsense is a self-calibrating SRAM read path for a SKY130 microcontroller,
at transistor level. Two 16-row columns of 6T cells share one isolated p-well.
A PMOS precharge and equaliser, per-column write drivers gated by the clock, a
2:1 PMOS read mux and a StrongARM sense amplifier read them at 50 MHz. At
production test a leakage monitor measures an off-state replica array in the
same p-well, two dynamic comparators bin the die, and the calibration logic
latches forward, zero or reverse body bias, which a selector of g5v0d10v5
transmission gates puts on the p-well. The precharge, mux and sense
amplifier (read_core) are drawn and simulated from their extracted layout;
the other blocks are schematics.

## 1 Block diagram

The diagram shows the blocks and the signals between them.

```
            wl0..wl15                          clk se csel
               |                                   |
   +-----------+-----------+        +--------------+-------------+
   | column16 x2 (p-well)  |--bl----| read_core (drawn):         |--> dout
   |                       |        | precharge_mux -> sense_amp |
   +-----------+-----------+        +----------------------------+
               |      \__ write_driver x2 (we din csel clk)
               pw
               |
   +-----------+-----------+            +------------------+
   | bias_selector         |<--sel_*----| bias_calibration |<-- rst_n cal
   | (vfbb, vss, vrbb)     |            +------------------+
   +-----------------------+                ^ cmp_hi cmp_lo
                                  +---------+---------+
                   cal vpre ----->| leak_monitor      |--mon--> dyn_comparator x2 <-- win
                                  +-------------------+         (vref_hi, vref_lo)
```

## 2 Ports and timing

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vfbb, vrbb | supply | +0.3 V and -0.3 V bias rails (vss is the zero-bias rail) |
| clk | in | precharge while low, access while high, 50 MHz |
| wl0..wl15 | in | wordlines, shared by both columns; the wordline falls at se |
| se | in | sense enable, 0.6 ns after the wordline's 50% point at every corner |
| csel, we, din | in | column select, write enable, write data; they change only while clk is low |
| dout | out | read data, held by the sense amplifier's latch through the next precharge |
| rst_n, cal, win | in | logic reset (zero bias), calibrate, comparator strobe |
| vpre, vref_hi, vref_lo | in | monitor precharge 1.2 V and the bin references 1.096 V and 0.871 V |
| sel_fbb, sel_zbb, sel_rbb | out | the latched bias, for test |

A write driver drives only while clk, we and its own column select are all
high, so a write held into the precharge cannot fight it. A calibration at
27 C raises cal, raises win after the 2 us window and drops cal 5 ns later
while win is still high; cal's falling edge latches the bias. Before a second
calibration, hold rst_n low with cal low until the p-well has settled at zero
bias (300 ns in the calibrate testbench), and raise cal only then.

## 3 Results

The table lists every row of the specification and the project's own rows
(marked project), with the figure at tt and the worst figure with its
corner, as in the datasheet (doc/datasheet.rst, section 5). All figures
come from one CI run of commit b634201 (.ci/run in a clean clone with an
empty HOME, 1415 s on 8 cores), which ended SIGNOFF PASS for
signoff/read_core.toml and signoff/snapsense.toml. Extracted means read_core
from its Magic extraction (capacitance only) inside the schematic of every
other block, schematic a testbench without read_core, and model the Python
model, whose decks hold the extracted core. Nothing stands in
signoff/pending.

| Row | Limit | tt | Worst (corner) | Source |
|---|---|---|---|---|
| read_access | 4.0 ns max | 0.997 ns (85 C) | 1.187 ns (ss, 85 C) | extracted |
| read_access_stretch | 3.0 ns max (stretch) | 0.997 ns (85 C) | 1.187 ns (ss, 85 C) | extracted |
| bitline_differential | 100 mV min | 1652 mV (85 C) | 1482 mV (fs, 85 C) | extracted |
| sa_offset_sigma | 12 mV max | 10.80 mV (40 samples) | tt only | extracted |
| sa_resolve | 800 ps max | ss only | 669 ps (ss, 85 C) | extracted |
| bin_fbb_at_ss | 0.25 V min | ss only | 0.300 V (ss, 1.62 V) | extracted |
| bin_zbb_at_tt | -0.05 to 0.05 V | -5.7 uV (1.62 V) | -5.7 uV (1.62 V) | extracted |
| bin_rbb_at_ff | -0.25 V max | ff only | -0.300 V (ff) | extracted |
| read_supply_current | 50 uA max | 17.1 uA | tt only | extracted |
| model_bitline_differential | 15% max | 0.15% | 0.57% (fs) | model |
| function_typical | 64 bits min | 64 | tt only | extracted |
| function | 64 bits min | 64 | 64 at every corner | extracted |
| logic_bench | 0 max | 0 failures | no corner | logic |
| logic_reset | 0 max | 0 unknowns | no corner | logic |
| flow_routed | 0 max | 0 violations | no corner | flow |
| flow_setup_slack | 0 ns min | 1.608 ns (worst of slow and fast) | slow Liberty | flow |
| flow_hold_slack | 0 ns min | 0.399 ns (worst of slow and fast) | fast Liberty | flow |
| model_mid_swing (project) | 15% max | 1.54% | 5.21% (fs) | model |
| misdetection (project) | 5% max | 4.57% | tt only | model |
| sa_offset_systematic (project) | -2 to 2 mV | 0.25 mV | 0.98 mV (sf) | extracted |
| pwell_ripple (project) | 10 mV max | 2.05 mV (85 C) | 5.85 mV (fs, 85 C) | extracted |
| calibration_rbb_at_sf (project) | -0.25 V max | sf only | -0.300 V (sf) | extracted |
| calibration_fbb_at_fs (project) | 0.25 V min | fs only | 0.300 V (fs) | extracted |
| recalibration_fbb_at_ss, _fs (project) | 0.25 V min | ss and fs only | 0.300 V (fs, 1.62 V) | extracted |
| replica_current_tt (project) | 0.33 to 0.84 nA/um | 0.520 nA/um | tt only | schematic |
| replica_current_slow (project) | 0.25 nA/um max | ss and fs only | 0.159 nA/um (ss) | schematic |
| replica_current_fast (project) | 1.02 nA/um min | ff and sf only | 1.633 nA/um (ff) | schematic |
| bitcell_read_snm (project) | 130 mV min | 289 mV (85 C) | 265 mV (sf, 85 C) | schematic |
| bitcell_read_snm_sigma, _3sigma (project) | 20 mV max, 70 mV min | sf only | 10.9 mV, 219.6 mV (sf, 85 C) | schematic |
| bitcell_write_margin (project) | 130 mV min | 794 mV (85 C) | 699 mV (ss, 85 C) | schematic |
| bitcell_write_margin_sigma, _3sigma (project) | 20 mV max, 70 mV min | ss only | 11.7 mV, 654.9 mV (ss, 85 C) | schematic |
| comparator_offset_hi_sigma (project) | 3.4 mV max | 2.57 mV (40 samples) | tt only | schematic |
| comparator_offset_lo_sigma (project) | 3.4 mV max | 3.19 mV (40 samples) | tt only | schematic |

read_core alone, in signoff/read_core.toml, resolves 50 mV to rail in at
most 609 ps over its tt, ss and ff corners (core_resolve, 800 ps max, worst
at ss, extracted) and measures 663 um2. The calibration logic takes
240.23 um2 of standard cells in the stock OpenROAD flow. The same rows at
the crossings of the ranges, with the extracted core, are all met
(doc/crossings.md, run at commit f9961da). The model's curves are in the datasheet, section 6, drawn by
`make plots`.

## 4 Layout

read_core is drawn by layout/read_core.py, a klayout.db script, as 18.64 um
x 35.58 um (663 um2). The sense amplifier is mirror-symmetric about the
set-reset latch. Its input pair is split into four fingers a device, drawn
side by side with a dummy at both ends (not common centroid), and the
bitline pins of both columns sit at one pitch. signoff/read_core.toml finds zero DRC errors (KLayout and
Magic), an LVS match and a capacitance-only extraction, and the design notes
(section 7) describe it. The picture is made by `make layout-png`.

![read_core layout](doc/read_core_layout.png)

## 5 Use

The project needs ngspice 45, Yosys, Icarus Verilog, OpenROAD with the stock
flow in $FLOW_HOME, Magic, netgen, KLayout with its Python module in
$PYTHON_EXE, Python 3 with numpy, scipy and pytest (matplotlib for the
plots), the sky130A PDK under $PDK_ROOT, and `signoff`, the sign-off command
of this machine. Only a
run of `signoff` that ends SIGNOFF PASS is signed off. A run that ends
SIGNOFF OPEN has every failure on the list in signoff/pending.

The two commands are:

    make sim     # the whole circuit at typical: march at tt, prints bits_ok
    make test    # Python tests, then signoff run on every configuration in signoff/

`make plots` draws the datasheet's model curves (doc/model_*.png) from the
model's folders of the last `make test`, or runs the model at every corner
where there are none. Two more whole runs stay outside CI and commit their
tables. `make crossings`
runs each block's testbenches at the crossings of the ranges (doc/crossings.md)
and `make schematic` runs the specification's rows with read_core as a
schematic (doc/schematic.md).
