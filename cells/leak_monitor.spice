* ----------------------------------------------------------------------------
* leak_monitor.spice
* Replica leakage monitor on a precharged MIM capacitor
* ----------------------------------------------------------------------------

.subckt leak_monitor mon cal vpre vfbb pw vdd vss

* precharge switch
xpre   mon  cal  vpre vdd  sky130_fd_pr__pfet_01v8    l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, keeps gate kick and junction on mon small

* replica array
* Sixteen separate 2 um fingers, so each draws its own mismatch. Fingers
* wider than about 3 um lose the slow, typical, fast order of the
* subthreshold current. Drains are shared in pairs, hence half a stripe each.
xrep0  mon  vfbb vss  pw   sky130_fd_pr__nfet_01v8    l=0.15 w=2    ad=0.29 as=0.58 pd=2.29 ps=4.58 ; end finger, own source
xrep1  mon  vfbb vss  pw   sky130_fd_pr__nfet_01v8    l=0.15 w=2    ad=0.29 as=0.29 pd=2.29 ps=2.29 ; shared drain and source
xrep2  mon  vfbb vss  pw   sky130_fd_pr__nfet_01v8    l=0.15 w=2    ad=0.29 as=0.29 pd=2.29 ps=2.29 ; shared drain and source
xrep3  mon  vfbb vss  pw   sky130_fd_pr__nfet_01v8    l=0.15 w=2    ad=0.29 as=0.29 pd=2.29 ps=2.29 ; shared drain and source
xrep4  mon  vfbb vss  pw   sky130_fd_pr__nfet_01v8    l=0.15 w=2    ad=0.29 as=0.29 pd=2.29 ps=2.29 ; shared drain and source
xrep5  mon  vfbb vss  pw   sky130_fd_pr__nfet_01v8    l=0.15 w=2    ad=0.29 as=0.29 pd=2.29 ps=2.29 ; shared drain and source
xrep6  mon  vfbb vss  pw   sky130_fd_pr__nfet_01v8    l=0.15 w=2    ad=0.29 as=0.29 pd=2.29 ps=2.29 ; shared drain and source
xrep7  mon  vfbb vss  pw   sky130_fd_pr__nfet_01v8    l=0.15 w=2    ad=0.29 as=0.29 pd=2.29 ps=2.29 ; shared drain and source
xrep8  mon  vfbb vss  pw   sky130_fd_pr__nfet_01v8    l=0.15 w=2    ad=0.29 as=0.29 pd=2.29 ps=2.29 ; shared drain and source
xrep9  mon  vfbb vss  pw   sky130_fd_pr__nfet_01v8    l=0.15 w=2    ad=0.29 as=0.29 pd=2.29 ps=2.29 ; shared drain and source
xrep10 mon  vfbb vss  pw   sky130_fd_pr__nfet_01v8    l=0.15 w=2    ad=0.29 as=0.29 pd=2.29 ps=2.29 ; shared drain and source
xrep11 mon  vfbb vss  pw   sky130_fd_pr__nfet_01v8    l=0.15 w=2    ad=0.29 as=0.29 pd=2.29 ps=2.29 ; shared drain and source
xrep12 mon  vfbb vss  pw   sky130_fd_pr__nfet_01v8    l=0.15 w=2    ad=0.29 as=0.29 pd=2.29 ps=2.29 ; shared drain and source
xrep13 mon  vfbb vss  pw   sky130_fd_pr__nfet_01v8    l=0.15 w=2    ad=0.29 as=0.29 pd=2.29 ps=2.29 ; shared drain and source
xrep14 mon  vfbb vss  pw   sky130_fd_pr__nfet_01v8    l=0.15 w=2    ad=0.29 as=0.29 pd=2.29 ps=2.29 ; shared drain and source
xrep15 mon  vfbb vss  pw   sky130_fd_pr__nfet_01v8    l=0.15 w=2    ad=0.29 as=0.58 pd=2.29 ps=4.58 ; end finger, own source

* monitor capacitor
xcmon  mon  vss            sky130_fd_pr__cap_mim_m3_1 w=5    l=5                                    ; 54 fF at typical, a third of the node with the comparator hold capacitors

* wire estimate
cwire  mon  vss  1f                                                                                 ; wire estimate, 5 um of met2 to both comparator inputs

.ends leak_monitor
