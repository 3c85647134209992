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

vfbb   vfbb_drive 0          0.3
rfbb   vfbb_drive vfbb       10
vshift gate       vfbb       0
vpw    pw         0          0

* ----------------------------------------------------------------------------
* Finger under test
* ----------------------------------------------------------------------------

* One finger as drawn in leak_monitor, gate on the rail through the shift, so
* the slope is the device's own whatever the monitor's wiring.
vmon   mon        0          @vpre@
xfinger mon gate 0 pw sky130_fd_pr__nfet_01v8 @finger@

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
