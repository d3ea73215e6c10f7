bias: tail DAC ratios into the conveyors' tail pins
* ============================================================================
* bias.sp  tail DAC ratios into the conveyors' tail pins
* ============================================================================

* ----------------------------------------------------------------------------
* supply, signal ground and reference
* ----------------------------------------------------------------------------
Vdd   vdd    0      pwl(0 0 10u {vdd})
Bcm   vcm    0      v = v(vdd)/2
Iref  0      iref   1u

* ----------------------------------------------------------------------------
* code pins through 1 kohm, N and N0 at 15
* ----------------------------------------------------------------------------
Vf3   cf3    0      pwl(0 0 10u {vdd})
Vf2   cf2    0      pwl(0 0 10u {vdd})
Vf1   cf1    0      pwl(0 0 10u {vdd})
Vf0   cf0    0      pwl(0 0 10u {vdd})
Vd3   cd3    0      pwl(0 0 10u {vdd})
Vd2   cd2    0      pwl(0 0 10u {vdd})
Vd1   cd1    0      pwl(0 0 10u {vdd})
Vd0   cd0    0      pwl(0 0 10u {vdd})
XRf3  cf3    nf3    0  rppd w=1u l=3.6u
XRf2  cf2    nf2    0  rppd w=1u l=3.6u
XRf1  cf1    nf1    0  rppd w=1u l=3.6u
XRf0  cf0    nf0    0  rppd w=1u l=3.6u
XRd3  cd3    nd3    0  rppd w=1u l=3.6u
XRd2  cd2    nd2    0  rppd w=1u l=3.6u
XRd1  cd1    nd1    0  rppd w=1u l=3.6u
XRd0  cd0    nd0    0  rppd w=1u l=3.6u

* ----------------------------------------------------------------------------
* bias under test
* ----------------------------------------------------------------------------
XB    iref nf3 nf2 nf1 nf0 nd3 nd2 nd1 nd0 t1 t2 t3 t4 q1 q2 q3 q4 vdd 0  bias

* ----------------------------------------------------------------------------
* loads: CV2's and CV4's conveyors, tail pins read by 0 V sources
* ----------------------------------------------------------------------------
Vt2   t2     p2     0
XL2   vcm x2 x2 vcm vcm vcm 0 0 0 0 gp2 gn2 p2 q2 vdd 0  ccii
XR2   x2     vcm    0  rhigh w=0.5u l=16.31u
Vt4   t4     p4     0
XL4   vcm x4 x4 vcm vcm vcm 0 0 0 0 gp4 gn4 p4 q4 vdd 0  ccii
XR4   x4     vcm    0  rhigh w=0.5u l=16.31u
XD1   t1     t1     0  0  sg13_lv_nmos w=2u l=4u
XD3   t3     t3     0  0  sg13_lv_nmos w=2u l=4u
XDq1  q1     q1     0  0  sg13_lv_nmos w=2u l=8u
XDq3  q3     q3     0  0  sg13_lv_nmos w=2u l=8u

* ----------------------------------------------------------------------------
* tails at (15, 15), then at (1, 1), each after a supply ramp
* ----------------------------------------------------------------------------
* Each point is the end of its own transient, in a new plot, so that a run
* that fails leaves no old value behind.
.option method=gear reltol=1e-4
.control
tran 1u 150u
let i2_hi = i(vt2)[length(i(vt2))-1]
let i4_hi = i(vt4)[length(i(vt4))-1]
let p2_hi = v(p2)[length(v(p2))-1]
set s2 = "$&i2_hi"
set s4 = "$&i4_hi"
set sp = "$&p2_hi"
destroy all

alter @vf3[pwl] = [ 0 0 10u 0 ]
alter @vf2[pwl] = [ 0 0 10u 0 ]
alter @vf1[pwl] = [ 0 0 10u 0 ]
alter @vd3[pwl] = [ 0 0 10u 0 ]
alter @vd2[pwl] = [ 0 0 10u 0 ]
alter @vd1[pwl] = [ 0 0 10u 0 ]
tran 1u 150u
let i2_lo = i(vt2)[length(i(vt2))-1]
let i4_lo = i(vt4)[length(i(vt4))-1]
let r2 = $s2 / i2_lo
let r4 = $s4 / i4_lo
let t15 = $s2 * 1e6
let pin = $sp
echo "tail_ratio = $&r2"
echo "tail_ratio_cv4 = $&r4"
echo "tail_n15_ua = $&t15"
echo "tail_pin_n15_v = $&pin"
.endc
.end
