* ============================================================================
* startup_ramp.sp  start-up from a slow supply ramp and from zero state
* ============================================================================
.include benches/tile_fixture.sp

Vdd   vdd  0  pwl(0 0 1m {vdd})
Iin   vcm  src  dc 0

* ----------------------------------------------------------------------------
* figures of each run
* ----------------------------------------------------------------------------
* idd is the time-weighted mean over the last tenth of the run, as in the
* power bench. settle is the last time the current lies outside 1% of idd,
* counted from the ramp's end, and drift is twice the difference of the
* window's two halves, the change of a straight line over the window, taken
* as a magnitude. Own rows hold the drift at most 0.25%, so that a run too
* short to settle fails instead of giving a settling time.
.option method=gear reltol=1e-4
.control

* ----------------------------------------------------------------------------
* run 1: supply ramp of 1 ms
* ----------------------------------------------------------------------------
tran 0.1u 2m 0 0.5u
write startup_ramp.raw i(vdd)
let ia = -i(vdd)
meas tran iw  avg ia from=1.8m  to=2m
meas tran iw1 avg ia from=1.8m  to=1.9m
meas tran iw2 avg ia from=1.9m  to=2m
let err    = abs(ia - iw) / iw
let tout   = vecmax((err gt 0.01) * (time gt 1e-3) * time)
let settle = (tout - 1e-3) * (tout gt 1e-3) * 1e6
let idd    = iw * 1e6
let drift  = abs(2 * (iw2 - iw1) / iw * 100)
let lpdc   = i(vlp)[length(i(vlp))-1] * 1e9
let rend   = v(hold)[length(v(hold))-1] * 1e3
let vhi    = v(vdd)[length(v(vdd))-1]
set vh = "$&vhi"
echo "idd_ramp_ua = $&idd"
echo "settle_ramp_us = $&settle"
echo "drift_ramp_pct = $&drift"
echo "lp_dc_ramp_na = $&lpdc"
echo "hold_end_ramp_mv = $&rend"

* ----------------------------------------------------------------------------
* run 2: full supply from t = 0, every node at 0 V
* ----------------------------------------------------------------------------
* uic skips the operating point, so the nodesets of the fixture do not act
* and every capacitor starts empty. The supply steps to VDD at t = 0.
alter @vdd[pwl] = [ 0 $vh 2m $vh ]
tran 0.1u 2m 0 0.5u uic
write startup_zero.raw i(vdd)
let ib = -i(vdd)
meas tran jw  avg ib from=1.8m  to=2m
meas tran jw1 avg ib from=1.8m  to=1.9m
meas tran jw2 avg ib from=1.9m  to=2m
let err    = abs(ib - jw) / jw
let tout   = vecmax((err gt 0.01) * time)
let settle = tout * 1e6
let idd    = jw * 1e6
let drift  = abs(2 * (jw2 - jw1) / jw * 100)
let lpdc   = i(vlp)[length(i(vlp))-1] * 1e9
let rend   = v(hold)[length(v(hold))-1] * 1e3
echo "idd_zero_ua = $&idd"
echo "settle_zero_us = $&settle"
echo "drift_zero_pct = $&drift"
echo "lp_dc_zero_na = $&lpdc"
echo "hold_end_zero_mv = $&rend"
.endc
.end
