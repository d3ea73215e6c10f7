* ============================================================================
* bode.sp  tile frequency response of the five outputs
* ============================================================================
.include benches/tile_fixture.sp

Vdd   vdd  0  {vdd}
Iin   vcm  src  dc 0 ac 1

.option method=gear reltol=1e-4
.control
ac dec 50 10 100meg
write bode.raw i(vin) i(vlp) i(vbp) i(vhp) i(vbr) i(vap)
.endc
.end
