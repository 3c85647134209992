.. ----------------------------------------------------------------------------
.. datasheet.rst
.. snapsense read-path IP datasheet
.. ----------------------------------------------------------------------------

====================
snapsense datasheet
====================

1 Description
=============

snapsense is a self-calibrating SRAM read path for a SKY130 microcontroller,
built at transistor level on the sky130A PDK. Two 16-row columns of 6T cells
share one isolated p-well in a deep n-well. A PMOS precharge and equaliser,
a write driver per column gated by the clock, a 2:1 PMOS read mux and a
StrongARM sense amplifier with a set-reset latch read them at 50 MHz. At
production test a leakage monitor discharges a MIM capacitor through an
off-state replica array in the same p-well, two dynamic comparators bin the
die against two references, and the calibration logic latches forward, zero
or reverse body bias on the cell NMOS. A selector of g5v0d10v5 transmission
gates connects the p-well to the +0.3 V rail (FBB), vss (ZBB) or the -0.3 V
rail (RBB).

The precharge, mux and sense amplifier (read_core) are drawn and simulated
from their extracted layout. The other analog blocks are schematics with
junction areas and estimated wire loads, and the calibration logic is
synthesised to sky130_fd_sc_hd cells and closed in the stock OpenROAD flow.

2 Block diagram
===============

The diagram shows the blocks and the signals between them.

.. code-block:: text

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

3 Ports and timing
==================

The IP has the following ports.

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
     - precharge while low, access while high, 50 MHz
   * - wl0..wl15
     - in
     - wordlines shared by both columns
   * - se
     - in
     - sense enable
   * - csel, we, din
     - in
     - column select, write enable and write data
   * - dout
     - out
     - read data, held by the sense amplifier's latch through the next
       precharge
   * - rst_n, cal, win
     - in
     - logic reset (zero bias), calibrate, comparator strobe
   * - vpre, vref_hi, vref_lo
     - in
     - monitor precharge 1.2 V and the bin references 1.096 V and 0.871 V
   * - sel_fbb, sel_zbb, sel_rbb
     - out
     - the latched bias, for test

A read cycle lasts 20 ns. The bitlines are precharged while clk is low. The
wordline rises 1 ns after clk, and se rises 0.6 ns after the wordline's 50%
point at every corner. The wordline falls and the mux opens at se, and dout
holds the bit through the next precharge. A write driver pulls one bitline
low only while clk, we and its own column select are all high. csel, we and
din change only while clk is low. The testbenches drive every input through
50 ohm with 100 ps edges and load dout with an inv_1 and 5 fF.

The timing of the read cycle is summarised below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Cycle, clk high
     - 20 ns, 10 ns
   * - clk rise to wordline 50%
     - 1 ns
   * - Wordline 50% to se 50% (sense delay)
     - 0.6 ns
   * - Input edges (10 to 90%)
     - 100 ps through 50 ohm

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

5 Results
=========

The table gives every row of the specification and the project's own rows
(marked project), with the figure at tt and the worst figure with its
corner. All figures come from one CI run of commit b634201 (.ci/run in a
clean clone with an empty HOME, 1415 s on 8 cores, SIGNOFF PASS for both
configurations). The source column says what was simulated. Extracted means
read_core from its Magic extraction (capacitance only) inside the schematic
of every other block, which signoff's own table labels "on the schematic".
Schematic means a testbench that holds no read_core. Model means the Python
model, which takes its parameters from decks that hold the extracted core
and the schematics. Logic and flow figures come from Icarus and from the
routed layout of the stock OpenROAD flow.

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
     - 0.997 ns (85 C)
     - 1.187 ns (ss, 85 C)
     - extracted
   * - read_access_stretch
     - 3.0 ns max (stretch)
     - 0.997 ns (85 C)
     - 1.187 ns (ss, 85 C)
     - extracted
   * - bitline_differential
     - 100 mV min
     - 1652 mV (85 C)
     - 1482 mV (fs, 85 C)
     - extracted
   * - sa_offset_sigma
     - 12 mV max
     - 10.80 mV (40 samples)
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
     - -5.7 uV (1.62 V)
     - -5.7 uV (1.62 V)
     - extracted
   * - bin_rbb_at_ff
     - -0.25 V max
     - ff only
     - -0.300 V (ff)
     - extracted
   * - read_supply_current
     - 50 uA max
     - 17.1 uA
     - tt only
     - extracted
   * - model_bitline_differential
     - 15% max
     - 0.15%
     - 0.57% (fs)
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
     - 1.54%
     - 5.21% (fs)
     - model
   * - misdetection (project)
     - 5% max
     - 4.57%
     - tt only
     - model
   * - sa_offset_systematic (project)
     - -2 to 2 mV
     - 0.25 mV
     - 0.98 mV (sf)
     - extracted
   * - pwell_ripple (project)
     - 10 mV max
     - 2.05 mV (85 C)
     - 5.85 mV (fs, 85 C)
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
     - 10.9 mV, 219.6 mV (sf, 85 C)
     - schematic
   * - bitcell_write_margin (project)
     - 130 mV min
     - 794 mV (85 C)
     - 699 mV (ss, 85 C)
     - schematic
   * - bitcell_write_margin_sigma, _3sigma (project)
     - 20 mV max, 70 mV min
     - ss only
     - 11.7 mV, 654.9 mV (ss, 85 C)
     - schematic
   * - comparator_offset_hi_sigma (project)
     - 3.4 mV max
     - 2.57 mV (40 samples)
     - tt only
     - schematic
   * - comparator_offset_lo_sigma (project)
     - 3.4 mV max
     - 3.19 mV (40 samples)
     - tt only
     - schematic

read_core alone, in signoff/read_core.toml, resolves 50 mV to rail in at
most 609 ps over its tt, ss and ff corners (core_resolve, 800 ps max, worst
at ss, extracted), with zero DRC errors and an LVS match. The three planted
faults of signoff/snapsense.toml (long bitcell pull-downs, swapped bias
codes, replica gates on vss) and the layout fault of read_core.toml are each
caught by their row.

6 Model
=======

The model (snapsense/model, run as the command bench model) states three
equations and takes every parameter from its own decks at the same corner,
with the corner's bin on the p-well. The design notes (section 8) describe
its decks. Its three headline figures, from the CI run of commit b634201,
are:

* the model's bitline differential at sense enable lies within 0.57% of
  the drawn core's at every corner (worst fs), and within 5.2% 0.3 ns
  after the wordline,
* the shortest sense delay that keeps the read failure probability under
  1e-9 is 34 ps after the wordline's 50% point (fs, FBB), against the
  0.6 ns of the design, at which P is below 1e-4500 at every corner and
  bias,
* the corner misdetection probability of the 16-finger replica is 4.57%
  at 27 C.

6.1 Bitline differential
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
     - 1704.2 mV
     - 1701.6 mV
     - 0.15%
     - 1670.8 mV
     - 1645.6 mV
     - 1.54%
   * - ss (FBB)
     - 1540.4 mV
     - 1538.4 mV
     - 0.13%
     - 1492.0 mV
     - 1480.8 mV
     - 0.75%
   * - ff (RBB)
     - 1864.0 mV
     - 1865.6 mV
     - 0.08%
     - 1848.5 mV
     - 1814.9 mV
     - 1.85%
   * - sf (RBB)
     - 1871.2 mV
     - 1869.4 mV
     - 0.10%
     - 1870.5 mV
     - 1844.0 mV
     - 1.43%
   * - fs (FBB)
     - 1533.2 mV
     - 1524.5 mV
     - 0.57%
     - 1259.7 mV
     - 1329.0 mV
     - 5.21%

6.2 Read failure probability
----------------------------

A read fails with P = Q(dV / sqrt(sigma_os^2 + sigma_n^2)), with dV the
model's differential under each bias. sigma_os comes from 30 separate
instances of the drawn core with mismatch at the corner. sigma_n is an
estimate from .noise of the sense amplifier's input stage, weighted by its
sensing window, because ngspice has no periodic noise analysis. The
figure gives log10 P against the sense delay for each corner and bias.

.. image:: model_read_failure.png
   :alt: read failure probability against sense delay

The figures at each corner are as follows.

.. list-table::
   :header-rows: 1

   * - Corner
     - sigma_os
     - sigma_n (estimate)
     - Shortest delay, FBB
     - ZBB
     - RBB
   * - tt
     - 11.06 mV
     - 0.71 mV
     - 21.7 ps
     - 25.0 ps
     - 27.3 ps
   * - ss
     - 10.00 mV
     - 0.55 mV
     - 31.3 ps
     - 35.2 ps
     - 38.0 ps
   * - ff
     - 11.96 mV
     - 0.88 mV
     - 13.6 ps
     - 16.2 ps
     - 18.0 ps
   * - sf
     - 11.33 mV
     - 0.79 mV
     - 11.2 ps
     - 14.2 ps
     - 16.1 ps
   * - fs
     - 10.51 mV
     - 0.70 mV
     - 34.1 ps
     - 37.9 ps
     - 40.5 ps

The delays are counted from the wordline's 50% point and give P < 1e-9 per
read. At the design's 0.6 ns the differential is at least 1.52 V, or about
145 sigma, so the read margin lies in the fixed sense delay, which the
specification keeps the same at every corner.

6.3 Corner misdetection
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

7 Layout
========

read_core is drawn by layout/read_core.py, a klayout.db script, as 18.64 um
by 35.58 um. The sense amplifier is mirror-symmetric about the set-reset
latch. Its input pair is split into four fingers a device, drawn side by
side (A A A A B B B B) with a dummy at both ends, so it is not common
centroid, and the bitline pins of both columns sit at one pitch. signoff/read_core.toml finds zero DRC errors (the PDK's KLayout deck
and Magic's full rules) and an LVS match in netgen, and simulates the
capacitance-only extraction. Every row of section 5 marked extracted uses
that netlist. The picture is drawn by ``make layout-png``.

.. image:: read_core_layout.png
   :alt: read_core layout

8 Area
======

The drawn and synthesised areas are given below. The columns, write
drivers, monitor, comparators and selector are not drawn, so no area is
given for them.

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

9 Rail loads
============

The read draws 17.1 uA from vdd at 50 MHz at tt, 1.8 V, 27 C without
ripple (idd_read, extracted core, CI run of commit b634201). The bias rails carry only junction and switch leakage
once the p-well has settled. The largest steady currents are 101.6 nA out of
vfbb with FBB at sf, 85 C, and 14.6 nA into vrbb with RBB at sf, 85 C. A
bias change moves up to 0.38 pC through vfbb (FBB to ZBB at sf, 85 C) and
1.27 pC through vrbb (ZBB to RBB at ff, 85 C). These figures come from the
rail_current testbench on the schematic, run by ``signoff sim`` at every
corner with the first-cut bitcell, whose p-well junction area differs by a
few per cent (design notes, section 6). rail_current has no row and is not
run in CI.

10 Stability and start-up
=========================

No block has a feedback amplifier or a self-biased operating point. The
sense amplifier and both comparators are clocked latches that reset every
cycle, the monitor is a precharged capacitor, and the selector is a set of
switches. No stability or start-up row therefore applies. The level
converters of the selector take their power-up state from the logic, whose
reset test shows every output at 0 or 1 from unknown flops (logic_reset).

11 Open items
=============

Nothing of the specification stands open. signoff/pending is empty, and
both configurations end SIGNOFF PASS. The following are not covered by a
row and are stated here instead:

* The columns, write drivers, monitor, comparators, selector and logic are
  not drawn, so only read_core is simulated from a layout.
* The flow times the logic with one typical RC extraction, not a maximum
  and minimum RC pair.
* The sense amplifier's kick on the high bitline after sense enable is
  up to 307 mV extracted (ff, 85 C), 4% above the schematic. The wordline
  is closed by then, so no cell sees it, and no limit applies.
* The model's comparator offset at vref_hi (4.25 mV sigma from 40 pairs)
  differs from the cmp_offset testbench (2.57 mV from 40 samples) by about
  three standard errors, which is not explained.
* The noise figures are .noise estimates, as ngspice has no periodic noise
  analysis and its devices are silent in a transient.
