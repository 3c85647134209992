* ----------------------------------------------------------------------------
* bitline_charge.sp
* Bitline charge of column 0 against its level
* ----------------------------------------------------------------------------

* The read's state with every wordline low: clock high, sense enable low,
* column 0 selected. bl0 is ramped down and back up at the same rate, so half
* the difference of the two currents is the charge current and their mean
* the leakage. The current that holds blb0 still gives their coupling.
.param bias   = 0
.param t_ramp = 20n
.csparam vdc      = {vdd}
.csparam t_ramp_c = {t_ramp}

.include $ROOT/snapsense/model/decks/read_slice.inc
.include $ROOT/snapsense/model/decks/read_data.inc

vclk   clk   0  {vdd}
vse    se    0  0
vwl0   wl0   0  0
vbl0   bl0   0  pwl(0 {vdd} 1n {vdd} {1n + t_ramp} 0 {2n + t_ramp} 0 {2n + 2*t_ramp} {vdd})
vblb0  blb0  0  {vdd}

.control
set wr_singlescale
set wr_vecnames
compose levels values -0.3 0 0.3
let t_stop = 2*t_ramp_c + 3e-9
foreach index 0 1 2
  let bias_level = levels[$index]
  alterparam bias = $&bias_level
  reset
  tran 20p $&t_stop
  let into = -i(vbl0)
  let coupled = -i(vblb0)
  let level = v(bl0)
  wrdata bitline_charge_{$index}.dat level into coupled
end
.endc
