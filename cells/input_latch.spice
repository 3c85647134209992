* ----------------------------------------------------------------------------
* input_latch.spice
* Transmission-gate input latch and its enable
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Latch, transparent while en is high
* ----------------------------------------------------------------------------

.subckt input_latch d en en_b q vdd vss

* input transmission gate
xtn    d      en     store  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88 ; store carries only the storage inverter and the keeper
xtp    d      en_b   store  vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88

* storage inverter
xsp    store_b store  vdd   vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=1.0  ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the output stage and the keeper
xsn    store_b store  vss   vss  sky130_fd_pr__nfet_01v8  l=0.15 w=0.5  ad=0.15 as=0.15 pd=1.58 ps=1.58

* clocked feedback
* The feedback is off while the gate is open, so d never fights it.
xfp1   feed_p store_b vdd   vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum width, it only holds store
xfp2   store  en     feed_p vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfn2   store  en_b   feed_n vss  sky130_fd_pr__nfet_01v8  l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfn1   feed_n store_b vss   vss  sky130_fd_pr__nfet_01v8  l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum width, it only holds store

* output driver
xop    q      store_b vdd   vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=3.0  ad=0.87 as=0.87 pd=6.58 ps=6.58 ; D to Q 254 ps at ss, -40 C into inv_1, four nor3_1 and 12 fF
xon    q      store_b vss   vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1.5  ad=0.44 as=0.44 pd=3.58 ps=3.58

.ends input_latch

* ----------------------------------------------------------------------------
* Enable, high while clk and wl_en are both low
* ----------------------------------------------------------------------------

.subckt input_latch_enable clk wl_en en en_b vdd vss

* clk takes the pin ahead of the macro's clock buffer, so the latches close
* two gate delays after the pin and within the hold target.

* enable gate
xnp1   en_s   wl_en  vdd    vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=3.0  ad=0.87 as=0.87 pd=6.58  ps=6.58  ; opens the latches, which has half a cycle
xnp2   en     clk    en_s   vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=3.0  ad=0.87 as=0.87 pd=6.58  ps=6.58
xnn1   en     clk    vss    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=3.0  ad=0.87 as=0.87 pd=6.58  ps=6.58  ; 15 um of latch gates, the inverter and 12 fF of wire
xnn2   en     wl_en  vss    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=2.0  ad=0.58 as=0.58 pd=4.58  ps=4.58  ; wl_en rises after clk and only holds en low

* complement
xip    en_b   en     vdd    vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=6.0  ad=1.74 as=1.74 pd=12.58 ps=12.58 ; the later closing edge, in 143 ps from clk at ss, -40 C
xin    en_b   en     vss    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=2.0  ad=0.58 as=0.58 pd=4.58  ps=4.58

.ends input_latch_enable
