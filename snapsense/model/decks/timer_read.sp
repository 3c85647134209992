* ----------------------------------------------------------------------------
* timer_read.sp
* Nominal self-timed reads of the timer slice
* ----------------------------------------------------------------------------

* The reads of timer_mismatch.sp without mismatch, with the replica bitline
* and replica wordline saved. The default truncation tolerance leaves 70 ps
* steps through a read and put se 28 ps late at fs against a 20 ps step.
* trtol=1 lands within 1 ps of the 20 ps step in the run time of the default.
* rbl falls from vdd to the detector's trip in about 40 ps at tt, so the
* marks below hold every step from each clock edge to past se at 2 ps.
.option trtol=1
.param ripple_pp    = 0
.param ripple_delay = 0
* kit cells that the slice and its drivers place directly
.include @library@
.include @stimulus@
.include $ROOT/benches/timer_slice.inc
.include $ROOT/benches/supplies.inc

vin      vdd_in        0             {vdd}
@marks@

xdut vdd 0 vfbb vrbb clk a0 a1 a2 a3 a4 we din0 dout0
+ rst_n cal win vpre vref_hi vref_lo sel_fbb sel_zbb sel_rbb
+ timer_slice

* the set-reset latch starts at zero, so the read of a one moves dout
.ic v(xdut.xcore0.xsa_q)=0 v(xdut.xcore0.xsa_q_b)={vdd}

* ----------------------------------------------------------------------------
* Loads and forced calibration references
* ----------------------------------------------------------------------------

vload    vdd_load      0             {vdd}
xload0   dout0   0 0 vdd_load vdd_load dout0_load   sky130_fd_sc_hd__inv_1
xload8   sel_fbb 0 0 vdd_load vdd_load sel_fbb_load sky130_fd_sc_hd__inv_1
xload9   sel_zbb 0 0 vdd_load vdd_load sel_zbb_load sky130_fd_sc_hd__inv_1
xload10  sel_rbb 0 0 vdd_load vdd_load sel_rbb_load sky130_fd_sc_hd__inv_1
cdout0   dout0   0 5f     ; wire estimate, 25 um to the next stage
vref_hi  vref_hi_drive 0 {force_hi}
rref_hi  vref_hi_drive vref_hi 50
vref_lo  vref_lo_drive 0 {force_lo}
rref_lo  vref_lo_drive vref_lo 50

.control
save v(clk) v(we) v(a0) v(sel_fbb) v(sel_zbb) v(sel_rbb)
+ v(xdut.wle0) v(xdut.wlo0) v(xdut.wle15) v(xdut.wlo15) v(xdut.se0) v(dout0) v(expect0)
+ v(xdut.bl0) v(xdut.blb0) v(xdut.bl1) v(xdut.blb1) v(xdut.rbl) v(xdut.rwl)
set wr_singlescale
set wr_vecnames
tran 200p $&t_end

* bias check
meas tran sel_fbb_level find v(sel_fbb) at=$&t_bias_check
meas tran sel_zbb_level find v(sel_zbb) at=$&t_bias_check
meas tran sel_rbb_level find v(sel_rbb) at=$&t_bias_check
let bias_ok = ((sel_fbb_level gt vdc/2) eq (bias_target gt 0.1))
let bias_ok = bias_ok and ((sel_rbb_level gt vdc/2) eq (bias_target lt -0.1))
let bias_ok = bias_ok and ((sel_zbb_level gt vdc/2) eq (abs(bias_target) lt 0.1))
if bias_ok < 1
  echo "Error: selected bias differs from the corner's bin"
end

* signals under the readout's names
let wl = v(xdut.wle0) + v(xdut.wlo0) + v(xdut.wle15) + v(xdut.wlo15)
let se0 = v(xdut.se0)
let bl0 = v(xdut.bl0)
let bl1 = v(xdut.bl1)
let blb0 = v(xdut.blb0)
let blb1 = v(xdut.blb1)
let rbl = v(xdut.rbl)
let rwl = v(xdut.rwl)
wrdata timer_read.dat v(clk) v(we) v(a0) wl se0 v(dout0) v(expect0) bl0 bl1 blb0 blb1 rbl rwl
.endc
