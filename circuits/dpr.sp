* ============================================================================
* dpr.sp  digitally programmable damping conveyor
* ============================================================================
* The damping current i_d = (N0/15) V(y)/Rd leaves z. Its inverted copy
* leaves ap through the class-AB inverter.

* ----------------------------------------------------------------------------
* open conveyor loop, x and xf apart for the loop bench
* ----------------------------------------------------------------------------
.subckt dpr_open y x xf z ap b3 b2 b1 b0 itail iq vcm vdd vss
XCV  y x xf z zp zn b3 b2 b1 b0 gp gn itail iq vdd vss  ccii
XRd  x vcm vss  rhigh w=0.5u l=15.95u                $ Rd, 52.0 kohm, 2.2% below R
XINV zp zn ap vdd vss  zinv

* wire load estimate
Cwx  x  vss 20f
Cwz  z  vss 10f
.ends dpr_open

* ----------------------------------------------------------------------------
* damping conveyor
* ----------------------------------------------------------------------------
.subckt dpr y z ap b3 b2 b1 b0 itail iq vcm vdd vss
XO   y x x z ap b3 b2 b1 b0 itail iq vcm vdd vss  dpr_open
.ends dpr
