* ============================================================================
* tile_fixture.sp  the closed tile in its bench pins and loads
* ============================================================================
.include benches/tile_pins.sp

XT in lp bp hp br ap nf3 nf2 nf1 nf0 nd3 nd2 nd1 nd0 vcm iref vdd 0  biquad
