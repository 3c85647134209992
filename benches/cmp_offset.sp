cmp_offset: comparator input offset at both references by binary search from the monitor node
* ----------------------------------------------------------------------------
* cmp_offset.sp
* Comparator input offset at vref_hi and vref_lo
* ----------------------------------------------------------------------------

.include $ROOT/cells/leak_monitor.spice

.param vref_hi_level = 1.096
.param vref_lo_level = 0.871
.param mon_level     = 1.2
.param t_strobe      = 2n

.csparam vdc         = {vdd}
.csparam vref_hi_c   = {vref_hi_level}
.csparam vref_lo_c   = {vref_lo_level}
.csparam t_strobe_c  = {t_strobe}

* ----------------------------------------------------------------------------
* Supplies and rails
* ----------------------------------------------------------------------------

vdd      vdd           0        {vdd}
vfbb     vfbb_drive    0        0.3
rfbb     vfbb_drive    vfbb     10
vpw      pw_drive      0        0
rpw      pw_drive      pw       10

* ----------------------------------------------------------------------------
* Monitor node
* ----------------------------------------------------------------------------

* The monitor is held through its own precharge switch at the searched level,
* so the node keeps its capacitor, replica junctions and switch as in use.
* The replica current drops a little across the switch, so the offset is
* taken from v(mon) itself.
vcal     cal_drive     0        0
rcal     cal_drive     cal      50
vpre     vpre_drive    0        {mon_level}
rpre     vpre_drive    vpre     50
xmon     mon cal vpre vfbb pw vdd 0 leak_monitor
cmon     mon           0        2f       ; wire estimate, 10 um to both comparators

* ----------------------------------------------------------------------------
* References and strobe
* ----------------------------------------------------------------------------

vref_hi  vref_hi_drive 0        {vref_hi_level}
rref_hi  vref_hi_drive vref_hi  50
vref_lo  vref_lo_drive 0        {vref_lo_level}
rref_lo  vref_lo_drive vref_lo  50
vwin     win_drive     0        pwl(0 0 {t_strobe} 0 {t_strobe + 100p} {vdd})
rwin     win_drive     win      50

* ----------------------------------------------------------------------------
* Comparators and their loads
* ----------------------------------------------------------------------------

xcmp_hi  mon vref_hi win cmp_hi vdd 0  dyn_comparator
xcmp_lo  mon vref_lo win cmp_lo vdd 0  dyn_comparator
ccmp_hi  cmp_hi        0        4f       ; wire estimate, 20 um to the logic
ccmp_lo  cmp_lo        0        4f

vload    vdd_load      0        {vdd}
xload_hi cmp_hi 0 0 vdd_load vdd_load cmp_hi_b sky130_fd_sc_hd__inv_1
xload_lo cmp_lo 0 0 vdd_load vdd_load cmp_lo_b sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Binary search at each reference
* ----------------------------------------------------------------------------

.control
save v(mon) v(cmp_hi) v(cmp_lo)
let half = vdc/2

* Eleven halvings of 200 mV leave a 98 uV step, under a thirtieth of the
* 3.4 mV sigma limit.
foreach index 0 1
  if $index = 0
    set side = hi
    let reference = vref_hi_c
  else
    set side = lo
    let reference = vref_lo_c
  end
  let low = -0.1
  let high = 0.1
  repeat 11
    let middle = (low + high)/2
    let level = reference + middle
    alterparam mon_level = $&level
    reset
    tran 10p 5n
    let held = v(mon)[0]
    let out = v(cmp_$side)
    let decided = out[length(out) - 1]
    if decided > half
      let high = middle
    else
      let low = middle
    end
  end

  * offset against the node, not the source
  let drop = level - held
  let offset = 1000*((low + high)/2 - drop)
  echo "offset_{$side}_mv = $&offset"
end
.endc

.end
