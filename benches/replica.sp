replica: subthreshold current of the monitor replica at the calibration bias
* ----------------------------------------------------------------------------
* replica.sp
* Replica leakage per micron against monitor level
* ----------------------------------------------------------------------------

* Figures are taken at the window's bias, so no calibration runs here. The
* p-well sits at 0 V, the replica gate at the 0.3 V rail.

* The width must match the replica array in leak_monitor (16 fingers of 2 um).
.param width_um   = 32
.param vpre_level = 1.2
.param v_low      = 0.6

.csparam width_c  = {width_um}
.csparam vpre_c   = {vpre_level}
.csparam low_c    = {v_low}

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

* cal high opens the precharge switch. vpre is tied to mon, so the switch
* adds no current and the sweep source carries the replica current alone.
vcal   cal_drive  0     {vdd}
rcal   cal_drive  cal   50
vmon   mon        0     {vpre_level}
xmon   mon cal mon vfbb pw vdd 0 leak_monitor

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------

.control
save i(vmon)
let sweep_lo   = 0.4
let sweep_hi   = 1.3
let sweep_step = 0.02
dc vmon $&sweep_lo $&sweep_hi $&sweep_step

let per_um  = -i(vmon) / width_c * 1e9
let at_vpre = floor((vpre_c - sweep_lo) / sweep_step + 0.5)
let at_low  = floor((low_c - sweep_lo) / sweep_step + 0.5)
let current_vpre = per_um[at_vpre]
let current_low = per_um[at_low]
echo "current_na_per_um = $&current_vpre"
echo "current_low_na_per_um = $&current_low"
.endc

.end
