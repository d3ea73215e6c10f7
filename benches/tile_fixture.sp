* ============================================================================
* tile_fixture.sp  the closed transistor tile in its bench pins and loads
* ============================================================================
.include circuits/biquad.sp
.include circuits/dpr.sp
.include benches/tile_bench.sp
