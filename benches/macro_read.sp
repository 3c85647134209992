* snapsense macro_read: self-timed writes and reads of the 16 x 16 macro with ripple

* ----------------------------------------------------------------------------
* macro_read.sp
* Self-timed reads of the macro with ripple and bias
* ----------------------------------------------------------------------------

* The falling supply edge is centred 0.5 ns after each clk rise, on the
* wordline and the replica, and the rising edge 5 ns later.
.param ripple_pp    = 0.1
.param ripple_delay = 5.4n
.include $ROOT/build/stimulus/macro_read_stimulus.inc
.include $ROOT/benches/macro_bench.inc

* forced calibration references
vref_hi  vref_hi_drive 0 {force_hi}
rref_hi  vref_hi_drive vref_hi 50
vref_lo  vref_lo_drive 0 {force_lo}
rref_lo  vref_lo_drive vref_lo 50

.control
save v(clk) v(we) v(a0) v(sel_fbb) v(sel_zbb) v(sel_rbb) v(vdd)
+ v(xdut.wle0) v(xdut.wlo0) v(xdut.wle15) v(xdut.wlo15) v(xdut.se0) v(xdut.se1) v(xdut.se2) v(xdut.se3)
+ v(xdut.se4) v(xdut.se5) v(xdut.se6) v(xdut.se7)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(expect0) v(expect1) v(expect2) v(expect3) v(expect4) v(expect5) v(expect6) v(expect7)
+ v(xdut.bl0) v(xdut.bl1) v(xdut.bl2) v(xdut.bl3) v(xdut.bl4) v(xdut.bl5) v(xdut.bl6) v(xdut.bl7)
+ v(xdut.bl8) v(xdut.bl9) v(xdut.bl10) v(xdut.bl11) v(xdut.bl12) v(xdut.bl13) v(xdut.bl14) v(xdut.bl15)
+ v(xdut.blb0) v(xdut.blb1) v(xdut.blb2) v(xdut.blb3) v(xdut.blb4) v(xdut.blb5) v(xdut.blb6) v(xdut.blb7)
+ v(xdut.blb8) v(xdut.blb9) v(xdut.blb10) v(xdut.blb11) v(xdut.blb12) v(xdut.blb13) v(xdut.blb14) v(xdut.blb15)
+ v(xdut.pw_col0) v(xdut.pw_col15) v(xdut.pw_replica) v(xdut.nw)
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

* p-well at the first and last columns and the replica during the cycles
meas tran near_max max v(xdut.pw_col0) from=$&t_first to=$&t_end
meas tran near_min min v(xdut.pw_col0) from=$&t_first to=$&t_end
meas tran far_max max v(xdut.pw_col15) from=$&t_first to=$&t_end
meas tran far_min min v(xdut.pw_col15) from=$&t_first to=$&t_end
meas tran replica_max max v(xdut.pw_replica) from=$&t_first to=$&t_end
meas tran replica_min min v(xdut.pw_replica) from=$&t_first to=$&t_end
let pwell_ripple_mv = 1000 * max(max(near_max - near_min, far_max - far_min), replica_max - replica_min) / 2
echo "pwell_ripple_mv = $&pwell_ripple_mv"

* pull-up sources against their filtered n-well, over the whole run
let nwell_drop = v(vdd) - v(xdut.nw)
meas tran nwell_drop_max max nwell_drop from=1n to=$&t_end
let nwell_forward_mv = 1000 * nwell_drop_max
echo "nwell_forward_mv = $&nwell_forward_mv"

* wordlines, sense enables and bitlines under the readout's names
let wl = v(xdut.wle0) + v(xdut.wlo0) + v(xdut.wle15) + v(xdut.wlo15)
let se0 = v(xdut.se0)
let se1 = v(xdut.se1)
let se2 = v(xdut.se2)
let se3 = v(xdut.se3)
let se4 = v(xdut.se4)
let se5 = v(xdut.se5)
let se6 = v(xdut.se6)
let se7 = v(xdut.se7)
let bl0 = v(xdut.bl0)
let bl1 = v(xdut.bl1)
let bl2 = v(xdut.bl2)
let bl3 = v(xdut.bl3)
let bl4 = v(xdut.bl4)
let bl5 = v(xdut.bl5)
let bl6 = v(xdut.bl6)
let bl7 = v(xdut.bl7)
let bl8 = v(xdut.bl8)
let bl9 = v(xdut.bl9)
let bl10 = v(xdut.bl10)
let bl11 = v(xdut.bl11)
let bl12 = v(xdut.bl12)
let bl13 = v(xdut.bl13)
let bl14 = v(xdut.bl14)
let bl15 = v(xdut.bl15)
let blb0 = v(xdut.blb0)
let blb1 = v(xdut.blb1)
let blb2 = v(xdut.blb2)
let blb3 = v(xdut.blb3)
let blb4 = v(xdut.blb4)
let blb5 = v(xdut.blb5)
let blb6 = v(xdut.blb6)
let blb7 = v(xdut.blb7)
let blb8 = v(xdut.blb8)
let blb9 = v(xdut.blb9)
let blb10 = v(xdut.blb10)
let blb11 = v(xdut.blb11)
let blb12 = v(xdut.blb12)
let blb13 = v(xdut.blb13)
let blb14 = v(xdut.blb14)
let blb15 = v(xdut.blb15)
wrdata macro_read.dat v(clk) v(we) v(a0) wl
+ se0 se1 se2 se3 se4 se5 se6 se7
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(expect0) v(expect1) v(expect2) v(expect3) v(expect4) v(expect5) v(expect6) v(expect7)
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7
+ bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7
+ blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
.endc

.end
