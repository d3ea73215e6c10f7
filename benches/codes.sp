* ============================================================================
* codes.sp  f0 of the tile for N = 1 to 15
* ============================================================================
.param n = 1
.include benches/tile_fixture.sp

Vdd   vdd  0  {vdd}
Iin   vcm  src  dc 0 ac 1

.option method=gear reltol=1e-4
.control
foreach code 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  alterparam n = $code
  reset
  ac dec 50 10 100meg
  write codes_{$code}.raw i(vin) i(vlp) i(vbp) i(vhp)
  destroy all
end
.endc
.end
