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

## 2 Results

The table lists each row of the specification and the project's own rows.
Figures are from the schematic (no block is drawn yet) and come from the
run named in doc/design_notes.rst. Rows listed in signoff/pending are not met
or not built yet.

| Row | Limit | Figure (corner) | State |
|---|---|---|---|
| function_typical | 64 bits | 64 (tt) | met, schematic |
| read_supply_current | 50 uA max | 9.26 uA (tt) | met, schematic |
| bin_zbb_at_tt | +-0.05 V | 0.00 V (tt) | met, schematic |
| read_access | 4.0 ns max | 0.87 ns (tt, 85 C) | schematic, see pending |
| bitline_differential | 100 mV min | see doc/design_notes.rst | pending |
| model_bitline_differential | 15% max | not built | pending |
| logic_bench, logic_reset, flow rows | 0 | not built | pending |

## 3 Use

The project needs ngspice 45, Yosys, Python 3 with numpy, scipy and pytest,
the sky130A PDK under $PDK_ROOT, and `signoff`, the sign-off command of this
machine. Only a run of `signoff` that ends SIGNOFF PASS is signed off. A run
that ends SIGNOFF OPEN has every failure on the list in signoff/pending.

The two commands are:

    make sim     # the whole circuit at typical: march at tt, prints bits_ok
    make test    # Python tests, then signoff run signoff/snapsense.toml
