* ----------------------------------------------------------------------------
* level_shifter.spice
* Logic to vrbb-referred level converter
* ----------------------------------------------------------------------------

.subckt level_shifter in out out_b vdd vss vrbb

* Input inverter
xpin   in_b   in     vdd    vdd    sky130_fd_pr__pfet_g5v0d10v5 l=0.5  w=2     ad=0.58  as=0.58  pd=4.58  ps=4.58
xnin   in_b   in     vss    vss    sky130_fd_pr__nfet_g5v0d10v5 l=0.5  w=1     ad=0.29  as=0.29  pd=2.58  ps=2.58

* Pull-ups from the vdd..vss input pair
xpout  out    in_b   vdd    vdd    sky130_fd_pr__pfet_g5v0d10v5 l=0.5  w=4     ad=1.16  as=1.16  pd=8.58  ps=8.58   ; 16x the pull-down's W/L, wins at ss and 1.62 V
xpoutb out_b  in     vdd    vdd    sky130_fd_pr__pfet_g5v0d10v5 l=0.5  w=4     ad=1.16  as=1.16  pd=8.58  ps=8.58

* Cross-coupled pull-downs to vrbb
xnout  out    out_b  vrbb   vrbb   sky130_fd_pr__nfet_g5v0d10v5 l=1    w=0.5   ad=0.145 as=0.145 pd=1.58  ps=1.58   ; long and narrow, overdriven by 0.3 V more than the pull-up
xnoutb out_b  out    vrbb   vrbb   sky130_fd_pr__nfet_g5v0d10v5 l=1    w=0.5   ad=0.145 as=0.145 pd=1.58  ps=1.58

.ends level_shifter
