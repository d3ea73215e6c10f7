* ============================================================================
* ccii.sp  conveyor block bench: offset, zinv gain, idle current, rz
* ============================================================================
* Three conveyors at N = 1, 8 and 15, each on its own bias at that code, with
* R at X, a next-stage load at z1 and the damping inverter on zp2 and zn2.
* The deck writes its figures' inputs to ccii.txt as 'name = value' lines.

* ----------------------------------------------------------------------------
* supply, signal ground, references
* ----------------------------------------------------------------------------
Vdd   vdd    0      dc {vdd} pwl(0 0 10u {vdd})
Bcm   vcm    0      v = v(vdd)/2
Ir01  0      ir01   1u
Ir08  0      ir08   1u
Ir15  0      ir15   1u

* ----------------------------------------------------------------------------
* code levels through 1 kohm
* ----------------------------------------------------------------------------
XRhi  vdd    hi     0  rppd w=1u l=3.6u
XRlo  lo     0      0  rppd w=1u l=3.6u

* ----------------------------------------------------------------------------
* conveyor at N = 1
* ----------------------------------------------------------------------------
XB01  ir01 lo lo lo hi hi lo lo lo t101 t201 t301 t401 q101 q201 q301 q401
+     vdd 0  bias
Vt01  t201   p01    0
Vy01  y01    vcm    dc 0 ac 0
XC01  y01 x01 x01 z01 zp01 zn01 lo lo lo hi gp01 gn01 p01 q201 vdd 0  ccii
XR01  x01    vcm    0  rhigh w=0.5u l=16.31u
Vz01  z01    zl01   dc 0 ac 0
XL01  zl01   vcm    0  rppd w=1u l=3.6u
Vp01  zp01   zpi01  0
Vn01  zni01  zn01   0
XI01  zpi01 zni01 o01 vdd 0  zinv
Vo01  o01    ol01   0
XO01  ol01   vcm    0  rppd w=1u l=3.6u
Cx01  x01    0      20f

* ----------------------------------------------------------------------------
* conveyor at N = 8
* ----------------------------------------------------------------------------
XB08  ir08 hi lo lo lo hi lo lo lo t108 t208 t308 t408 q108 q208 q308 q408
+     vdd 0  bias
Vt08  t208   p08    0
Vy08  y08    vcm    dc 0 ac 0
XC08  y08 x08 x08 z08 zp08 zn08 hi lo lo lo gp08 gn08 p08 q208 vdd 0  ccii
XR08  x08    vcm    0  rhigh w=0.5u l=16.31u
Vz08  z08    zl08   dc 0 ac 0
XL08  zl08   vcm    0  rppd w=1u l=3.6u
Vp08  zp08   zpi08  0
Vn08  zni08  zn08   0
XI08  zpi08 zni08 o08 vdd 0  zinv
Vo08  o08    ol08   0
XO08  ol08   vcm    0  rppd w=1u l=3.6u
Cx08  x08    0      20f

* ----------------------------------------------------------------------------
* conveyor at N = 15
* ----------------------------------------------------------------------------
XB15  ir15 hi hi hi hi hi lo lo lo t115 t215 t315 t415 q115 q215 q315 q415
+     vdd 0  bias
Vt15  t215   p15    0
Vy15  y15    vcm    dc 0 ac 0
XC15  y15 x15 x15 z15 zp15 zn15 hi hi hi hi gp15 gn15 p15 q215 vdd 0  ccii
XR15  x15    vcm    0  rhigh w=0.5u l=16.31u
Vz15  z15    zl15   dc 0 ac 0
XL15  zl15   vcm    0  rppd w=1u l=3.6u
Vp15  zp15   zpi15  0
Vn15  zni15  zn15   0
XI15  zpi15 zni15 o15 vdd 0  zinv
Vo15  o15    ol15   0
XO15  ol15   vcm    0  rppd w=1u l=3.6u
Cx15  x15    0      20f

* ----------------------------------------------------------------------------
* load saturation replica at N = 15
* ----------------------------------------------------------------------------
* A copy of the follower's upper load device XM4C, held at the terminal
* voltages that the N = 15 conveyor's XM4C has at the end of the transient,
* gives that device's saturation voltage at its own bias. The lower device
* XM4 of the self-cascode works in triode by design and is not judged.
* The nets xcore_d1 and xcore_m4 are the extracted ccii's names.
Vrlg  rlg    0      0
Vrls  rls    0      0
Vrld  rld    0      0
XRL   rld    rlg    rls    vdd  sg13_lv_pmos  w=32u   l=0.5u  m=2   $ as XM4C

* ----------------------------------------------------------------------------
* unused bias outputs, each into a diode
* ----------------------------------------------------------------------------
XD101 t101 t101 0 0 sg13_lv_nmos w=2u l=4u
XD301 t301 t301 0 0 sg13_lv_nmos w=2u l=4u
XD401 t401 t401 0 0 sg13_lv_nmos w=2u l=4u
XE101 q101 q101 0 0 sg13_lv_nmos w=2u l=8u
XE301 q301 q301 0 0 sg13_lv_nmos w=2u l=8u
XE401 q401 q401 0 0 sg13_lv_nmos w=2u l=8u
XD108 t108 t108 0 0 sg13_lv_nmos w=2u l=4u
XD308 t308 t308 0 0 sg13_lv_nmos w=2u l=4u
XD408 t408 t408 0 0 sg13_lv_nmos w=2u l=4u
XE108 q108 q108 0 0 sg13_lv_nmos w=2u l=8u
XE308 q308 q308 0 0 sg13_lv_nmos w=2u l=8u
XE408 q408 q408 0 0 sg13_lv_nmos w=2u l=8u
XD115 t115 t115 0 0 sg13_lv_nmos w=2u l=4u
XD315 t315 t315 0 0 sg13_lv_nmos w=2u l=4u
XD415 t415 t415 0 0 sg13_lv_nmos w=2u l=4u
XE115 q115 q115 0 0 sg13_lv_nmos w=2u l=8u
XE315 q315 q315 0 0 sg13_lv_nmos w=2u l=8u
XE415 q415 q415 0 0 sg13_lv_nmos w=2u l=8u

* ----------------------------------------------------------------------------
* runs
* ----------------------------------------------------------------------------
* DC figures are the last point of a transient after the supply ramp, and
* again 20 us earlier, so that the post step can see a drift. Small-signal
* figures are taken at 1 Hz: zinv gain with y driven, rz with z1 driven.
.option method=gear reltol=1e-4
.control
tran 0.5u 200u
let last = length(time) - 1
let early = last - 40
let off01 = v(x01)[last] - v(y01)[last]
let off08 = v(x08)[last] - v(y08)[last]
let off15 = v(x15)[last] - v(y15)[last]
let was01 = v(x01)[early] - v(y01)[early]
let was08 = v(x08)[early] - v(y08)[early]
let was15 = v(x15)[early] - v(y15)[early]
let idle = i(vp15)[last]
let idlewas = i(vp15)[early]
let tail = i(vt15)[last]
let tailwas = i(vt15)[early]
let span = time[last] - time[early]
echo "drift_window_s = $&span" > ccii.txt
echo "offset_n01_v = $&off01" >> ccii.txt
echo "offset_n08_v = $&off08" >> ccii.txt
echo "offset_n15_v = $&off15" >> ccii.txt
echo "offset_n01_early_v = $&was01" >> ccii.txt
echo "offset_n08_early_v = $&was08" >> ccii.txt
echo "offset_n15_early_v = $&was15" >> ccii.txt
echo "idle_n15_a = $&idle" >> ccii.txt
echo "idle_n15_early_a = $&idlewas" >> ccii.txt
echo "tail_n15_a = $&tail" >> ccii.txt
echo "tail_n15_early_a = $&tailwas" >> ccii.txt
let loadg = v(xc15.xcore_d1)[last]
let loads = v(xc15.xcore_m4)[last]
let loadd = v(gp15)[last]
let loadvsd = loads - loadd
echo "load_vsd_n15_v = $&loadvsd" >> ccii.txt
alter vrlg dc = $&loadg
alter vrls dc = $&loads
alter vrld dc = $&loadd
destroy all

alter @vy01[acmag] = 1
alter @vy08[acmag] = 1
alter @vy15[acmag] = 1
ac lin 1 1 1
let g01 = -real(i(vo01) / (i(vp01) - i(vn01)))
let g08 = -real(i(vo08) / (i(vp08) - i(vn08)))
let g15 = -real(i(vo15) / (i(vp15) - i(vn15)))
echo "zinv_gain_n01 = $&g01" >> ccii.txt
echo "zinv_gain_n08 = $&g08" >> ccii.txt
echo "zinv_gain_n15 = $&g15" >> ccii.txt
let loadsat = abs(@n.xrl.nsg13_lv_pmos[vdss])
let loadrep = abs(@n.xrl.nsg13_lv_pmos[vds])
echo "load_vsat_n15_v = $&loadsat" >> ccii.txt
echo "load_rep_vsd_n15_v = $&loadrep" >> ccii.txt
destroy all

alter @vy01[acmag] = 0
alter @vy08[acmag] = 0
alter @vy15[acmag] = 0
alter @vz01[acmag] = 1
ac lin 1 1 1
let rz = -1 / real(i(vz01))
echo "rz_n01_ohm = $&rz" >> ccii.txt
.endc
.end
