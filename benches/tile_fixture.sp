* ============================================================================
* tile_fixture.sp  the closed transistor tile in its bench pins and loads
* ============================================================================
.include circuits/biquad.sp
.include circuits/dpr.sp
.include benches/tile_bench.sp

* ----------------------------------------------------------------------------
* start-up hold gate probe
* ----------------------------------------------------------------------------
* The bode and offset benches read hold at the operating point, the power
* and startup_ramp benches over the run. The model tile's fixture ties hold
* to 0 V, since that tile has no hold.
Ehold hold 0  xt.xo.xh.r 0  1

