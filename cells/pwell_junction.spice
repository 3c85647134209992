* ----------------------------------------------------------------------------
* pwell_junction.spice
* Isolated p-well to deep n-well junction
* ----------------------------------------------------------------------------

.subckt pwell_junction well dnw area=1 perim=1

dj     well   dnw    pwell_dnw  area={area}  pj={perim}    ; area in um2, perimeter in um

* Kit pw2dn parameters without rs
* The kit card gives rs = 900e-12 ohm for a 1 um2 unit, which ngspice divides
* by the area. At 112 um2 that is 1.2e11 S to an internal node, and the LU
* factorisation leaves about 6 uS of roundoff conductance from the well to
* ground (1.8 uA at 0.3 V). ngspice ignores the minr that some kit diodes
* carry to drop such a resistor. Every other value and corner expression is
* the kit's.
.model pwell_dnw d level=3 tlevc=1
+ cj   = {sw_pw_dnw_cj*1e-12}                  mj   = 0.33982   pb   = 0.58758
+ cjsw = {3.743e-16*sw_func_pw_dnw_cj}         mjsw = 0.23357   php  = 0.5348
+ cta  = 0.0016157   ctp  = 0.0008             tpb  = 0.0025003 tphp = 0.001675
+ js   = 1.4693e-17  jsw  = 7.41e-18           n    = 1.0791    ik   = 2.08e3
+ bv   = {16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv  = 0.00106   trs  = 0
+ eg   = 1.17        xti  = 3.0                tref = 30

.ends pwell_junction
