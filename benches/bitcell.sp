bitcell: read static noise margin and write margin of sram6t from half-cell curves
* ----------------------------------------------------------------------------
* bitcell.sp
* Half-cell curves of sram6t for read and write
* ----------------------------------------------------------------------------

* Each half-cell curve is taken with the loop opened: one storage node is held
* by the sweep source through rforce_q or rforce_qb, and the other resistor is
* set open. Every sweep runs on the same instance, so one mismatch draw gives
* all four curves.
.param force_q   = 1
.param bl_level  = {vdd}
.param blb_level = {vdd}
.param r_short   = 1m
.param r_open    = 1e12

.csparam vdc     = {vdd}

* ----------------------------------------------------------------------------
* Supply, p-well bias and cell inputs
* ----------------------------------------------------------------------------

vdd      vdd      0        {vdd}
vpw      pw_drive 0        {bin_bias}
rpw      pw_drive pw       10       ; bias rail source impedance
vwl      wl_drive 0        {vdd}
rwl      wl_drive wl       50
vbl      bl_drive 0        {bl_level}
rbl      bl_drive bl       50
vblb     blb_drive 0       {blb_level}
rblb     blb_drive blb     50

* ----------------------------------------------------------------------------
* Cell under test
* ----------------------------------------------------------------------------

xcell    bl blb wl vdd 0 pw vdd sram6t

* storage node forcing
vforce   force    0        0
rforce_q  force   xcell.q  {force_q ? r_short : r_open}
rforce_qb force   xcell.qb {force_q ? r_open : r_short}

* ----------------------------------------------------------------------------
* Sweeps
* ----------------------------------------------------------------------------

.control
save v(xcell.q) v(xcell.qb)
set wr_singlescale
set wr_vecnames
let step = 1m

* read, q held, bitlines high
alterparam force_q = 1
reset
dc vforce 0 $&vdc $&step
let q = v(xcell.q)
let qb = v(xcell.qb)
wrdata read_q.dat q qb

* read, qb held, bitlines high
alterparam force_q = 0
reset
dc vforce 0 $&vdc $&step
let q = v(xcell.q)
let qb = v(xcell.qb)
wrdata read_qb.dat q qb

* write of q to 0, qb held, bl low
alterparam bl_level = 0
reset
dc vforce 0 $&vdc $&step
let q = v(xcell.q)
let qb = v(xcell.qb)
wrdata write_q.dat q qb

* write of qb to 0, q held, blb low
alterparam bl_level = $&vdc
alterparam blb_level = 0
alterparam force_q = 1
reset
dc vforce 0 $&vdc $&step
let q = v(xcell.q)
let qb = v(xcell.qb)
wrdata write_qb.dat q qb
.endc

.end
