.. ----------------------------------------------------------------------------
.. design_notes.rst
.. Design failures met, their causes and fixes
.. ----------------------------------------------------------------------------

======================
snapsense design notes
======================

1 Failures and fixes
====================

Each failure below was met in a block testbench or an integrated run of the
schematic. Figures come from the schematic (ngspice 45, sky130A continuous
models) and name the testbench that made them.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Failure
     - Cause
     - Fix
   * - The first StrongARM comparator moved the trip point of the monitor by
       about 250 mV.
     - The monitor node has no drive of its own, and the comparator's input
       gates kicked it by about 300 mV as the latch fired.
     - Each comparator input is sampled onto its own 35 fF hold capacitor,
       and the switches open at the rise of win before the tail fires. The
       trip shift with the monitor as input is under 1 mV at every corner and
       supply end. This changes the comparator of the plan (see the design
       review).
   * - The comparator offset followed its previous decision by 16 mV.
     - The set-reset latch loaded the StrongARM outputs unequally.
     - Inverters buffer the StrongARM outputs ahead of the latch.
   * - The monitor node was about 160 fF, not the budgeted MIM capacitor and
       replica junctions alone.
     - Both comparators' hold capacitors sit on the monitor while win is low.
     - The replica was doubled to 16 fingers of 2 um (32 um). The tt discharge
       over 2 us is 193 mV.
   * - The replica current at tt is 0.52 nA/um, not about 0.3 nA/um.
     - The budget was an estimate. The ratios ss : tt : ff are 0.31 : 1 : 3.14.
     - The references were set from the measured discharges (vpre 1.2 V,
       vref_hi 1.096 V, vref_lo 0.871 V).
   * - A recalibration from a non-zero bias coupled the p-well step into the
       released monitor by -21 mV from +0.3 V and +16 mV from -0.3 V (tt).
     - The drain junctions of the replica couple the p-well to the monitor.
     - rst_n is held low with cal low until the p-well has settled at zero
       bias, and cal rises only then. The calibrate testbench runs this
       second calibration at every corner.
   * - At -40 C, tt, a comparator with both inputs near 0.55 V did not
       regenerate.
     - Its NMOS input pair has too little overdrive there.
     - No fix is needed in use, because one input is always a reference at
       0.871 V or higher. The monitor stays above 0.59 V at every corner.
   * - The kit's p-well to deep n-well diode left currents that did not sum
       to zero. Alone at ss, -40 C, with the p-well at +0.3 V through
       10 ohm, it drew 1.83 uA from the rail while its junction current was
       1.7 pA. In rail_current at fs, 85 C it put 9.9 uA on vrbb in RBB, and
       in calibrate at fs, 1.98 V, vfbb took in 1139 fC after the cal fall.
     - The kit gives rs = 900e-12 ohm for a 1 um2 unit, which ngspice
       divides by the area, so the 112 um2 junction has 1.2e11 S to an
       internal node. Eliminating that node leaves about 1e-5 S of roundoff
       on the p-well, which acts as 6.1 uS to ground whatever reltol,
       abstol, vntol, gmin or the temperature. Every kit diode carries such
       an rs, and ngspice ignores the minr that some of them give.
     - pwell_junction holds the kit's pw2dn card without rs and agrees with
       the kit diode to five digits in current and capacitance. column16 and
       the three bias switches use it. vfbb now takes in 170 to 206 fC at
       that cal fall (calibrate, fs, 1.98 V).
   * - The fixed 88 fF of each bias switch's own well held only near
       typical.
     - It was the typical cj at 1.3 V of reverse bias. The same card gives
       81 fF (tt, 27 C), 101 fF (ss, -40 C), 116 fF (fs, 85 C) and 52 fF
       (sf, -40 C).
     - Each switch well uses pwell_junction (268 um2, 67 um).
   * - read printed a p-well ripple of 9.98 mV at fs, 85 C against 10 mV,
       while its row ran only at ss, -40 C.
     - The supply edges drive current into the p-well through its junctions
       to deep n-wells on vdd, the columns' (2 x 65 fF at fs, 85 C) and the
       FBB switch's own (116 fF). It returns through the FBB switch, which
       rises from 41 ohm at ss, -40 C to 60 ohm at fs, 85 C. The
       forward-biased junctions draw about 96 nA at 85 C and do not load
       the switch measurably.
     - The FBB switch's deep n-well is tied to vfbb, so its junction
       bypasses the switch. MIM capacitors of 30 x 4 um over the columns
       gave only 8.85 mV in an idle trial, and a switch of twice the width
       8.10 mV, so neither was kept. The row pwell_ripple now runs at every
       corner at -40 C and 85 C (section 6).
   * - With the resized bitcell (section 4.3) and the drawn read_core, read
       printed 9.34 mV of p-well ripple at fs, 85 C.
     - The resized cell has twice the NMOS width, so the wordline and bitline
       swings couple into the p-well through twice the gate and junction
       area, and that current also returns through the FBB switch.
     - Every bias switch is 32 fingers of 10 um, twice the width, with its
       own well grown to match. read gives 5.84 mV at fs, 85 C (signoff
       sim, extracted core), and calibrate still latches 0.300 V at ss and
       fs, 27 C, at both supply ends, with recalibration.
   * - Yosys write_spice guessed the pin order of the kit cells and left out
       their power pins.
     - It does not read the kit's SPICE netlist.
     - syn/json_to_spice.py writes the gate netlist from the Yosys JSON in
       the kit's pin order with VPWR and VPB on vdd, VGND and VNB on vss.
   * - The whole circuit ran 7 times slower than needed.
     - A print step of 5 ps in tran also sets the largest time step.
     - read and march moved to 20 ps (and later wider, below), idd_read to
       20 ps and calibrate to 0.5 ns. idd_read moved from 8.79 uA (5 ps) to
       9.26 uA (50 ps) and 9.29 uA (20 ps) in these trials; the later CI run
       gave 9.89 uA (section 3).
   * - The read testbench printed a bitline differential of 1752 mV at tt,
       85 C, for a sense delay of 0.6 ns, which first looked like a wrong
       measurement.
     - The figure is real. In the first read of that run (phase 0) the low
       bitline falls by 0.6 V in 0.1 ns and reaches vss about 0.4 ns after
       the wordline, well ahead of sense enable. The cell current over the
       bitline capacitance is about 9 times the estimate of 20 uA on 30 fF.
     - None needed for the limit (100 mV or more). The sense delay stays at
       0.6 ns, the largest that the plan allows. The budget that the bitline
       should stay above the cell's low node at the fastest corner is not
       met at this delay. The model now gives the two apart (286 uA and
       30.5 fF at tt) and a shortest delay of 59 ps for a failure
       probability under 1e-9 at the sense nodes (ss, FBB, section 8.2),
       a bound on the bitline and sense node alone. The delay is kept at
       0.6 ns, the same at every corner as the plan requires.
   * - In a whole CI run on this machine the march testbench did not finish
       within signoff's 30 minutes at ss, ff, sf and fs, and the row
       function had no figure. Only tt finished.
     - The five march runs at 20 ps print step shared the machine with each
       other and took about 30 minutes each; a 350 ns piece of march at tt
       took 144 s at 20 ps, 83 s at 50 ps and 54 s at 100 ps, with four
       trials side by side.
     - march uses 100 ps and read 50 ps. Over that 350 ns piece the dout
       crossings at 100 ps lie within 11 ps of those at 20 ps, and the
       p-well ripple within 0.13 mV. read at tt, 85 C moved from 0.8719 ns
       and 1751.9 mV (20 ps) to 0.8803 ns and 1734.0 mV (50 ps), and its run
       at tt from 12 minutes to 4. sa_resolve keeps its 5 ps print step
       with a 20 ps largest step: with the forced calibration of the whole
       circuit ahead of its read_core copies, its run at ss took 10.5
       minutes at 5 ps and 75 s at 20 ps, and the worst resolve moved from
       490.26 ps to 491.16 ps.
   * - The high bitline dips by up to 235 mV in the 0.5 ns after sense
       enable (read, ss, 85 C, schematic, kick_mv).
     - The mux select rises two gate delays after se (inv_1 and nand3_1 in
       precharge_mux), while the StrongARM's drains already fall. Their
       gate-drain charge pulls the sense nodes, and through the open mux the
       bitlines, down.
     - None needed while the wordline closes at se. No cell is connected
       when the dip arrives, so it cannot disturb a stored bit. The decision
       is taken on a differential of 1.5 V or more, and the precharge
       restores both bitlines in the next low clock phase. read prints
       kick_mv at every corner. With the final sense amplifier it is 296 mV
       on the schematic and 307 mV extracted at ff, 85 C (229 and 233 mV at
       ss, 85 C), from make schematic at commit 367c694 and the CI run of
       commit 7ef3dda, so the extracted core is up to 4% worse. The
       specification sets no limit on it and no row bounds it, because the
       dip reaches no cell. The difference stood in signoff/pending for a
       while and is recorded here instead, because no limit applies to it.
   * - sa_offset ran with no forced calibration and no bias check, unlike
       the other testbenches of the read path.
     - It holds read_core alone, and a forced calibration of the whole
       circuit would add 40 ns to each of its 560 searched transients.
     - None needed. read_core holds no device in the p-well (its NMOS sit in
       the substrate at vss), so the bias cannot move its offset, and
       sa_offset_sigma runs at tt, whose bin is zero bias.
   * - An RBB to ZBB change undershoots the p-well to -0.46 V for a few ns.
     - The p-well floats between break and make, and the switch's turn-off
       charge pulls it down.
     - Not fixed. It occurs only at a bias change, never during a read.
   * - The .noise estimate of the sense amplifier's input noise was
       28.5 mV at tt (model), more than its offset.
     - With se held high at DC the StrongARM sits where it settles after a
       decision, not in its integrating phase. The gain from its inputs is
       low there, and the input-referred density was 0.42 uV/rtHz at 1 GHz,
       where the integrating pair gives 7 nV/rtHz.
     - The estimate takes the cell's own tail and input pair, biased as they
       integrate (drains held 0.2 V below vdd at DC through inductors), and
       weights their input-referred density with the window of the whole
       sense amplifier. It gives 0.71 mV at tt.
   * - The model's differential reached the full supply by sense enable,
       while the transistors' stopped about 100 mV short (5.8% at tt).
     - blb drops by about 110 mV as bl falls. The drawn core couples the two
       bitlines by 1.87 fF of their 30.5 fF, and the model held blb still.
     - The bitline charge deck also records the current that holds blb0
       while bl0 ramps, which gives the coupling, and the model solves both
       bitlines together. The error at sense enable fell to 0.1% at tt.
   * - The misdetection model put the bin edges of its dies 10 mV away from
       vref_hi (4.54% at 16 fingers, 2.97% with ideal comparators and
       matched fingers).
     - Its dies moved the FETs alone, while the references were set from the
       calibrate testbench at ss and ff, whose capacitors are high and low.
     - A die moves the FETs, resistors and capacitors together, as the
       specification's corners do, and the node capacitance is taken at
       -3, 0 and +3 sigma. The discharges at the corners (55, 191, 554 mV)
       then match the calibrate testbench's (56, 193, 559 mV).
   * - The reset test flagged every output as unknown while they were 0
       and 1.
     - Icarus evaluates $isunknown of a concatenation of nets wrongly.
     - The outputs are copied into a variable before the test.
   * - The RTL showed no unknown output in the reset test even with rst_n
       never asserted.
     - Icarus treats cal's step from X to 0 at time 0 as a falling edge and
       clocks the flops.
     - The reset test powers up with cal high and checks that both flops
       are unknown before rst_n falls.
   * - The first SDC gave 2.608 ns of setup slack at ss (flow).
     - It took the calibrate testbench's timing (win 5 ns before cal falls
       and 15 ns after), while the forced calibrations of the other
       testbenches give only 4 ns and 6 ns.
     - The SDC takes 4 ns and 6 ns with 2 ns for the comparator decision,
       and the setup slack is 1.608 ns.

2 Results at typical
====================

Sections 2 and 3 hold the figures of commit 93a93d7, before read_core was
drawn, the bitcell resized and the bias switch widened. The README gives the
figures of the present design.

The table gives the rows run at tt, from the whole run of section 3.

.. list-table::
   :header-rows: 1

   * - Row
     - Testbench and condition
     - Figure
   * - function_typical
     - march, tt, 1.8 V, 27 C, ripple, ZBB
     - 64 of 64 bits
   * - read_supply_current
     - idd_read, tt, 1.8 V, 27 C, no ripple
     - 9.89 uA (limit 50 uA)
   * - bin_zbb_at_tt
     - calibrate, tt, 27 C, 1.62 V and 1.98 V, both ripple polarities
     - -16 uV and -13 uV
   * - read_access
     - read, tt, -40 C and 85 C, four ripple phases
     - 0.865 ns and 0.880 ns
   * - bitline_differential
     - read, tt, -40 C and 85 C, four ripple phases
     - 1750 mV and 1734 mV
   * - sa_offset_sigma
     - sa_offset, tt, 40 mismatch samples
     - 7.97 mV
   * - replica_current_tt
     - replica, tt, 27 C
     - 0.520 nA/um

3 Results at every corner
=========================

The whole configuration was run once with ``signoff run
signoff/snapsense.toml`` through .ci/run in a clean clone of commit 93a93d7
(SIGNOFF OPEN, 1704 s on 8 cores). Every figure is from the schematic. The
rows that are not built (model_bitline_differential, logic_bench,
logic_reset, flow_routed, flow_setup_slack, flow_hold_slack) had no bench and
stand in signoff/pending. Every other row was met:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure and where
     - Other figures
   * - read_access
     - 4.0 ns max
     - 1.006 ns, ss, 85 C
     - 0.794 ns (ff, -40 C) to 1.002 ns (ss, -40 C); fs 0.952 ns at 85 C
   * - read_access_stretch
     - 3.0 ns max (stretch)
     - 1.006 ns, ss, 85 C
     - as read_access
   * - bitline_differential
     - 100 mV min
     - 1520 mV, ss, 85 C
     - fs 1522 mV at 85 C; up to 1909 mV at sf, -40 C
   * - sa_offset_sigma
     - 12 mV max
     - 7.97 mV, tt, 40 samples
     - tt only
   * - sa_resolve
     - 800 ps max
     - 491 ps, ss, 85 C
     - 478 ps at ss, -40 C
   * - bin_fbb_at_ss
     - 0.25 V min
     - 0.300 V, ss, 1.98 V
     - 0.300 V at 1.62 V
   * - bin_zbb_at_tt
     - -0.05 to 0.05 V
     - -16 uV, tt, 1.62 V
     - -13 uV at 1.98 V
   * - bin_rbb_at_ff
     - -0.25 V max
     - -0.300 V, ff, 1.98 V
     - -0.300 V at 1.62 V
   * - read_supply_current
     - 50 uA max
     - 9.89 uA, tt
     - tt only
   * - function_typical, function
     - 64 bits min
     - 64 at every corner
     - tt, ss, ff, sf, fs
   * - calibration_rbb_at_sf, calibration_fbb_at_fs
     - -0.25 V max, 0.25 V min
     - -0.300 V (sf, 1.98 V), 0.300 V (fs, 1.62 V)
     - both supply ends
   * - recalibration_fbb_at_ss, recalibration_fbb_at_fs
     - 0.25 V min
     - 0.300 V (ss, 1.98 V), 0.300 V (fs, 1.62 V)
     - both supply ends
   * - replica_current_tt, _slow, _fast
     - 0.33 to 0.84, 0.25 max, 1.02 min (nA/um)
     - tt 0.520, slow 0.159 (ss), fast 1.633 (ff)
     - fs 0.151, sf 1.782
   * - pwell_ripple_at_ss
     - 10 mV max
     - 6.93 mV, ss, -40 C
     - 6.13 to 6.93 mV over the four read phases; replaced by pwell_ripple
       (section 6)

The calibrate testbench also printed the charge drawn from vfbb and vrbb
around the first cal fall (finding R8). The kit diode made most of it
(section 1), and section 6 gives the figures with the corrected junction.

4 Bitcell margins
=================

4.1 Measurement
---------------

The bitcell testbench holds one storage node of a single sram6t through
1 mOhm from a swept source, while the other node is left free and its
forcing resistor is set to 1 TOhm. The loop is thereby opened, and a run
takes all four half-cell curves from one instance, so one mismatch draw gives
every figure. The wordline and both bitlines are driven through 50 ohm, and
the p-well sits at the corner's bin_bias through the 10 ohm of the bias rail.
The supply carries no ripple, because the sweeps are DC.

The read static noise margin is taken with both bitlines at vdd. In axes
turned by 45 degrees, each lobe gives the side of its largest square, and
the lobes are split at the diagonal q = qb. The figure is the smaller lobe.
A closed lobe comes out negative.

The write margin of a side is taken with that side's bitline at 0 V and the
other at vdd. It is the closest approach of the two curves, as the side of a
square, where the lobe of the old state was. A positive figure means that the
old state has gone, so the cell is written statically. The figure is the
worse side. The write driver's own drop on the bitline is not part of it.

4.2 Limits
----------

Every cell of the 32-cell array (two columns of 16 rows) is disturbed
whenever its row is read, because both columns share the wordline, and every
cell is written. The failure target is 1e-3 of arrays with a cell that fails
to hold its data on a read, and 1e-3 with a cell that cannot be written, at
the worst corner. A cell may then fail with a probability of 1e-3 / 32 =
3.1e-5, which is 4.0 sigma of a normal margin on one side. An allowance of
50 mV, half the supply ripple, covers what the static figures leave out.
Each margin must therefore satisfy mean - 4.0 sigma >= 50 mV.

The sigma was budgeted before any mismatch run. The kit's threshold
coefficient of 3.36 mV um gives about 13 mV for a 0.42/0.15 pass gate,
11 mV for a 0.64/0.15 pull-down and, at 5.86 mV um, 23 mV for the pull-up.
With a sensitivity of about one half for each NMOS and one fifth for the
pull-up, a margin's sigma comes to about 14 mV, and 20 mV was budgeted.
Three rows follow for each margin, which together give mean - 4.0 sigma >=
50 mV:

.. list-table::
   :header-rows: 1

   * - Row
     - Statistic
     - Limit
     - Derivation
   * - bitcell_read_snm, bitcell_write_margin
     - nominal devices, every corner at -40 C and 85 C
     - 130 mV min
     - 4.0 x 20 mV + 50 mV, the nominal figure standing for the mean
   * - bitcell_read_snm_sigma, bitcell_write_margin_sigma
     - sigma of 40 samples at the worst corner
     - 20 mV max
     - the budget
   * - bitcell_read_snm_3sigma, bitcell_write_margin_3sigma
     - mean less 3 sigma of 40 samples at the worst corner
     - 70 mV min
     - (4.0 - 3) x 20 mV + 50 mV

4.3 Attempts
------------

The first cut (pull-down 0.64/0.15, pull-up 0.42/0.15, pass gate 0.42/0.15)
met every nominal and 3 sigma row by far, but missed both sigma rows. The
cell was changed twice. Each attempt was run with ``signoff sim
signoff/snapsense.toml bitcell --samples 40`` at sf and fs, 85 C, on the
schematic:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Cell (W/L in um)
     - Read margin sigma
     - Write margin sigma
   * - First cut
     - pull-down 0.64/0.15, pull-up 0.42/0.15, pass gate 0.42/0.15
     - 23.6 mV (sf), 22.9 mV (fs), missed
     - 28.0 mV (sf), 34.8 mV (fs), missed
   * - 1
     - pull-up 0.42/0.45
     - 23.3 mV (sf), 22.8 mV (fs), missed
     - 27.4 mV (sf), 23.6 mV (fs), missed
   * - 2
     - pull-down 1.28/0.15, pass gate 0.84/0.15, pull-up 0.42/0.45
     - 10.9 mV (sf), 10.4 mV (fs), met
     - 12.1 mV (sf), 11.5 mV (fs), met

The pull-up lengthening of attempt 1 halved neither sigma, so the NMOS
devices carry most of the read margin's spread. Doubling both NMOS widths in
attempt 2 halved both sigmas, more than the square root of two that the
area law gives, so the kit's mismatch at the minimum width of 0.42 um is
larger than its coefficient suggests. The budget of section 4.2 had assumed
the area law. The cell ratio stays at 1.5. The read testbench at fs with the
new cell gave 0.949 ns access and 1585 mV of bitline differential (85 C),
against 0.952 ns and 1522 mV with the first cut. At ss it gave 1.002 ns and
1587 mV (85 C), and a p-well ripple of 7.37 mV at -40 C (6.93 mV with the
first cut, limit 10 mV). march at fs read back 64 of 64 bits. At fs, 85 C,
the p-well ripple was 10.75 mV in read and 10.94 mV in march. No row bounds
it there, and the first cut was not run at that corner for comparison.
Read and march were not run at the other corners with the new cell.
The whole CI run of commit 7ef3dda later read back 64 of 64 bits in march at
every corner, with the drawn core.

4.4 Results
-----------

The table gives the bitcell testbench with the cell of attempt 2 at every
corner and both temperature ends, nominal devices, from ``signoff sim
signoff/snapsense.toml bitcell --corner C --at temp=T --samples 0`` on the
schematic. The two lobes and the two write sides are equal without
mismatch.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bias
     - Read margin, -40 C
     - Read margin, 85 C
     - Write margin, -40 C
     - Write margin, 85 C
   * - tt, 1.80 V
     - 0 V
     - 344.6 mV
     - 289.0 mV
     - 810.8 mV
     - 793.5 mV
   * - ss, 1.62 V
     - +0.3 V
     - 310.2 mV
     - 266.5 mV
     - 712.0 mV
     - 698.7 mV
   * - ff, 1.98 V
     - -0.3 V
     - 346.4 mV
     - 282.4 mV
     - 902.0 mV
     - 882.7 mV
   * - sf, 1.98 V
     - -0.3 V
     - 335.1 mV
     - 265.0 mV
     - 903.7 mV
     - 882.3 mV
   * - fs, 1.62 V
     - +0.3 V
     - 336.7 mV
     - 295.8 mV
     - 709.1 mV
     - 699.5 mV

The smallest read margin is at sf, 85 C, and the smallest write margin at
ss, 85 C (0.8 mV below fs), so the mismatch rows run there. Forty samples
(``--samples 40``) gave:

.. list-table::
   :header-rows: 1

   * - Margin and corner
     - Mean
     - Sigma
     - Mean less 3 sigma
     - Mean less 4.0 sigma
     - Smallest sample
   * - Read, sf, 85 C
     - 252.4 mV
     - 10.9 mV
     - 219.6 mV
     - 208.7 mV
     - 226.0 mV
   * - Write, ss, 85 C
     - 690.0 mV
     - 11.7 mV
     - 654.9 mV
     - 643.2 mV
     - 664.9 mV

A pull-down drawn at the pull-up's length of 0.45 um (cell ratio about 0.5)
gives 104.4 mV of read margin at sf, 85 C, and misses bitcell_read_snm. This
is the planted fault tests/faults/pulldown_long_channel.patch. A pull-down
drawn at the pass gate's width (cell ratio 1) still gives 167.8 mV there and
is not caught by these rows.

5 Comparator matching
=====================

The cmp_offset testbench holds both dyn_comparator instances as they sit in
snapsense, each with its own hold switches and capacitors, so their charge
injection counts. The monitor node is the leak_monitor instance with its
MIM capacitor, replica and 2 fF of wire, held at the searched level through
its own precharge switch and 50 ohm. Each reference comes through 50 ohm,
win rises with a 100 ps edge through 50 ohm, and each output drives 4 fF of
wire and an inv_1. The offset is found by eleven halvings of 200 mV (a
98 uV step) at each reference and is taken against v(mon), so the drop of the replica
current across the switch is not counted.

The replica rows leave 17 mV on each side of the references, and five sigma
of offset must fit in it, which gives 3.4 mV. Forty samples at tt, 1.8 V,
27 C on the schematic (the CI run of commit 42d4893) and the nominal devices
(``signoff sim signoff/snapsense.toml cmp_offset --corner tt --samples 0``
at the same commit) gave:

.. list-table::
   :header-rows: 1

   * - Row
     - Reference
     - Nominal offset
     - Sigma
     - Range of samples
   * - comparator_offset_hi_sigma
     - vref_hi, 1.096 V
     - 0.101 mV
     - 2.56 mV
     - -5.41 to 3.92 mV
   * - comparator_offset_lo_sigma
     - vref_lo, 0.871 V
     - -0.041 mV
     - 3.19 mV
     - -8.85 to 6.63 mV

Both rows are met, the one at vref_lo by 0.21 mV. Its lower common mode
gives the input pair less overdrive. Forty samples estimate a sigma to about
11%, so this row may be missed with another draw.

6 Bias rails and p-well ripple
==============================

The rail_current testbench runs forced calibrations of the whole circuit to
FBB, then ZBB, then RBB, with rst_n returning the p-well to zero bias in
between, and no ripple. Steady currents are averaged over 50 ns, and each
charge is integrated over 100 ns from 2 ns before the change, so at 85 C in
FBB it holds up to about 10 fC of steady current. Both are positive where
the rail gives them. The figures come from ``signoff sim
signoff/snapsense.toml rail_current`` at every corner on the schematic, with
the bitcell before its resize (section 4.3), which changes the p-well
junction area by a few per cent.

The steady currents in nA (vfbb / vrbb) are:

.. list-table::
   :header-rows: 1

   * - Bin
     - Temperature
     - tt
     - ss
     - ff
     - sf
     - fs
   * - FBB
     - -40 C
     - -0.17 / -1.12
     - -0.14 / -1.23
     - -0.19 / -1.03
     - -0.17 / -1.19
     - -0.15 / -1.04
   * - FBB
     - 85 C
     - 96.4 / -3.32
     - 95.7 / -2.56
     - 97.7 / -5.31
     - 101.6 / -10.9
     - 95.4 / -1.87
   * - ZBB
     - -40 C
     - 0.06 / -0.49
     - 0.11 / -0.54
     - 0.03 / -0.46
     - 0.25 / -0.53
     - 0.03 / -0.46
   * - ZBB
     - 85 C
     - 0.08 / -2.10
     - 0.10 / -1.41
     - 0.07 / -3.80
     - 0.16 / -8.33
     - 0.06 / -0.97
   * - RBB
     - -40 C
     - 0.00 / -0.39
     - 0.00 / -0.36
     - 0.00 / -0.42
     - 0.00 / -0.42
     - 0.00 / -0.36
   * - RBB
     - 85 C
     - 1.24 / -3.12
     - 0.60 / -1.69
     - 2.63 / -6.29
     - 6.47 / -14.6
     - 0.25 / -1.01

The charges in fC (vfbb / vrbb) at each change are:

.. list-table::
   :header-rows: 1

   * - Change
     - Temperature
     - tt
     - ss
     - ff
     - sf
     - fs
   * - ZBB to FBB
     - -40 C
     - -176 / -621
     - -105 / -564
     - -251 / -697
     - -259 / -699
     - -95 / -544
   * - ZBB to FBB
     - 85 C
     - -177 / -649
     - -105 / -571
     - -252 / -730
     - -261 / -727
     - -94 / -570
   * - FBB to ZBB
     - -40 C
     - 291 / -597
     - 239 / -541
     - 345 / -668
     - 347 / -667
     - 235 / -526
   * - FBB to ZBB
     - 85 C
     - 322 / -595
     - 272 / -521
     - 376 / -674
     - 379 / -669
     - 269 / -524
   * - ZBB to RBB
     - -40 C
     - 45 / -1097
     - 53 / -996
     - 37 / -1218
     - 34 / -1218
     - 57 / -980
   * - ZBB to RBB
     - 85 C
     - 49 / -1139
     - 58 / -1020
     - 40 / -1266
     - 36 / -1259
     - 62 / -1022
   * - RBB to ZBB
     - -40 C
     - -45 / -397
     - -53 / -406
     - -37 / -403
     - -33 / -394
     - -57 / -400
   * - RBB to ZBB
     - 85 C
     - -49 / -382
     - -58 / -372
     - -40 / -392
     - -35 / -379
     - -62 / -384

In FBB at 85 C, vfbb gives 95 to 102 nA to the forward-biased source
junctions of the cells. At -40 C it takes in under 0.2 nA, so in steady
state the +0.3 V regulator only sources current. In RBB at 85 C, vfbb gives
0.25 to 6.5 nA of leakage through the off FBB switch into the p-well at
-0.3 V. vrbb always takes in current, up to 14.6 nA at sf, 85 C, which is
leakage from vdd through the level converters and gate drivers plus reverse
junction leakage.

At a change to FBB, vfbb takes in charge because the FBB switch's gate
swings by vdd + 0.3 V as it makes, and the channel and overlap charge that
it draws from the rail exceeds the charge that lifts the p-well. It grows
with vdd (about -100 fC at ss and fs, -176 fC at tt, -255 fC at ff and sf).
At the change back the break returns that gate charge plus the p-well's
charge, so over a whole FBB cycle vfbb gives 88 to 140 fC at -40 C, the
p-well's charge of about 290 to 470 fF at 0.3 V. At the changes to and from
RBB, vfbb gives or takes 33 to 62 fC, equal and opposite, as the FBB
switch's well junction and its rail-side diffusion follow the p-well. vrbb
takes in charge at every change because the breaking switch's gate
discharges into it. ZBB to RBB is the largest, because vrbb also absorbs the
p-well's charge and the making RBB switch's channel charge. RBB to ZBB is
the smallest, because that channel charge comes back.

The p-well ripple during reads (read, worst of the four ripple phases,
``signoff sim`` on the schematic with the first-cut bitcell) fell from
9.98 mV to 6.75 mV at fs, 85 C and from 6.93 mV to 4.69 mV at ss, -40 C
with the FBB switch's deep n-well on vfbb. Access and differential did not
move (0.9515 ns and 1521.9 mV at fs, 85 C). The calibrate testbench still
gave 0.29998 V at ss and -9.2 uV at tt (27 C, both supply ends), and
idd_read at tt gave 9.89 uA.

7 Drawn read_core
=================

read_core is drawn by layout/read_core.py, a klayout.db script that draws
every device from the kit's layers as rectangles and places the kit's
sky130_fd_sc_hd cells for the logic, with taps in every row. It measures
18.64 um x 35.58 um (663 um2). From the top, the bitline pins of both
columns sit at one 1.4 um pitch on met3, above the precharge, equaliser and
mux row, which is mirror-symmetric about the core's axis. The logic row
holds the select decode and the set-reset latch, whose two NAND gates are
mirrored about the same axis. Below it lie the sense amplifier's PMOS row,
its latch NMOS, its input pair and its tail. The input pair is one
diffusion of four 1.25 um fingers a device in the order D A A A A B B B B D,
with a dummy (D) at both ends. The latch NMOS are two diffusions side by
side, xnl on the left and xnr on the right, each of four fingers with a
dummy at both ends. Every dummy's gate is tied to its outer diffusion, so
that LVS drops it. The placement is mirror-symmetric about the core's axis
but not common centroid, so a gradient across the core shifts the offset in
one direction. The pair is to be redrawn in common centroid with the
pitch-matched core of the 16 x 16 array. signoff/read_core.toml gives zero DRC errors (KLayout and Magic),
an LVS match, and core_resolve at tt, ss and ff, and it catches the planted
fault input_finger_swapped (an inner input finger's gate on sa_n) in LVS.

The failures met on the drawn core are:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first drawn read_core resolved 50 mV in 1023 ps at ss, -40 C
       (core_resolve, extracted) against 440 ps on the schematic.
     - The set-reset latch sat in a logic row at the bottom edge, so each
       latch output carried about 30 um of met3 and 17 fF of wiring.
     - The logic row moved between the mux and the sense amplifier with the
       set-reset latch on the axis, and the output NMOS beside the output
       PMOS.
   * - LVS counted the end dummies as devices (22 NMOS against 20).
     - A dummy is dropped only when its gate and both sides are one net.
     - Each dummy's gate is tied in li to its outer diffusion, and each
       latch pair is split into diffusions that end on one net.
   * - The extracted core gave -13.6 mV of offset with no mismatch at tt
       (sa_offset, schematic 0.67 mV).
     - Tracks ran beside one output only. out_p had 4.10 fF to vss against
       2.95 fF on out_n, and the drains, sense nodes and csel loaded the two
       sides unequally by up to 0.8 fF.
     - The sense amplifier is drawn mirror-symmetric about the set-reset
       latch axis, paired nodes share one track height, both output
       crossings lie between supply shields, and long risers have mirrored
       twins, because Magic couples parallel wires up to 8 um apart. The
       outputs now carry 9.47 fF each and the sense nodes 6.81 and 6.94 fF.
   * - The extracted core resolved 50 mV in 791 ps at ss, 85 C (sa_resolve,
       limit 800 ps), against 491 ps on the schematic.
     - Wiring on the outputs and q_b. The kit NAND's high-threshold PMOS
       and the output inverter take about two thirds of the delay.
     - Tail 6 um, latch PMOS 2.5 um, output PMOS 3 um, no latch PMOS
       dummies, and q_b routed clear of the outputs. sa_resolve gives
       669 ps at 85 C and 653 ps at -40 C (ss, extracted, signoff sim).
       sa_offset_sigma stays at 10.8 mV (40 samples, tt, extracted).
   * - sa_offset at ss reported +2.5 mV on the mirrored layout, where a
       longer window gave 0.34 mV.
     - The testbench read dout 1.15 ns after sense enable, and an input of
       a few mV had not resolved by then at ss, -40 C.
     - dout is read 4 ns after sense enable, which gives 0.71 mV at ss.


8 Model
=======

The model is two command benches: model (``python3 -m snapsense.model``)
at every corner, and misdetect (``python3 -m snapsense.model.misdetect``),
the corner misdetection of section 8.3, at tt alone, so that a fault planted
in the monitor reruns the misdetection alone. Each runs its own decks
(snapsense/model/decks) through the corner's sign-off header and netlist,
with the corner's bin on the p-well, and takes every parameter from them.
read_core is the extracted layout in every deck that holds it.

8.1 Bitline differential
------------------------

cell_current.sp sweeps one sram6t holding a zero on bl over 91 bitline and
37 wordline levels at each bias, which gives I_cell(V_wl, V_bl).
bitline_charge.sp holds both columns, both write drivers and read_core as in
the IP (read_slice.inc), with the clock high, sense enable low and column 0
selected, and ramps bl0 from vdd to 0 and back over 20 ns each way. Half the
difference of the two currents over the slope is C_BL(V), and the leakage
drops out. The model integrates C_BL(V) dV/dt = -I_cell(V_wl(t), V) from the
start of the wordline's 100 ps edge. blb carries the leakage of the 15
unselected cells, each holding its zero on blb, which is the data of the
transistor read. single_read.sp reads row 0 of column 0 on the same slice at
the read timing. Both differentials are read at the transistors' se 50%
point and 0.3 ns after the wordline's 50% point.

Each bitline then drives its sense node through the mux. mux_current.sp
sweeps the devices between bl0 and sa_p as they stand in the corner's
netlist, and core_charge.sp ramps bl0 of read_core alone with the mux open
and then closed, whose difference is the sense node's C(V). The bitline
keeps C_BL less that capacitance. The model times the differential at sa_p
and sa_n to 100 mV from the wordline's 50% point, against the same nodes of
single_read.sp. Below the mux's threshold (about 0.8 to 1.1 V) the two ramps
disagree, so the sense node's C(V) there is not trusted, and it is floored
at 1% of its value at vdd, a level that no read reaches.

The datasheet (section 7.1) gives the figures at every corner from the CI
run of commit 3708fe3. The error is at most 0.52% at sense enable (ff),
0.58% 0.3 ns after the wordline (fs) and 2.97% at the sense nodes' 100 mV
(sf). Doubling C_BL in the tt tables moves the 100 mV time by 44% and the
differential at sense enable by 1.6%. The coupling is 1.79 to 2.01 fF of a
27.0 to 34.6 fF bitline.

8.2 Read failure probability
----------------------------

sigma_os comes from 30 separate read_core instances in one deck with
mismatch on, searched in parallel by eight halvings of +-60 mV, each
decision read 4 ns after sense enable. The search steps at 50 ps at most.
A 10 ps step took three times the CPU time and gave offsets within one
halving (0.47 mV) of it at tt. sigma_n is an estimate from .noise,
because ngspice has no periodic noise analysis and its devices are silent in
a transient. The integrating phase of the StrongARM has no DC operating
point, so the estimate takes the cell's own tail and input pair with the
drains held at their mean level over the window (141.7 mV below vdd at tt,
from the deck) at DC through inductors, and weights the
input-referred density with sinc^2(pi f T) (noise bandwidth 1/2T). T is the
time from se's 50% point until the balanced outputs of the whole sense
amplifier leave vdd by a tenth. The failure probability of a read is
P = Q(dV / sqrt(sigma_os^2 + sigma_n^2)), and P < 1e-9 needs 6.0 sigma.

dV is the model's differential at the sense nodes. sigma_os is 10.2 to
11.5 mV over the corners (95% upper bounds 13.0 to 14.7 mV from 30 samples)
and sigma_n 0.55 to 0.88 mV (datasheet, section
7.2). The shortest sense delay for P < 1e-9 is 59.0 ps at ss with FBB at
the corners' own bins, a bound on the bitline and sense node alone. The
30-instance offset at tt (11.40 mV) agrees with sa_offset_sigma's 40
samples (10.80 mV).

8.3 Corner misdetection
-----------------------

The typical run holds the whole inter-die distribution. A die z sigma from
typical is the typical header with the kit's FET, resistor and capacitor
parameter files of ss (z < 0) or ff (z > 0) at corner_factor ``|z|/3``, so that
-3 and +3 sigma are the specification's ss and ff corners. The replica
current per um is swept against the monitor level for 25 dies from -3 to
+3 sigma, and the monitor node's C(V) is taken from ramps at -3, 0 and +3
sigma. The replica's gate slope comes from one finger as drawn, the spread
of a finger from 64 separate fingers with mismatch, and the comparators'
offsets from 40 separate pairs with the monitor node as input. For each
replica size N the capacitor scales with N, so the nominal discharges stay
where the references are. 100,000 dies are drawn with a fixed seed. Each
die's fingers carry independent lognormal factors, the node integrates
C(V) dV/dt = -N I(V) over the 2 us window, each comparator adds its own
offset, and the latched bin is compared with the die's region: FBB below
-1.5 sigma, RBB above +1.5 sigma and ZBB between.

The limit of the misdetection row follows from how a blurred reading
misbins. If the monitor reads the die with a normal spread of sigma_z
(in inter-die sigma), the dies misbinned at an edge z_e are a fraction
2 phi(z_e) sigma_z / sqrt(2 pi) = 0.103 sigma_z at z_e = 1.5, or
0.207 sigma_z for both edges. The self-repairing SRAM of "Design of a
Process Variation Tolerant Self-Repairing SRAM for Yield Enhancement in
Nanoscaled CMOS" (IEEE Journal of Solid-State Circuits, 2007, section on
the self-repair scheme) misdetects about 7% of dies for a 1-kB array, a
blur of about a third of a sigma. snapsense's monitor must read the die to
a quarter of a sigma, which gives 0.207 x 0.25 = 5.2%, so the row's limit
is 5% at the 16 fingers of the design.

The typical run in CI (commit 3708fe3) gives 4.57% at 16 fingers, 3.44%
at 256 and 3.34% for a very large replica. Its parameters are 0.159,
0.520 and 1.633 nA/um of replica current at -3, 0 and +3 sigma, a slope of
92.5 mV a decade, a die spread of 15.6 mV of threshold a sigma, a finger
spread of 0.274 in ln I (11.0 mV, mean over median 1.049), comparator
offsets of 4.25 and 3.01 mV sigma at vref_hi and vref_lo, and a node of
182, 161 and 142 fF at -3, 0 and +3 sigma. The nominal discharges are 55,
191 and 554 mV, against 56, 193 and 559 mV in the calibrate testbench.

The comparator offset at vref_hi from the model's 40 pairs (4.25 mV)
differs from cmp_offset's 40 samples (2.56 mV) by about three standard
errors of a 40-sample sigma. The model's pairs read the decision 5 ns after
the strobe and take their own seeds, and the cause is not known. The
floor for a very large replica (3.34%) comes from the references: they sit
at the geometric means of the corner discharges, while the dies at
+-1.5 sigma, with the fingers' mean over median of 1.049, discharge to
levels a few mV away. Setting the references from those dies is expected
to lower the misdetection, which was not run. The references were not moved in this release, because
the row is met and the calibrate rows and replica bounds rest on them.
With the replica gates planted on vss (tests/faults/replica_gate_on_vss),
the misdetection is 93.3% in the same CI run, and nearly every die is
binned FBB.

9 Calibration logic and its flow
================================

The logic is checked by verif/bias_calibration_tb.sv, a self-checking
testbench around a reference model written from the code table, and by
verif/bias_calibration_reset.sv, which walks every input combination from
unknown flops with rst_n low, after its release and after a second reset.
verif/run_logic.py runs both in Icarus on the RTL and on the synthesised
sky130_fd_sc_hd netlist with the PDK's Verilog models (FUNCTIONAL,
UNIT_DELAY=#1). The testbench covers every cmp_hi and cmp_lo pair at cal's
fall, zero bias while cal is high, reset before, during and after a
calibration and held across cal's fall, and a second calibration from every
code. It made 398 checks and the reset test 83 on each netlist, with no
mismatch and no unknown output (logic bench at tt). Four mutants of the RTL,
run by hand and not committed, were each caught: no zero bias while cal is
high (31 mismatches), latch on cal's rise (116), synchronous reset (9) and a
wrong reverse-bias term (78).

flow/run.sh runs the stock OpenROAD flow for sky130hd with CORNERS = slow
fast (ss 100 C 1.60 V and ff -40 C 1.95 V Liberty) on a 60 um by 60 um die.
The SDC clocks the flops on cal's fall (40 ns period). The comparator
outputs are valid 2 ns after win rises, which is 4 ns before cal falls in
the forced calibrations, and hold until win falls 6 ns after cal. rst_n is bounded
to 10 ns and has no hold check, because every testbench lowers cal 13 ns or
more after releasing it. The selects must settle within 5 ns of either cal
edge. A 5% derate applies (early 0.95, late 1.05). Slack is timed on the
final database with each corner's Liberty alone and the flow's typical RC
extraction, not a maximum and minimum RC pair.

The flow bench gives no router violation, 1.608 ns of setup slack (slow,
comparator inputs to the flops) and 0.399 ns of hold slack (fast, cal
through the zero-bias gating to the selects), and 240.23 um2 of standard
cells, of which 130.1 um2 is the clock tree that the flow builds on cal
(CI run of commit b634201). The flow took 60 s on one core in that run.


10 The 16 x 16 macro
====================

10.1 Design
-----------

snapsense_macro holds 16 column16 blocks in the one isolated p-well, eight
drawn read_cores, 16 write drivers, the replica column, the sense-enable
timer, the divided-wordline decoder and the calibration blocks of the slice
(monitor, comparators, logic and selector), unchanged. The array is not
drawn yet. Its wire loads are estimates for a pitch-matched floorplan, in
which each pair of columns has its periphery beneath it, 3.5 um a column.
The table gives the estimates.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Net
     - Estimate
   * - wordline (wle, wlo)
     - 12 fF, 60 um across the 16 columns and the replica, plus 16 pass
       gates of one word
   * - replica wordline rwl
     - the same, 16 pass gates and 12 fF
   * - wl_en
     - 12 fF from the timer to the decoder and 6.4 fF along the 32 final
       gates
   * - se
     - 7 um of met1 a core, 6 ohm and 1.4 fF a segment, core 7 first
   * - clk_int, wen_b, a0_int, a0_b, we_int
     - 16, 12, 12, 12 and 12 fF
   * - latched address a0_l to a4_l, latch enables
     - 12 fF each, 60 um from the latches to the decoder or along the 14
       latches
   * - p-well strap
     - 1 ohm and 110 fF, nine strap rows of met1 and met2 and the run to
       the selector
   * - p-well of a column
     - the kit's isolated p-well sheet resistance (3816 ohm/sq nominal)
       times 0.0179, the Elmore equivalent of eight 4 um segments of a
       3.5 um strip, each fed from both ends. The replica column, tapped in
       every cell, takes a quarter of that (0.0045)
   * - deep n-well
     - 2900 um2 and 220 um to the substrate, tied to vdd through 10.7 kOhm
       of res_high_po

A read cycle runs as follows. clk is buffered by two own inverters into
clk_int, which drives the eight cores, the replica's precharge and the
timer. The timer raises wl_en from clk_int, the decoder raises one wordline
of the addressed row (wle for a0 = 0, wlo for a0 = 1) and the replica
wordline through equal drivers, and four replica cells discharge rbl. The
detector inverter trips near half supply, its second stage drops wl_en and
the buffer raises se into the eight cores. se stays high until clk falls and
the precharge restores rbl. At these cell currents every bitline is near
full swing when se rises, so the timer acts as a sequencer that fires after
the swing rather than one that saves it. The wordline's 50% fall comes 230
to 420 ps after se (wl_fall_after_se_ps), so the sense amplifier's kick on
the high bitline (kick_mv, up to about 350 mV at ff) reaches a cell whose
wordline is still open. The kick lasts about 0.1 ns, the open cell holds its
one against it, and the bitcell's read margin covers the disturbance.

The address, we and din pass through the latches of input_latch, which are
open only while clk and wl_en are both low. They close about 0.1 ns after
clk's rise at the pin and open again once the access has ended (wl_en low,
clk low), so an address that changes right after clk falls cannot reach the
decoder while a write's wordline is still falling. The row decoder takes a0
and a1 to a4 from the latches and predecodes them in x2 kit NOR gates. a0
also drives the read cores' column select and the write drivers through a
buf_4 and an inv_4.

A write keeps rwl low, so se stays low. The write drivers are enabled by
wen_b from write_timer, which falls two gates after a copy of the cores'
precharge buffer releases and rises two gates after the clk pin falls,
while the cores' precharge returns four gates after it. A copy of one driver
pulls a dummy bitline loaded like a column, and wl_en waits for its
detector in a write (the third input of the wl_en gate, through we_b), so
the driven bitline is near 0 V before the wordline opens the cell at every
corner. Each driver holds the other bitline of its column at vdd through a
PMOS while it pulls, so the cell's old zero does not discharge it while the
cell flips.
10.2 Failures and fixes
-----------------------

Each failure below was met in macro_read, macro_idd or timer_mismatch run
by ``signoff sim`` at one corner, or in ngspice on a copy of such a run's
deck with one part changed (a scratch run, named so). Every run holds the
extracted read_core and the schematics of the other blocks.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - ngspice took 70 s to expand 2,000 kit FETs (DC operating point of
       an array of nfet_01v8) and 184 s for the first macro.
     - The default expansion grows with the square of the device count,
       because the kit's binned models stay in the deck.
     - ``set ngbehavior=hs`` for every simulation (benches/benches.toml). It
       took 4 s for the same 2,000 FETs. The first macro deck gave the same
       wordline, sense-enable and differential figures to five digits, and
       the p-well ripple scratch run 10.98 mV against 10.99 mV.
   * - With wl_en taken from the clk pin, the wordline rose at tt 240 ps
       after clk, ahead of the cores' precharge release at 260 ps.
     - Each core releases its precharge through its own buf_2 behind the
       macro's clock buffer.
     - The timer takes the buffered clock too, so the bitlines are free
       before the wordline rises at every corner.
   * - clk to wordline took 860 ps at ss, -40 C (budget 0.6 ns), and read
       access from clk 1.99 ns.
     - The kit buf_8 took 327 ps into the 125 fF of clk_int, and the
       timer's wl_en gate 330 ps. se came 390 ps after rbl crossed half
       supply through a 12 um buffer into 250 fF.
     - An own two-inverter clock buffer, a wider wl_en gate and driver,
       and a wider detector and se buffer. clk to wordline fell to 506 ps
       and access to 1.56 ns at ss (macro_read, ss). The sizes were then
       trimmed for power (section 10.4) to 556 ps and 1.625 ns.
   * - The p-well at the far cells dipped by up to 35 mV in every read and
       write (half peak-to-peak 29.3 mV at tt and 38.4 mV at fs, 85 C, scratch
       runs).
     - The eight bitlines of a word, and the eight of the half-selected
       word on the same wordline, fall together by about 1.7 V. Each
       couples about 14 fC into the p-well through its 16 pass-gate drains
       (about 120 fC for eight, 240 fC for sixteen). The switch (about
       30 ohm) and the bias rail's own 10 ohm return it only over about
       1 ns, and the strips behind the strap rows add their own
       resistance.
     - Section 10.3, five attempts. The fifth meets the row.
   * - The macro drew 220 uA reading at 50 MHz (macro_idd, tt), against the
       200 uA of the macro's budget.
     - The eight drawn cores take 146 uA (18 uA each, about the slice's
       17.1 uA), the timer 42 uA, the clock 20 uA and the decoder 9 uA
       (scratch run with each block on its own ammeter).
     - Section 10.4. The macro_supply_current row stays open.
   * - The timer slice put se 28 ps early at fs (351.6 ps against 323.2 ps
       from the wordline with a 20 ps step).
     - ngspice's default truncation tolerance takes steps of about 70 ps
       through a read at tran 200p.
     - ``.option trtol=1`` in the macro's and the timer's testbenches,
       which lands within 1 ps of the 20 ps step in about the same run time.
       The slice's own testbenches keep their steps and were not rerun so.
   * - A new row's predecode line rises 311 ps (ff) to 434 ps (sf) after an
       address change, while in a write the wordline falls up to 1.1 ns
       after clk (row_decoder testbench).
     - The decoder has no clock, so an address that changes soon after clk
       falls can open a second row while wl_en is still high.
     - The inputs pass through latches open only while clk and wl_en are
       both low (input_latch). macro_read moves every input 0.3 ns after
       each clk rise and again 1.5 ns ahead of the next.
   * - With the latches in and the inputs at that setup, the predecode
       settled 624 ps after wl_en rose at ss, -40 C and 298 ps after it at
       fs, -40 C (setup_margin_ps), though every bit was read right.
     - The lines of a0 came last. a0 reached the decoder through the buf_2
       that also drives the eight cores' column select and, with the new
       drivers, 16 NOR inputs, and the x1 NOR3 predecode rose through three
       PMOS into about 28 fF.
     - The decoder takes a0 from its latch like a1 to a4, the a0 buffers
       are a buf_4 and an inv_4, and the predecode gates are x2. The
       margin became +503 ps at ss, -40 C and +216 ps at fs, -40 C.
   * - In a write the undriven bitline fell to 82.5% of vdd at tt
       (write_undriven_min_pct), with the driver ahead of the wordline.
     - The cell's old zero discharged it by 0.31 V in the 60 ps from the
       wordline's rise to the cell's flip.
     - Each driver holds the other bitline at vdd through a 1.0 um PMOS
       while it pulls. The least level rose to 88.0% at tt and 86.2 to
       87.5% at the other corners.
   * - clk to wordline rose from 556 ps to 691 ps at ss, -40 C.
     - The wl_en gate gained a third NMOS in its stack (we_b or the dummy
       bitline's detector), and the latch enable and write_timer load the
       clk pin.
     - The three stacked NMOS widened from 4.0 to 6.0 um, which gave
       588 ps.
   * - Runs of the macro were killed by the kernel for lack of memory, with
       seven macro_read runs and two calibrations of the macro at once on
       a machine of 23 GB.
     - Every simulation of the macro holds about 2.7 GB (2.77 GB maximum
       resident in a 2 ns scratch run of the deck). Where ngspice spends it
       was not traced.
     - ``make test`` gives signoff one job for each 4 GB of memory, at most
       one a core (five on that machine).

10.3 P-well ripple
------------------

The supply edges alone were measured first, in a scratch run of the 17
columns' p-well with the bias selector at FBB and the bitlines held at vdd
through 1 kOhm, at fs, 85 C, with strap rows every eight rows. The far
column's p-well moved by 29.0 mV (half peak-to-peak) with the deep n-well on
vdd and by 11.0 mV through a 10.7 kOhm tie. A 30 kOhm tie gave the same
11.0 mV, because the n-well still follows 35 mV of each 100 mV edge through
the pull-ups' junctions to vdd.

Reads and writes then dominate (section 10.2). The attempts below were
scratch runs of one write and one read, 200 ns of the macro_read deck that
``signoff sim`` wrote at fs (and at ss and tt where given), with the first
timer and one wordline a row, and one part of the p-well changed at a time.
Each figure is half the peak-to-peak at the worst column.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Attempt
     - P-well network
     - Ripple
   * - 1
     - tie through poly, strap rows every four rows, 5 ohm strap, the
       slice's switches
     - 38.4 mV fs, 31.3 mV ss, 29.3 mV tt
   * - 2
     - strap rows every two rows, 1 ohm strap, switches four times wider
     - 18.5 mV fs, 15.6 mV ss, 9.4 mV tt
   * - 3
     - strap rows every two rows, 1 ohm strap, the slice's switches, about
       9 pF of stacked MIM (cap_mim_m3_1 and cap_mim_m3_2, 48 um a side)
       over the array on the strap
     - 15.3 mV fs
   * - 4
     - as 3 with switches twice as wide and about 19 pF of stacked MIM
       (68 um a side, the whole macro's footprint)
     - 10.8 mV fs
   * - 5
     - as 3, with the write drivers ahead of the wordline and holding the
       undriven bitline, so a write swings eight bitlines instead of
       sixteen, and the replica column tapped in every cell
     - 9.16 mV fs, 8.07 mV ss, 7.68 mV tt (whole macro_read runs, reads
       and writes apart)

Between them, 4.8 pF of single MIM with the slice's switches gave 19.8 mV at
fs, and 9 pF with strap rows every four rows 27.0 mV, so the strips' own
resistance matters as much as the strap. Attempt 3 is the design. Its nine
strap rows add an estimated 9 um to the array's height at 1 um a row, and
the MIM lies over the array on met3 to met5, which the floorplan keeps free
of the array's wiring (an assumption until the array is drawn). Attempt 4
doubles the three switches' wells (536 um2 each in bias_switch) and covers
the whole macro with MIM, and still misses the row. In the full macro_read
testbench attempt 3 gave 11.3 to 15.5 mV over the corners with one wordline
a row, and the divided wordline, which halves the falling bitlines, brought
fs to 13.4 mV. The deepest dip then fell in the writes at every corner,
where the wordline opened the cell before the driver acted, so the cell
first discharged the bitline of its old data and both bitlines of each
written column fell. In reads the replica's own strip set the worst dip at
tt and ss, because its four cells discharge rbl in every read. Attempt 5
removes both causes (section 10.2). macro_read now prints the ripple of the
reads and of the writes apart, and the row holds the worse. The reads set
it at every corner, up to 9.57 mV at fs, -40 C in the CI run of section 10.5.

10.4 Supply current
-------------------

The table gives macro_idd at tt for each step, from ``signoff sim``.

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - Attempt
     - Design
     - macro_idd
   * - 1
     - first timer, one wordline a row, kit buf_8 clock buffer
     - 219.8 uA
   * - 2
     - own two-inverter clock buffer, wider timer, write drivers on a clock
       gated by we
     - 223.0 uA
   * - 3
     - divided wordline, so the eight columns of the other word stay
       precharged
     - 212.8 uA
   * - 4
     - wordline drivers, wl_en gate and se buffer sized for power once the
       timing budgets were met
     - 204.3 uA
   * - 5
     - smaller address and clock buffers
     - 203.1 uA
   * - 6
     - input latches, x2 predecode, write_timer and the wider wl_en gate
     - 218.5 uA

A scratch run of attempt 3 with each block on its own ammeter gave 130.6 uA
in the eight cores, 49.5 uA in the timer, 15.3 uA in the clock buffer,
10.2 uA in the decoder, 3.9 uA in the address buffers and 3.2 uA in the
replica column, with 35 nA while idle. The cores are drawn and fixed in this
step, and se alone must charge about 250 fF of their inputs every read,
about 22 uA. Attempt 6 adds the input latches, whose enables swing about
80 fF every cycle (about 7 uA by hand), the x2 predecode and a0 buffers,
and write_timer's copy of the precharge buffer. It was not split by
ammeter. The row stays open in signoff/pending, at 218.5 uA in the CI run of
commit 1c80040, which also gives 58.7 nA idle (macro_idd, the last 40 ns
of a 200 ns idle window).

10.5 Results
------------

The CI run of commit 1c80040 (.ci/run in a clean clone with an empty HOME,
1649 s on 8 cores) gave the figures of the datasheet's section 5, all with
the extracted read_core. Every corner, and fs and ss at their other
temperature end, read back 56 of 56 bits with the replica's own sense
enable and with every input moved at 0.3 ns hold and 1.5 ns setup, from
0.826 ns (ff) to 1.687 ns (ss) of access from clk, with 1347 mV (fs) to
1868 mV (sf) at se. timer_mismatch, one read a sample, gave a mean of
1354.1 mV and a sigma of 32.3 mV at fs over 40 samples (95% upper bound of
the sigma 39.8 mV). The p-well ripple ran from 7.20 mV (sf) to 9.57 mV (fs,
-40 C), the undriven bitline stayed above 85.8% of vdd in every write, and
the supply current was 218.5 uA at tt.

11 CI time
==========

The CI run of commit 4fcd3b7 took 271 minutes of CPU (user plus sys of
.ci/run), which a machine of two cores cannot finish inside CI's 120
minutes. The budget is 150 minutes. Each measure below was first tried on one
deck of that run, in ngspice with its log and figures compared, and then in
a whole run.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Measure
     - Trial
     - Effect on the figures
   * - KLU for every simulation, with Sparse set again in the model's
       .noise deck, which KLU breaks
     - calibrate at tt, 1.62 V: 211 s to 158 s of CPU. The model's offset
       deck: 306 s to 251 s.
     - calibrate and the offsets the same to six digits. In the whole run
       every row within 0.05%, but for the systematic offset at ff (0.958
       to 0.983 mV).
   * - The model's offset search at a 50 ps maximum step instead of 10 ps
     - 251 s to 92 s at tt
     - every instance within one halving (0.47 mV) at tt. sigma_os moved
       by -4.6% (ff) to +1.5% (tt) over the corners.
   * - timer_mismatch and the model's timer deck read one word, row 0 of
       the odd column, instead of four
     - about 31 s a sample in the whole run instead of 87 s (fs)
     - The read had the least mean less three sigma of the four (1231 mV
       against 1240 to 1269 mV over the 40 samples of commit 4fcd3b7).
       The row now gives 1240.6 mV.
   * - The calibrate bench calibrates a second time only where forward bias
       was latched (ss, fs), where the recalibration rows judge it
     - 6 of its 10 runs end after the first calibration
     - none. pwell_v the same to six digits.
   * - The first cycle of every testbench at 80 ns instead of 150 ns, the
       bias check at 70 ns
     - A scratch run of the macro's first 150 ns at fs, ss and sf with the
       p-well saved: the p-well stands at its bias by 50 ns (ss, FBB, the
       last), and the deep n-well is within 35 mV of its final level by
       80 ns.
     - read 19 to 12 minutes. The macro's ripple at fs 13.35 to 13.38 mV.
   * - The comparator offset search in eleven halvings (98 uV) instead of
       fifteen
     - about 9 to 7 minutes for 40 samples
     - sigma 2.572 to 2.564 mV at vref_hi and 3.187 to 3.190 mV at vref_lo

The whole run of commit 3708fe3, without the last measure, took 147 minutes
of CPU and 1530 s on 8 cores, and that of commit 42d4893, with every
measure, 134 minutes (user 7878 s, sys 175 s) and 1451 s.

The input latches, the write lead and the new function test then added to
the macro's testbenches: macro_read grew from eight to eleven cycles and
from five to seven runs (fs at -40 C and ss at 85 C), with more devices
and more saved nodes, and row_decoder, input_latch and the idle window of
macro_idd joined CI. The CI run of commit 79e58f0 took 139 minutes (user
8203 s, sys 121 s) and 1792 s with make test at five jobs, while a march of
the macro ran beside it. Three measures followed.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Measure
     - Trial
     - Effect on the figures
   * - Steps of at most 1 ns in the macro's testbenches (tran's tmax),
       against 200 ps before
     - macro_read at tt, 396 s to 353 s of CPU (scratch runs of the same
       deck side by side). The default truncation tolerance instead of
       trtol=1 took 276 s.
     - the same figures to 2.4 ps and 0.5 mV. The default tolerance moved
       access by 22 ps and hid most of the undriven bitline's dip, so
       trtol=1 stays.
   * - The rows at the other temperature end name one temperature each
     - signoff ran fs and ss at both ends under a row with both, twice
       at their own temperature (nine runs of macro_read instead of seven)
     - none
   * - The unselected wordline row at ff alone, the wordline rise at ss
       alone, the input latch at each corner's own temperature
     - row_decoder two runs instead of five, input_latch five instead of
       ten
     - none. ff had the largest unselected wordline (4.43 mV against 0.98
       to 1.77 mV), ss the slowest edge and latch.

A simulation of the macro holds about 2.7 GB, so ``make test`` runs signoff
with one job for each 4 GB of memory, at most one a core. That bounds the
wall time, not the CPU time.

The CI run of commit c893547 took 167 minutes (user 9835 s, sys 176 s)
and 3028 s. The table gives its longest jobs, as the run times of their
simulations added up (one thread a simulation).

.. list-table::
   :header-rows: 1

   * - Job
     - Runs
     - CPU
   * - macro_read
     - 7
     - 44.5 min
   * - macro_idd
     - 1
     - 18.8 min
   * - calibrate
     - 10
     - 16.1 min
   * - timer_mismatch
     - 40
     - 15.4 min
   * - march
     - 5
     - 11.6 min
   * - read
     - 10
     - 10.9 min

The simulations of the table and the rest of signoff's benches add up to 137
of the 167 minutes. The model with its rerun for the replica fault, the
logic flow, the Python tests and the build take the rest, and were not timed
one by one. That run was over the budget. A march of the macro ran beside it, and two
runs of macro_read at its end, so part of the time is contention, but the
longest single simulation, macro_idd at 18.8 minutes, was also over the
15 minutes allowed to one simulation. With steps of at most 1 ns its 200 ns
idle window took far longer than with 200 ps steps (237 s for the whole
run in a signoff sim at tt), so macro_idd takes 200 ps steps again. In the
run of commit 3708fe3 the model's offset search took 321 s at sf against 95
to 101 s at the other corners, and macro_read at sf takes the longest of
its corners too. The cause is not known.

The CI run of commit 8aa6004, with nothing else on the machine, took 178.7
minutes (user 10545 s, sys 180 s) and 2490 s: macro_read 46.4 minutes,
timer_mismatch 20.2, calibrate 18.0, march 16.5 and read 13.9, the model
28.8 over its five corners, and 5.7 more for its rerun under the replica
fault (each the wall time of its one-thread simulations added up).
ngspice's own accounting (``rusage all``) of single decks of that run then
showed where the time went. Each measure below was tried on one deck of that
run, side by side with the deck as it was.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Measure
     - Trial
     - Effect on the figures
   * - The operating point found by stepping gmin at once (``.option
       noopiter``, written with the stored data), and the macro's cells set
       on q alone
     - In each iteration of the operating point ngspice clears the row of
       every node with an initial condition against every node of the
       circuit, and its first, direct attempt failed in 87 of the 98
       operating points of the testbenches with stored data. macro_read at
       tt spent 109 s of its 372 s there, and 26 s with both measures. The
       timer slice at fs: 5.9 s to 2.2 s with both, and 6.5 s to 4.0 s in
       another pair of runs with noopiter alone, which the slices take.
     - The macro's figures the same to the printed digits. In the model's
       timer read, with steps of 2 ps or less, q alone took 70% more Newton
       iterations for the same waveforms, so the slices keep q and qb.
   * - The slice's sense latch set opposite to its first read, as the
       macro's are
     - Without it, the operating point found by stepping gmin left the
       latch at its metastable point, where the direct attempt had left it
       at a rail, and read_supply_current fell from 17.30 to 16.84 uA (CI
       run of commit b4958ba).
     - 17.30 uA again, at the first read moving dout.
   * - march at steps of at most 1 ns instead of 100 ps
     - tt: 146 s to 65 s of CPU
     - 64 bits, and the p-well ripple the same to 0.01 uV
   * - calibrate at steps of at most 2 ns instead of 0.5 ns
     - ss: 144 s to 105 s
     - the p-well after calibration within 20 uV, the monitor's discharge
       within 0.06 mV
   * - read at trtol=1 and steps of at most 200 ps, instead of the default
       tolerance and 50 ps
     - tt, -40 C: 76 s to 39 s
     - Against trtol=1 at 10 ps (0.9575 ns of access), the old setting gave
       0.9682 ns and the new 0.9588 ns, and the kick 243, 252 and 252 mV.
       In CI the rows moved by up to 1.6% (read_access at ff, -40 C, 0.8663
       to 0.8523 ns) and the slice's p-well ripple by up to 6% (ff, 85 C).
   * - The model's timer read marked every 3.6 ps instead of 2 ps
     - tt: 2,654 time points instead of 4,135, every step still 2 ps or
       less
     - the trip and sense enable within 0.01 ps, model_timer within 0.02
       points
   * - The misdetection as a command bench of its own (misdetect)
     - The replica fault reruns it alone (2.3 minutes in CI) instead of the
       whole typical model (5.7 minutes)
     - none (4.572%)
   * - Tried and not taken: row_decoder at trtol=1 and steps of at most
       50 ps instead of 10 ps
     - ss: 124 s to 44 s
     - the wordline rise 137.5 to 145.4 ps against its 150 ps row, so the
       bench keeps its steps
   * - Tried and not taken: timer_mismatch at steps of at most 1 ns
     - fs: 606 time points instead of 885
     - the same figures, but 30.0 s of CPU against 26.8 s, in more Newton
       iterations a point

The CI run of commit 1c80040, with nothing else on the machine, took 125.0
minutes of CPU (user 7337 s, sys 162 s) and 1649 s at five jobs, under the
150-minute budget with 25 minutes to spare, and the CI run of commit
b4958ba, before the slice's sense latch was set, 130.4 minutes. The table
gives the longest jobs of the run of commit 1c80040, each the run times of
its one-thread simulations added up.

.. list-table::
   :header-rows: 1

   * - Job
     - Runs
     - CPU
     - Longest run
   * - macro_read
     - 7
     - 37.7 min
     - 7.0 min (sf)
   * - the model
     - 5
     - 19.0 min
     - 7.0 min (sf, of which its offset search 4.7)
   * - timer_mismatch
     - 40
     - 16.6 min
     - 0.5 min
   * - calibrate
     - 10
     - 11.6 min
     - 1.9 min
   * - march
     - 5
     - 6.7 min
     - 1.5 min
   * - read
     - 10
     - 5.6 min
     - 0.6 min

The five longest single simulations were macro_read at sf (422 s), fs at
-40 C (363 s), ss (320 s), ss at 85 C (297 s) and tt (293 s), each under the
15 minutes allowed to one. signoff's benches add up to 99.0 minutes, the
model and misdetect to 21.0, and the faults' reruns to 2.7 (2.1 of them the
misdetection under the replica fault). The logic flow, the Python tests
(51 s) and the build take the rest.
