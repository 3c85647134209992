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
      +-----------+-----------+   sel_*    +------------------+
      | bias_selector         |<-----------| bias_calibration |<-- rst_n cal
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

RESULTS

6 Model
=======

MODEL

7 Layout
========

read_core is drawn by layout/read_core.py, a klayout.db script, as 18.64 um
by 35.58 um. The sense amplifier is mirror-symmetric about the set-reset
latch, its input pair is split into four fingers a device in common centroid
with dummies at both ends, and the bitline pins of both columns sit at one
pitch. signoff/read_core.toml finds zero DRC errors (the PDK's KLayout deck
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
     - AREA_LOGIC
     - standard cells placed and routed by the stock OpenROAD flow (flow
       bench), die 60 um x 60 um

9 Rail loads
============

The read draws AVERAGE_IDD from vdd at 50 MHz at tt, 1.8 V, 27 C without
ripple (idd_read). The bias rails carry only junction and switch leakage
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

PENDING
