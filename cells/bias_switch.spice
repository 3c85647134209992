* ----------------------------------------------------------------------------
* bias_switch.spice
* P-well bias transmission gate in its own deep n-well
* ----------------------------------------------------------------------------

.subckt bias_switch rail pw body on on_b vdd dnw

* Pass devices
xn     pw     on     rail   body   sky130_fd_pr__nfet_g5v0d10v5 l=0.5  w=320 nf=32 ad=96    as=99    pd=138   ps=153   ; 32 fingers of 10 um, about 30 ohm at fs and 85 C, carries the p-well ripple current
xp     pw     on_b   rail   vdd    sky130_fd_pr__pfet_g5v0d10v5 l=0.5  w=2   nf=1   ad=0.58  as=0.58  pd=4.58  ps=4.58  ; kept small, see below

* The PMOS sees at most 0.6 V of gate drive with its body at vdd, so it stays
* off at every rail and the NMOS carries the p-well. It is kept small because
* its drain junction couples the vdd ripple into the p-well.

* Own p-well in its own deep n-well
* The FBB instance ties its deep n-well to vfbb rather than vdd. Its well
* junction then bypasses the switch instead of coupling the vdd edges into
* the p-well. The PMOS keeps a separate n-well at vdd outside that ring.
xjwell body   dnw    pwell_junction  area=536  perim=107 ; 40 x 13.4 um well around the 32 fingers

.ends bias_switch
