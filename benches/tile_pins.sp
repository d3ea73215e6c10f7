* ============================================================================
* tile_pins.sp  bench pins, source and loads around the tile
* ============================================================================
* Needs the parameters n, n0 and vdd and a supply node vdd. The tile's
* circuit and its instance XT are the including fixture's.

* ----------------------------------------------------------------------------
* bench pins
* ----------------------------------------------------------------------------
Bcm   vcm  0  v = v(vdd)/2
Iref  vdd  iref  1u    $ drawn from the supply, so counted in it

* ----------------------------------------------------------------------------
* code pins through 1 kohm
* ----------------------------------------------------------------------------
* The code levels follow the supply, so that they rise with its ramp.
.param nb3 = {floor(n/8)}     nb2 = {floor(n/4)-2*floor(n/8)}
.param nb1 = {floor(n/2)-2*floor(n/4)}   nb0 = {n-2*floor(n/2)}
.param db3 = {floor(n0/8)}    db2 = {floor(n0/4)-2*floor(n0/8)}
.param db1 = {floor(n0/2)-2*floor(n0/4)} db0 = {n0-2*floor(n0/2)}
Bnf3 cnf3 0 v = {nb3}*v(vdd)
Bnf2 cnf2 0 v = {nb2}*v(vdd)
Bnf1 cnf1 0 v = {nb1}*v(vdd)
Bnf0 cnf0 0 v = {nb0}*v(vdd)
Bnd3 cnd3 0 v = {db3}*v(vdd)
Bnd2 cnd2 0 v = {db2}*v(vdd)
Bnd1 cnd1 0 v = {db1}*v(vdd)
Bnd0 cnd0 0 v = {db0}*v(vdd)
XRf3 cnf3 nf3 0 rppd w=1u l=3.6u
XRf2 cnf2 nf2 0 rppd w=1u l=3.6u
XRf1 cnf1 nf1 0 rppd w=1u l=3.6u
XRf0 cnf0 nf0 0 rppd w=1u l=3.6u
XRd3 cnd3 nd3 0 rppd w=1u l=3.6u
XRd2 cnd2 nd2 0 rppd w=1u l=3.6u
XRd1 cnd1 nd1 0 rppd w=1u l=3.6u
XRd0 cnd0 nd0 0 rppd w=1u l=3.6u

* ----------------------------------------------------------------------------
* input: current source node src with 1 Mohm to vcm
* ----------------------------------------------------------------------------
XRs  src vcm 0  rhigh w=0.5u l=308.7u
Vin  src in  0

* ----------------------------------------------------------------------------
* next-stage loads, 1 kohm to vcm, read by 0 V sources
* ----------------------------------------------------------------------------
Vlp lp lpl 0
Vbp bp bpl 0
Vhp hp hpl 0
Vbr br brl 0
Vap ap apl 0
XRlp lpl vcm 0 rppd w=1u l=3.6u
XRbp bpl vcm 0 rppd w=1u l=3.6u
XRhp hpl vcm 0 rppd w=1u l=3.6u
XRbr brl vcm 0 rppd w=1u l=3.6u
XRap apl vcm 0 rppd w=1u l=3.6u
