cv4: parameters of CV4, the damping conveyor
* ============================================================================
* cv4.sp  parameter bench of CV4 as the damping conveyor
* ============================================================================
* The command bench meas.model runs this deck at each tail code with
* the corner's header and netlist and the codes tn, td and cn.

.include model/bench_pins.sp

* ----------------------------------------------------------------------------
* CV4 as dpr_open, with Rd and the inverter
* ----------------------------------------------------------------------------
* The lines of dpr_open, with the X ammeter between Rd and the conveyor.
* z1 is the input node, z2 the inverted copy into AP.
XDUT  y xd xfd z1 zp zn c3 c2 c1 c0 gp gn t4 q4 vdd 0  ccii
XR    x      xr     0  rhigh w=0.5u l=15.88u             $ Rd
Vxr   xr     vcm    0
XINV  zp zn z2 vdd 0  zinv
XCA   gp     z2        cap_cmim w=28.3u l=28.3u         $ lead of -i_d, loads gp
Cwx   x      0      20f
Vz1   z1     vcm    dc 0 ac 0
Vz2   z2     vcm    dc 0 ac 0

* ----------------------------------------------------------------------------
* unused bias outputs, each into a diode
* ----------------------------------------------------------------------------
XDt1   t1 t1 0 0 sg13_lv_nmos w=2u l=4u
XDt2   t2 t2 0 0 sg13_lv_nmos w=2u l=4u
XDt3   t3 t3 0 0 sg13_lv_nmos w=2u l=4u
XEq1   q1 q1 0 0 sg13_lv_nmos w=2u l=8u
XEq2   q2 q2 0 0 sg13_lv_nmos w=2u l=8u
XEq3   q3 q3 0 0 sg13_lv_nmos w=2u l=8u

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

* follower transfer and Z copies, Y driven
alter @vy[acmag] = 1
ac dec 5 10 1meg
write ty.raw v(x) v(y) i(vy) i(vxa) i(vz1) i(vz2)

* one CSN bit at a time, the tail held at its code
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
alter vc0 dc = $vh
ac lin 1 10 10
write b0.raw v(x) v(y) i(vxa) i(vz1) i(vz2)
alter vc0 dc = 0
alter vc1 dc = $vh
ac lin 1 10 10
write b1.raw v(x) v(y) i(vxa) i(vz1) i(vz2)
alter vc1 dc = 0
alter vc2 dc = $vh
ac lin 1 10 10
write b2.raw v(x) v(y) i(vxa) i(vz1) i(vz2)
alter vc2 dc = 0
alter vc3 dc = $vh
ac lin 1 10 10
write b3.raw v(x) v(y) i(vxa) i(vz1) i(vz2)
alter vc3 dc = 0
.endc
.end
