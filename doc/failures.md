# lontar-biquad design failures

Each design failure met on the way is noted here with its cause and fix. Attempts at a missed limit are counted per row of the specification, and a row stays in signoff/pending until it is met. Figures name the run that made them. "Design run" means a plain ngspice run of the project's deck at one corner, outside sign-off.

## 1 Attempts per missed limit

The table counts the recorded attempts at each row that was missed at least once, and gives its worst figure in the latest whole sign-off run, the CI run of commit 0430058 on a clean clone (2026-12-25, quoted in the README). Nine rows are still missed or give no value at a corner, and signoff/pending lists each with its best figure. The rows follower_offset_spread, unit_rz and stability give the ccii bench or the loop with ccii extracted.

| row | attempts | worst figure now | state | failures |
|---|---|---|---|---|
| code_linearity | 7 | no value at slow, 0.974 at fast | no value at slow, not shown met at fast (cr17_order_spread) | F1, F12, F13, F14, F25, F33, F37 |
| f0_n1 | 4 | no value at slow, 15.81 kHz at fast | no value at slow, not shown met at fast (cr17_order_spread) | F13, F25, F33, F37 |
| model_f0 | 1 | no value at slow, 1.01% at fast | no value at slow, for the cause of f0_n1 | F33, F37 |
| damping_8_8 | 5 | 0.0379 at fast | missed | F17, F19, F25, F32 |
| damping_15_1 | 5 | 0.0508 at fast | missed | F17, F19, F25, F32 |
| q_n15_n0_1 | 6 | 62.8 at fast | missed | F17, F25 |
| function_15_1 | 3 | 0.187 at tt | met | F18, F32 |
| summer_offset | 3 | 0.948 mV sigma at slow | missed | F2, F26, F30 |
| startup_low_codes | 1 | 376 us at fast, no value at tt and slow | met in design runs with the start-up hold, 125.56 us at fast | F27, F38 |
| unit_rz | 3 | 0.593 Gohm at fast | missed | F23, F34, F35 |
| power | 2 | 59.12 uA at tt | met | F7 |
| stability_summer | 6 | 57.47 deg at tt | met | F6, F15 |
| stability_cv4 | 1 | 60.99 deg at tt | met | F16 |
| function_codes | 1 | 0.144 at (15, 8) | met | F12 |
| follower_offset_spread | 5 | 0.618 mV at fast | met | F22 |
| stability | 2 | 57.79 deg at slow | met | F24 |

Run folders under build/ named in this note are not kept: the machine was shut down more than once during the work of 2026-12-24, and build/ went with it. The commands and commits stay, and the figures were copied from the logs before they were lost, except where a note says so. Folders under /work named in F30 to F34 lie outside the repository and are not kept with it.

## 2 Failures

**F1. Code linearity at N = 1 (code_linearity).** With the summer's tail following N, f0(1) read 9% high and the ratio at N = 15 was 0.908 at tt (design codes run with a transistor stand-in for the summer). Cause: at N = 1 and N0 = 8 the band-pass upper edge sits near 8 f0, where the summer's follower, at about 0.4 MHz, adds 12 deg of lag to the damping loop. Fix: the summer's tail no longer follows N. The ratio then read 1.023 at tt (design run) and 1.028 at tt, 1.034 at slow and 1.012 at fast in the whole run. The slow corner still misses. Its likely cause is the band-pass measure at N = 1, whose upper edge lies where CV2's follower bends the response (review finding RV-5).

**F2. Summer offset (R2-3).** The first summer had 12.5 mV of systematic offset at X. Through Rt it put 0.45 uA on the summing node, and V2 sat 0.27 V from VCM at N = 1 (design operating point at tt), outside CV3's range. Cause: the input pair's drains sat at d1 and at gp, 0.17 V apart, and the pair's DIBL turned that into offset. A wider mirror load alone moved it by under 1 mV. Fix: both pair drains are cascoded from d1. Offset 1.0 mV at tt and 0.8 mV at slow, V2 within 45 mV of VCM at N = 1 (design operating points).

**F3. Quarter-area BR and AP copies.** CV3's BR and AP copies with units of the same W/L and a quarter of the area gave a low-pass copy 13.5% low (bode at tt, design run). Cause: the shorter units do not share the main units' threshold. Fix: full-size units. Gains 0.998 and 0.998.

**F4. Wide bias cell.** A single bias cell of 15 units (30 um wide) gave 0.63 uA instead of 2.0 uA, so the summer's and CV4's tails ran at a third of their value (bias block bench at tt, design run). Fix: constant outputs are DACs held at a fixed code, built from the same unit cells.

**F5. Bias loop margin.** With fewer DAC cells on the driver gate the V-to-I loop's margin fell to 51 deg (design loop run at tt). Cause: the gate capacitance that set its dominant pole fell from about 10 pF to 3 pF. Fix: a 20 um by 20 um NMOS gate capacitor on g. Margin 74, 71 and 83 deg at tt, slow and fast (design runs).

**F6. Summer phase margin (stability_summer).** In the project's loop fixture the summer's margin was 41, 48 and 35 deg at tt, slow and fast (whole run). The summer's own block bench had shown 58 deg because it loaded X with two feedback outputs only, and the tile adds the tap's two outputs and wiring. Attempt 1: minimum-width cascodes, switches and keepers in the tap, whose units carry 1/40 of a unit's current: 51.7 and 44.7 deg at tt and fast. Attempt 2: the summer's tail held at 10 code steps instead of 15: 59.6, 65.6 and 52.3 deg at tt, slow and fast (design loop runs). Nine steps gave 54.2 deg at fast but raised the response error at (15, 8) to 0.288, above the 0.25 limit. Cause at fast: the X-stage idle current rises 2.0 times against 1.68 for the bias, so fu rises faster than the X-node pole. Attempt 3: the tap removed and the CSN drain switches made smaller (0.3u/0.5u per unit weight), which cut the X-node capacitance: 70.4, 73.4 and 70.2 deg in the whole run.

**F7. Supply current (power).** The first whole tile drew 65.8 uA at (15, 8) at tt with a stand-in summer, and 68.6 uA with the summer and CV4 tails held at code 15 (design runs). Attempt 1: CV4's tail follows N0 again: 62.3 uA in the whole run with the summer at 15 steps. Attempt 2: the summer's tail at 10 steps and the bias tracking fixed (F10): 55.8 uA in the whole run.

**F8. Bench fixture error.** The first loop fixture tied both outputs of the CV3 stand-in to the summer's X, where the tile ties only one. It overstated the load. Fixed in the deck.

**F9. Follower loop gain at low frequency.** The loop gain taken as H/(1 - H) turned negative at low frequency, because the follower's static gain was 1.004 from the input pair's finite common-mode rejection. Fix: a response that starts at or above 1 is divided by its starting magnitude first. A test with a gain of 1.004 and 0.996 covers it.

**F10. Bias tracking at fast.** The tails at fast came out 2.15 times their tt value instead of 1.68, so fu rose faster than the X-node pole (design bias runs). Cause: the NMOS gate capacitor of F5, 400 um2 of thin oxide at 0.96 V, leaked enough at 70 C to pull the V-to-I loop off its PTAT voltage (109 mV against 83 mV). Fix: a 3.8 pF MIM capacitor, and every output built from the same 2 um units as the reference. Ratios 0.685 and 1.686.

**F11. Second pass on the conveyor core.** A reworked core with a cascoded input pair, a wider pair and a 3 times tail mirror met its offset, power and margin goals in its block bench, but in the tile the operating point failed to converge at slow (gmin and source stepping failed) and the bode run at slow gave a response error of 6.1 (design runs). There was no time to find the cause, so the first-cut core stands. The reworked core is not in the project.

**F12. Response error at (15, 8) (function_codes).** With the summer at 10 steps the error at (15, 8) reached 0.311 at tt (whole run). Cause: the followers' lags, above all the summer's, whose fu no longer follows N, and Q rose to 1.96. A larger CV3 tail (0.214) and a CV4 tail at full code (0.228) helped little for their current (design runs). Fix: a resistor Rz of 2.5 kohm in series with each integrating capacitor. Its zero near the summer's fu cancels the summer's lag at every code, so the band-pass tap was removed. Error 0.101, Q 1.914 (whole run). This change was reviewed (lontar-biquad design review, section 5).

**F13. Centring and the band-pass measure (f0_n1, code_linearity).** f0(1) read 6.34 kHz at slow against 6.5 kHz (whole run). Fix: R, Rd and Rt lowered 3.5%. f0(1) then read 6.53 kHz at slow but the code ratio at slow was 1.036 (design codes runs). Cause: at N = 1 the band-pass upper edge lies near 8 f0, where CV2's own follower bends the response, so the edge measure read f0(1) low (review finding RV-5). Fix: f0 and Q from a fit of a biquad with one output pole. Ratios 1.029, 1.028 and 1.021, f0(1) 6.58 kHz at slow (whole run).

**F14. A third pole between the pair's real poles (CR-17, order spread of f0(1)).** At N = 1 and N0 = 8 the fit found a pole with a sizeable residue between the pair's two real poles, so fits of other orders read f0(1) anywhere from 9.6 to 9.85 kHz at tt. Cause: the floating class-AB control drives gn from gp only below about 33 kHz, which leaves a pole on gn. A trial with 5 pF added on gn moved it from about 37 to 24 kHz at N = 1 (design codes run), deeper into the band. Attempt 1: a 5 pF MIM capacitor from gp to gn in every ccii (commit 8ec5557), so that the pole pairs with its zero. With ccii extracted the pole then sat at 16.9 kHz with residues near 0.01, and the spread of f0(1) over the judged fit orders read 0.54% at tt against the 0.5% that the issue asks (design codes run at commit 49e2bee). The whole run on commit 3e5ba7c found a worse case at slow: at N = 4 and N0 = 8, where Q is 0.5 and the pair's poles meet, the pole on gn sits at 31 to 33 kHz, within twice the pair's upper pole at 20 kHz, so the fit names no pair at any order and the rows code_linearity and f0_n1 give no value at slow. The larger C of F25 did not change that (build/runs/c1). Moving the gn pole needs a new ccii drawing and extraction, which did not fit this issue. The final figure is in section 1.

**F15. Summer margin with the drawn core (stability_summer).** With ccii drawn and extracted, the loop bench on the whole tile read the summer's margin as 47.1, 52.7 and 46.4 deg at tt, slow and fast (design loop runs at commit 49e2bee). Cause: the drawn Z ports put about 1.3 pF on X1, not the 0.5 pF of the budget, so with Rt = R/2 the X-node pole sat near the summer's fu. Attempt 1: a gp to gn capacitor in the summer, 50.9 deg at tt. Attempt 2: the summer's tail at code 6, 55.0 deg at tt, which slowed the summer too far for the damping loop. Attempt 3: Rt lowered to 0.35 R (18.6 kohm) and the tail at code 11: 59.07 deg at tt and 57.02 at fast (design loop runs, commit 454ffe2). Rt's lower value raises its noise current 1.2 times and the DC current that the summer's offset puts into the loop 1.43 times.

**F16. CV4 margin (stability_cv4).** CV4's margin read 51.6, 56.1 and 51.1 deg at tt, slow and fast at N = N0 = 15 (design loop runs at commit 49e2bee). Cause: the two half DACs on N and N0 put CV4's fu at (15, 15) as high as CV2's, with Rd and the inverter on its X node. Attempt 1: cells of 0.4 of a unit in all (0.2 on each DAC): 57.37 deg at tt and 55.08 at fast (design loop runs, commit 454ffe2).

**F17. Q at N = 15, N0 = 1 (q_n15_n0_1).** The first cut read Q(15, 1) as 21.8, 27.8 and 51.4 at tt, slow and fast against 15 within 15%. Attempt 1: CV4's tail as the sum of DACs on N and N0, Rz of 2.6 kohm and Rd 2.2% below R (commit 98908c2): 15.0 at tt on the schematic. With the core drawn and the summer slowed for its margin (F15), Q(15, 1) rose to 18.9 at tt with Rz1 at 3.2 kohm (attempt 2). Attempts 3 and 4: Rz1 at 3.6 and 4.0 kohm read 16.7 and 15.0 at tt, and with 4.0 kohm 14.59 at slow and 26.86 at fast (design bode runs, commit 454ffe2). The fast corner still misses. Its cause is F19.

**F18. Response error at N = 15, N0 = 1 (function_15_1).** The row reads 0.83 at tt, 0.99 at slow and 1.19 at fast against 0.25 (design bode runs, commit 454ffe2), and read 0.594 at tt before F17's last attempts. Cause, from the design review of the changed plan (DR4-1): the summer's lag sits in the loop's denominator but not in the numerators of BR and AP, and Rz1's lead, which cancels that lag in the loop, pushes the notch zeros off the jw axis by about f0/fu of the summer, 0.05 at N = 15. At Q = 15 a 5% residual on a peak of 15 is 0.75 per unit of input. No attempt was made at this row. Its remedy is a faster summer, which the supply budget does not allow at present (58.65 uA at tt against 60 uA, design power run on commit bfdf03e).

**F19. Leftover damping at the fast corner (damping_8_8, damping_15_1).** The leftover |1/Q - N0/N| reads 0.0017 at tt and 0.0032 at slow but 0.0193 at fast at (8, 8), against 0.0087 (design bode runs of 2026-12-24 on commit bfdf03e, build/runs/lead2). Design runs at (8, 8) on crossed corners split the cause: fast transistors at 27 C and typical passives read 0.0104 (of the other sign), typical transistors at 70 C read 0.0076, and typical transistors with bcs rhigh and MIM at 27 C read 0.0248. The passives drive it. The bias holds gm R constant, but f0 also follows the MIM capacitance while each follower's fu follows its gate capacitance, and the follower pairs sit in moderate inversion, where gm rises less than the current. Both lower fu/f0 by about 15% at bcs, and the loop's uncancelled lag grows with it. Attempts 1 and 2 were F17's Rd and Rz settings, which centre the leftover at tt only. Attempt 3: follower pairs three times wider (30u/1u), deeper in weak inversion: 1/Q - N0/N went from -0.0022 to +0.0055 at tt and from -0.0251 to -0.0128 with bcs passives (design bode runs on the schematic core, 2026-12-24, run folders not kept). The spread between tt and bcs fell only from 0.023 to 0.018, so the change was not kept. A follower fu that tracks the MIM capacitance needs either MIM compensation of each follower (about 13,000 um2 each) or twice the follower current, and neither fits the area or the supply budget. The rows stay open.

**F20. make bode and make codes on a fresh clone.** On a fresh clone both targets failed, because they simulate the extracted ccii and the environment was not built. Fix: both depend on layout and the environment (commit 8059ff4). make bode at (15, 1), (5, 3) and (4, 4) and make codes at slow then exited 0 on a fresh clone of that commit.

**F21. A false operating point at N = 10 and slow (code_linearity, f0_n1).** The codes run at slow and N0 = 8 fitted an 11 MHz pair at N = 10, and its post step stopped on a code ratio of 163 (`signoff sim signoff/biquad.toml codes --corner slow --at n0=8 -j 1`, repeated in build/runs/op/codes_slow_base). The operating point at N = 10 drew 418 uA against 32 uA at N = 9 and 11, with gp and gn of CV2 at 0.680 and 0.286 V instead of 0.744 and 0.203 V. Cause: this was no second state of the circuit. V1 and V2 have no DC path but the loop, so the solver needed gmin stepping at every code from 0 V, and at N = 10 gmin and source stepping both failed. ngspice then fell back without an error to a 10 us transient from rest and took its last point as the operating point. At that point the floating class-AB pair of CV2 carried 2.4 nA while its sink drew 52 nA, and the difference was still charging the 5 pF capacitor between gp and gn, so the point met no DC equation. A transient from that point with every node set by .ic returned to 32.9 uA and to 0.744 and 0.203 V within 100 us. The power bench at (10, 8) and slow started into the normal state (32.87 uA, settled 71 us after the ramp, build/runs/op/power_slow_10_8). Fix: the tile fixture sets nodesets on V1 and V2 at VCM. Newton's method then converged at (10, 8) and slow to 32.87 uA with CV2's gates at 0.744 and 0.203 V, the end point of that transient (hand runs of the codes deck in build/runs/op/opwork). The nodesets leave the solution alone: at (1, 8) and fast the operating point is the same with and without them to 1 uV (build/runs/op/opfast). The codes run at slow then gave every code with f0 from 6.80 kHz at N = 1 to 100.65 kHz at N = 15 and a worst ratio of 0.984, with no transient fallback and gmin stepping still at every code (build/runs/op/codes_slow_fix). Bode at (8, 8) and tt met its rows with Q 1.002 and a response error of 0.127 (build/runs/op/bode_tt_8_8_fix). Power at tt read 58.65 uA at (15, 8), and the start-up at (1, 15) read 313 us, the open item of the pending list (build/runs/op/power_tt_fix). The codes run at fast with the fix has no fallback either, but its fit at N = 1 names no pair (build/runs/op/codes_fast_fix), and that failure does not depend on the nodesets.

**F22. Follower offset spread (follower_offset_spread).** The follower offset v(x) - v(y) must not move by more than 1 mV over N = 1, 8 and 15. Cause: d1 moves about 0.11 V with N while gp is held by the X stage's idle current, so the input pair and the load see unequal drain voltages, and a long NMOS of this kit still moves 3 to 7% per 0.1 V of drain voltage in weak inversion. A second cause is any difference between XPS2's source current and XMQ2's sink current at gp, which appears as an offset that scales with 1/N. Attempt 1: short, wide loads (8u/0.5u) on a 10u/1u pair, as on main: 6.6 mV on the extracted core at tt (ccii bench before commit 503df3a, a run that is not kept). Attempt 2: pair and load self-cascoded (upper to lower ratio 16 on the pair and 32 on the load), XMQ1's drain held near gn by XMQ1C, XMQ1 and XMQ2 at 2.75u: 0.56, 0.33 and 1.10 mV at tt, slow and fast (ccii bench on the schematic, commit 503df3a). With XMQ2 at 2.8u: 0.267, 0.170 and 0.813 mV (ccii bench on the schematic, build/runs/circ/sch_tt, sch_slow and sch_fast). At fast and N = 15 the lower load device then dropped 0.105 V, which left the upper load device XM4C at 0.118 V against its saturation voltage of 0.127 V (design transient run of the ccii bench's N = 15 conveyor, build/runs/circ/explore). Attempt 3: load ratio 8 from 32u/0.5u upper devices without m=2 on 8u/1u lower ones: XM4C at 0.170 V against 0.133 V, but the spread at fast rose to 1.17 mV (build/runs/circ/sch_fast_a1), because the narrower upper devices shield the lower ones less. Attempt 4: load ratio 8 from the 64u/0.5u upper devices on 16u/1u lower ones: XM4C at 0.186 V against 0.127 V at fast and N = 15 (design run, build/runs/circ/explore), and a spread of 0.368, 0.209 and 0.747 mV on the schematic (build/runs/circ/sch_tt_a2, sch_slow_a2, sch_fast_a2) and 0.166, 0.229 and 0.337 mV on the extracted core (build/runs/circ/ext_tt, ext_slow and ext_fast). Attempt 4 broke the follower margin at slow (F24). Attempt 5: the pair's upper devices at 16u (ratio 8) and the load's lower devices at 8u/0.5u, for the margin: a spread of 0.289, 0.192 and 0.618 mV at tt, slow and fast on the extracted core (build/runs/circ/ext_e_tt, ext_e_slow and ext_e_fast), with XM4C at 0.183 V against 0.127 V at fast and N = 15 (design run, build/runs/circ/explore). Fix: attempt 5 stands. The drawn core interdigitates the lower and upper devices of the pair and of the load in rows of their own, with a dummy at each end.

**F23. Z-port output resistance (unit_rz).** rz of a unit pair at N = 1 reads 1.065, 1.509 and 0.593 Gohm at tt, slow and fast on the extracted core (build/runs/circ/ext_tt, ext_slow and ext_fast), against at least 1 Gohm. Cause: the N half sets rz. Split at fast, the P half gives 5.2 Gohm and the N half 0.68 Gohm (design run, build/runs/circ/explore). In this kit an NMOS in weak inversion has gds/Id of 0.3 to 0.46 per volt at 70 C nearly independent of L (4u, 8u, 14u and 16u tried), so one N cascode gains only about 46 over the unit's own output resistance. The design review's guess that the 0.5 um P cascode limits rz does not hold. Attempt 1: the N cascodes and their bias diode at twice the length (4u/8u for each unit, 2u/8u for the bias diode, and the X stage's cascodes alike): 0.687 Gohm at fast (design run, build/runs/circ/explore), so it was not kept. A regulated or double N cascode is the remaining fix. It changes the CSN and the Z-node headroom at slow, so it needs a design review and is not built. The row stays open in signoff/pending.

**F24. Follower margin at slow (stability).** With attempt 4 of F22 the margin of the drawn core's follower at N = 15 read 55.4, 54.3 and 59.2 deg at tt, slow and fast against at least 55 deg, and CV4's margin 54.2, 55.2 and 55.5 deg (make extract, loop on the extracted core, build/extract/loop_tt, loop_slow and loop_fast). Cause: the pair's 32u upper devices load x and y with their gates, and the load's 16u/1u lower devices load d1, the mirror node. Attempt 1: the load's lower devices at 8u/0.5u alone: 56.7 deg at tt, but CV4's margin fell to 46.9 deg at a unity crossing near 4.4 MHz (loop at tt in a copy of the project, not kept). Attempt 2: the pair's upper devices at 16u as well: 57.9 deg at slow and CV4 58.6 deg (loop at slow, build/runs/circ/copy_e), and 58.7 and 62.2 deg at tt and fast with CV4 at 57.6 and 58.6 deg (build/runs/circ/loop_e_tt and loop_e_fast). Fix: attempt 2 stands.

**F25. Leftover damping and f0(1) after the follower change (damping_8_8, damping_15_1, q_n15_n0_1, f0_n1).** The whole sign-off run on commit 3e5ba7c (2026-12-24, 15:00, build/runs/final) read the leftover |1/Q - N0/N| at (8, 8) as 0.0142, 0.0036 and 0.0490 at tt, slow and fast, against 0.0017, 0.0032 and 0.0193 before the follower pairs and loads were self-cascoded (F22, F24). Q(15, 1) read 21.9 at tt and 16.1 at slow, and at fast the fit found the pair in the right half-plane, so the tile oscillated at N = 15, N0 = 1. f0(1) read 16.53 kHz at fast against at most 16 kHz. Cause: the self-cascoded pair and load add lag to each follower, more at fast, and the change had been judged on the conveyor's own bench and loop margins only, never on the tile's response. Attempt 1 at f0_n1 (its second after F13): C1 and C2 from 20 to 20.9 pF, which lowers f0 without moving Rz's lead: f0(1) 15.77 kHz at fast and 6.56 kHz at slow (design codes runs in a copy of the project, build/runs/c1). The leftover at (8, 8) then read 0.0108 at tt and 0.0440 at fast, and Q(15, 1) 14.76 at slow and 981 at fast (design bode runs, build/runs/c1). Attempt 5 at q_n15_n0_1 and attempt 4 at the damping rows: Rz1 from 4.0 to 5.5 kohm with the larger C gave Q(15, 1) of 12.78, 10.62 and 37.3 at tt, slow and fast, and a leftover at (8, 8) of 0.0028, 0.0141 and 0.0382 (build/runs/r1). Rz1 at 5.0 kohm gave Q(15, 1) of 14.39, 11.72 and 54.8, and a leftover at (8, 8) of 0.0055, 0.0115 and 0.0410 (build/runs/r2). Fix: C at 20.9 pF and Rz1 at 5.0 kohm (commit 3504e69). The tile is stable at every corner again and centred at tt. The spread of the leftover over the corners, 0.053 at (8, 8), is six times the 0.0087 window, so no setting of Rz meets the damping rows at all three corners. Its cause is F19, made worse by the lag of the self-cascoded followers. The whole run on commit 3504e69 (build/runs/final2) repeats the leftover figures above and finds the code ratio at fast at 0.962 against 0.97, where the design run with Rz1 at 4.0 kohm read 0.9765: its fit at N = 1 takes order 8 and reads 15.95 kHz, while orders 4 to 6 read 15.60 to 15.74 kHz (F14). The larger Rz1 thus trades the fast corner of code_linearity for the damping at tt, and the row stays open either way, since it gives no value at slow.

**F26. Summer offset in the tile (summer_offset).** The summer's input offset, read as v(in) - v(vcm) at the tile's operating point at N = 1, N0 = 8 and slow, has a sigma of 0.944 mV over 30 fixed seeds, a 3 sigma of 2.83 mV against 2 mV (`signoff sim signoff/biquad.toml offset --corner slow --at n=1 --at n0=8`, build/runs/final/offset_try, commit 3e5ba7c). V2 then sits up to 135 mV from VCM and LP carries up to 226 nA of DC. The figure of 1.93 mV that commit 9b25e05 gave came from a run whose deck was not kept in the project, so the offset bench and its row now hold it. Attempt 1: pair and load of 16 and 9 times the area, 1.6 mV sigma on 12 seeds at a cost of 15 deg of the summer's margin at fast (design runs, lontar-biquad design review, section 3, R2-3). Attempt 2: the pair at 30u/1.5u and the load at 16u/2u (commit 9b25e05), the figure above. The whole run on commit 3504e69 reads a sigma of 0.864 mV (3 sigma 2.59 mV, build/runs/final2). C1, C2 and Rz1, the only changes between the two commits, carry no DC current, so the difference lies in the draws or in the operating points that ngspice reached through its transient fallback, which the run notes for this bench. It was not traced. Without mismatch the offset reads 0.41, 0.46 and 0.68 mV at tt, slow and fast, and LP carries 23.5, 20.5 and 56.0 nA at N = 1, N0 = 8 and 22.4, 20.8 and 50.9 nA at N = 1, N0 = 15 (the offset deck of that run at each corner without mismatch, run outside signoff in /work/runs/lpdc, not kept). Attempt 3: a sensitivity run at slow and N = 1 put 1 mV in series with each gate of the summer's bias and signal devices in turn (/work/runs/sens, not kept). The pair's offset enters at 1.0, the load's at 0.65, and the pair cascodes, class-AB sinks and replicas at 0.05 or less. With the kit's mismatch of 3.9 mV um for N and 2.2 mV um for P threshold, the pair gives 0.82 mV and the load 0.36 mV of sigma, 0.90 mV in all against the 0.864 mV measured, so the pair and the load are the cause. Pair at 60u/1.5u and load at 24u/3u (twice and 2.25 times the area), in a copy of the project: sigma 0.908 mV over 30 seeds, with the mean moved from about 0.6 to 1.53 mV, and the summer's margin fell to 48.8 and 47.8 deg at tt and fast (`signoff sim signoff/biquad.toml offset --corner slow --at n=1 --at n0=8 -j 3` and loop at tt and fast, /work/runs/off3, not kept). The larger gates load X1 and d1, and the longer load lowers the pair's drain headroom at slow, which likely moved the mean. It was not kept. After three attempts the row stays open, since a smaller sigma needs more pair area than the margin of X1 allows.

**F27. Start-up at N = 1, N0 = 15 (startup_low_codes).** The run on commit 3e5ba7c found the supply current at (1, 15) still drifting 0.47% over the last tenth of the 600 us run at tt, more than the quarter band that the measure allows, so the row gave no value at two corners. The design power runs on commit bfdf03e read 313, 400 and 301 us at tt, slow and fast. Cause: at Q = 1/15 the damping loop leaves a real pole near f0 Q, about 0.64 kHz at tt, whose time constant of about 250 us belongs to the filter. No attempt was made. A longer run would give a figure, but the row's 200 us cannot be met at that code without changing the filter's response. The whole run on commit 3504e69 reads 376 us at fast, and drifts of 0.50% and 0.42% at tt and slow (build/runs/final2). The power deck of that run at (1, 15) was run for 3 ms instead of 600 us at tt and slow, outside signoff (/work/runs/longpower, not kept), and its records read with meas.power: the current settles within 1% in 708 and 846 us after the ramp, to 50.69 and 32.73 uA, with no drift left at the end. Its excess falls from 2.11 to 0.16 uA between 400 and 1000 us at tt, a time constant of 231 us, which is the filter's real pole near f0 Q.

**F28. Codes at N0 = 15 and slow (review case DR4-13).** `signoff sim signoff/biquad.toml codes --corner slow --at n0=15 -j 1` on commit 3504e69 stopped on a code ratio of 881 (/work/runs/codes_slow_n0_15, not kept). At N = 2 ngspice found no operating point by gmin stepping and fell back to a transient, and at that point LP and BP carried no signal while HP read 0.33 at every frequency, so the fit named an 11.5 MHz pair. At N = 6 the fit read 18.67 kHz where the response puts f0 near 38.5 kHz. The other codes read f0 from 6.53 kHz at N = 1 to 96.28 kHz at N = 15 (fits of the run's raw files with meas.biquad in a one-off script). Cause: the fallback of F21 at another code, which the nodesets on V1 and V2 do not prevent there, and a fit that takes a wrong pair at Q = 0.4. Neither was traced, and no attempt was made. The same run at fast and N0 = 1 met both rows: worst ratio 0.983 and f0(1) 15.50 kHz (/work/runs/codes_fast_n0_1, not kept).

**F29. Summer margin at a crossed corner (stability_summer, review case of the crossings).** The loop bench at the crossed corners on commit 3504e69 (`signoff sim benches/crossings.toml loop --corner x_ff_slowpass -j 1`, /work/runs/loop_x_ff_slowpass, not kept) reads the summer's margin as 51.94 deg at fast process, 70 C and 1.32 V with wcs passives, against 55 deg, and CV4's as 55.07 deg. At x_ss_fastpass and x_ff_low the summer reads 64.05 and 59.59 deg and every other margin is at least 55 deg. Its likely cause, not traced: with wcs rhigh Rt is larger, so the pole of X1 moves towards the summer's fu of 3.39 MHz. No attempt was made, since the locked corners keep their passives with their process. The case stays in signoff/pending.

**F30. Z compliance at slow and the offset at N = 1, N0 = 15 (review cases DR4-14 and DR4-6).** The weights bench with every Z port held dz off VCM (`signoff sim signoff/biquad.toml weights --corner slow --samples 0 --at dz=D -j 1`, commit 7d2ce1c, /work/wt_runs/build/runs/weights_dz_*, not kept) reads every bit's weight error as 0.09% at dz = 0 and -0.01% at -0.2 V, but 0.12% at +0.10 V, -2.2% at +0.12 V, -49% at +0.13 V and -56.6% at +0.2 V (hand copies of the run deck). Moving z1 alone gives the whole loss, and its DC current moves from +1 nA to -67 nA, so the P half of z1 leaves saturation about 0.12 V above VCM at slow. In the tile V1 and V2 are Z nodes. The offset bench at N = 1, N0 = 15 and slow over 30 fixed seeds (`signoff sim signoff/biquad.toml offset --corner slow --samples 30 --at n=1 --at n0=15 -j 1`, commit 4ef8051, /work/wt_runs/build/runs/offset_1_15, not kept) reads the summer's offset sigma as 0.881 mV (mean 0.569 mV, worst 2.07 mV), V2 up to 148 mV above VCM in 5 of 30 samples, beyond that edge, and LP from -152 to 229 nA of DC. Sample 8 reached its operating point only through ngspice's transient fallback, and its LP of 229 nA against a V2 of 95 mV does not fit the other samples, so that point is likely false. Without mismatch the offset is 0.464 mV, V2 21.3 mV and LP 20.75 nA. The same offset cause as F26 holds at (1, 15). Both stay in signoff/pending.

**F31. Start-up from a slow ramp and from zero state (review case DR4-10).** The bench startup_ramp ramps VDD in 1 ms, and then starts again with every node at 0 V and the supply stepped at t = 0 (`signoff sim signoff/biquad.toml startup_ramp --corner C --at n=15 --at n0=8 -j 1`, commit 7d2ce1c, /work/wt_runs/build/runs/startup_tt, startup_slow and startup_fast). Both starts reach the power bench's state at every corner, 59.119, 38.057 and 103.04 uA at tt, slow and fast, and settle 1.4, 4.5 and 0 us after the ramp and 43.3, 41.7 and 33.0 us from the zero state, with a drift of at most 5e-5% over the last tenth. No rest state was found. The own rows startup_slow_ramp, startup_zero_state and their drift rows now hold these in CI. A repeat at slow on commit af7572f read 4.49 and 41.73 us (/work/runs/startup_slow_main).

**F32. Response error at N = 15, N0 = 1, the attempts (function_15_1).** The baseline on commit 4ef8051 splits the 0.738 at tt into LP 0.075, BP 0.189, HP 0.535, BR 0.527 and AP 0.738 (`signoff sim signoff/biquad.toml bode --corner tt --at n=15 --at n0=1 -j 1`, /work/runs/circA/t0_tt_15_1). HP carries as much as BR: HP = h has the summer's lag of about 2.4 deg at f0 in its numerator, which F18 did not count. AP has a second cause, the -i_d copy, which lags 26 deg at f0 and reads 0.90 of its size because the inverter's diodes carry one unit's current at N0 = 1. Attempt 1: a 2.2 pF MIM from gp3 to hp, br and ap: 1.199, with Q(15, 1) at 29.4, since the capacitors load gp3. Attempt 2: series rhigh of 12.5 and 8.3 kohm into the gates of CV3's BR and AP copies, which lags them as the summer lags h, with the inverter's upper devices at 8u/2u: BR 0.121 and AP 0.128, but HP kept the row at 0.532. Attempt 3: attempt 2 with the 2.2 pF capacitor from gp3 to hp alone, whose current -s C i_lp/gm leads HP: 0.264, Q 17.24. The next steps re-centred the damping: gate resistors 15.0 and 10.0 kohm, Rz1 4.63 kohm, Rz2 3.59 kohm and Rd 51.8 kohm, which flatten BP's phase at f0: 0.140 at tt (hand decks and runs of that bench in /work/runs/circA, c1, c2 and t7). The inverter's larger devices failed zinv_gain (0.029 and 0.0103 against 0.01), so the inverter stayed as it was, and a 1.2 pF MIM from CV4's gp to ap leads -i_d instead, by an amount that scales as 1/N0 as the inverter's pole does. Fix (commit 28d23e6): 0.187 at tt with Q 14.50 and a leftover of 0.0023, 0.578 at slow and 5.52 at fast (Q 11.74 and 62.8). At tt the response error at (8, 8) reads 0.123, function_codes 0.041, 0.024, 0.144 and 0.132, the gain errors at most 0.024, the supply current 59.119 uA and every loop margin at least 57.47 deg (/work/runs/circA/t9_*). The row is met at tt, where it is written. The fast corner's Q(15, 1) rose from 54.8 to 62.8 (F19). The HP lead scales as 1/N squared and is sized for N = 15.

**F33. The pole on gn at slow, third attempt (f0_n1, code_linearity).** The floating class-AB control's drive was doubled in the ccii (XMQ2 5.6u, XPS2 m=6, XMNA 2u, XMPA 4u), to raise the gm that sets the pole on gn, and the core redrawn (a copy of the project, /work/runs/circA/B1_floating_pair_2x.diff). Codes at slow then gave values: f0(1) 6.581 kHz and a worst ratio of 0.978, with a clean pair at N = 4 (26.27 kHz, Q 0.493) and the next pole at 177 kHz. At N = 3 the operating point came from ngspice's transient fallback (F21, F28), so that code's figure is not valid, and without it the worst ratio reads 0.983. The loop at slow held (CV2 60.83 deg). It was not kept: the ccii bench at tt read an offset spread of 8.35 mV against 1 mV and an idle-to-tail ratio of 1.07 against 1.177 to 1.438, because the doubled pair upsets the balance of XPS2 and XMQ2. After three attempts (F13, F25 and this one) f0_n1 stays open with its best figures, and the pole on gn needs a floating control whose balance is kept while its drive rises.

**F34. Z compliance at slow, the attempts (review case DR4-14), and unit_rz.** Operating points of the weights deck at slow with bit 0 on and dz = +0.13 V (main 3c9e268, /work/runs/zout/diag) show the cause of F30. The P half's drain switch is an NMOS with its gate at VDD and its body at VSS, so at +0.13 V it has 0.41 V of gate drive against a threshold of 0.433 V raised by the body effect. It saturates below the unit's 72.9 nA and pulls the cascode's drain up to 1.03 V, so the P cascode (VDS 1.1 mV against 0.247 V) and then the unit fall into triode. The cascode's own headroom, set by vcp at the unit's VSG less 50 mV, runs out near +0.10 V at the same time. At tt and fast the switch has 0.40 and 0.46 V of drive at +0.2 V, and the weights hold within 0.13% from -0.2 to +0.2 V. Attempt 1: vcp from one long diode (0.3u/16u) that gives the P units about 0.18 V at every corner, and z1's P switches at 4u/1u per unit weight: every bit within 0.13% from -0.2 to +0.2 V at slow, but rz 0.220 Gohm at fast and the summer's margin 52.61 deg at slow. Attempt 2: that diode with switches at 3u/0.5u: within 0.13% from -0.2 to +0.2 V at slow, tt and fast, the follower's margin 58.10 and 62.35 deg, but the summer's margin 52.90 deg at fast and rz 0.927 and 0.364 Gohm at tt and fast (attempt 2 at unit_rz). Attempt 3: the diode alone: -0.66% at +0.12 V and -49.5% at +0.13 V, so the switch decides (`signoff sim signoff/biquad.toml weights --corner C --samples 0 --at dz=D -j 1`, ccii and loop runs, in copies of the project, /work/runs/zout/t1 to t3, patches trial1 to trial3 there, not kept). None was kept. The larger switch loads X1, since CV4's z1 is X1 and ccii is one drawn cell, and its gate tunnelling current, about 0.39 nA at fast for 4u/1u, moves with v(z1) and so acts as a conductance on the Z port. A PMOS switch driven from an inverted bit, or a separate cell with large switches for CV2, would remove the limit, and both change a block or its ports, so they wait for a design review. unit_rz stays open after two attempts. Its N half gives about 0.72 Gohm at fast (unit gds 66 nS and a cascode gain of 47.7), and a second N cascode has no room at slow and dz = -0.2 V, where the N cascode already sits at 0.111 V against 0.102 V.

**F35. Z-port output resistance, third attempt (unit_rz).** The N half sets rz at fast (F23, F34), so two other N cascodes were tried on one N unit (4u/14u at 200 nA) with its cascode's gate 0.2 V above the unit's gate, in plain ngspice decks at the fast corner's process and 70 C (/work/runs/rz/rz.sp and w.sp, not kept). The unit alone gives 12.3 Mohm, gds/Id of 0.41 per volt. The kit's cascode of today, 2u/4u, gives 0.573 Gohm. Attempt 3a: wider or longer LV cascodes give 0.591 Gohm at 8u/4u, 0.613 Gohm at 16u/4u and 0.710 Gohm at 8u/8u, at most 24% more, because the cascode's own gds/Id is the same 0.4 per volt and its gm/Id is already near the weak-inversion limit. With the P half's 5.2 Gohm that gives 0.64 Gohm at best, against 1 Gohm. Attempt 3b: the HV NMOS of the kit as the cascode, 2u/4u, gives 3.23 Gohm, a gain of 263, which would lift the pair to about 2.0 Gohm at fast. Its gate needs the unit's gate voltage plus the HV device's VGS. A diode stack of an LV unit diode and an HV cascode diode at 100 nA reads 0.83, 0.99 and 1.11 V at fast, tt and slow (/work/runs/rz/v_mos_*.sp), so at slow the cascode's gate would sit above the 1.08 V supply, and the leg's PMOS mirror needs it about 0.1 V lower still. A wider HV diode lowers it by only about 50 mV. Neither was built. After three attempts unit_rz stays open in signoff/pending with its best figures, 1.065, 1.507 and 0.593 Gohm at tt, slow and fast (CI run on commit d53c188). A regulated N cascode would need an amplifier per output whose NMOS input holds the unit's drain at its VGS, about 0.3 V at slow, while the Z node at slow and VCM - 0.2 V sits at 0.34 V and leaves the unit's drain at most about 0.24 V (F34).

**F36. Saturation margin of the follower's load (CR-1, load_saturation).** The ccii bench now prints the VSD of the upper load device XM4C at N = 15 and its saturation voltage, read from a copy of XM4C held at the same terminal voltages. On the extracted core at fast it reads 123.0 mV against 120.2 mV, a margin of 2.83 mV, against margins of 102.1 and 178.4 mV at tt and slow (`signoff sim signoff/biquad.toml ccii --corner C -j 1`, commit 892f1bc, /work/runs/lt, not kept). The design run of F22, attempt 5, had read 0.183 V against 0.127 V at the same corner. That run's folder is lost and the difference was not traced, so the row is met but thin at fast. No change was made.

**F37. The pole on gn, fourth attempt (f0_n1, code_linearity, model_f0, CR-17).** F33's doubled control lost its balance because one wide device does not copy a narrow one in this kit: on the schematic at tt a single 5.6u XMQ2 sank 295 nA, 31% more than two 2.8u fingers (225 nA), and the follower pair supplied the difference (design run, /work/runs/gn/explore). Every scaled device was therefore built as m copies of its replica at the replica's finger width: XMQ2 on XMQ1, XPS2 on XPR, XMNA on XNAR and XMPA on XPAR. Three iterations were run with ccii drawn and extracted (`signoff sim signoff/biquad.toml BENCH --corner C -j 1`, a branch off commit 4a54570, folders in /work/runs/gn, not kept). The balance held in each. Iteration 1, two copies with XCAB kept: offset spread 0.434, 0.579 and 0.439 mV and idle ratio 1.283, 1.213 and 1.309 at tt, slow and fast, but codes at slow named no pair at N = 1, where the fit orders read 6.52 to 6.62 kHz, and N = 10 took its operating point from ngspice's transient fallback. The tile drew 59.46 uA at tt and CV2's margin at slow held at 58.08 deg. Iteration 2, three copies: the same at slow, with N = 1 reading 6.44 to 6.65 kHz over the orders, and rz 1.048 Gohm at tt. The fits at N = 1 show a mode near 60 to 75 kHz beside the pair's upper real pole at 53 to 57 kHz. Iteration 3, three copies with XCAB removed: the ccii figures returned to those of the baseline (offset spread 0.262, 0.291 and 0.466 mV, idle ratio 1.282, 1.212 and 1.309), the tile drew 59.80 uA at tt, and every loop margin held (lowest CV2 58.36 deg at slow and the summer 56.84 deg at fast). Codes at slow still named no pair at N = 1 (a pole at 57 kHz beside the upper pole at 55 kHz), and at tt the fit then named no pair at N = 1 either, because the pole on gn at 120 kHz lay within twice the upper pole at 84 kHz. Cause: at N0 = 8 the pair's upper real pole sits near 8 f0(1) for N = 1 to 3, so the pole on gn must either stay below it, paired with XCAB's zero (F14, which fails at N = 3 and 4 at slow), or lie beyond twice it at every corner. With XCAB three copies bring it only to about 70 kHz at slow. Without XCAB it lies at 110 to 150 kHz, which clears slow only in part and fails at tt. Each further copy costs about 0.34 uA at tt over three conveyors, so four copies would draw about 60.14 uA against 60 uA. Not kept. No scaling of the control within the budget moves the pole on gn far enough, and a change in its structure would need a design review. f0_n1, code_linearity, model_f0 and the order spread of CR-17 stay open in signoff/pending with their best figures.

**F38. Start-up at N = 1, N0 = 15, attempt 1 (startup_low_codes).** A design run of the power deck at tt with V1, V2, X2, X3 and the bias pins written out (/work/runs/porx, not kept) traced F27's slow start to the ramp itself. The tails of CV2 and CV3, 0.48 uA at N = 1, come up after the class-AB bias, so during the ramp the followers have no loop gain, both halves of each X stage conduct hard (800 uA from the supply at 10 us), and X2 and X3 run to 1.15 V. CV2's Z copy of that X current charged C2 to 184 mV above VCM by 15 us, and the real pole near f0 Q then carried V2 back with a time constant of about 250 us. The supply current follows V2 at about 51 uA per volt, because every CSN unit of CV3 runs whether its bit is on or off. An ideal hold of V1 and V2 at VCM through 1 kohm until 30 us, in hand copies of the deck, settled in 36.9, 100.9 and 126.2 us at tt, slow and fast. Fix: the start-up hold, a block of its own (circuits/hold.sp), reviewed before it was built (lontar-biquad design review, section 10). A 2 pF MIM carries its delay node up with the supply, a sink of the new bias output qs (a quarter mirror unit, about 0.03 uA at tt) discharges it, and two inverters drive transmission gates from V1 and V2 to VCM. Design runs on the hold's branch (`signoff sim signoff/biquad.toml power --corner C --at n=1 --at n0=15 -j 1`, /work/runs/por, not kept) read the release at 31.5, 52.6 and 14.6 us after the ramp and the start-up at 39.05, 102.47 and 125.56 us at tt, slow and fast, against 200 us, with the gate below 0.003 mV at the end of each run. At (15, 8) the start-up reads 40.63 us at tt and the supply current 59.15 uA. From zero state at (1, 15) and tt the tile settles in 99.6 us against 720.6 us without the hold. After a 1 ms ramp at (1, 15) and tt it still settles in 311.75 us, with and without the hold, since the hold does not engage in a slow ramp (review finding SH-1). The bode run at (8, 8) and tt repeats Q 0.997, a response error of 0.123 and a leftover damping of 0.0031. The offset bench at slow over 30 seeds (`signoff sim signoff/biquad.toml offset --corner slow --at n=1 --at n0=8 --samples 30 -j 3`) reads a sigma of 0.825 mV against 0.948 mV in the CI run of commit 0430058. Its sample 27 found no operating point by gmin or source stepping, and ngspice's transient fallback left the hold engaged, with V2 4.9 mV from VCM, LP at 441 nA and an offset of -0.007 mV, which is no DC solution (review finding SH-3). The new row offset_hold_off fails on that sample and stands in signoff/pending. A hand copy of that sample's deck with ngspice's optran option set to a 400 us fallback gave the same point.

**F39. Codes at N0 = 15 and slow, the diagnosis (review case DR4-13).** A helper's runs in a worktree of commit 87e8e0a (`signoff sim signoff/biquad.toml codes --corner slow --at n0=15 -j 1` and hand decks, /work/runs/dr413, not kept) split F28 in two. On today's tile every code converges by gmin stepping, so the fallback at N = 2 does not occur, and N = 2 reads 13.234 kHz. On the tile of commit 3504e69 the fallback at N = 2 recurs, and it is a solver failure, not a second state: a 10 us supply ramp, a transient from the fallback's snapshot and Newton's method from the normal state all reach 32.864 uA. Nodesets at VCM on IN, X2 to X4 and the five outputs, beside those on V1 and V2, removed every fallback at 41 operating points and moved no converged point by more than 1.01 uV, but they only steer gmin stepping, and the smaller sets that were tried each failed at some other point. They were not kept, since the bode, power, offset, loop, thd, startup_ramp and model benches were not run with them. At N = 6 the fit names a wrong pair. BP's edges put the tile's poles at 39.06 kHz and Q 0.390, with real poles near 18.7 and 81 kHz, and fit orders 3 and 4 read 39.25 and 39.00 kHz. From order 6 on, a doublet just above the lower pole merges with it into a near-real pair at 17.8 to 19.2 kHz, Q 0.501, whose weight is far above the doublet limit because two poles 3% apart have large partial-fraction terms of opposite sign. The 81 kHz pole then stands apart, and the fit takes order 9 at 19.04 kHz, a code ratio of 0.481. An analytic record of that case (real poles at 18.711 and 81.289 kHz, a doublet pole 3% above the lower one with its zero 2% above that) reads 18.99 kHz at order 6 against 39.0 kHz, and stays in the fit's tests as a strict xfail. Neither the fit nor the bench was changed. Weighing close poles together in the doublet test, or failing a fit whose pair disagrees with BP's centre and width, are the proposed fixes.

**F40. The model bench at slow with the hold's bias output (model_alpha, model_f0).** The first form of the start-up hold gave the bias block itself a fifth output qs, so every bench that holds a bias carried the extra cell. In the CI run of commit 44634e8 on a clean clone (2026-12-25, from 10:36) the model bench's conveyor bench of CV4 at a tail of 11.5 steps at slow met a singular matrix during gmin stepping (at an off cell of CV2's tail DAC) and reached a point whose Z port read a conductance of -1.96 uS against about 1 nS in the CI run of commit 87e8e0a. The bench then stopped, so model_alpha and model_f0 gave no value at slow. The cell's load on the bias is a quarter mirror unit, so the point is a different path of gmin stepping, as in F21 and F39, not a change of the circuit's DC state. Fix: the bias block keeps its ports, and the tile instantiates bias_tile, the same core and mirrors with the qs cell, defined in the bias block's file, so the block benches of the bias, the conveyor and the model are again the netlists that passed in the CI run of commit 87e8e0a. The power bench at (1, 15) and tt on that form reads 39.05 us, as before. A design run of the model bench on the earlier form with the cell split out passed CV4's bench at a tail of 11.5 steps at slow and then stopped because signoff took bias_tile from no file. The model bench on the final form at slow (`signoff sim signoff/biquad.toml model --corner slow -j 1`, /work/runs/por, not kept) completed, with model_alpha at 0.00291 and model_f0 without a value, because the transistor fit at N = 4 names no pair, as in the CI run of commit 87e8e0a.


**F41. The bias loop's row after bias_tile (stability_bias).** The landing CI of commit 1636201 failed on stability_bias alone: signoff judged the row as one about the bias block, and the loop bench no longer held that block, since the tile instantiates bias_tile (F40). Every other failed item was on the pending list. The bias loop's fixture in the loop bench is built from the bias core and mirrors and did not carry the hold's qs cell that the tile's bias has on its driver gate. Fix: the row names bias_tile, whose loop it measures, and the fixture carries the qs cell with its sink diode, so it loads g as the tile does. The limit is unchanged. The loop bench at slow on that form (`signoff sim signoff/biquad.toml loop --corner slow -j 1`, /work/runs/s11/loop_slow, not kept) reads the bias loop's margin as 64.21 deg against 64.17 deg in the CI run of commit 0430058, and the other margins as 57.80, 61.42, 78.84 and 62.29 deg.

**F42. Operating points from the transient fallback (offset_hold_off, review finding SH-3).** With nodesets on V1 and V2 alone, gmin stepping still failed at some codes and samples, and ngspice's transient fallback then left the start-up hold engaged: sample 27 of the offset bench at slow read a gate of 1080 mV (F38), and in the landing CI of commit 1636201 the codes bench at slow and N0 = 8 took N = 4 from the fallback and read a code ratio of 467. Fix: the tile's bench fixture also starts IN, X2 to X4 and the five outputs at VCM, the set that F39's diagnosis had shown to remove every fallback at 41 operating points. The nodesets only steer gmin stepping, which still runs. The codes, loop and thd benches now print the hold's gate as the bode and offset benches do, the largest over each run's operating points (over the whole run for thd), and own rows hold it at most 10 mV. Design runs on that form (`signoff sim signoff/biquad.toml BENCH --corner C -j 1`, /work/runs/s11, not kept) read:

| bench, corner | result |
|---|---|
| offset, slow, (1, 8), 30 seeds | no sample took the fallback, gate at most 3.3e-5 mV, summer offset sigma 0.854 mV |
| codes, slow, N0 = 8 | no code took the fallback, gate 3.1e-5 mV, the fit names no pair at N = 4 as in the CI run of commit 87e8e0a |
| bode, slow | figures as in the CI run of commit 1636201, gate 3.1e-5 mV |
| loop, tt | margins as in that CI run, gate 2.7e-4 mV |
| thd, tt | -73.78 dBc, gate 2.7e-4 mV |
| power, tt, (1, 15) | start-up 39.05 us, release 31.52 us, as before |
| model, tt | f0 agreement 0.652% and worst bit weight 0.0039, as before. The model tile has no X nodes, so those three nodesets sit in the transistor tile's fixture |

The summer offset's sigma rises from 0.825 to 0.854 mV, because sample 27 now counts at its DC solution. The codes bench's own post stops at N = 4 at slow, so signoff takes no figure from that run and codes_hold_off has no value there, although the deck printed 3.1e-5 mV. That row stands in signoff/pending for the cause of code_linearity.

**F43. Unit check on the new hold rows (codes_hold_off, loop_hold_off, thd_hold_off).** The CI run of commit f0a7fe1 on a clean clone (2026-12-25, from 15:29) failed loop_hold_off and thd_hold_off at every corner, although each read 0.0029 mV at most against 10 mV: with only an upper bound, signoff takes a figure that far below its bound for one printed in the wrong unit. The bode and offset rows bound the gate on both sides and were not flagged. Fix: the codes, loop and thd benches name the gate's figure as printed, as signoff's message proposes. The limit is unchanged. Every other failed item of that run was on the pending list, and the run was stopped after the biquad configuration's verdict. Its figures are those of the design runs of F42: every offset sample reaches its DC point, the gate reads at most 3.3e-5 mV over the 30 samples, and the summer offset's sigma reads 0.854 mV.

**F44. The conveyor's configuration after the start-up hold (ccii stability).** In the CI run of commit 00a4d49 on a clean clone (2026-12-25, from 16:14) the biquad configuration ended open with every failed item on the pending list, and its planted faults passed. The ccii configuration failed: its loop bench stopped on an unknown subcircuit, because that configuration named the tile's schematic blocks as they were before the start-up hold and did not name bias_tile or the hold. Fix: both are named, from the bias block's file and the hold's file. The run was stopped while it made the codes map.

**F45. Run time of the codes bench (code_linearity, f0_n1, codes_hold_off).** The sign-off run of commit 4ef2c63 on a clean clone (2026-12-26, made for the datasheet) stopped the codes bench at slow after signoff's default of 30 minutes, at N = 13, so `make datasheet` found no post log at slow and failed. The runs at tt and fast took 28 and 25 minutes. Cause: since F42 every code solves its operating point twice with dynamic gmin stepping, once for the hold's gate and once inside the ac analysis, 1.5 to 3.3 minutes a code under a full sign-off load. The CI run of commit 70807b8 (2026-12-25) had finished within the limit. Fix: the codes bench may take 60 minutes. The CI run of commit b2a3fd8 on a clean clone (2026-12-26, from 05:25) then finished the codes bench at slow in 37 minutes, but stopped the loop bench at tt and slow after 30 minutes, and fast took 28.6 minutes. The loop bench adds an operating point at each of its four code pairs for the hold (F42), and had taken 24 to 27 minutes in the run of 4ef2c63. Its rows stability, stability_summer, stability_cv3, stability_cv4, stability_bias and loop_hold_off had no value at two corners, so the biquad configuration would have failed, and the run was stopped during the planted faults. Second fix: the loop bench may take 60 minutes in both configurations. The model bench, which took 24 to 25 minutes in that run against its 30, was given 60 too. The codes bench at tt had taken 30 minutes there. No figure or limit changes. Dropping the separate operating point would halve the time, but the ac analysis keeps no DC node voltage to read the gate from, so it stays.
