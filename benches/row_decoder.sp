row_decoder: divided wordlines, delay, edges and unselected halves with ripple
* ----------------------------------------------------------------------------
* row_decoder.sp
* Divided-wordline decoder timing and unselected wordlines under ripple
* ----------------------------------------------------------------------------

.include $ROOT/cells/row_decoder.spice

.param   ripple_pp    = 0.1
.param   ripple_delay = 9.2n
.csparam vdc          = {vdd}
.csparam t_stop       = 83n

* ----------------------------------------------------------------------------
* Half-row load
* ----------------------------------------------------------------------------

* The pass gates of the eight columns of one word, both sides of each cell.
* Every storage node is held at 0 V and every bitline at vdd, so every gate
* turns on, which loads the wordline more than a real row in which half the
* pass gates face a 1.
.subckt half_row wl bitline_supply pw
rbl0   bitline_supply bl0   50
xpg0   bl0   wl   0    pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
rbl1   bitline_supply bl1   50
xpg1   bl1   wl   0    pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
rbl2   bitline_supply bl2   50
xpg2   bl2   wl   0    pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
rbl3   bitline_supply bl3   50
xpg3   bl3   wl   0    pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
rbl4   bitline_supply bl4   50
xpg4   bl4   wl   0    pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
rbl5   bitline_supply bl5   50
xpg5   bl5   wl   0    pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
rbl6   bitline_supply bl6   50
xpg6   bl6   wl   0    pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
rbl7   bitline_supply bl7   50
xpg7   bl7   wl   0    pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
rbl8   bitline_supply bl8   50
xpg8   bl8   wl   0    pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
rbl9   bitline_supply bl9   50
xpg9   bl9   wl   0    pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
rbl10  bitline_supply bl10  50
xpg10  bl10  wl   0    pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
rbl11  bitline_supply bl11  50
xpg11  bl11  wl   0    pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
rbl12  bitline_supply bl12  50
xpg12  bl12  wl   0    pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
rbl13  bitline_supply bl13  50
xpg13  bl13  wl   0    pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
rbl14  bitline_supply bl14  50
xpg14  bl14  wl   0    pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
rbl15  bitline_supply bl15  50
xpg15  bl15  wl   0    pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
cwire  wl     0      12f    ; wire estimate, 60 um across 16 columns and the replica at 0.2 fF/um
.ends half_row

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vsupply  supply_dc     0             {vdd}
vripple  supply_ripple supply_dc     pulse({-ripple_pp/2} {ripple_pp/2} {ripple_delay} 200p 200p 4.8n 10n)
rsupply  supply_ripple vdd           1
vin      vdd_in        0             {vdd}
vbitline bitline_drive 0             {vdd}
vpw      pw_drive      0             {bin_bias}
rpw      pw_drive      pw            10

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* Eight accesses, one every 10 ns: rows 0, 15, 9 and 6 on the even half, then
* on the odd half, interleaved as 0e 15o 9e 6o 0o 15e 9o 6e, so that every low
* and high predecode line is selected once and most address bits toggle at
* every change. The address changes at 12, 22 ... 72 ns, and wl_en is high
* from 2 ns to 5 ns after each change. The sources are inverted, because
* every bit passes a kit inverter.
va0      a0_drive      0             pwl(0 {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd} 32n {vdd} 32.1n 0
+                                        52n 0 52.1n {vdd} 62n {vdd} 62.1n 0 72n 0 72.1n {vdd})
va1      a1_drive      0             pwl(0 {vdd} 12n {vdd} 12.1n 0 32n 0 32.1n {vdd} 52n {vdd} 52.1n 0
+                                        72n 0 72.1n {vdd})
va2      a2_drive      0             pwl(0 {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd} 32n {vdd} 32.1n 0
+                                        42n 0 42.1n {vdd} 52n {vdd} 52.1n 0 62n 0 62.1n {vdd} 72n {vdd} 72.1n 0)
va3      a3_drive      0             pwl(0 {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd} 32n {vdd} 32.1n 0
+                                        42n 0 42.1n {vdd} 52n {vdd} 52.1n 0 62n 0 62.1n {vdd} 72n {vdd} 72.1n 0)
va4      a4_drive      0             pwl(0 {vdd} 12n {vdd} 12.1n 0 32n 0 32.1n {vdd} 52n {vdd} 52.1n 0
+                                        72n 0 72.1n {vdd})
ven      en_drive      0             pulse(0 {vdd} 4n 100p 100p 2.9n 10n)
ra0      a0_drive      a0_in         50
ra1      a1_drive      a1_in         50
ra2      a2_drive      a2_in         50
ra3      a3_drive      a3_in         50
ra4      a4_drive      a4_in         50
ren      en_drive      en_in         50

xbuf0    a0_in  0 0 vdd_in vdd_in a0     sky130_fd_sc_hd__inv_1
xbuf1    a1_in  0 0 vdd_in vdd_in a1     sky130_fd_sc_hd__inv_1
xbuf2    a2_in  0 0 vdd_in vdd_in a2     sky130_fd_sc_hd__inv_1
xbuf3    a3_in  0 0 vdd_in vdd_in a3     sky130_fd_sc_hd__inv_1
xbuf4    a4_in  0 0 vdd_in vdd_in a4     sky130_fd_sc_hd__inv_1
xbufen   en_in  0 0 vdd_in vdd_in en_b   sky130_fd_sc_hd__inv_1

* wl_en driver in place of the sense-enable timer's
xdrven   en_b   0 0 vdd    vdd    wl_en  sky130_fd_sc_hd__inv_4
cwl_en   wl_en  0      8f     ; wire estimate, timer to decoder

* ----------------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------------

xdut     a0 a1 a2 a3 a4 wl_en
+        wle0 wle1 wle2 wle3 wle4 wle5 wle6 wle7 wle8 wle9 wle10 wle11 wle12 wle13 wle14 wle15
+        wlo0 wlo1 wlo2 wlo3 wlo4 wlo5 wlo6 wlo7 wlo8 wlo9 wlo10 wlo11 wlo12 wlo13 wlo14 wlo15
+        vdd 0 row_decoder

* Both halves of rows 0, 6, 9 and 15 carry a half row each, and each is
* unselected in seven of the eight accesses. The other 24 wordlines drive no
* load, which leaves them more exposed to coupling than a loaded one.
xloade0  wle0   bitline_drive pw half_row
xloado0  wlo0   bitline_drive pw half_row
xloade6  wle6   bitline_drive pw half_row
xloado6  wlo6   bitline_drive pw half_row
xloade9  wle9   bitline_drive pw half_row
xloado9  wlo9   bitline_drive pw half_row
xloade15 wle15  bitline_drive pw half_row
xloado15 wlo15  bitline_drive pw half_row

* replica wordline driver, reading (we low), the 33rd final gate on wl_en
xnotwe   0      0 0 vdd    vdd    not_we sky130_fd_sc_hd__inv_1
xreplica not_we vdd wl_en rwl vdd 0 wordline_driver
xloadr   rwl    bitline_drive pw half_row

* ----------------------------------------------------------------------------
* wl_en input capacitance
* ----------------------------------------------------------------------------

* A copy of the wordline driver on the clean supply, fed through 50 ohm, takes
* the charge of one wl_en input. sel_b is low for the first pulse and high
* from 12 ns, so the first is an unselected row and the second a selected one.
vprobe   probe_drive     0             pulse(0 {vdd} 4n 100p 100p 2.9n 10n)
rprobe   probe_drive     probe_en      50
vsel     sel_drive       0             pwl(0 {vdd} 12n {vdd} 12.1n 0)
rsel     sel_drive       sel_in        50
xbufsel  sel_in   0 0 vdd_in vdd_in probe_sel sky130_fd_sc_hd__inv_1
xprobe   vdd_in   probe_sel probe_en probe_wl vdd_in 0 wordline_driver
xloadp   probe_wl bitline_drive pw half_row

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
save v(wl_en) v(rwl) v(vdd) v(a1) v(a4) i(vprobe)
+    v(wle0) v(wle1) v(wle2) v(wle3) v(wle4) v(wle5) v(wle6) v(wle7)
+    v(wle8) v(wle9) v(wle10) v(wle11) v(wle12) v(wle13) v(wle14) v(wle15)
+    v(wlo0) v(wlo1) v(wlo2) v(wlo3) v(wlo4) v(wlo5) v(wlo6) v(wlo7)
+    v(wlo8) v(wlo9) v(wlo10) v(wlo11) v(wlo12) v(wlo13) v(wlo14) v(wlo15)
+    v(xdut.low0) v(xdut.low7) v(xdut.high0) v(xdut.high3)

let half   = vdc/2
let top    = 0.9*vdc
let bottom = 0.1*vdc

* accesses in order, the selected half and the other half of each row
set rows      = ( 0 15 9 6 0 15 9 6 )
set sides     = ( e o e o o e o e )
set opposites = ( o e o e e o e o )

* Every worst starts far below any real value, so a negative delay or edge
* is printed as such.
let delay_rise     = -1e6
let delay_fall     = -1e6
let edge_rise      = -1e6
let edge_fall      = -1e6
let enable_edge    = -1e6
let drop           = -1e6
let unselected     = -1e6
let other_half     = -1e6
let skew           = 0
let predecode_slow = -1e6
let predecode_fast = 1e6

* ngspice keeps the last value of a measure that fails, also across
* alterparam and reset, so every measure is preset to this mark first and
* checked after, and a mark left in place voids the run.
let lost = -1e30

* One run for each ripple phase: its falling edge on the wl_en rise (4.1 ns,
* 14.1 ns and so on), its rising edge there, and then either edge on the
* wl_en fall (7.1 ns, 17.1 ns and so on).
foreach phase 9.2n 4.2n 2.2n 7.2n
  alterparam ripple_delay = $phase
  reset
  tran 2p $&t_stop 0 10p

  foreach access 1 2 3 4 5 6 7 8
    set row = $rows[$access]
    set line = wl$sides[$access]$row
    set neighbour = wl$opposites[$access]$row
    let start = 2n + 10n*($access - 1)
    let finish = start + 10n

    foreach name enable_on enable_off line_on line_off low_on top_on top_off low_off supply_level line_level replica_on
      let $name = lost
    end

    * wl_en 50% to wl 50%, both edges
    meas tran enable_on when v(wl_en)=$&half rise=$access
    meas tran enable_off when v(wl_en)=$&half fall=$access
    meas tran line_on when v($line)=$&half rise=1 from=$&start
    meas tran line_off when v($line)=$&half fall=1 from=$&start

    * edges, 10 to 90%
    meas tran low_on when v($line)=$&bottom rise=1 from=$&start
    meas tran top_on when v($line)=$&top rise=1 from=$&start
    meas tran top_off when v($line)=$&top fall=1 from=$&start
    meas tran low_off when v($line)=$&bottom fall=1 from=$&start

    * level against the rippled supply, 1.5 ns into the pulse and clear of
    * every ripple edge
    let level_at = enable_on + 1.5n
    meas tran supply_level find v(vdd) at=$&level_at
    meas tran line_level find v($line) at=$&level_at

    * replica against the row, same wl_en edge
    meas tran replica_on when v(rwl)=$&half rise=$access

    foreach name enable_on enable_off line_on line_off low_on top_on top_off low_off supply_level line_level replica_on
      if $name = lost
        echo "Error: $name of $line found nothing (ripple at $phase)"
      end
    end

    let this_rise = 1e12*(line_on - enable_on)
    let this_fall = 1e12*(line_off - enable_off)
    if this_rise > delay_rise
      let delay_rise = this_rise
    end
    if this_fall > delay_fall
      let delay_fall = this_fall
    end

    let this_edge_rise = 1e12*(top_on - low_on)
    let this_edge_fall = 1e12*(low_off - top_off)
    if this_edge_rise > edge_rise
      let edge_rise = this_edge_rise
    end
    if this_edge_fall > edge_fall
      let edge_fall = this_edge_fall
    end

    let this_drop = 1000*(supply_level - line_level)
    if this_drop > drop
      let drop = this_drop
    end

    let this_skew = 1e12*(replica_on - line_on)
    if abs(this_skew) > abs(skew)
      let skew = this_skew
    end

    * every other wordline over the whole access, the other half of the
    * selected row on its own as well
    foreach other 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      if $other = $row
        let neighbour_peak = lost
        meas tran neighbour_peak max v($neighbour) from=$&start to=$&finish
        if neighbour_peak = lost
          echo "Error: no level of $neighbour (ripple at $phase)"
        end
        if 1000*neighbour_peak > other_half
          let other_half = 1000*neighbour_peak
        end
        if 1000*neighbour_peak > unselected
          let unselected = 1000*neighbour_peak
        end
      else
        let even_peak = lost
        let odd_peak = lost
        meas tran even_peak max v(wle$other) from=$&start to=$&finish
        meas tran odd_peak max v(wlo$other) from=$&start to=$&finish
        if even_peak = lost or odd_peak = lost
          echo "Error: no level of row $other (ripple at $phase)"
        end
        if 1000*even_peak > unselected
          let unselected = 1000*even_peak
        end
        if 1000*odd_peak > unselected
          let unselected = 1000*odd_peak
        end
      end
    end
  end

  foreach name enable_low enable_top charge_unselected charge_selected low_from high_from low_on_at low_off_at high_on_at high_off_at
    let $name = lost
  end

  * wl_en edge of the first access
  meas tran enable_low when v(wl_en)=$&bottom rise=1
  meas tran enable_top when v(wl_en)=$&top rise=1

  * probe charge on each rising edge
  meas tran charge_unselected integ i(vprobe) from=3.9n to=5n
  meas tran charge_selected integ i(vprobe) from=13.9n to=15n

  * predecode lines, word 0 to word 31, every bit rising
  meas tran low_from when v(a1)=$&half rise=1
  meas tran high_from when v(a4)=$&half rise=1
  meas tran low_on_at when v(xdut.low7)=$&half rise=1
  meas tran low_off_at when v(xdut.low0)=$&half fall=1
  meas tran high_on_at when v(xdut.high3)=$&half rise=1
  meas tran high_off_at when v(xdut.high0)=$&half fall=1

  foreach name enable_low enable_top charge_unselected charge_selected low_from high_from low_on_at low_off_at high_on_at high_off_at
    if $name = lost
      echo "Error: $name found nothing (ripple at $phase)"
    end
  end

  if 1e12*(enable_top - enable_low) > enable_edge
    let enable_edge = 1e12*(enable_top - enable_low)
  end

  let cap_unselected = -1e15*charge_unselected/vdc
  let cap_selected = -1e15*charge_selected/vdc

  let settle = vector(4)
  let settle[0] = 1e12*(low_on_at - low_from)
  let settle[1] = 1e12*(low_off_at - low_from)
  let settle[2] = 1e12*(high_on_at - high_from)
  let settle[3] = 1e12*(high_off_at - high_from)
  if vecmax(settle) > predecode_slow
    let predecode_slow = vecmax(settle)
  end
  if vecmin(settle) < predecode_fast
    let predecode_fast = vecmin(settle)
  end
end

let worst = delay_rise
if delay_fall > worst
  let worst = delay_fall
end

echo "wl_delay_rise_ps = $&delay_rise"
echo "wl_delay_fall_ps = $&delay_fall"
echo "wl_delay_ps = $&worst"
echo "wl_rise_ps = $&edge_rise"
echo "wl_fall_ps = $&edge_fall"
echo "wl_en_rise_ps = $&enable_edge"
echo "wl_drop_mv = $&drop"
echo "unselected_max_mv = $&unselected"
echo "other_half_max_mv = $&other_half"
echo "replica_skew_ps = $&skew"
echo "predecode_ps = $&predecode_slow"
echo "predecode_min_ps = $&predecode_fast"
echo "wl_en_cap_unselected_ff = $&cap_unselected"
echo "wl_en_cap_selected_ff = $&cap_selected"
.endc

.end
