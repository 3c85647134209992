core_resolve: 50 mV resolved to rail by read_core alone
* ----------------------------------------------------------------------------
* core_resolve.sp
* Resolve time of read_core from 50 mV
* ----------------------------------------------------------------------------

.param    vsig     = 0.05
.param    cbl      = 20f
.param    period   = 5n
.csparam  vdc      = {vdd}
.csparam  t_stop   = {3*period}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vvdd      vdd        0          {vdd}
vvss      vss        0          0

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* Three cycles with column 0 selected. Precharge while clk is low, the
* bitline step at 1.3 ns, sense enable at 2 ns. blb0 falls in the first and
* third cycles and bl0 in the second, so dout crosses its whole swing in the
* second and third.
vclk      clk_drv    0          pulse(0 {vdd} 1n 100p 100p 2.9n {period})
vse       se_drv     0          pulse(0 {vdd} 2n 100p 100p 1.9n {period})
vcsel     csel_drv   0          0
vbl0      bl0_drv    0          pwl(0 {vdd} {period+1.3n} {vdd} {period+1.4n} {vdd-vsig}
+                                   {period+4n} {vdd-vsig} {period+4.1n} {vdd})
vblb0     blb0_drv   0          pwl(0 {vdd} 1.3n {vdd} 1.4n {vdd-vsig} 4n {vdd-vsig} 4.1n {vdd}
+                                   {2*period+1.3n} {vdd} {2*period+1.4n} {vdd-vsig}
+                                   {2*period+4n} {vdd-vsig} {2*period+4.1n} {vdd})
vidle     idle_drv   0          {vdd}

rclk      clk_drv    clk        50
rse       se_drv     se         50
rcsel     csel_drv   csel       50
rbl0      bl0_drv    bl0        50
rblb0     blb0_drv   blb0       50
rbl1      idle_drv   bl1        50
rblb1     idle_drv   blb1       50

* bitline loads
cbl0      bl0        0          {cbl}
cblb0     blb0       0          {cbl}
cbl1      bl1        0          {cbl}
cblb1     blb1       0          {cbl}

* ----------------------------------------------------------------------------
* Device under test and its load
* ----------------------------------------------------------------------------

xcore     bl0 blb0 bl1 blb1 clk se csel dout vdd vss read_core
xload     dout vss vss vdd vdd load sky130_fd_sc_hd__inv_1
cdout     dout       0          5f  ; wire estimate to the next stage

* ----------------------------------------------------------------------------
* Resolve times
* ----------------------------------------------------------------------------

.control
save se dout
tran 5p $&t_stop 0 10p

let half   = vdc/2
let top    = 0.9*vdc
let bottom = 0.1*vdc

* second cycle, dout falls
meas tran enable_fall when v(se)=half rise=2
meas tran rail_fall when v(dout)=bottom fall=1 from=enable_fall
let resolve_fall = 1e12*(rail_fall - enable_fall)

* third cycle, dout rises
meas tran enable_rise when v(se)=half rise=3
meas tran rail_rise when v(dout)=top rise=1 from=enable_rise
let resolve_rise = 1e12*(rail_rise - enable_rise)

let worst = resolve_rise
if resolve_fall > worst
  let worst = resolve_fall
end

echo "resolve_rise_ps = $&resolve_rise"
echo "resolve_fall_ps = $&resolve_fall"
echo "resolve_ps = $&worst"
.endc

.end
