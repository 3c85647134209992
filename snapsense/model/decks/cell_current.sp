* ----------------------------------------------------------------------------
* cell_current.sp
* Read current of sram6t against wordline and bitline
* ----------------------------------------------------------------------------

* q holds the zero on the bl side. The sweep starts with the wordline low, so
* each point starts from a cell that still holds it.
.param bias = 0
.csparam vdc = {vdd}

vdd   vdd      0   {vdd}
vpw   pw       0   {bias}
vwl   wl       0   0
vbl   bl       0   {vdd}
vblb  blb      0   {vdd}
xcell bl blb wl vdd 0 pw vdd sram6t
.nodeset v(xcell.q)=0 v(xcell.qb)={vdd}

.control
set wr_singlescale
set wr_vecnames
let step_bl = vdc/90
let step_wl = vdc/36
compose levels values -0.3 0 0.3
foreach index 0 1 2
  let bias_level = levels[$index]
  alterparam bias = $&bias_level
  reset
  dc vbl 0 $&vdc $&step_bl vwl 0 $&vdc $&step_wl
  let cell_current = -i(vbl)
  let wordline = v(wl)
  wrdata cell_current_{$index}.dat wordline cell_current
end
.endc
