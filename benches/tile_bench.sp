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
* V2 at VCM, where the loop holds them.
* Gmin stepping still runs, and the start only steers its path. With V1 and
* V2 alone it failed at other codes and samples (design failures, F28, F38
* and F39), and the transient fallback then leaves the start-up hold
* engaged. IN and the outputs also sit at VCM at DC, and the transistor
* tile's fixture adds its X nodes, which the model tile does not have.
.nodeset v(xt.xo.v1)={vdd/2} v(xt.xo.v2)={vdd/2} v(in)={vdd/2}
.nodeset v(lp)={vdd/2} v(bp)={vdd/2} v(hp)={vdd/2} v(br)={vdd/2} v(ap)={vdd/2}
