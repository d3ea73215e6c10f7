* ============================================================================
* zinv.sp  class-AB current inverter for the damping copy
* ============================================================================
* zp takes the P-half current that the conveyor sources, zn the N-half
* current that it sinks. out delivers the difference with inverted sign.

.subckt zinv zp zn out vdd vss

* ----------------------------------------------------------------------------
* P half: NMOS unity mirror
* ----------------------------------------------------------------------------
XMN1 zp   zp  vss vss sg13_lv_nmos w=4u l=8u     $ diode, weak inversion to 1 uA
XMN2 out  zp  vss vss sg13_lv_nmos w=4u l=8u     $ sinks the P-half copy

* ----------------------------------------------------------------------------
* N half: PMOS unity mirror
* ----------------------------------------------------------------------------
XMP1 zn   zn  vdd vdd sg13_lv_pmos w=4u l=6u     $ diode
XMP2 out  zn  vdd vdd sg13_lv_pmos w=4u l=6u     $ sources the N-half copy

* ----------------------------------------------------------------------------
* wire load estimate
* ----------------------------------------------------------------------------
Cw1 zp  vss 5f
Cw2 zn  vss 5f
Cw3 out vss 5f

.ends zinv
