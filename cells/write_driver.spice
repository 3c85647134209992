* ----------------------------------------------------------------------------
* write_driver.spice
* Push-pull bitline write driver for one column
* ----------------------------------------------------------------------------

.subckt write_driver bl blb din wen_b col_b vdd vss

* data and column gating
* wen_b sits next to the output in the PMOS stack, so it is the fast input.
xinvd  din       vss       vss   vdd   vdd   din_b     sky130_fd_sc_hd__inv_1
xgbl   din       col_b     wen_b vss   vss   vdd   vdd   pull_bl   sky130_fd_sc_hd__nor3_1 ; three-high PMOS stack, the slow pull-down edge eases the p-well dip
xgblb  din_b     col_b     wen_b vss   vss   vdd   vdd   pull_blb  sky130_fd_sc_hd__nor3_1
xhbl   pull_blb  vss       vss   vdd   vdd   hold_bl_b   sky130_fd_sc_hd__inv_1
xhblb  pull_bl   vss       vss   vdd   vdd   hold_blb_b  sky130_fd_sc_hd__inv_1

* bitline pull-downs
xnbl   bl     pull_bl    vss  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1.2x the pass gate's width, writes at fs, 85 C with FBB
xnblb  blb    pull_blb   vss  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bitline holds
* The other bitline is held at vdd while the cell flips, which would
* otherwise discharge it through its old zero by about 0.3 V.
xpbl   bl     hold_bl_b  vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; keeps the undriven bitline above 80% of vdd at every corner
xpblb  blb    hold_blb_b vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends write_driver
