* ----------------------------------------------------------------------------
* replica_column.spice
* Replica bitline with its precharge and sense load
* ----------------------------------------------------------------------------

.subckt replica_column rbl rwl clk vdd vss pw nw

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------

* The first 4 cells discharge rbl when rwl rises, so rbl falls 4 times
* faster than a read bitline. The rest sit on the line with their gates on
* vss and leak like the unselected cells of a column.
xr0   rbl  rwl  vdd  vss  pw  nw  replica_cell
xr1   rbl  rwl  vdd  vss  pw  nw  replica_cell
xr2   rbl  rwl  vdd  vss  pw  nw  replica_cell
xr3   rbl  rwl  vdd  vss  pw  nw  replica_cell
xr4   rbl  vss  vdd  vss  pw  nw  replica_cell
xr5   rbl  vss  vdd  vss  pw  nw  replica_cell
xr6   rbl  vss  vdd  vss  pw  nw  replica_cell
xr7   rbl  vss  vdd  vss  pw  nw  replica_cell
xr8   rbl  vss  vdd  vss  pw  nw  replica_cell
xr9   rbl  vss  vdd  vss  pw  nw  replica_cell
xr10  rbl  vss  vdd  vss  pw  nw  replica_cell
xr11  rbl  vss  vdd  vss  pw  nw  replica_cell
xr12  rbl  vss  vdd  vss  pw  nw  replica_cell
xr13  rbl  vss  vdd  vss  pw  nw  replica_cell
xr14  rbl  vss  vdd  vss  pw  nw  replica_cell
xr15  rbl  vss  vdd  vss  pw  nw  replica_cell

* bitline wire estimate
crbl  rbl  vss  6.4f   ; wire estimate, 32 um of met2 at a 2.0 um row pitch, 0.2 fF/um

* p-well to deep n-well junction
xjpw  pw   nw   pwell_junction  area=112  perim=72  ; 32 x 3.5 um of p-well under the column

* ----------------------------------------------------------------------------
* Replica wordline load
* ----------------------------------------------------------------------------

* rwl carries a wordline's 16 pass gates, those of the eight columns of one
* word. The 4 cells above bring two each, one that turns on like a pass gate
* onto a stored zero and one that stays off like a pass gate onto a stored
* one. The dummies add the rest in the same halves, the first with source and
* drain on vss, the second on vdd.
xdon0   vss  rwl  vss  pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdon1   vss  rwl  vss  pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdon2   vss  rwl  vss  pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdon3   vss  rwl  vss  pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdoff0  vdd  rwl  vdd  pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdoff1  vdd  rwl  vdd  pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdoff2  vdd  rwl  vdd  pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdoff3  vdd  rwl  vdd  pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
crwl  rwl  vss  12f    ; wire estimate, a wordline's 60 um across the array at 0.2 fF/um

* ----------------------------------------------------------------------------
* Precharge and sense load of a read_core column
* ----------------------------------------------------------------------------

xbuf   clk    vss   vss   vdd   vdd   pre_b  sky130_fd_sc_hd__buf_2 ; as read_core, so the precharge releases together
xpb    rbl    pre_b vdd   vdd   sky130_fd_pr__pfet_01v8  l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xeq    rbl    pre_b vdd   vdd   sky130_fd_pr__pfet_01v8  l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* The mux is always on, so rbl carries the sense node of a selected column:
* the other column's mux, the sense node precharge and equaliser and one
* input of the sense amplifier.
xmux   rbl    vss   sense vdd   sky130_fd_pr__pfet_01v8  l=0.15 w=1.0  ad=0.29 as=0.29 pd=2.58 ps=2.58
xmuxo  vdd    vdd   sense vdd   sky130_fd_pr__pfet_01v8  l=0.15 w=1.0  ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsp   sense  pre_b vdd   vdd   sky130_fd_pr__pfet_01v8  l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xeqs   sense  pre_b vdd   vdd   sky130_fd_pr__pfet_01v8  l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinp   vdd    sense vdd   vss   sky130_fd_pr__nfet_01v8  l=0.40 w=5.0  ad=1.45 as=1.45 pd=10.58 ps=10.58 ; input pair device of sense_amp
csense sense  vss   3f     ; wire estimate, sense node routing of read_core

.ends replica_column
