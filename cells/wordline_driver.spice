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
xpe    wl_b     wl_en    vdd      vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=1.5  ad=0.44 as=0.44 pd=3.58  ps=3.58  ; wl_en falling to wl falling within 0.3 ns at ss, -40 C
xpa    wl_b     sel_a    vdd      vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42  ps=1.42  ; holds wl_b only, and the address settles long before wl_en
xpb    wl_b     sel_b    vdd      vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42  ps=1.42  ; holds wl_b only, and the address settles long before wl_en
xne    wl_b     wl_en    stack_a  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1.3  ad=0.38 as=0.38 pd=3.18  ps=3.18  ; with xpe, at most 4 fF of wl_en a row
xna    stack_a  sel_a    stack_b  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=4.0  ad=1.16 as=1.16 pd=8.58  ps=8.58  ; wide, so the stack adds little to the rise, on the predecode line only
xnb    stack_b  sel_b    vss      vss  sky130_fd_pr__nfet_01v8  l=0.15 w=4.0  ad=1.16 as=1.16 pd=8.58  ps=8.58  ; wide, so the stack adds little to the rise, on the predecode line only

* wordline driver
xdp    wl       wl_b     vdd      vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=9.0  ad=2.61 as=2.61 pd=18.58 ps=18.58 ; wl rise 10 to 90% in 130 ps into a row at ss, -40 C, on a falling ripple edge
xdn    wl       wl_b     vss      vss  sky130_fd_pr__nfet_01v8  l=0.15 w=2.5  ad=0.73 as=0.73 pd=5.58  ps=5.58  ; wl fall 90 to 10% in 115 ps at ss, -40 C

.ends wordline_driver
