* ============================================================================
* thd.sp  low-pass distortion at f0/5, 100 nA peak
* ============================================================================
.include benches/tile_fixture.sp

Vdd   vdd  0  {vdd}
Iin   vcm  src  dc 0 ac 1 sin(0 100n 10k)

.option method=gear reltol=1e-4
.control
* f0 from the band-pass edges sets the test tone
ac dec 50 100 10meg
let bpmag = abs(i(vbp)/i(vin))
let thr   = vecmax(bpmag)/sqrt(2)
meas ac flo when bpmag=$&thr rise=1
meas ac fhi when bpmag=$&thr fall=last
let ftone = sqrt(flo*fhi)/5
let tstep = 1/(ftone*400)
let tstop = 10/ftone
alter @iin[sin] = [ 0 100n $&ftone ]
tran $&tstep $&tstop 0 $&tstep
write thd.raw i(vin) i(vlp)

* start-up hold off from the operating point on
let hold_mv = vecmax(abs(v(hold))) * 1e3
echo "hold_max_mv = $&hold_mv"
.endc
.end
