* ----------------------------------------------------------------------------
* sram6t.spice
* Six-transistor SRAM bitcell in the isolated p-well
* ----------------------------------------------------------------------------

.subckt sram6t bl blb wl vdd vss pw nw

* pull-downs
xpd0  q    qb   vss  pw   sky130_fd_pr__nfet_01v8  l=0.15 w=1.28 ad=0.37 as=0.37 pd=3.14 ps=3.14 ; 1.5x pass gate for read stability at sf
xpd1  qb   q    vss  pw   sky130_fd_pr__nfet_01v8  l=0.15 w=1.28 ad=0.37 as=0.37 pd=3.14 ps=3.14 ; 1.5x pass gate for read stability at sf

* pull-ups, bodies on the deep n-well
xpu0  q    qb   vdd  nw   sky130_fd_pr__pfet_01v8  l=0.45 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long, weak against the pass gate and matched for the write margin
xpu1  qb   q    vdd  nw   sky130_fd_pr__pfet_01v8  l=0.45 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long, weak against the pass gate and matched for the write margin

* pass gates
xpg0  bl   wl   q    pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice minimum, which mismatches too much for the read margin
xpg1  blb  wl   qb   pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice minimum, which mismatches too much for the read margin

.ends sram6t
