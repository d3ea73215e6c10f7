* ============================================================================
* loop.sp  follower and bias loop margins in the whole tile
* ============================================================================
* Each follower loop is broken at its feedback gate xf inside the whole
* tile: a 0 V source runs from x to xf and a current source feeds xf. The
* probes of all four followers stay in place, and a probe that is off joins
* x to xf, so every other loop of the tile stays closed. Two AC runs, one
* probe on at a time, give Tian's return ratio in the post step. The tile's
* codes change between runs by alterparam. The bias loop keeps its own
* fixture, broken at its driver gate, and is probed with the summer.

Vdd   vdd  0  {vdd}
Bcm   vcm  0  v = v(vdd)/2

.include circuits/biquad.sp
.include circuits/dpr.sp

* ----------------------------------------------------------------------------
* tile with its bench pins at codes nn and nd
* ----------------------------------------------------------------------------
* The pins repeat the tile fixture's (codes through 1 kohm, 1 Mohm source,
* 1 kohm loads), because the deck sets the tile's codes itself.
.subckt loop_tile x1 xf1 x2 xf2 x3 xf3 x4 xf4 vcm vdd nn=15 nd=15
XT    x1 lp bp hp br ap nf3 nf2 nf1 nf0 nd3 nd2 nd1 nd0 vcm iref
+     xf1 x2 xf2 x3 xf3 x4 xf4 vdd 0  biquad_open
Iref  0     iref  1u

* code pins
Vnf3  cnf3  0  {vdd*floor(nn/8)}
Vnf2  cnf2  0  {vdd*(floor(nn/4)-2*floor(nn/8))}
Vnf1  cnf1  0  {vdd*(floor(nn/2)-2*floor(nn/4))}
Vnf0  cnf0  0  {vdd*(nn-2*floor(nn/2))}
Vnd3  cnd3  0  {vdd*floor(nd/8)}
Vnd2  cnd2  0  {vdd*(floor(nd/4)-2*floor(nd/8))}
Vnd1  cnd1  0  {vdd*(floor(nd/2)-2*floor(nd/4))}
Vnd0  cnd0  0  {vdd*(nd-2*floor(nd/2))}
XRf3  cnf3  nf3  0  rppd w=1u l=3.6u
XRf2  cnf2  nf2  0  rppd w=1u l=3.6u
XRf1  cnf1  nf1  0  rppd w=1u l=3.6u
XRf0  cnf0  nf0  0  rppd w=1u l=3.6u
XRd3  cnd3  nd3  0  rppd w=1u l=3.6u
XRd2  cnd2  nd2  0  rppd w=1u l=3.6u
XRd1  cnd1  nd1  0  rppd w=1u l=3.6u
XRd0  cnd0  nd0  0  rppd w=1u l=3.6u

* source and next-stage loads
XRs   x1    vcm  0  rhigh w=0.5u l=308.7u
XRlp  lp    vcm  0  rppd w=1u l=3.6u
XRbp  bp    vcm  0  rppd w=1u l=3.6u
XRhp  hp    vcm  0  rppd w=1u l=3.6u
XRbr  br    vcm  0  rppd w=1u l=3.6u
XRap  ap    vcm  0  rppd w=1u l=3.6u
.ends loop_tile

* ----------------------------------------------------------------------------
* tile, every follower probed
* ----------------------------------------------------------------------------
* One tile in the deck: a deck of four tiles at once took seven minutes for
* each operating point, against about half a minute for one tile.
.param ntile = {n}
.param dtile = 15
XT    x1  xf1  x2  xf2  x3  xf3  x4  xf4   vcm vdd  loop_tile nn={ntile} nd={dtile}
Vp1   x1    xf1   dc 0 ac 0
Ip1   0     xf1   dc 0 ac 0
Vp2   x2    xf2   dc 0 ac 0
Ip2   0     xf2   dc 0 ac 0
Vp3   x3    xf3   dc 0 ac 0
Ip3   0     xf3   dc 0 ac 0
Vp4   x4    xf4   dc 0 ac 0
Ip4   0     xf4   dc 0 ac 0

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
* The tile's bias also feeds the start-up hold from g, so the fixture carries
* that cell and its sink diode.
XBQS  g vcas vdd bqs vdd 0  bias_cell k=0.25
XDqs  bqs bqs 0 0 sg13_lv_nmos w=1u l=8u

.option method=gear reltol=1e-4
.control
* Per loop, pass 1 has its voltage probe on and pass 2 its current probe. v
* is the driving node's voltage and i the current from the gate side into
* the driving node through the 0 V source.
*
* The start-up hold must be off at each code pair's operating point, as in
* the bode bench, so the largest gate voltage is printed. The const plot
* keeps it across destroy.
setplot const
let hold_max = 0

* ----------------------------------------------------------------------------
* (N, 15): summer with the bias loop, CV4
* ----------------------------------------------------------------------------
save x1 x2 x3 x4 go vp1#branch vp2#branch vp3#branch vp4#branch vpb#branch
save xt.xt.xh.r
op
let hop = abs(v(xt.xt.xh.r)) * 1e3
set opplot = $curplot
setplot const
let hop = {$opplot}.hop
if hop > hold_max
  let hold_max = hop
end

alter @vp1[acmag] = 1
alter @vpb[acmag] = 1
ac dec 50 1k 100meg
let v1 = v(x1)
let i1 = -i(vp1)
let vb = v(go)
let ib = -i(vpb)
set pass1 = $curplot
alter @vp1[acmag] = 0
alter @vpb[acmag] = 0
alter @ip1[acmag] = 1
alter @ipb[acmag] = 1
ac dec 50 1k 100meg
alter @ip1[acmag] = 0
alter @ipb[acmag] = 0
let v1 = {$pass1}.v1
let i1 = {$pass1}.i1
let v2 = v(x1)
let i2 = -i(vp1)
write loop_summer.raw v1 i1 v2 i2
let v1 = {$pass1}.vb
let i1 = {$pass1}.ib
let v2 = v(go)
let i2 = -i(vpb)
write loop_bias.raw v1 i1 v2 i2
destroy all

alter @vp4[acmag] = 1
ac dec 50 1k 100meg
let v1 = v(x4)
let i1 = -i(vp4)
set pass1 = $curplot
alter @vp4[acmag] = 0
alter @ip4[acmag] = 1
ac dec 50 1k 100meg
alter @ip4[acmag] = 0
let v1 = {$pass1}.v1
let i1 = {$pass1}.i1
let v2 = v(x4)
let i2 = -i(vp4)
write loop_cv4_n15.raw v1 i1 v2 i2
destroy all

* ----------------------------------------------------------------------------
* (N, 8): CV2, CV3
* ----------------------------------------------------------------------------
alterparam dtile = 8
reset
save x1 x2 x3 x4 go vp1#branch vp2#branch vp3#branch vp4#branch vpb#branch
save xt.xt.xh.r
op
let hop = abs(v(xt.xt.xh.r)) * 1e3
set opplot = $curplot
setplot const
let hop = {$opplot}.hop
if hop > hold_max
  let hold_max = hop
end

alter @vp2[acmag] = 1
ac dec 50 1k 100meg
let v1 = v(x2)
let i1 = -i(vp2)
set pass1 = $curplot
alter @vp2[acmag] = 0
alter @ip2[acmag] = 1
ac dec 50 1k 100meg
alter @ip2[acmag] = 0
let v1 = {$pass1}.v1
let i1 = {$pass1}.i1
let v2 = v(x2)
let i2 = -i(vp2)
write loop_cv2_d08.raw v1 i1 v2 i2
destroy all

alter @vp3[acmag] = 1
ac dec 50 1k 100meg
let v1 = v(x3)
let i1 = -i(vp3)
set pass1 = $curplot
alter @vp3[acmag] = 0
alter @ip3[acmag] = 1
ac dec 50 1k 100meg
alter @ip3[acmag] = 0
let v1 = {$pass1}.v1
let i1 = {$pass1}.i1
let v2 = v(x3)
let i2 = -i(vp3)
write loop_cv3_d08.raw v1 i1 v2 i2
destroy all

* ----------------------------------------------------------------------------
* (N, 1): CV2, CV3
* ----------------------------------------------------------------------------
alterparam dtile = 1
reset
save x1 x2 x3 x4 go vp1#branch vp2#branch vp3#branch vp4#branch vpb#branch
save xt.xt.xh.r
op
let hop = abs(v(xt.xt.xh.r)) * 1e3
set opplot = $curplot
setplot const
let hop = {$opplot}.hop
if hop > hold_max
  let hold_max = hop
end

alter @vp2[acmag] = 1
ac dec 50 1k 100meg
let v1 = v(x2)
let i1 = -i(vp2)
set pass1 = $curplot
alter @vp2[acmag] = 0
alter @ip2[acmag] = 1
ac dec 50 1k 100meg
alter @ip2[acmag] = 0
let v1 = {$pass1}.v1
let i1 = {$pass1}.i1
let v2 = v(x2)
let i2 = -i(vp2)
write loop_cv2_d01.raw v1 i1 v2 i2
destroy all

alter @vp3[acmag] = 1
ac dec 50 1k 100meg
let v1 = v(x3)
let i1 = -i(vp3)
set pass1 = $curplot
alter @vp3[acmag] = 0
alter @ip3[acmag] = 1
ac dec 50 1k 100meg
alter @ip3[acmag] = 0
let v1 = {$pass1}.v1
let i1 = {$pass1}.i1
let v2 = v(x3)
let i2 = -i(vp3)
write loop_cv3_d01.raw v1 i1 v2 i2
destroy all

* ----------------------------------------------------------------------------
* (1, 15): CV4
* ----------------------------------------------------------------------------
alterparam ntile = 1
alterparam dtile = 15
reset
save x1 x2 x3 x4 go vp1#branch vp2#branch vp3#branch vp4#branch vpb#branch
save xt.xt.xh.r
op
let hop = abs(v(xt.xt.xh.r)) * 1e3
set opplot = $curplot
setplot const
let hop = {$opplot}.hop
if hop > hold_max
  let hold_max = hop
end

alter @vp4[acmag] = 1
ac dec 50 1k 100meg
let v1 = v(x4)
let i1 = -i(vp4)
set pass1 = $curplot
alter @vp4[acmag] = 0
alter @ip4[acmag] = 1
ac dec 50 1k 100meg
alter @ip4[acmag] = 0
let v1 = {$pass1}.v1
let i1 = {$pass1}.i1
let v2 = v(x4)
let i2 = -i(vp4)
write loop_cv4_n01.raw v1 i1 v2 i2
destroy all
echo "hold_op_mv = $&hold_max"
.endc
.end
