.. ==========================================================================
.. design_review.rst  findings against the plan and their coverage
.. ==========================================================================

=============================
lontar-biquad design review
=============================

1 Scope
=======

The plan and each later change to it were reviewed by reviewers who had
no part in them and were given only the requirements and the plan. Each
finding below names its failing case, its severity, the fix or the reason
for none, and the test or run that covers it. Results quote the whole
sign-off run named in section 11 unless another run is named. A case whose cover is not built yet says so.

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
     - f0 from the band-pass edges, Q from their spacing. Superseded by
       CR-9 (section 6): f0 and Q now come from one shared-denominator fit.
     - ``test_biquad.py``: both signs at Q = 0.1125 and 1, a swapped LP and
       HP that must fail, both now through the fit.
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
     - The ``|HP| = |LP|`` crossing cannot see f0 errors that enter through the
       damping path, such as a lossy integrator or CV1's lag.
     - f0 is the geometric mean of BP's -3 dB edges. The crossing is
       printed as f0_cross_khz for comparison only. Superseded by CR-9
       (section 6): f0 now comes from one shared-denominator fit.
     - ``test_biquad.py``: a lossy integrator and a delayed damping path,
       where the crossing misses the pole and the band-pass measure finds
       it. Fixed.
   * - R2-2
     - serious
     - At N = 15, N0 = 1 CV4's lag and the main-loop lags leave little net
       damping, so Q doubles and the loop may oscillate at a corner.
     - bode at (15, 1), design runs: Q 21.8, 27.8 and 51.4 at tt, slow and
       fast against 15. A floor of 4 steps on CV4's tail only moved Q to
       19.4 and 39.0 at tt and fast. Superseded by CR-5 (section 6): CV4's
       tail follows N and N0.
     - bode at (15, 1) at every corner, own row q_n15_n0_1, section 6.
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
       fast, so most of the spread comes from elsewhere in the summer.
       The summer's pair at 30u/1.5u and its load at 16u/2u then gave
       1.93 mV at 3 sigma (commit 9b25e05). Own row summer_offset, at
       N = 1, N0 = 8 and slow over 30 fixed seeds: sigma 0.864 mV,
       3 sigma 2.59 mV against 2 mV, missed (F26). Listed in
       signoff/pending.

4 Review of the changed plan
============================

After the first transistor runs the plan was changed: the summer's tail
and CV4's tail held at their code-15 value, f0 from the band-pass edges, a
summer offset budget, cascoded units with keepers, and a new power budget.
A reviewer given only the specification and the changed plan reported the
findings below. The plan as built differs from the reviewed change in two
points, both found by the runs of section 11: CV4's tail follows N0 again,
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
     - Not built at that review. Since built as row q_n15_n0_1 (CR-5,
       section 6).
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
       1.028. The fit had no zero, so a lossy integrator before LP biased
       it, and that test case was a listed miss. Superseded by CR-9
       (section 6): the shared-denominator fit recovers the lossy
       integrator, and the case passes.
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
===================================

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
     - Not built at that review. CV4's tail now also follows N, and Q at
       (15, 1) has row q_n15_n0_1 (CR-5, section 6).
   * - RZ-4
     - moderate
     - The response error limit of 0.25 passes a BR copy 20% low at
       (8, 8).
     - A tighter own row and a planted fault of a low BR copy.
     - The locked limit stands. The tighter own row and the fault were not
       built at that review. Since built as row gain_error_br and planted
       fault br_copy_low (CR-13, section 6).

The reviewer found Rz's tracking, the code linearity, Q at (8, 8) and
(15, 8), the stability at (1, 15), the shapes and the DC levels sound.

6 Review of the first cut
=========================

The first cut of the whole tile (revision 764a397) was reviewed in two
passes, one reading the circuits and one reading the measurements, benches
and documents (CR-1 to CR-17). The changed plan was then reviewed once more
(RV3-1 to RV3-5). The findings are those of the design review of the
architecture, section "Review of the first cut". The table gives each one
with its cover in this project. Figures without a named run come from
the whole sign-off run on commit 3504e69 (section 11). Rows named in the table are the project's own unless called
locked.

.. list-table::
   :header-rows: 1
   :widths: 7 31 31 31

   * - id
     - failing case
     - fix or reason for none
     - test or run, result
   * - CR-1
     - The follower loads see unequal drain voltages that change with the
       code, so the follower offset grows with N, and a load device enters
       triode at fast, N = 15.
     - Follower pair and load self-cascoded at ratios of 8, so the lower
       devices see nearly equal drain voltages (F22, commit d128f3e).
     - ccii bench at every corner, row follower_offset_spread (at most
       1 mV): 0.289, 0.192 and 0.618 mV at tt, slow and fast, met.
       ``test_ccii.py``: the spread in both code orders.
       The ccii bench prints the upper load device's VSD at N = 15 less
       its saturation voltage, read from a copy of XM4C held at its
       terminal voltages, own row load_saturation (at least 0 mV). On
       the extracted core at fast it reads 123.0 mV against 120.2 mV, a
       margin of 2.83 mV (design run of the ccii bench on commit
       892f1bc, F36), met but thin. The CI run of commit 0430058
       reads 102.06, 178.43 and 2.83 mV at tt, slow and fast, the
       same figures. The lower device of each
       self-cascode works in triode by design and is not judged.
   * - CR-2
     - The zinv NMOS mirror copies 10 to 12% high, because its diode and
       output drain voltages differ.
     - zinv mirrors self-cascoded (commit b163cfe).
     - ccii bench at every corner, row zinv_gain (at most 1%): 0.0033,
       0.0026 and 0.0029 at tt, slow and fast, met.
       bode at (8, 8), row gain_error_ap: 0.044, 0.017 and 0.044, met. ``test_ccii.py``: the
       worst gain in both code orders.
   * - CR-3
     - The tail DAC's outputs are not cascoded, so tail(15)/tail(1) is
       12.9 instead of 15.
     - Cascoded tail DACs with keepers (commit 3c526ad), tail mirrors at
       1:8 and self-cascoded (commit 0282b0e).
     - bias bench at every corner, rows tail_ratio and tail_ratio_cv4
       (15 within 1%): 14.995, 14.999 and 14.958 for CV2 and 14.989, 14.999 and 14.914 for CV4 at tt, slow and fast, met. codes at every corner, locked row
       code_linearity: 0.983 at tt and 0.962 at fast, missed at fast, and no value at slow, where the fit names no pair at N = 3 and 4 (F14, F25). Listed in signoff/pending.
   * - CR-4
     - The class-AB replicas run in moderate inversion, so the X stage's
       idle current does not track I0 over the corners.
     - The replicas keep their first-cut sizes. The idle current is held
       instead by its own row against its tt value (commit 4311cf2).
     - ccii bench at slow and fast, row idle_tracking (within 10% of the
       tt ratio of idle to tail current): 1.212 at slow and 1.307 at fast
       against 1.177 to 1.438, met. power at every corner, supply current
       printed: 59.12, 38.06 and 103.0 uA at tt, slow and fast.
   * - CR-5
     - At (15, 1) CV4's tail follows N0 alone, so its follower lags and Q
       reads 21.8, 27.8 and 51.4 at tt, slow and fast against 15.
     - CV4's tail is the sum of half-weight DACs on N and N0 (commit
       3c526ad). Phase-lead resistors set again to 2.6 kohm and Rd 2.2%
       below R (commit 98908c2).
     - bode at (15, 1) at every corner, row q_n15_n0_1 (12.75 to 17.25):
       14.39, 11.72 and 54.8 at tt, slow and fast, missed at slow and
       fast. Row function_15_1 at tt (at most 0.25): 0.738, missed. Both
       are listed in signoff/pending.
   * - CR-6
     - The LP DC gain was read at f0/20 of a response still rising there.
     - Every gain is a ratio to the ideal response at the same frequency
       (commit f389179).
     - ``test_biquad.py``: ideal gains at Q = 0.1, 1 and 15 read 1, and a
       10% HP error reads 0.1. bode at (8, 8) at every corner, rows
       gain_error_lp to gain_error_ap: at most 0.016 for LP, BP, HP
       and BR and 0.044 for AP at every corner, met.
   * - CR-7
     - The loop bench read margins from a closed-loop transfer, and its
       summer sat at N0 = 8 instead of 15.
     - Tian's two-probe return ratio at each follower's feedback gate,
       summer at N0 = 15 (commit 1b5e4ab), then inside the whole tile
       (commit 383ec59).
     - ``test_loop.py``: analytic loops of known margin read within
       0.05 deg, and Tian's records solved in ngspice. loop at every
       corner, locked rows stability and stability_summer and own rows of
       CV3, CV4 and the bias loop: stability 58.66, 57.83 and 62.10 deg, stability_summer 56.88, 61.09 and 56.91 deg, CV3 69.60, 69.09 and 71.62 deg, CV4 57.31, 58.29 and 58.58 deg, bias 65.35, 64.17 and 68.72 deg at tt, slow and fast, all met.
   * - CR-8
     - rz of a unit pair falls to 0.53 Gohm at fast against 1 Gohm.
     - The P cascode keeps its first-cut length of 0.5 um. The N half, not
       the P cascode, limits rz (F23). Wider LV cascodes and the kit's HV
       cascode were tried in device runs (F35): the first adds at most
       24%, the second needs its gate above the supply at slow. A
       regulated N cascode has no headroom at slow and is not built.
     - ccii bench at every corner, row unit_rz (at least 1 Gohm): 1.065,
       1.507 and 0.593 Gohm at tt, slow and fast, missed at fast. Listed
       in signoff/pending.
   * - CR-9
     - The band-pass fit has no zero, so the phase-lead zero moves f0 and
       Q, and the code ratio reads 1.027 to 1.033.
     - One shared-denominator fit of LP, BP and HP with free numerators,
       order raised until the residual stops falling (commit f389179), as
       the architecture, section 4, asks.
     - ``test_biquad.py``: a pair with a zero near the pole and a far
       complex pair, f0 and Q within 0.2% at Q = 0.1, 1 and 15. codes at
       every corner, locked row code_linearity: 0.983 at tt and 0.962 at fast, missed at fast, and no value at slow, where the fit names no pair at N = 3 and 4 (F14, F25). Listed in signoff/pending.
   * - CR-10
     - make codes fails on a fresh clone, and otherwise reads a stale
       table.
     - make codes reads only the post log that its own run wrote (commit
       a82a551), and draws the core and builds the environment first
       (commit 8059ff4).
     - ``test_simrun.py``: a stale log, no log and two fresh logs fail.
       make codes CORNER=slow on a fresh clone of branch meas at 8059ff4,
       2026-12-24: exit 0, the code table printed. Again on a fresh clone
       of commit 950d292, the circuit of 3504e69: exit 2 after the run,
       because the fit at N = 3 names no pair, so f0(1) and the worst ratio
       are missing at slow (F14). The target fails as it should when a
       figure is missing.
   * - CR-11
     - make bode exits non-zero wherever a locked row does not apply at
       the chosen codes.
     - make bode exits 0 once the run printed every figure, and non-zero
       when the simulation or its post step failed or a figure is missing
       (commit a82a551).
     - ``test_simrun.py``: a run with missed rows passes, an unmeasured
       row, a signoff error and a missing figure fail, and make bode on a
       copy with a broken bode deck exits non-zero. make bode at (15, 1),
       (5, 3) and (4, 4) at slow on a fresh clone of branch meas at
       8059ff4, 2026-12-24: exit 0 each. Again on a fresh clone of commit
       950d292, the circuit of 3504e69: exit 0 each, with f0 96.85, 32.35
       and 25.98 kHz and Q 11.72, 1.711 and 1.008.
   * - CR-12
     - Gains were read at the sweep's start and at max(5 f0, 5 f0/Q),
       where the ideal gain is not 1.
     - Gains as ratios to the ideal at stated frequencies: LP and BR at
       f0/20, HP and BR at 20 f0, AP at both, BP at f0 (commit f389179).
     - ``test_biquad.py``: every gain of an ideal biquad reads 1 within
       1e-4 at Q = 0.1, 1 and 15.
   * - CR-13
     - The function rows cannot see a dead HP at low Q or an LP 20% low.
     - Gain error rows of each output, at most 10% at (8, 8), and a
       planted BR copy 20% low (commit 8962cca).
     - ``test_biquad.py``: a dead HP at Q = 0.1 and an LP 20% low fail
       the gain rows while the response error passes. ``test_post.py``:
       a BR 20% low fails its row. Planted fault br_copy_low fails row
       gain_error_br: caught in the whole run (faults, 2 of 2 passed).
   * - CR-14
     - The start-up measure accepts a supply current that still drifts at
       the end of the run.
     - The measure fails with "run longer" when the current drifts more
       than a quarter of its band over the last tenth (commit 9830b67),
       and the power bench runs 600 us (commit df2b05a).
     - ``test_power.py``: a drifting record fails, a slow drift within a
       quarter band passes. power at (15, 8) and (1, 15), rows startup
       and startup_low_codes: startup 38.2, 39.6 and 27.0 us at tt, slow
       and fast, met. startup_low_codes 376 us at fast, missed, and no
       value at tt and slow, where the current still drifts 0.50% and
       0.42% over the last tenth (F27). Listed in signoff/pending.
   * - CR-15
     - The margins of CV3, CV4 and the bias loop have no row.
     - Own rows stability_cv3, stability_cv4 and stability_bias, at least
       55 deg (commit 1b5e4ab).
     - loop at every corner: CV3 69.60, 69.09 and 71.62 deg, CV4 57.31,
       58.29 and 58.58 deg, bias 65.35, 64.17 and 68.72 deg at tt, slow
       and fast, met.
   * - CR-16
     - Documents quote superseded entries, the README says that .ci/run
       installs tools that the machine provides, IREF is left out of the
       supply current, and a test asserts a known weakness as a pass.
     - IREF drawn from the supply in the power bench (commit 118634a).
       The lossy-integrator case became a listed miss (commit c9086c6),
       and the shared-denominator fit then recovered it (commit f389179).
       DR-6, R2-1 and RV-5 above now say that CR-9 superseded them. The
       README's results were written again from the final runs, and its
       tools section says that CI only checks for ngspice, klayout and
       signoff.
     - ``test_biquad.py``: the lossy integrator before LP, f0 within
       1e-4, a pass. The README's tables were filled from the final
       run's report, row by row.
   * - CR-17
     - At N0 = 8 and low N a third pole with a sizeable residue lies
       between the pair's two real poles, so f0(1) moves with the fit.
     - 5 pF MIM from gp to gn, so the gn pole pairs with its zero at low
       N (commit 8ec5557). codes prints the poles and residues at N = 1,
       2, 3 and 15, and f0 of every judged fit order with their spread
       (commits ba9c1e2 and 8896ccf).
     - ``test_biquad.py``: a doublet set aside with a third pole kept, a
       third pole absorbed at low order shown in the spread, a record with
       no pair standing apart fails. codes at tt, spread of f0(1) over the
       fit orders (issue asks 0.5%): 0.32%. At fast the spread is 2.14%,
       and at slow the fit names no pair at N = 3 and 4 (F14). Listed in
       signoff/pending under cr17_order_spread.
   * - RV3-1
     - With CV4's tail on N alone the damping loop outruns CV4 at low N,
       so f0(1) reads 13 to 17.5% high in the loop model.
     - CV4's tail is the sum of a DAC on N and a DAC on N0, half-weight
       cells (commit 3c526ad).
     - codes at every corner: worst ratio 0.983 at tt and 0.962 at fast,
       no value at slow. bode at (15, 1) at every corner and at (1, 15) at
       tt: q_n15_n0_1 14.39, 11.72 and 54.8 at tt, slow and fast, missed
       at slow and fast, function_15_1 0.738, missed, and function_1_15
       0.021, met.
   * - RV3-2
     - The main loop's leftover negative damping, 0.013 to 0.039 in 1/Q,
       leaves Q(15, 1) far above 15 and rises with the corner.
     - Leftover budgeted at 0.0087 at most. Phase-lead resistors and Rd
       set again (commit 98908c2), idle current held by row
       idle_tracking (CR-4).
     - bode at (15, 1) at every corner, row q_n15_n0_1: 14.39, 11.72 and
       54.8, missed at slow and fast. Own rows damping_8_8 and
       damping_15_1 print the leftover: 0.0055, 0.0115 and 0.0410 at
       (8, 8) and 0.0028, 0.0187 and 0.0484 at (15, 1) at tt, slow and
       fast, missed at slow and fast (F19, F25). Listed in
       signoff/pending.
   * - RV3-3
     - With CV4 on N the supply would read 61.5 uA against 60 uA.
     - Tail mirrors at 1:8 of their reference leg (commit 0282b0e), CV4
       on half-weight DACs, IREF counted (commit 118634a). No unit-area
       trade.
     - power at tt, locked row power (at most 60 uA): 59.12 uA, met.
       Supply current printed at slow and fast: 38.06 and 103.0 uA.
   * - RV3-4
     - The 30-sample 3 sigma of bit 0 was a low draw, and the 300-sample
       run gave 2.54%.
     - Unit areas stay sized from 300-sample figures. No unit was
       changed.
     - weights with 30 samples at tt in CI, rows csn_weight_b0 to b3:
       2.67, 1.87, 1.24 and 1.05%, met. 300 samples on the extracted
       ccii at tt, outside CI (``signoff sim signoff/biquad.toml weights
       --samples 300 --corner tt -j 2`` on commit 3e5ba7c, whose ccii is
       that of commit 3504e69): 2.42, 1.89, 1.29 and 1.02%.
   * - RV3-5
     - The tail DAC cannot be matched in drain voltage to its reference
       leg, because the tail pin moves across the codes.
     - One shared cascode gate on the reference PMOS and every DAC cell
       (commit 3c526ad), tail mirrors at 1:8 and self-cascoded (commit
       0282b0e). The drain replica on the diode side is not built: it
       would need the pin above the tail node, 0.54 V at fast, which the
       DAC cannot reach at slow.
     - bias bench at every corner, slow at 1.08 V included, rows
       tail_ratio and tail_ratio_cv4 (15 within 1%): 14.995, 14.999 and 14.958 for CV2 and 14.989, 14.999 and 14.914 for CV4 at tt, slow and fast, met.

7 Review of the feedback gate as a port
=======================================

To break each follower loop inside the whole tile, every conveyor brought
its follower's feedback gate out as a port xf (commit 3c526ad), and the
tile and the damping conveyor gained open forms, biquad_open and
dpr_open. The review of that change gave XF-1 to XF-4. The table gives
each one with its cover, confirmed by reading the tests and decks named.

.. list-table::
   :header-rows: 1
   :widths: 7 31 31 31

   * - id
     - failing case
     - fix or reason for none
     - test or run, result
   * - XF-1
     - An instance that leaves xf apart from x, or that was written for
       the ports before xf, simulates without a warning, with its X node
       at a rail.
     - Every instance of ccii_core, ccii, summer, dpr_open and
       biquad_open outside the loop bench joins each x to its xf, or
       passes both on as ports of its parent (commit 857416d).
     - ``test_netlists.py``: every circuit and every bench but the loop
       bench is clean, a written case with an open gate in a conveyor and in
       the tile is found, and an instance with one port too few is found.
       Passes.
   * - XF-2
     - A probe placed wrongly in the loop bench reads a transfer that is
       not the loop's, or leaves a loop open while another is measured.
     - Each open pair has a 0 V source from x to xf and a current source
       into xf, which rejoin the pair while off. The margin measure
       refuses a reversed loop, one that never peaks and one of the wrong
       sign (commits 7b66d6a and b6713d3).
     - ``test_netlists.py``: the loop bench opens followers only at
       probes. ``test_loop.py``: the bench's placement reads the loop, x
       and xf exchanged at both probes read the same loop, a reversed
       loop and a current probe on the driving node are refused.
       ``test_post.py``: records of the wrong loop sign fail. Passes.
   * - XF-3
     - Margins read on a fixture miss the loads that the whole tile puts
       on each follower.
     - The loop bench opens the followers inside biquad_open, all four
       probed, codes set by alterparam (commit 383ec59).
     - loop at every corner, locked rows stability and stability_summer,
       own rows stability_cv3, stability_cv4 and stability_bias:
       stability 58.66, 57.83 and 62.10 deg, stability_summer 56.88, 61.09 and 56.91 deg, CV3 69.60, 69.09 and 71.62 deg, CV4 57.31, 58.29 and 58.58 deg, bias 65.35, 64.17 and 68.72 deg at tt, slow and fast, all met.
       ``test_loop.py``: a tile-like loop solved in ngspice reads its
       known margin.
   * - XF-4
     - CV4's follower loop closes inside the damping conveyor, with Rd
       and the inverter on its X and Z nodes, so it cannot be broken from
       the tile.
     - dpr_open brings x and xf out with Rd and the inverter in place, and
       dpr joins them (commit 3c526ad). biquad_open uses dpr_open for
       CV4.
     - ``test_netlists.py``: dpr_open is a split cell, and dpr and the
       tile join its pair. loop, row stability_cv4: 57.31, 58.29 and
       58.58 deg at tt, slow and fast, met.

8 Review of the changes made while closing the corners
=======================================================

Closing the corners changed the plan again: self-cascoded follower pairs
and loads, a 5 pF capacitor from gp to gn in every conveyor, CV4's tail as
two DACs on N and N0 with cells of 0.2 of a unit each, the summer's tail at
code 11 with Rt at 0.35 R, and phase-lead resistors of 4.0 kohm. One fresh
reviewer, given only the specification and the changed plan, tried to
break it with worked failing cases and reported DR4-1 to DR4-16. Its
further notes on C5, C7 and the ratio of C8 gave no failing case. The
table gives each finding with its cover in this project. After the
review, C1 and C2 went to 20.9 pF and Rz1 to 5.0 kohm (F25). These are
values within the plan and were not reviewed again.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - id
     - severity
     - failing case
     - fix or reason for none
     - test or run, result
   * - DR4-1
     - high
     - At (15, 1) the summer's lag sits in the loop's denominator but not
       in the numerators of BR and AP. Rz1's lead, which cancels it in the
       loop, moves the notch zeros off the jw axis by about f0/fu of the
       summer, so the notch fills in.
     - A faster summer does not fit the supply budget (failure F18). The
       tile instead lags CV3's BR and AP copies through gate resistors as
       the summer lags h, leads HP with 2.2 pF from gp3 and -i_d with
       1.2 pF from CV4's gp, and re-centres Rz1, Rz2 and Rd (failure F32,
       commit 28d23e6). No block, port or budget changed.
     - bode at (15, 1) at tt, row function_15_1 (at most 0.25): 0.738
       before, 0.187 after (design run, /work/runs/circA/t9), met. The
       whole run's figure is in the README, section 3.
   * - DR4-2
     - medium
     - At N = 15 the summer's lag takes the HP, BR and AP gains at 20 f0
       down to about 0.71.
     - None. The gain rows hold at (8, 8), as the specification places
       them.
     - bode at (15, 8) at tt, gains printed as ratios to the ideal
       response: HP 0.989, BR 0.985 and AP 1.004 at 20 f0, so the loss
       is not seen at this design.
   * - DR4-3
     - medium
     - At (15, 1) and fast process with bcs passives the leftover damping
       may take the tile near oscillation.
     - None built beyond the F19 attempts.
     - bode at (15, 1) at crossing x_ff_low (fast, 70 C, 1.08 V, bcs
       passives): the fitted pair lies in the right half-plane, so the
       tile oscillates there (``signoff sim benches/crossings.toml bode
       --corner x_ff_low --at n=15 --at n0=1`` on commit 3504e69). Listed
       in signoff/pending under xing_ff_low_15_1.
   * - DR4-4
     - high
     - At (15, 15) CV4's tail is the full sum of both DACs, so its fu and
       the load of Rd on its X node bring its margin below 55 deg.
     - CV4's cells at 0.2 of a unit on each DAC (failure F16).
     - loop at every corner, row stability_cv4 at N = N0 = 15: 57.31,
       58.29 and 58.58 deg at tt, slow and fast, met.
   * - DR4-5
     - medium
     - The summer at code 11 with Rt = 0.35 R may lose margin at fast.
     - Rt and the tail were set on loop runs (failure F15).
     - loop at every corner, locked row stability_summer: 56.88,
       61.09 and 56.91 deg at tt, slow and fast, met.
   * - DR4-6
     - medium
     - The summer's offset moves V2 by its swing at (1, 15), where the LP
       output carries the largest DC current.
     - None. The offset row is judged at N = 1 and N0 = 8.
     - bode at (1, 15) and every corner with LP DC printed is not run
       with mismatch. LP DC at zero input at (1, 15), nominal:
       22.4, 20.8 and 50.9 nA at tt, slow and fast (the offset deck of
       the whole run without mismatch, run outside signoff). A 30-seed run at (1, 15) is not run and is listed in
       signoff/pending under dr4_6_offset_1_15.
   * - DR4-7
     - low
     - 30 samples bound a 3 sigma offset only loosely: with 30 seeds the
       upper 95% bound of sigma is about 1.28 times the estimate.
     - None. The bound is stated beside the figure.
     - Row summer_offset at slow, N = 1, 30 seeds: sigma 0.864 mV, 3 sigma
       2.59 mV, upper 95% bound of 3 sigma about 3.3 mV.
   * - DR4-8
     - medium
     - The capacitor from gp to gn only halves the third pole's residue at
       N = 1, so f0(1) still moves with the fit order.
     - None kept beyond the capacitor (failure F14). Balanced copies of
       the floating control, two and three of each device, were tried
       and not kept (F37): they left no pair at N = 1 at slow, or moved
       the miss to tt without the capacitor.
     - codes at tt, spread of f0(1) over the judged fit orders:
       0.32% at tt, 2.14% at fast, and no pair at N = 3 and 4 at slow.
       Listed in signoff/pending under cr17_order_spread.
   * - DR4-9
     - low
     - The larger area and the gp to gn capacitors raise the current
       drawn during the supply ramp.
     - None. The peak supply current is not a row.
     - The power bench does not print the peak current. Read from its
       records in the whole run with meas.post's reader: 559, 505 and
       327 uA at (15, 8) and 697, 689 and 277 uA at (1, 15) at tt, slow
       and fast, during the 10 us ramp. No limit applies.
   * - DR4-10
     - medium
     - The cascoded V-to-I can rest at zero current.
     - None built beyond the bias's start-up path.
     - The power benches start from a supply ramp and reach their
       current at every corner: 59.12, 38.06 and 103.0 uA at
       (15, 8) and 51.5, 33.4 and 89.4 uA at (1, 15) at tt, slow and fast
       at the end of the run. A slow ramp and a start from
       zero initial conditions are not run, listed in signoff/pending
       under dr4_10_zero_state.
   * - DR4-11
     - medium
     - At slow and 1.08 V the tail DAC's cascode leaves too little
       headroom and tail(15)/tail(1) falls.
     - Shared cascode gate of the DAC (CR-3).
     - bias at slow (1.08 V), rows tail_ratio and tail_ratio_cv4:
       14.999 and 14.999, met.
   * - DR4-12
     - low
     - The offset moves with temperature, and m=2 devices share one
       mismatch draw.
     - The drawn core places each copy as its own instance, and LVS
       counts the devices.
     - ccii bench at slow (0 C) and fast (70 C), row
       follower_offset_spread: 0.192 and 0.618 mV, met. LVS of ccii,
       283 devices drawn one instance each: passes.
   * - DR4-13
     - medium
     - f0(1) is judged at N0 = 8 only, while CV4's tail moves with N0.
     - None.
     - codes at N0 = 1 and fast: worst ratio 0.983 and f0(1)
       15.50 kHz, met. codes at N0 = 15 and slow stopped on a false
       operating point at N = 2 and a wrong fit at N = 6 (F28). Listed in
       signoff/pending under dr4_13_codes_n0.
   * - DR4-14
     - medium
     - At slow a P unit's switch may leave saturation when Z swings
       0.2 V from VCM.
     - None.
     - weights with Z held at VCM plus and minus 0.2 V is not run, listed
       in signoff/pending under dr4_14_switch_swing.
   * - DR4-15
     - low
     - The code ratio sits 1.7 to 2.2% low, close to its 3% limit.
     - None.
     - codes at every corner, locked row code_linearity: 0.983 at tt
       and 0.962 at fast, missed at fast, and no value at slow.
   * - DR4-16
     - low
     - The power figure predates the changes.
     - None.
     - power at tt, locked row power (at most 60 uA): 59.12 uA,
       met.
   * - DOC-1
     - low
     - Documents called code linearity and f0(1) met at fast inside the
       fit order spread, left f0 undefined and called (15, 1) valid.
     - Withdrawn, f0 defined, (15, 1) limited.
     - README section 3, datasheet sections 3 and 5.

9 Review of the model plan
==========================

The Verilog-A model, its parameter benches, the command bench and the
codes map change the plan. One fresh reviewer, given only the
specification and the model's plan, tried to break it with worked failing
cases and a small numeric loop model, and reported MR-1 to MR-12. The plan
was revised before it was built: the follower became the loop it is, with
an error integrator, a gate pole and an X stage whose whole current the Z
outputs copy, each conveyor was measured with its own tile loads, and the
tail law became a table. The table gives each finding with its cover. The
model runs quoted are design runs of ``signoff sim signoff/biquad.toml
model --corner C -j 1``, on commit 533bc28 of the model's branch and, at
tt, on the merged tile (/work/runs/m_tt).

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - id
     - severity
     - failing case
     - fix or reason for none
     - test or run, result
   * - MR-1
     - serious
     - At (15, 1) Q moves 2.7% per 0.1 deg of loop phase. A single pole
       fitted at a tenth of the follower's bandwidth, and Z currents that
       omit the current into the X node, put the model's Q 3 to 13% off.
     - The model's X stage current I_xs feeds every Z output, including
       what flows into cx. Its loop is fitted to the complex X-port
       admittance of each conveyor in its tile loads. q_error_pct is
       printed beside f0_error_pct.
     - model bench: q_error_pct 1.13% at tt on the merged tile, 1.98% at
       fast on commit 533bc28. No Q row was added, since Q at (15, 1) is
       not compared.
   * - MR-2
     - serious
     - The summer's Y sits at VCM, so a pole in front of a resistor gives
       its X port no dynamics, while the real X impedance is inductive.
       Q(15, 1) reads 21.7 in a reference tile against 15 in such a model.
     - The X port is the output of the modelled loop, so it is inductive.
       The summer is measured with Rt, the source and its four copies.
     - model bench: the summer's admittance fit misfits 1.7% rms, and f0
       agrees within 0.63% at tt.
   * - MR-3
     - serious
     - beta taken with R on X already holds R/(R + rx), and the model
       applies rx again, so f0 at N = 1 falls by up to 2.8%. alpha's
       normalisation was not defined.
     - beta0 is solved from the loaded transfer with the measured
       admittance. alpha is I(Z) over 2^b/15 of the X-stage current.
     - tests/test_model.py recovers analytic alpha, beta, G0, wp1, w2,
       gox, cx and gz within 1%. f0 at N = 1 agrees within 0.63% at tt.
   * - MR-4
     - serious
     - The transistor tile's gate-node pole sits near the band at N = 1,
       and a one-pole model then misses f0 by 2 to 8%.
     - The model carries the gate pole w2, fitted with the loop.
     - model bench at N = 1: f0 9.696 kHz against 9.635 kHz at tt. At
       slow the transistor tile's fit names no pair at N = 4, so model_f0
       has no value there (signoff/pending).
   * - MR-5
     - moderate
     - The Z conductance at V1 and V2 moves f0 at (1, 8) by 3.1% per
       10 nS, and scaling it by N alone misses its tail dependence.
     - gz and cz of every Z output are measured at N = 1 and 15 in the
       tile loads and taken as linear in N between them.
     - Partly covered: N = 4 is not measured. f0 at N = 4 agrees within
       0.45% at tt.
   * - MR-6
     - moderate
     - Parameters from another corner, netlist or seed would pass
       silently.
     - Every run regenerates the parameters from this corner's netlist,
       without mismatch, and both tiles read the same netlist.
     - The printed parameters are those written into the instance lines.
       They are not read back from ngspice, which is left open.
   * - MR-7
     - moderate
     - CV3's gates also drive the small CSN, and CV4 carries Rd and the
       inverter, so a bare conveyor bench misses their loads. The copies'
       phase at f0 matters for BR and AP.
     - Each conveyor has its own bench with its tile loads: CV3 with the
       copies' gate resistors, the small CSN and CL1, CV4 as dpr with CA.
       Each Z copy's phase is measured and modelled as a first-order lag.
     - tests/test_netlists.py holds the model's passives and the benches'
       tile loads equal to the tile's. Leads of the copies, such as those
       of CL1 and CA into HP and AP, are not modelled.
   * - MR-8
     - moderate
     - A straight tail law through codes 1 and 15 is 12 to 20% off at
       code 4 if the real law bends.
     - A table at tail codes 1, 2, 4, 8 and 15, log-log between them, and
       CV4's at its sums in use.
     - The bench prints the interpolation error at code 6: -1.7% on G0,
       +1.3% on wp1, +0.9% on w2 and +2.5% on cx at tt (commit 533bc28).
   * - MR-9
     - moderate
     - A half-width bit in the one drawn cell moves model and transistors
       together, so model_f0 does not catch it.
     - Own row model_alpha on the largest |alpha - 1|, at most 0.02. The
       fault patch halves bit 2 of the first output in the schematic, and
       the layout script draws it, so the extracted core carries it.
     - [[fault]] csn_bit2_half_width fails spec:model_alpha in the whole
       run (README, section 3). model_alpha reads 0.0039 at tt.
   * - MR-10
     - moderate
     - Check pairs (1, 15), (8, 8) and (15, 1) all put CV4's tail at 8,
       and only (15, 1) tests Q.
     - The codes map checks (1, 1), (1, 15), (8, 4) and (15, 1) against
       transistor runs, which span f0, Q and CV4's tail.
     - make codes-map at tt, in CI. The differences are printed and
       recorded in the datasheet.
   * - MR-11
     - moderate
     - OpenVAF parameters are model parameters unless declared per
       instance, arrays are not allowed, and a straight tail law can go
       negative below code 1.
     - Instance parameters with defaults outside their range, scalar
       tables, and the tail code held within 1 to 15 by a smooth limit.
     - A missing parameter stops ngspice, and the command fails with it.
   * - MR-12
     - minor
     - The model is linear and noiseless, so THD or noise from it would
       be wrong.
     - The model says that it is small-signal only, and the datasheet says
       so. THD, noise and headroom come from transistor runs.
     - Datasheet, codes map section.

10 Review of the start-up hold
==============================

The start-up hold (circuits/hold.sp) adds a block to the tile and an
output qs to the bias block, so it changes the plan. One fresh reviewer,
given only the specification and the changed plan, worked cases through it
on a hand deck of the hold alone (V1 and V2 loaded by 2.5 kohm and 20.9 pF,
qs from an ideal reference scaled by UT/Rb) and reported SH-1 to SH-4. No
case of that deck simulated the conveyors. The cases that did not fail
include the switch drive at slow (5.2 kohm on), the off leakage at fast
and 70 C (at most 30 pS), charge injection at release (under 0.12 mV on
V2), the normal operating point (the gate below 3 uV) and the budgets
(59.15 of 60 uA, 1,332 um2 of MIM). The table gives each finding with its
cover. The tile runs quoted are design runs of ``signoff sim
signoff/biquad.toml BENCH --corner C -j 1`` on the hold's branch
(/work/runs/por, not kept). As built, the qs cell sits in bias_tile, the
tile's variant of the bias block, and the block benches keep the bias
without it (design failures, F40).

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - id
     - severity
     - failing case
     - fix
     - test or run, result
   * - SH-1
     - moderate
     - The hold engages only while Cs dVDD/dt exceeds qs, so a supply
       ramp slower than about 80 us at tt leaves V1 and V2 free. In a
       1 ms ramp r peaks at 0.09 to 0.27 V.
     - None built. A supply detector that holds ds at VDD until the
       supply is in range, with the sink on a replica of a tail cell, is
       the proposed fix and needs its own review.
     - startup_ramp at (1, 15) and tt settles 311.75 us after a 1 ms ramp
       with the hold and without it, against 200 us. The hold releases
       near 450 us, and V2 ends the ramp 39 mV above its final level
       (a hand copy of that deck with V2 written out, /work/runs/ramp2,
       not kept). No row holds (1, 15) for the slow ramp. Open in
       signoff/pending under sh1_slow_ramp.
   * - SH-2
     - moderate
     - A supply dip does not re-arm the hold, because MS clamps ds near
       VSS during the dip. After a 50 us dip to 0.6 V there is no hold,
       and after a dip to 0 V it lasts 15 to 47 us.
     - None built, for the reason of SH-1.
     - No bench dips the supply. Open in signoff/pending under
       sh2_supply_dip.
   * - SH-3
     - moderate
     - An operating point that ngspice takes from its transient fallback
       leaves r at VDD, since the release takes 20 to 69 us, and ties V1
       and V2 to VCM through a few kohm.
     - The bode, offset, codes, loop and thd benches print the gate at
       their operating points, and own rows hold it within 10 mV of VSS.
       The tile's bench fixture starts IN, X2 to X4 and the outputs at
       VCM beside V1 and V2, so that gmin stepping finds the DC point
       (design failures, F42).
     - bode_hold_off: 0.00027 mV at (8, 8) and tt, 0.0029 mV at (15, 1)
       and fast. offset_hold_off at slow over 30 seeds failed on one
       sample (F38) and reads at most 3.3e-5 mV with the nodesets, with
       no sample from the fallback. codes_hold_off, loop_hold_off and
       thd_hold_off read 3.1e-5 mV at slow, 2.7e-4 mV at tt and 2.7e-4
       mV at tt (design runs of F42). codes_hold_off has no value at
       slow, because the codes post stops at N = 4 (signoff/pending).
   * - SH-4
     - minor
     - The plan's evidence was an ideal hold released at 30 us, while the
       real hold releases sooner at fast.
     - The power bench now prints the release time from the gate it
       writes, hold_release_us, and rows hold the gate at VSS at the end
       of each start-up run.
     - power at (1, 15): release 31.5, 52.6 and 14.6 us after the ramp and
       settling 39.05, 102.47 and 125.56 us at tt, slow and fast, against
       200 us. At (15, 8) and tt: 40.63 us. startup_ramp at (15, 8) and
       slow: 4.43 us after the 1 ms ramp and 59.9 us from zero state.

11 Runs quoted
==============

Sections 6 to 8 quote the whole sign-off run ``signoff run
signoff/biquad.toml -j 6`` on commit 3504e69 of 2026-12-24, as the
README's table does, unless another run is named. The ccii figures come
from ``signoff run signoff/ccii.toml -j 2`` on the same commit. Earlier
sections quote the runs of their own time. The run folders are not kept,
because build/ was lost when the machine was shut down. Section 9 and the
updated row DR4-1 quote design runs named in them and the CI run of commit
d53c188 on a clean clone (2026-12-24). The CI run of commit 0430058
(2026-12-25) repeats those figures, and the README gives it.
