* ----------------------------------------------------------------------------
* replica_column_none_on_rwl.spice
* Replica column whose cells all sit on vss
* ----------------------------------------------------------------------------

.subckt replica_cell rbl rwl vdd vss pw nw
xpd0  q    vdd  vss  pw   sky130_fd_pr__nfet_01v8  l=0.15 w=1.28
xpg0  rbl  rwl  q    pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.84
.ends replica_cell

.subckt replica_column rbl rwl clk vdd vss pw nw
xr0   rbl  vss  vdd  vss  pw  nw  replica_cell
xr1   rbl  vss  vdd  vss  pw  nw  replica_cell
xr2   rbl  vss  vdd  vss  pw  nw  replica_cell
xr3   rbl  vss  vdd  vss  pw  nw  replica_cell
xdon0 vss  rwl  vss  pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.84
.ends replica_column
