* ----------------------------------------------------------------------------
* misdetect_offset.sp
* Offsets of one comparator pair on its own monitor
* ----------------------------------------------------------------------------

* The monitor is as in the circuit and held through its own precharge switch
* at the searched level, with both comparators on it and their loads. The
* offset is taken against v(mon) before the strobe, not against the source,
* because the replica current drops a little across the switch.
.include @library@
.param MC_MM_SWITCH = 1
.param mon_level    = @vref_hi@

.csparam vdc        = {vdd}
.csparam vref_hi_c  = @vref_hi@
.csparam vref_lo_c  = @vref_lo@
.csparam span_c     = @span@

* ----------------------------------------------------------------------------
* Supplies, rails, references and strobe
* ----------------------------------------------------------------------------

vdd      vdd           0        {vdd}
vload    vdd_load      0        {vdd}
vfbb     vfbb_drive    0        0.3
rfbb     vfbb_drive    vfbb     10
vpw      pw_drive      0        0
rpw      pw_drive      pw       10
vcal     cal_drive     0        0
rcal     cal_drive     cal      50
vref_hi  vref_hi_drive 0        @vref_hi@
rref_hi  vref_hi_drive vref_hi  50
vref_lo  vref_lo_drive 0        @vref_lo@
rref_lo  vref_lo_drive vref_lo  50
vwin     win_drive     0        pwl(0 0 @strobe@ 0 @strobe_end@ {vdd})
rwin     win_drive     win      50

* ----------------------------------------------------------------------------
* Monitor and comparators
* ----------------------------------------------------------------------------

vpre     vpre_drive    0        {mon_level}
rpre     vpre_drive    vpre     50
xmon     mon cal vpre vfbb pw vdd 0 leak_monitor
cmon     mon           0        2f       ; wire estimate, 10 um to both comparators

xcmp_hi  mon vref_hi win cmp_hi vdd 0  dyn_comparator
xcmp_lo  mon vref_lo win cmp_lo vdd 0  dyn_comparator
ccmp_hi  cmp_hi        0        4f       ; wire estimate, 20 um to the logic
ccmp_lo  cmp_lo        0        4f
xload_hi cmp_hi 0 0 vdd_load vdd_load cmp_hi_b sky130_fd_sc_hd__inv_1
xload_lo cmp_lo 0 0 vdd_load vdd_load cmp_lo_b sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Binary search at each reference
* ----------------------------------------------------------------------------

.control
save v(mon) v(cmp_hi) v(cmp_lo)
let half = vdc/2
let undecided = 0

foreach index 0 1
  if $index = 0
    set side = hi
    let reference = vref_hi_c
  else
    set side = lo
    let reference = vref_lo_c
  end
  let low = -span_c
  let high = span_c
  repeat @steps@
    let middle = (low + high)/2
    let level = reference + middle
    alter vpre dc = $&level
    tran @step@ @stop@ 0 @max_step@
    let held = v(mon)[0]
    let out = v(cmp_$side)
    let last = out[length(out) - 1]
    if abs(last - half) < 0.4*vdc
      let undecided = undecided + 1
    end
    if last > half
      let high = middle
    else
      let low = middle
    end
  end

  * offset against the node, not the source
  let offset = (low + high)/2 - (level - held)
  echo "offset_{$side} = $&offset"
end
echo "undecided = $&undecided"
.endc
