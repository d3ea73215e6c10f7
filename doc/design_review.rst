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
     - Follower bandwidth held at a fixed multiple of f0, and a band-pass tap
       cancels the loop's excess damping.
     - bode at every corner (row function) and at the four code extremes at
       tt (row function_codes), each output's error printed. Test
       ``test_biquad.py`` checks an HP with a 2 MHz pole against its
       analytic error.
   * - DR-2
     - serious
     - The summer's X node carries the source and two feedback Z ports, so
       its margin fell to 46 to 48 deg.
     - Summer of its own with Rt = R/2, bench source of 1 Mohm.
     - loop (row stability_summer) with Rt, the source, CV3's feedback
       output, CV4's damping output and the tap on X. Still missed at fast,
       see doc/failures.md.
   * - DR-3
     - serious
     - Bias from IREF alone makes fu rise 3.1 times from fast to slow while
       the X pole falls.
     - All bias currents are n UT ln 8 / Rb with Rb of rhigh.
     - loop and bode at slow and fast. The bias outputs track UT/Rb within
       0.3% (block bench of the bias, three corners).
   * - DR-4
     - moderate
     - fu budgeted at N = 8 while codes reach 15.
     - Tails of CV2 and CV3 follow N, CV4's follows N0.
     - bode at (15, 8) and (15, 15) at tt, row function_codes.
   * - DR-5
     - serious
     - Z-port loss amplified by N0/N raises f0(1).
     - Cascoded units for rz of about 1 Gohm a unit pair at tt.
     - codes at every corner. The low-pass DC gain at (1, 15) is 0.80 at tt
       (bode at tt), which points to a loss near 90 Mohm on V2. Open, see
       RV-6.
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
     - weights, 30 samples at tt: bit 0 at 1.80%, bit 1 at 2.07% (row
       csn_weight_b0 to b3, on the schematic). The 300-sample run is not
       made yet.
   * - DR-8
     - moderate
     - Systematic f0 shifts differ by corner.
     - Fixed fu/f0 by bias, f0(1) centred at tt.
     - codes at slow and fast (row f0_n1). Slow reads 6.34 kHz against
       6.5 kHz, so centring is still open.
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
     - Not built yet: the transient at N0 = 0 for the datasheet is listed
       in signoff/pending.
   * - DR-11
     - moderate
     - An L = 0.13 um NMOS switch leaks several nA at fast.
     - Long NMOS switches, and off bits kept running through keepers so that
       an off switch sees about -VCM on its gate.
     - codes at fast, N = 1 (row code_linearity at fast is met).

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
     - Not built yet as a row. The tap is set from the measured Q at
       (8, 8).
     - Still open and listed in signoff/pending under r2_2_q_15_1.
   * - R2-3
     - serious
     - Rt turns CV1's offset into a DC shift 30 times larger on V2 at
       N = 1.
     - The summer's input pair is cascoded from its load diode, so both pair
       drains sit at one level. Its systematic offset fell from 13 mV to
       1.0 mV at tt and 0.8 mV at slow, and V2 sits 21 to 45 mV from VCM at
       N = 1 (operating points of the tile at tt and slow, lead's runs).
     - The fixed-seed mismatch run of the tile at N = 1 and slow is not
       built yet and is listed in signoff/pending under r2_3_offset.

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
     - power at tt (row power): 62.3 uA against 60 uA in the whole run, so
       still missed and listed.
   * - RV-2
     - serious
     - The f0(1) window leaves about 1.5% at each end, and the damping-loop
       lag uses it up at fast.
     - Centre the measured f0(1) at N0 = 8 near 9.65 kHz at tt.
     - codes (row f0_n1): 6.34 kHz at slow and 15.42 kHz at fast. Open.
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
     - Not built yet, listed under rv4_unstable_q.
   * - RV-5
     - moderate
     - At N = 1 the band-pass edge at 8 f0 lies where CV2's follower bends
       the response, so the measured f0(1) moves with CV2's phase margin.
     - Fit a biquad with one output pole to the complex BP response.
     - Not built yet. It is the likely cause of the code ratio of 1.034 at
       slow and is listed under code_linearity.
   * - RV-6
     - serious
     - A cascode bias from a half-size copy leaves unit drains close to the
       edge of saturation, so rz falls.
     - Denser cascode bias diode.
     - The second pass on the conveyor cell measured unit drain voltages;
       see doc/failures.md. The low-pass DC gain of 0.80 at (1, 15) shows
       a loss that is still open.
   * - RV-7
     - moderate
     - The offset budget covers only the summer, but V2 also carries the
       offsets of CV2, CV3 and CV4.
     - Offset null in every conveyor.
     - The conveyor core carries the pair cascode of R2-3 after its second
       pass. The mismatch run is listed under r2_3_offset.
   * - RV-8
     - minor
     - CV3's full-size BR and AP copies cut its fu, and CV3 and CV4 have no
       margin rows.
     - Margin of every conveyor.
     - loop prints CV2's margin in row stability. CV3 and CV4 are not
       printed yet, listed under rv8_margins.
   * - RV-9
     - moderate
     - A slow pole at low codes may keep V2 below CV3's input range after
       power-up.
     - Define start-up per code.
     - power at (15, 8) (row startup): at most 90 us at every corner. The
       low codes are listed under rv9_startup_low_codes.

5 Runs quoted
=============

Every result above comes from the whole sign-off run of the project's
configuration made during the first issue's work, unless a lead's or a
block bench's run is named, and is repeated in the README's table.
