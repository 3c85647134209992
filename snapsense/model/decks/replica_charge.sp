* ----------------------------------------------------------------------------
* replica_charge.sp
* Replica bitline charge and detector trip level
* ----------------------------------------------------------------------------

* The read's state ahead of the replica wordline: clock high, so the precharge
* is off, and we high, so rwl stays low. rbl is ramped down and back up as bl0
* is in bitline_charge.sp, with the timer's detector on it. The mux current
* gives the sense node's share of that load. A DC sweep of rbl then gives the
* detector's output against its input.
.param bias   = {bin_bias}
.param t_ramp = 20n
.csparam vdc      = {vdd}
.csparam t_ramp_c = {t_ramp}

* kit cells of the replica precharge and the timer
.include @library@
.include $ROOT/benches/timer_slice.inc

vsupply  supply_dc  0     {vdd}
rsupply  supply_dc  vdd   1
vpw      pw_drive   0     {bias}
rpw      pw_drive   pw    10        ; bias rail and selector switch
vclk     clk_drive  0     {vdd}
rclk     clk_drive  clk   50
vwe      we_drive   0     {vdd}
rwe      we_drive   we    50
vrbl     rbl        0     pwl(0 {vdd} 1n {vdd} {1n + t_ramp} 0 {2n + t_ramp} 0 {2n + 2*t_ramp} {vdd})

xreplica rbl rwl clk vdd 0 pw vdd replica_column
xtimer   clk we 0 rbl rwl wl_en se vdd 0 se_timer

* ----------------------------------------------------------------------------
* Timer outputs loaded as in timer_slice.inc
* ----------------------------------------------------------------------------

cwl_en   wl_en  0  12f    ; wire estimate, 60 um from the timer to the decoder
cse      se     0  9.8f   ; wire estimate, the seven 7 um segments of the se wire
xsel0    se vdd 0 se_load
xsel1    se vdd 0 se_load
xsel2    se vdd 0 se_load
xsel3    se vdd 0 se_load
xsel4    se vdd 0 se_load
xsel5    se vdd 0 se_load
xsel6    se vdd 0 se_load
xsel7    se vdd 0 se_load

.control
set wr_singlescale
set wr_vecnames
save all @m.xreplica.xmux.msky130_fd_pr__pfet_01v8[id]
let t_stop = 2*t_ramp_c + 3e-9
tran 20p $&t_stop
let into = -i(vrbl)
let level = v(rbl)
let mux = @m.xreplica.xmux.msky130_fd_pr__pfet_01v8[id]
let sense = v(xreplica.sense)
wrdata replica_charge.dat level into mux sense

let step = vdc/360
dc vrbl 0 $&vdc $&step
let detector = v(xtimer.det)
wrdata replica_trip.dat detector
.endc
