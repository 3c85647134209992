* snapsense macro_idd: supply current of the macro reading at 50 MHz without ripple

* ----------------------------------------------------------------------------
* macro_idd.sp
* Average supply current of the macro while reading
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
tran 200p $&t_end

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
.endc

.end
