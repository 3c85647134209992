* ----------------------------------------------------------------------------
* mux_current.sp
* Read mux current against sense node and bitline
* ----------------------------------------------------------------------------

* The devices of read_core's netlist between bl0 and sa_p, gate on vss as
* the select decode holds it through a read, and body on vdd.
.csparam vdc = {vdd}

vsupply  vdd      0  {vdd}
vsense   sense    0  {vdd}
vbitline bitline  0  {vdd}
@devices@

.control
set wr_singlescale
set wr_vecnames
let step = vdc/90
dc vsense 0 $&vdc $&step vbitline 0 $&vdc $&step
let bitline = v(bitline)
let mux_current = -i(vsense)
wrdata mux_current.dat bitline mux_current
.endc
