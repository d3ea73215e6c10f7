* ============================================================================
* power.sp  supply current and start-up after a supply ramp
* ============================================================================
.include benches/tile_fixture.sp

Vdd   vdd  0  pwl(0 0 10u {vdd})
Iin   vcm  src  dc 0

* The post step averages the last tenth of the run and fails while the
* current still drifts there, so 600 us holds a settling time up to 540 us.
.option method=gear reltol=1e-4
.control
tran 0.1u 600u 0 0.5u
write power.raw i(vdd) v(vdd) v(hold)

* low-pass DC current at zero input, out of the lp pin
let lp_end = i(vlp)[length(i(vlp))-1] * 1e9
echo "lp_dc_na = $&lp_end"
.endc
.end
