* ----------------------------------------------------------------------------
* core_charge.sp
* Charge of read_core at bl0, mux open and closed
* ----------------------------------------------------------------------------

* The read's state with the wordlines low: clock high and sense enable low.
* bl0 is ramped as in bitline_charge.sp, first with column 0 selected and
* then with column 1, which closes the mux of column 0 and holds its sense
* node on bl1. The first run is the core's share of the bitline load, and
* the difference of the two is the sense node behind the mux.
.param csel_level = 0
.param t_ramp     = 20n
.csparam vdc      = {vdd}
.csparam t_ramp_c = {t_ramp}

vsupply  vdd    0  {vdd}
vclk     clk    0  {vdd}
vse      se     0  0
vcsel    csel   0  {csel_level}
vbl0     bl0    0  pwl(0 {vdd} 1n {vdd} {1n + t_ramp} 0 {2n + t_ramp} 0 {2n + 2*t_ramp} {vdd})
vblb0    blb0   0  {vdd}
vbl1     bl1    0  {vdd}
vblb1    blb1   0  {vdd}

xcore    bl0 blb0 bl1 blb1 clk se csel dout vdd 0  read_core

cdout    dout   0  5f     ; wire estimate, 25 um to the next stage
vload    vdd_load 0 {vdd}
xload    dout 0 0 vdd_load vdd_load dout_load sky130_fd_sc_hd__inv_1

.control
set wr_singlescale
set wr_vecnames
let t_stop = 2*t_ramp_c + 3e-9
let selects = vector(2)*vdc
foreach index 0 1
  let select_level = selects[$index]
  alterparam csel_level = $&select_level
  reset
  tran 20p $&t_stop
  let into = -i(vbl0)
  let level = v(bl0)
  wrdata core_charge_{$index}.dat level into
end
.endc
