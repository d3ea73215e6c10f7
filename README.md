# lontar-biquad

lontar-biquad is a digitally programmable current-mode second-order filter tile for a field-programmable analog array on IHP SG13G2. Four digitally controlled second-generation current conveyors (DPCCII) and two 20 pF MIM capacitors form a two-integrator loop. A 4-bit binary-weighted current summing network (CSN) at each Z port sets the pole frequency in proportion to the code N, and a programmable damping conveyor sets Q = N/N0. The tile delivers low-pass, band-pass, high-pass, band-reject and all-pass current outputs from a single 1.08 to 1.32 V supply. Its f0 is about 9.6 kHz at N = 1 and rises to about 148 kHz at N = 15.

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
| bias | circuits/bias.sp | UT/Rb reference from IREF, tail DACs, class-AB bias |
| biquad | circuits/biquad.sp | the tile |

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

The table gives the figures of the specification's rows from a whole `signoff run signoff/biquad.toml` made on 2026-12-24 at the state of this commit, on the schematic with estimated wire loads (no layout is extracted yet). Corners are tt (1.20 V, 27 C), slow (ss, 1.08 V, 0 C, rhigh and MIM wcs) and fast (ff, 1.32 V, 70 C, bcs). CI repeats the run on every landing.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| code linearity, N0 = 8 | 1 +- 0.03 | 1.029 | 1.028 | 1.021 |
| f0 at N = 1, N0 = 8 | 6.5 to 16 kHz | 9.62 kHz | 6.58 kHz | 15.74 kHz |
| Q at N = N0 = 8 | 1 +- 0.15 | 1.034 | 1.043 | 1.049 |
| response error at (8, 8) | at most 0.25 | 0.115 | 0.139 | 0.135 |
| response error at (1, 8), (1, 15), (15, 8), (15, 15) | at most 0.25 | 0.059, 0.031, 0.101, 0.084 | not run | not run |
| CV2 follower phase margin, N = 15 | at least 55 deg | 59.7 | 62.5 | 62.1 |
| CV3 follower phase margin, N = 15 (printed, not a row) | none | 72.4 | 74.2 | 73.9 |
| CV4 follower phase margin, N0 = 15 (printed, not a row) | none | 59.8 | 62.6 | 62.2 |
| summer follower phase margin | at least 55 deg | 70.4 | 73.4 | 70.2 |
| low-pass THD at f0/5, 100 nA peak | at most -40 dBc | -70.0 | -64.1 | -72.7 |
| supply current at (15, 8) | at most 60 uA | 55.8 uA | not a row | not a row |
| start-up after a 10 us ramp | at most 200 us | 48 us | 73 us | 25 us |
| CSN bit 0 to 3 weight, 3 sigma of 30 samples | +- 4% | 1.80, 2.08, 1.39, 1.11% | not a row | not a row |
| model f0 agreement | at most 3% | not built | not built | not built |

The CV3 and CV4 margins come from the loop bench after it gained their fixtures, in design runs of that bench at the three corners, which repeat CV2's, the summer's and the bias figures of the table exactly. The stretch rows are missed: code linearity reaches 1.029 against 1 +- 0.01, and the supply current is 55.8 uA against 30 uA. The bias V-to-I loop's phase margin is 71.4, 70.0 and 74.5 deg at tt, slow and fast (the same run). Pass-band gains at (8, 8) and tt are 1.001 (LP), 1.038 (BP, against Q = 1.034), 1.035 (HP), 0.998 (BR) and 0.999 (AP). At (1, 15) the low-pass DC gain is 0.80, because a loss near 90 Mohm on V2 is amplified by N0/N. That loss is an open item.

Further design runs outside CI, each made once with the project's decks, are given below.

| run | figure |
|---|---|
| weights, 300 samples at tt (`signoff sim signoff/biquad.toml weights --samples 300`) | 3 sigma of bits 0 to 3: 2.54, 1.92, 1.34, 1.11% |
| bode at (8, 8), ff at 1.08 V and 70 C | response error 0.173, Q 1.069 |
| bode at (8, 8), ss with rhigh and MIM bcs, 1.08 V, 0 C | response error 0.249, Q 1.086 |
| bode at (8, 8), ff with rhigh and MIM wcs, 1.32 V, 70 C | response error 0.049, Q 1.010 |
| loop at the same three crossings | CV2 margin 64.9, 64.8 and 55.9 deg, summer 73.3, 75.6 and 65.0 deg |
| bode at (15, 1), tt, slow, fast | Q 21.8, 27.8 and 51.4 against 15 |
| operating point at (1, 8), slow, 30 mismatch seeds | summer offset 2.4 mV sigma, V2 up to 196 mV from VCM |
| power at (1, 15), slow, tt, fast | settles 291, 300 and 291 us after the ramp |
| transient at (8, 0), tt, after a 100 nA pulse | sustained oscillation near 79 kHz, 4.9 uA peak to peak on LP |

The crossing with slow transistors and fast passives leaves almost no margin on the response error, and the (15, 1), mismatch and low-code start-up results are open items. What is not built yet stands in signoff/pending, which CI prints: the drawn and extracted ccii, the Verilog-A model and its bench, the codes map, the datasheet, the layout fault and the model fault, and several review cases. The lontar-biquad design review lists the review findings with the run that covers each, and the lontar-biquad design failures note lists the failures and attempts.

## 4 Drawn core

The conveyor cell ccii (ccii_core and its CSN) is drawn by layout/ccii.py, a klayout.db script that places the kit's PCells one at a time and wires them. The N and P unit arrays are common-centroid inside a row of dummies, the follower pair is interdigitated with end dummies, and every N+ area has a substrate tie within 20 um. `make layout` writes build/gds/ccii.gds, which is never committed. signoff/ccii.toml checks DRC, LVS and extraction of the cell, and every row of signoff/biquad.toml that uses ccii simulates its extracted netlist. The other blocks, R and C stay schematic. The picture below is doc/ccii_layout.png, made by `make layout-png`.

![ccii layout](doc/ccii_layout.png)

## 5 Use

Two commands serve on a fresh machine, from the repository root:

```
make bode        # f0, Q, the five pass-band gains and the response error; N=8 N0=8 CORNER=tt by default
make test        # the tests of the measurement code, the rule script and the benches' netlists
```

`make bode N=4 N0=4 CORNER=slow` sets the codes and the corner. It exits 0 once the run has printed every figure, whatever rows do not apply at that code pair, and non-zero when the simulation failed or a figure is missing. `make codes CORNER=slow` tabulates f0(N)/(N f0(1)) for N = 1 to 15 and prints the fitted poles at N = 1, 2, 3 and 15. Both draw the core first and simulate it extracted. `make layout` draws ccii, `make rules` runs the project's own check of rules LU.b and wide-metal spacing on it, `make extract` runs DRC, LVS and extraction and then the extracted core's weights (30 samples at tt) and loop benches at every corner, and `make layout-png` redraws the picture. The targets codes-map, model-check and datasheet are not built yet and say so.

## 6 Tools

The project needs ngspice with the IHP SG13G2 kit under $PDK_ROOT, KLayout with its Python module, Python 3 with venv (the Makefile installs numpy, scipy, matplotlib, pytest and klayout into .venv), and `signoff`, the sign-off command on this machine. `signoff run` holds every figure to the specification's locked limits, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. CI (.ci/run) installs make, patch and python3-venv where they are missing, fails when ngspice, klayout or signoff is absent, runs `make test`, draws the core, runs `make rules`, runs `signoff run` on every configuration in signoff/, prints signoff/pending, and fails on SIGNOFF FAIL or ERROR.

## 7 Layout of the repository

The folders are listed below.

| folder | content |
|---|---|
| circuits | the blocks |
| benches | the sign-off benches, plain ngspice decks, and the crossed corners for design runs |
| meas | the measurement code that the benches' post steps run |
| layout | the drawing script of ccii, its picture script and the project's own rule check |
| tests | pytest tests, cases in tests/cases, planted faults in tests/faults |
| signoff | the configurations, the locked limits and the pending list |
| doc | design review, failures and the layout picture |
