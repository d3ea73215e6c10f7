* ============================================================================
* ccii.sp  programmable conveyor: core and one current summing network
* ============================================================================
.include circuits/ccii_core.sp

.subckt ccii y x xf z1 zp2 zn2 b3 b2 b1 b0 gp gn itail iq vdd vss
XCORE y  x  xf gp gn itail iq vdd vss                ccii_core
XCSN  gp gn z1 zp2 zn2 b3 b2 b1 b0 vdd vss            csn
.ends ccii
