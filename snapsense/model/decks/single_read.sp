* ----------------------------------------------------------------------------
* single_read.sp
* One read of row 0, column 0, at the read timing
* ----------------------------------------------------------------------------

* Edges are placed by their 50% points. The precharge runs until the clock
* rises at t_clk.
.param bias   = {bin_bias}
.param t_clk  = 4n
.param t_wl   = {t_clk + wl_delay}
.param t_se   = {t_wl + sense_delay}
.param t_stop = {t_se + 2n}
.csparam t_stop_c = {t_stop}

.include $ROOT/snapsense/model/decks/read_slice.inc

vclk   clk_drive  0  pwl(0 0 {t_clk - edge/2} 0 {t_clk + edge/2} {vdd})
rclk   clk_drive  clk  50
vwl0   wl0_drive  0  pwl(0 0 {t_wl - edge/2} 0 {t_wl + edge/2} {vdd} {t_se - edge/2} {vdd} {t_se + edge/2} 0)
rwl0   wl0_drive  wl0  50
vse    se_drive   0  pwl(0 0 {t_se - edge/2} 0 {t_se + edge/2} {vdd})
rse    se_drive   se   50

.include $ROOT/snapsense/model/decks/read_data.inc

.control
set wr_singlescale
set wr_vecnames
save v(wl0) v(se) v(bl0) v(blb0) v(xcore.sa_p) v(xcore.sa_n) v(dout)
tran 5p $&t_stop_c
let wl = v(wl0)
let sense = v(se)
let bl = v(bl0)
let blb = v(blb0)
let sa_p = v(xcore.sa_p)
let sa_n = v(xcore.sa_n)
wrdata single_read.dat wl sense bl blb sa_p sa_n
.endc
