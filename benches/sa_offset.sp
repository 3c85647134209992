sa_offset: sense amplifier input offset by binary search through read_core
* ----------------------------------------------------------------------------
* sa_offset.sp
* Sense amplifier input offset by binary search
* ----------------------------------------------------------------------------

.include $ROOT/cells/read_core.spice

.csparam vdc    = {vdd}
.param   vin    = 0
.param   vcm    = {vdd - 0.075}
.param   cbl    = 20f
.param   t_start = 0

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vdd    vdd    0      {vdd}
vss    vss    0      0

* ----------------------------------------------------------------------------
* P-well bias
* ----------------------------------------------------------------------------

* The forced calibration of the p-well bias goes here. It must end before
* t_start, because every edge below is timed from it.

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* clock and sense enable
vclk   clk_drv   0   pwl(0 0 {t_start+1n} 0 {t_start+1.1n} {vdd})
rclk   clk_drv   clk  50
vse    se_drv    0   pwl(0 0 {t_start+2.05n} 0 {t_start+2.15n} {vdd})
rse    se_drv    se   50
vcsel  csel      0   0

* bitlines, read common mode with the search differential
vbl0   bl0_drv   0   pwl(0 {vdd} {t_start+1.2n} {vdd} {t_start+1.3n} {vcm + vin/2})
vblb0  blb0_drv  0   pwl(0 {vdd} {t_start+1.2n} {vdd} {t_start+1.3n} {vcm - vin/2})
vbl1   bl1_drv   0   {vdd}
vblb1  blb1_drv  0   {vdd}
rbl0   bl0_drv   bl0   50
rblb0  blb0_drv  blb0  50
rbl1   bl1_drv   bl1   50
rblb1  blb1_drv  blb1  50

* column loads
cbl0   bl0    0      {cbl}  ; column16 bitline, cells and wire
cblb0  blb0   0      {cbl}
cbl1   bl1    0      {cbl}
cblb1  blb1   0      {cbl}

* ----------------------------------------------------------------------------
* Device under test and its load
* ----------------------------------------------------------------------------

xcore  bl0 blb0 bl1 blb1 clk se csel dout vdd vss read_core
xload  dout vss vss vdd vdd dout_b sky130_fd_sc_hd__inv_1
cdout  dout   0      5f     ; wire estimate to the next stage

* ----------------------------------------------------------------------------
* Binary search
* ----------------------------------------------------------------------------

.control
save dout
let low  = -0.1
let high = 0.1
let half = vdc/2

* Fourteen halvings of 200 mV leave a 12 uV step. dout is read 4 ns after
* sense enable, because an input of a few mV is still resolving at 1.2 ns at
* ss, -40 C, and a late decision reads as offset.
repeat 14
  let middle = (low + high)/2
  alterparam vin = $&middle
  reset
  tran 10p 6n
  let decided = v(dout)[length(v(dout)) - 1]
  if decided > half
    let high = middle
  else
    let low = middle
  end
end

let offset = 1000*(low + high)/2
echo "offset_mv = $&offset"
.endc

.end
