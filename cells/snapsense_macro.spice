* ----------------------------------------------------------------------------
* snapsense_macro.spice
* 16 x 16 self-timed SRAM macro with body-bias calibration
* ----------------------------------------------------------------------------

.subckt snapsense_macro vdd vss vfbb vrbb clk a0 a1 a2 a3 a4 we
+ din0 din1 din2 din3 din4 din5 din6 din7
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ rst_n cal win vpre vref_hi vref_lo sel_fbb sel_zbb sel_rbb

* ----------------------------------------------------------------------------
* Array in the shared p-well
* ----------------------------------------------------------------------------

* Physical column c holds bit c/2 of the words with a0 = c mod 2. Even
* columns hang on the wle wordlines and odd ones on wlo.
xcol0   bl0 blb0
+ wle0 wle1 wle2 wle3 wle4 wle5 wle6 wle7 wle8 wle9 wle10 wle11 wle12 wle13 wle14 wle15
+ vdd vss pw_col0 nw column16
xcol1   bl1 blb1
+ wlo0 wlo1 wlo2 wlo3 wlo4 wlo5 wlo6 wlo7 wlo8 wlo9 wlo10 wlo11 wlo12 wlo13 wlo14 wlo15
+ vdd vss pw_col1 nw column16
xcol2   bl2 blb2
+ wle0 wle1 wle2 wle3 wle4 wle5 wle6 wle7 wle8 wle9 wle10 wle11 wle12 wle13 wle14 wle15
+ vdd vss pw_col2 nw column16
xcol3   bl3 blb3
+ wlo0 wlo1 wlo2 wlo3 wlo4 wlo5 wlo6 wlo7 wlo8 wlo9 wlo10 wlo11 wlo12 wlo13 wlo14 wlo15
+ vdd vss pw_col3 nw column16
xcol4   bl4 blb4
+ wle0 wle1 wle2 wle3 wle4 wle5 wle6 wle7 wle8 wle9 wle10 wle11 wle12 wle13 wle14 wle15
+ vdd vss pw_col4 nw column16
xcol5   bl5 blb5
+ wlo0 wlo1 wlo2 wlo3 wlo4 wlo5 wlo6 wlo7 wlo8 wlo9 wlo10 wlo11 wlo12 wlo13 wlo14 wlo15
+ vdd vss pw_col5 nw column16
xcol6   bl6 blb6
+ wle0 wle1 wle2 wle3 wle4 wle5 wle6 wle7 wle8 wle9 wle10 wle11 wle12 wle13 wle14 wle15
+ vdd vss pw_col6 nw column16
xcol7   bl7 blb7
+ wlo0 wlo1 wlo2 wlo3 wlo4 wlo5 wlo6 wlo7 wlo8 wlo9 wlo10 wlo11 wlo12 wlo13 wlo14 wlo15
+ vdd vss pw_col7 nw column16
xcol8   bl8 blb8
+ wle0 wle1 wle2 wle3 wle4 wle5 wle6 wle7 wle8 wle9 wle10 wle11 wle12 wle13 wle14 wle15
+ vdd vss pw_col8 nw column16
xcol9   bl9 blb9
+ wlo0 wlo1 wlo2 wlo3 wlo4 wlo5 wlo6 wlo7 wlo8 wlo9 wlo10 wlo11 wlo12 wlo13 wlo14 wlo15
+ vdd vss pw_col9 nw column16
xcol10  bl10 blb10
+ wle0 wle1 wle2 wle3 wle4 wle5 wle6 wle7 wle8 wle9 wle10 wle11 wle12 wle13 wle14 wle15
+ vdd vss pw_col10 nw column16
xcol11  bl11 blb11
+ wlo0 wlo1 wlo2 wlo3 wlo4 wlo5 wlo6 wlo7 wlo8 wlo9 wlo10 wlo11 wlo12 wlo13 wlo14 wlo15
+ vdd vss pw_col11 nw column16
xcol12  bl12 blb12
+ wle0 wle1 wle2 wle3 wle4 wle5 wle6 wle7 wle8 wle9 wle10 wle11 wle12 wle13 wle14 wle15
+ vdd vss pw_col12 nw column16
xcol13  bl13 blb13
+ wlo0 wlo1 wlo2 wlo3 wlo4 wlo5 wlo6 wlo7 wlo8 wlo9 wlo10 wlo11 wlo12 wlo13 wlo14 wlo15
+ vdd vss pw_col13 nw column16
xcol14  bl14 blb14
+ wle0 wle1 wle2 wle3 wle4 wle5 wle6 wle7 wle8 wle9 wle10 wle11 wle12 wle13 wle14 wle15
+ vdd vss pw_col14 nw column16
xcol15  bl15 blb15
+ wlo0 wlo1 wlo2 wlo3 wlo4 wlo5 wlo6 wlo7 wlo8 wlo9 wlo10 wlo11 wlo12 wlo13 wlo14 wlo15
+ vdd vss pw_col15 nw column16
xreplica rbl rwl clk_int vdd vss pw_replica nw replica_column

* ----------------------------------------------------------------------------
* Row decoder and sense-enable timer
* ----------------------------------------------------------------------------

xrow     a0_l a1_l a2_l a3_l a4_l wl_en
+ wle0 wle1 wle2 wle3 wle4 wle5 wle6 wle7 wle8 wle9 wle10 wle11 wle12 wle13 wle14 wle15
+ wlo0 wlo1 wlo2 wlo3 wlo4 wlo5 wlo6 wlo7 wlo8 wlo9 wlo10 wlo11 wlo12 wlo13 wlo14 wlo15
+ vdd vss row_decoder
xtimer   clk_int we_int dbl_b rbl rwl wl_en se vdd vss se_timer
xwtimer  clk clk_int we_int wen_b dbl_b vdd vss write_timer

* ----------------------------------------------------------------------------
* Periphery of each column pair
* ----------------------------------------------------------------------------

xwrite0   bl0 blb0 din0_l wen_b a0_int vdd vss  write_driver
xwrite1   bl1 blb1 din0_l wen_b a0_b   vdd vss  write_driver
xcore0    bl0 blb0 bl1 blb1 clk_int se0 a0_int dout0 vdd vss  read_core
xwrite2   bl2 blb2 din1_l wen_b a0_int vdd vss  write_driver
xwrite3   bl3 blb3 din1_l wen_b a0_b   vdd vss  write_driver
xcore1    bl2 blb2 bl3 blb3 clk_int se1 a0_int dout1 vdd vss  read_core
xwrite4   bl4 blb4 din2_l wen_b a0_int vdd vss  write_driver
xwrite5   bl5 blb5 din2_l wen_b a0_b   vdd vss  write_driver
xcore2    bl4 blb4 bl5 blb5 clk_int se2 a0_int dout2 vdd vss  read_core
xwrite6   bl6 blb6 din3_l wen_b a0_int vdd vss  write_driver
xwrite7   bl7 blb7 din3_l wen_b a0_b   vdd vss  write_driver
xcore3    bl6 blb6 bl7 blb7 clk_int se3 a0_int dout3 vdd vss  read_core
xwrite8   bl8 blb8 din4_l wen_b a0_int vdd vss  write_driver
xwrite9   bl9 blb9 din4_l wen_b a0_b   vdd vss  write_driver
xcore4    bl8 blb8 bl9 blb9 clk_int se4 a0_int dout4 vdd vss  read_core
xwrite10  bl10 blb10 din5_l wen_b a0_int vdd vss  write_driver
xwrite11  bl11 blb11 din5_l wen_b a0_b   vdd vss  write_driver
xcore5    bl10 blb10 bl11 blb11 clk_int se5 a0_int dout5 vdd vss  read_core
xwrite12  bl12 blb12 din6_l wen_b a0_int vdd vss  write_driver
xwrite13  bl13 blb13 din6_l wen_b a0_b   vdd vss  write_driver
xcore6    bl12 blb12 bl13 blb13 clk_int se6 a0_int dout6 vdd vss  read_core
xwrite14  bl14 blb14 din7_l wen_b a0_int vdd vss  write_driver
xwrite15  bl15 blb15 din7_l wen_b a0_b   vdd vss  write_driver
xcore7    bl14 blb14 bl15 blb15 clk_int se7 a0_int dout7 vdd vss  read_core

* ----------------------------------------------------------------------------
* Input buffers
* ----------------------------------------------------------------------------

* clock buffer
* Every block takes the buffered clock, the timer too, so the cores' own
* precharge buffers release the bitlines ahead of the wordline. write_timer
* alone also takes the pin, so the write drivers let go before the cores'
* precharge turns on.
xclkp1   clk_b  clk     vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=3.0  ad=0.87 as=0.87 pd=6.58  ps=6.58
xclkn1   clk_b  clk     vss  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1.5  ad=0.44 as=0.44 pd=3.58  ps=3.58
xclkp2   clk_int clk_b  vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=10.0 ad=2.90 as=2.90 pd=20.58 ps=20.58 ; eight cores, the replica and the timer, about 100 fF
xclkn2   clk_int clk_b  vss  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=5.0  ad=1.45 as=1.45 pd=10.58 ps=10.58
xa0buf   a0_l   vss vss vdd vdd a0_int   sky130_fd_sc_hd__buf_4
xa0inv   a0_l   vss vss vdd vdd a0_b     sky130_fd_sc_hd__inv_4
xwebuf   we_l   vss vss vdd vdd we_int   sky130_fd_sc_hd__buf_2

* input latches
* They are open only while clk and wl_en are both low, so the address, we
* and din hold from clk's rise until the access has ended, and an address
* that changes right after clk falls cannot open a second row while a
* write's wordline is still falling.
xlatch_en clk  wl_en latch_en latch_en_b vdd vss  input_latch_enable
xla0     a0    latch_en latch_en_b a0_l   vdd vss  input_latch
xla1     a1    latch_en latch_en_b a1_l   vdd vss  input_latch
xla2     a2    latch_en latch_en_b a2_l   vdd vss  input_latch
xla3     a3    latch_en latch_en_b a3_l   vdd vss  input_latch
xla4     a4    latch_en latch_en_b a4_l   vdd vss  input_latch
xlwe     we    latch_en latch_en_b we_l   vdd vss  input_latch
xldin0   din0  latch_en latch_en_b din0_l vdd vss  input_latch
xldin1   din1  latch_en latch_en_b din1_l vdd vss  input_latch
xldin2   din2  latch_en latch_en_b din2_l vdd vss  input_latch
xldin3   din3  latch_en latch_en_b din3_l vdd vss  input_latch
xldin4   din4  latch_en latch_en_b din4_l vdd vss  input_latch
xldin5   din5  latch_en latch_en_b din5_l vdd vss  input_latch
xldin6   din6  latch_en latch_en_b din6_l vdd vss  input_latch
xldin7   din7  latch_en latch_en_b din7_l vdd vss  input_latch

* ----------------------------------------------------------------------------
* Calibration: monitor, comparators, logic and selector
* ----------------------------------------------------------------------------

xmonitor   mon cal vpre vfbb pw vdd vss  leak_monitor
xcmp_hi    mon vref_hi win cmp_hi vdd vss  dyn_comparator
xcmp_lo    mon vref_lo win cmp_lo vdd vss  dyn_comparator
xlogic     rst_n cal cmp_hi cmp_lo sel_fbb sel_zbb sel_rbb vdd vss  bias_calibration
xselector  sel_fbb sel_zbb sel_rbb vfbb vrbb pw vdd vss  bias_selector

* ----------------------------------------------------------------------------
* Wells
* ----------------------------------------------------------------------------

* The deep n-well is also the n-well of every pull-up, and its junction to
* the p-well couples the supply edges into the cells' body. It is tied to
* vdd through 10.7 kOhm of poly, which with the well's own capacitance
* (about 1.8 pF) makes a low-pass of about 20 ns. Its taps sit in the strap
* rows, within the kit's 15 um latch-up reach of every diffusion, and only
* their connection to vdd runs through the resistor.
xrnw     vdd    nw     vss  sky130_fd_pr__res_high_po  w=0.35 l=10.5  ; 325 ohm/sq, 30 squares and two heads
xjdnw    vss    nw     dnw_junction  area=2900 perim=220  ; 63.5 x 45 um, array, strap rows and monitor replica

* Every column's p-well is a 3.5 um strip, tapped in a strap row every two
* rows (nine strap rows). The resistor is the Elmore equivalent of its eight
* 4 um segments, each fed from both ends, at the kit's isolated p-well sheet
* resistance. Straps every four rows left 27 mV of p-well dip at the far
* cells when eight bitlines fall together (fs, 85 C). The replica column's
* cells store nothing, so each holds its own p-well tap. Its 2 um segments
* take a quarter of the Elmore resistance, since its four cells discharge
* rbl in every read and set the deepest read dip at tt and ss.
rpw0   pw_strap pw_col0  {0.0179*sw_pw_rs}
rpw1   pw_strap pw_col1  {0.0179*sw_pw_rs}
rpw2   pw_strap pw_col2  {0.0179*sw_pw_rs}
rpw3   pw_strap pw_col3  {0.0179*sw_pw_rs}
rpw4   pw_strap pw_col4  {0.0179*sw_pw_rs}
rpw5   pw_strap pw_col5  {0.0179*sw_pw_rs}
rpw6   pw_strap pw_col6  {0.0179*sw_pw_rs}
rpw7   pw_strap pw_col7  {0.0179*sw_pw_rs}
rpw8   pw_strap pw_col8  {0.0179*sw_pw_rs}
rpw9   pw_strap pw_col9  {0.0179*sw_pw_rs}
rpw10  pw_strap pw_col10 {0.0179*sw_pw_rs}
rpw11  pw_strap pw_col11 {0.0179*sw_pw_rs}
rpw12  pw_strap pw_col12 {0.0179*sw_pw_rs}
rpw13  pw_strap pw_col13 {0.0179*sw_pw_rs}
rpw14  pw_strap pw_col14 {0.0179*sw_pw_rs}
rpw15  pw_strap pw_col15 {0.0179*sw_pw_rs}
rpwrep  pw_strap pw_replica {0.0045*sw_pw_rs}
rstrap   pw     pw_strap  1     ; wire estimate, nine 60 um strap rows in met1 and met2 and the run to the selector
xjstrap  pw_strap nw    pwell_junction  area=540 perim=140  ; 9 x 60 um of p-well under the strap rows

* Stacked MIM over the array holds the strap rows while the bitlines fall.
* A read or a write swings eight bitlines, which couple about 120 fC into
* the p-well through their 16 pass-gate drains each (about 8 fF a bitline
* over 1.7 V), more than the switch and the bias rail's own 10 ohm can
* return within the fall.
xcpw0    pw_strap vss  sky130_fd_pr__cap_mim_m3_1  w=24 l=24  ; 4 x 24 x 24 um on met3 over the array
xcpw1    pw_strap vss  sky130_fd_pr__cap_mim_m3_1  w=24 l=24
xcpw2    pw_strap vss  sky130_fd_pr__cap_mim_m3_1  w=24 l=24
xcpw3    pw_strap vss  sky130_fd_pr__cap_mim_m3_1  w=24 l=24
xcpw4    pw_strap vss  sky130_fd_pr__cap_mim_m3_2  w=24 l=24  ; the same on met4, stacked
xcpw5    pw_strap vss  sky130_fd_pr__cap_mim_m3_2  w=24 l=24
xcpw6    pw_strap vss  sky130_fd_pr__cap_mim_m3_2  w=24 l=24
xcpw7    pw_strap vss  sky130_fd_pr__cap_mim_m3_2  w=24 l=24

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------

* 0.2 fF/um of met1 or met2 over the lengths given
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
ca0      a0_int  vss  12f    ; wire estimate, 60 um along the cores
ca0b     a0_b    vss  12f
cwe      we_int  vss  12f
cla0     a0_l    vss  12f    ; wire estimate, 60 um from the latch to the decoder and the a0 buffers
cla1     a1_l    vss  12f    ; wire estimate, 60 um from the latch to the decoder
cla2     a2_l    vss  12f
cla3     a3_l    vss  12f
cla4     a4_l    vss  12f
clen     latch_en   vss 12f  ; wire estimate, 60 um along the 14 latches
clenb    latch_en_b vss 12f
cdin0   din0_l  vss  2f     ; wire estimate, 10 um to both write drivers
cdin1   din1_l  vss  2f     ; wire estimate, 10 um to both write drivers
cdin2   din2_l  vss  2f     ; wire estimate, 10 um to both write drivers
cdin3   din3_l  vss  2f     ; wire estimate, 10 um to both write drivers
cdin4   din4_l  vss  2f     ; wire estimate, 10 um to both write drivers
cdin5   din5_l  vss  2f     ; wire estimate, 10 um to both write drivers
cdin6   din6_l  vss  2f     ; wire estimate, 10 um to both write drivers
cdin7   din7_l  vss  2f     ; wire estimate, 10 um to both write drivers

* The timer sits beside the replica column at core 7, so se reaches core 7
* first and core 0 last, 7 um of met1 a core.
rse7    se    se7    6      ; wire estimate, 7 um of met1, 0.14 um wide
cse7    se7    vss   1.4f
rse6    se7   se6    6      ; wire estimate, 7 um of met1, 0.14 um wide
cse6    se6    vss   1.4f
rse5    se6   se5    6      ; wire estimate, 7 um of met1, 0.14 um wide
cse5    se5    vss   1.4f
rse4    se5   se4    6      ; wire estimate, 7 um of met1, 0.14 um wide
cse4    se4    vss   1.4f
rse3    se4   se3    6      ; wire estimate, 7 um of met1, 0.14 um wide
cse3    se3    vss   1.4f
rse2    se3   se2    6      ; wire estimate, 7 um of met1, 0.14 um wide
cse2    se2    vss   1.4f
rse1    se2   se1    6      ; wire estimate, 7 um of met1, 0.14 um wide
cse1    se1    vss   1.4f
rse0    se1   se0    6      ; wire estimate, 7 um of met1, 0.14 um wide
cse0    se0    vss   1.4f
cmon     mon     vss  2f     ; 10 um from monitor to both comparators
ccmp0    cmp_hi  vss  4f     ; 20 um to the logic
ccmp1    cmp_lo  vss  4f
cpw      pw_strap vss 110f   ; wire estimate, strap rows and the run to the selector

.ends snapsense_macro
