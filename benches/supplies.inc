* ----------------------------------------------------------------------------
* supplies.inc
* Supplies, bias rails and references of every testbench
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Calibration references
* ----------------------------------------------------------------------------

* vref_hi and vref_lo sit at the geometric means of the 2 us discharges of
* neighbouring bins at 27 C (ss 56 mV, tt 193 mV, ff 559 mV below vpre).
.param vpre_level    = 1.2
.param vref_hi_level = 1.096
.param vref_lo_level = 0.871

* A forced calibration puts each reference 0.3 V to one side of vpre, so the
* monitor still at vpre lands in the corner's bin with both comparators inside
* their input range.
.param force_hi      = {bin_bias > 0.1 ? vpre_level - 0.3 : vpre_level + 0.3}
.param force_lo      = {bin_bias < -0.1 ? vpre_level + 0.3 : vpre_level - 0.3}

.csparam vdc          = {vdd}
.csparam bias_target  = {bin_bias}
.csparam vpre_level_c = {vpre_level}

* ----------------------------------------------------------------------------
* Supply with ripple and bias rails
* ----------------------------------------------------------------------------

vsupply  supply_dc     0             {vdd}
vripple  supply_ripple supply_dc     pulse({-ripple_pp/2} {ripple_pp/2} {ripple_delay} 200p 200p 4.8n 10n)
rsupply  supply_ripple vdd           1
vfbb     vfbb_drive    0             0.3
rfbb     vfbb_drive    vfbb          10
vrbb     vrbb_drive    0             -0.3
rrbb     vrbb_drive    vrbb          10
vpre     vpre_drive    0             {vpre_level}
rpre     vpre_drive    vpre          50
