.. ==========================================================================
.. design_review.rst  findings against the plan and their coverage
.. ==========================================================================

=============================
lontar-biquad design review
=============================

1 Scope
=======

The plan was reviewed three times by reviewers who had no part in it and
were given only the requirements and the plan. Each finding below names its
failing case, its severity, the fix or the reason for none, and the test or
run that covers it. Results quote the whole sign-off run named in section 5
unless another run is named. A case whose cover is not built yet says so.

2 First review of the plan
==========================

The first review produced findings DR-1 to DR-11. The table gives each one
with its cover in this project.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - id
     - severity
     - failing case
     - fix
     - test or run, result
   * - DR-1
     - serious
     - HP, BR and AP pass through the summer's current transfer. With the
       follower at 2 MHz at fast the worst output error reached 0.61.
     - Follower bandwidth held at a fixed multiple of f0. A phase-lead resistor
       in series with each integrating capacitor replaced the planned
       band-pass tap (section 5).
     - bode at every corner (row function, 0.115 to 0.139) and at the four
       code extremes at tt (row function_codes, 0.031 to 0.101), each
       output's error printed. Test ``test_biquad.py`` checks an HP with a
       2 MHz pole against its analytic error.
   * - DR-2
     - serious
     - The summer's X node carries the source and two feedback Z ports, so
       its margin fell to 46 to 48 deg.
     - Summer of its own with Rt = R/2, bench source of 1 Mohm.
     - loop (row stability_summer) with Rt, the source, CV3's feedback
       output and CV4's damping output on X: 70.4, 73.4 and 70.2 deg at tt,
       slow and fast.
   * - DR-3
     - serious
     - Bias from IREF alone makes fu rise 3.1 times from fast to slow while
       the X pole falls.
     - All bias currents are n UT ln 8 / Rb with Rb of rhigh.
     - loop and bode at slow and fast. The bias outputs track UT/Rb: a tail
       at code 15 is 0.685 and 1.686 times its tt value at slow and fast
       (design bias runs).
   * - DR-4
     - moderate
     - fu budgeted at N = 8 while codes reach 15.
     - Tails of CV2 and CV3 follow N, CV4's follows N0.
     - bode at (15, 8) and (15, 15) at tt, row function_codes: Q 1.914
       and 1.003, errors 0.101 and 0.084.
   * - DR-5
     - serious
     - Z-port loss amplified by N0/N raises f0(1).
     - Cascoded units for rz of about 1 Gohm a unit pair at tt.
     - codes at every corner (row code_linearity, 1.021 to 1.029). The
       low-pass DC gain at (1, 15) is 0.80 at tt, which points to a loss
       near 90 Mohm on V2. Open, see RV-6.
   * - DR-6
     - moderate
     - A -90 deg search for f0 passes a swapped LP and HP.
     - f0 from the band-pass edges, Q from their spacing.
     - ``test_biquad.py``: both signs at Q = 0.1125 and 1, a swapped LP and
       HP that must fail.
   * - DR-7
     - serious
     - A 30-sample estimate of bit 0's weight exceeds 4% too often.
     - Unit area for a true 3 sigma of 3% or less, weights as small-signal
       slopes.
     - weights, 30 samples at tt: bit 0 at 1.80%, bit 1 at 2.08% (rows
       csn_weight_b0 to b3, on the schematic). 300 samples at tt, outside
       CI: bit 0 at 2.54%, within the 3.0% budget.
   * - DR-8
     - moderate
     - Systematic f0 shifts differ by corner.
     - Fixed fu/f0 by bias, f0(1) centred at tt.
     - codes at slow and fast (row f0_n1): 6.58 and 15.74 kHz, 9.62 kHz at
       tt, after R was lowered 3.5% to centre it.
   * - DR-9
     - moderate
     - A voltage drive through a resistor misses 100 nA by up to 47%.
     - Current source with 1 Mohm, input current read by a 0 V source.
     - thd at every corner prints in_peak_na and its post step fails
       outside 100 nA +- 2%. ``test_post.py`` checks that failure.
   * - DR-10
     - moderate
     - N0 = 0 removes the damping and N = 0 leaves C2 floating.
     - Valid codes are 1 to 15.
     - Transient at N = 8, N0 = 0 at tt after a 100 nA pulse (design run):
       the tile oscillates near 79 kHz with 4.9 uA peak to peak on LP. The
       datasheet that will carry it is not built yet.
   * - DR-11
     - moderate
     - An L = 0.13 um NMOS switch leaks several nA at fast.
     - Long NMOS switches, and off bits kept running through keepers so that
       an off switch sees about -VCM on its gate.
     - codes at fast, N = 1 (row code_linearity at fast, 1.021).

3 Second review of the plan
===========================

A later reading of the plan gave three more cases. Each is listed with its
outcome.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - id
     - severity
     - failing case
     - fix
     - test or run, result
   * - R2-1
     - serious
     - The |HP| = |LP| crossing cannot see f0 errors that enter through the
       damping path, such as a lossy integrator or CV1's lag.
     - f0 is the geometric mean of BP's -3 dB edges. The crossing is
       printed as f0_cross_khz for comparison only.
     - ``test_biquad.py``: a lossy integrator and a delayed damping path,
       where the crossing misses the pole and the band-pass measure finds
       it. Fixed.
   * - R2-2
     - serious
     - At N = 15, N0 = 1 CV4's lag and the main-loop lags leave little net
       damping, so Q doubles and the loop may oscillate at a corner.
     - bode at (15, 1), design runs: Q 21.8, 27.8 and 51.4 at tt, slow and
       fast against 15. The case holds and is still open, listed under
       r2_2_q_15_1. A floor of 4 steps on CV4's tail only moved Q to 19.4
       and 39.0 at tt and fast.
     - Still open and listed in signoff/pending under r2_2_q_15_1.
   * - R2-3
     - serious
     - Rt turns CV1's offset into a DC shift 30 times larger on V2 at
       N = 1.
     - The summer's input pair is cascoded from its load diode, so both pair
       drains sit at one level. Its systematic offset fell from 13 mV to
       1.0 mV at tt and 0.8 mV at slow, and V2 sits 21 to 45 mV from VCM at
       N = 1 (operating points of the tile at tt and slow, design runs).
     - Operating point of the tile at N = 1, N0 = 8, slow, 30 seeds (design
       runs): summer offset 2.4 mV sigma, V2 from -196 to +125 mV, LP DC up
       to 182 nA. A pair and load of 16 and 9 times the area cut the sigma
       only to 1.6 mV on 12 seeds and cost 15 deg of the summer's margin at
       fast, so most of the spread comes from elsewhere in the summer. The
       random part of the case holds and is still open, listed under
       r2_3_offset.

4 Review of the changed plan
============================

After the first transistor runs the plan was changed: the summer's tail
and CV4's tail held at their code-15 value, f0 from the band-pass edges, a
summer offset budget, cascoded units with keepers, and a new power budget.
A reviewer given only the specification and the changed plan reported the
findings below. The plan as built differs from the reviewed change in two
points, both found by the runs of section 5: CV4's tail follows N0 again,
as in the first plan, to save 4.7 uA, and the summer's tail is held at 10
code steps instead of 15 for phase margin at fast.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - id
     - severity
     - failing case
     - fix
     - test or run, result
   * - RV-1
     - serious
     - The power budget does not match the 65.8 uA measured on the first
       cut.
     - Rebudget from the measured operating point.
     - power at tt (row power): 55.8 uA after CV4's tail follows N0 again
       and the summer's tail is held at 10 steps.
   * - RV-2
     - serious
     - The f0(1) window leaves about 1.5% at each end, and the damping-loop
       lag uses it up at fast.
     - Centre the measured f0(1) at N0 = 8 near 9.65 kHz at tt.
     - codes (row f0_n1): 6.58 kHz at slow and 15.74 kHz at fast, margins
       of 1.3% and 1.6%.
   * - RV-3
     - serious
     - A constant tap set at (8, 8) leaves Q(15, 1) at 22 to 26, or
       unstable if fu/f0 falls by 30%.
     - Check Q and stability at (15, 1) at every corner.
     - Not built yet, listed under r2_2_q_15_1.
   * - RV-4
     - moderate
     - The -3 dB width reports a finite Q for a tile whose poles lie in the
       right half-plane.
     - Fail the measure where BP's phase rises through f0.
     - The band-pass fit now fails on a pole pair in the right half-plane.
       ``test_biquad.py`` checks it. Fixed.
   * - RV-5
     - moderate
     - At N = 1 the band-pass edge at 8 f0 lies where CV2's follower bends
       the response, so the measured f0(1) moves with CV2's phase margin.
     - Fit a biquad with one output pole to the complex BP response.
     - f0 and Q come from a fit of a biquad with one output pole to the
       complex BP response. ``test_biquad.py`` checks an output pole at 20
       and 37 f0 at Q = 0.125 and 1. The ratio at slow fell from 1.036 to
       1.028. The fit has no zero, so a lossy integrator before LP biases
       it: that test case is a listed miss (xfail). Fixed.
   * - RV-6
     - serious
     - A cascode bias from a half-size copy leaves unit drains close to the
       edge of saturation, so rz falls.
     - Denser cascode bias diode.
     - The second pass on the conveyor cell measured unit drain voltages;
       see the lontar-biquad design failures note. The low-pass DC gain of 0.80 at (1, 15) shows
       a loss that is still open.
   * - RV-7
     - moderate
     - The offset budget covers only the summer, but V2 also carries the
       offsets of CV2, CV3 and CV4.
     - Offset null in every conveyor.
     - A second pass on the conveyor core cascoded its pair too (offset
       below 2 mV), but the tile then failed to find its operating point
       at slow, so the first-cut core stands and its systematic offset of
       up to 16 mV at N = 15 remains. Open, listed under r2_3_offset.
   * - RV-8
     - minor
     - CV3's full-size BR and AP copies cut its fu, and CV3 and CV4 have no
       margin rows.
     - Margin of every conveyor.
     - loop prints CV2's margin in row stability and CV3's as pm_cv3_deg,
       with its BR and AP copies on its gates: 72.4, 74.2 and 73.9 deg at
       tt, slow and fast, and CV4's at N0 = 15 as pm_cv4_deg: 59.8, 62.6
       and 62.2 deg (design loop runs). Fixed.
   * - RV-9
     - moderate
     - A slow pole at low codes may keep V2 below CV3's input range after
       power-up.
     - Define start-up per code.
     - power at (15, 8) (row startup): 48, 73 and 25 us at tt, slow and
       fast. At (1, 15) the supply current settles 291 to 300 us after the
       ramp at every corner (design power runs), so the case holds and is
       still open, listed under rv9_startup_low_codes.

5 Review of the phase-lead resistor
==================================

The whole-tile runs then replaced the band-pass tap by a resistor Rz of
2.5 kohm in series with each integrating capacitor, held the summer's tail
at 10 steps, returned CV4's tail to N0 and lowered R to 53.1 kohm. A fresh
reviewer given only the specification and this changed plan reported the
findings below, from hand working and a loop model with one pole per
follower.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - id
     - severity
     - failing case
     - fix
     - test or run, result
   * - RZ-1
     - serious
     - The corner spread of R and C leaves about 1.4% of the f0(1) window,
       and Rz and the band-pass measure move f0(1) by more.
     - Centre f0(1) on the measured slow and fast values with Rz in place.
     - codes at N0 = 8 (row f0_n1): 6.58 and 15.74 kHz, met with 1.3% and
       1.6% of margin. N0 = 1 and 15 are not a row and are not run.
   * - RZ-2
     - serious
     - The summer's margin at fast was estimated at 41 to 46 deg with 10
       steps.
     - Raise the X-node pole instead.
     - The X-node capacitance was cut first (tap removed, smaller CSN
       switches). loop: 70.2 deg at fast, so the estimate does not hold.
   * - RZ-3
     - moderate
     - At (15, 1) Q reads 17 to 29 against 15, and the notch fills in to
       0.7.
     - A floor on CV4's tail, and Q accuracy against Q in the datasheet.
     - Not built yet, listed under r2_2_q_15_1.
   * - RZ-4
     - moderate
     - The response error limit of 0.25 passes a BR copy 20% low at
       (8, 8).
     - A tighter own row and a planted fault of a low BR copy.
     - The locked limit stands. The tighter own row and the fault are not
       built yet, listed under rz4_copy_fault.

The reviewer found Rz's tracking, the code linearity, Q at (8, 8) and
(15, 8), the stability at (1, 15), the shapes and the DC levels sound.

6 Runs quoted
=============

Every result above comes from the whole sign-off run of 2026-12-24 quoted
in the README's table, unless a design run or a block bench's run is named.
