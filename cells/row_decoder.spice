* ----------------------------------------------------------------------------
* row_decoder.spice
* Four-bit row decoder with sixteen wordline drivers
* ----------------------------------------------------------------------------

.subckt row_decoder a1 a2 a3 a4 wl_en
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd vss

* address inverters
xinv1  a1     vss    vss    vdd    vdd    a1_b   sky130_fd_sc_hd__inv_1
xinv2  a2     vss    vss    vdd    vdd    a2_b   sky130_fd_sc_hd__inv_1
xinv3  a3     vss    vss    vdd    vdd    a3_b   sky130_fd_sc_hd__inv_1
xinv4  a4     vss    vss    vdd    vdd    a4_b   sky130_fd_sc_hd__inv_1

* low predecoder, a2 a1
xlow0  a2     a1     vss    vss    vdd    vdd    low0   sky130_fd_sc_hd__nor2_1
xlow1  a2     a1_b   vss    vss    vdd    vdd    low1   sky130_fd_sc_hd__nor2_1
xlow2  a2_b   a1     vss    vss    vdd    vdd    low2   sky130_fd_sc_hd__nor2_1
xlow3  a2_b   a1_b   vss    vss    vdd    vdd    low3   sky130_fd_sc_hd__nor2_1

* high predecoder, a4 a3
xhigh0 a4     a3     vss    vss    vdd    vdd    high0  sky130_fd_sc_hd__nor2_1
xhigh1 a4     a3_b   vss    vss    vdd    vdd    high1  sky130_fd_sc_hd__nor2_1
xhigh2 a4_b   a3     vss    vss    vdd    vdd    high2  sky130_fd_sc_hd__nor2_1
xhigh3 a4_b   a3_b   vss    vss    vdd    vdd    high3  sky130_fd_sc_hd__nor2_1

* predecode and wl_en wire estimates
clow0   low0   vss    6.4f   ; wire estimate, 32 um along the 16 rows at 0.2 fF/um
clow1   low1   vss    6.4f   ; wire estimate, 32 um along the 16 rows at 0.2 fF/um
clow2   low2   vss    6.4f   ; wire estimate, 32 um along the 16 rows at 0.2 fF/um
clow3   low3   vss    6.4f   ; wire estimate, 32 um along the 16 rows at 0.2 fF/um
chigh0  high0  vss    6.4f   ; wire estimate, 32 um along the 16 rows at 0.2 fF/um
chigh1  high1  vss    6.4f   ; wire estimate, 32 um along the 16 rows at 0.2 fF/um
chigh2  high2  vss    6.4f   ; wire estimate, 32 um along the 16 rows at 0.2 fF/um
chigh3  high3  vss    6.4f   ; wire estimate, 32 um along the 16 rows at 0.2 fF/um
cwl_en  wl_en  vss    6.4f   ; wire estimate, 32 um along the 16 final gates at 0.2 fF/um

* final gates and wordline drivers
xrow0  low0   high0  wl_en  wl0    vdd    vss    wordline_driver
xrow1  low1   high0  wl_en  wl1    vdd    vss    wordline_driver
xrow2  low2   high0  wl_en  wl2    vdd    vss    wordline_driver
xrow3  low3   high0  wl_en  wl3    vdd    vss    wordline_driver
xrow4  low0   high1  wl_en  wl4    vdd    vss    wordline_driver
xrow5  low1   high1  wl_en  wl5    vdd    vss    wordline_driver
xrow6  low2   high1  wl_en  wl6    vdd    vss    wordline_driver
xrow7  low3   high1  wl_en  wl7    vdd    vss    wordline_driver
xrow8  low0   high2  wl_en  wl8    vdd    vss    wordline_driver
xrow9  low1   high2  wl_en  wl9    vdd    vss    wordline_driver
xrow10 low2   high2  wl_en  wl10   vdd    vss    wordline_driver
xrow11 low3   high2  wl_en  wl11   vdd    vss    wordline_driver
xrow12 low0   high3  wl_en  wl12   vdd    vss    wordline_driver
xrow13 low1   high3  wl_en  wl13   vdd    vss    wordline_driver
xrow14 low2   high3  wl_en  wl14   vdd    vss    wordline_driver
xrow15 low3   high3  wl_en  wl15   vdd    vss    wordline_driver

.ends row_decoder
