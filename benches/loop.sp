* ============================================================================
* loop.sp  follower and bias loop margins
* ============================================================================
* Each loop is broken where its return reaches a gate: a follower at its
* feedback gate xf, the bias loop at its driver gate. A 0 V source runs from
* the driving node to the gate and a current source feeds the gate, and two
* AC runs, one probe on at a time and one loop at a time, give Tian's
* return ratio in the post step. Each follower sits in a fixture with its
* loads in the tile, and a 1 kH choke holds the DC level of each
* integrating node.

Vdd   vdd  0  {vdd}
Bcm   vcm  0  v = v(vdd)/2

.include circuits/dpr.sp

* ----------------------------------------------------------------------------
* code pins of the conveyors under test
* ----------------------------------------------------------------------------
.param nb3 = {floor(n/8)}     nb2 = {floor(n/4)-2*floor(n/8)}
.param nb1 = {floor(n/2)-2*floor(n/4)}   nb0 = {n-2*floor(n/2)}
Vnf3  cnf3 0  {vdd*nb3}
Vnf2  cnf2 0  {vdd*nb2}
Vnf1  cnf1 0  {vdd*nb1}
Vnf0  cnf0 0  {vdd*nb0}
XRf3  cnf3 nf3 0  rppd w=1u l=3.6u
XRf2  cnf2 nf2 0  rppd w=1u l=3.6u
XRf1  cnf1 nf1 0  rppd w=1u l=3.6u
XRf0  cnf0 nf0 0  rppd w=1u l=3.6u

* ----------------------------------------------------------------------------
* CV2 and CV3 fixture at N: R at each X, C2 and CV3's Y at CV2's z1, BP and LP
* loads, CV3's feedback output into Rt, its BR and AP copies
* ----------------------------------------------------------------------------
Icr   0     icr   1u
XBC   icr nf3 nf2 nf1 nf0 vdd vdd vdd vdd ct1 ct2 ct3 ct4 cq1 cq2 cq3 cq4 vdd 0  bias
XDc1  ct1 ct1 0 0 sg13_lv_nmos w=2u l=4u
XDc5  cq1 cq1 0 0 sg13_lv_nmos w=2u l=8u
Vyc   yc    vcm   0
XCV2  yc xc xcf zc bpc bpc nf3 nf2 nf1 nf0 gpc gnc ct2 cq2 vdd 0  ccii
Vp2   xc    xcf   dc 0 ac 0
Ip2   0     xcf   dc 0 ac 0
XRxc  xc    vcm   0  rhigh w=0.5u l=16.31u
XC2c  c2c   vcm      cap_cmim w=115.5u l=115.5u
XRzc  zc    c2c   0  rhigh w=1u l=1.58u
Lzc   zc    vcm   1k
XCV3  zc x3c x3f lpc x1c x1c nf3 nf2 nf1 nf0 gp3c gn3c ct3 cq3 vdd 0  ccii
Vp3   x3c   x3f   dc 0 ac 0
Ip3   0     x3f   dc 0 ac 0
XRx3  x3c   vcm   0  rhigh w=0.5u l=16.31u
XRlb  bpc   vcm   0  rppd w=1u l=3.6u
XRll  lpc   vcm   0  rppd w=1u l=3.6u
XCP3c gp3c gn3c brc apc apc nf3 nf2 nf1 nf0 vdd 0  csn
XRlr  brc   vcm   0  rppd w=1u l=3.6u
XRla  apc   vcm   0  rppd w=1u l=3.6u
XRtc  x1c   vcm   0  rhigh w=0.5u l=8.107u
Cwc1  xc    0     20f
Cwc2  zc    0     40f
Cwc3  x3c   0     20f

* ----------------------------------------------------------------------------
* CV4 fixture at N0 = 15: the summing node's Rt at z, AP load; dpr_open is
* the damping conveyor with x and xf apart
* ----------------------------------------------------------------------------
Vy4   y4c   vcm   0
XCV4  y4c x4c x4f z4c ap4c vdd vdd vdd vdd ct4 cq4 vcm vdd 0  dpr_open
Vp4   x4c   x4f   dc 0 ac 0
Ip4   0     x4f   dc 0 ac 0
XRt4  z4c   vcm   0  rhigh w=0.5u l=8.107u
XRl4c ap4c  vcm   0  rppd w=1u l=3.6u

* ----------------------------------------------------------------------------
* summer fixture at N = N0 = 15, its worst code: Rt, source, C1 with the
* next Y, feedback Z ports of CV3 and CV4
* ----------------------------------------------------------------------------
Isr   0     isr   1u
XBS   isr vdd vdd vdd vdd vdd vdd vdd vdd st1 st2 st3 st4 sq1 sq2 sq3 sq4 vdd 0  bias
Vys   ys    vcm   0
XS    ys xs xsf s1 shp sbr sap st1 sq1 vdd 0  summer
Vps   xs    xsf   dc 0 ac 0
Ips   0     xsf   dc 0 ac 0
XRts  xs    vcm   0  rhigh w=0.5u l=8.107u
XRss  xs    vcm   0  rhigh w=0.5u l=308.7u
XCs1  c1s   vcm      cap_cmim w=115.5u l=115.5u
XRzs  s1    c1s   0  rhigh w=1u l=1.58u
Ls1   s1    vcm   1k
XF2   s1 fx2 fx2 fz2 fz2 fz2 vdd vdd vdd vdd fgp2 fgn2 st2 sq2 vdd 0  ccii
XRx2  fx2   vcm   0  rhigh w=0.5u l=16.31u
Vfz2  fz2   vcm   0
XF3   vcm fx3 fx3 flp xs xs vdd vdd vdd vdd fgp3 fgn3 st3 sq3 vdd 0  ccii
XRx3s fx3   vcm   0  rhigh w=0.5u l=16.31u
XF4   vcm xs fap vdd vdd vdd vdd st4 sq4 vcm vdd 0  dpr
XRl1  shp   vcm   0  rppd w=1u l=3.6u
XRl2  sbr   vcm   0  rppd w=1u l=3.6u
XRl3  sap   vcm   0  rppd w=1u l=3.6u
XRl4  fap   vcm   0  rppd w=1u l=3.6u
XRl5  flp   vcm   0  rppd w=1u l=3.6u
Cws   xs    0     60f

* ----------------------------------------------------------------------------
* bias loop, opened between amplifier output and driver gate
* ----------------------------------------------------------------------------
Ibr   0     ibr   1u
XBC2  ibr go g vcas vdd 0  bias_core
Vpb   go    g     dc 0 ac 0
Ipb   0     g     dc 0 ac 0
XBM   g vcas vdd vdd vdd vdd vdd 0 0 0 bt1 bt2 bt3 bt4 bq1 bq2 bq3 bq4 vdd 0  bias_mirrors
XDb1  bt1 bt1 0 0 sg13_lv_nmos w=2u l=4u
XDb2  bt2 bt2 0 0 sg13_lv_nmos w=2u l=4u
XDb3  bt3 bt3 0 0 sg13_lv_nmos w=2u l=4u
XDb4  bt4 bt4 0 0 sg13_lv_nmos w=2u l=4u
XDq1  bq1 bq1 0 0 sg13_lv_nmos w=2u l=8u
XDq2  bq2 bq2 0 0 sg13_lv_nmos w=2u l=8u
XDq3  bq3 bq3 0 0 sg13_lv_nmos w=2u l=8u
XDq4  bq4 bq4 0 0 sg13_lv_nmos w=2u l=8u

.option method=gear reltol=1e-4
.control
* Per loop: pass 1 with the series voltage probe on, pass 2 with the shunt
* current probe on. v is the driving node's voltage and i the current from
* the gate side into the driving node through the 0 V source.

* CV2
alter @vp2[acmag] = 1
ac dec 50 1k 100meg
let v1 = v(xc)
let i1 = -i(vp2)
set pass1 = $curplot
alter @vp2[acmag] = 0
alter @ip2[acmag] = 1
ac dec 50 1k 100meg
let v1 = {$pass1}.v1
let i1 = {$pass1}.i1
let v2 = v(xc)
let i2 = -i(vp2)
write loop_ccii.raw v1 i1 v2 i2
alter @ip2[acmag] = 0

* CV3
alter @vp3[acmag] = 1
ac dec 50 1k 100meg
let v1 = v(x3c)
let i1 = -i(vp3)
set pass1 = $curplot
alter @vp3[acmag] = 0
alter @ip3[acmag] = 1
ac dec 50 1k 100meg
let v1 = {$pass1}.v1
let i1 = {$pass1}.i1
let v2 = v(x3c)
let i2 = -i(vp3)
write loop_cv3.raw v1 i1 v2 i2
alter @ip3[acmag] = 0

* CV4
alter @vp4[acmag] = 1
ac dec 50 1k 100meg
let v1 = v(x4c)
let i1 = -i(vp4)
set pass1 = $curplot
alter @vp4[acmag] = 0
alter @ip4[acmag] = 1
ac dec 50 1k 100meg
let v1 = {$pass1}.v1
let i1 = {$pass1}.i1
let v2 = v(x4c)
let i2 = -i(vp4)
write loop_cv4.raw v1 i1 v2 i2
alter @ip4[acmag] = 0

* summer
alter @vps[acmag] = 1
ac dec 50 1k 100meg
let v1 = v(xs)
let i1 = -i(vps)
set pass1 = $curplot
alter @vps[acmag] = 0
alter @ips[acmag] = 1
ac dec 50 1k 100meg
let v1 = {$pass1}.v1
let i1 = {$pass1}.i1
let v2 = v(xs)
let i2 = -i(vps)
write loop_summer.raw v1 i1 v2 i2
alter @ips[acmag] = 0

* bias V-to-I loop
alter @vpb[acmag] = 1
ac dec 50 1k 100meg
let v1 = v(go)
let i1 = -i(vpb)
set pass1 = $curplot
alter @vpb[acmag] = 0
alter @ipb[acmag] = 1
ac dec 50 1k 100meg
let v1 = {$pass1}.v1
let i1 = {$pass1}.i1
let v2 = v(go)
let i2 = -i(vpb)
write loop_bias.raw v1 i1 v2 i2
.endc
.end
