# Regulator core

`verdrop_ldo_core` is the folded current-amplifier regulator of the architecture, built from the project's primitives and compiled from `designs/ldo/ldo.toml`. Its sizes follow the sizing proposal (`doc/sizing.md`). `verdrop_ldo` is the same core with VSENSE and ISENSE joined to VOUT in metal, and every bench except the two loop benches will use it.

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

## Figures

The dc figures below were made with a scratch deck on the compiled netlist at each corner's process and temperature, with VREF at 0.6 V, while the description was written, on the tree of commit 8d4b6ca with the description as committed. That deck is not kept. `tests/test_regulator.py` repeats the tt points on the committed netlist and holds VOUT within 3 mV of VREF / beta and Iq, read at VIN and at VSS, within 1% of each other.

| Corner | VIN 1.6 V: VOUT, Iq | VIN 1.8 V | VIN 2.0 V |
|---|---|---|---|
| tt | 1.1998 V, 4.68 uA | 1.1999 V, 4.72 uA | 1.1999 V, 4.76 uA |
| ss_cold | 1.1999 V, 4.56 uA | 1.2000 V, 4.62 uA | 1.2000 V, 4.66 uA |
| ff_hot | 1.1996 V, 4.80 uA | 1.1998 V, 4.83 uA | 1.1999 V, 4.87 uA |
| sf_cold | 1.1999 V, 4.63 uA | 1.1999 V, 4.69 uA | 1.2000 V, 4.74 uA |
| fs_hot | 1.2009 V, 4.77 uA | 1.2012 V, 4.81 uA | 1.2013 V, 4.84 uA |

VOUT moves by less than 0.1 mV from 0 to 5 mA. P sits at 0.66 to 1.10 V at rest and at most 1.482 V at 5 mA (ss_cold, 1.6 V), which leaves 118 mV for M5. The sensor carries 0.54 to 0.80 uA, below IA0 at every corner. With the corner's resistor sheet applied, Iq spans 3.97 to 5.70 uA. The gate floor's dead band, taken where the clamp delivers 0.1 uA, is 0.23 to 0.57 V, widest at ss_cold and 1.6 V. A 1 us VIN ramp always settled, but VOUT took 3.3 to 83 us to reach 1.14 V, because the error amplifier slews 0.1 to 0.2 uA into C_G, so the start-up stretch row is met only at ss_cold with a 5 mA load.

## Known problems

These are the open results of the checks above, and each is a listed case in `tests/misses.md`.

- A small load kick at 0.1, 1 and 5 mA leaves the current loop ringing at about 3 to 4 MHz, 2.5 to 8.2 mV peak to peak, with G still. At 10 uA and 300 pF it settles. The mirrors switch fully on and off around the weak pull-down of MS3, which the small-signal model of the sizing cannot show. The step and loop benches will judge the fix.
- At fs_hot, 1.6 V and 5 mA, the operating point found without Newton's first iteration is a second, self-consistent point at VOUT = 0.852 V. Plain Newton finds 1.2009 V. The dc bench must start from a transient, and the start-up and step benches must show that the circuit never stays at the low point.
- The op of the full netlist is fragile: plain Newton can land on false points with FB hundreds of volts off, because of the voltage term of the res_xhigh_po body. `verdrop/regulator.py` rejects a point whose lead network carries current or whose FB lies outside the rails.
- The bias loop holds X 0.3% to 9.7% above VREF, worst at the hot corners and 2.0 V, from drain-voltage differences in its mirrors, so IA0 is 0.84 to 0.92 uA instead of 0.80 uA.
- ngspice applies no temperature coefficient to the res_xhigh_po body (see `doc/primitives.md`), so every bias current above drifts less in simulation than on silicon.
