* ============================================================================
* summer.sp  summing conveyor: unit follower with four fixed copies
* ============================================================================
* The ccii core on small units. A stage is five units, each with the W/L of
* three ccii units on a quarter to a half of their area, so the current
* densities, translinear loops and cascode legs are those of the ccii.
* Y is tied to VCM in the tile. Current i into X makes each Z port sink i.
.subckt summer y x xf z1 z2 z3 z4 itail iq vdd vss

* ----------------------------------------------------------------------------
* tail, eight times the itail pin
* ----------------------------------------------------------------------------
* The ccii's self-cascoded mirror.
XMT0  mt0    itail  vss    vss  sg13_lv_nmos  w=1u    l=8u          $ pin mirror
XMT0C itail  itail  mt0    vss  sg13_lv_nmos  w=16u   l=8u          $ pin cascode
XMT1  mt1    itail  vss    vss  sg13_lv_nmos  w=1u    l=8u    m=8   $ tail, 8x pin
XMT1C tail   itail  mt1    vss  sg13_lv_nmos  w=16u   l=8u    m=8   $ tail cascode

* ----------------------------------------------------------------------------
* input pair and mirror load
* ----------------------------------------------------------------------------
* The pair's drains are cascoded from d1, so both sit one Vgs below d1
* whatever the level of gp. Without this the pair's DIBL turns the 0.17 V
* between d1 and gp into 13 mV of offset, and Rt multiplies it 30 times
* onto V2 at N = 1.
* The pair is about as large as the 0.5 pF budget of X1 allows, since the
* feedback gate sits on X1. Its Vt is lower at this length, so the
* cascodes are wide to keep about 0.1 V across the pair at slow.
XM1   c1     xf     tail   vss  sg13_lv_nmos  w=30u   l=1.5u        $ feedback side
XM2   c2     y      tail   vss  sg13_lv_nmos  w=30u   l=1.5u        $ output side
XM1C  d1     d1     c1     vss  sg13_lv_nmos  w=40u   l=1u          $ pair cascode, diode
XM2C  gp     d1     c2     vss  sg13_lv_nmos  w=40u   l=1u          $ pair cascode
XM3   d1     d1     vdd    vdd  sg13_lv_pmos  w=16u   l=2u          $ load diode, low Vsg
XM4   gp     d1     vdd    vdd  sg13_lv_pmos  w=16u   l=2u          $ load, drives gp

* ----------------------------------------------------------------------------
* floating class-AB control
* ----------------------------------------------------------------------------
* Each replica is one unit, the ccii's three units of W/L, so a unit idles
* near three ccii units' current at the same iq.
XMQ0  iq     iq     vss    vss  sg13_lv_nmos  w=2u    l=8u          $ pin diode
XMQ1  vbp    iq     vss    vss  sg13_lv_nmos  w=2u    l=8u          $ P stack sink
XMQ2  gn     iq     vss    vss  sg13_lv_nmos  w=2u    l=8u          $ floating sink

XPR   pr     pr     vdd    vdd  sg13_lv_pmos  w=18u   l=1.375u ng=2 $ P replica, 1 unit
XPAR  vbp    vbp    pr     vdd  sg13_lv_pmos  w=2u    l=2u          $ P ab replica
XPS1  vbn    pr     vdd    vdd  sg13_lv_pmos  w=18u   l=1.375u ng=2 $ N stack source
XPS2  gp     pr     vdd    vdd  sg13_lv_pmos  w=18u   l=1.375u ng=2 $ floating source

XNAR  vbn    vbn    nr     vss  sg13_lv_nmos  w=1u    l=2u          $ N ab replica
XNR   nr     nr     vss    vss  sg13_lv_nmos  w=4.5u  l=5.25u       $ N replica, 1 unit

XMNA  gp     vbn    gn     vss  sg13_lv_nmos  w=1u    l=2u          $ floating N
XMPA  gn     vbp    gp     vdd  sg13_lv_pmos  w=2u    l=2u          $ floating P

* ----------------------------------------------------------------------------
* N cascode bias, tracks the N units
* ----------------------------------------------------------------------------
* One leg serves the X stage and all four copies, so every unit sits at the
* same drain voltage. The leg device is a sixth of a unit, 35 nA as in ccii.
XNL   dl     gn     vss    vss  sg13_lv_nmos  w=0.75u l=5.25u       $ sixth unit
XPLD  dl     dl     vdd    vdd  sg13_lv_pmos  w=1u    l=4u          $ leg mirror diode
XPLM  vcn    dl     vdd    vdd  sg13_lv_pmos  w=1u    l=4u          $ leg mirror out
XDB2  vcn    vcn    vb1    vss  sg13_lv_nmos  w=1u    l=4u          $ cascode density
XDB1  vb1    vb1    vss    vss  sg13_lv_nmos  w=0.75u l=5.25u       $ unit density
XCN   vss    vcn    vss    vss  sg13_lv_nmos  w=8u    l=8u          $ leg filter cap

* ----------------------------------------------------------------------------
* P cascode bias, tracks the P units
* ----------------------------------------------------------------------------
XPL   el     gp     vdd    vdd  sg13_lv_pmos  w=3u    l=1.375u      $ sixth unit
XNLD  el     el     vss    vss  sg13_lv_nmos  w=1u    l=4u          $ leg mirror diode
XNLM  vcp    el     vss    vss  sg13_lv_nmos  w=1u    l=4u          $ leg mirror out
XDP2  vcp    vcp    vp1    vdd  sg13_lv_pmos  w=4u    l=1u          $ cascode density / 4
XDP1  vp1    vp1    vdd    vdd  sg13_lv_pmos  w=3u    l=1.375u      $ unit density
XCP   vdd    vcp    vdd    vdd  sg13_lv_pmos  w=5u    l=5u          $ leg filter cap

* ----------------------------------------------------------------------------
* X stage: five units per half, cascodes on vcp and vcn
* ----------------------------------------------------------------------------
* A P unit is 18u/1.375u in two fingers, 3x the ccii unit's W/L on 25 um2.
* An N unit is 4.5u/5.25u, 3x the ccii unit's W/L on 24 um2. At fu the gn
* half lags gp behind the floating control, so N area costs little
* bandwidth and is cut harder than P area. The cascodes are the ccii's
* X-stage cascodes, for the same current and rz near 60 Mohm a stage.
XPX1  spx    gp     vdd    vdd  sg13_lv_pmos  w=18u   l=1.375u ng=2
XPX2  spx    gp     vdd    vdd  sg13_lv_pmos  w=18u   l=1.375u ng=2
XPX3  spx    gp     vdd    vdd  sg13_lv_pmos  w=18u   l=1.375u ng=2
XPX4  spx    gp     vdd    vdd  sg13_lv_pmos  w=18u   l=1.375u ng=2
XPX5  spx    gp     vdd    vdd  sg13_lv_pmos  w=18u   l=1.375u ng=2
XPXC  x      vcp    spx    vdd  sg13_lv_pmos  w=1u    l=0.5u  m=15  $ P cascode
XNX1  snx    gn     vss    vss  sg13_lv_nmos  w=4.5u  l=5.25u
XNX2  snx    gn     vss    vss  sg13_lv_nmos  w=4.5u  l=5.25u
XNX3  snx    gn     vss    vss  sg13_lv_nmos  w=4.5u  l=5.25u
XNX4  snx    gn     vss    vss  sg13_lv_nmos  w=4.5u  l=5.25u
XNX5  snx    gn     vss    vss  sg13_lv_nmos  w=4.5u  l=5.25u
XNXC  x      vcn    snx    vss  sg13_lv_nmos  w=2u    l=4u    m=15  $ N cascode

* ----------------------------------------------------------------------------
* copy z1, to C1 and the next conveyor's Y
* ----------------------------------------------------------------------------
XP11  sp1    gp     vdd    vdd  sg13_lv_pmos  w=18u   l=1.375u ng=2
XP12  sp1    gp     vdd    vdd  sg13_lv_pmos  w=18u   l=1.375u ng=2
XP13  sp1    gp     vdd    vdd  sg13_lv_pmos  w=18u   l=1.375u ng=2
XP14  sp1    gp     vdd    vdd  sg13_lv_pmos  w=18u   l=1.375u ng=2
XP15  sp1    gp     vdd    vdd  sg13_lv_pmos  w=18u   l=1.375u ng=2
XP1C  z1     vcp    sp1    vdd  sg13_lv_pmos  w=1u    l=0.5u  m=15  $ P cascode
XN11  sn1    gn     vss    vss  sg13_lv_nmos  w=4.5u  l=5.25u
XN12  sn1    gn     vss    vss  sg13_lv_nmos  w=4.5u  l=5.25u
XN13  sn1    gn     vss    vss  sg13_lv_nmos  w=4.5u  l=5.25u
XN14  sn1    gn     vss    vss  sg13_lv_nmos  w=4.5u  l=5.25u
XN15  sn1    gn     vss    vss  sg13_lv_nmos  w=4.5u  l=5.25u
XN1C  z1     vcn    sn1    vss  sg13_lv_nmos  w=2u    l=4u    m=15  $ N cascode

* ----------------------------------------------------------------------------
* copy z2, HP output
* ----------------------------------------------------------------------------
XP21  sp2    gp     vdd    vdd  sg13_lv_pmos  w=18u   l=1.375u ng=2
XP22  sp2    gp     vdd    vdd  sg13_lv_pmos  w=18u   l=1.375u ng=2
XP23  sp2    gp     vdd    vdd  sg13_lv_pmos  w=18u   l=1.375u ng=2
XP24  sp2    gp     vdd    vdd  sg13_lv_pmos  w=18u   l=1.375u ng=2
XP25  sp2    gp     vdd    vdd  sg13_lv_pmos  w=18u   l=1.375u ng=2
XP2C  z2     vcp    sp2    vdd  sg13_lv_pmos  w=1u    l=0.5u  m=15  $ P cascode
XN21  sn2    gn     vss    vss  sg13_lv_nmos  w=4.5u  l=5.25u
XN22  sn2    gn     vss    vss  sg13_lv_nmos  w=4.5u  l=5.25u
XN23  sn2    gn     vss    vss  sg13_lv_nmos  w=4.5u  l=5.25u
XN24  sn2    gn     vss    vss  sg13_lv_nmos  w=4.5u  l=5.25u
XN25  sn2    gn     vss    vss  sg13_lv_nmos  w=4.5u  l=5.25u
XN2C  z2     vcn    sn2    vss  sg13_lv_nmos  w=2u    l=4u    m=15  $ N cascode

* ----------------------------------------------------------------------------
* copy z3, BR output
* ----------------------------------------------------------------------------
XP31  sp3    gp     vdd    vdd  sg13_lv_pmos  w=18u   l=1.375u ng=2
XP32  sp3    gp     vdd    vdd  sg13_lv_pmos  w=18u   l=1.375u ng=2
XP33  sp3    gp     vdd    vdd  sg13_lv_pmos  w=18u   l=1.375u ng=2
XP34  sp3    gp     vdd    vdd  sg13_lv_pmos  w=18u   l=1.375u ng=2
XP35  sp3    gp     vdd    vdd  sg13_lv_pmos  w=18u   l=1.375u ng=2
XP3C  z3     vcp    sp3    vdd  sg13_lv_pmos  w=1u    l=0.5u  m=15  $ P cascode
XN31  sn3    gn     vss    vss  sg13_lv_nmos  w=4.5u  l=5.25u
XN32  sn3    gn     vss    vss  sg13_lv_nmos  w=4.5u  l=5.25u
XN33  sn3    gn     vss    vss  sg13_lv_nmos  w=4.5u  l=5.25u
XN34  sn3    gn     vss    vss  sg13_lv_nmos  w=4.5u  l=5.25u
XN35  sn3    gn     vss    vss  sg13_lv_nmos  w=4.5u  l=5.25u
XN3C  z3     vcn    sn3    vss  sg13_lv_nmos  w=2u    l=4u    m=15  $ N cascode

* ----------------------------------------------------------------------------
* copy z4, AP output
* ----------------------------------------------------------------------------
XP41  sp4    gp     vdd    vdd  sg13_lv_pmos  w=18u   l=1.375u ng=2
XP42  sp4    gp     vdd    vdd  sg13_lv_pmos  w=18u   l=1.375u ng=2
XP43  sp4    gp     vdd    vdd  sg13_lv_pmos  w=18u   l=1.375u ng=2
XP44  sp4    gp     vdd    vdd  sg13_lv_pmos  w=18u   l=1.375u ng=2
XP45  sp4    gp     vdd    vdd  sg13_lv_pmos  w=18u   l=1.375u ng=2
XP4C  z4     vcp    sp4    vdd  sg13_lv_pmos  w=1u    l=0.5u  m=15  $ P cascode
XN41  sn4    gn     vss    vss  sg13_lv_nmos  w=4.5u  l=5.25u
XN42  sn4    gn     vss    vss  sg13_lv_nmos  w=4.5u  l=5.25u
XN43  sn4    gn     vss    vss  sg13_lv_nmos  w=4.5u  l=5.25u
XN44  sn4    gn     vss    vss  sg13_lv_nmos  w=4.5u  l=5.25u
XN45  sn4    gn     vss    vss  sg13_lv_nmos  w=4.5u  l=5.25u
XN4C  z4     vcn    sn4    vss  sg13_lv_nmos  w=2u    l=4u    m=15  $ N cascode

* ----------------------------------------------------------------------------
* estimated wire loads, dropped in the drawn cell
* ----------------------------------------------------------------------------
CWX   x      vss    10f
CWGP  gp     vss    10f
CWGN  gn     vss    10f
CWSP  spx    vss    3f
CWSN  snx    vss    3f
CWZ1  z1     vss    5f
CWZ2  z2     vss    5f
CWZ3  z3     vss    5f
CWZ4  z4     vss    5f
CWVC  vcn    vss    3f
CWVP  vcp    vss    3f

.ends summer
