* snapsense calibrate: bin decision and p-well bias with ripple

* ----------------------------------------------------------------------------
* calibrate.sp
* Calibration from reset and recalibration, with ripple
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

* The first calibration starts from reset. The second starts from the bias
* that the first latched: rst_n is held low with cal low until the p-well has
* settled at zero bias, and only then does cal rise, so no p-well step reaches
* the released monitor. Only a die that latched forward bias is calibrated a
* second time, since the recalibration rows judge a move away from FBB.
.param t_window   = 2u
.param t_cal1     = 20n
.param t_recal    = {t_cal1 + t_window + 400n}
.param t_reset2   = 300n
.param t_cal2     = {t_recal + t_reset2 + 50n}
.param t_settle   = 300n
.param recalibrate = {bin_bias > 0.1 ? 1 : 0}
.param t_stop     = {recalibrate > 0.5 ? t_cal2 + t_window + 5n + t_settle + 10n : t_recal}
.param ripple_pp  = 0.1

* Phase 0 puts a rising supply edge at each win rise, phase 1 a falling one.
.param phase        = 0
.param ripple_delay = {phase == 0 ? 9.95n : 4.95n}

.csparam t_cal1_c  = {t_cal1}
.csparam t_cal2_c  = {t_cal2}
.csparam window_c  = {t_window}
.csparam settle_c  = {t_settle}
.csparam t_end     = {t_stop}
.csparam recal_c   = {recalibrate}

.include $ROOT/benches/snapsense_bench.inc

* ----------------------------------------------------------------------------
* Calibration inputs and real references
* ----------------------------------------------------------------------------

vrst   rst_n_drive 0 pwl(0 0 5n 0 5.1n {vdd}
+                        {t_recal} {vdd} {t_recal+100p} 0
+                        {t_recal+t_reset2} 0 {t_recal+t_reset2+100p} {vdd})
rrst   rst_n_drive rst_n 50
vcal   cal_drive   0 pwl(0 0 {t_cal1} 0 {t_cal1+100p} {vdd}
+                        {t_cal1+t_window+5n} {vdd} {t_cal1+t_window+5.1n} 0
+                        {t_cal2} 0 {t_cal2+100p} {vdd}
+                        {t_cal2+t_window+5n} {vdd} {t_cal2+t_window+5.1n} 0)
rcal   cal_drive   cal   50
vwin   win_drive   0 pwl(0 0 {t_cal1+t_window} 0 {t_cal1+t_window+100p} {vdd}
+                        {t_cal1+t_window+20n} {vdd} {t_cal1+t_window+20.1n} 0
+                        {t_cal2+t_window} 0 {t_cal2+t_window+100p} {vdd}
+                        {t_cal2+t_window+20n} {vdd} {t_cal2+t_window+20.1n} 0)
rwin   win_drive   win   50
vref_hi  vref_hi_drive 0 {vref_hi_level}
rref_hi  vref_hi_drive vref_hi 50
vref_lo  vref_lo_drive 0 {vref_lo_level}
rref_lo  vref_lo_drive vref_lo 50

* ----------------------------------------------------------------------------
* Idle read inputs
* ----------------------------------------------------------------------------

vidle  idle 0 0
rclk   idle clk  50
rse    idle se   50
rcsel  idle csel 50
rwe    idle we   50
rdin   idle din  50
rwl0   idle wl0  50
rwl1   idle wl1  50
rwl2   idle wl2  50
rwl3   idle wl3  50
rwl4   idle wl4  50
rwl5   idle wl5  50
rwl6   idle wl6  50
rwl7   idle wl7  50
rwl8   idle wl8  50
rwl9   idle wl9  50
rwl10  idle wl10 50
rwl11  idle wl11 50
rwl12  idle wl12 50
rwl13  idle wl13 50
rwl14  idle wl14 50
rwl15  idle wl15 50

.control
save v(xdut.pw) v(xdut.mon) i(vfbb) i(vrbb) i(vidle)
let worst = 0
let worst_recal = 0
foreach phase 0 1
  alterparam phase = $phase
  reset
  * Steps of at most 2 ns: at ss the bench took 105 s of CPU instead of
  * 144 s with steps of at most 0.5 ns, with the p-well after calibration
  * within 20 uV and the monitor's discharge within 0.06 mV (scratch runs of
  * one deck side by side).
  tran 0.5n $&t_end 0 2n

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
