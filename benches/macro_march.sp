* snapsense macro_march: every address of the macro, checkerboard and inverse

* ----------------------------------------------------------------------------
* macro_march.sp
* Checkerboard march through every address of the macro
* ----------------------------------------------------------------------------

.param ripple_pp    = 0.1
.param ripple_delay = 5.4n
.include $ROOT/build/stimulus/macro_march_stimulus.inc
.include $ROOT/benches/macro_bench.inc

* forced calibration references
vref_hi  vref_hi_drive 0 {force_hi}
rref_hi  vref_hi_drive vref_hi 50
vref_lo  vref_lo_drive 0 {force_lo}
rref_lo  vref_lo_drive vref_lo 50

.control
save v(clk) v(we) v(sel_fbb) v(sel_zbb) v(sel_rbb)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(expect0) v(expect1) v(expect2) v(expect3) v(expect4) v(expect5) v(expect6) v(expect7)
set wr_singlescale
set wr_vecnames
tran 200p $&t_end 0 1n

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

wrdata macro_march.dat v(clk) v(we)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(expect0) v(expect1) v(expect2) v(expect3) v(expect4) v(expect5) v(expect6) v(expect7)
.endc

.end
