* ----------------------------------------------------------------------------
* wordline_driver.spice
* Final three-input AND and wordline driver of one row
* ----------------------------------------------------------------------------

.subckt wordline_driver sel_a sel_b wl_en wl vdd vss

* final gate
* wl_en switches the transistor next to wl_b. sel_a and sel_b are settled
* before wl_en rises, so the stack below is already discharged on the
* selected row. Both select inputs are sized alike, so a row with one of them
* tied to vdd (the replica) keeps the same wl_en delay.
xpe    wl_b     wl_en    vdd      vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=1.0  ad=0.29 as=0.29 pd=2.58  ps=2.58  ; wl_en falling to wl falling within 0.3 ns at ss, -40 C
xpa    wl_b     sel_a    vdd      vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42  ps=1.42  ; holds wl_b only, and the address settles long before wl_en
xpb    wl_b     sel_b    vdd      vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42  ps=1.42  ; holds wl_b only, and the address settles long before wl_en
xne    wl_b     wl_en    stack_a  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=0.65 ad=0.19 as=0.19 pd=1.88  ps=1.88  ; with xpe, 1.4 to 2.3 fF of wl_en a row, as 33 rows share wl_en
xna    stack_a  sel_a    stack_b  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=3.0  ad=0.87 as=0.87 pd=6.58  ps=6.58  ; nearly five times xne, so the stack adds little to the rise
xnb    stack_b  sel_b    vss      vss  sky130_fd_pr__nfet_01v8  l=0.15 w=3.0  ad=0.87 as=0.87 pd=6.58  ps=6.58  ; nearly five times xne, so the stack adds little to the rise

* wordline driver
xdp    wl       wl_b     vdd      vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=5.5  ad=1.60 as=1.60 pd=11.58 ps=11.58 ; wl rise 10 to 90% in 139 ps into a half row at ss, -40 C, with ripple
xdn    wl       wl_b     vss      vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1.7  ad=0.49 as=0.49 pd=3.98  ps=3.98  ; wl fall 90 to 10% in 112 ps at ss, -40 C

.ends wordline_driver
