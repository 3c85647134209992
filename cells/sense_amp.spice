* ----------------------------------------------------------------------------
* sense_amp.spice
* StrongARM sense amplifier with set-reset latch
* ----------------------------------------------------------------------------

.subckt sense_amp inp inn se dout vdd vss

* tail
xtail  tail     se       vss      vss  sky130_fd_pr__nfet_01v8  l=0.15 w=6.0  ad=1.74 as=1.74 pd=12.58 ps=12.58 ; resolve time at ss, 1.62 V, 85 C, with the extracted outputs

* input pair
xinp   drain_p  inp      tail     vss  sky130_fd_pr__nfet_01v8  l=0.40 w=5.0  ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 2 um2, about half the offset variance
xinn   drain_n  inn      tail     vss  sky130_fd_pr__nfet_01v8  l=0.40 w=5.0  ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 2 um2, about half the offset variance

* cross-coupled latch
* Near vdd the input pair runs at a large overdrive and the latch NMOS refer
* almost their whole threshold mismatch to the input, so they are as wide as
* the pair. Their length stays minimum for regeneration speed at ss.
xnl    out_n    out_p    drain_p  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=5.0  ad=1.45 as=1.45 pd=10.58 ps=10.58
xnr    out_p    out_n    drain_n  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=5.0  ad=1.45 as=1.45 pd=10.58 ps=10.58
xpl    out_n    out_p    vdd      vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=2.5  ad=0.73 as=0.73 pd=5.58  ps=5.58  ; regeneration of the extracted outputs at ss
xpr    out_p    out_n    vdd      vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=2.5  ad=0.73 as=0.73 pd=5.58  ps=5.58  ; regeneration of the extracted outputs at ss

* reset
xrol   out_n    se       vdd      vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42  ps=1.42
xror   out_p    se       vdd      vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42  ps=1.42
xrdl   drain_p  se       vdd      vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42  ps=1.42
xrdr   drain_n  se       vdd      vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42  ps=1.42

* set-reset latch
* The sense outputs drive pin B, the bottom NMOS of each NAND, which is on in
* either latch state. Both outputs then see the same load whatever dout holds,
* where pin A gave 26 mV of offset towards the stored value.
xsr1   q_b      out_n    vss      vss  vdd  vdd  q     sky130_fd_sc_hd__nand2_2
xsr2   q        out_p    vss      vss  vdd  vdd  q_b   sky130_fd_sc_hd__nand2_2

* output buffer
xbp    dout     q_b      vdd      vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=3.0  ad=0.87 as=0.87 pd=6.58  ps=6.58  ; standard Vt, rising edge at ss is the slowest
xbn    dout     q_b      vss      vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1.0  ad=0.29 as=0.29 pd=2.58  ps=2.58

.ends sense_amp
