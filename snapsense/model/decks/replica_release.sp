* ----------------------------------------------------------------------------
* replica_release.sp
* Replica bitline as the precharge lets go
* ----------------------------------------------------------------------------

* The clock rises with we high, so rwl stays low and rbl floats once the
* precharge is off. The precharge devices' gate overlap and channel charge
* then lift rbl above vdd, where the read's discharge starts.
.param bias   = {bin_bias}
.param t_edge = 100p
.csparam t_stop = 1.5n

* kit cells of the replica precharge and the timer
.include @library@
.include $ROOT/benches/timer_slice.inc

vsupply  supply_dc  0     {vdd}
rsupply  supply_dc  vdd   1
vpw      pw_drive   0     {bias}
rpw      pw_drive   pw    10        ; bias rail and selector switch
vclk     clk_drive  0     pwl(0 0 0.3e-9 0 {0.3e-9 + t_edge} {vdd})
rclk     clk_drive  clk   50
vwe      we_drive   0     {vdd}
rwe      we_drive   we    50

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
tran 5p $&t_stop
let rbl = v(rbl)
let supply = v(vdd)
let pre_b = v(xreplica.pre_b)
wrdata replica_release.dat rbl supply pre_b
.endc
