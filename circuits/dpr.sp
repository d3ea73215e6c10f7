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
XRd  x vcm vss  rhigh w=0.5u l=15.88u                $ Rd, 51.8 kohm, 2.5% below R
XINV zp zn ap vdd vss  zinv

* At N0 = 1 the inverter carries one unit's current, and its diodes put a
* pole near 290 kHz, 26 deg of lag on -i_d at f0 of (15, 1). Shorter upper
* devices in the inverter cost its DC gain through DIBL. gp carries -i_x/gm,
* so CA gives -i_d a lead at ap instead, and both that lead and the
* inverter's pole scale as 1/N0.
XCA  gp ap       cap_cmim w=28.3u l=28.3u            $ 1.2 pF, top plate on gp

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
