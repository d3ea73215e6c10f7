* ============================================================================
* codes.sp  f0 of the tile for N = 1 to 15
* ============================================================================
.param n = 1
.include benches/tile_fixture.sp

Vdd   vdd  0  {vdd}
Iin   vcm  src  dc 0 ac 1

* The start-up hold must be off at every code's operating point, as in the
* bode bench, so the largest gate voltage over the codes is printed. The
* const plot keeps it across destroy.
.option method=gear reltol=1e-4
.control
setplot const
let hold_max = 0
foreach code 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  alterparam n = $code
  reset
  op
  let hop = abs(v(hold)) * 1e3
  set opplot = $curplot
  setplot const
  let hop = {$opplot}.hop
  if hop > hold_max
    let hold_max = hop
  end
  ac dec 50 10 100meg
  write codes_{$code}.raw i(vin) i(vlp) i(vbp) i(vhp)
  destroy all
end
echo "hold_op_mv = $&hold_max"
.endc
.end
