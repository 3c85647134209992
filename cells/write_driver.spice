* ----------------------------------------------------------------------------
* write_driver.spice
* Clock-gated NMOS bitline write driver for one column
* ----------------------------------------------------------------------------

.subckt write_driver bl blb din we col clk vdd vss

* enable and data gating
xen    clk    we    col   vss   vss   vdd   vdd   en_b   sky130_fd_sc_hd__nand3_1
xinvd  din    vss   vss   vdd   vdd   din_b  sky130_fd_sc_hd__inv_1
xgbl   en_b   din   vss   vss   vdd   vdd   pull_bl  sky130_fd_sc_hd__nor2_1
xgblb  en_b   din_b vss   vss   vdd   vdd   pull_blb sky130_fd_sc_hd__nor2_1

* bitline pull-downs
xnbl   bl     pull_bl  vss  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1.2x the pass gate's width, writes at fs, 85 C with FBB
xnblb  blb    pull_blb vss  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1.2x the pass gate's width, writes at fs, 85 C with FBB

.ends write_driver
