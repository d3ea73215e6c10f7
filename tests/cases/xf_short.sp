xf_short: a conveyor instance written for the ports before xf
* ============================================================================
* xf_short.sp  conveyor instance with one port too few
* ============================================================================
XOLD  vcm xa z1 zp zn 0 0 0 0 gp gn t q vdd 0  ccii
.end
