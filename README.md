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
   +-----------+-----------+   cmp_hi   +------------------+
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

The table lists each row of the specification and the project's own rows,
with the figure at tt and the worst figure with its corner. The extracted
figures come from one whole `signoff run` of commit f8a7cd1 in a clean clone
through .ci/run (CI duration 746 s on 8 cores, SIGNOFF PASS for
signoff/read_core.toml and SIGNOFF OPEN for signoff/snapsense.toml). In
them read_core is simulated from its Magic extraction (capacitance only)
and every other block from its schematic, a mix that signoff's own table
labels "on the schematic". The schematic figures come from `make
schematic` at commit 367c694, the same circuit with read_core as a
schematic and without wire estimates on its sense nodes. A row whose
schematic column is empty is not in that configuration and does not depend
on read_core. Rows in signoff/pending are not built yet.

| Row | Limit | Schematic, tt | Schematic, worst | Extracted core, tt | Extracted core, worst | State |
|---|---|---|---|---|---|---|
| read_access | 4.0 ns max | 0.863 ns (85 C) | 0.984 ns (ss, 85 C) | 0.997 ns (85 C) | 1.187 ns (ss, 85 C) | met |
| read_access_stretch | 3.0 ns max | 0.863 ns | 0.984 ns (ss, 85 C) | 0.997 ns | 1.187 ns (ss, 85 C) | met (stretch) |
| bitline_differential | 100 mV min | 1766 mV (85 C) | 1586 mV (fs, 85 C) | 1652 mV (85 C) | 1482 mV (fs, 85 C) | met |
| sa_offset_sigma | 12 mV max | 8.95 mV (40 samples) | tt only | 10.80 mV (40 samples) | tt only | met |
| sa_resolve | 800 ps max | ss only | 450 ps (ss, 85 C) | ss only | 669 ps (ss, 85 C) | met |
| bin_fbb_at_ss | 0.25 V min | ss only | 0.300 V (ss, 1.62 V) | ss only | 0.300 V (ss, 1.62 V) | met |
| bin_zbb_at_tt | -0.05 to 0.05 V | -5.7 uV (1.62 V) | -5.7 uV (1.62 V) | -5.7 uV (1.62 V) | -5.7 uV (1.62 V) | met |
| bin_rbb_at_ff | -0.25 V max | ff only | -0.300 V (ff, 1.98 V) | ff only | -0.300 V (ff, 1.98 V) | met |
| read_supply_current | 50 uA max | 11.0 uA | tt only | 17.1 uA | tt only | met |
| model_bitline_differential | 15 % max | not built | | not built | | pending |
| function_typical | 64 bits min | 64 | tt only | 64 | tt only | met |
| function | 64 bits min | 64 | 64 at every corner | 64 | 64 at every corner | met |
| logic_bench, logic_reset | 0 | not built | | not built | | pending |
| flow_routed, flow_setup_slack, flow_hold_slack | 0, 0 ns min | not built | | not built | | pending |
| sa_offset_systematic (project) | -2 to 2 mV | -0.74 mV | 1.32 mV (fs) | 0.25 mV | 0.98 mV (sf) | met |
| pwell_ripple (project) | 10 mV max | 2.28 mV (85 C) | 5.90 mV (fs, 85 C) | 2.05 mV (85 C) | 5.85 mV (fs, 85 C) | met |
| calibration_rbb_at_sf (project) | -0.25 V max | | | sf only | -0.300 V (sf, 1.62 V) | met |
| calibration_fbb_at_fs (project) | 0.25 V min | | | fs only | 0.300 V (fs, 1.98 V) | met |
| recalibration_fbb_at_ss, _fs (project) | 0.25 V min | | | ss, fs only | 0.300 V (fs, 1.62 V) | met |
| replica_current_tt (project) | 0.33 to 0.84 nA/um | | | 0.520 nA/um | tt only | met |
| replica_current_slow (project) | 0.25 nA/um max | | | ss, fs only | 0.159 nA/um (ss) | met |
| replica_current_fast (project) | 1.02 nA/um min | | | ff, sf only | 1.633 nA/um (ff) | met |
| bitcell_read_snm (project) | 130 mV min | | | 289 mV (85 C) | 265 mV (sf, 85 C) | met |
| bitcell_read_snm_sigma, _3sigma (project) | 20 mV max, 70 mV min | | | sf only | 10.9 mV, 219.6 mV (sf, 85 C) | met |
| bitcell_write_margin (project) | 130 mV min | | | 793 mV (85 C) | 699 mV (ss, 85 C) | met |
| bitcell_write_margin_sigma, _3sigma (project) | 20 mV max, 70 mV min | | | ss only | 11.7 mV, 654.9 mV (ss, 85 C) | met |
| comparator_offset_hi_sigma (project) | 3.4 mV max | | | 2.57 mV (40 samples) | tt only | met |
| comparator_offset_lo_sigma (project) | 3.4 mV max | | | 3.19 mV (40 samples) | tt only | met |

read_core alone, in signoff/read_core.toml, resolves 50 mV to rail in
323 ps to 609 ps over its tt, ss and ff corners (core_resolve, 800 ps max,
worst at ss, extracted) and measures 663 um2. The sense amplifier's kick on the high bitline after
sense enable (kick_mv in read, no limit) is at most 296 mV on the schematic
and 307 mV extracted, both at ff, 85 C, so the extracted core is up to 4%
worse there (signoff/pending, sa_kick). The same rows at the crossings of
the ranges, with the extracted core, are all met (doc/crossings.md). The
datasheet and two of the four planted faults also stand in signoff/pending.

## 4 Layout

read_core is drawn by layout/read_core.py, a klayout.db script, as 18.64 um
x 35.58 um (663 um2). The sense amplifier is mirror-symmetric about the
set-reset latch, its input pair is split into four fingers a device in common
centroid with dummies at both ends, and the bitline pins of both columns sit
at one pitch. signoff/read_core.toml finds zero DRC errors (KLayout and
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

Two more whole runs stay outside CI and commit their tables. `make crossings`
runs each block's testbenches at the crossings of the ranges (doc/crossings.md)
and `make schematic` runs the specification's rows with read_core as a
schematic (doc/schematic.md).
