* ----------------------------------------------------------------------------
* timer_slice.inc
* One column pair of the macro's read path with its timer
* ----------------------------------------------------------------------------

.include $ROOT/cells/column16.spice
.include $ROOT/cells/replica_column.spice
.include $ROOT/cells/row_decoder.spice
.include $ROOT/cells/se_timer.spice
.include $ROOT/cells/bias_switch.spice
.include $ROOT/cells/bias_selector.spice

* The slice keeps the macro's netlist for the pair of bit 0: decoder, both
* columns, the replica column, the timer, one read_core and its write
* drivers, the calibration blocks and the wells. Rows 0 and 15, the rows that
* the testbench reads, carry a whole row's pass gates and wire. The other
* seven sense amplifiers stand on se as their inputs and the extracted
* read_core's se wiring.

.subckt timer_slice vdd vss vfbb vrbb clk a0 a1 a2 a3 a4 we din0 dout0
+ rst_n cal win vpre vref_hi vref_lo sel_fbb sel_zbb sel_rbb

* ----------------------------------------------------------------------------
* Read path
* ----------------------------------------------------------------------------

xcol0    bl0 blb0
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd vss pw_col0 nw column16
xcol1    bl1 blb1
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd vss pw_col1 nw column16
xreplica rbl rwl clk_int vdd vss pw_replica nw replica_column
xrow     a1 a2 a3 a4 wl_en
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd vss row_decoder
xtimer   clk_int we_int rbl rwl wl_en se vdd vss se_timer
xwrite0  bl0 blb0 din0 we_int a0_b   clk_int vdd vss  write_driver
xwrite1  bl1 blb1 din0 we_int a0_int clk_int vdd vss  write_driver
xcore0   bl0 blb0 bl1 blb1 clk_int se0 a0_int dout0 vdd vss  read_core
xclkbuf  clk    vss vss vdd vdd clk_int  sky130_fd_sc_hd__buf_8
xa0buf   a0     vss vss vdd vdd a0_int   sky130_fd_sc_hd__buf_4
xa0inv   a0     vss vss vdd vdd a0_b     sky130_fd_sc_hd__inv_4
xwebuf   we     vss vss vdd vdd we_int   sky130_fd_sc_hd__buf_4

* rows 0 and 15 carry the pass gates of the other 14 columns
xload0   wl0   vdd vss pw_col0  row_load
xload15  wl15  vdd vss pw_col0  row_load

cwl0   wl0    vss  12f    ; wire estimate, 60 um across 16 columns and the replica
cwl1   wl1    vss  12f    ; wire estimate, 60 um across 16 columns and the replica
cwl2   wl2    vss  12f    ; wire estimate, 60 um across 16 columns and the replica
cwl3   wl3    vss  12f    ; wire estimate, 60 um across 16 columns and the replica
cwl4   wl4    vss  12f    ; wire estimate, 60 um across 16 columns and the replica
cwl5   wl5    vss  12f    ; wire estimate, 60 um across 16 columns and the replica
cwl6   wl6    vss  12f    ; wire estimate, 60 um across 16 columns and the replica
cwl7   wl7    vss  12f    ; wire estimate, 60 um across 16 columns and the replica
cwl8   wl8    vss  12f    ; wire estimate, 60 um across 16 columns and the replica
cwl9   wl9    vss  12f    ; wire estimate, 60 um across 16 columns and the replica
cwl10  wl10   vss  12f    ; wire estimate, 60 um across 16 columns and the replica
cwl11  wl11   vss  12f    ; wire estimate, 60 um across 16 columns and the replica
cwl12  wl12   vss  12f    ; wire estimate, 60 um across 16 columns and the replica
cwl13  wl13   vss  12f    ; wire estimate, 60 um across 16 columns and the replica
cwl14  wl14   vss  12f    ; wire estimate, 60 um across 16 columns and the replica
cwl15  wl15   vss  12f    ; wire estimate, 60 um across 16 columns and the replica
cwl_en   wl_en   vss  12f    ; wire estimate, 60 um from the timer to the decoder
cclk     clk_int vss  24f    ; wire estimate, 120 um along the cores and write drivers
ca0      a0_int  vss  12f    ; wire estimate, 60 um along the cores
ca0b     a0_b    vss  12f
cwe      we_int  vss  12f

* se wire as in the macro, core 0 at its far end
rse7    se    se7    6      ; wire estimate, 7 um of met1, 0.14 um wide
cse7    se7    vss   1.4f
xsel7   se7 vdd vss se_load
rse6    se7   se6    6      ; wire estimate, 7 um of met1, 0.14 um wide
cse6    se6    vss   1.4f
xsel6   se6 vdd vss se_load
rse5    se6   se5    6      ; wire estimate, 7 um of met1, 0.14 um wide
cse5    se5    vss   1.4f
xsel5   se5 vdd vss se_load
rse4    se5   se4    6      ; wire estimate, 7 um of met1, 0.14 um wide
cse4    se4    vss   1.4f
xsel4   se4 vdd vss se_load
rse3    se4   se3    6      ; wire estimate, 7 um of met1, 0.14 um wide
cse3    se3    vss   1.4f
xsel3   se3 vdd vss se_load
rse2    se3   se2    6      ; wire estimate, 7 um of met1, 0.14 um wide
cse2    se2    vss   1.4f
xsel2   se2 vdd vss se_load
rse1    se2   se1    6      ; wire estimate, 7 um of met1, 0.14 um wide
cse1    se1    vss   1.4f
xsel1   se1 vdd vss se_load
rse0    se1   se0    6      ; wire estimate, 7 um of met1, 0.14 um wide
cse0    se0    vss   1.4f

* ----------------------------------------------------------------------------
* Calibration and wells
* ----------------------------------------------------------------------------

xmonitor   mon cal vpre vfbb pw vdd vss  leak_monitor
xcmp_hi    mon vref_hi win cmp_hi vdd vss  dyn_comparator
xcmp_lo    mon vref_lo win cmp_lo vdd vss  dyn_comparator
xlogic     rst_n cal cmp_hi cmp_lo sel_fbb sel_zbb sel_rbb vdd vss  bias_calibration
xselector  sel_fbb sel_zbb sel_rbb vfbb vrbb pw vdd vss  bias_selector
cmon     mon     vss  2f
ccmp0    cmp_hi  vss  4f
ccmp1    cmp_lo  vss  4f

* The deep n-well and p-well of three columns, tied and decoupled as in the
* macro
xrnw     vdd    nw     vss  sky130_fd_pr__res_high_po  w=0.35 l=10.5
xjdnw    vss    nw     dnw_junction  area=480 perim=90
rpw0     pw_strap pw_col0    {0.0179*sw_pw_rs}
rpw1     pw_strap pw_col1    {0.0179*sw_pw_rs}
rpwrep   pw_strap pw_replica {0.0179*sw_pw_rs}
rstrap   pw     pw_strap  1
xjstrap  pw_strap nw    pwell_junction  area=95 perim=25
xcpw0    pw_strap vss  sky130_fd_pr__cap_mim_m3_1  w=20 l=20  ; three seventeenths of the macro's MIM
xcpw1    pw_strap vss  sky130_fd_pr__cap_mim_m3_2  w=20 l=20
cpw      pw_strap vss 20f

.ends timer_slice

* ----------------------------------------------------------------------------
* Stand-ins for the rest of the macro
* ----------------------------------------------------------------------------

* 28 pass gates of sram6t, half onto a stored zero and half onto a one
.subckt row_load wl vdd vss pw
xon0   vss  wl  vss  pw  sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xon1   vss  wl  vss  pw  sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xon2   vss  wl  vss  pw  sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xon3   vss  wl  vss  pw  sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xon4   vss  wl  vss  pw  sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xon5   vss  wl  vss  pw  sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xon6   vss  wl  vss  pw  sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xon7   vss  wl  vss  pw  sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xon8   vss  wl  vss  pw  sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xon9   vss  wl  vss  pw  sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xon10  vss  wl  vss  pw  sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xon11  vss  wl  vss  pw  sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xon12  vss  wl  vss  pw  sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xon13  vss  wl  vss  pw  sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoff0  vdd  wl  vdd  pw  sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoff1  vdd  wl  vdd  pw  sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoff2  vdd  wl  vdd  pw  sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoff3  vdd  wl  vdd  pw  sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoff4  vdd  wl  vdd  pw  sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoff5  vdd  wl  vdd  pw  sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoff6  vdd  wl  vdd  pw  sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoff7  vdd  wl  vdd  pw  sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoff8  vdd  wl  vdd  pw  sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoff9  vdd  wl  vdd  pw  sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoff10 vdd  wl  vdd  pw  sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoff11 vdd  wl  vdd  pw  sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoff12 vdd  wl  vdd  pw  sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoff13 vdd  wl  vdd  pw  sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends row_load

* the se inputs of one read_core
.subckt se_load se vdd vss
xtail  vss   se    vss   vss  sky130_fd_pr__nfet_01v8  l=0.15 w=6.0  ad=1.74 as=1.74 pd=12.58 ps=12.58
xrol   vdd   se    vdd   vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42  ps=1.42
xror   vdd   se    vdd   vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42  ps=1.42
xrdl   vdd   se    vdd   vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42  ps=1.42
xrdr   vdd   se    vdd   vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42  ps=1.42
xinv   se    vss   vss   vdd  vdd  se_b  sky130_fd_sc_hd__inv_1
cwire  se    vss   16f    ; wire estimate, se wiring of the extracted read_core
.ends se_load
