cv3: parameters of CV3, the second integrator driver
* ============================================================================
* cv3.sp  parameter bench of CV3 with its tile loads
* ============================================================================
* The command bench meas.model runs this deck at each tail code with
* the corner's header and netlist and the codes tn, td and cn.

.include model/bench_pins.sp

* ----------------------------------------------------------------------------
* CV3 with its tile loads and the BR and AP copies
* ----------------------------------------------------------------------------
* z1 is LP, z2 the input node, z3 BR and z4 AP through the small CSN on
* CV3's X-stage gates.
XDUT  y xd xfd z1 z2 z2 c3 c2 c1 c0 gp gn t3 q3 vdd 0  ccii
XRQ3  gp     gq     0  rhigh w=1u l=9.58u               $ copies' P gate resistor
XRR3  gn     gr     0  rhigh w=1u l=6.39u               $ copies' N gate resistor
XCP   gq gr z3 z4 z4 c3 c2 c1 c0 vdd 0  csn
XCL1  gp     hp        cap_cmim w=38.3u l=38.3u         $ HP lead, loads gp
Vhp   hp     vcm    dc 0 ac 0
XR    x      xr     0  rhigh w=0.5u l=16.31u             $ R
Vxr   xr     vcm    0
Cw5   x      0      20f
Cw11  gp     0      5f
Cw12  gn     0      5f
Cw13  gq     0      5f
Cw14  gr     0      5f
Vz1   z1     vcm    dc 0 ac 0
Vz2   z2     vcm    dc 0 ac 0
Vz3   z3     vcm    dc 0 ac 0
Vz4   z4     vcm    dc 0 ac 0

* ----------------------------------------------------------------------------
* unused bias outputs, each into a diode
* ----------------------------------------------------------------------------
XDt1   t1 t1 0 0 sg13_lv_nmos w=2u l=4u
XDt2   t2 t2 0 0 sg13_lv_nmos w=2u l=4u
XDt4   t4 t4 0 0 sg13_lv_nmos w=2u l=4u
XEq1   q1 q1 0 0 sg13_lv_nmos w=2u l=8u
XEq2   q2 q2 0 0 sg13_lv_nmos w=2u l=8u
XEq4   q4 q4 0 0 sg13_lv_nmos w=2u l=8u

* ----------------------------------------------------------------------------
* analyses, each into its own raw file
* ----------------------------------------------------------------------------
* Z-node wire loads are the tile's, not the bench's: the Z ammeters hold
* them at VCM, and the Z-port admittance is the conveyor's alone.
.control
op
let vhi = v(vdd)
set vh = "$&vhi"

* X-port admittance, follower closed, Y at VCM
ac dec 10 10 100meg
write yx.raw v(x) i(vxa)

* X stage alone, follower opened above DC
alter lf = 1e9
alter cf = 1
ac dec 5 100 10meg
write yo.raw v(x) i(vxa)
alter lf = 1n
alter cf = 1e-18

* Z-port admittances, one port driven at a time
alter @iinj[acmag] = 0
alter @vz1[acmag] = 1
ac dec 1 1k 100k
write z1.raw v(z1) i(vz1)
alter @vz1[acmag] = 0
alter @vz2[acmag] = 1
ac dec 1 1k 100k
write z2.raw v(z2) i(vz2)
alter @vz2[acmag] = 0
alter @vz3[acmag] = 1
ac dec 1 1k 100k
write z3.raw v(z3) i(vz3)
alter @vz3[acmag] = 0
alter @vz4[acmag] = 1
ac dec 1 1k 100k
write z4.raw v(z4) i(vz4)
alter @vz4[acmag] = 0

* follower transfer and Z copies, Y driven
alter @vy[acmag] = 1
ac dec 5 10 1meg
write ty.raw v(x) v(y) i(vy) i(vxa) i(vz1) i(vz2) i(vz3) i(vz4)

* one CSN bit at a time, the tail held at its code
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
alter vc0 dc = $vh
ac lin 1 10 10
write b0.raw v(x) v(y) i(vxa) i(vz1) i(vz2) i(vz3) i(vz4)
alter vc0 dc = 0
alter vc1 dc = $vh
ac lin 1 10 10
write b1.raw v(x) v(y) i(vxa) i(vz1) i(vz2) i(vz3) i(vz4)
alter vc1 dc = 0
alter vc2 dc = $vh
ac lin 1 10 10
write b2.raw v(x) v(y) i(vxa) i(vz1) i(vz2) i(vz3) i(vz4)
alter vc2 dc = 0
alter vc3 dc = $vh
ac lin 1 10 10
write b3.raw v(x) v(y) i(vxa) i(vz1) i(vz2) i(vz3) i(vz4)
alter vc3 dc = 0
.endc
.end
