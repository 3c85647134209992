* ----------------------------------------------------------------------------
* misdetect_slope.sp
* Replica current against a gate offset
* ----------------------------------------------------------------------------

* The kit's mismatch moves the threshold alone, so a shift of the gate by a
* few mV stands for a threshold shift of the opposite sign.

* Nominal devices even in a mismatch sample, because the model draws the
* mismatch itself.
.param MC_MM_SWITCH = 0

* ----------------------------------------------------------------------------
* Supplies and rails
* ----------------------------------------------------------------------------

vdd    vdd        0          {vdd}
vfbb   vfbb_drive 0          0.3
rfbb   vfbb_drive vfbb       10
vshift gate       vfbb       0
vpw    pw         0          0

* ----------------------------------------------------------------------------
* Monitor under test
* ----------------------------------------------------------------------------

vcal   cal_drive  0          {vdd}
rcal   cal_drive  cal        50
vmon   mon        0          @vpre@
xmon   mon cal mon gate pw vdd 0 leak_monitor

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------

.control
save i(vmon)
set wr_singlescale
set wr_vecnames
dc vshift -@shift@ @shift@ @shift@
let current = -i(vmon)
wrdata @table@ current
.endc
