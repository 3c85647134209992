* ----------------------------------------------------------------------------
* read_core.spice
* Precharge, read mux and sense amplifier
* ----------------------------------------------------------------------------

.subckt read_core bl0 blb0 bl1 blb1 clk se csel dout vdd vss

* periphery and sense amplifier
xpm    bl0   blb0  bl1   blb1  clk   se    csel  sa_p  sa_n  vdd  vss  precharge_mux
xsa    sa_p  sa_n  se    dout  vdd   vss   sense_amp

.ends read_core
