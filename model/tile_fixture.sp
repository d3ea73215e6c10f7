* ============================================================================
* tile_fixture.sp  the closed model tile in its bench pins and loads
* ============================================================================
* The including deck adds the instance lines cv1_model to cv4_model and
* loads the compiled dpccii model.
.include model/biquad.sp
.include benches/tile_bench.sp

* The model tile has no start-up hold, so its gate probe reads 0 V.
Vhold hold 0  0
