* ----------------------------------------------------------------------------
* se_timer.spice
* Replica-bitline sense-enable timer
* ----------------------------------------------------------------------------

.subckt se_timer clk we dbl_b rbl rwl wl_en se vdd vss

* ----------------------------------------------------------------------------
* Wordline enable
* ----------------------------------------------------------------------------

* wl_en follows clk until the replica trips, and is taken ahead of the sense
* enable buffer so the wordlines start to fall as se rises. In a write it
* also waits for the dummy bitline of write_timer (dbl_b high).
xenp1  wl_en_b  clk      vdd   vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=2.0  ad=0.58 as=0.58 pd=4.58 ps=4.58 ; wl_en falls within 0.2 ns of det_b at ss, -40 C
xenp2  wl_en_b  det_b    vdd   vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=2.0  ad=0.58 as=0.58 pd=4.58 ps=4.58
xenp3  wl_en_b  we_b     en_w  vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=2.0  ad=0.58 as=0.58 pd=4.58 ps=4.58 ; holds wl_en low in a write until the dummy bitline falls
xenp4  en_w     dbl_b    vdd   vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=2.0  ad=0.58 as=0.58 pd=4.58 ps=4.58
xenn1  wl_en_b  clk      en_s  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=6.0  ad=1.74 as=1.74 pd=12.58 ps=12.58 ; clk on the output side, the fast input. Twice the width of a two-high stack, for the third device
xenn2  en_s     det_b    en_t  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=6.0  ad=1.74 as=1.74 pd=12.58 ps=12.58
xenn3  en_t     we_b     vss   vss  sky130_fd_pr__nfet_01v8  l=0.15 w=6.0  ad=1.74 as=1.74 pd=12.58 ps=12.58 ; reads
xenn4  en_t     dbl_b    vss   vss  sky130_fd_pr__nfet_01v8  l=0.15 w=2.0  ad=0.58 as=0.58 pd=4.58 ps=4.58 ; writes, whose wordline waits anyway
xendp  wl_en    wl_en_b  vdd   vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=10.0 ad=2.90 as=2.90 pd=20.58 ps=20.58 ; 33 final gates and 92 um of wire, about 70 fF
xendn  wl_en    wl_en_b  vss   vss  sky130_fd_pr__nfet_01v8  l=0.15 w=5.0  ad=1.45 as=1.45 pd=10.58 ps=10.58

* ----------------------------------------------------------------------------
* Replica wordline
* ----------------------------------------------------------------------------

* The replica row is selected in every read and never in a write.
xwe    we       vss  vss  vdd  vdd  we_b   sky130_fd_sc_hd__inv_1
xrwl   we_b     vdd  wl_en  rwl  vdd  vss  wordline_driver

* ----------------------------------------------------------------------------
* Detector and sense enable buffer
* ----------------------------------------------------------------------------

* The detector trips below about half supply. Its output stage stays
* small so that rbl carries no more than a bitline's own load.
xdetp  det      rbl      vdd   vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdetn  det      rbl      vss   vss  sky130_fd_pr__nfet_01v8  l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmidp  det_b    det      vdd   vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=2.5  ad=0.73 as=0.73 pd=5.58 ps=5.58
xmidn  det_b    det      vss   vss  sky130_fd_pr__nfet_01v8  l=0.15 w=2.5  ad=0.73 as=0.73 pd=5.58 ps=5.58 ; falls fast, which starts both se and the wordline fall
xsep   se       det_b    vdd   vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=14.0 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; eight sense amplifiers and 56 um of wire, about 250 fF
xsen   se       det_b    vss   vss  sky130_fd_pr__nfet_01v8  l=0.15 w=4.0  ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends se_timer
