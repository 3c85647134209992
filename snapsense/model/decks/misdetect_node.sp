* ----------------------------------------------------------------------------
* misdetect_node.sp
* Monitor node charge on a falling and a rising ramp
* ----------------------------------------------------------------------------

* The node is as in the window: cal high, win low with both comparators
* sampling, the replica at its bias. Half the difference of the two ramps'
* currents leaves the charge alone, without the replica current.
.include @library@

* Nominal devices even in a mismatch sample, because the model draws the
* mismatch itself.
.param MC_MM_SWITCH = 0

* ----------------------------------------------------------------------------
* Supplies, rails and references
* ----------------------------------------------------------------------------

vdd      vdd           0        {vdd}
vload    vdd_load      0        {vdd}
vfbb     vfbb_drive    0        0.3
rfbb     vfbb_drive    vfbb     10
vpw      pw_drive      0        0
rpw      pw_drive      pw       10
vcal     cal_drive     0        {vdd}
rcal     cal_drive     cal      50
vpre     vpre_drive    0        @vpre@
rpre     vpre_drive    vpre     50
vref_hi  vref_hi_drive 0        @vref_hi@
rref_hi  vref_hi_drive vref_hi  50
vref_lo  vref_lo_drive 0        @vref_lo@
rref_lo  vref_lo_drive vref_lo  50
vwin     win_drive     0        0
rwin     win_drive     win      50

* ----------------------------------------------------------------------------
* Monitor node
* ----------------------------------------------------------------------------

vramp    ramp_drive    0        pwl(@ramp@)
rramp    ramp_drive    mon      50
xmon     mon cal vpre vfbb pw vdd 0 leak_monitor
cmon     mon           0        2f       ; wire estimate, 10 um to both comparators

xcmp_hi  mon vref_hi win cmp_hi vdd 0  dyn_comparator
xcmp_lo  mon vref_lo win cmp_lo vdd 0  dyn_comparator
ccmp_hi  cmp_hi        0        4f       ; wire estimate, 20 um to the logic
ccmp_lo  cmp_lo        0        4f
xload_hi cmp_hi 0 0 vdd_load vdd_load cmp_hi_b sky130_fd_sc_hd__inv_1
xload_lo cmp_lo 0 0 vdd_load vdd_load cmp_lo_b sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Ramps
* ----------------------------------------------------------------------------

.control
save v(mon) i(vramp)
set wr_singlescale
set wr_vecnames
tran @step@ @stop@
let current = -i(vramp)
wrdata @table@ v(mon) current
.endc
