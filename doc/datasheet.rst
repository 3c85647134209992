.. ----------------------------------------------------------------------------
.. datasheet.rst
.. snapsense SRAM macro datasheet
.. ----------------------------------------------------------------------------

====================
snapsense datasheet
====================

1 Description
=============

snapsense is a self-calibrating 16 x 16 SRAM macro for a SKY130
microcontroller, built at transistor level on the sky130A PDK. It holds 32
words of 8 bits, read and written at 50 MHz, and times its own sense enable
from a replica bitline, so that the differential at the sense amplifiers
follows each die's cell current under its own body bias. All 256 cells and
the replica column sit in one isolated p-well in a deep n-well. At
production test a leakage monitor discharges a MIM capacitor through an
off-state replica array in the same p-well, two dynamic comparators bin the
die against two references, and the calibration logic latches forward,
zero or reverse body bias on the cell NMOS. A selector of g5v0d10v5
transmission gates connects the p-well to the +0.3 V rail (FBB), vss (ZBB)
or the -0.3 V rail (RBB).

Each row has two wordlines, one for each word, so an access opens the eight
columns of its word alone. Each pair of columns has a PMOS precharge and
equaliser, a write driver per column, a 2:1 PMOS read mux and a StrongARM
sense amplifier with a set-reset latch. The precharge, mux and sense
amplifier (read_core) are drawn and simulated from their extracted layout.
The array, decoder, timer and calibration blocks are schematics with
junction areas and wire loads estimated for a pitch-matched floorplan, and
the calibration logic is synthesised to sky130_fd_sc_hd cells and closed in
the stock OpenROAD flow.

The two-column slice snapsense, one pair of columns with its read_core and
the same calibration blocks, timed by its testbench, is the vehicle on which
the specification's rows are characterised (section 6).

2 Block diagram
===============

The diagram shows the macro's blocks and the signals between them.

.. code-block:: text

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

3 Ports and timing
==================

The macro has the following ports.

.. list-table::
   :header-rows: 1
   :widths: 25 12 63

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - vfbb, vrbb
     - supply
     - +0.3 V and -0.3 V bias rails (vss is the zero-bias rail)
   * - clk
     - in
     - precharge while low, access from its rise, 50 MHz
   * - a0..a4
     - in
     - address: a4..a1 the row, a0 the word of each column pair
   * - we
     - in
     - write when high
   * - din0..din7
     - in
     - write data
   * - dout0..dout7
     - out
     - read data, held from the read's sense enable until the next read's
   * - rst_n, cal, win
     - in
     - logic reset (zero bias), calibrate, comparator strobe
   * - vpre, vref_hi, vref_lo
     - in
     - monitor precharge 1.2 V and the bin references 1.096 V and 0.871 V
   * - sel_fbb, sel_zbb, sel_rbb
     - out
     - the latched bias, for test

A cycle lasts 20 ns, clk high for the first 10 ns. While clk is low every
bitline is precharged. clk's rise closes the input latches, releases the
precharge and, through the timer's wl_en, raises the addressed wordline and
the replica wordline together. When the replica bitline has fallen to the
detector's threshold, se rises in all eight sense amplifiers, which resolve
and latch dout, and the wordline falls a few hundred ps later. A write holds
the replica wordline low, so se stays low. Its drivers pull one bitline of
each addressed column low and hold the other at vdd, and the wordline rises
only once a dummy bitline pulled by a copy of a driver has fallen, and falls
after clk does.

a0..a4, we and din pass through latches that are open only while clk and
wl_en are both low. They must be stable from the setup time before clk's
rise until the hold time after it, both at the pins' 50% points, and may
change at any other time. The setup is 1.6 ns and the hold 0.3 ns at every
corner, as applied at the pins in the macro_read testbench, in which every
input moves to its opposite level at the hold after each rise and to the
next cycle's level at the setup before the next rise (section 5). The
testbenches drive every input through a kit inverter on its own supply
(inv_4 for clk, inv_2 for the others) from a 100 ps edge through 50 ohm, and
load each dout with an inv_1 and 5 fF.

The timing of the read cycle, at the worst corner of the CI run named in
section 5, is summarised below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Cycle, clk high
     - 20 ns, 10 ns
   * - Address, we and din setup before clk rises, hold after it rises
     - 1.6 ns, 0.3 ns
   * - clk 50% to wordline 50%
     - 594.7 ps (ss)
   * - Wordline 50% to se 50%
     - 442 ps (ss)
   * - Wordline 50% fall after se 50%
     - 419 ps (ss)
   * - se skew over the eight sense amplifiers
     - 6.0 ps (ff, sf)
   * - Read access, clk 50% to dout 50%
     - 1.687 ns (ss)

A calibration runs at 27 C. cal rises and forces zero bias while it is high,
the monitor discharges for 2 us, win rises and both comparators decide, and
cal falls at least 4 ns later while win is still high. cal's falling edge
latches the bias. Before a second calibration, rst_n must be held low with
cal low until the p-well has settled at zero bias (300 ns in the calibrate
testbench). The comparator code maps to the bias as follows.

.. list-table::
   :header-rows: 1

   * - cmp_hi, cmp_lo
     - Die
     - Bias
   * - 1, 1
     - slow NMOS (little discharge)
     - FBB, +0.3 V
   * - 0, 1
     - typical
     - ZBB, 0 V
   * - 0, 0
     - fast NMOS
     - RBB, -0.3 V
   * - 1, 0
     - cannot occur with vref_hi above vref_lo
     - ZBB

The slice's ports differ in that the testbench drives the wordlines
wl0..wl15, se (0.6 ns after the wordline's 50% point, when the wordline
falls) and csel, with one din and one dout.

4 Operating conditions and bins
===============================

The IP is specified from 1.62 to 1.98 V and from -40 to 85 C, with a 100 mV
peak-to-peak square wave at 100 MHz and 200 ps edges on vdd through 1 ohm.
It is verified at the corners below, each with the bias of its bin. In this
PDK sf has the fast NMOS and fs the slow NMOS, so the monitor bins them with
ff and ss.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - R and C
     - Bin
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - nominal
     - ZBB
   * - ss
     - ss
     - 1.62 V
     - -40 C
     - high
     - FBB
   * - ff
     - ff
     - 1.98 V
     - 85 C
     - low
     - RBB
   * - sf
     - sf
     - 1.98 V
     - -40 C
     - low
     - RBB
   * - fs
     - fs
     - 1.62 V
     - 85 C
     - high
     - FBB

Rows that name other temperatures or supplies run there as well (read at
-40 C and 85 C, calibration at 27 C and both supply ends).

5 Macro results
===============

Every figure in this section and the next comes from one CI run of commit
1c80040 (.ci/run in a clean clone with an empty HOME, 1649 s on 8 cores,
125 minutes of CPU), which ended SIGNOFF PASS for signoff/read_core.toml
and SIGNOFF OPEN for signoff/snapsense.toml, open only on the supply
current row listed in signoff/pending. The macro's figures are extracted,
meaning read_core from its Magic extraction (capacitance only) inside the
schematics of every other block, which signoff's own table labels "on the
schematic". Every read is timed by the macro's own replica, and every
corner runs with its bin's bias and the supply ripple.

The macro_read testbench writes four words (rows 0 and 15, both words of
each pair, data 0x2E, 0xA3, 0x59 and 0xE4 over their inverse), reads them
back, and then reads three words that were never written (rows 12, 5 and
10), 56 bits in all. Every input moves to its opposite level 0.3 ns after
each clk rise and to the next cycle's level 1.5 ns before the next rise, at
the sources. It runs at every corner's own temperature and at the other
end for fs and ss. The first table gives its read figures, each the worst
over bits and reads. The kick is the high bitline's dip after se, which
reaches the addressed cell because its wordline falls only after se. The
open cell's least differential is q - qb of each read cell of rows 0 and
15, towards its bit, over the whole cycle.

.. list-table::
   :header-rows: 1
   :widths: 13 6 10 10 10 10 8 8 10 10

   * - Corner (bin)
     - Bits
     - Access from clk
     - clk to wordline
     - Wordline to se
     - Differential at se
     - se skew
     - Kick
     - Wordline fall after se
     - Open cell, least
   * - tt (ZBB)
     - 56
     - 1.075 ns
     - 387 ps
     - 293 ps
     - 1655 mV
     - 5.8 ps
     - 303 mV
     - 284 ps
     - 1642 mV
   * - ss (FBB)
     - 56
     - 1.687 ns
     - 595 ps
     - 442 ps
     - 1529 mV
     - 5.0 ps
     - 238 mV
     - 419 ps
     - 1486 mV
   * - ff (RBB)
     - 56
     - 0.826 ns
     - 309 ps
     - 228 ps
     - 1746 mV
     - 6.0 ps
     - 355 mV
     - 230 ps
     - 1821 mV
   * - sf (RBB)
     - 56
     - 0.892 ns
     - 327 ps
     - 264 ps
     - 1868 mV
     - 6.0 ps
     - 325 mV
     - 242 ps
     - 1858 mV
   * - fs (FBB)
     - 56
     - 1.359 ns
     - 477 ps
     - 342 ps
     - 1347 mV
     - 4.8 ps
     - 258 mV
     - 344 ps
     - 1450 mV
   * - fs, -40 C
     - 56
     - 1.328 ns
     - 466 ps
     - 345 ps
     - 1516 mV
     - 4.7 ps
     - 249 mV
     - 330 ps
     - 1481 mV
   * - ss, 85 C
     - 56
     - 1.611 ns
     - 564 ps
     - 407 ps
     - 1438 mV
     - 5.2 ps
     - 255 mV
     - 402 ps
     - 1455 mV

The second table gives the writes and the wells. The undriven bitline is
the one that the driver holds at vdd, taken from clk's rise to the
wordline's fall. The write margin is the time from the written cell's last
crossing to its wordline's 50% fall. The enable and release times are the
drivers' enable (wen_b) against the cores' precharge gate, at their 50%
points, at clk's rise and fall. The ripple is half the peak-to-peak of the
p-well at the first and last columns and at the replica, over the reads and
over the writes apart.

.. list-table::
   :header-rows: 1
   :widths: 13 11 11 11 11 11 11 11 10

   * - Corner (bin)
     - Undriven bitline, least
     - Driven bitline at wordline
     - Write margin
     - Enable after release
     - Release before precharge
     - Ripple, reads
     - Ripple, writes
     - N-well forward
   * - tt (ZBB)
     - 87.3%
     - 20 mV
     - 9.30 ns
     - 111 ps
     - 156 ps
     - 7.61 mV
     - 6.48 mV
     - 78 mV
   * - ss (FBB)
     - 87.5%
     - 10 mV
     - 8.79 ns
     - 135 ps
     - 247 ps
     - 8.10 mV
     - 7.54 mV
     - 81 mV
   * - ff (RBB)
     - 86.7%
     - 34 mV
     - 9.51 ns
     - 96 ps
     - 121 ps
     - 8.98 mV
     - 7.44 mV
     - 161 mV
   * - sf (RBB)
     - 85.8%
     - 24 mV
     - 9.40 ns
     - 78 ps
     - 122 ps
     - 7.20 mV
     - 6.63 mV
     - 139 mV
   * - fs (FBB)
     - 86.2%
     - 16 mV
     - 9.12 ns
     - 164 ps
     - 209 ps
     - 9.09 mV
     - 8.44 mV
     - 82 mV
   * - fs, -40 C
     - 87.8%
     - 10 mV
     - 9.11 ns
     - 127 ps
     - 180 ps
     - 9.57 mV
     - 8.77 mV
     - 82 mV
   * - ss, 85 C
     - 87.5%
     - 18 mV
     - 8.90 ns
     - 171 ps
     - 246 ps
     - 7.87 mV
     - 7.53 mV
     - 81 mV

The third table gives the input timing as applied at the pins, through the
input drivers, and the time by which the predecode had settled within 10%
of a rail ahead of wl_en's rise, least over cycles.

.. list-table::
   :header-rows: 1

   * - Corner (bin)
     - Setup at the pins
     - Hold at the pins
     - Predecode settled ahead of wl_en
   * - tt (ZBB)
     - 1547 ps
     - 268 ps
     - 889 ps
   * - ss (FBB)
     - 1574 ps
     - 252 ps
     - 516 ps
   * - ff (RBB)
     - 1541 ps
     - 264 ps
     - 1024 ps
   * - sf (RBB)
     - 1564 ps
     - 264 ps
     - 818 ps
   * - fs (FBB)
     - 1532 ps
     - 268 ps
     - 909 ps
   * - fs, -40 C
     - 1544 ps
     - 269 ps
     - 860 ps
   * - ss, 85 C
     - 1555 ps
     - 258 ps
     - 662 ps

The input latch alone (input_latch testbench, one latch and its enable with
the loads of the macro) passes D to Q in 254 ps at worst (ss) and holds
for 31 ps at worst (fs) after clk's 50% rise.

The macro's project rows are listed below with the figure at tt and the
worst figure with its corner.

.. list-table::
   :header-rows: 1
   :widths: 32 14 14 30

   * - Row
     - Limit
     - tt
     - Worst (corner)
   * - macro_function
     - 56 bits min
     - 56
     - 56 at every corner
   * - macro_function_fs_cold, _ss_hot
     - 56 bits min
     - fs and ss only
     - 56 at fs, -40 C and ss, 85 C
   * - macro_read_access (and _fs_cold, _ss_hot)
     - 4.0 ns max
     - 1.075 ns
     - 1.687 ns (ss)
   * - macro_dv_se
     - 100 mV min
     - 1655 mV
     - 1347 mV (fs)
   * - macro_dv_se_3sigma
     - 100 mV min
     - fs only
     - 1257 mV (fs, 40 samples)
   * - macro_wl_to_se
     - 500 ps max
     - 293 ps
     - 442 ps (ss)
   * - macro_clk_to_wordline
     - 600 ps max
     - ss only
     - 594.7 ps (ss)
   * - macro_wordline_rise
     - 150 ps max
     - ss only
     - 137 ps (ss, row_decoder)
   * - macro_unselected_wordline
     - 50 mV max
     - ff only
     - 4.8 mV (ff, row_decoder)
   * - macro_pwell_ripple (and _fs_cold, _ss_hot)
     - 10 mV max
     - 7.61 mV
     - 9.57 mV (fs, -40 C)
   * - macro_nwell_forward
     - 300 mV max
     - 78 mV
     - 161 mV (ff)
   * - macro_write_undriven (and _fs_cold, _ss_hot)
     - 80% min
     - 87.3%
     - 85.8% (sf)
   * - macro_write_margin
     - 0 ns min
     - 9.30 ns
     - 8.79 ns (ss)
   * - macro_write_enable_order
     - 0 ps min
     - 111 ps
     - 78 ps (sf)
   * - macro_write_release_order
     - 0 ps min
     - 156 ps
     - 121 ps (ff)
   * - macro_input_setup
     - 1600 ps max
     - 1547 ps
     - 1574 ps (ss)
   * - macro_input_hold
     - 300 ps max
     - 268 ps
     - 268 ps (tt)
   * - macro_setup_margin (and _fs_cold, _ss_hot)
     - 0 ps min
     - 889 ps
     - 516 ps (ss)
   * - input_latch_d_to_q
     - 450 ps max
     - 160 ps
     - 254 ps (ss)
   * - input_latch_hold
     - 300 ps max
     - 25 ps
     - 31 ps (fs)
   * - macro_supply_current
     - 200 uA max
     - 218.5 uA
     - tt only, open
   * - macro_idle_current
     - 1000 nA max
     - 58.7 nA
     - tt only
   * - model_timer
     - 15% max
     - 2.99%
     - 3.85% (ff)

timer_mismatch holds one column pair of the macro's read path (latches,
decoder, both columns, replica column, timer, write timer, one read_core
and its write drivers, the other seven cores' se and clock inputs as
loads) and reads one word, row 0 of the odd column, in each of 40 samples
with mismatch at fs, 85 C. The differential at se has a mean of 1354.1 mV
and a sigma of 32.3 mV (95% upper bound 39.8 mV), so the mean less
three sigma is 1257 mV, or 1235 mV with the bound.

The macro draws 218.5 uA from vdd reading at 50 MHz at tt, 1.8 V, 27 C
without ripple (macro_idd, four reads of alternating words), and 58.7 nA
over the last 40 ns of a 200 ns idle window after them (59.9 nA and
57.4 nA in its two halves, so the leakage is still settling). A scratch
run of an earlier design (design notes, section 10.4) put about 130 uA in
the eight cores, which are unchanged since.

The budgets of the macro's plan stand as follows, at the worst corner of
the run above.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Budget
     - Figure
   * - Wordline rise, 10 to 90%, ss, -40 C
     - 150 ps
     - 137 ps (row_decoder)
   * - clk 50% to wordline 50%, ss, -40 C
     - 0.6 ns
     - 594.7 ps
   * - Wordline 50% to se 50%
     - 0.5 ns
     - 442 ps (ss)
   * - se skew over the eight sense amplifiers
     - 20 ps
     - 6.0 ps (ff, sf)
   * - clk 50% to dout 50%
     - 2.0 ns
     - 1.687 ns (ss)
   * - Differential at se, mean less 3 sigma
     - 150 mV
     - 1257 mV (fs)
   * - Supply current reading, tt
     - 200 uA
     - 218.5 uA
   * - P-well ripple
     - 10 mV
     - 9.57 mV (fs, -40 C)

The march of every address, with address-dependent data and its inverse
(512 bits at tt), runs outside CI as ``make macro-march``, and
doc/macro_march.md holds its table. Its run of commit c893547 read back
512 of 512 bits with address-dependent data, with the extracted read_core
and every other block as a schematic. Its row's description still names
the checkerboard of the earlier plan. The calibration on the macro's
p-well runs outside CI as ``make macro-calibrate`` at ss, tt and ff
(doc/macro_calibrate.md). Its run of commit d79d6bc latched 0.300 V at ss
(and again after a reset), 2.5 uV at tt and -0.300 V at ff. That commit
predates the input latches, the write path and the replica column's own
p-well taps, none of which lies on the calibration path, and the run was
not repeated.

6 Slice results
===============

The slice carries the specification's rows. The table gives every one of
them and the project's own rows (marked project), with the figure at tt and
the worst figure with its corner, from the CI run of section 5. The source
column says what was simulated. Extracted means read_core from its Magic
extraction inside the schematic of every other block. Schematic means a
testbench that holds no read_core. Model means the Python model, which takes
its parameters from decks that hold the extracted core and the schematics.
Logic and flow figures come from Icarus and from the routed layout of the
stock OpenROAD flow. A sigma from 40 samples is followed by its 95% upper
bound.

.. list-table::
   :header-rows: 1
   :widths: 26 14 17 23 10

   * - Row
     - Limit
     - tt
     - Worst (corner)
     - Source
   * - read_access
     - 4.0 ns max
     - 0.990 ns (85 C)
     - 1.192 ns (ss, 85 C)
     - extracted
   * - read_access_stretch
     - 3.0 ns max (stretch)
     - 0.990 ns (85 C)
     - 1.192 ns (ss, 85 C)
     - extracted
   * - bitline_differential
     - 100 mV min
     - 1658 mV (85 C)
     - 1486 mV (fs, 85 C)
     - extracted
   * - sa_offset_sigma
     - 12 mV max
     - 10.80 mV (40 samples, bound 13.30 mV)
     - tt only
     - extracted
   * - sa_resolve
     - 800 ps max
     - ss only
     - 669 ps (ss, 85 C)
     - extracted
   * - bin_fbb_at_ss
     - 0.25 V min
     - ss only
     - 0.300 V (ss, 1.62 V)
     - extracted
   * - bin_zbb_at_tt
     - -0.05 to 0.05 V
     - -9.1 uV (1.62 V)
     - -9.1 uV (1.62 V)
     - extracted
   * - bin_rbb_at_ff
     - -0.25 V max
     - ff only
     - -0.300 V (ff)
     - extracted
   * - read_supply_current
     - 50 uA max
     - 17.3 uA
     - tt only
     - extracted
   * - model_bitline_differential
     - 15% max
     - 0.30%
     - 0.52% (ff)
     - model
   * - function_typical
     - 64 bits min
     - 64
     - tt only
     - extracted
   * - function
     - 64 bits min
     - 64
     - 64 at every corner
     - extracted
   * - logic_bench
     - 0 max
     - 0 failures
     - no corner
     - logic
   * - logic_reset
     - 0 max
     - 0 unknowns
     - no corner
     - logic
   * - flow_routed
     - 0 max
     - 0 violations
     - no corner
     - flow
   * - flow_setup_slack
     - 0 ns min
     - 1.608 ns (worst of slow and fast)
     - slow Liberty
     - flow
   * - flow_hold_slack
     - 0 ns min
     - 0.399 ns (worst of slow and fast)
     - fast Liberty
     - flow
   * - model_mid_swing (project)
     - 15% max
     - 0.56%
     - 0.56% (tt)
     - model
   * - model_sense_100mv (project)
     - 15% max
     - 2.00%
     - 3.00% (sf)
     - model
   * - misdetection (project)
     - 5% max
     - 4.57%
     - tt only
     - model
   * - sa_offset_systematic (project)
     - -2 to 2 mV
     - 0.25 mV
     - 0.98 mV (ff, sf)
     - extracted
   * - pwell_ripple (project)
     - 10 mV max
     - 2.10 mV (85 C)
     - 5.86 mV (fs, 85 C)
     - extracted
   * - calibration_rbb_at_sf (project)
     - -0.25 V max
     - sf only
     - -0.300 V (sf)
     - extracted
   * - calibration_fbb_at_fs (project)
     - 0.25 V min
     - fs only
     - 0.300 V (fs)
     - extracted
   * - recalibration_fbb_at_ss, _fs (project)
     - 0.25 V min
     - ss and fs only
     - 0.300 V (fs, 1.62 V)
     - extracted
   * - replica_current_tt (project)
     - 0.33 to 0.84 nA/um
     - 0.520 nA/um
     - tt only
     - schematic
   * - replica_current_slow (project)
     - 0.25 nA/um max
     - ss and fs only
     - 0.159 nA/um (ss)
     - schematic
   * - replica_current_fast (project)
     - 1.02 nA/um min
     - ff and sf only
     - 1.633 nA/um (ff)
     - schematic
   * - bitcell_read_snm (project)
     - 130 mV min
     - 289 mV (85 C)
     - 265 mV (sf, 85 C)
     - schematic
   * - bitcell_read_snm_sigma, _3sigma (project)
     - 20 mV max, 70 mV min
     - sf only
     - 10.9 mV (bound 13.5 mV), 219.6 mV (sf, 85 C)
     - schematic
   * - bitcell_write_margin (project)
     - 130 mV min
     - 794 mV (85 C)
     - 699 mV (ss, 85 C)
     - schematic
   * - bitcell_write_margin_sigma, _3sigma (project)
     - 20 mV max, 70 mV min
     - ss only
     - 11.7 mV (bound 14.4 mV), 654.9 mV (ss, 85 C)
     - schematic
   * - comparator_offset_hi_sigma (project)
     - 3.4 mV max
     - 2.56 mV (40 samples, bound 3.16 mV)
     - tt only
     - schematic
   * - comparator_offset_lo_sigma (project)
     - 3.4 mV max
     - 3.19 mV (40 samples, bound 3.93 mV)
     - tt only
     - schematic

read_core alone, in signoff/read_core.toml, resolves 50 mV to rail in at
most 609 ps over its tt, ss and ff corners (core_resolve, 800 ps max, worst
at ss, extracted), with zero DRC errors and an LVS match. The three planted
faults of signoff/snapsense.toml (long bitcell pull-downs, swapped bias
codes, replica gates on vss) and the layout fault of read_core.toml are each
caught by their row.

7 Model
=======

The model (snapsense/model, run as the command benches model and
misdetect) states four equations and takes every parameter from its own
decks at the same corner, with the corner's bin on the p-well. The design
notes (section 8) describe its decks. Its headline figures, from the CI run
of section 5, are:

* the model's bitline differential lies within 0.52% of the drawn core's
  at sense enable at every corner (worst ff) and within 0.56% 0.3 ns after
  the wordline (worst tt), and its time to 100 mV at the sense amplifier's
  inputs within 3.00% (worst sf),
* the replica bitline's time from the wordline to the detector's trip lies
  within 3.85% of the transistors' (worst ff, model_timer),
* the corner misdetection probability of the 16-finger replica is 4.57%
  at 27 C.

The tables of sections 7.1 and 7.2, and the shortest sense delay that
keeps the read failure probability under 1e-9 (59.0 ps after the
wordline's 50% point, ss, FBB, against the slice's 0.6 ns and the macro's
228 to 442 ps), come from the CI run of commit 3708fe3, before the slice's
write drivers held their undriven bitline. In the run of section 5 each
error of section 7.1 moved by less than 0.1 point.

7.1 Bitline differential
------------------------

The bitline obeys C_BL(V) dV/dt = -I_cell(V_wl(t), V), with I_cell a DC
table of the cell over wordline and bitline levels, C_BL(V) from the
column's simulated charge with the drawn core attached, and the measured
coupling between bl and blb. The figure shows the model against a
transistor read of one column with the extracted read_core at the same
timing. The vertical line is sense enable.

.. image:: model_bitline.png
   :alt: bitline differential, model against transistors

The table gives the differentials at sense enable and 0.3 ns after the
wordline.

.. list-table::
   :header-rows: 1

   * - Corner (bin)
     - Model at se
     - Transistors at se
     - Error
     - Model at 0.3 ns
     - Transistors at 0.3 ns
     - Error
   * - tt (ZBB)
     - 1696.7 mV
     - 1701.6 mV
     - 0.29%
     - 1654.9 mV
     - 1645.6 mV
     - 0.57%
   * - ss (FBB)
     - 1534.8 mV
     - 1538.4 mV
     - 0.23%
     - 1486.4 mV
     - 1480.8 mV
     - 0.38%
   * - ff (RBB)
     - 1855.8 mV
     - 1865.6 mV
     - 0.52%
     - 1821.8 mV
     - 1814.9 mV
     - 0.38%
   * - sf (RBB)
     - 1869.5 mV
     - 1869.4 mV
     - 0.00%
     - 1852.6 mV
     - 1844.0 mV
     - 0.46%
   * - fs (FBB)
     - 1521.0 mV
     - 1524.4 mV
     - 0.23%
     - 1336.6 mV
     - 1329.0 mV
     - 0.58%

Near full swing these figures say little about the slope. The model
therefore also follows each bitline through the mux's measured current to
the sense amplifier's input node, whose capacitance comes from a charge
ramp of read_core alone, and times the differential there to 100 mV from
the wordline's 50% point. Doubling C_BL moves that time by 44% at tt.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model
     - Transistors
     - Error
   * - tt
     - 56.2 ps
     - 57.4 ps
     - 2.05%
   * - ss
     - 74.5 ps
     - 75.2 ps
     - 0.88%
   * - ff
     - 43.1 ps
     - 44.1 ps
     - 2.28%
   * - sf
     - 44.6 ps
     - 46.0 ps
     - 2.97%
   * - fs
     - 70.9 ps
     - 71.8 ps
     - 1.26%

7.2 Read failure probability
----------------------------

A read fails with P = Q(dV / sqrt(sigma_os^2 + sigma_n^2)), with dV the
model's differential at the sense amplifier's inputs under each bias.
sigma_os comes from 30 separate instances of the drawn core with mismatch
at the corner, searched with a 50 ps maximum step. Against the 10 ps step of
earlier runs that moved sigma_os by -4.6% (ff) to +1.5% (tt), inside the
standard error of a 30-sample sigma (about 13%). sigma_n is an estimate from .noise of the sense amplifier's
input stage, weighted by its sensing window, because ngspice has no
periodic noise analysis. The figure gives log10 P against the sense delay
for each corner and bias.

.. image:: model_read_failure.png
   :alt: read failure probability against sense delay

The figures at each corner are as follows, each sigma_os with its 95% upper
bound from 30 samples.

.. list-table::
   :header-rows: 1

   * - Corner
     - sigma_os
     - sigma_n (estimate)
     - Shortest delay, FBB
     - ZBB
     - RBB
   * - tt
     - 11.40 mV (bound 14.59 mV)
     - 0.71 mV
     - 43.9 ps
     - 47.2 ps
     - 49.3 ps
   * - ss
     - 10.15 mV (bound 12.99 mV)
     - 0.55 mV
     - 59.0 ps
     - 63.0 ps
     - 66.0 ps
   * - ff
     - 11.51 mV (bound 14.73 mV)
     - 0.88 mV
     - 31.2 ps
     - 33.7 ps
     - 35.5 ps
   * - sf
     - 11.45 mV (bound 14.65 mV)
     - 0.79 mV
     - 31.9 ps
     - 34.9 ps
     - 36.7 ps
   * - fs
     - 10.50 mV (bound 13.44 mV)
     - 0.70 mV
     - 57.8 ps
     - 61.6 ps
     - 64.3 ps

The delays are counted from the wordline's 50% point and give P < 1e-9 per
read. They are a bound on the bitline and the sense node alone. They leave
out the skew and jitter of se, a cell weaker than the typical one of the
corner, and the confidence bound of a sigma taken from 30 samples, so no
design may time its sense enable from them. The slice's 0.6 ns and the
macro's self-timed 228 to 442 ps (section 5) lie far beyond them, with the
differential at se at least 1.34 V.

7.3 Replica timer
-----------------

The replica bitline obeys C_RBL(V) dV/dt = -k I_cell(V_rwl(t), V) -
(16 - k) I_cell(0, V) + I_mux(V_s, V), from the same cell table as the read
bitline, with k counted from the netlist. Its sense node lies behind the
always-on mux and obeys C_S(V_s) dV_s/dt = -I_mux(V_s, V), with the read
mux's table, since both muxes are drawn alike. A charge ramp of the replica
column gives the whole load, and the mux current on that ramp gives the
sense node's share, 10.4 to 10.5 fF of 27 to 31 fF at vdd. rbl keeps the
whole load less that share. Both nodes start where the precharge leaves
rbl as the clock rises with rwl low (replica_release.sp), and rwl is the
measured rise of a nominal run of the timer slice. That run takes steps of
2 ps at most from the clock edge to 1.5 ns after it.

The row model_timer holds the time from the wordline's 50% point to rbl's
fall through the detector's trip level (a DC sweep of the detector), model
against transistors. The model's sense enable adds the transistors'
detector and buffer delay to that time, so its differential there is
printed and gates nothing. The table comes from signoff sim runs of the
model at each corner on commit 8bbe124.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip level
     - Release
     - rbl to trip, model / transistors
     - Error
     - Differential at t_se, model / transistors
   * - tt
     - 874 mV
     - 57 mV
     - 39.4 / 40.6 ps
     - 2.81%
     - 1624.0 / 1645.7 mV
   * - ss
     - 770 mV
     - 41 mV
     - 54.0 / 55.4 ps
     - 2.55%
     - 1518.9 / 1549.7 mV
   * - ff
     - 959 mV
     - 71 mV
     - 30.3 / 31.4 ps
     - 3.66%
     - 1727.7 / 1743.7 mV
   * - sf
     - 807 mV
     - 57 mV
     - 30.4 / 31.6 ps
     - 3.68%
     - 1841.0 / 1871.9 mV
   * - fs
     - 937 mV
     - 54 mV
     - 48.7 / 50.2 ps
     - 2.99%
     - 1338.9 / 1349.0 mV

On the slow ramp the sense node follows rbl, but through a read it stays
behind the mux (1.67 V against rbl's 1.01 V at tt). A model that loaded rbl
with the whole ramp's load came 9.5 to 16% late on the same runs, the sense
node alone put it 5.0 to 7.8% early, and the release brings it to 2.5 to
3.7% early. The transistors' rbl rises a further 26 to 32 mV through the
pass gates of the four read cells as rwl rises, which the model leaves
out. The timer slice reads one word, row 0 of the odd column, so the
transistors' differential is that read's.

7.4 Corner misdetection
-----------------------

Dies are drawn from an inter-die distribution whose -3 and +3 sigma are the
ss and ff corners (FETs, resistors and capacitors together). Each die's
replica fingers carry the simulated mismatch, each comparator its own
offset, and a die is misdetected when its latched bin differs from its
region (FBB below -1.5 sigma, RBB above +1.5 sigma). The capacitor scales
with the replica so that the nominal discharges stay at the references.
The figure gives the probability against the number of 2 um fingers, from
the typical run at 27 C. The vertical line is the design's 16 fingers.

.. image:: model_misdetection.png
   :alt: misdetection probability against replica size

The curve falls from 15.4% for one finger to 4.57% at 16 and 3.44% at
256, and tends to 3.34% for a very large replica. The remainder comes from
the placement of the references against the bin edges and from the
comparators. The row's limit of 5% is derived in the design notes
(section 8.3). The self-repairing SRAM of "Design of a Process Variation
Tolerant Self-Repairing SRAM for Yield Enhancement in Nanoscaled CMOS"
(IEEE Journal of Solid-State Circuits, 2007) reports about 7% for a 1-kB
array.

8 Layout
========

read_core is drawn by layout/read_core.py, a klayout.db script, as 18.64 um
by 35.58 um. The sense amplifier is mirror-symmetric about the set-reset
latch. Its input pair is split into four fingers a device, drawn side by
side (A A A A B B B B) with a dummy at both ends, so it is not common
centroid, and the bitline pins of both columns sit at one pitch.
signoff/read_core.toml finds zero DRC errors (the PDK's KLayout deck and
Magic's full rules) and an LVS match in netgen, and simulates the
capacitance-only extraction. Every extracted figure of sections 5 and 6 uses
that netlist. The picture is drawn by ``make layout-png``.

.. image:: read_core_layout.png
   :alt: read_core layout

9 Area
======

The drawn and synthesised areas are given below. The macro's array,
decoder and timer, the columns, write drivers, monitor, comparators and
selector are not drawn, so no area is given for them.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Source
   * - read_core
     - 663.21 um2 (18.64 um x 35.58 um)
     - drawn layout, layout/read_core.py
   * - bias_calibration
     - 240.23 um2 of standard cells, of which 130.1 um2 is the flow's
       clock tree
     - standard cells placed and routed by the stock OpenROAD flow (flow
       bench), die 60 um x 60 um

10 Rail loads
=============

Reading at 50 MHz at tt, 1.8 V, 27 C without ripple, the macro draws
218.5 uA from vdd (macro_idd) and the slice 17.3 uA (idd_read), both with
the extracted core, in the CI run of section 5. The bias rails carry only
junction and switch leakage once the p-well has settled. The largest steady currents are 101.6 nA out of
vfbb with FBB at sf, 85 C, and 14.6 nA into vrbb with RBB at sf, 85 C. A
bias change moves up to 0.38 pC through vfbb (FBB to ZBB at sf, 85 C) and
1.27 pC through vrbb (ZBB to RBB at ff, 85 C). These figures come from the
rail_current testbench on the schematic, run by ``signoff sim`` at every
corner with the first-cut bitcell, whose p-well junction area differs by a
few per cent (design notes, section 6). rail_current has no row and is not
run in CI.

11 Stability and start-up
=========================

No block has a feedback amplifier or a self-biased operating point. The
sense amplifier and both comparators are clocked latches that reset every
cycle, the monitor is a precharged capacitor, and the selector is a set of
switches. No stability or start-up row therefore applies. The level
converters of the selector take their power-up state from the logic, whose
reset test shows every output at 0 or 1 from unknown flops (logic_reset).

12 Open items
=============

One of the macro's project rows stands open in signoff/pending, after the
attempts recorded in the design notes (section 10.4):

* macro_supply_current, 218.5 uA at tt against 200 uA. The eight drawn cores
  take about 130 uA of it, and the input latches, the x2 predecode and the
  write timer raised it from 202.7 uA.

The 16 x 16 array and a pitch-matched read_core are not drawn
(macro_layout in signoff/pending). The macro's wire loads are estimates,
and read_core's input pair is not yet common centroid. Every row of the
specification is met. The following are not covered by a row and are
stated here instead:

* The columns, write drivers, latches, timers, monitor, comparators,
  selector and logic are not drawn, so only read_core is simulated from a
  layout.
* The flow times the logic with one typical RC extraction, not a maximum
  and minimum RC pair.
* The sense amplifier's kick on the high bitline after sense enable is up
  to 307 mV in the slice (ff, 85 C, extracted), where the wordline is
  already closed, and up to 353 mV in the macro (ff), where the wordline
  falls 230 to 419 ps after se, so the addressed cell sees it. The open cell's
  differential stays above 1.44 V at every corner (section 5). No limit
  applies.
* The model's comparator offset at vref_hi (4.25 mV sigma from 40 pairs)
  differs from the cmp_offset testbench (2.56 mV from 40 samples) by about
  three standard errors, which is not explained.
* The noise figures are .noise estimates, as ngspice has no periodic noise
  analysis and its devices are silent in a transient.
* The slice's testbenches keep ngspice's default truncation tolerance,
  which put se 28 ps early in the macro's timer slice. They were not rerun
  with a finer step. In the macro the default tolerance moved access by
  22 ps and hid most of a write's dip on the undriven bitline (scratch run
  at tt), so the macro's testbenches keep trtol=1.
