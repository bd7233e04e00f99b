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

The circuit is the second form of the current amplifier, the one chosen by the load-step study (`doc/step_study.md`, candidate c1h), built with the changes listed under The built form there and rebalanced for its drive at the cold corners (see Drive of P with the sensor off). Every device from VOUT back to P is lvt. The first circuit, with a `pfet_01v8` mirror 2 and MS3 as the only pull-down of P, is kept in the study as `designs/ldo/study/c0_first.toml`, and the Figures below that name it are its own.

Currents at rest are from an op of the schematic at tt, 1.6 V and IL = 0 with the dc bench's op options (a scratch deck that prints each group's drain current, on the netlist of commit 0013897, not kept), where VOUT is 1.2000 V, P 0.941 V, D 1.5 mV and Iq 6.74 uA.

| Group | Devices | Current at rest, tt, 1.6 V | Role |
|---|---|---|---|
| `mp` | pass array, 40 native fingers of 5/0.5 um | 1.85 uA | follower from P to VOUT |
| `div` | 12 segments, FB after 6 | 1.0 uA | beta = 0.5 |
| `ms` | 2 fingers of pfet_01v8_lvt 1.0/0.5 um, source and well on ISENSE, gate G | 0.83 uA | sensor |
| `ms12` | nfet_01v8_lvt pair, MS1 diode and MS2, 4 fingers of 0.5/1.0 um each | 0.83 and 0.81 uA | MS2 takes the sensor current from node A |
| `m1`, `ra` | nfet_01v8_lvt mirror, M2 one unit and M3 eight units of 1.0/1.0 um, and RA of 5 segments | M2 0.12 uA, M3 1.25 uA | mirror 1, A to B |
| `m2`, `rb` | pfet_01v8_lvt mirror, M4 one unit and M5 three units of 2.0/4.0 um in 1/4 um fingers, and RB of 3 segments | M4 15 nA, M5 46 nA | mirror 2, B to P |
| `rest` | 1 finger of nfet_01v8_lvt 1/4 um from the NA bias line | 46 nA | rest sink of P, takes M5's current and its leakage at 125 C |
| `msp`, `pdt`, `mpd` | comparator: a sensor copy of pfet_01v8_lvt 1/2 um against a sink of 6 fingers of nfet_01v8_lvt 2/4 um from NA, driving 2 nfet_01v8_lvt 1/1 um fingers from P to VSS | MSP 24 nA, MPD off | pull-down of P after a release, off at rest |
| `rz`, `cz` | 1 segment and 2 stacked MIM units to VSS | none | lead network at P |
| `eapair`, `ean1`, `ean2`, `eap` | pfet_01v8_lvt input pair in 1/2 um fingers, 16 um2 a side (FB on A, VREF on B), and 1:1 mirrors in 2/4 um fingers | 0.1 uA a side | symmetrical OTA |
| `eacn`, `eacn1`, `eacp`, `cpt`, `cpb`, `cps` | cascodes of 1.0/1.0 um and their PMOS bias | 0.1 uA | cascoded output at G |
| `cg` | 3 stacked MIM units to VSS, 7.5 pF | none | dominant pole of the voltage loop |
| `ia0` | 34 fingers of pfet_01v8_lvt 1.0/2.0 um from PB | 1.82 uA | IA0 into node A |
| `flsrc`, `flt`, `flb`, `clamp` | floor reference of two nfet_01v8_lvt 1/1 um diodes at 0.48 uA, and 8 units of nfet_01v8 1/1 um as a follower from VIN into P | clamp off | gate floor |
| `bpair`, `tails`, `bnm`, `bnb`, `pbm`, `rbias`, `start` | bias generator | 0.81 uA | makes every bias from VREF and a resistor |

The bias generator holds a tap X of a 14-segment ladder at VREF with a PMOS pair, so each bias unit carries VREF / 1.2 MOhm / 5 = 0.1 uA, and the top of the same ladder (0.70 to 0.77 V) biases the NMOS cascodes of the error amplifier. The `start` device pulls the PB line down while X sits below VREF and is off at rest. Without it a VIN ramp left the generator off.

Against the first circuit, the rest sink from NA holds both mirrors on at IL = 0, so P moves within tens of nanoseconds of a load edge instead of 30 to 40 ns, and it takes what M5 supplies, including M5's leakage at 125 C, which a `pfet_01v8` mirror 2 was used to avoid. The comparator pulls P down only once the sensor copy MSP passes the sink PDT, so it has no small-signal gain at rest. Its copy is long (L = 2 um), because with L = 0.7 um the copy sat near the threshold at 5 mA and a load step at 1.8 and 2.0 V with 300 pF set off a limit cycle through MPD (850 mV peak to peak at tt and 2.0 V in a scratch deck on the schematic). The clamp is the only standard-threshold device and is off the signal path: it is the gate floor, and an lvt follower leaked 4.2 nA into P at ff_hot. The error amplifier is a symmetrical OTA with cascodes on both output stacks. Its input pair and mirrors were made larger than in the first circuit because they set the spread of VOUT under mismatch (The built form, in `doc/step_study.md`), and the pair was doubled again to 16 um2 a side, which took the standard deviation of VOUT from 17.4 to 13.9 mV over 100 samples on the schematic at tt, 2.0 V and 5 mA (`signoff sim ... dc --schematic --samples 100` of scratch copies of the placement description).

### Drive of P with the sensor off

When VOUT dips far, G rails at VIN and the sensor is off, so the pull-up of P is the largest output of the current amplifier. Node A then gets IA0 less the current of RA at the diode's voltage, node B gets F1 times that less the current of RB at M4's voltage, and M5 must still exceed the rest sink. Both resistor currents grow at -40 C while IA0, made from VREF and a resistor, does not. With RA at 4 segments, 8 M5 units and 2 rest fingers, RA took about 82% of IA0 at ss_cold and 1.6 V, so the 5% spread of IA0 between mismatch samples became about 20% at the diode of mirror 1 (scratch ops of 60 samples on the schematic with the sensor off), and in some samples P could not reach the level that the pass array needs. RA of 5 segments leaves more of IA0 to the diode.

Each way to widen that margin also raises the current amplifier's small-signal gain at rest, and the current loop at sf_cold from 0.2 to 5 mA already crosses 0 dB on a plateau a few dB above it. That gain follows the rest sink, and the rest sink must stay above the leakage of M5 at fs_hot, where M5 idles at VSG near 0. M5 and the rest sink are therefore cut together, to 3 units and 1 finger, which lowers the gain at rest by about 6 dB (the loop gain at 1 MHz on the schematic) and keeps M5's leakage under the rest sink. In the scratch op of fs_hot, 1.6 V and IL = 0, M4 carries 8.0 nA now against 3.3 nA before, so the mirror, not the leakage, still sets what M5 gives. One rest finger against 8 M5 units let the leakage pass the rest sink there, and the comparator then held P with 14.8 uA of Iq. RB of 5 to 7 segments, alone or with 4 more IA0 fingers, was tried on the schematic in place of the RA change, and from 6 RB segments up, or with the extra IA0, the current loop at sf_cold fell below 45 degrees between 0.2 and 2 mA with 300 pF.

The table gives the net current into P at P = 1.0 V with G held at VIN and VOUT at 1.2 V, from a scratch deck on the schematic with the kit's mismatch models and seeds 1 to N (not kept), on the netlists of commit 380022b (before) and 0013897 (now). The rest sink is 88 nA before and 44 nA now.

| Corner | VIN | Samples | Before: mean, least | Before: not positive | Now: mean, least | Now: not positive |
|---|---|---|---|---|---|---|
| tt | 1.6 V | 100 | 20.0 uA, 5.6 uA | 0 | 8.6 uA, 4.8 uA | 0 |
| ss_cold | 1.6 V | 200 | 3.2 uA, -0.08 uA | 9 | 4.1 uA, 0.97 uA | 0 |
| ss_cold | 2.0 V | 100 | 5.5 uA, 0.08 uA | 0 | 5.6 uA, 2.0 uA | 0 |
| sf_cold | 1.6 V | 100 | 7.3 uA, 0.52 uA | 0 | 5.8 uA, 2.0 uA | 0 |
| fs_hot | 1.6 V | 100 | 20.2 uA, 6.2 uA | 0 | 12.7 uA, 9.0 uA | 0 |
| ff_hot | 2.0 V | 100 | 30.7 uA, 11.4 uA | 0 | 17.4 uA, 12.5 uA | 0 |

The least drive now is 22 times the rest sink at ss_cold and 1.6 V, where it was below zero in 9 of 200 samples. The full drive at tt and the hot corners is lower than before, because M5 has 3 units instead of 8, and the first edge of the step train still dips less than before at 19 of its 20 points (see Figures of the built circuit).

## Layout

The placement description packs the groups in five rows: the pass array, mirror 2, the error amplifier's input pair, the sensor, the comparator copy and the floor source at the bottom, with the pass array at the left where VIN and VOUT enter; then IA0 and the bias mirrors; the error amplifier's PMOS side with the threshold and rest sinks and MS1 and MS2; mirror 1, the floor, the pull-down, the bias loads and the NMOS mirrors; and the ladders with C_Z and C_G across the top. VIN and VOUT run on 2 um met4 tracks. `signoff run signoff/ldo.toml` passes drc, lvs and pex (with wire resistance) on both cells and prints 11,560 um2 for the core and 11,735 um2 for `verdrop_ldo`, against the 12,000 um2 bar, on the work tree of commit 6f20af6. The first circuit's layout was 11,632 um2 in eight rows. The compensation MIMs are not placed over the transistor rows: the compiler routes on met3 stubs and met4 tracks, which the stacked MIM's met3, met4 and met5 plates would block, so C_G was cut from four units to three instead (see The built form in `doc/step_study.md`).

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

The core's netlist, which only the loop probes use, is then reduced by `verdrop/regulator/netreduce.py`. The VIN and VOUT networks carry no capacitance on their inner nodes, because the script clears the pieces' share, so every inner node that no device, capacitor or port touches can be eliminated by star-mesh without changing any dc or ac quantity at the nodes that stay. Nodes with more than 32 neighbours are kept, because the fill of larger stars slowed the op again. The reduction takes the core from 16,141 resistors on 9,884 nodes to 4,172 on 369. At tt, 1.8 V and 5 mA the op gives the same VOUT to seven digits (1.200206 V) and the same VIN current (5.00659 mA) on both forms, and takes 1.0 s of analysis instead of 4.8 s (scratch decks on the extraction of commit 1bc8a60).

`verdrop_ldo` keeps its full networks. The same reduction ran its step train about twice as fast and printed every first edge within 1 mV of the full netlist at 18 of 20 runs (`signoff sim` of a scratch copy of `signoff/ldo.toml` on the work tree of commit 2bbbbae), and the dc bench met every row on it. But in the clean-clone run of commit 2afaa1d, under the half_pass_fingers fault, the dc bench's op on the reduced netlist did not converge at sf_cold, 2.0 V and 5 mA, which voided that run instead of failing the vout row, so the fault was not caught. On the full netlist the same faulted dc bench fails the vout row (1.0999 V at fs_hot, 1.6 V and 5 mA, `signoff sim` of a faulted copy of commit 2afaa1d).

Two habits of Magic 8.3.629 are handled in the script. After `extresist` it keeps a net's whole capacitance on the net's first node and adds the pieces' own share on top, which counted the ground capacitance of VIN twice (352.5 fF instead of 167.3 fF), so the script clears the pieces' share. Where Magic drops a net's first node (`killnode`, seen on unlabelled nets and whenever `extresist threshold` is set), the net loses its coupling capacitance and VOUT came loose from its port, so the script stops. The netlist is not the same byte for byte from one Magic run to the next, because terminal numbers and the order of the capacitors change, while the circuit does not. Inner nets keep Magic's names, so a bench can probe only the ports.

## Benches

All three benches instantiate `verdrop_ldo` with VSS on ground and VREF an ideal 0.6 V source outside the block. The dc and step benches start from the operating point with VIN steady at the row's supply, and the start-up bench carries the power-up from a 1 us VIN ramp.

### Operating point

An op of the full netlist is fragile, for two reasons. The voltage term of the res_xhigh_po body gives the equations a false branch (see False points), and the circuit itself has more than one equilibrium at some points and mismatch samples (see Known problems). In a sweep of the 180 dc runs of the rows on the own extraction, Newton from the all-zero guess landed on the false branch in 7 runs (nodes at up to 1.7 kV) and ended in an ngspice error in 3 more, and dynamic gmin stepping landed on it in 4 and ended in an error in 3. The dc and step decks therefore skip both with `.options noopiter gminsteps=0`, so the op comes from ngspice's adaptive source stepping, which raises every source from zero in the way a slow power-up does. With `rshunt`, every node gets a 10 TOhm path to ground, so that no node floats at zero sources, where an iterate once overflowed the resistor's body expression. The 7,500 nodes of the extraction then draw about 1.5 nA in all, against an Iq of 4 to 6 uA.

Source stepping still ended on a false or an unstable point in 2 of the 180 dc runs on one extraction (tt, 2.0 V, 5 mA, sample 1, and ss_cold, 2.0 V, 5 mA, where VOUT started at 0.728 V and climbed), and in 1 of 180 with a 1 POhm shunt, which aborted the transient. ngspice takes the op again for every transient, from the state the last analysis left, and which point it finds changes with the shunt, the tolerances and the order of the extracted netlist, so no setting was found that is right everywhere. The dc bench therefore repeats a run whose op is false, or whose mean still drifts by more than 1 mV, as a power-up from a 1 us VIN ramp (`alterparam powerup=1` and `reset`), read over the same two spans up to 200 us. It prints `op_false_point` and `op_drift_mv` for the op it gave up on, and `powerup` = 1. A false or drifting op can therefore only fail a row or cost a power-up. A stable second point is read as it is: the stand-in `tests/cases/dc_two_points.spice`, which holds a stable point at 0.852 V beside the one at 1.2 V, shows that an op on the low point prints `vout_v` = 0.852 V, which fails the vout row. A stable second point inside the window could pass a row that the power-up's point fails, and only a comparison with the power-up shows that none does, so the op has been held against the power-up at every run of the rows (see Operating point against power-up). The step bench has no such fallback, and its op held at every one of its 20 runs on both extractions that were swept. A transient from an op on the false branch can abort before anything is scanned, which voids the run. That was seen at one mismatch sample (tt, 2.0 V, 5 mA, sample 5) on two extractions of the first circuit with the 1 POhm shunt, and on the extractions of the second circuit it became common: with the former deck, 13 of the 30 samples at tt, 1.6 V and 5 mA aborted on the extraction of an uncommitted form with the comparator copy at L = 0.7 um, and 1 of 30 on the extraction of commit 6f20af6 (`signoff sim` of the former deck with `--corner tt --at vdd=1.6 --at iload=5e-3 --samples 30`).

Two ways to keep such runs from being voided were tried on the extraction of commit 6f20af6 over the 60 mismatch runs at tt and 1.6 V, and neither was kept. Scanning ngspice's `op` before the read, and sending a false op to the power-up, left sample 11 at 5 mA voided: its `op` ended at VOUT = 1.196 V, while the transient's own op, taken afresh after a `reset`, ended at 1.280 V and the transient aborted. Scanning the op of a 1 ps transient instead sent fewer runs to a power-up (6 against 22), but the 1 ps transient itself aborted at the same sample, and on the 180 runs of a whole sign-off run at 6 (tt, sample 11 at 1.6 V and 5 mA, samples 10, 14, 21 and 26 at 2.0 V and 5 mA, and sample 18 at 2.0 V and IL = 0). Both forms took a second op in every run, about 5 s of the 12 to 15 s that a run from the op takes on this extraction. The bench therefore keeps the one op of the transient, and adds one test to those of the read: an op with VOUT outside 1.2 V +-5% falls back to the power-up like a false or drifting one, and prints `op_outside_window` = 1 and the op's VOUT as `op_vout_v`. In the whole sign-off run with the 1 ps scan, 20 of the 180 ops lay outside the window. A second point outside the window that the op finds is therefore read after a power-up, and fails the vout row only where the power-up reaches it too, as the stand-in `tests/cases/dc_two_points.spice` does (`tests/test_bench_statements.py`). The runs whose transient aborted stayed voided: 2 of the 120 mismatch runs with that bench, both at 5 mA, and the vout_mc row stayed open with them until the damped op below.

The dc bench now holds every Newton step of its op to 10 V a node (`.options nodedamping=1`), which keeps source stepping off the false branch. In a sweep of scratch op decks at the 180 points of the dc rows, with sign-off's settings on the full extraction of `verdrop_ldo`, plain source stepping ended with VOUT outside the window in 35 runs (from 0.443 to 121 V), and the damped form in none. With the damped op the whole dc bench (`signoff sim` of a copy of `signoff/ldo.toml` whose dc deck differs only in that option, on the work tree of commit 2bbbbae) fell back to a power-up in none of its 180 runs, against 24 in the clean-clone run of commit 1bc8a60, voided none, and met all five dc rows: vout 1.2001 to 1.2057 V, vout_mc 1.1697 to 1.2188 V over the 120 mismatch runs, iq 5.83 to 7.70 uA and iq_mc 5.85 to 7.12 uA. On the reduced netlist it met the same rows, but see Extracted netlist for the benches for why that netlist is not used. The power-up fallback stays for an op that is still false or drifting. The step bench keeps plain source stepping, because its op held at every run and a damped op that fails to converge would void its run.

### dc

`benches/dc.sp` loads VOUT with a current sink of exactly `iload` above 0.3 V, which falls to zero below 0.3 V as a saturated transistor sink would, and with 50 pF of bench load. After a quiet 5 us from the op it reads the point over the 20 us up to 45 us, and after the power-up of a repeated run over the 20 us up to 200 us. The figures are:

| Figure | Meaning |
|---|---|
| `vout_v` | the sample in the read window farthest from the nominal 1.2 V, so that a ripple counts against either bound |
| `iq_ua` | the mean VIN current less the mean load current in the read window |
| `vout_start` | VOUT at the start of the transient, the op or 0 V |
| `powerup`, `op_false_point`, `op_drift_mv`, `op_outside_window`, `op_vout_v` | 1 when the run was repeated as a power-up, why, and the op's VOUT |
| `drift_mv`, `ripple_mv` | the change of the mean of VOUT from the 20 us before, and its peak to peak in the read window |
| `t_settle_us` | the last time VOUT stood more than 1 mV from its final mean |
| `largest_node_v`, `attempts`, `false_point` | the node scan and the repeats of a false run, see below |

`vout_v` and `iq_ua` are printed only when the mean moved by at most 1 mV, so a point that the op found but that the circuit leaves still drifts and leaves the rows missed.

The dc bench serves five rows. vout and iq run at every corner, vout_mc and iq_mc run 30 mismatch samples at tt, and vout_mc_cold (a row of `signoff/ldo.toml`, not of the locked limits) runs 30 samples at ss_cold and VIN 1.6 V at IL = 0 and 5 mA, because the drive of P with the sensor off is smallest there. On the former circuit that row failed at samples 2, 3, 10 and 17, which ended near 0.8 V at IL = 0 and near 0.45 V at 5 mA with the error amplifier railed, and over 100 samples 6 failed at IL = 0 and 7 at 5 mA (`signoff sim signoff/ldo.toml dc --corner ss_cold --samples 100 --at vdd=1.6 --at iload=0,5e-3` on the extraction of commit 380022b).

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

### vloop and iloop

`benches/vloop.sp` and `benches/iloop.sp` probe the two loops of `verdrop_ldo_core`, whose sense pins are ports. The voltage loop is broken between VOUT and VSENSE with ISENSE on VOUT, and the current loop between VOUT and ISENSE with VSENSE on VOUT, so the other loop stays closed around each break. VOUT carries `verdrop_cload` at `cload` and a dc load of `iload`. Each deck puts a series source and a shunt current source at the break and runs one ac sweep with each (appendix A of the thesis). It writes T = (T_v T_i - 1) / (T_v + T_i + 2) with `wrdata`, from 100 Hz to 1 GHz at 100 points a decade, and `verdrop/regulator/loopread.py` reads it as the bench's `post` script. At tt, 1.8 V, 5 mA and 50 pF the current loop crosses 0 dB on the flank of a resonance near 0.9 MHz, where 10, 20 and 50 points a decade read 84.6, 78.6 and 71.8 degrees against 69.9 degrees at 200 points, and 100 points read 70.5 degrees.

| Figure | Meaning |
|---|---|
| `ugf_hz`, `pm_deg` | the last falling 0 dB crossing and the margin there, 180 degrees plus the phase, folded into -180 to 180 degrees; neither is printed where T never falls through 0 dB or the op is false |
| `dc_gain_db` | the gain at 100 Hz |
| `crossings_180`, `gm_db`, `gm_hz` | the number of crossings of the phase through -180 degrees (modulo 360, unwrapped from 100 Hz), and the least distance of the gain from 0 dB at one of them, with its frequency |
| `conditional` | the number of those crossings below `ugf_hz` where the gain is still above 0 dB |
| `op_vout_v`, `op_iq_ua`, `largest_node_v`, `op_attempts`, `false_point` | the op that both sweeps repeat, see below |

The crossings are interpolated on log frequency between the two points around them. The op comes from source stepping, as in the dc bench, and is judged before the sweeps. An op with VOUT outside 1.2 V +-5%, a node beyond 10 V or current fed back into VIN is false. It is taken again, up to five times: from a `reset` with a shunt of 1 POhm, 1 TOhm, 100 TOhm and 10 POhm in place of 10 TOhm, and last with `nodedamping`, which holds every Newton step to 10 V a node, from the state the false op left. A sixth false op leaves the run without a margin. In a sweep of scratch op decks at the 180 points of the dc rows on the full extraction of `verdrop_ldo`, with sign-off's settings, plain source stepping ended false in 35 runs (VOUT from 0.443 to 121 V) and the damped form in none. On the reduced extraction of the core, however, the damped form ended in an ngspice error at ss_cold, which voids a run: from a reset at 1 and 2 mA on an extraction of the former circuit, and from the state of a false op at 20 uA and 0.2 mA on the first extraction of the present one, where only the 100 TOhm and 10 POhm shunts then held at 0.2 mA. Which point each form finds follows the order of the extracted netlist, which Magic writes differently on every run. In the clean-clone run of commit 2afaa1d the first two forms were false at ss_cold and 2 mA at both breaks and both CL, and the 1 POhm shunt then held at all four (scratch reruns of those decks).

After a first op that holds, each sweep starts from a `reset`, which repeats that op. An ac analysis that follows another analysis takes its op from the state that analysis left: in the first form of the benches, which swept straight after the op, 8 of the 60 voltage-loop runs of a clean-clone sign-off (`.ci/run` on commit 2bbbbae) printed no crossing, and the current loop at ss_cold and 1 mA read -139 dB at 100 Hz on another run. After the damped op, which a reset would lose, the sweeps go on from its state instead. Each sweep reads its own op back, through a B source that multiplies VOUT or the VIN current by a unit ac source, and a sweep whose op lies more than 10 uV or 10 nA from the judged one leaves the run without a margin. In the sign-off run under Figures of the built circuit, 10 of the 120 ops took more than one attempt, none stayed false, and no sweep's op moved.

### False points

The res_xhigh_po body model of the kit loses resistance above some 90 V across a segment and turns negative beyond. A transient step can land on that branch, with nodes inside a ladder at hundreds of volts, and stay there, because it satisfies the circuit's equations. Such a state was seen four times while the first benches were written: at sf_cold with a 200 ns ceiling on the schematic (node B at 2.5 V, VOUT 0.878 V), at tt with a 100 ns ceiling on the schematic (Z at -55 kV, VOUT 1.785 V), and in two mismatch samples at tt, 2.0 V and 5 mA with the 1 us ceiling on the extracted cell (VOUT 1.906 V, and VOUT 0.621 V with ladder nodes at -1,146 V). In two of them the block fed current back into VIN, and in the other two it drew its normal current, so the ports alone cannot tell such a state from a true low point. Every bench therefore writes every node voltage at the read time (the end of the run in the step and start-up benches) to a raw file, and `verdrop/regulator/rails.py` returns the largest magnitude, because the nets of the own extraction have no fixed names. A run with a node beyond 10 V, or whose VIN supplies less than the load, is judged false and repeated with a ceiling of 100 ns and then 10 ns, and no judged figure is printed after the third false run. In the dc bench a false op falls back to a power-up (see Operating point), and in the step bench it is repeated like any false run. A false state that never leaves the rails by 10 V would go unseen, but none of those seen came near that bound.

### Tests of the decks

The measurement statements of the three decks are held by `tests/test_bench_statements.py`, which runs the decks in plain ngspice on stand-in regulators whose VOUT follows a written waveform (`tests/cases/dc_*.spice`, `step_*.spice` and `startup_*.spice`). Each limit of a deck's own rules has a case just inside and just past it, the worst of two unequal deviations is taken in both orders, and a garbled waveform and a missing cell fail the run. `tests/test_regulator.py` holds the dc bench against its former power-up form (`tests/cases/dc_powerup.sp`) on the schematic at one point of each corner, within 0.5 mV in VOUT and 1% in Iq.

## Figures of the built circuit

The figures below are from one `signoff run signoff/ldo.toml -j 7` on the work tree of commit 0013897, which simulated the own extraction of `verdrop_ldo`, and the reduced extraction of the core for the loop probes, with each corner's process, temperature and passives. The former figures, of the same circuit with RA at 4 segments, 8 M5 units, 2 rest fingers and the smaller input pair, are given beside them where they differ; they come from the sign-off run on the extraction of commit 6f20af6 and, for the loop probes, from `signoff sim signoff/ldo.toml vloop iloop` on the work tree of commit 25cecb1 with the benches of commit ca6aee4.

### dc

| Corner | VIN | VOUT, IL 0 | Iq, IL 0 | VOUT, 0.1 mA | VOUT, 1 mA | VOUT, 5 mA | Largest ripple | Power-ups |
|---|---|---|---|---|---|---|---|---|
| tt | 1.6 V | 1.2001 V | 6.76 uA | 1.2001 V | 1.2001 V | 1.2002 V | 0.0 mV | 0 |
| tt | 1.8 V | 1.2002 V | 6.82 uA | 1.2002 V | 1.2002 V | 1.2002 V | 0.0 mV | 0 |
| tt | 2.0 V | 1.2003 V | 6.87 uA | 1.2003 V | 1.2003 V | 1.2003 V | 0.0 mV | 0 |
| ss_cold | 1.6 V | 1.2001 V | 6.07 uA | 1.2001 V | 1.2001 V | 1.2001 V | 0.1 mV | 0 |
| ss_cold | 1.8 V | 1.2002 V | 6.14 uA | 1.2002 V | 1.2002 V | 1.2002 V | 0.1 mV | 0 |
| ss_cold | 2.0 V | 1.2003 V | 6.20 uA | 1.2003 V | 1.2003 V | 1.2003 V | 0.0 mV | 0 |
| ff_hot | 1.6 V | 1.2014 V | 7.71 uA | 1.2014 V | 1.2015 V | 1.2015 V | 0.0 mV | 0 |
| ff_hot | 1.8 V | 1.2015 V | 7.77 uA | 1.2015 V | 1.2015 V | 1.2016 V | 0.0 mV | 0 |
| ff_hot | 2.0 V | 1.2016 V | 7.82 uA | 1.2016 V | 1.2016 V | 1.2016 V | 0.0 mV | 0 |
| sf_cold | 1.6 V | 1.2001 V | 6.37 uA | 1.2001 V | 1.2001 V | 1.2001 V | 0.0 mV | 0 |
| sf_cold | 1.8 V | 1.2002 V | 6.44 uA | 1.2002 V | 1.2002 V | 1.2002 V | 0.1 mV | 0 |
| sf_cold | 2.0 V | 1.2003 V | 6.51 uA | 1.2003 V | 1.2003 V | 1.2003 V | 0.1 mV | 0 |
| fs_hot | 1.6 V | 1.2050 V | 7.52 uA | 1.2050 V | 1.2050 V | 1.2050 V | 0.0 mV | 0 |
| fs_hot | 1.8 V | 1.2051 V | 7.59 uA | 1.2051 V | 1.2051 V | 1.2052 V | 0.0 mV | 0 |
| fs_hot | 2.0 V | 1.2052 V | 7.66 uA | 1.2052 V | 1.2052 V | 1.2052 V | 0.0 mV | 0 |

Every point regulates within 6 mV of 1.2 V, from 1.2001 V (tt, ss_cold and sf_cold at 1.6 V) to 1.2052 V (fs_hot, 1.8 and 2.0 V), and Iq is 6.07 to 7.82 uA at no load, which meets the 20 uA row and the 10 uA stretch row. No run fell back to a power-up. Iq is 0.2 uA above the former 5.83 to 7.70 uA, because the sensor carries more of IA0 at rest now that RA draws less of it.

Over the 120 mismatch runs of the vout_mc and iq_mc rows at tt, VOUT spans 1.1788 V (sample 10 at 1.6 V and IL = 0) to 1.2245 V (sample 30 at 2.0 V and 5 mA), and Iq at no load 6.18 to 7.45 uA. Over the 60 runs of the vout_mc_cold row at ss_cold and 1.6 V, VOUT spans 1.1777 to 1.2254 V. No mismatch run fell back to a power-up. On the first extraction of this change, with the former input pair, sample 6 read 1.2635 V at every point of both rows, which is what doubled the pair.

### start-up

VOUT stays within the window 34.7 us (ff_hot, 50 pF, 5 mA) to 52.2 us (ss_cold, 50 pF, 5 mA) after the ramp starts, against 36.0 to 55.7 us before. The stretch row of 5 us is still missed, because the error amplifier slews C_G with about 0.1 uA.

### step

| Corner | CL | VIN | First edge | Worst drop | First release | Worst rise | Rise while the load rises | Settling after r1 | Attempts |
|---|---|---|---|---|---|---|---|---|---|
| tt | 50 pF | 1.6 V | 387 mV | 740 mV | 337 mV | 337 mV | 337 mV | 6.1 us | 1 |
| tt | 50 pF | 2.0 V | 372 mV | 791 mV | 345 mV | 345 mV | 344 mV | 7.7 us | 1 |
| tt | 300 pF | 1.6 V | 328 mV | 796 mV | 305 mV | 305 mV | 294 mV | 6.6 us | 1 |
| tt | 300 pF | 2.0 V | 343 mV | 770 mV | 304 mV | 304 mV | 304 mV | 6.8 us | 1 |
| ss_cold | 50 pF | 1.6 V | 329 mV | 736 mV | 301 mV | 301 mV | 298 mV | 3.4 us | 1 |
| ss_cold | 50 pF | 2.0 V | 311 mV | 803 mV | 299 mV | 299 mV | 297 mV | 7.6 us | 1 |
| ss_cold | 300 pF | 1.6 V | 320 mV | 832 mV | 272 mV | 272 mV | 257 mV | 3.3 us | 1 |
| ss_cold | 300 pF | 2.0 V | 297 mV | 805 mV | 264 mV | 264 mV | 249 mV | 8.3 us | 1 |
| ff_hot | 50 pF | 1.6 V | 459 mV | 689 mV | 374 mV | 374 mV | 376 mV | 8.0 us | 1 |
| ff_hot | 50 pF | 2.0 V | 447 mV | 726 mV | 407 mV | 407 mV | 395 mV | 7.3 us | 1 |
| ff_hot | 300 pF | 1.6 V | 374 mV | 728 mV | 344 mV | 344 mV | 336 mV | 7.2 us | 1 |
| ff_hot | 300 pF | 2.0 V | 369 mV | 695 mV | 353 mV | 353 mV | 345 mV | 2.4 us | 1 |
| sf_cold | 50 pF | 1.6 V | 324 mV | 797 mV | 289 mV | 289 mV | 287 mV | 5.8 us | 1 |
| sf_cold | 50 pF | 2.0 V | 308 mV | 829 mV | 290 mV | 291 mV | 284 mV | 8.1 us | 1 |
| sf_cold | 300 pF | 1.6 V | 281 mV | 791 mV | 256 mV | 256 mV | 242 mV | 6.3 us | 1 |
| sf_cold | 300 pF | 2.0 V | 294 mV | 762 mV | 252 mV | 252 mV | 321 mV | 9.0 us | 1 |
| fs_hot | 50 pF | 1.6 V | 472 mV | 750 mV | 378 mV | 378 mV | 382 mV | 4.0 us | 2 |
| fs_hot | 50 pF | 2.0 V | 457 mV | 759 mV | 422 mV | 422 mV | 417 mV | 3.9 us | 1 |
| fs_hot | 300 pF | 1.6 V | 434 mV | 807 mV | 360 mV | 360 mV | 354 mV | 4.0 us | 2 |
| fs_hot | 300 pF | 2.0 V | 420 mV | 773 mV | 367 mV | 367 mV | 357 mV | 4.0 us | 1 |

No train settles: after the first release VOUT stays more than 2 mV from its no-load value for the whole 12 us window at every corner, so `undershoot_mv` and `overshoot_mv` are not printed. The first edge from rest dips 281 to 472 mV, against 282 to 498 mV before, and less than before at 19 of the 20 points (ss_cold, 300 pF, 2.0 V dips 297 mV against 282 mV); the rise while the load is still rising now reaches at most 417 mV (fs_hot, 50 pF, 2.0 V), where it reached 623 mV at ss_cold, 2.0 V and 300 pF. A re-step 100 ns to 5 us after a release dips up to 832 mV (ss_cold, 300 pF, 1.6 V), because MPD leaves P far below its rest level (review finding H5). At the cold corners that now happens as at the others: before, the worst drop there was the first edge (344 to 387 mV at ss_cold), because the comparator's sensor copy ran at a lower rest current and MPD barely fired after a release. Two runs at fs_hot, 1.6 V, took a second attempt with a 100 ns ceiling. The step bench took 2,032 s over its 20 runs and the dc bench 1,706 s over its 240 in this run, on seven cores of a busy machine.

### Loop probes

| Corner | vloop margin, degrees | vloop crossing | iloop margin, degrees | iloop crossing | iloop points below 45 degrees |
|---|---|---|---|---|---|
| tt | 85.5 to 86.0 | 16.8 to 17.3 kHz | 27.9 to 87.6 | 100 to 950 kHz | 0 at 300 pF (27.9) |
| ss_cold | 85.8 to 86.2 | 12.8 to 13.2 kHz | 31.3 to 96.2 | 84 to 995 kHz | 0 at 300 pF (31.3) |
| ff_hot | 78.2 to 81.7 | 20.6 to 22.2 kHz | 29.1 to 108.9 | 71 to 200 kHz | 0 at 300 pF (29.1) |
| sf_cold | 86.6 to 86.9 | 13.0 to 13.2 kHz | 33.9 to 99.1 | 100 to 1,056 kHz | 0 at 300 pF (33.9) |
| fs_hot | 64.2 to 74.9 | 18.7 to 21.7 kHz | 37.7 to 100.9 | 46 to 90 kHz | 0 at 300 pF (37.7) |

The voltage loop meets its row everywhere (64.2 to 86.9 degrees, 62.7 to 87.5 before), and it crosses at 13 to 22 kHz, below every crossing of the current loop (46 kHz to 1.06 MHz). The current loop misses its row only at IL = 0 and 300 pF, at every corner (27.9 to 37.7 degrees), where it missed at 16 of the 60 points before, among them 20 uA and 300 pF at the cold corners with -17.9 and -2.0 degrees and every load at ss_cold with 300 pF. Its margin at IL = 0 and 300 pF fell at fs_hot (42.0 to 37.7 degrees) and rose at the other four corners. At tt, ss_cold and sf_cold from 0.2 mA up the current loop still crosses near 1 MHz on the flank of the extraction's resonance, now with 66.8 to 99.1 degrees.

No voltage loop is conditional. The current loop is conditional at IL = 0 with 300 pF at every corner and with 50 pF at tt, ss_cold and sf_cold, and at 20 uA and 300 pF at tt, ff_hot and fs_hot. Its gain at 100 Hz is -42 to -46 dB, because the closed voltage loop holds VOUT there, and it rises to cross 0 dB upward before it falls (review case S3). 10 of the 120 ops took more than one attempt, all at ss_cold and sf_cold, and no sweep's op moved from the judged one.

## Figures of the first circuit

The figures below are from `.ci/run` on a clean clone of commit 5994d56 on two cores, whose `signoff run signoff/ldo.toml` simulated the own extraction of `verdrop_ldo` with each corner's process, temperature and passives, and VIN as listed. The later commits change only the test runner and the documents.

### dc

| Corner | VIN | VOUT, IL 0 | Iq, IL 0 | VOUT, 0.1 mA | VOUT, 1 mA | VOUT, 5 mA | Largest ripple | Power-ups |
|---|---|---|---|---|---|---|---|---|
| tt | 1.6 V | 1.1998 V | 4.69 uA | 1.1998 V | 1.1998 V | 1.1996 V | 0.4 mV | 0 |
| tt | 1.8 V | 1.1999 V | 4.74 uA | 1.1999 V | 1.1999 V | 1.1999 V | 0.1 mV | 0 |
| tt | 2.0 V | 1.2000 V | 4.78 uA | 1.1999 V | 1.1999 V | 1.2000 V | 0.2 mV | 0 |
| ss_cold | 1.6 V | 1.1999 V | 3.98 uA | 1.1977 V | 1.1999 V | 1.1997 V | 4.3 mV | 0 |
| ss_cold | 1.8 V | 1.2000 V | 4.03 uA | 1.1969 V | 1.1981 V | 1.1996 V | 5.9 mV | 0 |
| ss_cold | 2.0 V | 1.2001 V | 4.08 uA | 1.1974 V | 1.2002 V | 1.1954 V | 7.8 mV | 1 |
| ff_hot | 1.6 V | 1.1996 V | 5.63 uA | 1.1996 V | 1.1996 V | 1.1996 V | 0.0 mV | 0 |
| ff_hot | 1.8 V | 1.1998 V | 5.67 uA | 1.1998 V | 1.1998 V | 1.1998 V | 0.0 mV | 0 |
| ff_hot | 2.0 V | 1.1998 V | 5.71 uA | 1.1998 V | 1.1998 V | 1.1998 V | 0.0 mV | 0 |
| sf_cold | 1.6 V | 1.1999 V | 4.05 uA | 1.1998 V | 1.1999 V | 1.1999 V | 0.1 mV | 0 |
| sf_cold | 1.8 V | 1.1999 V | 4.10 uA | 1.2048 V | 1.1999 V | 1.1987 V | 8.4 mV | 0 |
| sf_cold | 2.0 V | 1.2000 V | 4.15 uA | 1.1967 V | 1.1985 V | 1.1988 V | 6.1 mV | 0 |
| fs_hot | 1.6 V | 1.2006 V | 5.60 uA | 1.2006 V | 1.2006 V | 1.2006 V | 0.0 mV | 0 |
| fs_hot | 1.8 V | 1.2009 V | 5.64 uA | 1.2009 V | 1.2009 V | 1.2009 V | 0.0 mV | 0 |
| fs_hot | 2.0 V | 1.2010 V | 5.68 uA | 1.2011 V | 1.2010 V | 1.2010 V | 0.1 mV | 0 |

Every point regulates within 5 mV of 1.2 V, from 1.1954 V (ss_cold, 2.0 V, 5 mA) to 1.2048 V (sf_cold, 1.8 V, 0.1 mA), and Iq is at most 5.71 uA (ff_hot, 2.0 V), which meets the 20 uA row and the 10 uA stretch row. The largest ripple column is the peak to peak in the read window at any load of the row, and the last column counts the runs that fell back to a power-up. At ss_cold, 2.0 V and 5 mA the op was false and the power-up read 1.1954 V with 7.8 mV of ripple. The mismatch rows ran 30 samples at tt, 1.6 and 2.0 V, no load and 5 mA. Over them VOUT spans 1.1466 to 1.2427 V, the lowest (sample 21 at 1.6 V and 5 mA) 6.6 mV inside the bound, and Iq at no load spans 4.30 to 5.27 uA. Five of the 120 mismatch runs fell back to a power-up, and no run was false or voided.

### start-up

| Corner | CL | IL | t_start | VOUT at the end | Peak above 1.2 V | Ripple | Attempts |
|---|---|---|---|---|---|---|---|
| tt | 50 pF | 0 mA | 55.6 us | 1.1999 V | -0.1 mV | 0.0 mV | 1 |
| tt | 50 pF | 5 mA | 57.1 us | 1.1999 V | 1.0 mV | 1.6 mV | 1 |
| tt | 300 pF | 0 mA | 55.4 us | 1.1999 V | -0.1 mV | 0.0 mV | 1 |
| tt | 300 pF | 5 mA | 56.5 us | 1.1999 V | 1.1 mV | 2.3 mV | 1 |
| ss_cold | 50 pF | 0 mA | 62.4 us | 1.1999 V | -0.1 mV | 0.1 mV | 1 |
| ss_cold | 50 pF | 5 mA | 65.3 us | 1.1998 V | 1.5 mV | 3.8 mV | 1 |
| ss_cold | 300 pF | 0 mA | 61.9 us | 1.1999 V | -0.1 mV | 0.1 mV | 1 |
| ss_cold | 300 pF | 5 mA | 65.8 us | 1.1998 V | 1.5 mV | 3.9 mV | 1 |
| ff_hot | 50 pF | 0 mA | 63.8 us | 1.1999 V | -0.1 mV | 0.0 mV | 1 |
| ff_hot | 50 pF | 5 mA | 51.0 us | 1.1999 V | -0.1 mV | 0.0 mV | 1 |
| ff_hot | 300 pF | 0 mA | 62.8 us | 1.1999 V | -0.1 mV | 0.0 mV | 1 |
| ff_hot | 300 pF | 5 mA | 51.8 us | 1.1999 V | -0.1 mV | 0.0 mV | 1 |
| sf_cold | 50 pF | 0 mA | 56.1 us | 1.1999 V | -0.1 mV | 0.1 mV | 1 |
| sf_cold | 50 pF | 5 mA | 58.3 us | 1.1998 V | 1.5 mV | 4.2 mV | 1 |
| sf_cold | 300 pF | 0 mA | 55.9 us | 1.1999 V | -0.1 mV | 0.1 mV | 1 |
| sf_cold | 300 pF | 5 mA | 59.6 us | 1.1999 V | 6.0 mV | 4.4 mV | 1 |
| fs_hot | 50 pF | 0 mA | 66.6 us | 1.2006 V | 0.6 mV | 0.0 mV | 1 |
| fs_hot | 50 pF | 5 mA | 59.9 us | 1.2006 V | 0.7 mV | 0.1 mV | 1 |
| fs_hot | 300 pF | 0 mA | 66.2 us | 1.2006 V | 0.6 mV | 0.0 mV | 1 |
| fs_hot | 300 pF | 5 mA | 60.3 us | 1.2006 V | 0.6 mV | 0.0 mV | 1 |

VOUT stays within the window 51.0 to 66.6 us after the ramp starts at every corner and point, against the 5 us of the stretch row, so that row is missed and stays open. Every power-up ends on the same point as the dc bench's op, with its final mean within 0.09 mV of the dc bench's mean at the same corner, VIN and load (the resistor against the current sink at 5 mA), including fs_hot at 1.6 V and 5 mA, and none needed a finer time step except one false first attempt in an earlier run (sf_cold, 50 pF, 5 mA, on the tree of f4d324a with this change). The time is set by the error amplifier, which slews its 10 pF compensation capacitor with about 0.1 uA. A scratch deck on the schematic at tt, 1.8 V and 50 pF, which is not kept, showed G rising by 10 to 20 mV/us and VOUT reaching 1.14 V about 50 us after the ramp.

### step

| Corner | CL | VIN | Worst drop after a rising edge | Worst rise after a release | Rise while the load rises | Drop after a release | Settling after r1 | Settling after f1 | Attempts |
|---|---|---|---|---|---|---|---|---|---|
| tt | 50 pF | 1.6 V | 486 mV | 380 mV | 333 mV | 80 mV | 7.8 us | 12.1 us | 1 |
| tt | 50 pF | 2.0 V | 469 mV | 425 mV | 536 mV | 39 mV | 5.1 us | 12.1 us | 1 |
| tt | 300 pF | 1.6 V | 350 mV | 341 mV | 310 mV | 89 mV | 7.3 us | 12.1 us | 1 |
| tt | 300 pF | 2.0 V | 343 mV | 352 mV | 481 mV | 85 mV | 4.7 us | 12.1 us | 1 |
| ss_cold | 50 pF | 1.6 V | 412 mV | 358 mV | 297 mV | 70 mV | 10.6 us | 12.1 us | 1 |
| ss_cold | 50 pF | 2.0 V | 391 mV | 377 mV | 463 mV | 56 mV | 8.7 us | 12.1 us | 1 |
| ss_cold | 300 pF | 1.6 V | 340 mV | 312 mV | 276 mV | 70 mV | 10.1 us | 12.1 us | 1 |
| ss_cold | 300 pF | 2.0 V | 299 mV | 315 mV | 435 mV | 67 mV | 9.3 us | 12.1 us | 1 |
| ff_hot | 50 pF | 1.6 V | 578 mV | 393 mV | 361 mV | 113 mV | 5.0 us | 12.1 us | 1 |
| ff_hot | 50 pF | 2.0 V | 562 mV | 488 mV | 594 mV | 89 mV | 5.5 us | 12.1 us | 1 |
| ff_hot | 300 pF | 1.6 V | 375 mV | 376 mV | 362 mV | 87 mV | 4.8 us | 12.1 us | 1 |
| ff_hot | 300 pF | 2.0 V | 392 mV | 408 mV | 521 mV | 111 mV | 6.5 us | 12.1 us | 1 |
| sf_cold | 50 pF | 1.6 V | 407 mV | 347 mV | 285 mV | 70 mV | 8.1 us | 12.1 us | 1 |
| sf_cold | 50 pF | 2.0 V | 389 mV | 366 mV | 531 mV | 58 mV | 8.5 us | 12.1 us | 1 |
| sf_cold | 300 pF | 1.6 V | 319 mV | 299 mV | 261 mV | 71 mV | 8.6 us | 12.1 us | 1 |
| sf_cold | 300 pF | 2.0 V | 294 mV | 305 mV | 532 mV | 65 mV | 9.3 us | 12.1 us | 1 |
| fs_hot | 50 pF | 1.6 V | 592 mV | 392 mV | 372 mV | 99 mV | 5.8 us | 12.1 us | 1 |
| fs_hot | 50 pF | 2.0 V | 576 mV | 502 mV | 510 mV | 109 mV | 5.4 us | 12.1 us | 1 |
| fs_hot | 300 pF | 1.6 V | 399 mV | 382 mV | 373 mV | 127 mV | 5.8 us | 12.1 us | 1 |
| fs_hot | 300 pF | 2.0 V | 404 mV | 421 mV | 429 mV | 74 mV | 6.4 us | 12.1 us | 1 |

No train settles. After the first release VOUT stays more than 2 mV from its no-load value for the whole 12 us window at every corner, because only the nanoamperes of MS3 pull P down and the error amplifier takes tens of microseconds to move G, so `undershoot_mv` and `overshoot_mv` are not printed and both rows stay open with the raw figures above. The worst drop always follows the first edge from rest, where the current amplifier idles and P starts to rise late, and the rise while the load is still rising reaches 594 mV at ff_hot and 2.0 V, because the amplifier then drives P to VIN. These figures lie within 9 mV in every column of those that the trains after a power-up gave in the clean-clone run of commit c12403d. As a second simulation, the bench on the schematic at tt, 1.8 V and 50 pF after a power-up (`signoff sim signoff/ldo.toml step --corner tt --schematic --at cload=50p --at vdd=1.8`, commit c12403d) gave 425 mV after the first edge and 408 mV after the first release, against 418 and 405 mV from the scratch deck with a plain capacitor that first showed the problem. The extracted cell dips 50 to 100 mV further than the schematic in the `make pexcompare` table above, because of its wiring capacitance.

### Operating point against power-up

Three comparisons hold the benches from the op against the power-up that the dc and step benches used before.

- `tests/test_regulator.py` runs the dc bench and its former power-up form (`tests/cases/dc_powerup.sp`) on the schematic at one point of each corner and requires 0.5 mV in VOUT and 1% in Iq. On the work tree of 5994d56 it gave these figures:

  | Corner | VIN | IL | From the op | After a power-up |
  |---|---|---|---|---|
  | tt | 1.8 V | 0 | 1.19985 V, 4.722 uA | 1.19988 V, 4.721 uA |
  | ss_cold | 1.6 V | 0 | 1.19988 V, 4.564 uA | 1.19990 V, 4.563 uA |
  | ff_hot | 2.0 V | 0 | 1.19984 V, 4.867 uA | 1.19985 V, 4.866 uA |
  | sf_cold | 1.6 V | 0 | 1.19984 V, 4.633 uA | 1.19985 V, 4.632 uA |
  | fs_hot | 1.6 V | 5 mA | 1.20084 V, 4.776 uA | 1.20126 V, 4.775 uA |

  fs_hot at 1.6 V and 5 mA is the point where gmin stepping finds the second point at 0.852 V, and the op from source stepping lies 0.42 mV from the power-up there, inside the 0.5 mV limit with little to spare. The test runs on the schematic, with the process section of the kit's library, so its Iq differs from the extracted figures below.
- All 180 dc runs of the rows were simulated on one extraction with both forms, the op form of commit 92196ce (no power-up fallback) and the power-up form of f4d324a, each with `signoff sim signoff/ldo.toml dc`. The mean of VOUT over the read window agreed within 0.49 mV at every run except tt, 2.0 V, 5 mA, sample 5, whose op was false and whose transient aborted, the case that led to the fallback. The worst-sample `vout_v` moved by up to 10.7 mV, because of the ripple of the limit cycle (see Known problems), and Iq at no load by at most 0.016 uA (0.4%). With the fallback of 5994d56, two extractions of the same layout gave 6 power-ups each in the 180 runs, no false or voided run, and means within 0.49 mV of the former power-up.
- The step train from the op of 5994d56 against the train after a power-up of f4d324a, at tt and 50 pF on one extraction (`signoff sim signoff/ldo.toml step`, and `--corner tt --at cload=50p` for the former):

  | VIN | Largest difference of an edge (`drop_r1_mv` to `rise_f6_mv`) | `drop_raw_mv`, `rise_raw_mv` | `rise_after_step_mv` | `drop_after_release_mv` |
  |---|---|---|---|---|
  | 1.6 V | 0.69 mV (`rise_f6_mv`, 355.5 and 354.8 mV) | 486.2 and 486.0 mV, 380.2 and 380.2 mV | 333.0 and 332.7 mV | 72.2 and 59.8 mV |
  | 2.0 V | 2.73 mV (`rise_f2_mv`, 353.8 and 351.1 mV) | 468.6 and 468.9 mV, 424.7 and 424.7 mV | 535.2 and 535.8 mV | 39.7 and 39.3 mV |

  Each pair is the power-up first and the op second. Every edge agrees within 5 mV. The drop below the no-load value after a release differs by 12.4 mV at 1.6 V, because it is read off the limit cycle, whose phase follows any small numerical difference. The same figure moved by up to 27 mV between two extractions of one layout in the runs of the former benches.

## CI budget

CI must end within 60 minutes on two cores, and the target is 40 minutes for what runs today and 50 minutes once every bench and fault of the specification is in. Sign-off runs its simulations on both cores, so a bench costs half the sum of its runs in wall time. Loading the kit's models takes about 3 s of every run.

### The vout_mc_cold row

The vout_mc_cold row adds 60 dc runs, 30 samples at IL = 0 and 5 mA. In the clean-clone `.ci/run` of commit 45284d7 under `taskset -c 0,1`, while other work ran on the machine's other cores, they took 542 s of run time, about 270 s of wall time, and the whole run took 3,738 s. 100 samples, which would catch a failure rate per sample about three times lower than 30 do, would add 140 more runs, about 1,260 s of run time or 630 s of wall time, which CI has no room for. The row's 100-sample run is therefore made outside CI: on the extraction of commit 0013897 (`signoff sim signoff/ldo.toml dc --corner ss_cold --samples 100 --at vdd=1.6 --at iload=0,5e-3 -j 7`) all 200 runs regulate, from 1.1505 V (sample 41 at IL = 0) to 1.2371 V, and one of them fell back to a power-up.

### With the loop probes

Measured with `signoff sim` on six busy cores on the work tree of commit 25cecb1, a probe run on the reduced core takes 7.2 s on average (120 runs, 859 s in all). The clean-clone run of commit 2afaa1d on two cores, with both netlists reduced, took 1,783 s in all, of which the spec check took 1,154 s. The run with the full `verdrop_ldo` is slower by the dc and step benches' share.

### Today

The runs below were measured from the run folders of `.ci/run` on a clean clone of commit 5994d56 under `taskset -c 0,1` with an empty HOME (the start and end of each run's deck and log). The former figures are those of the clean-clone run of commit f4d324a that opened this work, when the dc and step benches started from a power-up.

| Stage or bench | Runs | Mean run | Longest run | Sum of runs | Wall time | Former wall time |
|---|---|---|---|---|---|---|
| Python packages, layouts, sizing sweeps | | | | | 183 s | |
| pytest, in two workers | 593 tests | | | | 199 s | 384 s in one worker |
| Ring and dummy check, extraction | | | | | 8 s | |
| drc, lvs and pex of 15 cells | | | | | 71 s | |
| dc | 180 | 4.5 s | 30.5 s | 816 s | | |
| step | 20 | 69.5 s | 101.1 s | 1,391 s | | |
| start-up | 20 | 9.4 s | 25.6 s | 189 s | | |
| spec check (the three benches) | | | | 2,396 s | 1,227 s | 2,154 s |
| half_pass_fingers: copy, `make views extract`, 60 dc runs | 60 | 6.2 s | 9.1 s | 373 s | | |
| open_ring: `make layouts`, `make rules` | | | | | | |
| faults | | | | | 253 s | 1,000 s |

The pytest row was measured on the work tree of the next commit, which runs the tests in two workers, under `taskset -c 0,1` (in the clean-clone run of 5994d56 other runs of this work loaded the machine while the tests ran). Together the stages come to about 1,940 s, or 32 minutes, against 3,493 s before. In that former run the dc runs took 12.8 s on average, 38 s at the longest and 2,303 s in all, and the step runs 96 s, 150 s and 1,922 s. The dc bench gained most, because a run from its op is a third of a power-up. The step bench gained less, 28% of its sum, because its runs spend their time on the ringing of the limit cycle after every edge, not on the power-up. In scratch runs on one core, the same train without its edges took 4.6 s at fs_hot, 50 pF and 1.6 V, and with them 48.8 s. The half_pass_fingers fault follows the dc bench.

### Still to come

The costs below were measured with scratch decks on the own extraction of this layout, one run on one core each, with the kit's models at tt. They stand for the benches of the loop probes, the line step, PSRR and noise, which are not built yet, and for the faults that need them.

| Bench or fault | Runs | Cost of a run | Sum of runs | Wall time |
|---|---|---|---|---|
| vloop and iloop, op and two ac sweeps of 1 Hz to 10 GHz at 50 points a decade | 120 | 9.1 s | 1,092 s | 546 s |
| the same at 20 points a decade | 120 | 7.1 s | 852 s | 426 s |
| line, op and two 1 us VIN edges over 38 us at 5 mA | 20 | 7.1 s | 142 s | 71 s |
| psrr, op and one ac sweep of 1 kHz to 10 MHz at 20 points a decade | 20 | 6.1 s | 122 s | 61 s |
| noise, op and `.noise` of 100 Hz to 1 MHz at 20 points a decade | 5 | 7.8 s | 39 s | 20 s |
| m5_single_unit, a copy, `make views extract` (55 s) and 20 step runs at today's mean | 20 | 69.5 s | 1,390 s | 750 s |
| the same at 22 s a run | 20 | 22 s | 440 s | 275 s |
| no_gate_floor, the same | 20 | 69.5 s or 22 s | 1,390 s or 440 s | 750 s or 275 s |
| short_ra, a copy, `make views extract` (55 s) and 60 iloop runs at 9.1 s | 60 | 9.1 s | 546 s | 328 s |
| the same at 7.1 s | 60 | 7.1 s | 426 s | 268 s |

Note that ngspice's `.noise` does not run with KLU, which `[spice] options` sets for every bench, so the noise deck must select the sparse solver itself, and its run above did.

With the trains of today's circuit the whole list would need about 2,530 s more, about 75 minutes in all, because the two step faults alone take 25 minutes. The step rows can only pass, and m5_single_unit and no_gate_floor can only be caught, once the load-step study gives a circuit whose trains settle. For such a train the cost is estimated at 22 s a run, the 4.6 s of a train without edges plus up to 2 us of busy solver after each of its 12 edges at the 0.7 s per microsecond of today's ringing trains. That brings the step bench today to 220 s of wall time. With the loop probes at 20 points a decade, the list then comes to:

| Part | Wall time |
|---|---|
| Today's stages, with the step bench at 22 s a run | 1,465 s |
| vloop and iloop | 426 s |
| line, psrr and noise | 152 s |
| m5_single_unit and no_gate_floor | 550 s |
| short_ra | 268 s |
| Total | 2,861 s, or 48 minutes |

This fits the 50 minutes only under those two conditions. A faulted train that rings as today's do costs 475 s more for each step fault, which would take the list to about 64 minutes. A train that has missed one checked window can print no figure, so it could end there, but ending a transient in ngspice at a window chosen as it runs needs `stop` and `resume`, and in the one scratch deck that tried them the resumed transient did not run on.

## Known problems

These are the open results of the benches and checks above for the built circuit. The first circuit's limit cycle at 5 mA and its second point at fs_hot, 1.6 V and 5 mA on the schematic are gone: the small kick at 5 mA now settles (0.011 mV peak to peak 7 to 11 us after it) and the op at fs_hot, 1.6 V and 5 mA regulates at 1.2062 V (`tests/test_regulator.py` on the work tree of commit 6f20af6), so both cases left `tests/misses.md`.

- No step train settles, and a re-step 100 ns to 5 us after a release dips up to 832 mV, because MPD pulls P far below its rest level and the floor clamp holds it only near FL less a standard threshold (review finding H5). The step rows and the two step faults stay open.
- On the extraction the current loop has 27.9 to 37.7 degrees at IL = 0 and 300 pF at every corner (see Loop probes), so the iloop_pm row and the short_ra fault stay open. A second RZ segment mended IL = 0 and broke 5 mA on the schematic of an earlier form, so the compensation must follow the load.
- At the cold corners and light load a power-up can end in a lasting ripple, which grows with CL and with VIN. After a 1 us VIN ramp into a resistive load, the start-up bench read up to 7.3 mV peak to peak over its last 40 us at ss_cold, 2.0 V, 20 uA and 300 pF, and 6.2 mV at sf_cold, 2.0 V, 20 uA and 300 pF, against at most 2.2 mV with 50 pF and at most 0.6 mV at 1.6 V (`signoff sim signoff/ldo.toml startup --corner ss_cold,sf_cold --at vdd=1.6,2.0 --at iload=2e-5,1e-4,1e-3 --at cload=50p,300p` on the extraction of commit 0013897). The current loop is conditional at light load with 300 pF (see Loop probes). The dc bench, which starts from the op with 50 pF, reads at most 0.1 mV, so its ripple figure does not bound the ripple at 300 pF. VOUT stays inside the window.
- The op of the extraction is fragile. With plain source stepping 24 of the 180 dc runs fell back to a power-up and 2 mismatch runs were voided. The damped op of the dc bench removes both on this extraction, but damping ended in an ngspice error at ss_cold on the core's reduced extraction and did not converge under the half_pass_fingers fault on a reduced `verdrop_ldo`, so the loop probes take it only as their last attempt, `verdrop_ldo` is not reduced, and the step bench keeps plain source stepping (see Operating point and Extracted netlist for the benches). On the first extractions of the present circuit, 12 current-loop ops at ss_cold stayed false after the four attempts that the probes had then, and 4 voltage-loop runs at ss_cold were voided by the damped attempt, before the 100 TOhm and 10 POhm shunts were added in front of it.
- The reviewer of c1h found a second dc point at the cold corners at 5 mA with P at VIN (H7). Ops from five initial guesses with `.nodeset` on an earlier form of the build (the comparator copy at 0.7 um and the smaller error amplifier) gave only the regulating point at ss_cold and sf_cold, 1.6 and 2.0 V, but the same guesses also gave only that point on c1h, so they do not show that the second point is gone, and the built form was not tried.
- The start-up takes 35 to 52 us against the 5 us stretch bar, because the error amplifier slews C_G with about 0.1 uA.
- The margin of the drive of P with the sensor off is known from a scratch deck on the schematic (see Drive of P with the sensor off) and from the vout_mc_cold row's 30 samples on the extraction, not from an extracted deck of the drive itself.
- The sizing model's built form follows the voltage loop on both netlists at every corner, but not the schematic's current loop at sf_cold (21.9 degrees apart at 300 pF and 2 mA) nor the extracted current loop at tt, ss_cold and sf_cold, which crosses on a resonance near 0.9 MHz that the model does not contain (`doc/sizing.md`, `open:sizing:prediction`).
- The bias loop holds X 0.3% to 9.7% above VREF, worst at the hot corners and 2.0 V, from drain-voltage differences in its mirrors. These figures come from a scratch deck of the first circuit's compile that is not kept, and the bias generator is unchanged.
- ngspice applies no temperature coefficient to the res_xhigh_po body (see `doc/primitives.md`), so every bias current above drifts less in simulation than on silicon.
