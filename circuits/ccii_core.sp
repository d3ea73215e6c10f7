* ============================================================================
* ccii_core.sp  conveyor core: Y-to-X follower and class-AB X stage
* ============================================================================
.subckt ccii_core y x xf gp gn itail iq vdd vss

* ----------------------------------------------------------------------------
* tail, eight times the itail pin
* ----------------------------------------------------------------------------
* Self-cascoded mirror. The wide cascodes hold both mirror drains at the
* same level whatever the tail node does, because this kit's long NMOS
* still moves 3 to 7% per 0.1 V of drain voltage in weak inversion. A drain
* replica of the tail node on the diode side would need the pin above the
* tail node, 0.54 V at fast, which the DAC cannot reach at slow.
XMT0  mt0    itail  vss    vss  sg13_lv_nmos  w=1u    l=8u          $ pin mirror
XMT0C itail  itail  mt0    vss  sg13_lv_nmos  w=16u   l=8u          $ pin cascode
XMT1  mt1    itail  vss    vss  sg13_lv_nmos  w=1u    l=8u    m=8   $ tail, 8x pin
XMT1C tail   itail  mt1    vss  sg13_lv_nmos  w=16u   l=8u    m=8   $ tail cascode

* ----------------------------------------------------------------------------
* input pair and mirror load
* ----------------------------------------------------------------------------
* Both halves are self-cascoded, so that the lower devices of each side sit
* at equal drain voltages. d1 moves about 0.11 V with N while gp is held by
* the X stage's idle current, and with plain devices the follower offset
* moved 6.5 mV over N = 1 to 15. The wide upper devices take that difference.
* The load's upper to lower ratio is 8, not 32, because gp sits only 0.22 V
* below vdd at fast, N = 15. At 32 the lower device dropped 0.105 V and left
* XM4C at its saturation edge. At 8 it drops 0.040 V. Both ratios are 8 and
* the lower loads short, to keep gate load off x, y and d1 for the margin.
XM1   m1     xf     tail   vss  sg13_lv_nmos  w=4u    l=1u          $ feedback side
XM1C  d1     xf     m1     vss  sg13_lv_nmos  w=16u   l=0.5u        $ feedback upper, 8x
XM2   m2     y      tail   vss  sg13_lv_nmos  w=4u    l=1u          $ output side
XM2C  gp     y      m2     vss  sg13_lv_nmos  w=16u   l=0.5u        $ output upper, 8x
XM3   m3     d1     vdd    vdd  sg13_lv_pmos  w=8u    l=0.5u        $ load diode
XM3C  d1     d1     m3     vdd  sg13_lv_pmos  w=32u   l=0.5u  m=2   $ diode upper, 8x
XM4   m4     d1     vdd    vdd  sg13_lv_pmos  w=8u    l=0.5u        $ load, drives gp
XM4C  gp     d1     m4     vdd  sg13_lv_pmos  w=32u   l=0.5u  m=2   $ load upper, 8x

* ----------------------------------------------------------------------------
* floating class-AB control
* ----------------------------------------------------------------------------
* Each gate drive is set by a translinear loop of a three-unit replica and
* an ab device. A unit idles near iq at tt. XPS2 sources and XMQ2 sinks the
* floating pair's current at gp, and any difference between the two comes
* out of the follower pair as an offset that scales with 1/N (2 mV at N = 1).
* XMQ1C, a copy of XMNA on vbn, holds XMQ1's drain near gn, so that XMQ2
* copies XMQ1 at an equal drain voltage. At that lower drain level both
* need 2.75u against the pin diode's 2u to keep the idle current of before.
* XMQ2 is 2% wider, which balances gp against XPS2's drain sitting 30 mV
* below pr's. It moves the offset at N = 1 by +0.7 mV.
* XMQ1C's gate vbn comes from the P replica that XMQ1 itself feeds, so the
* stack also holds a state with no current (seen at slow). XMQ1S lets XMQ1
* pull vbp down from start, and is near off once q1d sits at its level.
XMQ0  iq     iq     vss    vss  sg13_lv_nmos  w=2u    l=8u          $ pin diode
XMQ1  q1d    iq     vss    vss  sg13_lv_nmos  w=2.75u l=8u          $ P stack sink
XMQ1C vbp    vbn    q1d    vss  sg13_lv_nmos  w=1u    l=2u          $ holds q1d near gn
XMQ1S vbp    iq     q1d    vss  sg13_lv_nmos  w=0.5u  l=8u          $ start-up, off in use
XMQ2  gn     iq     vss    vss  sg13_lv_nmos  w=2.8u  l=8u          $ floating sink, 2% wide

XPR   pr     pr     vdd    vdd  sg13_lv_pmos  w=12u   l=2.75u m=3   $ P replica, 3 units
XPAR  vbp    vbp    pr     vdd  sg13_lv_pmos  w=2u    l=2u          $ P ab replica
XPS1  vbn    pr     vdd    vdd  sg13_lv_pmos  w=12u   l=2.75u m=3   $ N stack source
XPS2  gp     pr     vdd    vdd  sg13_lv_pmos  w=12u   l=2.75u m=3   $ floating source

XNAR  vbn    vbn    nr     vss  sg13_lv_nmos  w=1u    l=2u          $ N ab replica
XNR   nr     nr     vss    vss  sg13_lv_nmos  w=4u    l=14u   m=3   $ N replica, 3 units

XMNA  gp     vbn    gn     vss  sg13_lv_nmos  w=1u    l=2u          $ floating N
XMPA  gn     vbp    gp     vdd  sg13_lv_pmos  w=2u    l=2u          $ floating P

* The floating pair drives gn from gp only below about 33 kHz, which left a
* pole on gn between the filter's two real poles at low N. The capacitor
* couples gn to gp above that, so the pole pairs with its zero. It is MIM
* because gp - gn is too small to hold a MOS capacitor in inversion.
XCAB  gn     gp                 cap_cmim      w=57.75u l=57.75u     $ 5 pF

* ----------------------------------------------------------------------------
* N cascode bias, tracks the N units
* ----------------------------------------------------------------------------
* vcn is two diode drops, so the N units sit near Vgs at every corner
* and signal level. The csn derives its own vcn from identical devices. The
* filter cap keeps the leg's signal off the cascode gates near fu, where it
* would couple back into gp and gn through the unit drains and cost 5 deg.
XNL   dl     gn     vss    vss  sg13_lv_nmos  w=2u    l=14u         $ half unit
XPLD  dl     dl     vdd    vdd  sg13_lv_pmos  w=1u    l=4u          $ leg mirror diode
XPLM  vcn    dl     vdd    vdd  sg13_lv_pmos  w=1u    l=4u          $ leg mirror out
XDB2  vcn    vcn    vb1    vss  sg13_lv_nmos  w=1u    l=4u          $ cascode density
XDB1  vb1    vb1    vss    vss  sg13_lv_nmos  w=2u    l=14u         $ unit density
XCN   vss    vcn    vss    vss  sg13_lv_nmos  w=8u    l=8u          $ leg filter cap

* ----------------------------------------------------------------------------
* P cascode bias, tracks the P units
* ----------------------------------------------------------------------------
* vcp sits two diode drops below vdd, the upper one 4x below the cascode
* density, so the P units keep about Vsg - 50 mV and Z can reach VCM + 0.1 V
* at the slow corner.
XPL   el     gp     vdd    vdd  sg13_lv_pmos  w=6u    l=2.75u       $ half unit
XNLD  el     el     vss    vss  sg13_lv_nmos  w=1u    l=4u          $ leg mirror diode
XNLM  vcp    el     vss    vss  sg13_lv_nmos  w=1u    l=4u          $ leg mirror out
XDP2  vcp    vcp    vp1    vdd  sg13_lv_pmos  w=4u    l=1u          $ cascode density / 4
XDP1  vp1    vp1    vdd    vdd  sg13_lv_pmos  w=6u    l=2.75u       $ unit density
XCP   vdd    vcp    vdd    vdd  sg13_lv_pmos  w=5u    l=5u          $ leg filter cap

* ----------------------------------------------------------------------------
* X stage, P half: 15 units, cascode on vcp
* ----------------------------------------------------------------------------
* Two fingers halve the unit drain area on spx, whose pole sits near 4 fu.
* The csn units use the same layout so that both match.
XPX01 spx    gp     vdd    vdd  sg13_lv_pmos  w=12u   l=2.75u ng=2
XPX02 spx    gp     vdd    vdd  sg13_lv_pmos  w=12u   l=2.75u ng=2
XPX03 spx    gp     vdd    vdd  sg13_lv_pmos  w=12u   l=2.75u ng=2
XPX04 spx    gp     vdd    vdd  sg13_lv_pmos  w=12u   l=2.75u ng=2
XPX05 spx    gp     vdd    vdd  sg13_lv_pmos  w=12u   l=2.75u ng=2
XPX06 spx    gp     vdd    vdd  sg13_lv_pmos  w=12u   l=2.75u ng=2
XPX07 spx    gp     vdd    vdd  sg13_lv_pmos  w=12u   l=2.75u ng=2
XPX08 spx    gp     vdd    vdd  sg13_lv_pmos  w=12u   l=2.75u ng=2
XPX09 spx    gp     vdd    vdd  sg13_lv_pmos  w=12u   l=2.75u ng=2
XPX10 spx    gp     vdd    vdd  sg13_lv_pmos  w=12u   l=2.75u ng=2
XPX11 spx    gp     vdd    vdd  sg13_lv_pmos  w=12u   l=2.75u ng=2
XPX12 spx    gp     vdd    vdd  sg13_lv_pmos  w=12u   l=2.75u ng=2
XPX13 spx    gp     vdd    vdd  sg13_lv_pmos  w=12u   l=2.75u ng=2
XPX14 spx    gp     vdd    vdd  sg13_lv_pmos  w=12u   l=2.75u ng=2
XPX15 spx    gp     vdd    vdd  sg13_lv_pmos  w=12u   l=2.75u ng=2
XPXC  x      vcp    spx    vdd  sg13_lv_pmos  w=1u    l=0.5u  m=15  $ cascode, small for spx

* ----------------------------------------------------------------------------
* X stage, N half: 15 units, cascode on vcn
* ----------------------------------------------------------------------------
XNX01 snx    gn     vss    vss  sg13_lv_nmos  w=4u    l=14u
XNX02 snx    gn     vss    vss  sg13_lv_nmos  w=4u    l=14u
XNX03 snx    gn     vss    vss  sg13_lv_nmos  w=4u    l=14u
XNX04 snx    gn     vss    vss  sg13_lv_nmos  w=4u    l=14u
XNX05 snx    gn     vss    vss  sg13_lv_nmos  w=4u    l=14u
XNX06 snx    gn     vss    vss  sg13_lv_nmos  w=4u    l=14u
XNX07 snx    gn     vss    vss  sg13_lv_nmos  w=4u    l=14u
XNX08 snx    gn     vss    vss  sg13_lv_nmos  w=4u    l=14u
XNX09 snx    gn     vss    vss  sg13_lv_nmos  w=4u    l=14u
XNX10 snx    gn     vss    vss  sg13_lv_nmos  w=4u    l=14u
XNX11 snx    gn     vss    vss  sg13_lv_nmos  w=4u    l=14u
XNX12 snx    gn     vss    vss  sg13_lv_nmos  w=4u    l=14u
XNX13 snx    gn     vss    vss  sg13_lv_nmos  w=4u    l=14u
XNX14 snx    gn     vss    vss  sg13_lv_nmos  w=4u    l=14u
XNX15 snx    gn     vss    vss  sg13_lv_nmos  w=4u    l=14u
XNXC  x      vcn    snx    vss  sg13_lv_nmos  w=2u    l=4u    m=15  $ cascode

.ends ccii_core
