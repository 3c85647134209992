* snapsense read: access and bitline differential with ripple

* ----------------------------------------------------------------------------
* read.sp
* Read access and bitline differential with ripple
* ----------------------------------------------------------------------------

.param ripple_pp = 0.1
* The default truncation tolerance with steps of at most 50 ps put access
* 10.7 ps late and the kick 9 mV low at tt, -40 C, against trtol=1 with steps
* of at most 10 ps. trtol=1 with steps of at most 200 ps lands within 1.3 ps,
* 0.9 mV of differential and 0.5 mV of kick, in half the CPU time of the
* former (scratch runs of one deck side by side).
.option trtol=1
.include $ROOT/build/stimulus/read_stimulus.inc
.include $ROOT/benches/snapsense_bench.inc

vref_hi  vref_hi_drive 0 {force_hi}
rref_hi  vref_hi_drive vref_hi 50
vref_lo  vref_lo_drive 0 {force_lo}
rref_lo  vref_lo_drive vref_lo 50

.control
save v(clk) v(se) v(csel) v(expect) v(dout) v(wl0) v(wl1)
+ v(xdut.bl0) v(xdut.blb0) v(xdut.bl1) v(xdut.blb1) v(xdut.pw)
+ v(sel_fbb) v(sel_zbb) v(sel_rbb)
set wr_singlescale
set wr_vecnames

* one read run for each ripple phase
foreach phase 0 1 2 3
  alterparam phase = $phase
  reset
  tran 50p $&t_end 0 200p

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

  * p-well during the reads
  meas tran pwell_max max v(xdut.pw) from=$&t_first to=$&t_end
  meas tran pwell_min min v(xdut.pw) from=$&t_first to=$&t_end
  let pwell_ripple_mv = 1000 * (pwell_max - pwell_min) / 2
  echo "pwell_ripple_mv = $&pwell_ripple_mv"

  let wl = v(wl0) + v(wl1)
  let bl0 = v(xdut.bl0)
  let blb0 = v(xdut.blb0)
  let bl1 = v(xdut.bl1)
  let blb1 = v(xdut.blb1)
  wrdata read_phase{$phase}.dat v(clk) v(se) wl v(csel) v(expect) v(dout) bl0 blb0 bl1 blb1
end
.endc

.end
