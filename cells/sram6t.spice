* ----------------------------------------------------------------------------
* sram6t.spice
* Six-transistor SRAM bitcell in the isolated p-well
* ----------------------------------------------------------------------------

.subckt sram6t bl blb wl vdd vss pw

* pull-downs
xpd0  q    qb   vss  pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.64 ad=0.19 as=0.19 pd=1.86 ps=1.86 ; 1.5x pass gate for read stability at sf
xpd1  qb   q    vss  pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.64 ad=0.19 as=0.19 pd=1.86 ps=1.86 ; 1.5x pass gate for read stability at sf

* pull-ups
xpu0  q    qb   vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, loses to the pass gate in a write at fs
xpu1  qb   q    vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, loses to the pass gate in a write at fs

* pass gates
xpg0  bl   wl   q    pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, sets the read current
xpg1  blb  wl   qb   pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, sets the read current

.ends sram6t
