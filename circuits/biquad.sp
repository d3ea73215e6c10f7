* ============================================================================
* biquad.sp  lontar-biquad current-mode filter tile
* ============================================================================
* Two-integrator loop of four conveyors. f0 = N/(15 R C), Q = (N/N0)(Rd/R).
* Currents count out of a Z port or into in. biquad_open brings each
* follower's X node and feedback gate out apart, so that the loop bench can
* break one loop at a time in the whole tile. biquad joins them.

.subckt biquad_open in lp bp hp br ap nf3 nf2 nf1 nf0 nd3 nd2 nd1 nd0 vcm iref
+ xf1 x2 xf2 x3 xf3 x4 xf4 vdd vss

* ----------------------------------------------------------------------------
* bias
* ----------------------------------------------------------------------------
XB   iref nf3 nf2 nf1 nf0 nd3 nd2 nd1 nd0 t1 t2 t3 t4 q1 q2 q3 q4 qs vdd vss  bias_tile
+    lsb_t1=0.5 lsb_t23=0.5 lsb_t4=0.4   $ 0.06 uA per step at tt, CV4 0.048

* ----------------------------------------------------------------------------
* CV1, summing conveyor
* ----------------------------------------------------------------------------
* h = -(i_in + i_lp + i_d) leaves each of the four copies.
XCV1 vcm in xf1 v1 hp br ap t1 q1 vdd vss  summer
* Rt sets the summer's X-node pole against its loop gain. The drawn Z ports
* put about 1.3 pF on X1, not the 0.5 pF of the budget, so Rt = R/2 left the
* pole near fu and the margin at 47 deg. At 0.35 R it sits 1.4 times higher.
XRt  in vcm vss  rhigh w=0.5u l=5.675u               $ Rt = 0.35 R, 18.6 kohm
* C trims f0 without moving Rz's lead, which scales as N Rz/R. 20.9 pF
* centres f0(1) between 6.5 kHz at slow and 16 kHz at fast.
XC1  c1 vcm      cap_cmim w=118.1u l=118.1u          $ 20.9 pF, top plate on V1
* Rz's phase lead cancels the summer's lag, whose fu is fixed, at every code, and
* most of the excess damping of the loop, so no band-pass tap is needed. BP
* carries Rz1's lead but not Rz2's, so at Q = 15 the lead is split between
* the two for a flat BP phase at f0. Their sum and Rd hold 1/Q - N0/N near
* zero at tt at both (8, 8) and (15, 1) with CL1 on gp3.
XRz1 v1 c1 vss   rhigh w=1u l=2.957u                 $ 4.63 kohm, zero near 1.6 MHz

* ----------------------------------------------------------------------------
* CV2, first integrator driver
* ----------------------------------------------------------------------------
XCV2 v1 x2 xf2 v2 bp bp nf3 nf2 nf1 nf0 gp2 gn2 t2 q2 vdd vss  ccii
XR2  x2 vcm vss  rhigh w=0.5u l=16.31u               $ R, 53.1 kohm
XC2  c2 vcm      cap_cmim w=118.1u l=118.1u          $ 20.9 pF, top plate on V2
XRz2 v2 c2 vss   rhigh w=1u l=2.292u                 $ 3.59 kohm

* ----------------------------------------------------------------------------
* CV3, second integrator driver
* ----------------------------------------------------------------------------
XCV3 v2 x3 xf3 lp in in nf3 nf2 nf1 nf0 gp3 gn3 t3 q3 vdd vss  ccii
XR3  x3 vcm vss  rhigh w=0.5u l=16.31u               $ R, 53.1 kohm

* BR and AP copies of i_lp
* h reaches BR and AP with the summer's lag, about 2.4 deg at 141 kHz, and
* i_lp without it, so at Q = 15 the notch filled to 0.53 of the input. The
* gate resistors give the copies the same lag with the copies' gate
* capacitance, and both the lag and the summer's fu scale with rhigh.
XRQ3 gp3 gq3 vss rhigh w=1u l=9.58u                  $ 15.0 kohm, P gates
XRR3 gn3 gr3 vss rhigh w=1u l=6.39u                  $ 10.0 kohm, N gates, more area
XCP3 gq3 gr3 br ap ap nf3 nf2 nf1 nf0 vdd vss  csn

* HP lead
* HP = h has no i_lp copy to lag, so its lag is cancelled by a lead instead.
* gp3 carries -i_lp/gm, so CL1 adds -s CL1 i_lp/gm to HP, which near f0
* matches the summer's missing (1 - L) i_lp at N = 15. It loads gp3, which
* slows CV3 and takes 0.012 from 1/Q at every code, so Rz1, Rz2 and Rd
* were re-centred with it.
XCL1 gp3 hp       cap_cmim w=38.3u l=38.3u           $ 2.2 pF, top plate on gp3

* ----------------------------------------------------------------------------
* CV4, damping
* ----------------------------------------------------------------------------
XCV4 v1 x4 xf4 in ap nd3 nd2 nd1 nd0 t4 q4 vcm vdd vss  dpr_open

* ----------------------------------------------------------------------------
* start-up hold
* ----------------------------------------------------------------------------
* During the supply ramp the follower tails come up after the class-AB bias,
* the X nodes run to the rail and CV2's Z copy charged C2 184 mV off VCM at
* N = 1, which the real pole at f0 Q then took 700 us to remove. The hold
* keeps V1 and V2 at VCM until the bias has settled.
XH   v1 v2 vcm qs vdd vss  hold

* ----------------------------------------------------------------------------
* wire load estimate
* ----------------------------------------------------------------------------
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
Cw11 gp3 vss 5f                                      $ to the gate resistors and CL1
Cw12 gn3 vss 5f
Cw13 gq3 vss 5f                                      $ gates to the BR and AP copies
Cw14 gr3 vss 5f

.ends biquad_open

* ----------------------------------------------------------------------------
* tile, every follower loop closed
* ----------------------------------------------------------------------------
.subckt biquad in lp bp hp br ap nf3 nf2 nf1 nf0 nd3 nd2 nd1 nd0 vcm iref vdd vss
XO   in lp bp hp br ap nf3 nf2 nf1 nf0 nd3 nd2 nd1 nd0 vcm iref
+    in x2 x2 x3 x3 x4 x4 vdd vss  biquad_open
.ends biquad
