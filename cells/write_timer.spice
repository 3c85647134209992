* ----------------------------------------------------------------------------
* write_timer.spice
* Write driver enable and dummy-bitline write lead
* ----------------------------------------------------------------------------

.subckt write_timer clk clk_int we wen_b dbl_b vdd vss

* ----------------------------------------------------------------------------
* Driver enable
* ----------------------------------------------------------------------------

* The enable rises two gates after a copy of the precharge buffer releases,
* and falls two gates after the clk pin falls, while the cores' precharge
* returns four gates after it. So the drivers never fight the precharge.
xpre   clk_int  vss  vss  vdd  vdd  pre_copy  sky130_fd_sc_hd__buf_2 ; read_core's precharge buffer
cpre   pre_copy vss  6f   ; wire estimate, read_core's 5.5 um of precharge gates and their wire
xenpc  wen_b    clk       vdd   vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=3.0  ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 33 driver gates and 60 um of wire, about 90 fF. Wide, so the drivers let go ahead of the precharge at sf, -40 C
xenpp  wen_b    pre_copy  vdd   vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=1.0  ad=0.29 as=0.29 pd=2.58 ps=2.58
xenpw  wen_b    we        vdd   vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=1.0  ad=0.29 as=0.29 pd=2.58 ps=2.58
xennp  wen_b    pre_copy  en_a  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=3.0  ad=0.87 as=0.87 pd=6.58 ps=6.58 ; pre_copy comes last, next to the output
xennw  en_a     we        en_c  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=3.0  ad=0.87 as=0.87 pd=6.58 ps=6.58
xennc  en_c     clk       vss   vss  sky130_fd_pr__nfet_01v8  l=0.15 w=2.0  ad=0.58 as=0.58 pd=4.58 ps=4.58 ; small, as the clk pin's load sets clk to wordline at ss

* ----------------------------------------------------------------------------
* Dummy column
* ----------------------------------------------------------------------------

* A copy of one driver pulls a bitline of a column's load. The wordline
* waits for it, so the written cell's bitline is low before the cell opens
* at every corner.
xgdum  vss      vss       wen_b  vss  vss  vdd  vdd  pull_dummy  sky130_fd_sc_hd__nor3_1 ; the driver's gate, column selected and data low
xhdum  pull_dummy  vss     vss  vdd  vdd  hold_dummy_b  sky130_fd_sc_hd__inv_1 ; the driver's hold inverter, as load
xndum  dbl      pull_dummy  vss  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1.0  ad=0.29 as=0.29 pd=2.58  ps=2.58  ; the driver's pull-down
xphdum dbl      vdd         vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=1.0  ad=0.29 as=0.29 pd=2.58  ps=2.58  ; junction of the driver's hold device
xpdum  dbl      pre_copy    vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26  ps=2.26  ; the column's precharge
xedum  dbl      vdd         vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42  ps=1.42  ; junction of the equaliser
xmdum  dbl      vdd         vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=1.0  ad=0.29 as=0.29 pd=2.58  ps=2.58  ; junction of the read mux
xldum  dbl      vss         vss  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=3.84 as=0.24 pd=36.2  ps=2.26  ; drains of the column's 16 pass gates, lumped
cdbl   dbl      vss  6.4f ; wire estimate, a column's 32 um of met2

* detector, about half supply
xdetp  dbl_b    dbl      vdd   vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdetn  dbl_b    dbl      vss   vss  sky130_fd_pr__nfet_01v8  l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends write_timer
