* ----------------------------------------------------------------------------
* replica_column_three_on_rwl.spice
* Replica column with three cells on rwl
* ----------------------------------------------------------------------------

.subckt replica_cell rbl rwl vdd vss pw nw
xpd0  q    vdd  vss  pw   sky130_fd_pr__nfet_01v8  l=0.15 w=1.28
xpg0  rbl  rwl  q    pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.84
.ends replica_cell

* The ports come in another order than in cells/, and one instance is split
* over continuation lines with a comment between them.
.subckt replica_column rwl rbl clk vdd vss pw nw
xr0   rbl  rwl  vdd  vss  pw  nw  replica_cell
XR1   rbl  RWL  vdd  vss  pw  nw  replica_cell   ; upper case
xr2   rbl
* gate follows
+ rwl  vdd  vss  pw  nw  replica_cell
xr3   rbl  vss  vdd  vss  pw  nw  replica_cell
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
xdon0 vss  rwl  vss  pw   sky130_fd_pr__nfet_01v8  l=0.15 w=0.84
crbl  rbl  vss  6.4f
.ends replica_column

* a row's wordline driver beside it, which holds no replica cell
.subckt replica_row rwl vdd vss
xon0  vss  rwl  vss  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=0.84
.ends replica_row
