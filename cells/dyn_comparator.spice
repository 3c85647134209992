* ----------------------------------------------------------------------------
* dyn_comparator.spice
* Clocked StrongARM comparator with set-reset latch
* ----------------------------------------------------------------------------

.subckt dyn_comparator inp inn clk out vdd vss

* strobe delay
* The monitor node has no drive of its own, and the tail edge kicked it by
* 300 mV through the pair's gate capacitance. Each input is therefore held on
* its own capacitor, and the tail fires two gate delays after the switches
* open, so the kick is common to both held inputs.
xd1p  sample_n  clk       vdd       vdd       sky130_fd_pr__pfet_01v8    l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, drives the four switch gates only
xd1n  sample_n  clk       vss       vss       sky130_fd_pr__nfet_01v8    l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2p  sample_p  sample_n  vdd       vdd       sky130_fd_pr__pfet_01v8    l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2n  sample_p  sample_n  vss       vss       sky130_fd_pr__nfet_01v8    l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd3p  fire_n    sample_p  vdd       vdd       sky130_fd_pr__pfet_01v8    l=0.5  w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long, keeps the tail off until the switches are open
xd3n  fire_n    sample_p  vss       vss       sky130_fd_pr__nfet_01v8    l=0.5  w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long, keeps the tail off until the switches are open
xd4p  fire      fire_n    vdd       vdd       sky130_fd_pr__pfet_01v8    l=0.15 w=1    ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the tail and four reset gates
xd4n  fire      fire_n    vss       vss       sky130_fd_pr__nfet_01v8    l=0.15 w=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88

* input sample switches
xsinp hold_p    sample_n  inp       vss       sky130_fd_pr__nfet_01v8    l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum for charge injection, passes 0.5 to 1.5 V with its pfet
xsipp hold_p    sample_p  inp       vdd       sky130_fd_pr__pfet_01v8    l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsinn hold_n    sample_n  inn       vss       sky130_fd_pr__nfet_01v8    l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsipn hold_n    sample_p  inn       vdd       sky130_fd_pr__pfet_01v8    l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold capacitors
xchp  hold_p    vss                           sky130_fd_pr__cap_mim_m3_1 w=4    l=4                                    ; 35 fF, about 1.5x the pair gate, limits the common kick
xchn  hold_n    vss                           sky130_fd_pr__cap_mim_m3_1 w=4    l=4

* tail
xtail tail      fire      vss       vss       sky130_fd_pr__nfet_01v8    l=0.15 w=2    ad=0.58 as=0.58 pd=4.58 ps=4.58 ; decides within 1.6 ns at fs, -40 C

* input pair
xinp  drain_p   hold_p    tail      vss       sky130_fd_pr__nfet_01v8    l=1    w=4    ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4 um2 each, offset sigma under 3 mV
xinn  drain_n   hold_n    tail      vss       sky130_fd_pr__nfet_01v8    l=1    w=4    ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4 um2 each, offset sigma under 3 mV

* regenerative latch
xlnp  latch_p   latch_n   drain_p   vss       sky130_fd_pr__nfet_01v8    l=0.5  w=1    ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long, latch mismatch stays small against the pair
xlnn  latch_n   latch_p   drain_n   vss       sky130_fd_pr__nfet_01v8    l=0.5  w=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpp  latch_p   latch_n   vdd       vdd       sky130_fd_pr__pfet_01v8    l=0.5  w=1    ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long, latch mismatch stays small against the pair
xlpn  latch_n   latch_p   vdd       vdd       sky130_fd_pr__pfet_01v8    l=0.5  w=1    ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset
xrlp  latch_p   fire      vdd       vdd       sky130_fd_pr__pfet_01v8    l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, reset has the whole window
xrln  latch_n   fire      vdd       vdd       sky130_fd_pr__pfet_01v8    l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrdp  drain_p   fire      vdd       vdd       sky130_fd_pr__pfet_01v8    l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; pair drains reset too, no memory between strobes
xrdn  drain_n   fire      vdd       vdd       sky130_fd_pr__pfet_01v8    l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; pair drains reset too, no memory between strobes

* latch buffers
* Inverters give both StrongARM outputs the same load whatever state the
* set-reset latch holds. Driving the latch gates directly gave 16 mV of
* offset that followed the previous decision.
xbsp  set       latch_p   vdd       vdd       sky130_fd_pr__pfet_01v8    l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, light load on the latch
xbsn  set       latch_p   vss       vss       sky130_fd_pr__nfet_01v8    l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbrp  reset     latch_n   vdd       vdd       sky130_fd_pr__pfet_01v8    l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbrn  reset     latch_n   vss       vss       sky130_fd_pr__nfet_01v8    l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* set-reset latch
xsp1  set_mid   set       vdd       vdd       sky130_fd_pr__pfet_01v8    l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; 2x for the stack
xsp2  qb        q         set_mid   vdd       sky130_fd_pr__pfet_01v8    l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; 2x for the stack
xsn1  qb        set       vss       vss       sky130_fd_pr__nfet_01v8    l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn2  qb        q         vss       vss       sky130_fd_pr__nfet_01v8    l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrp1  reset_mid reset     vdd       vdd       sky130_fd_pr__pfet_01v8    l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; 2x for the stack
xrp2  q         qb        reset_mid vdd       sky130_fd_pr__pfet_01v8    l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; 2x for the stack
xrn1  q         reset     vss       vss       sky130_fd_pr__nfet_01v8    l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrn2  q         qb        vss       vss       sky130_fd_pr__nfet_01v8    l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output buffer
xop   out       qb        vdd       vdd       sky130_fd_pr__pfet_01v8    l=0.15 w=1    ad=0.29 as=0.29 pd=2.58 ps=2.58 ; inv_1 strength for the logic input
xon   out       qb        vss       vss       sky130_fd_pr__nfet_01v8    l=0.15 w=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88

.ends dyn_comparator
