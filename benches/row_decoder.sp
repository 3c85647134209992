row_decoder: wordline delay, edges and unselected rows with ripple
* ----------------------------------------------------------------------------
* row_decoder.sp
* Row decoder timing and unselected wordlines under ripple
* ----------------------------------------------------------------------------

.include $ROOT/cells/row_decoder.spice

.param   ripple_pp    = 0.1
.param   ripple_delay = 7.2n
.csparam vdc          = {vdd}
.csparam t_stop       = 43n

* ----------------------------------------------------------------------------
* Row load
* ----------------------------------------------------------------------------

* The pass gates of 16 columns, both sides of each cell. Every storage node is
* held at 0 V and every bitline at vdd, so every gate turns on, which loads the
* wordline more than a real row in which half the pass gates face a 1.
.subckt row_load wl bitline_supply pw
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
rbl16  bitline_supply bl16  50
xpg16  bl16  wl   0    pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
rbl17  bitline_supply bl17  50
xpg17  bl17  wl   0    pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
rbl18  bitline_supply bl18  50
xpg18  bl18  wl   0    pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
rbl19  bitline_supply bl19  50
xpg19  bl19  wl   0    pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
rbl20  bitline_supply bl20  50
xpg20  bl20  wl   0    pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
rbl21  bitline_supply bl21  50
xpg21  bl21  wl   0    pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
rbl22  bitline_supply bl22  50
xpg22  bl22  wl   0    pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
rbl23  bitline_supply bl23  50
xpg23  bl23  wl   0    pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
rbl24  bitline_supply bl24  50
xpg24  bl24  wl   0    pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
rbl25  bitline_supply bl25  50
xpg25  bl25  wl   0    pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
rbl26  bitline_supply bl26  50
xpg26  bl26  wl   0    pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
rbl27  bitline_supply bl27  50
xpg27  bl27  wl   0    pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
rbl28  bitline_supply bl28  50
xpg28  bl28  wl   0    pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
rbl29  bitline_supply bl29  50
xpg29  bl29  wl   0    pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
rbl30  bitline_supply bl30  50
xpg30  bl30  wl   0    pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
rbl31  bitline_supply bl31  50
xpg31  bl31  wl   0    pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
cwire  wl     0      12f    ; wire estimate, 16 cell pitches of 3.5 um at 0.2 fF/um
.ends row_load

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

* Rows 0, 15, 9 and 6 in turn, one every 10 ns, so every predecode line is
* selected once. The address changes at 2, 12, 22 and 32 ns and wl_en is high
* from 2 ns to 5 ns after each change. a1 and a4 follow 0 1 1 0, a2 and a3
* follow 0 1 0 1, through a kit inverter each, so the sources are inverted.
va1      a1_drive      0             pwl(0 {vdd} 12n {vdd} 12.1n 0 32n 0 32.1n {vdd})
va2      a2_drive      0             pwl(0 {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd} 32n {vdd} 32.1n 0)
va3      a3_drive      0             pwl(0 {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd} 32n {vdd} 32.1n 0)
va4      a4_drive      0             pwl(0 {vdd} 12n {vdd} 12.1n 0 32n 0 32.1n {vdd})
ven      en_drive      0             pulse(0 {vdd} 4n 100p 100p 2.9n 10n)
ra1      a1_drive      a1_in         50
ra2      a2_drive      a2_in         50
ra3      a3_drive      a3_in         50
ra4      a4_drive      a4_in         50
ren      en_drive      en_in         50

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

xdut     a1 a2 a3 a4 wl_en
+        wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+        vdd 0 row_decoder

* Rows 0, 6, 9 and 15 carry a row load each and are unselected in three of
* the four accesses. The other twelve wordlines drive no load, which leaves
* them more exposed to coupling than a loaded row.
xload0   wl0    bitline_drive pw row_load
xload6   wl6    bitline_drive pw row_load
xload9   wl9    bitline_drive pw row_load
xload15  wl15   bitline_drive pw row_load

* replica wordline driver, reading (we low)
xnotwe   0      0 0 vdd    vdd    not_we sky130_fd_sc_hd__inv_1
xreplica not_we vdd wl_en rwl vdd 0 wordline_driver
xloadr   rwl    bitline_drive pw row_load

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
xloadp   probe_wl bitline_drive pw row_load

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
save v(wl_en) v(rwl) v(vdd) v(a1) v(a4) i(vprobe)
+    v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+    v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
+    v(xdut.low0) v(xdut.low3) v(xdut.high0) v(xdut.high3)

let half   = vdc/2
let top    = 0.9*vdc
let bottom = 0.1*vdc

* Every worst starts far below any real value, so a negative delay or edge
* is printed as such.
let delay_rise     = -1e6
let delay_fall     = -1e6
let edge_rise      = -1e6
let edge_fall      = -1e6
let enable_edge    = -1e6
let drop           = -1e6
let unselected     = -1e6
let skew           = 0
let predecode_slow = -1e6
let predecode_fast = 1e6

* One run for each ripple phase: its falling edge on the wl_en rise, its
* rising edge there, and then either edge on the wl_en fall.
foreach phase 7.2n 2.2n 0.2n 5.2n
  alterparam ripple_delay = $phase
  reset
  tran 2p $&t_stop 0 10p

  let access = 0
  foreach row 0 15 9 6
    let start = 2n + 10n*access
    let finish = start + 10n
    let edge_number = access + 1

    * wl_en 50% to wl 50%, both edges
    meas tran enable_on when v(wl_en)=$&half rise=$&edge_number
    meas tran enable_off when v(wl_en)=$&half fall=$&edge_number
    meas tran line_on when v(wl$row)=$&half rise=1 from=$&start
    meas tran line_off when v(wl$row)=$&half fall=1 from=$&start
    let this_rise = 1e12*(line_on - enable_on)
    let this_fall = 1e12*(line_off - enable_off)
    if this_rise > delay_rise
      let delay_rise = this_rise
    end
    if this_fall > delay_fall
      let delay_fall = this_fall
    end

    * edges, 10 to 90%
    meas tran low_on when v(wl$row)=$&bottom rise=1 from=$&start
    meas tran top_on when v(wl$row)=$&top rise=1 from=$&start
    meas tran top_off when v(wl$row)=$&top fall=1 from=$&start
    meas tran low_off when v(wl$row)=$&bottom fall=1 from=$&start
    let this_edge_rise = 1e12*(top_on - low_on)
    let this_edge_fall = 1e12*(low_off - top_off)
    if this_edge_rise > edge_rise
      let edge_rise = this_edge_rise
    end
    if this_edge_fall > edge_fall
      let edge_fall = this_edge_fall
    end

    * level against the rippled supply, 1.5 ns into the pulse and clear of
    * every ripple edge
    let level_at = enable_on + 1.5n
    meas tran supply_level find v(vdd) at=$&level_at
    meas tran line_level find v(wl$row) at=$&level_at
    let this_drop = 1000*(supply_level - line_level)
    if this_drop > drop
      let drop = this_drop
    end

    * replica against the row, same wl_en edge
    meas tran replica_on when v(rwl)=$&half rise=$&edge_number
    let this_skew = 1e12*(replica_on - line_on)
    if abs(this_skew) > abs(skew)
      let skew = this_skew
    end

    * every other wordline over the whole access
    foreach other 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      if $other <> $row
        meas tran other_peak max v(wl$other) from=$&start to=$&finish
        let this_peak = 1000*other_peak
        if this_peak > unselected
          let unselected = this_peak
        end
      end
    end

    let access = access + 1
  end

  * wl_en edge of the first access
  meas tran enable_low when v(wl_en)=$&bottom rise=1
  meas tran enable_top when v(wl_en)=$&top rise=1
  if 1e12*(enable_top - enable_low) > enable_edge
    let enable_edge = 1e12*(enable_top - enable_low)
  end

  * probe charge on each rising edge
  meas tran charge_unselected integ i(vprobe) from=3.9n to=5n
  meas tran charge_selected integ i(vprobe) from=13.9n to=15n
  let cap_unselected = -1e15*charge_unselected/vdc
  let cap_selected = -1e15*charge_selected/vdc

  * predecode lines, row 0 to row 15
  meas tran low_from when v(a1)=$&half rise=1
  meas tran high_from when v(a4)=$&half rise=1
  meas tran low_on_at when v(xdut.low3)=$&half rise=1
  meas tran low_off_at when v(xdut.low0)=$&half fall=1
  meas tran high_on_at when v(xdut.high3)=$&half rise=1
  meas tran high_off_at when v(xdut.high0)=$&half fall=1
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
echo "replica_skew_ps = $&skew"
echo "predecode_ps = $&predecode_slow"
echo "predecode_min_ps = $&predecode_fast"
echo "wl_en_cap_unselected_ff = $&cap_unselected"
echo "wl_en_cap_selected_ff = $&cap_selected"
.endc

.end
