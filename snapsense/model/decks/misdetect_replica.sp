* ----------------------------------------------------------------------------
* misdetect_replica.sp
* Replica current per micron of one die
* ----------------------------------------------------------------------------

* The die is set by the header. The replica sits in its own monitor, with
* the precharge source tied to mon so that the sweep source carries the
* replica current alone.
.csparam width_c = @width@

* Nominal devices even in a mismatch sample, because the model draws the
* mismatch itself.
.param MC_MM_SWITCH = 0

* ----------------------------------------------------------------------------
* Supplies and rails
* ----------------------------------------------------------------------------

vdd    vdd        0     {vdd}
vfbb   vfbb_drive 0     0.3
rfbb   vfbb_drive vfbb  10
vpw    pw         0     0

* ----------------------------------------------------------------------------
* Monitor under test
* ----------------------------------------------------------------------------

vcal   cal_drive  0     {vdd}
rcal   cal_drive  cal   50
vmon   mon        0     1.2
xmon   mon cal mon vfbb pw vdd 0 leak_monitor

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------

.control
save i(vmon)
set wr_singlescale
set wr_vecnames
dc vmon @sweep@
let current = -i(vmon) / width_c
wrdata @table@ current
.endc
