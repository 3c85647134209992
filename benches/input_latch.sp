* snapsense input_latch: D to Q while transparent and hold after clk

* ----------------------------------------------------------------------------
* input_latch.sp
* Input latch delay and hold at the macro's pins
* ----------------------------------------------------------------------------

.param   shift_rise = 1.5n
.param   shift_fall = 1.5n
.csparam vdc        = {vdd}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vsupply  vdd           0             {vdd}
vin      vdd_in        0             {vdd}

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* Source times: d rises at 0.5 ns and falls at 2 ns with the latch open.
* clk rises at 4 ns and 10 ns, and d changes shift_rise after the first and
* shift_fall after the second, to the value that the latch must not take.
* The first cycle is a read, in which wl_en falls while clk is still high,
* the second a write, in which wl_en falls after clk. The clk and d sources
* sit at the inverted level, because each passes one inverter, and wl_en
* passes two.
vclk     clk_drive     0             pwl(0 {vdd} 4n {vdd} 4.1n 0 7n 0 7.1n {vdd} 10n {vdd} 10.1n 0
+                                        13n 0 13.1n {vdd})
vd       d_drive       0             pwl(0 {vdd} 0.5n {vdd} 0.6n 0 2n 0 2.1n {vdd}
+                                        {4n + shift_rise} {vdd} {4.1n + shift_rise} 0
+                                        {10n + shift_fall} 0 {10.1n + shift_fall} {vdd})
vwl_en   wl_en_drive   0             pwl(0 0 4.3n 0 4.4n {vdd} 6n {vdd} 6.1n 0 10.3n 0 10.4n {vdd}
+                                        13.5n {vdd} 13.6n 0)
rclk     clk_drive     clk_b         50
rd       d_drive       d_b           50
rwl_en   wl_en_drive   wl_en_in      50

* pin drivers as in the macro's testbenches
xdrive_clk   clk_b     0 0 vdd_in vdd_in clk   sky130_fd_sc_hd__inv_4
xdrive_d     d_b       0 0 vdd_in vdd_in d     sky130_fd_sc_hd__inv_2

* wl_en driver, a copy of the sense-enable timer's output stage
xdrive_wl_en wl_en_in  0 0 vdd vdd wl_en_b     sky130_fd_sc_hd__inv_1
xwl_enp  wl_en   wl_en_b  vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=10.0 ad=2.90 as=2.90 pd=20.58 ps=20.58
xwl_enn  wl_en   wl_en_b  0    0    sky130_fd_pr__nfet_01v8  l=0.15 w=5.0  ad=1.45 as=1.45 pd=10.58 ps=10.58
cwl_en   wl_en   0        70f  ; estimate, 33 final gates and 92 um of wire as in the timer

* the macro's clock buffer on the clk pin
xclkp1   clk_buf_b clk       vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=3.0  ad=0.87 as=0.87 pd=6.58  ps=6.58
xclkn1   clk_buf_b clk       0    0    sky130_fd_pr__nfet_01v8  l=0.15 w=1.5  ad=0.44 as=0.44 pd=3.58  ps=3.58
xclkp2   clk_int   clk_buf_b vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=10.0 ad=2.90 as=2.90 pd=20.58 ps=20.58
xclkn2   clk_int   clk_buf_b 0    0    sky130_fd_pr__nfet_01v8  l=0.15 w=5.0  ad=1.45 as=1.45 pd=10.58 ps=10.58
cclk_int clk_int   0         100f ; estimate, eight cores, the replica, the timer and 80 um of wire

* ----------------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------------

cclk     clk     0   4f     ; wire estimate, 20 um from the pin to the enable
cd       d       0   2f     ; wire estimate, 10 um from the pin to the latch

xenable  clk wl_en en en_b vdd 0 input_latch_enable
cen      en      0   12f    ; wire estimate, 60 um along the 14 latches
cen_b    en_b    0   12f    ; wire estimate, 60 um along the 14 latches

xdut     d en en_b q vdd 0 input_latch

* an address line: the decoder's inverter and four predecode gates
xload0   q  0     0 vdd vdd load0  sky130_fd_sc_hd__inv_1
xload1   q  0  0  0 0 vdd vdd load1  sky130_fd_sc_hd__nor3_1
xload2   q  0  0  0 0 vdd vdd load2  sky130_fd_sc_hd__nor3_1
xload3   q  0  0  0 0 vdd vdd load3  sky130_fd_sc_hd__nor3_1
xload4   q  0  0  0 0 vdd vdd load4  sky130_fd_sc_hd__nor3_1
cq       q  0  12f  ; wire estimate, 60 um along the predecoder

* the other 13 latches on en and en_b
xother1  0 en en_b other1  vdd 0 input_latch
xother2  0 en en_b other2  vdd 0 input_latch
xother3  0 en en_b other3  vdd 0 input_latch
xother4  0 en en_b other4  vdd 0 input_latch
xother5  0 en en_b other5  vdd 0 input_latch
xother6  0 en en_b other6  vdd 0 input_latch
xother7  0 en en_b other7  vdd 0 input_latch
xother8  0 en en_b other8  vdd 0 input_latch
xother9  0 en en_b other9  vdd 0 input_latch
xother10 0 en en_b other10 vdd 0 input_latch
xother11 0 en en_b other11 vdd 0 input_latch
xother12 0 en en_b other12 vdd 0 input_latch
xother13 0 en en_b other13 vdd 0 input_latch

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
save v(clk) v(d) v(q) v(en) v(en_b) v(wl_en)

let half = vdc/2
let lost = -1e30

* Every figure is made here, ahead of the first run, because a vector made
* by let belongs to the plot of its run and is gone after the next.
*
* Bisection of both shifts at once, on source times: the first run at the
* upper bounds must keep both old values and the second at the lower bounds
* must lose both. Ten halvings of 3 ns leave 3 ps. The hold of a polarity is
* the pin-to-pin time of its last run that kept the old value.
let upper_rise = 1.5e-9
let upper_fall = 1.5e-9
let lower_rise = -1.5e-9
let lower_fall = -1.5e-9
let hold_rise  = lost
let hold_fall  = lost
let delay_rise = lost
let delay_fall = lost
let close      = lost
let run = 0
while run < 12
  if run = 0
    let try_rise = upper_rise
    let try_fall = upper_fall
  else
    if run = 1
      let try_rise = lower_rise
      let try_fall = lower_fall
    else
      let try_rise = (upper_rise + lower_rise)/2
      let try_fall = (upper_fall + lower_fall)/2
    end
  end
  alterparam shift_rise = $&try_rise
  alterparam shift_fall = $&try_fall
  reset
  tran 2p 14n 0 10p

  foreach name clk_first clk_second d_rise d_fall q_peak q_dip
    let $name = lost
  end

  * pin edges
  meas tran clk_first when v(clk)=$&half rise=1
  meas tran clk_second when v(clk)=$&half rise=2
  meas tran d_rise when v(d)=$&half rise=2
  meas tran d_fall when v(d)=$&half fall=2

  * q while the latch is closed, until clk falls in the read and until wl_en
  * falls in the write
  meas tran q_peak max v(q) from=$&clk_first to=7n
  meas tran q_dip min v(q) from=$&clk_second to=13.5n

  foreach name clk_first clk_second d_rise d_fall q_peak q_dip
    if $name = lost
      echo "Error: $name found nothing (run $&run)"
    end
  end

  let keeps_rise = q_peak lt half
  let keeps_fall = q_dip gt half
  let offset_rise = 1e12*(d_rise - clk_first)
  let offset_fall = 1e12*(d_fall - clk_second)

  if run = 0
    if keeps_rise = 0 or keeps_fall = 0
      echo "Error: the latch takes d 1.5 ns after clk"
    end
    let hold_rise = offset_rise
    let hold_fall = offset_fall
  else
    if run = 1
      if keeps_rise = 1 or keeps_fall = 1
        echo "Error: the latch misses d 1.5 ns before clk"
      end
    else
      if keeps_rise = 1
        let upper_rise = try_rise
        let hold_rise = offset_rise
      else
        let lower_rise = try_rise
      end
      if keeps_fall = 1
        let upper_fall = try_fall
        let hold_fall = offset_fall
      else
        let lower_fall = try_fall
      end
    end
  end

  * D to Q while transparent, from the first run
  if run = 0
    foreach name d_on q_on d_off q_off
      let $name = lost
    end
    meas tran d_on when v(d)=$&half rise=1
    meas tran q_on when v(q)=$&half rise=1
    meas tran d_off when v(d)=$&half fall=1
    meas tran q_off when v(q)=$&half fall=1
    foreach name d_on q_on d_off q_off
      if $name = lost
        echo "Error: $name found nothing"
      end
    end
    let delay_rise = 1e12*(q_on - d_on)
    let delay_fall = 1e12*(q_off - d_off)

    * clk to the later of the two closing edges
    let en_off = lost
    let en_b_on = lost
    meas tran en_off when v(en)=$&half fall=1
    meas tran en_b_on when v(en_b)=$&half rise=1
    if en_off = lost or en_b_on = lost
      echo "Error: the enable does not close"
    end
    let close = en_off
    if en_b_on > close
      let close = en_b_on
    end
    let close = 1e12*(close - clk_first)
  end

  let run = run + 1
end

let delay = delay_rise
if delay_fall > delay
  let delay = delay_fall
end
let hold = hold_rise
if hold_fall > hold
  let hold = hold_fall
end

echo "d_to_q_rise_ps = $&delay_rise"
echo "d_to_q_fall_ps = $&delay_fall"
echo "d_to_q_ps = $&delay"
echo "hold_rise_ps = $&hold_rise"
echo "hold_fall_ps = $&hold_fall"
echo "hold_ps = $&hold"
echo "close_ps = $&close"
.endc

.end
