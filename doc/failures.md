# lontar-biquad design failures

Each design failure met on the way is noted here with its cause and fix. Attempts at a missed limit are counted per row of the specification, and a row stays in signoff/pending until it is met. Figures name the run that made them. "Lead's run" means a plain ngspice run of the project's deck at one corner, outside sign-off.

## 1 Attempts per missed limit

The table counts the recorded attempts at each row that is missed in the latest whole run.

| row | attempts | best figure | run |
|---|---|---|---|
| code_linearity | 1 (F1) | 1.034 at slow | whole sign-off run |
| f0_n1 | 0 | 6.34 kHz at slow | whole sign-off run |
| power | 1 (F7) | 62.3 uA at tt | whole sign-off run |
| stability_summer | 2 (F6) | 52.3 deg at fast | lead's loop runs |

## 2 Failures

**F1. Code linearity at N = 1 (code_linearity).** With the summer's tail following N, f0(1) read 9% high and the ratio at N = 15 was 0.908 at tt (lead's codes run with a transistor stand-in for the summer). Cause: at N = 1 and N0 = 8 the band-pass upper edge sits near 8 f0, where the summer's follower, at about 0.4 MHz, adds 12 deg of lag to the damping loop. Fix: the summer's tail no longer follows N. The ratio then read 1.023 at tt (lead's run) and 1.028 at tt, 1.034 at slow and 1.012 at fast in the whole run. The slow corner still misses. Its likely cause is the band-pass measure at N = 1, whose upper edge lies where CV2's follower bends the response (review finding RV-5).

**F2. Summer offset (R2-3).** The first summer had 12.5 mV of systematic offset at X. Through Rt it put 0.45 uA on the summing node, and V2 sat 0.27 V from VCM at N = 1 (lead's operating point at tt), outside CV3's range. Cause: the input pair's drains sat at d1 and at gp, 0.17 V apart, and the pair's DIBL turned that into offset. A wider mirror load alone moved it by under 1 mV. Fix: both pair drains are cascoded from d1. Offset 1.0 mV at tt and 0.8 mV at slow, V2 within 45 mV of VCM at N = 1 (lead's operating points).

**F3. Quarter-area BR and AP copies.** CV3's BR and AP copies with units of the same W/L and a quarter of the area gave a low-pass copy 13.5% low (bode at tt, lead's run). Cause: the shorter units do not share the main units' threshold. Fix: full-size units. Gains 0.998 and 0.998.

**F4. Wide bias cell.** A single bias cell of 15 units (30 um wide) gave 0.63 uA instead of 2.0 uA, so the summer's and CV4's tails ran at a third of their value (bias block bench at tt, lead's run). Fix: constant outputs are DACs held at a fixed code, built from the same unit cells.

**F5. Bias loop margin.** With fewer DAC cells on the driver gate the V-to-I loop's margin fell to 51 deg (lead's loop run at tt). Cause: the gate capacitance that set its dominant pole fell from about 10 pF to 3 pF. Fix: a 20 um by 20 um NMOS gate capacitor on g. Margin 74, 71 and 83 deg at tt, slow and fast (lead's runs).

**F6. Summer phase margin (stability_summer).** In the project's loop fixture the summer's margin was 41, 48 and 35 deg at tt, slow and fast (whole run). The summer's own block bench had shown 58 deg because it loaded X with two feedback outputs only, and the tile adds the tap's two outputs and wiring. Attempt 1: minimum-width cascodes, switches and keepers in the tap, whose units carry 1/40 of a unit's current: 51.7 and 44.7 deg at tt and fast. Attempt 2: the summer's tail held at 10 code steps instead of 15: 59.6, 65.6 and 52.3 deg at tt, slow and fast (lead's loop runs). Nine steps gave 54.2 deg at fast but raised the response error at (15, 8) to 0.288, above the 0.25 limit. Cause at fast: the X-stage idle current rises 2.0 times against 1.68 for the bias, so fu rises faster than the X-node pole. Still missed at fast.

**F7. Supply current (power).** The first whole tile drew 65.8 uA at (15, 8) at tt with a stand-in summer, and 68.6 uA with the summer and CV4 tails held at code 15 (lead's runs). Attempt 1: CV4's tail follows N0 again, and the summer's tail is 10 steps. 62.3 uA in the whole run with 15 steps. Still missed.

**F8. Bench fixture error.** The first loop fixture tied both outputs of the CV3 stand-in to the summer's X, where the tile ties only one. It overstated the load. Fixed in the deck.

**F9. Follower loop gain at low frequency.** The loop gain taken as H/(1 - H) turned negative at low frequency, because the follower's static gain was 1.004 from the input pair's finite common-mode rejection. Fix: a response that starts at or above 1 is divided by its starting magnitude first. A test with a gain of 1.004 and 0.996 covers it.
