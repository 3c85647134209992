* ----------------------------------------------------------------------------
* replica_cell.spice
* Bitcell with its storage node tied low
* ----------------------------------------------------------------------------

.subckt replica_cell rbl rwl vdd vss pw nw

* qb is strapped to vdd in metal, so q holds the zero on the rbl side and the
* read current flows through the pass gate and the pull-down as in a real
* read. Sizes and junctions are those of sram6t.

* pull-downs
xpd0  q    vdd  vss  pw   sky130_fd_pr__nfet_01v8  l=0.15 w=1.28 ad=0.37 as=0.37 pd=3.14 ps=3.14
xpd1  vdd  q    vss  pw   sky130_fd_pr__nfet_01v8  l=0.15 w=1.28 ad=0.37 as=0.37 pd=3.14 ps=3.14

* pull-ups
xpu0  q    vdd  vdd  nw   sky130_fd_pr__pfet_01v8  l=0.45 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpu1  vdd  q    vdd  nw   sky130_fd_pr__pfet_01v8  l=0.45 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pass gates
xpg0  rbl  rwl  q    pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpg1  vdd  rwl  vdd  pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends replica_cell
