* ----------------------------------------------------------------------------
* precharge_mux.spice
* Bitline precharge, equaliser and 2:1 PMOS read mux
* ----------------------------------------------------------------------------

.subckt precharge_mux bl0 blb0 bl1 blb1 clk se csel sa_p sa_n vdd vss

* precharge clock buffer
xbuf   clk    vss   vss   vdd   vdd   pre_b  sky130_fd_sc_hd__buf_2 ; drives 5.5 um of precharge gates

* mux select decode
xinvse se     vss   vss   vdd   vdd   se_b   sky130_fd_sc_hd__inv_1
xinvcs csel   vss   vss   vdd   vdd   csel_b sky130_fd_sc_hd__inv_1
xdec0  clk    se_b  csel_b vss  vss   vdd   vdd   mux0_b  sky130_fd_sc_hd__nand3_1
xdec1  clk    se_b  csel   vss  vss   vdd   vdd   mux1_b  sky130_fd_sc_hd__nand3_1

* column 0 precharge and equaliser
xpb0   bl0    pre_b vdd   vdd   sky130_fd_pr__pfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice minimum, restores a written bitline
xpbb0  blb0   pre_b vdd   vdd   sky130_fd_pr__pfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice minimum, restores a written bitline
xeq0   bl0    pre_b blb0  vdd   sky130_fd_pr__pfet_01v8  l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* column 1 precharge and equaliser
xpb1   bl1    pre_b vdd   vdd   sky130_fd_pr__pfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice minimum, restores a written bitline
xpbb1  blb1   pre_b vdd   vdd   sky130_fd_pr__pfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice minimum, restores a written bitline
xeq1   bl1    pre_b blb1  vdd   sky130_fd_pr__pfet_01v8  l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sense node precharge and equaliser
xpsp   sa_p   pre_b vdd   vdd   sky130_fd_pr__pfet_01v8  l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpsn   sa_n   pre_b vdd   vdd   sky130_fd_pr__pfet_01v8  l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xeqs   sa_p   pre_b sa_n  vdd   sky130_fd_pr__pfet_01v8  l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* read mux
xm0    bl0    mux0_b sa_p vdd   sky130_fd_pr__pfet_01v8  l=0.15 w=1.0  ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sense node tracks the bitline within the sense delay
xmb0   blb0   mux0_b sa_n vdd   sky130_fd_pr__pfet_01v8  l=0.15 w=1.0  ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sense node tracks the bitline within the sense delay
xm1    bl1    mux1_b sa_p vdd   sky130_fd_pr__pfet_01v8  l=0.15 w=1.0  ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sense node tracks the bitline within the sense delay
xmb1   blb1   mux1_b sa_n vdd   sky130_fd_pr__pfet_01v8  l=0.15 w=1.0  ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sense node tracks the bitline within the sense delay

.ends precharge_mux
