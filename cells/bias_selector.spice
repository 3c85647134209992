* ----------------------------------------------------------------------------
* bias_selector.spice
* Break-before-make p-well bias selector
* ----------------------------------------------------------------------------

.subckt bias_selector sel_fbb sel_zbb sel_rbb vfbb vrbb pw vdd vss

* ----------------------------------------------------------------------------
* Level converters
* ----------------------------------------------------------------------------

xlsf   sel_fbb  fbb_lv  fbb_lv_b  vdd  vss  vrbb  level_shifter
xlsz   sel_zbb  zbb_lv  zbb_lv_b  vdd  vss  vrbb  level_shifter
xlsr   sel_rbb  rbb_lv  rbb_lv_b  vdd  vss  vrbb  level_shifter

* ----------------------------------------------------------------------------
* Non-overlap gating
* ----------------------------------------------------------------------------

* A switch may turn on only while the NMOS gates of the other two are low.
* Each gate is taken after its own PMOS gate driver, so a switch is fully
* off before another starts to turn on.

* FBB request, NOR of fbb_lv_b, on_zbb, on_rbb
xpf1   rf1      fbb_lv_b  vdd     vdd   sky130_fd_pr__pfet_g5v0d10v5 l=0.5  w=3  ad=0.87  as=0.87  pd=6.58  ps=6.58  ; three in series
xpf2   rf2      on_zbb    rf1     vdd   sky130_fd_pr__pfet_g5v0d10v5 l=0.5  w=3  ad=0.87  as=0.87  pd=6.58  ps=6.58
xpf3   req_fbb  on_rbb    rf2     vdd   sky130_fd_pr__pfet_g5v0d10v5 l=0.5  w=3  ad=0.87  as=0.87  pd=6.58  ps=6.58
xnf1   req_fbb  fbb_lv_b  vrbb    vrbb  sky130_fd_pr__nfet_g5v0d10v5 l=0.5  w=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xnf2   req_fbb  on_zbb    vrbb    vrbb  sky130_fd_pr__nfet_g5v0d10v5 l=0.5  w=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xnf3   req_fbb  on_rbb    vrbb    vrbb  sky130_fd_pr__nfet_g5v0d10v5 l=0.5  w=1  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ZBB request, NOR of zbb_lv_b, on_fbb, on_rbb
xpz1   rz1      zbb_lv_b  vdd     vdd   sky130_fd_pr__pfet_g5v0d10v5 l=0.5  w=3  ad=0.87  as=0.87  pd=6.58  ps=6.58
xpz2   rz2      on_fbb    rz1     vdd   sky130_fd_pr__pfet_g5v0d10v5 l=0.5  w=3  ad=0.87  as=0.87  pd=6.58  ps=6.58
xpz3   req_zbb  on_rbb    rz2     vdd   sky130_fd_pr__pfet_g5v0d10v5 l=0.5  w=3  ad=0.87  as=0.87  pd=6.58  ps=6.58
xnz1   req_zbb  zbb_lv_b  vrbb    vrbb  sky130_fd_pr__nfet_g5v0d10v5 l=0.5  w=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xnz2   req_zbb  on_fbb    vrbb    vrbb  sky130_fd_pr__nfet_g5v0d10v5 l=0.5  w=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xnz3   req_zbb  on_rbb    vrbb    vrbb  sky130_fd_pr__nfet_g5v0d10v5 l=0.5  w=1  ad=0.29  as=0.29  pd=2.58  ps=2.58

* RBB request, NOR of rbb_lv_b, on_fbb, on_zbb
xpr1   rr1      rbb_lv_b  vdd     vdd   sky130_fd_pr__pfet_g5v0d10v5 l=0.5  w=3  ad=0.87  as=0.87  pd=6.58  ps=6.58
xpr2   rr2      on_fbb    rr1     vdd   sky130_fd_pr__pfet_g5v0d10v5 l=0.5  w=3  ad=0.87  as=0.87  pd=6.58  ps=6.58
xpr3   req_rbb  on_zbb    rr2     vdd   sky130_fd_pr__pfet_g5v0d10v5 l=0.5  w=3  ad=0.87  as=0.87  pd=6.58  ps=6.58
xnr1   req_rbb  rbb_lv_b  vrbb    vrbb  sky130_fd_pr__nfet_g5v0d10v5 l=0.5  w=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xnr2   req_rbb  on_fbb    vrbb    vrbb  sky130_fd_pr__nfet_g5v0d10v5 l=0.5  w=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xnr3   req_rbb  on_zbb    vrbb    vrbb  sky130_fd_pr__nfet_g5v0d10v5 l=0.5  w=1  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Gate drivers
* ----------------------------------------------------------------------------

* The NMOS gate pull-up is kept weak on purpose. Its on-resistance and the
* switch gate form a low-pass of a few ns, so the vdd ripple does not reach
* the p-well through the gate. The pull-down stays strong, so a switch breaks
* fast and makes slowly.

xpfb   on_b_fbb  req_fbb   vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 l=0.5  w=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
xnfb   on_b_fbb  req_fbb   vrbb  vrbb  sky130_fd_pr__nfet_g5v0d10v5 l=0.5  w=2  ad=0.58  as=0.58  pd=4.58  ps=4.58
xpfg   on_fbb    on_b_fbb  vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 l=0.5  w=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  ; weak, gate ripple filter
xnfg   on_fbb    on_b_fbb  vrbb  vrbb  sky130_fd_pr__nfet_g5v0d10v5 l=0.5  w=4  ad=1.16  as=1.16  pd=8.58  ps=8.58  ; strong, fast break

xpzb   on_b_zbb  req_zbb   vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 l=0.5  w=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
xnzb   on_b_zbb  req_zbb   vrbb  vrbb  sky130_fd_pr__nfet_g5v0d10v5 l=0.5  w=2  ad=0.58  as=0.58  pd=4.58  ps=4.58
xpzg   on_zbb    on_b_zbb  vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 l=0.5  w=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xnzg   on_zbb    on_b_zbb  vrbb  vrbb  sky130_fd_pr__nfet_g5v0d10v5 l=0.5  w=4  ad=1.16  as=1.16  pd=8.58  ps=8.58

xprb   on_b_rbb  req_rbb   vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 l=0.5  w=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
xnrb   on_b_rbb  req_rbb   vrbb  vrbb  sky130_fd_pr__nfet_g5v0d10v5 l=0.5  w=2  ad=0.58  as=0.58  pd=4.58  ps=4.58
xprg   on_rbb    on_b_rbb  vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 l=0.5  w=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xnrg   on_rbb    on_b_rbb  vrbb  vrbb  sky130_fd_pr__nfet_g5v0d10v5 l=0.5  w=4  ad=1.16  as=1.16  pd=8.58  ps=8.58

* ----------------------------------------------------------------------------
* Switches
* ----------------------------------------------------------------------------

* The FBB switch body is its own p-well tied to pw, which removes the body
* effect at +0.3 V. The ZBB and RBB bodies sit at vrbb.
* The FBB deep n-well sits on vfbb, which keeps its well junction between 0 V
* and 0.6 V reverse bias and its substrate junction at 0.3 V reverse bias.
xswf   vfbb  pw  pw    on_fbb  on_b_fbb  vdd  vfbb  bias_switch
xswz   vss   pw  vrbb  on_zbb  on_b_zbb  vdd  vdd   bias_switch
xswr   vrbb  pw  vrbb  on_rbb  on_b_rbb  vdd  vdd   bias_switch

.ends bias_selector
