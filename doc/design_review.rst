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
