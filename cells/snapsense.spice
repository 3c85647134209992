* ----------------------------------------------------------------------------
* snapsense.spice
* Two-column read path with body-bias calibration
* ----------------------------------------------------------------------------

.subckt snapsense vdd vss vfbb vrbb clk
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ se csel we din dout rst_n cal win vpre vref_hi vref_lo sel_fbb sel_zbb sel_rbb

* ----------------------------------------------------------------------------
* Columns in the shared p-well
* ----------------------------------------------------------------------------

xcol0 bl0 blb0
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd vss pw vdd column16
xcol1 bl1 blb1
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd vss pw vdd column16

* ----------------------------------------------------------------------------
* Write drivers, precharge, mux and sense amplifier
* ----------------------------------------------------------------------------

xcsel_inv  csel   vss vss vdd vdd csel_b  sky130_fd_sc_hd__inv_1
xwenp1     wen_b  clk    vdd    vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; write enable, two drivers' gates
xwenp2     wen_b  we     vdd    vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwenn1     wen_b  clk    wen_s  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xwenn2     wen_s  we     vss    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xwrite0    bl0 blb0 din wen_b csel   vdd vss  write_driver
xwrite1    bl1 blb1 din wen_b csel_b vdd vss  write_driver
xcore      bl0 blb0 bl1 blb1 clk se csel dout vdd vss  read_core

* ----------------------------------------------------------------------------
* Calibration: monitor, comparators, logic and selector
* ----------------------------------------------------------------------------

xmonitor   mon cal vpre vfbb pw vdd vss  leak_monitor
xcmp_hi    mon vref_hi win cmp_hi vdd vss  dyn_comparator
xcmp_lo    mon vref_lo win cmp_lo vdd vss  dyn_comparator
xlogic     rst_n cal cmp_hi cmp_lo sel_fbb sel_zbb sel_rbb vdd vss  bias_calibration
xselector  sel_fbb sel_zbb sel_rbb vfbb vrbb pw vdd vss  bias_selector

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------

* 0.2 fF/um of met1 or met2 over the lengths given
cwl0   wl0     vss  1f     ; 5 um across two cells and the row end
cwl1   wl1     vss  1f
cwl2   wl2     vss  1f
cwl3   wl3     vss  1f
cwl4   wl4     vss  1f
cwl5   wl5     vss  1f
cwl6   wl6     vss  1f
cwl7   wl7     vss  1f
cwl8   wl8     vss  1f
cwl9   wl9     vss  1f
cwl10  wl10    vss  1f
cwl11  wl11    vss  1f
cwl12  wl12    vss  1f
cwl13  wl13    vss  1f
cwl14  wl14    vss  1f
cwl15  wl15    vss  1f
ccsel  csel    vss  2f     ; 10 um to both drivers and the mux decode
cwe    we      vss  2f
cdin   din     vss  2f
cmon   mon     vss  2f     ; 10 um from monitor to both comparators
ccmp0  cmp_hi  vss  4f     ; 20 um to the logic
ccmp1  cmp_lo  vss  4f
cpw    pw      vss  10f    ; 50 um of p-well strap from selector to array and replica

.ends snapsense
