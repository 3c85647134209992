* snapsense macro_idd: supply current of the macro reading at 50 MHz and idle, without ripple

* ----------------------------------------------------------------------------
* macro_idd.sp
* Supply current of the macro, reading and idle
* ----------------------------------------------------------------------------

.param ripple_pp    = 0
.param ripple_delay = 0
.include $ROOT/build/stimulus/macro_idd_stimulus.inc
.include $ROOT/benches/macro_bench.inc

* forced calibration references
vref_hi  vref_hi_drive 0 {force_hi}
rref_hi  vref_hi_drive vref_hi 50
vref_lo  vref_lo_drive 0 {force_lo}
rref_lo  vref_lo_drive vref_lo 50

.control
save v(sel_fbb) v(sel_zbb) v(sel_rbb) i(vsupply)

* idle window after the last cycle
let t_idle_end = t_end + 200n
tran 200p $&t_idle_end

* bias check
meas tran sel_fbb_level find v(sel_fbb) at=$&t_bias_check
meas tran sel_zbb_level find v(sel_zbb) at=$&t_bias_check
meas tran sel_rbb_level find v(sel_rbb) at=$&t_bias_check
let bias_ok = ((sel_fbb_level gt vdc/2) eq (bias_target gt 0.1))
let bias_ok = bias_ok and ((sel_rbb_level gt vdc/2) eq (bias_target lt -0.1))
let bias_ok = bias_ok and ((sel_zbb_level gt vdc/2) eq (abs(bias_target) lt 0.1))
echo "bias_ok = $&bias_ok"
if bias_ok < 1
  echo "Error: selected bias differs from the corner's bin"
end

* current over the read cycles, every one a full 20 ns period
meas tran idd_avg avg i(vsupply) from=$&t_first to=$&t_end
let idd_ua = -1e6 * idd_avg
echo "idd_ua = $&idd_ua"

* idle current, clk low and inputs still, over the last 40 ns
* The supply current decays over about 100 ns after the last read, as the
* wells return to rest, so the window starts 160 ns after it. Each half is
* printed as well, and a drift between them means that it starts too soon.
let t_idle_from = t_end + 160n
let t_idle_mid = t_end + 180n
meas tran idle_avg avg i(vsupply) from=$&t_idle_from to=$&t_idle_end
meas tran idle_early avg i(vsupply) from=$&t_idle_from to=$&t_idle_mid
meas tran idle_late avg i(vsupply) from=$&t_idle_mid to=$&t_idle_end
let idle_na = -1e9 * idle_avg
let idle_early_na = -1e9 * idle_early
let idle_late_na = -1e9 * idle_late
echo "idle_na = $&idle_na"
echo "idle_early_na = $&idle_early_na"
echo "idle_late_na = $&idle_late_na"
.endc

.end
