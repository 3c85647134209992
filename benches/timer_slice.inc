* ----------------------------------------------------------------------------
* timer_slice.inc
* One column pair of the macro's read path with its timer
* ----------------------------------------------------------------------------

.include $ROOT/cells/column16.spice
.include $ROOT/cells/replica_column.spice
.include $ROOT/cells/row_decoder.spice
.include $ROOT/cells/se_timer.spice
.include $ROOT/cells/write_timer.spice
.include $ROOT/cells/bias_switch.spice
.include $ROOT/cells/bias_selector.spice

* The slice keeps the macro's netlist for the pair of bit 0: decoder, both
* columns, the replica column, the timer, one read_core and its write
* drivers, the calibration blocks and the wells. Rows 0 and 15, the rows that
* the testbench reads, carry a whole wordline's pass gates and wire. The other
* seven sense amplifiers stand on se as their inputs and the extracted
* read_core's se wiring, and their clock inputs on clk_int.

.subckt timer_slice vdd vss vfbb vrbb clk a0 a1 a2 a3 a4 we din0 dout0
+ rst_n cal win vpre vref_hi vref_lo sel_fbb sel_zbb sel_rbb

* ----------------------------------------------------------------------------
* Read path
* ----------------------------------------------------------------------------

xcol0    bl0 blb0
+ wle0 wle1 wle2 wle3 wle4 wle5 wle6 wle7 wle8 wle9 wle10 wle11 wle12 wle13 wle14 wle15
+ vdd vss pw_col0 nw column16
xcol1    bl1 blb1
+ wlo0 wlo1 wlo2 wlo3 wlo4 wlo5 wlo6 wlo7 wlo8 wlo9 wlo10 wlo11 wlo12 wlo13 wlo14 wlo15
+ vdd vss pw_col1 nw column16
xreplica rbl rwl clk_int vdd vss pw_replica nw replica_column
xrow     a0_l a1_l a2_l a3_l a4_l wl_en
+ wle0 wle1 wle2 wle3 wle4 wle5 wle6 wle7 wle8 wle9 wle10 wle11 wle12 wle13 wle14 wle15
+ wlo0 wlo1 wlo2 wlo3 wlo4 wlo5 wlo6 wlo7 wlo8 wlo9 wlo10 wlo11 wlo12 wlo13 wlo14 wlo15
+ vdd vss row_decoder
xtimer   clk_int we_int dbl_b rbl rwl wl_en se vdd vss se_timer
xwtimer  clk clk_int we_int wen_b dbl_b vdd vss write_timer
xwrite0  bl0 blb0 din0_l wen_b a0_int vdd vss  write_driver
xwrite1  bl1 blb1 din0_l wen_b a0_b   vdd vss  write_driver
xcore0   bl0 blb0 bl1 blb1 clk_int se0 a0_int dout0 vdd vss  read_core
xclkp1   clk_b  clk     vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=3.0  ad=0.87 as=0.87 pd=6.58  ps=6.58
xclkn1   clk_b  clk     vss  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1.5  ad=0.44 as=0.44 pd=3.58  ps=3.58
xclkp2   clk_int clk_b  vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=10.0 ad=2.90 as=2.90 pd=20.58 ps=20.58
xclkn2   clk_int clk_b  vss  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=5.0  ad=1.45 as=1.45 pd=10.58 ps=10.58
xa0buf   a0_l   vss vss vdd vdd a0_int   sky130_fd_sc_hd__buf_4
xa0inv   a0_l   vss vss vdd vdd a0_b     sky130_fd_sc_hd__inv_4
xwebuf   we_l   vss vss vdd vdd we_int   sky130_fd_sc_hd__buf_2
xlatch_en clk  wl_en latch_en latch_en_b vdd vss  input_latch_enable
xla0     a0    latch_en latch_en_b a0_l   vdd vss  input_latch
xla1     a1    latch_en latch_en_b a1_l   vdd vss  input_latch
xla2     a2    latch_en latch_en_b a2_l   vdd vss  input_latch
xla3     a3    latch_en latch_en_b a3_l   vdd vss  input_latch
xla4     a4    latch_en latch_en_b a4_l   vdd vss  input_latch
xlwe     we    latch_en latch_en_b we_l   vdd vss  input_latch
xldin0   din0  latch_en latch_en_b din0_l vdd vss  input_latch

* the wordlines of rows 0 and 15 carry the pass gates of their other seven
* columns
xloade0  wle0  vdd vss pw_col0  row_load
xloado0  wlo0  vdd vss pw_col1  row_load
xloade15 wle15 vdd vss pw_col0  row_load
xloado15 wlo15 vdd vss pw_col1  row_load

cwle0   wle0    vss  12f    ; wire estimate, 60 um across 16 columns and the replica
cwlo0   wlo0    vss  12f
cwle1   wle1    vss  12f    ; wire estimate, 60 um across 16 columns and the replica
cwlo1   wlo1    vss  12f
cwle2   wle2    vss  12f    ; wire estimate, 60 um across 16 columns and the replica
cwlo2   wlo2    vss  12f
cwle3   wle3    vss  12f    ; wire estimate, 60 um across 16 columns and the replica
cwlo3   wlo3    vss  12f
cwle4   wle4    vss  12f    ; wire estimate, 60 um across 16 columns and the replica
cwlo4   wlo4    vss  12f
cwle5   wle5    vss  12f    ; wire estimate, 60 um across 16 columns and the replica
cwlo5   wlo5    vss  12f
cwle6   wle6    vss  12f    ; wire estimate, 60 um across 16 columns and the replica
cwlo6   wlo6    vss  12f
cwle7   wle7    vss  12f    ; wire estimate, 60 um across 16 columns and the replica
cwlo7   wlo7    vss  12f
cwle8   wle8    vss  12f    ; wire estimate, 60 um across 16 columns and the replica
cwlo8   wlo8    vss  12f
cwle9   wle9    vss  12f    ; wire estimate, 60 um across 16 columns and the replica
cwlo9   wlo9    vss  12f
cwle10  wle10   vss  12f    ; wire estimate, 60 um across 16 columns and the replica
cwlo10  wlo10   vss  12f
cwle11  wle11   vss  12f    ; wire estimate, 60 um across 16 columns and the replica
cwlo11  wlo11   vss  12f
cwle12  wle12   vss  12f    ; wire estimate, 60 um across 16 columns and the replica
cwlo12  wlo12   vss  12f
cwle13  wle13   vss  12f    ; wire estimate, 60 um across 16 columns and the replica
cwlo13  wlo13   vss  12f
cwle14  wle14   vss  12f    ; wire estimate, 60 um across 16 columns and the replica
cwlo14  wlo14   vss  12f
cwle15  wle15   vss  12f    ; wire estimate, 60 um across 16 columns and the replica
cwlo15  wlo15   vss  12f
cwl_en   wl_en   vss  12f    ; wire estimate, 60 um from the timer to the decoder
cclk     clk_int vss  16f    ; wire estimate, 80 um along the cores
cwen     wen_b   vss  12f    ; wire estimate, 60 um along the write drivers
cwenl    wen_b   vss  70f    ; estimate, the gates of the other seven pairs' drivers
ca0      a0_int  vss  12f    ; wire estimate, 60 um along the cores
ca0b     a0_b    vss  12f
cwe      we_int  vss  12f
cla0     a0_l    vss  12f    ; wire estimate, 60 um from the latch to the decoder and the a0 buffers
cla1     a1_l    vss  12f    ; wire estimate, 60 um from the latch to the decoder
cla2     a2_l    vss  12f
cla3     a3_l    vss  12f
cla4     a4_l    vss  12f
clen     latch_en   vss 17f  ; wire estimate and the other seven latches' gates
clenb    latch_en_b vss 17f

* the clock inputs of the other seven cores
xclkl1   clk_int vdd vss clk_load
xclkl2   clk_int vdd vss clk_load
xclkl3   clk_int vdd vss clk_load
xclkl4   clk_int vdd vss clk_load
xclkl5   clk_int vdd vss clk_load
xclkl6   clk_int vdd vss clk_load
xclkl7   clk_int vdd vss clk_load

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

* 14 pass gates of sram6t, half onto a stored zero and half onto a one
.subckt row_load wl vdd vss pw
xon0   vss  wl  vss  pw  sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xon1   vss  wl  vss  pw  sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xon2   vss  wl  vss  pw  sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xon3   vss  wl  vss  pw  sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xon4   vss  wl  vss  pw  sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xon5   vss  wl  vss  pw  sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xon6   vss  wl  vss  pw  sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoff0  vdd  wl  vdd  pw  sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoff1  vdd  wl  vdd  pw  sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoff2  vdd  wl  vdd  pw  sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoff3  vdd  wl  vdd  pw  sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoff4  vdd  wl  vdd  pw  sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoff5  vdd  wl  vdd  pw  sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoff6  vdd  wl  vdd  pw  sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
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

* the clock inputs of one read_core, its precharge buffer and mux decode
.subckt clk_load clk vdd vss
xbuf   clk    vss   vss   vdd   vdd   pre_b   sky130_fd_sc_hd__buf_2
xdec0  clk    vdd   vdd   vss   vss   vdd   vdd   mux0_b  sky130_fd_sc_hd__nand3_1
xdec1  clk    vdd   vdd   vss   vss   vdd   vdd   mux1_b  sky130_fd_sc_hd__nand3_1
.ends clk_load
