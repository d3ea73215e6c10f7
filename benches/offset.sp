* ============================================================================
* offset.sp  summer offset and DC levels at zero input
* ============================================================================
.include benches/tile_fixture.sp

Vdd   vdd  0    {vdd}
Iin   vcm  src  dc 0

* ----------------------------------------------------------------------------
* operating point
* ----------------------------------------------------------------------------
* The summer's X is the input node and its Y is vcm, so v(in) - v(vcm) is
* the summer's offset. Rt turns it into a current that the loop cancels
* through LP, which shifts V2 by N0/N times its share. The start-up hold's
* gate is printed, since an operating point from ngspice's transient fallback
* leaves the hold engaged.
.control
op
let vos_mv  = (v(in) - v(vcm)) * 1e3
let v2_mv   = (v(xt.xo.v2) - v(vcm)) * 1e3
let lpdc_na = i(vlp) * 1e9
let hold_mv = v(hold) * 1e3
echo "summer_offset_mv = $&vos_mv"
echo "v2_offset_mv = $&v2_mv"
echo "lp_dc_na = $&lpdc_na"
echo "hold_op_mv = $&hold_mv"
.endc
.end
