* ============================================================================
* biquad.sp  lontar-biquad tile on the conveyor model
* ============================================================================
* The transistor tile's loop, R, C and wire loads, with each conveyor a
* dpccii instance. The command bench meas.model writes the instances as the
* subcircuits cv1_model to cv4_model, one dpccii each, with this corner's
* parameters. A model pin list reads
*   y x z1 z2 z3 z4 b3 b2 b1 b0 t3 t2 t1 t0 ref vdd vss
* with the CSN code on b and the tail code on t, T = (N(b) + N(t))/2.

* ----------------------------------------------------------------------------
* damping conveyor: CV4, Rd and the inverted copy
* ----------------------------------------------------------------------------
* The inverter is the model's z2 weight, negative, taken through zinv.
.subckt dpr_model y x z ap b3 b2 b1 b0 t3 t2 t1 t0 vcm vdd vss
XCV  y x z ap vcm vcm b3 b2 b1 b0 t3 t2 t1 t0 vcm vdd vss  cv4_model
XRd  x vcm vss  rhigh w=0.5u l=15.88u                $ Rd, 51.8 kohm

* wire load estimate
Cwx  x  vss 20f
Cwz  z  vss 10f
.ends dpr_model

* ----------------------------------------------------------------------------
* tile
* ----------------------------------------------------------------------------
.subckt biquad_model in lp bp hp br ap nf3 nf2 nf1 nf0 nd3 nd2 nd1 nd0 vcm iref
+ vdd vss

* The model holds the bias in its parameters: IREF only needs a DC path.
RIREF iref vss 100k

* CV1, summing conveyor, fixed code and tail
XCV1 vcm in v1 hp br ap vdd vdd vdd vdd vdd vdd vdd vdd vcm vdd vss  cv1_model
XRt  in vcm vss  rhigh w=0.5u l=5.675u               $ Rt = 0.35 R, 18.6 kohm
XC1  c1 vcm      cap_cmim w=118.1u l=118.1u          $ 20.9 pF, top plate on V1
XRz1 v1 c1 vss   rhigh w=1u l=2.957u                 $ 4.63 kohm

* CV2, first integrator driver; z1 is V2, z2 carries both halves to BP
XCV2 v1 x2 v2 bp vcm vcm nf3 nf2 nf1 nf0 nf3 nf2 nf1 nf0 vcm vdd vss  cv2_model
XR2  x2 vcm vss  rhigh w=0.5u l=16.31u               $ R, 53.1 kohm
XC2  c2 vcm      cap_cmim w=118.1u l=118.1u          $ 20.9 pF, top plate on V2
XRz2 v2 c2 vss   rhigh w=1u l=2.292u                 $ 3.59 kohm

* CV3, second integrator driver; z3 and z4 are the small CSN's BR and AP
XCV3 v2 x3 lp in br ap nf3 nf2 nf1 nf0 nf3 nf2 nf1 nf0 vcm vdd vss  cv3_model
XR3  x3 vcm vss  rhigh w=0.5u l=16.31u               $ R, 53.1 kohm

* CV4, damping, CSN on N0 and tail on (N + N0)/2
XCV4 v1 x4 in ap nd3 nd2 nd1 nd0 nf3 nf2 nf1 nf0 vcm vdd vss  dpr_model

* wire load estimate, as in the transistor tile. The loads on CV3's gates
* (Cw11 to Cw14, the copies' gate resistors and CL1) and on CV4's gp (CA)
* are inside those conveyors' parameters. CL1's and CA's currents into HP
* and AP are not modelled, so the model's HP and AP lack their leads.
Cw1  in  vss 60f
Cw2  v1  vss 40f
Cw3  v2  vss 40f
Cw4  x2  vss 20f
Cw5  x3  vss 20f
Cw6  lp  vss 20f
Cw7  bp  vss 20f
Cw8  hp  vss 20f
Cw9  br  vss 30f
Cw10 ap  vss 40f
.ends biquad_model

* ----------------------------------------------------------------------------
* tile, same ports as the transistor tile
* ----------------------------------------------------------------------------
* XO keeps the transistor tile's hierarchy, so the fixture's nodesets on
* xt.xo.v1 and xt.xo.v2 find their nodes.
.subckt biquad in lp bp hp br ap nf3 nf2 nf1 nf0 nd3 nd2 nd1 nd0 vcm iref vdd vss
XO   in lp bp hp br ap nf3 nf2 nf1 nf0 nd3 nd2 nd1 nd0 vcm iref vdd vss
+    biquad_model
.ends biquad
