* ----------------------------------------------------------------------------
* column16.spice
* Sixteen-row bitcell column with bitline wire load
* ----------------------------------------------------------------------------

.subckt column16 bl blb
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd vss pw nw

* cells
xr0   bl  blb  wl0   vdd  vss  pw  nw  sram6t
xr1   bl  blb  wl1   vdd  vss  pw  nw  sram6t
xr2   bl  blb  wl2   vdd  vss  pw  nw  sram6t
xr3   bl  blb  wl3   vdd  vss  pw  nw  sram6t
xr4   bl  blb  wl4   vdd  vss  pw  nw  sram6t
xr5   bl  blb  wl5   vdd  vss  pw  nw  sram6t
xr6   bl  blb  wl6   vdd  vss  pw  nw  sram6t
xr7   bl  blb  wl7   vdd  vss  pw  nw  sram6t
xr8   bl  blb  wl8   vdd  vss  pw  nw  sram6t
xr9   bl  blb  wl9   vdd  vss  pw  nw  sram6t
xr10  bl  blb  wl10  vdd  vss  pw  nw  sram6t
xr11  bl  blb  wl11  vdd  vss  pw  nw  sram6t
xr12  bl  blb  wl12  vdd  vss  pw  nw  sram6t
xr13  bl  blb  wl13  vdd  vss  pw  nw  sram6t
xr14  bl  blb  wl14  vdd  vss  pw  nw  sram6t
xr15  bl  blb  wl15  vdd  vss  pw  nw  sram6t

* bitline wire estimate
cbl   bl   vss  6.4f   ; wire estimate, 32 um of met2 at a 2.0 um row pitch, 0.2 fF/um
cblb  blb  vss  6.4f   ; wire estimate, 32 um of met2 at a 2.0 um row pitch, 0.2 fF/um

* p-well to deep n-well junction
xjpw  pw   nw   pwell_junction  area=112  perim=72  ; 32 x 3.5 um of p-well under the column

.ends column16
