* snapsense march: checkerboard and inverse through the whole circuit

* ----------------------------------------------------------------------------
* march.sp
* Checkerboard march through the whole circuit with ripple
* ----------------------------------------------------------------------------

.param ripple_pp    = 0.1
.param ripple_delay = 0
.include $ROOT/build/stimulus/march_stimulus.inc
.include $ROOT/benches/snapsense_bench.inc

vref_hi  vref_hi_drive 0 {force_hi}
rref_hi  vref_hi_drive vref_hi 50
vref_lo  vref_lo_drive 0 {force_lo}
rref_lo  vref_lo_drive vref_lo 50

.control
save v(clk) v(se) v(csel) v(expect) v(dout) v(xdut.pw)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
+ v(sel_fbb) v(sel_zbb) v(sel_rbb)
set wr_singlescale
set wr_vecnames
* Steps of at most 1 ns: at tt the march took 65 s of CPU instead of 146 s
* with steps of at most 100 ps, with the same 64 bits and p-well ripple
* (scratch runs of one deck side by side).
tran 100p $&t_end 0 1n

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

* p-well during the march
meas tran pwell_max max v(xdut.pw) from=$&t_first to=$&t_end
meas tran pwell_min min v(xdut.pw) from=$&t_first to=$&t_end
let pwell_ripple_mv = 1000 * (pwell_max - pwell_min) / 2
echo "pwell_ripple_mv = $&pwell_ripple_mv"

let wl = v(wl0) + v(wl1) + v(wl2) + v(wl3) + v(wl4) + v(wl5) + v(wl6) + v(wl7)
let wl = wl + v(wl8) + v(wl9) + v(wl10) + v(wl11) + v(wl12) + v(wl13) + v(wl14) + v(wl15)
wrdata march.dat v(clk) v(se) wl v(csel) v(expect) v(dout)
.endc

.end
