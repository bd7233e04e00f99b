# Unit-cell mirrors

The current amplifier of the regulator is two cascaded mirrors. Mirror 1 (M2 diode, M3 output) is `verdrop_nmirror_8` in nfet_01v8_lvt and is referenced to VSS. Mirror 2 (M4 diode, M5 output) is `verdrop_pmirror_8` in pfet_01v8_lvt and is referenced to VIN. Each has one diode unit and eight output units of the same W/L, so F1 = F2 = 8 and the large-signal gain from A to P is about 64. RA and RB are not part of these cells. They belong to the regulator and are sized with it.

## Layout

A unit is two gate fingers of W/2 that share their drain, with the sources on the outside. Any unit can then sit anywhere in the row, and the diode unit is placed in the middle with four output units on each side, so the row is symmetric about the diode. One dummy finger closes each end of the row. Its gate, source and drain are tied to the off rail (VSS for the NMOS mirror, VIN for the PMOS mirror), and so is the outer diffusion beside it.

The NMOS row lies inside a p-tap ring tied to VSS. The PMOS row lies in an n-well inside an n-tap ring tied to VIN, and a p-tap ring tied to VSS surrounds the n-well. Every ring is closed in tap, li and met1 and is contacted on all four sides.

| Port | NMOS mirror | PMOS mirror |
|---|---|---|
| IN | diode drain and all gates (met1 strap on the diode drain) | same |
| OUT | drains of the eight output units (met1 bus) | same |
| VIN | | sources, dummies, n-well and n-tap ring (ring met1) |
| VSS | sources, dummies and p-tap ring (ring met1) | outer p-tap ring (ring met1) |

## Unit sizes

At rest both mirrors idle below the thresholds that RA and RB set, and a dip of VOUT releases the sensor current, which the two mirrors amplify to slew the pass gate P. The slew budget of the architecture asks for about 30 uA into P from M5 at full swing. With F1 = 8, that is about 0.5 uA in M2 and 4 uA in each PMOS unit.

**PMOS unit, W = 2.0 um, L = 1.0 um.** M5 sits at VSG near zero when the mirrors idle, and the pfet_01v8_lvt threshold is near zero at fs and 125 C, so the length is set by leakage. At L = 0.35 um one um of width leaks 830 nA at fs_hot, and at L = 1.0 um it leaks 43.5 nA. The eight output units (16 um) then leak 0.70 uA into P at fs_hot, inside the 1 uA that the quiescent budget gives the mirrors. The width is set by drive at the cold corners. A unit needs VSG = 0.87 V (ss_cold) and 0.92 V (sf_cold) to carry 4 uA, which leaves B at 0.68 V or more at VIN = 1.6 V for the drain of M3, and the eight output units then deliver the 30 uA.

**NMOS unit, W = 1.0 um, L = 1.0 um.** M2 and M3 carry at most about 0.5 uA a unit, so their size is set by matching rather than drive. A gate area of 1 um2 a unit keeps the threshold mismatch of a unit near 5 mV (for a Pelgrom coefficient near 5 mV um). The diode needs at most 0.72 V at 4 uA (ss_cold), and much less at its real 0.5 uA, so node A stays within the 0.7 V of the headroom table. The output leakage at VGS = 0 is below 1 nA at every corner.

## Measured figures

The table was made by `make characterise` on commit 0b1e7f3, on the schematic netlists, with OUT held 0.6 V from the rail and VIN at each corner's supply. F is the output current over the forced diode current.

| Mirror | Corner | F at 0.1 uA | F at 1 uA | F at 4 uA | Diode V at 4 uA | OUT leakage, nA |
|---|---|---|---|---|---|---|
| verdrop_nmirror_8 | tt | 8.47 | 8.08 | 7.94 | 0.657 | 0.0 |
| verdrop_nmirror_8 | ss_cold | 8.25 | 7.96 | 7.87 | 0.719 | 0.0 |
| verdrop_nmirror_8 | ff_hot | 8.66 | 8.20 | 8.01 | 0.585 | 0.7 |
| verdrop_nmirror_8 | sf_cold | 8.51 | 8.09 | 7.95 | 0.643 | 0.0 |
| verdrop_nmirror_8 | fs_hot | 8.46 | 8.08 | 7.94 | 0.664 | 0.1 |
| verdrop_pmirror_8 | tt | 8.76 | 8.12 | 7.90 | 0.693 | 0.3 |
| verdrop_pmirror_8 | ss_cold | 8.02 | 7.78 | 7.71 | 0.870 | 0.0 |
| verdrop_pmirror_8 | ff_hot | 11.79 | 8.86 | 8.24 | 0.476 | 268.1 |
| verdrop_pmirror_8 | sf_cold | 7.82 | 7.67 | 7.65 | 0.916 | 0.0 |
| verdrop_pmirror_8 | fs_hot | 15.90 | 9.35 | 8.39 | 0.436 | 695.3 |

| Corner | pfet_01v8_lvt leakage per um, L = 0.35 um | L = 1.0 um |
|---|---|---|
| ff_hot | 451.1 nA | 16.8 nA |
| fs_hot | 830.4 nA | 43.5 nA |

Note that F of the PMOS mirror rises to 11.8 and 15.9 at 0.1 uA at the hot corners, because the leakage of M5 adds to the mirrored current there. The sizing step must count this current at rest.

Two figures are checked in `make test` against a second calculation. `test_gain_matches_unit_ratio` holds F at 1 uA at tt within 5% of the unit ratio 8, and `test_leakage_matches_single_device` holds the PMOS output leakage at fs_hot within 10% of 16 times the leakage of one 1 um device simulated alone.

## Standard-threshold mirror 2

The sizing proposal (`doc/sizing.md`) moves M4 and M5 to pfet_01v8, because the lvt M5 conducts at VSG = 0 at the hot corners and leaves the current loop without margin there. `verdrop_pmirror_svt_8` is the same generator with the same 2.0/1.0 um units and no lvtn layer. `python -m verdrop.mirrors` at commit b256e22, on the schematic netlists, gave these figures.

| Mirror | Corner | F at 0.1 uA | F at 1 uA | F at 4 uA | Diode V at 4 uA | OUT leakage, nA |
|---|---|---|---|---|---|---|
| verdrop_pmirror_svt_8 | tt | 7.94 | 7.91 | 7.88 | 1.174 | 0.0 |
| verdrop_pmirror_svt_8 | ss_cold | 7.90 | 7.89 | 7.87 | 1.281 | 0.0 |
| verdrop_pmirror_svt_8 | ff_hot | 7.98 | 7.94 | 7.90 | 1.022 | 0.0 |
| verdrop_pmirror_svt_8 | sf_cold | 7.90 | 7.89 | 7.87 | 1.314 | 0.0 |
| verdrop_pmirror_svt_8 | fs_hot | 7.99 | 7.95 | 7.90 | 0.990 | 0.0 |

The leakage is gone and F stays within 1.3% of 8 at every corner and current. The price is headroom. At sf_cold and 4 uA the diode takes 1.314 V, so at VIN = 1.6 V node B sits at 0.29 V, well below the 0.85 V of VDS3 in the headroom table of the architecture. M3 then runs with little drain voltage during a full turn-on at the cold corners, and the regulator's step bench must show whether the mirror gain holds there.

## Sign-off

`signoff run signoff/ldo.toml`, as `.ci/run` ran it on a clean clone of commit 4b1cfcd, passes drc, lvs and pex on both cells. Their areas are 106.06 um2 (NMOS) and 187.96 um2 (PMOS), against the 1,500 um2 that the area budget gives both mirrors with their rings.
