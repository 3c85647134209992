* snapsense rail_current: bias rail currents in each bin and charge at each bias change

* ----------------------------------------------------------------------------
* rail_current.sp
* Bias rail currents and bias change charges
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

* Three forced calibrations from reset, to FBB, ZBB and RBB, each held long
* enough to settle. rst_n returns FBB and RBB to zero bias. The supply has
* no ripple, so the steady figures are the DC loads of the rails.
.param ripple_pp    = 0
.param ripple_delay = 0
.param t_cal_fbb    = 10n
.param t_reset_fbb  = 200n
.param t_cal_zbb    = 320n
.param t_cal_rbb    = 420n
.param t_reset_rbb  = 620n
.param t_stop       = 720n
.param t_average    = 50n
.param t_charge     = 100n

.csparam t_cal_fbb_c   = {t_cal_fbb}
.csparam t_reset_fbb_c = {t_reset_fbb}
.csparam t_cal_zbb_c   = {t_cal_zbb}
.csparam t_cal_rbb_c   = {t_cal_rbb}
.csparam t_reset_rbb_c = {t_reset_rbb}
.csparam t_end         = {t_stop}
.csparam average_c     = {t_average}
.csparam charge_c      = {t_charge}

.include $ROOT/benches/snapsense_bench.inc

* ----------------------------------------------------------------------------
* Calibration inputs
* ----------------------------------------------------------------------------

* Forced references 0.3 V either side of vpre: both below for FBB, hi above
* and lo below for ZBB, both above for RBB. They change only while cal is low.
.param ref_below = {vpre_level - 0.3}
.param ref_above = {vpre_level + 0.3}

vrst   rst_n_drive 0 pwl(0 0 5n 0 5.1n {vdd}
+                        {t_reset_fbb} {vdd} {t_reset_fbb+100p} 0
+                        {t_cal_zbb-10n} 0 {t_cal_zbb-9.9n} {vdd}
+                        {t_reset_rbb} {vdd} {t_reset_rbb+100p} 0)
rrst   rst_n_drive rst_n 50
vcal   cal_drive   0 pwl(0 0
+                        {t_cal_fbb} 0 {t_cal_fbb+100p} {vdd} {t_cal_fbb+8n} {vdd} {t_cal_fbb+8.1n} 0
+                        {t_cal_zbb} 0 {t_cal_zbb+100p} {vdd} {t_cal_zbb+8n} {vdd} {t_cal_zbb+8.1n} 0
+                        {t_cal_rbb} 0 {t_cal_rbb+100p} {vdd} {t_cal_rbb+8n} {vdd} {t_cal_rbb+8.1n} 0)
rcal   cal_drive   cal   50
vwin   win_drive   0 pwl(0 0
+                        {t_cal_fbb+4n} 0 {t_cal_fbb+4.1n} {vdd} {t_cal_fbb+14n} {vdd} {t_cal_fbb+14.1n} 0
+                        {t_cal_zbb+4n} 0 {t_cal_zbb+4.1n} {vdd} {t_cal_zbb+14n} {vdd} {t_cal_zbb+14.1n} 0
+                        {t_cal_rbb+4n} 0 {t_cal_rbb+4.1n} {vdd} {t_cal_rbb+14n} {vdd} {t_cal_rbb+14.1n} 0)
rwin   win_drive   win   50
vref_hi  vref_hi_drive 0 pwl(0 {ref_below}
+                        {t_cal_zbb-70n} {ref_below} {t_cal_zbb-69n} {ref_above})
rref_hi  vref_hi_drive vref_hi 50
vref_lo  vref_lo_drive 0 pwl(0 {ref_below}
+                        {t_cal_rbb-10n} {ref_below} {t_cal_rbb-9n} {ref_above})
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

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

* Currents and charges are positive where the rail gives them to the circuit.
* The bench sets both ends of the temperature range itself, whatever the
* corner's own temperature.
.control
save v(xdut.pw) v(sel_fbb) v(sel_zbb) v(sel_rbb) i(vfbb) i(vrbb)
foreach celsius -40 85
  reset
  set temp = $celsius
  if $celsius < 0
    set tag = m40c
  else
    set tag = p85c
  end
  tran 50p $&t_end

  * steady windows, the last t_average before the next change
  let fbb_to = t_reset_fbb_c
  let zbb_to = t_cal_rbb_c - 10n
  let rbb_to = t_reset_rbb_c
  let fbb_from = fbb_to - average_c
  let zbb_from = zbb_to - average_c
  let rbb_from = rbb_to - average_c

  * bias check, each bin against its selector output
  meas tran sel_in_fbb find v(sel_fbb) at=$&fbb_from
  meas tran sel_in_zbb find v(sel_zbb) at=$&zbb_from
  meas tran sel_in_rbb find v(sel_rbb) at=$&rbb_from
  let bias_ok = (sel_in_fbb gt vdc/2) and (sel_in_zbb gt vdc/2) and (sel_in_rbb gt vdc/2)
  echo "bias_ok_$tag = $&bias_ok"
  if bias_ok < 1
    echo "Error: a forced calibration did not select its bias"
  end

  * p-well and rail currents in each bin
  foreach bin fbb zbb rbb
    let from = {$bin}_from
    let to = {$bin}_to
    meas tran pw_avg avg v(xdut.pw) from=$&from to=$&to
    meas tran fbb_avg avg i(vfbb) from=$&from to=$&to
    meas tran rbb_avg avg i(vrbb) from=$&from to=$&to
    let pw_mv = 1000 * pw_avg
    let fbb_na = -1e9 * fbb_avg
    let rbb_na = -1e9 * rbb_avg
    echo "pwell_mv_{$bin}_$tag = $&pw_mv"
    echo "vfbb_na_{$bin}_$tag = $&fbb_na"
    echo "vrbb_na_{$bin}_$tag = $&rbb_na"
  end

  * charge at each change, from 2 ns before it over t_charge
  let zbb_fbb_at = t_cal_fbb_c + 8n
  let fbb_zbb_at = t_reset_fbb_c
  let zbb_rbb_at = t_cal_rbb_c + 8n
  let rbb_zbb_at = t_reset_rbb_c
  foreach change zbb_fbb fbb_zbb zbb_rbb rbb_zbb
    let from = {$change}_at - 2n
    let to = from + charge_c
    meas tran fbb_int integ i(vfbb) from=$&from to=$&to
    meas tran rbb_int integ i(vrbb) from=$&from to=$&to
    let fbb_fc = -1e15 * fbb_int
    let rbb_fc = -1e15 * rbb_int
    echo "vfbb_fc_{$change}_$tag = $&fbb_fc"
    echo "vrbb_fc_{$change}_$tag = $&rbb_fc"
  end
  destroy all
end
.endc

.end
