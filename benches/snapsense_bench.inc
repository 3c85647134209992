* ----------------------------------------------------------------------------
* snapsense_bench.inc
* Supplies, rails, references and loads around snapsense
* ----------------------------------------------------------------------------

.include $ROOT/cells/column16.spice
.include $ROOT/cells/read_core.spice
.include $ROOT/cells/bias_switch.spice
.include $ROOT/cells/bias_selector.spice
.include $ROOT/cells/snapsense.spice

.include $ROOT/benches/supplies.inc

* ----------------------------------------------------------------------------
* Circuit under test
* ----------------------------------------------------------------------------

xdut vdd 0 vfbb vrbb clk
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ se csel we din dout rst_n cal win vpre vref_hi vref_lo sel_fbb sel_zbb sel_rbb
+ snapsense

* ----------------------------------------------------------------------------
* Next-stage loads, on their own supply
* ----------------------------------------------------------------------------

vload    vdd_load      0             {vdd}
xload0   dout    0 0 vdd_load vdd_load dout_load    sky130_fd_sc_hd__inv_1
xload1   sel_fbb 0 0 vdd_load vdd_load sel_fbb_load sky130_fd_sc_hd__inv_1
xload2   sel_zbb 0 0 vdd_load vdd_load sel_zbb_load sky130_fd_sc_hd__inv_1
xload3   sel_rbb 0 0 vdd_load vdd_load sel_rbb_load sky130_fd_sc_hd__inv_1
cdout    dout    0 5f     ; wire estimate, 25 um to the next stage
