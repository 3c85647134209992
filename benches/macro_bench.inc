* ----------------------------------------------------------------------------
* macro_bench.inc
* Supplies, rails and loads around snapsense_macro
* ----------------------------------------------------------------------------

.include $ROOT/cells/column16.spice
.include $ROOT/cells/replica_column.spice
.include $ROOT/cells/row_decoder.spice
.include $ROOT/cells/se_timer.spice
.include $ROOT/cells/write_timer.spice
.include $ROOT/cells/bias_switch.spice
.include $ROOT/cells/bias_selector.spice
.include $ROOT/cells/snapsense_macro.spice

.include $ROOT/benches/supplies.inc

* The default truncation tolerance takes about 70 ps steps through a read
* and put se about 28 ps early in the timer slice at fs. trtol=1 lands within
* 1 ps of a 20 ps step in about the same run time.
.option trtol=1

* input drivers of the stimulus
vin      vdd_in        0             {vdd}

* ----------------------------------------------------------------------------
* Circuit under test
* ----------------------------------------------------------------------------

xdut vdd 0 vfbb vrbb clk a0 a1 a2 a3 a4 we
+ din0 din1 din2 din3 din4 din5 din6 din7
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ rst_n cal win vpre vref_hi vref_lo sel_fbb sel_zbb sel_rbb
+ snapsense_macro

* ----------------------------------------------------------------------------
* Next-stage loads, on their own supply
* ----------------------------------------------------------------------------

vload    vdd_load      0             {vdd}
xload0   dout0   0 0 vdd_load vdd_load dout0_load   sky130_fd_sc_hd__inv_1
xload1   dout1   0 0 vdd_load vdd_load dout1_load   sky130_fd_sc_hd__inv_1
xload2   dout2   0 0 vdd_load vdd_load dout2_load   sky130_fd_sc_hd__inv_1
xload3   dout3   0 0 vdd_load vdd_load dout3_load   sky130_fd_sc_hd__inv_1
xload4   dout4   0 0 vdd_load vdd_load dout4_load   sky130_fd_sc_hd__inv_1
xload5   dout5   0 0 vdd_load vdd_load dout5_load   sky130_fd_sc_hd__inv_1
xload6   dout6   0 0 vdd_load vdd_load dout6_load   sky130_fd_sc_hd__inv_1
xload7   dout7   0 0 vdd_load vdd_load dout7_load   sky130_fd_sc_hd__inv_1
xload8   sel_fbb 0 0 vdd_load vdd_load sel_fbb_load sky130_fd_sc_hd__inv_1
xload9   sel_zbb 0 0 vdd_load vdd_load sel_zbb_load sky130_fd_sc_hd__inv_1
xload10  sel_rbb 0 0 vdd_load vdd_load sel_rbb_load sky130_fd_sc_hd__inv_1
cdout0   dout0   0 5f     ; wire estimate, 25 um to the next stage
cdout1   dout1   0 5f
cdout2   dout2   0 5f
cdout3   dout3   0 5f
cdout4   dout4   0 5f
cdout5   dout5   0 5f
cdout6   dout6   0 5f
cdout7   dout7   0 5f
