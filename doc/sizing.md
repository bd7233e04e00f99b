# Sizing of the regulator

The regulator is sized from the Type III current-amplifier equations of Compact and Scalable Capacitorless Linear Voltage Regulator (chapter 3 and appendix B.6) and from a small-signal model of the folded current amplifier of the plan. Every expression is held against ngspice on a controlled-source netlist before a sizing decision rests on it. The device values come from sweeps of the kit's models at the five corners of the specification. The first proposal is in `verdrop/sizing/proposal.py`, and `make sizing` writes it to `build/sizing/sizing.toml`, which is committed as `designs/ldo/sizing.toml` for the compiler and held equal to a fresh build by a `[[rebuilt]]` entry.

This document and the sizing code model the first circuit, with MS3 as the only pull-down of P and a `pfet_01v8` mirror 2. The regulator built now is the second form of the current amplifier, chosen and changed in the load-step study (`doc/step_study.md`). Its small-signal loops at rest are modelled by a built form of the same folded model, which is held against the loop probes under Predicted against probed loops below.

Unless a figure names another run, it comes from `make test` (the tests named beside it) or from `python -m verdrop.sizing --figures`, both run at commit 9bfe744 on the operating points of `python -m verdrop.sizing.devices`.

## Thesis equations against ngspice

`verdrop/sizing/thesis.py` holds the equations as sympy expressions and `verdrop/sizing/thesis_check.py` compares each with an ngspice `.ac` or `.pz` run of a netlist of G, E and F sources, resistors and capacitors. The check point is a turn-on state with the project's own values (F1 = F2 = 8, 40 native fingers at 20 uA, 300 pF), not the thesis's. Exact forms must agree to 0.05 dB, 0.5 degrees and 1% in poles and crossing. Approximate forms are held to 15% in poles and DC gain, 25% in crossing and 8 degrees in margin, which still fails at a factor of 2 in gain. Each check has a case just past its tolerance that fails, and the loop check also fails on a sign error, a factor of 2 and a swapped mirror-2 pole and zero (`tests/test_sizing_thesis.py`).

| Expression | Thesis | Result at the check point |
|---|---|---|
| Current loop gain | B.150 with H_I of 3.25 | within 1e-5 dB and 3e-5 degrees from 1 Hz to 10 GHz, 4 poles within 2e-6 |
| H_I and its poles and zero | 3.25, 3.13 to 3.15 | P1 and P2 within 6.4%, Z1 exact |
| Mirror-1 pole | B.131, 3.28 | exact form within 2e-6, 3.28 3.2% low |
| Mirror-2 pole and zero | 3.35, 3.36 | exact forms within 1e-6, approximations within 5.4% |
| DC current gain | 3.32, B.154 | 66.33 against 66.33 (exact), 72 with the '1 +' term, 64 without |
| Crossing and margin | 3.17, 3.37 | 17.6 MHz and 50.9 degrees against 15.7 MHz and 56.8 degrees |
| 60 degree design | 3.38, 3.39 | 63.6 degrees (3.38), 62.8 degrees (3.39 corrected) |
| Adaptive bias | 3.71 with 3.7.2 | DC gain within 3e-5 dB at 0.5 to 8 uA, 3.01 dB less per doubling |

Four printed forms are not used as they stand, and the code says why:

- 3.31 prints the mirror-1 bracket as 1 + s(C_A + g_m3) R_A,tot, which adds a capacitance to a conductance. The bracket of B.150, 1 + (s C_A + g_m2) R_A,tot, is used.
- 3.27 and 3.34 include 1/g_m in R_A,tot and R_B,tot, but B.150 carries g_m2 and g_m4 in its brackets as well. R_A,tot = R_A || r_o2 and R_B,tot = R_B || r_o4 of B.155 and B.156 are used.
- 3.39 as printed has g_m2 C_A + g_m4 C_B in its denominator. Substituting 3.28 and 3.35 into 3.38 gives g_m2 C_B + g_m4 C_A. As printed it sets a DC gain of 30.7 instead of 52.3 at the check point, for 74.0 degrees instead of 60.
- 3.28 (g_m2 / C_A) holds at turn-on but not at rest, where M2 idles below its threshold and 1/R_A sets the pole. At g_m2 = 3 nS and R_A = 4 MOhm it is 99% low (`test_mirror1_pole_approximation_fails_at_rest`).

In weak inversion, where the EA of this regulator sits, g_m follows the bias current and not its square root, so the adaptive-bias term of 3.71 leaves A_V = g_m R_G flat instead of lowering it.

## Folded model

`verdrop/sizing/folded.py` writes one element list of the folded amplifier (pass array with g_m, g_mb, g_ds and its capacitances, node P with the lead network, both mirrors with RA and RB, the sensor and its copies MS2 and MS3, the divider and the EA). lcapy solves it in the s domain, and ngspice runs the same list as a netlist. Each break is probed by double injection (a series voltage and a shunt current, combined as T = (T_v T_i - 1) / (T_v + T_i + 2)), so loading is included. The breaks are between VOUT and ISENSE (current loop), between VOUT and VSENSE (voltage loop) and at node A. At tt, IL 0 and 300 pF and at 5 mA and 50 pF, lcapy and ngspice agree within 0.05 dB, 0.5 degrees and 1% of the crossing at all three breaks (`tests/test_sizing_folded.py::test_lcapy_matches_ngspice`).

The review cases that the model answers:

| Case | Figures |
|---|---|
| R1 | The first plan's parallel form (EA current summed at A, 10 uS) peaks at -2.1 dB at IL = 0 and 300 pF and at -3.9 dB at 5 mA and 50 pF, with no crossing. The nested form has 51.9 dB of DC gain and crosses at 12.6 kHz with 85.8 degrees. |
| R4 | With the first plan's EA, the node-A break rises by 1.648, which is 1 + beta Gm_EA / g_s. The ISENSE break with the outer loop closed crosses at 78.7 kHz against 72.5 kHz for the current loop alone at IL = 0 and 300 pF, and at 2.11 MHz against 2.09 MHz at 5 mA and 50 pF. |
| S3 | With the outer loop closed, the phase unwrapped from DC carries one extra turn through the outer loop's encirclement. At IL = 0 and 300 pF the margin reads 409.2 degrees where the folded value is 49.2 degrees, so a bench that reads it as it stands passes every loop. The model folds the margin into -180 to 180 degrees, and the iloop bench must do the same. |

## Operating points

`python -m verdrop.sizing.devices` sweeps one finger of each device in its gate voltage at each corner, with the corner's supply, temperature and process, and writes `build/sizing/op/<corner>.json`. The model reads currents, g_m, g_ds, g_mb and the gate capacitances from these files. A missing or garbled file, a missing device or field, a value that is not a number and a file of the wrong corner each stop the sizing code with a message that names the file (`tests/test_sizing_devices.py`).

| Sweep | Device | Finger W/L, um | Held |
|---|---|---|---|
| native | nfet_03v3_nvt | 5/0.5 | source 1.2 V, drain at VIN, body at VSS |
| nunit | nfet_01v8_lvt | 0.5/1.0 | VDS 0.5 V |
| punit | pfet_01v8_lvt | 1.0/1.0 | VSD 0.5 V |
| punit_svt | pfet_01v8 | 1.0/1.0 | VSD 0.5 V |
| psense | pfet_01v8_lvt | 1.0/0.5 | source and body at 1.2 V |
| nlong, plong | nfet_01v8_lvt, pfet_01v8_lvt | 1.0/4.0 | EA output devices |

The device-facts table of the plan is reproduced by `tests/test_device_facts.py` from its own decks (`python -m verdrop.sizing.facts`). Every threshold and every gate voltage of the pass array lies within 5 mV of the plan, for example 1.491 V at fs and -40 C and 1.482 V at ss and -40 C for 40 fingers at 5 mA. The native current of 11 to 18 uA per um at VGS = 0 and 125 C is not reproduced (4.95 to 15.89 uA per um), and both cases are listed in `tests/misses.md`.

## First proposal

| Choice | Value | Reason |
|---|---|---|
| Pass array | 40 fingers of 5/0.5 um | the least that keeps P at 1.482 V or less at 5 mA (ss_cold), 0.118 V below VIN = 1.6 V for M5 |
| Mirror 1 | F1 = 8, units of nfet_01v8_lvt 1.0/1.0 um, RA = 2.0 MOhm | at rest M2 carries 34 to 57 nA and RA the rest of IA0 less the sensor current, and I_TH,A stays below IA0 for the turn-on |
| Mirror 2 | F2 = 8, units of pfet_01v8 2.0/1.0 um, RB = 1.6 MOhm | see below |
| IA0 | 0.8 uA nominal | above the sensor's rest current of 0.43 to 0.74 uA at every corner |
| Sensor | 2 fingers of pfet_01v8_lvt 1.0/0.5 um into 4 fingers of 0.5/1.0 um (MS1, MS2) | g_s of 7.7 uS at tt |
| Pull-down MS3 | 1/100 of the sensor current | its direct gain into P sets the crossing of the current loop at IL = 0 and 300 pF |
| Lead network at P | 300 kOhm in series with 5 pF to VSS | a zero below the current-loop crossing at IL = 0 and 300 pF |
| C_P added | none | P carries 190 to 217 fF of gate, drain and routing capacitance |
| EA | tail of 0.2 uA, one input finger, C_G = 10 pF | the outer loop crosses at 12 to 13 kHz, at least 5 times below the inner loop |
| Divider | 1.2 MOhm, beta = 0.5 | 1.0 uA, 1.18 uA at the low resistor corner |

At rest the small-signal gain from A to P is 0.73 to 0.95 (mirror 1 4.3 to 6.2, mirror 2 0.14 to 0.18), so the direct path through MS3 and the mirror path are of one order at the crossing.

The plan names pfet_01v8_lvt for M4 and M5. At fs and 125 C its threshold is near 0 V, so an idle M5 conducts at VSG = 0, and a conducting M5 has a transconductance of its current over n U_T whatever its gate does. With lvt units and nothing to cancel the leakage, MS3 must sink it, which sets the sensor's rest current to 26 uA at ff_hot and 67 uA at fs_hot. A replica that sinks 1.25 times the leakage from P brings Iq back to 5.7 and 6.7 uA, but mirror 2 then keeps a rest gain of 3.7 to 5.2 at the hot corners, and none of the nine lead networks tried (MS3 at 1/100) gave the current loop a positive margin at fs_hot, 1 mA and 300 pF (-47.6 degrees at best). The standard-threshold pfet_01v8 leaks far less there, and it still fits the headroom at 1.6 V, because B = VIN - VSG4 only has to keep M3 saturated. A pfet_01v8 variant of the mirror cell is therefore needed. These lvt figures come from runs of the same model with `mirror2="punit"` and were not kept as tests.

The EA output resistance assumes a gain of 10 over a plain 5-transistor stage (a cascoded output). The EA itself is not designed yet, and the 51 dB of voltage-loop DC gain rests on this figure.

### Figures of the proposal

From `python -m verdrop.sizing --figures`:

| Corner | Sensor rest, uA | Iq, uA | F1 F2 (IA0 - I_TH,A), uA | M5 turn-on, uA | P at rest, V | P at 5 mA, V |
|---|---|---|---|---|---|---|
| tt | 0.55 | 4.45 | 34.7 | 28.9 | 0.918 | 1.373 |
| ss_cold | 0.43 | 3.91 | 28.3 | 22.9 | 1.099 | 1.482 |
| ff_hot | 0.74 | 5.17 | 43.8 | 37.6 | 0.664 | 1.231 |
| sf_cold | 0.45 | 3.96 | 30.2 | 24.6 | 0.988 | 1.359 |
| fs_hot | 0.70 | 5.10 | 41.2 | 35.2 | 0.828 | 1.438 |

The current-loop margin is least at fs_hot, IL = 0 and 300 pF (46.9 degrees at 63.4 kHz) over IL 0, 20 uA, 0.2, 1, 2 and 5 mA and both CL ends. At 5 mA and 50 pF it is 84.5 to 125.7 degrees (`test_r2_current_loop_margin`). The voltage loop has 51.0 dB or more of DC gain and 84.2 degrees or more everywhere. The Iq sum carries the 1.18 factor on every current set by a resistor and stays at or below 5.17 uA (`test_r8_quiescent_sum`).

The quasi-static integration of the 0 to 5 mA step (`verdrop/sizing/largesignal.py`) gives the undershoot at 50 pF for a given slope of P after a given delay. Against an ngspice transient of the 40 kit fingers with the same gate ramp it reads 166.4 mV against 167.6 mV at fs_hot, 10 mV/ns after 5 ns (`test_r9_integration_against_a_transient`). P swings 0.61 V at fs_hot, not the 0.51 V of the plan, and 15 mV/ns after 5 ns gives 123.9 mV there, so 15.6 mV/ns is needed. The proposal's turn-on current charges the 190 to 217 fF at P at 106 to 198 mV/ns (`test_r9_undershoot_and_g1_turn_on`).

## Not modelled yet

- The gate floor, its rest current and dead band, and the edge that starts from it.
- The overshoot after a release and the recovery at IL = 0 and 300 pF. MS3 at 1/100 of the sensor current pulls P down weakly, so the release is the next case to model.
- The turn-on delay of the mirrors from rest, which the undershoot figures above take as 5 ns. The load-step study's turn-on model (`verdrop/sizing/stepmodel.py`) estimates it from a candidate's own operating point, and the load-step study gives its ratios to the step bench.
- Mismatch, and the capacitor corners of C_G and Cz.
- The area of the 15 pF of cap_mim_m3_1 in C_G and Cz, which the plan places over the circuit.

## Predicted against probed loops

`verdrop/sizing/loops.py` gives the folded model a built form, which reads the counts of the built core from `designs/ldo/ldo.toml` and the device values from `build/sizing/op/<corner>.json`. You compare its crossings with the loop probes of a sign-off run as follows:

    python -m verdrop.regulator.factors build/signoff/ldo

For each loop and corner the command prints the number of probed points with a crossing, the least and greatest ratio of predicted to probed unity-gain frequency, and the largest difference of margin (predicted minus probed), each with the point that gives it. A row fails, and the command exits with status 1, where a ratio lies outside 0.5 to 2 or a difference exceeds 15 degrees, where one side crosses and the other does not, or where no point can be compared. A row that the model cannot follow yet is printed with its reason and its figures but is not judged, and where no row is judged the command says so and exits with status 0. Probed points without a margin are listed below the table as "no crossing", "false op" or "voided". A missing or garbled report.json, values.csv, run.log or crossing frequency stops the command with a message and status 1 (`tests/test_loop_factors.py`).

| Option | Use |
|---|---|
| `--sim` | the folder comes from `signoff sim`, which writes no report.json |
| `--netlist schematic` or `layout` | needed with `--sim` where values.csv holds no row of a loop, because `signoff sim` leaves out a whole row when one run gives no value, and the margins are then read from each run's post.log |
| `--loop vloop` or `iloop` | compares one loop only |

The reader's figures are in each run's post.log, not in run.log. Both files are read, and run.log must exist.

### The built form

The built form keeps the element list of the folded model and changes its values:

| Part | First circuit | Built form |
|---|---|---|
| Mirror 2 | `pfet_01v8` units | the `plong` sweep, two 1/4 um fingers a unit |
| Pull-down of P | MS3 at 1/100 of the sensor | the rest sink, 1 `nlong` finger from NA, with no signal gain |
| RA, RB, RZ | 2.0 MOhm, 1.6 MOhm, 300 kOhm | 5, 3 and 1 segments of 99,989 Ohm, RZ also moved by the resistor corner |
| C_G, C_Z | 10 pF, 5 pF | 3 and 2 stacked MIM units at the corner's cap parameters (7.5 and 5 pF nominal) |
| IA0, EA tail, rest sink | set values | from the bias loop, with VREF across the 12 segments below X |
| EA input | one finger | 4 fingers a side, read from the `psense` sweep |

The sweeps hold every drain at one voltage, but the mirror outputs and current sources of the built core sit far from their diodes. The built form therefore scales each output current by 1 + (g_ds / I_D) dV from its own sweep, with the slope doubled for the 1/2 um PB fingers read from the 1/4 um sweep, and solves the bias loop, in which the split of the bias pair sets X about 25 mV above VREF. The rest point and these corrections are iterated four times. The corrections matter because the sensor's rest current is the difference of IA0 and the current of RA and M2, so an error of 4% in IA0 moves it by about 11%. Against a scratch op of the schematic core at tt and 1.8 V (`verdrop.sizing.stepmodel.rest_values`, not kept), on the work tree of commit 1bc8a60:

| Current at rest, tt | Built form | Op of the schematic | Without the corrections |
|---|---|---|---|
| Sensor | 0.655 uA | 0.649 uA | 0.424 uA |
| IA0 | 1.851 uA | 1.844 uA | 1.700 uA |
| M2 (diode of mirror 1) | 0.107 uA | 0.110 uA | 0.150 uA |
| Mirror 1 ratio | 10.85 | 10.74 | 8 |
| M5 and the rest sink | 87.9 nA | 87.5 nA | 100 nA |

The built form leaves out the sensor copy MSP (18 nA at rest, a load on ISENSE of about 3% of the sensor), the pull-down MPD and the gate-floor clamp (0.9 pA and 0.18 pA at rest at tt), and every extracted capacitance, for which the guesses of the first model remain at each node. It only describes the rest point, so it does not follow a point where MPD or the clamp conducts.

### Results

The figures below were printed by `python -m verdrop.regulator.factors` on the work tree of commit 0013897. The extracted rows are from the loop probes of `signoff run signoff/ldo.toml -j 7`, read from `build/signoff/ldo`, and the schematic rows from `signoff sim signoff/ldo.toml vloop iloop --schematic -j 7 --out build/signoff/factors_sch`, compared with `--sim --netlist schematic`.

| Netlist | Loop | Corner | UGF ratio | Largest PM difference, deg | Result |
|---|---|---|---|---|---|
| schematic | vloop | all five | 1.119 to 1.270 | +1.8 | pass |
| schematic | iloop | tt | 1.039 to 1.627 | -11.3 | pass |
| schematic | iloop | ss_cold | 1.028 to 1.329 | -4.0 | pass |
| schematic | iloop | ff_hot | 1.065 to 1.117 | -3.6 | pass |
| schematic | iloop | sf_cold | 0.812 to 1.047 | +21.9 (300 pF, 2 mA) | fail |
| schematic | iloop | fs_hot | 1.127 to 1.233 | -6.8 | pass |
| layout | vloop | all five | 1.175 to 1.324 | +2.1 | pass |
| layout | iloop | ff_hot | 1.104 to 1.170 | +7.9 | pass |
| layout | iloop | fs_hot | 1.170 to 1.296 | -7.0 | pass |
| layout | iloop | tt, ss_cold, sf_cold | 0.998 to 4.64 | up to +65.5 | not judged |

The one schematic row that fails is the current loop at sf_cold, where the probe crosses at 300 pF from 0.2 to 5 mA on a plateau that lies within a few dB of 0 dB (see below), so a small gain error moves the margin by tens of degrees. CI compares the extracted rows only.

The model places the voltage-loop crossing 12 to 32% above every probe, at nearly the same margin. The crossing follows beta GmEA / (2 pi C_G), so the input pair's transconductance, read from `psense` fingers of 1/0.5 um and not from the built 1/2 um fingers, is the likely cause.

The current loop at 0.2 mA and above hovers within a few dB of 0 dB from about 200 kHz to 4 MHz, so its crossing frequency moves by a factor of 2 to 4 for a gain error of 3 dB. With the first model's currents (the last column of the rest-current table) the built form placed the crossing at tt, 5 mA and 300 pF at 0.28 times the schematic's.

On the extracted core the current loop turns through a sharp resonance at 0.76 to 0.91 MHz at tt, ss_cold and sf_cold, at every load and CL, where its phase fell by 470 to 2,470 degrees a decade in the runs of commit 25cecb1, which the schematic does not show. The same crossing near 1 MHz was read on the extraction before its resistor networks were reduced. At ff_hot a milder one (260 to 310 degrees a decade at 0.76 MHz in those runs) leaves the crossing within the bars. In the run above the resonance sets the crossing at tt at 0.94 to 0.95 MHz from 0.2 mA up. The built form holds no extracted capacitance, so these three rows are printed with their reason and are not judged (`EXTRACTED_GAPS` in `verdrop/sizing/loops.py`). Remove a corner from that list once its probe is within the bars.

An earlier form of the probes took each sweep's op straight after the judged op, and ngspice then found other points at some runs (dc gains of -237 dB in the voltage loop and -139 dB in the current loop at ss_cold). Those runs failed the comparison on the schematic at ss_cold and sf_cold, and the probes now start every sweep from a reset (`doc/regulator.md`, vloop and iloop).
