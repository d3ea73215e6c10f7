* ============================================================================
* bode.sp  tile frequency response of the five outputs
* ============================================================================
.include benches/tile_fixture.sp

Vdd   vdd  0  {vdd}
Iin   vcm  src  dc 0 ac 1

* The start-up hold must be off at the operating point. If the operating
* point fails, ngspice falls back to a short transient from rest, where the
* hold is still engaged and ties V1 and V2 to VCM, so the gate is printed.
.option method=gear reltol=1e-4
.control
op
let hold_mv = v(hold) * 1e3
echo "hold_op_mv = $&hold_mv"
ac dec 50 10 100meg
write bode.raw i(vin) i(vlp) i(vbp) i(vhp) i(vbr) i(vap)
.endc
.end
