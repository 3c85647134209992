* ----------------------------------------------------------------------------
* dnw_junction.spice
* Deep n-well to substrate junction
* ----------------------------------------------------------------------------

.subckt dnw_junction sub dnw area=1 perim=1

dj     sub    dnw    dnw_psub   area={area}  pj={perim}    ; area in um2, perimeter in um

* Kit ps2dn parameters without rs
* As in pwell_junction, the kit's 900e-12 ohm rs divided by a large area
* leaves roundoff conductance from the well to ground. Every other value and
* corner expression is the kit's.
.model dnw_psub d level=3 tlevc=1
+ cj   = {sw_dnw_sub_cj*1e-12}                 mj   = 0.49     pb   = 0.5348
+ cjsw = {8.1664e-16*sw_func_dnw_sub_cj}       mjsw = 0.20024  php  = 0.5348
+ cta  = 0.0016157   ctp  = 0.0008             tpb  = 0.0025003 tphp = 0.001675
+ js   = 6.1049e-17  jsw  = 8.1115e-16         n    = 1.0791    ik   = 2.08e3
+ bv   = {16.95/(1+0.2*(sw_func_dnw_sub_cj-1))} ibv = 0.00106   trs  = 0
+ eg   = 1.17        xti  = 1.0                tref = 30

.ends dnw_junction
