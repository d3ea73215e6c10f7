* ============================================================================
* bench_pins.sp  supply, bias block and code pins of the parameter benches
* ============================================================================
* Needs the parameters vdd, tn (bias N pins), td (bias N0 pins) and cn
* (the conveyor's CSN pins). The control section moves the CSN pins
* through the V sources vc3 to vc0.

* ----------------------------------------------------------------------------
* supply, signal ground, reference
* ----------------------------------------------------------------------------
Vdd   vdd    0      {vdd}
Bcm   vcm    0      v = v(vdd)/2
Iref  vdd    iref   1u

* ----------------------------------------------------------------------------
* code levels through 1 kohm, as in the tile's bench pins
* ----------------------------------------------------------------------------
.param tb3 = {floor(tn/8)}     tb2 = {floor(tn/4)-2*floor(tn/8)}
.param tb1 = {floor(tn/2)-2*floor(tn/4)}   tb0 = {tn-2*floor(tn/2)}
.param db3 = {floor(td/8)}     db2 = {floor(td/4)-2*floor(td/8)}
.param db1 = {floor(td/2)-2*floor(td/4)}   db0 = {td-2*floor(td/2)}
.param cb3 = {floor(cn/8)}     cb2 = {floor(cn/4)-2*floor(cn/8)}
.param cb1 = {floor(cn/2)-2*floor(cn/4)}   cb0 = {cn-2*floor(cn/2)}
Vnf3  cnf3   0      {tb3*vdd}
Vnf2  cnf2   0      {tb2*vdd}
Vnf1  cnf1   0      {tb1*vdd}
Vnf0  cnf0   0      {tb0*vdd}
Vnd3  cnd3   0      {db3*vdd}
Vnd2  cnd2   0      {db2*vdd}
Vnd1  cnd1   0      {db1*vdd}
Vnd0  cnd0   0      {db0*vdd}
Vc3   cc3    0      {cb3*vdd}
Vc2   cc2    0      {cb2*vdd}
Vc1   cc1    0      {cb1*vdd}
Vc0   cc0    0      {cb0*vdd}
XRf3  cnf3   nf3    0  rppd w=1u l=3.6u
XRf2  cnf2   nf2    0  rppd w=1u l=3.6u
XRf1  cnf1   nf1    0  rppd w=1u l=3.6u
XRf0  cnf0   nf0    0  rppd w=1u l=3.6u
XRd3  cnd3   nd3    0  rppd w=1u l=3.6u
XRd2  cnd2   nd2    0  rppd w=1u l=3.6u
XRd1  cnd1   nd1    0  rppd w=1u l=3.6u
XRd0  cnd0   nd0    0  rppd w=1u l=3.6u
XRc3  cc3    c3     0  rppd w=1u l=3.6u
XRc2  cc2    c2     0  rppd w=1u l=3.6u
XRc1  cc1    c1     0  rppd w=1u l=3.6u
XRc0  cc0    c0     0  rppd w=1u l=3.6u

* ----------------------------------------------------------------------------
* bias, as in the tile
* ----------------------------------------------------------------------------
XB    iref nf3 nf2 nf1 nf0 nd3 nd2 nd1 nd0 t1 t2 t3 t4 q1 q2 q3 q4 vdd 0  bias
+     lsb_t1=0.5 lsb_t23=0.5 lsb_t4=0.4

* ----------------------------------------------------------------------------
* X port: injection, ammeter into the conveyor, feedback gate switch
* ----------------------------------------------------------------------------
* Iinj drives node x; vxa carries the conveyor's X current, xd its pins.
* Lf and Cf close the follower (1 nH, 1e-18 F) or open it above a few uHz
* while holding its DC point (1 GH, 1 F), for the X stage alone.
Iinj  vcm    x      dc 0 ac 1
Vxa   x      xd     0
Lf    xd     xfd    1n
Cf    xfd    vcm    1e-18
Vy    y      vcm    dc 0 ac 0
