* ============================================================================
* hold.sp  start-up hold of the integrating nodes at VCM
* ============================================================================
* Cs carries ds up with the supply, so r is high and both gates tie V1 and
* V2 to VCM. Once the bias runs, qs discharges Cs, and r falls when ds
* crosses I1's threshold, Cs (VDD - Vth) / qs after the bias starts. qs
* follows UT/Rb, so the hold lasts longest at slow, where the followers
* settle slowest. After release ds sits at vss and neither inverter draws
* more than leakage.
.subckt hold v1 v2 vcm qs vdd vss

* ----------------------------------------------------------------------------
* delay
* ----------------------------------------------------------------------------
XCS   ds    vdd             cap_cmim      w=36.5u l=36.5u       $ 2 pF, top plate on ds
XMD   qs    qs     vss  vss sg13_lv_nmos  w=1u    l=8u          $ qs diode
XMS   ds    qs     vss  vss sg13_lv_nmos  w=1u    l=8u          $ sink, discharges Cs

* ----------------------------------------------------------------------------
* gate drive
* ----------------------------------------------------------------------------
* I1 is long, because ds crosses its threshold slowly and a short inverter
* would draw microamps for several microseconds.
XI1N  rn    ds     vss  vss sg13_lv_nmos  w=0.5u  l=4u          $ I1, long
XI1P  rn    ds     vdd  vdd sg13_lv_pmos  w=0.5u  l=4u
XI2N  r     rn     vss  vss sg13_lv_nmos  w=0.5u  l=0.5u        $ I2
XI2P  r     rn     vdd  vdd sg13_lv_pmos  w=1u    l=0.5u

* ----------------------------------------------------------------------------
* hold switches
* ----------------------------------------------------------------------------
XS1N  v1    r      vcm  vss sg13_lv_nmos  w=2u    l=0.5u        $ V1 to VCM
XS1P  v1    rn     vcm  vdd sg13_lv_pmos  w=4u    l=0.5u
XS2N  v2    r      vcm  vss sg13_lv_nmos  w=2u    l=0.5u        $ V2 to VCM
XS2P  v2    rn     vcm  vdd sg13_lv_pmos  w=4u    l=0.5u

* ----------------------------------------------------------------------------
* wire load estimate
* ----------------------------------------------------------------------------
Cw1   ds    vss  5f
Cw2   r     vss  5f
Cw3   rn    vss  5f
.ends hold
