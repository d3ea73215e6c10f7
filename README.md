# lontar-biquad

lontar-biquad is a digitally programmable current-mode second-order filter tile for a field-programmable analog array on IHP SG13G2. Four digitally controlled second-generation current conveyors (DPCCII) and two 20.9 pF MIM capacitors form a two-integrator loop. A 4-bit binary-weighted current summing network (CSN) at each Z port sets the pole frequency in proportion to the code N, and a programmable damping conveyor sets Q = N/N0. The tile delivers low-pass, band-pass, high-pass, band-reject and all-pass current outputs from a single 1.08 to 1.32 V supply. Its f0 is about 9.6 kHz at N = 1 and rises to about 141 kHz at N = 15, at N0 = 8 and tt.

The CSN units are drain-switched, and off bits keep running into keepers, so the CSN's gate capacitance, which compensates each conveyor's follower, does not change with the code. Every bias current is proportional to UT/Rb with Rb of the same rhigh as the filter's resistors, so each follower's bandwidth keeps its ratio to f0 over process, supply and temperature.

## 1 Block diagram

The loop is drawn below. Currents count out of a Z port or into the input pin.

```
            +----------------------------------- i_lp (CV3, code N) --------------------+
            |  +-------------------------------- i_d  (CV4, code N0) -----+             |
            v  v                                                          |             |
 in --> X1 [CV1 summer] --h--> Rz-C1 (V1) --+--> Y2 [CV2, N] --i_bp--> Rz-C2 (V2) --> Y3 [CV3, N]
   Rt to VCM  | h copies                    |     X2: R  | copy                       X3: R | copies
              +--> hp, br, ap               |            +--> bp                            +--> lp, br, ap
                                            +--> Y4 [CV4, N0] X4: Rd --> -i_d (inverter) --> ap
```

The loop gives w0 = N/(15 R C) and Q = (N/N0)(Rd/R). HP = h, BP = i_bp, LP = i_lp, BR = h + i_lp and AP = h + i_lp - i_d, each the negative of the ideal response. The resistor Rz in series with each capacitor is a phase lead that cancels the summing conveyor's lag and most of the loop's excess damping.

## 2 Blocks

The circuit is hand-written SPICE on the kit's sg13_lv MOS, rhigh, rppd and cap_cmim, one block to a file. The table lists the blocks.

| block | file | content |
|---|---|---|
| ccii_core | circuits/ccii_core.sp | follower, floating class-AB control, cascoded X stage of 15 units |
| csn | circuits/csn.sp | 4-bit CSN with two outputs, drain switches, keepers |
| ccii | circuits/ccii.sp | ccii_core and one csn, the cell to be drawn |
| summer | circuits/summer.sp | summing conveyor with four unity copies |
| zinv | circuits/zinv.sp | class-AB current inverter |
| dpr | circuits/dpr.sp | damping conveyor with Rd and the inverter |
| bias | circuits/bias.sp | UT/Rb reference from IREF, tail DACs, class-AB bias. The tile's variant bias_tile adds the hold's current |
| hold | circuits/hold.sp | start-up hold of V1 and V2 at VCM until the bias has settled |
| biquad | circuits/biquad.sp | the tile |
| dpccii model | model/dpccii.va | Verilog-A model of one conveyor, compiled by OpenVAF |
| model tile | model/biquad.sp | the tile on four model conveyors, with the kit's R and C |

The tile's ports are given below.

| port | kind | description |
|---|---|---|
| in | current input | summing node, held at VCM |
| lp, bp, hp, br, ap | current outputs | into the next stage's input near VCM |
| nf3 to nf0 | static code | N, frequency code, 1 to 15 |
| nd3 to nd0 | static code | N0, damping code, 1 to 15 |
| vcm | bench pin | signal ground, VDD/2 |
| iref | bench pin | 1 uA reference current sunk by the tile |
| vdd, vss | supply | 1.08 to 1.32 V |

Codes 0 are invalid: N0 = 0 removes the damping, and the tile then oscillates near f0 (section 3), and N = 0 leaves C2 without a driver.

## 3 Results

The table gives the figures of the specification's rows from the CI run of commit 0430058 on a clean clone (`bash .ci/run`, 2026-12-25, which ran `signoff run signoff/biquad.toml` and `signoff run signoff/ccii.toml`). That circuit had no start-up hold. The hold is off at the operating point, so it moves only the start-up rows, which the design runs of the hold's branch give below (lontar-biquad design failures, F38). In those runs the bode bench at (8, 8) and tt repeats Q 0.997 and a response error of 0.123, and the supply current at (15, 8) and tt reads 59.15 uA. Every row that uses ccii simulates its extracted netlist. Summer, bias, CSN copies, inverter, R and C are schematic. The model rows compare the Verilog-A model with that netlist. Corners are tt (1.20 V, 27 C), slow (ss, 1.08 V, 0 C, rhigh and MIM wcs) and fast (ff, 1.32 V, 70 C, bcs). CI repeats the run on every landing. doc/datasheet.md and its plots in doc/plots were generated from this run and the 300-sample run below by meas/datasheet.py, and CI builds a fresh copy in build/ on every run.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| code linearity, N0 = 8 | 1 +- 0.03 | 0.980 | no value | 0.974, not shown met |
| f0 at N = 1, N0 = 8 | 6.5 to 16 kHz | 9.63 kHz | no value | 15.81 kHz, not shown met |
| Q at N = N0 = 8 | 1 +- 0.15 | 0.997 | 0.982 | 1.039 |
| response error at (8, 8) | at most 0.25 | 0.123 | 0.094 | 0.216 |
| response error at (1, 8), (1, 15), (15, 8), (15, 15) | at most 0.25 | 0.041, 0.024, 0.144, 0.132 | not run | not run |
| CV2 follower phase margin, N = 15 | at least 55 deg | 58.60 | 57.79 | 61.16 |
| summer follower phase margin | at least 55 deg | 57.47 | 61.42 | 57.63 |
| low-pass THD at f0/5, 100 nA peak | at most -40 dBc | -73.8 | -72.4 | -74.6 |
| supply current at (15, 8) | at most 60 uA | 59.12 uA | printed in the datasheet | printed in the datasheet |
| start-up after a 10 us ramp, (15, 8), with the hold (design runs, F38) | at most 200 us | 40.63 us | 55.67 us | 27.10 us |
| CSN bit 0 to 3 weight, 3 sigma of 30 samples | +- 4% | 2.67, 1.87, 1.24, 1.06% | not a row | not a row |
| model f0 agreement, N = 1, 4, 15 | at most 3% | 0.63% | no value | 1.01% |

f0 and Q are those of the dominant pole pair, from one rational fit of LP, BP and HP. At Q well below 1/2, BP's peak and the |HP| = |LP| crossing do not give f0. At fast the order-5 fit reads 0.974, but f0(1) moves by 1.55% over the judged fit orders (cr17_order_spread, `signoff run signoff/biquad.toml` on commit 4ef2c63), more than the margin of either row, so fast is not shown met. At slow the transistor fit at N = 4 names no pair, because a pole on the class-AB gate gn lies within twice the pair's upper pole, so code linearity, f0(1) and the model's agreement give no value there (lontar-biquad design failures, F14 and F33). In the same run the model reads f0 within 0.78% of the transistors at N = 1 and 15 at slow, and f0(1) at slow reads 6.58 kHz on transistors, which the row f0_n1 cannot use while N = 4 has no value. The stretch rows are missed: the supply current is 59.12 uA against 30 uA, and code linearity has no value at slow. The planted faults, the AP path without its inverter, a BR copy 20% low and bit 2 of a CSN output at half width, each fail their row in the same run.

The project's own rows, from the same run, are given below.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| gain errors LP, BP, HP, BR, AP at (8, 8) | at most 0.1 each | 0.001, 0.013, 0.019, 0.019, 0.024 | 0.001, 0.014, 0.006, 0.006, 0.001 | 0.001, 0.013, 0.021, 0.022, 0.021 |
| leftover damping at (8, 8), \|1/Q - N0/N\| | at most 0.0087 | 0.0031 | 0.0184 (missed) | 0.0379 (missed) |
| leftover damping at (15, 1) | at most 0.0087 | 0.0023 | 0.0185 (missed) | 0.0508 (missed) |
| Q at (15, 1) | 12.75 to 17.25 | 14.50 | 11.74 (missed) | 62.8 (missed) |
| response error at (15, 1) and (1, 15) | at most 0.25 | 0.187, 0.024 | not a row | not a row |
| CV3, CV4 and bias loop margins | at least 55 deg | 79.05, 60.99, 65.35 | 78.84, 62.29, 64.17 | 80.18, 61.39, 68.72 |
| tail(15)/tail(1) of CV2 and of CV4 | 14.85 to 15.15 | 14.99, 14.99 | 15.00, 15.00 | 14.96, 14.91 |
| summer offset sigma, 30 seeds, (1, 8) | at most 0.667 mV | not a row | 0.948 mV (missed) | not a row |
| start-up at (1, 15), with the hold (design runs, F38) | at most 200 us | 39.05 us | 102.47 us | 125.56 us |
| start-up hold released by the run's end, (1, 15) and (15, 8) | gate within 10 mV of VSS | below 0.001 mV | below 0.001 mV | 0.003 mV |
| start-up after a 1 ms ramp, (15, 8), with the hold (design runs, F38) | at most 200 us | 1.33 us | 4.43 us | 0 us |
| start-up from zero state, (15, 8), with the hold (design runs, F38) | at most 200 us | 45.61 us | 59.94 us | 33.29 us |
| supply drift over the last tenth, both start-ups at (15, 8), with the hold (design runs, F38) | at most 0.25% | 0 | 0 | 0 |
| follower offset spread over N = 1, 8, 15 | at most 1 mV | 0.289 | 0.192 | 0.618 |
| saturation margin of the follower's upper load, N = 15 | at least 0 mV | 102.06 | 178.43 | 2.83 (thin, F36) |
| damping inverter gain error | at most 0.01 | 0.0033 | 0.0026 | 0.0029 |
| rz of a unit pair at N = 1 | at least 1 Gohm | 1.065 | 1.507 | 0.593 (missed) |
| X-stage idle over tail current, N = 15 | 1.177 to 1.438 | 1.282 | 1.212 | 1.307 |
| model's worst bit weight, \|alpha - 1\| | at most 0.02 | 0.0039 | 0.0029 | 0.0030 |

The main loop's leftover damping grows from tt to fast by several times its window, because each follower's bandwidth does not track the MIM capacitance (lontar-biquad design failures, F19 and F25). At (15, 1) the loop therefore reaches Q = 62.8 at fast. The summer's lag no longer fills the notches at (15, 1): CV3's BR and AP copies take the same lag through gate resistors, and capacitors from CV3's and CV4's gates lead HP and -i_d (F32). The summer offset reads 0.948 mV, as in the CI run of commit d53c188, against 0.864 mV on commit 3504e69, with no change of the summer, and signoff notes that some operating points of the offset and loop benches came from ngspice's transient fallback. With the start-up hold that fallback left the hold engaged in one offset sample, and the nodesets of F42 now lead every offset sample and every code to its DC point, where the summer offset reads 0.854 mV (design run, F42). The conveyor cell's own run passes DRC, LVS, extraction and its planted layout fault (CI log). Its stability row reads the margins above and is judged on the schematic only, since the loop bench also holds blocks that are not drawn.

Further design runs outside CI, each made once with the project's decks, are given below. Folders under /work are outside the repository and not kept with it.

| run | figure |
|---|---|
| weights, 300 samples at tt on the extracted ccii (`make weights300 CORES=8` on a clean clone of commit 0430058, 2026-12-25, which runs `signoff sim signoff/biquad.toml weights --corner tt --samples 300`) | 3 sigma of bits 0 to 3 about the mean: 2.40, 1.84, 1.25, 0.97%. Mean plus 3 sigma: 2.42, 1.89, 1.29, 1.02%. Worst sample of bit 0: 3.26%. The same figures as the run on commit 4ef8051, and as the repeat on commit 70807b8 (`make weights300 CORES=6` on a clean clone, 2026-12-26) |
| model bench at tt, slow and fast (`signoff sim signoff/biquad.toml model --corner C -j 1`, commit 533bc28 before the tile's copy lag, and commit 2098966 at tt) | f0 agreement 0.68, no value and 1.03% on 533bc28, 0.63% at tt on 2098966. At slow the model reads 6.58, 26.13 and 96.92 kHz at N = 1, 4 and 15 against 6.53, no pair and 96.85 kHz |
| `make codes-map CORNER=tt` in the CI run of commit 0430058, as on commit 309d704 | all 225 pairs fitted, 11 marked (Q more than 15% off N/N0, all at N0 = 1). Checks against transistors: f0 within 0.47% at (1, 1), (1, 15), (8, 4) and (15, 1), Q within 0.6% except 6.9% at (15, 1) |
| offset at (1, 15), slow, 30 seeds (commit 4ef8051) | sigma 0.881 mV, V2 up to 148 mV above VCM (F30) |
| weights with Z held off VCM at slow (dz = -0.2, 0, +0.12, +0.13, +0.2 V) | 0.09% at 0 V, -2.2% at +0.12 V, -49% at +0.13 V, -56.6% at +0.2 V (F30, F34) |
| THD at (8, 8), slow, 30 fixed seeds (commit 3504e69) | -83.3 to -66.8 dBc, sigma 4.1 dB |
| bode at (8, 8) at the crossed corners x_ss_fastpass, x_ff_low and x_ff_slowpass (benches/crossings.toml, commit 3504e69) | Q 1.037, 1.050 and 0.992, response error 0.233, 0.225 and 0.064 |
| bode at (15, 1) at x_ff_low (commit 3504e69, and `signoff sim benches/crossings.toml bode --corner x_ff_low --at n=15 --at n0=1 -j 1` on commit 70807b8, 2026-12-26) | the fitted pair lies in the right half-plane, the tile oscillates. On 70807b8 the order-3 pair's pole sum reads +1.237e4 rad/s |
| ccii bench at the three crossed corners (commit 3504e69) | rz 0.972, 0.596 and 0.780 Gohm, offset spread 0.228, 0.723 and 0.343 mV, idle ratio 1.196, 1.223 and 1.326 |
| loop at the three crossed corners (commit 3504e69) | CV2 62.98, 63.77 and 58.30 deg, summer 64.05, 59.59 and 51.94 deg, CV4 61.33, 60.17 and 55.07 deg |
| power at (1, 15) for 3 ms at tt and slow (commit 3504e69) | settles 708 and 846 us after the ramp, with no drift left |
| `make bode` at (15, 1), (5, 3) and (4, 4) at slow on a fresh clone (commit 3504e69) | exit 0 each |
| `make bode` and `make model-check CORNER=tt` on a fresh clone of commit bb51c70 with an empty HOME (2026-12-25) | exit 0 each. Q 0.997 and response error 0.123 at (8, 8). The model reads f0 within 0.631, 0.449 and 0.297% of the transistors at N = 1, 4 and 15, N0 = 8 |
| `make extract CORES=2` on commit 3504e69 | exit 0: DRC, LVS and extraction pass, area 75,702 um2 |

The crossed-corner runs predate the tile's later changes and were not repeated, except bode at (15, 1) at x_ff_low: on today's tile its fitted pair still lies in the right half-plane, so the tile oscillates there and that case still fails. What is not met or not built stands in signoff/pending, which CI prints, each row with its best figure. The lontar-biquad design review lists the review findings with the run that covers each, and the lontar-biquad design failures note lists the failures and attempts.

## 4 Drawn core

The conveyor cell ccii (ccii_core and its CSN) is drawn by layout/ccii.py, a klayout.db script that places the kit's PCells one at a time and wires them. The N and P unit arrays are common-centroid inside a row of dummies, the follower pair is interdigitated with end dummies, and every N+ area has a substrate tie within 20 um. `make layout` writes build/gds/ccii.gds, which is never committed. signoff/ccii.toml checks DRC, LVS and extraction of the cell, and every row of signoff/biquad.toml that uses ccii simulates its extracted netlist. The other blocks, R and C stay schematic. The picture below is doc/ccii_layout.png, made by `make layout-png`.

![ccii layout](doc/ccii_layout.png)

## 5 Use

Two commands serve on a fresh machine, from the repository root:

```
make bode        # f0, Q, the five pass-band gains and the response error; N=8 N0=8 CORNER=tt by default
make test        # the tests of the measurement code, the rule script and the benches' netlists
```

`make bode N=4 N0=4 CORNER=slow` sets the codes and the corner. It exits 0 once the run has printed every figure, whatever rows do not apply at that code pair, and non-zero when the simulation failed or a figure is missing. `make codes CORNER=slow` tabulates f0(N)/(N f0(1)) for N = 1 to 15 and prints the fitted poles at N = 1, 2, 3 and 15. At slow and N0 = 8 it exits non-zero for now, because the fit names no pair at N = 3 and 4 (signoff/pending). Both draw the core first and simulate it extracted. `make layout` draws ccii, `make rules` runs the project's own check of rules LU.b and wide-metal spacing on it, `make extract` runs DRC, LVS and extraction and then the extracted core's weights (30 samples at tt) and loop benches at every corner, and `make layout-png` redraws the picture. `make model-check CORNER=tt` measures the model's parameters on this corner's block benches, runs the model tile and the transistor tile at N = 1, 4 and 15 with N0 = 8, and prints f0 and Q of both and the parameters. `make codes-map CORNER=tt` gives f0 and Q of all 225 code pairs from the model, as a table and a map in build/codes_map, and checks four pairs against transistor runs. `make datasheet` writes doc/datasheet.md and its plots in doc/plots from the sign-off runs in build/signoff, the codes map and, where it exists, the 300-sample weights run of `make weights300`. It makes the runs that are missing first, which on a fresh clone takes about an hour.

## 6 Tools

The project needs ngspice with the IHP SG13G2 kit under $PDK_ROOT, KLayout with its Python module, OpenVAF, Python 3 with venv (the Makefile installs numpy, scipy, matplotlib, pytest and klayout into .venv), and `signoff`, the sign-off command on this machine. `signoff run` holds every figure to the specification's locked limits, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. CI (.ci/run) installs make, patch and python3-venv where they are missing, fails when ngspice, klayout, openvaf or signoff is absent, runs `make test`, draws the core, runs `make rules`, runs `signoff run` on every configuration in signoff/, then `make codes-map CORNER=tt` and `make datasheet` into build/, prints signoff/pending, and fails on SIGNOFF FAIL or ERROR or when either make target fails.

## 7 Layout of the repository

The folders are listed below.

| folder | content |
|---|---|
| circuits | the blocks |
| model | the conveyor model, the model tile and the model's parameter benches |
| benches | the sign-off benches, plain ngspice decks, and the crossed corners for design runs |
| meas | the measurement code that the benches' post steps run |
| layout | the drawing script of ccii, its picture script and the project's own rule check |
| tests | pytest tests, cases in tests/cases, planted faults in tests/faults |
| signoff | the configurations, the locked limits and the pending list |
| doc | datasheet and its plots (generated), design review, failures and the layout picture |
