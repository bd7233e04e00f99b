# Load-step study

The first compiled regulator regulates at DC but misses the undershoot and overshoot rows by about 3.5 times, and its mirror 2 is `pfet_01v8`, against the specification's lvt signal path. This study measured four current amplifiers against it on the step bench, the dc bench and the two loop probes, and chose one for the next build. No candidate meets the step rows or the current-loop row yet. The chosen circuit, c1h, is the only eligible one that keeps every dc point of the vout row and it passes the most current-loop points. The reasons it still fails are given below with what comes next, and its built form, with the changes that the build needed, is described in the section The built form.

## How the figures were made

Every candidate is a placement description in `designs/ldo/study/`, compiled by the project's compiler, and every figure was run on the schematic netlist with sign-off's simulator set-up through the study runner:

    .venv/bin/python scripts/step_study.py designs/ldo/study/FILE.toml --bench step --corner tt,fs_hot --at vdd=1.6 --at cload=50p,300p --model
    .venv/bin/python scripts/step_study.py designs/ldo/study/FILE.toml --bench dc --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --at vdd=1.6,2.0 --at iload=0
    .venv/bin/python scripts/step_study.py designs/ldo/study/FILE.toml --bench iloop --corner tt --at vdd=1.6 --at cload=300p,50p --at iload=0,5e-3

(vloop likewise). The runs were made on 2026-12-24 on the tree of commit 0918ac7: the candidate files, the benches and the runner are those of that commit. The step bench is `benches/step.sp` unchanged, so a figure is judged only when the train settles. `drop_r1` and `rise_f1` are the first edge from rest and the first release, and the worst of the train is `drop_raw` and `rise_raw`, which include the re-steps 100 ns to 5 us after a release. The loop probes `benches/iloop.sp` and `benches/vloop.sp` break the core between VOUT and ISENSE or VSENSE and combine a series voltage and a shunt current injection. They read `pm_deg` at the last falling 0 dB crossing and count as `conditional` the -180 degree crossings below it where the gain is above 0 dB. They are quick probes of this study and are not yet part of sign-off. Area is the bounding box of `verdrop_ldo` from the compiler's GDS, which gives the signed-off 11,632 um2 for the first circuit.

## Candidates

| ID | File | Current amplifier |
|---|---|---|
| c0 | `c0_first.toml` | The first circuit, for reference: mirrors idle below their RA and RB thresholds, `pfet_01v8` mirror 2, MS3 at 1/100 of the sensor as the only pull-down of P. Not eligible (mirror 2). |
| c1 | `c1_rebiased.toml`, `c1f_variant.toml`, `c1h_variant.toml` | The folded amplifier re-biased: lvt mirror 2, MS3 removed, a rest sink at P from the NA bias line, and a thresholded pull-down MPD of P whose gate D is a second sensor finger MSP against a sink. Variants f and h raise the node currents (RA 4 and RB 3 segments, 34 IA0 fingers), use 1/4 um M5 fingers with a 2-finger rest sink, and cut RZ to one segment; h also has a 4-unit floor clamp. |
| c2 | `c2_boost.toml` | A weak small-signal path with thresholded boosts: c1h's mirror 2 and rest sink, a comparator U (a PB source against an NMOS copy of the sensor) that pulls B down through MB when VOUT dips, and a weak pull-down comparator at D. |
| c3 | `c3_adaptive.toml` | Adaptive bias from the pass gate: c1 with a load-following sink at P, two stacked diode groups of 12 nfet_01v8_lvt 1/4 um fingers from P to VSS, so that M5 and the mirrors carry more current as P rises with the load; RZ at one segment and MPD at one 1/4 um finger. |

c1 in its first form dipped 844 mV and rose 335 mV at tt, 1.6 V and 50 pF, and its current loop had -23 degrees at IL = 0 and 50 pF, because the rest sink biases both mirrors on and raises their gain. The variants trade some of that gain for faster nodes. c2 and c3 were each developed from c1 by a helper of the study over about 75 minutes, with the variants listed in the helper's notes and summarised in the last section.

## Figures

Step figures in mV, first edge and first release, then the worst of the train. No train settled at any point run, except c1h at tt, 1.6 V and 50 pF. The loop rows run at each corner's own supply (1.8 V at tt, 2.0 V at ff_hot, 1.6 V at the other three).

| Figure | c0 | c1h | c2 | c3 |
|---|---|---|---|---|
| Eligible | no (pfet_01v8 mirror 2) | yes | yes | yes |
| drop_r1 / rise_f1, tt, 50 pF | 436 / 374 | 387 / 132 | 398 / 250 | 271 / 129 |
| drop_r1 / rise_f1, tt, 300 pF | 306 / 324 | 283 / 113 | 262 / 219 | 172 / 92 |
| drop_r1 / rise_f1, fs_hot, 50 pF | 487 / 393 | 394 / 160 | 490 / 301 | 364 / 186 |
| drop_r1 / rise_f1, fs_hot, 300 pF | 311 / 377 | 257 / 149 | 373 / 266 | 211 / 128 |
| drop_raw / rise_raw, worst corner, 50 pF | 487 / 393 (fs_hot) | 817 / 187 (ss_cold; 733 mV at fs_hot with a 10 ns ceiling) | 490 / 301 (fs_hot) | 780 / 204 (fs_hot) |
| Train settled | nowhere | tt, 50 pF only | nowhere | nowhere |
| Iq at IL = 0, five corners, 1.6 and 2.0 V | 3.97 to 5.70 uA | 5.93 to 10.97 uA | 4.81 to 7.05 uA | 5.05 to 6.72 uA |
| drop_r1 / rise_f1, tt, 2.0 V, 50 pF | 415 / 410 | 859 / 455 | 387 / 235 | 266 / 124 |
| drop_r1 / rise_f1, ff_hot, 2.0 V, 50 pF | 449 / 471 | 846 / 692 | 470 / 281 | 343 / 161 |
| vout row points on the schematic (five corners, 1.6, 1.8 and 2.0 V, 0 to 5 mA) | as signed off, 180 of 180 on the extraction | 60 of 60, 1.199 to 1.201 V | not run | 57 of 60, 1.184 to 1.213 V; ss_cold at 1.6 V and 5 mA and at 1.8 and 2.0 V and 0.1 mA print no figure (power-up still drifting) |
| Current loop, 20 points (five corners, IL 0 and 5 mA, 50 and 300 pF), at least 45 degrees | 11 | 9 | 5 | 4, and 4 with no crossing |
| Current loop, least margin | -48.1 (sf_cold, 5 mA, 300 pF) | -57.5 (ff_hot, 5 mA, 300 pF) | -19.0 (sf_cold, 5 mA, 300 pF) | -38.7 (ff_hot, 5 mA, 300 pF) |
| Current loop, conditional at IL 0 and 300 pF | every corner | every corner | every corner | every corner |
| Voltage loop, tt, 1.6 V, four points | 86.4 to 86.6 degrees | 88.2 at IL 0; no crossing printed at 5 mA | 89.4 | 89.2 to 89.8 |
| Area of `verdrop_ldo` | 11,632 um2 | 19,093 um2 | does not compile (no route to B) | 18,613 um2 |
| half_pass_fingers (dc, fs_hot, 1.6 V, 5 mA) | caught, 1.124 V | caught, 1.123 V | caught, 1.123 V | caught, 1.04 V |
| short_ra (iloop, tt, four points) | caught, no crossing | caught, no crossing | not caught, 17 to 112 degrees printed | caught, no crossing |
| m5_single_unit (step, tt, 50 pF) | not run | missed, 797 mV, as the clean copy | missed, 403 mV, as the clean copy | missed, 287 and 254 mV in the helper's two runs, as the clean copy |
| no_gate_floor (step, tt, 50 pF) | not run | missed, 804 mV, as the clean copy | missed, 432 mV, as the clean copy | missed, 830 mV, as the clean copy |

The two step faults can only be caught once the clean design meets the step rows, so no candidate catches them today. The current-loop margins in degrees at IL = 0 and 300 pF and at 5 mA and 50 pF, corner by corner on its own supply, were:

| Candidate | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| c0 | 50.6 / -3.6 | 59.5 / -9.9 | 39.3 / 47.9 | 60.1 / -17.3 | 39.1 / 101.2 |
| c1h | 27.1 / 83.3 | 29.9 / 135.5 | 34.8 / -31.9 | 34.5 / 91.0 | 39.9 / 7.8 |
| c2 | 21.0 / 28.4 | 29.3 / 12.5 | 16.7 / 85.1 | 29.6 / 8.4 | 29.1 / 95.7 |
| c3 | 43.4 / 3.8 | 58.1 / none | 37.2 / -16.0 | 58.1 / 50.1 | 39.2 / none |

The step bench caps the time step at 1 us, a rule set on the first circuit. The review of c1h found that it under-reports c1h's re-step dips, so the same deck was run with a 10 ns ceiling at 1.6 V and 50 pF (drop_r1, drop_r4 and drop_r5 in mV, bench / 10 ns):

| Candidate | tt | fs_hot |
|---|---|---|
| c0, worst drop | 436.5 / 437.0 | 487.2 / 488.4 |
| c1h | 386.6 / 386.0, 653.1 / 634.9, 700.4 / 663.6 | 394.1 / 392.3, 593.7 / 680.1, 379.1 / 732.7 |
| c3 | 270.9 / 273.0, 732.8 / 730.8, 770.0 / 742.2 | 364.4 / 363.6, 726.6 / 727.3, 779.8 / 780.4 |

The first edges agree within 2.1 mV, but a re-step of c1h at fs_hot is 354 mV deeper at the finer ceiling, so the worst of c1h's train there is 733 mV, not 608 mV. The other re-step figures of this study are the bench's.

"none" means no 0 dB crossing, so no figure and a missed row. At tt and 1.6 V instead of 1.8 V, c3 has 49.7 and 95.0 degrees, so its loop at 5 mA degrades quickly with VIN. The first four study runs of c1h and c3 were made at 1.6 V, which hid this, and the review of c3 found it. The c2 and c3 figures of Iq, faults and the 1.6 V step at the worst corners were run by the helpers with the same runner on the committed files.

## Choice

The chosen circuit is c1h. It is the only eligible candidate that keeps every point of the vout row on the schematic (60 of 60, within 1.199 to 1.201 V), its current loop passes the most of the 20 points (9, against 5 for c2 and 4 for c3), its first release rises 113 to 160 mV at 1.6 V, its train is the only one that settled anywhere, and it still catches half_pass_fingers and short_ra. Its Iq reaches 10.97 uA at ff_hot and 2.0 V, which misses the iq_low stretch bar of 10 uA (5.71 uA on the first circuit's extraction), and stays under the 20 uA bar.

c3 was the first choice, because its first dip is the smallest at every point run (271 mV at tt, 1.6 V and 50 pF) and its Iq is the least. Its review found that its current loop is nearly or fully unstable at 5 mA at tt on the corner's 1.8 V and at ff_hot (3.8 and -16.0 degrees at 50 pF), that it has no crossing at 5 mA at ss_cold and fs_hot, and that the dc bench prints no figure at ss_cold, 1.6 V and 5 mA. The study's dc grid then found three such points at ss_cold, so a build of c3 would break the vout row that is met today. c2's boost closes the current loop by itself once RA is shorted, against the rule that every path closing the loop at rest passes through mirror 1 and RA.

When the study ended, four things stood between c1h and a signed-off block. The built form (next section) mends the comparator at rest and cuts the area, and the rest still stands:

- The re-steps. After a release MPD pulls P far below its no-load level, because the floor clamp only acts near FL less a standard threshold and MPD overpowers it. P was 0.24 V against 0.94 V at rest 300 ns after a release at tt, 1.6 V and 50 pF (a copy of the step deck with P printed), and that re-step dips 653 mV. The floor must hold P within the dead band that the turn-on current can cross, and MPD must let go before P reaches it.
- The current loop at IL = 0 and 300 pF has 27 to 40 degrees at every corner, and at 5 mA it is unstable at ff_hot and fs_hot. At 2.0 V its step train rings: the first edge dips 846 to 859 mV and the first release rises 455 to 692 mV at tt and ff_hot. The lead network and the mirror gain must be set again for both ends of the load, and c3's load-following sink is one way to separate them. Added to c1h with 2, 4 and 12 fingers a side it raised the margins at IL = 0 (8 of 10 points at 12 fingers) but took the crossing away at 5 mA at 2 to 8 of the 10 points.
- At the hot corners the pull-down comparator is on at rest (D at 429 to 516 mV at IL = 0), so MPD, not the rest sink, takes what M5 supplies, and it sits inside the small-signal loop at rest. The cold corners have a second dc point at 5 mA with P at VIN and VOUT at 1.29 to 1.39 V, which the dc bench's power-up avoided at every point of the grid.
- The first dip is 387 mV at tt, 1.6 V and 50 pF, three times the limit. The turn-on model puts the delay of the current amplifier at 24 ns, and in a single-edge run P was still below its rest level 40 ns after the edge began, because the pass array's gate capacitance first pulls it down.
- Its area is 19,093 um2 in the present placement, against the 12,000 um2 bar, because mirror 2 in 1/4 um fingers and the 34 IA0 fingers widen two rows to 191 and 156 um. The compensation MIMs (C_G and C_Z, about 4,500 um2 in rows of their own) must move over the transistor rows, which the compiler cannot place yet.

The design review gives the findings of both reviews, in the sections Review of candidate c3 and Review of the chosen step circuit.

## The built form

c1h is built into `designs/ldo/ldo.toml` (commit 6f20af6) with six changes, each made after a run that showed a need for it. The figures of this section were made with the study runner on scratch copies of the candidate in the study's scratch space, on the tree of commit 330730b, and the last line of each group names the form that was kept.

- Comparator copy MSP at L = 2 um instead of 0.5 um (review finding H4). With L = 0.5 um, D sat at 429 to 516 mV at rest at the hot corners. A scratch op at IL = 0 and 2.0 V gave D at 17 and 24 mV at ff_hot and fs_hot with L = 1 um, 45 and 93 mV with L = 0.7 um, and 186 and 313 mV with PDT at 20 fingers instead of a longer copy. The first release at tt, 1.6 V and 50 pF then rose 296, 230 and 185 mV, against 132 mV with c1h's copy. L = 0.7 um was built first, but a single-edge scratch deck on the schematic at tt showed a limit cycle through MPD at 5 mA after a load step from 1.8 V up with 300 pF (850 mV peak to peak at 2.0 V), because at 5 mA the copy sat near its threshold, and on the first extraction of that form the step bench took 408 to 1,393 s a train at 2.0 V and 300 pF, against 58 to 193 s at 1.6 V. Fewer MPD fingers, a smaller M5, a second RZ segment and a diode from P to VOUT left the cycle in place; PDT at 24 fingers and a copy with L = 2 um both removed it (0.1 to 1.2 mV peak to peak at tt over 1.6 to 2.0 V and 50 and 300 pF). The copy with L = 2 um was kept, because it costs no area.
- PDT as 6 fingers of 2/4 um instead of 12 of 1/4 um, the same W/L in half the width.
- The floor clamp at 8 units instead of 4 (finding H5). With a 10 ns ceiling on the time step, at 1.6 V and 50 pF, the worst re-step dip fell from 776 to 744 mV at tt and from 746 to 701 mV at fs_hot. A weaker MPD (L = 2 um) made the re-steps deeper (830 and 772 mV). The floor still lies well below P at rest, so the re-steps stay deep (see the figures below).
- C_G at 3 units (7.5 pF) instead of 4, for area. The voltage loop at fs_hot, IL = 0 and 300 pF, its least margin, had 72.7 degrees with 4 units, 65.0 with 3 and 46.4 with 2.
- The error amplifier's input pair in 1/2 um fingers (8 um2 a side instead of 2) and its three mirrors in 2/4 um fingers, because a first build missed the vout_mc row: on its extraction VOUT spread with a standard deviation of 29 mV over 30 samples at tt, 1.6 V and IL = 0, and sample 26 read 1.1249 V (a sign-off run on the work tree before commit 6f20af6). On the schematic over 30 samples at that point the deviation was 27.8 mV with the first amplifier, 18.5 mV with the larger pair and 17.1 mV with the larger mirrors too (`signoff sim` with `--samples 30`).
- Five rows in place of eight, so that the bounding box comes to 11,735 um2.

RZ was also tried at 2, 3 and 4 segments. It raised the current-loop margin at IL = 0 and 300 pF from 26 to 47 degrees to 41 to 55, 52 to 65 and 62 to 70 degrees over the five corners, but at 5 mA it fell to -20, -39 and -47 degrees at tt and 300 pF, so RZ stays at one segment.

Figures of the built form on the schematic, with the study runner on a copy of `designs/ldo/ldo.toml` of commit 6f20af6:

| Figure | Built form |
|---|---|
| drop_r1 / rise_f1, tt, 1.6 V, 50 pF | 396 / 319 mV |
| drop_r1 / rise_f1, tt, 1.6 V, 300 pF | 280 / 294 mV |
| drop_r1 / rise_f1, fs_hot, 1.6 V, 50 pF | 476 / 373 mV |
| drop_r1 / rise_f1, fs_hot, 1.6 V, 300 pF | 357 / 346 mV |
| drop_raw, the four points above | 552 to 743 mV |
| Train settled | at none of the four points |
| vout row points (five corners, 1.6, 1.8 and 2.0 V, 0 to 5 mA) | 60 of 60, 1.200 to 1.206 V; 21 of them read after the dc bench's power-up |
| Iq at IL = 0, five corners, 1.6 to 2.0 V | 5.81 to 7.68 uA |
| Current loop, 20 points on each corner's supply, at least 45 degrees | 13; IL = 0 and 300 pF has 26.3 to 41.5 degrees at four corners and IL = 0 at ss_cold prints no crossing (the probe's op) |
| Current loop at 5 mA, 10 points | 65.5 to 141.0 degrees |
| Voltage loop, 20 points | 62.6 to 87.7 degrees, none conditional |
| Turn-on model, undershoot / overshoot ratio to the bench | 0.39 to 0.60 / 0.94 to 1.06 |

The model's overshoot now lies within 6% of the bench, because the copy no longer sits near its threshold. Its undershoot stays low by up to 2.6 times at 300 pF, for the reason given under Turn-on model. Since then RA has 5 segments, M5 3 units, the rest sink 1 finger and the error amplifier's input pair 16 um2 a side, for the drive of P at the cold corners and the spread of VOUT, and the built circuit's figures on its extraction at all five corners are in `doc/regulator.md`.

## Turn-on model

`verdrop/sizing/stepmodel.py` predicts the first undershoot and the first overshoot of a candidate from its own netlist. It takes two operating points (no load and 5 mA) of the compiled core, reads each device's current and capacitances, sums the capacitance of SD, A, B, P and D, and forms the delay of the current amplifier: the time the dip takes to reach n U_T on CL, then the time the freed sensor current takes to swing SD, A and B through their subthreshold ranges. M5 then slews P at its gain over C_P. For the release, the dip becomes the rise at which the sensor copy MSP passes its sink, and D charges to 0.5 V with the sink's current before MPD pulls P down. Each trajectory of P drives the 40 kit fingers into CL in an ngspice transient. The runner's `--model` option prints the model beside each step run:

| Candidate | Point | Undershoot, model / bench | Ratio | Overshoot, model / bench | Ratio |
|---|---|---|---|---|---|
| c0 | tt, 50 pF | 223 / 436 | 0.51 | not modelled | |
| c0 | tt, 300 pF | 107 / 306 | 0.35 | not modelled | |
| c0 | fs_hot, 50 pF | 311 / 487 | 0.64 | not modelled | |
| c0 | fs_hot, 300 pF | 152 / 311 | 0.49 | not modelled | |
| c1h | tt, 50 pF | 223 / 387 | 0.58 | 229 / 132 | 1.74 |
| c1h | tt, 300 pF | 110 / 283 | 0.39 | 185 / 113 | 1.64 |
| c1h | fs_hot, 50 pF | 280 / 394 | 0.71 | 24 / 160 | 0.15 |
| c1h | fs_hot, 300 pF | 135 / 257 | 0.52 | 16 / 149 | 0.11 |
| c2 | tt, 50 pF | 240 / 398 | 0.60 | 272 / 250 | 1.09 |
| c2 | tt, 300 pF | 127 / 262 | 0.48 | 216 / 219 | 0.99 |
| c2 | fs_hot, 50 pF | 352 / 490 | 0.72 | 341 / 301 | 1.13 |
| c2 | fs_hot, 300 pF | 232 / 373 | 0.62 | 267 / 266 | 1.00 |
| c3 | tt, 50 pF | 182 / 271 | 0.67 | 221 / 129 | 1.72 |
| c3 | tt, 300 pF | 92 / 172 | 0.54 | 181 / 92 | 1.97 |
| c3 | fs_hot, 50 pF | 282 / 364 | 0.77 | 44 / 186 | 0.24 |
| c3 | fs_hot, 300 pF | 142 / 211 | 0.67 | 35 / 128 | 0.27 |

Figures outside a factor of 2, with the reason:

- The undershoot at 300 pF of c0 (0.35 and 0.49) and c1h at tt (0.39). The model lets P stand still until the delay ends and then slew at full drive. On the bench the pass array's gate capacitance first pulls P down by about half of the fall of VOUT, and the loop rings during the edge, so the real dip is deeper. The effect is largest where the dip is slow, at 300 pF.
- The overshoot of c1h and c3 at fs_hot (0.11 to 0.27). At fs_hot MSP passes its sink with almost no margin at rest, so the model trips the pull-down at once and predicts a small rise, while on the bench the rise comes from the mirrors driving P up during the edge, which the release model does not contain.
- c0's overshoot is not modelled, because its only pull-down is MS3, a linear copy of the sensor. c2's pull-up boost into B is not in the model, so its undershoot is predicted as if the boost were absent.

`tests/test_stepmodel.py` holds the delay and drive against a hand calculation at one point and refuses a netlist without devices, a garbled op value and a pull-down without threshold.

## Variants that were tried

Current-loop margins at tt, 1.6 V, IL 0 at 300 and 50 pF and 5 mA at 300 and 50 pF, unless the row says otherwise:

| Variant | Change from c1 | Margins, degrees | Step at tt, 50 pF |
|---|---|---|---|
| c1 | as described | 22.8 / -23.0 / -101.4 / -65.9 | 844 mV dip, 335 mV rise |
| c1b | M5 at 1/4 um fingers, rest sink 2 fingers | 24.2 / -0.8 / -66.4 / -32.2 | not run |
| c1c | rest sink 4 fingers | 26.1 / -11.9 / -93.4 / -57.1 | not run |
| c1d | as c1b, RZ at 1 segment | 18.5 / 13.8 / 19.3 / 36.5 | not run |
| c1e | RA 4, RB 3 segments, 34 IA0 fingers, RZ 1 segment | 34.9 / 56.5 / -31.8 / -0.2 | not run |
| c1f | c1e with c1b's mirror 2 and rest sink | 29.2 / 65.7 / 75.7 / 95.9 | 723 mV worst, 387 mV first, 133 mV rise, settled |
| c1g | RA 8, RB 6 segments, 26 IA0 fingers, RZ 1 segment | 41.5 / 58.4 / -67.0 / -32.1 | not run |
| c1h | c1f with a 4-unit floor clamp | as c1f | 700 mV worst, settled |
| c1i | c1h with RA and RB 2 segments, 50 IA0 fingers | not run | 815 mV worst, 297 mV rise |
| c1j | c1h with one MPD unit | not run | 767 mV worst |
| c4 | c1h with c3's diode stack, 12, 4 or 2 fingers a side | 20 points at each corner's supply: 8, 9 and 7 of 20 at least 45 degrees, 8, 2 and 2 with no crossing | not run |

c1b to c1j and c4 were written by a script of the study's scratch space from c1's file and are not kept as files, apart from c1f and c1h. c2's helper tried seven forms of the boost (a rail-to-rail comparator, a diode-clamped one with 1, 2 and 6 fingers, M5 at L = 2 and 4 um, RZ at 1, 3 and 6 segments), all of which held a limit cycle of 68 to 230 mV at 5 mA. c3's helper first steered a 3.1 uA tail into P with an lvt pair that compared P against FL (39.0 and -9.3 degrees at IL = 0, -106 at 5 mA), then replaced the pair with the diode stack and swept its size (1, 2, 4, 8 and 12 fingers of 1/4 um gave -84.9, -76.9, -52.9, 4.9 and 83.2 degrees at 5 mA and 300 pF) and the lead network (RZ at 1, 2 and 6 segments, C_Z at 1 and 2 units).
