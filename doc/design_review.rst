.. ----------------------------------------------------------------------------
.. design_review.rst
.. Review findings of the snapsense plan and their cover
.. ----------------------------------------------------------------------------

=========================
snapsense design review
=========================

1 Findings
==========

The plan was read against the specification and its locked limits before any
circuit was drawn up, and again later by a second reading. Every finding below
has a failing case that can be shown. The table gives the fix that the design
carries and the testbench run, test or pending row that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - The model of the bitline differential integrated the cell current at a
       fixed bitline voltage and overshot by 20 to 140% once the bitline swung
       far at the fast corners.
     - The model integrates C_BL(V) dV/dt = -I_cell(V_wl, V_bl) from a
       two-dimensional cell table at each corner and bias. The sense delay is
       one value, set from the slowest read.
     - model at every corner (model_bitline_differential at sense enable
       and the project row model_mid_swing 0.3 ns after the wordline), and
       test_saturating_bitline_decays_and_does_not_overshoot.
   * - R2
     - high
     - In this kit sf has the fast NMOS and fs the slow NMOS. Taking sf as a
       slow die would have put forward bias on the strongest NMOS.
     - sf bins as fast (RBB) and fs as slow (FBB). fs is the slowest read and
       hardest write, sf the read-disturb corner.
     - calibrate at sf and fs (project rows calibration_rbb_at_sf and
       calibration_fbb_at_fs), read and march at every corner.
   * - R3
     - high
     - With the replica gate at vss the monitor falls by about 2 mV in a 2 us
       window at tt, too little to bin, and a longer window cannot be
       simulated with the ripple.
     - The replica gate sits on the +0.3 V rail and its drain capacitance is
       counted in the monitor node.
     - replica at every corner (project rows replica_current_*), calibrate.
   * - R4
     - medium
     - Replica fingers of 7 um or more invert the slow and fast corners of the
       kit's subthreshold current.
     - Replica fingers are 1 to 3 um wide. Project rows bound the replica
       current at each corner so that the bins keep their order.
     - replica at every corner (project rows replica_current_*).
   * - R5
     - high
     - Without a column select on the write drivers a write to one column
       wrote the other, and nothing drove the mux selects.
     - Each write driver has its own column select. The mux select is decoded
       from csel, clk and se in precharge_mux.
     - march at every corner (function_typical, function).
   * - R6
     - medium
     - A forced calibration with a reference at a rail leaves a comparator
       without regeneration, and a random bias is latched unnoticed.
     - Forced references sit 0.3 V either side of vpre, win rises a few ns
       after cal, and every testbench checks sel_fbb, sel_zbb and sel_rbb
       against the corner's bin and voids its run on a mismatch.
     - bias check in read, march and idd_read; sa_resolve checks the
       selection after a forced calibration of the idle circuit ahead of its
       read_core copies; calibrate at sf and ff at 1.98 V. sa_offset needs no
       bias check, because read_core has no device in the p-well (design
       notes, section 1).
   * - R7
     - medium
     - The FBB switch NMOS with its body at vrbb has little overdrive at ss,
       1.62 V, -40 C, so the p-well is held weakly and the deep n-well couples
       the supply ripple into it.
     - The FBB switch NMOS has its body on the p-well node.
     - read and march print pwell_ripple_mv (project row pwell_ripple, every
       corner at -40 C and 85 C).
   * - R8
     - low
     - Three independent converters and switches make before they break, and
       two rails are joined for about a nanosecond at a bias change.
     - Each switch's enable is gated by the converted gates of the other two.
     - calibrate prints the charge drawn from vfbb and vrbb after the first
       cal fall (rail_charge_fbb_fc, rail_charge_rbb_fc), and rail_current
       prints each rail's steady current in every bin and its charge at
       every bias change.
   * - R9
     - high
     - A write driver enabled by we and column select alone stays on into the
       precharge when we changes after the clock rises, and the following read
       of opposite data in that column starts with a wrong differential.
     - The write driver is gated by clk, and we, din and csel change only while
       clk is low.
     - march holds we into each precharge and reads opposite data in the same
       column right after 60 of its 64 writes (function_typical, function).
   * - R10
     - high
     - Recalibrating a die that holds FBB steps the p-well from +0.3 V to 0 V
       as cal rises and couples the step into the released monitor, which can
       turn FBB into ZBB at ss.
     - rst_n is asserted with cal low until the p-well has settled at 0 V,
       then cal rises.
     - calibrate runs a second calibration from FBB at ss (project row
       recalibration_fbb_at_ss).
   * - R11
     - medium
     - With the read cycle two ripple periods long, every read sees the same
       ripple phase and, from time zero, no supply edge falls between wordline
       and sense enable.
     - The read testbench runs four ripple phases: a rising and a falling edge
       between wordline and sense enable, and each at sense enable. The worst
       is reported.
     - read (access_ns, dv_bl_mv over the four phases), sa_resolve (both edge
       polarities at se), calibrate (a rising and a falling supply edge at
       each win rise).
   * - R12
     - high
     - A plain StrongARM comparator on the undriven monitor node kicks it by
       about 300 mV as it fires, which moves the trip point by up to 250 mV
       and misbins the die.
     - Each comparator input is sampled onto its own hold capacitor, and the
       switches open at the rise of win before the tail fires. This changes
       the comparator of the plan.
     - calibrate at every corner and both supply ends (bin rows and project
       calibration rows).
   * - R13
     - medium
     - The replica rows assume that five sigma of comparator offset fit in
       17 mV, but dyn_comparator had never been run with mismatch.
     - The cmp_offset testbench holds both comparators as they sit in the
       circuit, with the monitor node, their hold switches and capacitors
       and their loads.
     - cmp_offset, 40 samples at tt (project rows
       comparator_offset_hi_sigma and comparator_offset_lo_sigma).
   * - R14
     - high
     - The bitcell had no read-stability or writability figure, and the
       march uses nominal devices only, so a cell that fails under mismatch
       at sf or ss, 85 C, would go unnoticed.
     - A DC half-cell testbench with the bin's p-well bias, limits derived
       from a 1e-3 array failure target for the 32 cells, and a resized cell
       that meets them (design notes, section 4).
     - bitcell at every corner at -40 C and 85 C, 40 samples at sf and ss,
       85 C (project rows bitcell_*), and the planted fault
       pulldown_long_channel.
   * - R15
     - low
     - sa_offset runs read_core alone with no forced calibration or bias
       check, while sa_offset_sigma must hold with the corner's bias.
     - None needed. read_core has no device in the p-well, and the row runs
       at tt, whose bin is zero bias (design notes, section 1).
     - sa_offset (sa_offset_sigma, sa_offset_systematic).
   * - R16
     - medium
     - The kit's pw2dn diode on the p-well adds about 6 uS of roundoff
       conductance to ground in ngspice. The rails then show microamperes
       that do not exist (1.8 uA at +0.3 V, up to 9.9 uA in RBB at fs,
       85 C), and a rail that only sources appears to sink.
     - The p-well junctions use pwell_junction, the kit's pw2dn card without
       its series resistance.
     - rail_current at every corner at -40 C and 85 C, calibrate.
   * - R17
     - low
     - The sense amplifier's kick reaches the bitline. The high bitline
       drops by about 200 mV just after sense enable, because the mux turns
       off two gate delays after se while the StrongARM already fires.
     - None needed while the wordline closes at se (design notes,
       section 1), because no cell is connected when the dip arrives.
     - read prints kick_mv at every corner, with no limit. At ff, 85 C it is
       296 mV on the schematic and 307 mV extracted.
   * - R18
     - medium
     - The p-well ripple row ran only at ss, -40 C (6.93 mV), while read at
       fs, 85 C printed 9.98 mV against 10 mV.
     - The FBB switch's deep n-well is on vfbb, so its well junction
       bypasses the switch instead of coupling the supply edges in.
     - read at every corner at -40 C and 85 C (project row pwell_ripple).
   * - R19
     - low
     - The committed march stimulus (2,000 lines of PWL) could drift from
       snapsense/stimulus.py, which a test then had to compare.
     - make build writes the stimulus includes under build/ from
       snapsense/stimulus.py, and none is committed.
     - every testbench that includes them, and test_stimulus.
   * - R20
     - high
     - With read_core drawn, its wiring loads the StrongARM outputs, and
       sa_resolve rose from 491 ps to 791 ps at ss, 85 C against 800 ps.
     - The StrongARM is drawn mirror-symmetric with shorter output tracks
       and no latch PMOS dummies, and resized (tail 6 um, latch PMOS 2.5 um,
       output PMOS 3 um). sa_resolve is 669 ps at ss, 85 C, extracted.
     - sa_resolve at ss, -40 C and 85 C on the extracted core; core_resolve
       in signoff/read_core.toml at tt, ss and ff.
   * - R21
     - high
     - The first drawn read_core coupled its StrongARM nodes unequally
       (out_p 4.10 fF to vss against 2.95 fF for out_n), and the extracted
       core's offset with no mismatch was -13.6 mV at tt.
     - The sense amplifier is drawn mirror-symmetric about the set-reset
       latch axis, with mirrored risers and both output crossings between
       supply shields. The extracted offset is within 1 mV at every corner.
     - sa_offset with no mismatch at every corner (project row
       sa_offset_systematic).
   * - R22
     - medium
     - sa_offset read dout 1.15 ns after sense enable. At ss, -40 C an input
       of a few mV had not resolved by then, so slow resolution read as
       offset (+2.5 mV where the true figure was 0.34 mV).
     - dout is read 4 ns after sense enable.
     - sa_offset at every corner (sa_offset_systematic).
   * - R23
     - high
     - The forward and reverse codes swapped in the code latch, so a fast
       die latches forward bias and a slow die reverse bias.
     - The latched bias is compared with a reference model of the code
       table after every calibration, on the RTL and the gate netlist.
     - logic (logic_bench) and the planted fault fbb_rbb_swapped.
   * - R24
     - medium
     - The flops are unknown from power-up until the first calibration, and
       the level converters then hold no defined bias.
     - rst_n sets the zero-bias code asynchronously, and every output is
       checked at 0 or 1 from unknown flops at every input combination.
     - logic (logic_reset).
   * - R25
     - low
     - An SDC taken from the calibrate testbench alone leaves the shorter
       windows of the forced calibrations (4 ns ahead of cal's fall and 6 ns
       after it) untimed.
     - The SDC takes the tightest window of any testbench and bounds the
       selects to 5 ns from either cal edge.
     - flow (flow_setup_slack, flow_hold_slack).
   * - R26
     - low
     - The flow's slack uses one typical RC extraction, not the maximum RC at
       slow and the minimum at fast.
     - None needed at 1.6 ns of setup and 0.4 ns of hold slack.
     - flow (flow_setup_slack, flow_hold_slack).
   * - R27
     - medium
     - A misdetection model whose dies move the FETs alone puts the bin
       edges 10 mV from vref_hi, because the references were set at corners
       that also move the capacitors.
     - The model's dies move the FETs, resistors and capacitors together,
       as the specification's corners do.
     - model at tt (project row misdetection) and the planted fault
       replica_gate_on_vss.
   * - R28
     - medium
     - A .noise run of the StrongARM with se held high takes the operating
       point after a decision and overstates the input noise by a factor of
       about 40.
     - The estimate takes the input stage at its integrating bias and the
       window of the whole sense amplifier, and is labelled an estimate.
     - model at every corner (sa_noise_estimate_mv) and
       test_flat_noise_through_the_window.

2 The 16 x 16 macro
===================

The macro's plan was read in the same way before its blocks were drawn up,
by hand calculation with gate delays from the PDK's sky130_fd_sc_hd Liberty
tables. Rows M1 to M5 are the findings of that reading. Rows R29 onwards
were met while the macro was built, and R35 is the review of the divided
wordline, which changed the plan's decoder. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - M1
     - high
     - fs, 85 C, FBB. The junctions of 17 columns to the deep n-well (about
       1.1 pF) draw 0.55 mA from one 100 mV supply edge through the slice's
       30 ohm switch and the 10 ohm rail, about 17 mV of p-well ripple
       before the reads add theirs.
     - The deep n-well is tied to vdd through 10.7 kOhm of res_high_po, a
       low-pass estimated at about 20 ns with the well's own capacitance
       (about 1.8 pF). Its taps stay
       in the strap rows, within the PDK's 15 um latch-up reach (LU.2,
       LU.3 of Magic's rules), and the resistor joins them to vdd.
     - macro_read at every corner (project rows macro_pwell_ripple, which
       stays open, and macro_nwell_forward).
   * - M2
     - medium
     - sf, 1.98 V, -40 C. The detector, its buffer into eight cores and the
       mux take 0.23 ns or more after the replica trips, by when a bitline
       has swung about 1.8 V, so no replica ratio keeps the fastest corner's
       swing small.
     - The timer guarantees the differential at the slow corners and under
       mismatch. wl_en is taken from the detector's second stage, ahead of
       the se buffer, the replica ratio (4 cells) is set for access time,
       and the supply current is budgeted at full swing.
     - macro_read (wl_to_se_ps, dv_se_mv, project row macro_dv_se),
       timer_mismatch (macro_dv_se_3sigma), macro_idd
       (macro_supply_current).
   * - M3
     - medium
     - ss, 1.62 V, -40 C. Kit gates on the wordline path put the wordline
       1.07 to 1.19 ns after clk.
     - The final gates, wordline drivers, clock buffer and timer are of own
       sized devices.
     - macro_read (access_ns, project row macro_read_access, and
       clk_to_wl_ps); row_decoder at every corner.
   * - M4
     - medium
     - The drawn read_core is 18.64 um wide for two columns of about 3.5 um,
       so eight cores do not fit under the array, and spread columns would
       load the wordlines and the replica unequally.
     - The macro's wire estimates are those of a pitch-matched floorplan,
       and the documents say so. The array and a pitch-matched core are not
       drawn yet.
     - signoff/pending (macro_layout).
   * - M5
     - low
     - A 16-cycle macro_read and the 128-cycle march would exceed the CI
       time and signoff's time limit for a run.
     - macro_read runs 8 cycles, each read right after its write. The march
       is ``make macro-march``, outside CI, with its own time limit.
     - CI took 1530 s on 8 cores and 147 minutes of CPU (commit 3708fe3);
       doc/macro_march.md, 512 of 512 bits at tt (commit 4fcd3b7).
   * - R29
     - high
     - Every read and write dips the p-well by up to 35 mV at the far cells
       (fs, 85 C), because the word's eight bitlines, and those of the
       half-selected word, fall together and couple about 14 fC each
       through the pass gates' drains (240 fC for sixteen), which the
       switch and the 10 ohm rail return only over about 1 ns.
     - Strap rows every two rows, stacked MIM of about 9 pF over the array
       on the p-well strap, and the divided wordline of R35. Three more
       attempts are recorded in the design notes (section 10.3). The fifth,
       with the write lead of section 5 (R3) and the replica column tapped
       in every cell, meets the row.
     - macro_read at every corner (project row macro_pwell_ripple, the
       worse of reads and writes).
   * - R30
     - medium
     - With wl_en taken from the clk pin, the wordline rose 20 ps ahead of
       the cores' precharge release at tt, so the cell fought the precharge.
     - The timer takes the buffered clock, like every core.
     - macro_read at every corner (macro_function, macro_dv_se).
   * - R31
     - medium
     - A new row's predecode line rises 311 to 434 ps after an address
       change, while the wordline of a write falls up to 1.1 ns after clk.
       An address that changes soon after clk falls can open a second row.
     - The address and we change 5 ns after clk falls and settle 5 ns ahead
       of its rise, as the datasheet requires.
     - macro_read and macro_march, whose inputs change 5 ns after clk falls.
   * - R32
     - medium
     - The eight drawn cores alone draw about 130 uA reading at 50 MHz, so
       the 200 uA budget leaves about 70 uA for the timer, clock, decoder
       and replica.
     - Divided wordline (R35), write drivers on a clock gated by we, and the
       timer and buffers sized for power once timing was met. Three attempts
       are recorded in the design notes (section 10.4).
     - macro_idd (project row macro_supply_current).
   * - R33
     - medium
     - The resistor in the deep n-well's tie lowers the latch-up trigger of
       the pull-ups' parasitic PNP. At FBB the cell sources inject into the
       p-well, and their collector current returns through the tie.
     - The tie's drop is bounded by a row. A bias change or a supply edge
       moves the n-well by less than 0.3 V.
     - macro_read at every corner (project row macro_nwell_forward).
   * - R34
     - low
     - ngspice's default step through a read put se 28 ps early in the timer
       slice at fs.
     - The macro's and the timer's testbenches set ``trtol=1``, within 1 ps
       of a 20 ps step.
     - macro_read, macro_idd, macro_march, timer_mismatch and the model's
       timer deck.
   * - R35
     - medium
     - The divided wordline (two wordlines a row, wle on the even columns and
       wlo on the odd ones) adds a0 to the decoder's predecode and doubles
       the final gates on wl_en. An a0 that settles late would open the
       wrong word, and the doubled load slows wl_en.
     - a0 settles with the rest of the address, 5 ns ahead of clk, long
       before the 1.34 ns predecode at ss, -40 C. Each final gate's wl_en
       input was cut to 1.4 to 2.3 fF, so the 33 loads stay near the 17 of
       the plan.
     - row_decoder at every corner (other_half_max_mv for the other word of
       the selected row), macro_read at every corner.

3 Repairs of the landed design
==============================

A later review of the landed design found the faults below. Each has its
test or run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Failing case
     - Repair
     - Covered by
   * - F1
     - The model rows sit where they cannot fail. The transistors are at 91
       to 99% of full swing both at sense enable and 0.3 ns after the
       wordline, and scaling C_BL by two moves the sense-enable error by 3%.
     - The model times the differential at the sense amplifier's inputs
       (sa_p and sa_n, behind the mux) to 100 mV, with the mux current and
       the sense node's capacitance from the corner's decks. Doubling C_BL
       moves that time by 44%.
     - model at every corner (project row model_sense_100mv).
   * - F2
     - transistor_read and the misdetection had no known-answer test, so
       halving the misdetection or swapping the sign of the read passed
       every test.
     - Tests on a synthetic single_read table (known differential, swapped
       wl and se, truncated file), and a known answer of 0.207 sigma_z of
       misbinned dies for a reading blurred by sigma_z.
     - tests/test_model.py and tests/test_misdetect.py.
   * - F3
     - A cell table, bitline-charge ramp or noise table cut short gave a
       plausible wrong figure (22 uA for 100 uA, 28.8 fF for 35.0 fF,
       0.19 mV for 0.67 mV).
     - spice.table checks the range of every swept column.
     - tests/test_model.py (one truncated case each).
   * - F4
     - The model typed in BITLINE_LOAD (20 fF against 27 to 35 fF),
       SENSE_HEADROOM, DRAIN_DROP and the number of leaking cells.
     - Each is taken from the corner's decks (the column's share of C_BL,
       the model's sense-node level at 100 mV, the drains' mean level over
       the noise window, the cells counted from the read deck).
     - model at every corner.
   * - F5
     - The datasheet gave the shortest sense delay for a failure rate of
       1e-9 as a property of the read.
     - The datasheet states it as a bound on the bitline and sense node
       alone, which leaves out se skew and jitter, a weak cell's current
       and the confidence bound of a 30-sample sigma.
     - datasheet, section 7.2.
   * - F6
     - The design notes, datasheet and README called read_core's input pair
       common centroid, while it is drawn A A A A B B B B and its latch NMOS
       side by side.
     - The documents describe the drawing as it is. The common-centroid
       redraw comes with the pitch-matched core.
     - layout/read_core.py, read against the documents; signoff/pending
       (macro_layout).
   * - F7
     - write_driver called its pull-downs 2.4 times the pass gate, which is
       0.84 um, so they are 1.19 times.
     - The reason beside the devices is corrected.
     - macro_read at fs, 85 C, where every write flips all eight cells of
       its word and every read returns it (macro_function).
   * - F8
     - The model's deck templates stood among the runnable benches.
     - They live in snapsense/model/decks.
     - model at every corner.

4 Drawn array, inputs, writes and CI time
=========================================

The plan's section on the drawn array, the input latches, the writes and
the CI budget was read against the landed macro, its netlists and the PDK's
rule decks and Liberty tables. The numbers below are those of that review.
Its F1 to F5 are findings on the drawing and differ from the repairs F1 to
F8 of section 3. F1 to F5 wait for the drawn array. S1 to S3 are acted on,
and section 5 gives the later review of S2 and S3 as built.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - high
     - A cell of sram6t's sizes does not fit 3.5 um by 2.0 um. With the
       pull-downs split a row needs about 2.3 um, so a bitline is about 48
       to 52 um (about 10 fF of wire against the 6.4 fF estimated).
     - Not built. The array is to be drawn at about 3.7 um by 2.3 to 2.4 um
       and its loads taken from extraction.
     - signoff/pending (macro_layout).
   * - F2
     - high
     - Every n-well on another net must stay 4.5 um from the deep n-well,
       which the floorplan leaves out (about 5.9 um a side).
     - Not built. The keep-out is planned on every side of the array.
     - signoff/pending (macro_layout).
   * - F3
     - high
     - The stacked MIM as netlisted makes met4 both pw and vss, which cannot
       be drawn or matched in LVS.
     - Not built. The stack is to be drawn met3 = vss, capm and met4 = pw,
       capm2 and met5 = vss.
     - signoff/pending (macro_layout).
   * - F4
     - medium
     - read_core two column pitches wide cannot hold its input pair in one
       row.
     - Not built. A later redraw in two rows (ABBA over BAAB).
     - signoff/pending (macro_layout).
   * - F5
     - medium
     - The p-well strips leave out the PDK's temperature and bias factors
       of the isolated p-well (1.216 at 85 C), where the ripple is worst.
     - Not built. The strips are to be derived from the drawn geometry with
       those factors.
     - signoff/pending (macro_layout, and macro_pwell_ripple, which is
       open).
   * - S1
     - high
     - CI took 271 CPU minutes (user plus sys of .ci/run, commit 4fcd3b7),
       past the 150 minutes that a machine of two cores can finish within
       CI's 120-minute limit.
     - KLU for every transient (Sparse for the model's .noise deck), the
       model's offset search at a 50 ps step, one read in timer_mismatch,
       a second calibration only where forward bias was latched, and the
       first cycle of every testbench at 80 ns instead of 150 ns (design
       notes, section 11).
     - user plus sys of .ci/run, 134 minutes for commit 42d4893, and
       125.0 minutes for commit 1c80040 with the macro's latches,
       write path and temperature ends (design notes, section 11).
   * - S2
     - medium
     - The macro captures none of its inputs, so its setup and hold cover
       the whole cycle, and a kit latch would give 1.6 to 1.8 ns of setup
       at ss, -40 C.
     - Built (section 5, R1). Own transmission-gate latches open only
       while clk and wl_en are low, 1.6 ns of setup and 0.3 ns of hold.
     - macro_function, macro_input_setup, macro_input_hold,
       macro_setup_margin, input_latch_d_to_q and input_latch_hold.
   * - S3
     - medium
     - In a write the wordline opens the cell before the write driver acts,
       and at clk's fall the precharge turns on before the driver lets go.
     - Built (section 5, R3). In writes wl_en waits for a copy of the
       driver pulling a dummy bitline, and the drivers' enable starts after
       the precharge releases and ends before it returns.
     - macro_write_undriven, macro_write_margin, macro_write_enable_order
       and macro_write_release_order.

5 Review of the landed macro
============================

The landed macro, its waveforms and its tests were then read as an SoC
would drive them. The table gives each finding, its fix and the rows or
tests that now cover it. Figures named CI come from the CI run given in the
datasheet's section 5.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - R1
     - The macro captured none of its inputs, so the datasheet's 5 ns setup
       before clk's rise and 5 ns hold after its fall covered the whole
       cycle.
     - Own transmission-gate latches (input_latch) open only while clk and
       wl_en are both low. The decoder takes every address bit from its
       latch, with x2 predecode gates (design notes, section 10.2).
     - macro_read moves every input at 0.3 ns after each clk rise and at
       1.6 ns before the next at every corner, and at both temperature
       ends at fs and ss: macro_function, macro_function_fs_cold, macro_function_ss_hot,
       macro_input_setup, macro_input_hold, macro_setup_margin.
       input_latch_d_to_q and input_latch_hold judge the latch alone.
   * - R2
     - The function row wrote only 0x00 and 0xFF and read each word right
       after its own write, so a decoder that ignored a1 to a4, or two
       swapped data lanes, still gave 32 of 32.
     - macro_read writes four words of address-dependent data (0x2E, 0xA3,
       0x59, 0xE4), reads them back, and then reads three words that were
       never written, whose addresses give every address bit its own code.
       The macro march writes address-dependent data too.
     - tests/test_macro_stimulus.py: the plan's read-back changes under
       each stuck address line (both levels), each swap of two address
       lines, each swap of two data lanes and a decoder that ignores the
       row. macro_function at every corner.
   * - R3
     - In every write the wordline reached the cell about 0.3 ns before the
       driver acted, so the cell discharged the bitline of its old data,
       and the deepest p-well dip fell in these writes.
     - write_timer: the drivers' enable follows a copy of the cores'
       precharge buffer, a copy of one driver pulls a dummy bitline, and
       wl_en waits for it in a write. Each driver holds its undriven
       bitline at vdd (design notes, section 10.2).
     - macro_write_undriven (80% of vdd min), macro_write_margin,
       macro_write_enable_order, macro_write_release_order and
       macro_pwell_ripple, which now holds the worse of reads and writes.
   * - R4
     - The model's timer row copied the detector and buffer delay from the
       transistors, 84 to 87% of the time to sense enable, so it could not
       fail, and the model was 11 to 17% late on rbl.
     - The model's rbl load splits the line from its sense node behind the
       mux and starts from rbl's level after the precharge releases
       (datasheet, section 7.3). The row judges rbl's trip time from the
       wordline's 50% point, with 2 ps steps through the read.
     - model_timer (15% max) on timer_rbl_trip_error_pct at every corner.
   * - R5
     - No row held the wordline to se time, so a timer with one replica cell
       instead of four passed every macro row.
     - A row at the plan's budget.
     - macro_wl_to_se (0.5 ns max) at every corner.
   * - R6
     - The notes described the timer as saving swing, while the wordline's
       50% fall lags se by a few hundred ps and the sense amplifier's kick
       reaches an open cell.
     - The design notes (section 10.1) and the datasheet describe the timer
       as a sequencer after a full swing and give the lag and the kick.
     - macro_read prints wl_fall_after_se_ps, kick_mv and open_cell_min_mv
       at every corner.
   * - R7
     - Reading the node capacitance at -z, or dividing by the finger factor
       instead of multiplying, passed every test.
     - A synthetic monitor whose capacitance varies with z, with dies at
       1.45 and 1.55 sigma either side of both edges, and a test of the
       finger spread's mean current, exp(sigma^2 / 2).
     - tests/test_misdetect.py, each new test run against its slip on a
       scratch copy (it failed there) and on the code (it passes).
   * - R8
     - CI would take about 250 CPU minutes, past what two cores finish in
       CI's 120 minutes. With this section's fixes it took 178.7 minutes
       (commit 8aa6004).
     - Section 11 of the design notes: the operating point found by
       stepping gmin at once with the macro's cells set on q alone, longer
       steps in the march and calibrate benches, trtol=1 in the read
       bench, sparser marks in the model's timer read, and the
       misdetection as a bench of its own.
     - user plus sys of .ci/run: 125.0 minutes for commit 1c80040
       (design notes, section 11), and in the closing note of each
       change.
   * - R9
     - The datasheet gave figures from a scratch run of a superseded design
       (idle current, current in the cores) and from row_decoder, which no
       CI row ran. doc/crossings.md and doc/schematic.md predate the macro.
     - macro_idd prints the idle current, row_decoder runs in CI under
       project rows, and the README and datasheet give the commit and
       verdict of the two older tables. ``make macro-calibrate`` gives the
       calibration on the macro's p-well (doc/macro_calibrate.md).
     - macro_idle_current, macro_wordline_rise, macro_clk_to_wordline,
       macro_unselected_wordline.
   * - R10
     - The timer's decks were written with helpers of the misdetection
       model.
     - The deck writing moved into snapsense/model/spice.py beside the
       simulation runner.
     - tests/test_model.py.
