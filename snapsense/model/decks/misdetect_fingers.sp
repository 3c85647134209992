* ----------------------------------------------------------------------------
* misdetect_fingers.sp
* Replica fingers with mismatch, one by one
* ----------------------------------------------------------------------------

* The header sets MC_MM_SWITCH to 0. ngspice takes the later value, so this
* line turns mismatch on for every finger below.
.param MC_MM_SWITCH = 1

* ----------------------------------------------------------------------------
* Supplies and rails
* ----------------------------------------------------------------------------

vfbb   vfbb_drive 0          0.3
rfbb   vfbb_drive vfbb       10
vpw    pw         0          0
vmon   mon        0          @vpre@

* ----------------------------------------------------------------------------
* Fingers
* ----------------------------------------------------------------------------

* Each finger has its own zero-volt source, the drain and source areas of an
* inner finger of the monitor, and the monitor's bias.
@fingers@

* ----------------------------------------------------------------------------
* Currents at the precharge level and below
* ----------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
dc vmon @sweep@
wrdata @table@ @columns@
.endc
