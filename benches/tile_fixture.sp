* ============================================================================
* tile_fixture.sp  the closed transistor tile in its bench pins and loads
* ============================================================================
.include circuits/biquad.sp
.include circuits/dpr.sp
.include benches/tile_bench.sp

* ----------------------------------------------------------------------------
* operating point start, X nodes
* ----------------------------------------------------------------------------
* X2 to X4 sit at VCM at DC, as V1, V2, IN and the outputs do (bench pins).
.nodeset v(xt.x2)={vdd/2} v(xt.x3)={vdd/2} v(xt.x4)={vdd/2}

* ----------------------------------------------------------------------------
* start-up hold gate probe
* ----------------------------------------------------------------------------
* Every bench on this fixture reads hold, at its operating points or over
* its run. The model tile's fixture ties hold to 0 V, since that tile has
* no hold.
Ehold hold 0  xt.xo.xh.r 0  1
