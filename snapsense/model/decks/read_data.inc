* ----------------------------------------------------------------------------
* read_data.inc
* Stored data of the model's reads
* ----------------------------------------------------------------------------

* Row 0 of column 0 holds a zero on bl0 and every other cell a one, so the
* unselected cells of column 0 leak onto blb0 and narrow the differential.
.ic v(xcol0.xr0.q)=0 v(xcol0.xr0.qb)={vdd}
.ic v(xcol0.xr1.q)={vdd} v(xcol0.xr1.qb)=0
.ic v(xcol0.xr2.q)={vdd} v(xcol0.xr2.qb)=0
.ic v(xcol0.xr3.q)={vdd} v(xcol0.xr3.qb)=0
.ic v(xcol0.xr4.q)={vdd} v(xcol0.xr4.qb)=0
.ic v(xcol0.xr5.q)={vdd} v(xcol0.xr5.qb)=0
.ic v(xcol0.xr6.q)={vdd} v(xcol0.xr6.qb)=0
.ic v(xcol0.xr7.q)={vdd} v(xcol0.xr7.qb)=0
.ic v(xcol0.xr8.q)={vdd} v(xcol0.xr8.qb)=0
.ic v(xcol0.xr9.q)={vdd} v(xcol0.xr9.qb)=0
.ic v(xcol0.xr10.q)={vdd} v(xcol0.xr10.qb)=0
.ic v(xcol0.xr11.q)={vdd} v(xcol0.xr11.qb)=0
.ic v(xcol0.xr12.q)={vdd} v(xcol0.xr12.qb)=0
.ic v(xcol0.xr13.q)={vdd} v(xcol0.xr13.qb)=0
.ic v(xcol0.xr14.q)={vdd} v(xcol0.xr14.qb)=0
.ic v(xcol0.xr15.q)={vdd} v(xcol0.xr15.qb)=0
.ic v(xcol1.xr0.q)={vdd} v(xcol1.xr0.qb)=0
.ic v(xcol1.xr1.q)={vdd} v(xcol1.xr1.qb)=0
.ic v(xcol1.xr2.q)={vdd} v(xcol1.xr2.qb)=0
.ic v(xcol1.xr3.q)={vdd} v(xcol1.xr3.qb)=0
.ic v(xcol1.xr4.q)={vdd} v(xcol1.xr4.qb)=0
.ic v(xcol1.xr5.q)={vdd} v(xcol1.xr5.qb)=0
.ic v(xcol1.xr6.q)={vdd} v(xcol1.xr6.qb)=0
.ic v(xcol1.xr7.q)={vdd} v(xcol1.xr7.qb)=0
.ic v(xcol1.xr8.q)={vdd} v(xcol1.xr8.qb)=0
.ic v(xcol1.xr9.q)={vdd} v(xcol1.xr9.qb)=0
.ic v(xcol1.xr10.q)={vdd} v(xcol1.xr10.qb)=0
.ic v(xcol1.xr11.q)={vdd} v(xcol1.xr11.qb)=0
.ic v(xcol1.xr12.q)={vdd} v(xcol1.xr12.qb)=0
.ic v(xcol1.xr13.q)={vdd} v(xcol1.xr13.qb)=0
.ic v(xcol1.xr14.q)={vdd} v(xcol1.xr14.qb)=0
.ic v(xcol1.xr15.q)={vdd} v(xcol1.xr15.qb)=0

