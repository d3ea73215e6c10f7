* ============================================================================
* tile_bench.sp  the closed tile's instance in its bench pins and loads
* ============================================================================
* The including fixture brings the tile's circuit, transistors or model.
.include benches/tile_pins.sp

XT in lp bp hp br ap nf3 nf2 nf1 nf0 nd3 nd2 nd1 nd0 vcm iref vdd 0  biquad

* ----------------------------------------------------------------------------
* operating point start
* ----------------------------------------------------------------------------
* V1 and V2 have no DC path but the loop. From 0 V the solver needs gmin
* stepping at every code, and at N = 10, N0 = 8 and slow it failed, so
* ngspice fell back silently to a 10 us transient and read a start-up
* snapshot drawing 418 uA as the operating point. That snapshot is no
* second state: a supply ramp starts into the normal state, and a transient
* from the snapshot returns to it within 100 us. The nodesets start V1 and
* V2 at VCM, where the loop holds them, and Newton then converges directly.
.nodeset v(xt.xo.v1)={vdd/2} v(xt.xo.v2)={vdd/2}
