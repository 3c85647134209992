* ----------------------------------------------------------------------------
* snapsense_bench.inc
* Supplies, rails, references and loads around snapsense
* ----------------------------------------------------------------------------

.include $ROOT/cells/column16.spice
.include $ROOT/cells/read_core.spice
.include $ROOT/cells/bias_switch.spice
.include $ROOT/cells/bias_selector.spice
.include $ROOT/cells/snapsense.spice

* ----------------------------------------------------------------------------
* Calibration references
* ----------------------------------------------------------------------------

* vref_hi and vref_lo sit at the geometric means of the 2 us discharges of
* neighbouring bins at 27 C (ss 56 mV, tt 193 mV, ff 559 mV below vpre).
.param vpre_level    = 1.2
.param vref_hi_level = 1.096
.param vref_lo_level = 0.871

* A forced calibration puts each reference 0.3 V to one side of vpre, so the
* monitor still at vpre lands in the corner's bin with both comparators inside
* their input range.
.param force_hi      = {bin_bias > 0.1 ? vpre_level - 0.3 : vpre_level + 0.3}
.param force_lo      = {bin_bias < -0.1 ? vpre_level + 0.3 : vpre_level - 0.3}

.csparam vdc          = {vdd}
.csparam bias_target  = {bin_bias}
.csparam vpre_level_c = {vpre_level}

* ----------------------------------------------------------------------------
* Supply with ripple and bias rails
* ----------------------------------------------------------------------------

vsupply  supply_dc     0             {vdd}
vripple  supply_ripple supply_dc     pulse({-ripple_pp/2} {ripple_pp/2} {ripple_delay} 200p 200p 4.8n 10n)
rsupply  supply_ripple vdd           1
vfbb     vfbb_drive    0             0.3
rfbb     vfbb_drive    vfbb          10
vrbb     vrbb_drive    0             -0.3
rrbb     vrbb_drive    vrbb          10
vpre     vpre_drive    0             {vpre_level}
rpre     vpre_drive    vpre          50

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
