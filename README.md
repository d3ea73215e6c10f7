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
| bias | circuits/bias.sp | UT/Rb reference from IREF, tail DACs, class-AB bias |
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

The table gives the figures of the specification's rows from the whole run `signoff run signoff/biquad.toml -j 6`, made on 2026-12-24 on commit 3504e69, the circuit of this commit. Every row that uses ccii simulates its extracted netlist. Summer, bias, CSN copies, inverter, R and C are schematic. Corners are tt (1.20 V, 27 C), slow (ss, 1.08 V, 0 C, rhigh and MIM wcs) and fast (ff, 1.32 V, 70 C, bcs). CI repeats the run on every landing.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| code linearity, N0 = 8 | 1 +- 0.03 | 0.983 | no value | 0.962 (missed) |
| f0 at N = 1, N0 = 8 | 6.5 to 16 kHz | 9.56 kHz | no value | 15.95 kHz |
| Q at N = N0 = 8 | 1 +- 0.15 | 1.005 | 0.989 | 1.043 |
| response error at (8, 8) | at most 0.25 | 0.111 | 0.097 | 0.195 |
| response error at (1, 8), (1, 15), (15, 8), (15, 15) | at most 0.25 | 0.038, 0.021, 0.181, 0.138 | not run | not run |
| CV2 follower phase margin, N = 15 | at least 55 deg | 58.66 | 57.83 | 62.10 |
| summer follower phase margin | at least 55 deg | 56.88 | 61.09 | 56.91 |
| low-pass THD at f0/5, 100 nA peak | at most -40 dBc | -74.6 | -73.1 | -75.5 |
| supply current at (15, 8) | at most 60 uA | 59.12 uA | 38.06 uA, printed | 103.0 uA, printed |
| start-up after a 10 us ramp, (15, 8) | at most 200 us | 38.2 us | 39.6 us | 27.0 us |
| CSN bit 0 to 3 weight, 3 sigma of 30 samples | +- 4% | 2.67, 1.87, 1.24, 1.05% | not a row | not a row |
| model f0 agreement | at most 3% | not built | not built | not built |

At slow the fit at N = 3 and 4 names no pair, because a pole on the class-AB gate gn lies within twice the pair's upper pole, so code linearity and f0(1) give no value there. At fast the N = 1 fit takes order 8, and lower orders read f0(1) up to 2.1% lower. Both are open items. The stretch rows are missed: the supply current is 59.12 uA against 30 uA, and code linearity has no value at slow.

The project's own rows, from the same run, are given below.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| gain errors LP, BP, HP, BR, AP at (8, 8) | at most 0.1 each | 0.001, 0.005, 0.011, 0.011, 0.044 | 0.001, 0.008, 0.013, 0.014, 0.017 | 0.001, 0.009, 0.015, 0.016, 0.044 |
| leftover damping at (8, 8), \|1/Q - N0/N\| | at most 0.0087 | 0.0055 | 0.0115 (missed) | 0.0410 (missed) |
| leftover damping at (15, 1) | at most 0.0087 | 0.0028 | 0.0187 (missed) | 0.0484 (missed) |
| Q at (15, 1) | 12.75 to 17.25 | 14.39 | 11.72 (missed) | 54.8 (missed) |
| response error at (15, 1) and (1, 15) | at most 0.25 | 0.738 (missed), 0.021 | not a row | not a row |
| CV3, CV4 and bias loop margins | at least 55 deg | 69.60, 57.31, 65.35 | 69.09, 58.29, 64.17 | 71.62, 58.58, 68.72 |
| tail(15)/tail(1) of CV2 and of CV4 | 14.85 to 15.15 | 14.995, 14.989 | 14.999, 14.999 | 14.958, 14.914 |
| summer offset sigma, 30 seeds, (1, 8) | at most 0.667 mV | not a row | 0.864 mV (missed) | not a row |
| start-up at (1, 15) | at most 200 us | still drifting | still drifting | 376 us (missed) |
| follower offset spread over N = 1, 8, 15 | at most 1 mV | 0.289 | 0.192 | 0.618 |
| damping inverter gain error | at most 0.01 | 0.0033 | 0.0026 | 0.0029 |
| rz of a unit pair at N = 1 | at least 1 Gohm | 1.065 | 1.507 | 0.593 (missed) |
| X-stage idle over tail current, N = 15 | 1.177 to 1.438 | 1.282 | 1.212 | 1.307 |

The main loop's leftover damping grows from tt to fast by six times its window, because each follower's bandwidth does not track the MIM capacitance (lontar-biquad design failures, F19 and F25). At (15, 1) the loop therefore reaches Q = 54.8 at fast, and at (15, 1) the summer's lag fills the notch of BR and AP. The conveyor cell's own run, `signoff run signoff/ccii.toml -j 2` on the same commit, passes DRC, LVS, extraction and its planted layout fault, and gives an area of 75,702 um2. Its stability row reads 58.66, 57.83 and 62.10 deg at tt, slow and fast, and signoff judges it on the schematic only, since the loop bench also holds blocks that are not drawn.

Further design runs outside CI, each made once with the project's decks, are given below. Their folders are not kept.

| run | figure |
|---|---|
| weights, 300 samples at tt on the extracted ccii (`signoff sim signoff/biquad.toml weights --samples 300 --corner tt -j 2`, commit 3e5ba7c, whose ccii is this commit's) | 3 sigma of bits 0 to 3: 2.42, 1.89, 1.29, 1.02% |
| THD at (8, 8), slow, 30 fixed seeds (`signoff sim signoff/biquad.toml thd --corner slow --samples 30 --at n=8 --at n0=8 -j 2`) | -83.3 to -66.8 dBc, sigma 4.1 dB, -73.1 dBc without mismatch |
| bode at (8, 8) at the crossed corners x_ss_fastpass, x_ff_low and x_ff_slowpass (benches/crossings.toml) | Q 1.037, 1.050 and 0.992, response error 0.233, 0.225 and 0.064 |
| bode at (15, 1) at x_ff_low | the fitted pair lies in the right half-plane, the tile oscillates |
| ccii bench at the three crossed corners | rz 0.972, 0.596 and 0.780 Gohm, offset spread 0.228, 0.723 and 0.343 mV, idle ratio 1.196, 1.223 and 1.326 |
| bias at the three crossed corners (commit 454ffe2, whose bias is this commit's) | tail ratio of CV2 14.999, 14.981 and 14.912, of CV4 14.999, 14.962 and 14.826 |
| loop at the three crossed corners | CV2 62.98, 63.77 and 58.30 deg, summer 64.05, 59.59 and 51.94 deg, CV4 61.33, 60.17 and 55.07 deg |
| codes at fast, N0 = 1 | worst ratio 0.983, f0(1) 15.50 kHz |
| codes at slow, N0 = 15 | stopped on a false operating point at N = 2 (design failures, F28) |
| power at (1, 15) for 3 ms at tt and slow | settles 708 and 846 us after the ramp, with no drift left |
| offset deck without mismatch at (1, 8) and (1, 15) | LP DC 23.5 and 22.4 nA at tt, 20.5 and 20.8 nA at slow, 56.0 and 50.9 nA at fast |
| peak supply current during the 10 us ramp, from the whole run's power records | 559 and 697 uA at (15, 8) and (1, 15) at tt, at most 697 uA over the corners |
| `make bode` at (15, 1), (5, 3) and (4, 4) at slow on a fresh clone | exit 0 each, Q 11.72, 1.711 and 1.008 |
| `make codes CORNER=slow` on a fresh clone | exit 2, because f0(1) and the worst ratio are missing at slow |
| `make extract CORES=2` on commit 3504e69 | exit 0: DRC, LVS and extraction pass, area 75,702 um2, bit weights 2.67, 1.87, 1.24 and 1.05% (3 sigma of 30), follower margin 58.66, 57.83 and 62.10 deg at tt, slow and fast |
| summer pair at 60u/1.5u and load at 24u/3u, in a copy of the project (design failures, F26) | offset sigma 0.908 mV, summer margin 48.8 and 47.8 deg at tt and fast, not kept |

What is not met or not built stands in signoff/pending, which CI prints, each row with its best figure. The lontar-biquad design review lists the review findings with the run that covers each, and the lontar-biquad design failures note lists the failures and attempts.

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
