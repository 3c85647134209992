* ----------------------------------------------------------------------------
* row_decoder.spice
* Five-bit divided-wordline decoder with 32 drivers
* ----------------------------------------------------------------------------

.subckt row_decoder a0 a1 a2 a3 a4 wl_en
+ wle0 wle1 wle2 wle3 wle4 wle5 wle6 wle7 wle8 wle9 wle10 wle11 wle12 wle13 wle14 wle15
+ wlo0 wlo1 wlo2 wlo3 wlo4 wlo5 wlo6 wlo7 wlo8 wlo9 wlo10 wlo11 wlo12 wlo13 wlo14 wlo15
+ vdd vss

* Every row has two wordlines, wle on the even columns (a0 = 0) and wlo on
* the odd ones (a0 = 1), so a read or write opens the eight columns of its
* word alone and no column is half-selected.

* address inverters
xinv0  a0     vss    vss    vdd    vdd    a0_b   sky130_fd_sc_hd__inv_2
xinv1  a1     vss    vss    vdd    vdd    a1_b   sky130_fd_sc_hd__inv_2
xinv2  a2     vss    vss    vdd    vdd    a2_b   sky130_fd_sc_hd__inv_2
xinv3  a3     vss    vss    vdd    vdd    a3_b   sky130_fd_sc_hd__inv_2
xinv4  a4     vss    vss    vdd    vdd    a4_b   sky130_fd_sc_hd__inv_2

* low predecoder, a2 a1 a0
xlow0  a2     a1     a0     vss    vss    vdd    vdd    low0   sky130_fd_sc_hd__nor3_2
xlow1  a2     a1     a0_b   vss    vss    vdd    vdd    low1   sky130_fd_sc_hd__nor3_2
xlow2  a2     a1_b   a0     vss    vss    vdd    vdd    low2   sky130_fd_sc_hd__nor3_2
xlow3  a2     a1_b   a0_b   vss    vss    vdd    vdd    low3   sky130_fd_sc_hd__nor3_2
xlow4  a2_b   a1     a0     vss    vss    vdd    vdd    low4   sky130_fd_sc_hd__nor3_2
xlow5  a2_b   a1     a0_b   vss    vss    vdd    vdd    low5   sky130_fd_sc_hd__nor3_2
xlow6  a2_b   a1_b   a0     vss    vss    vdd    vdd    low6   sky130_fd_sc_hd__nor3_2
xlow7  a2_b   a1_b   a0_b   vss    vss    vdd    vdd    low7   sky130_fd_sc_hd__nor3_2

* high predecoder, a4 a3
xhigh0 a4     a3     vss    vss    vdd    vdd    high0  sky130_fd_sc_hd__nor2_2
xhigh1 a4     a3_b   vss    vss    vdd    vdd    high1  sky130_fd_sc_hd__nor2_2
xhigh2 a4_b   a3     vss    vss    vdd    vdd    high2  sky130_fd_sc_hd__nor2_2
xhigh3 a4_b   a3_b   vss    vss    vdd    vdd    high3  sky130_fd_sc_hd__nor2_2

* predecode and wl_en wire estimates
clow0   low0   vss    6.4f   ; wire estimate, 32 um along the 16 rows at 0.2 fF/um
clow1   low1   vss    6.4f   ; wire estimate, 32 um along the 16 rows at 0.2 fF/um
clow2   low2   vss    6.4f   ; wire estimate, 32 um along the 16 rows at 0.2 fF/um
clow3   low3   vss    6.4f   ; wire estimate, 32 um along the 16 rows at 0.2 fF/um
clow4   low4   vss    6.4f   ; wire estimate, 32 um along the 16 rows at 0.2 fF/um
clow5   low5   vss    6.4f   ; wire estimate, 32 um along the 16 rows at 0.2 fF/um
clow6   low6   vss    6.4f   ; wire estimate, 32 um along the 16 rows at 0.2 fF/um
clow7   low7   vss    6.4f   ; wire estimate, 32 um along the 16 rows at 0.2 fF/um
chigh0  high0  vss    6.4f   ; wire estimate, 32 um along the 16 rows at 0.2 fF/um
chigh1  high1  vss    6.4f   ; wire estimate, 32 um along the 16 rows at 0.2 fF/um
chigh2  high2  vss    6.4f   ; wire estimate, 32 um along the 16 rows at 0.2 fF/um
chigh3  high3  vss    6.4f   ; wire estimate, 32 um along the 16 rows at 0.2 fF/um
cwl_en  wl_en  vss    6.4f   ; wire estimate, 32 um along the 32 final gates at 0.2 fF/um

* final gates and wordline drivers, row r = 8 a4 + 4 a3 + 2 a2 + a1
xrow0e   low0   high0  wl_en  wle0     vdd    vss    wordline_driver
xrow0o   low1   high0  wl_en  wlo0     vdd    vss    wordline_driver
xrow1e   low2   high0  wl_en  wle1     vdd    vss    wordline_driver
xrow1o   low3   high0  wl_en  wlo1     vdd    vss    wordline_driver
xrow2e   low4   high0  wl_en  wle2     vdd    vss    wordline_driver
xrow2o   low5   high0  wl_en  wlo2     vdd    vss    wordline_driver
xrow3e   low6   high0  wl_en  wle3     vdd    vss    wordline_driver
xrow3o   low7   high0  wl_en  wlo3     vdd    vss    wordline_driver
xrow4e   low0   high1  wl_en  wle4     vdd    vss    wordline_driver
xrow4o   low1   high1  wl_en  wlo4     vdd    vss    wordline_driver
xrow5e   low2   high1  wl_en  wle5     vdd    vss    wordline_driver
xrow5o   low3   high1  wl_en  wlo5     vdd    vss    wordline_driver
xrow6e   low4   high1  wl_en  wle6     vdd    vss    wordline_driver
xrow6o   low5   high1  wl_en  wlo6     vdd    vss    wordline_driver
xrow7e   low6   high1  wl_en  wle7     vdd    vss    wordline_driver
xrow7o   low7   high1  wl_en  wlo7     vdd    vss    wordline_driver
xrow8e   low0   high2  wl_en  wle8     vdd    vss    wordline_driver
xrow8o   low1   high2  wl_en  wlo8     vdd    vss    wordline_driver
xrow9e   low2   high2  wl_en  wle9     vdd    vss    wordline_driver
xrow9o   low3   high2  wl_en  wlo9     vdd    vss    wordline_driver
xrow10e   low4   high2  wl_en  wle10    vdd    vss    wordline_driver
xrow10o   low5   high2  wl_en  wlo10    vdd    vss    wordline_driver
xrow11e   low6   high2  wl_en  wle11    vdd    vss    wordline_driver
xrow11o   low7   high2  wl_en  wlo11    vdd    vss    wordline_driver
xrow12e   low0   high3  wl_en  wle12    vdd    vss    wordline_driver
xrow12o   low1   high3  wl_en  wlo12    vdd    vss    wordline_driver
xrow13e   low2   high3  wl_en  wle13    vdd    vss    wordline_driver
xrow13o   low3   high3  wl_en  wlo13    vdd    vss    wordline_driver
xrow14e   low4   high3  wl_en  wle14    vdd    vss    wordline_driver
xrow14o   low5   high3  wl_en  wlo14    vdd    vss    wordline_driver
xrow15e   low6   high3  wl_en  wle15    vdd    vss    wordline_driver
xrow15o   low7   high3  wl_en  wlo15    vdd    vss    wordline_driver

.ends row_decoder
