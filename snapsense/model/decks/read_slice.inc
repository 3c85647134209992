* ----------------------------------------------------------------------------
* read_slice.inc
* Both columns, write drivers and read_core, as in snapsense
* ----------------------------------------------------------------------------

.include $ROOT/cells/column16.spice

* ----------------------------------------------------------------------------
* Supply and p-well bias
* ----------------------------------------------------------------------------

vsupply  supply_dc  0        {vdd}
rsupply  supply_dc  vdd      1
vpw      pw_drive   0        {bias}
rpw      pw_drive   pw       10        ; bias rail and selector switch

* ----------------------------------------------------------------------------
* Columns and periphery
* ----------------------------------------------------------------------------

xcol0 bl0 blb0
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd 0 pw vdd column16
xcol1 bl1 blb1
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd 0 pw vdd column16

xcsel_inv  csel   0 0 vdd vdd csel_b  sky130_fd_sc_hd__inv_1
xwenp1     wen_b  clk    vdd    vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; write enable, two drivers' gates
xwenp2     wen_b  we     vdd    vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwenn1     wen_b  clk    wen_s  0  sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xwenn2     wen_s  we     0    0  sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xwrite0    bl0 blb0 din wen_b csel   vdd 0  write_driver
xwrite1    bl1 blb1 din wen_b csel_b vdd 0  write_driver
xcore      bl0 blb0 bl1 blb1 clk se csel dout vdd 0  read_core

* ----------------------------------------------------------------------------
* Idle rows and inputs
* ----------------------------------------------------------------------------

vwl1  wl1  0 0
vwl2  wl2  0 0
vwl3  wl3  0 0
vwl4  wl4  0 0
vwl5  wl5  0 0
vwl6  wl6  0 0
vwl7  wl7  0 0
vwl8  wl8  0 0
vwl9  wl9  0 0
vwl10 wl10 0 0
vwl11 wl11 0 0
vwl12 wl12 0 0
vwl13 wl13 0 0
vwl14 wl14 0 0
vwl15 wl15 0 0
vwe   we_drive   0 0
rwe   we_drive   we   50
vdin  din_drive  0 0
rdin  din_drive  din  50
vcsel csel_drive 0 0
rcsel csel_drive csel 50

* ----------------------------------------------------------------------------
* Wire estimates and next stage
* ----------------------------------------------------------------------------

cwl0   wl0   0  1f     ; 5 um across two cells and the row end
ccsel  csel  0  2f     ; 10 um to both drivers and the mux decode
cdout  dout  0  5f     ; 25 um to the next stage
vload  vdd_load 0 {vdd}
xload  dout 0 0 vdd_load vdd_load dout_load sky130_fd_sc_hd__inv_1
