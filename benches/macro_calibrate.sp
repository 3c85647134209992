* snapsense macro_calibrate: bin decision and p-well bias of the macro with ripple

* ----------------------------------------------------------------------------
* macro_calibrate.sp
* Calibration of the macro from reset and recalibration
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

* The sequence of the slice's calibrate testbench: a calibration from reset,
* and for a die that latched forward bias a reset with cal low until the
* p-well has settled at zero bias, then a second calibration.
.param t_window    = 2u
.param t_cal1      = 20n
.param t_recal     = {t_cal1 + t_window + 400n}
.param t_reset2    = 300n
.param t_cal2      = {t_recal + t_reset2 + 50n}
.param t_settle    = 300n
.param recalibrate = {bin_bias > 0.1 ? 1 : 0}
.param t_stop      = {recalibrate > 0.5 ? t_cal2 + t_window + 5n + t_settle + 10n : t_recal}
.param ripple_pp   = 0.1

* Phase 0 puts a rising supply edge at each win rise, phase 1 a falling one.
.param phase        = 0
.param ripple_delay = {phase == 0 ? 9.95n : 4.95n}

.csparam t_cal1_c  = {t_cal1}
.csparam t_cal2_c  = {t_cal2}
.csparam window_c  = {t_window}
.csparam settle_c  = {t_settle}
.csparam t_end     = {t_stop}
.csparam recal_c   = {recalibrate}

.include $ROOT/benches/macro_bench.inc

* ----------------------------------------------------------------------------
* Calibration inputs and real references
* ----------------------------------------------------------------------------

* rst_n, cal and win reach the macro through kit inverters like every other
* input, so their sources run at the inverted levels.
vrst     rst_n_drive   0 pwl(0 {vdd} 5n {vdd} 5.1n 0
+                            {t_recal} 0 {t_recal+100p} {vdd}
+                            {t_recal+t_reset2} {vdd} {t_recal+t_reset2+100p} 0)
rrst     rst_n_drive   rst_n_b   50
xdrvrst  rst_n_b 0 0 vdd_in vdd_in rst_n  sky130_fd_sc_hd__inv_2
vcal     cal_drive     0 pwl(0 {vdd} {t_cal1} {vdd} {t_cal1+100p} 0
+                            {t_cal1+t_window+5n} 0 {t_cal1+t_window+5.1n} {vdd}
+                            {t_cal2} {vdd} {t_cal2+100p} 0
+                            {t_cal2+t_window+5n} 0 {t_cal2+t_window+5.1n} {vdd})
rcal     cal_drive     cal_b     50
xdrvcal  cal_b   0 0 vdd_in vdd_in cal    sky130_fd_sc_hd__inv_2
vwin     win_drive     0 pwl(0 {vdd} {t_cal1+t_window} {vdd} {t_cal1+t_window+100p} 0
+                            {t_cal1+t_window+20n} 0 {t_cal1+t_window+20.1n} {vdd}
+                            {t_cal2+t_window} {vdd} {t_cal2+t_window+100p} 0
+                            {t_cal2+t_window+20n} 0 {t_cal2+t_window+20.1n} {vdd})
rwin     win_drive     win_b     50
xdrvwin  win_b   0 0 vdd_in vdd_in win    sky130_fd_sc_hd__inv_2
vref_hi  vref_hi_drive 0 {vref_hi_level}
rref_hi  vref_hi_drive vref_hi   50
vref_lo  vref_lo_drive 0 {vref_lo_level}
rref_lo  vref_lo_drive vref_lo   50

* ----------------------------------------------------------------------------
* Idle access inputs
* ----------------------------------------------------------------------------

* clk low and every other input at zero, each through its own kit inverter
vhold    hold_drive    0 {vdd}
rclk     hold_drive    clk_b     50
xdrvclk  clk_b   0 0 vdd_in vdd_in clk    sky130_fd_sc_hd__inv_4
ra0      hold_drive    a0_b      50
xdrva0   a0_b    0 0 vdd_in vdd_in a0     sky130_fd_sc_hd__inv_2
ra1      hold_drive    a1_b      50
xdrva1   a1_b    0 0 vdd_in vdd_in a1     sky130_fd_sc_hd__inv_2
ra2      hold_drive    a2_b      50
xdrva2   a2_b    0 0 vdd_in vdd_in a2     sky130_fd_sc_hd__inv_2
ra3      hold_drive    a3_b      50
xdrva3   a3_b    0 0 vdd_in vdd_in a3     sky130_fd_sc_hd__inv_2
ra4      hold_drive    a4_b      50
xdrva4   a4_b    0 0 vdd_in vdd_in a4     sky130_fd_sc_hd__inv_2
rwe      hold_drive    we_b      50
xdrvwe   we_b    0 0 vdd_in vdd_in we     sky130_fd_sc_hd__inv_2
rdin0    hold_drive    din0_b    50
xdrvdin0 din0_b  0 0 vdd_in vdd_in din0   sky130_fd_sc_hd__inv_2
rdin1    hold_drive    din1_b    50
xdrvdin1 din1_b  0 0 vdd_in vdd_in din1   sky130_fd_sc_hd__inv_2
rdin2    hold_drive    din2_b    50
xdrvdin2 din2_b  0 0 vdd_in vdd_in din2   sky130_fd_sc_hd__inv_2
rdin3    hold_drive    din3_b    50
xdrvdin3 din3_b  0 0 vdd_in vdd_in din3   sky130_fd_sc_hd__inv_2
rdin4    hold_drive    din4_b    50
xdrvdin4 din4_b  0 0 vdd_in vdd_in din4   sky130_fd_sc_hd__inv_2
rdin5    hold_drive    din5_b    50
xdrvdin5 din5_b  0 0 vdd_in vdd_in din5   sky130_fd_sc_hd__inv_2
rdin6    hold_drive    din6_b    50
xdrvdin6 din6_b  0 0 vdd_in vdd_in din6   sky130_fd_sc_hd__inv_2
rdin7    hold_drive    din7_b    50
xdrvdin7 din7_b  0 0 vdd_in vdd_in din7   sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------------
* Cell contents
* ----------------------------------------------------------------------------

* Every cell starts at a checkerboard, because the operating point of a
* symmetric cell without an initial condition can be its metastable point.
.ic v(xdut.xcol0.xr0.q)=0 v(xdut.xcol0.xr0.qb)={vdd}
.ic v(xdut.xcol1.xr0.q)={vdd} v(xdut.xcol1.xr0.qb)=0
.ic v(xdut.xcol2.xr0.q)=0 v(xdut.xcol2.xr0.qb)={vdd}
.ic v(xdut.xcol3.xr0.q)={vdd} v(xdut.xcol3.xr0.qb)=0
.ic v(xdut.xcol4.xr0.q)=0 v(xdut.xcol4.xr0.qb)={vdd}
.ic v(xdut.xcol5.xr0.q)={vdd} v(xdut.xcol5.xr0.qb)=0
.ic v(xdut.xcol6.xr0.q)=0 v(xdut.xcol6.xr0.qb)={vdd}
.ic v(xdut.xcol7.xr0.q)={vdd} v(xdut.xcol7.xr0.qb)=0
.ic v(xdut.xcol8.xr0.q)=0 v(xdut.xcol8.xr0.qb)={vdd}
.ic v(xdut.xcol9.xr0.q)={vdd} v(xdut.xcol9.xr0.qb)=0
.ic v(xdut.xcol10.xr0.q)=0 v(xdut.xcol10.xr0.qb)={vdd}
.ic v(xdut.xcol11.xr0.q)={vdd} v(xdut.xcol11.xr0.qb)=0
.ic v(xdut.xcol12.xr0.q)=0 v(xdut.xcol12.xr0.qb)={vdd}
.ic v(xdut.xcol13.xr0.q)={vdd} v(xdut.xcol13.xr0.qb)=0
.ic v(xdut.xcol14.xr0.q)=0 v(xdut.xcol14.xr0.qb)={vdd}
.ic v(xdut.xcol15.xr0.q)={vdd} v(xdut.xcol15.xr0.qb)=0
.ic v(xdut.xcol0.xr1.q)={vdd} v(xdut.xcol0.xr1.qb)=0
.ic v(xdut.xcol1.xr1.q)=0 v(xdut.xcol1.xr1.qb)={vdd}
.ic v(xdut.xcol2.xr1.q)={vdd} v(xdut.xcol2.xr1.qb)=0
.ic v(xdut.xcol3.xr1.q)=0 v(xdut.xcol3.xr1.qb)={vdd}
.ic v(xdut.xcol4.xr1.q)={vdd} v(xdut.xcol4.xr1.qb)=0
.ic v(xdut.xcol5.xr1.q)=0 v(xdut.xcol5.xr1.qb)={vdd}
.ic v(xdut.xcol6.xr1.q)={vdd} v(xdut.xcol6.xr1.qb)=0
.ic v(xdut.xcol7.xr1.q)=0 v(xdut.xcol7.xr1.qb)={vdd}
.ic v(xdut.xcol8.xr1.q)={vdd} v(xdut.xcol8.xr1.qb)=0
.ic v(xdut.xcol9.xr1.q)=0 v(xdut.xcol9.xr1.qb)={vdd}
.ic v(xdut.xcol10.xr1.q)={vdd} v(xdut.xcol10.xr1.qb)=0
.ic v(xdut.xcol11.xr1.q)=0 v(xdut.xcol11.xr1.qb)={vdd}
.ic v(xdut.xcol12.xr1.q)={vdd} v(xdut.xcol12.xr1.qb)=0
.ic v(xdut.xcol13.xr1.q)=0 v(xdut.xcol13.xr1.qb)={vdd}
.ic v(xdut.xcol14.xr1.q)={vdd} v(xdut.xcol14.xr1.qb)=0
.ic v(xdut.xcol15.xr1.q)=0 v(xdut.xcol15.xr1.qb)={vdd}
.ic v(xdut.xcol0.xr2.q)=0 v(xdut.xcol0.xr2.qb)={vdd}
.ic v(xdut.xcol1.xr2.q)={vdd} v(xdut.xcol1.xr2.qb)=0
.ic v(xdut.xcol2.xr2.q)=0 v(xdut.xcol2.xr2.qb)={vdd}
.ic v(xdut.xcol3.xr2.q)={vdd} v(xdut.xcol3.xr2.qb)=0
.ic v(xdut.xcol4.xr2.q)=0 v(xdut.xcol4.xr2.qb)={vdd}
.ic v(xdut.xcol5.xr2.q)={vdd} v(xdut.xcol5.xr2.qb)=0
.ic v(xdut.xcol6.xr2.q)=0 v(xdut.xcol6.xr2.qb)={vdd}
.ic v(xdut.xcol7.xr2.q)={vdd} v(xdut.xcol7.xr2.qb)=0
.ic v(xdut.xcol8.xr2.q)=0 v(xdut.xcol8.xr2.qb)={vdd}
.ic v(xdut.xcol9.xr2.q)={vdd} v(xdut.xcol9.xr2.qb)=0
.ic v(xdut.xcol10.xr2.q)=0 v(xdut.xcol10.xr2.qb)={vdd}
.ic v(xdut.xcol11.xr2.q)={vdd} v(xdut.xcol11.xr2.qb)=0
.ic v(xdut.xcol12.xr2.q)=0 v(xdut.xcol12.xr2.qb)={vdd}
.ic v(xdut.xcol13.xr2.q)={vdd} v(xdut.xcol13.xr2.qb)=0
.ic v(xdut.xcol14.xr2.q)=0 v(xdut.xcol14.xr2.qb)={vdd}
.ic v(xdut.xcol15.xr2.q)={vdd} v(xdut.xcol15.xr2.qb)=0
.ic v(xdut.xcol0.xr3.q)={vdd} v(xdut.xcol0.xr3.qb)=0
.ic v(xdut.xcol1.xr3.q)=0 v(xdut.xcol1.xr3.qb)={vdd}
.ic v(xdut.xcol2.xr3.q)={vdd} v(xdut.xcol2.xr3.qb)=0
.ic v(xdut.xcol3.xr3.q)=0 v(xdut.xcol3.xr3.qb)={vdd}
.ic v(xdut.xcol4.xr3.q)={vdd} v(xdut.xcol4.xr3.qb)=0
.ic v(xdut.xcol5.xr3.q)=0 v(xdut.xcol5.xr3.qb)={vdd}
.ic v(xdut.xcol6.xr3.q)={vdd} v(xdut.xcol6.xr3.qb)=0
.ic v(xdut.xcol7.xr3.q)=0 v(xdut.xcol7.xr3.qb)={vdd}
.ic v(xdut.xcol8.xr3.q)={vdd} v(xdut.xcol8.xr3.qb)=0
.ic v(xdut.xcol9.xr3.q)=0 v(xdut.xcol9.xr3.qb)={vdd}
.ic v(xdut.xcol10.xr3.q)={vdd} v(xdut.xcol10.xr3.qb)=0
.ic v(xdut.xcol11.xr3.q)=0 v(xdut.xcol11.xr3.qb)={vdd}
.ic v(xdut.xcol12.xr3.q)={vdd} v(xdut.xcol12.xr3.qb)=0
.ic v(xdut.xcol13.xr3.q)=0 v(xdut.xcol13.xr3.qb)={vdd}
.ic v(xdut.xcol14.xr3.q)={vdd} v(xdut.xcol14.xr3.qb)=0
.ic v(xdut.xcol15.xr3.q)=0 v(xdut.xcol15.xr3.qb)={vdd}
.ic v(xdut.xcol0.xr4.q)=0 v(xdut.xcol0.xr4.qb)={vdd}
.ic v(xdut.xcol1.xr4.q)={vdd} v(xdut.xcol1.xr4.qb)=0
.ic v(xdut.xcol2.xr4.q)=0 v(xdut.xcol2.xr4.qb)={vdd}
.ic v(xdut.xcol3.xr4.q)={vdd} v(xdut.xcol3.xr4.qb)=0
.ic v(xdut.xcol4.xr4.q)=0 v(xdut.xcol4.xr4.qb)={vdd}
.ic v(xdut.xcol5.xr4.q)={vdd} v(xdut.xcol5.xr4.qb)=0
.ic v(xdut.xcol6.xr4.q)=0 v(xdut.xcol6.xr4.qb)={vdd}
.ic v(xdut.xcol7.xr4.q)={vdd} v(xdut.xcol7.xr4.qb)=0
.ic v(xdut.xcol8.xr4.q)=0 v(xdut.xcol8.xr4.qb)={vdd}
.ic v(xdut.xcol9.xr4.q)={vdd} v(xdut.xcol9.xr4.qb)=0
.ic v(xdut.xcol10.xr4.q)=0 v(xdut.xcol10.xr4.qb)={vdd}
.ic v(xdut.xcol11.xr4.q)={vdd} v(xdut.xcol11.xr4.qb)=0
.ic v(xdut.xcol12.xr4.q)=0 v(xdut.xcol12.xr4.qb)={vdd}
.ic v(xdut.xcol13.xr4.q)={vdd} v(xdut.xcol13.xr4.qb)=0
.ic v(xdut.xcol14.xr4.q)=0 v(xdut.xcol14.xr4.qb)={vdd}
.ic v(xdut.xcol15.xr4.q)={vdd} v(xdut.xcol15.xr4.qb)=0
.ic v(xdut.xcol0.xr5.q)={vdd} v(xdut.xcol0.xr5.qb)=0
.ic v(xdut.xcol1.xr5.q)=0 v(xdut.xcol1.xr5.qb)={vdd}
.ic v(xdut.xcol2.xr5.q)={vdd} v(xdut.xcol2.xr5.qb)=0
.ic v(xdut.xcol3.xr5.q)=0 v(xdut.xcol3.xr5.qb)={vdd}
.ic v(xdut.xcol4.xr5.q)={vdd} v(xdut.xcol4.xr5.qb)=0
.ic v(xdut.xcol5.xr5.q)=0 v(xdut.xcol5.xr5.qb)={vdd}
.ic v(xdut.xcol6.xr5.q)={vdd} v(xdut.xcol6.xr5.qb)=0
.ic v(xdut.xcol7.xr5.q)=0 v(xdut.xcol7.xr5.qb)={vdd}
.ic v(xdut.xcol8.xr5.q)={vdd} v(xdut.xcol8.xr5.qb)=0
.ic v(xdut.xcol9.xr5.q)=0 v(xdut.xcol9.xr5.qb)={vdd}
.ic v(xdut.xcol10.xr5.q)={vdd} v(xdut.xcol10.xr5.qb)=0
.ic v(xdut.xcol11.xr5.q)=0 v(xdut.xcol11.xr5.qb)={vdd}
.ic v(xdut.xcol12.xr5.q)={vdd} v(xdut.xcol12.xr5.qb)=0
.ic v(xdut.xcol13.xr5.q)=0 v(xdut.xcol13.xr5.qb)={vdd}
.ic v(xdut.xcol14.xr5.q)={vdd} v(xdut.xcol14.xr5.qb)=0
.ic v(xdut.xcol15.xr5.q)=0 v(xdut.xcol15.xr5.qb)={vdd}
.ic v(xdut.xcol0.xr6.q)=0 v(xdut.xcol0.xr6.qb)={vdd}
.ic v(xdut.xcol1.xr6.q)={vdd} v(xdut.xcol1.xr6.qb)=0
.ic v(xdut.xcol2.xr6.q)=0 v(xdut.xcol2.xr6.qb)={vdd}
.ic v(xdut.xcol3.xr6.q)={vdd} v(xdut.xcol3.xr6.qb)=0
.ic v(xdut.xcol4.xr6.q)=0 v(xdut.xcol4.xr6.qb)={vdd}
.ic v(xdut.xcol5.xr6.q)={vdd} v(xdut.xcol5.xr6.qb)=0
.ic v(xdut.xcol6.xr6.q)=0 v(xdut.xcol6.xr6.qb)={vdd}
.ic v(xdut.xcol7.xr6.q)={vdd} v(xdut.xcol7.xr6.qb)=0
.ic v(xdut.xcol8.xr6.q)=0 v(xdut.xcol8.xr6.qb)={vdd}
.ic v(xdut.xcol9.xr6.q)={vdd} v(xdut.xcol9.xr6.qb)=0
.ic v(xdut.xcol10.xr6.q)=0 v(xdut.xcol10.xr6.qb)={vdd}
.ic v(xdut.xcol11.xr6.q)={vdd} v(xdut.xcol11.xr6.qb)=0
.ic v(xdut.xcol12.xr6.q)=0 v(xdut.xcol12.xr6.qb)={vdd}
.ic v(xdut.xcol13.xr6.q)={vdd} v(xdut.xcol13.xr6.qb)=0
.ic v(xdut.xcol14.xr6.q)=0 v(xdut.xcol14.xr6.qb)={vdd}
.ic v(xdut.xcol15.xr6.q)={vdd} v(xdut.xcol15.xr6.qb)=0
.ic v(xdut.xcol0.xr7.q)={vdd} v(xdut.xcol0.xr7.qb)=0
.ic v(xdut.xcol1.xr7.q)=0 v(xdut.xcol1.xr7.qb)={vdd}
.ic v(xdut.xcol2.xr7.q)={vdd} v(xdut.xcol2.xr7.qb)=0
.ic v(xdut.xcol3.xr7.q)=0 v(xdut.xcol3.xr7.qb)={vdd}
.ic v(xdut.xcol4.xr7.q)={vdd} v(xdut.xcol4.xr7.qb)=0
.ic v(xdut.xcol5.xr7.q)=0 v(xdut.xcol5.xr7.qb)={vdd}
.ic v(xdut.xcol6.xr7.q)={vdd} v(xdut.xcol6.xr7.qb)=0
.ic v(xdut.xcol7.xr7.q)=0 v(xdut.xcol7.xr7.qb)={vdd}
.ic v(xdut.xcol8.xr7.q)={vdd} v(xdut.xcol8.xr7.qb)=0
.ic v(xdut.xcol9.xr7.q)=0 v(xdut.xcol9.xr7.qb)={vdd}
.ic v(xdut.xcol10.xr7.q)={vdd} v(xdut.xcol10.xr7.qb)=0
.ic v(xdut.xcol11.xr7.q)=0 v(xdut.xcol11.xr7.qb)={vdd}
.ic v(xdut.xcol12.xr7.q)={vdd} v(xdut.xcol12.xr7.qb)=0
.ic v(xdut.xcol13.xr7.q)=0 v(xdut.xcol13.xr7.qb)={vdd}
.ic v(xdut.xcol14.xr7.q)={vdd} v(xdut.xcol14.xr7.qb)=0
.ic v(xdut.xcol15.xr7.q)=0 v(xdut.xcol15.xr7.qb)={vdd}
.ic v(xdut.xcol0.xr8.q)=0 v(xdut.xcol0.xr8.qb)={vdd}
.ic v(xdut.xcol1.xr8.q)={vdd} v(xdut.xcol1.xr8.qb)=0
.ic v(xdut.xcol2.xr8.q)=0 v(xdut.xcol2.xr8.qb)={vdd}
.ic v(xdut.xcol3.xr8.q)={vdd} v(xdut.xcol3.xr8.qb)=0
.ic v(xdut.xcol4.xr8.q)=0 v(xdut.xcol4.xr8.qb)={vdd}
.ic v(xdut.xcol5.xr8.q)={vdd} v(xdut.xcol5.xr8.qb)=0
.ic v(xdut.xcol6.xr8.q)=0 v(xdut.xcol6.xr8.qb)={vdd}
.ic v(xdut.xcol7.xr8.q)={vdd} v(xdut.xcol7.xr8.qb)=0
.ic v(xdut.xcol8.xr8.q)=0 v(xdut.xcol8.xr8.qb)={vdd}
.ic v(xdut.xcol9.xr8.q)={vdd} v(xdut.xcol9.xr8.qb)=0
.ic v(xdut.xcol10.xr8.q)=0 v(xdut.xcol10.xr8.qb)={vdd}
.ic v(xdut.xcol11.xr8.q)={vdd} v(xdut.xcol11.xr8.qb)=0
.ic v(xdut.xcol12.xr8.q)=0 v(xdut.xcol12.xr8.qb)={vdd}
.ic v(xdut.xcol13.xr8.q)={vdd} v(xdut.xcol13.xr8.qb)=0
.ic v(xdut.xcol14.xr8.q)=0 v(xdut.xcol14.xr8.qb)={vdd}
.ic v(xdut.xcol15.xr8.q)={vdd} v(xdut.xcol15.xr8.qb)=0
.ic v(xdut.xcol0.xr9.q)={vdd} v(xdut.xcol0.xr9.qb)=0
.ic v(xdut.xcol1.xr9.q)=0 v(xdut.xcol1.xr9.qb)={vdd}
.ic v(xdut.xcol2.xr9.q)={vdd} v(xdut.xcol2.xr9.qb)=0
.ic v(xdut.xcol3.xr9.q)=0 v(xdut.xcol3.xr9.qb)={vdd}
.ic v(xdut.xcol4.xr9.q)={vdd} v(xdut.xcol4.xr9.qb)=0
.ic v(xdut.xcol5.xr9.q)=0 v(xdut.xcol5.xr9.qb)={vdd}
.ic v(xdut.xcol6.xr9.q)={vdd} v(xdut.xcol6.xr9.qb)=0
.ic v(xdut.xcol7.xr9.q)=0 v(xdut.xcol7.xr9.qb)={vdd}
.ic v(xdut.xcol8.xr9.q)={vdd} v(xdut.xcol8.xr9.qb)=0
.ic v(xdut.xcol9.xr9.q)=0 v(xdut.xcol9.xr9.qb)={vdd}
.ic v(xdut.xcol10.xr9.q)={vdd} v(xdut.xcol10.xr9.qb)=0
.ic v(xdut.xcol11.xr9.q)=0 v(xdut.xcol11.xr9.qb)={vdd}
.ic v(xdut.xcol12.xr9.q)={vdd} v(xdut.xcol12.xr9.qb)=0
.ic v(xdut.xcol13.xr9.q)=0 v(xdut.xcol13.xr9.qb)={vdd}
.ic v(xdut.xcol14.xr9.q)={vdd} v(xdut.xcol14.xr9.qb)=0
.ic v(xdut.xcol15.xr9.q)=0 v(xdut.xcol15.xr9.qb)={vdd}
.ic v(xdut.xcol0.xr10.q)=0 v(xdut.xcol0.xr10.qb)={vdd}
.ic v(xdut.xcol1.xr10.q)={vdd} v(xdut.xcol1.xr10.qb)=0
.ic v(xdut.xcol2.xr10.q)=0 v(xdut.xcol2.xr10.qb)={vdd}
.ic v(xdut.xcol3.xr10.q)={vdd} v(xdut.xcol3.xr10.qb)=0
.ic v(xdut.xcol4.xr10.q)=0 v(xdut.xcol4.xr10.qb)={vdd}
.ic v(xdut.xcol5.xr10.q)={vdd} v(xdut.xcol5.xr10.qb)=0
.ic v(xdut.xcol6.xr10.q)=0 v(xdut.xcol6.xr10.qb)={vdd}
.ic v(xdut.xcol7.xr10.q)={vdd} v(xdut.xcol7.xr10.qb)=0
.ic v(xdut.xcol8.xr10.q)=0 v(xdut.xcol8.xr10.qb)={vdd}
.ic v(xdut.xcol9.xr10.q)={vdd} v(xdut.xcol9.xr10.qb)=0
.ic v(xdut.xcol10.xr10.q)=0 v(xdut.xcol10.xr10.qb)={vdd}
.ic v(xdut.xcol11.xr10.q)={vdd} v(xdut.xcol11.xr10.qb)=0
.ic v(xdut.xcol12.xr10.q)=0 v(xdut.xcol12.xr10.qb)={vdd}
.ic v(xdut.xcol13.xr10.q)={vdd} v(xdut.xcol13.xr10.qb)=0
.ic v(xdut.xcol14.xr10.q)=0 v(xdut.xcol14.xr10.qb)={vdd}
.ic v(xdut.xcol15.xr10.q)={vdd} v(xdut.xcol15.xr10.qb)=0
.ic v(xdut.xcol0.xr11.q)={vdd} v(xdut.xcol0.xr11.qb)=0
.ic v(xdut.xcol1.xr11.q)=0 v(xdut.xcol1.xr11.qb)={vdd}
.ic v(xdut.xcol2.xr11.q)={vdd} v(xdut.xcol2.xr11.qb)=0
.ic v(xdut.xcol3.xr11.q)=0 v(xdut.xcol3.xr11.qb)={vdd}
.ic v(xdut.xcol4.xr11.q)={vdd} v(xdut.xcol4.xr11.qb)=0
.ic v(xdut.xcol5.xr11.q)=0 v(xdut.xcol5.xr11.qb)={vdd}
.ic v(xdut.xcol6.xr11.q)={vdd} v(xdut.xcol6.xr11.qb)=0
.ic v(xdut.xcol7.xr11.q)=0 v(xdut.xcol7.xr11.qb)={vdd}
.ic v(xdut.xcol8.xr11.q)={vdd} v(xdut.xcol8.xr11.qb)=0
.ic v(xdut.xcol9.xr11.q)=0 v(xdut.xcol9.xr11.qb)={vdd}
.ic v(xdut.xcol10.xr11.q)={vdd} v(xdut.xcol10.xr11.qb)=0
.ic v(xdut.xcol11.xr11.q)=0 v(xdut.xcol11.xr11.qb)={vdd}
.ic v(xdut.xcol12.xr11.q)={vdd} v(xdut.xcol12.xr11.qb)=0
.ic v(xdut.xcol13.xr11.q)=0 v(xdut.xcol13.xr11.qb)={vdd}
.ic v(xdut.xcol14.xr11.q)={vdd} v(xdut.xcol14.xr11.qb)=0
.ic v(xdut.xcol15.xr11.q)=0 v(xdut.xcol15.xr11.qb)={vdd}
.ic v(xdut.xcol0.xr12.q)=0 v(xdut.xcol0.xr12.qb)={vdd}
.ic v(xdut.xcol1.xr12.q)={vdd} v(xdut.xcol1.xr12.qb)=0
.ic v(xdut.xcol2.xr12.q)=0 v(xdut.xcol2.xr12.qb)={vdd}
.ic v(xdut.xcol3.xr12.q)={vdd} v(xdut.xcol3.xr12.qb)=0
.ic v(xdut.xcol4.xr12.q)=0 v(xdut.xcol4.xr12.qb)={vdd}
.ic v(xdut.xcol5.xr12.q)={vdd} v(xdut.xcol5.xr12.qb)=0
.ic v(xdut.xcol6.xr12.q)=0 v(xdut.xcol6.xr12.qb)={vdd}
.ic v(xdut.xcol7.xr12.q)={vdd} v(xdut.xcol7.xr12.qb)=0
.ic v(xdut.xcol8.xr12.q)=0 v(xdut.xcol8.xr12.qb)={vdd}
.ic v(xdut.xcol9.xr12.q)={vdd} v(xdut.xcol9.xr12.qb)=0
.ic v(xdut.xcol10.xr12.q)=0 v(xdut.xcol10.xr12.qb)={vdd}
.ic v(xdut.xcol11.xr12.q)={vdd} v(xdut.xcol11.xr12.qb)=0
.ic v(xdut.xcol12.xr12.q)=0 v(xdut.xcol12.xr12.qb)={vdd}
.ic v(xdut.xcol13.xr12.q)={vdd} v(xdut.xcol13.xr12.qb)=0
.ic v(xdut.xcol14.xr12.q)=0 v(xdut.xcol14.xr12.qb)={vdd}
.ic v(xdut.xcol15.xr12.q)={vdd} v(xdut.xcol15.xr12.qb)=0
.ic v(xdut.xcol0.xr13.q)={vdd} v(xdut.xcol0.xr13.qb)=0
.ic v(xdut.xcol1.xr13.q)=0 v(xdut.xcol1.xr13.qb)={vdd}
.ic v(xdut.xcol2.xr13.q)={vdd} v(xdut.xcol2.xr13.qb)=0
.ic v(xdut.xcol3.xr13.q)=0 v(xdut.xcol3.xr13.qb)={vdd}
.ic v(xdut.xcol4.xr13.q)={vdd} v(xdut.xcol4.xr13.qb)=0
.ic v(xdut.xcol5.xr13.q)=0 v(xdut.xcol5.xr13.qb)={vdd}
.ic v(xdut.xcol6.xr13.q)={vdd} v(xdut.xcol6.xr13.qb)=0
.ic v(xdut.xcol7.xr13.q)=0 v(xdut.xcol7.xr13.qb)={vdd}
.ic v(xdut.xcol8.xr13.q)={vdd} v(xdut.xcol8.xr13.qb)=0
.ic v(xdut.xcol9.xr13.q)=0 v(xdut.xcol9.xr13.qb)={vdd}
.ic v(xdut.xcol10.xr13.q)={vdd} v(xdut.xcol10.xr13.qb)=0
.ic v(xdut.xcol11.xr13.q)=0 v(xdut.xcol11.xr13.qb)={vdd}
.ic v(xdut.xcol12.xr13.q)={vdd} v(xdut.xcol12.xr13.qb)=0
.ic v(xdut.xcol13.xr13.q)=0 v(xdut.xcol13.xr13.qb)={vdd}
.ic v(xdut.xcol14.xr13.q)={vdd} v(xdut.xcol14.xr13.qb)=0
.ic v(xdut.xcol15.xr13.q)=0 v(xdut.xcol15.xr13.qb)={vdd}
.ic v(xdut.xcol0.xr14.q)=0 v(xdut.xcol0.xr14.qb)={vdd}
.ic v(xdut.xcol1.xr14.q)={vdd} v(xdut.xcol1.xr14.qb)=0
.ic v(xdut.xcol2.xr14.q)=0 v(xdut.xcol2.xr14.qb)={vdd}
.ic v(xdut.xcol3.xr14.q)={vdd} v(xdut.xcol3.xr14.qb)=0
.ic v(xdut.xcol4.xr14.q)=0 v(xdut.xcol4.xr14.qb)={vdd}
.ic v(xdut.xcol5.xr14.q)={vdd} v(xdut.xcol5.xr14.qb)=0
.ic v(xdut.xcol6.xr14.q)=0 v(xdut.xcol6.xr14.qb)={vdd}
.ic v(xdut.xcol7.xr14.q)={vdd} v(xdut.xcol7.xr14.qb)=0
.ic v(xdut.xcol8.xr14.q)=0 v(xdut.xcol8.xr14.qb)={vdd}
.ic v(xdut.xcol9.xr14.q)={vdd} v(xdut.xcol9.xr14.qb)=0
.ic v(xdut.xcol10.xr14.q)=0 v(xdut.xcol10.xr14.qb)={vdd}
.ic v(xdut.xcol11.xr14.q)={vdd} v(xdut.xcol11.xr14.qb)=0
.ic v(xdut.xcol12.xr14.q)=0 v(xdut.xcol12.xr14.qb)={vdd}
.ic v(xdut.xcol13.xr14.q)={vdd} v(xdut.xcol13.xr14.qb)=0
.ic v(xdut.xcol14.xr14.q)=0 v(xdut.xcol14.xr14.qb)={vdd}
.ic v(xdut.xcol15.xr14.q)={vdd} v(xdut.xcol15.xr14.qb)=0
.ic v(xdut.xcol0.xr15.q)={vdd} v(xdut.xcol0.xr15.qb)=0
.ic v(xdut.xcol1.xr15.q)=0 v(xdut.xcol1.xr15.qb)={vdd}
.ic v(xdut.xcol2.xr15.q)={vdd} v(xdut.xcol2.xr15.qb)=0
.ic v(xdut.xcol3.xr15.q)=0 v(xdut.xcol3.xr15.qb)={vdd}
.ic v(xdut.xcol4.xr15.q)={vdd} v(xdut.xcol4.xr15.qb)=0
.ic v(xdut.xcol5.xr15.q)=0 v(xdut.xcol5.xr15.qb)={vdd}
.ic v(xdut.xcol6.xr15.q)={vdd} v(xdut.xcol6.xr15.qb)=0
.ic v(xdut.xcol7.xr15.q)=0 v(xdut.xcol7.xr15.qb)={vdd}
.ic v(xdut.xcol8.xr15.q)={vdd} v(xdut.xcol8.xr15.qb)=0
.ic v(xdut.xcol9.xr15.q)=0 v(xdut.xcol9.xr15.qb)={vdd}
.ic v(xdut.xcol10.xr15.q)={vdd} v(xdut.xcol10.xr15.qb)=0
.ic v(xdut.xcol11.xr15.q)=0 v(xdut.xcol11.xr15.qb)={vdd}
.ic v(xdut.xcol12.xr15.q)={vdd} v(xdut.xcol12.xr15.qb)=0
.ic v(xdut.xcol13.xr15.q)=0 v(xdut.xcol13.xr15.qb)={vdd}
.ic v(xdut.xcol14.xr15.q)={vdd} v(xdut.xcol14.xr15.qb)=0
.ic v(xdut.xcol15.xr15.q)=0 v(xdut.xcol15.xr15.qb)={vdd}

.control
save v(xdut.pw) v(xdut.mon) i(vfbb) i(vrbb)
let worst = 0
let worst_recal = 0
foreach phase 0 1
  alterparam phase = $phase
  reset
  tran 0.5n $&t_end

  * p-well after each calibration, averaged over two ripple periods
  let t_read1 = t_cal1_c + window_c + 5n + settle_c
  let t_read2 = t_cal2_c + window_c + 5n + settle_c
  let t_read1_end = t_read1 + 20n
  let t_read2_end = t_read2 + 20n
  meas tran pwell_first avg v(xdut.pw) from=$&t_read1 to=$&t_read1_end
  echo "pwell_first_phase$phase = $&pwell_first"
  if $phase = 0
    let worst = pwell_first
  end
  if abs(pwell_first - bias_target) > abs(worst - bias_target)
    let worst = pwell_first
  end
  if recal_c > 0.5
    meas tran pwell_second avg v(xdut.pw) from=$&t_read2 to=$&t_read2_end
    echo "pwell_second_phase$phase = $&pwell_second"
    if $phase = 0
      let worst_recal = pwell_second
    end
    if abs(pwell_second - bias_target) > abs(worst_recal - bias_target)
      let worst_recal = pwell_second
    end
  end

  * monitor discharge over the first window
  let t_window_end = t_cal1_c + window_c - 0.5n
  meas tran mon_end find v(xdut.mon) at=$&t_window_end
  let discharge_mv = 1000 * (vpre_level_c - mon_end)
  echo "discharge_mv_phase$phase = $&discharge_mv"

  * charge drawn from each rail around the first cal fall
  let t_fall_from = t_cal1_c + window_c + 3n
  let t_fall_to = t_fall_from + 100n
  meas tran q_fbb integ i(vfbb) from=$&t_fall_from to=$&t_fall_to
  meas tran q_rbb integ i(vrbb) from=$&t_fall_from to=$&t_fall_to
  let q_fbb_fc = -1e15 * q_fbb
  let q_rbb_fc = -1e15 * q_rbb
  echo "rail_charge_fbb_fc_phase$phase = $&q_fbb_fc"
  echo "rail_charge_rbb_fc_phase$phase = $&q_rbb_fc"
end
echo "pwell_v = $&worst"
if recal_c > 0.5
  echo "pwell_recal_v = $&worst_recal"
end
.endc

.end
