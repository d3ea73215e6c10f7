* ============================================================================
* zinv.sp  class-AB current inverter for the damping copy
* ============================================================================
* zp takes the P-half current that the conveyor sources, zn the N-half
* current that it sinks. out delivers the difference with inverted sign.
*
* Both mirrors are self-cascoded, as the tail mirrors are. The diode sits near
* 0.3 V and out at VCM, and this kit's long NMOS moves 3 to 7% per 0.1 V of
* drain voltage in weak inversion, so a plain mirror copied 10% high. The wide
* upper devices hold both lower drains at the same level.

.subckt zinv zp zn out vdd vss

* ----------------------------------------------------------------------------
* P half: NMOS unity mirror
* ----------------------------------------------------------------------------
XMN1  mn1  zp   vss  vss  sg13_lv_nmos  w=4u   l=8u    $ diode side
XMN1C zp   zp   mn1  vss  sg13_lv_nmos  w=32u  l=8u    $ diode side cascode
XMN2  mn2  zp   vss  vss  sg13_lv_nmos  w=4u   l=8u    $ output side
XMN2C out  zp   mn2  vss  sg13_lv_nmos  w=32u  l=8u    $ output side cascode

* ----------------------------------------------------------------------------
* N half: PMOS unity mirror
* ----------------------------------------------------------------------------
XMP1  mp1  zn   vdd  vdd  sg13_lv_pmos  w=4u   l=6u    $ diode side
XMP1C zn   zn   mp1  vdd  sg13_lv_pmos  w=32u  l=6u    $ diode side cascode
XMP2  mp2  zn   vdd  vdd  sg13_lv_pmos  w=4u   l=6u    $ output side
XMP2C out  zn   mp2  vdd  sg13_lv_pmos  w=32u  l=6u    $ output side cascode

* ----------------------------------------------------------------------------
* wire load estimate
* ----------------------------------------------------------------------------
Cw1   zp   vss  5f
Cw2   zn   vss  5f
Cw3   out  vss  5f
Cw4   mn1  vss  2f
Cw5   mn2  vss  2f
Cw6   mp1  vss  2f
Cw7   mp2  vss  2f

.ends zinv
