# Regulator core

`verdrop_ldo_core` is the folded current-amplifier regulator of the architecture, built from the project's primitives and compiled from `designs/ldo/ldo.toml`. Its sizes follow the sizing proposal (`doc/sizing.md`). `verdrop_ldo` is the same core with VSENSE and ISENSE joined to VOUT in metal, and every bench except the two loop benches uses it.

| Port | Use |
|---|---|
| VIN | supply, 1.6 to 2.0 V |
| VOUT | output, 1.2 V, 0 to 5 mA |
| VSS | ground and substrate |
| VREF | 0.6 V reference, ideal in the benches |
| VSENSE | top of the divider (core only) |
| ISENSE | source and well of the sensor (core only) |

## Circuit

| Group | Devices | Current at rest, tt, 1.6 V | Role |
|---|---|---|---|
| `mp` | pass array, 40 native fingers of 5/0.5 um | 1.64 uA | follower from P to VOUT |
| `div` | 12 segments, FB after 6 | 1.0 uA | beta = 0.5 |
| `ms` | 2 fingers of pfet_01v8_lvt 1.0/0.5 um, source and well on ISENSE, gate G | 0.64 uA | sensor |
| `ms12` | nfet_01v8_lvt pair, MS1 diode and MS2, 4 fingers of 0.5/1.0 um each | 0.64 uA each | MS2 takes the sensor current from node A |
| `ms3`, `ms3b` | two fingers of nfet_01v8_lvt 0.42/20 um in series | 5.8 nA | pull-down from P, about 1/100 of MS1 |
| `m1`, `ra` | nfet_01v8_lvt mirror, 8 units of 1.0/1.0 um, and RA = 2.0 MOhm | M2 40 nA | mirror 1, A to B |
| `m2`, `rb` | pfet_01v8 mirror, 8 units of 2.0/1.0 um, and RB = 1.6 MOhm | M5 5.8 nA | mirror 2, B to P |
| `rz`, `cz` | 300 kOhm and 5 pF to VSS | none | lead network at P |
| `eapair`, `ean1`, `ean2`, `eap` | pfet_01v8_lvt input pair 1.0/1.0 um (FB on A, VREF on B) and 1:1 mirrors of 2.0/4.0 um | 0.1 uA a side | symmetrical OTA |
| `eacn`, `eacn1`, `eacp`, `cpt`, `cpb`, `cps` | cascodes of 1.0/1.0 um and their PMOS bias | 0.1 uA | cascoded output at G |
| `cg` | 10 pF to VSS | none | dominant pole of the voltage loop |
| `ia0` | 16 fingers of pfet_01v8_lvt 1.0/2.0 um from PB | 0.86 uA | IA0 into node A |
| `flsrc`, `flt`, `flb`, `clamp` | floor reference of two nfet_01v8_lvt 1/1 um diodes at 0.48 uA, and an nfet_01v8 1/1 um follower from VIN into P | clamp at most 0.24 nA | gate floor |
| `bpair`, `tails`, `bnm`, `bnb`, `pbm`, `rbias`, `start` | bias generator | 0.81 uA | makes every bias from VREF and a resistor |

The bias generator holds a tap X of a 14-segment ladder at VREF with a PMOS pair, so each bias unit carries VREF / 1.2 MOhm / 5 = 0.1 uA, and the top of the same ladder (0.70 to 0.77 V) biases the NMOS cascodes of the error amplifier. The `start` device pulls the PB line down while X sits below VREF and is off at rest. Without it a VIN ramp left the generator off.

The error amplifier is a symmetrical OTA with cascodes on both output stacks. Its gain is well above the factor of 10 over a plain five-transistor stage that the sizing assumed, so the outer loop's dominant pole sits lower than the sizing predicts. The clamp is a standard-threshold device, because an lvt follower leaked 4.2 nA into P at ff_hot, of the order of the 5 to 6 nA that MS3 sinks at rest. MS3 is two fingers in series, because the kit's combined model library has no bin longer than 20 um.

## Layout

The placement description packs the groups in eight rows: the pass array, mirror 2, the floor source and the sensor at the bottom, with the pass array at the left where VIN and VOUT enter, then the sensor copies and mirror 1, the bias generator, the error amplifier, the ladders with C_Z, and C_G across the top. VIN and VOUT run on 2 um met4 tracks. `signoff run signoff/ldo.toml` passes drc, lvs and pex (with wire resistance) on both cells, and prints 11,349 um2 for the core and 11,632 um2 for `verdrop_ldo`, against the 12,000 um2 bar, at commit de3a661.

## Extracted netlist for the benches

The benches run on `build/pex/verdrop_ldo.spice`, which `make extract` writes with `scripts/extract.tcl`. The script flattens the cell, extracts every device and every capacitance with Magic, and adds wire resistance only on VIN and VOUT, the two nets that carry the load current. `signoff/ldo.toml` names this netlist as the `extracted` view of both regulator cells, and sign-off's pex check accepts it because it matches the schematic and holds all of Magic's capacitance.

Sign-off's own extraction with `parasitics = "rc"` holds 51,329 resistors, 46,313 of them on the VSS guard rings and taps, which carry microamperes. A load step on it runs at about 13 s per simulated microsecond with KLU, which rules out a train of tens of microseconds at 20 points. The own extraction has 11,996 resistors (10,779 on VIN, 1,217 on VOUT) and 542 capacitors, 1,437.65 fF in all, the same total as Magic gives with no resistance at all.

`make pexcompare` holds the two extractions against each other at one point of each kind, an op at 5 mA and one 0 to 5 mA step with a 100 ns edge on a plain 50 pF capacitor, and fails if the own netlist differs from sign-off's by more than 0.5 mV in VOUT or 5 mV in undershoot. Its run on the tree of commit 1452e2b with this change uncommitted gave:

| Corner | Netlist | VOUT at 5 mA | Undershoot | Step run | Resistors | Capacitors |
|---|---|---|---|---|---|---|
| tt | schematic | 1.199879 V | 426.0 mV | 7.0 s | 0 | 0 |
| tt | sign-off rc | 1.199777 V | 476.6 mV | 46.7 s | 51,329 | 1,479 |
| tt | own | 1.199926 V | 478.0 mV | 12.0 s | 11,996 | 542 |
| fs_hot | schematic | 1.200602 V | 489.7 mV | 5.2 s | 0 | 0 |
| fs_hot | sign-off rc | 1.200468 V | 593.0 mV | 42.4 s | 51,329 | 1,479 |
| fs_hot | own | 1.200619 V | 591.6 mV | 13.9 s | 11,996 | 542 |

The own netlist lies within 0.15 mV of sign-off's in VOUT and 1.4 mV in undershoot, at a third to a quarter of the run time. The capacitance, not the wire resistance, is what separates the schematic from both extractions. Note that the VSS pieces are not the only saving: sign-off's netlist also carries about 1,900 resistors on inner nets, while its VIN is merged more coarsely than Magic's `extresist` does it.

Two habits of Magic 8.3.629 are handled in the script. After `extresist` it keeps a net's whole capacitance on the net's first node and adds the pieces' own share on top, which counted the ground capacitance of VIN twice (352.5 fF instead of 167.3 fF), so the script clears the pieces' share. Where Magic drops a net's first node (`killnode`, seen on unlabelled nets and whenever `extresist threshold` is set), the net loses its coupling capacitance and VOUT came loose from its port, so the script stops. The netlist is not the same byte for byte from one Magic run to the next, because terminal numbers and the order of the capacitors change, while the circuit does not. Inner nets keep Magic's names, so a bench can probe only the ports.

## Benches

All three benches instantiate `verdrop_ldo` with VSS on ground and VREF an ideal 0.6 V source outside the block. The dc and step benches start from the operating point with VIN steady at the row's supply, and the start-up bench carries the power-up from a 1 us VIN ramp.

### Operating point

An op of the full netlist is fragile, for two reasons. The voltage term of the res_xhigh_po body gives the equations a false branch (see False points), and the circuit itself has more than one equilibrium at some points and mismatch samples (see Known problems). In a sweep of the 180 dc runs of the rows on the own extraction, Newton from the all-zero guess landed on the false branch in 7 runs (nodes at up to 1.7 kV) and ended in an ngspice error in 3 more, and dynamic gmin stepping landed on it in 4 and ended in an error in 3. The dc and step decks therefore skip both with `.options noopiter gminsteps=0`, so the op comes from ngspice's adaptive source stepping, which raises every source from zero in the way a slow power-up does. With `rshunt`, every node gets a 10 TOhm path to ground, so that no node floats at zero sources, where an iterate once overflowed the resistor's body expression. The 7,500 nodes of the extraction then draw about 1.5 nA in all, against an Iq of 4 to 6 uA.

Source stepping still ended on a false or an unstable point in 2 of the 180 dc runs on one extraction (tt, 2.0 V, 5 mA, sample 1, and ss_cold, 2.0 V, 5 mA, where VOUT started at 0.728 V and climbed), and in 1 of 180 with a 1 POhm shunt, which aborted the transient. ngspice takes the op again for every transient, from the state the last analysis left, and which point it finds changes with the shunt, the tolerances and the order of the extracted netlist, so no setting was found that is right everywhere. The dc bench therefore repeats a run whose op is false, or whose mean still drifts by more than 1 mV, as a power-up from a 1 us VIN ramp (`alterparam powerup=1` and `reset`), read over the same two spans up to 200 us. It prints `op_false_point` and `op_drift_mv` for the op it gave up on, and `powerup` = 1. A wrong op can therefore only fail a row or cost a power-up: the dc bench prints the point that it settles on, and the stand-in `tests/cases/dc_two_points.spice`, which holds a stable point at 0.852 V beside the one at 1.2 V, shows that an op on the low point prints `vout_v` = 0.852 V, which fails the vout row. The step bench has no such fallback, and its op held at every one of its 20 runs on both extractions that were swept. A transient from an op on the false branch can abort before anything is scanned, which voids the run. That was seen once, with the 1 POhm shunt, and not with the 10 TOhm one.

### dc

`benches/dc.sp` loads VOUT with a current sink of exactly `iload` above 0.3 V, which falls to zero below 0.3 V as a saturated transistor sink would, and with 50 pF of bench load. After a quiet 5 us from the op it reads the point over the 20 us up to 45 us, and after the power-up of a repeated run over the 20 us up to 200 us. The figures are:

| Figure | Meaning |
|---|---|
| `vout_v` | the sample in the read window farthest from the nominal 1.2 V, so that a ripple counts against either bound |
| `iq_ua` | the mean VIN current less the mean load current in the read window |
| `vout_start` | VOUT at the start of the transient, the op or 0 V |
| `powerup`, `op_false_point`, `op_drift_mv` | 1 when the run was repeated as a power-up, and why |
| `drift_mv`, `ripple_mv` | the change of the mean of VOUT from the 20 us before, and its peak to peak in the read window |
| `t_settle_us` | the last time VOUT stood more than 1 mV from its final mean |
| `largest_node_v`, `attempts`, `false_point` | the node scan and the repeats of a false run, see below |

`vout_v` and `iq_ua` are printed only when the mean moved by at most 1 mV, so a point that the op found but that the circuit leaves still drifts and leaves the rows missed.

### step

`benches/step.sp` loads VOUT with `verdrop_cload` at `cload` and drives the train written as a table in the deck: 12 us after the op a 0 to 5 mA edge from rest, a release after 12 us, a second edge after another 12 us, then re-steps at 100 ns, 300 ns, 1 us and 5 us after the end of a release, each held for 12 us, and a last release. Every edge takes 100 ns. The dc values are the mean of VOUT over the 2 us before the first edge (no load) and before the first release (5 mA), and every deviation is taken from the dc value of the load before its edge. A checked window has settled when VOUT lies within 2 mV of the dc value of its new load for its last 2 us, and the op must have held within 2 mV for the 10 us before the first edge. The windows after each rising edge, after the first release and after the last release are checked. The windows keep their 12 us, twice the 5 us drain time of a release at IL = 0 and 300 pF plus the 2 us of the settling rule, because the present circuit needs all of it after a rising edge (5 to 10.5 us to the last sample outside the band after the first edge).

| Figure | Meaning |
|---|---|
| `undershoot_mv`, `overshoot_mv` | the worst drop after a rising edge and the worst rise after a release, printed only when every checked window has settled |
| `drop_raw_mv`, `rise_raw_mv` | the same, printed whether or not the train settled |
| `rise_after_step_mv`, `drop_after_release_mv` | the worst rise after a rising edge and the worst drop after a release |
| `drop_r1_mv` to `drop_r6_mv`, `rise_f1_mv` to `rise_f6_mv` | the deviation after each edge |
| `settle_op_us`, `settle_r1_us` and the others | the last sample outside the band before the first edge, and the time from each checked edge to the last sample outside the band |
| `train_settled` | 1 when the op and every checked window have settled |
| `largest_node_v`, `attempts`, `false_point` | the node scan and the repeats of a false run, see below |

The dip after an edge bottoms out about 35 ns after the edge starts. The deck runs with `reltol=1e-4` and `trtol=1` and a 1 us ceiling on the time step, which found the depth of that dip within 0.7 mV of a run with a 1 ns ceiling on the schematic at tt and 1.6 V, and within 1.1 mV (own extraction) and 3.7 mV (schematic and sign-off's netlist) at tt and 1.8 V, at a tenth of the time. Those comparisons were made with scratch decks that are not kept. With `reltol=1e-3` the first dip at tt, 1.6 V and 50 pF on the own extraction read 469 mV instead of 486 mV, and with `trtol=7` 482 mV, so neither is used.

### start-up

`benches/startup.sp` ramps VIN from 0 V to the row's supply in 1 us at t = 0, into `verdrop_cload` at `cload` and a resistor that draws `iload` at 1.2 V (1.2 TOhm at IL = 0). `t_start_us` is the later of the last rising crossing of 1.14 V and the last falling crossing of 1.26 V, each interpolated by ngspice, so the time from the start of the ramp until VOUT stays within 1.2 V +-5%. The run lasts 200 us, because the slowest power-up of the former dc bench took 130 us to come within 1 mV of its final value. VOUT has stayed when it lies within the window over the last two 20 us spans and their means differ by at most 1 mV, since the loop has then settled and nothing later can take VOUT out again. Only then is `t_start_us` printed, so a start-up that ends outside the window, or is still drifting, leaves the row without a figure.

| Figure | Meaning |
|---|---|
| `t_start_us` | the start-up time, printed only when VOUT has stayed and the run is not false |
| `t_start_raw_us` | the same, printed always, and 200 us when VOUT ends outside the window |
| `vout_end_v`, `iq_end_ua` | the mean of VOUT and the VIN current less the load current over the last 20 us, the dc point that the power-up reaches |
| `peak_v`, `startup_overshoot_mv` | the highest VOUT of the run, and its distance above 1.2 V |
| `drift_mv`, `ripple_mv`, `stayed` | the change of the mean between the last two spans, the peak to peak over both, and 1 when VOUT has stayed |
| `largest_node_v`, `attempts`, `false_point` | the node scan and the repeats of a false run, see below |

### False points

The res_xhigh_po body model of the kit loses resistance above some 90 V across a segment and turns negative beyond. A transient step can land on that branch, with nodes inside a ladder at hundreds of volts, and stay there, because it satisfies the circuit's equations. Such a state was seen four times while the first benches were written: at sf_cold with a 200 ns ceiling on the schematic (node B at 2.5 V, VOUT 0.878 V), at tt with a 100 ns ceiling on the schematic (Z at -55 kV, VOUT 1.785 V), and in two mismatch samples at tt, 2.0 V and 5 mA with the 1 us ceiling on the extracted cell (VOUT 1.906 V, and VOUT 0.621 V with ladder nodes at -1,146 V). In two of them the block fed current back into VIN, and in the other two it drew its normal current, so the ports alone cannot tell such a state from a true low point. Every bench therefore writes every node voltage at the read time (the end of the run in the step and start-up benches) to a raw file, and `verdrop/regulator/rails.py` returns the largest magnitude, because the nets of the own extraction have no fixed names. A run with a node beyond 10 V, or whose VIN supplies less than the load, is judged false and repeated with a ceiling of 100 ns and then 10 ns, and no judged figure is printed after the third false run. An op on the false branch gives the same false run each time, so it too prints nothing. A false state that never leaves the rails by 10 V would go unseen, but none of those seen came near that bound.

### Tests of the decks

The measurement statements of the three decks are held by `tests/test_bench_statements.py`, which runs the decks in plain ngspice on stand-in regulators whose VOUT follows a written waveform (`tests/cases/dc_*.spice`, `step_*.spice` and `startup_*.spice`). Each limit of a deck's own rules has a case just inside and just past it, the worst of two unequal deviations is taken in both orders, and a garbled waveform and a missing cell fail the run. `tests/test_regulator.py` holds the dc bench against its former power-up form (`tests/cases/dc_powerup.sp`) on the schematic at one point of each corner, within 0.5 mV in VOUT and 1% in Iq.

## Figures

The figures below are from `.ci/run` on a clean clone of commit c12403d, whose `signoff run signoff/ldo.toml` simulated the own extraction of `verdrop_ldo` with each corner's process, temperature and passives, and VIN as listed.

| Corner | VIN | VOUT, IL 0 | Iq, IL 0 | VOUT, 0.1 mA | VOUT, 1 mA | VOUT, 5 mA | Largest ripple |
|---|---|---|---|---|---|---|---|
| tt | 1.6 V | 1.1999 V | 4.68 uA | 1.1975 V | 1.1996 V | 1.1997 V | 4.1 mV |
| tt | 1.8 V | 1.1999 V | 4.72 uA | 1.1969 V | 1.1992 V | 1.1995 V | 5.2 mV |
| tt | 2.0 V | 1.2000 V | 4.76 uA | 1.1965 V | 1.1996 V | 1.1987 V | 6.0 mV |
| ss_cold | 1.6 V | 1.1999 V | 3.97 uA | 1.1957 V | 1.1966 V | 1.1968 V | 6.9 mV |
| ss_cold | 1.8 V | 1.2000 V | 4.02 uA | 1.1950 V | 1.1957 V | 1.1961 V | 8.2 mV |
| ss_cold | 2.0 V | 1.2001 V | 4.06 uA | 1.2061 V | 1.1944 V | 1.1956 V | 11.7 mV |
| ff_hot | 1.6 V | 1.1996 V | 5.62 uA | 1.1996 V | 1.1996 V | 1.1995 V | 0.2 mV |
| ff_hot | 1.8 V | 1.1998 V | 5.66 uA | 1.1997 V | 1.1998 V | 1.1998 V | 0.1 mV |
| ff_hot | 2.0 V | 1.1999 V | 5.70 uA | 1.1998 V | 1.1999 V | 1.1999 V | 0.1 mV |
| sf_cold | 1.6 V | 1.1999 V | 4.03 uA | 1.1953 V | 1.1962 V | 1.1964 V | 7.6 mV |
| sf_cold | 1.8 V | 1.2000 V | 4.09 uA | 1.2057 V | 1.1946 V | 1.1938 V | 11.3 mV |
| sf_cold | 2.0 V | 1.2000 V | 4.13 uA | 1.2071 V | 1.2053 V | 1.1948 V | 12.8 mV |
| fs_hot | 1.6 V | 1.2006 V | 5.59 uA | 1.2006 V | 1.2006 V | 1.2006 V | 0.0 mV |
| fs_hot | 1.8 V | 1.2009 V | 5.63 uA | 1.2010 V | 1.2009 V | 1.2010 V | 0.0 mV |
| fs_hot | 2.0 V | 1.2011 V | 5.66 uA | 1.2011 V | 1.2011 V | 1.2011 V | 0.1 mV |

Every point regulates within 7 mV of 1.2 V, and Iq is at most 5.70 uA (ff_hot, 2.0 V), which meets the 20 uA row and the 10 uA stretch row. With a load, the slow and cold corners and tt keep a ripple of a few millivolts, the limit cycle of the current loop in `tests/misses.md`, which the worst-sample reading of `vout_v` includes. The mismatch rows ran 30 samples at tt, 1.6 and 2.0 V, no load and 5 mA. Over them VOUT spans 1.1449 to 1.2438 V, the lowest (sample 21 at 2.0 V and 5 mA) 4.9 mV inside the bound, and Iq at no load spans 4.28 to 5.26 uA. No run of this build needed a second attempt, and no node of any run stood above VIN.

| Corner | CL | VIN | Worst drop after a rising edge | Worst rise after a release | Rise while the load rises | Drop after a release | Settling after r1 | Settling after f1 | Attempts |
|---|---|---|---|---|---|---|---|---|---|
| tt | 50 pF | 1.6 V | 486 mV | 380 mV | 330 mV | 89 mV | 7.7 us | 11.4 us | 1 |
| tt | 50 pF | 2.0 V | 469 mV | 425 mV | 535 mV | 41 mV | 5.1 us | 12.1 us | 1 |
| tt | 300 pF | 1.6 V | 350 mV | 341 mV | 310 mV | 88 mV | 7.3 us | 11.5 us | 1 |
| tt | 300 pF | 2.0 V | 343 mV | 352 mV | 481 mV | 88 mV | 5.1 us | 11.5 us | 1 |
| ss_cold | 50 pF | 1.6 V | 412 mV | 358 mV | 297 mV | 70 mV | 10.6 us | 12.0 us | 1 |
| ss_cold | 50 pF | 2.0 V | 391 mV | 377 mV | 463 mV | 56 mV | 8.7 us | 11.4 us | 1 |
| ss_cold | 300 pF | 1.6 V | 338 mV | 312 mV | 276 mV | 70 mV | 10.1 us | 11.1 us | 1 |
| ss_cold | 300 pF | 2.0 V | 308 mV | 315 mV | 436 mV | 69 mV | 9.3 us | 11.6 us | 1 |
| ff_hot | 50 pF | 1.6 V | 578 mV | 393 mV | 361 mV | 113 mV | 5.0 us | 11.4 us | 1 |
| ff_hot | 50 pF | 2.0 V | 562 mV | 488 mV | 594 mV | 88 mV | 5.5 us | 11.5 us | 1 |
| ff_hot | 300 pF | 1.6 V | 376 mV | 376 mV | 362 mV | 95 mV | 4.9 us | 11.6 us | 1 |
| ff_hot | 300 pF | 2.0 V | 392 mV | 408 mV | 521 mV | 112 mV | 6.1 us | 11.1 us | 1 |
| sf_cold | 50 pF | 1.6 V | 408 mV | 347 mV | 285 mV | 70 mV | 8.1 us | 12.0 us | 1 |
| sf_cold | 50 pF | 2.0 V | 388 mV | 366 mV | 531 mV | 58 mV | 8.2 us | 11.9 us | 1 |
| sf_cold | 300 pF | 1.6 V | 321 mV | 299 mV | 261 mV | 71 mV | 8.0 us | 11.2 us | 1 |
| sf_cold | 300 pF | 2.0 V | 293 mV | 305 mV | 532 mV | 63 mV | 8.9 us | 12.0 us | 1 |
| fs_hot | 50 pF | 1.6 V | 592 mV | 392 mV | 372 mV | 100 mV | 5.8 us | 11.8 us | 1 |
| fs_hot | 50 pF | 2.0 V | 576 mV | 502 mV | 510 mV | 113 mV | 5.4 us | 11.3 us | 1 |
| fs_hot | 300 pF | 1.6 V | 395 mV | 382 mV | 373 mV | 128 mV | 5.8 us | 11.5 us | 1 |
| fs_hot | 300 pF | 2.0 V | 404 mV | 421 mV | 429 mV | 72 mV | 6.4 us | 11.6 us | 1 |

No train settles. After the first release VOUT stays more than 2 mV from its no-load value for the whole 12 us window at every corner, because only the nanoamperes of MS3 pull P down and the error amplifier takes tens of microseconds to move G, so `undershoot_mv` and `overshoot_mv` are not printed and both rows stay open with the raw figures above. The worst drop always follows the first edge from rest, where the current amplifier idles and P starts to rise late, and the rise while the load is still rising reaches 594 mV at ff_hot and 2.0 V, because the amplifier then drives P to VIN. As a second simulation, the bench on the schematic at tt, 1.8 V and 50 pF (`signoff sim signoff/ldo.toml step --corner tt --schematic --at cload=50p --at vdd=1.8`) gives 425 mV after the first edge and 408 mV after the first release, against 418 and 405 mV from the scratch deck with a plain capacitor that first showed the problem. The extracted cell dips 50 to 100 mV further than the schematic in the `make pexcompare` table above, because of its wiring capacitance.

The same circuit was run twice more while the benches were written, in the work tree and on a clean clone of commit eef8644, with Magic numbering the extracted nets differently each time, and in the work tree with the dc bench's earlier time-step setting. Against the table above, the mean of VOUT agreed within 0.7 mV, Iq within 0.06 uA, and the points without ripple within 0.1 mV. The ringing points moved more, because the phase of the limit cycle follows every small numerical difference: the worst-sample VOUT by up to 13 mV (sf_cold, 2.0 V, 0.1 mA), the raw worst drop and rise by up to 16 mV (ss_cold, 300 pF, 2.0 V, and sf_cold, 50 pF, 2.0 V), and the drop after a release by up to 27 mV (tt, 50 pF, 1.6 V).

## Known problems

These are the open results of the benches and checks above. The first and the fourth are listed cases in `tests/misses.md`.

- The current loop holds a limit cycle at 3 to 5 MHz once a load flows, with G still. After a power-up the former dc bench read up to 15.7 mV peak to peak of ripple at sf_cold, and after a load edge the cycle grows so large that no step train settles. The mirrors switch fully on and off around the weak pull-down of MS3, which the small-signal model of the sizing cannot show. The current amplifier is redesigned in the load-step study.
- The dc bench started from the op sees less of that limit cycle than a power-up excites. On the same extraction, 58 of the 180 dc runs showed more than 1 mV of ripple after a power-up and 7 from the op, and the worst-sample `vout_v` moved by up to 10.7 mV towards 1.2 V (sf_cold, 2.0 V, 0.1 mA), while the mean of VOUT agreed within 0.49 mV at every run. The ripple remains visible in the start-up bench (`ripple_mv`, up to 4.8 mV at sf_cold, 5 mA) and it keeps every step train from settling, so the step rows stay missed. Once a circuit regulates without a limit cycle, both forms read the same point.
- At tt, 1.6 V and 5 mA, mismatch sample 21 has a second stable dc point. The op from source stepping and the former power-up both end at VOUT = 1.1469 V. In scratch runs with ngspice's default compatibility mode instead of the one sign-off sets, gmin stepping and a node set on VOUT found 1.1588 V instead, and a transient of 400 us from that op held it within 0.003 mV. The benches read the lower point, which is the one a power-up reaches. The cause has not been traced yet, and it bears on the spread of VOUT under mismatch.
- At fs_hot, 1.6 V and 5 mA on the schematic, the operating point found by gmin stepping without Newton's first iteration (`verdrop/regulator/quick.py`) is a second, self-consistent point at VOUT = 0.852 V. Plain Newton finds 1.2009 V. The benches' op from source stepping ends at 1.2006 V on the extraction, as does the start-up bench's power-up, and the op lies within 0.41 mV of the former power-up on the schematic. Whether a load step can reach the low point is not known while the trains do not settle.
- The op of the full netlist is fragile, and a transient can land on a false point too, both because of the voltage term of the res_xhigh_po body (see Benches). The benches take the op from source stepping with a 1 POhm shunt on every node, and repeat a run with a node beyond 10 V or whose block feeds VIN. `verdrop/regulator/quick.py` rejects an op whose lead network carries current or whose FB lies outside the rails. The choice of op method rests on the 180 dc runs compared above, and a later circuit or sample can still find a method's weak spot, so a changed design must be checked against the start-up bench's end point.
- Mirror 2 is `pfet_01v8`, which breaks the specification's rule of lvt devices on the signal path (`open:ldo:lvt_signal_path`).
- The bias loop holds X 0.3% to 9.7% above VREF, worst at the hot corners and 2.0 V, from drain-voltage differences in its mirrors, so IA0 is 0.84 to 0.92 uA instead of 0.80 uA. These figures come from a scratch deck of the first compile that is not kept.
- ngspice applies no temperature coefficient to the res_xhigh_po body (see `doc/primitives.md`), so every bias current above drifts less in simulation than on silicon.
