weights: CSN bit weights against the X-stage current
* ============================================================================
* weights.sp  small-signal weight of each CSN bit, one bit at a time
* ============================================================================

* ----------------------------------------------------------------------------
* supply, signal ground and bias
* ----------------------------------------------------------------------------
Vdd   vdd    0      {vdd}
Vcm   vcm    0      {vdd/2}
Itl   vdd    itail  1.8u                 $ tail 7.2 uA, full code
Iiq   vdd    iq     0.07u

* ----------------------------------------------------------------------------
* conveyor with its X load and Z ammeters
* ----------------------------------------------------------------------------
* dz holds the Z ports off VCM, for the CSN switches' swing. The rows run
* at dz = 0.
.param dz = 0
Vy    y      vcm    dc 0 ac 1
XR1   x      xr     0      rhigh  w=0.5u  l=16.31u  $ R, 53.1 kohm
Vxr   xr     vcm    0
Vz1   z1     vcm    dc {dz}
Vzp   zp2    vcm    dc {dz}
Vzn   zn2    vcm    dc {dz}
XDUT  y x x z1 zp2 zn2 b3 b2 b1 b0 gp gn itail iq vdd 0   ccii

* ----------------------------------------------------------------------------
* code pins through 1 kohm
* ----------------------------------------------------------------------------
Vc3   c3     0      0
Vc2   c2     0      0
Vc1   c1     0      0
Vc0   c0     0      0
Rb3   c3     b3     1k
Rb2   c2     b2     1k
Rb1   c1     b1     1k
Rb0   c0     b0     1k

* ----------------------------------------------------------------------------
* one bit at a time, slope of i(Z) over i(X) at 10 Hz
* ----------------------------------------------------------------------------
* Each run starts from a new empty plot and writes its own vector, so a run
* that fails leaves nothing to read and its figure stops with an error
* instead of repeating an old value.
.control
op
let vhi = v(vdd)
set vh = "$&vhi"

setplot new
alter vc0 dc = $vh
ac lin 1 10 10
let e0 = (real(vz1#branch / vxr#branch) * 15 / 1 - 1) * 100
echo "err_b0_pct = $&e0"
alter vc0 dc = 0

setplot new
alter vc1 dc = $vh
ac lin 1 10 10
let e1 = (real(vz1#branch / vxr#branch) * 15 / 2 - 1) * 100
echo "err_b1_pct = $&e1"
alter vc1 dc = 0

setplot new
alter vc2 dc = $vh
ac lin 1 10 10
let e2 = (real(vz1#branch / vxr#branch) * 15 / 4 - 1) * 100
echo "err_b2_pct = $&e2"
alter vc2 dc = 0

setplot new
alter vc3 dc = $vh
ac lin 1 10 10
let e3 = (real(vz1#branch / vxr#branch) * 15 / 8 - 1) * 100
echo "err_b3_pct = $&e3"
.endc
.end
