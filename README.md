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
transmission gates puts on the p-well.

## 1 Block diagram

The diagram shows the blocks and the signals between them.

```
            wl0..wl15                          clk se csel
               |                                   |
   +-----------+-----------+        +--------------+-------------+
   | column16 x2 (p-well)  |--bl----| precharge_mux -> sense_amp |--> dout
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

The table lists each row of the specification and the project's own rows
with the figure at tt and the worst figure with its corner. Every figure is
from the schematic (no block is drawn yet) and comes from one whole `signoff
run` of commit 93a93d7 in a clean clone through .ci/run (SIGNOFF OPEN, 1704 s
on 8 cores). Rows in signoff/pending are not built yet.

| Row | Limit | At tt | Worst (where) | State |
|---|---|---|---|---|
| read_access | 4.0 ns max | 0.880 ns (85 C) | 1.006 ns (ss, 85 C) | met, schematic |
| read_access_stretch | 3.0 ns max | 0.880 ns (85 C) | 1.006 ns (ss, 85 C) | met, schematic (stretch) |
| bitline_differential | 100 mV min | 1734 mV (85 C) | 1520 mV (ss, 85 C) | met, schematic |
| sa_offset_sigma | 12 mV max | 7.97 mV (40 samples) | tt only | met, schematic |
| sa_resolve | 800 ps max | not run at tt | 491 ps (ss, 85 C) | met, schematic |
| bin_fbb_at_ss | 0.25 V min | not run at tt | 0.300 V (ss, 1.98 V) | met, schematic |
| bin_zbb_at_tt | -0.05 to 0.05 V | -16 uV (1.62 V) | -16 uV (tt, 1.62 V) | met, schematic |
| bin_rbb_at_ff | -0.25 V max | not run at tt | -0.300 V (ff, 1.98 V) | met, schematic |
| read_supply_current | 50 uA max | 9.89 uA | tt only | met, schematic |
| model_bitline_differential | 15 % max | not built | not built | pending |
| function_typical | 64 bits min | 64 | tt only | met, schematic |
| function | 64 bits min | 64 | 64 at every corner | met, schematic |
| logic_bench | 0 failures | not built | not built | pending |
| logic_reset | 0 unknowns | not built | not built | pending |
| flow_routed | 0 violations | not built | not built | pending |
| flow_setup_slack | 0 ns min | not built | not built | pending |
| flow_hold_slack | 0 ns min | not built | not built | pending |
| calibration_rbb_at_sf (project) | -0.25 V max | not run at tt | -0.300 V (sf, 1.98 V) | met, schematic |
| calibration_fbb_at_fs (project) | 0.25 V min | not run at tt | 0.300 V (fs, 1.62 V) | met, schematic |
| recalibration_fbb_at_ss (project) | 0.25 V min | not run at tt | 0.300 V (ss, 1.98 V) | met, schematic |
| recalibration_fbb_at_fs (project) | 0.25 V min | not run at tt | 0.300 V (fs, 1.62 V) | met, schematic |
| replica_current_tt (project) | 0.33 to 0.84 nA/um | 0.520 nA/um | tt only | met, schematic |
| replica_current_slow (project) | 0.25 nA/um max | not run at tt | 0.159 nA/um (ss) | met, schematic |
| replica_current_fast (project) | 1.02 nA/um min | not run at tt | 1.633 nA/um (ff) | met, schematic |
| pwell_ripple_at_ss (project) | 10 mV max | not run at tt | 6.93 mV (ss, -40 C) | met, schematic |

The drawn and extracted core, the datasheet, the four planted faults, a bias
check in sa_offset and a model of the p-well junction also stand in
signoff/pending, each with its reason.

## 4 Use

The project needs ngspice 45, Yosys, Python 3 with numpy, scipy and pytest,
the sky130A PDK under $PDK_ROOT, and `signoff`, the sign-off command of this
machine. Only a run of `signoff` that ends SIGNOFF PASS is signed off. A run
that ends SIGNOFF OPEN has every failure on the list in signoff/pending.

The two commands are:

    make sim     # the whole circuit at typical: march at tt, prints bits_ok
    make test    # Python tests, then signoff run signoff/snapsense.toml
