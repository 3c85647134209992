* snapsense macro_read: words written and read back with ripple, inputs at their setup and hold

* ----------------------------------------------------------------------------
* macro_read.sp
* Self-timed writes and reads of the macro with ripple and bias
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
save v(clk) v(we) v(a0) v(a1) v(a2) v(a3) v(a4) v(din0) v(din1) v(din2) v(din3) v(din4) v(din5) v(din6)
+ v(din7) v(sel_fbb) v(sel_zbb) v(sel_rbb) v(vdd) v(xdut.nw) v(xdut.wle0) v(xdut.wlo0)
+ v(xdut.wle15) v(xdut.wlo15) v(xdut.wlo12) v(xdut.wle5) v(xdut.wle10) v(xdut.wl_en) v(xdut.wen_b) v(xdut.xcore0.xpm_pre_b)
+ v(xdut.xrow.low0) v(xdut.xrow.low1) v(xdut.xrow.low2) v(xdut.xrow.low3) v(xdut.xrow.low4)
+ v(xdut.xrow.low5) v(xdut.xrow.low6) v(xdut.xrow.low7) v(xdut.xrow.high0) v(xdut.xrow.high1)
+ v(xdut.xrow.high2) v(xdut.xrow.high3) v(xdut.se0) v(xdut.se1) v(xdut.se2) v(xdut.se3) v(xdut.se4)
+ v(xdut.se5) v(xdut.se6) v(xdut.se7) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5)
+ v(dout6) v(dout7) v(expect0) v(expect1) v(expect2) v(expect3) v(expect4) v(expect5) v(expect6)
+ v(expect7) v(xdut.bl0) v(xdut.bl1) v(xdut.bl2) v(xdut.bl3) v(xdut.bl4) v(xdut.bl5) v(xdut.bl6)
+ v(xdut.bl7) v(xdut.bl8) v(xdut.bl9) v(xdut.bl10) v(xdut.bl11) v(xdut.bl12) v(xdut.bl13)
+ v(xdut.bl14) v(xdut.bl15) v(xdut.blb0) v(xdut.blb1) v(xdut.blb2) v(xdut.blb3) v(xdut.blb4)
+ v(xdut.blb5) v(xdut.blb6) v(xdut.blb7) v(xdut.blb8) v(xdut.blb9) v(xdut.blb10) v(xdut.blb11)
+ v(xdut.blb12) v(xdut.blb13) v(xdut.blb14) v(xdut.blb15) v(xdut.pw_col0) v(xdut.pw_col15)
+ v(xdut.pw_replica) v(xdut.xcol0.xr0.q) v(xdut.xcol1.xr0.q) v(xdut.xcol2.xr0.q)
+ v(xdut.xcol3.xr0.q) v(xdut.xcol4.xr0.q) v(xdut.xcol5.xr0.q) v(xdut.xcol6.xr0.q)
+ v(xdut.xcol7.xr0.q) v(xdut.xcol8.xr0.q) v(xdut.xcol9.xr0.q) v(xdut.xcol10.xr0.q)
+ v(xdut.xcol11.xr0.q) v(xdut.xcol12.xr0.q) v(xdut.xcol13.xr0.q) v(xdut.xcol14.xr0.q)
+ v(xdut.xcol15.xr0.q) v(xdut.xcol0.xr15.q) v(xdut.xcol1.xr15.q) v(xdut.xcol2.xr15.q)
+ v(xdut.xcol3.xr15.q) v(xdut.xcol4.xr15.q) v(xdut.xcol5.xr15.q) v(xdut.xcol6.xr15.q)
+ v(xdut.xcol7.xr15.q) v(xdut.xcol8.xr15.q) v(xdut.xcol9.xr15.q) v(xdut.xcol10.xr15.q)
+ v(xdut.xcol11.xr15.q) v(xdut.xcol12.xr15.q) v(xdut.xcol13.xr15.q) v(xdut.xcol14.xr15.q)
+ v(xdut.xcol15.xr15.q) v(xdut.xcol0.xr0.qb) v(xdut.xcol1.xr0.qb) v(xdut.xcol2.xr0.qb)
+ v(xdut.xcol3.xr0.qb) v(xdut.xcol4.xr0.qb) v(xdut.xcol5.xr0.qb) v(xdut.xcol6.xr0.qb)
+ v(xdut.xcol7.xr0.qb) v(xdut.xcol8.xr0.qb) v(xdut.xcol9.xr0.qb) v(xdut.xcol10.xr0.qb)
+ v(xdut.xcol11.xr0.qb) v(xdut.xcol12.xr0.qb) v(xdut.xcol13.xr0.qb) v(xdut.xcol14.xr0.qb)
+ v(xdut.xcol15.xr0.qb) v(xdut.xcol0.xr15.qb) v(xdut.xcol1.xr15.qb) v(xdut.xcol2.xr15.qb)
+ v(xdut.xcol3.xr15.qb) v(xdut.xcol4.xr15.qb) v(xdut.xcol5.xr15.qb) v(xdut.xcol6.xr15.qb)
+ v(xdut.xcol7.xr15.qb) v(xdut.xcol8.xr15.qb) v(xdut.xcol9.xr15.qb) v(xdut.xcol10.xr15.qb)
+ v(xdut.xcol11.xr15.qb) v(xdut.xcol12.xr15.qb) v(xdut.xcol13.xr15.qb) v(xdut.xcol14.xr15.qb)
+ v(xdut.xcol15.xr15.qb)
set wr_singlescale
set wr_vecnames
* Steps of at most 1 ns away from the edges. A run at tt took 353 s of CPU
* instead of 396 s, every printed figure the same to 2.4 ps and 0.5 mV.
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

* pull-up sources against their filtered n-well, over the whole run
let nwell_drop = v(vdd) - v(xdut.nw)
meas tran nwell_drop_max max nwell_drop from=1n to=$&t_end
let nwell_forward_mv = 1000 * nwell_drop_max
echo "nwell_forward_mv = $&nwell_forward_mv"

* nodes under the readout's names
let wl = v(xdut.wle0) + v(xdut.wlo0) + v(xdut.wle15) + v(xdut.wlo15) + v(xdut.wlo12) + v(xdut.wle5) + v(xdut.wle10)
let wl_en = v(xdut.wl_en)
let wen_b = v(xdut.wen_b)
let pre_b = v(xdut.xcore0.xpm_pre_b)
let low0 = v(xdut.xrow.low0)
let low1 = v(xdut.xrow.low1)
let low2 = v(xdut.xrow.low2)
let low3 = v(xdut.xrow.low3)
let low4 = v(xdut.xrow.low4)
let low5 = v(xdut.xrow.low5)
let low6 = v(xdut.xrow.low6)
let low7 = v(xdut.xrow.low7)
let high0 = v(xdut.xrow.high0)
let high1 = v(xdut.xrow.high1)
let high2 = v(xdut.xrow.high2)
let high3 = v(xdut.xrow.high3)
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
let pw_near = v(xdut.pw_col0)
let pw_far = v(xdut.pw_col15)
let pw_replica = v(xdut.pw_replica)
let cell0_0 = v(xdut.xcol0.xr0.q) - v(xdut.xcol0.xr0.qb)
let cell0_1 = v(xdut.xcol1.xr0.q) - v(xdut.xcol1.xr0.qb)
let cell0_2 = v(xdut.xcol2.xr0.q) - v(xdut.xcol2.xr0.qb)
let cell0_3 = v(xdut.xcol3.xr0.q) - v(xdut.xcol3.xr0.qb)
let cell0_4 = v(xdut.xcol4.xr0.q) - v(xdut.xcol4.xr0.qb)
let cell0_5 = v(xdut.xcol5.xr0.q) - v(xdut.xcol5.xr0.qb)
let cell0_6 = v(xdut.xcol6.xr0.q) - v(xdut.xcol6.xr0.qb)
let cell0_7 = v(xdut.xcol7.xr0.q) - v(xdut.xcol7.xr0.qb)
let cell0_8 = v(xdut.xcol8.xr0.q) - v(xdut.xcol8.xr0.qb)
let cell0_9 = v(xdut.xcol9.xr0.q) - v(xdut.xcol9.xr0.qb)
let cell0_10 = v(xdut.xcol10.xr0.q) - v(xdut.xcol10.xr0.qb)
let cell0_11 = v(xdut.xcol11.xr0.q) - v(xdut.xcol11.xr0.qb)
let cell0_12 = v(xdut.xcol12.xr0.q) - v(xdut.xcol12.xr0.qb)
let cell0_13 = v(xdut.xcol13.xr0.q) - v(xdut.xcol13.xr0.qb)
let cell0_14 = v(xdut.xcol14.xr0.q) - v(xdut.xcol14.xr0.qb)
let cell0_15 = v(xdut.xcol15.xr0.q) - v(xdut.xcol15.xr0.qb)
let cell15_0 = v(xdut.xcol0.xr15.q) - v(xdut.xcol0.xr15.qb)
let cell15_1 = v(xdut.xcol1.xr15.q) - v(xdut.xcol1.xr15.qb)
let cell15_2 = v(xdut.xcol2.xr15.q) - v(xdut.xcol2.xr15.qb)
let cell15_3 = v(xdut.xcol3.xr15.q) - v(xdut.xcol3.xr15.qb)
let cell15_4 = v(xdut.xcol4.xr15.q) - v(xdut.xcol4.xr15.qb)
let cell15_5 = v(xdut.xcol5.xr15.q) - v(xdut.xcol5.xr15.qb)
let cell15_6 = v(xdut.xcol6.xr15.q) - v(xdut.xcol6.xr15.qb)
let cell15_7 = v(xdut.xcol7.xr15.q) - v(xdut.xcol7.xr15.qb)
let cell15_8 = v(xdut.xcol8.xr15.q) - v(xdut.xcol8.xr15.qb)
let cell15_9 = v(xdut.xcol9.xr15.q) - v(xdut.xcol9.xr15.qb)
let cell15_10 = v(xdut.xcol10.xr15.q) - v(xdut.xcol10.xr15.qb)
let cell15_11 = v(xdut.xcol11.xr15.q) - v(xdut.xcol11.xr15.qb)
let cell15_12 = v(xdut.xcol12.xr15.q) - v(xdut.xcol12.xr15.qb)
let cell15_13 = v(xdut.xcol13.xr15.q) - v(xdut.xcol13.xr15.qb)
let cell15_14 = v(xdut.xcol14.xr15.q) - v(xdut.xcol14.xr15.qb)
let cell15_15 = v(xdut.xcol15.xr15.q) - v(xdut.xcol15.xr15.qb)
wrdata macro_read.dat v(clk) v(we) v(a0) v(a1) v(a2) v(a3) v(a4) v(din0) v(din1) v(din2) v(din3)
+ v(din4) v(din5) v(din6) v(din7) wl wl_en wen_b pre_b low0 low1 low2 low3 low4 low5 low6 low7 high0 high1
+ high2 high3 se0 se1 se2 se3 se4 se5 se6 se7 v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5)
+ v(dout6) v(dout7) v(expect0) v(expect1) v(expect2) v(expect3) v(expect4) v(expect5) v(expect6)
+ v(expect7) bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2
+ blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 pw_near pw_far pw_replica
+ cell0_0 cell0_1 cell0_2 cell0_3 cell0_4 cell0_5 cell0_6 cell0_7 cell0_8 cell0_9 cell0_10 cell0_11
+ cell0_12 cell0_13 cell0_14 cell0_15 cell15_0 cell15_1 cell15_2 cell15_3 cell15_4 cell15_5
+ cell15_6 cell15_7 cell15_8 cell15_9 cell15_10 cell15_11 cell15_12 cell15_13 cell15_14 cell15_15
.endc

.end
