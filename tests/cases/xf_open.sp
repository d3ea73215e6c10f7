xf_open: conveyors with the feedback gate left apart from x
* ============================================================================
* xf_open.sp  open follower loops for the netlist check
* ============================================================================
XGOOD vcm xa xa z1 zp zn 0 0 0 0 gp gn t q vdd 0  ccii
XBAD  vcm xb xbf z1 zp zn 0 0 0 0 gp gn t q vdd 0  ccii
XSUM  vcm in in z1 z2 z3 z4 t q vdd 0  summer
XTILE in lp bp hp br ap f3 f2 f1 f0 d3 d2 d1 d0 vcm iref
+     in x2 x2 x3 x3 x4 x4f vdd 0  biquad_open
.end
