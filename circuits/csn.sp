* ============================================================================
* csn.sp  4-bit drain-switched current summing network, two outputs
* ============================================================================
* Unit sizes are parameters for the small instances of the tile. The cascode
* bias legs scale with the unit, so any unit W/L keeps the unit drain voltages
* of the X stage.
.subckt csn gp gn z1 zp2 zn2 b3 b2 b1 b0 vdd vss
+ wnu=4u   lnu=14u                               $ N unit, 56 um2 for matching
+ wpu=12u  lpu=2.75u                             $ P unit, 33 um2, weak inversion
+ wcp=1u   lcp=0.5u                              $ P cascode per unit
+ wcn=2u   lcn=4u                                $ N cascode per unit, long for rz
+ wsw=0.3u lsw=0.5u                              $ drain switch per unit weight, small for Cz
+ wkp=0.5u lkp=1u                                $ P keeper
+ wkn=0.5u lkn=2u                                $ N dump, long for low leakage

* ----------------------------------------------------------------------------
* N cascode bias, identical to the X stage's
* ----------------------------------------------------------------------------
XNL     dl     gn     vss    vss  sg13_lv_nmos  w={wnu/2}  l={lnu}        $ half unit
XPLD    dl     dl     vdd    vdd  sg13_lv_pmos  w=1u      l=4u          $ leg mirror diode
XPLM    vcn    dl     vdd    vdd  sg13_lv_pmos  w=1u      l=4u          $ leg mirror out
XDB2    vcn    vcn    vb1    vss  sg13_lv_nmos  w=1u      l=4u          $ cascode density
XDB1    vb1    vb1    vss    vss  sg13_lv_nmos  w={wnu/2}  l={lnu}        $ unit density
XCN     vss    vcn    vss    vss  sg13_lv_nmos  w=8u       l=8u          $ leg filter cap

* ----------------------------------------------------------------------------
* P cascode bias, identical to the X stage's
* ----------------------------------------------------------------------------
XPL     el     gp     vdd    vdd  sg13_lv_pmos  w={wpu/2}  l={lpu}        $ half unit
XNLD    el     el     vss    vss  sg13_lv_nmos  w=1u       l=4u          $ leg mirror diode
XNLM    vcp    el     vss    vss  sg13_lv_nmos  w=1u       l=4u          $ leg mirror out
XDP2    vcp    vcp    vp1    vdd  sg13_lv_pmos  w=4u       l=1u          $ cascode density / 4
XDP1    vp1    vp1    vdd    vdd  sg13_lv_pmos  w={wpu/2}  l={lpu}        $ unit density
XCP     vdd    vcp    vdd    vdd  sg13_lv_pmos  w=5u       l=5u          $ leg filter cap

* ----------------------------------------------------------------------------
* output 1 units: P half
* ----------------------------------------------------------------------------
XP1B0A  sp10   gp     vdd    vdd  sg13_lv_pmos  w={wpu}    l={lpu}  ng=2

XP1B1A  sp11   gp     vdd    vdd  sg13_lv_pmos  w={wpu}    l={lpu}  ng=2
XP1B1B  sp11   gp     vdd    vdd  sg13_lv_pmos  w={wpu}    l={lpu}  ng=2

XP1B2A  sp12   gp     vdd    vdd  sg13_lv_pmos  w={wpu}    l={lpu}  ng=2
XP1B2B  sp12   gp     vdd    vdd  sg13_lv_pmos  w={wpu}    l={lpu}  ng=2
XP1B2C  sp12   gp     vdd    vdd  sg13_lv_pmos  w={wpu}    l={lpu}  ng=2
XP1B2D  sp12   gp     vdd    vdd  sg13_lv_pmos  w={wpu}    l={lpu}  ng=2

XP1B3A  sp13   gp     vdd    vdd  sg13_lv_pmos  w={wpu}    l={lpu}  ng=2
XP1B3B  sp13   gp     vdd    vdd  sg13_lv_pmos  w={wpu}    l={lpu}  ng=2
XP1B3C  sp13   gp     vdd    vdd  sg13_lv_pmos  w={wpu}    l={lpu}  ng=2
XP1B3D  sp13   gp     vdd    vdd  sg13_lv_pmos  w={wpu}    l={lpu}  ng=2
XP1B3E  sp13   gp     vdd    vdd  sg13_lv_pmos  w={wpu}    l={lpu}  ng=2
XP1B3F  sp13   gp     vdd    vdd  sg13_lv_pmos  w={wpu}    l={lpu}  ng=2
XP1B3G  sp13   gp     vdd    vdd  sg13_lv_pmos  w={wpu}    l={lpu}  ng=2
XP1B3H  sp13   gp     vdd    vdd  sg13_lv_pmos  w={wpu}    l={lpu}  ng=2

* ----------------------------------------------------------------------------
* output 1 units: N half
* ----------------------------------------------------------------------------
XN1B0A  sn10   gn     vss    vss  sg13_lv_nmos  w={wnu}    l={lnu}

XN1B1A  sn11   gn     vss    vss  sg13_lv_nmos  w={wnu}    l={lnu}
XN1B1B  sn11   gn     vss    vss  sg13_lv_nmos  w={wnu}    l={lnu}

XN1B2A  sn12   gn     vss    vss  sg13_lv_nmos  w={wnu}    l={lnu}
XN1B2B  sn12   gn     vss    vss  sg13_lv_nmos  w={wnu}    l={lnu}
XN1B2C  sn12   gn     vss    vss  sg13_lv_nmos  w={wnu}    l={lnu}
XN1B2D  sn12   gn     vss    vss  sg13_lv_nmos  w={wnu}    l={lnu}

XN1B3A  sn13   gn     vss    vss  sg13_lv_nmos  w={wnu}    l={lnu}
XN1B3B  sn13   gn     vss    vss  sg13_lv_nmos  w={wnu}    l={lnu}
XN1B3C  sn13   gn     vss    vss  sg13_lv_nmos  w={wnu}    l={lnu}
XN1B3D  sn13   gn     vss    vss  sg13_lv_nmos  w={wnu}    l={lnu}
XN1B3E  sn13   gn     vss    vss  sg13_lv_nmos  w={wnu}    l={lnu}
XN1B3F  sn13   gn     vss    vss  sg13_lv_nmos  w={wnu}    l={lnu}
XN1B3G  sn13   gn     vss    vss  sg13_lv_nmos  w={wnu}    l={lnu}
XN1B3H  sn13   gn     vss    vss  sg13_lv_nmos  w={wnu}    l={lnu}

* ----------------------------------------------------------------------------
* output 2 units: P half
* ----------------------------------------------------------------------------
XP2B0A  sp20   gp     vdd    vdd  sg13_lv_pmos  w={wpu}    l={lpu}  ng=2

XP2B1A  sp21   gp     vdd    vdd  sg13_lv_pmos  w={wpu}    l={lpu}  ng=2
XP2B1B  sp21   gp     vdd    vdd  sg13_lv_pmos  w={wpu}    l={lpu}  ng=2

XP2B2A  sp22   gp     vdd    vdd  sg13_lv_pmos  w={wpu}    l={lpu}  ng=2
XP2B2B  sp22   gp     vdd    vdd  sg13_lv_pmos  w={wpu}    l={lpu}  ng=2
XP2B2C  sp22   gp     vdd    vdd  sg13_lv_pmos  w={wpu}    l={lpu}  ng=2
XP2B2D  sp22   gp     vdd    vdd  sg13_lv_pmos  w={wpu}    l={lpu}  ng=2

XP2B3A  sp23   gp     vdd    vdd  sg13_lv_pmos  w={wpu}    l={lpu}  ng=2
XP2B3B  sp23   gp     vdd    vdd  sg13_lv_pmos  w={wpu}    l={lpu}  ng=2
XP2B3C  sp23   gp     vdd    vdd  sg13_lv_pmos  w={wpu}    l={lpu}  ng=2
XP2B3D  sp23   gp     vdd    vdd  sg13_lv_pmos  w={wpu}    l={lpu}  ng=2
XP2B3E  sp23   gp     vdd    vdd  sg13_lv_pmos  w={wpu}    l={lpu}  ng=2
XP2B3F  sp23   gp     vdd    vdd  sg13_lv_pmos  w={wpu}    l={lpu}  ng=2
XP2B3G  sp23   gp     vdd    vdd  sg13_lv_pmos  w={wpu}    l={lpu}  ng=2
XP2B3H  sp23   gp     vdd    vdd  sg13_lv_pmos  w={wpu}    l={lpu}  ng=2

* ----------------------------------------------------------------------------
* output 2 units: N half
* ----------------------------------------------------------------------------
XN2B0A  sn20   gn     vss    vss  sg13_lv_nmos  w={wnu}    l={lnu}

XN2B1A  sn21   gn     vss    vss  sg13_lv_nmos  w={wnu}    l={lnu}
XN2B1B  sn21   gn     vss    vss  sg13_lv_nmos  w={wnu}    l={lnu}

XN2B2A  sn22   gn     vss    vss  sg13_lv_nmos  w={wnu}    l={lnu}
XN2B2B  sn22   gn     vss    vss  sg13_lv_nmos  w={wnu}    l={lnu}
XN2B2C  sn22   gn     vss    vss  sg13_lv_nmos  w={wnu}    l={lnu}
XN2B2D  sn22   gn     vss    vss  sg13_lv_nmos  w={wnu}    l={lnu}

XN2B3A  sn23   gn     vss    vss  sg13_lv_nmos  w={wnu}    l={lnu}
XN2B3B  sn23   gn     vss    vss  sg13_lv_nmos  w={wnu}    l={lnu}
XN2B3C  sn23   gn     vss    vss  sg13_lv_nmos  w={wnu}    l={lnu}
XN2B3D  sn23   gn     vss    vss  sg13_lv_nmos  w={wnu}    l={lnu}
XN2B3E  sn23   gn     vss    vss  sg13_lv_nmos  w={wnu}    l={lnu}
XN2B3F  sn23   gn     vss    vss  sg13_lv_nmos  w={wnu}    l={lnu}
XN2B3G  sn23   gn     vss    vss  sg13_lv_nmos  w={wnu}    l={lnu}
XN2B3H  sn23   gn     vss    vss  sg13_lv_nmos  w={wnu}    l={lnu}

* ----------------------------------------------------------------------------
* output 1 bits: P cascode, switch, keeper, N cascode, switch, dump
* ----------------------------------------------------------------------------
* An off bit keeps its units running: the P half drains into its keeper and
* the N half is fed by its dump. The gate load then does not move with the
* code, and each off switch sees Vgs near -VCM instead of 0, which keeps its
* leakage at pA level at fast and 70 C. Each P keeper has one copy per unit
* of its bit, so an off bit's cascode drain sits at the same level for every
* bit.
XPC1B0  dp10   vcp    sp10   vdd  sg13_lv_pmos  w={wcp}   l={lcp}   m=1
XSP1B0  dp10   b0     z1     vss  sg13_lv_nmos  w={wsw}   l={lsw}   m=1
XKP1B0  vss    b0     dp10   vdd  sg13_lv_pmos  w={wkp}   l={lkp}   m=1
XNC1B0  dn10   vcn    sn10   vss  sg13_lv_nmos  w={wcn}   l={lcn}   m=1
XSN1B0  z1     b0     dn10   vss  sg13_lv_nmos  w={wsw}   l={lsw}   m=1
XKN1B0  dn10   b0     vdd    vdd  sg13_lv_pmos  w={wkn}   l={lkn}

XPC1B1  dp11   vcp    sp11   vdd  sg13_lv_pmos  w={wcp}   l={lcp}   m=2
XSP1B1  dp11   b1     z1     vss  sg13_lv_nmos  w={wsw}   l={lsw}   m=2
XKP1B1  vss    b1     dp11   vdd  sg13_lv_pmos  w={wkp}   l={lkp}   m=2
XNC1B1  dn11   vcn    sn11   vss  sg13_lv_nmos  w={wcn}   l={lcn}   m=2
XSN1B1  z1     b1     dn11   vss  sg13_lv_nmos  w={wsw}   l={lsw}   m=2
XKN1B1  dn11   b1     vdd    vdd  sg13_lv_pmos  w={wkn}   l={lkn}

XPC1B2  dp12   vcp    sp12   vdd  sg13_lv_pmos  w={wcp}   l={lcp}   m=4
XSP1B2  dp12   b2     z1     vss  sg13_lv_nmos  w={wsw}   l={lsw}   m=4
XKP1B2  vss    b2     dp12   vdd  sg13_lv_pmos  w={wkp}   l={lkp}   m=4
XNC1B2  dn12   vcn    sn12   vss  sg13_lv_nmos  w={wcn}   l={lcn}   m=4
XSN1B2  z1     b2     dn12   vss  sg13_lv_nmos  w={wsw}   l={lsw}   m=4
XKN1B2  dn12   b2     vdd    vdd  sg13_lv_pmos  w={wkn}   l={lkn}

XPC1B3  dp13   vcp    sp13   vdd  sg13_lv_pmos  w={wcp}   l={lcp}   m=8
XSP1B3  dp13   b3     z1     vss  sg13_lv_nmos  w={wsw}   l={lsw}   m=8
XKP1B3  vss    b3     dp13   vdd  sg13_lv_pmos  w={wkp}   l={lkp}   m=8
XNC1B3  dn13   vcn    sn13   vss  sg13_lv_nmos  w={wcn}   l={lcn}   m=8
XSN1B3  z1     b3     dn13   vss  sg13_lv_nmos  w={wsw}   l={lsw}   m=8
XKN1B3  dn13   b3     vdd    vdd  sg13_lv_pmos  w={wkn}   l={lkn}

* ----------------------------------------------------------------------------
* output 2 bits: P half to zp2, N half to zn2
* ----------------------------------------------------------------------------
XPC2B0  dp20   vcp    sp20   vdd  sg13_lv_pmos  w={wcp}   l={lcp}   m=1
XSP2B0  dp20   b0     zp2    vss  sg13_lv_nmos  w={wsw}   l={lsw}   m=1
XKP2B0  vss    b0     dp20   vdd  sg13_lv_pmos  w={wkp}   l={lkp}   m=1
XNC2B0  dn20   vcn    sn20   vss  sg13_lv_nmos  w={wcn}   l={lcn}   m=1
XSN2B0  zn2    b0     dn20   vss  sg13_lv_nmos  w={wsw}   l={lsw}   m=1
XKN2B0  dn20   b0     vdd    vdd  sg13_lv_pmos  w={wkn}   l={lkn}

XPC2B1  dp21   vcp    sp21   vdd  sg13_lv_pmos  w={wcp}   l={lcp}   m=2
XSP2B1  dp21   b1     zp2    vss  sg13_lv_nmos  w={wsw}   l={lsw}   m=2
XKP2B1  vss    b1     dp21   vdd  sg13_lv_pmos  w={wkp}   l={lkp}   m=2
XNC2B1  dn21   vcn    sn21   vss  sg13_lv_nmos  w={wcn}   l={lcn}   m=2
XSN2B1  zn2    b1     dn21   vss  sg13_lv_nmos  w={wsw}   l={lsw}   m=2
XKN2B1  dn21   b1     vdd    vdd  sg13_lv_pmos  w={wkn}   l={lkn}

XPC2B2  dp22   vcp    sp22   vdd  sg13_lv_pmos  w={wcp}   l={lcp}   m=4
XSP2B2  dp22   b2     zp2    vss  sg13_lv_nmos  w={wsw}   l={lsw}   m=4
XKP2B2  vss    b2     dp22   vdd  sg13_lv_pmos  w={wkp}   l={lkp}   m=4
XNC2B2  dn22   vcn    sn22   vss  sg13_lv_nmos  w={wcn}   l={lcn}   m=4
XSN2B2  zn2    b2     dn22   vss  sg13_lv_nmos  w={wsw}   l={lsw}   m=4
XKN2B2  dn22   b2     vdd    vdd  sg13_lv_pmos  w={wkn}   l={lkn}

XPC2B3  dp23   vcp    sp23   vdd  sg13_lv_pmos  w={wcp}   l={lcp}   m=8
XSP2B3  dp23   b3     zp2    vss  sg13_lv_nmos  w={wsw}   l={lsw}   m=8
XKP2B3  vss    b3     dp23   vdd  sg13_lv_pmos  w={wkp}   l={lkp}   m=8
XNC2B3  dn23   vcn    sn23   vss  sg13_lv_nmos  w={wcn}   l={lcn}   m=8
XSN2B3  zn2    b3     dn23   vss  sg13_lv_nmos  w={wsw}   l={lsw}   m=8
XKN2B3  dn23   b3     vdd    vdd  sg13_lv_pmos  w={wkn}   l={lkn}

.ends csn
