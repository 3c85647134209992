* ----------------------------------------------------------------------------
* read_core.spice
* Precharge, read mux and sense amplifier
* ----------------------------------------------------------------------------

.subckt read_core bl0 blb0 bl1 blb1 clk se csel dout vdd vss

* periphery and sense amplifier
xpm    bl0   blb0  bl1   blb1  clk   se    csel  sa_p  sa_n  vdd  vss  precharge_mux
xsa    sa_p  sa_n  se    dout  vdd   vss   sense_amp

* sense node wires
csap   sa_p  vss   1.5f  ; wire estimate, 8 um of met1 from the mux to the input pair
csan   sa_n  vss   1.5f  ; wire estimate, 8 um of met1 from the mux to the input pair

.ends read_core
