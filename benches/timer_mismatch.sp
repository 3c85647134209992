* snapsense timer_mismatch: differential at the replica's sense enable under mismatch

* ----------------------------------------------------------------------------
* timer_mismatch.sp
* Self-timed reads of one column pair under mismatch
* ----------------------------------------------------------------------------

* Mismatch alone moves the differential here, so the supply carries no ripple.
.param ripple_pp    = 0
.param ripple_delay = 0
* The default truncation tolerance takes about 70 ps steps through a read
* and put se about 28 ps early in the timer slice at fs. trtol=1 lands within
* 1 ps of a 20 ps step in about the same run time.
.option trtol=1
.include $ROOT/build/stimulus/timer_stimulus.inc
.include $ROOT/benches/timer_slice.inc
.include $ROOT/benches/supplies.inc

vin      vdd_in        0             {vdd}

xdut vdd 0 vfbb vrbb clk a0 a1 a2 a3 a4 we din0 dout0
+ rst_n cal win vpre vref_hi vref_lo sel_fbb sel_zbb sel_rbb
+ timer_slice

* the set-reset latch starts at zero, so the read of a one moves dout
.ic v(xdut.xcore0.xsa_q)=0 v(xdut.xcore0.xsa_q_b)={vdd}

* ----------------------------------------------------------------------------
* Loads and forced calibration references
* ----------------------------------------------------------------------------

vload    vdd_load      0             {vdd}
xload0   dout0   0 0 vdd_load vdd_load dout0_load   sky130_fd_sc_hd__inv_1
xload8   sel_fbb 0 0 vdd_load vdd_load sel_fbb_load sky130_fd_sc_hd__inv_1
xload9   sel_zbb 0 0 vdd_load vdd_load sel_zbb_load sky130_fd_sc_hd__inv_1
xload10  sel_rbb 0 0 vdd_load vdd_load sel_rbb_load sky130_fd_sc_hd__inv_1
cdout0   dout0   0 5f     ; wire estimate, 25 um to the next stage
vref_hi  vref_hi_drive 0 {force_hi}
rref_hi  vref_hi_drive vref_hi 50
vref_lo  vref_lo_drive 0 {force_lo}
rref_lo  vref_lo_drive vref_lo 50

.control
save v(clk) v(we) v(a0) v(sel_fbb) v(sel_zbb) v(sel_rbb)
+ v(xdut.wle0) v(xdut.wlo0) v(xdut.wle15) v(xdut.wlo15) v(xdut.se0) v(dout0) v(expect0)
+ v(xdut.bl0) v(xdut.blb0) v(xdut.bl1) v(xdut.blb1)
set wr_singlescale
set wr_vecnames
tran 200p $&t_end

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

* wordlines, sense enable and bitlines under the readout's names
let wl = v(xdut.wle0) + v(xdut.wlo0) + v(xdut.wle15) + v(xdut.wlo15)
let se0 = v(xdut.se0)
let bl0 = v(xdut.bl0)
let bl1 = v(xdut.bl1)
let blb0 = v(xdut.blb0)
let blb1 = v(xdut.blb1)
wrdata timer.dat v(clk) v(we) v(a0) wl se0 v(dout0) v(expect0) bl0 bl1 blb0 blb1
.endc

.end
