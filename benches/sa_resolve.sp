sa_resolve: 50 mV resolved to rail through read_core with a ripple edge at sense enable
* ----------------------------------------------------------------------------
* sa_resolve.sp
* Sense amplifier resolve time under supply ripple
* ----------------------------------------------------------------------------

.param   vsig    = 0.05
.param   cbl     = 20f

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* Every copy of read_core has its own supply with 100 mV of ripple through
* 1 ohm. The rise copies see a rising ripple edge centred on each sense
* enable (t_start + 3.1 ns and t_start + 23.1 ns), the fall copies a falling
* one.
vss          vss        0             0
vripple_rise rise_drv   0             pulse({vdd-0.05} {vdd+0.05} {t_start+3n} 200p 200p 4.8n 10n)
vripple_fall fall_drv   0             pulse({vdd-0.05} {vdd+0.05} {t_start+8n} 200p 200p 4.8n 10n)
rvdd_rise_one  rise_drv   vdd_rise_one  1
rvdd_rise_zero rise_drv   vdd_rise_zero 1
rvdd_fall_one  fall_drv   vdd_fall_one  1
rvdd_fall_zero fall_drv   vdd_fall_zero 1

* ----------------------------------------------------------------------------
* P-well bias
* ----------------------------------------------------------------------------

* The whole circuit, idle, runs a short forced calibration to the corner's
* bin through its own monitor, comparators, logic and selector, with the
* ripple on its supply too. read_core has no device in the p-well, so the
* copies below are timed from t_start, once cal has fallen and the selection
* has been read.
.param   ripple_pp    = 0.1
.param   ripple_delay = 0
.include $ROOT/build/stimulus/idle_stimulus.inc
.include $ROOT/benches/snapsense_bench.inc
.param   t_start = {t_first_cycle}
.csparam t_stop_resolve = {t_start + 25n}

vref_hi      vref_hi_drive 0          {force_hi}
rref_hi      vref_hi_drive vref_hi    50
vref_lo      vref_lo_drive 0          {force_lo}
rref_lo      vref_lo_drive vref_lo    50

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* Two read cycles. The first decides the opposite sign, so that the second
* has to move dout across its whole swing.
vclk_core    clk_drv    0             pwl(0 0 {t_start+2n} 0 {t_start+2.1n} {vdd} {t_start+12n} {vdd}
+                                         {t_start+12.1n} 0 {t_start+22n} 0 {t_start+22.1n} {vdd})
vse_core     se_drv     0             pwl(0 0 {t_start+3.05n} 0 {t_start+3.15n} {vdd} {t_start+12n} {vdd}
+                                         {t_start+12.1n} 0 {t_start+23.05n} 0 {t_start+23.15n} {vdd})
vcsel_core   csel_core  0             0

* bitline levels: the first falls by vsig in the first cycle, the second in
* the second cycle
vfirst       first_drv  0             pwl(0 {vdd} {t_start+2.5n} {vdd} {t_start+2.6n} {vdd-vsig}
+                                         {t_start+12n} {vdd-vsig} {t_start+12.1n} {vdd})
vsecond      second_drv 0             pwl(0 {vdd} {t_start+22.5n} {vdd} {t_start+22.6n} {vdd-vsig})
vidle        idle_drv   0             {vdd}

* rise one
rclk_rise_one  clk_drv    clk_rise_one  50
rse_rise_one   se_drv     se_rise_one   50
rbl0_rise_one  first_drv  bl0_rise_one  50
rblb0_rise_one second_drv blb0_rise_one 50
rbl1_rise_one  idle_drv   bl1_rise_one  50
rblb1_rise_one idle_drv   blb1_rise_one 50
cbl0_rise_one bl0_rise_one  0             {cbl}
cblb0_rise_one blb0_rise_one 0             {cbl}
cbl1_rise_one bl1_rise_one  0             {cbl}
cblb1_rise_one blb1_rise_one 0             {cbl}

* rise zero
rclk_rise_zero clk_drv    clk_rise_zero 50
rse_rise_zero  se_drv     se_rise_zero  50
rbl0_rise_zero second_drv bl0_rise_zero 50
rblb0_rise_zero first_drv  blb0_rise_zero 50
rbl1_rise_zero idle_drv   bl1_rise_zero 50
rblb1_rise_zero idle_drv   blb1_rise_zero 50
cbl0_rise_zero bl0_rise_zero 0             {cbl}
cblb0_rise_zero blb0_rise_zero 0             {cbl}
cbl1_rise_zero bl1_rise_zero 0             {cbl}
cblb1_rise_zero blb1_rise_zero 0             {cbl}

* fall one
rclk_fall_one  clk_drv    clk_fall_one  50
rse_fall_one   se_drv     se_fall_one   50
rbl0_fall_one  first_drv  bl0_fall_one  50
rblb0_fall_one second_drv blb0_fall_one 50
rbl1_fall_one  idle_drv   bl1_fall_one  50
rblb1_fall_one idle_drv   blb1_fall_one 50
cbl0_fall_one bl0_fall_one  0             {cbl}
cblb0_fall_one blb0_fall_one 0             {cbl}
cbl1_fall_one bl1_fall_one  0             {cbl}
cblb1_fall_one blb1_fall_one 0             {cbl}

* fall zero
rclk_fall_zero clk_drv    clk_fall_zero 50
rse_fall_zero  se_drv     se_fall_zero  50
rbl0_fall_zero second_drv bl0_fall_zero 50
rblb0_fall_zero first_drv  blb0_fall_zero 50
rbl1_fall_zero idle_drv   bl1_fall_zero 50
rblb1_fall_zero idle_drv   blb1_fall_zero 50
cbl0_fall_zero bl0_fall_zero 0             {cbl}
cblb0_fall_zero blb0_fall_zero 0             {cbl}
cbl1_fall_zero bl1_fall_zero 0             {cbl}
cblb1_fall_zero blb1_fall_zero 0             {cbl}

* ----------------------------------------------------------------------------
* Devices under test and their loads
* ----------------------------------------------------------------------------

xcore_rise_one  bl0_rise_one blb0_rise_one bl1_rise_one blb1_rise_one clk_rise_one se_rise_one csel_core dout_rise_one vdd_rise_one vss read_core
xload_rise_one  dout_rise_one vss vss vdd_rise_one vdd_rise_one load_rise_one sky130_fd_sc_hd__inv_1
cdout_rise_one  dout_rise_one  0             5f  ; wire estimate to the next stage
xcore_rise_zero bl0_rise_zero blb0_rise_zero bl1_rise_zero blb1_rise_zero clk_rise_zero se_rise_zero csel_core dout_rise_zero vdd_rise_zero vss read_core
xload_rise_zero dout_rise_zero vss vss vdd_rise_zero vdd_rise_zero load_rise_zero sky130_fd_sc_hd__inv_1
cdout_rise_zero dout_rise_zero 0             5f  ; wire estimate to the next stage
xcore_fall_one  bl0_fall_one blb0_fall_one bl1_fall_one blb1_fall_one clk_fall_one se_fall_one csel_core dout_fall_one vdd_fall_one vss read_core
xload_fall_one  dout_fall_one vss vss vdd_fall_one vdd_fall_one load_fall_one sky130_fd_sc_hd__inv_1
cdout_fall_one  dout_fall_one  0             5f  ; wire estimate to the next stage
xcore_fall_zero bl0_fall_zero blb0_fall_zero bl1_fall_zero blb1_fall_zero clk_fall_zero se_fall_zero csel_core dout_fall_zero vdd_fall_zero vss read_core
xload_fall_zero dout_fall_zero vss vss vdd_fall_zero vdd_fall_zero load_fall_zero sky130_fd_sc_hd__inv_1
cdout_fall_zero dout_fall_zero 0             5f  ; wire estimate to the next stage

* ----------------------------------------------------------------------------
* Resolve times
* ----------------------------------------------------------------------------

.control
save se_rise_one se_rise_zero se_fall_one se_fall_zero
+    dout_rise_one dout_rise_zero dout_fall_one dout_fall_zero
+    sel_fbb sel_zbb sel_rbb
tran 5p $&t_stop_resolve 0 20p

* bias check
meas tran sel_fbb_level find v(sel_fbb) at=$&t_bias_check
meas tran sel_zbb_level find v(sel_zbb) at=$&t_bias_check
meas tran sel_rbb_level find v(sel_rbb) at=$&t_bias_check
let bias_ok = ((sel_fbb_level gt vdc/2) eq (bias_target gt 0.1))
let bias_ok = bias_ok and ((sel_rbb_level gt vdc/2) eq (bias_target lt -0.1))
let bias_ok = bias_ok and ((sel_zbb_level gt vdc/2) eq (abs(bias_target) lt 0.1))
echo "bias_ok = $&bias_ok"
if bias_ok < 1
  echo "Error: selected bias differs from the corner's bin"
end

let half   = vdc/2
let top    = 0.9*vdc
let bottom = 0.1*vdc

meas tran enable_rise_one when v(se_rise_one)=half rise=2
meas tran rail_rise_one when v(dout_rise_one)=top rise=1 from=enable_rise_one
let resolve_rise_one = 1e12*(rail_rise_one - enable_rise_one)

meas tran enable_rise_zero when v(se_rise_zero)=half rise=2
meas tran rail_rise_zero when v(dout_rise_zero)=bottom fall=1 from=enable_rise_zero
let resolve_rise_zero = 1e12*(rail_rise_zero - enable_rise_zero)

meas tran enable_fall_one when v(se_fall_one)=half rise=2
meas tran rail_fall_one when v(dout_fall_one)=top rise=1 from=enable_fall_one
let resolve_fall_one = 1e12*(rail_fall_one - enable_fall_one)

meas tran enable_fall_zero when v(se_fall_zero)=half rise=2
meas tran rail_fall_zero when v(dout_fall_zero)=bottom fall=1 from=enable_fall_zero
let resolve_fall_zero = 1e12*(rail_fall_zero - enable_fall_zero)

let worst = resolve_rise_one
if resolve_rise_zero > worst
  let worst = resolve_rise_zero
end
if resolve_fall_one > worst
  let worst = resolve_fall_one
end
if resolve_fall_zero > worst
  let worst = resolve_fall_zero
end

echo "resolve_rise_one_ps = $&resolve_rise_one"
echo "resolve_rise_zero_ps = $&resolve_rise_zero"
echo "resolve_fall_one_ps = $&resolve_fall_one"
echo "resolve_fall_zero_ps = $&resolve_fall_zero"
echo "resolve_ps = $&worst"
.endc

.end
